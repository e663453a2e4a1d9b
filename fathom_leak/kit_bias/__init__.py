"""Why the libraries read below the kit's tables: one module per candidate cause, each with the runs
that test it, and reports/kit-bias.md (`make kit-bias-report`) from their findings."""

from __future__ import annotations

import dataclasses
import os
from pathlib import Path


class StudyError(Exception):
    pass


VERDICTS = ("ruled out", "supported", "not decided")


@dataclasses.dataclass
class Finding:
    """One candidate's result: what was run or read, its table, and what the figures show."""

    candidate: str
    question: str            # what the candidate asks, one sentence
    runs: list               # what was run or read, a sentence each, naming decks, files and points
    header: list             # the table's column names
    rows: list               # the table's rows, each a list of cells as written
    verdict: str             # one of VERDICTS
    result: str              # the figures that decide the verdict, in sentences

    def __post_init__(self):
        if self.verdict not in VERDICTS:
            raise StudyError(f"{self.candidate}: verdict {self.verdict!r} is not one of {', '.join(VERDICTS)}")
        if not self.rows:
            raise StudyError(f"{self.candidate}: the table holds no row")
        if any(len(row) != len(self.header) for row in self.rows):
            raise StudyError(f"{self.candidate}: a row's length differs from the header's")


def shown(path) -> str:
    """A kit path as a report writes it: under $PDK_ROOT or $FLOW_HOME, never this machine's own."""
    text = str(path)
    for variable in ("PDK_ROOT", "FLOW_HOME"):
        root = os.environ.get(variable)
        if root and text.startswith(root.rstrip("/") + "/"):
            return f"${variable}{text[len(root.rstrip('/')):]}"
    return text
