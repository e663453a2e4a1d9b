"""The screen report's choices of extremes, on made-up tables and on the committed sample."""

import math
import re
from pathlib import Path

import pytest

from fathom_leak import screens

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "liberty" / "fathom_leak_asap7_R_tt_25C_0p70V.lib"


@pytest.mark.parametrize("order", [1, -1])
def test_the_lowest_and_highest_state_in_both_orders(order):
    table = dict(list({"!A & !B": 3e-12, "!A & B": 9e-12, "A & !B": 1e-12, "A & B": 5e-12}.items())[::order])
    assert screens.state_extremes(table) == (("A & !B", 1e-12), ("!A & B", 9e-12))


@pytest.mark.parametrize("order", [1, -1])
def test_of_equal_states_the_one_written_first_is_taken(order):
    table = dict(list({"!A": 2e-12, "A": 2e-12}.items())[::order])
    first = list(table)[0]
    assert screens.state_extremes(table) == ((first, 2e-12), (first, 2e-12))


@pytest.mark.parametrize("table", [{}, {"A": math.nan}, {"A": math.inf}, {"A": "1e-12"}])
def test_an_empty_or_garbled_table_fails(table):
    with pytest.raises(screens.ScreenError):
        screens.state_extremes(table)


def test_library_rows_agree_with_the_sample_read_by_hand():
    """Each cell's extremes against the leakage_current groups read from the text with a pattern of
    their own, in the library's current unit (mA)."""
    text = SAMPLE.read_text()
    assert 'current_unit : "1mA";' in text
    rows = {row.cell: row for row in screens.library_rows(SAMPLE, "tt_25C_0p70V", "R")}
    for cell, body in re.findall(r'cell \((\w+)\) \{(.*?)\n  \}\n', text, re.S):
        groups = re.findall(r'leakage_current \(\) \{\s*when : "([^"]*)";\s*pg_current \(VDD\) \{\s*value : ([-+0-9.eE]+);',
                            body)
        values = {when: float(value) * 1e-3 for when, value in groups}
        low, high = min(values, key=values.get), max(values, key=values.get)
        assert rows[cell].lowest == (low, values[low]) and rows[cell].highest == (high, values[high])
    assert len(rows) == 9


FF_SAMPLE = ROOT / "liberty" / "fathom_leak_asap7_R_ff_150C_0p77V.lib"


def test_a_screen_figure_by_hand_from_a_direct_runs_device_currents(tmp_path):
    """NAND3xp33 R with A=B=C=0 at ff 150 C, 0.77 V: the current each device takes from the VDD net in
    a direct run of the kit's netlist, summed terminal by terminal, against the committed ff sample's
    pg_current (VDD) (mA). The state's pull-down is three NMOS off in series."""
    from fathom_leak import build, cells, logic, measure, netlist, spice

    project = build.Project(ROOT / "config" / "asap7_ff.toml", tmp_path / "build")
    runner = spice.Runner(tmp_path / "build", project.kit.osdi_path(), jobs=1)
    net = netlist.read_cell(project.kit.netlist_path("R"), "NAND3xp33_ASAP7_75t_R")
    path = tmp_path / "NAND3xp33_ASAP7_75t_R.sp"
    path.write_text(net.text)
    model = cells.cell_model(net, "R")
    state = {"A": 0, "B": 0, "C": 0}
    index = model.states.index(state)
    point = [(150.0, 0.77)]
    runs = cells.run_stacks(runner, {use.stack.key: (use.stack, point) for use in model.uses[index]}, project.header_text,
                            project.settings, project.reltols)
    deck = cells.cell_deck(net, path, state, point, project.header_text, project.settings,
                           cells.floating_guesses(model, runs, 0)[index], "nand3", project.reltols)
    circuit = cells.cell_circuit(net, logic.evaluate(net, state))
    [solved] = runner.run(deck, cells.solution_check({"nand3": circuit}, {"nand3": point}, project.reltols, True, True),
                          cells.to_vss_reference({"nand3": point}, project.reltols))
    terms = [(t.device, t.current, measure.current_a(solved.values, t)) for t in circuit.terminals if t.net == circuit.vdd_net]
    by_hand_a = 0.0
    for _, _, current_a in terms:
        by_hand_a += current_a

    text = FF_SAMPLE.read_text()
    assert 'current_unit : "1mA";' in text and "nom_temperature : 150;" in text
    body = text[text.index("cell (NAND3xp33_ASAP7_75t_R)"):]
    written_a = 1e-3 * float(re.search(r'when : "!A & !B & !C";\s*pg_current \(VDD\) \{\s*value : ([-+0-9.eE]+);', body)[1])
    assert len(terms) >= 4 and by_hand_a > 0
    assert by_hand_a == pytest.approx(written_a, rel=0.01), terms
