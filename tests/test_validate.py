"""The judging side: the error bound, the signoff header, and finding the libraries of a corner."""

from pathlib import Path

import pytest

from fathom_leak import validate
from fathom_leak.validate import Corner, ValidateError

CASES = Path(__file__).parent / "cases"
PW = 1e-12


# direct 100 pW: the 5% branch (5 pW); direct 10 pW: the 1 pW floor
@pytest.mark.parametrize("direct, predicted", [(100, 104.9), (100, 95.1), (10, 10.9), (10, 9.1)])
def test_error_just_inside_the_bound_passes(direct, predicted):
    assert validate.error_ratio(predicted * PW, direct * PW) < 1


@pytest.mark.parametrize("direct, predicted", [(100, 105.1), (100, 94.9), (10, 11.1), (10, 8.9)])
def test_error_just_past_the_bound_fails(direct, predicted):
    assert validate.error_ratio(predicted * PW, direct * PW) > 1


def test_error_ratio_against_a_hand_calculation():
    # the larger of 5% of direct and 1 pW divides, in both orders of the two
    assert validate.error_ratio(33 * PW, 30 * PW) == pytest.approx(3 / 1.5, rel=1e-12)
    assert validate.error_ratio(18 * PW, 15 * PW) == pytest.approx(3 / 1.0, rel=1e-12)


@pytest.mark.parametrize("direct", [0.0, -1 * PW, float("nan")])
def test_direct_at_or_below_zero_fails(direct):
    with pytest.raises(ValidateError, match="not above zero"):
        validate.error_ratio(1 * PW, direct)


def test_row_figures():
    row = validate.Row("NAND3xp33_ASAP7_75t_R", "R", "!A & B & C", 105.1 * PW, 100 * PW, 0.1 * PW)
    assert row.error_pct == pytest.approx(5.1, rel=1e-9)
    assert row.error_pw == pytest.approx(5.1, rel=1e-9)
    assert row.ratio == pytest.approx(1.02, rel=1e-9)


def test_read_header():
    card, temp_c, vdd_v = validate.read_header(CASES / "signoff_header_tt_25C_0p70V.sp")
    # the case names the card relatively; signoff's own headers name it under $PDK_ROOT
    assert card == Path("models/ngspice/7nm_TT.pm")
    assert (temp_c, vdd_v) == (25.0, 0.7)


@pytest.mark.parametrize("case", ["signoff_header_no_temp.sp", "signoff_header_two_temps.sp"])
def test_header_without_or_with_two_temps_fails(case):
    with pytest.raises(ValidateError, match=rf"{case}: expected one model card, one .temp"):
        validate.read_header(CASES / case)


def test_header_with_a_garbled_temperature_fails(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text((CASES / "signoff_header_tt_25C_0p70V.sp").read_text().replace(".temp 25", ".temp 2S"))
    with pytest.raises(ValidateError, match="not a number"):
        validate.read_header(header)


def test_missing_header_fails(tmp_path):
    with pytest.raises(ValidateError, match="does not exist"):
        validate.read_header(tmp_path / "none.sp")


def test_header_disagreeing_with_signoff_temp_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "signoff_header_tt_25C_0p70V.sp"))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert validate.corner_from_environment().name == "tt_25C_0p70V"
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    with pytest.raises(ValidateError, match="SIGNOFF_TEMP=125"):
        validate.corner_from_environment()


def _corner(temp_c, vdd_v, process="tt"):
    return Corner("c", process, temp_c, vdd_v, Path("h.sp"), Path("7nm_TT.pm"))


def test_libraries_for_finds_only_its_corner(tmp_path):
    for name in ("fathom_leak_asap7_R_tt_25C_0p70V", "fathom_leak_asap7_L_tt_25C_0p70V",
                 "fathom_leak_asap7_R_tt_125C_0p70V", "fathom_leak_asap7_R_tt_m25C_0p70V",
                 "fathom_leak_asap7_R_tt_25C_0p77V"):
        (tmp_path / f"{name}.lib").write_text("")
    found = [path.name for path in validate.libraries_for(tmp_path, _corner(25, 0.7))]
    assert found == ["fathom_leak_asap7_L_tt_25C_0p70V.lib", "fathom_leak_asap7_R_tt_25C_0p70V.lib"]


def test_no_library_for_the_corner_fails(tmp_path):
    (tmp_path / "fathom_leak_asap7_R_tt_25C_0p70V.lib").write_text("")
    with pytest.raises(ValidateError, match="no library .*for corner c"):
        validate.libraries_for(tmp_path, _corner(125, 0.7))
    with pytest.raises(ValidateError, match="no library"):
        validate.libraries_for(tmp_path, _corner(25, 0.7, process="ss"))
    with pytest.raises(ValidateError, match="no library"):
        validate.libraries_for(tmp_path / "empty", _corner(25, 0.7))


def test_flavour_of():
    assert validate.flavour_of("fathom_leak_asap7_SL_tt_25C_0p70V") == "SL"
    with pytest.raises(ValidateError, match="names no flavour"):
        validate.flavour_of("nokit_R_tt_25C_0p70V")


def test_the_current_table_holds_each_entry_in_picoamperes(tmp_path):
    rows = [validate.CurrentRow("INVx1_ASAP7_75t_R", "R", "A pg_current (VDD)", 2.5e-12, 2.0e-12, 0.7)]
    validate.write_current_table(rows, tmp_path / "currents.csv")
    assert (tmp_path / "currents.csv").read_text().splitlines() == [
        "cell,flavour,entry,predicted_pa,direct_pa,ratio", f"INVx1_ASAP7_75t_R,R,A pg_current (VDD),2.5,2,{rows[0].ratio:.5f}"]


def test_direct_cells_names_every_cell_with_no_solution(tmp_path, monkeypatch):
    """NAND2xp5's own stack fails, and then INVx1's second state: both are named with their
    reason, NOR2xp33 is measured, and without the unsolved map the first failure stops the run."""
    from fathom_leak import cells, kit as kit_module, spice
    kit = kit_module.load_kit("asap7")
    wanted = [("R", "INVx1_ASAP7_75t_R"), ("R", "NAND2xp5_ASAP7_75t_R"), ("R", "NOR2xp33_ASAP7_75t_R")]
    models = {cell: cells.cell_model(validate.fresh_netlist(kit, flavour, cell, tmp_path)[0], flavour) for flavour, cell in wanted}
    others = set(models["INVx1_ASAP7_75t_R"].stacks()) | set(models["NOR2xp33_ASAP7_75t_R"].stacks())
    failing = sorted(set(models["NAND2xp5_ASAP7_75t_R"].stacks()) - others)[0]
    asked = []

    def stacks(runner, wanted_stacks, *args):
        asked.append(set(wanted_stacks))
        if failing in wanted_stacks:
            raise cells.StackFailures({failing: spice.NoSolution("point 0: no attempt gives a usable solution")})
        return {}

    def direct(runner, jobs, points, header, settings, reltols, progress=None, every=False):
        found = [[[f"{job[0].cell} {index}"] for index in range(len(job[2]))] for job in jobs]
        assert [job[0].cell for job in jobs] == ["INVx1_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R"] and every
        found[0][1] = None
        raise cells.DirectFailures({(0, 1): spice.NoSolution("point 0: no attempt gives a usable solution")}, found)
    monkeypatch.setattr(cells, "run_stacks", stacks)
    monkeypatch.setattr(cells, "run_direct_many", direct)
    monkeypatch.setattr(cells, "floating_guesses", lambda model, runs, index: [{} for _ in model.states])
    unsolved = {}
    corner = _corner(-40, 0.63)
    runs = validate.direct_cells(kit, wanted, corner, None, tmp_path, {}, [], unsolved)
    assert list(runs) == [("R", "NOR2xp33_ASAP7_75t_R")]
    assert runs["R", "NOR2xp33_ASAP7_75t_R"][1] == [f"NOR2xp33_ASAP7_75t_R {index}" for index in range(4)]
    assert sorted(unsolved) == [("R", "INVx1_ASAP7_75t_R"), ("R", "NAND2xp5_ASAP7_75t_R")]
    assert unsolved["R", "NAND2xp5_ASAP7_75t_R"].startswith(f"stack {failing} has no solution")
    assert unsolved["R", "INVx1_ASAP7_75t_R"].startswith("state A has no solution")
    assert failing not in asked[1]
    with pytest.raises(cells.StackFailures):
        validate.direct_cells(kit, wanted, corner, None, tmp_path, {}, [])
