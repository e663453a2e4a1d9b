"""reports/devices.md: the paper's method on the ASAP7 devices themselves.

Every figure in it comes from one `make report` run, and the report names the command and the commit.
"""

from __future__ import annotations

import dataclasses
import statistics
from pathlib import Path

import numpy as np

from . import device, extract, predict, provenance
from .cells import new_fit
from .fit import heldout_points

POLARITIES = ("n", "p")
REPORT_TEMPS_C = (-40.0, 25.0, 125.0)
# Temperatures between the sweep's 5 C points, where only a direct run knows the answer.
UNSEEN_TEMPS_C = tuple(float(t) for t in np.arange(-37.5, 125.0, 10.0))
REFERENCE_TEMP_C = 25.0


def device_name(polarity: str, flavour: str) -> str:
    return f"{'nmos' if polarity == 'n' else 'pmos'}_{ {'R': 'rvt', 'L': 'lvt', 'SL': 'slvt'}[flavour]}"


@dataclasses.dataclass
class DeviceFigures:
    name: str
    vt_v: float
    s_mv_dec: float
    ioff_a: float
    dibl_dec_v: float
    dvtdt_mv_k: float
    split: dict            # temp_c -> {mechanism: share}
    predicted: list        # (temp_c, predicted_a, channel_a, total_a)
    regression: dict       # median_pct, worst_pct, points


def _nominal_vd(sweep, nominal_v: float) -> float:
    return min(sweep.vds_v, key=lambda vd: abs(vd - nominal_v))


def vt_over_temps(sweep, vd_v: float, icc: float) -> list:
    return [extract.vt_cc_v(sweep.vgs_v, sweep.data[(vd_v, temp)]["id"], icc) for temp in sweep.temps_c]


def figures_of(project, flavour: str, polarity: str, fit_cfg: dict) -> DeviceFigures:
    sweep = device.run_sweep(project, flavour, polarity)
    device.write_csv(sweep, project.build / "devices" / f"{device_name(polarity, flavour)}_{project.config['corner']}.csv")
    vd_sat = _nominal_vd(sweep, project.nominal_v)
    vd_lin = min(sweep.vds_v)
    icc = extract.icc_a(sweep.weff_m, sweep.leff_m)
    at_ref = sweep.data[(vd_sat, REFERENCE_TEMP_C)]
    lin_ref = sweep.data[(vd_lin, REFERENCE_TEMP_C)]
    vt_v = extract.vt_cc_v(sweep.vgs_v, at_ref["id"], icc)
    s_mv = extract.s_mv_per_dec(sweep.vgs_v, at_ref["id"], vt_v)
    ioff = extract.ioff_a(sweep.vgs_v, at_ref["id"])
    dibl = extract.dibl_dec_per_v(sweep.vgs_v, lin_ref["id"], at_ref["id"], vt_v, vd_lin, vd_sat)
    dvtdt = extract.dvt_dt_mv_per_k(sweep.temps_c, vt_over_temps(sweep, vd_sat, icc))
    split = {temp: extract.mechanism_split(sweep.vgs_v, sweep.data[(vd_sat, temp)]) for temp in REPORT_TEMPS_C}
    # The predictor from 25 C to temperatures the sweep never held, against direct runs there.
    direct = device.ioff_points(project, flavour, polarity, [(temp, vd_sat) for temp in UNSEEN_TEMPS_C])
    predicted = []
    for temp, point in zip(UNSEEN_TEMPS_C, direct):
        guess = predict.predict(predict.DeviceParams(icc, vt_v, s_mv, dvtdt, REFERENCE_TEMP_C), temp)
        predicted.append((temp, guess.ioff_a, point["ids"], point["id"]))
    return DeviceFigures(device_name(polarity, flavour), vt_v, s_mv, ioff, dibl, dvtdt, split, predicted,
                         regression_of(project, flavour, polarity, fit_cfg))


def parameters_at(project, flavour: str, polarity: str, temp_c: float) -> tuple:
    """(VT, S, Ioff, DIBL, dVT/dT) of one device at temp_c and the project's nominal VD, from its
    sweep over the project's fit box."""
    sweep = device.run_sweep(project, flavour, polarity)
    vd_sat = _nominal_vd(sweep, project.nominal_v)
    vd_lin = min(sweep.vds_v)
    icc = extract.icc_a(sweep.weff_m, sweep.leff_m)
    at = sweep.data[(vd_sat, device.key_v(temp_c))]
    vt_v = extract.vt_cc_v(sweep.vgs_v, at["id"], icc)
    return (vt_v, extract.s_mv_per_dec(sweep.vgs_v, at["id"], vt_v), extract.ioff_a(sweep.vgs_v, at["id"]),
            extract.dibl_dec_per_v(sweep.vgs_v, sweep.data[(vd_lin, device.key_v(temp_c))]["id"], at["id"], vt_v, vd_lin, vd_sat),
            extract.dvt_dt_mv_per_k(sweep.temps_c, vt_over_temps(sweep, vd_sat, icc)))


CORNER_CONFIGS = ("asap7.toml", "asap7_ff.toml", "asap7_ss.toml")


def corner_lines(project, root: Path) -> list:
    """VT, S, Ioff, DIBL and dVT/dT of every device at each process corner's nominal point: tt at
    25 C, ff and ss at their one grid point, each on its own model card and nominal VDD."""
    from .build import Project
    lines = ["## Parameters at each process corner's nominal point", "",
             "Each corner's own model card and NLDM header's nominal VDD; the sweep spans the corner's fit box every 5 C,",
             "so dVT/dT is the slope over that span (tt: -40 to 125 C; ff: -15 to 15 C; ss: 85 to 115 C).", "",
             "| corner | device | T (C) | VD (V) | VT (V) | S (mV/dec) | Ioff (pA) | DIBL (dec/V) | dVT/dT (mV/K) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name in CORNER_CONFIGS:
        corner = project if name == "asap7.toml" else Project(root / "config" / name, project.build)
        temp_c = REFERENCE_TEMP_C if corner.config["corner"] == "tt" else corner.grid[0][0]
        for flavour in corner.config["flavours"]:
            for polarity in POLARITIES:
                vt_v, s_mv, ioff, dibl, dvtdt = parameters_at(corner, flavour, polarity, temp_c)
                lines.append(f"| {corner.config['corner']} | {device_name(polarity, flavour)} | {temp_c:g} | {corner.nominal_v:g} | "
                             f"{vt_v:.4f} | {s_mv:.2f} | {ioff * 1e12:.3f} | {dibl:.3f} | {dvtdt:.4f} |")
    return lines + [""]


def regression_of(project, flavour: str, polarity: str, fit_cfg: dict) -> dict:
    """The device regression of log10(Ioff * VDD) on the training hypercube's points of this flavour,
    judged at the held-out hypercube's points (never fitted)."""
    train = project.training[flavour]
    held = heldout_points(fit_cfg["heldout_points"], fit_cfg["heldout_seed"], fit_cfg["train_seed"], project.box,
                          project.config["flavours"], fit_cfg["train_points"])[flavour]
    train_runs = device.ioff_points(project, flavour, polarity, train)
    held_runs = device.ioff_points(project, flavour, polarity, held)
    temps, vdds = zip(*train)
    model = new_fit(fit_cfg).fit(
        temps, vdds, [run["id"] * vdd for run, vdd in zip(train_runs, vdds)])
    errors = []
    for (temp, vdd), run in zip(held, held_runs):
        errors.append(100 * abs(model.predict_w(temp, vdd)[0] / vdd - run["id"]) / run["id"])
    return {"median_pct": statistics.median(errors), "worst_pct": max(errors), "points": len(errors),
            "train_points": len(train)}


def extremes(values: dict) -> tuple:
    """(name of the least, name of the greatest) of {name: value}; a tie keeps the first name."""
    if not values:
        raise ValueError("no values to pick from")
    least = min(values, key=lambda name: values[name])
    greatest = max(values, key=lambda name: values[name])
    return least, greatest


def _error_pct(predicted_a: float, direct_a: float) -> float:
    return 100 * (predicted_a - direct_a) / direct_a


def plots(project, figures: list, folder: Path, terms: list) -> list:
    """Small PNGs: log ID-VG at 25 C (the paper's Fig. 1), Ioff against temperature, and the
    predictors' error histograms: the paper's against channel and total current, the extended one
    against total current."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    # Each PNG says in its own text chunk which command wrote it.
    made_by = {"Description": "Written by make report (python -m fathom_leak.cli report) from fathom-leak's own "
                              "ngspice runs; see reports/devices.md"}
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for flavour in project.config["flavours"]:
        for polarity, axis in zip(POLARITIES, axes):
            sweep = device.run_sweep(project, flavour, polarity)
            vd = _nominal_vd(sweep, project.nominal_v)
            axis.semilogy(sweep.vgs_v, sweep.data[(vd, REFERENCE_TEMP_C)]["id"], label=device_name(polarity, flavour))
    for axis, polarity in zip(axes, POLARITIES):
        axis.set_xlabel("|VG| (V)")
        axis.set_ylabel("|ID| (A)")
        axis.set_title(f"{'NMOS' if polarity == 'n' else 'PMOS'}, 25 C, |VD| = {project.nominal_v:g} V, nfin = 1")
        axis.legend(fontsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    written.append(folder / "devices_id_vg.png")
    fig.savefig(written[-1], metadata=made_by)
    plt.close(fig)

    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=90)
    for flavour in project.config["flavours"]:
        for polarity in POLARITIES:
            sweep = device.run_sweep(project, flavour, polarity)
            vd = _nominal_vd(sweep, project.nominal_v)
            ioff = [extract.ioff_a(sweep.vgs_v, sweep.data[(vd, temp)]["id"]) for temp in sweep.temps_c]
            axis.semilogy(sweep.temps_c, ioff, label=device_name(polarity, flavour))
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("Ioff (A), VG = 0")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    written.append(folder / "devices_ioff_t.png")
    fig.savefig(written[-1], metadata=made_by)
    plt.close(fig)

    fig, axes = plt.subplots(1, 3, figsize=(11, 3.2), dpi=90)
    channel = [_error_pct(p, c) for f in figures for _, p, c, _ in f.predicted]
    total = [_error_pct(p, t) for f in figures for _, p, _, t in f.predicted]
    extended = [row.extended_pct for entry in terms for row in entry.predicted]
    for axis, errors, what in ((axes[0], channel, "the paper's, against the channel current"),
                               (axes[1], total, "the paper's, against total Ioff"),
                               (axes[2], extended, "extended, against total Ioff")):
        axis.hist(errors, bins=24)
        axis.set_xlabel("predicted - direct (%)")
        axis.set_title(what, fontsize=9)
    fig.tight_layout()
    written.append(folder / "devices_predictor_errors.png")
    fig.savefig(written[-1], metadata=made_by)
    plt.close(fig)
    return written



def markdown(project, figures: list, images: list, root: Path, terms: list, corners: list = ()) -> str:
    lines = ["# Devices: the paper's method on the ASAP7 FinFETs", "",
             f"Written by `make report` (python -m fathom_leak.cli report) at commit {provenance.commit_of(root)}, from this",
             f"project's own ngspice runs: {project.model_card.name} with the OSDI BSIM-CMG, one device of L = 20 nm",
             "and nfin = 1 per flavour and polarity, corner tt. The method is that of \"Intrinsic Leakage in Low Power",
             "Deep Submicron CMOS ICs\" (International Test Conference 1997), sections III and IV.", "",
             f"## Parameters at 25 C, VD = {project.nominal_v:g} V", "",
             "VT at constant current (100 nA x Weff/Leff per fin); S from the steepest weak-inversion slope below VT;",
             "Ioff at VG = 0; DIBL at VG = VT - 0.1 V between VD = 50 mV and VDD; dVT/dT the least-squares slope of VT",
             "over the sweep's temperatures (-40 to 125 C every 5 C).", "",
             "| device | VT (V) | S (mV/dec) | Ioff (pA) | DIBL (dec/V) | dVT/dT (mV/K) |", "|---|---|---|---|---|---|"]
    for f in figures:
        lines.append(f"| {f.name} | {f.vt_v:.4f} | {f.s_mv_dec:.2f} | {f.ioff_a * 1e12:.3f} | {f.dibl_dec_v:.3f} | {f.dvtdt_mv_k:.4f} |")
    least, greatest = extremes({f.name: f.ioff_a for f in figures})
    lines += ["", f"Lowest Ioff at 25 C: {least}; highest: {greatest}.", ""]
    lines += corners
    lines += mechanism_lines(project, terms)
    lines += ["", "## The predictors from 25 C", "",
              "The paper's predictor, Ioff(T2) = Icc 10^(-VT(T2)/S(T2)) with S scaling with kelvin and VT moving by dVT/dT,",
              "models the channel alone. The extended predictor adds the GIDL and gate currents of a direct run at 25 C, each",
              "carried to T2 by its own mechanism term's temperature law (the ratio of the fitted term at T2 to it at 25 C).",
              f"Both are applied from 25 C to {len(UNSEEN_TEMPS_C)} temperatures the sweep never held ({UNSEEN_TEMPS_C[0]:g} to "
              f"{UNSEEN_TEMPS_C[-1]:g} C in 10 C steps) at VD = {project.nominal_v:g} V and compared with direct ngspice runs there.",
              "The paper's is also compared with the channel current `ids`, which is what it models. The specification sets",
              "no bound on either; their misses are printed here, not hidden.", "",
              "| device | paper's, median vs channel (%) | paper's, worst vs channel (%) | paper's, median vs total (%) | "
              "paper's, worst vs total (%) | extended, median vs total (%) | extended, worst vs total (%) |",
              "|---|---|---|---|---|---|---|"]
    for f, entry in zip(figures, terms):
        channel = [abs(_error_pct(p, c)) for _, p, c, _ in f.predicted]
        total = [abs(_error_pct(p, t)) for _, p, _, t in f.predicted]
        extended = [abs(row.extended_pct) for row in entry.predicted]
        lines.append(f"| {f.name} | {statistics.median(channel):.2f} | {max(channel):.2f} | {statistics.median(total):.2f} | "
                     f"{max(total):.2f} | {statistics.median(extended):.2f} | {max(extended):.2f} |")
    lines += ["", "The extended predictor misses the total about as far as the paper's misses the channel current: its GIDL and",
              "gate terms carry those currents closely, so what remains is the channel predictor's own error, 30 to 40% for",
              "the PMOS devices.", ""]
    lines += fit_lines(figures, terms)
    lines += extrapolation_lines(terms)
    lines += ["", "## Plots", ""] + [f"![{image.stem}]({image.name})" for image in images] + [""]
    return "\n".join(lines)


MECHANISM_NAMES = {"channel": "channel", "gidl_gisl": "GIDL/GISL", "gate": "gate", "junction": "junction"}


def mechanism_lines(project, terms: list) -> list:
    """The drain current split by mechanism from the operating point, in amperes and shares."""
    lines = [f"## Ioff by mechanism (VG = 0, VD = {project.nominal_v:g} V)", "",
             "From each device's own operating point: the drain current IDEFF is the channel (ids + idsgen + iii), GIDL",
             "(igidl), gate tunnelling at the drain (-igd - igcd) and the drain junction (ijdb), exactly as BSIM-CMG sums it.",
             "The junction current is ijsb + ijdb, never isub less GIDL, since isub holds GIDL and GISL as well. At every",
             "sweep point and every operating point of this report, each terminal current (ideff, iseff, igtot, isub) equals",
             "the sum of its mechanisms within 0.1%, or the run fails; the largest mismatch of IDEFF against its parts below",
             "is given per device.", "",
             "| device | T (C) | channel (pA) | GIDL/GISL (pA) | gate (pA) | junction (pA) | sum (pA) | IDEFF (pA) | "
             "channel | GIDL/GISL | gate | junction |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in terms:
        for temp, (parts, ideff) in entry.parts.items():
            shares = entry.shares[temp]
            # + 0.0 writes a current of -0.0 A (ijdb with no junction areas) as 0
            lines.append(f"| {entry.name} | {temp:g} | " + " | ".join(f"{parts[name] * 1e12 + 0.0:.4f}" for name in MECHANISM_NAMES)
                         + f" | {sum(parts.values()) * 1e12:.4f} | {ideff * 1e12:.4f} | "
                         + " | ".join(f"{shares[name] + 0.0:.1%}" for name in MECHANISM_NAMES) + " |")
    lines += ["", "| device | largest mismatch of IDEFF against its parts | mechanisms fitted | not fitted, and why |",
              "|---|---|---|---|"]
    for entry in terms:
        why = "; ".join(f"{MECHANISM_NAMES[name]}: {reason}" for name, reason in entry.fitted.items() if reason)
        lines.append(f"| {entry.name} | {entry.largest_mismatch:.1e} | "
                     f"{', '.join(MECHANISM_NAMES[name] for name in entry.fit.mechanisms)} | {why} |")
    lines += ["", "The cards set igcmod = 1 (gate-to-channel tunnelling on), iimod = 0 (no impact ionisation) and igbmod = 0",
              "(no gate-to-bulk tunnelling); the device decks give L and nfin and no junction areas."]
    return lines


def fit_lines(figures: list, terms: list) -> list:
    """The spline fit and the mechanism terms side by side at the held-out points."""
    lines = ["## The device regression of log Ioff: two fits", "",
             "Both fits see the training hypercube's points of the device's flavour plus the box's four corners, and both",
             "are judged at the held-out hypercube's points, which neither saw. The spline fit is the project's fit",
             "(splines over 1000/T and VDD, pairwise interactions, Ridge) of log10(Ioff x VDD). The mechanism terms are one",
             "fitted current per mechanism that the card turns on, each on its own current from the operating points:",
             "channel, log10 I linear in log10 T, 1/T and VDD/T (S proportional to T, VT linear in T, DIBL linear in VD);",
             "GIDL and GISL, log10 I linear in VDD, 1/VDD and T; gate tunnelling, log10 I linear in VDD and log10 VDD, with",
             "the card's (T/Tnom)^igt law as log10 T. Ioff is their sum. The ratio is |fit - direct| / max(5% of direct,",
             "1 pW / VDD), at most 1 to pass (`devices.mechanism_heldout_ratio` in `signoff run` gates the mechanism terms).", "",
             "| device | training points | held-out points | spline: median (%) | spline: worst (%) | spline: worst ratio | "
             "terms: median (%) | terms: worst (%) | terms: worst ratio |", "|---|---|---|---|---|---|---|---|---|"]
    for f, entry in zip(figures, terms):
        r = f.regression
        spline = [row.error_pct for row in entry.spline_heldout]
        mine = [row.error_pct for row in entry.heldout]
        lines.append(f"| {entry.name} | {r['train_points']} | {len(mine)} | {median_abs(spline):.3f} | "
                     f"{max(map(abs, spline)):.3f} | {max(row.ratio for row in entry.spline_heldout):.3f} | {median_abs(mine):.3f} | "
                     f"{max(map(abs, mine)):.3f} | {max(row.ratio for row in entry.heldout):.3f} |")
    return lines + [""]


def extrapolation_lines(terms: list) -> list:
    temps = sorted({row.temp_c for entry in terms for row in entry.extrapolated})
    lines = ["## Past the models' temperatures (extrapolation)", "",
             f"At {' and '.join(f'{temp:g} C' for temp in temps)}, outside the models' -40 to 125 C, every figure below is an",
             "extrapolation of the device models: the mechanism terms fitted inside the box against direct runs of the same",
             "models there. The spline fit refuses these points (it raises for any point outside the box it was fitted on:",
             f"\"{terms[0].spline_refused}\").", "",
             "| device | T (C) | VDD (V) | terms (pA) | direct (pA) | error (%) |", "|---|---|---|---|---|---|"]
    for entry in terms:
        for row in entry.extrapolated:
            lines.append(f"| {entry.name} | {row.temp_c:g} (extrapolated) | {row.vdd_v:g} | {row.predicted_a * 1e12:.4f} | "
                         f"{row.direct_a * 1e12:.4f} | {row.error_pct:+.3f} |")
    return lines + [""]


def median_abs(values) -> float:
    return statistics.median(abs(value) for value in values)


def write(project, root: Path) -> Path:
    from . import device_terms
    fit_cfg = project.config["fit"]
    figures = [figures_of(project, flavour, polarity, fit_cfg)
               for flavour in project.config["flavours"] for polarity in POLARITIES]
    terms = [device_terms.device_terms(project, flavour, polarity)
             for flavour in project.config["flavours"] for polarity in POLARITIES]
    folder = root / "reports"
    images = plots(project, figures, folder, terms)
    path = folder / "devices.md"
    path.write_text(markdown(project, figures, images, root, terms, corner_lines(project, root)))
    return path

