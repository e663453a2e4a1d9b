"""Whole-cell runs against the physics the method rests on. Each runs ngspice on the kit's own
netlists."""

import re
from pathlib import Path

import pytest

from fathom_leak import build, cells, logic, measure, netlist, spice, stacks
from fathom_leak.kit import load_kit

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return build.Project(ROOT / "config" / "asap7.toml", tmp_path_factory.mktemp("build"))


def kit_cell(project, flavour, cell, folder):
    """The cell read from the kit, written where decks can include it."""
    net = netlist.read_cell(project.kit.netlist_path(flavour), cell)
    path = Path(folder) / f"{cell}.sp"
    path.write_text(net.text)
    return net, path


def direct(project, net, path, state, temp_c, vdd_v):
    """One state at one point, with nodesets from the stacks' own runs, as the bench runs it."""
    model = cells.cell_model(net, "R")
    index = model.states.index(state)
    point = [(temp_c, vdd_v)]
    runs = cells.run_stacks(project.runner, {use.stack.key: (use.stack, point) for use in model.uses[index]},
                            project.header_text, project.settings, project.reltols)
    guesses = cells.floating_guesses(model, runs, 0)
    found = cells.run_direct(project.runner, net, path, [state], point, project.header_text, project.settings,
                             [guesses[index]], project.reltols)
    return model, index, runs, found[0][0]


def test_second_measure_agrees_at_125c_with_input_drivers(project, tmp_path):
    """O3: NAND3xp33 R, 125 C, 0.77 V, A=0, B=C=1 (1.7 nA): the device sum equals the power of all
    sources within 1%. There the input drivers B and C each deliver about 0.3% of it, so leaving one
    out moves the comparison by exactly that driver's share (measured: the sources read 0.29% above
    the devices with every source, 0.02% below without B: at 125 C one driver cannot fail a 1% bound)."""
    net, path = kit_cell(project, "R", "NAND3xp33_ASAP7_75t_R", tmp_path)
    state = {"A": 0, "B": 1, "C": 1}
    circuit = cells.cell_circuit(net, logic.evaluate(net, state))
    deck = cells.cell_deck(net, path, state, [(125.0, 0.77)], project.header_text, project.settings, {}, "o3",
                           project.reltols)
    point = project.runner.run(deck)[0]
    assert measure.vdd_pin_current_a(circuit, point.values) > measure.SECOND_MEASURE_MIN_A
    share = measure.check_second_measure(circuit, point.values)
    assert share is not None and share < measure.SECOND_MEASURE_SHARE
    driver_share = -0.77 * point.values["i(vin_b)"] / measure.device_power_w(circuit, point.values)
    assert 0.001 < driver_share < 0.01
    devices_w = measure.device_power_w(circuit, point.values)
    signed = (measure.source_power_w(circuit, point.values) - devices_w) / devices_w
    without_b = (measure.source_power_w(circuit, point.values, leave_out=("vin_b",)) - devices_w) / devices_w
    assert without_b == pytest.approx(signed - driver_share, rel=1e-9)


def test_second_measure_without_one_input_driver_fails_where_drivers_carry_the_power(project, tmp_path):
    """O3: the VDD source alone is not the comparison. NAND3xp33 R, -40 C, 0.70 V, every input high:
    the input drivers deliver most of the power (gate tunnelling), so the sum of all sources agrees
    with the devices, and the sum without one input driver is off by far more than 1%."""
    net, path = kit_cell(project, "R", "NAND3xp33_ASAP7_75t_R", tmp_path)
    state = {"A": 1, "B": 1, "C": 1}
    circuit = cells.cell_circuit(net, logic.evaluate(net, state))
    deck = cells.cell_deck(net, path, state, [(-40.0, 0.7)], project.header_text, project.settings, {}, "o3cold",
                           project.reltols)
    point = project.runner.run(deck)[0]
    # Below 1 nA the product does not judge the second measure (a source reads in 0.1 pA steps);
    # here the whole comparison is printed for what it shows.
    assert measure.check_second_measure(circuit, point.values) is None
    assert measure.second_measure_share(circuit, point.values) < measure.SECOND_MEASURE_SHARE
    assert measure.second_measure_share(circuit, point.values, leave_out=("vin_a",)) > 10 * measure.SECOND_MEASURE_SHARE


@pytest.mark.parametrize("cell", ["NAND3xp33_ASAP7_75t_R", "BUFx8_ASAP7_75t_R"])
def test_device_power_grouped_by_stack_equals_each_stack_run(project, tmp_path, cell):
    """O3b: in a whole-cell run, the power of each stack's devices equals that stack's own run,
    within the accuracy bound (5% or 1 pW), for every state, at 25 C, 0.70 V."""
    net, path = kit_cell(project, "R", cell, tmp_path)
    for state in logic.states(net):
        model, index, runs, point = direct(project, net, path, state, 25.0, 0.7)
        for use in model.uses[index]:
            grouped_w = sum(point.device_powers_w[f"n.xdut.{name.lower()}"] for name in use.device_names)
            own_w = runs[use.stack.key].powers_w[0]
            assert grouped_w >= 0 and own_w >= 0
            assert abs(grouped_w - own_w) <= max(0.05 * own_w, 1e-12), (state, use.device_names, grouped_w, own_w)


def test_cold_all_low_nand3_converges_to_dc_solution(project, tmp_path):
    """L4, B1: NAND3xp33 R with A=B=C=0 at -40 C, 0.63 V reaches a DC solution that passes the
    checks (the design phase measured 9.11 pW with itl1 = 1000), not a transient op's 211 nW."""
    net, path = kit_cell(project, "R", "NAND3xp33_ASAP7_75t_R", tmp_path)
    _, _, _, point = direct(project, net, path, {"A": 0, "B": 0, "C": 0}, -40.0, 0.63)
    assert 9.0e-12 < point.device_power_w < 9.25e-12


def test_extracted_and_schematic_forms_agree(project, tmp_path):
    """NAND3xp33 R with B=C=1 at 25 C: the extracted netlist (which needed gmin stepping in the
    design phase) and the schematic netlist give the same leakage."""
    state = {"A": 0, "B": 1, "C": 1}
    net, path = kit_cell(project, "R", "NAND3xp33_ASAP7_75t_R", tmp_path)
    _, _, _, extracted = direct(project, net, path, state, 25.0, 0.7)
    cdl = project.kit.netlist_path("R").with_suffix(".cdl")
    schematic = netlist.read_cell(cdl, "NAND3xp33_ASAP7_75t_R")
    spath = tmp_path / "schematic.sp"
    spath.write_text(schematic.text)
    _, _, _, plain = direct(project, schematic, spath, state, 25.0, 0.7)
    assert abs(extracted.device_power_w - plain.device_power_w) <= 1e-3 * plain.device_power_w
    assert 37.0e-12 < extracted.device_power_w < 38.2e-12


def test_single_device_power_is_vd_times_ideff(project):
    """The device-power sum at one point against a hand calculation: one nmos_rvt, nfin = 1,
    VG = 0, VD = VDD: only the drain sits above ground, so the power is VD * ideff."""
    device = stacks.StackDevice("nmos_rvt", 2e-08, 1, "vdd", "vss", "vss", "vss")
    stack = stacks.Stack((device,))
    deck = cells.stack_deck(stack, [(25.0, 0.7)], project.header_text, project.settings, project.reltols)
    point = project.runner.run(deck)[0]
    ideff_a = point.values["@n0[ideff]"]
    assert ideff_a > 0
    assert measure.device_power_w(cells.stack_circuit(stack), point.values) == pytest.approx(0.7 * ideff_a, rel=1e-9)


def test_failed_point_is_not_cached(project, tmp_path, monkeypatch):
    """A point that fails its checks is an error naming the deck, and nothing is cached."""
    device = stacks.StackDevice("nmos_rvt", 2e-08, 1, "vdd", "vss", "vss", "vss")
    stack = stacks.Stack((device,))
    runner = spice.Runner(tmp_path, project.kit.osdi_path(), 1)
    deck = cells.stack_deck(stack, [(25.0, 0.7)], project.header_text, project.settings, project.reltols)

    def refuse(deck, point, folder):
        raise spice.SpiceError("planted: every attempt fails its check")

    with pytest.raises(spice.SpiceError, match="deck.sp"):
        runner.run(deck, refuse)
    assert not list((tmp_path / "cache").glob("*.json")) if (tmp_path / "cache").exists() else True


class _ConstantFit:
    """A stand-in fit with one value everywhere, so the sum can be followed term by term."""

    def __init__(self, value):
        self.value = value

    def predict_w(self, temp_c, vdd_v):
        return [self.value]


def _vdd_only(stack, current_a):
    """StackFits that carry current_a at the stack's nets held at VDD, and no gate current."""
    signs = cells.boundary_currents(stack)
    return cells.StackFits(signs, {name: (_ConstantFit(current_a) if name == cells.VDD_CURRENT else None) for name in signs})


def test_state_leakage_is_the_sum_of_its_stack_fits(project):
    """O1: the written leakage of a state is VDD times the sum of its stacks' fitted currents at the
    grid point, so a fit that moves moves exactly the states that hold its stack."""
    net = netlist.read_cell(project.kit.netlist_path("R"), "NAND3xp33_ASAP7_75t_R")
    model = cells.cell_model(net, "R")
    stacks_by_key = model.stacks()
    keys = sorted(key for key, stack in stacks_by_key.items() if cells.VDD_CURRENT in cells.boundary_currents(stack))
    currents = {key: 10.0 ** -(12 + position) for position, key in enumerate(keys)}
    fits = {key: (_vdd_only(stack, currents[key]) if key in currents else None) for key, stack in stacks_by_key.items()}
    before = cells.state_leakage_w(model, fits, 25.0, 0.7)
    for uses, total in zip(model.uses, before):
        assert total == pytest.approx(0.7 * sum(currents.get(use.stack.key, 0.0) for use in uses), rel=1e-12)
    moved = keys[0]
    fits[moved] = _vdd_only(stacks_by_key[moved], currents[moved] * 3)
    after = cells.state_leakage_w(model, fits, 25.0, 0.7)
    for uses, old, new in zip(model.uses, before, after):
        holds = sum(use.stack.key == moved for use in uses)
        assert new - old == pytest.approx(holds * 0.7 * 2 * 1e-12, rel=1e-9, abs=1e-30)


@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_fax1_all_inputs_high_converges_at_every_corner(project, tmp_path, flavour):
    """FAx1 with A = B = CI = 1 (it converges only with nodesets of its outputs) reaches a
    DC solution that passes the solution checks at each of the nine tt corners, with the project's
    nodesets and solver settings, from the kit's netlist."""
    cell = f"FAx1_ASAP7_75t_{flavour}"
    net, path = kit_cell(project, flavour, cell, tmp_path)
    state = {pin: 1 for pin in net.input_pins()}
    model = cells.cell_model(net, flavour)
    index = model.states.index(state)
    runs = cells.run_stacks(project.runner, {use.stack.key: (use.stack, project.grid) for use in model.uses[index]},
                            project.header_text, project.settings, project.reltols)
    guesses = cells.floating_guesses_per_point(model, runs, len(project.grid))
    found = cells.run_direct(project.runner, net, path, [state], project.grid, project.header_text, project.settings,
                             [guesses[index]], project.reltols)[0]
    assert len(found) == len(project.grid)
    for point, (temp_c, vdd_v) in zip(found, project.grid):
        assert point.device_power_w > 0, (cell, temp_c, vdd_v)


def test_fax1_l_all_low_at_minus_35c_solves_from_its_own_stacks(project, tmp_path):
    """FAx1 L with every input low at -35 C, 0.77 V, between the grid's points: from its stacks' own
    guesses at that point every setting but the last two fails (Newton, gmin and source stepping, or
    a node 15 mV above ground left 10 pA out of balance). A setting that starts the floating nets at
    the ground of its solve, as a run without their nodesets does, reaches a solution that passes
    the checks. Measured from other starts: 145.1 pW without those nodesets, 146.3 pW from the
    -40 C stacks' guesses."""
    net, path = kit_cell(project, "L", "FAx1_ASAP7_75t_L", tmp_path)
    model = cells.cell_model(net, "L")
    state = {"A": 0, "B": 0, "CI": 0}
    index = model.states.index(state)
    point = [(-35.0, 0.77)]
    runs = cells.run_stacks(project.runner, cells.stack_points_for(model, point), project.header_text,
                            project.settings, project.reltols)
    found = cells.run_direct(project.runner, net, path, [state], point, project.header_text, project.settings,
                             [cells.floating_guesses(model, runs, 0)[index]], project.reltols)[0][0]
    assert found.device_power_w == pytest.approx(145.7e-12, rel=0.01)


def test_abstol_is_written_on_every_attempt_or_on_none():
    """abstol, where one setting gives it, is set by every setting of the list, so that no point
    inherits another's; a list without it writes none, so its decks read as before."""
    plain = {"reference": "vss", "reltol": 1e-6, "pivrel": 1e-3, "vntol": 1e-6, "solver": "sparse"}
    wide = plain | {"reltol": 1e-4, "vntol": 1e-4, "abstol": 1e-10}
    both = cells.attempt_lines(cells.attempts({"attempts": [plain, wide]}))
    assert both[0][-1] == f"option abstol = {cells.DEFAULT_ABSTOL_A}" and both[1][-1] == "option abstol = 1e-10"
    assert cells.attempt_lines(cells.attempts({"attempts": [wide, plain]}))[1][-1] == f"option abstol = {cells.DEFAULT_ABSTOL_A}"
    assert not any("abstol" in line for line in cells.attempt_lines(cells.attempts({"attempts": [plain]}))[0])


def test_an_attempt_with_an_unknown_key_fails():
    entry = {"reference": "vss", "reltol": 1e-6, "pivrel": 1e-3, "vntol": 1e-6, "solver": "sparse", "abstol": 1e-10}
    with pytest.raises(cells.CellError, match="abstol, and nothing else"):
        cells.attempts({"attempts": [entry | {"chgtol": 1e-14}]})
    with pytest.raises(cells.CellError, match="needs reference"):
        cells.attempts({"attempts": [{key: value for key, value in entry.items() if key != "vntol"}]})


def test_a_run_split_into_decks_equals_one_deck_a_point(project, tmp_path):
    """More points than one deck holds: two states of NAND3xp33 R at ten points between 60 and 125 C
    give, point for point, the values of a deck of that point alone, in the first, the last and the
    second deck."""
    net, path = kit_cell(project, "R", "NAND3xp33_ASAP7_75t_R", tmp_path)
    model = cells.cell_model(net, "R")
    points = [(60.0 + 6.5 * k, round(0.64 + 0.013 * k, 4)) for k in range(cells.DECK_POINTS + 2)]
    runs = cells.run_stacks(project.runner, cells.stack_points_for(model, points), project.header_text,
                            project.settings, project.reltols)
    guesses = cells.floating_guesses_per_point(model, runs, len(points))[:2]
    split = cells.run_direct(project.runner, net, path, model.states[:2], points, project.header_text,
                             project.settings, guesses, project.reltols)
    assert [len(found) for found in split] == [len(points), len(points)]
    for k in (0, cells.DECK_POINTS - 1, cells.DECK_POINTS + 1):
        alone = cells.run_direct(project.runner, net, path, model.states[:2], [points[k]], project.header_text,
                                 project.settings, [[state_guesses[k]] for state_guesses in guesses], project.reltols)
        assert [found[0].device_power_w for found in alone] == [found[k].device_power_w for found in split]


PLAIN = {"reference": "vss", "reltol": 1e-6, "pivrel": 1e-3, "vntol": 1e-6, "solver": "sparse"}


def test_every_setting_but_the_last_gets_the_newton_count():
    lines = cells.attempt_lines(cells.attempts({"attempts": [PLAIN, PLAIN | {"reference": "vdd"}, PLAIN], "newton_itl1": 100,
                                                "rescue_itl1": 1000}))
    limited = ["option itl1 = 100", "option gminsteps = 0", "option srcsteps = 0"]
    assert lines[0][-3:] == limited and lines[1][-3:] == limited
    assert not any("itl1" in line or "steps" in line for line in lines[2])
    assert not any("itl1" in line for entry in cells.attempt_lines(cells.attempts({"attempts": [PLAIN, PLAIN]}))
                   for line in entry)


@pytest.mark.parametrize("key", ["newton_itl1", "rescue_itl1"])
@pytest.mark.parametrize("count", [99, 100.0, True, "100"])
def test_a_newton_count_below_ngspices_least_or_not_a_count_fails(key, count):
    with pytest.raises(cells.CellError, match=key):
        cells.attempts({"attempts": [PLAIN, PLAIN], "newton_itl1": 100, "rescue_itl1": 1000} | {key: count})


@pytest.mark.parametrize("given", [{"newton_itl1": 100}, {"rescue_itl1": 1000}])
def test_a_newton_count_without_its_rescue_count_fails(given):
    with pytest.raises(cells.CellError, match="come together"):
        cells.attempts({"attempts": [PLAIN, PLAIN]} | given)


def _recording_build(chosen, tried):
    return spice.Deck("d", repr((chosen, [[entry["vntol"] for entry in own] for own in tried])))


def test_staged_runs_each_point_under_its_own_order():
    settings = [PLAIN | {"vntol": 1e-6}, PLAIN | {"vntol": 1e-4}, PLAIN | {"vntol": 1e-3}]
    deck = cells.staged(_recording_build, ["a", "b"], settings, [[0, 1, 2], [2, 0, 1]])
    assert deck.attempt_numbers == ((0,), (2,)) and deck.text == repr((["a", "b"], [[1e-6], [1e-3]]))
    retry = deck.retry([1])
    assert retry.attempt_numbers == ((0,),) and retry.text == repr((["b"], [[1e-6]]))
    assert retry.retry([0]).attempt_numbers == ((1,),) and retry.retry([0]).retry is None


@pytest.mark.parametrize("orders", [[[0, 1, 2]], [[0, 1, 2], [0, 1]], [[0, 1, 2], [0, 1, 1]], [[0, 1, 2], [0, 1, 3]]])
def test_an_order_that_misses_or_repeats_a_setting_fails(orders):
    with pytest.raises(cells.CellError, match="needs an order"):
        cells.staged(_recording_build, ["a", "b"], [PLAIN] * 3, orders)


def test_the_nearest_solved_point_gives_the_hint_in_either_order():
    scale = (1.0, 0.1)
    near, far = ((24.0, 0.70), 5), ((125.0, 0.63), 7)
    assert cells.nearest_setting((25.0, 0.70), [near, far], scale) == 5
    assert cells.nearest_setting((25.0, 0.70), [far, near], scale) == 5
    assert cells.nearest_setting((120.0, 0.63), [near, far], scale) == 7
    assert cells.nearest_setting((25.0, 0.70), [], scale) is None


def test_of_two_points_as_near_the_earlier_hints():
    scale = (1.0, 0.125)
    assert cells.nearest_setting((25.0, 0.625), [((25.0, 0.5), 2), ((25.0, 0.75), 4)], scale) == 2
    assert cells.nearest_setting((25.0, 0.625), [((25.0, 0.75), 4), ((25.0, 0.5), 2)], scale) == 4


def test_each_axis_counts_over_its_span():
    """0.01 V across a 0.14 V span is farther than 1 C across 165 C."""
    points = [(-40.0, 0.63), (125.0, 0.77)]
    scale = cells.axis_scale(points)
    assert cells.nearest_setting((25.0, 0.70), [((25.0, 0.71), 1), ((26.0, 0.70), 2)], scale) == 2


def test_a_chained_deck_takes_its_hints_from_pinned_points_only():
    """The point at 120 C, 0.77 V is nearest the earlier point at 125 C, 0.77 V, which hints only if
    a setting pinned it down; else the one at 25 C, 0.70 V does."""
    config = build.load_config(ROOT / "config" / "asap7.toml")
    net = netlist.read_cell(load_kit().netlist_path("R"), "INVx1_ASAP7_75t_R")
    reltols = cells.attempts(config["spice"])
    earlier = [(25.0, 0.70), (125.0, 0.77)]
    maker = cells.ChainedDeck(net, "x.sp", {"A": 0}, [(120.0, 0.77), (30.0, 0.70)], "", cells.spice_settings(config), {},
                              "d", reltols, earlier, cells.axis_scale(earlier))
    pinned = [[spice.Point(0, {}, attempt=4), spice.Point(1, {}, attempt=6)]]
    open_ = [[spice.Point(0, {}, attempt=4), spice.Point(1, {}, attempt=6, settled=False)]]
    assert maker(pinned).attempt_numbers == ((6,), (4,))
    assert maker(open_).attempt_numbers == ((4,), (4,))
    assert maker([]).attempt_numbers == ((0,), (0,))


def _stepped_nor2(project, folder):
    """NOR2xp33 R with A=B=1 at -15.2964 C, 0.69685 V (a held-out point), which needed gmin stepping
    under the first setting when every setting stepped: (runner, deck, circuit, conditions)."""
    runner = spice.Runner(folder / "build", project.kit.osdi_path(), jobs=1)
    net, path = kit_cell(project, "R", "NOR2xp33_ASAP7_75t_R", folder)
    model = cells.cell_model(net, "R")
    state = {"A": 1, "B": 1}
    index = model.states.index(state)
    point = [(-15.2964, 0.69685)]
    runs = cells.run_stacks(runner, {use.stack.key: (use.stack, point) for use in model.uses[index]},
                            project.header_text, project.settings, project.reltols)
    deck = cells.cell_deck(net, path, state, point, project.header_text, project.settings,
                           cells.floating_guesses(model, runs, 0)[index], "nor2", project.reltols)
    return runner, deck, cells.cell_circuit(net, logic.evaluate(net, state)), {"nor2": point}


def test_a_setting_before_the_last_stops_after_its_newton_count_without_stepping(project, tmp_path):
    """Newton alone does not solve the point within the count under the first setting, the log
    shows no stepping, and a later setting solves it."""
    runner, deck, circuit, conditions = _stepped_nor2(project, tmp_path)
    [point] = runner.run(deck, cells.solution_check({"nor2": circuit}, conditions, project.reltols, True, True),
                         cells.to_vss_reference(conditions, project.reltols))
    logs = sorted((tmp_path / "build" / "runs").glob("nor2-*/run.log"), key=lambda path: path.stat().st_mtime)
    assert "option itl1 = 100" in (logs[0].parent / "deck.sp").read_text()
    first = logs[0].read_text()
    assert "Too many iterations without convergence" in first and not re.search(r"(?i)stepping", first)
    assert point.attempt > 0 and point.settled


def _counting_build(chosen, tried):
    return spice.Deck("d", repr((chosen, [[entry.get("newton_itl1") for entry in own] for own in tried])))


def test_only_a_list_with_a_newton_count_gets_a_rescue_with_the_larger_count():
    limited = cells.attempts({"attempts": [PLAIN, PLAIN | {"vntol": 1e-4}, PLAIN | {"vntol": 1e-3}], "newton_itl1": 100,
                              "rescue_itl1": 1000})
    deck = cells.staged(_counting_build, ["a", "b", "c"], limited)
    assert deck.text == repr((["a", "b", "c"], [[100], [100], [100]])) and deck.rescuable == (0, 1)
    rescue = deck.rescue([2, 0], [[0, 1], [1]])
    assert rescue.attempt_numbers == ((0, 1), (1,)) and rescue.text == repr((["c", "a"], [[1000, 1000], [1000]]))
    assert not any("newton_itl1" in entry for entry in cells.full_attempts(limited))
    assert cells.staged(_counting_build, ["a"], cells.full_attempts(limited)).rescue is None


def _ff_fax1_all_high(flavour, point, folder):
    """FAx1 of the flavour with A=B=CI=1 at a held-out point of the ff box, run as the bench runs it."""
    project = build.Project(ROOT / "config" / "asap7_ff.toml", folder / "build")
    net, path = kit_cell(project, flavour, f"FAx1_ASAP7_75t_{flavour}", folder)
    model = cells.cell_model(net, flavour)
    state = {"A": 1, "B": 1, "CI": 1}
    index = model.states.index(state)
    runs = cells.run_stacks(project.runner, {use.stack.key: (use.stack, [point]) for use in model.uses[index]},
                            project.header_text, project.settings, project.reltols)
    deck = cells.cell_deck(net, path, state, [point], project.header_text, project.settings,
                           cells.floating_guesses(model, runs, 0)[index], "fax1", project.reltols)
    circuit = cells.cell_circuit(net, logic.evaluate(net, state))
    check = cells.solution_check({"fax1": circuit}, {"fax1": [point]}, project.reltols, True, True)
    [found] = project.runner.run(deck, check, cells.to_vss_reference({"fax1": [point]}, project.reltols))
    return found, measure.device_power_w(circuit, found.values)


def test_the_rescue_finds_the_one_setting_that_pins_after_more_than_the_newton_count(tmp_path):
    """FAx1 L at ff, -10.0272 C, 0.75984 V: only the fifth setting pins it, and only after more than
    100 iterations; every setting stepping gave 324.7251 pW there."""
    found, power_w = _ff_fax1_all_high("L", (-10.0272, 0.75984), tmp_path)
    assert (found.attempt, found.settled) == (4, True)
    assert power_w == pytest.approx(324.7251e-12, rel=1e-5)


def test_a_point_the_rescue_does_not_pin_keeps_the_lists_first_checked_setting(tmp_path):
    """FAx1 R at ff, -10.8289 C, 0.78519 V: no setting pins it; the sixth is the list's first to pass
    the checks, after more than 100 iterations, and gave 40.0611 pW with every setting stepping."""
    found, power_w = _ff_fax1_all_high("R", (-10.8289, 0.78519), tmp_path)
    assert (found.attempt, found.settled) == (5, False)
    assert power_w == pytest.approx(40.0611e-12, rel=1e-5)


def _off_nmos_run(project, runner):
    device = stacks.StackDevice("nmos_rvt", 2e-08, 1, "vdd", "vss", "vss", "vss")
    stack = stacks.Stack((device,))
    return cells.run_stacks(runner, {stack.key: (stack, [(25.0, 0.7), (100.0, 0.75)])}, project.header_text,
                            project.settings, project.reltols)


def _refuse(*args, **kwargs):
    raise AssertionError("the runner was asked for decks whose result was kept")


def test_a_second_run_of_the_same_stacks_is_read_back_whole(project, tmp_path, monkeypatch):
    runner = spice.Runner(tmp_path / "build", project.kit.osdi_path(), jobs=1)
    first = _off_nmos_run(project, runner)
    monkeypatch.setattr(spice.Runner, "run_all", _refuse)
    assert _off_nmos_run(project, runner) == first
    assert len(list((tmp_path / "build" / "cache" / "stacks").glob("*.pickle"))) == 1


def test_a_change_to_the_code_that_checks_the_points_runs_them_again(project, tmp_path, monkeypatch):
    runner = spice.Runner(tmp_path / "build", project.kit.osdi_path(), jobs=1)
    _off_nmos_run(project, runner)
    monkeypatch.setattr(spice.Runner, "run_all", _refuse)
    monkeypatch.setattr(cells, "package_source_hash", lambda module: "another source")
    with pytest.raises(AssertionError, match="was kept"):
        _off_nmos_run(project, runner)


def test_a_garbled_kept_result_fails(project, tmp_path):
    runner = spice.Runner(tmp_path / "build", project.kit.osdi_path(), jobs=1)
    _off_nmos_run(project, runner)
    kept, = (tmp_path / "build" / "cache" / "stacks").glob("*.pickle")
    kept.write_bytes(b"not a pickle")
    with pytest.raises(Exception):
        _off_nmos_run(project, runner)


def test_the_kept_results_key_covers_every_module_that_reads_or_checks_points():
    modules = cells.package_modules("cells")
    assert {"__init__", "cells", "spice", "measure", "mechanism", "stacks", "logic", "netlist"} <= set(modules)
    assert "build" not in modules and "validate" not in modules


def test_a_second_direct_run_of_the_same_states_is_read_back_whole(project, tmp_path, monkeypatch):
    runner = spice.Runner(tmp_path / "build", project.kit.osdi_path(), jobs=1)
    net, path = kit_cell(project, "R", "INVx1_ASAP7_75t_R", tmp_path)
    model = cells.cell_model(net, "R")
    point = [(25.0, 0.7)]

    def both_states():
        runs = cells.run_stacks(runner, cells.stack_points_for(model, point), project.header_text, project.settings,
                                project.reltols)
        jobs = [(net, path, model.states, cells.floating_guesses(model, runs, 0))]
        return cells.run_direct_many(runner, jobs, point, project.header_text, project.settings, project.reltols)
    first = both_states()
    monkeypatch.setattr(spice.Runner, "run_all", _refuse)
    monkeypatch.setattr(spice.Runner, "run_chains", _refuse)
    assert both_states() == first
