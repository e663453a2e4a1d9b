"""Switch-level logic against the platform's Verilog, rail conflicts, floating nets, functions."""

from pathlib import Path

import pytest

from fathom_leak.kit import FLAVOURS, load_kit
from fathom_leak.logic import (LogicError, evaluate, evaluate_expression, liberty_function,
                               reference_module, state_when, states, sum_of_products, truth_table,
                               verilog_truth_table)
from fathom_leak import logic, netlist
from fathom_leak.netlist import read_cell

CASES = Path(__file__).parent / "cases"
CELLS = ("NAND3xp33", "BUFx8", "XOR2xp5", "FAx1", "AOI22xp5", "MAJIxp5", "INVx1", "NAND2xp5", "NOR2xp33")


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def _cell(kit, base, flavour="R"):
    return read_cell(kit.netlist_path(flavour), kit.cell_name(base, flavour))


@pytest.mark.parametrize("flavour", FLAVOURS)
@pytest.mark.parametrize("base", CELLS)
def test_truth_table_equals_platform_verilog(kit, base, flavour):
    cell = _cell(kit, base, flavour)
    reference = verilog_truth_table(kit.verilog_paths(), reference_module(cell.cell),
                                    cell.input_pins(), cell.output_pins())
    assert truth_table(cell) == reference


def test_states_in_binary_order(kit):
    order = states(_cell(kit, "NAND3xp33"))
    assert len(order) == 8
    assert order[1] == {"A": 0, "B": 0, "C": 1} and order[4] == {"A": 1, "B": 0, "C": 0}
    assert state_when(order[3]) == "!A & B & C"


def test_internal_gates_settle(kit):
    bufx8 = _cell(kit, "BUFx8")
    values = evaluate(bufx8, {"A": 1})
    assert values["Y"] == 1 and values["VDD"] == 1 and values["VSS"] == 0
    first_stage = {bufx8.net_of(d.drain) for d in bufx8.devices if bufx8.net_of(d.gate) == "A"}
    assert [values[net] for net in first_stage] == [0]


def test_nand3_stack_nets_float_when_all_inputs_low(kit):
    nand3 = _cell(kit, "NAND3xp33")
    values = evaluate(nand3, {"A": 0, "B": 0, "C": 0})
    internal = set(nand3.nets()) - set(nand3.ports)
    assert len(internal) == 2 and all(values[net] is None for net in internal)
    assert values["Y"] == 1


def test_net_joined_to_both_rails_names_net_and_state():
    cell = read_cell(CASES / "rails_joined.sp", "RAILS_JOINED")
    with pytest.raises(LogicError, match=r"RAILS_JOINED: net Y is joined to both VDD and VSS in state A$"):
        evaluate(cell, {"A": 1})
    assert evaluate(cell, {"A": 0})["Y"] is None
    with pytest.raises(LogicError, match="output Y floats in state !A"):
        truth_table(cell)


@pytest.mark.parametrize("base", CELLS)
def test_liberty_function_round_trips(kit, base):
    cell = _cell(kit, base)
    for output in cell.output_pins():
        function = liberty_function(cell, output)
        for bits, row in truth_table(cell).items():
            assert evaluate_expression(function, dict(zip(cell.input_pins(), bits))) == row[output]


def test_liberty_function_forms(kit):
    assert liberty_function(_cell(kit, "NAND3xp33"), "Y") == "(!A) | (!B) | (!C)"
    assert liberty_function(_cell(kit, "BUFx8"), "Y") == "A"
    assert sum_of_products(("A", "B"), []) == "0"
    assert sum_of_products(("A",), [(0,), (1,)]) == "1"


def test_expression_syntax():
    values = {"A": 1, "B": 0}
    assert evaluate_expression("A B'", values) == 1  # Liberty: space is AND, ' inverts
    assert evaluate_expression("!(A + B) | B", values) == 0
    # Verilog binds & before ^, Liberty ^ before &: with A = 0, B = 1 the two readings differ.
    assert evaluate_expression("~A ^ B & A", {"A": 0, "B": 1}, dialect="verilog") == 1
    assert evaluate_expression("!A ^ B & A", {"A": 0, "B": 1}) == 0
    with pytest.raises(LogicError, match="'~'"):
        evaluate_expression("~A", values)


def test_unknown_verilog_construct_is_an_error():
    with pytest.raises(LogicError, match="construct 'reg'"):
        verilog_truth_table([CASES / "unknown_construct.v"], "ODD_CELL", ("A", "B"), ("Y",))


def test_reference_module_of_other_flavours():
    assert reference_module("BUFx8_ASAP7_75t_SL") == "BUFx8_ASAP7_75t_R"
    with pytest.raises(LogicError, match="nokit_cell"):
        reference_module("nokit_cell")


STORAGE_CASES = CASES / "storage_cells.sp"


def test_a_cross_coupled_pair_is_refused_as_storage_and_a_tie_cell_is_not():
    cross = netlist.read_cell(STORAGE_CASES, "CROSS")
    assert logic.feedback_nets(cross) == ["Q", "QB"]
    assert len(logic.held_values(cross, {})) == 2 and logic.has_storage(cross)
    tie = netlist.read_cell(STORAGE_CASES, "TIEH")
    [settled] = logic.held_values(tie, {})
    assert settled[tie.net_of("H")] == 1 and not logic.has_storage(tie)
    assert logic.combinational_cells(STORAGE_CASES) == ["TIEH", "NAND2"]


def test_the_kits_cells_without_storage_are_derived_from_its_netlist():
    path = load_kit("asap7").netlist_path("R")
    found = logic.combinational_cells(path)
    bases = {name.removesuffix("_ASAP7_75t_R") for name in found}
    assert len(netlist.cell_names(path)) == 208 and len(found) == 175
    assert {"TIEHIx1", "TIELOx1", "DECAPx1", "DECAPx10", "AOI333xp33", "FAx1", "HAxp5", "CKINVDCx10"} <= bases
    assert not any(base.startswith(("DFF", "DHL", "DLL", "ICG", "SDF")) for base in bases)
