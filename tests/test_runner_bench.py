"""The runner benchmark's decks, rates and output reading; two small ngspice runs."""

import re
from pathlib import Path

import pytest

from fathom_leak import build, cells, measure, runner_bench, stacks

ROOT = Path(__file__).resolve().parent.parent
CONFIG = build.load_config(ROOT / "config" / "asap7.toml")
RELTOLS = cells.attempts(CONFIG["spice"])
SETTINGS = cells.spice_settings(CONFIG)
HEADER = cells.model_header(Path("/models/7nm_TT.pm"))
POINTS = [(25.0, 0.7), (-40.0, 0.63)]


def off_stack(high: int) -> stacks.Stack:
    """An all-off NMOS stack, high devices from vdd to vss."""
    nodes = ["vdd"] + [f"n{index}" for index in range(high - 1)] + ["vss"]
    return stacks.Stack(tuple(stacks.StackDevice("nmos_rvt", 2e-8, 3, drain, "vss", source, "vss")
                              for drain, source in zip(nodes, nodes[1:])))


def netlist_part(text: str) -> str:
    """The circuit before .control, less its .save lines: the runner saves what its one `print all` a
    point writes, the bare decks print the checks' vectors by name."""
    return "\n".join(line for line in text.split(".control")[0].splitlines() if line.strip() and not line.startswith(".save"))


def point_values(text: str) -> list:
    """(supply_v, temp_c) per point of a deck, from its alterparam or its .param line."""
    supplies = re.findall(r"(?m)^alterparam supply_v = (\S+)$", text) or re.findall(r"(?m)^\.param supply_v=(\S+)$", text)
    temps = re.findall(r"(?m)^option temp = (\S+)$", text)
    return [(float(supply), float(temp)) for supply, temp in zip(supplies, temps, strict=True)]


def option_lines(text: str) -> list:
    return re.findall(r"(?m)^option (?!temp).*$", text)


def test_decks_hold_the_runners_devices_and_points():
    stack = off_stack(2)
    runner = cells.stack_deck(stack, POINTS, HEADER, SETTINGS, RELTOLS).text
    bare = runner_bench.bare_loop_deck(stack, POINTS, [0, 0], HEADER, SETTINGS, RELTOLS)
    alone = [runner_bench.point_deck(stack, point, 0, HEADER, SETTINGS, RELTOLS) for point in POINTS]

    assert netlist_part(bare) == netlist_part(runner)
    assert point_values(bare) == point_values(runner) == [(vdd_v, temp_c) for temp_c, vdd_v in POINTS]
    assert option_lines(bare) == option_lines(runner)
    assert "@@" not in bare and bare.count("\nop\n") == len(POINTS)

    assert [values for deck in alone for values in point_values(deck)] == point_values(runner)
    for deck, (_, vdd_v) in zip(alone, POINTS):
        assert netlist_part(deck) == netlist_part(runner).replace(f".param supply_v={POINTS[0][1]}", f".param supply_v={vdd_v}")
        assert option_lines(deck) == option_lines(runner)[:4]
        assert "reset" not in deck and "@@" not in deck


def test_a_point_kept_under_a_vdd_reference_moves_the_ground():
    stack = off_stack(2)
    vdd_setting = next(number for number, entry in enumerate(RELTOLS) if entry["reference"] == "vdd")
    bare = runner_bench.bare_loop_deck(stack, POINTS, [0, vdd_setting], HEADER, SETTINGS, RELTOLS)
    assert re.findall(r"(?m)^alterparam datum_v = (\S+)$", bare) == ["0", "0.63"]
    assert option_lines(bare)[4:] == cells.attempt_lines(cells.full_attempts([RELTOLS[vdd_setting]]))[0]

    alone = runner_bench.point_deck(stack, POINTS[1], vdd_setting, HEADER, SETTINGS, RELTOLS)
    assert "alterparam datum_v = 0.63\nreset\n" in alone


def test_ratio_from_counts_and_times():
    runner = runner_bench.Way("runner", 100, 2.0)        # 50 points/s
    bare_loop = runner_bench.Way("bare_loop", 300, 3.0)  # 100 points/s
    assert runner_bench.ratio(runner, bare_loop) == pytest.approx(0.5)
    assert runner_bench.ratio(bare_loop, runner) == pytest.approx(2.0)


@pytest.mark.parametrize("points, seconds", [(0, 1.0), (10, 0.0), (10, -1.0)])
def test_a_rate_without_points_or_time_fails(points, seconds):
    with pytest.raises(runner_bench.BenchError, match="no rate"):
        runner_bench.Way("runner", points, seconds).points_per_s()


@pytest.mark.parametrize("value, goal, verdict", [(0.4999, 0.5, "missed"), (0.5, 0.5, "met"),
                                                  (9.99, 10.0, "missed"), (10.0, 10.0, "met")])
def test_goal_just_short_is_missed(value, goal, verdict):
    assert runner_bench.goal_text(value, goal).startswith(verdict)


def test_report_prints_each_rate_and_ratio():
    ways = [runner_bench.Way("runner", 816, 16.32), runner_bench.Way("bare_loop", 816, 4.08),
            runner_bench.Way("process_per_point", 816, 163.2)]
    lines = runner_bench.report_lines(ways, {"a": [0, 2], "b": [0, 0]}, 2, "ngspice-45")
    for line in ["points = 816", "jobs = 2", "ngspice_version = ngspice-45", "points_past_first_setting = 1",
                 "runner_points_per_s = 50.0", "bare_loop_points_per_s = 200.0", "process_per_point_points_per_s = 5.0",
                 "runner_to_bare_loop = 0.250", "runner_to_process_per_point = 10.00",
                 "runner_to_bare_loop_goal = missed (goal at least 0.5)",
                 "runner_to_process_per_point_goal = met (goal at least 10)"]:
        assert line in lines


VECTORS = ["v(n0)", "i(vvdd)"]
DECK = Path("runs/stack-x/deck.sp")
GOOD = "v(n0) = 1.0e-02\ni(vvdd) = -3.9e-10\nv(n0) = 2.0e-02\ni(vvdd) = -4.1e-10\n"


def test_output_of_two_points_is_read():
    assert runner_bench.read_values(DECK, 0, "Note: Starting dynamic gmin stepping\n", GOOD, VECTORS, 2) == [
        {"v(n0)": 1.0e-02, "i(vvdd)": -3.9e-10}, {"v(n0)": 2.0e-02, "i(vvdd)": -4.1e-10}]


@pytest.mark.parametrize("status, log_text, out_text, reason", [
    (0, "", None, "no output file"),
    (0, "", "\n".join(GOOD.splitlines()[:3]), "3 values written for 2 points"),
    (0, "", GOOD + "v(n0) = 3.0e-02\n", "5 values written"),
    (0, "", GOOD.replace("i(vvdd) = -4.1e-10", "i(vvdd) -4.1e-10"), "point 1: line"),
    (0, "", GOOD.replace("i(vvdd) = -4.1e-10", "i(vvss) = -4.1e-10"), "point 1: line"),
    (0, "", GOOD.replace("2.0e-02", "2.0e-0x"), "is not a number"),
    (0, "", GOOD.replace("2.0e-02", "nan"), "is nan"),
    (0, "doAnalyses: Too many iterations without convergence\nop simulation(s) aborted\n", GOOD, "aborted"),
    (1, "", GOOD, "exited with 1"),
])
def test_missing_or_garbled_output_fails(status, log_text, out_text, reason):
    with pytest.raises(runner_bench.BenchError, match=re.escape(str(DECK))) as error:
        runner_bench.read_values(DECK, status, log_text, out_text, VECTORS, 2)
    assert reason in str(error.value)


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return build.Project(ROOT / "config" / "asap7.toml", tmp_path_factory.mktemp("build"))


def test_three_ways_give_the_same_powers_at_two_points(project, tmp_path):
    stack = off_stack(2)
    wanted = {stack.key: (stack, [(25.0, 0.7), (125.0, 0.77)])}
    ways, attempts = runner_bench.measure(project, wanted, 1, tmp_path / "measured")
    assert [(way.name, way.points) for way in ways] == [("runner", 2), ("bare_loop", 2), ("process_per_point", 2)]

    runs, _ = runner_bench.run_runner(project, wanted, 1, tmp_path / "runner")
    bare = runner_bench.run_bare_loop(project, wanted, attempts, 1, tmp_path / "bare")[stack.key]
    alone = runner_bench.run_process_per_point(project, wanted, attempts, 1, tmp_path / "alone")[stack.key]
    circuit = cells.stack_circuit(stack)
    for runner_w, bare_values, alone_values in zip(runs[stack.key].powers_w, bare, alone, strict=True):
        assert measure.device_power_w(circuit, bare_values) == pytest.approx(runner_w, rel=1e-6)
        assert measure.device_power_w(circuit, alone_values) == pytest.approx(runner_w, rel=1e-6)


def test_a_point_that_does_not_converge_fails_naming_its_deck(project, tmp_path):
    """A cold all-off three-high NMOS stack under the first setting alone: ngspice aborts its op,
    and exits 0 since the next point's op is clean."""
    stack = off_stack(3)
    text = runner_bench.bare_loop_deck(stack, [(-40.0, 0.63), (25.0, 0.7)], [0, 0], project.header_text,
                                       project.settings, project.reltols)
    with pytest.raises(runner_bench.BenchError, match=re.escape(str(tmp_path / "cold" / "deck.sp"))) as error:
        runner_bench.run_session(tmp_path / "cold", text, project.runner.spiceinit(),
                                 cells.stack_circuit(stack).vectors(), 2)
    assert "could not be simulated" in str(error.value)
