"""The definition study's sums, scores and verdict on made-up states."""

import pytest

from fathom_leak.kit_bias import StudyError, definition
from fathom_leak.kit_bias.definition import PROJECT, Score, StateRun

VDD_V = 0.7


def nand2_runs():
    """Made-up states of a two-input cell with one output, at 1 unless both inputs are."""
    powers_pw = {(0, 0): 20.0, (0, 1): 30.0, (1, 0): 40.0, (1, 1): 50.0}
    return [StateRun("NAND2xp5", {"A": a, "B": b}, 1, int(not (a and b)), power * 1e-12, power * 1e-12 / VDD_V,
                     {"A": (1e-12 if a else -2e-12), "B": (1e-12 if b else -2e-12)}) for (a, b), power in powers_pw.items()]


def kit_of(runs, scale=1.0):
    return {"NAND2xp5": {(("A", run.inputs["A"]), ("B", run.inputs["B"])): run.all_sources_w * 1e12 * scale for run in runs}}


def score_of(name, flavour, level_pct, pattern_pct):
    return Score(name, flavour, [level_pct] * 3, [pattern_pct, -pattern_pct, pattern_pct])


def test_sums_of_the_definitions():
    runs = nand2_runs()
    assert definition.vdd_only_w(runs, VDD_V, 1e-12)[0] == pytest.approx(20e-12)
    # VSS takes the VDD pin's current and both inputs': 20/0.7 pA - 4 pA
    assert definition.vss_w(runs, VDD_V, 1e-12)[0] == pytest.approx((20e-12 / VDD_V - 4e-12) * VDD_V)
    loaded = definition.loaded_w(4)(runs, VDD_V, 1e-12)
    assert loaded[0] == pytest.approx(20e-12 + 4 * 1e-12 * VDD_V)
    assert loaded[3] == pytest.approx(50e-12)          # output at 0: no load current through VDD
    # (0, 0) averages with (0, 1) and (1, 0); (1, 1) with (0, 1) and (1, 0)
    assert definition.neighbour_mean_w(runs, VDD_V, 1e-12) == pytest.approx([30e-12, 100e-12 / 3, 110e-12 / 3, 40e-12])
    assert definition.cell_mean_w(runs, VDD_V, 1e-12) == pytest.approx([35e-12] * 4)


@pytest.mark.parametrize("load_a", [0.0, -1e-12])
def test_a_load_current_not_above_zero_fails(load_a):
    with pytest.raises(StudyError):
        definition.loaded_w(1)(nand2_runs(), VDD_V, load_a)


def test_states_of_other_inputs_fail():
    with pytest.raises(StudyError):
        definition.flips({"A": 0, "B": 1}, {"A": 0, "C": 1})


def test_pattern_errors():
    assert definition.pattern_errors_pct([10.0, 30.0], [20.0, 60.0]) == pytest.approx([0.0, 0.0])
    # ours 1:3 (0.5, 1.5 of the mean) against the kit's 1:1
    assert definition.pattern_errors_pct([10.0, 30.0], [5.0, 5.0]) == pytest.approx([-50.0, 50.0])


@pytest.mark.parametrize("ours, kit", [([1.0, 2.0], [1.0]), ([], []), ([0.0, 1.0], [1.0, 1.0]), ([1.0, 1.0], [1.0, -1.0])])
def test_a_garbled_pattern_fails(ours, kit):
    with pytest.raises(StudyError):
        definition.pattern_errors_pct(ours, kit)


def test_score_of_a_scaled_kit():
    runs = nand2_runs()
    found = definition.score(PROJECT, "R", {"NAND2xp5": runs}, kit_of(runs, 1.25), VDD_V, 1e-12)
    assert found.level_median_pct == pytest.approx(-20.0)
    assert found.pattern_median_pct == pytest.approx(0.0, abs=1e-9)
    assert not found.level_met and found.pattern_met


def test_a_state_missing_from_the_kit_fails():
    runs = nand2_runs()
    kit = kit_of(runs)
    del kit["NAND2xp5"][(("A", 1), ("B", 1))]
    with pytest.raises(StudyError):
        definition.score(PROJECT, "R", {"NAND2xp5": runs}, kit, VDD_V, 1e-12)


@pytest.mark.parametrize("level_pct, met", [(4.99, True), (-4.99, True), (5.01, False), (-5.01, False)])
def test_level_limit(level_pct, met):
    assert score_of("VDD only", "R", level_pct, 0.0).level_met is met


@pytest.mark.parametrize("pattern_pct, met", [(2.99, True), (-2.99, True), (3.01, False), (-3.01, False)])
def test_pattern_limit(pattern_pct, met):
    assert score_of("VDD only", "R", 0.0, pattern_pct).pattern_met is met


def test_verdict():
    meets, level_only = score_of("VSS current", "R", 1.0, 1.0), score_of("VSS current", "L", 1.0, 9.0)
    assert definition.verdict([meets, score_of("VSS current", "L", 1.0, 1.0)]) == "supported"
    assert definition.verdict([meets, level_only]) == "not decided"
    assert definition.verdict([level_only, score_of("cell mean", "R", 20.0, 1.0)]) == "ruled out"
    # the project's own definition meeting the kit decides nothing
    assert definition.verdict([score_of(PROJECT, "R", 0.0, 0.0), level_only]) == "ruled out"
    with pytest.raises(StudyError):
        definition.verdict([score_of(PROJECT, "R", 0.0, 0.0)])


def test_closest_in_both_orders():
    near, far = score_of("VSS current", "R", -3.0, 4.0), score_of("cell mean", "R", 10.0, 2.0)
    for scores in ([near, far], [far, near]):
        assert definition.closest(scores, lambda s: abs(s.level_median_pct)) is near
        assert definition.closest(scores, lambda s: s.pattern_median_pct) is far
    with pytest.raises(StudyError):
        definition.closest([score_of(PROJECT, "R", 0.0, 0.0)], lambda s: s.pattern_median_pct)


def test_output_split():
    runs = nand2_runs()
    kit = kit_of(runs)
    kit["NAND2xp5"][(("A", 1), ("B", 1))] *= 2      # the one state with its output at 0
    assert definition.output_split({"NAND2xp5": runs}, kit) == pytest.approx((1.0, 2.0))
    with pytest.raises(StudyError):
        definition.output_split({"NAND2xp5": runs[:3]}, kit)


def test_load_current():
    runs = [StateRun("INVx1", {"A": 0}, 1, 1, 35e-12, 50e-12, {"A": -1.7e-12}),
            StateRun("INVx1", {"A": 1}, 1, 0, 39e-12, 54e-12, {"A": 1.69e-12})]
    assert definition.load_current_a({"INVx1": runs}) == 1.69e-12
    with pytest.raises(StudyError):
        definition.load_current_a({"INVx1": runs[:1]})
