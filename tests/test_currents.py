"""Per-state currents: the stacks' boundary currents, their fits, the state's pin currents, Liberty's
leakage_current group and the direct run's IDDQ."""

from pathlib import Path

import pytest

from fathom_leak import build, cells, liberty, logic, measure, netlist, stacks, validate
from fathom_leak.kit import load_kit

ROOT = Path(__file__).resolve().parent.parent
CONFIG = build.load_config(ROOT / "config" / "asap7.toml")
N, P = "nmos_rvt", "pmos_rvt"


def device(model, drain, gate, source, bulk):
    return stacks.StackDevice(model, 2e-8, 1, drain, gate, source, bulk)


# an off NMOS pair from vdd (an output at 1) down to vss, and a quiet NMOS (drain, gate, source at vss)
OFF_PAIR = stacks.Stack((device(N, "vdd", "vss", "n0", "vss"), device(N, "n0", "vss", "vss", "vss"),
                         device(N, "vss", "vss", "vss", "vss")))


def test_quiet_devices_carry_structural_zeros():
    signs = cells.boundary_currents(OFF_PAIR)
    assert signs == {cells.VDD_CURRENT: 1, cells.gate_current(0): -1, cells.gate_current(1): -1}
    # drain, gate and source at VDD, bulk at ground: quiet, so nothing enters at VDD
    quiet_at_vdd = stacks.Stack((device(N, "vdd", "vdd", "vdd", "vss"), device(N, "vss", "vdd", "vss", "vss")))
    assert cells.boundary_currents(quiet_at_vdd) == {cells.gate_current(1): 1}


@pytest.mark.parametrize("name, sign", [(cells.VDD_CURRENT, 1), (cells.gate_current(0), -1)])
def test_a_sign_that_flips_past_the_floor_fails(name, sign):
    """The current at VDD may flip within the run's rounding floor, a gate current within a
    thousandth of the bound's floor (1 pW / VDD)."""
    signs = cells.boundary_currents(OFF_PAIR)
    resolution, vdd_v = 1e-13, 0.7
    floor = cells.floor_a(name, resolution, vdd_v)
    assert floor == (resolution if name == cells.VDD_CURRENT else 1e-3 * 1e-12 / vdd_v)
    cells.check_signs({name: -sign * floor * 0.999}, signs, resolution, vdd_v, "deck")
    cells.check_signs({name: sign * floor * 5}, signs, resolution, vdd_v, "deck")
    with pytest.raises(cells.CellError, match="deck: the .* current is .* of the wrong sign"):
        cells.check_signs({name: -sign * floor * 1.001}, signs, resolution, vdd_v, "deck")


def _run(points, vdd_a, gate_a, resolution_a):
    currents = [{cells.VDD_CURRENT: vdd, cells.gate_current(0): gate, cells.gate_current(1): gate}
                for vdd, gate in zip(vdd_a, gate_a)]
    return cells.StackRun([0.0] * len(points), [{}] * len(points), currents, [resolution_a] * len(points))


def test_a_current_that_no_point_resolves_is_not_fitted_and_adds_zero():
    points = [(temp, vdd) for temp in (-40.0, 0.0, 40.0, 80.0, 125.0) for vdd in (0.63, 0.7, 0.77)]
    vdd_a = [1e-12 * (1 + index) for index in range(len(points))]
    unresolved = [-1e-18] * len(points)
    fits = cells.fit_stacks({"k": _run(points, vdd_a, unresolved, 1e-13)}, {"k": points}, {"k": OFF_PAIR}, CONFIG["fit"])
    assert fits["k"].fits[cells.gate_current(0)] is None
    assert fits["k"].current_a(cells.gate_current(0), 25.0, 0.7) == 0.0
    assert fits["k"].fits[cells.VDD_CURRENT] is not None
    # one point above the resolution: the current is fitted, with its sign
    resolved = list(unresolved)
    resolved[-1] = -2e-13
    fits = cells.fit_stacks({"k": _run(points, vdd_a, resolved, 1e-13)}, {"k": points}, {"k": OFF_PAIR}, CONFIG["fit"])
    assert fits["k"].fits[cells.gate_current(0)] is not None
    assert fits["k"].current_a(cells.gate_current(0), 125.0, 0.77) < 0


class _Constant:
    def __init__(self, value):
        self.value = value

    def predict_w(self, temp_c, vdd_v):
        return [self.value]


def test_state_currents_against_a_hand_sum():
    """BUFx8 R with A=1: its first stage's output is at 0, so the second stage's gates sit at 0 and
    their currents reach no pin; A delivers the first stage's gate currents; the VDD pin delivers
    every current that enters at VDD. Each stack's currents are set apart by powers of ten."""
    net = netlist.read_cell(load_kit().netlist_path("R"), "BUFx8_ASAP7_75t_R")
    model = cells.cell_model(net, "R")
    state = model.states.index({"A": 1})
    fits, expected_vdd, expected_pin = {key: None for key in model.stacks()}, 0.0, 0.0
    devices = {d.name: d for d in net.devices}
    values = logic.evaluate(net, model.states[state])
    for position, use in enumerate(model.uses[state]):
        signs = cells.boundary_currents(use.stack)
        size = 10.0 ** -(12 + position)
        fits[use.stack.key] = cells.StackFits(signs, {name: _Constant(size) for name in signs})
        for name, sign in signs.items():
            if name == cells.VDD_CURRENT:
                expected_vdd += size
                continue
            gate_net = net.net_of(devices[use.device_names[int(name.split()[1])]].gate)
            if gate_net == net.net_of("A"):
                expected_pin += sign * size
            elif values[gate_net] == 1:
                expected_vdd += sign * size
    found = cells.state_currents(model, fits, 25.0, 0.7)[state]
    assert found.vdd_a == pytest.approx(expected_vdd, rel=1e-12)
    assert found.pins_a == {"A": pytest.approx(expected_pin, rel=1e-12)}
    assert found.power_w == pytest.approx(0.7 * (expected_vdd + expected_pin), rel=1e-12)
    assert found.vss_a == pytest.approx(-(expected_vdd + expected_pin), rel=1e-12)


GROUP = liberty.Current("A & !B", 2.5e-9, (("A", 1, 3.0e-10), ("B", 0, -1.0e-10)))


def _read(text):
    return liberty.read_current(text, "test")


def _written():
    return "\n".join(liberty.current_group("NAND2", GROUP))


def test_a_group_reads_back_and_sums_to_zero():
    group = _read(_written())
    assert group.pg == {"VDD": 2.5e-9, "VSS": pytest.approx(-2.7e-9)}
    assert group.gates == {"A": ("input_high_value", 3e-10), "B": ("input_low_value", -1e-10)}


@pytest.mark.parametrize("pins", [(("A", 1, -3.0e-10), ("B", 0, -1.0e-10)), (("A", 1, 3.0e-10), ("B", 0, 1.0e-10))])
def test_the_writer_refuses_a_gate_current_of_the_wrong_sign(pins):
    with pytest.raises(liberty.LibertyError, match="wrong sign"):
        liberty.current_group("NAND2", liberty.Current("A & !B", 2.5e-9, pins))


@pytest.mark.parametrize("old, new, why", [
    ("value : -2.7e-09", "value : -2.6e-09", "sum to"),
    ("input_high_value : 3e-10", "input_high_value : -3e-10", "wrong sign"),
    ("value : 2.5e-09", "value : 2.5e-O9", "not a number"),
    ("pg_current (VSS)", "pg_current (VSSX)", "expected VDD and VSS"),
    ("input_low_value : -1e-10", "input_low_value : ", "not a number"),
])
def test_a_garbled_or_unbalanced_group_fails(old, new, why):
    text = _written()
    assert old in text
    with pytest.raises(liberty.LibertyError, match=why):
        _read(text.replace(old, new))


class _Direct:
    vdd_pin_current_a = 2.4e-12
    pin_currents_a = {"A": 3.1e-13, "B": -0.9e-13}


def test_a_missing_pin_or_a_level_against_the_when_fails():
    group = _read(_written())
    rows = validate.current_rows_of("NAND2", "R", group, {"A": 1, "B": 0}, _Direct(), 1.0, 0.7, "lib")
    assert [row.entry for row in rows] == ["A & !B: pg_current (VDD)", "A & !B: gate_leakage (A)", "A & !B: gate_leakage (B)"]
    with pytest.raises(validate.ValidateError, match="not for each input"):
        validate.current_rows_of("NAND2", "R", group, {"A": 1, "B": 0, "C": 1}, _Direct(), 1.0, 0.7, "lib")
    with pytest.raises(validate.ValidateError, match="for level 0"):
        validate.current_rows_of("NAND2", "R", group, {"A": 0, "B": 0}, _Direct(), 1.0, 0.7, "lib")


def test_the_current_ratio_just_past_its_bound():
    # 1 pW / 0.7 V = 1.4286 pA binds below 28.6 pA of direct current
    assert validate.current_error_ratio(1e-12 + 1.0001e-12 / 0.7, 1e-12, 0.7) > 1
    assert validate.current_error_ratio(1e-12 + 0.9999e-12 / 0.7, 1e-12, 0.7) < 1
    assert validate.current_error_ratio(100e-12 * 1.0501, 100e-12, 0.7) > 1
    assert validate.current_error_ratio(100e-12 * 0.9499, 100e-12, 0.7) > 1
    assert validate.current_error_ratio(-1e-12, -1e-12 - 1.0e-12 / 0.7 * 0.5, 0.7) < 1


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return build.Project(ROOT / "config" / "asap7.toml", tmp_path_factory.mktemp("build"))


def test_nand3_all_high_at_minus_40c_by_hand_against_the_written_values(project, tmp_path):
    """NAND3xp33 R, -40 C, 0.70 V, A=B=C=1: the VDD pin's current, each input's current and the
    power, summed here term by term from the devices' operating points of one direct run, against
    the values that the libraries write from the stack fits (within the bound), and the input
    drivers' share of the power, which makes leakage_power a poor IDDQ there."""
    cell, temp_c, vdd_v = "NAND3xp33_ASAP7_75t_R", -40.0, 0.7
    net = netlist.read_cell(project.kit.netlist_path("R"), cell)
    path = tmp_path / f"{cell}.sp"
    path.write_text(net.text)
    model = cells.cell_model(net, "R")
    state = {"A": 1, "B": 1, "C": 1}
    index = model.states.index(state)
    point = [(temp_c, vdd_v)]
    runs = cells.run_stacks(project.runner, cells.stack_points_for(model, point), project.header_text,
                            project.settings, project.reltols)
    deck = cells.cell_deck(net, path, state, point, project.header_text, project.settings,
                           cells.floating_guesses(model, runs, 0)[index], "hand", project.reltols)
    circuit = cells.cell_circuit(net, logic.evaluate(net, state))
    [solved] = project.runner.run(deck, cells.solution_check({"hand": circuit}, {"hand": point}, project.reltols, True, True),
                                  cells.to_vss_reference({"hand": point}, project.reltols))
    values = solved.values

    # by hand: each device's four terminals, V times the current into it
    power_w, pins_a = 0.0, {pin: 0.0 for pin in state}
    for device in net.devices:
        name = f"n.xdut.{device.name.lower()}"
        for current, raw in (("ideff", device.drain), ("igtot", device.gate), ("iseff", device.source), ("isub", device.bulk)):
            node = raw.lower() if raw.upper() in {port.upper() for port in net.ports} else f"xdut.{raw.lower()}"
            amperes = values[f"@{name}[{current}]"]
            power_w += (0.0 if node == "vss" else values[f"v({node})"]) * amperes
            if current == "igtot" and net.net_of(raw) in {net.net_of(pin) for pin in state}:
                pins_a[[pin for pin in state if net.net_of(pin) == net.net_of(raw)][0]] += amperes
    iddq_a = (power_w - sum(values[f"v({pin.lower()})"] * amperes for pin, amperes in pins_a.items())) / values["v(vdd)"]
    assert measure.device_power_w(circuit, values) == pytest.approx(power_w, rel=1e-12)
    assert measure.iddq_a(circuit, values) == pytest.approx(iddq_a, rel=1e-12)
    # the input drivers deliver three quarters of the power: leakage_power / VDD is four times IDDQ
    assert 0.2 < vdd_v * iddq_a / power_w < 0.3

    models, _ = build.flavour_models(project, "R")
    fits = build.flavour_fits(project, "R", [m for m in models if m.cell == cell])
    written = cells.state_currents([m for m in models if m.cell == cell][0], fits, temp_c, vdd_v)[index]
    # measured: 0.962 against 0.942 pA, 0.916 against 0.913 pA per input, 2.596 against 2.576 pW;
    # 10% catches a factor of 2 or a current booked to the wrong pin
    assert written.vdd_a == pytest.approx(iddq_a, rel=0.1)
    for pin in state:
        assert written.pins_a[pin] == pytest.approx(pins_a[pin], rel=0.1)
    assert written.power_w == pytest.approx(power_w, rel=0.1)


def test_a_stack_with_free_nodes_near_both_rails_is_not_one_sided():
    # two off NMOS: the node between them floats low
    assert cells.one_sided(OFF_PAIR)
    # an off NMOS pair beside an off PMOS pair in one stack: one node floats low, the other high
    both = stacks.Stack((device(N, "vdd", "vss", "n0", "vss"), device(N, "n0", "vss", "vss", "vss"),
                         device(P, "vdd", "vdd", "n1", "vdd"), device(P, "n1", "vdd", "vss", "vdd")))
    assert not cells.one_sided(both)
    # a node that an on PMOS holds at VDD is no free node
    held = stacks.Stack((device(P, "vdd", "vss", "n1", "vdd"), device(N, "n1", "vss", "n0", "vss"),
                         device(N, "n0", "vss", "vss", "vss")))
    assert cells.one_sided(held)


def test_a_pmos_stacks_vdd_current_fit_at_its_coldest_training_point(project):
    """AOI222xp33 R with A1 = A2 = B2 = C1 = C2 = 1 and B1 = 0 leaks through its pull-up stack of six
    PMOS, where B1's on device joins two off pairs. At tt's training point -40 C, 0.63 V the stack's
    run gives a VDD current of 0.388 pA, below the run's resolution, so the point weighs by the
    bound's floor; a fit of those weights alone gives 4.09 pA there, 2.3 times the bound, and the
    rounds that weigh up a missed point bring it within the bound."""
    net, path = project.copied_netlist("R", "AOI222xp33_ASAP7_75t_R")
    model = cells.cell_model(net, "R")
    index = [dict(state) for state in model.states].index({"A1": 1, "A2": 1, "B1": 0, "B2": 1, "C1": 1, "C2": 1})
    [stack] = [use.stack for use in model.uses[index] if use.stack.key == "68a5b596444938f0"]
    points = project.training["R"]
    runs = cells.run_stacks(project.runner, {stack.key: (stack, points)}, project.header_text, project.settings,
                            project.reltols)
    coldest = points.index((-40.0, 0.63))
    run_a = runs[stack.key].currents_a[coldest][cells.VDD_CURRENT]
    bound_a = max(0.05 * abs(run_a), 1e-12 / 0.63)
    for rounds, within in ((0, False), (project.config["fit"]["bound_rounds"], True)):
        fit_config = dict(project.config["fit"], bound_rounds=rounds)
        fits = cells.fit_stacks(runs, {stack.key: points}, {stack.key: stack}, fit_config)
        fit_a = fits[stack.key].current_a(cells.VDD_CURRENT, -40.0, 0.63)
        assert (abs(fit_a - run_a) <= bound_a) == within, (rounds, fit_a, run_a)
