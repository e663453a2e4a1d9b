"""The mechanism terms on each device: fitted on the training hypercube, judged on the held-out one,
carried past the models' temperatures, and the paper's predictor extended by them.

Every direct figure is a device operating point (device.mechanism_points) whose mechanisms sum to
its terminal currents.
"""

from __future__ import annotations

import dataclasses
import statistics


from . import device, extract, mechanism, predict
from .predict import REFERENCE_TEMP_C, UNSEEN_TEMPS_C
from .cells import new_fit
from .fit import FitError, heldout_points

POLARITIES = ("n", "p")
# outside the models' -40..125 C: every figure there is an extrapolation
EXTRAPOLATED_TEMPS_C = (-55.0, 150.0)


@dataclasses.dataclass
class Judged:
    temp_c: float
    vdd_v: float
    predicted_a: float
    direct_a: float

    @property
    def ratio(self) -> float:
        return mechanism.current_ratio(self.predicted_a, self.direct_a, self.vdd_v)

    @property
    def error_pct(self) -> float:
        return 100 * (self.predicted_a - self.direct_a) / self.direct_a


@dataclasses.dataclass
class Predicted:
    temp_c: float
    channel_only_a: float       # the paper's predictor
    extended_a: float           # with GIDL and gate currents carried by their fitted temperature terms
    channel_a: float            # direct: the channel current
    total_a: float              # direct: the drain current

    @property
    def channel_only_pct(self) -> float:
        return 100 * (self.channel_only_a - self.total_a) / self.total_a

    @property
    def extended_pct(self) -> float:
        return 100 * (self.extended_a - self.total_a) / self.total_a


@dataclasses.dataclass
class DeviceTerms:
    name: str
    fitted: dict                # {mechanism: None if fitted, else why not}
    fit: mechanism.MechanismFit
    heldout: list               # [Judged] of the mechanism terms
    spline_heldout: list        # [Judged] of the spline fit, the same points
    predicted: list             # [Predicted] at UNSEEN_TEMPS_C
    extrapolated: list          # [Judged] at EXTRAPOLATED_TEMPS_C and the grid's VDDs
    shares: dict                # {temp_c: {mechanism: share of Ioff}} at the nominal VDD
    parts: dict                 # {temp_c: (drain parts in amperes, ideff)} at the nominal VDD
    largest_mismatch: float     # over every point here: |ideff - its parts' sum| / the parts' sizes
    spline_refused: str         # the spline fit's refusal of an extrapolated point
    train_points: int           # training points the fits saw

    def worst_heldout(self) -> Judged:
        return worst(self.heldout, lambda row: row.ratio)


def worst(rows: list, key):
    """The row where key is largest; the first of equals. No rows is an error."""
    if not rows:
        raise mechanism.MechanismError("no row to pick from")
    return max(rows, key=key)


def median_abs(values) -> float:
    return statistics.median(abs(value) for value in values)


def parts_of(points: list, family: mechanism.Family = mechanism.BSIMCMG) -> dict:
    """{mechanism: [amperes per point]} of the drain current."""
    found = {name: [] for name in mechanism.MECHANISMS}
    for values in points:
        for name, value in mechanism.drain_parts(values, family).items():
            found[name].append(value)
    return found


def predictor_params(project, flavour: str, polarity: str) -> predict.DeviceParams:
    """The paper's parameters at 25 C and the nominal VD from the device's sweep."""
    sweep = device.run_sweep(project, flavour, polarity)
    vd_sat = min(sweep.vds_v, key=lambda vd: abs(vd - project.nominal_v))
    icc = extract.icc_a(sweep.weff_m, sweep.leff_m)
    at_ref = sweep.data[(vd_sat, REFERENCE_TEMP_C)]
    vt_v = extract.vt_cc_v(sweep.vgs_v, at_ref["id"], icc)
    s_mv = extract.s_mv_per_dec(sweep.vgs_v, at_ref["id"], vt_v)
    vts = [extract.vt_cc_v(sweep.vgs_v, sweep.data[(vd_sat, temp)]["id"], icc) for temp in sweep.temps_c]
    return predict.DeviceParams(icc, vt_v, s_mv, extract.dvt_dt_mv_per_k(sweep.temps_c, vts), REFERENCE_TEMP_C)


def extended_ioff_a(params: predict.DeviceParams, fit: mechanism.MechanismFit, reference: dict, temp_c: float,
                    vdd_v: float) -> float:
    """The paper's channel current at temp_c, plus each other fitted mechanism's current at 25 C
    (reference: the drain parts of a direct run there) carried by its own term's temperature law."""
    total = predict.predict(params, temp_c).ioff_a
    for name in fit.mechanisms:
        if name == "channel":
            continue
        scale = fit.part_a(name, temp_c, vdd_v)[0] / fit.part_a(name, params.t_c, vdd_v)[0]
        total += reference[name] * scale
    return total


def fitted_of(project, flavour: str, polarity: str) -> dict:
    """{mechanism: None if fitted, else why not}, from the switches of the device's card."""
    model = project.kit.card_model(polarity, flavour)
    if device.family_of(project) is mechanism.BSIM4:
        return mechanism.bsim4_fitted_mechanisms(mechanism.bsim4_switches(project.model_card, model), junction_areas=False)
    return mechanism.fitted_mechanisms(mechanism.card_switches(project.model_card, model), junction_areas=False)


def device_terms(project, flavour: str, polarity: str) -> DeviceTerms:
    fit_cfg = project.config["fit"]
    family = device.family_of(project)
    drain = family.drain
    model = project.kit.device_model(polarity, flavour)
    fitted = fitted_of(project, flavour, polarity)
    train = project.device_training[flavour]
    held = heldout_points(fit_cfg["heldout_points"], fit_cfg["heldout_seed"], fit_cfg["train_seed"], project.device_box,
                          project.config["flavours"], fit_cfg["train_points"])[flavour]
    train_runs = device.mechanism_points(project, flavour, polarity, train)
    held_runs = device.mechanism_points(project, flavour, polarity, held)
    temps, vdds = zip(*train)
    parts = parts_of(train_runs, family)
    fitted = mechanism.negligible(parts, fitted)
    names = tuple(name for name in mechanism.MECHANISMS if fitted[name] is None)
    fit = mechanism.MechanismFit(names).fit(temps, vdds, {name: parts[name] for name in names})
    spline = new_fit(fit_cfg).fit(temps, vdds, [run[drain] * vdd for run, vdd in zip(train_runs, vdds)])
    heldout = [Judged(temp, vdd, float(fit.ioff_a(temp, vdd)[0]), run[drain]) for (temp, vdd), run in zip(held, held_runs)]
    spline_heldout = [Judged(temp, vdd, float(spline.predict_w(temp, vdd)[0]) / vdd, run[drain])
                      for (temp, vdd), run in zip(held, held_runs)]

    # the predictors at the nominal VDD, from 25 C
    vdd_v = project.nominal_v
    params = predictor_params(project, flavour, polarity)
    reference = mechanism.drain_parts(device.mechanism_points(project, flavour, polarity, [(REFERENCE_TEMP_C, vdd_v)])[0], family)
    unseen = device.mechanism_points(project, flavour, polarity, [(temp, vdd_v) for temp in UNSEEN_TEMPS_C])
    predicted = [Predicted(temp, predict.predict(params, temp).ioff_a, extended_ioff_a(params, fit, reference, temp, vdd_v),
                           mechanism.drain_parts(run, family)["channel"], run[drain]) for temp, run in zip(UNSEEN_TEMPS_C, unseen)]

    # past the models' temperatures, at the grid's VDDs
    outside = [(temp, vdd) for temp in EXTRAPOLATED_TEMPS_C for vdd in sorted({vdd for _, vdd in project.grid})]
    outside_runs = device.mechanism_points(project, flavour, polarity, outside)
    extrapolated = [Judged(temp, vdd, float(fit.ioff_a(temp, vdd)[0]), run[drain]) for (temp, vdd), run in zip(outside, outside_runs)]

    try:
        spline.predict_w(EXTRAPOLATED_TEMPS_C[-1], vdd_v)
        refused = ""
    except FitError as error:
        refused = str(error)
    if not refused:
        raise mechanism.MechanismError(f"{model}: the spline fit did not refuse {EXTRAPOLATED_TEMPS_C[-1]:g} C")

    share_temps = (-40.0, REFERENCE_TEMP_C, 125.0)
    share_runs = device.mechanism_points(project, flavour, polarity, [(temp, vdd_v) for temp in share_temps])
    shares = {temp: mechanism.drain_shares(run, family) for temp, run in zip(share_temps, share_runs)}
    parts = {temp: (mechanism.drain_parts(run, family), run[drain]) for temp, run in zip(share_temps, share_runs)}
    every = train_runs + held_runs + unseen + outside_runs + share_runs
    if fitted["junction"]:
        largest = max(abs(mechanism.drain_parts(run, family)["junction"]) for run in every)
        fitted["junction"] += f", and the drain junction current reads at most {largest:.1e} A"
    return DeviceTerms(model, fitted, fit, heldout, spline_heldout, predicted, extrapolated, shares,
                       parts, max(mismatch(run, family) for run in every), refused, len(train))


def mismatch(values: dict, family: mechanism.Family = mechanism.BSIMCMG) -> float:
    """|drain current - the sum of its parts| / the sum of their sizes."""
    parts = mechanism.drain_parts(values, family)
    return abs(values[family.drain] - sum(parts.values())) / sum(abs(value) for value in parts.values())


def all_terms(project) -> list:
    return [device_terms(project, flavour, polarity) for flavour in project.config["flavours"] for polarity in POLARITIES]
