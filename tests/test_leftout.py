import types
from pathlib import Path

import pytest

from fathom_leak import build, kit as kit_module, leftout

CASES = Path(__file__).parent / "cases"
NAND3 = "NAND3xp33_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"
CORNER = "tt_m40C_0p63V"
BUILT = {NAND3, "INVx1_ASAP7_75t_R"}
OUTSIDE = "OAI333xp33_ASAP7_75t_SL"


def entries(text: str) -> list:
    return leftout.parse(text, "left-out")


def test_a_listed_cell_not_written_that_still_misses_passes():
    listed = entries(f"{NAND3}/{CORNER}  sample  ratio 1.30 (+6.5%) measured by the state bench\n")
    assert leftout.check_written({CORNER: {NAND3, INV}}, {CORNER: {INV}}, listed) == []
    assert leftout.check_fresh(listed, {NAND3: 1.0001}, CORNER, BUILT, "sample") == []


def test_a_listed_cell_that_now_meets_its_bound_fails():
    listed = entries(f"{NAND3}/{CORNER}  sample  ratio 1.30 (+6.5%) measured by the state bench\n")
    [problem] = leftout.check_fresh(listed, {NAND3: 1.0}, CORNER, BUILT, "sample")
    assert "now meets its bound" in problem and NAND3 in problem


def test_a_listed_cell_with_no_fresh_figure_fails():
    listed = entries(f"{NAND3}/{CORNER}  sample  ratio 1.30 (+6.5%) measured by the state bench\n")
    [problem] = leftout.check_fresh(listed, {}, CORNER, BUILT, "sample")
    assert "no fresh error" in problem


def test_an_item_of_another_scope_is_not_decided_here():
    listed = entries(f"{NAND3}/*  sample  ratio 1.30 (+6.5%) measured by the held-out bench\n")
    assert leftout.check_fresh(listed, {NAND3: 0.2}, CORNER, BUILT, "sample") == []
    assert leftout.check_fresh(listed, {NAND3: 0.2}, "*", BUILT, "sample") != []


def test_an_absent_cell_that_is_not_listed_fails():
    [problem] = leftout.check_written({CORNER: {NAND3, INV}}, {CORNER: {INV}}, [])
    assert NAND3 in problem and "does not name it" in problem


def test_a_listed_cell_that_is_written_fails():
    listed = entries(f"{NAND3}/*  sample  ratio 1.30 (+6.5%) measured by the held-out bench\n")
    [problem] = leftout.check_written({CORNER: {NAND3}}, {CORNER: {NAND3}}, listed)
    assert "yet the left-out list names it" in problem


@pytest.mark.parametrize("line", [
    f"{NAND3}/{CORNER}",                                  # no reason
    f"{NAND3}/{CORNER}   ",                               # an empty reason
    f"{NAND3}/{CORNER}  sample  ratio 1.3",               # a reason of two words
    f"{NAND3} {CORNER}  sample  ratio 1.30 by the state bench",   # no slash
    f"{NAND3}/25C  sample  ratio 1.30 by the state bench",        # not a corner's name
    f"{NAND3}/{CORNER}  ratio 1.30 by the state bench",           # no configuration
    f"{NAND3}/{CORNER}  nokit  ratio 1.30 by the state bench",    # not a configuration
])
def test_a_garbled_or_empty_reason_line_fails(line):
    with pytest.raises(leftout.LeftOutError):
        entries(line + "\n")


def test_an_item_listed_twice_fails():
    line = f"{NAND3}/{CORNER}  sample  ratio 1.30 (+6.5%) measured by the state bench\n"
    with pytest.raises(leftout.LeftOutError, match="twice"):
        entries(line + line)


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(leftout.LeftOutError, match="does not exist"):
        leftout.read(tmp_path / "left-out")


def test_each_listed_item_needs_its_pending_row():
    listed = entries(f"{NAND3}/{CORNER}  sample  ratio 1.30 (+6.5%) measured by the state bench\n")
    problems = leftout.check_pending(listed, "fathom-leak-plan:adder  not built yet: the adder\n", BUILT)
    assert [key in problem for key, problem in zip(leftout.pending_keys(listed[0], BUILT), problems)] == [True, True]
    rows = "".join(f"{name}:liberty:{NAND3}/{CORNER}/present  misses its bound: ratio 1.30 at this corner\n"
                   for name in ("fathom-leak", "fathom-leak-library"))
    assert leftout.check_pending(listed, rows, BUILT) == []
    [problem] = leftout.check_pending(listed, rows.splitlines()[1] + "\n", BUILT)
    assert f"fathom-leak:liberty:{NAND3}/{CORNER}/present" in problem


def test_an_item_outside_the_sample_needs_only_the_librarys_row():
    listed = entries(f"{OUTSIDE}/*  library  no operating point at one training point (make)\n")
    assert leftout.pending_keys(listed[0], BUILT) == [f"fathom-leak-library:liberty:{OUTSIDE}/*/present"]
    assert leftout.check_pending(listed, f"fathom-leak-library:liberty:{OUTSIDE}/*/present  no operating point\n", BUILT) == []


def test_the_committed_list_parses():
    leftout.read(Path(__file__).parent.parent / "signoff" / "left-out")


def test_the_writer_writes_nothing_the_list_names(tmp_path):
    header = kit_module.read_liberty_header(CASES / "header_minimal.lib")
    grid = [(-40.0, 0.63), (25.0, 0.7)]
    for temp_c, vdd_v in grid:
        folder = tmp_path / "fragments" / "tt" / "R" / build.liberty.corner_tag(temp_c, vdd_v)
        folder.mkdir(parents=True)
        for cell in (NAND3, INV):
            (folder / f"{cell}.lib").write_text(f"  cell ({cell}) {{\n    area : 1;\n  }}\n")
    project = types.SimpleNamespace(
        build=tmp_path, grid=grid, screen=[], box=build.box_of(grid), headers={"R": header}, model_card=Path("7nm_TT.pm"),
        config={"flavours": ["R"], "corner": "tt", "kit": "asap7"}, built_flavours=["R"], cell_names=lambda flavour: [NAND3, INV])
    listed = tmp_path / "left-out"
    listed.write_text(f"{NAND3}/{CORNER}  sample  ratio 1.30 (+6.5%) measured by the state bench\n")
    cold, warm = build.merge(project, listed)
    assert f"cell ({NAND3})" not in cold.read_text() and f"cell ({INV})" in cold.read_text()
    assert f"cell ({NAND3})" in warm.read_text()
    comment = next(line for line in warm.read_text().splitlines() if line.strip().startswith("comment :"))
    assert "commit " in comment and "ngspice 45" in comment and "scikit-learn 1.9.1" in comment


def test_an_item_the_library_run_found_is_not_evaluated_by_the_sample_run():
    listed = entries(f"{OUTSIDE}/{CORNER}  library  ratio 1.30 (+6.5%) measured by the state bench\n")
    assert leftout.check_fresh(listed, {}, CORNER, BUILT, "sample") == []
    [line] = leftout.not_evaluated(listed, CORNER, BUILT)
    assert OUTSIDE in line and "not evaluated" in line and "library run" in line
    assert leftout.not_evaluated(listed, "*", BUILT) == []
    [problem] = leftout.check_fresh(listed, {}, CORNER, BUILT | {OUTSIDE}, "library")
    assert "no fresh error" in problem


def test_an_item_of_a_cell_its_own_run_no_longer_builds_fails():
    listed = entries(f"{OUTSIDE}/{CORNER}  sample  ratio 1.30 (+6.5%) measured by the state bench\n")
    [problem] = leftout.check_fresh(listed, {}, CORNER, BUILT, "sample")
    assert "no longer builds" in problem


def test_a_built_cell_that_another_run_found_is_judged_here():
    listed = entries(f"{NAND3}/{CORNER}  library  ratio 1.30 (+6.5%) measured by the state bench\n")
    [problem] = leftout.check_fresh(listed, {NAND3: 0.5}, CORNER, BUILT, "sample")
    assert "now meets its bound" in problem
    assert leftout.not_evaluated(listed, CORNER, BUILT) == []
