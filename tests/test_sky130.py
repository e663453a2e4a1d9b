"""The sky130 high-VT pair at the device level: the sweeps' invariants, the tables against direct
operating points, the mechanism sums and the cards' switches, the BSIM4 readers on made-up input,
the kit's loading, and Ioff against a second deck that the test writes itself."""

import concurrent.futures
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fathom_leak import build, device, device_terms, extract, kit as kit_module, mechanism, predict, report, spice, table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CONFIG = ROOT / "config" / "sky130.toml"
FLAVOUR = "hd"
POLARITIES = ("n", "p")
NOMINAL_V = 1.8
LINEAR_V = 0.05
MIDPOINT_SHARE = 0.005   # the project's bound on tables against direct runs at interval midpoints
SUM_SHARE = 1e-3         # the drain current against the sum of its parts
HAND_SHARE = 1e-3        # the sweep's Ioff against the test's own deck

# midpoints of the sweep's 10 mV and 5 C intervals: the first, some inside, and the last of each
# axis (1.97..1.98 V and 120..125 C).
TABLE_VGS_V = (-0.195, -0.105, -0.005, 0.105, 0.255, 0.505, 0.755, 1.005, 1.505, 1.975)
TABLE_TEMPS_C = (-37.5, 22.5, 77.5, 122.5)
TABLE_BIASES = [(vg_v, vd_v, temp_c) for vd_v in (LINEAR_V, NOMINAL_V) for temp_c in TABLE_TEMPS_C for vg_v in TABLE_VGS_V]

MECHANISM_POINTS = [(-40.0, 1.62), (25.0, 1.8), (77.5, 1.7), (125.0, 1.98)]
GATE_QUANTITIES = ("igate", "igs", "igd", "igcs", "igcd", "igb")

# the steps of the sweep (polarity, colder temperature) where Ioff is a listed miss: see
# test_pmos_ioff_at_its_coldest_step.
LISTED_FLAT_STEPS = {("p", -40.0)}


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return build.Project(CONFIG, tmp_path_factory.mktemp("build"))


def both(project, work) -> dict:
    """{polarity: work(polarity)} for the NMOS and the PMOS, at most two ngspice runs at once."""
    with concurrent.futures.ThreadPoolExecutor(min(2, project.runner.workers())) as pool:
        return dict(zip(POLARITIES, pool.map(work, POLARITIES)))


@pytest.fixture(scope="module")
def sweeps(project):
    return both(project, lambda polarity: device.run_sweep(project, FLAVOUR, polarity))


@pytest.fixture(scope="module")
def direct(project, sweeps):
    """Operating points at TABLE_BIASES, one deck per device."""
    return both(project, lambda polarity: device.op_points(project, FLAVOUR, polarity, TABLE_BIASES))


@pytest.fixture(scope="module")
def mechanisms(project):
    return both(project, lambda polarity: device.mechanism_points(project, FLAVOUR, polarity, MECHANISM_POINTS))


def ioff_a(sweep, temp_c, vd_v=NOMINAL_V) -> float:
    return extract.ioff_a(sweep.vgs_v, sweep.data[(vd_v, temp_c)]["id"])


def ioff_steps(sweep) -> list:
    """[(colder temp_c, Ioff there, Ioff one step warmer)] over the sweep's temperatures at 1.8 V."""
    values = [ioff_a(sweep, temp_c) for temp_c in sweep.temps_c]
    return list(zip(sweep.temps_c.tolist(), values, values[1:]))


# the sweeps

def test_sweep_axes_span_the_grid(project, sweeps):
    assert project.nominal_v == NOMINAL_V
    for sweep in sweeps.values():
        assert sweep.temps_c.tolist() == list(np.arange(-40.0, 126.0, 5.0))
        assert sweep.vds_v == (LINEAR_V, 1.62, NOMINAL_V, 1.98)
        assert (sweep.vgs_v[0], sweep.vgs_v[-1]) == (-0.2, 1.98)
        assert 1e-8 < sweep.leff_m < sweep.weff_m < 2e-6


@pytest.mark.parametrize("polarity", POLARITIES)
def test_ioff_falls_as_temperature_falls(sweeps, polarity):
    """Every 5 C step of the sweep at VD = 1.8 V, less the listed ones: Ioff is lower at the colder end."""
    rising = [(cold_c, cold, warm) for cold_c, cold, warm in ioff_steps(sweeps[polarity])
              if not cold < warm and (polarity, cold_c) not in LISTED_FLAT_STEPS]
    assert not rising


def test_pmos_ioff_at_its_coldest_step(sweeps):
    """A listed miss: pfet_01v8_hvt from -35 to -40 C at 1.8 V. Its Ioff is GIDL (1.499 pA, the same
    at every temperature in these cards) and the drain junction (11.8 fA); the channel part falls
    from 0.59 to 0.23 aA, 2.4e-7 of Ioff, below what the drain current read through its source
    resolves (it stands 0.3 to 0.7 aA below the sum of its parts there). Both temperatures read the
    same Ioff to the twelve digits printed."""
    cold_c, cold, warm = ioff_steps(sweeps["p"])[0]
    assert cold_c == -40.0
    if not cold < warm:
        pytest.xfail(f"listed miss: pfet_01v8_hvt Ioff {cold * 1e12:.12f} pA at -40 C, {warm * 1e12:.12f} pA at -35 C, "
                     f"not lower at the colder end")
    assert cold < warm


@pytest.mark.parametrize("polarity", POLARITIES)
def test_vt_rises_as_the_channel_current_falls(sweeps, polarity):
    """Over the sweep's temperatures at 1.8 V: VT and the channel current at VG = 0 move in opposite
    senses at every step."""
    sweep = sweeps[polarity]
    icc = extract.icc_a(sweep.weff_m, sweep.leff_m)
    at_zero = list(sweep.vgs_v).index(0.0)
    vts = [extract.vt_cc_v(sweep.vgs_v, sweep.data[(NOMINAL_V, temp_c)]["id"], icc) for temp_c in sweep.temps_c]
    channel = [sweep.data[(NOMINAL_V, temp_c)]["ids"][at_zero] for temp_c in sweep.temps_c]
    same_sense = [temp_c for temp_c, dvt, dids in zip(sweep.temps_c, np.diff(vts), np.diff(channel)) if not dvt * dids < 0]
    assert not same_sense


@pytest.mark.parametrize("polarity", POLARITIES)
def test_predicted_s_scales_with_kelvin(project, sweeps, polarity):
    """The predictor on the device's own parameters: S at 125 C over S at -40 C is 398.15 / 233.15."""
    params = device_terms.predictor_params(project, FLAVOUR, polarity)
    cold, hot = predict.predict(params, -40.0), predict.predict(params, 125.0)
    assert hot.s_mv_dec / cold.s_mv_dec == pytest.approx(398.15 / 233.15, rel=1e-12)
    assert predict.predict(params, params.t_c).s_mv_dec == pytest.approx(params.s_mv_dec, rel=1e-12)


# the tables

def test_the_table_points_reach_the_last_intervals(sweeps):
    for sweep in sweeps.values():
        assert sweep.vgs_v[-2] < max(TABLE_VGS_V) < sweep.vgs_v[-1]
        assert sweep.temps_c[-2] < max(TABLE_TEMPS_C) < sweep.temps_c[-1]
        assert not set(TABLE_VGS_V) & set(sweep.vgs_v.tolist())
        assert not set(TABLE_TEMPS_C) & set(sweep.temps_c.tolist())


@pytest.mark.parametrize("vd_v", [LINEAR_V, NOMINAL_V])
@pytest.mark.parametrize("polarity", POLARITIES)
def test_tables_against_direct_runs_off_the_grid(sweeps, direct, polarity, vd_v):
    """ID from the table at VG and T halfway between grid points, against an operating point there."""
    lut = table.tables(sweeps[polarity])[vd_v]
    shares = {(vg_v, temp_c): abs(lut.id_a(vg_v, temp_c) / found["id"] - 1)
              for (vg_v, at_v, temp_c), found in zip(TABLE_BIASES, direct[polarity]) if at_v == vd_v}
    assert len(shares) == len(TABLE_VGS_V) * len(TABLE_TEMPS_C)
    worst = max(shares, key=shares.get)
    assert shares[worst] < MIDPOINT_SHARE, f"VG = {worst[0]} V, {worst[1]} C: {shares[worst]:.3%}"


# the mechanisms

@pytest.mark.parametrize("polarity", POLARITIES)
def test_the_drain_current_is_the_sum_of_its_parts(mechanisms, polarity):
    for (temp_c, vdd_v), values in zip(MECHANISM_POINTS, mechanisms[polarity]):
        assert set(values) == set(mechanism.BSIM4.quantities)
        assert values["idrain"] > 0, (temp_c, vdd_v)
        parts = mechanism.drain_parts(values, mechanism.BSIM4)
        assert values["idrain"] == pytest.approx(sum(parts.values()), rel=SUM_SHARE), (temp_c, vdd_v)


@pytest.mark.parametrize("polarity", POLARITIES)
def test_the_gate_reads_exactly_zero(mechanisms, polarity):
    """igcmod = igbmod = 0: no gate current at all. The NMOS card has no GIDL; the PMOS card has."""
    for (temp_c, vdd_v), values in zip(MECHANISM_POINTS, mechanisms[polarity]):
        assert [values[name] for name in GATE_QUANTITIES] == [0.0] * len(GATE_QUANTITIES), (temp_c, vdd_v)
        if polarity == "n":
            assert values["igidl"] == 0.0, (temp_c, vdd_v)
        else:
            assert values["igidl"] > 0, (temp_c, vdd_v)


def test_the_fitted_mechanisms(project):
    fitted = {polarity: device_terms.fitted_of(project, FLAVOUR, polarity) for polarity in POLARITIES}
    assert [name for name, why in fitted["n"].items() if why is None] == ["channel"]
    assert [name for name, why in fitted["p"].items() if why is None] == ["channel", "gidl_gisl"]
    assert "agidl = 0" in fitted["n"]["gidl_gisl"]
    for found in fitted.values():
        assert "igcmod" in found["gate"]


# the BSIM4 readers, without ngspice

# made-up operating-point values, in picoamperes
BSIM4_PARTS_PA = {"id": 10.0, "isub": 0.5, "igidl": 2.0, "igisl": 3.0, "igs": 0.1, "igd": 0.2, "igb": 0.03,
                  "igcs": 0.04, "igcd": 0.05, "ibd": -1.0, "ibs": -0.7}


def test_bsim4_contributions_by_hand():
    """idrain = 10 + 0.5 + 2 - 0.2 - 0.05 + 1 = 13.25; isource = -10 + 3 - 0.1 - 0.04 + 0.7 = -6.44;
    igate = 0.1 + 0.2 + 0.04 + 0.05 + 0.03 = 0.42; ibulk = -0.5 - 2 - 3 - 0.03 - 1 - 0.7 = -7.23."""
    sums = mechanism.terminal_sums(BSIM4_PARTS_PA, family=mechanism.BSIM4)
    assert sums == pytest.approx({"idrain": 13.25, "isource": -6.44, "igate": 0.42, "ibulk": -7.23}, rel=1e-12)
    assert sum(sums.values()) == pytest.approx(0.0, abs=1e-12)
    assert mechanism.drain_parts(BSIM4_PARTS_PA, mechanism.BSIM4) == pytest.approx(
        {"channel": 10.5, "gidl_gisl": 2.0, "gate": -0.25, "junction": 1.0}, rel=1e-12)
    mechanism.check_sum(BSIM4_PARTS_PA | sums, "made-up", family=mechanism.BSIM4)
    with pytest.raises(mechanism.MechanismError, match="source above its drain"):
        mechanism.bsim4_contributions(BSIM4_PARTS_PA, reversed_=True)


@pytest.mark.parametrize("share, fails", [(0.00099, False), (0.00101, True)])
def test_a_bsim4_drain_just_past_its_sum_fails(share, fails):
    """The drain's parts' sizes sum to 10 + 0.5 + 2 + 0.2 + 0.05 + 1 = 13.75 pA."""
    values = BSIM4_PARTS_PA | mechanism.terminal_sums(BSIM4_PARTS_PA, family=mechanism.BSIM4)
    moved = values | {"idrain": values["idrain"] + share * 13.75}
    if fails:
        with pytest.raises(mechanism.MechanismError, match="idrain is .* its mechanisms sum to"):
            mechanism.check_sum(moved, "made-up", family=mechanism.BSIM4)
    else:
        mechanism.check_sum(moved, "made-up", family=mechanism.BSIM4)


def test_reading_signs_by_family():
    """BSIM4: a terminal current is read through its source (-sign x raw), a part as ngspice reports
    it (raw, in the NMOS sense for both polarities). BSIM-CMG: everything is sign x raw."""
    instance = "m.x1.msky130_fd_pr__pfet_01v8_hvt"
    for sign in (1.0, -1.0):
        bsim4 = device.Reading(mechanism.BSIM4, instance, sign)
        assert bsim4.signed("idrain", 2.0) == -sign * 2.0
        assert bsim4.signed("ibulk", -3.0) == sign * 3.0
        assert bsim4.signed("igidl", 2.0) == 2.0
        assert bsim4.signed("ibd", -3.0) == -3.0
        cmg = device.Reading(mechanism.BSIMCMG, "n1", sign)
        assert cmg.signed("ideff", 2.0) == sign * 2.0
        assert cmg.signed("igidl", 2.0) == sign * 2.0
    pmos = device.Reading(mechanism.BSIM4, instance, -1.0)
    assert pmos.vector("idrain") == "i(vdrain)"
    assert pmos.vector("igidl") == f"@{instance}[igidl]"


def test_bsim4_switches_over_two_bins():
    """agidl is the largest |agidl| of the bins, whichever bin holds it."""
    card = CASES / "bsim4_bins.spice"
    for model in ("larger_first", "larger_second"):
        assert mechanism.bsim4_switches(card, model) == {"igcmod": 0.0, "igbmod": 0.0, "agidl": 4e-16, "bins": 2}
    switches = mechanism.bsim4_switches(card, "no_gidl")
    assert switches["agidl"] == 0.0
    fitted = mechanism.bsim4_fitted_mechanisms(switches, junction_areas=False)
    assert fitted["channel"] is None
    assert fitted["gidl_gisl"] == "every one of the card's 2 bins sets agidl = 0"
    assert "igcmod = igbmod = 0" in fitted["gate"]
    assert mechanism.bsim4_fitted_mechanisms(mechanism.bsim4_switches(card, "larger_first"), junction_areas=True) == \
        {"channel": None, "gidl_gisl": None, "gate": fitted["gate"], "junction": None}


@pytest.mark.parametrize("model, message", [
    ("igc_split", r"the bins of igc_split give igcmod as \[0\.0, 1\.0\]"),
    ("igb_twice", r"\.model igb_twice\.2 gives igbmod 2 times"),
    ("agidl_missing", r"\.model agidl_missing\.2 gives agidl 0 times"),
    ("nokit_model", r"no \.model nokit_model\.N"),
])
def test_bad_bsim4_bins_fail(model, message):
    with pytest.raises(mechanism.MechanismError, match=rf"bsim4_bins\.spice: .*{message}"):
        mechanism.bsim4_switches(CASES / "bsim4_bins.spice", model)


def test_a_lib_line_is_followed_to_its_file():
    """`.lib FILE SECTION` reads FILE; the `.lib tt` and `.lib ff` headers inside it name no file."""
    library, models = CASES / "bsim4_library.spice", CASES / "bsim4_library_models.spice"
    for line in (f'.lib "{library}" tt', f".lib '{library}' ff", f".lib {library} tt"):
        assert spice.included_files(line) == [library, models]
    assert spice.included_files(".lib bsim4_library.spice tt", folder=CASES) == [library, models]
    assert spice.included_files(".lib tt\n.lib ff\n.endl ff\n") == []
    assert spice._INCLUDE.findall(library.read_text()) == [("bsim4_library_models.spice", "")] * 2


def test_a_lib_line_to_a_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match=re.escape(f"an included file does not exist: {tmp_path / 'none.spice'}")):
        spice.included_files(f'.lib "{tmp_path / "none.spice"}" tt')
    (tmp_path / "library.spice").write_text(".lib tt\n.include none.spice\n.endl tt\n")
    with pytest.raises(spice.SpiceError, match=re.escape(f"an included file does not exist: {tmp_path / 'none.spice'}")):
        spice.included_files(f'.lib "{tmp_path / "library.spice"}" tt')


def test_the_kit_library_reaches_the_cards(project):
    found = spice.included_files(project.header_text)
    assert project.kit.model_library() in found and project.model_card in found
    assert not [path for path in found if path.name in ("tt", "ff", "ss")]


# the kit

def test_unknown_kit_names_the_known_kits():
    with pytest.raises(kit_module.KitError, match=r"'nokit'.*asap7, sky130"):
        kit_module.load_kit("nokit")


def test_sky130_needs_its_devices():
    devices = build.load_config(CONFIG)["devices"]
    for given in (None, {}):
        with pytest.raises(kit_module.KitError, match=r"sky130 kit needs the configuration's \[devices\]"):
            kit_module.load_kit("sky130", given)
    for polarity in POLARITIES:
        lacking = devices | {polarity: {key: value for key, value in devices[polarity].items() if key != "width_um"}}
        with pytest.raises(kit_module.KitError, match=rf"\[devices\] {polarity}: no width_um$"):
            kit_module.load_kit("sky130", lacking)


def test_sky130_card_models_and_flavour():
    sky130 = kit_module.load_kit("sky130", build.load_config(CONFIG)["devices"])
    assert isinstance(sky130, kit_module.Sky130Kit)
    assert sky130.card_model("n", FLAVOUR) == "nshort_model"
    assert sky130.card_model("p", FLAVOUR) == "phighvt_model"
    for call in (lambda: sky130.card_model("n", "R"), lambda: sky130.device_model("p", "R"),
                 lambda: sky130.nldm_header_path("R", "tt")):
        with pytest.raises(kit_module.KitError, match=r"unknown flavour 'R'; the sky130 kit has hd"):
            call()


# a second simulation

# 0 V and 1.8 V on the four terminals, off: the PMOS with its source, bulk and gate at 1.8 V
HAND_BIAS_V = {"n": {"d": 1.8, "g": 0.0, "s": 0.0, "b": 0.0}, "p": {"d": 0.0, "g": 1.8, "s": 1.8, "b": 1.8}}


def hand_drain_a(folder: Path, devices: dict, polarity: str) -> float:
    """The current into the device's drain from a deck written here, run with ngspice -b."""
    folder.mkdir()
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    entry = devices[polarity]
    bias = HAND_BIAS_V[polarity]
    # .temp: ngspice runs at 27 C unless told
    lines = ["* one device off at 25 C", f'.lib "{library}" tt', ".options gmin=1e-15", ".temp 25",
             *(f"v{node} {node} 0 dc {bias[node]:g}" for node in "dgsb"),
             f"x1 d g s b {entry['model']} l={entry['length_um']:g} w={entry['width_um']:g} nf=1",
             ".control", "op", "print i(vd)", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=300)
    found = re.search(r"^i\(vd\)\s*=\s*(\S+)\s*$", done.stdout, re.M)
    if done.returncode != 0 or not found:
        pytest.fail(f"{folder / 'deck.sp'}: ngspice exited with {done.returncode}, no i(vd):\n"
                    f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    # a source's current runs into its positive node
    return -float(found[1])


def test_ioff_against_a_deck_by_hand(project, sweeps, tmp_path):
    """Ioff at 25 C and 1.8 V from the sweep against a deck written here with the same .lib line and
    gmin; its PMOS sits under 1.8 V sources, where the sweep's deck drives it mirrored."""
    devices = project.config["devices"]
    assert f'.lib "{Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"}" tt' == project.header_text
    by_hand = both(project, lambda polarity: hand_drain_a(tmp_path / polarity, devices, polarity))
    assert by_hand["n"] > 0 > by_hand["p"]
    for polarity in POLARITIES:
        assert ioff_a(sweeps[polarity], 25.0) == pytest.approx(abs(by_hand[polarity]), rel=HAND_SHARE), polarity


def test_the_body_factor_by_hand(project, sweeps):
    """m = S / (kT/q ln 10): kT/q ln 10 = 8.617333e-5 V/K x 298.15 K x 2.302585 = 59.16 mV/dec."""
    assert 1000 * 8.617333e-5 * 298.15 * math.log(10) == pytest.approx(59.16, abs=0.01)
    assert report.THERMAL_S_MV_DEC_25C == pytest.approx(59.16, abs=0.01)
    s_mv_dec = device_terms.predictor_params(project, FLAVOUR, "n").s_mv_dec
    assert s_mv_dec / report.THERMAL_S_MV_DEC_25C == pytest.approx(s_mv_dec / 59.16, rel=0.01 / 59.16)
    assert f"{s_mv_dec / report.THERMAL_S_MV_DEC_25C:.2f}" == f"{s_mv_dec / 59.16:.2f}"
