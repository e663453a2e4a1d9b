import re
from pathlib import Path

import pytest

from fathom_leak import build, fit, heldout

ROOT = Path(__file__).parent.parent
TRAINING = {"R": [(-40.0, 0.63), (10.5, 0.66)]}
CORNERS = [(-40.0, 0.63), (-40.0, 0.77), (125.0, 0.63), (125.0, 0.77)]
GRID = [(-40.0, 0.63), (25.0, 0.7), (125.0, 0.77)]


def row(ratio_share: float, cell="NAND3xp33_ASAP7_75t_R", entry="A&B&C", direct_w=100e-12) -> heldout.Row:
    return heldout.Row(cell, "R", entry, 30.0, 0.71, direct_w * (1 + ratio_share * 0.05), direct_w)


@pytest.mark.parametrize("point, what", [((10.5, 0.66), "a training point"), ((125.0, 0.63), "a corner of the box"),
                                         ((25.0, 0.7), "a grid point")])
def test_a_held_out_point_that_was_seen_fails_naming_it(point, what):
    with pytest.raises(heldout.HeldoutError, match=re.escape(f"{point} of flavour R is {what}")):
        heldout.check_unseen({"R": [(30.0, 0.71), point]}, TRAINING, CORNERS, GRID)


def test_unseen_points_pass_and_a_repeated_point_fails():
    heldout.check_unseen({"R": [(30.0, 0.71), (30.0, 0.7100001)]}, TRAINING, CORNERS, GRID)
    with pytest.raises(heldout.HeldoutError, match="repeat"):
        heldout.check_unseen({"R": [(30.0, 0.71), (30.0, 0.71)]}, TRAINING, CORNERS, GRID)


def test_the_configured_hypercube_is_unseen():
    config = build.load_config(ROOT / "config" / "asap7.toml")
    box = fit.Box((-40.0, 125.0), (0.63, 0.77))
    flavours = config["flavours"]
    held = fit.hypercube(config["fit"]["heldout_points"], config["fit"]["heldout_seed"], box, flavours)
    training = fit.training_points(config["fit"]["train_points"], config["fit"]["train_seed"], box, flavours)
    heldout.check_unseen(held, training, fit.box_corners(box), [(t, v) for t in (-40.0, 25.0, 125.0) for v in (0.63, 0.7, 0.77)])
    assert sum(len(points) for points in held.values()) == config["fit"]["heldout_points"]
    assert all(points for points in held.values())


def test_the_worst_is_the_largest_ratio_in_either_order():
    small, large = row(0.4, entry="!A"), row(1.2, entry="A")
    assert heldout.worst([small, large]) is large
    assert heldout.worst([large, small]) is large


def test_the_ratio_just_past_the_bound():
    assert row(1.0001).ratio > 1 >= row(0.9999).ratio
    # below 20 pW the 1 pW floor is the bound
    assert heldout.Row("c", "R", "e", 0.0, 0.7, 3.0e-12 + 1.0001e-12, 3.0e-12).ratio > 1


def test_the_median_of_the_ratios():
    assert heldout.median_ratio([row(0.2), row(0.6), row(1.0)]) == pytest.approx(0.6)


def test_no_rows_fail():
    with pytest.raises(heldout.HeldoutError):
        heldout.worst([])
    with pytest.raises(heldout.HeldoutError):
        heldout.median_ratio([])


def test_the_table_reads_back(tmp_path):
    rows = [row(0.3), row(0.9, entry="cell_leakage_power")]
    heldout.write_table(rows, tmp_path / "table.csv")
    back = heldout.read_table(tmp_path / "table.csv")
    assert [(r.entry, round(r.ratio, 4)) for r in back] == [(r.entry, round(r.ratio, 4)) for r in rows]


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(heldout.HeldoutError, match="does not exist"):
        heldout.read_table(tmp_path / "none.csv")
    heldout.write_table([row(0.3)], tmp_path / "table.csv")
    text = (tmp_path / "table.csv").read_text().replace("0.71", "abc")
    (tmp_path / "table.csv").write_text(text)
    with pytest.raises(heldout.HeldoutError, match="does not parse"):
        heldout.read_table(tmp_path / "table.csv")


def spread(*powers_pw) -> heldout.Spread:
    return heldout.Spread("FAx1_ASAP7_75t_L", "L", "A&B&CI", -40.0, 0.7, "cold-FAx1_ASAP7_75t_L-111",
                          [(number, power * 1e-12) for number, power in enumerate(powers_pw)])


def test_a_spread_just_past_one_percent_fails_and_just_inside_passes():
    assert spread(32.7, 32.7 * 1.0099).within
    assert not spread(32.7, 32.7 * 1.0101).within
    assert not spread(32.7 * 1.0101, 32.7).within


def test_below_five_pw_the_floor_of_0p05_pw_binds():
    assert spread(1.0, 1.049).within
    assert not spread(1.0, 1.051).within


def test_the_cold_case_of_35p6_against_32p7_pw_is_a_problem_naming_its_deck():
    [problem] = heldout.spread_problems([spread(32.7, 32.71), spread(35.6, 32.7)])
    assert "cold-FAx1_ASAP7_75t_L-111" in problem and "8.869%" in problem
