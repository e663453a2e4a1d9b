"""The planted faults: each patch says it is a deliberate test bug and applies to today's tree."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_each_planted_fault_says_what_it_is_and_applies(patch):
    assert patch.read_text().lower().startswith("deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_patch_that_no_longer_applies_fails(tmp_path):
    shutil.copytree(ROOT / "fathom_leak", tmp_path / "fathom_leak")
    target = tmp_path / "fathom_leak" / "netlist.py"
    target.write_text(target.read_text().replace("temporary.write_text(first + cell_netlist.text", "temporary.write_text(first+cell_netlist.text"))
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(ROOT / "tests" / "faults" / "doubled_fin_length.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
