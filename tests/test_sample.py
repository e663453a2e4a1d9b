"""The committed Liberty sample."""

from pathlib import Path

import pytest

from fathom_leak import build, liberty, sample

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def project(tmp_path):
    return build.Project(ROOT / "config" / "asap7.toml", tmp_path / "build")


def test_the_sample_is_the_built_library_after_its_note(project, tmp_path):
    built = project.build / "lib" / "fathom_leak_asap7_R_tt_25C_0p70V.lib"
    built.parent.mkdir(parents=True)
    text = (ROOT / "tests" / "cases" / "sta_power_states.lib").read_text()
    built.write_text(text)
    out = sample.write(project, tmp_path / "liberty")
    note, copied = out.read_text().split("*/\n", 1)
    assert out.name == built.name and copied == text and "make sample" in note


def test_a_missing_built_library_fails(project, tmp_path):
    with pytest.raises(liberty.LibertyError, match="does not exist"):
        sample.write(project, tmp_path / "liberty")


def test_a_garbled_built_library_fails(project, tmp_path):
    built = project.build / "lib" / "fathom_leak_asap7_R_tt_25C_0p70V.lib"
    built.parent.mkdir(parents=True)
    built.write_text("library (x) {\n  cell (y) {\n")
    with pytest.raises(liberty.LibertyError):
        sample.write(project, tmp_path / "liberty")
