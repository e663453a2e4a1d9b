"""Look-up tables of log10 ID over (VG, T)."""

import numpy as np
import pytest

from fathom_leak import device, table

# Unequal steps and unequal lengths in the two axes, so that swapped axes can't pass.
VGS_V = np.round(np.arange(-0.2, 0.31, 0.05), 6)     # 11 points
TEMPS_C = np.arange(-40.0, 126.0, 15.0)               # 12 points


def cubic_log10_id(vg_v, temp_c):
    """A smooth surface of bidegree (3, 3), which a bicubic spline through its grid values must
    reproduce everywhere: any error is the table's, not the surface's."""
    t = temp_c / 100.0
    return -11.0 + 8.0 * vg_v + 1.5 * t - 2.0 * vg_v * t + 3.0 * vg_v ** 3 - 0.4 * t ** 3 + 1.1 * vg_v ** 2 * t ** 2


def subthreshold_log10_id(vg_v, temp_c):
    """Weak inversion with S proportional to absolute temperature and VT falling 0.8 mV/K."""
    temp_k = temp_c + 273.15
    slope_v = 0.07 * temp_k / 298.15
    vt_v = 0.3 - 0.0008 * (temp_c - 25.0)
    return -7.0 + (vg_v - vt_v) / slope_v


def grid_table(surface) -> table.Table:
    return table.Table(VGS_V, TEMPS_C, surface(VGS_V[:, None], TEMPS_C[None, :]))


# Off the grid in both axes: inside, in the first and in the last interval of each axis.
OFF_GRID = [
    (0.013, 3.7),                                        # inside both axes
    (-0.19, -31.0),                                      # first interval of both
    ((VGS_V[-2] + VGS_V[-1]) / 2 + 0.007, 41.3),         # last VG interval
    (0.061, (TEMPS_C[-2] + TEMPS_C[-1]) / 2 - 2.2),      # last T interval
    (VGS_V[-1] - 0.011, TEMPS_C[-1] - 3.9),              # last interval of both
]


def test_the_surface_has_four_distinct_corners():
    corners = [cubic_log10_id(vg, t) for vg in (VGS_V[0], VGS_V[-1]) for t in (TEMPS_C[0], TEMPS_C[-1])]
    assert len({round(value, 9) for value in corners}) == 4


@pytest.mark.parametrize("vg_v, temp_c", OFF_GRID)
def test_bicubic_surface_is_reproduced_off_the_grid(vg_v, temp_c):
    found = grid_table(cubic_log10_id).id_a(vg_v, temp_c)
    assert found == pytest.approx(10 ** cubic_log10_id(vg_v, temp_c), rel=1e-9)


@pytest.mark.parametrize("vg_v, temp_c", OFF_GRID)
def test_subthreshold_surface_is_close_off_the_grid(vg_v, temp_c):
    """Not a polynomial: the cubic error on a 50 mV, 15 C grid stays well under 0.5%."""
    found = grid_table(subthreshold_log10_id).id_a(vg_v, temp_c)
    assert found == pytest.approx(10 ** subthreshold_log10_id(vg_v, temp_c), rel=2e-3)


def test_grid_points_and_arrays():
    grid = grid_table(cubic_log10_id)
    assert grid.id_a(VGS_V[-1], TEMPS_C[-1]) == pytest.approx(10 ** cubic_log10_id(VGS_V[-1], TEMPS_C[-1]), rel=1e-12)
    vgs = np.array([0.013, 0.261])
    temps = np.array([3.7, 118.0])
    assert grid.id_a(vgs, temps) == pytest.approx(10 ** cubic_log10_id(vgs, temps), rel=1e-9)


@pytest.mark.parametrize("vg_v, temp_c, message", [
    (-0.2001, 25.0, r"VG = -0\.2001 V lies outside the table's VG range -0\.2\.\.0\.3 V"),
    (0.3001, 25.0, r"VG = 0\.3001 V lies outside the table's VG range -0\.2\.\.0\.3 V"),
    (0.1, -40.5, r"T = -40\.5 C lies outside the table's T range -40\.\.125 C"),
    (0.1, 125.5, r"T = 125\.5 C lies outside the table's T range -40\.\.125 C"),
    (0.1, float("nan"), r"T = nan C lies outside"),
])
def test_a_point_outside_the_table_is_refused(vg_v, temp_c, message):
    with pytest.raises(table.TableError, match=message):
        grid_table(cubic_log10_id).id_a(vg_v, temp_c)


def test_tables_of_a_sweep_per_vd():
    vds_v = (0.05, 0.7)
    data = {(vd_v, temp_c): {column: 10 ** cubic_log10_id(VGS_V, temp_c) * (1 + vd_v) for column in device.COLUMNS}
            for vd_v in vds_v for temp_c in TEMPS_C}
    sweep = device.Sweep("R", "n", "tt", TEMPS_C, vds_v, VGS_V, 7e-8, 2.5e-8, data)
    found = table.tables(sweep)
    assert list(found) == [0.05, 0.7]
    assert found[0.7].id_a(0.013, 3.7) == pytest.approx(1.7 * 10 ** cubic_log10_id(0.013, 3.7), rel=1e-9)
    data[(0.7, TEMPS_C[3])]["igisl"][4] = 0.0
    with pytest.raises(table.TableError, match="igisl of nmos R at VD = 0.7 V"):
        table.tables(sweep, "igisl")
