"""A device's off current by mechanism, from the model's own operating point, and the mechanism
terms fitted on it.

BSIM-CMG (bulkmod = 1, drain above source) writes each terminal current as a sum of mechanisms:

    IDEFF = IDS + IDSGEN + III + IGIDL - IGD - IGCD + IJDB
    ISEFF = -IDS - IDSGEN - IGS - IGCS + IGISL + IJSB
    IGTOT = IGS + IGD + IGCS + IGCD + IGBACC + IGBINV
    ISUB  = -III - IGIDL - IGISL - IJSB - IJDB - IGBINV - IGBACC

so the junction current is IJSB + IJDB, never ISUB less GIDL (ISUB holds GIDL, GISL, impact
ionisation and gate-to-bulk tunnelling as well). Ioff is the drain current IDEFF, and its parts are
the channel (IDS + IDSGEN), GIDL (IGIDL), gate tunnelling (-IGD - IGCD) and the junction (IJDB).

BSIM4 in ngspice gives no terminal currents, so the device decks read them through the sources that
drive each terminal (IDRAIN, IGATE, ISOURCE, IBULK, into the device), and its parts are ID (the
channel), ISUB (impact ionisation), IGIDL, IGISL, the gate currents and the junction diodes IBD and
IBS (bulk to drain and bulk to source):

    IDRAIN  = ID + ISUB + IGIDL - IGD - IGCD - IBD
    ISOURCE = -ID + IGISL - IGS - IGCS - IBS
    IGATE   = IGS + IGD + IGCS + IGCD + IGB
    IBULK   = -ISUB - IGIDL - IGISL - IGB + IBD + IBS

ngspice reports a BSIM4 PMOS's parts in the NMOS sense (its off current reads positive), so only
the terminal currents change sign with the polarity.
"""

from __future__ import annotations

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

# operating-point quantities, as ngspice names them on a BSIM-CMG instance
TERMINALS = ("ideff", "iseff", "igtot", "isub")
PARTS = ("ids", "idsgen", "iii", "igidl", "igisl", "igs", "igd", "igcs", "igcd", "ijsb", "ijdb", "igbacc", "igbinv")
QUANTITIES = TERMINALS + PARTS
MECHANISMS = ("channel", "gidl_gisl", "gate", "junction")
SUM_SHARE = 1e-3          # each terminal current against the sum of its mechanisms

# a BSIM4 instance: terminal currents through the driving sources, parts from the operating point
BSIM4_TERMINALS = ("idrain", "isource", "igate", "ibulk")
BSIM4_PARTS = ("id", "isub", "igidl", "igisl", "igs", "igd", "igb", "igcs", "igcd", "ibd", "ibs")


class MechanismError(Exception):
    pass


def contributions(values: dict, reversed_: bool = False) -> dict:
    """{terminal: {mechanism: amperes}}: each terminal current (into the device) as BSIM-CMG sums it
    from its mechanisms. With the source above the drain (reversed_; for a PMOS, the drain above the
    source) the model swaps its ends: IGIDL and IGISL stay at the drain and source as named, the
    overlap and channel gate currents IGS and IGCS move to the drain, IGD and IGCD to the source."""
    v = values
    near_drain = v["igs"] + v["igcs"] if reversed_ else v["igd"] + v["igcd"]
    near_source = v["igd"] + v["igcd"] if reversed_ else v["igs"] + v["igcs"]
    channel = v["ids"] + v["idsgen"] if not reversed_ else -v["ids"] + v["idsgen"]
    return {
        "ideff": {"channel": channel + (0.0 if reversed_ else v["iii"]), "gidl_gisl": v["igidl"],
                  "gate": -near_drain, "junction": v["ijdb"]},
        "iseff": {"channel": -channel + (v["iii"] if reversed_ else 0.0), "gidl_gisl": v["igisl"],
                  "gate": -near_source, "junction": v["ijsb"]},
        "igtot": {"channel": 0.0, "gidl_gisl": 0.0, "junction": 0.0,
                  "gate": v["igs"] + v["igd"] + v["igcs"] + v["igcd"] + v["igbacc"] + v["igbinv"]},
        "isub": {"channel": -v["iii"], "gidl_gisl": -v["igidl"] - v["igisl"], "junction": -v["ijsb"] - v["ijdb"],
                 "gate": -v["igbinv"] - v["igbacc"]},
    }


def bsim4_contributions(values: dict, reversed_: bool = False) -> dict:
    """{terminal: {mechanism: amperes}} of a BSIM4 instance with the drain above the source. The
    device decks always bias it so; the cells are not simulated on BSIM4."""
    if reversed_:
        raise MechanismError("a BSIM4 device with its source above its drain is not split: the device decks never bias one so")
    v = {name: values[name] for name in BSIM4_PARTS}
    return {
        "idrain": {"channel": v["id"] + v["isub"], "gidl_gisl": v["igidl"], "gate": -v["igd"] - v["igcd"], "junction": -v["ibd"]},
        "isource": {"channel": -v["id"], "gidl_gisl": v["igisl"], "gate": -v["igs"] - v["igcs"], "junction": -v["ibs"]},
        "igate": {"channel": 0.0, "gidl_gisl": 0.0, "junction": 0.0,
                  "gate": v["igs"] + v["igd"] + v["igcs"] + v["igcd"] + v["igb"]},
        "ibulk": {"channel": -v["isub"], "gidl_gisl": -v["igidl"] - v["igisl"], "gate": -v["igb"],
                  "junction": v["ibd"] + v["ibs"]},
    }


@dataclasses.dataclass(frozen=True)
class Family:
    """A compact model as the decks read it: its terminal currents, its parts by mechanism, how the
    parts sum to the terminals, and which quantity fills each column of a device sweep."""

    name: str
    terminals: tuple
    parts: tuple
    drain: str                    # the drain terminal current, Ioff at VG = 0
    contributions: object         # (values, reversed_) -> {terminal: {mechanism: amperes}}
    sizes: dict                   # {terminal: the parts whose sizes scale its sum check}
    columns: dict                 # {sweep column: quantity}
    parts_follow_polarity: bool   # False where the model reports a PMOS's parts in the NMOS sense

    @property
    def quantities(self) -> tuple:
        return self.terminals + self.parts


BSIMCMG = Family(
    "BSIM-CMG", TERMINALS, PARTS, "ideff", contributions,
    {"ideff": ("ids", "idsgen", "iii", "igidl", "igd", "igcd", "igs", "igcs", "ijdb"),
     "iseff": ("ids", "idsgen", "iii", "igs", "igcs", "igd", "igcd", "igisl", "ijsb"),
     "igtot": ("igs", "igd", "igcs", "igcd", "igbacc", "igbinv"),
     "isub": ("iii", "igidl", "igisl", "ijsb", "ijdb", "igbinv", "igbacc")},
    {"id": "ideff", "ids": "ids", "igidl": "igidl", "igisl": "igisl", "igs": "igs", "igd": "igd", "igcs": "igcs",
     "igcd": "igcd", "isub": "isub", "ijsb": "ijsb", "ijdb": "ijdb"},
    True)

BSIM4 = Family(
    "BSIM4", BSIM4_TERMINALS, BSIM4_PARTS, "idrain", bsim4_contributions,
    {"idrain": ("id", "isub", "igidl", "igd", "igcd", "ibd"),
     "isource": ("id", "igisl", "igs", "igcs", "ibs"),
     "igate": ("igs", "igd", "igcs", "igcd", "igb"),
     "ibulk": ("isub", "igidl", "igisl", "igb", "ibd", "ibs")},
    {"id": "idrain", "ids": "id", "igidl": "igidl", "igisl": "igisl", "igs": "igs", "igd": "igd", "igcs": "igcs",
     "igcd": "igcd", "isub": "isub", "ijsb": "ibs", "ijdb": "ibd"},
    False)

FAMILIES = {"bsimcmg": BSIMCMG, "bsim4": BSIM4}


def terminal_sums(values: dict, reversed_: bool = False, family: Family = BSIMCMG) -> dict:
    """Each terminal current as the model sums it from its mechanisms."""
    return {terminal: sum(parts.values()) for terminal, parts in family.contributions(values, reversed_).items()}


def check_sum(values: dict, where: str, reversed_: bool = False, family: Family = BSIMCMG) -> None:
    """Every terminal current equals the sum of its mechanisms within 0.1% of the sum of their
    sizes; a point where one does not is an error. values: signed, in amperes, by the family's
    quantities."""
    quantities = family.quantities
    missing = [name for name in quantities if name not in values]
    if missing:
        raise MechanismError(f"{where}: no value for {', '.join(missing)}")
    for name in quantities:
        if not math.isfinite(values[name]):
            raise MechanismError(f"{where}: {name} is {values[name]}")
    for terminal, total in terminal_sums(values, reversed_, family).items():
        size = sum([abs(values[name]) for name in family.sizes[terminal]])
        if abs(values[terminal] - total) > SUM_SHARE * size:
            raise MechanismError(f"{where}: {terminal} is {values[terminal]:.6g} A and its mechanisms sum to {total:.6g} A, "
                                 f"more than {SUM_SHARE:.1%} of their sizes ({size:.4g} A) apart")


def orientation(values: dict, where: str, reversed_: bool) -> bool:
    """Which way round the model took the device: reversed_ as the terminal voltages say, unless only
    the other way makes the terminal currents sum (the model's own drain-source voltage, inside its
    internal resistances, can differ in sign where the outer one is within nanovolts of zero). Neither
    way is an error."""
    try:
        check_sum(values, where, reversed_)
        return reversed_
    except MechanismError as first:
        try:
            check_sum(values, where, not reversed_)
            return not reversed_
        except MechanismError:
            raise first from None


def device_power_w(values: dict, volts: dict, reversed_: bool = False) -> dict:
    """{mechanism: watts} of one device: each mechanism's terminal currents times the terminals'
    voltages (volts: d, g, s, b). Each mechanism's currents sum to zero over the terminals, so its
    power is the same whatever the ground, and the mechanisms' powers sum to the device's."""
    found = {name: 0.0 for name in MECHANISMS}
    by_terminal = contributions(values, reversed_)
    for terminal, key in (("ideff", "d"), ("igtot", "g"), ("iseff", "s"), ("isub", "b")):
        for name, current in by_terminal[terminal].items():
            found[name] += current * volts[key]
    return found


def drain_parts(values: dict, family: Family = BSIMCMG) -> dict:
    """{mechanism: amperes} of the drain current, signed as they add to it. Impact ionisation is
    counted with the channel: ASAP7's cards switch it off (iimod = 0), and in sky130's it reads below
    a femtoampere at VG = 0."""
    return dict(family.contributions(values)[family.drain])


def drain_shares(values: dict, family: Family = BSIMCMG) -> dict:
    """{mechanism: share of the drain current}; the shares add up to 1."""
    parts = drain_parts(values, family)
    total = sum(parts.values())
    if not total > 0:
        raise MechanismError(f"the drain current's mechanisms sum to {total:.4g} A, not above zero")
    return {name: value / total for name, value in parts.items()}


SWITCHES = ("igcmod", "iimod", "igbmod", "gidlmod", "bulkmod")


def card_switches(card: Path, model: str) -> dict:
    """{switch: value} of one model in a model card, for the switches that turn mechanisms on."""
    text = Path(card).read_text().lower()
    start = re.search(rf"^\.model\s+{re.escape(model.lower())}\s", text, re.M)
    if not start:
        raise MechanismError(f"{card}: no .model {model}")
    end = re.search(r"^\.model\s", text[start.end():], re.M)
    body = text[start.end(): start.end() + end.start() if end else len(text)]
    found = {}
    for switch in SWITCHES:
        values = re.findall(rf"\b{switch}\s*=\s*([-+0-9.e]+)", body)
        if len(values) != 1:
            raise MechanismError(f"{card}: .model {model} gives {switch} {len(values)} times")
        found[switch] = float(values[0])
    return found


def fitted_mechanisms(switches: dict, junction_areas: bool) -> dict:
    """{mechanism: None if fitted, else why it is not}. GIDL and GISL (gidlmod) and the channel are
    always on; gate tunnelling needs igcmod; the junction needs its areas from the netlist."""
    found = {"channel": None, "gidl_gisl": None if switches["gidlmod"] != 0 else "the card sets gidlmod = 0"}
    found["gate"] = None if switches["igcmod"] != 0 else "the card sets igcmod = 0, so the model has no gate-to-channel tunnelling"
    found["junction"] = None if junction_areas else "the device decks give no junction areas (as, ad, ps, pd)"
    return found


def bsim4_switches(card: Path, model: str) -> dict:
    """{switch: value} over every bin of a binned BSIM4 model (MODEL.1, MODEL.2, ...): igcmod and
    igbmod, which every bin must give alike, and agidl as the largest |agidl| of any bin (BSIM4
    4.5 has GIDL on wherever agidl is not zero)."""
    text = Path(card).read_text().lower()
    starts = list(re.finditer(rf"^\.model\s+{re.escape(model.lower())}\.\d+\s", text, re.M))
    if not starts:
        raise MechanismError(f"{card}: no .model {model}.N")
    found = {"igcmod": set(), "igbmod": set(), "agidl": set()}
    for start in starts:
        end = re.search(r"^\.model\s", text[start.end():], re.M)
        body = text[start.end(): start.end() + end.start() if end else len(text)]
        for switch in found:
            values = re.findall(rf"\b{switch}\s*=\s*([-+0-9.e]+)", body)
            if len(values) != 1:
                raise MechanismError(f"{card}: .model {start[0].split()[1]} gives {switch} {len(values)} times")
            found[switch].add(float(values[0]))
    for switch in ("igcmod", "igbmod"):
        if len(found[switch]) != 1:
            raise MechanismError(f"{card}: the bins of {model} give {switch} as {sorted(found[switch])}")
    return {"igcmod": found["igcmod"].pop(), "igbmod": found["igbmod"].pop(), "agidl": max(map(abs, found["agidl"])),
            "bins": len(starts)}


def bsim4_fitted_mechanisms(switches: dict, junction_areas: bool) -> dict:
    """{mechanism: None if fitted, else why it is not}, as fitted_mechanisms for a BSIM4 card."""
    found = {"channel": None,
             "gidl_gisl": None if switches["agidl"] != 0 else f"every one of the card's {switches['bins']} bins sets agidl = 0"}
    found["gate"] = None if switches["igcmod"] != 0 or switches["igbmod"] != 0 else \
        "the card sets igcmod = igbmod = 0, so the model has no gate tunnelling at all"
    found["junction"] = None if junction_areas else "the device decks give no junction areas (as, ad, ps, pd), as the hd netlists give none"
    return found


NEGLIGIBLE_SHARE = 1e-6   # a mechanism never above this share of Ioff is not fitted


def negligible(parts: dict, fitted: dict) -> dict:
    """fitted, with each switched-on mechanism whose current stays at or below a millionth of Ioff
    at every point marked as not fitted, with its largest share (pmos GIDL reads 0 or 1e-48 A)."""
    totals = np.sum([np.asarray(values, dtype=float) for values in parts.values()], axis=0)
    found = dict(fitted)
    for name, values in parts.items():
        if fitted.get(name) is None:
            largest = float(np.max(np.abs(np.asarray(values, dtype=float)) / totals))
            if largest <= NEGLIGIBLE_SHARE:
                found[name] = f"at most {largest:.1e} of Ioff at every training point"
    return found


def kelvin(temp_c) -> np.ndarray:
    return np.asarray(temp_c, dtype=float) + 273.15


def term_features(mechanism: str, temps_c, vdds_v) -> np.ndarray:
    """The columns of each mechanism's form, log10 I = features . coefficients:
    channel (weak inversion): 1, log10 T, 1/T, VDD/T;
    GIDL and GISL: 1, VDD, 1/VDD, T;
    gate tunnelling: 1, VDD, log10 VDD, log10 T (the card's (T/Tnom)^igt law)."""
    temps_k = kelvin(temps_c)
    vdds = np.asarray(vdds_v, dtype=float)
    ones = np.ones_like(temps_k)
    if mechanism == "channel":
        return np.column_stack([ones, np.log10(temps_k), 1.0 / temps_k, vdds / temps_k])
    if mechanism == "gidl_gisl":
        return np.column_stack([ones, vdds, 1.0 / vdds, temps_k])
    if mechanism == "gate":
        return np.column_stack([ones, vdds, np.log10(vdds), np.log10(temps_k)])
    raise MechanismError(f"no fitted form for the mechanism {mechanism!r}")


def fit_term(name: str, temps_c, vdds_v, current_a, weights) -> np.ndarray:
    """Coefficients of one mechanism's term: least squares in log10 of its current (above zero at
    every point), each point's squared residual weighted by weights."""
    root = np.sqrt(np.asarray(weights, dtype=float))
    features = term_features(name, temps_c, vdds_v)
    solution, *_ = np.linalg.lstsq(features * root[:, None], np.log10(current_a) * root, rcond=None)
    return solution


@dataclasses.dataclass
class MechanismFit:
    """Ioff as the sum of one fitted current per mechanism that the card turns on. Each term is a
    least-squares line in log10 of its own mechanism's current, each point weighted by that
    mechanism's share of the point's Ioff, so that a point where it is negligible does not set it."""

    mechanisms: tuple
    coefficients: dict = dataclasses.field(default_factory=dict)

    def fit(self, temps_c, vdds_v, parts: dict) -> "MechanismFit":
        """parts: {mechanism: [amperes per point]}, each above zero where it is fitted."""
        totals = np.sum([np.asarray(parts[name], dtype=float) for name in parts], axis=0)
        for name in self.mechanisms:
            current = np.asarray(parts[name], dtype=float)
            if np.any(current <= 0) or not np.all(np.isfinite(current)):
                raise MechanismError(f"the {name} current is not above zero at every training point")
            self.coefficients[name] = fit_term(name, temps_c, vdds_v, current, current / totals)
        return self

    def part_a(self, name: str, temps_c, vdds_v) -> np.ndarray:
        if name not in self.coefficients:
            raise MechanismError(f"the fit has no {name} term")
        return 10 ** (term_features(name, np.atleast_1d(temps_c), np.atleast_1d(vdds_v)) @ self.coefficients[name])

    def ioff_a(self, temps_c, vdds_v) -> np.ndarray:
        return sum(self.part_a(name, temps_c, vdds_v) for name in self.mechanisms)


def current_ratio(predicted_a: float, direct_a: float, vdd_v: float) -> float:
    """|predicted - direct| / max(5% of direct, 1 pW / VDD): at most 1 passes."""
    if not (direct_a > 0 and vdd_v > 0 and math.isfinite(predicted_a)):
        raise MechanismError(f"a direct current of {direct_a} A at {vdd_v} V, or a prediction of {predicted_a} A, can't be judged")
    return abs(predicted_a - direct_a) / max(0.05 * direct_a, 1e-12 / vdd_v)
