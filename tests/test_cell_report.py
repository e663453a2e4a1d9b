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


POWER_AND_IDDQ = json.loads((Path(__file__).parent / "cases" / "state_power_and_iddq_nand2.json").read_text())


def test_the_states_of_extreme_iddq_differ_from_those_of_extreme_power():
    for order in (list, lambda items: list(reversed(items))):
        power = dict(order(list(POWER_AND_IDDQ["power_pw"].items())))
        iddq = dict(order(list(POWER_AND_IDDQ["iddq_pa"].items())))
        assert cell_report.state_extremes(power) == ("A & B", "A & !B")
        assert cell_report.state_extremes(iddq) == ("!A & B", "!A & !B")
