"""Ioff at another temperature from S and VT.

Equation 2 of "Intrinsic Leakage in Low Power Deep Submicron CMOS ICs" (Keshavarzi, Roy, Hawkins;
ITC 1997), section IV and its worked example: S scales with absolute temperature, VT moves by
dVT/dT, and Ioff(T2) = Icc * 10^(-VT(T2) / S(T2)), Icc being the current at which VT was taken.
The predictor models weak-inversion channel current only; GIDL, gate tunnelling and junction
current are outside it (their shares come from extract.mechanism_split).

Arithmetic is in numpy floats, so that a slope of zero gives infinitely many decades and an Ioff
of 0, a value the caller's comparison rejects, rather than stopping the caller.
"""

from __future__ import annotations

import dataclasses

import numpy as np

KELVIN = 273.15
# The predictor's starting temperature, and the temperatures between the device sweep's 5 C points
# where only a direct run knows the answer.
REFERENCE_TEMP_C = 25.0
UNSEEN_TEMPS_C = tuple(float(t) for t in np.arange(-37.5, 125.0, 10.0))


class PredictError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class DeviceParams:
    """What the predictor needs at T1. ioff_a is the Ioff measured at T1, if any; without it the
    ratio is taken against the equation's own Ioff at T1."""

    icc_a: float
    vt_v: float
    s_mv_dec: float
    dvtdt_mv_k: float
    t_c: float
    ioff_a: float | None = None


@dataclasses.dataclass(frozen=True)
class Prediction:
    s_mv_dec: float       # S at T2
    vt_v: float           # VT at T2
    decades: float        # VT / S at T2: decades of current between Icc and VG = 0
    ioff_a: float         # Ioff at T2
    ratio_to_t1: float    # Ioff(T1) / Ioff(T2): the paper's reduction factor when T2 < T1


def _kelvin(temp_c: float) -> float:
    if not temp_c > -KELVIN:
        raise PredictError(f"{temp_c} C lies at or below absolute zero")
    return temp_c + KELVIN


def s_at_mv_per_dec(s1_mv_dec: float, t1_c: float, t2_c: float) -> float:
    """S at T2: S is proportional to absolute temperature (kT/q times the capacitance ratio)."""
    return np.float64(s1_mv_dec) * _kelvin(t2_c) / _kelvin(t1_c)


def vt_at_v(vt1_v: float, dvtdt_mv_k: float, t1_c: float, t2_c: float) -> float:
    """VT at T2, moved linearly by dVT/dT."""
    return np.float64(vt1_v) + np.float64(dvtdt_mv_k) / 1000.0 * (t2_c - t1_c)


def decades(vt_v: float, s_mv_dec: float) -> float:
    """VT / S: how many decades ID falls from Icc at VG = VT to VG = 0."""
    return np.float64(vt_v) * 1000.0 / np.float64(s_mv_dec)


def ioff_at_a(icc_a: float, vt2_v: float, s2_mv_dec: float) -> float:
    """The paper's equation 2: Ioff = Icc * 10^(-VT/S)."""
    return np.float64(icc_a) * 10.0 ** -decades(vt2_v, s2_mv_dec)


def predict(params: DeviceParams, t2_c: float) -> Prediction:
    """Ioff at T2 from the parameters at T1."""
    s2 = s_at_mv_per_dec(params.s_mv_dec, params.t_c, t2_c)
    vt2 = vt_at_v(params.vt_v, params.dvtdt_mv_k, params.t_c, t2_c)
    ioff2 = ioff_at_a(params.icc_a, vt2, s2)
    ioff1 = params.ioff_a if params.ioff_a is not None else ioff_at_a(params.icc_a, params.vt_v, params.s_mv_dec)
    return Prediction(float(s2), float(vt2), float(decades(vt2, s2)), float(ioff2),
                      float(np.float64(ioff1) / ioff2))
