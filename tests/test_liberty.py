"""Liberty: corner names, a written library read back, and the reader's refusals."""

import itertools

import pytest

from fathom_leak import liberty, logic
from fathom_leak.kit import load_kit, read_liberty_header
from fathom_leak.liberty import LibertyError

CELL = "NAND2xp5_ASAP7_75t_R"
# a distinct value per state, so a swapped `when` shows
LEAKAGE = (("!A & !B", 11.5), ("!A & B", 22.25), ("A & !B", 33.125), ("A & B", 44.0625))


@pytest.fixture(scope="module")
def header():
    return read_liberty_header(load_kit().nldm_header_path("R", "tt"))


def _cell(leakage=LEAKAGE):
    pins = (liberty.Pin("A", "input", capacitance=(0.5, 0.51, 0.49)),
            liberty.Pin("B", "input", capacitance=(0.6, 0.61, 0.59)),
            liberty.Pin("Y", "output", function="(!A) | (!B)"))
    return liberty.Cell(CELL, 0.08748, pins, leakage, sum(value for _, value in leakage) / len(leakage))


@pytest.fixture(scope="module")
def text(header):
    name = liberty.library_name("asap7", "R", "tt", -40, 0.63)
    return liberty.library(name, header, -40, 0.63, [liberty.cell_fragment(_cell())], "fathom-leak tests")


@pytest.mark.parametrize("temp_c, vdd_v, tag", [(-40, 0.63, "m40C_0p63V"), (25, 0.7, "25C_0p70V"),
                                                 (125, 0.77, "125C_0p77V"), (-40.0, 0.7, "m40C_0p70V")])
def test_corner_tag(temp_c, vdd_v, tag):
    assert liberty.corner_tag(temp_c, vdd_v) == tag


def test_library_name():
    assert liberty.library_name("asap7", "SL", "tt", 125, 0.77) == "fathom_leak_asap7_SL_tt_125C_0p77V"


def test_written_library_reads_back(text, header):
    library = liberty.read(text)
    assert library.name == "fathom_leak_asap7_R_tt_m40C_0p63V"
    assert library.leakage_power_unit == header.leakage_power_unit == "1pW"
    assert (library.nom_temperature, library.nom_voltage) == (-40.0, 0.63)
    cell = library.cells[CELL]
    assert cell.leakage == list(LEAKAGE)
    assert cell.cell_leakage_power == pytest.approx(27.734375, rel=1e-6)
    assert "voltage_map (VDD, 0.63);" in text and "pg_pin (VSS) {" in text
    assert 'current_unit : "1mA";' in text and "capacitive_load_unit (1,ff);" in text


def test_extrapolated_temperature_is_flagged(header):
    text = liberty.library("x", header, 150, 0.7, [liberty.cell_fragment(_cell())], "c")
    assert "Extrapolated temperature" in text and "outside -40..125 C" in text
    assert "Extrapolated" not in liberty.library("x", header, 125, 0.7, [liberty.cell_fragment(_cell())], "c")


@pytest.mark.parametrize("temp_c, flagged", [(125.0, False), (125.5, True), (-40.0, False), (-40.5, True), (25.0, False)])
def test_a_library_point_past_the_models_temperatures_is_flagged(header, temp_c, flagged):
    assert liberty.extrapolated(temp_c) is flagged
    text = liberty.library("x", header, temp_c, 0.77, [liberty.cell_fragment(_cell())], "c")
    assert ("Extrapolated temperature" in text) is flagged


def test_pins_read_back_with_direction_and_function(text):
    pins = liberty.read(text).cells[CELL].pins
    assert pins == {"A": liberty.ReadPin("input"), "B": liberty.ReadPin("input"),
                    "Y": liberty.ReadPin("output", "(!A) | (!B)")}


@pytest.mark.parametrize("old, new, why", [
    ("      direction : input;\n", "", "pin A: no direction"),
    ("direction : output;", "direction : inout;", "direction 'inout'"),
    ('      function : "(!A) | (!B)";\n', "", "pin Y: no function"),
])
def test_a_pin_without_its_direction_or_function_fails(text, old, new, why):
    assert old in text
    with pytest.raises(LibertyError, match=why):
        liberty.read(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, why", [
    ("value : 22.25;", "value : abc;", "'abc' is not a number"),
    ('      when : "A & !B";\n', "", "no when"),
    ("related_pg_pin : VDD;\n    }\n    leakage_power () {\n      when : \"A & B\"",
     "related_pg_pin : VSS;\n    }\n    leakage_power () {\n      when : \"A & B\"", "not related to VDD"),
    ("cell_leakage_power : 27.7344;", "cell_leakage_power : 27,7344;", "not a number"),
])
def test_garbled_entry_fails(text, old, new, why):
    assert old in text
    with pytest.raises(LibertyError, match=why):
        liberty.read(text.replace(old, new, 1))


def test_unbalanced_braces_fail(text):
    with pytest.raises(LibertyError, match="unbalanced braces"):
        liberty.read(text.rstrip()[:-1])


def test_library_without_leakage_fails(text):
    with pytest.raises(LibertyError, match="no leakage_power_unit"):
        liberty.read(text.replace('  leakage_power_unit : "1pW";\n', ""))
    with pytest.raises(LibertyError, match="no cell"):
        liberty.read(text.replace(f"  cell ({CELL})", f"  bell ({CELL})"))


def test_garbled_second_cell_fails(text, header):
    second = liberty.cell_fragment(_cell()).replace(f"cell ({CELL})", "cell (NAND2xp5_ASAP7_75t_R_B", 1)
    garbled = liberty.library("x", header, -40, 0.63, [liberty.cell_fragment(_cell()), second], "c")
    with pytest.raises(LibertyError):
        liberty.read(garbled)


def test_negative_leakage_is_not_written():
    with pytest.raises(LibertyError, match="below zero"):
        liberty.cell_fragment(_cell(LEAKAGE[:3] + (("A & B", -1e-3),)))


@pytest.mark.parametrize("state", [dict(zip("ABC", bits)) for bits in itertools.product((0, 1), repeat=3)])
def test_parse_when_round_trips(state):
    assert liberty.parse_when(logic.state_when(state), ["A", "B", "C"]) == state


@pytest.mark.parametrize("when", ["A & A & B", "A & !A & B", "A & B", "A & B & C & D", "A & | B & C", "A & B &"])
def test_parse_when_fails_on_a_repeated_missing_or_garbled_pin(when):
    with pytest.raises(LibertyError):
        liberty.parse_when(when, ["A", "B", "C"])


@pytest.mark.parametrize("unit, scale", [("1pW", 1e-12), ("1nW", 1e-9), ("10pW", 1e-11), ("1W", 1.0)])
def test_leakage_scale(unit, scale):
    assert liberty.leakage_scale_w(unit) == pytest.approx(scale, rel=1e-15)


@pytest.mark.parametrize("unit", ["", "pW", "1pV", "1 kW", "one pW", "1e-12"])
def test_leakage_scale_refuses_garbage(unit):
    with pytest.raises(LibertyError, match="not understood"):
        liberty.leakage_scale_w(unit)


def test_every_cell_of_a_library_is_read(header):
    """Two cells back to back: the reader once matched the first cell's closing line so that the
    next cell went unread, and the state bench compared only the first cell of each library."""
    second = liberty.Cell("NAND2xp5_ASAP7_75t_L", 0.08748, _cell().pins, LEAKAGE[::-1], 27.734375)
    text = liberty.library("two", header, 25, 0.7, [liberty.cell_fragment(_cell()), liberty.cell_fragment(second)], "c")
    library = liberty.read(text)
    assert list(library.cells) == [CELL, "NAND2xp5_ASAP7_75t_L"]
    assert library.cells["NAND2xp5_ASAP7_75t_L"].leakage == list(LEAKAGE[::-1])


def test_a_cell_with_no_input_writes_its_one_state_without_a_when(header):
    cell = liberty.Cell("TIEHIx1_ASAP7_75t_R", 0.04374, (liberty.Pin("H", "output", function="1"),), (("", 3.5),), 3.5,
                        (liberty.Current("", 5e-6, ()),))
    text = liberty.library("x", header, 25, 0.7, [liberty.cell_fragment(cell)], "c")
    assert "when" not in text
    read = liberty.read(text).cells["TIEHIx1_ASAP7_75t_R"]
    assert read.leakage == [("", 3.5)] and read.currents[0].when == "" and liberty.parse_when("", []) == {}
    with pytest.raises(LibertyError, match="does not name each of the pins"):
        liberty.parse_when("", ["A"])


def test_a_cell_with_nine_inputs_writes_512_states_each_when_once(header):
    """AOI333xp33 R from the kit's netlist: its model's states, written with a distinct value each and
    read back, give every input state exactly once in leakage_power and in leakage_current."""
    from fathom_leak import cells, netlist
    net = netlist.read_cell(load_kit().netlist_path("R"), "AOI333xp33_ASAP7_75t_R")
    model = cells.cell_model(net, "R")
    inputs = net.input_pins()
    assert len(inputs) == 9 and len(model.states) == 512 and all(model.uses[index] for index in range(512))
    whens = [logic.state_when(state) for state in model.states]
    pins = tuple(liberty.Pin(pin, "input", capacitance=(0.5, 0.5, 0.5)) for pin in inputs) + \
        (liberty.Pin("Y", "output", function=logic.liberty_function(net, "Y")),)
    cell = liberty.Cell(net.cell, 0.2, pins, tuple((when, 1.0 + index) for index, when in enumerate(whens)), 256.5,
                        tuple(liberty.Current(when, 1e-6 * (1 + index), tuple((pin, state[pin], 0.0) for pin in inputs))
                              for index, (when, state) in enumerate(zip(whens, model.states))))
    read = liberty.read(liberty.library("wide", header, 25, 0.7, [liberty.cell_fragment(cell)], "c")).cells[net.cell]
    states = [tuple(sorted(liberty.parse_when(when, inputs).items())) for when, _ in read.leakage]
    assert len(states) == len(set(states)) == 512
    assert set(states) == {tuple(sorted(zip(inputs, bits))) for bits in itertools.product((0, 1), repeat=9)}
    assert [value for _, value in read.leakage] == [1.0 + index for index in range(512)]
    assert sorted(current.when for current in read.currents) == sorted(whens)
