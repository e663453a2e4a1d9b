"""The predictor against the worked example of "Intrinsic Leakage in Low Power Deep Submicron CMOS
ICs", section IV (equation 2), and extraction plus prediction on the synthetic family built from it."""

import numpy as np
import pytest

from fathom_leak import example, predict
from fathom_leak.predict import DeviceParams

# The example: VT 0.35 V at 1 uA, S 80 mV/dec, -0.8 mV/K and Ioff 42 pA at 25 C.
PAPER = DeviceParams(icc_a=1e-6, vt_v=0.35, s_mv_dec=80.0, dvtdt_mv_k=-0.8, t_c=25.0, ioff_a=42e-12)
# The paper's own arithmetic on its inputs, S in kelvin: the 0 C Ioff before rounding (8.947 pA).
PAPER_IOFF_0C_A = 1e-6 * 10 ** (-0.37 / (0.080 * 273.15 / 298.15))
OFF = "predictor off the paper's worked example"


def test_paper_worked_example_at_0c():
    got = predict.predict(PAPER, 0.0)
    # each figure at the digits the paper prints
    assert round(got.s_mv_dec, 1) == 73.3
    assert round(got.vt_v, 2) == 0.37
    assert round(got.decades, 2) == 5.05
    assert round(got.ioff_a * 1e12, 1) == 8.9
    assert round(got.ratio_to_t1, 1) == 4.7


def test_without_a_measured_ioff_the_ratio_is_against_the_equation_at_t1():
    got = predict.predict(DeviceParams(1e-6, 0.35, 80.0, -0.8, 25.0), 0.0)
    assert got.ratio_to_t1 * got.ioff_a == pytest.approx(1e-6 * 10 ** (-0.35 / 0.08))


@pytest.mark.parametrize("t2_c", [-40.0, 0.0, 25.0, 75.0, 125.0])
def test_s_over_kelvin_is_constant(t2_c):
    s2 = predict.predict(PAPER, t2_c).s_mv_dec
    assert s2 / (t2_c + 273.15) == pytest.approx(80.0 / 298.15, rel=1e-12)


def test_ioff_rises_with_temperature_and_falls_as_vt_rises():
    temps = [-40.0, 0.0, 25.0, 75.0, 125.0]
    ioffs = [predict.predict(PAPER, t).ioff_a for t in temps]
    assert all(np.diff(ioffs) > 0)
    assert predict.ioff_at_a(1e-6, 0.40, 80.0) < predict.ioff_at_a(1e-6, 0.35, 80.0)


def test_below_absolute_zero_fails():
    with pytest.raises(predict.PredictError, match="absolute zero"):
        predict.s_at_mv_per_dec(80.0, 25.0, -274.0)


def test_paper_example_prediction_on_the_synthetic_family():
    got = example.paper_example_prediction()
    ioff = got.prediction.ioff_a
    said = (f"{OFF}: Ioff(0 C) {ioff * 1e12:.4g} pA against {PAPER_IOFF_0C_A * 1e12:.4g} pA (paper 8.9 pA); "
            f"S(0 C) {got.prediction.s_mv_dec:.4g} mV/dec, VT(0 C) {got.prediction.vt_v:.4g} V, "
            f"extracted VT {got.vt_t1_v:.5g} V, S {got.s_t1_mv_dec:.5g} mV/dec, dVT/dT {got.dvtdt_mv_k:.5g} mV/K")
    assert ioff == pytest.approx(PAPER_IOFF_0C_A, rel=0.01), said
    assert ioff == pytest.approx(8.9e-12, rel=0.01), said
    assert got.vt_t1_v == pytest.approx(0.35, abs=1e-6), said
    assert got.s_t1_mv_dec == pytest.approx(80.0, rel=1e-6), said
    assert got.dvtdt_mv_k == pytest.approx(-0.8, rel=1e-3), said
    assert got.dibl_dec_v == pytest.approx(example.DIBL_MV_PER_V / 80.0, rel=1e-6), said
    assert got.ioff_t1_a == pytest.approx(1e-6 * 10 ** (-0.35 / 0.08), rel=1e-6), said
    assert got.s_over_t_spread < 1e-6, said
