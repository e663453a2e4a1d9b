"""Our leakage against the kit's NLDM tables."""

import gzip
import shutil
from pathlib import Path

import pytest

from fathom_leak import kit_compare
from fathom_leak.kit import load_kit
from fathom_leak.kit_compare import Entry, KitCompareError, OurCell

CASES = Path(__file__).parent / "cases"
OURS = CASES / "kit_ours_nand2_R.lib"


def entries_at(errors_pct, flavour="R"):
    """Synthetic entries against a kit value of 100 pW, one per signed error."""
    return [Entry(f"CELL{i}", flavour, "A", 100 + error, 100.0) for i, error in enumerate(errors_pct)]


@pytest.mark.parametrize("error", [40.1, -40.1])
def test_median_just_past_the_bound_fails(error):
    entries = entries_at([error, error, 10.0]) + entries_at([5.0, 5.0, 5.0], "L")
    assert kit_compare.median_error_pct(entries) == pytest.approx(40.1, rel=1e-9)
    assert not kit_compare.within_bound(entries)


@pytest.mark.parametrize("error", [39.9, -39.9])
def test_median_just_inside_the_bound_passes(error):
    entries = entries_at([error, error, 60.0]) + entries_at([5.0, 5.0, 5.0], "L")
    assert kit_compare.median_error_pct(entries) == pytest.approx(39.9, rel=1e-9)
    assert kit_compare.within_bound(entries)


def test_comparison_against_its_arithmetic():
    entries = {e.entry: e for e in kit_compare.compare_library(OURS, [CASES / "kit_like_nand2.lib"])}
    assert set(entries) == {"!A & !B", "!A & B", "A & !B", "A & B", "cell_leakage_power"}
    assert (entries["!A & !B"].ours_pw, entries["!A & !B"].kit_pw) == (60.0, 100.0)
    assert entries["!A & !B"].error_pct == pytest.approx(-40.0, rel=1e-12)        # (60 - 100) / 100
    assert entries["A & B"].error_pct == pytest.approx(12.5, rel=1e-12)           # (90 - 80) / 80
    assert entries["cell_leakage_power"].error_pct == pytest.approx(-50 / 3, rel=1e-12)   # (56.25 - 67.5) / 67.5


def test_kit_unit_is_converted():
    entries = kit_compare.compare_library(OURS, [CASES / "kit_like_nand2_1nW.lib"])
    assert [e.kit_pw for e in entries] == pytest.approx([100, 40, 50, 80, 67.5], rel=1e-12)


@pytest.mark.parametrize("case, says", [
    ("kit_like_nand2_value_abc.lib", "'abc' is not a number"),
    ("kit_like_nand2_when_garbled.lib", "does not parse"),
    ("kit_like_nand2_state_missing.lib", "missing from the kit's table"),
    ("kit_like_nand2_state_twice.lib", "two kit entries for the state"),
    ("kit_like_nand2_output_wrong.lib", "Y=0, where our function"),
])
def test_garbled_kit_table_fails(case, says):
    with pytest.raises(KitCompareError, match=says):
        kit_compare.compare_library(OURS, [CASES / case])


def test_cell_in_no_kit_file_or_in_two_fails(tmp_path):
    other = tmp_path / "other.lib"
    shutil.copy(CASES / "kit_like_nand2.lib", other)
    with pytest.raises(KitCompareError, match="in 2 kit cell groups"):
        kit_compare.compare_library(OURS, [CASES / "kit_like_nand2.lib", other])
    other.write_text(other.read_text().replace("NAND2xp5_ASAP7_75t_R", "NAND2xp67_ASAP7_75t_R"))
    with pytest.raises(KitCompareError, match="in 0 kit cell groups"):
        kit_compare.compare_library(OURS, [other])


DECAP = """  cell (DECAPx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 1.64;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 1.64;
      related_pg_pin : VDD;
    }
  }
"""


def with_cell(tmp_path, cell_text: str) -> Path:
    text = OURS.read_text()
    place = text.rindex("}")
    path = tmp_path / "ours.lib"
    path.write_text(text[:place] + cell_text + text[place:])
    return path


def test_a_cell_with_no_output_and_no_kit_table_is_named_and_compared_with_nothing(tmp_path):
    without_table = []
    entries = kit_compare.compare_library(with_cell(tmp_path, DECAP), [CASES / "kit_like_nand2.lib"], without_table)
    assert without_table == ["DECAPx1_ASAP7_75t_R"]
    assert {entry.cell for entry in entries} == {"NAND2xp5_ASAP7_75t_R"} and len(entries) == 5


def test_a_cell_with_an_output_and_no_kit_table_fails(tmp_path):
    text = OURS.read_text()
    body = text[text.index("  cell (NAND2xp5_ASAP7_75t_R)"):text.rindex("}")]
    with pytest.raises(KitCompareError, match="NAND2xp67_ASAP7_75t_R is in 0 kit cell groups"):
        kit_compare.compare_library(with_cell(tmp_path, body.replace("NAND2xp5_ASAP7_75t_R", "NAND2xp67_ASAP7_75t_R")),
                                    [CASES / "kit_like_nand2.lib"], [])


def test_worst_entries_in_both_orders_and_a_tie():
    unequal = entries_at([10.0, -50.0, 30.0, -5.0, 20.0, 1.0, -40.0])
    expected = [-50.0, -40.0, 30.0, 20.0, 10.0]
    for order in (unequal, unequal[::-1]):
        picked = kit_compare.worst_entries(order, 5)
        assert [e.error_pct for e in picked] == pytest.approx(expected, rel=1e-12)
    tied = entries_at([20.0, -20.0])
    assert [e.cell for e in kit_compare.worst_entries(tied, 1)] == ["CELL0"]
    assert [e.cell for e in kit_compare.worst_entries(tied[::-1], 1)] == ["CELL1"]


def test_median_of_an_even_and_an_odd_count():
    assert kit_compare.median([3.0, 1.0, 2.0]) == 2.0
    assert kit_compare.median([4.0, 1.0, 3.0, 2.0]) == 2.5
    with pytest.raises(KitCompareError):
        kit_compare.median([])


def test_flavour_medians_signed_and_absolute():
    figures = kit_compare.flavour_medians_pct(entries_at([-30.0, 10.0, -20.0]) + entries_at([50.0], "SL"))
    assert list(figures) == ["R", "SL"]
    assert figures["R"] == pytest.approx((20.0, -20.0), rel=1e-12)
    assert figures["SL"] == pytest.approx((50.0, 50.0), rel=1e-12)


def test_missing_library_fails(tmp_path):
    with pytest.raises(KitCompareError, match="no library"):
        kit_compare.library_paths(tmp_path)


def test_real_kit_nand3_table_parses_into_eight_states():
    kit = load_kit()
    paths = kit_compare.kit_library_paths(kit.flow_home, "R", "tt")
    ours = OurCell("NAND3xp33_ASAP7_75t_R", ("A", "B", "C"), {"Y": "(!A) | (!B) | (!C)"})
    cell = kit_compare.read_kit_cells(paths, {ours.name: ours}, 25.0, 0.7)[ours.name]
    assert len(cell.leakage_pw) == 8
    assert all(value > 0 for value in cell.leakage_pw.values())
    assert cell.cell_leakage_pw > 0


def test_report_names_its_command_libraries_and_commit(tmp_path):
    folder = tmp_path / "platforms" / "asap7" / "lib" / "NLDM"
    folder.mkdir(parents=True)
    for group in kit_compare.KIT_GROUPS:
        text = (CASES / "kit_like_nand2.lib").read_text()
        if group != "SIMPLE":   # the NAND2 in one file only
            text = text.replace("NAND2xp5_ASAP7_75t_R", f"NAND2xp5_{group}_ASAP7_75t_R")
        (folder / f"asap7sc7p5t_{group}_RVT_TT_nldm_1.lib").write_text(text)
    # errors -40, -25, -10, +12.5 and -16.7 (cell_leakage_power): the median of |error| is 16.7, the signed one -16.7
    out = kit_compare.write_report([OURS], tmp_path / "kit.md", flow_home=tmp_path)
    head = " ".join(out.read_text().splitlines()[2:4])
    assert "`make kit-report" in head and "kit_ours_nand2_R.lib" in head
    assert "at commit " in head
    assert "| NAND2xp5_ASAP7_75t_R | 5 | 16.7 | -16.7 | -40.0 | `!A & !B` |" in out.read_text()


@pytest.mark.parametrize("value, fails", [("67.5", False), ("67.6", True)])
def test_a_cell_level_figure_given_twice_must_agree(tmp_path, value, fails):
    """The kit's FF tables give FAx1_ASAP7_75t_R both a cell_leakage_power attribute and a
    leakage_power group without when, each 145.43; two values that differ are refused."""
    text = (CASES / "kit_like_nand2.lib").read_text()
    text = text.replace("  cell (NAND2xp5_ASAP7_75t_R) {\n    area : 0.08748;",
                        f"  cell (NAND2xp5_ASAP7_75t_R) {{\n    area : 0.08748;\n    cell_leakage_power : {value};", 1)
    (tmp_path / "twice.lib").write_text(text)
    if fails:
        with pytest.raises(kit_compare.KitCompareError, match=r"2 cell-level leakage figures .*\[67.5, 67.6\]"):
            kit_compare.compare_library(OURS, [tmp_path / "twice.lib"])
    else:
        entries = {e.entry: e for e in kit_compare.compare_library(OURS, [tmp_path / "twice.lib"])}
        assert entries["cell_leakage_power"].kit_pw == 67.5


def _library(folder, name, text):
    path = folder / name
    with gzip.open(path, "wt") as stream:
        stream.write(text)
    return path


KIT_TEXT = """library (fake) {
  /* x_cell (NOT_A_CELL) { */
  cell_leakage_power_unit : "1pW";
cell (FIRST) {
    area : 1;
    pin (A) { direction : input; }
}
    cell ("SECOND") {
    area : 2; test_cell (INNER) { x : 1; }
  }
cell (THIRD) { area : 3; }
}
"""


def test_kit_cell_texts_takes_each_wanted_group_whole_and_the_text_before_the_first(tmp_path):
    path = _library(tmp_path, "fake.lib.gz", KIT_TEXT)
    found = kit_compare.kit_cell_texts([path], {"FIRST", "SECOND"})
    assert found["FIRST"] == (path, KIT_TEXT[:KIT_TEXT.index("cell (FIRST)")],
                              "\n    area : 1;\n    pin (A) { direction : input; }\n")
    assert found["SECOND"][2] == "\n    area : 2; test_cell (INNER) { x : 1; }\n  "
    assert set(found) == {"FIRST", "SECOND"}


def test_kit_cell_texts_fails_on_an_open_group_a_missing_cell_or_one_found_twice(tmp_path):
    open_group = _library(tmp_path, "open.lib.gz", "library (x) {\ncell (FIRST) {\n  area : 1;\n")
    with pytest.raises(kit_compare.KitCompareError, match="not closed"):
        kit_compare.kit_cell_texts([open_group], {"FIRST"})
    path = _library(tmp_path, "fake.lib.gz", KIT_TEXT)
    with pytest.raises(kit_compare.KitCompareError, match="0 kit cell groups"):
        kit_compare.kit_cell_texts([path], {"FOURTH"})
    again = _library(tmp_path, "again.lib.gz", KIT_TEXT)
    with pytest.raises(kit_compare.KitCompareError, match="2 kit cell groups"):
        kit_compare.kit_cell_texts([path, again], {"THIRD"})


def test_a_tie_cells_kit_entry_for_an_output_level_it_never_gives_is_named_not_compared(tmp_path):
    """The kit's TIEHIx1 writes leakage for !H and for H; our TIEHIx1 has one state, no when."""
    ours = OurCell("TIEHIx1_ASAP7_75t_R", (), {"H": "1"})
    body = """
    pin (H) { direction : output; function : "1"; }
    leakage_power () { value : 0.876833; when : "!H"; related_pg_pin : VDD; }
    leakage_power () { value : 0.876833; when : "H"; related_pg_pin : VDD; }
    leakage_power () { value : 0.876833; related_pg_pin : VDD; }
    """
    kit = kit_compare.kit_cell(ours.name, tmp_path / "kit.lib", body, 1.0, ours)
    assert kit.leakage_pw == {(): 0.876833} and kit.cell_leakage_pw == 0.876833 and kit.impossible == ("!H",)
    with pytest.raises(KitCompareError, match="Y=0, where our function"):
        kit_compare.kit_cell("NAND2", tmp_path / "kit.lib", """
    pin (A) { direction : input; } pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A B)"; }
    leakage_power () { value : 1; when : "!A * !B * !Y"; related_pg_pin : VDD; }
    leakage_power () { value : 1; related_pg_pin : VDD; }
    """, 1.0, OurCell("NAND2", ("A", "B"), {"Y": "(!A) | (!B)"}))
