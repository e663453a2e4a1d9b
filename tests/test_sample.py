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
    out, = sample.write(project, tmp_path / "liberty")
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


def test_a_sample_point_off_the_grid_and_the_screen_points_fails(project, tmp_path):
    project.config["sample_points"] = [[30, 1.0]]
    with pytest.raises(liberty.LibertyError, match="neither a grid nor a screen point"):
        sample.write(project, tmp_path / "liberty")


def test_the_ff_sample_is_its_hottest_screen_point(tmp_path):
    ff = build.Project(ROOT / "config" / "asap7_ff.toml", tmp_path / "build")
    built = ff.build / "lib" / "fathom_leak_asap7_R_ff_150C_0p77V.lib"
    built.parent.mkdir(parents=True)
    built.write_text((ROOT / "tests" / "cases" / "sta_power_states.lib").read_text())
    assert [path.name for path in sample.write(ff, tmp_path / "liberty")] == [built.name]
