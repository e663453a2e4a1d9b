"""Look-up tables of log10 |ID| over (VG, T) at one VD.

Interpolation is cubic in log10 ID in both axes (a bicubic spline through every table value): ID
spans ten decades over the VG axis, and its logarithm is smooth where ID itself is not. A point
outside the table is refused, never extrapolated: the models were run nowhere else.
"""

from __future__ import annotations

import numpy as np
from scipy.interpolate import RectBivariateSpline


class TableError(Exception):
    pass


class Table:
    """log10 of a current (amperes) on the grid vgs_v x temps_c; log10_id has shape (VG, T)."""

    def __init__(self, vgs_v, temps_c, log10_id):
        self.vgs_v = np.asarray(vgs_v, dtype=float)
        self.temps_c = np.asarray(temps_c, dtype=float)
        self.log10_id = np.asarray(log10_id, dtype=float)
        if self.log10_id.shape != (len(self.vgs_v), len(self.temps_c)):
            raise TableError(f"a table of shape {self.log10_id.shape} on {len(self.vgs_v)} VG and "
                             f"{len(self.temps_c)} temperatures")
        # A bicubic spline needs four points per axis.
        for name, axis in (("VG", self.vgs_v), ("T", self.temps_c)):
            if len(axis) < 4 or np.any(np.diff(axis) <= 0):
                raise TableError(f"the {name} axis needs at least four rising values: {axis.tolist()}")
        if not np.all(np.isfinite(self.log10_id)):
            raise TableError("the table holds a value that is not finite")
        self._spline = RectBivariateSpline(self.vgs_v, self.temps_c, self.log10_id, kx=3, ky=3, s=0)

    def _check(self, name: str, values: np.ndarray, axis: np.ndarray, unit: str) -> None:
        outside = values[(values < axis[0]) | (values > axis[-1]) | ~np.isfinite(values)]
        if outside.size:
            raise TableError(f"{name} = {outside[0]:g} {unit} lies outside the table's {name} range "
                             f"{axis[0]:g}..{axis[-1]:g} {unit}")

    def log10_id_at(self, vg_v, temp_c):
        vg = np.asarray(vg_v, dtype=float)
        temp = np.asarray(temp_c, dtype=float)
        self._check("VG", np.atleast_1d(vg), self.vgs_v, "V")
        self._check("T", np.atleast_1d(temp), self.temps_c, "C")
        found = self._spline.ev(vg, temp)
        return float(found) if np.ndim(found) == 0 else found

    def id_a(self, vg_v, temp_c):
        """The current at (VG, T), in amperes; scalars give a float, arrays an array."""
        return 10.0 ** self.log10_id_at(vg_v, temp_c)


def tables(sweep, column: str = "id") -> dict:
    """{vd_v: Table} of one column of a device sweep. A value of zero has no logarithm and is an error
    naming the column (igisl, for one, is zero wherever the source sits at the bulk's potential)."""
    found = {}
    for vd_v in sweep.vds_v:
        values = sweep.column(column, vd_v)
        if np.any(values <= 0):
            raise TableError(f"{column} of {sweep.polarity}mos {sweep.flavour} at VD = {vd_v} V has a value "
                             f"of zero or below; it has no logarithm")
        found[vd_v] = Table(sweep.vgs_v, sweep.temps_c, np.log10(values))
    return found
