"""Leakage from one operating point, the solution checks and the second measure."""

import math
import re

import pytest

from fathom_leak import build, cells, measure, spice, stacks
from fathom_leak.kit import load_kit
from fathom_leak.measure import Circuit, MeasureError, Terminal

VDD = 0.7


def _device(name, drain, gate, source, bulk):
    return tuple(Terminal(name, current, node, node)
                 for current, node in zip(measure.TERMINAL_CURRENTS, (drain, gate, source, bulk)))


# One NMOS, drain on VDD, gate driven by input a, source and bulk on VSS.
ONE = Circuit(_device("n0", "vdd", "a", "vss", "vss"), (("vvdd", "vdd"), ("vin_a", "a"), ("vvss", "vss")), "vdd")


def _values(ideff, igtot, i_vdd, i_a, v_a=VDD):
    return {"@n0[ideff]": ideff, "@n0[igtot]": igtot, "@n0[iseff]": -(ideff + igtot), "@n0[isub]": 0.0,
            "v(vdd)": VDD, "v(a)": v_a, "v(vss)": 0.0, "i(vvdd)": i_vdd, "i(vin_a)": i_a, "i(vvss)": ideff + igtot}


def test_device_power_is_the_sum_of_v_times_i():
    values = _values(ideff=3e-11, igtot=2e-12, i_vdd=-3e-11, i_a=-2e-12, v_a=0.6)
    # hand calculation: drain 0.7 V * 30 pA + gate 0.6 V * 2 pA; source and bulk sit at 0 V
    assert measure.device_power_w(ONE, values) == pytest.approx(0.7 * 3e-11 + 0.6 * 2e-12, rel=1e-12)
    assert measure.device_powers_w(ONE, values) == {"n0": pytest.approx(0.7 * 3e-11 + 0.6 * 2e-12, rel=1e-12)}
    # sources deliver power with a negative branch current
    assert measure.source_power_w(ONE, values) == pytest.approx(0.7 * 3e-11 + 0.6 * 2e-12, rel=1e-12)
    assert measure.vdd_pin_current_a(ONE, values) == 3e-11


def test_missing_value_fails():
    values = _values(3e-11, 2e-12, -3e-11, -2e-12)
    del values["v(a)"]
    with pytest.raises(MeasureError, match=r"v\(a\)"):
        measure.device_power_w(ONE, values)


# a real nmos_rvt run

ONE_NMOS = stacks.Stack((stacks.StackDevice("nmos_rvt", 2e-8, 1, "vdd", "vss", "vss", "vss"),))


@pytest.fixture(scope="module")
def nmos_points(tmp_path_factory):
    kit = load_kit()
    config = build.load_config(build.ROOT / "config" / "asap7.toml")
    deck = cells.stack_deck(ONE_NMOS, [(25.0, VDD), (-40.0, VDD)], cells.model_header(kit.model_card("tt")),
                            cells.spice_settings(config), cells.attempts(config["spice"]))
    runner = spice.Runner(tmp_path_factory.mktemp("build"), kit.osdi_path(), jobs=1)
    return runner.run(deck)


def test_real_device_power_equals_vd_times_ideff(nmos_points):
    values = nmos_points[0].values
    circuit = cells.stack_circuit(ONE_NMOS)
    # gate, source and bulk sit at 0 V, so only the drain term is left
    hand = values["v(vdd)"] * values["@n0[ideff]"]  # hand calculation
    assert values["v(vdd)"] == VDD and values["v(vss)"] == 0.0
    assert measure.device_power_w(circuit, values) == pytest.approx(hand, rel=1e-9)
    # The supply reading is quantised near 0.1 pA; at about 16 pA it agrees within 3%, which still
    # catches a factor of 2 or a sign.
    assert measure.source_power_w(circuit, values) == pytest.approx(hand, rel=0.03)
    assert 1e-12 < hand < 1e-10


def test_real_nmos_leakage_at_minus_40c_is_mostly_gidl(nmos_points):
    # 6.2 pA at -40 C, of which 5.9 pA is GIDL (the bulk current): below room temperature weak
    # inversion is not the main leakage.
    values = nmos_points[1].values
    assert values["@n0[ideff]"] == pytest.approx(6.2e-12, rel=0.03)
    assert -values["@n0[isub]"] == pytest.approx(5.9e-12, rel=0.03)


def _fixed(level):
    terminals = _device("n0", "x", "vss", "vss", "vss")
    return Circuit(terminals, (("vvdd", "vdd"),), "vdd", fixed=(("x", level),))


def _fixed_values(volts):
    return {"@n0[ideff]": 1e-12, "@n0[igtot]": 0.0, "@n0[iseff]": -1e-12, "@n0[isub]": 0.0,
            "v(x)": volts, "v(vss)": 0.0}


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("sense", [1, -1])
def test_fixed_node_just_inside_ten_percent_passes(level, sense):
    volts = VDD * level + sense * 0.099 * VDD
    measure.check_solution(_fixed(level), _fixed_values(volts), VDD, 1e-3)


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("sense", [1, -1])
def test_fixed_node_just_past_ten_percent_fails(level, sense):
    volts = VDD * level + sense * 0.101 * VDD
    with pytest.raises(MeasureError, match=r"fixed node x .* more than 10% of VDD"):
        measure.check_solution(_fixed(level), _fixed_values(volts), VDD, 1e-3)


def test_fixed_node_without_voltage_fails():
    values = _fixed_values(0.0)
    del values["v(x)"]
    with pytest.raises(MeasureError, match=r"v\(x\)"):
        measure.check_solution(_fixed(0), values, VDD, 1e-3)


def test_fixed_net_that_touches_no_terminal_fails():
    circuit = Circuit(_device("n0", "x", "vss", "vss", "vss"), (), "vdd", fixed=(("y", 0),))
    with pytest.raises(MeasureError, match="y"):
        measure.check_solution(circuit, _fixed_values(0.0), VDD, 1e-3)


def _floating():
    # m0 from x down to vss, m1 from vdd down to x: x is the stack node, free
    terminals = _device("m0", "x", "vss", "vss", "vss") + _device("m1", "vdd", "vss", "x", "vss")
    return Circuit(terminals, (("vvdd", "vdd"),), "vdd", floating=("x",))


def _floating_values(volts, through, residual, conductance=0.0):
    """Current `through` the stack; the x node's currents sum to `residual` (m0's drain takes more).
    Each device's gm and gds are `conductance`."""
    return {"@m0[ideff]": through + residual, "@m0[igtot]": 0.0, "@m0[iseff]": -(through + residual), "@m0[isub]": 0.0,
            "@m1[ideff]": through, "@m1[igtot]": 0.0, "@m1[iseff]": -through, "@m1[isub]": 0.0,
            "@m0[gm]": conductance, "@m0[gds]": conductance, "@m1[gm]": conductance, "@m1[gds]": conductance,
            "v(x)": volts, "v(vdd)": VDD, "v(vss)": 0.0}


def _terms(volts, through, residual, conductance, reltol):
    """The floating net's limit terms, from the module's own functions, for x's two terminals (m0's
    drain and m1's source)."""
    currents = [through + residual, -through]
    return {"kcl share": measure.KCL_SHARE * sum(map(abs, currents)),
            "balance floor": measure.balance_floor_a(list(zip(("ideff", "iseff"), currents)), VDD),
            "settle floor": measure.settle_floor_a([2 * conductance, 2 * conductance], volts, reltol)}


def _residual_at(share, case, sign=1):
    """The residual of this sign that is `share` of its own limit (the limit moves a little with it)."""
    volts, through, conductance, reltol = case
    residual = 0.0
    for _ in range(50):
        residual = sign * share * max(_terms(volts, through, residual, conductance, reltol).values())
    return residual


# (node volts, current through the stack, each gm and gds, reltol): each binds another term of the limit
REGIMES = {
    "kcl share": (0.35, 1e-6, 1e-9, 1e-3),
    "settle floor": (0.35, 1e-9, 1e-6, 1e-3),
    "balance floor": (0.35, 1e-12, 1e-12, 1e-6),
}


def test_each_regime_binds_its_term():
    for name, (volts, through, conductance, reltol) in REGIMES.items():
        terms = _terms(volts, through, 0.0, conductance, reltol)
        assert max(terms, key=terms.get) == name


@pytest.mark.parametrize("regime", REGIMES)
@pytest.mark.parametrize("sign", [1, -1])
def test_floating_net_just_inside_its_limit_passes(regime, sign):
    case = REGIMES[regime]
    residual = _residual_at(0.99, case, sign)
    values = _floating_values(case[0], case[1], residual, case[2])
    measure.check_solution(_floating(), values, VDD, case[3])


@pytest.mark.parametrize("regime", REGIMES)
@pytest.mark.parametrize("sign", [1, -1])
def test_floating_net_just_past_its_limit_fails(regime, sign):
    case = REGIMES[regime]
    residual = _residual_at(1.01, case, sign)
    values = _floating_values(case[0], case[1], residual, case[2])
    with pytest.raises(MeasureError, match=r"floating net x: device currents sum to"):
        measure.check_solution(_floating(), values, VDD, case[3])


def test_the_attempts_reltol_sets_the_settle_floor():
    # a residual inside the limit at reltol 1e-3 is far outside it at 1e-6
    case = REGIMES["settle floor"]
    values = _floating_values(case[0], case[1], _residual_at(0.5, case), case[2])
    measure.check_solution(_floating(), values, VDD, 1e-3)
    with pytest.raises(MeasureError, match="floating net x"):
        measure.check_solution(_floating(), values, VDD, 1e-6)


def test_transient_op_leftover_fails():
    # Nodes left 30% out of balance by a transient op, at -40 C (conductances of a
    # subthreshold stack: about I / (n kT/q))
    values = _floating_values(0.05, 1e-11, 0.3e-11, 1e-11 / 0.03)
    with pytest.raises(MeasureError, match="floating net x"):
        measure.check_solution(_floating(), values, VDD, 1e-3)


def test_floors_against_a_hand_calculation():
    # (gm + gds) of each device at the node, times 2 (reltol |V| + vntol)
    assert measure.settle_floor_a([3e-9, 1e-9], 0.35, 1e-3) == pytest.approx(4e-9 * 2 * (1e-3 * 0.35 + 1e-6), rel=1e-12)
    # one source or drain end at the node (the gate current passes no internal resistance)
    assert measure.balance_floor_a([("ideff", 1e-12), ("igtot", 1e-13)], 0.7) == 2 * math.ulp(0.7) / 1e-3
    assert 2 * math.ulp(0.7) / 1e-3 == pytest.approx(0.22e-12, rel=0.01)


def test_floating_net_that_touches_no_terminal_fails():
    circuit = Circuit(_device("m0", "x", "vss", "vss", "vss"), (), "vdd", floating=("y",))
    with pytest.raises(MeasureError, match="floating net y touches no device terminal"):
        measure.check_solution(circuit, _floating_values(0.1, 1e-12, 0.0), VDD, 1e-3)


@pytest.mark.parametrize("missing", ["@m1[iseff]", "@m0[gds]", "v(x)"])
def test_floating_net_without_a_value_fails(missing):
    values = _floating_values(0.1, 1e-12, 0.0)
    del values[missing]
    with pytest.raises(MeasureError, match=re.escape(f"no value for {missing}")):
        measure.check_solution(_floating(), values, VDD, 1e-3)


def _second(ideff, share):
    """Values whose source power is `share` away from the device power (VDD carries it all)."""
    device_w = VDD * ideff
    return _values(ideff, 0.0, i_vdd=-(device_w * (1 + share)) / VDD, i_a=0.0)


@pytest.mark.parametrize("sense", [1, -1])
def test_second_measure_passes_just_inside_one_percent(sense):
    assert measure.check_second_measure(ONE, _second(2e-9, sense * 0.0099)) == pytest.approx(0.0099, rel=1e-6)


@pytest.mark.parametrize("sense", [1, -1])
def test_second_measure_fails_just_past_one_percent(sense):
    with pytest.raises(MeasureError, match=r"differ by 1\.01%, over 1%"):
        measure.check_second_measure(ONE, _second(2e-9, sense * 0.0101))


def test_second_measure_is_not_taken_below_one_nanoampere():
    assert measure.check_second_measure(ONE, _second(0.99e-9, 0.5)) is None
    with pytest.raises(MeasureError):
        measure.check_second_measure(ONE, _second(1.01e-9, 0.5))


def test_leaving_out_one_input_driver_breaks_the_second_measure():
    # The input drivers deliver part of the power (gate tunnelling). Here input a
    # delivers 2% of it: all sources agree with the devices, VDD alone does not.
    ideff, igtot = 2e-9, 0.02 / 0.98 * 2e-9
    values = _values(ideff, igtot, i_vdd=-ideff, i_a=-igtot)
    devices = measure.device_power_w(ONE, values)
    assert measure.check_second_measure(ONE, values) == pytest.approx(0.0, abs=1e-12)
    without_a = measure.source_power_w(ONE, values, leave_out=("vin_a",))
    assert abs(devices - without_a) / devices == pytest.approx(0.02, rel=1e-9)
    assert measure.second_measure_share(ONE, values, leave_out=("vin_a",)) == pytest.approx(0.02, rel=1e-9)
    assert measure.second_measure_share(ONE, values, leave_out=("vin_a",)) > measure.SECOND_MEASURE_SHARE
    # a circuit that forgot the driver fails the check
    no_driver = Circuit(ONE.terminals, (("vvdd", "vdd"), ("vvss", "vss")), "vdd")
    with pytest.raises(MeasureError, match="differ by 2.00%"):
        measure.check_second_measure(no_driver, values)


def test_second_measure_needs_power_above_zero():
    values = _values(2e-9, 0.0, i_vdd=-2e-9, i_a=0.0)
    values["v(vdd)"] = 0.0  # a supply left at 0 V: the devices dissipate nothing
    with pytest.raises(MeasureError, match="not above zero"):
        measure.check_second_measure(ONE, values)


def _lever_values(volts, g_low_s, g_high_s, through=1e-14):
    """x between m0 (to vss) and m1 (from vdd), balanced; m0's gm + gds is g_low_s, m1's g_high_s."""
    values = _floating_values(volts, through, 0.0)
    values.update({"@m0[gm]": g_low_s / 2, "@m0[gds]": g_low_s / 2, "@m1[gm]": g_high_s / 2, "@m1[gds]": g_high_s / 2})
    return values


def test_lever_against_a_hand_calculation():
    # m0 carries 0.6 V, m1 0.1 V: (2 pS * 0.6 V + 6 pS * 0.1 V) / 8 pS = 0.225 V
    assert measure.lever_v(_floating(), _lever_values(0.6, 2e-12, 6e-12), "x") == pytest.approx(0.225, rel=1e-12)
    # the larger conductance weighs more, in either order
    assert measure.lever_v(_floating(), _lever_values(0.6, 6e-12, 2e-12), "x") == pytest.approx(0.475, rel=1e-12)
    # no conductance: the largest voltage across a channel at the node
    assert measure.lever_v(_floating(), _lever_values(0.6, 0.0, 0.0), "x") == pytest.approx(0.6, rel=1e-12)


def test_a_node_near_the_ground_of_its_solve_is_stored_finer():
    values = _lever_values(0.675, 2e-12, 2e-12)
    at_vss = measure.unresolved_w(_floating(), values, 0.0, 1e-6)
    at_vdd = measure.unresolved_w(_floating(), values, VDD, 1e-6)
    lever = measure.lever_v(_floating(), values, "x")
    assert at_vss == pytest.approx(2 * 2 * math.ulp(0.675) / 1e-3 * lever, rel=1e-12)
    assert at_vdd == pytest.approx(2 * 2 * math.ulp(0.025) / 1e-3 * lever, rel=1e-12)
    assert at_vdd < at_vss / 16


def _pinned_case(allowed_w, share, through):
    """Values at x = 0.6 V, ground at vss, whose uncertainty is `share` of allowed_w."""
    floor_a = 2 * 2 * math.ulp(0.6) / 1e-3
    lever_v = share * allowed_w / floor_a
    # (g0 * 0.6 + g1 * 0.1) / (g0 + g1) = lever_v
    g_high_s = 1e-12
    g_low_s = g_high_s * (lever_v - 0.1) / (0.6 - lever_v)
    return _lever_values(0.6, g_low_s, g_high_s, through)


@pytest.mark.parametrize("through, bound", [(1e-14, "floor"), (3e-11, "share")])
def test_uncertainty_just_inside_passes_and_just_past_is_unresolved(through, bound):
    power_w = measure.device_power_w(_floating(), _pinned_case(1.0, 0.5, through))
    allowed_w = max(measure.RESOLVED_SHARE * power_w, measure.RESOLVED_FLOOR_W)
    assert (allowed_w == measure.RESOLVED_FLOOR_W) == (bound == "floor")
    inside = _pinned_case(allowed_w, 0.999, through)
    assert measure.check_resolved(_floating(), inside, 0.0, 1e-6) == pytest.approx(0.999 * allowed_w, rel=1e-9)
    with pytest.raises(measure.Unresolved, match="uncertain by"):
        measure.check_resolved(_floating(), _pinned_case(allowed_w, 1.001, through), 0.0, 1e-6)
    # an unresolved solution is still a MeasureError to any caller that does not tell them apart
    assert issubclass(measure.Unresolved, MeasureError)


def test_uncertainty_of_a_net_without_a_value_fails():
    values = _lever_values(0.6, 2e-12, 2e-12)
    del values["@m1[gm]"]
    with pytest.raises(MeasureError, match=r"@m1\[gm\]"):
        measure.unresolved_w(_floating(), values, 0.0, 1e-6)


def test_a_node_settled_to_a_loose_reltol_is_unresolved_where_its_conductance_is_large():
    """Where the channels at the node conduct 1 nS, a reltol of 1e-3 against a node stored at
    0.6 V leaves 2 * 1 nS * (0.6 mV + 1 uV) = 1.2 pA unsettled, above the 0.44 pA of rounding; with
    the ground at the node's rail the settling floor shrinks with the stored voltage."""
    values = _lever_values(0.6, 1e-9, 1e-9)
    lever = measure.lever_v(_floating(), values, "x")
    settled = 2e-9 * 2 * (1e-3 * 0.6 + 1e-6)
    assert measure.unresolved_w(_floating(), values, 0.0, 1e-3) == pytest.approx(settled * lever, rel=1e-12)
    assert measure.unresolved_w(_floating(), values, 0.0, 1e-6) == pytest.approx(2 * 2 * math.ulp(0.6) / 1e-3 * lever, rel=1e-12)
    assert measure.unresolved_w(_floating(), values, VDD, 1e-3) < settled * lever / 5


def test_the_settle_floor_follows_each_settings_vntol():
    """A setting that stops Newton at vntol 3e-3 V leaves a node up to that far from settled, so its
    floor must be at least (gm + gds) x 2 x 3e-3 V. The floor takes ngspice's default vntol whatever
    the setting's own: a listed miss (signoff/pending)."""
    conductances_s, volts, reltol, vntol_v = [1e-9], 0.7, 1e-3, 3e-3
    floor_a = measure.settle_floor_a(conductances_s, volts, reltol)
    wanted_a = sum(conductances_s) * 2 * (reltol * volts + vntol_v)
    if floor_a < wanted_a:
        pytest.xfail(f"listed miss: the settle floor {floor_a:.3g} A is below the {wanted_a:.3g} A that vntol "
                     f"{vntol_v:g} V leaves (signoff/pending)")
    assert floor_a >= wanted_a
