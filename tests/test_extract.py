"""Extraction against a second calculation on synthetic curves, and each check's limit."""

import numpy as np
import pytest

from fathom_leak import extract
from fathom_leak.extract import ExtractError

VG = np.round(np.arange(-0.2, 1.0 + 1e-9, 0.01), 9)


def exponential_a(vg_v, vt_v, s_mv_dec, icc_a=1e-7):
    """ID = Icc * 10^((VG - VT) / S) everywhere: VT at Icc and S are known exactly."""
    return icc_a * 10.0 ** ((np.asarray(vg_v) - vt_v) * 1000.0 / s_mv_dec)


def curve_from_slopes_a(vg_v, slopes_dec_per_v, start_log=-12.0):
    """A curve of straight segments with the given slopes of log10 ID against VG."""
    return 10.0 ** (start_log + np.concatenate([[0.0], np.cumsum(np.diff(vg_v) * slopes_dec_per_v)]))


def test_icc_is_100_na_times_weff_over_leff():
    assert extract.icc_a(70e-9, 20e-9) == pytest.approx(350e-9)
    with pytest.raises(ExtractError):
        extract.icc_a(70e-9, 0.0)


def test_vt_and_s_of_an_exponential_off_the_grid():
    current = exponential_a(VG, vt_v=0.3137, s_mv_dec=72.5)
    reading = extract.crossing(VG, current, 1e-7)
    assert reading.method == "cubic"
    assert reading.vg_v == pytest.approx(0.3137, abs=1e-9)
    assert extract.vt_cc_v(VG, current, 2e-7) == pytest.approx(0.3137 + 0.0725 * np.log10(2), abs=1e-9)
    assert extract.s_mv_per_dec(VG, current, 0.3137) == pytest.approx(72.5, rel=1e-9)


def test_vt_in_the_last_interval_is_linear_and_past_the_sweep_fails():
    current = exponential_a(VG, vt_v=0.995, s_mv_dec=80.0)
    reading = extract.crossing(VG, current, 1e-7)
    assert reading.method == "linear"
    assert reading.vg_v == pytest.approx(0.995, abs=1e-9)   # a straight line is exact in log10 ID
    with pytest.raises(ExtractError, match="never rises through"):
        extract.vt_cc_v(VG, exponential_a(VG, vt_v=1.001, s_mv_dec=80.0), 1e-7)


@pytest.mark.parametrize("dip_v, like_v, says", [
    (0.29, 0.302, "not monotonic near"),   # a point below the crossing above its neighbour, still under Icc
    (0.32, 0.28, "crosses 1e-07 A 3 times"),  # a dip under Icc just above the crossing
])
def test_vt_where_id_is_not_monotonic_near_icc_fails(dip_v, like_v, says):
    current = exponential_a(VG, vt_v=0.3037, s_mv_dec=80.0)
    current[np.isclose(VG, dip_v)] = exponential_a(like_v, vt_v=0.3037, s_mv_dec=80.0)
    with pytest.raises(ExtractError, match=says):
        extract.vt_cc_v(VG, current, 1e-7)


def test_s_window_of_three_points_passes_and_of_two_fails():
    vg = np.round(np.arange(0.0, 0.101, 0.01), 9)   # 10 segments, all below VT = 0.1 V
    three = np.full(10, 5.0)
    three[4:6] = [12.0, 12.5]                         # two steep segments: 3 points
    # the least-squares line through 3 equally spaced points has the slope of their end chord
    assert extract.s_mv_per_dec(vg, curve_from_slopes_a(vg, three), 0.1) == pytest.approx(1000.0 / 12.25)
    two = np.full(10, 5.0)
    two[4] = 12.5                                     # one steep segment: 2 points
    with pytest.raises(ExtractError, match="holds 2 points"):
        extract.s_mv_per_dec(vg, curve_from_slopes_a(vg, two), 0.1)


def test_s_window_ends_at_ten_percent_of_the_steepest():
    vg = np.round(np.arange(0.0, 0.101, 0.01), 9)
    slopes = np.full(10, 5.0)
    slopes[3:7] = [8.9, 10.0, 10.0, 9.1]   # 8.9 lies outside the 10% band, 9.1 inside
    assert list(extract.steepest_window(vg, curve_from_slopes_a(vg, slopes), 0.1)) == [4, 5, 6, 7]


@pytest.mark.parametrize("steep_first", [True, False])
def test_s_takes_the_steeper_of_two_slopes_in_either_order(steep_first):
    vg = np.round(np.arange(0.0, 0.201, 0.01), 9)
    pieces = [np.full(10, 12.5), np.full(10, 8.0)]      # 80 and 125 mV/dec
    slopes = np.concatenate(pieces if steep_first else pieces[::-1])
    assert extract.s_mv_per_dec(vg, curve_from_slopes_a(vg, slopes), 0.2) == pytest.approx(80.0)


def test_ioff_is_id_at_vg_zero():
    current = exponential_a(VG, vt_v=0.35, s_mv_dec=80.0, icc_a=1e-6)
    assert extract.ioff_a(VG, current) == pytest.approx(1e-6 * 10 ** (-0.35 / 0.08), rel=1e-9)
    off_grid = np.round(VG + 0.004, 9)                     # 0 V now lies between two points
    assert extract.ioff_a(off_grid, exponential_a(off_grid, 0.35, 80.0, 1e-6)) == pytest.approx(4.2169650e-11, rel=1e-6)
    with pytest.raises(ExtractError, match="outside the sweep"):
        extract.ioff_a(VG[VG > 0.001], current[VG > 0.001])


def test_dibl_sign_and_size_on_two_curves():
    lin = exponential_a(VG, vt_v=0.37, s_mv_dec=80.0)
    sat = lin * 10 ** (0.45 * (0.7 - 0.05))                # 0.45 decades per volt of VD
    assert extract.dibl_dec_per_v(VG, lin, sat, 0.35, vd_sat_v=0.7) == pytest.approx(0.45, rel=1e-9)
    assert extract.dibl_dec_per_v(VG, sat, lin, 0.35, 0.05, 0.7) == pytest.approx(-0.45, rel=1e-9)
    with pytest.raises(ExtractError, match="must exceed"):
        extract.dibl_dec_per_v(VG, lin, sat, 0.35, vd_sat_v=0.05)
    with pytest.raises(ExtractError, match="vd_sat_v"):
        extract.dibl_dec_per_v(VG, lin, sat, 0.35)
    with pytest.raises(ExtractError, match="outside the sweep"):   # VT - 0.1 V below the sweep
        extract.dibl_dec_per_v(VG, lin, sat, -0.11, vd_sat_v=0.7)


def test_dvt_dt_sign_and_size_and_one_temperature_fails():
    temps = [-40.0, 0.0, 25.0, 125.0]
    vts = [0.40 - 0.9e-3 * (t - 25.0) for t in temps]
    assert extract.dvt_dt_mv_per_k(temps, vts) == pytest.approx(-0.9, rel=1e-9)
    assert extract.dvt_dt_mv_per_k(temps[:2], vts[:2]) == pytest.approx(-0.9, rel=1e-9)
    with pytest.raises(ExtractError, match="at least 2 temperatures"):
        extract.dvt_dt_mv_per_k(temps[:1], vts[:1])


# At VG = 0: channel 2 pA, GIDL 5 pA + GISL 1 pA, gate 0.5 + 0.5 pA, junction 1 pA (drain side). The
# bulk current holds GIDL and GISL again (BSIM-CMG: ISUB = -IGIDL - IGISL - IJSB - IJDB).
SIGNED_AT_ZERO = {"ids": 2e-12, "igidl": 5e-12, "igisl": 1e-12, "igs": 0.0, "igd": -5e-13,
                  "igcs": 0.0, "igcd": 5e-13, "ijsb": 0.0, "ijdb": -1e-12, "isub": -7e-12}
SHARES = {"channel": 0.2, "gidl_gisl": 0.6, "gate": 0.1, "junction": 0.1}
VG_3 = np.array([-0.01, 0.0, 0.01])


def _columns(at_zero):
    return {name: np.array([9.9, value, -9.9]) for name, value in at_zero.items()}


@pytest.mark.parametrize("form", ["signed", "magnitudes"])
def test_mechanism_split_at_vg_zero(form):
    at_zero = dict(SIGNED_AT_ZERO)
    if form == "magnitudes":          # as the sweep tables store them
        at_zero = {name: abs(value) for name, value in at_zero.items()}
    assert extract.mechanism_split(VG_3, _columns(at_zero)) == pytest.approx(SHARES)


@pytest.mark.parametrize("junction", [{"ijsb": -1e-12, "ijdb": 0.0}, {"ijsb": 0.0, "ijdb": -1e-12}])
def test_mechanism_split_takes_the_junction_from_either_side_and_never_from_the_bulk(junction):
    """The same junction share from the source or the drain side, whatever the bulk current holds."""
    for isub in (-7e-12, 0.0, -30e-12):
        split = extract.mechanism_split(VG_3, _columns(SIGNED_AT_ZERO | junction | {"isub": isub}))
        assert split == pytest.approx(SHARES)
    without_bulk = _columns(SIGNED_AT_ZERO | junction)
    del without_bulk["isub"]
    assert extract.mechanism_split(VG_3, without_bulk) == pytest.approx(SHARES)


@pytest.mark.parametrize("name", ["igcd", "ijsb", "ijdb"])
def test_mechanism_split_fails_without_a_column(name):
    columns = _columns(SIGNED_AT_ZERO)
    del columns[name]
    with pytest.raises(ExtractError, match=f"operating-point columns missing: {name}$"):
        extract.mechanism_split(VG_3, columns)


def test_mechanism_split_fails_on_a_garbled_junction_column():
    with pytest.raises(ExtractError, match="column ijdb must be finite"):
        extract.mechanism_split(VG_3, _columns(SIGNED_AT_ZERO | {"ijdb": np.nan}))


def test_bad_curves_fail():
    with pytest.raises(ExtractError, match="increasing"):
        extract.vt_cc_v(VG[::-1], exponential_a(VG, 0.3, 80.0), 1e-7)
    current = exponential_a(VG, 0.3, 80.0)
    current[5] = 0.0
    with pytest.raises(ExtractError, match="positive"):
        extract.vt_cc_v(VG, current, 1e-7)
