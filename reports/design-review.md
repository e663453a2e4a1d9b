# Design review: the project's table

Written for the issue "First cells through signoff"; rows B2 and B4 filled by the device-level issue. One row per finding of the design review of
the architecture (its table, findings O1-O5, L1-L5, B1-B4), naming the test or the run that shows
it, or "not built yet" with the part that will. Runs named here: `make test` (pytest) and
`signoff run signoff/fathom-leak.toml` on this commit's libraries, both run by `.ci/run`.

| # | finding | shown by |
|---|---|---|
| O1 | the fit reaches the Liberty | tests/test_cells.py::test_state_leakage_is_the_sum_of_its_stack_fits (a state's written leakage is the sum of its stacks' fits; moving one fit moves exactly the states that hold its stack); the values written by `make lib` come from `cells.state_leakage_w` alone |
| O2 | written libraries pass signoff's liberty check | `signoff run`: the liberty items of NAND3xp33 and BUFx8 in R, L and SL pass at all nine tt corners (OpenSTA reads each library with no warning; each library states its own nom_voltage, nom_temperature, operating_conditions and voltage_map; every cell has pg_pin VDD and VSS) |
| O3, L3, B3 | the second measure is all sources within 1%, at a point above 1 nA | tests/test_cells.py::test_second_measure_agrees_at_125c_with_input_drivers (NAND3xp33 R, 125 C, 0.77 V, A=0, B=C=1: within 1%; leaving B's driver out moves it by that driver's 0.3% share) and ::test_second_measure_without_one_input_driver_fails_where_drivers_carry_the_power (-40 C, 0.70 V, all inputs high: the drivers carry 74% of the power); tests/test_measure.py::test_leaving_out_one_input_driver_breaks_the_second_measure; every direct run above 1 nA is checked (cells.run_direct). At 125 C no single driver of NAND3xp33 or BUFx8 delivers more than 1%, so leaving one out there cannot fail a 1% bound (measured; see the issue's closing note) |
| O3b | stack sum tested against physics | tests/test_cells.py::test_device_power_grouped_by_stack_equals_each_stack_run (NAND3xp33 and BUFx8 R, every state, 25 C, 0.70 V: each stack's devices in the whole-cell run against the stack's own run, within 5% or 1 pW) |
| O4, L1 | accuracy rows at corners with no library | signoff/fathom-leak.toml: the leakage row lists the nine tt corners with its reason; ff and ss stand in signoff/pending (under the project's own key: signoff notes a corner with no lib and fails no item, so a signoff row there would cover nothing); tests/test_validate.py::test_no_library_for_the_corner_fails |
| O5, L2 | held-out bench cannot follow the header | not built yet: the held-out bench (no_corners), listed in signoff/pending |
| L4 | a non-converged point passes as data | tests/test_spice.py::test_transient_op_point_is_rejected_naming_the_deck, ::test_single_attempt_transient_op_is_rejected, ::test_gmin_stepping_point_is_kept_and_marked, ::test_point_that_fails_its_check_is_not_cached; tests/test_measure.py::test_fixed_node_just_past_ten_percent_fails, ::test_floating_net_just_past_its_limit_fails, ::test_transient_op_leftover_fails |
| L5 | a basis cell that misses crashes the adder | not built yet: the adder, listed in signoff/pending |
| B1 | cold operating points on floating stack nodes | tests/test_cells.py::test_cold_all_low_nand3_converges_to_dc_solution (NAND3xp33 R, A=B=C=0, -40 C, 0.63 V: 9.0-9.25 pW, the design phase's 9.11 pW) and ::test_extracted_and_schematic_forms_agree (B=C=1 at 25 C, extracted against schematic within 0.1%) |
| B2 | device tables held only the grid's temperatures | the sweeps hold every 5 C from -40 to 125 C (fathom_leak/device.py); tests/test_device.py::test_midpoints_against_direct_runs (nmos_rvt, VD = 0.7 V, midpoints in VG and at 2.5 C offsets: worst 0.0015%); tests/test_table.py (interpolation off the grid and in the last interval, corners all different, refusal outside). Listed miss: pmos_rvt at VD = 50 mV, 0.82% below the model's kink near 3 fA (tests/test_report.py, signoff/pending) |
| B4 | the predictor judged against a current it does not model | reports/devices.md (`make report`) gives the predictor's errors against the channel current and against total Ioff, with the mechanism split beside them; tests/test_report.py::test_report_shows_the_predictor_against_channel_and_total |

Found while building, beyond the table (each now in the code with its measured case):

- The solution checks as the plan wrote them reject good points: the 0.1% current balance is finer
  than ngspice resolves (the second plan review, case 3, in doc/design_review.rst), and a node that
  an NMOS lifts towards VDD sits a threshold below the rail, outside "10% of VDD" (NAND3xp33 R,
  A=1, B=C=0: 0.554 V at 0.63 V). Fixed nodes are now those held strongly (NMOS passing 0, PMOS
  passing 1); weakly held ones are judged by their current balance.
- ngspice's default gmin (1e-12 S), pivoting (pivtol 1e-13, pivrel 1e-3) and reltol (1e-3) fail or
  mislead on cold stacks and on nodes between conducting devices; config/asap7.toml gives the
  settings and each one's failing case.
- ngspice's last fallback, the transient op, gives no DC solution (design review L4) and on a cold
  FAx1 stack ran for over 15 minutes; the runner deselects it (`optran 1 1 1 0 10u 0`), so a point
  that Newton, gmin and source stepping cannot solve fails at once and goes to the next setting.
- FAx1 at -40 C: its femtoampere stack nodes are rounded at about 0.1 pA by the devices' 1 mOhm
  resistances. Each point is now solved under a list of solver settings one at a time (the points a
  setting leaves unsolved go to the next), among them the ground moved to the vdd rail, which rounds
  nodes near VDD about 30 times finer; tests/test_cells.py::test_fax1_all_inputs_high_converges_at_every_corner.
  signoff's own runs of FAx1 R at -40 C still find no operating point; those items stand in
  signoff/pending as tool rows, with the project's checks that stand in.

