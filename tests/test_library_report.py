"""The whole library's report: families, worsts and the tables it reads."""

import tomllib
from pathlib import Path

import pytest

from fathom_leak import library_config, library_report

ROOT = Path(__file__).resolve().parent.parent


def test_every_cell_of_the_library_has_a_family_and_every_family_a_cell():
    cells = tomllib.loads(library_config.PATH.read_text())["library"]["cells"]
    found = {cell: library_report.family(cell) for cell in cells}
    assert set(found.values()) == set(library_report.FAMILIES)
    expected = {"A2O1A1Ixp33_ASAP7_75t_R": "AOI", "A2O1A1O1Ixp25_ASAP7_75t_L": "AOI", "O2A1O1Ixp5_ASAP7_75t_SL": "OAI",
                "AO21x1_ASAP7_75t_R": "AO", "AOI21x1_ASAP7_75t_R": "AOI", "OA21x2_ASAP7_75t_R": "OA",
                "OAI21x1_ASAP7_75t_R": "OAI", "OR2x2_ASAP7_75t_R": "OR", "NOR2x1_ASAP7_75t_R": "NOR",
                "XNOR2x1_ASAP7_75t_R": "XNOR", "XOR2x1_ASAP7_75t_R": "XOR", "AND2x2_ASAP7_75t_R": "AND",
                "NAND2x1_ASAP7_75t_R": "NAND", "CKINVDCx10_ASAP7_75t_R": "INV", "HB1xp67_ASAP7_75t_R": "BUF",
                "MAJIxp5_ASAP7_75t_R": "MAJ", "HAxp5_ASAP7_75t_R": "HA", "FAx1_ASAP7_75t_R": "FA",
                "TIEHIx1_ASAP7_75t_R": "TIE", "DECAPx2b_ASAP7_75t_R": "DECAP", "BUFx12f_ASAP7_75t_R": "BUF"}
    assert {cell: found[cell] for cell in expected} == expected


def test_a_name_of_no_family_fails():
    with pytest.raises(library_report.LibraryReportError, match="nokit"):
        library_report.family("nokit_ASAP7_75t_R")


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_a_family_whatever_the_order(order):
    rows = [("NAND2xp5_ASAP7_75t_R", "R", "A", 0.25), ("NAND3xp33_ASAP7_75t_R", "R", "!A", 0.75),
            ("NAND2xp5_ASAP7_75t_L", "L", "B", 0.5), ("INVx1_ASAP7_75t_R", "R", "A", 0.9)][::order]
    worst = library_report.worst_by_family(rows)
    assert worst[("NAND", "R")] == (0.75, "NAND3xp33_ASAP7_75t_R", "!A")
    assert worst[("NAND", "L")][0] == 0.5 and worst[("INV", "R")][0] == 0.9


def test_a_table_with_a_column_missing_or_a_garbled_ratio_fails(tmp_path):
    path = tmp_path / "states.csv"
    path.write_text("cell,flavour,entry\nINVx1_ASAP7_75t_R,R,A\n")
    with pytest.raises(library_report.LibraryReportError, match="no column ratio"):
        library_report.read_rows(path)
    path.write_text("cell,flavour,entry,ratio\nINVx1_ASAP7_75t_R,R,A,abc\n")
    with pytest.raises(library_report.LibraryReportError, match="abc"):
        library_report.read_rows(path)
    path.write_text("cell,flavour,entry,ratio\nINVx1_ASAP7_75t_R,R,A,0.125\n")
    assert library_report.read_rows(path) == [("INVx1_ASAP7_75t_R", "R", "A", 0.125)]


def test_a_family_table_names_the_tables_that_have_not_run(tmp_path):
    ran = tmp_path / "ran.csv"
    ran.write_text("cell,flavour,entry,ratio\nNOR2xp33_ASAP7_75t_R,R,A,0.5\nNOR3x1_ASAP7_75t_R,R,B,0.25\n")
    lines = library_report.family_table({"tt_25C_0p70V": ran, "tt_125C_0p77V": tmp_path / "absent.csv"}, ["R"], "none")
    assert "| NOR | R | 0.500 |" in lines and lines[-1] == "Not run at tt_125C_0p77V."
    assert library_report.family_table({"tt_25C_0p70V": tmp_path / "absent.csv"}, ["R"], "none ran") == ["none ran"]
