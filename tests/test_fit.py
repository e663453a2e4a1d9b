"""The fit: its training and held-out points, and LeakageFit on a smooth surface."""

import numpy as np
import pytest

from fathom_leak import fit
from fathom_leak.fit import Box, FitError, LeakageFit

BOX = Box((-40.0, 125.0), (0.63, 0.77))
FLAVOURS = ["R", "L", "SL"]
SEED, HELD_SEED = 20261219, 20261220


def surface_w(temps_c, vdds_v):
    """log10 P = a + b/T + c*VDD + d*VDD/T, T in kelvin: smooth, every box corner different."""
    temps_k = np.asarray(temps_c, dtype=float) + 273.15
    vdds = np.asarray(vdds_v, dtype=float)
    return 10 ** (-9.0 - 1500.0 / temps_k + 2.0 * vdds + 600.0 * vdds / temps_k)


@pytest.fixture(scope="module")
def fitted():
    temps, vdds = zip(*fit.training_points(192, SEED, BOX, FLAVOURS)["R"])
    return LeakageFit(4, 1e-8).fit(temps, vdds, surface_w(temps, vdds))


def test_hypercube_is_fixed_by_its_seed():
    assert fit.hypercube(192, SEED, BOX, FLAVOURS) == fit.hypercube(192, SEED, BOX, FLAVOURS)
    assert fit.hypercube(192, SEED, BOX, FLAVOURS) != fit.hypercube(192, SEED + 1, BOX, FLAVOURS)


def test_hypercube_fills_the_box_in_equal_flavour_bins():
    cube = fit.hypercube(192, SEED, BOX, FLAVOURS)
    assert {flavour: len(points) for flavour, points in cube.items()} == {"R": 64, "L": 64, "SL": 64}
    for points in cube.values():
        temps, vdds = zip(*points)
        assert -40 <= min(temps) and max(temps) <= 125
        assert 0.63 <= min(vdds) and max(vdds) <= 0.77


def test_training_set_holds_the_four_corners_per_flavour():
    training = fit.training_points(192, SEED, BOX, FLAVOURS)
    corners = {(-40.0, 0.63), (-40.0, 0.77), (125.0, 0.63), (125.0, 0.77)}
    for flavour in FLAVOURS:
        assert corners <= set(training[flavour])
        assert len(training[flavour]) == 64 + 4


def test_heldout_points_share_nothing_with_training():
    held = fit.heldout_points(96, HELD_SEED, SEED, BOX, FLAVOURS, 192)
    training = fit.training_points(192, SEED, BOX, FLAVOURS)
    assert sum(len(points) for points in held.values()) == 96
    for flavour in FLAVOURS:
        assert not set(held[flavour]) & set(training[flavour])


def test_heldout_points_with_the_training_seed_fail():
    with pytest.raises(FitError, match="seed of its own"):
        fit.heldout_points(96, SEED, SEED, BOX, FLAVOURS, 192)


def test_surface_corners_all_differ():
    values = surface_w(*zip(*fit.box_corners(BOX)))
    assert len(set(np.round(np.log10(values), 6))) == 4


# Off the Liberty grid (-40, 25, 125 C; 0.63, 0.70, 0.77 V) in both axes; the last ones lie in the
# last interval of the temperature axis (25..125 C), of the VDD axis (0.70..0.77 V), or of both.
OFF_GRID = [(-10.0, 0.66), (3.3, 0.675), (60.0, 0.74), (100.0, 0.65), (0.0, 0.76), (110.0, 0.755), (124.5, 0.768)]


@pytest.mark.parametrize("temp_c, vdd_v", OFF_GRID)
def test_fit_reproduces_the_surface_off_the_grid(fitted, temp_c, vdd_v):
    assert fitted.predict_w(temp_c, vdd_v)[0] == pytest.approx(surface_w(temp_c, vdd_v), rel=1e-3)


def test_fit_is_not_transposed(fitted):
    # the axes differ: swapping the roles of T and VDD would move the value by decades
    hot_low, cold_high = fitted.predict_w([110.0, -30.0], [0.65, 0.76])
    assert hot_low == pytest.approx(surface_w(110.0, 0.65), rel=1e-3)
    assert cold_high == pytest.approx(surface_w(-30.0, 0.76), rel=1e-3)
    assert hot_low / cold_high > 10


@pytest.mark.parametrize("temp_c, vdd_v", [(125.0, 0.77), (-40.0, 0.63), (-40.0, 0.77), (125.0, 0.63)])
def test_box_edges_are_inside(fitted, temp_c, vdd_v):
    assert fitted.predict_w(temp_c, vdd_v)[0] == pytest.approx(surface_w(temp_c, vdd_v), rel=1e-3)


@pytest.mark.parametrize("temp_c, vdd_v", [(125.01, 0.7), (-40.01, 0.7), (25.0, 0.7701), (25.0, 0.6299)])
def test_predict_outside_the_box_fails(fitted, temp_c, vdd_v):
    with pytest.raises(FitError, match="outside the fitted box"):
        fitted.predict_w(temp_c, vdd_v)


@pytest.mark.parametrize("bad", [0.0, -1e-12, float("nan")])
def test_zero_negative_or_nan_power_fails(bad):
    temps, vdds = zip(*fit.training_points(192, SEED, BOX, FLAVOURS)["R"])
    powers = surface_w(temps, vdds)
    powers[5] = bad
    with pytest.raises(FitError, match="zero, negative or not finite"):
        LeakageFit().fit(temps, vdds, powers)


def test_too_few_points_fail():
    temps, vdds = zip(*fit.box_corners(BOX))
    with pytest.raises(FitError, match="too few"):
        LeakageFit().fit(temps, vdds, surface_w(temps, vdds))


def test_a_kept_point_equals_the_array_prediction(fitted):
    # two unequal points, each asked twice in either order, against one array call
    together = fitted.predict_w([10.0, 90.0], [0.65, 0.75])
    for temp_c, vdd_v, expected in ((90.0, 0.75, together[1]), (10.0, 0.65, together[0]), (90.0, 0.75, together[1])):
        got = fitted.predict_w(temp_c, vdd_v)
        assert got.tolist() == [expected]
        got[0] = 0.0
    assert fitted.predict_w(90.0, 0.75)[0] == together[1]
    with pytest.raises(FitError, match="outside"):
        fitted.predict_w(130.0, 0.7)
    with pytest.raises(FitError, match="outside"):
        fitted.predict_w(130.0, 0.7)


def test_remembered_points_equal_their_single_predictions(fitted):
    points = [(-35.0 + 15.5 * k, 0.635 + 0.013 * k) for k in range(10)]
    alone = [fitted.predict_w(temp_c, vdd_v)[0] for temp_c, vdd_v in points]
    fitted._known.clear()
    fitted.remember(points)
    assert [fitted.predict_w(temp_c, vdd_v)[0] for temp_c, vdd_v in points] == alone
    with pytest.raises(FitError, match="outside"):
        fitted.remember([(130.0, 0.7)])


def _sample():
    temps = [-40.0, -40.0, 125.0, 125.0, 0.0, 30.0, 60.0, 90.0, 10.0, 100.0]
    vdds = [0.63, 0.77, 0.63, 0.77, 0.70, 0.66, 0.74, 0.68, 0.72, 0.65]
    powers = [1e-12 * (1.5 + t / 40.0) ** 2 * v for t, v in zip(temps, vdds)]
    return temps, vdds, powers


def test_a_kept_fit_is_read_back_and_predicts_alike(tmp_path, monkeypatch):
    temps, vdds, powers = _sample()
    first = fit.fitted(LeakageFit(4, 1e-3, 0.05, 1e-12), temps, vdds, powers, None, tmp_path)
    assert len(list(tmp_path.glob("*.pickle"))) == 1

    def refuse(*args, **kwargs):
        raise AssertionError("fitted again though the same fit was kept")

    monkeypatch.setattr(LeakageFit, "fit", refuse)
    again = fit.fitted(LeakageFit(4, 1e-3, 0.05, 1e-12), temps, vdds, powers, None, tmp_path)
    assert again.predict_w(20.0, 0.7)[0] == first.predict_w(20.0, 0.7)[0]


def test_another_point_or_setting_fits_afresh(tmp_path):
    temps, vdds, powers = _sample()
    fit.fitted(LeakageFit(4, 1e-3, 0.05, 1e-12), temps, vdds, powers, None, tmp_path)
    fit.fitted(LeakageFit(4, 1e-3, 0.05, 1e-12), temps, vdds, powers[:-1] + [powers[-1] * 1.01], None, tmp_path)
    fit.fitted(LeakageFit(4, 1e-2, 0.05, 1e-12), temps, vdds, powers, None, tmp_path)
    fit.fitted(LeakageFit(4, 1e-3, 0.05, 1e-12), temps, vdds, powers, None, tmp_path, [1e-12] * len(powers))
    fit.fitted(LeakageFit(4, 1e-3, 0.05, 1e-12, 4), temps, vdds, powers, None, tmp_path, [1e-12] * len(powers))
    assert len(list(tmp_path.glob("*.pickle"))) == 5


def test_a_garbled_kept_fit_fails(tmp_path):
    temps, vdds, powers = _sample()
    fit.fitted(LeakageFit(4, 1e-3, 0.05, 1e-12), temps, vdds, powers, None, tmp_path)
    [kept] = tmp_path.glob("*.pickle")
    kept.write_bytes(b"not a fit")
    with pytest.raises(Exception):
        fit.fitted(LeakageFit(4, 1e-3, 0.05, 1e-12), temps, vdds, powers, None, tmp_path)


def _bent(place: int):
    """The surface at tt's training points with one point five times lower and weighed down to a
    floor far above it, as a cold stack's unresolved current is."""
    temps, vdds = map(np.array, zip(*fit.training_points(192, SEED, BOX, FLAVOURS)["R"]))
    powers = surface_w(temps, vdds)
    powers[place] /= 5.0
    floors = np.zeros(len(powers))
    floors[place] = 100.0 * powers[place]
    return temps, vdds, powers, floors


def _miss(fitted_fit, temps, vdds, powers):
    return np.abs(fitted_fit.predict_w(temps, vdds) - powers)


@pytest.mark.parametrize("place", [0, -1])
def test_a_point_missed_just_past_its_allowance_is_weighed_up(place):
    temps, vdds, powers, floors = _bent(place)
    first = LeakageFit(4, 1e-3, 0.05, 1e-12).fit(temps, vdds, powers, floors)
    missed = _miss(first, temps, vdds, powers)[place]
    assert missed > 0.5 * powers[place]

    # just inside: no round, the first fit
    allowances = 1e3 * powers
    allowances[place] = 1.01 * missed
    inside = LeakageFit(4, 1e-3, 0.05, 1e-12, 4).fit(temps, vdds, powers, floors, allowances)
    assert inside.rounds_ == 0
    assert inside.predict_w(temps, vdds).tolist() == first.predict_w(temps, vdds).tolist()

    # just past: weighed up until it is inside
    allowances[place] = 0.99 * missed
    past = LeakageFit(4, 1e-3, 0.05, 1e-12, 4).fit(temps, vdds, powers, floors, allowances)
    assert past.rounds_ >= 1
    assert _miss(past, temps, vdds, powers)[place] <= allowances[place]
    assert past.train_worst_miss_ <= 1.0


def test_without_rounds_a_missed_point_stays_missed():
    temps, vdds, powers, floors = _bent(0)
    allowances = 1e3 * powers
    allowances[0] = 0.05 * powers[0]
    kept = LeakageFit(4, 1e-3, 0.05, 1e-12, 0).fit(temps, vdds, powers, floors, allowances)
    assert kept.rounds_ == 0 and kept.train_worst_miss_ > 1.0


@pytest.mark.parametrize("allowances", [[1e-12] * 74, [1e-12] * 74 + [0.0], [1e-12] * 74 + [float("nan")]])
def test_allowances_of_the_wrong_length_or_not_positive_fail(allowances):
    temps, vdds, powers, floors = _bent(0)
    with pytest.raises(FitError, match="allowances"):
        LeakageFit(4, 1e-3, 0.05, 1e-12, 4).fit(temps, vdds, powers, floors, allowances)
