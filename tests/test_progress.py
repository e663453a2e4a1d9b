import io
import re

import pytest

from fathom_leak import provenance
from fathom_leak.progress import Progress


def test_a_line_at_each_tenth_and_none_between():
    stream = io.StringIO()
    progress = Progress("stacks R", 20, stream=stream)
    for _ in range(20):
        progress.advance()
    lines = stream.getvalue().splitlines()
    assert len(lines) == 11
    assert lines[0] == "stacks R: 0/20 points, 0 s"
    assert re.fullmatch(r"stacks R: 20/20 points, \d+ s", lines[-1])
    assert [int(re.search(r": (\d+)/", line)[1]) for line in lines] == list(range(0, 21, 2))


def test_lines_carry_no_terminal_control_codes():
    stream = io.StringIO()
    progress = Progress("fits L", 3, "stacks", stream=stream)
    progress.advance(3)
    assert "\r" not in stream.getvalue() and "\x1b" not in stream.getvalue()
    assert stream.getvalue().splitlines()[-1].startswith("fits L: 3/3 stacks")


def test_more_done_than_the_total_fails():
    progress = Progress("libraries", 2, stream=io.StringIO())
    progress.advance(2)
    with pytest.raises(ValueError, match="3 points done of 2"):
        progress.advance()


def test_versions_name_each_package():
    found = provenance.versions()
    assert set(found) == {"ngspice", "python", *provenance.PACKAGES}
    assert all(found.values())


def test_a_missing_package_fails(monkeypatch):
    monkeypatch.setattr(provenance, "PACKAGES", ("numpy", "no-such-package-here"))
    with pytest.raises(provenance.ProvenanceError, match="no-such-package-here"):
        provenance.versions()
