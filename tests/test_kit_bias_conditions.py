"""The conditions study's own logic: the header reader, the shift search and the verdict rule."""

from pathlib import Path

import pytest

from fathom_leak import kit_compare
from fathom_leak.kit_bias import StudyError, conditions
from fathom_leak.kit_bias.conditions import Fit

CASES = Path(__file__).parent / "cases"
HEADER = CASES / "kit_bias_conditions_header.lib"


def header_of(text):
    return conditions.read_header_conditions(text, HEADER)


def plain_header():
    return conditions.header_text(HEADER)


# the header reader

def test_plain_header_states_one_point():
    header = header_of(plain_header())
    assert (header.nom_process, header.nom_temperature_c, header.nom_voltage_v, header.vdd_map_v) == (1, 25, 0.7, 0.7)
    assert header.operating == (("PVT_0P7V_25C", 1.0, 25.0, 0.7),)
    assert header.writer.startswith("Models written by Liberate 18.1.0.293")
    assert conditions.header_disagreements(header, 25.0, 0.7) == []


@pytest.mark.parametrize("old, new, says", [
    ("nom_voltage : 0.7;", "nom_voltage : 0.7;\n  k_temp_cell_leakage_power : 0.02;", "k_temp_cell_leakage_power : 0.02"),
    ("nom_voltage : 0.7;", "nom_voltage : 0.7;\n  default_leakage_power_density : 0.1;", "default_leakage_power_density"),
    ("    temperature : 25;", "    temperature : 26;", "operating_conditions PVT_0P7V_25C: 1, 26 C"),
    ("nom_process : 1;", "nom_process : 1.01;", "nom_process 1.01"),
    ("comment : \"\";", "/* simulated with spectre at 85 C */", "comment: simulated with spectre"),
])
def test_a_departing_header_is_reported(old, new, says):
    found = conditions.header_disagreements(header_of(plain_header().replace(old, new)), 25.0, 0.7)
    assert any(says in item for item in found)


def test_another_point_is_reported():
    assert conditions.header_disagreements(header_of(plain_header()), 25.0, 0.77)


@pytest.mark.parametrize("old, new, says", [
    ("nom_temperature : 25;", "", "0 nom_temperature"),
    ("nom_temperature : 25;", "nom_temperature : 25;\n  nom_temperature : 26;", "2 nom_temperature"),
    ("nom_voltage : 0.7;", "nom_voltage : abc;", "'abc' is not a number"),
    ("    temperature : 25;\n", "", "0 temperature"),
    ("library (", "librar (", "no library group"),
])
def test_a_garbled_header_fails(old, new, says):
    with pytest.raises(StudyError, match=says):
        header_of(plain_header().replace(old, new, 1))


def test_a_file_without_cells_or_missing_fails(tmp_path):
    bare = tmp_path / "bare.lib"
    bare.write_text(plain_header())
    with pytest.raises(StudyError, match="no cell group"):
        conditions.header_text(bare)
    with pytest.raises(StudyError, match="not found"):
        conditions.header_text(tmp_path / "nokit.lib")


# the shift search

def test_the_first_point_is_the_headers():
    assert conditions.next_shift([], 10.0, 60.0) == 0.0


@pytest.mark.parametrize("median_pct, expected", [(-20.0, 10.0), (20.0, -10.0)])
def test_one_point_steps_towards_the_zero(median_pct, expected):
    assert conditions.next_shift([(0.0, median_pct)], 10.0, 60.0) == expected


@pytest.mark.parametrize("median_pct, done", [(1.01, False), (-1.01, False), (0.99, True), (-0.99, True)])
def test_tolerance(median_pct, done):
    assert (conditions.next_shift([(0.0, -30.0), (5.0, median_pct)], 10.0, 60.0, 1.0) is None) == done


def test_a_bracket_is_cut_on_the_log_ratio():
    # log(1 - 0.5) and log(1 + 1) straddle zero at 10 * log(2) / (log(2) + log(2)) = 5
    assert conditions.next_shift([(0.0, -50.0), (10.0, 100.0)], 10.0, 60.0) == pytest.approx(5.0)
    assert conditions.next_shift([(10.0, 100.0), (0.0, -50.0)], 10.0, 60.0) == pytest.approx(5.0)


def test_a_narrow_bracket_ends_the_search():
    assert conditions.next_shift([(0.0, -5.0), (0.04, 5.0)], 10.0, 60.0, 1.0, 0.05) is None
    assert conditions.next_shift([(0.0, -5.0), (0.06, 5.0)], 10.0, 60.0, 1.0, 0.05) is not None


def test_a_secant_reaches_a_far_zero():
    # log ratio -0.3 at 0 and -0.2 at 10: zero at 30
    history = [(0.0, 100 * (2.718281828459045 ** -0.3 - 1)), (10.0, 100 * (2.718281828459045 ** -0.2 - 1))]
    assert conditions.next_shift(history, 10.0, 60.0) == pytest.approx(30.0, rel=1e-6)


def test_the_limit_stops_the_search():
    assert conditions.next_shift([(0.0, -60.0), (50.0, -20.0)], 10.0, 60.0) == 60.0
    assert conditions.next_shift([(0.0, -60.0), (50.0, -20.0), (60.0, -15.0)], 10.0, 60.0) is None
    assert conditions.best_shift([(0.0, -60.0), (50.0, -20.0), (60.0, -15.0)]) == (60.0, -15.0, False)


@pytest.mark.parametrize("history, says", [
    ([(0.0, float("nan"))], "not finite"),
    ([(0.0, -100.0), (10.0, -50.0)], "leaves no power"),
    ([(0.0, -20.0), (10.0, -20.0)], "does not move"),
])
def test_a_bad_search_fails(history, says):
    with pytest.raises(StudyError, match=says):
        conditions.next_shift(history, 10.0, 60.0)


@pytest.mark.parametrize("history", [[(3.0, -2.0), (4.0, 0.5)], [(4.0, 0.5), (3.0, -2.0)]])
def test_best_shift_is_the_least_median_in_either_order(history):
    assert conditions.best_shift(history) == (4.0, 0.5, True)


def test_best_shift_of_nothing_fails():
    with pytest.raises(StudyError):
        conditions.best_shift([])


# the verdict

def fits_of(kind, shifts, after_pct=5.0, found=True):
    return [Fit(process, "R", kind, shift, 0.0, after_pct, found, 3) for process, shift in zip(("tt", "ff", "ss"), shifts)]


@pytest.mark.parametrize("shifts, expected", [
    ([6.0, 10.99, 8.0], "supported"), ([10.99, 6.0, 8.0], "supported"),
    ([6.0, 11.01, 8.0], "ruled out"), ([11.01, 6.0, 8.0], "ruled out"),
])
def test_temperature_spread_just_past_the_limit(shifts, expected):
    assert conditions.kind_verdict(fits_of("temp", shifts), "temp") == expected


def test_vdd_spread_just_past_the_limit():
    assert conditions.kind_verdict(fits_of("vdd", [0.10, 0.1299]), "vdd") == "supported"
    assert conditions.kind_verdict(fits_of("vdd", [0.10, 0.1301]), "vdd") == "ruled out"


@pytest.mark.parametrize("after_pct, expected", [(9.99, "supported"), (10.01, "ruled out")])
def test_median_error_after_the_shift(after_pct, expected):
    assert conditions.kind_verdict(fits_of("temp", [6.0, 7.0], after_pct), "temp") == expected


def test_a_fit_without_a_zero_rules_out():
    fits = fits_of("temp", [6.0, 7.0]) + fits_of("temp", [60.0], found=False)
    assert conditions.kind_verdict(fits, "temp") == "ruled out"


@pytest.mark.parametrize("temp_shifts, vdd_shifts, expected", [
    ([6.0, 7.0], [0.1, 0.3], "supported"), ([6.0, 20.0], [0.1, 0.11], "supported"),
    ([6.0, 20.0], [0.1, 0.3], "ruled out"),
])
def test_either_kind_supports(temp_shifts, vdd_shifts, expected):
    assert conditions.verdict(fits_of("temp", temp_shifts) + fits_of("vdd", vdd_shifts)) == expected


def test_a_missing_kind_fails():
    with pytest.raises(StudyError, match="no vdd fit"):
        conditions.verdict(fits_of("temp", [6.0]))


# the errors

class Point:
    def __init__(self, power_pw):
        self.device_power_w = power_pw * 1e-12


class Model:
    cell = "NAND2"
    states = [{"A": 0}, {"A": 1}]


def kit_of(table):
    return {"NAND2": kit_compare.KitCell("NAND2", HEADER, {kit_compare.state_key(s): v for s, v in table}, 75.0)}


def test_errors_pair_states_and_the_mean():
    direct = [[[Point(60.0)], [Point(90.0)]]]
    errors = conditions.entry_errors_pct([Model()], direct, kit_of([({"A": 0}, 100.0), ({"A": 1}, 50.0)]), 0)
    assert errors == pytest.approx([-40.0, 80.0, 0.0])
    assert conditions.signed_median_pct(errors) == pytest.approx(0.0)
    assert conditions.abs_median_pct(errors) == pytest.approx(40.0)


def test_a_state_missing_from_the_kit_fails():
    with pytest.raises(StudyError, match="missing from the kit's table"):
        conditions.entry_errors_pct([Model()], [[[Point(60.0)], [Point(90.0)]]], kit_of([({"A": 0}, 100.0)]), 0)


def test_medians_of_nothing_fail():
    with pytest.raises(StudyError):
        conditions.signed_median_pct([])
    with pytest.raises(StudyError):
        conditions.abs_median_pct([])
