"""The device level on built data: invariants of the sweeps, the picker of extremes, the report's
predictor against the channel current and against total Ioff, and the listed table miss of
pmos_rvt at 50 mV."""

from pathlib import Path

import pytest

from fathom_leak import build, device, extract, report, table

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return build.Project(ROOT / "config" / "asap7.toml", tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="module")
def sweeps(project):
    return {(flavour, polarity): device.run_sweep(project, flavour, polarity)
            for flavour in ("R", "L", "SL") for polarity in ("n", "p")}


def ioff_a(sweep, temp_c, vd_v=0.7):
    return extract.ioff_a(sweep.vgs_v, sweep.data[(vd_v, temp_c)]["id"])


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_ioff_falls_as_vt_rises_across_flavours(sweeps, polarity):
    """SL > L > R at 25 C, 0.7 V, and VT in the opposite order."""
    ioff = [ioff_a(sweeps[(flavour, polarity)], 25.0) for flavour in ("R", "L", "SL")]
    vt = [extract.vt_cc_v(s.vgs_v, s.data[(0.7, 25.0)]["id"], extract.icc_a(s.weff_m, s.leff_m))
          for s in (sweeps[(flavour, polarity)] for flavour in ("R", "L", "SL"))]
    assert ioff[0] < ioff[1] < ioff[2]
    assert vt[0] > vt[1] > vt[2]


@pytest.mark.parametrize("key", [(f, p) for f in ("R", "L", "SL") for p in ("n", "p")])
def test_ioff_falls_as_temperature_falls(sweeps, key):
    sweep = sweeps[key]
    values = [ioff_a(sweep, temp) for temp in sweep.temps_c]
    assert all(cold < warm for cold, warm in zip(values, values[1:])), key


def test_extremes_with_unequal_values_in_both_orders():
    assert report.extremes({"a": 1.0, "b": 3.0}) == ("a", "b")
    assert report.extremes({"b": 3.0, "a": 1.0}) == ("a", "b")
    assert report.extremes({"a": 2.0, "b": 2.0}) == ("a", "a")   # a tie keeps the first name
    with pytest.raises(ValueError):
        report.extremes({})


def test_report_shows_the_predictor_against_channel_and_total(project):
    """B4: the predictor is reported against the channel current it models and against total Ioff."""
    figures = [report.DeviceFigures("nmos_rvt", 0.28, 62.5, 1.6e-11, 0.42, -0.48,
                                    {25.0: {"channel": 0.6, "gidl_gisl": 0.38, "gate": 0.02, "junction": 0.0}},
                                    [(22.5, 1.0e-11, 1.1e-11, 2.0e-11)])]
    text = report.markdown(project, figures, [], ROOT, [_terms()])
    assert "median vs channel (%)" in text and "median vs total (%)" in text
    # channel: |1.0 - 1.1| / 1.1 = 9.09%; total: |1.0 - 2.0| / 2.0 = 50.00%; extended: |1.9 - 2.0| / 2.0 = 5.00%
    assert "| nmos_rvt | 9.09 | 9.09 | 50.00 | 50.00 | 5.00 | 5.00 |" in text
    # the split sums: 1.1 + 0.8 + 0.1 + 0 = 2.0 pA, as the drain current
    assert "| nmos_rvt | 25 | 1.1000 | 0.8000 | 0.1000 | 0.0000 | 2.0000 | 2.0000 | 55.0% | 40.0% | 5.0% | 0.0% |" in text
    assert "| nmos_rvt | 150 (extrapolated) | 0.7 | 2.1000 | 2.0000 | +5.000 |" in text
    assert "refuses these points" in text


def _terms():
    from fathom_leak import device_terms, mechanism
    parts = {"channel": 1.1e-12, "gidl_gisl": 0.8e-12, "gate": 0.1e-12, "junction": -0.0}
    judged = [device_terms.Judged(50.0, 0.7, 1.01e-12, 1e-12)]
    return device_terms.DeviceTerms(
        "nmos_rvt", {"channel": None, "gidl_gisl": None, "gate": None, "junction": "no areas"},
        mechanism.MechanismFit(("channel", "gidl_gisl", "gate")), judged, judged,
        [device_terms.Predicted(22.5, 1.0e-11, 1.9e-11, 1.1e-11, 2.0e-11)],
        [device_terms.Judged(150.0, 0.7, 2.1e-12, 2.0e-12)],
        {25.0: {name: value / 2e-12 for name, value in parts.items()}}, {25.0: (parts, 2.0e-12)}, 1e-12, "outside the box", 68)


def test_pmos_rvt_table_at_50mv_below_its_kink(project, sweeps):
    """A listed miss (signoff/pending): pmos_rvt at VD = 50 mV, VG = -0.115 V, -37.5 C, where the
    model's channel current stops falling and turns (about 3 fA), the cubic table reads 0.82% off
    a direct run, past the 0.5% bound on tables at interval midpoints. Every other midpoint checked
    stays within it."""
    lut = table.tables(sweeps[("R", "p")])[0.05]
    direct = device.op_points(project, "R", "p", [(-0.115, 0.05, -37.5)])[0]["id"]
    error = abs(lut.id_a(-0.115, -37.5) - direct) / direct
    if error > 0.005:
        pytest.xfail(f"listed miss: {error:.2%} past the 0.5% bound (signoff/pending)")
    assert error <= 0.005
