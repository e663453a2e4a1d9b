"""The adder: mapping, the basis check, IDDQ from the current groups, the second calculation through
the power, the extremes, and one direct run of a small design against its cells' own runs."""

import json
import shutil
from pathlib import Path

import pytest

from fathom_leak import adder, build, cells, kit as kit_module, liberty, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = build.load_config(ROOT / "config" / "asap7.toml")
HEADER = kit_module.LibertyHeader("1ps", "1V", "1mA", "1pW", "1kohm", (1.0, "ff"), 0.7)
VDD_V = 0.7

# distinct currents in pA per state: pg_current (VDD), and each input's gate_leakage
INVERTER = {(0,): (10.0, {"A": -4.0}), (1,): (20.0, {"A": 3.0})}
NAND2 = {(0, 0): (31.0, {"A": -1.5, "B": -2.5}), (0, 1): (37.0, {"A": -1.25, "B": 2.75}),
         (1, 0): (41.0, {"A": 1.75, "B": -2.25}), (1, 1): (47.0, {"A": 1.5, "B": 2.0})}
NOR2 = {(0, 0): (53.0, {"A": -0.5, "B": -0.75}), (0, 1): (59.0, {"A": -0.25, "B": 0.5}),
        (1, 0): (61.0, {"A": 0.25, "B": -0.5}), (1, 1): (67.0, {"A": 0.75, "B": 1.25})}


def _when(pins, levels):
    return " & ".join(pin if level else f"!{pin}" for pin, level in zip(pins, levels))


def _cell(name, pins, function, table):
    leakage, currents = [], []
    for levels, (vdd_pa, gates_pa) in table.items():
        high_pa = sum(gates_pa[pin] for pin, level in zip(pins, levels) if level)
        leakage.append((_when(pins, levels), VDD_V * (vdd_pa + high_pa)))
        currents.append(liberty.Current(_when(pins, levels), vdd_pa * 1e-9,
                                        tuple((pin, level, gates_pa[pin] * 1e-9) for pin, level in zip(pins, levels))))
    pin_groups = tuple(liberty.Pin(pin, "input", "", (0.5, 0.5, 0.5)) for pin in pins) + (liberty.Pin("Y", "output", function),)
    return liberty.Cell(name, 0.1, pin_groups, tuple(leakage), sum(value for _, value in leakage) / len(leakage), tuple(currents))


BUFFER = {(0,): (15.0, {"A": -2.0}), (1,): (25.0, {"A": 2.5})}
BASIS = ("INVx1_ASAP7_75t_R", ["NAND2xp5_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R"], ["BUFx8_ASAP7_75t_R"])


def write_library(path, flavour="R", temp_c=25.0, inverter=True, buffer=True):
    cells_written = [_cell(f"NAND2xp5_ASAP7_75t_{flavour}", ("A", "B"), "!(A & B)", NAND2),
                     _cell(f"NOR2xp33_ASAP7_75t_{flavour}", ("A", "B"), "!(A | B)", NOR2)]
    if buffer:
        cells_written.append(_cell(f"BUFx8_ASAP7_75t_{flavour}", ("A",), "A", BUFFER))
    if inverter:
        cells_written.insert(0, _cell(f"INVx1_ASAP7_75t_{flavour}", ("A",), "!A", INVERTER))
    fragments = [liberty.cell_fragment(cell) for cell in cells_written]
    name = liberty.library_name("asap7", flavour, "tt", temp_c, VDD_V)
    path.write_text(liberty.library(name, HEADER, temp_c, VDD_V, fragments, "a test library of fathom_leak.adder"))
    return path


def chain():
    """a -> INV u1 -> n1 -> INV u2 -> y, and a NAND2 u3 of (a, n1) -> z."""
    return adder.Mapped("chain", ("a",), ("y", "z"), (
        adder.Instance("u1", "INVx1_ASAP7_75t_R", (("A", "a"), ("Y", "n1"))),
        adder.Instance("u2", "INVx1_ASAP7_75t_R", (("A", "n1"), ("Y", "y"))),
        adder.Instance("u3", "NAND2xp5_ASAP7_75t_R", (("A", "a"), ("B", "n1"), ("Y", "z")))))


def test_iddq_by_hand(tmp_path):
    """a = 0: u1 (!A) 10, n1 = 1 so u2 (A) 20 and u3 (!A, B) 37; the net n1 at 1 feeds u2.A 3 and
    u3.B 2.75. The input a at 0 feeds nothing from VDD. a = 1: u1 (A) 20, n1 = 0, u2 (!A) 10,
    u3 (A, !B) 41; the input a at 1 feeds u1.A 3 and u3.A 1.75 from its own source."""
    library = liberty.read(write_library(tmp_path / "chain.lib").read_text())
    low = adder.predict(chain(), library, {"a": 0})
    assert low.iddq_a == pytest.approx((10 + 20 + 37 + 3 + 2.75) * 1e-12, rel=1e-6)
    assert low.nets_a == pytest.approx(5.75e-12, rel=1e-6) and low.inputs_a == 0.0
    high = adder.predict(chain(), library, {"a": 1})
    assert high.iddq_a == pytest.approx((20 + 10 + 41) * 1e-12, rel=1e-6)
    assert high.nets_a == 0.0 and high.inputs_a == pytest.approx(4.75e-12, rel=1e-6)


def test_second_calculation_through_the_power_equals_the_first(tmp_path):
    """The sum of the matching leakage_power values, as OpenSTA adds them, less VDD times the gate
    currents the high inputs feed, over VDD, is IDDQ."""
    library = liberty.read(write_library(tmp_path / "chain.lib").read_text())
    mapped = chain()
    for level in (0, 1):
        levels = adder.evaluate(mapped, library.cells, {"a": level})
        power_w = 0.0
        for instance in mapped.instances:
            pins = adder.cell_inputs(library.cells[instance.cell])
            state = {pin: levels[mapped.net_of(instance, pin)] for pin in pins}
            power_w += dict(library.cells[instance.cell].leakage)[_when(pins, [state[pin] for pin in pins])] * 1e-12
        prediction = adder.predict(mapped, library, {"a": level})
        assert adder.second_iddq_a(power_w, prediction, VDD_V) == pytest.approx(prediction.iddq_a, rel=1e-5)


def test_a_state_with_no_current_group_fails(tmp_path):
    text = write_library(tmp_path / "chain.lib").read_text()
    start = text.index('when : "A & !B";', text.index("leakage_current", text.index("NAND2xp5")))
    cut = text.rindex("    leakage_current () {", 0, start)
    end = text.index("\n    }\n", start) + len("\n    }\n")
    library = liberty.read(text[:cut] + text[end:])
    with pytest.raises(adder.AdderError, match="leakage_current groups for 3 of 4 states"):
        adder.predict(chain(), library, {"a": 1})


def test_a_loop_or_an_undriven_net_fails(tmp_path):
    library = liberty.read(write_library(tmp_path / "chain.lib").read_text())
    looped = adder.Mapped("loop", ("a",), ("y",), (
        adder.Instance("u1", "NAND2xp5_ASAP7_75t_R", (("A", "a"), ("B", "y"), ("Y", "n1"))),
        adder.Instance("u2", "INVx1_ASAP7_75t_R", (("A", "n1"), ("Y", "y")))))
    with pytest.raises(adder.AdderError, match="nothing drives, or on a loop"):
        adder.evaluate(looped, library.cells, {"a": 0})
    with pytest.raises(adder.AdderError, match="the inputs are"):
        adder.evaluate(chain(), library.cells, {"b": 0})


def test_vectors_number_the_inputs_in_port_order():
    mapped = adder.Mapped("adder4", tuple(f"a[{bit}]" for bit in range(4)) + tuple(f"b[{bit}]" for bit in range(4)) + ("ci",),
                          (), ())
    levels = adder.vector(mapped, 5 + (9 << 4) + (1 << 8))
    assert adder.describe(levels) == "a=5 b=9 ci=1"
    with pytest.raises(adder.AdderError, match="outside 0..511"):
        adder.vector(mapped, 512)


def _row(flavour, iddq_a, error):
    prediction = adder.Prediction(iddq_a * (1 + error), 0.0, 0.0, 0.0)
    return adder.VectorRow(flavour, 0, "a=0", prediction, adder.DesignPoint(1e-12, 1e-12, iddq_a, iddq_a, 0.0, 0), 1e-12, VDD_V)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_and_worst_in_both_orders(order):
    rows = [_row("R", 3e-12, 0.01), _row("L", 7e-12, 0.09), _row("SL", 5e-12, 0.03)][::order]
    highest, lowest = adder.extremes(rows)
    assert (highest.flavour, lowest.flavour) == ("L", "R")
    assert adder.worst(rows, lambda row: row.iddq_error_pct).flavour == "L"
    with pytest.raises(adder.AdderError):
        adder.extremes([])


def _mapped_json(tmp_path, cells_json, ports):
    path = tmp_path / "design.json"
    path.write_text(json.dumps({"modules": {"design": {"ports": ports, "cells": cells_json, "netnames": {}}}}))
    return path


def test_read_json_names_nets_and_refuses_constants(tmp_path):
    ports = {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}}
    inverter = {"u1": {"type": "INVx1_ASAP7_75t_R", "port_directions": {"A": "input", "Y": "output"},
                       "connections": {"A": [2], "Y": [3]}}}
    mapped = adder.read_json(_mapped_json(tmp_path, inverter, ports), "design")
    assert mapped.instances[0].pins == (("A", "a"), ("Y", "y"))
    tied = {"u1": inverter["u1"] | {"connections": {"A": ["1"], "Y": [3]}}}
    with pytest.raises(adder.AdderError, match="tied to"):
        adder.read_json(_mapped_json(tmp_path, tied, ports), "design")
    with pytest.raises(adder.AdderError, match="no module design"):
        adder.read_json(tmp_path / "missing.json", "design")


def test_a_library_without_an_inverter_stops_the_mapping_with_its_name(tmp_path):
    good = write_library(tmp_path / "fathom_leak_asap7_R_tt_25C_0p70V.lib")
    lacking = write_library(tmp_path / "fathom_leak_asap7_R_tt_m40C_0p70V.lib", temp_c=-40.0, inverter=False)
    with pytest.raises(adder.AdderError, match="INVx1_ASAP7_75t_R, which fathom_leak_asap7_R_tt_m40C_0p70V.lib lacks"):
        adder.map_design(ROOT / "synth" / "adder4.v", "adder4", [good, lacking], *BASIS, tmp_path / "map")
    assert not (tmp_path / "map").exists()


def test_a_library_without_a_buffer_stops_the_mapping_with_its_name(tmp_path):
    lacking = write_library(tmp_path / "fathom_leak_asap7_R_tt_25C_0p70V.lib", buffer=False)
    with pytest.raises(adder.AdderError, match="a buffer .BUFx8_ASAP7_75t_R.* BUFx8_ASAP7_75t_R is lacking from fathom_leak"):
        adder.map_design(ROOT / "synth" / "adder4.v", "adder4", [lacking], *BASIS, tmp_path / "map")


def test_the_adder_maps_onto_the_basis_and_adds(tmp_path):
    library = write_library(tmp_path / "fathom_leak_asap7_R_tt_25C_0p70V.lib")
    mapped = adder.map_design(ROOT / "synth" / "adder4.v", "adder4", [library], *BASIS, tmp_path / "map")
    assert set(mapped.counts()) <= {"INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R", "BUFx8_ASAP7_75t_R"}
    assert (tmp_path / "map" / "cells.txt").read_text().endswith(f"{len(mapped.instances)} instances\n")
    read = liberty.read(library.read_text())
    for number in (0, 1 + (2 << 4), 511, 300):
        inputs = adder.vector(mapped, number)
        levels = adder.evaluate(mapped, read.cells, inputs)
        a, b, ci = number & 15, (number >> 4) & 15, number >> 8
        total = sum(levels[f"s[{bit}]"] << bit for bit in range(4)) + (levels["co"] << 4)
        assert total == a + b + ci


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_direct_run_of_a_chain_equals_its_cells_own_runs(tmp_path):
    """A second simulation of each figure: the chain's VDD-pin current equals the sum of its cells' own
    direct runs in their states plus u3's B pin and u2's A pin fed by n1 at 1 (a = 0), within 1%; the
    gate currents fed by n1 equal those two pins' own currents."""
    kit = kit_module.load_kit("asap7")
    library = liberty.read(write_library(tmp_path / "chain.lib").read_text())
    mapped = chain()
    nets = {cell: netlist.read_cell(kit.netlist_path("R"), cell) for cell in mapped.counts()}
    flat = adder.flatten(mapped, nets)
    runner = spice.Runner(tmp_path / "spice", kit.osdi_path())
    header = cells.model_header(kit.model_card("tt"))
    temp_c = 25.0
    stack_settings, stack_attempts = cells.spice_settings(CONFIG), cells.attempts(CONFIG["spice"])
    guesses, own = {}, {}
    for cell, net in nets.items():
        model = cells.cell_model(net, "R")
        runs = cells.run_stacks(runner, cells.stack_points_for(model, [(temp_c, VDD_V)]), header, stack_settings, stack_attempts)
        guesses[cell] = cells.floating_guesses(model, runs, 0)
        cell_path = tmp_path / f"{cell}.sp"
        cell_path.write_text(net.text)
        direct = cells.run_direct(runner, net, cell_path, model.states, [(temp_c, VDD_V)], header, stack_settings,
                                  guesses[cell], stack_attempts)
        own[cell] = {tuple(state[pin] for pin in net.input_pins()): points[0] for state, points in zip(model.states, direct)}
    prepared = adder.prepare(flat, [{"a": 0}], library.cells, guesses)
    cells_path = adder.cells_file(flat, tmp_path / "spice" / "chain_cells.sp", kit.netlist_path("R"))
    settings = stack_settings | {"itl1": CONFIG["adder"]["spice"]["itl1"]}
    attempts = cells.attempts(CONFIG["adder"]["spice"])
    deck = adder.design_deck(flat, prepared, cells_path, header, settings, temp_c, VDD_V, "chain", attempts)
    point = adder.run_design(runner, [deck], [prepared], temp_c, VDD_V, attempts)[0][0]
    inverter, nand = own["INVx1_ASAP7_75t_R"], own["NAND2xp5_ASAP7_75t_R"]
    fed_a = inverter[(1,)].pin_currents_a["A"] + nand[(0, 1)].pin_currents_a["B"]
    expected_a = inverter[(0,)].vdd_pin_current_a + inverter[(1,)].vdd_pin_current_a + nand[(0, 1)].vdd_pin_current_a + fed_a
    assert point.iddq_a == pytest.approx(expected_a, rel=0.01)
    assert point.net_gates_a == pytest.approx(fed_a, rel=0.01)
    assert point.device_power_w == pytest.approx(VDD_V * point.iddq_a, rel=0.01)


def test_a_flavour_whose_cells_are_left_out_is_skipped_only_where_listed(tmp_path):
    from fathom_leak import leftout
    library = liberty.read(write_library(tmp_path / "chain.lib", inverter=False).read_text())
    listed = leftout.parse("INVx1_ASAP7_75t_R/tt_150C_0p77V  sample  worst state ratio 2.0 from a test", "left-out")
    assert adder.absent_cells(chain(), library, listed, "tt_150C_0p77V", "chain.lib") == ["INVx1_ASAP7_75t_R"]
    with pytest.raises(adder.AdderError, match="lacks INVx1_ASAP7_75t_R, which the adder uses"):
        adder.absent_cells(chain(), library, listed, "tt_125C_0p77V", "chain.lib")
    full = liberty.read(write_library(tmp_path / "full.lib").read_text())
    assert adder.absent_cells(chain(), full, [], "tt_125C_0p77V", "full.lib") == []
