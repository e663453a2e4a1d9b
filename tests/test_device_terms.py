"""The mechanism terms on the devices: the extended predictor and an extrapolated point by hand, and
nmos_rvt's figures from its own operating points."""

import math

import numpy as np
import pytest

from fathom_leak import build, device, device_terms, mechanism, predict

ROOT = build.ROOT


@pytest.fixture(scope="module")
def project():
    return build.Project(ROOT / "config" / "asap7.toml", ROOT / "build")


def _fit():
    fit = mechanism.MechanismFit(("channel", "gidl_gisl", "gate"))
    fit.coefficients = {"channel": np.array([-9.0, 2.0, -1500.0, 100.0]), "gidl_gisl": np.array([-14.0, 3.0, -0.2, 0.001]),
                        "gate": np.array([-15.0, 1.5, 2.0, 2.5])}
    return fit


def test_extended_predictor_by_hand():
    """From 25 C to 85 C at 0.7 V: the paper's channel current, GIDL carried by 10^(0.001 x 60 K) and
    the gate current by (358.15 / 298.15)^2.5."""
    params = predict.DeviceParams(1e-6, 0.3, 65.0, -0.5, 25.0)
    reference = {"channel": 9e-12, "gidl_gisl": 6e-12, "gate": 0.3e-12, "junction": 0.0}
    s2 = 65.0 * 358.15 / 298.15
    vt2 = 0.3 - 0.5e-3 * 60.0
    by_hand = 1e-6 * 10 ** (-vt2 / (s2 / 1000.0)) + 6e-12 * 10 ** (0.001 * 60.0) + 0.3e-12 * (358.15 / 298.15) ** 2.5
    got = device_terms.extended_ioff_a(params, _fit(), reference, 85.0, 0.7)
    assert got == pytest.approx(by_hand, rel=1e-9)


def test_an_extrapolated_point_by_hand():
    t_k, v = 150.0 + 273.15, 0.77
    by_hand = (10 ** (-9.0 + 2.0 * math.log10(t_k) - 1500.0 / t_k + 100.0 * v / t_k)
               + 10 ** (-14.0 + 3.0 * v - 0.2 / v + 0.001 * t_k)
               + 10 ** (-15.0 + 1.5 * v + 2.0 * math.log10(v) + 2.5 * math.log10(t_k)))
    row = device_terms.Judged(150.0, v, float(_fit().ioff_a(150.0, v)[0]), by_hand * 1.02)
    assert row.error_pct == pytest.approx(100 * (1 / 1.02 - 1), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    rows = [device_terms.Judged(0.0, 0.7, 1.02e-10, 1e-10), device_terms.Judged(0.0, 0.7, 1.04e-10, 1e-10)][::order]
    assert device_terms.worst(rows, lambda row: row.ratio).predicted_a == 1.04e-10
    with pytest.raises(mechanism.MechanismError):
        device_terms.worst([], lambda row: row.ratio)


def test_nmos_rvt_figures_from_its_operating_points(project):
    terms = device_terms.device_terms(project, "R", "n")
    assert terms.fit.mechanisms == ("channel", "gidl_gisl", "gate")
    assert terms.worst_heldout().ratio <= 1
    assert terms.largest_mismatch <= mechanism.SUM_SHARE

    # an extrapolated point: the direct drain current is its operating point's own sum of parts
    row = next(row for row in terms.extrapolated if row.temp_c == 150.0 and row.vdd_v == 0.7)
    values = device.mechanism_points(project, "R", "n", [(150.0, 0.7)])[0]
    assert row.direct_a == pytest.approx(values["ids"] + values["igidl"] - values["igd"] - values["igcd"], rel=1e-9)

    # the extended predictor at -37.5 C by hand from 25 C: the paper's channel current plus GIDL
    # and gate currents at 25 C, each scaled by its term's ratio
    params = device_terms.predictor_params(project, "R", "n")
    at_25 = device.mechanism_points(project, "R", "n", [(25.0, 0.7)])[0]
    t1, t2 = 298.15, 235.65
    channel = params.icc_a * 10 ** (-(params.vt_v + params.dvtdt_mv_k * 1e-3 * (t2 - t1)) / (params.s_mv_dec * t2 / t1 / 1000.0))
    gidl = at_25["igidl"] * 10 ** (terms.fit.coefficients["gidl_gisl"][3] * (t2 - t1))
    gate = (-at_25["igd"] - at_25["igcd"]) * (t2 / t1) ** terms.fit.coefficients["gate"][3]
    first = terms.predicted[0]
    assert first.temp_c == -37.5
    assert first.extended_a == pytest.approx(channel + gidl + gate, rel=1e-6)
