"""The left-out list: cells left out of the written libraries for missing their accuracy bound.

Each line of signoff/left-out names one item, CELL/CORNER, then its measured error and the command
that measured it. CORNER is a corner's name, decided by the state bench there, or * for a cell
whose fits miss between the corners: it is left out at every corner and decided by the held-out
bench.
Its pending row is `fathom-leak:liberty:CELL/CORNER/present`, signoff's own key for a cell left out.
"""

from __future__ import annotations

import dataclasses
import re
import sys
from pathlib import Path

_LINE = re.compile(r"^(?P<cell>[A-Za-z0-9_]+)/(?P<corner>\*|[a-z]+_m?\d+C_\d+p\d+V)\s+(?P<reason>\S.*\S)\s*$")


class LeftOutError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Entry:
    cell: str
    corner: str
    reason: str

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
            raise LeftOutError(f"{where}:{number}: expected CELL/CORNER and a reason of three words or more: {line.strip()!r}")
        entry = Entry(match["cell"], match["corner"], match["reason"])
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


def pending_key(entry: Entry, project: str = "fathom-leak") -> str:
    return f"{project}:liberty:{entry.cell}/{entry.corner}/present"


def check_pending(entries: list, pending_text: str) -> list:
    """Problems: a listed item without its row in signoff/pending."""
    keys = {line.split()[0] for line in pending_text.splitlines() if line.strip() and not line.lstrip().startswith("#")}
    return [f"{entry.name} is left out but signoff/pending has no row {pending_key(entry)}"
            for entry in entries if pending_key(entry) not in keys]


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


def check_fresh(entries: list, fresh_ratios: dict, scope: str) -> list:
    """Problems with the listed items that this bench decides: those whose corner is scope (a
    corner's name for the state bench, * for the held-out bench, which sees the points between the
    corners). fresh_ratios: {cell: worst ratio to the bound, from its fits against direct runs in
    this run}. An item with no fresh figure, or one that now meets its bound (ratio at most 1), is a
    problem: the item is restored, not left out unseen."""
    problems = []
    for entry in entries:
        if entry.corner != scope:
            continue
        ratio = fresh_ratios.get(entry.cell)
        if ratio is None:
            problems.append(f"{entry.name} is listed but this run measured no fresh error for it")
        elif ratio <= 1:
            problems.append(f"{entry.name} now meets its bound (ratio {ratio:.4f}): restore it")
    return problems


def exit_status(problems: list) -> int:
    """A bench's exit status: each problem with the list printed on stderr, and 1 if there is any."""
    for problem in problems:
        print(f"left-out list: {problem}", file=sys.stderr)
    return 1 if problems else 0
