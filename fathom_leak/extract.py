"""Device parameters from ID-VG curves, as defined in "Intrinsic Leakage in Low Power Deep
Submicron CMOS ICs" (Keshavarzi, Roy, Hawkins; ITC 1997), sections III and IV.

Interpolation is in log10 ID against VG: a cubic through the four sweep points around the wanted
VG where the sweep holds them, a straight line between the two points around it at either end of
the sweep; each reading says which it used.
"""

from __future__ import annotations

import dataclasses

import numpy as np
from scipy.optimize import brentq

# The window of S: the segments whose slope is within this share of the steepest.
S_WINDOW_SHARE = 0.9
# S needs a line, not a chord: fewer points than this in its window is an error.
S_WINDOW_POINTS = 3
# The operating-point columns mechanism_split reads.
OP_COLUMNS = ("ids", "igidl", "igisl", "igs", "igd", "igcs", "igcd", "ijsb", "ijdb")


class ExtractError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Reading:
    """One point read off a curve, and how: "cubic" (four points around it) or "linear" (two)."""

    vg_v: float
    id_a: float
    method: str


def icc_a(weff_m: float, leff_m: float, per_fin_a: float = 100e-9) -> float:
    """The constant-current criterion Icc = 100 nA x Weff/Leff of one fin (Weff and Leff from the
    model's operating point). For a device of several fins, Weff is that of one fin times nfin."""
    if not (weff_m > 0 and leff_m > 0 and per_fin_a > 0):
        raise ExtractError(f"Icc needs positive Weff, Leff and current (got {weff_m}, {leff_m}, {per_fin_a})")
    return per_fin_a * weff_m / leff_m


def _curve(vg_v, id_a) -> tuple:
    """(VG, log10 ID) as float arrays, after the checks every extraction relies on."""
    vg = np.asarray(vg_v, dtype=float)
    current = np.asarray(id_a, dtype=float)
    if vg.ndim != 1 or vg.shape != current.shape or len(vg) < 2:
        raise ExtractError(f"VG and ID must be 1-D arrays of one length, at least 2 (got {vg.shape} and {current.shape})")
    if not np.all(np.diff(vg) > 0):
        raise ExtractError("VG must be strictly increasing")
    if not (np.all(np.isfinite(current)) and np.all(current > 0)):
        raise ExtractError("ID must be positive and finite at every VG (pass |ID|)")
    return vg, np.log10(current)


def _around(count: int, interval: int) -> tuple:
    """The sweep points an interpolation in the interval [interval, interval + 1] uses, and its kind."""
    if interval >= 1 and interval + 2 <= count - 1:
        return np.arange(interval - 1, interval + 3), "cubic"
    return np.arange(interval, interval + 2), "linear"


def _polynomial(vg: np.ndarray, log_id: np.ndarray, points: np.ndarray) -> np.poly1d:
    # centred on the interval so that the fit is well conditioned; through every point exactly
    return np.poly1d(np.polyfit(vg[points] - vg[points[0]], log_id[points], len(points) - 1))


def reading_at(vg_v, id_a, at_v: float) -> Reading:
    """ID at one VG, interpolated; a VG outside the sweep is refused, never extrapolated."""
    vg, log_id = _curve(vg_v, id_a)
    if not vg[0] <= at_v <= vg[-1]:
        raise ExtractError(f"VG = {at_v} V lies outside the sweep {vg[0]}..{vg[-1]} V")
    interval = min(int(np.searchsorted(vg, at_v, side="right")) - 1, len(vg) - 2)
    points, method = _around(len(vg), interval)
    value = _polynomial(vg, log_id, points)(at_v - vg[points[0]])
    return Reading(float(at_v), float(10 ** value), method)


def crossing(vg_v, id_a, level_a: float) -> Reading:
    """The VG where ID rises through a level. The curve must cross it once, from below, and rise
    strictly at the points the interpolation uses; anything else has no single answer."""
    vg, log_id = _curve(vg_v, id_a)
    if not level_a > 0:
        raise ExtractError(f"the current level must be positive (got {level_a})")
    level = np.log10(level_a)
    up = np.flatnonzero((log_id[:-1] < level) & (log_id[1:] >= level))
    down = np.flatnonzero((log_id[:-1] >= level) & (log_id[1:] < level))
    if len(up) == 0:
        highest, lowest = 10 ** log_id.max(), 10 ** log_id.min()
        raise ExtractError(f"ID ({lowest:.3g}..{highest:.3g} A) never rises through {level_a:.3g} A in the sweep")
    if len(up) + len(down) > 1:
        raise ExtractError(f"ID crosses {level_a:.3g} A {len(up) + len(down)} times; the curve is not monotonic")
    interval = int(up[0])
    points, method = _around(len(vg), interval)
    if not np.all(np.diff(log_id[points]) > 0):
        raise ExtractError(f"ID is not monotonic near {level_a:.3g} A (VG {vg[points[0]]}..{vg[points[-1]]} V)")
    shifted = _polynomial(vg, log_id, points) - level
    start, end = vg[interval] - vg[points[0]], vg[interval + 1] - vg[points[0]]
    # a cubic through rising points can still turn inside the interval: then it has no single root
    turns = [r.real for r in shifted.deriv().roots if abs(r.imag) < 1e-12 and start < r.real < end]
    if turns:
        raise ExtractError(f"the cubic through VG {vg[points[0]]}..{vg[points[-1]]} V turns near {level_a:.3g} A")
    # the ends hold the level on either side; rounding in the fit can put it a hair past one of them
    if shifted(end) <= 0:
        at = end
    elif shifted(start) >= 0:
        at = start
    else:
        at = brentq(shifted, start, end, xtol=1e-12)
    return Reading(float(vg[points[0]] + at), float(level_a), method)


def vt_cc_v(vg_v, id_a, icc_a: float) -> float:
    """Constant-current VT: the VG where ID = Icc (crossing() says which interpolation it used)."""
    return crossing(vg_v, id_a, icc_a).vg_v


def steepest_window(vg_v, id_a, vt_v: float) -> np.ndarray:
    """Indices of the sweep points of S's window: below VT, the run of consecutive segments around
    the steepest one whose slope of log10 ID against VG is within 10% of the steepest."""
    vg, log_id = _curve(vg_v, id_a)
    below = np.flatnonzero(vg <= vt_v)
    if len(below) < 2:
        raise ExtractError(f"fewer than 2 sweep points lie below VT = {vt_v} V")
    slopes = np.diff(log_id[below]) / np.diff(vg[below])
    steepest = int(np.argmax(slopes))
    if not slopes[steepest] > 0:
        raise ExtractError(f"log10 ID does not rise anywhere below VT = {vt_v} V")
    within = slopes >= S_WINDOW_SHARE * slopes[steepest]
    first = steepest
    while first > 0 and within[first - 1]:
        first -= 1
    last = steepest
    while last < len(slopes) - 1 and within[last + 1]:
        last += 1
    return below[first:last + 2]


def s_mv_per_dec(vg_v, id_a, vt_v: float) -> float:
    """The weak-inversion slope S: the inverse of the steepest slope of log10 ID against VG below
    VT, from a least-squares line over the window where the slope is within 10% of the steepest."""
    vg, log_id = _curve(vg_v, id_a)
    window = steepest_window(vg, 10 ** log_id, vt_v)
    if len(window) < S_WINDOW_POINTS:
        raise ExtractError(f"the steepest-slope window below VT holds {len(window)} points "
                           f"(VG {vg[window[0]]}..{vg[window[-1]]} V); S needs {S_WINDOW_POINTS}")
    slope_dec_per_v = np.polyfit(vg[window], log_id[window], 1)[0]
    return float(1000.0 / slope_dec_per_v)


def ioff_a(vg_v, id_vdd_a) -> float:
    """Ioff: ID at VG = 0 on the curve taken at VD = VDD, interpolated."""
    return reading_at(vg_v, id_vdd_a, 0.0).id_a


def mechanism_split(vg_v, op_columns: dict) -> dict:
    """Shares of Ioff by mechanism at VG = 0, from a device's operating-point columns over the same
    VG sweep (linear interpolation in each current: columns may change sign, logs would not do).

    channel: |ids|; gidl_gisl: |igidl| + |igisl|; gate: |igs| + |igd| + |igcs| + |igcd|; junction:
    |ijsb| + |ijdb|. The bulk current is not read: it holds GIDL, GISL and gate-to-bulk tunnelling
    as well as the junctions. The shares add up to 1.
    """
    vg = np.asarray(vg_v, dtype=float)
    missing = [name for name in OP_COLUMNS if name not in op_columns]
    if missing:
        raise ExtractError(f"operating-point columns missing: {', '.join(missing)}")
    if not vg[0] <= 0.0 <= vg[-1] or not np.all(np.diff(vg) > 0):
        raise ExtractError(f"the VG sweep {vg[0]}..{vg[-1]} V must rise strictly through 0 V")
    at = {}
    for name in OP_COLUMNS:
        column = np.asarray(op_columns[name], dtype=float)
        if column.shape != vg.shape or not np.all(np.isfinite(column)):
            raise ExtractError(f"column {name} must be finite and as long as VG")
        at[name] = abs(float(np.interp(0.0, vg, column)))
    parts = {
        "channel": at["ids"],
        "gidl_gisl": at["igidl"] + at["igisl"],
        "gate": at["igs"] + at["igd"] + at["igcs"] + at["igcd"],
        "junction": at["ijsb"] + at["ijdb"],
    }
    total = sum(parts.values())
    if not total > 0:
        raise ExtractError("every leakage current is zero at VG = 0")
    return {name: value / total for name, value in parts.items()}


def dibl_dec_per_v(vg_v, id_lin_a, id_sat_a, vt_v: float, vd_lin_v: float = 0.05, vd_sat_v: float | None = None) -> float:
    """DIBL as the rise of log10 ID per volt of VD at VG = VT - 0.1 V (weak inversion), in
    decades per volt; positive when the off current rises with VD. vd_sat_v (the VDD of the
    second curve) has no default: it must be given."""
    if vd_sat_v is None:
        raise ExtractError("DIBL needs the VD of the saturated curve (vd_sat_v)")
    if not vd_sat_v > vd_lin_v:
        raise ExtractError(f"VD sat ({vd_sat_v} V) must exceed VD lin ({vd_lin_v} V)")
    at_v = vt_v - 0.1
    lin = reading_at(vg_v, id_lin_a, at_v).id_a
    sat = reading_at(vg_v, id_sat_a, at_v).id_a
    return float((np.log10(sat) - np.log10(lin)) / (vd_sat_v - vd_lin_v))


def dvt_dt_mv_per_k(temps_c, vts_v) -> float:
    """dVT/dT: the least-squares slope of VT over the temperatures, in mV/K (negative for real
    devices: VT falls as the temperature rises)."""
    temps = np.asarray(temps_c, dtype=float)
    vts = np.asarray(vts_v, dtype=float)
    if temps.shape != vts.shape or temps.ndim != 1:
        raise ExtractError(f"temperatures {temps.shape} and VTs {vts.shape} must pair up")
    if len(np.unique(temps)) < 2:
        raise ExtractError(f"dVT/dT needs at least 2 temperatures (got {sorted(set(temps.tolist()))})")
    return float(np.polyfit(temps, vts, 1)[0] * 1000.0)
