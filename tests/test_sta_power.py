"""OpenSTA's report_power leakage under set_case_analysis against a hand sum, and its failures."""

import re
from pathlib import Path

import pytest

from fathom_leak.sta_power import StaError, leakage_power_w, read_output

CASES = Path(__file__).parent / "cases"
LIBERTY = CASES / "sta_power_states.lib"
NETLIST = CASES / "adder4_R_mapped.v"

FUNCTIONS = {
    "INVx1_ASAP7_75t_R": lambda p: 1 - p["A"],
    "XOR2xp5_ASAP7_75t_R": lambda p: p["A"] ^ p["B"],
    "MAJIxp5_ASAP7_75t_R": lambda p: 1 - int(p["A"] + p["B"] + p["C"] >= 2),
}


def _vector(a: int, b: int, ci: int) -> dict[str, int]:
    vector = {f"a[{bit}]": (a >> bit) & 1 for bit in range(4)}
    vector.update({f"b[{bit}]": (b >> bit) & 1 for bit in range(4)})
    vector["ci"] = ci
    return vector


ZERO = _vector(0, 0, 0)
ONE = _vector(15, 15, 1)
MIXED = _vector(0b0101, 0b0110, 1)


def _state_leakage_pw() -> dict[tuple[str, str], float]:
    text = LIBERTY.read_text()
    table = {}
    for cell, body in re.findall(r"cell \((\w+)\) \{(.*?)\n  \}", text, re.S):
        for when, value in re.findall(r'when : "([^"]+)";\s*value : (\S+);', body):
            table[cell, when] = float(value)
    return table


def _instances() -> list[tuple[str, dict[str, str]]]:
    text = NETLIST.read_text()
    return [(cell, dict(re.findall(r"\.(\w+)\(([^)]+)\)", pins)))
            for cell, pins in re.findall(r"^\s*(\w+_ASAP7_75t_R) \S+ \((.*?)\);", text, re.S | re.M)]


def _evaluate(vector: dict[str, int]) -> tuple[dict[str, int], float]:
    """Every net's level and the sum of the instances' state leakage in watts."""
    instances = _instances()
    assert len(instances) == 16
    nets = dict(vector)
    table = _state_leakage_pw()
    total_pw = 0.0
    pending = instances
    while pending:
        waiting = []
        for cell, pins in pending:
            inputs = {pin: net for pin, net in pins.items() if pin != "Y"}
            if not all(net in nets for net in inputs.values()):
                waiting.append((cell, pins))
                continue
            levels = {pin: nets[net] for pin, net in inputs.items()}
            nets[pins["Y"]] = FUNCTIONS[cell](levels)
            when = " & ".join(pin if levels[pin] else f"!{pin}" for pin in sorted(levels))
            total_pw += table[cell, when]
        assert len(waiting) < len(pending), "netlist does not settle"
        pending = waiting
    return nets, total_pw * 1e-12


def _hand_leakage_w(vector: dict[str, int]) -> float:
    return _evaluate(vector)[1]


@pytest.mark.parametrize("a, b, ci", [(0, 0, 0), (15, 15, 1), (0b0101, 0b0110, 1)])
def test_netlist_adds(a, b, ci):
    nets, _ = _evaluate(_vector(a, b, ci))
    assert sum(nets[f"s[{bit}]"] << bit for bit in range(4)) + (nets["co"] << 4) == a + b + ci


def test_hand_sums_differ():
    sums = [_hand_leakage_w(v) for v in (ZERO, ONE, MIXED)]
    assert sums[0] == pytest.approx(470.875e-12, rel=1e-12)
    assert len(set(sums)) == 3


@pytest.mark.parametrize("vectors", [[ZERO, ONE, MIXED], [MIXED, ONE, ZERO]], ids=["forward", "reverse"])
def test_leakage_equals_hand_sum(tmp_path, vectors):
    figures = leakage_power_w(LIBERTY, NETLIST, "adder4", vectors, tmp_path)
    expected = [_hand_leakage_w(v) for v in vectors]
    assert figures == pytest.approx(expected, rel=1e-6)
    assert (tmp_path / "sta.log").exists()


def test_input_left_unset_fails(tmp_path):
    partial = {port: level for port, level in MIXED.items() if port != "ci"}
    with pytest.raises(StaError, match="ci is not set"):
        leakage_power_w(LIBERTY, NETLIST, "adder4", [ZERO, partial], tmp_path)


def test_output_read_in_order():
    assert read_output("0 1.5e-09\n1 2.25e-09\n", 2) == [1.5e-09, 2.25e-09]


@pytest.mark.parametrize("text", [
    "0 1.5e-09\n1 watts\n",
    "0 1.5e-09\n1\n",
    "0 1.5e-09\n\n",
    "0 1.5e-09\n2 2.25e-09\n",
    "0 1.5e-09\n0 2.25e-09\n",
    "1 2.25e-09\n0 1.5e-09\n",
    "0 1.5e-09\n1 nan\n",
], ids=["garbled", "no value", "blank", "missing", "repeated", "out of order", "nan"])
def test_bad_output_line_fails(text):
    with pytest.raises(StaError):
        read_output(text, 2)


@pytest.mark.parametrize("count", [1, 3])
def test_wrong_count_fails(count):
    with pytest.raises(StaError, match="2 lines"):
        read_output("0 1.5e-09\n1 2.25e-09\n", count)


def test_sta_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(StaError, match="not on PATH"):
        leakage_power_w(LIBERTY, NETLIST, "adder4", [ZERO], tmp_path)


def test_liberty_missing_fails(tmp_path):
    with pytest.raises(StaError, match="cannot read file"):
        leakage_power_w(CASES / "nokit.lib", NETLIST, "adder4", [ZERO], tmp_path)
