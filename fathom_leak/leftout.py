"""The left-out list: cells left out of the written libraries for missing their accuracy bound.

Each line of signoff/left-out names one item, CELL/CORNER, then the configuration whose run found it
(sample, library or sky130), then its measured error and the command that measured it. CORNER is a
corner's name, decided by the state bench there, or * for a cell left out at every corner: one whose
fits miss between the corners, decided by the held-out bench, or one with a stack that no solver
setting solves, which the build leaves out and runs again each time. A run judges only the
items of the cells it builds; it prints the others as not evaluated, so an item that the whole
library's run found never fails the sample's.
Its pending rows are signoff's own key for a cell left out, `NAME:liberty:CELL/CORNER/present`, one
for each sign-off that judges the cell (pending_keys).
"""

from __future__ import annotations

import dataclasses
import re
import sys
from pathlib import Path

CONFIGURATIONS = ("sample", "library", "sky130")
_LINE = re.compile(r"^(?P<cell>[A-Za-z0-9_]+)/(?P<corner>\*|[a-z]+_m?\d+C_\d+p\d+V)\s+(?P<configuration>[a-z0-9]+)\s+"
                   r"(?P<reason>\S.*\S)\s*$")


class LeftOutError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Entry:
    cell: str
    corner: str
    reason: str
    configuration: str

    @property
    def name(self) -> str:
        return f"{self.cell}/{self.corner}"

    def covers(self, cell: str, corner: str) -> bool:
        return self.cell == cell and self.corner in ("*", corner)


def parse(text: str, where: str) -> list:
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _LINE.match(line)
        if not match or len(match["reason"].split()) < 3:
            raise LeftOutError(f"{where}:{number}: expected CELL/CORNER, the configuration that found it and a reason of "
                               f"three words or more: {line.strip()!r}")
        if match["configuration"] not in CONFIGURATIONS:
            raise LeftOutError(f"{where}:{number}: {match['configuration']!r} is not a configuration "
                               f"({', '.join(CONFIGURATIONS)})")
        entry = Entry(match["cell"], match["corner"], match["reason"], match["configuration"])
        if any(old.name == entry.name for old in entries):
            raise LeftOutError(f"{where}:{number}: {entry.name} is listed twice")
        entries.append(entry)
    return entries


def read(path: Path) -> list:
    """The entries of the list; a missing file is an error (an empty list is a file with no entry)."""
    if not Path(path).is_file():
        raise LeftOutError(f"the left-out list {path} does not exist")
    return parse(Path(path).read_text(), str(path))


def listed(entries: list, cell: str, corner: str) -> Entry | None:
    return next((entry for entry in entries if entry.covers(cell, corner)), None)


# the signoff configuration that judges each run's cells
SIGNOFF_NAMES = {"sample": "fathom-leak", "library": "fathom-leak-library", "sky130": "fathom-leak-sky130"}


def pending_keys(entry: Entry, sample: set) -> list:
    """The rows signoff/pending needs for a listed item: one for each sign-off whose libraries lack
    the cell, the whole library's always for an ASAP7 cell and the sample's too where the sample
    builds the cell (sample: the sample's cells)."""
    if entry.configuration == "sky130":
        names = [SIGNOFF_NAMES["sky130"]]
    else:
        names = ([SIGNOFF_NAMES["sample"]] if entry.cell in sample else []) + [SIGNOFF_NAMES["library"]]
    return [f"{name}:liberty:{entry.cell}/{entry.corner}/present" for name in names]


def check_pending(entries: list, pending_text: str, sample: set) -> list:
    """Problems: a listed item without each of its rows in signoff/pending."""
    keys = {line.split()[0] for line in pending_text.splitlines() if line.strip() and not line.lstrip().startswith("#")}
    return [f"{entry.name} is left out but signoff/pending has no row {key}"
            for entry in entries for key in pending_keys(entry, sample) if key not in keys]


def check_written(expected: dict, written: dict, entries: list) -> list:
    """Problems with what a corner's libraries hold: expected and written are {corner: set of cells}.
    A cell absent that the list does not name, or listed and written as well, is a problem."""
    problems = []
    for corner, cells in sorted(expected.items()):
        present = written.get(corner, set())
        for cell in sorted(cells):
            entry = listed(entries, cell, corner)
            if entry is None and cell not in present:
                problems.append(f"{cell} is absent from the libraries of {corner}, and the left-out list does not name it")
            if entry is not None and cell in present:
                problems.append(f"{cell} is written at {corner}, yet the left-out list names it ({entry.name})")
        for cell in sorted(present - cells):
            problems.append(f"{cell} is written at {corner} but is not a cell of the configuration")
    return problems


def check_fresh(entries: list, fresh_ratios: dict, scope: str, built: set, configuration: str) -> list:
    """Problems with the listed items that this bench decides: those whose corner is scope (a
    corner's name for the state bench, * for the held-out bench, which sees the points between the
    corners) and whose cell this run builds (built; configuration names the run). fresh_ratios:
    {cell: worst ratio to the bound, from its fits against direct runs in this run}. An item with no
    fresh figure, or one that now meets its bound (ratio at most 1), is a problem: the item is
    restored, not left out unseen. So is an item that this run's configuration found but no longer
    builds."""
    problems = []
    for entry in entries:
        if entry.corner != scope:
            continue
        if entry.cell not in built:
            if entry.configuration == configuration:
                problems.append(f"{entry.name} was found by the {configuration} run, which no longer builds {entry.cell}")
            continue
        ratio = fresh_ratios.get(entry.cell)
        if ratio is None:
            problems.append(f"{entry.name} is listed but this run measured no fresh error for it")
        elif ratio <= 1:
            problems.append(f"{entry.name} now meets its bound (ratio {ratio:.4f}): restore it")
    return problems


def not_evaluated(entries: list, scope: str, built: set) -> list:
    """Lines naming the items of scope whose cell this run does not build, and the run that found each."""
    return [f"{entry.name}: not evaluated in this run, which does not build {entry.cell} (found by the "
            f"{entry.configuration} run)" for entry in entries if entry.corner == scope and entry.cell not in built]


def exit_status(problems: list) -> int:
    """A bench's exit status: each problem with the list printed on stderr, and 1 if there is any."""
    for problem in problems:
        print(f"left-out list: {problem}", file=sys.stderr)
    return 1 if problems else 0
