"""The picker of each cell's highest- and lowest-leakage state."""

import json
from pathlib import Path

from fathom_leak import cell_report

CASE = Path(__file__).parent / "cases" / "state_leakage_nand2.json"


def test_extremes_in_written_order():
    states = json.loads(CASE.read_text())["distinct"]
    assert cell_report.state_extremes(states) == ("!A & !B", "A & B")


def test_extremes_in_reversed_order():
    states = dict(reversed(list(json.loads(CASE.read_text())["distinct"].items())))
    assert cell_report.state_extremes(states) == ("!A & !B", "A & B")


def test_a_tie_keeps_the_first_written_state():
    states = json.loads(CASE.read_text())["tie"]
    assert cell_report.state_extremes(states) == ("!A & !B", "!A & B")
    reverse = dict(reversed(list(states.items())))
    assert cell_report.state_extremes(reverse) == ("A & !B", "A & B")
