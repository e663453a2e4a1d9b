"""Pin capacitance by charge over swing, on a plain capacitor and on a kit cell."""

import dataclasses
from pathlib import Path

import pytest

from fathom_leak import caps, cells, spice
from fathom_leak.kit import load_kit
from fathom_leak.netlist import read_cell, write_copy

CASES = Path(__file__).parent / "cases"
POINT = [(25.0, 0.7)]
SETTINGS = {"ramp_ps": 10.0, "settle_ps": 200.0, "step_ps": 0.1, "timepoints_per_step": 10.0}


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture
def runner(kit, tmp_path):
    return spice.Runner(tmp_path / "build", kit.osdi_path(), jobs=1)


def _copied(kit, cell, folder):
    path = write_copy(read_cell(kit.netlist_path("R"), cell), folder)
    return read_cell(path, cell), path


def _capacitor_deck(kit, settings=SETTINGS):
    timing = caps.timing_of(settings)
    return caps.ramp_deck(CASES / "cap_1ff.sp", "CAP1F", ("VSS", "VDD", "A"), "A", {}, POINT,
                          kit.model_card("tt"), timing, caps.OP_OPTIONS, "pincap-cap1f")[0]


def test_side_state_switches_the_output(kit, tmp_path):
    nand3, _ = _copied(kit, "NAND3xp33_ASAP7_75t_R", tmp_path)
    buf, _ = _copied(kit, "BUFx8_ASAP7_75t_R", tmp_path)
    assert caps.side_state(nand3, "A") == ({"B": 1, "C": 1}, "Y")
    assert caps.side_state(buf, "A") == ({}, "Y")


def test_plain_capacitor_measures_one_femtofarad(kit, runner):
    # Both edges within 1%: a factor of 2 or a swapped edge (a negative charge) fails.
    [[charge]] = caps.run_charges(runner, [_capacitor_deck(kit)], POINT)
    assert charge.rise_f == pytest.approx(1e-15, rel=0.01)
    assert charge.fall_f == pytest.approx(1e-15, rel=0.01)
    assert abs(charge.rise_tail_share) < caps.SETTLED_SHARE and abs(charge.fall_tail_share) < caps.SETTLED_SHARE
    assert caps.liberty_caps_ff(charge.rise_f, charge.fall_f) == pytest.approx((1.0, 1.0, 1.0), rel=0.01)


def test_nand3_pin_a_at_25c_0p7v(kit, runner, tmp_path):
    nand3, path = _copied(kit, "NAND3xp33_ASAP7_75t_R", tmp_path)
    found = caps.measure_pin_caps(runner, path, nand3, POINT, kit.model_card("tt"), SETTINGS)
    assert set(found) == {"A", "B", "C"}
    [(rise_f, fall_f)] = found["A"]
    capacitance, rise_ff, fall_ff = caps.liberty_caps_ff(rise_f, fall_f)
    assert rise_ff > 0 and fall_ff > 0
    assert 0.2 < capacitance < 2.0


def test_missing_measure_fails_naming_the_deck(kit, runner):
    deck = _capacitor_deck(kit)
    without = "\n".join(line for line in deck.text.splitlines() if not line.startswith("meas tran q_fall "))
    assert without != deck.text
    with pytest.raises(caps.CapError, match="deck.sp"):
        caps.run_charges(runner, [dataclasses.replace(deck, text=without)], POINT)


def test_unusable_charges_fail():
    good = {"q_rise": -7e-16, "q_fall": 7e-16, "q_rise_tail": -1e-22, "q_fall_tail": 1e-22, "short_ps": 0.0}
    assert caps.read_charge("deck", good, 0.7).rise_f == pytest.approx(1e-15)
    assert caps.read_charge("deck", {**good, "short_ps": 0.9 * caps.SHORT_PS}, 0.7).rise_f == pytest.approx(1e-15)
    for vector, value in (("q_rise", 7e-16), ("q_fall", 0.0), ("q_fall", float("nan")), ("q_rise_tail", -1e-17),
                          ("short_ps", 1.1 * caps.SHORT_PS), ("short_ps", -1.1 * caps.SHORT_PS)):
        with pytest.raises(caps.CapError, match="deck"):
            caps.read_charge("deck", {**good, vector: value}, 0.7)
    for vector in ("q_fall", "short_ps"):
        with pytest.raises(caps.CapError, match=vector):
            caps.read_charge("deck", {k: v for k, v in good.items() if k != vector}, 0.7)


def test_a_transient_stops_at_its_count_of_timepoints(kit, runner):
    """The capacitor's transient takes a step of step_ps nearly everywhere: with a count of half
    its steps it ends early and fails, even though every window but the fall's has its charge."""
    timing = caps.timing_of(SETTINGS)
    assert timing.timepoints == 41000 and "stop after 41000\ntran 0.1p 410p" in _capacitor_deck(kit).text
    [[charge]] = caps.run_charges(runner, [_capacitor_deck(kit, SETTINGS | {"timepoints_per_step": 1.1})], POINT)
    assert charge.fall_f == pytest.approx(1e-15, rel=0.01)
    with pytest.raises(caps.CapError, match="ended .* ps before its stop time"):
        caps.run_charges(runner, [_capacitor_deck(kit, SETTINGS | {"timepoints_per_step": 0.9})], POINT)
    with pytest.raises(caps.CapError, match="timepoints_per_step"):
        caps.timing_of({k: v for k, v in SETTINGS.items() if k != "timepoints_per_step"})
    with pytest.raises(caps.CapError, match="timepoints_per_step"):
        caps.timing_of(SETTINGS | {"timepoints_per_step": 0.0})


def test_first_attempts_go_before_the_spice_list():
    loose = {"reference": "vss", "reltol": 1e-3, "pivrel": 1e-3, "vntol": 1e-3, "solver": "sparse"}
    tight = {"reference": "vss", "reltol": 1e-6, "pivrel": 1e-3, "vntol": 1e-6, "solver": "sparse"}
    timing = {"ramp_ps": 10.0, "settle_ps": 200.0, "step_ps": 0.5, "timepoints_per_step": 10.0}
    config = {"capacitance": timing | {"first_attempts": [loose]}, "spice": {"attempts": [tight]}}
    settings = caps.settings_of(config, {"itl1": 1000})
    assert settings["attempts"] == [loose, tight]
    assert "first_attempts" not in settings and settings["itl1"] == 1000 and settings["step_ps"] == 0.5
    assert caps.settings_of({"capacitance": timing, "spice": {"attempts": [tight]}}, {})["attempts"] == [tight]


def test_garbled_first_attempt_fails(kit, tmp_path):
    nand3, path = _copied(kit, "NAND3xp33_ASAP7_75t_R", tmp_path)
    config = {"capacitance": SETTINGS | {"first_attempts": [{"reference": "vss", "reltol": 1e-3}]},
              "spice": {"attempts": [{"reference": "vss", "reltol": 1e-6, "pivrel": 1e-3, "vntol": 1e-6, "solver": "sparse"}]}}
    with pytest.raises(cells.CellError, match="attempts"):
        caps.pin_decks(path, nand3, POINT, kit.model_card("tt"), caps.settings_of(config, {}))


def test_a_pin_that_has_not_settled_runs_again_under_the_longer_window(kit, runner, tmp_path):
    """BUFx8 R's pin A has not settled 40 ps after its edge (the caps module's note); under
    longer_settle_ps it runs again, every point, and gives exactly what the longer window gives."""
    buffer, path = _copied(kit, "BUFx8_ASAP7_75t_R", tmp_path)
    points = [(25.0, 0.7), (125.0, 0.77)]
    short = dict(SETTINGS, settle_ps=40.0)
    with pytest.raises(caps.CapError, match="BUFx8_ASAP7_75t_R pin A: no window measures its charge.*has not settled"):
        caps.measure_many_pin_charges(runner, [(path, buffer)], points, kit.model_card("tt"), short)
    [found] = caps.measure_many_pin_charges(runner, [(path, buffer)], points, kit.model_card("tt"),
                                            dict(short, longer_settle_ps=[200.0]))
    [direct] = caps.measure_many_pin_charges(runner, [(path, buffer)], points, kit.model_card("tt"), SETTINGS)
    assert found == direct and len(found["A"]) == 2
