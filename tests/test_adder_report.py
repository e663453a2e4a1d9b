import dataclasses
from types import SimpleNamespace

import pytest

from fathom_leak import adder, adder_report

VDD_V = 0.7
FLAVOURS = ["R", "L"]
CONFIG = {"top": "adder4", "mapping_corner": "tt_25C_0p70V", "every_vector_corner_count": 1, "below_floor_vectors": 10,
          "sample_vectors": 24, "sample_seed": 20261221}
COUNTS = {"R": {"INVx1_ASAP7_75t_R": 4, "XOR2xp5_ASAP7_75t_R": 8}, "L": {"INVx1_ASAP7_75t_L": 4, "XOR2xp5_ASAP7_75t_L": 8}}

# a made-up plan of the rows below: tt_125C_0p77V runs every vector, R is not run at tt_150C_0p77V
CHOSEN = {("tt_25C_0p70V", "R"): {1: ("all-zero", "lowest", "below-floor share"), 2: ("all-one", "highest")},
          ("tt_25C_0p70V", "L"): {3: ("all-zero", "highest"), 4: ("all-one", "lowest", "sample")},
          ("tt_125C_0p77V", "R"): {5: ("every vector", "all-zero", "highest"), 6: ("every vector", "all-one", "lowest")},
          ("tt_125C_0p77V", "L"): {7: ("every vector", "all-zero", "highest"), 8: ("every vector", "all-one", "lowest")},
          ("tt_150C_0p77V", "L"): {0: ("all-zero", "lowest"), 1: ("all-one", "highest")}}
PLAN = adder.Plan(("tt_25C_0p70V", "tt_125C_0p77V", "tt_150C_0p77V"), ("R", "L"),
                  {"tt_25C_0p70V": {"R": 0.0012, "L": 0.0002}, "tt_125C_0p77V": {"R": 0.003, "L": 0.0}, "tt_150C_0p77V": {"L": 0.0}},
                  ("tt_125C_0p77V",), CHOSEN, {("tt_150C_0p77V", "R"): ["XOR2xp5_ASAP7_75t_R"]})


def row(flavour, index, direct_pa, iddq_error=0.0, power_error=0.0, below_pa=0.0, corner="tt_25C_0p70V") -> adder.VectorRow:
    direct_a = direct_pa * 1e-12
    predicted_a = direct_a * (1 + iddq_error)
    prediction = adder.Prediction(predicted_a, 0.0, 0.0, below_pa * 1e-12)
    # OpenSTA's power is VDD x the prediction, so the second calculation agrees
    sta_w = predicted_a * VDD_V
    point = adder.DesignPoint(sta_w / (1 + power_error), sta_w, direct_a, direct_a, 0.0, 0)
    reasons = CHOSEN.get((corner, flavour), {}).get(index, ())
    return adder.VectorRow(flavour, index, f"a={index} b=0 ci=0", prediction, point, sta_w, VDD_V, reasons)


def corners():
    return [("tt_25C_0p70V", [row("R", 1, 30.0, 0.04, -0.02, 3.0), row("R", 2, 50.0, -0.01), row("L", 3, 80.0, -0.06, 0.05),
                              row("L", 4, 20.0, 0.02, 0.0, 1.0)]),
            ("tt_125C_0p77V", [row("R", 5, 900.0, 0.12, corner="tt_125C_0p77V"), row("R", 6, 700.0, corner="tt_125C_0p77V"),
                               row("L", 7, 1500.0, 0.0, -0.03, corner="tt_125C_0p77V"), row("L", 8, 1200.0, corner="tt_125C_0p77V")])]


def test_the_markdown_holds_each_corners_worst_values_and_extremes():
    text = adder_report.markdown(corners(), COUNTS, FLAVOURS, CONFIG, "abc1234", "ngspice 45", "plot.png", PLAN)
    lines = text.splitlines()
    first = next(line for line in lines if line.startswith("| tt_25C_0p70V | 4 |"))
    # below the floor: 3 pA of 31.2 is the largest share, 4 pA of 176.3 the summed one
    assert first == ("| tt_25C_0p70V | 4 | -6.000 | L a=3 b=0 ci=0 | +5.000 | L a=3 b=0 ci=0 | 0.000 | 0.0000 | "
                     f"{100 * 3 / 31.2:.3f} | {100 * 4 / 176.3:.3f} |")
    second = next(line for line in lines if line.startswith("| tt_125C_0p77V | 4 |"))
    assert "| +12.000 | R a=5 b=0 ci=0 | -3.000 | L a=7 b=0 ci=0 |" in second
    assert "| tt_25C_0p70V | R | a=2 b=0 ci=0 | 50.0000 | 49.5000 | a=1 b=0 ci=0 | 30.0000 | 31.2000 |" in lines
    assert "| tt_125C_0p77V | L | a=7 b=0 ci=0 | 1500.0000 | 1500.0000 | a=8 b=0 ci=0 | 1200.0000 | 1200.0000 |" in lines
    assert "| R | 12 | 4 INVx1_ASAP7_75t_R, 8 XOR2xp5_ASAP7_75t_R |" in lines
    assert "Vectors beyond the 10% bound: 1 of 8 in IDDQ and 0 of 8 in power." in lines
    assert "| tt_25C_0p70V | 0.1200 | 0.0200 | 0.1200 | the list | yes |" in lines
    assert "| tt_125C_0p77V | 0.3000 | 0.0000 | 0.3000 | every vector | yes |" in lines
    assert "| tt_150C_0p77V | not run | 0.0000 | 0.0000 | the list | no |" in lines
    assert "| tt_25C_0p70V | R | 2 | 1 | 2 | 2 | 1 | 1 | none |" in lines
    assert "| tt_25C_0p70V | L | 2 | 3 | 4 | 3 | 4 | none | 4 |" in lines
    assert "| tt_125C_0p77V | R | every vector, 2 | 5 | 6 | 5 | 6 | none | none |" in lines
    assert "Every input vector runs at the corners of largest share, tt_125C_0p77V." in lines


@pytest.mark.parametrize("change", ["missing", "extra", "reasons"])
def test_rows_that_are_not_the_plans_fail(change):
    found = corners()
    rows = found[0][1]
    if change == "missing":
        rows = rows[1:]
    elif change == "extra":
        rows = rows + [row("R", 9, 40.0)]
    else:
        rows = [adder.VectorRow(*[getattr(rows[0], field.name) for field in dataclasses.fields(rows[0])][:-1], ("sample",))] + rows[1:]
    with pytest.raises(adder.AdderError, match="flavour R judged"):
        adder_report.markdown([("tt_25C_0p70V", rows), found[1]], COUNTS, FLAVOURS, CONFIG, "abc1234", "ngspice 45", "plot.png",
                              PLAN)


@pytest.mark.parametrize("order", [1, -1])
def test_the_extremes_per_flavour_in_either_order(order):
    rows = [row("R", 1, 30.0), row("R", 2, 70.0), row("L", 3, 5.0), row("L", 4, 9.0)][::order]
    found = adder_report.extremes_by_flavour(rows, FLAVOURS)
    assert [(high.index, low.index) for high, low in found.values()] == [(2, 1), (4, 3)]


def test_equal_extremes_resolve_to_the_first():
    rows = [row("R", 1, 30.0), row("R", 2, 30.0)]
    high, low = adder_report.extremes_by_flavour(rows, ["R"])["R"]
    assert (high.index, low.index) == (1, 1)


def test_no_rows_or_a_flipped_sign_fail():
    with pytest.raises(adder.AdderError):
        adder_report.extremes_by_flavour([], FLAVOURS)
    with pytest.raises(adder.AdderError, match="flavour L"):
        adder_report.extremes_by_flavour([row("R", 1, 30.0)], FLAVOURS)
    with pytest.raises(adder.AdderError):
        adder_report.markdown([("tt_25C_0p70V", [])], COUNTS, FLAVOURS, CONFIG, "abc1234", "ngspice 45", "plot.png", PLAN)
    with pytest.raises(adder.AdderError):
        adder_report.markdown([], COUNTS, FLAVOURS, CONFIG, "abc1234", "ngspice 45", "plot.png", PLAN)

    flipped = row("R", 9, -30.0)
    with pytest.raises(adder.AdderError, match="not a positive number"):
        adder_report.markdown([("tt_25C_0p70V", corners()[0][1] + [flipped])], COUNTS, FLAVOURS, CONFIG, "abc1234",
                              "ngspice 45", "plot.png", PLAN)


def test_the_histogram_writes_a_png(tmp_path):
    rows = [row for _, rows in corners() for row in rows]
    path = adder_report.histogram(rows, tmp_path / "hist.png.tmp", FLAVOURS)
    data = path.read_bytes()
    assert data.startswith(b"\x89PNG") and b"adder-report" in data


def test_cell_counts_read_and_a_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("# adder4 mapped\n4 INVx1_ASAP7_75t_R\n8 XOR2xp5_ASAP7_75t_R\n12 instances\n")
    assert adder_report.read_counts(path) == COUNTS["R"]
    path.write_text("# adder4 mapped\n4 INVx1_ASAP7_75t_R\n8 XOR2xp5_ASAP7_75t_R\n13 instances\n")
    with pytest.raises(adder.AdderError, match="total"):
        adder_report.read_counts(path)
    path.write_text("# adder4 mapped\nfour INVx1_ASAP7_75t_R\n4 instances\n")
    with pytest.raises(adder.AdderError, match="does not parse"):
        adder_report.read_counts(path)
    with pytest.raises(adder.AdderError, match="missing"):
        adder_report.read_counts(tmp_path / "none.txt")


@pytest.mark.parametrize("failing", [False, True])
def test_write_moves_everything_in_or_nothing(tmp_path, monkeypatch, failing):
    build = tmp_path / "build"
    for flavour in FLAVOURS:
        adder.mapped_folder(build, flavour).mkdir(parents=True)
        (adder.mapped_folder(build, flavour) / "cells.txt").write_text(f"4 INVx1_ASAP7_75t_{flavour}\n4 instances\n")
    found = dict(corners())

    def run_corner(config, kit, build, lib_folder, name, temp_c, vdd_v, model_card, work, progress=None, plan=None):
        if failing and temp_c > 100:
            raise adder.AdderError("no setting solves a vector")
        assert plan is PLAN
        return found[name]
    monkeypatch.setattr(adder, "run_corner", run_corner)
    monkeypatch.setattr(adder, "read_plan", lambda config, build, lib_folder, corners: PLAN)
    monkeypatch.setattr(adder, "signoff_corners", lambda root: list(PLAN.corners))
    monkeypatch.setattr(adder_report.provenance, "commit_of", lambda root: "abc1234")
    monkeypatch.setattr(adder_report.provenance, "versions_text", lambda: "ngspice 45")
    project = SimpleNamespace(config={"flavours": FLAVOURS, "adder": CONFIG}, kit=None, build=build,
                              grid=[(25.0, 0.7), (125.0, 0.77)], model_card=tmp_path / "card.pm")
    if failing:
        with pytest.raises(adder.AdderError):
            adder_report.write(project, tmp_path)
        assert not (tmp_path / "reports").exists() and not (build / "adder" / "report" / "vectors.csv").exists()
    else:
        path = adder_report.write(project, tmp_path)
        assert sorted(item.name for item in path.parent.iterdir()) == ["adder.md", "adder_iddq_error_hist.png"]
        assert len((build / "adder" / "report" / "vectors.csv").read_text().splitlines()) == 9
