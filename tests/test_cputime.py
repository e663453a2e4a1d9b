"""The wall and CPU times that CI prints for each stage."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from fathom_leak import cputime

ROOT = Path(__file__).resolve().parent.parent
BURN = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass\n"


def test_a_recorded_process_counts_the_children_it_waited_for(tmp_path):
    times = tmp_path / "times"
    script = ("import subprocess, sys\nfrom pathlib import Path\nfrom fathom_leak import cputime\n"
              "cputime.record('bench x', Path('.'))\nsubprocess.run([sys.executable, '-c', %r])\n" % BURN)
    subprocess.run([sys.executable, "-c", script], cwd=ROOT, check=True,
                   env=dict(os.environ, FATHOM_TIMES=str(times), SIGNOFF_CORNER="tt_25C_0p70V"))
    [(label, corner, root, wall_s, cpu_s, children_s)] = cputime.read(times)
    assert (label, corner, root) == ("bench x", "tt_25C_0p70V", str(ROOT))
    assert cpu_s >= children_s >= 0.29 and wall_s >= 0.29


def test_nothing_is_written_without_a_times_file(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "FATHOM_TIMES"}
    subprocess.run([sys.executable, "-c", "from pathlib import Path\nfrom fathom_leak import cputime\n"
                    "cputime.record('x', Path('.'))"], cwd=tmp_path, check=True, env=env | {"PYTHONPATH": str(ROOT)})
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("line", ["bench x\t-\t/r\t1.0\t2.0", "bench x\t-\t/r\tone\t2.0\t1.0",
                                  "bench x\t-\t/r\t1.0\t2.0\t1.0\textra"])
def test_a_garbled_line_fails(tmp_path, line):
    (tmp_path / "times").write_text(line + "\n")
    with pytest.raises(cputime.TimesError, match="does not parse"):
        cputime.read(tmp_path / "times")


def test_a_missing_times_file_fails(tmp_path):
    with pytest.raises(cputime.TimesError, match="does not exist"):
        cputime.read(tmp_path / "times")


def test_the_run_records_its_command_and_passes_its_status_on(tmp_path):
    times = tmp_path / "times"
    status = cputime.run("burn", [sys.executable, "-c", BURN + "raise SystemExit(3)"], times)
    [(label, corner, root, wall_s, cpu_s, children_s)] = cputime.read(times)
    assert status == 3 and (label, corner, root) == ("burn", "-", "stage") and cpu_s >= 0.29


LINES = [("make", "-", "stage", 100.0, 400.0, 400.0), ("signoff", "-", "stage", 1000.0, 5000.0, 5000.0),
         ("build", "asap7", "/p", 90.0, 300.0, 200.0),
         ("bench leakage", "tt_25C_0p70V", "/p", 10.0, 100.0, 80.0), ("bench leakage", "tt_125C_0p77V", "/p", 20.0, 150.0, 90.0),
         ("bench leakage", "tt_25C_0p70V", "/copy", 5.0, 40.0, 0.0), ("lib", "asap7", "/copy", 2.0, 10.0, 1.0)]


def _times(tmp_path, lines):
    path = tmp_path / "times"
    path.write_text("".join("\t".join(str(field) for field in line) + "\n" for line in lines))
    return path


def test_parts_sum_over_corners_and_copies_count_as_faults():
    parts = cputime.breakdown([line for line in LINES if line[2] != "stage"], Path("/p"))
    assert parts == {"build asap7": (1, 90.0, 300.0, 200.0), "bench leakage": (2, 30.0, 250.0, 170.0), "faults": (2, 7.0, 50.0, 1.0)}


def test_signoffs_own_checks_are_its_time_less_its_parts(tmp_path):
    text = cputime.table(_times(tmp_path, LINES), Path("/p"), {"signoff's own checks": 4700})
    assert "|   signoff's own checks |  | 4700 |  | 4700 |" in text
    assert "|   bench leakage (2 runs) | 30 | 250 | 170 |  |" in text and "|   build asap7 | 90 | 300 | 200 |  |" in text
    assert text.splitlines()[-1] == "| all | 1100 | 5400 | | 0 |"


def test_a_stage_just_past_its_line_is_marked_and_one_at_it_is_not(tmp_path):
    text = cputime.table(_times(tmp_path, LINES), Path("/p"), {"make": 399.9, "signoff": 5000})
    assert "| make | 100 | 400 |  | 399.9 (over) |" in text and "| signoff | 1000 | 5000 |  | 5000 |" in text


def test_a_times_file_without_stages_fails(tmp_path):
    with pytest.raises(cputime.TimesError, match="no stage"):
        cputime.table(_times(tmp_path, LINES[2:]), Path("/p"), {})


def test_a_bench_of_each_configuration_gets_a_row_and_their_sum_the_line(tmp_path):
    lines = LINES + [("bench heldout", "asap7", "/p", 50.0, 1200.0, 1100.0), ("bench heldout", "asap7_ff", "/p", 40.0, 800.1, 700.0)]
    text = cputime.table(_times(tmp_path, lines), Path("/p"), {"bench heldout": 2000})
    assert "|   bench heldout asap7 | 50 | 1200 | 1100 |  |" in text and "|   bench heldout asap7_ff | 40 | 800 | 700 |  |" in text
    assert "|   bench heldout, all configurations | 90 | 2000 | 1800 | 2000 (over) |" in text


def test_a_line_on_the_childrens_time_judges_that_column(tmp_path):
    lines = LINES + [("bench heldout", "asap7", "/p", 50.0, 2500.0, 2000.0), ("bench heldout", "asap7_ss", "/p", 5.0, 20.0, 0.1)]
    text = cputime.table(_times(tmp_path, lines), Path("/p"), {"bench heldout": {"children_s": 2000}})
    assert "|   bench heldout, all configurations | 55 | 2520 | 2000 | 2000 of children (over) |" in text
    text = cputime.table(_times(tmp_path, lines[:-1]), Path("/p"), {"bench heldout": {"children_s": 2000}})
    assert "| 2000 of children |" in text
