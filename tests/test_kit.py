"""The kit as installed: names, paths, the NLDM header's units and the LEF area."""

import re
from pathlib import Path

import pytest

from fathom_leak.kit import (FLAVOURS, Kit, KitError, LibertyHeader, load_kit, read_lef_area_um2,
                             read_liberty_header)

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def kit() -> Kit:
    return load_kit("asap7")


def test_unknown_kit_names_itself_and_the_known_kits():
    with pytest.raises(KitError, match=r"'nokit'.*asap7"):
        load_kit("nokit")


def test_unset_variable_is_named(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(KitError, match="FLOW_HOME"):
        load_kit()


def test_unknown_flavour_is_named(kit):
    for call in (lambda: kit.netlist_path("XL"), lambda: kit.cell_name("INVx1", "XL"),
                 lambda: kit.device_model("n", "XL"), lambda: kit.lef_path("XL")):
        with pytest.raises(KitError, match="'XL'"):
            call()


def test_names(kit):
    assert FLAVOURS == ("R", "L", "SL")
    assert kit.cell_name("NAND3xp33", "R") == "NAND3xp33_ASAP7_75t_R"
    assert kit.device_model("n", "R") == "nmos_rvt"
    assert kit.device_model("p", "SL") == "pmos_slvt"


def test_paths_exist(kit):
    assert kit.osdi_path().name == "bsimcmg.osdi"
    assert kit.model_card("tt").name == "7nm_TT.pm"
    assert kit.netlist_path("SL").name == "asap7sc7p5t_28_SL.sp"
    assert kit.lef_path("L").name.startswith("asap7sc7p5t_28_L_1x_")
    assert any(p.name.startswith("asap7sc7p5t_SIMPLE_RVT") for p in kit.verilog_paths())
    # RVT FF has a 211120 name (a link) and a 250407 file, one file in all: the 211120 name is kept.
    assert kit.nldm_header_path("R", "ff").name == "asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz"


def test_missing_file_names_its_path(tmp_path):
    empty = Kit(pdk_root=tmp_path, flow_home=tmp_path)
    with pytest.raises(KitError, match=re.escape(str(tmp_path / "asap7" / "models"))):
        empty.model_card("tt")
    with pytest.raises(KitError, match="SIMPLE_LVT_TT"):
        empty.nldm_header_path("L", "tt")
    with pytest.raises(KitError, match="none.lib"):
        read_liberty_header(tmp_path / "none.lib")


def test_kit_header_units(kit):
    header = read_liberty_header(kit.nldm_header_path("R", "tt"))
    assert header == LibertyHeader(time_unit="1ps", voltage_unit="1V", current_unit="1mA",
                                   leakage_power_unit="1pW", pulling_resistance_unit="1kohm",
                                   capacitive_load_unit=(1.0, "ff"), nom_voltage_v=0.7)
    assert header.leakage_power_w == 1e-12
    assert header.capacitance_f == 1e-15


def test_plain_header_in_other_units():
    header = read_liberty_header(CASES / "header_minimal.lib")
    assert header.leakage_power_unit == "1nW"  # the one before `cell (`, not the commented one
    assert header.leakage_power_w == 1e-9
    assert header.capacitance_f == 1e-12
    assert header.nom_voltage_v == 0.75


def test_header_without_leakage_unit_names_it_and_the_file():
    with pytest.raises(KitError, match=r"leakage_power_unit.*header_no_leakage_unit\.lib"):
        read_liberty_header(CASES / "header_no_leakage_unit.lib")


def test_lef_area(kit):
    assert read_lef_area_um2(kit.lef_path("R"), "NAND3xp33_ASAP7_75t_R") == round(0.27 * 0.27, 6)
    with pytest.raises(KitError, match="NOCELL"):
        read_lef_area_um2(kit.lef_path("R"), "NOCELL_ASAP7_75t_R")
