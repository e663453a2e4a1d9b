"""The stacks' mechanism terms: each boundary current split by mechanism from its devices, the terms
fitted on the parts, and the fits that write a corner's library."""

import numpy as np
import pytest

from fathom_leak import build, cell_report, cells, mechanism, stacks

ROOT = build.ROOT
N = "nmos_rvt"


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return build.Project(ROOT / "config" / "asap7.toml", tmp_path_factory.mktemp("build"))


def device(drain, gate, source, model=N):
    return stacks.StackDevice(model, 2e-8, 2, drain, gate, source, "vss" if model.startswith("n") else "vdd")


# an off NMOS pair from vdd to vss with its upper gate at VDD (a NAND's pull-down with A = 1, B = 0)
LIFTED = stacks.Stack((device("vdd", "vdd", "n0"), device("n0", "vss", "vss")))


def test_a_reversed_device_by_hand():
    """With the source above the drain the model swaps its ends: the drain then takes -ids and the
    source-side gate currents igs and igcs, the source ids and igd and igcd."""
    values = {name: 0.0 for name in mechanism.QUANTITIES} | {"ids": 2e-12, "igs": -3e-15, "igd": -5e-15, "igidl": 7e-15}
    values |= {"ideff": -2e-12 + 3e-15 + 7e-15, "iseff": 2e-12 + 5e-15, "igtot": -8e-15, "isub": -7e-15}
    mechanism.check_sum(values, "reversed", reversed_=True)
    with pytest.raises(mechanism.MechanismError):
        mechanism.check_sum(values, "forward", reversed_=False)
    assert mechanism.orientation(values, "either", reversed_=False) is True
    power = mechanism.device_power_w(values, {"d": 0.1, "g": 0.0, "s": 0.7, "b": 0.0}, reversed_=True)
    # channel: -ids at the drain, +ids at the source: 2 pA x (0.7 - 0.1) V
    assert power["channel"] == pytest.approx(2e-12 * 0.6, rel=1e-12)
    # gate: 3 fA from the drain (0.1 V) and 5 fA from the source (0.7 V) into the gate at 0 V
    assert power["gate"] == pytest.approx(3e-15 * 0.1 + 5e-15 * 0.7, rel=1e-12)
    assert power["gidl_gisl"] == pytest.approx(7e-15 * 0.1, rel=1e-12)


def test_a_stack_runs_parts_sum_to_its_boundary_currents(project):
    wanted = {LIFTED.key: (LIFTED, [(-40.0, 0.63), (25.0, 0.7), (125.0, 0.77)])}
    run = cells.run_stacks(project.runner, wanted, project.header_text, project.settings, project.reltols)[LIFTED.key]
    for currents, parts, watts, power in zip(run.currents_a, run.parts_a, run.parts_w, run.powers_w):
        for name, value in currents.items():
            assert sum(parts[name].values()) == pytest.approx(value, rel=1e-9, abs=1e-24)
        assert sum(watts.values()) == pytest.approx(power, rel=1e-9)
        assert parts[cells.VDD_CURRENT]["channel"] > 0 and parts[cells.VDD_CURRENT]["gidl_gisl"] > 0


def _run(parts_per_point, resolution=0.0):
    currents = [{name: sum(values.values()) for name, values in parts.items()} for parts in parts_per_point]
    return cells.StackRun([0.0] * len(currents), [{}] * len(currents), currents, [resolution] * len(currents), parts_per_point,
                          [{}] * len(currents))


POINTS = [(t, v) for t in (-40.0, 0.0, 40.0, 80.0, 125.0) for v in (0.63, 0.7, 0.77)]
PAIR = stacks.Stack((device("vdd", "vss", "n0"), device("n0", "vss", "vss")))


def _parts(gate_sign=1.0, gate_scale=1.0):
    found = []
    for t, v in POINTS:
        k = t + 273.15
        channel = 10 ** (-9.0 + 2.0 * np.log10(k) - 1500.0 / k + 100.0 * v / k)
        gate = gate_sign * gate_scale * 10 ** (-15.0 + 1.5 * v + 2.0 * np.log10(v) + 2.5 * np.log10(k))
        found.append({cells.VDD_CURRENT: {"channel": channel, "gidl_gisl": 0.0, "gate": gate, "junction": 0.0},
                      cells.gate_current(0): {"gate": -1e-15}, cells.gate_current(1): {"gate": -1e-15}})
    return found


def test_terms_recover_their_parts_with_a_negative_part_kept_negative():
    terms = cells.fit_stack_terms({"k": _run(_parts(-1.0, 0.01))}, {"k": POINTS}, {"k": PAIR})["k"]
    assert set(terms.terms[cells.VDD_CURRENT]) == {"channel", "gate"}
    assert "at most" in terms.dropped[cells.VDD_CURRENT]["gidl_gisl"]
    k, v = 60.0 + 273.15, 0.72
    by_hand = 10 ** (-9.0 + 2.0 * np.log10(k) - 1500.0 / k + 100.0 * v / k) - 0.01 * 10 ** (
        -15.0 + 1.5 * v + 2.0 * np.log10(v) + 2.5 * np.log10(k))
    assert terms.current_a(cells.VDD_CURRENT, 60.0, 0.72) == pytest.approx(by_hand, rel=1e-9)


@pytest.mark.parametrize("scale, fails", [(0.9e-3, False), (1.1e-3, True)])
def test_a_part_that_changes_sign_past_a_thousandth_fails(scale, fails):
    """The gate part flips sign at one point; at 0.9e-3 of the current it is left out, at 1.1e-3 it fails."""
    parts = _parts()
    for point in parts:
        total = point[cells.VDD_CURRENT]["channel"]
        point[cells.VDD_CURRENT]["gate"] = scale * total
    parts[3][cells.VDD_CURRENT]["gate"] *= -1
    if fails:
        with pytest.raises(cells.CellError, match="changes sign"):
            cells.fit_stack_terms({"k": _run(parts)}, {"k": POINTS}, {"k": PAIR})
    else:
        terms = cells.fit_stack_terms({"k": _run(parts)}, {"k": POINTS}, {"k": PAIR})["k"]
        assert "changes sign" in terms.dropped[cells.VDD_CURRENT]["gate"]


def test_a_corner_is_written_by_the_spline_fits_anywhere_in_their_box(project, monkeypatch):
    monkeypatch.setattr(build, "flavour_fits", lambda *args: "spline")
    monkeypatch.setattr(build, "flavour_terms", lambda *args: "terms")
    assert build.corner_fits(project, "R", [], 25.0, 0.7) == "spline"
    assert build.corner_fits(project, "R", [], 150.0, 0.77) == "spline"
    with pytest.raises(cells.CellError, match="outside the fit's box"):
        build.corner_fits(project, "R", [], 150.5, 0.77)


def test_the_terms_are_fitted_inside_the_models_temperatures_only(project, monkeypatch):
    seen = {}

    def fit_terms(runs, points, stacks_by_key):
        seen.update(points)
        return {}
    run = cells.StackRun([1.0, 2.0, 3.0], [{}, {}, {}], [{}, {}, {}], [0.0, 0.0, 0.0], [{}, {}, {}], [{}, {}, {}])
    monkeypatch.setattr(build, "flavour_runs", lambda *args: ({"k": run}, {"k": [(125.0, 0.7), (125.5, 0.7), (-40.0, 0.63)]},
                                                               {"k": PAIR}))
    monkeypatch.setattr(cells, "fit_stack_terms", fit_terms)
    build.flavour_terms(project, "R", [])
    assert seen == {"k": [(125.0, 0.7), (-40.0, 0.63)]}
    assert run.at([0, 2]).powers_w == [1.0, 3.0]


@pytest.mark.parametrize("order", [1, -1])
def test_the_leading_state_in_both_orders(order):
    class Model:
        states = [{"A": 0}, {"A": 1}][::order]
    parts = [{"channel": 9.0, "gidl_gisl": 1.0, "gate": 0.0, "junction": 0.0},
             {"channel": 2.0, "gidl_gisl": 6.0, "gate": 2.0, "junction": 0.0}][::order]
    leads = {name: (when, share) for name, when, share, _ in cell_report.leading_states(Model, {25.0: parts})}
    assert leads["channel"] == ("!A", pytest.approx(0.9)) and leads["gidl_gisl"] == ("A", pytest.approx(0.6))
    with pytest.raises(cells.CellError):
        cell_report.shares_of({"channel": 0.0, "gidl_gisl": 0.0, "gate": 0.0, "junction": 0.0})
