"""A process's wall and CPU time, written at its exit to the file $FATHOM_TIMES names, so that CI
can give each stage of a run its own line, the benches that signoff starts among them."""

from __future__ import annotations

import atexit
import os
import resource
import sys
import time
from pathlib import Path

FIELDS = ("label", "corner", "root", "wall_s", "cpu_s", "children_s")


def cpu_s() -> tuple:
    """(all, children): user and system time of this process with every child it has waited for,
    and of those children alone (a bench's ngspice runs)."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    waited = children.ru_utime + children.ru_stime
    return own.ru_utime + own.ru_stime + waited, waited


def record(label: str, root: Path, corner: str | None = None) -> None:
    """At exit, one tab-separated line: the label, the corner (signoff's, where not given, or -), the
    project's root (a planted fault's copy has its own), the wall and the CPU seconds since this
    call, and the CPU seconds of its children. Nothing is written where FATHOM_TIMES is unset."""
    path = os.environ.get("FATHOM_TIMES")
    if not path:
        return
    start = time.monotonic()
    corner = corner or os.environ.get("SIGNOFF_CORNER") or "-"

    def write():
        total, children = cpu_s()
        line = "\t".join([label, corner, str(Path(root).resolve()), f"{time.monotonic() - start:.1f}", f"{total:.1f}",
                          f"{children:.1f}"])
        with open(path, "a") as handle:
            handle.write(line + "\n")
    atexit.register(write)


class TimesError(Exception):
    pass


def read(path: Path) -> list:
    """[(label, corner, root, wall_s, cpu_s, children_s)] of a times file; a line that does not parse
    fails."""
    if not Path(path).is_file():
        raise TimesError(f"the times file {path} does not exist")
    found = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("\t")
        try:
            if len(fields) != len(FIELDS):
                raise ValueError(f"{len(fields)} fields")
            found.append((fields[0], fields[1], fields[2], float(fields[3]), float(fields[4]), float(fields[5])))
        except ValueError as error:
            raise TimesError(f"{path}:{number}: the line does not parse ({error}): {line!r}") from None
    return found


def breakdown(lines: list, root: Path) -> dict:
    """{part: (count, wall_s, cpu_s, children_s)}: the project's own benches by label, summed over
    signoff's corners; its steps and the benches that a configuration names (corner CONFIG.toml or
    the configuration's name) by label and configuration; and every line from another root (a
    planted fault's copy) as "faults"."""
    root = str(Path(root).resolve())
    found = {}
    for label, corner, where, wall_s, cpu_s_, children_s in lines:
        by_configuration = not label.startswith("bench ") or corner.startswith("config") or corner.startswith("asap7")
        part = ("faults" if where != root else f"{label} {Path(corner).stem}" if by_configuration else label)
        count, wall, cpu, children = found.get(part, (0, 0.0, 0.0, 0.0))
        found[part] = (count + 1, wall + wall_s, cpu + cpu_s_, children + children_s)
    return found


def run(label: str, command: list, path: Path) -> int:
    """Run a command, and write its wall and CPU time (its own children's) to path under label."""
    import subprocess
    start, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    status = subprocess.call(command)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    with open(path, "a") as handle:
        handle.write(f"{label}\t-\tstage\t{time.monotonic() - start:.1f}\t{cpu:.1f}\t{cpu:.1f}\n")
    return status


def table(path: Path, root: Path, lines_s: dict) -> str:
    """CI's stages with their wall and CPU seconds and each CPU line; within make and signoff, the
    parts that the project's own processes recorded, summed over corners, with their children's CPU
    seconds (a bench's ngspice). Signoff's own checks are its CPU time less every part recorded under
    it. lines_s: {stage or part: CPU line in seconds}."""
    lines = read(path)
    stages = [(label, wall, cpu) for label, _, where, wall, cpu, _ in lines if where == "stage"]
    if not stages:
        raise TimesError(f"{path} holds no stage")
    parts = breakdown([line for line in lines if line[2] != "stage"], root)
    rows = ["| stage | wall s | CPU s | of it children | CPU line s |", "|---|---|---|---|---|"]

    def row(name, wall, cpu, children=None):
        line = lines_s.get(name.strip().split(" (")[0].removesuffix(", all configurations"))
        if isinstance(line, dict):
            # a line on the children's time alone: the held-out benches' ngspice
            mark = f"{line['children_s']:g} of children" + (" (over)" if (children or 0.0) > line["children_s"] else "")
        else:
            mark = "" if line is None else f"{line:g}" + (" (over)" if cpu > line else "")
        rows.append(f"| {name} | {'' if wall is None else f'{wall:.0f}'} | {cpu:.0f} | "
                    f"{'' if children is None else f'{children:.0f}'} | {mark} |")
    for label, wall, cpu in stages:
        row(label, wall, cpu)
        inside = [(part, value) for part, value in sorted(parts.items())
                  if (part.startswith("bench ") or part == "faults") == (label == "signoff")]
        if label not in ("make", "signoff"):
            continue
        groups = {}
        for part, (count, part_wall, part_cpu, part_children) in inside:
            row(f"  {part} ({count} runs)" if count > 1 else f"  {part}", part_wall, part_cpu, part_children)
            words = part.split()
            if part.startswith("bench ") and len(words) > 2:
                group = groups.setdefault(" ".join(words[:2]), [0.0, 0.0, 0.0])
                for number, value in enumerate((part_wall, part_cpu, part_children)):
                    group[number] += value
        for group, (group_wall, group_cpu, group_children) in sorted(groups.items()):
            row(f"  {group}, all configurations", group_wall, group_cpu, group_children)
        if label == "signoff":
            row("  signoff's own checks", None, cpu - sum(value[2] for _, value in inside))
    rows.append(f"| all | {sum(wall for _, wall, _ in stages):.0f} | {sum(cpu for _, _, cpu in stages):.0f} | | "
                f"{sum(line for label, _, _ in stages if isinstance(line := lines_s.get(label, 0), (int, float))):g} |")
    return "\n".join(rows)


def main(arguments: list) -> int:
    if len(arguments) > 3 and arguments[0] == "run" and arguments[3] == "--":
        return run(arguments[1], arguments[4:], Path(arguments[2]))
    if len(arguments) == 4 and arguments[0] == "table":
        import tomllib
        with open(arguments[3], "rb") as handle:
            lines_s = tomllib.load(handle)
        print(table(Path(arguments[1]), Path(arguments[2]), lines_s))
        return 0
    print("usage: python -m fathom_leak.cputime run LABEL TIMES -- COMMAND... | table TIMES ROOT LINES", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
