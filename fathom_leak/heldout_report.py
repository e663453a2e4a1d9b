"""reports/heldout.md: the held-out errors per flavour with histograms and the five worst entries,
and the spread of the cold solutions that pass the checks."""

from __future__ import annotations

from pathlib import Path

from . import heldout, leftout, provenance

COMMAND = "make heldout-report (python -m fathom_leak.cli heldout-report)"


def histograms(rows: list, path: Path, flavours: list) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, len(flavours), figsize=(3.2 * len(flavours), 3.0), dpi=90, sharey=True)
    for axis, flavour in zip(axes, flavours):
        ratios = [row.ratio for row in rows if row.flavour == flavour]
        axis.hist(ratios, bins=[step / 20 for step in range(0, 21)], color="tab:blue")
        axis.axvline(1.0, color="tab:red", linewidth=0.8)
        axis.set_title(f"{flavour}: {len(ratios)} entries")
        axis.set_xlabel("|error| / bound")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("entries")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, metadata={"Description": f"Written by {COMMAND} from fathom-leak's own ngspice runs; see reports/heldout.md"})
    plt.close(fig)
    return path


def markdown(rows: list, spreads: list, flavours: list, commit: str, plot: str) -> str:
    lines = ["# Held-out points: state leakage between the grid's points", "",
             f"Written by `{COMMAND}` at commit {commit}, from this project's own ngspice runs.",
             "Each entry (every state and `cell_leakage_power` of every written cell) is predicted from the stack fits",
             "summed as the libraries sum them, at a point of the held-out hypercube of that point's flavour, and compared",
             "with a direct DC run of the whole cell read afresh from the kit's netlist. The ratio is",
             "|predicted - direct| / max(5% of direct, 1 pW); at most 1 passes.", "",
             "| flavour | points | entries | median ratio | worst ratio | within the bound |", "|---|---|---|---|---|---|"]
    for flavour in flavours:
        mine = [row for row in rows if row.flavour == flavour]
        points = {(row.temp_c, row.vdd_v) for row in mine}
        worst = heldout.worst(mine)
        lines.append(f"| {flavour} | {len(points)} | {len(mine)} | {heldout.median_ratio(mine):.3f} | {worst.ratio:.3f} | "
                     f"{sum(row.ratio <= 1 for row in mine)} of {len(mine)} |")
    lines += ["", f"![ratio histograms per flavour]({plot})", ""]
    for flavour in flavours:
        lines += [f"Five worst entries of {flavour}:", "",
                  "| cell | entry | temperature (C) | VDD (V) | predicted (pW) | direct (pW) | error (%) | ratio |",
                  "|---|---|---|---|---|---|---|---|"]
        for row in sorted((row for row in rows if row.flavour == flavour), key=lambda row: -row.ratio)[:5]:
            lines.append(f"| {row.cell} | `{row.entry}` | {row.temp_c:g} | {row.vdd_v:g} | {row.predicted_w * 1e12:.4f} | "
                         f"{row.direct_w * 1e12:.4f} | {row.error_pct:+.3f} | {row.ratio:.3f} |")
        lines.append("")
    lines += ["## The cold ground truth", "",
              "At the grid's coldest points, every state of " + ", ".join(heldout.COLD_CELLS) + " in every flavour is solved",
              "under every solver setting of config/asap7.toml. A solution is accepted as the direct runs accept one: it",
              "passes the solution checks and the second measure, and of those only the solutions whose floating nets pin",
              "the power down to 1% or 0.05 pW (a net stored near the ground of its solve rounds and settles finer) count,",
              "wherever any setting gives one. The spread is (highest - lowest) / lowest of the accepted values. Two accepted",
              f"values of one point may differ by at most {100 * heldout.SPREAD_SHARE:g}% or {heldout.SPREAD_FLOOR_W * 1e12:g} pW,",
              "whichever is larger; beyond that the checks would not pin the answer down, and the command fails.", "",
              "| cell | flavour | points | accepted solutions per point | worst spread (%) | worst spread (pW) | where |",
              "|---|---|---|---|---|---|---|"]
    for key in dict.fromkeys((spread.cell, spread.flavour) for spread in spreads):
        mine = [spread for spread in spreads if (spread.cell, spread.flavour) == key]
        widest = max(mine, key=lambda spread: spread.spread_share)
        counts = sorted(len(spread.accepted) for spread in mine)
        lines.append(f"| {key[0]} | {key[1]} | {len(mine)} | {counts[0]} to {counts[-1]} | {100 * widest.spread_share:.3f} | "
                     f"{(widest.high_w - widest.low_w) * 1e12:.4f} | `{widest.state}` at {widest.temp_c:g} C, {widest.vdd_v:g} V |")
    example = [spread for spread in spreads if spread.cell.startswith("FAx1") and spread.flavour == "L"
               and spread.state == "A & B & CI" and abs(spread.vdd_v - 0.7) < 1e-9]
    lines += ["", "FAx1 L with A=B=CI=1 at -40 C, 0.70 V, the case where a run with the ground at vss and ngspice's "
              "default gmin gave 35.6 pW: " + (example[0].describe() if example else "not among the points") + "."]
    beyond = heldout.spread_problems(spreads)
    lines += ["", f"Points beyond the limit: {len(beyond)} of {len(spreads)}.", ""]
    lines += [f"- {problem}" for problem in beyond]
    open_points = [spread for spread in spreads if not spread.resolved]
    lines += ["", f"Points where no setting pins the power down by the estimate of rounding and settling: {len(open_points)} of "
              f"{len(spreads)}. Their floating nets sit near both rails, so no ground stores all of them finely; "
              "the direct runs keep the first solution that passes the checks, and the accepted solutions of each are:", ""]
    lines += [f"- {spread.describe()}" for spread in open_points]
    return "\n".join(lines).rstrip() + "\n"


def write(project, root: Path) -> Path:
    work = project.build / "heldout"
    entries = leftout.read(root / "signoff" / "left-out")
    rows, _ = heldout.compare(project, work.resolve(), entries)
    heldout.write_table(rows, work / "heldout_states.csv")
    spreads = heldout.cold_spread(project, (project.build / "cold").resolve())
    flavours = project.config["flavours"]
    plot = histograms(rows, root / "reports" / "heldout_ratio_hist.png", flavours)
    path = root / "reports" / "heldout.md"
    path.write_text(markdown(rows, spreads, flavours, provenance.commit_of(root), plot.name))
    problems = heldout.spread_problems(spreads)
    if problems:
        raise heldout.HeldoutError(f"{len(problems)} cold points have accepted solutions that differ beyond the limit "
                                   f"(see {path}); the first: {problems[0]}")
    return path
