"""Cells with no input: one state, written with no `when`, judged by hand from a direct run."""

import re
from pathlib import Path

import pytest

from fathom_leak import build, cells, logic, measure, netlist, spice

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def decap_library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decap")
    text = (ROOT / "config" / "asap7.toml").read_text()
    text = text.replace('flavours = ["R", "L", "SL"]', 'flavours = ["R"]', 1)
    text, count = re.subn(r'(?m)^sample_cells = \[.*\]$', 'sample_cells = ["DECAPx1", "TIEHIx1"]', text, count=1)
    assert count == 1
    (folder / "config.toml").write_text(text)
    project = build.Project(folder / "config.toml", folder / "build")
    build.characterise(project)
    build.merge(project)
    return project, (folder / "build" / "lib" / "fathom_leak_asap7_R_tt_25C_0p70V.lib").read_text()


def test_a_cell_with_no_input_writes_one_state_and_no_when(decap_library):
    _, text = decap_library
    body = text[text.index("cell (DECAPx1_ASAP7_75t_R)"):text.index("cell (TIEHIx1_ASAP7_75t_R)")]
    assert body.count("leakage_power ()") == 1 and body.count("leakage_current ()") == 1 and "when" not in body
    assert "\n    pin (" not in body


def test_decap_power_by_hand_from_a_direct_runs_device_operating_points(decap_library, tmp_path):
    """DECAPx1 R at 25 C, 0.70 V: V x I over every terminal of every device in a direct run of the
    kit's netlist, summed term by term, against the written cell_leakage_power (pW)."""
    project, text = decap_library
    assert 'leakage_power_unit : "1pW";' in text
    body = text[text.index("cell (DECAPx1_ASAP7_75t_R)"):]
    written_w = 1e-12 * float(re.search(r"cell_leakage_power : ([-+0-9.eE]+);", body)[1])

    runner = spice.Runner(tmp_path / "build", project.kit.osdi_path(), jobs=1)
    net = netlist.read_cell(project.kit.netlist_path("R"), "DECAPx1_ASAP7_75t_R")
    path = tmp_path / "DECAPx1_ASAP7_75t_R.sp"
    path.write_text(net.text)
    model = cells.cell_model(net, "R")
    assert model.states == [{}]
    point = [(25.0, 0.7)]
    runs = cells.run_stacks(runner, cells.stack_points_for(model, point), project.header_text, project.settings,
                            project.reltols)
    deck = cells.cell_deck(net, path, {}, point, project.header_text, project.settings,
                           cells.floating_guesses(model, runs, 0)[0], "decap", project.reltols)
    circuit = cells.cell_circuit(net, logic.evaluate(net, {}))
    [solved] = runner.run(deck, cells.solution_check({"decap": circuit}, {"decap": point}, project.reltols, True, True),
                          cells.to_vss_reference({"decap": point}, project.reltols))
    terms = [(t.device, t.current, measure.voltage_v(solved.values, t.node) * measure.current_a(solved.values, t))
             for t in circuit.terminals]
    by_hand_w = 0.0
    for _, _, watts in terms:
        by_hand_w += watts
    assert len(terms) == 8 and by_hand_w > 0
    assert by_hand_w == pytest.approx(written_w, rel=0.01), terms
