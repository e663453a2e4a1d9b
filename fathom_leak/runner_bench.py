"""Benchmark of the ngspice runner: the stacks of one cell at their training points, run three ways on
the same number of workers, in points per second. It gates nothing: a goal missed is printed, and
only a failed run exits non-zero.

The bare loop and the process per point solve each point under the solver setting the runner kept
for it. Under the first setting alone some cold points do not converge; the runner finds their
setting by running them again under the next ones, and that search is part of its time.
"""

from __future__ import annotations

import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from . import build, cells, spice

CELL = "NAND3xp33_ASAP7_75t_R"
FLAVOUR = "R"
BARE_LOOP_GOAL = 0.5           # runner points per second over the bare loop's, at least
PROCESS_PER_POINT_GOAL = 10.0  # runner points per second over one process per point, at least

_VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
# With `destroy all` after each print, an analysis that failed prints nothing, so a failed point
# shows as missing lines; these lines of the log name the reason. ngspice's batch exit status tells
# only of the last analysis: an op aborted before a clean one still exits 0.
_FAILED = re.compile(r"(?i)\berror\b\s*:|simulation\(s\) aborted|no such vector|is not available")


class BenchError(Exception):
    """A way that gave no value at some point, or a rate that can't be computed; names the deck."""


@dataclasses.dataclass(frozen=True)
class Way:
    name: str
    points: int
    seconds: float

    def points_per_s(self) -> float:
        if self.points < 1 or not self.seconds > 0:
            raise BenchError(f"{self.name}: {self.points} points in {self.seconds} s give no rate")
        return self.points / self.seconds


def ratio(numerator: Way, denominator: Way) -> float:
    return numerator.points_per_s() / denominator.points_per_s()


def goal_text(value: float, goal: float) -> str:
    return f"{'met' if value >= goal else 'missed'} (goal at least {goal:g})"


@dataclasses.dataclass(frozen=True)
class KeepingRunner(spice.Runner):
    """The project's runner; it also keeps, per deck, the solver setting each point passed under."""

    kept: dict = dataclasses.field(default_factory=dict, compare=False)

    def run_all(self, decks, *args, **kwargs):
        results = super().run_all(decks, *args, **kwargs)
        self.kept.update({deck.name: [point.attempt for point in points] for deck, points in zip(decks, results)})
        return results


def fixed_set(project: build.Project) -> dict:
    """{stack key: (stack, points)}: the training points of every stack of the cell that the
    project runs (an unbiased stack is not run)."""
    net, _ = project.copied_netlist(FLAVOUR, CELL)
    model = cells.cell_model(net, FLAVOUR)
    return {key: (stack, list(project.training[FLAVOUR])) for key, stack in model.stacks().items()
            if not stack.unbiased()}


def print_lines(vectors: list) -> list:
    return ["print " + " ".join(vectors[start:start + 40]) + " >> out.txt" for start in range(0, len(vectors), 40)]


def stack_text(stack, vdd_v: float, header: str, settings: dict, lines: list) -> str:
    """decks/stack_dc.sp with the runner's devices and nodesets and these .control lines."""
    devices = "\n".join(f"N{index} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} L={d.l_m:.6g} nfin={d.nfin}"
                        for index, d in enumerate(stack.devices))
    # the bare decks print the checks' vectors by name, so they save nothing of their own
    return spice.render("stack_dc.sp", title=f"stack {stack.key}", header=header, vdd_v=vdd_v, devices=devices,
                        nodesets=cells.stack_nodesets(stack), saves="", points="\n".join(lines), **settings)


def bare_loop_deck(stack, points: list, attempts: list, header: str, settings: dict, reltols: list) -> str:
    """One session over every point: plain op under the setting the runner kept for it, no markers."""
    vectors = cells.stack_circuit(stack).vectors()
    # the lines of each point's own setting, as the runner's deck of that setting writes them
    options = cells.attempt_lines(cells.full_attempts([reltols[attempt] for attempt in attempts]))
    lines = []
    for (temp_c, vdd_v), attempt, own in zip(points, attempts, options, strict=True):
        datum_v = cells.attempt_params(reltols, vdd_v)[attempt]["datum_v"]
        lines += [f"alterparam supply_v = {vdd_v}", f"alterparam datum_v = {datum_v}", "reset",
                  f"option temp = {temp_c}", *own, "op", *print_lines(vectors), "destroy all"]
    return stack_text(stack, points[0][1], header, settings, lines)


def point_deck(stack, point: tuple, attempt: int, header: str, settings: dict, reltols: list) -> str:
    """One point alone: the supply in the netlist, so only a vdd reference needs a reset."""
    temp_c, vdd_v = point
    datum_v = cells.attempt_params(reltols, vdd_v)[attempt]["datum_v"]
    lines = [f"alterparam datum_v = {datum_v}", "reset"] if datum_v else []
    lines += [f"option temp = {temp_c}", *cells.attempt_lines(cells.full_attempts([reltols[attempt]]))[0], "op",
              *print_lines(cells.stack_circuit(stack).vectors())]
    return stack_text(stack, vdd_v, header, settings, lines)


def read_values(deck: Path, status: int, log_text: str, out_text: str | None, vectors: list, count: int) -> list:
    """[{vector: value}] per point from a run without markers: exactly count blocks of the vectors,
    in order. Anything else is an error naming the deck."""
    failed = [line.strip() for line in log_text.splitlines() if _FAILED.search(line)]
    if failed:
        raise BenchError(f"{deck}: {failed[0]}")
    if status != 0:
        raise BenchError(f"{deck}: ngspice exited with {status}")
    if out_text is None:
        raise BenchError(f"{deck}: wrote no output file")
    lines = [line for line in out_text.splitlines() if line.strip()]
    if len(lines) != count * len(vectors):
        raise BenchError(f"{deck}: {len(lines)} values written for {count} points of {len(vectors)} vectors")
    found = []
    for number, line in enumerate(lines):
        point, wanted = divmod(number, len(vectors))
        match = _VALUE.match(line)
        if not match or match[1].lower() != vectors[wanted].lower():
            raise BenchError(f"{deck}: point {point}: line {line.strip()!r} is not {vectors[wanted]} = value")
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"{deck}: point {point}: {match[1]} = {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{deck}: point {point}: {match[1]} is {value}")
        if wanted == 0:
            found.append({})
        found[-1][match[1].lower()] = value
    return found


def run_session(folder: Path, text: str, spiceinit: str, vectors: list, count: int) -> list:
    """One ngspice -b run in its own folder, as the runner starts it; its values per point."""
    folder.mkdir(parents=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(spiceinit)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True, check=False)
    log_text = done.stdout + done.stderr
    (folder / "run.log").write_text(log_text)
    out = folder / "out.txt"
    return read_values(deck, done.returncode, log_text, out.read_text(errors="replace") if out.is_file() else None,
                       vectors, count)


def run_runner(project: build.Project, wanted: dict, jobs: int, folder: Path) -> tuple:
    """({stack key: StackRun}, {stack key: [setting kept per point]}): cells.run_stacks in a build
    folder of its own, so that no cached result is used."""
    runner = KeepingRunner(folder, project.kit.osdi_path(), jobs)
    runs = cells.run_stacks(runner, wanted, project.header_text, project.settings, project.reltols)
    return runs, {key: runner.kept[f"stack-{key}"] for key in wanted}


def run_bare_loop(project: build.Project, wanted: dict, attempts: dict, jobs: int, folder: Path) -> dict:
    """{stack key: [values per point]}, one session per stack, jobs at once."""
    def one(key):
        stack, points = wanted[key]
        text = bare_loop_deck(stack, points, attempts[key], project.header_text, project.settings, project.reltols)
        return run_session(folder / key, text, project.runner.spiceinit(), cells.stack_circuit(stack).vectors(), len(points))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        return dict(zip(wanted, pool.map(one, wanted)))


def run_process_per_point(project: build.Project, wanted: dict, attempts: dict, jobs: int, folder: Path) -> dict:
    """{stack key: [values per point]}, one process per point, jobs at once."""
    tasks = [(key, index) for key, (_, points) in wanted.items() for index in range(len(points))]

    def one(task):
        key, index = task
        stack, points = wanted[key]
        text = point_deck(stack, points[index], attempts[key][index], project.header_text, project.settings,
                          project.reltols)
        return run_session(folder / f"{key}-{index}", text, project.runner.spiceinit(),
                           cells.stack_circuit(stack).vectors(), 1)[0]
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        values = list(pool.map(one, tasks))
    found = {key: [] for key in wanted}
    for (key, _), point in zip(tasks, values):
        found[key].append(point)
    return found


def measure(project: build.Project, wanted: dict, jobs: int, folder: Path) -> tuple:
    """([runner, bare loop, process per point] as Ways, {stack key: [setting kept per point]}).
    The runner goes first: the other two solve each point under the setting it kept."""
    total = sum(len(points) for _, points in wanted.values())
    start = time.perf_counter()
    runs, attempts = run_runner(project, wanted, jobs, folder / "runner")
    ways = [Way("runner", sum(len(run.powers_w) for run in runs.values()), time.perf_counter() - start)]
    for name, run in (("bare_loop", run_bare_loop), ("process_per_point", run_process_per_point)):
        start = time.perf_counter()
        values = run(project, wanted, attempts, jobs, folder / name)
        ways.append(Way(name, sum(len(points) for points in values.values()), time.perf_counter() - start))
    for way in ways:
        if way.points != total:
            raise BenchError(f"{way.name}: {way.points} points with a value of {total}")
    return ways, attempts


def report_lines(ways: list, attempts: dict, jobs: int, version: str) -> list:
    runner, bare_loop, process_per_point = ways
    to_bare_loop, to_process = ratio(runner, bare_loop), ratio(runner, process_per_point)
    past_first = sum(1 for kept in attempts.values() for attempt in kept if attempt)
    return [f"ngspice_version = {version}", f"cell = {CELL}", f"stacks = {len(attempts)}",
            f"points = {runner.points}", f"points_past_first_setting = {past_first}", f"jobs = {jobs}",
            *(f"{way.name}_seconds = {way.seconds:.2f}" for way in ways),
            *(f"{way.name}_points_per_s = {way.points_per_s():.1f}" for way in ways),
            f"runner_to_bare_loop = {to_bare_loop:.3f}",
            f"runner_to_process_per_point = {to_process:.2f}",
            f"runner_to_bare_loop_goal = {goal_text(to_bare_loop, BARE_LOOP_GOAL)}",
            f"runner_to_process_per_point_goal = {goal_text(to_process, PROCESS_PER_POINT_GOAL)}"]


def main(config_path, jobs: int) -> int:
    """Print the figures; 1 when a run fails (its folder is kept and named), else 0."""
    if jobs < 1:
        print(f"bench-runner failed: --jobs {jobs}: at least one worker is needed", file=sys.stderr)
        return 1
    folder = Path(tempfile.mkdtemp(prefix="fathom-bench-runner-"))
    try:
        project = build.Project(config_path, folder / "project")
        ways, attempts = measure(project, fixed_set(project), jobs, folder)
        lines = report_lines(ways, attempts, jobs, spice.ngspice_version())
    except (BenchError, spice.SpiceError, cells.CellError) as error:
        print(f"bench-runner failed: {error}\nits runs are kept in {folder}", file=sys.stderr)
        return 1
    shutil.rmtree(folder)
    print("\n".join(lines))
    return 0
