"""Progress of a long stage on stderr: items done of the total and the stage's elapsed time."""

from __future__ import annotations

import sys
import threading
import time


class Progress:
    """Prints a line each time another tenth of the total is done, and one at the end. Lines only,
    no terminal control codes, so that a CI log reads the same as a terminal."""

    def __init__(self, stage: str, total: int, unit: str = "points", stream=None, steps: int = 10):
        self.stage, self.total, self.unit, self.steps = stage, int(total), unit, steps
        self.stream = sys.stderr if stream is None else stream
        self.done, self.printed = 0, 0
        self.start = time.monotonic()
        self.lock = threading.Lock()
        self._line()

    def advance(self, count: int = 1) -> None:
        with self.lock:
            self.done += count
            if self.done > self.total:
                raise ValueError(f"{self.stage}: {self.done} {self.unit} done of {self.total}")
            reached = self.done * self.steps // self.total if self.total else self.steps
            if reached > self.printed:
                self.printed = reached
                self._line()

    def _line(self) -> None:
        elapsed_s = time.monotonic() - self.start
        print(f"{self.stage}: {self.done}/{self.total} {self.unit}, {elapsed_s:.0f} s", file=self.stream, flush=True)
