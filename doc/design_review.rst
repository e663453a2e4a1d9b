Design review
=============

This table gives one row per finding of "Design review of the architecture": rows O1 to B4 are its
first review, rows C1 to C5 its section "Review of the plan's changes", rows D3 to D5 its section
"Review of the scale plan", and rows R1 to R4 are cases 1 to 4 of the project's own second review of
the plan. The last column names tests of ``make test``
(pytest) and items of ``signoff run signoff/fathom-leak.toml``, both run by ``.ci/run``, or says
"not built yet" with the part that will cover the finding.

Severity is high where the failing case writes a wrong number or lets a gate pass wrongly, and
medium where it stops a run or fails a gate on good data.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 30 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - O1
     - AOI22xp5 L at 125 C, 0.77 V: the written values came from stack tables filled by direct
       runs, so a fit ten times off changed nothing written.
     - high
     - One fit family serves device Ioff and every stack. Each written value is the sum of its
       stacks' fits at the grid point (``cells.state_leakage_w``).
     - ``tests/test_cells.py::test_state_leakage_is_the_sum_of_its_stack_fits``
   * - O2
     - ``related_pg_pin : VDD`` with no ``pg_pin (VDD)`` gives OpenSTA warning 1290 per group,
       and the kit's nominal 0.7 V written into the 0.63 V and 0.77 V libraries disagrees with
       their corners.
     - high
     - Every cell has ``pg_pin`` VDD and VSS. Each library states its own ``nom_voltage``,
       ``nom_temperature``, ``operating_conditions`` and ``voltage_map``.
     - ``signoff run``: the liberty items of every written cell at the nine tt corners.
   * - O3, L3, B3
     - NAND3xp33 R at 125 C, 0.77 V, B=C=1: the input drivers deliver 0.63% of the power (gate
       tunnelling), so a 0.1% check against the VDD reading fails on good data.
     - medium
     - The second measure is the sum of V times I over all sources (VDD and every input driver),
       within 1% at a point above 1 nA, and the VDD-pin IDDQ is reported as its own figure. Every
       direct run above 1 nA is checked (``cells.run_direct``). At 125 C no single driver
       delivers more than 1%, so the case without a driver runs at -40 C, 0.70 V, where the
       drivers carry 74% of the power.
     - ``tests/test_cells.py::test_second_measure_agrees_at_125c_with_input_drivers`` and
       ``::test_second_measure_without_one_input_driver_fails_where_drivers_carry_the_power``;
       ``tests/test_measure.py::test_leaving_out_one_input_driver_breaks_the_second_measure``
   * - O3b
     - A test of "state = sum of stacks" against ``cells.py``'s own sum cannot fail.
     - high
     - The sum is tested against physics: in a whole-cell direct run, the device power grouped
       by stack equals each stack's own run, within 5% or 1 pW.
     - ``tests/test_cells.py::test_device_power_grouped_by_stack_equals_each_stack_run``
   * - O4, L1
     - The per-corner benches at ff_0C_0p77V find no library, and an accuracy row may not stand
       in pending, so CI is red on every landing.
     - medium
     - The locked per-corner rows list the nine tt corners with the reason. The ff and ss corners
       have libraries of their own (config/asap7_ff.toml, config/asap7_ss.toml), which signoff
       judges, and the state bench's rows there are the project's own until the lock names them.
       A bench that finds no library fails.
     - ``signoff run``: the corner lists of the leakage rows, and the rows ``leakage_ff_ss``,
       ``leakage_states_ff_ss`` and ``leakage_current_ff_ss``;
       ``tests/test_validate.py::test_no_library_for_the_corner_fails``
   * - O5, L2
     - A held-out point at 87 C, 0.71 V is compared with a run at the header's -40 C, 0.63 V.
     - high
     - The held-out bench runs with no_corners, includes the tt card itself and sets each
       point's temperature and VDD. The per-corner bench keeps the header.
     - ``signoff run``: the heldout row (``heldout.state_error_ratio``);
       ``tests/test_heldout.py::test_a_held_out_point_that_was_seen_fails_naming_it`` and
       ``::test_the_configured_hypercube_is_unseen``.
   * - L4
     - A transient-op fallback "finished successfully" with a node at 1e9 V and exit 0, and the
       point was parsed and cached.
     - high
     - A point whose log shows a transient op is rejected. A point reached by gmin or source
       stepping is kept only if it passes the solution checks on fixed nodes and on the current
       balance of floating nodes.
     - ``tests/test_spice.py::test_transient_op_point_is_rejected_naming_the_deck``,
       ``::test_single_attempt_transient_op_is_rejected``,
       ``::test_gmin_stepping_point_is_kept_and_marked``,
       ``::test_point_that_fails_its_check_is_not_cached``;
       ``tests/test_measure.py::test_fixed_node_just_past_ten_percent_fails``,
       ``::test_floating_net_just_past_its_limit_fails``,
       ``::test_transient_op_leftover_fails``
   * - L5
     - INVx1 SL left out at one corner: ABC segfaults (exit 139) on a library with no inverter,
       and the adder gate fails by a crash.
     - medium
     - The adder is mapped once per flavour on the cells present at every corner. The basis is
       checked first, and a missing cell stops the run with its name. Yosys 0.69's ABC also needs
       a buffer: on a library of INVx1, NAND2xp5 and NOR2xp33 alone it stops with "ABC failed
       with status B", so the basis holds BUFx8 as well.
     - ``tests/test_adder.py::test_a_library_without_an_inverter_stops_the_mapping_with_its_name``,
       ``::test_a_library_without_a_buffer_stops_the_mapping_with_its_name``,
       ``::test_the_adder_maps_onto_the_basis_and_adds``
   * - B1
     - NAND3xp33 R, A=B=C=0, -40 C, 0.63 V: Newton, gmin and source stepping fail, and the
       fallback gives 211 nW instead of 9.11 pW.
     - high
     - itl1 is raised, logic-fixed nodes get nodesets, and floating stack nodes get nodesets
       from the stack's own run. Each point is solved under a list of solver settings
       (config/asap7.toml), and a solution is kept only when its checks pass.
     - ``tests/test_cells.py::test_cold_all_low_nand3_converges_to_dc_solution`` (9.0 to
       9.25 pW) and ``::test_extracted_and_schematic_forms_agree`` (within 0.1%)
   * - B2
     - Device tables at the grid's three temperatures interpolate Ioff 27% wrong at 75 C.
     - high
     - The device sweeps hold every 5 C from -40 to 125 C whatever the Liberty grid holds. One
       miss is listed in signoff/pending: pmos_rvt at VD = 50 mV reads 0.82% off a direct run
       (bound 0.5%) near the model's kink at about 3 fA.
     - ``tests/test_device.py::test_midpoints_against_direct_runs`` (nmos_rvt, worst
       0.0015%); ``tests/test_table.py``; ``tests/test_report.py`` (the listed miss)
   * - B4
     - nmos_rvt at -40 C: channel 0.15 pA, GIDL 5.9 pA, so the S-and-VT predictor is 97% low on
       total Ioff.
     - medium
     - reports/devices.md (``make report``) gives the predictor's errors against the channel
       current it models and against total Ioff, with the mechanism split beside them. The
       specification sets no bound on the predictor.
     - ``tests/test_report.py::test_report_shows_the_predictor_against_channel_and_total``
   * - C1
     - NAND3xp33 R, tt_m40C_0p63V, A=B=C=1: power 1.80 pW, VDD pin 0.71 pA, each input pin
       0.70 pA. A 1.4% error across seven current fits breaks a power identity check of 1% or
       0.01 pW, although every entry meets its bound, and the build stops.
     - medium
     - Stack currents are fitted, stack power is VDD times the currents entering at nets held at
       VDD, and ``leakage_power`` is derived from the written currents. The identity is checked
       on direct runs as a physical law.
     - ``tests/test_currents.py::test_state_currents_against_a_hand_sum``,
       ``::test_a_group_reads_back_and_sums_to_zero``,
       ``::test_nand3_all_high_at_minus_40c_by_hand_against_the_written_values``; the direct
       runs' identities (``measure.check_pin_currents``) in every state bench run of ``signoff run``.
   * - C2
     - NAND3xp33 R, A=0, B=C=1: the on PMOS B and C have every terminal at VDD, so their gate
       net's current is 0 or round-off of either sign. log10 fails or the sign rule trips in
       eight of the nine cells.
     - medium
     - Logic marks the currents of nets whose devices sit wholly on one rail as structural
       zeros. They are not fitted and not sign-checked, and they are written as 0. Logic marks a
       device with drain, gate and source at one rail; a current that no training point resolves
       is a zero of the same kind.
     - ``tests/test_currents.py::test_quiet_devices_carry_structural_zeros``,
       ``::test_a_current_that_no_point_resolves_is_not_fitted_and_adds_zero``,
       ``::test_a_sign_that_flips_past_the_floor_fails``
   * - C3
     - Same state: any ``pg_current (VDD)`` from 0 to 2.3 pA passes the cell bench (truth
       0.71 pA), and the fit weighs it 1/2000. The adder's IDDQ at -40 C sums such terms, judged
       at 10% with no floor.
     - high
     - Fit weights are relative wherever the run resolves the current (above the stack's
       rounding and settling floors), and the floor applies only below. Floors are acceptance
       limits, not weights. The adder report gives each corner's share of IDDQ from entries
       below their floor.
     - Built for the cells: ``cells.fit_stacks`` weighs each current relative to itself above its
       run's rounding floor (at the voltage ngspice stored the floating nets), and by the bound's
       floor below it; ``signoff run``: the row ``leakage_current`` at the nine tt corners. The
       adder bench prints the largest share of a vector's IDDQ from entries below 1 pW / VDD
       (``below_floor_share_pct``), and reports/adder.md (``make adder-report``) gives it per
       corner.
   * - C4
     - In BSIM-CMG, isub = -III - IGIDL - IGISL - IJSB - IJDB - gate-to-body, so "isub less
       GIDL" is -11.8 pA for nmos_rvt at -40 C. The sky130 cards have igcmod = 0, so a gate term
       would fit log10(0). A gate term linear in T misses the card's (T/Tnom)^igt law by 7% in
       the box and 12% at 150 C.
     - high
     - The junction term comes from ijsb + ijdb, and the mechanism currents must sum to the
       terminal currents within 0.1%. Only the mechanisms a card turns on are fitted, and the
       rest are reported as zero. The gate term takes log10 T.
     - Built for the devices: ``mechanism.check_sum`` at every sweep point and operating point
       (``tests/test_mechanism.py::test_the_drain_current_by_hand``,
       ``::test_a_terminal_just_past_its_sum_fails``, ``::test_the_kit_cards_switches``;
       ``tests/test_device.py``, the sweep cases off by 0.2% and 0.05%);
       ``tests/test_device_terms.py::test_nmos_rvt_figures_from_its_operating_points``;
       ``signoff run``: the row ``devices_mechanism``; reports/devices.md (``make report``).
       For the stacks: ``cells.stack_mechanism_parts`` with ``mechanism.orientation`` at every
       stack point (``tests/test_stack_terms.py``). For the sky130 cards (BSIM4, igcmod = igbmod
       = 0 in every bin): ``mechanism.bsim4_switches`` reads every bin, the gate term is not fitted
       and reported as zero with its reason, the terminal currents come through the deck's sources
       and must sum to their mechanisms within 0.1% (``tests/test_sky130.py``); ``signoff run``: the
       row ``devices_sky130``; reports/devices_sky130.md (``make report CONFIG=config/sky130.toml``).
   * - C5
     - FAx1 SL at tt_m40C_0p63V is listed at 6%. A later change moves it to 3% or 15% and
       nothing notices, and the pending row never clears.
     - high
     - Every accuracy bench evaluates the listed items from their fits against direct runs in
       the same run, prints that fresh error, and fails when a listed item now meets its bound.
     - ``tests/test_leftout.py``: ``::test_a_listed_cell_not_written_that_still_misses_passes``,
       ``::test_a_listed_cell_that_now_meets_its_bound_fails``,
       ``::test_a_listed_cell_with_no_fresh_figure_fails``, ``::test_a_garbled_or_empty_reason_line_fails``;
       the leakage bench judges items listed at its corner, the heldout bench items listed at
       every corner.
   * - R1
     - The adder's IDDQ gate compares total power, not the VDD-pin current. NAND3xp33 R at
       -40 C, 0.70 V, every input high: the input drivers deliver 74% of the power and the VDD
       pin 25%, so a budget taken from total power is four times the pin current.
     - high
     - The adder predicts the VDD-pin current as well as the power and bounds both: IDDQ as the
       sum of each instance's ``pg_current (VDD)`` and the ``gate_leakage`` that the internal nets
       at 1 feed, against the direct run's VDD-pin current; the power from OpenSTA's
       ``report_power``, against the direct run's device power.
     - ``signoff run``: the rows ``adder_iddq``, ``adder_power``, ``adder_second_iddq`` and
       ``adder_net_gates`` at the nine tt corners; ``tests/test_adder.py::test_iddq_by_hand``,
       ``::test_second_calculation_through_the_power_equals_the_first``,
       ``::test_direct_run_of_a_chain_equals_its_cells_own_runs``
   * - R2
     - A cell or corner left out for missing its bound still fails gates that may not list it,
       unless the writers and the benches share one list.
     - medium
     - One committed list of the cells and corners left out, matched by name to the pending
       rows, and every accuracy bench gates exactly what is written and prints the listed
       items' errors. signoff/left-out holds that list; the library writer skips what it names.
     - ``tests/test_leftout.py``: ``::test_an_absent_cell_that_is_not_listed_fails``,
       ``::test_a_listed_cell_that_is_written_fails``, ``::test_each_listed_item_needs_its_pending_row``,
       ``::test_the_writer_writes_nothing_the_list_names``; the leakage, heldout and kit benches of
       ``signoff run`` check the built libraries against the list.
   * - R3
     - The 0.1% current-balance check is finer than ngspice resolves. The node between the two
       off PMOS of NOR2xp33 R (A=B=1, -40 C, 0.70 V) closes only to 51% of its largest current,
       and an all-off three-high NMOS stack at 125 C, 0.77 V only to 0.16%.
     - medium
     - The limit (``fathom_leak/measure.py``) is the largest of 0.1% of the sum of the currents'
       sizes, a rounding floor (2 ulp(VDD) per 1 mOhm internal resistance at the node) and a
       settling floor ((gm + gds) times twice reltol times abs(V), plus vntol). Over 38148
       node-points of the nine cells in R, L and SL, every kept solution passes, the worst at
       0.88 of its limit.
     - ``tests/test_measure.py::test_floating_net_just_inside_its_limit_passes``,
       ``::test_floating_net_just_past_its_limit_fails``,
       ``::test_each_regime_binds_its_term``,
       ``::test_floors_against_a_hand_calculation``,
       ``::test_the_attempts_reltol_sets_the_settle_floor``
   * - R4
     - Celsius in S(T) and a flipped dVT/dT change only the predictor, which no accuracy row
       reads, so both planted faults pass sign-off.
     - high
     - A bench runs extraction and the predictor on a synthetic ID-VG family from the worked
       example of "Intrinsic Leakage in Low Power Deep Submicron CMOS ICs" (section IV), with
       a row of 1% on its Ioff at 0 C (8.947 pA). Both faults are pointed at it.
     - ``signoff run``: the predictor row and the faults s_celsius and dvtdt_sign;
       ``tests/test_predict.py::test_paper_example_prediction_on_the_synthetic_family``
   * - D3
     - The adder's list at the corners that don't run every vector was a seeded sample beside the
       extremes, so the vectors whose IDDQ sits in entries below the bound's floor (1 pW / VDD),
       each judged by the state bench only to that floor, need not get a direct run.
     - high
     - ``make adder`` chooses each corner's list from the prediction before any run: all-zero,
       all-one, each flavour's highest and lowest predicted IDDQ, the ten vectors of largest
       below-floor share, and the seeded sample. Every vector runs at the two corners whose
       below-floor share is largest, and reports/adder.md marks why each judged vector is on the
       list.
     - ``tests/test_adder_plan.py::test_the_list_holds_the_extremes_the_largest_shares_and_the_sample``,
       ``::test_the_same_values_in_the_other_order_pick_the_mirrored_vectors``,
       ``::test_the_all_vector_corners_are_those_of_largest_share_in_either_order``,
       ``::test_a_plan_made_from_other_files_settings_or_corners_is_stale``; ``signoff run``: the
       adder rows at every corner
   * - D4
     - The solver's means alone did not close CI's budget: 17,536 CPU s at 67% packing on eight
       cores, with the held-out benches at 7,543 ngspice CPU s and about 4,900 CPU s in Python.
     - medium
     - Every stage has a CPU line (.ci/cpu-lines.toml), the lines sum to at most 9,600 CPU s, and
       ``.ci/run`` prints each stage's and each bench's wall and CPU time beside its line. The
       held-out benches' cost came down through the solver (every setting but the last stops after
       100 Newton iterations without stepping, and a point first tries the setting that pinned its
       state's nearest point), Python's through predicting a bench's points in one call per fit.
       doc/ci.rst gives the release's figures.
     - ``tests/test_cputime.py``; ``tests/test_cells.py::test_a_setting_before_the_last_stops_after_its_newton_count_without_stepping``,
       ``::test_a_chained_deck_takes_its_hints_from_pinned_points_only``;
       ``tests/test_spice.py::test_a_hinted_point_tries_its_hint_first_then_the_list_and_keeps_the_lists_first_checked``;
       ``tests/test_fit.py::test_remembered_points_equal_their_single_predictions``; the stage table
       that ``.ci/run`` prints
   * - D5
     - One left-out list served two builds: a cell left out by the whole library's run (OAI333xp33
       SL) is not built by CI's sample, so the sample's benches could not re-measure it and would
       fail on good data.
     - medium
     - Each entry of signoff/left-out names the configuration whose run found it (sample, library
       or sky130). A run's benches judge the entries of the cells the run builds, whichever run
       found them, print the others as not evaluated in that run, and fail on an entry that their
       own configuration found but no longer builds.
     - ``tests/test_leftout.py::test_an_item_the_library_run_found_is_not_evaluated_by_the_sample_run``,
       ``::test_an_item_of_a_cell_its_own_run_no_longer_builds_fails``,
       ``::test_a_built_cell_that_another_run_found_is_judged_here``

Found while building
--------------------

Each of these is now in the code with its measured case.

- The solution checks as first written rejected good points. The 0.1% current balance is finer
  than ngspice resolves (row R3), and a node that an NMOS lifts towards VDD sits a threshold
  below the rail, outside 10% of VDD (NAND3xp33 R, A=1, B=C=0: 0.554 V at 0.63 V). Fixed nodes
  are now those held strongly (NMOS passing 0, PMOS passing 1), and weakly held nodes are judged
  by their current balance.
- ngspice's default gmin (1e-12 S), pivoting (pivtol 1e-13, pivrel 1e-3) and reltol (1e-3) fail
  or mislead on cold stacks and on nodes between conducting devices. config/asap7.toml gives the
  settings and the failing case of each.
- ngspice's last fallback, the transient op, gives no DC solution (row L4), and on a cold FAx1
  stack it ran for over 15 minutes. The runner deselects it (``optran 1 1 1 0 10u 0``), so a
  point that Newton, gmin and source stepping cannot solve fails at once and goes to the next
  setting.
- At -40 C the femtoampere stack nodes of FAx1 are rounded at about 0.1 pA by the devices'
  1 mOhm resistances. Each point is now solved under a list of solver settings one at a time,
  and the points a setting leaves unsolved go to the next. One setting moves the ground to the
  vdd rail, which rounds nodes near VDD about 30 times finer
  (``tests/test_cells.py::test_fax1_all_inputs_high_converges_at_every_corner``). signoff's own
  runs of FAx1 R at -40 C still find no operating point, so those items stand in
  signoff/pending as tool rows, with the project's checks that stand in for them.
- The current balance does not pin a cold answer down. At -40 C every state of FAx1, NOR2xp33
  and AOI22xp5 in R, L and SL was solved under every solver setting, and 12 of the 252 points
  had accepted solutions more than 1% and 0.05 pW apart: NOR2xp33 R with A=B=1 at 0.63 V gave
  0.27 to 0.34 pW. Their floating nets sit just below VDD, and with the ground at vss a node
  there is stored too coarsely for the femtoampere currents through it. A direct run now prefers
  a solution whose floating nets, rounded and settled at the voltage ngspice stored them against
  the ground of its solve, leave the power uncertain by at most 1% or 0.05 pW
  (``measure.check_resolved``), and keeps the first checked solution only where no setting gives
  one. Counting the rounding alone still let NOR2xp33 SL with A=B=1 through at 2.7% high, settled
  to reltol 1e-3 against vss, so the settling counts too. reports/heldout.md (``make
  heldout-report``) gives the spread after the change;
  ``tests/test_measure.py::test_a_node_near_the_ground_of_its_solve_is_stored_finer`` and
  ``tests/test_spice.py::test_a_point_no_setting_pins_down_keeps_its_first_checked_solution``.
- The VDD-pin current of a direct run can't be read from the VDD net. At -40 C Newton leaves a few
  picoamperes of imbalance at nets that conducting devices hold at a rail, and both the terminals
  on the VDD net and the VDD source carry it: NAND3xp33 L with A=B=1, C=0 at 0.70 V read 17.65 pA
  and 17.85 pA, while its output net was 6.95 pA out of balance and the devices at VSS took
  24.0 pA. The power weighs that imbalance by the microvolts across the conducting devices, so
  the VDD-pin current is taken as (power - the inputs' V times I) / VDD, 24.7 pA there
  (``measure.iddq_a``). A stack's current at VDD is taken from its power in the same way.
- A whole-netlist run of the mapped adder took 0.5 to 1.5 s a vector. Two things cost it. ngspice's
  ``print`` takes about a millisecond for each vector it names, 0.5 s a point for the adder's 2,700
  device quantities and nodes; the adder's decks now ``.save`` them and ``print all`` once a point.
  And a setting that fails went through gmin and source stepping, 2 to 8 s a vector; the adder's
  decks run plain Newton from the instances' own stack solutions, which converges in 5 to 10
  iterations or not at all, and go to the next setting after 100 iterations. A vector now costs
  0.16 to 0.25 s of CPU time.
- At -40 C the adder holds floating stack nodes near both rails at once, so no ground of the solve
  stores all of them finely. With the ground at either rail the nodes near the other jitter by 10
  to 30 mV between Newton steps, and Newton never meets the cells' vntol of 1e-6 V. The adder's
  settings ([adder.spice] in config/asap7.toml) stop at vntol 1e-2 first: the solution must still
  pass the current balance of every floating net and pin the power to 1%, which R with every input
  low at -40 C, 0.63 V does to 0.55%.
- The planted fault that drops the internal nets' gate currents from the adder's IDDQ is not
  caught by ``adder_iddq``: those currents are at most 6.1% of the adder's IDDQ (R, -40 C, 0.77 V),
  under the 10% bound. The same patch is caught by ``adder_second_iddq`` (IDDQ through OpenSTA's
  power, bound 1%) and by ``adder_net_gates``, which judges those currents against the direct
  run's, and the miss stands in signoff/pending.
- In a stack a device can sit with its source above its drain, and BSIM-CMG then swaps its ends:
  the drain takes -ids and the source-side gate currents igs and igcs. Where the outer drain-source
  voltage is within nanovolts of zero, the model's own voltage inside its internal resistances can
  have the other sign, so each device's orientation is the one under which its terminal currents
  sum (``mechanism.orientation``); neither one is an error.
- The device terms' forms do not carry a stack whose off devices hang from a node that a
  conducting NMOS lifts towards VDD: that node sits a threshold below VDD, and the threshold moves
  with temperature. NAND3xp33 R with A=1, B=C=0 is 42% high at 150 C from its terms, and six R
  cells are left out of the 150 C library (signoff/left-out). L and SL cells stay within 4.4% there.
