"""reports/devices.md: the paper's method on the ASAP7 devices themselves.

Every figure in it comes from one `make report` run, and the report names the command and the commit.
"""

from __future__ import annotations

import dataclasses
import statistics
from pathlib import Path

import numpy as np

from . import device, device_terms, extract, predict, provenance
from .predict import REFERENCE_TEMP_C, UNSEEN_TEMPS_C

POLARITIES = ("n", "p")
REPORT_TEMPS_C = (-40.0, 25.0, 125.0)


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


def _nominal_vd(sweep, nominal_v: float) -> float:
    return min(sweep.vds_v, key=lambda vd: abs(vd - nominal_v))


def vt_over_temps(sweep, vd_v: float, icc: float) -> list:
    return [extract.vt_cc_v(sweep.vgs_v, sweep.data[(vd_v, temp)]["id"], icc) for temp in sweep.temps_c]


def figures_of(project, flavour: str, polarity: str) -> DeviceFigures:
    sweep = device.run_sweep(project, flavour, polarity)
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
    return DeviceFigures(project.kit.device_model(polarity, flavour), vt_v, s_mv, ioff, dibl, dvtdt, split, predicted)


def parameters_at(project, flavour: str, polarity: str, temp_c: float) -> tuple:
    """(VT, S, Ioff, DIBL, dVT/dT) of one device at temp_c and the project's nominal VD, from its
    sweep over the project's device box (its fit box within the models' temperatures)."""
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
             "Each corner's own model card and NLDM header's nominal VDD; the sweep spans the corner's fit box within the",
             "models' temperatures every 5 C, so dVT/dT is the slope over that span (tt: -40 to 125 C; ff: -15 to 125 C; ss:",
             "85 to 115 C).", "",
             "| corner | device | T (C) | VD (V) | VT (V) | S (mV/dec) | Ioff (pA) | DIBL (dec/V) | dVT/dT (mV/K) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name in CORNER_CONFIGS:
        corner = project if name == "asap7.toml" else Project(root / "config" / name, project.build)
        temp_c = REFERENCE_TEMP_C if corner.config["corner"] == "tt" else corner.grid[0][0]
        for flavour in corner.config["flavours"]:
            for polarity in POLARITIES:
                vt_v, s_mv, ioff, dibl, dvtdt = parameters_at(corner, flavour, polarity, temp_c)
                lines.append(f"| {corner.config['corner']} | {corner.kit.device_model(polarity, flavour)} | {temp_c:g} | {corner.nominal_v:g} | "
                             f"{vt_v:.4f} | {s_mv:.2f} | {ioff * 1e12:.3f} | {dibl:.3f} | {dvtdt:.4f} |")
    return lines + [""]


THERMAL_S_MV_DEC_25C = 1000 * 8.617333e-5 * (REFERENCE_TEMP_C + 273.15) * np.log(10)   # kT/q ln 10


class ReportError(Exception):
    pass


def beside_lines(project, root: Path, figures: list, terms: list) -> list:
    """Another kit's devices beside ASAP7's at 25 C and each kit's nominal VDD: the parameters, the
    mechanism shares, and what the differences say. Each sentence that states a direction checks it
    on the figures, so that the report can't say what the runs do not show."""
    from .build import Project
    asap7 = Project(root / "config" / "asap7.toml", project.build)
    theirs = [figures_of(asap7, flavour, polarity) for flavour in asap7.config["flavours"] for polarity in POLARITIES]
    their_terms = [device_terms.device_terms(asap7, flavour, polarity)
                   for flavour in asap7.config["flavours"] for polarity in POLARITIES]
    width_um = {}
    for one in (project, asap7):
        for flavour in one.config["flavours"]:
            for polarity in POLARITIES:
                width_um[one.kit.device_model(polarity, flavour)] = device.run_sweep(one, flavour, polarity).weff_m * 1e6
    kit = project.config["kit"]
    lines = [f"## {kit} beside ASAP7 at 25 C and nominal VDD", "",
             f"Each kit at its own nominal VDD ({project.nominal_v:g} V and {asap7.nominal_v:g} V), from the same extraction on each",
             "kit's own sweeps; Ioff per micrometre divides by the model's Weff. The body factor m is S over its ideal",
             f"(kT/q) ln 10, {THERMAL_S_MV_DEC_25C:.2f} mV/dec at 25 C; DIBL in mV/V is the decades per volt times S.", "",
             "| kit | device | VDD (V) | VT (V) | S (mV/dec) | m | Ioff (pA) | Ioff (pA/um) | DIBL (dec/V) | DIBL (mV/V) | "
             "dVT/dT (mV/K) | channel | GIDL/GISL | gate | junction |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, one, found, found_terms in ((kit, project, figures, terms), ("asap7", asap7, theirs, their_terms)):
        for f, entry in zip(found, found_terms):
            shares = entry.shares[REFERENCE_TEMP_C]
            lines.append(f"| {name} | {f.name} | {one.nominal_v:g} | {f.vt_v:.4f} | {f.s_mv_dec:.2f} | "
                         f"{f.s_mv_dec / THERMAL_S_MV_DEC_25C:.2f} | {f.ioff_a * 1e12:.4f} | {f.ioff_a * 1e12 / width_um[f.name]:.3f} | "
                         f"{f.dibl_dec_v:.3f} | {f.dibl_dec_v * f.s_mv_dec:.1f} | {f.dvtdt_mv_k:.3f} | "
                         + " | ".join(f"{shares[part] + 0.0:.1%}" for part in MECHANISM_NAMES) + " |")

    def need(claim: bool, what: str) -> None:
        if not claim:
            raise ReportError(f"the comparison's text says {what}, and this run's figures do not show it")

    nmos, pmos = (next(f for f in figures if f.name == project.kit.device_model(polarity, project.config["flavours"][0]))
                  for polarity in POLARITIES)
    shares = {entry.name: entry.shares[REFERENCE_TEMP_C] for entry in terms}
    hot = {entry.name: entry.shares[125.0] for entry in terms}
    need(min(f.s_mv_dec for f in figures) > max(f.s_mv_dec for f in theirs), "that every sky130 S exceeds every ASAP7 S")
    need(min(f.dibl_dec_v * f.s_mv_dec for f in figures) > max(f.dibl_dec_v * f.s_mv_dec for f in theirs if f.name.startswith("nmos")),
         "that sky130's DIBL in mV/V exceeds ASAP7's NMOS")
    need(min(abs(f.dvtdt_mv_k) for f in figures) > max(abs(f.dvtdt_mv_k) for f in theirs), "that sky130's |dVT/dT| exceeds ASAP7's")
    need(max(f.ioff_a / width_um[f.name] for f in figures) * 100 < min(f.ioff_a / width_um[f.name] for f in theirs),
         "that sky130's Ioff per micrometre is over a hundred times below ASAP7's")
    need(shares[pmos.name]["gidl_gisl"] > 0.5 and shares[nmos.name]["gidl_gisl"] == 0, "that GIDL carries the PMOS's Ioff and none of the NMOS's")
    need(all(abs(share["gate"]) == 0 for share in shares.values()), "that the gate current is zero")
    need(hot[pmos.name]["channel"] > 0.5, "that the PMOS's channel leads at 125 C")
    gidl_pa = {temp: parts["gidl_gisl"] * 1e12 for temp, (parts, _) in next(e for e in terms if e.name == pmos.name).parts.items()}
    need(max(gidl_pa.values()) - min(gidl_pa.values()) <= 1e-3 * max(gidl_pa.values()),
         "that the PMOS's GIDL is the same at -40, 25 and 125 C")
    need(min(f.vt_v for f in figures) > 2 * max(f.vt_v for f in theirs) and max(f.vt_v for f in figures) < 6 * min(f.vt_v for f in theirs),
         "that sky130's VT is two to five times ASAP7's")
    s_low, s_high = min(f.s_mv_dec for f in theirs), max(f.s_mv_dec for f in theirs)
    lines += ["", "What differs, and why:", "",
              f"- **S.** sky130's devices turn off more slowly: {nmos.s_mv_dec:.1f} and {pmos.s_mv_dec:.1f} mV/dec, against "
              f"{s_low:.1f} to {s_high:.1f} for every ASAP7 device. In a planar bulk device the gate reaches the channel through "
              "the oxide in series with the depletion layer under it, so m = 1 + Cdep/Cox sets S above the ideal "
              f"(m = {nmos.s_mv_dec / THERMAL_S_MV_DEC_25C:.2f} and {pmos.s_mv_dec / THERMAL_S_MV_DEC_25C:.2f}); the FinFET's gate "
              "wraps three sides of a thin undoped fin, and its m stays within a few percent of 1.",
              f"- **DIBL.** Per volt of drain the two kits are of one order in decades ({nmos.dibl_dec_v:.3f} and "
              f"{pmos.dibl_dec_v:.3f} dec/V against {min(f.dibl_dec_v for f in theirs):.2f} to {max(f.dibl_dec_v for f in theirs):.2f}), but as a VT shift sky130's is larger "
              f"({nmos.dibl_dec_v * nmos.s_mv_dec:.0f} and {pmos.dibl_dec_v * pmos.s_mv_dec:.0f} mV/V against "
              f"{min(f.dibl_dec_v * f.s_mv_dec for f in theirs):.0f} to {max(f.dibl_dec_v * f.s_mv_dec for f in theirs):.0f}), and it acts "
              f"over a supply {project.nominal_v / asap7.nominal_v:.1f} times higher: from VD = 50 mV to VDD its NMOS gains "
              f"{nmos.dibl_dec_v * (project.nominal_v - 0.05):.2f} decades of off current, ASAP7's nmos_rvt "
              f"{theirs[0].dibl_dec_v * (asap7.nominal_v - 0.05):.2f}. At L = 150 nm a planar drain still lowers the source "
              "barrier through the depletion region; the fin's gate screens the drain from it at a seventh of the length.",
              f"- **dVT/dT.** sky130's VT falls faster with temperature ({nmos.dvtdt_mv_k:.2f} and {pmos.dvtdt_mv_k:.2f} mV/K against "
              f"{max(f.dvtdt_mv_k for f in theirs):.2f} to {min(f.dvtdt_mv_k for f in theirs):.2f}). A doped planar channel's VT "
              "holds the Fermi potential and the depletion charge, which both fall as the temperature rises, more steeply the "
              "heavier the doping; the high-VT PMOS, whose VT comes from a heavier implant, falls fastest. The undoped fin's VT is "
              "set by the gate's work function, and moves far less.",
              f"- **Ioff and its mechanisms.** Per micrometre of width sky130 leaks over a hundred times less "
              f"({nmos.ioff_a * 1e12 / width_um[nmos.name]:.3f} and {pmos.ioff_a * 1e12 / width_um[pmos.name]:.3f} pA/um): its VT is "
              "two to five times ASAP7's, divided by a larger S. With its channel that far off, the high-VT PMOS's Ioff at "
              f"25 C is GIDL ({shares[pmos.name]['gidl_gisl']:.0%}), from the 1.8 V drain-to-gate field over a gate overlap; "
              f"at 125 C the channel leads ({hot[pmos.name]['channel']:.0%}). GIDL in these cards (BSIM4 version 4.5) has no "
              f"temperature dependence: the PMOS's reads {gidl_pa[REFERENCE_TEMP_C]:.4f} pA at -40, 25 and 125 C alike, so a colder "
              "part does not leak less through it. The NMOS card has no GIDL term (agidl = 0 in every bin), so its "
              "Ioff is channel current and, at the cold end, the junction's fixed 10 fA. Neither card computes gate "
              "tunnelling (igcmod = igbmod = 0); through their 4.1 to 4.2 nm of oxide (toxe) it would be negligible anyway, where ASAP7's thin "
              "oxide gives a few percent at 25 C and more at -40 C. The paper's predictor models the channel alone, so on "
              "the PMOS it misses the total by nearly all of it wherever GIDL leads.", ""]
    return lines


def extremes(values: dict) -> tuple:
    """(name of the least, name of the greatest) of {name: value}; a tie keeps the first name."""
    if not values:
        raise ValueError("no values to pick from")
    least = min(values, key=lambda name: values[name])
    greatest = max(values, key=lambda name: values[name])
    return least, greatest


def _error_pct(predicted_a: float, direct_a: float) -> float:
    return 100 * (predicted_a - direct_a) / direct_a


def report_name(project) -> str:
    """devices for ASAP7, devices_KIT for another kit."""
    return "devices" if project.config["kit"] == "asap7" else f"devices_{project.config['kit']}"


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
    name = report_name(project)
    made_by = {"Description": "Written by make report (python -m fathom_leak.cli report) from fathom-leak's own "
                              f"ngspice runs; see reports/{name}.md"}
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for flavour in project.config["flavours"]:
        for polarity, axis in zip(POLARITIES, axes):
            sweep = device.run_sweep(project, flavour, polarity)
            vd = _nominal_vd(sweep, project.nominal_v)
            axis.semilogy(sweep.vgs_v, sweep.data[(vd, REFERENCE_TEMP_C)]["id"], label=project.kit.device_model(polarity, flavour))
    for axis, polarity in zip(axes, POLARITIES):
        axis.set_xlabel("|VG| (V)")
        axis.set_ylabel("|ID| (A)")
        axis.set_title(f"{'NMOS' if polarity == 'n' else 'PMOS'}, 25 C, |VD| = {project.nominal_v:g} V", fontsize=9)
        axis.legend(fontsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    written.append(folder / f"{name}_id_vg.png")
    fig.savefig(written[-1], metadata=made_by)
    plt.close(fig)

    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=90)
    for flavour in project.config["flavours"]:
        for polarity in POLARITIES:
            sweep = device.run_sweep(project, flavour, polarity)
            vd = _nominal_vd(sweep, project.nominal_v)
            ioff = [extract.ioff_a(sweep.vgs_v, sweep.data[(vd, temp)]["id"]) for temp in sweep.temps_c]
            axis.semilogy(sweep.temps_c, ioff, label=project.kit.device_model(polarity, flavour))
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("Ioff (A), VG = 0")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    written.append(folder / f"{name}_ioff_t.png")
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
    written.append(folder / f"{name}_predictor_errors.png")
    fig.savefig(written[-1], metadata=made_by)
    plt.close(fig)
    return written



def intro_lines(project, root: Path) -> list:
    commit = provenance.commit_of(root)
    paper = ("The method is that of \"Intrinsic Leakage in Low Power Deep Submicron CMOS ICs\" (International Test "
             "Conference 1997), sections III and IV.")
    if project.config["kit"] == "asap7":
        return ["# Devices: the paper's method on the ASAP7 FinFETs", "",
                f"Written by `make report` (python -m fathom_leak.cli report) at commit {commit}, from this",
                f"project's own ngspice runs: {project.model_card.name} with the OSDI BSIM-CMG, one device of L = 20 nm",
                f"and nfin = 1 per flavour and polarity, corner tt. {paper}", ""]
    return [f"# Devices: the paper's method on the {project.config['kit']} high-VT devices", "",
            f"Written by `make report CONFIG=config/{project.config['kit']}.toml` (python -m fathom_leak.cli report) at commit",
            f"{commit}, from this project's own ngspice runs: the kit's BSIM4 cards through section {project.config['corner']} of",
            f"sky130.lib.spice (`.lib`), built into ngspice, one device each: {project.kit.geometry()}. The NMOS",
            "is the partner that sky130_fd_sc_hd pairs with the high-VT PMOS; the kit has no high-VT NMOS. The nominal",
            f"VDD, {project.nominal_v:g} V, is read from the header of sky130_fd_sc_hd's tt 25 C 1.8 V Liberty. {paper}", ""]


def markdown(project, figures: list, images: list, root: Path, terms: list, corners: list = (), beside: list = ()) -> str:
    per_fin = " per fin" if project.config["kit"] == "asap7" else ""
    lines = intro_lines(project, root) + [
             f"## Parameters at 25 C, VD = {project.nominal_v:g} V", "",
             f"VT at constant current (100 nA x Weff/Leff{per_fin}); S from the steepest weak-inversion slope below VT;",
             "Ioff at VG = 0; DIBL at VG = VT - 0.1 V between VD = 50 mV and VDD; dVT/dT the least-squares slope of VT",
             "over the sweep's temperatures (-40 to 125 C every 5 C).", "",
             "| device | VT (V) | S (mV/dec) | Ioff (pA) | DIBL (dec/V) | dVT/dT (mV/K) |", "|---|---|---|---|---|---|"]
    for f in figures:
        lines.append(f"| {f.name} | {f.vt_v:.4f} | {f.s_mv_dec:.2f} | {f.ioff_a * 1e12:.3f} | {f.dibl_dec_v:.3f} | {f.dvtdt_mv_k:.4f} |")
    least, greatest = extremes({f.name: f.ioff_a for f in figures})
    lines += ["", f"Lowest Ioff at 25 C: {least}; highest: {greatest}.", ""]
    lines += corners
    lines += beside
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
    if project.config["kit"] == "asap7":
        lines += ["", "The extended predictor misses the total about as far as the paper's misses the channel current: its GIDL and",
                  "gate terms carry those currents closely, so what remains is the channel predictor's own error, 30 to 40% for",
                  "the PMOS devices.", ""]
    else:
        lines += [""]
    lines += fit_lines(terms, "mechanism_heldout_ratio" if project.config["kit"] == "asap7" else f"{project.config['kit']}_heldout_ratio")
    lines += extrapolation_lines(terms)
    lines += ["", "## Plots", ""] + [f"![{image.stem}]({image.name})" for image in images] + [""]
    return "\n".join(lines)


MECHANISM_NAMES = {"channel": "channel", "gidl_gisl": "GIDL/GISL", "gate": "gate", "junction": "junction"}


def mechanism_lines(project, terms: list) -> list:
    """The drain current split by mechanism from the operating point, in amperes and shares."""
    asap7 = project.config["kit"] == "asap7"
    drain = "IDEFF" if asap7 else "IDRAIN"
    lines = [f"## Ioff by mechanism (VG = 0, VD = {project.nominal_v:g} V)", ""]
    if asap7:
        lines += ["From each device's own operating point: the drain current IDEFF is the channel (ids + idsgen + iii), GIDL",
                  "(igidl), gate tunnelling at the drain (-igd - igcd) and the drain junction (ijdb), exactly as BSIM-CMG sums it.",
                  "The junction current is ijsb + ijdb, never isub less GIDL, since isub holds GIDL and GISL as well. At every",
                  "sweep point and every operating point of this report, each terminal current (ideff, iseff, igtot, isub) equals",
                  "the sum of its mechanisms within 0.1%, or the run fails; the largest mismatch of IDEFF against its parts below",
                  "is given per device.", ""]
    else:
        lines += ["BSIM4 gives no terminal currents on the instance, so each deck drives all four terminals from their own",
                  "sources and reads the terminal currents through them. The drain's is the channel (id + isub, impact",
                  "ionisation counted with the channel), GIDL (igidl), gate tunnelling (-igd - igcd) and the drain junction",
                  "(-ibd), as BSIM4 sums it. At every sweep point and every operating point of this report, each terminal",
                  "current (drain, source, gate, bulk) equals the sum of its mechanisms within 0.1%, or the run fails; the",
                  "largest mismatch of the drain current against its parts below is given per device.", ""]
    lines += [f"| device | T (C) | channel (pA) | GIDL/GISL (pA) | gate (pA) | junction (pA) | sum (pA) | {drain} (pA) | "
              "channel | GIDL/GISL | gate | junction |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in terms:
        for temp, (parts, ideff) in entry.parts.items():
            shares = entry.shares[temp]
            # + 0.0 writes a current of -0.0 A (ijdb with no junction areas) as 0
            lines.append(f"| {entry.name} | {temp:g} | " + " | ".join(f"{parts[name] * 1e12 + 0.0:.4f}" for name in MECHANISM_NAMES)
                         + f" | {sum(parts.values()) * 1e12:.4f} | {ideff * 1e12:.4f} | "
                         + " | ".join(f"{shares[name] + 0.0:.1%}" for name in MECHANISM_NAMES) + " |")
    lines += ["", f"| device | largest mismatch of {drain} against its parts | mechanisms fitted | not fitted, and why |",
              "|---|---|---|---|"]
    for entry in terms:
        why = "; ".join(f"{MECHANISM_NAMES[name]}: {reason}" for name, reason in entry.fitted.items() if reason)
        lines.append(f"| {entry.name} | {entry.largest_mismatch:.1e} | "
                     f"{', '.join(MECHANISM_NAMES[name] for name in entry.fit.mechanisms)} | {why} |")
    if asap7:
        lines += ["", "The cards set igcmod = 1 (gate-to-channel tunnelling on), iimod = 0 (no impact ionisation) and igbmod = 0",
                  "(no gate-to-bulk tunnelling); the device decks give L and nfin and no junction areas."]
    else:
        lines += ["", "Every bin of both cards sets igcmod = igbmod = 0, so the model has no gate-tunnelling term at all: the gate",
                  "column reads zero because the card computes none, not because it is small. The NMOS card's bins all set",
                  "agidl = 0 (no GIDL); the PMOS card's do not. The hd netlists give no junction areas or perimeters, and",
                  "neither do the decks; BSIM4 then takes a saturation current of 1e-14 A for each junction, so the drain",
                  "junction reads 10 fA at every temperature, plus gmin (1e-15 S here) times the drain voltage. That is part",
                  "of Ioff as ngspice computes it for these netlists, but it is not a junction of any drawn size, so it is not",
                  "fitted, and it sets the cold NMOS's Ioff."]
    return lines


def fit_lines(terms: list, figure: str = "mechanism_heldout_ratio") -> list:
    """The spline fit and the mechanism terms side by side at the held-out points."""
    lines = ["## The device regression of log Ioff: two fits", "",
             "Both fits see the training hypercube's points of the device's flavour plus the box's four corners, and both",
             "are judged at the held-out hypercube's points, which neither saw. The spline fit is the project's fit",
             "(splines over 1000/T and VDD, pairwise interactions, Ridge) of log10(Ioff x VDD). The mechanism terms are one",
             "fitted current per mechanism that the card turns on, each on its own current from the operating points:",
             "channel, log10 I linear in log10 T, 1/T and VDD/T (S proportional to T, VT linear in T, DIBL linear in VD);",
             "GIDL and GISL, log10 I linear in VDD, 1/VDD and T; gate tunnelling, log10 I linear in VDD and log10 VDD, with",
             "the card's (T/Tnom)^igt law as log10 T. Ioff is their sum. The ratio is |fit - direct| / max(5% of direct,",
             f"1 pW / VDD), at most 1 to pass (`devices.{figure}` in `signoff run` gates the mechanism terms).", "",
             "| device | training points | held-out points | spline: median (%) | spline: worst (%) | spline: worst ratio | "
             "terms: median (%) | terms: worst (%) | terms: worst ratio |", "|---|---|---|---|---|---|---|---|---|"]
    for entry in terms:
        spline = [row.error_pct for row in entry.spline_heldout]
        mine = [row.error_pct for row in entry.heldout]
        lines.append(f"| {entry.name} | {entry.train_points} | {len(mine)} | {median_abs(spline):.3f} | "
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
    figures = [figures_of(project, flavour, polarity)
               for flavour in project.config["flavours"] for polarity in POLARITIES]
    terms = [device_terms.device_terms(project, flavour, polarity)
             for flavour in project.config["flavours"] for polarity in POLARITIES]
    folder = root / "reports"
    images = plots(project, figures, folder, terms)
    path = folder / f"{report_name(project)}.md"
    if project.config["kit"] == "asap7":
        path.write_text(markdown(project, figures, images, root, terms, corner_lines(project, root)))
    else:
        path.write_text(markdown(project, figures, images, root, terms, beside=beside_lines(project, root, figures, terms)))
    return path

