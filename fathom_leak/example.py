"""A synthetic ID-VG family built from the worked example of "Intrinsic Leakage in Low Power Deep
Submicron CMOS ICs" (Keshavarzi, Roy, Hawkins; ITC 1997), section IV (Fig. 6 and equation 2), and
the extraction and prediction run on it.

The example: VT = 0.35 V at ID = 1 uA, S = 80 mV/dec and Ioff = 42 pA at room temperature (25 C),
dVT/dT = -0.8 mV/K; at 0 C the paper finds S = 73.3 mV/dec, VT = 0.37 V, 5.05 decades, Ioff = 8.9 pA
and a reduction of 4.7. The curves here are written from those inputs with their own arithmetic
(S scaled in kelvin below, not through predict.py), so that extraction and prediction run on them
are checked against a second calculation.
"""

from __future__ import annotations

import dataclasses

import numpy as np

from fathom_leak import extract, predict

ICC_A = 1e-6            # the example's VT criterion: 1 uA
VT_V = 0.35             # VT at T1, VD = VDD
S_MV_DEC = 80.0         # S at T1
DVTDT_MV_K = -0.8
T1_C = 25.0             # the paper's room temperature
T2_C = 0.0
IOFF_T1_A = 42e-12      # the paper's Ioff at T1, as printed
KELVIN = 273.15

# Bias of the synthetic sweep: that of the device sweeps (VG from -0.2 V up in 10 mV steps, VD at
# 50 mV and at VDD), with ASAP7's nominal VDD and VG up to 1 V.
VG_LOW_V, VG_HIGH_V, VG_STEP_V = -0.2, 1.0, 0.01
VD_LIN_V, VDD_V = 0.05, 0.7
# DIBL as a VT shift per volt of VD (32 mV/V, a short-channel figure): 0.4 decades per volt at
# 25 C, where S = 80 mV/dec. VT_V is the VT at VD = VDD; at VD lin VT is higher by this shift.
DIBL_MV_PER_V = 32.0
# Above VT log10 ID bends over to at most this many decades above Icc (a tanh whose slope and
# curvature match the exponential's at VT, so the cubic near VT reads a smooth curve).
SATURATION_DEC = 1.5
TEMPS_C = (15.0, 20.0, 25.0, 30.0, 35.0)


@dataclasses.dataclass(frozen=True)
class Curves:
    """One temperature of the family: ID over VG at VD lin and at VD = VDD."""

    temp_c: float
    vg_v: np.ndarray
    id_lin_a: np.ndarray
    id_sat_a: np.ndarray


@dataclasses.dataclass(frozen=True)
class ExampleFigures:
    temps_c: tuple
    vts_v: tuple             # VT at Icc, VD = VDD, at each temperature
    vt_method: str           # the interpolation VT at T1 used
    vt_t1_v: float
    s_t1_mv_dec: float
    s_over_t_spread: float   # (max - min) / mean of S/T in kelvin over the temperatures
    dvtdt_mv_k: float
    dibl_dec_v: float        # at T1
    ioff_t1_a: float         # ID at VG = 0, VD = VDD, at T1
    prediction: predict.Prediction


def synthetic_s_mv_dec(temp_c: float) -> float:
    return S_MV_DEC * (temp_c + KELVIN) / (T1_C + KELVIN)


def synthetic_vt_v(temp_c: float, vd_v: float) -> float:
    return VT_V + DVTDT_MV_K / 1000.0 * (temp_c - T1_C) + DIBL_MV_PER_V / 1000.0 * (VDD_V - vd_v)


def sweep_vg_v() -> np.ndarray:
    count = int(round((VG_HIGH_V - VG_LOW_V) / VG_STEP_V)) + 1
    # rounded so that the grid holds 0 V and 0.35 V exactly, as a deck's sweep prints them
    return np.round(VG_LOW_V + VG_STEP_V * np.arange(count), 9)


def synthetic_id_a(vg_v: np.ndarray, temp_c: float, vd_v: float) -> np.ndarray:
    """Icc * 10^((VG - VT) / S) up to VT, the paper's weak-inversion law; a saturating bend above."""
    over_dec = (vg_v - synthetic_vt_v(temp_c, vd_v)) * 1000.0 / synthetic_s_mv_dec(temp_c)
    bent = SATURATION_DEC * np.tanh(np.maximum(over_dec, 0.0) / SATURATION_DEC)
    return ICC_A * 10.0 ** np.where(over_dec <= 0, over_dec, bent)


def paper_example_sweep(temps_c=TEMPS_C) -> dict:
    """{temp_c: Curves} over VG -0.2..1.0 V in 10 mV steps, at VD lin and VD = VDD."""
    vg = sweep_vg_v()
    return {float(t): Curves(float(t), vg, synthetic_id_a(vg, t, VD_LIN_V), synthetic_id_a(vg, t, VDD_V))
            for t in temps_c}


def paper_example_prediction(temps_c=TEMPS_C) -> ExampleFigures:
    """Extraction on the synthetic family (VT at Icc, S, Ioff, DIBL at T1; dVT/dT over the
    temperatures), then Ioff predicted from T1 = 25 C to T2 = 0 C."""
    if T1_C not in temps_c:
        raise extract.ExtractError(f"the temperatures {temps_c} must hold T1 = {T1_C} C")
    family = paper_example_sweep(temps_c)
    readings = {t: extract.crossing(c.vg_v, c.id_sat_a, ICC_A) for t, c in family.items()}
    slopes = {t: extract.s_mv_per_dec(c.vg_v, c.id_sat_a, readings[t].vg_v) for t, c in family.items()}
    s_over_t = np.array([slopes[t] / (t + KELVIN) for t in family])
    temps = tuple(family)
    vts = tuple(readings[t].vg_v for t in temps)
    dvtdt = extract.dvt_dt_mv_per_k(temps, vts)
    at_t1 = family[T1_C]
    vt1 = readings[T1_C].vg_v
    ioff1 = extract.ioff_a(at_t1.vg_v, at_t1.id_sat_a)
    dibl = extract.dibl_dec_per_v(at_t1.vg_v, at_t1.id_lin_a, at_t1.id_sat_a, vt1, vd_sat_v=VDD_V, vd_lin_v=VD_LIN_V)
    params = predict.DeviceParams(ICC_A, vt1, slopes[T1_C], dvtdt, T1_C, ioff1)
    return ExampleFigures(temps, vts, readings[T1_C].method, vt1, slopes[T1_C],
                          float((s_over_t.max() - s_over_t.min()) / s_over_t.mean()),
                          dvtdt, dibl, ioff1, predict.predict(params, T2_C))
