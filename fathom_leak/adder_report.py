"""reports/adder.md: the mapped adder's IDDQ and leakage power per input vector at each tt corner,
predicted from the libraries and by OpenSTA against a direct run of the whole mapped netlist."""

from __future__ import annotations

import csv
import math
import re
from pathlib import Path

from . import adder, liberty, provenance
from .adder import AdderError
from .progress import Progress

COMMAND = "make adder-report (python -m fathom_leak.cli adder-report)"
BOUND_PCT = 10.0        # the signoff bound of both the IDDQ and the power error


def corner_name(temp_c: float, vdd_v: float) -> str:
    return "tt_" + liberty.corner_tag(temp_c, vdd_v)


def signed_iddq_error_pct(row: adder.VectorRow) -> float:
    return 100 * (row.predicted.iddq_a - row.direct.iddq_a) / row.direct.iddq_a


def signed_power_error_pct(row: adder.VectorRow) -> float:
    return 100 * (row.sta_power_w - row.direct.device_power_w) / row.direct.device_power_w


def check_row(row: adder.VectorRow) -> None:
    """Every error divides by a current or power that must be positive; a sign flipped there would
    make the error negative, and so never the worst."""
    values = {"direct IDDQ": row.direct.iddq_a, "direct power": row.direct.device_power_w,
              "predicted IDDQ": row.predicted.iddq_a, "OpenSTA's power": row.sta_power_w}
    for what, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise AdderError(f"{row.flavour} {row.inputs}: the {what} is {value!r}, not a positive number")
    figures = (row.iddq_error_pct, row.power_error_pct, row.net_gate_ratio, row.second_error_pct, row.below_floor_share)
    if not all(math.isfinite(figure) for figure in figures):
        raise AdderError(f"{row.flavour} {row.inputs}: an error figure is not a number ({figures})")


def extremes_by_flavour(rows: list, flavours: list) -> dict:
    """{flavour: (highest, lowest) direct IDDQ row}; the first of equals. A flavour without rows fails."""
    if not rows:
        raise AdderError("no vector was run")
    found = {}
    for flavour in flavours:
        mine = [row for row in rows if row.flavour == flavour]
        if not mine:
            raise AdderError(f"no vector of flavour {flavour} was run")
        found[flavour] = (max(mine, key=lambda row: row.direct.iddq_a), min(mine, key=lambda row: row.direct.iddq_a))
    return found


def floor_shares(rows: list) -> tuple:
    """(largest share of one vector's IDDQ, share of the summed IDDQ) from entries below 1 pW / VDD."""
    if not rows:
        raise AdderError("no vector was run")
    largest = adder.worst(rows, lambda row: row.below_floor_share).below_floor_share
    return largest, sum(row.predicted.below_floor_a for row in rows) / sum(row.predicted.iddq_a for row in rows)


def read_counts(path: Path) -> dict:
    """{cell: instances} of a mapping's cells.txt, whose last line gives their total."""
    if not Path(path).is_file():
        raise AdderError(f"{path} is missing: `make adder` maps the design")
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    counts = {}
    for line in lines[:-1]:
        match = re.fullmatch(r"(\d+) (\S+)", line)
        if match is None:
            raise AdderError(f"{path}: the line {line!r} does not parse as COUNT CELL")
        if match[2] in counts:
            raise AdderError(f"{path}: {match[2]} is counted twice")
        counts[match[2]] = int(match[1])
    total = re.fullmatch(r"(\d+) instances", lines[-1]) if lines else None
    if total is None or int(total[1]) != sum(counts.values()) or not counts:
        raise AdderError(f"{path}: the cell counts do not end in their total, \"N instances\"")
    return counts


def _where(row: adder.VectorRow) -> str:
    return f"{row.flavour} {row.inputs}"


def corner_line(name: str, rows: list) -> str:
    if not rows:
        raise AdderError(f"{name}: no vector was run")
    iddq = adder.worst(rows, lambda row: row.iddq_error_pct)
    power = adder.worst(rows, lambda row: row.power_error_pct)
    gates = adder.worst(rows, lambda row: row.net_gate_ratio)
    second = adder.worst(rows, lambda row: row.second_error_pct)
    largest, summed = floor_shares(rows)
    return (f"| {name} | {len(rows)} | {signed_iddq_error_pct(iddq):+.3f} | {_where(iddq)} | {signed_power_error_pct(power):+.3f} | "
            f"{_where(power)} | {gates.net_gate_ratio:.3f} | {second.second_error_pct:.4f} | {100 * largest:.3f} | {100 * summed:.3f} |")


def histogram(rows: list, path: Path, flavours: list) -> Path:
    """Signed IDDQ error per flavour over every corner, with the bound marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    errors = {flavour: [signed_iddq_error_pct(row) for row in rows if row.flavour == flavour] for flavour in flavours}
    empty = [flavour for flavour, values in errors.items() if not values]
    if not rows or empty:
        raise AdderError(f"no vector of flavour {', '.join(empty or flavours)} to plot")
    reach = max(1.2 * BOUND_PCT, 1.05 * max(abs(value) for values in errors.values() for value in values))
    edges = [reach * (step / 20 - 1) for step in range(41)]
    fig, axes = plt.subplots(1, len(flavours), figsize=(3.2 * len(flavours), 3.0), dpi=90, sharey=True, squeeze=False)
    for axis, flavour in zip(axes[0], flavours):
        axis.hist(errors[flavour], bins=edges, color="tab:blue")
        for bound in (-BOUND_PCT, BOUND_PCT):
            axis.axvline(bound, color="tab:red", linewidth=0.8)
        axis.set_title(f"{flavour}: {len(errors[flavour])} vectors")
        axis.set_xlabel("IDDQ error (%)")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("vectors")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    # the temporary file's name has no .png, so the format is given
    fig.savefig(path, format="png",
                metadata={"Description": f"Written by {COMMAND} from fathom-leak's own ngspice runs; see reports/adder.md"})
    plt.close(fig)
    return path


def check_plan(corners: list, plan: adder.Plan, flavours: list) -> None:
    """Each corner run holds, for each flavour, exactly the vectors the plan chose there, each once and
    with the plan's reasons."""
    for name, rows in corners:
        for flavour in flavours:
            judged = [(row.index, row.reasons) for row in rows if row.flavour == flavour]
            if (name, flavour) in plan.skipped and not judged:
                continue
            chosen = sorted(plan.reasons(name, flavour).items())
            if sorted(judged) != chosen:
                raise AdderError(f"{name}: flavour {flavour} judged {len(judged)} vectors, and the plan chose {len(chosen)}"
                                 " (or the same number with other vectors or reasons)")


def vector_numbers(reasons: dict, reason: str) -> str:
    numbers = [str(number) for number, why in reasons.items() if reason in why]
    return ", ".join(numbers) if numbers else "none"


def plan_lines(corners: list, plan: adder.Plan, flavours: list, adder_config: dict) -> list:
    """The section on the vectors run: how they are chosen, each corner's share, and each list."""
    settings = adder.adder_settings(adder_config)
    run = [name for name, _ in corners]
    lines = ["## Vectors run", "",
             "`make adder` chooses the vectors from the libraries' prediction before any direct run, from the libraries of",
             f"every corner that signoff runs the adder bench at ({len(plan.corners)} corners), so that every corner's run makes",
             "the same choice. An entry below the bound's floor of 1 pW / VDD is judged by the cell bench only to that floor,",
             "so the more of a vector's IDDQ comes from such entries, the more likely the vector is to miss. A flavour's",
             "below-floor share is the part of its IDDQ, summed over every vector, that comes from such entries, and a",
             "corner's share is the largest of its flavours'. Each flavour is a design of its own, so a sum across them",
             "would let the leakiest drown the others, and each flavour's vectors of largest share are on the list at",
             "every corner.",
             f"Every input vector runs at the corners of largest share, {' and '.join(plan.every)}.", "",
             "| corner | " + " | ".join(f"{flavour} share (%)" for flavour in flavours)
             + " | corner's share (%) | vectors | in this report |",
             "|---|" + "---|" * (len(flavours) + 3)]
    for name in plan.corners:
        shares = plan.shares[name]
        cells = [f"{100 * shares[flavour]:.4f}" if flavour in shares else "not run" for flavour in flavours]
        lines.append(f"| {name} | {' | '.join(cells)} | {100 * plan.corner_share(name):.4f} | "
                     f"{'every vector' if name in plan.every else 'the list'} | {'yes' if name in run else 'no'} |")
    lines += ["", "Each other corner runs, for each flavour, a list chosen from that flavour's prediction there: all-zero,",
              "all-one, the vectors of highest and lowest predicted IDDQ, the "
              f"{settings['below_floor_vectors']} vectors with the largest below-floor share of their",
              "own IDDQ (of those with any), and a fixed-seed sample of "
              f"{settings['sample_vectors']} of the rest (seed {settings['sample_seed']}). Equal values go to the",
              "lower vector number. A vector's number holds the input bits a[0] to a[3], b[0] to b[3] and ci as its",
              "bits 0 to 8, so a=5 b=9 ci=1 is vector 405. Where reasons coincide the list is shorter. The table gives,",
              "for each corner of this report and each flavour, the vectors judged and why each is on the list; at a",
              "corner that runs every vector, the other columns give the vectors that its list would hold.", "",
              "| corner | flavour | judged | all-zero | all-one | highest | lowest | below-floor share | sample |",
              "|---|---|---|---|---|---|---|---|---|"]
    for name in run:
        for flavour in flavours:
            if (name, flavour) in plan.skipped:
                lines.append(f"| {name} | {flavour} | not run: {', '.join(plan.skipped[(name, flavour)])} left out | | | | | | |")
                continue
            reasons = plan.reasons(name, flavour)
            judged = f"every vector, {len(reasons)}" if name in plan.every else str(len(reasons))
            lines.append(f"| {name} | {flavour} | {judged} | "
                         + " | ".join(vector_numbers(reasons, reason) for reason in adder.REASONS[1:]) + " |")
    return lines


def markdown(corners: list, counts: dict, flavours: list, adder_config: dict, commit: str, versions: str, plot: str,
             plan: adder.Plan) -> str:
    """The report from [(corner name, [VectorRow])] in the grid's order, {flavour: {cell: instances}} and
    the plan that chose the vectors."""
    if not corners:
        raise AdderError("no corner was run")
    everything = [row for _, rows in corners for row in rows]
    for row in everything:
        check_row(row)
    check_plan(corners, plan, flavours)
    lines = ["# Adder: IDDQ and leakage power of a mapped design per input vector", "",
             "Written by `make adder-report` (python -m fathom_leak.cli adder-report) at commit "
             f"{commit}, with {versions}, from this project's own runs.",
             f"The design, {adder_config['top']}, is mapped by Yosys onto each flavour's cells. For each input vector, IDDQ is",
             "predicted from the libraries' leakage_current groups: the pg_current (VDD) of each instance in its state, plus",
             "the gate_leakage that the internal nets at 1 feed, which their drivers' pull-ups carry from VDD. It is compared",
             "with the current into the VDD pin in an ngspice DC run of the whole mapped netlist, built of the kit's own",
             "subcircuits. OpenSTA's report_power leakage, with the vector set by set_case_analysis, is compared with the",
             "devices' power in the same run. Either error is |predicted - direct| / direct, and the bound is",
             f"{BOUND_PCT:g}% for both.", "",
             "## The mapping", "",
             "Each flavour's mapping uses the cells that every one of its libraries holds.", "",
             "| flavour | instances | cells |", "|---|---|---|"]
    for flavour in flavours:
        held = counts[flavour]
        lines.append(f"| {flavour} | {sum(held.values())} | {', '.join(f'{count} {cell}' for cell, count in held.items())} |")
    lines += ["", "## Errors per corner", "",
              "Each corner's worst errors are taken over its vectors of every flavour and given with their sign and the",
              "vector where they occur. The net-gate ratio is |predicted - direct| / max(5% of direct, 1 pW / VDD) of the",
              "gate currents that the internal nets at 1 feed, the part of IDDQ that no cell's own entry holds. The second",
              "calculation takes IDDQ from OpenSTA's power again, as (power - VDD x the gate currents that the primary inputs",
              "at 1 feed) / VDD, against the sum of the current groups; signoff bounds it at 1% (adder_second_iddq).",
              "The last two columns give the part of IDDQ that comes from entries below the bound's floor of 1 pW / VDD, as",
              "the largest share of any one vector and as the share of the IDDQ summed over all the corner's vectors.", "",
              "| corner | vectors | worst IDDQ error (%) | where | worst power error (%) | where | worst net-gate ratio | "
              "worst second calculation (%) | largest below-floor share (%) | below-floor share of the sum (%) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    lines += [corner_line(name, rows) for name, rows in corners]
    iddq_beyond = sum(row.iddq_error_pct > BOUND_PCT for row in everything)
    power_beyond = sum(row.power_error_pct > BOUND_PCT for row in everything)
    lines += ["", f"Vectors beyond the {BOUND_PCT:g}% bound: {iddq_beyond} of {len(everything)} in IDDQ and {power_beyond} of "
              f"{len(everything)} in power.", "",
              "The signed IDDQ error, (predicted - direct) / direct, of every vector at every corner, with the bound in red:", "",
              f"![IDDQ error histograms per flavour]({plot})", "",
              "## Highest and lowest IDDQ", "",
              "Per corner and flavour, the vectors of highest and lowest direct IDDQ. The lowest-IDDQ vectors are the ones",
              "an IDDQ screen would apply, since a defect's current stands out most against the least quiescent current.", "",
              "| corner | flavour | highest vector | direct (pA) | predicted (pA) | lowest vector | direct (pA) | predicted (pA) |",
              "|---|---|---|---|---|---|---|---|"]
    for name, rows in corners:
        for flavour, (highest, lowest) in extremes_by_flavour(rows, flavours).items():
            lines.append(f"| {name} | {flavour} | {highest.inputs} | {highest.direct.iddq_a * 1e12:.4f} | "
                         f"{highest.predicted.iddq_a * 1e12:.4f} | {lowest.inputs} | {lowest.direct.iddq_a * 1e12:.4f} | "
                         f"{lowest.predicted.iddq_a * 1e12:.4f} |")
    lines += [""] + plan_lines(corners, plan, flavours, adder_config)
    return "\n".join(lines) + "\n"


def write_vectors(corners: list, path: Path) -> Path:
    """Every row of every corner, one line each."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "flavour", "vector", "inputs", "predicted_iddq_pa", "predicted_cells_pa", "predicted_nets_pa",
                         "predicted_inputs_pa", "below_floor_pa", "direct_iddq_pa", "iddq_error_pct", "sta_power_pw",
                         "direct_power_pw", "source_power_pw", "power_error_pct", "direct_net_gates_pa", "net_gate_ratio",
                         "second_error_pct", "below_floor_share", "attempt", "reasons"])
        for name, rows in corners:
            for row in rows:
                predicted, direct = row.predicted, row.direct
                picoamperes = [predicted.iddq_a, predicted.cells_a, predicted.nets_a, predicted.inputs_a,
                               predicted.below_floor_a, direct.iddq_a]
                picowatts = [row.sta_power_w, direct.device_power_w, direct.source_power_w]
                writer.writerow([name, row.flavour, row.index, row.inputs]
                                + [f"{value * 1e12:.6g}" for value in picoamperes] + [f"{signed_iddq_error_pct(row):.4f}"]
                                + [f"{value * 1e12:.6g}" for value in picowatts] + [f"{signed_power_error_pct(row):.4f}"]
                                + [f"{direct.net_gates_a * 1e12:.6g}", f"{row.net_gate_ratio:.6f}", f"{row.second_error_pct:.6f}",
                                   f"{row.below_floor_share:.6f}", direct.attempt, "; ".join(row.reasons)])
    return path


def write(project, root: Path) -> Path:
    config = project.config
    flavours = config["flavours"]
    work = project.build / "adder" / "report"

    # every corner first, so that a failure leaves the committed report as it was
    counts = {flavour: read_counts(adder.mapped_folder(project.build, flavour) / "cells.txt") for flavour in flavours}
    plan = adder.read_plan(config, project.build, project.build / "lib", adder.signoff_corners(root))
    progress = Progress("adder report", len(project.grid), "corners")
    corners = []
    for temp_c, vdd_v in project.grid:
        name = corner_name(temp_c, vdd_v)
        rows = adder.run_corner(config, project.kit, project.build, project.build / "lib", name, temp_c, vdd_v,
                                project.model_card, work / name, plan=plan)
        corners.append((name, rows))
        progress.advance()

    # text, figure and table beside their places, then moved in
    reports = root / "reports"
    path, plot = reports / "adder.md", reports / "adder_iddq_error_hist.png"
    table = work / "vectors.csv"
    text = markdown(corners, counts, flavours, config["adder"], provenance.commit_of(root), provenance.versions_text(), plot.name,
                    plan)
    staged = [(plot.with_name(plot.name + ".tmp"), plot), (table.with_name(table.name + ".tmp"), table),
              (path.with_name(path.name + ".tmp"), path)]
    try:
        histogram([row for _, rows in corners for row in rows], staged[0][0], flavours)
        write_vectors(corners, staged[1][0])
        staged[2][0].write_text(text)
    except BaseException:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise
    for temporary, final in staged:
        temporary.replace(final)
    return path
