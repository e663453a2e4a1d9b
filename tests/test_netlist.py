"""The kit's cell netlist: devices, collapsed nets, the copied text, and the faults read_cell names."""

from pathlib import Path

import pytest

from fathom_leak.kit import FLAVOURS, load_kit
from fathom_leak.netlist import NetlistError, read_cell, write_copy

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def nand3(kit):
    return read_cell(kit.netlist_path("R"), "NAND3xp33_ASAP7_75t_R")


def test_nand3_devices(nand3):
    assert nand3.ports == ("VSS", "VDD", "A", "B", "C", "Y")
    assert len(nand3.devices) == 6
    assert all(d.name.startswith("NM") for d in nand3.devices)
    assert {d.nfin for d in nand3.devices if d.polarity == "n"} == {3}
    assert {d.nfin for d in nand3.devices if d.polarity == "p"} == {2}
    assert {d.l_m for d in nand3.devices} == {2e-08}
    assert nand3.input_pins() == ("A", "B", "C")
    assert nand3.output_pins() == ("Y",)


def test_nand3_stack_nets(nand3):
    nmos = [d for d in nand3.devices if d.polarity == "n"]
    channel_nets = {nand3.net_of(node) for d in nmos for node in (d.drain, d.source)}
    internal = channel_nets - set(nand3.ports)
    assert len(internal) == 2  # the two nodes between the three series NMOS
    assert "Y" in channel_nets and "VSS" in channel_nets
    assert nand3.net_of("N_M0_s") == "Y" and nand3.net_of("vss") == "VSS"
    assert sorted(nand3.nets()) == sorted(internal | set(nand3.ports))


def test_nand3_text_and_copy(nand3, tmp_path):
    device_lines = [line for line in nand3.text.splitlines() if line.startswith("NM")]
    assert len(device_lines) == 6
    assert not any("W=" in line for line in device_lines)
    assert nand3.text.count(".subckt PM_NAND3xp33_ASAP7_75t_R%") == 6
    copy = write_copy(nand3, tmp_path / "R")
    first = copy.read_text().splitlines()[0]
    assert copy.name == "NAND3xp33_ASAP7_75t_R.sp"
    assert first.startswith("*") and "fathom_leak.netlist" in first and str(nand3.path) in first


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_bufx8_in_each_flavour(kit, flavour):
    cell = read_cell(kit.netlist_path(flavour), kit.cell_name("BUFx8", flavour))
    suffix = "_" + {"R": "rvt", "L": "lvt", "SL": "slvt"}[flavour]
    assert len(cell.devices) == 20
    assert all(d.model.endswith(suffix) for d in cell.devices)
    assert (cell.input_pins(), cell.output_pins()) == (("A",), ("Y",))


def test_missing_cell(kit):
    with pytest.raises(NetlistError, match=r"asap7sc7p5t_28_R\.sp:\d+: cell NOCELL"):
        read_cell(kit.netlist_path("R"), "NOCELL")


def test_truncated_file_names_the_open_subckt():
    with pytest.raises(NetlistError, match=r"truncated_cell\.sp:2: \.subckt TRUNC_INV has no \.ends"):
        read_cell(CASES / "truncated_cell.sp", "TRUNC_INV")


@pytest.mark.parametrize("cell, line, words", [
    ("NO_NFIN", 5, "no nfin="),
    ("MISSING_TERMINAL", 10, "3 terminals"),
    ("BAD_LENGTH", 15, "L='twenty'"),
    ("BAD_MODEL", 20, "'nfet_rvt'"),
    ("UNDEFINED_INSTANCE", 27, "PM_NOT_IN_FILE"),
    ("NODE_COUNT", 37, "4 nodes, PM_WIRE has 3 ports"),
])
def test_faulty_cells_name_file_and_line(cell, line, words):
    with pytest.raises(NetlistError, match=rf"bad_cells\.sp:{line}: .*{words}"):
        read_cell(CASES / "bad_cells.sp", cell)
