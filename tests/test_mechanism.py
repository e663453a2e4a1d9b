"""The mechanism split of a device's currents, the card's switches, the mechanism terms and their bound."""

import math

import numpy as np
import pytest

from fathom_leak import build, mechanism

ROOT = build.ROOT

# nmos_rvt at VG = 0, VD = 0.7 V, -40 C, as ngspice 45 printed its operating point (signed, amperes)
NMOS_RVT_COLD = {"ideff": 6.247400582511e-12, "iseff": -1.50273880260e-13, "igtot": -1.83632855369e-13,
                 "isub": -5.91349384688e-12, "ids": 1.502738802806e-13, "idsgen": 0.0, "iii": 0.0,
                 "igidl": 5.913493846881e-12, "igisl": 0.0, "igs": -5.12561229074e-30, "igd": -1.83632855329e-13,
                 "igcs": -2.00921060007e-23, "igcd": -2.00428859533e-23, "ijsb": 0.0, "ijdb": 0.0, "igbacc": 0.0,
                 "igbinv": 0.0}


def test_the_drain_current_by_hand():
    """ideff = ids + igidl - igd - igcd: 0.1503 + 5.9135 + 0.1836 pA = 6.2474 pA, GIDL 94.7%."""
    parts = mechanism.drain_parts(NMOS_RVT_COLD)
    assert parts["channel"] == pytest.approx(0.1502738802806e-12, rel=1e-12)
    assert parts["gate"] == pytest.approx(0.183632855329e-12 + 2.00428859533e-23, rel=1e-12)
    assert sum(parts.values()) == pytest.approx(NMOS_RVT_COLD["ideff"], rel=1e-9)
    assert mechanism.drain_shares(NMOS_RVT_COLD)["gidl_gisl"] == pytest.approx(5.913493846881 / 6.247400582511, rel=1e-9)
    mechanism.check_sum(NMOS_RVT_COLD, "nmos_rvt")


@pytest.mark.parametrize("share, fails", [(0.00099, False), (0.00101, True)])
def test_a_terminal_just_past_its_sum_fails(share, fails):
    """The drain's mechanisms' sizes sum to 6.2474 pA; ideff may stand 0.1% of that away."""
    size = sum(abs(NMOS_RVT_COLD[name]) for name in ("ids", "idsgen", "iii", "igidl", "igd", "igcd", "ijdb"))
    moved = NMOS_RVT_COLD | {"ideff": NMOS_RVT_COLD["ideff"] + share * size}
    if fails:
        with pytest.raises(mechanism.MechanismError, match="ideff is .* its mechanisms sum to"):
            mechanism.check_sum(moved, "nmos_rvt")
    else:
        mechanism.check_sum(moved, "nmos_rvt")


def test_a_missing_or_garbled_quantity_fails():
    with pytest.raises(mechanism.MechanismError, match="no value for ijdb"):
        mechanism.check_sum({name: value for name, value in NMOS_RVT_COLD.items() if name != "ijdb"}, "x")
    with pytest.raises(mechanism.MechanismError, match="igd is nan"):
        mechanism.check_sum(NMOS_RVT_COLD | {"igd": math.nan}, "x")


def test_the_kit_cards_switches():
    """ASAP7: gate-to-channel tunnelling on, impact ionisation and gate-to-bulk off."""
    card = build.Project(ROOT / "config" / "asap7.toml", ROOT / "build").model_card
    for model in ("nmos_rvt", "pmos_slvt"):
        switches = mechanism.card_switches(card, model)
        assert (switches["igcmod"], switches["iimod"], switches["igbmod"], switches["bulkmod"]) == (1, 0, 0, 1)
    fitted = mechanism.fitted_mechanisms(switches, junction_areas=False)
    assert fitted["channel"] is None and fitted["gate"] is None and "junction areas" in fitted["junction"]
    assert "igcmod = 0" in mechanism.fitted_mechanisms(switches | {"igcmod": 0}, True)["gate"]
    with pytest.raises(mechanism.MechanismError, match="no .model nokit_rvt"):
        mechanism.card_switches(card, "nokit_rvt")


def test_a_mechanism_that_never_rises_is_not_fitted():
    parts = {"channel": [1e-12, 2e-12], "gidl_gisl": [0.0, 3e-48], "gate": [1e-14, 1e-14], "junction": [0.0, 0.0]}
    fitted = mechanism.negligible(parts, {"channel": None, "gidl_gisl": None, "gate": None, "junction": "no areas"})
    assert fitted["channel"] is None and fitted["gate"] is None and fitted["junction"] == "no areas"
    assert fitted["gidl_gisl"].startswith("at most")


def _synthetic(temps_c, vdds_v):
    """Three currents of the terms' own forms, with known coefficients."""
    t = np.asarray(temps_c) + 273.15
    v = np.asarray(vdds_v)
    channel = 10 ** (-9.0 + 2.0 * np.log10(t) - 1500.0 / t + 100.0 * v / t)
    gidl = 10 ** (-14.0 + 3.0 * v - 0.2 / v + 0.001 * t)
    gate = 10 ** (-15.0 + 1.5 * v + 2.0 * np.log10(v) + 2.5 * np.log10(t))
    return {"channel": channel, "gidl_gisl": gidl, "gate": gate}


def test_the_terms_recover_their_own_forms_and_one_point_by_hand():
    rng = np.random.default_rng(7)
    temps, vdds = rng.uniform(-40, 125, 40), rng.uniform(0.63, 0.77, 40)
    fit = mechanism.MechanismFit(("channel", "gidl_gisl", "gate")).fit(temps, vdds, _synthetic(temps, vdds))
    t_k, v = 87.0 + 273.15, 0.71
    by_hand = (10 ** (-9.0 + 2.0 * math.log10(t_k) - 1500.0 / t_k + 100.0 * v / t_k)
               + 10 ** (-14.0 + 3.0 * v - 0.2 / v + 0.001 * t_k)
               + 10 ** (-15.0 + 1.5 * v + 2.0 * math.log10(v) + 2.5 * math.log10(t_k)))
    assert float(fit.ioff_a(87.0, 0.71)[0]) == pytest.approx(by_hand, rel=1e-9)
    assert fit.coefficients["gate"][3] == pytest.approx(2.5, rel=1e-9)


def test_a_training_point_with_no_current_fails():
    parts = _synthetic([0.0, 50.0, 100.0, 120.0, -30.0], [0.65, 0.7, 0.75, 0.77, 0.63])
    parts["gate"][2] = 0.0
    with pytest.raises(mechanism.MechanismError, match="gate current is not above zero"):
        mechanism.MechanismFit(("channel", "gate")).fit([0.0, 50.0, 100.0, 120.0, -30.0], [0.65, 0.7, 0.75, 0.77, 0.63], parts)


@pytest.mark.parametrize("error, passes", [(0.9999, True), (1.0001, False)])
def test_the_heldout_bound_just_past_its_limit(error, passes):
    """At 100 pA the bound is 5% (5 pA); at 0.1 pA and 0.7 V the floor 1 pW / VDD (1.4286 pA) binds."""
    assert (mechanism.current_ratio(100e-12 + error * 5e-12, 100e-12, 0.7) <= 1) is passes
    assert (mechanism.current_ratio(0.1e-12 - error * 1e-12 / 0.7, 0.1e-12, 0.7) <= 1) is passes
    with pytest.raises(mechanism.MechanismError):
        mechanism.current_ratio(1e-12, 0.0, 0.7)
