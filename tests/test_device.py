"""Device sweeps: the CSV and wrdata readers on bad input, the mechanism sums at every point, a real
ASAP7 sweep's invariants, and its tables against direct ngspice operating points halfway between
the grid's points."""

from pathlib import Path

import numpy as np
import pytest

from fathom_leak import build, device, mechanism, table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MIDPOINT_SHARE = 0.005   # tables against direct runs at interval midpoints, within 0.5%


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return build.Project(ROOT / "config" / "asap7.toml", tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="module")
def nmos_rvt(project):
    return device.run_sweep(project, "R", "n")


def test_small_sweep_reads_and_writes_back(tmp_path):
    sweep = device.read_csv(CASES / "device_sweep_small.csv")
    assert (sweep.flavour, sweep.polarity, sweep.corner) == ("R", "n", "tt")
    assert sweep.vds_v == (0.05, 0.7)
    assert sweep.temps_c.tolist() == [25.0, 30.0]
    assert sweep.vgs_v.tolist() == [0.0, 0.01, 0.02]
    assert (sweep.weff_m, sweep.leff_m) == (7.05e-08, 2.5e-08)
    assert sweep.data[(0.7, 30.0)]["id"].tolist() == [2.29e-11, 3.018356574478e-11, 4.030404753012e-11]
    device.write_csv(sweep, tmp_path / "again.csv")
    again = device.read_csv(tmp_path / "again.csv")
    for key, columns in sweep.data.items():
        for column in device.COLUMNS:
            assert again.data[key][column].tolist() == columns[column].tolist()


@pytest.mark.parametrize("case, message", [
    ("device_sweep_missing_column.csv", r"device_sweep_missing_column\.csv:7: the header lacks column\(s\) igd"),
    ("device_sweep_vg_not_monotonic.csv", r"device_sweep_vg_not_monotonic\.csv:16: VG = 0\.01 V does not rise after 0\.02 V"),
    ("device_sweep_nan.csv", r"device_sweep_nan\.csv:12: id is nan"),
    ("device_sweep_garbled.csv", r"device_sweep_garbled\.csv:18: ids = '1\.87e-1l' is not a number"),
])
def test_bad_sweep_csv_fails_naming_file_and_line(case, message):
    with pytest.raises(device.DeviceError, match=message):
        device.read_csv(CASES / case)


VGS_3 = np.array([-0.2, -0.19, -0.18])
NMOS_READING = device.Reading(mechanism.BSIMCMG, "n1", 1.0)
PMOS_READING = device.Reading(mechanism.BSIMCMG, "n1", -1.0)


def test_wrdata_gives_magnitudes_on_the_asked_axis():
    found = device.read_wrdata(CASES / "device_wrdata_good.dat", NMOS_READING, VGS_3, "deck.sp", 0.05, -40.0)
    assert found["igs"][0] == 1.19939905723e-14   # written negative: a magnitude
    assert found["ijdb"].tolist() == [0.0, 0.0, 0.0]
    with pytest.raises(device.DeviceError, match="deck.sp: device_wrdata_good.dat: the swept VG is not the axis"):
        device.read_wrdata(CASES / "device_wrdata_good.dat", PMOS_READING, VGS_3, "deck.sp", 0.05, -40.0)
    with pytest.raises(device.DeviceError, match=r"deck.sp: device_wrdata_good.dat holds \(3, 18\) values, expected 4"):
        device.read_wrdata(CASES / "device_wrdata_good.dat", NMOS_READING, np.append(VGS_3, -0.17), "deck.sp", 0.05, -40.0)


def test_mirrored_wrdata_gives_the_same_magnitudes(tmp_path):
    """A PMOS block: every value negated, read with the mirror's sign, sums and reads as the NMOS."""
    lines = (CASES / "device_wrdata_good.dat").read_text().splitlines()
    negated = [" ".join(f"{-float(word):.12e}" for word in line.split()) for line in lines[1:]]
    (tmp_path / "mirrored.dat").write_text("\n".join([lines[0], *negated]) + "\n")
    mirrored = device.read_wrdata(tmp_path / "mirrored.dat", PMOS_READING, VGS_3, "deck.sp", 0.05, -40.0)
    plain = device.read_wrdata(CASES / "device_wrdata_good.dat", NMOS_READING, VGS_3, "deck.sp", 0.05, -40.0)
    for column in device.COLUMNS:
        assert mirrored[column].tolist() == plain[column].tolist()


@pytest.mark.parametrize("case, message", [
    ("device_wrdata_missing_column.dat", r"deck.sp: device_wrdata_missing_column.dat has columns .*, expected"),
    ("device_wrdata_nan.dat", r"deck.sp: device_wrdata_nan.dat: a value is not finite at VG = -0.19 V"),
    ("device_wrdata_absent.dat", r"deck.sp: the run wrote no device_wrdata_absent.dat"),
    ("device_wrdata_ideff_off_0p2pct.dat", r"deck.sp: device_wrdata_ideff_off_0p2pct.dat: VD = 0.05 V, T = -40 C, "
                                           r"VG = -0.19 V: ideff is 1.77236e-14 A and its mechanisms sum to 1.76882e-14 A"),
])
def test_bad_wrdata_fails_naming_the_deck(case, message):
    with pytest.raises(device.DeviceError, match=message):
        device.read_wrdata(CASES / case, NMOS_READING, VGS_3, "deck.sp", 0.05, -40.0)


def test_wrdata_within_the_mechanism_sum_share_passes():
    """ideff 0.05% off the sum of its mechanisms, within the 0.1% that check_sum allows."""
    found = device.read_wrdata(CASES / "device_wrdata_ideff_off_0p05pct.dat", NMOS_READING, VGS_3, "deck.sp", 0.05, -40.0)
    assert found["id"][1] == pytest.approx(1.768823625498e-14 * 1.0005, rel=1e-12)


def test_sweep_csv_without_junction_columns_fails(tmp_path):
    lines = (CASES / "device_sweep_small.csv").read_text().splitlines()
    old = [line if line.startswith("#") else line.rsplit(",", 2)[0] for line in lines]
    (tmp_path / "old.csv").write_text("\n".join(old) + "\n")
    with pytest.raises(device.DeviceError, match=r"old\.csv:7: the header lacks column\(s\) ijsb, ijdb"):
        device.read_csv(tmp_path / "old.csv")


def test_a_deck_that_fails_is_an_error_naming_it(project):
    """A model the kit does not hold: ngspice's error, with the deck's path."""
    temps_c, vds_v, vgs_v = np.array([25.0]), (0.7,), device.vgs_v_up_to(0.0)
    deck, pairs = device.sweep_deck(project, "R", "n", temps_c, vds_v, vgs_v)
    broken = deck.__class__("broken", deck.text.replace("nmos_rvt L=", "nmos_none L="))
    asked = device.Sweep("R", "n", "tt", temps_c, vds_v, vgs_v, 0.0, 0.0, {})
    with pytest.raises(device.DeviceError, match=r"broken-\w+/deck\.sp"):
        device.run_sweep_deck(project, broken, asked, pairs)


# a real sweep

def test_sweep_axes_span_the_grid(project, nmos_rvt):
    assert nmos_rvt.temps_c.tolist() == list(np.arange(-40.0, 126.0, 5.0))
    assert nmos_rvt.vds_v == (0.05, 0.63, 0.7, 0.77)
    assert (nmos_rvt.vgs_v[0], nmos_rvt.vgs_v[-1], len(nmos_rvt.vgs_v)) == (-0.2, 0.77, 98)
    assert 1e-9 < nmos_rvt.leff_m < nmos_rvt.weff_m < 1e-6
    assert device.read_csv(device.device_csv_path(project, "R", "n")).data[(0.63, 85.0)]["igidl"].tolist() == \
        nmos_rvt.data[(0.63, 85.0)]["igidl"].tolist()


def test_id_rises_with_vg_in_weak_inversion(nmos_rvt):
    """Where the channel carries at least 90% of ID and ID is below the constant-current VT's Icc."""
    icc_a = 100e-9 * nmos_rvt.weff_m / nmos_rvt.leff_m
    for (vd_v, temp_c), columns in nmos_rvt.data.items():
        weak = (columns["ids"] >= 0.9 * columns["id"]) & (columns["id"] < icc_a)
        assert weak.sum() >= 10, (vd_v, temp_c)
        assert np.all(np.diff(columns["id"][weak]) > 0), (vd_v, temp_c)


def test_ioff_rises_with_temperature(nmos_rvt):
    at_zero = list(nmos_rvt.vgs_v).index(0.0)
    ioff = [nmos_rvt.data[(0.7, temp_c)]["id"][at_zero] for temp_c in nmos_rvt.temps_c]
    assert np.all(np.diff(ioff) > 0)


@pytest.mark.parametrize("flavour, polarity", [("R", "n"), ("R", "p")])
def test_direct_ioff_equals_the_sweep_at_its_points(project, nmos_rvt, flavour, polarity):
    """The dc sweep's vectors are the operating point's: both ways read the same model values."""
    sweep = nmos_rvt if polarity == "n" else device.run_sweep(project, flavour, polarity)
    at_zero = list(sweep.vgs_v).index(0.0)
    points = [(-40.0, 0.63), (25.0, 0.7), (125.0, 0.77)]
    for (temp_c, vdd_v), direct in zip(points, device.ioff_points(project, flavour, polarity, points)):
        for column in device.COLUMNS:
            assert direct[column] == pytest.approx(sweep.data[(vdd_v, temp_c)][column][at_zero], rel=1e-6, abs=1e-24)
        assert direct["id"] > 0


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_mechanism_points_sum_to_the_drain_current(project, polarity):
    """nmos_rvt and pmos_rvt off at -40 C, 0.7 V: IDEFF = IDS + IGIDL - IGD - IGCD within 0.1%, the
    drain current positive after the mirror, and no junction current (the netlist gives no areas)."""
    found, = device.mechanism_points(project, "R", polarity, [(-40.0, 0.7)])
    assert set(found) == set(mechanism.QUANTITIES)
    assert found["ideff"] > 0
    assert found["ideff"] == pytest.approx(found["ids"] + found["igidl"] - found["igd"] - found["igcd"], rel=1e-3)
    assert (found["ijsb"], found["ijdb"], found["idsgen"], found["iii"]) == (0.0, 0.0, 0.0, 0.0)
    assert sum(mechanism.drain_shares(found).values()) == pytest.approx(1.0)


def test_mechanism_points_match_the_sweep_at_vg_zero(project, nmos_rvt):
    """The signed operating point and the sweep's magnitudes read the same model values."""
    at_zero = list(nmos_rvt.vgs_v).index(0.0)
    found, = device.mechanism_points(project, "R", "n", [(25.0, 0.7)])
    for column in device.COLUMNS:
        assert abs(found[mechanism.BSIMCMG.columns[column]]) == pytest.approx(nmos_rvt.data[(0.7, 25.0)][column][at_zero],
                                                                   rel=1e-6, abs=1e-24)


def test_midpoints_against_direct_runs(project, nmos_rvt):
    """B2: nmos_rvt at VD = 0.7 V, VG and T halfway between grid points (2.5 C off the 5 C steps),
    against an operating point at that VG and T."""
    grid = table.tables(nmos_rvt)[0.7]
    vgs_v = [-0.195, -0.105, -0.005, 0.105, 0.255, 0.505, 0.765]
    temps_c = [-37.5, 22.5, 77.5, 122.5]
    biases = [(vg_v, 0.7, temp_c) for temp_c in temps_c for vg_v in vgs_v]
    direct = device.op_points(project, "R", "n", biases)
    shares = [abs(grid.id_a(vg_v, temp_c) / found["id"] - 1) for (vg_v, _, temp_c), found in zip(biases, direct)]
    assert max(shares) < MIDPOINT_SHARE
