"""Bench heldout: every state of every written cell at each point of the held-out hypercube, predicted
from the stack fits as the libraries are written, against a direct ngspice run of the whole cell read
afresh from the kit's netlist under $PDK_ROOT.

Each point sets its own temperature, VDD and the configuration's model card, so no corner bears on
it. The configuration is config/asap7.toml unless one is named (`benches/heldout.py config/asap7_ff.toml`),
and the hypercube spans that configuration's own fit box. `state_error_ratio` is the worst
|predicted - direct| over max(5% of direct, 1 pW).
"""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fathom_leak import build, cputime, heldout, leftout, liberty  # noqa: E402


def main(arguments: list) -> int:
    if len(arguments) > 1:
        raise SystemExit("usage: benches/heldout.py [CONFIG]")
    config_path = ROOT / (arguments[0] if arguments else "config/asap7.toml")
    project = build.Project(config_path, ROOT / "build")
    corner = project.config["corner"]
    entries = leftout.read(ROOT / "signoff" / "left-out")
    problems = leftout.check_pending(entries, (ROOT / "signoff" / "pending").read_text(), build.sample_cells(project.config, project.kit))
    problems += heldout.library_check(project, entries)
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "bench" / "heldout"
    work.mkdir(parents=True, exist_ok=True)

    rows, listed = heldout.compare(project, work.resolve(), entries)
    heldout.write_table(rows, work / "heldout_states.csv")
    heldout.write_table(rows, ROOT / "build" / "heldout" / f"heldout_states_{corner}.csv")
    fresh = {cell: heldout.worst(cell_rows).ratio for cell, cell_rows in listed.items()}
    # a cell with a stack that no setting solves has no fit: it still misses, whatever its bound
    fresh.update({cell: math.inf for cell in project.unsolved})
    built = {cell for flavour in project.config["flavours"] for cell in project.cell_names(flavour)}
    problems += leftout.check_fresh(entries, fresh, "*", built, build.selection())

    worst = heldout.worst(rows)
    points = sorted({(row.flavour, row.temp_c, row.vdd_v) for row in rows})
    print(f"{config_path.name}, process corner {corner}: {len(rows)} entries of {len({row.cell for row in rows})} cells "
          f"at {len(points)} held-out points in {project.box.temp_c} C and {project.box.vdd_v} V")
    for row in sorted(rows, key=lambda row: -row.ratio)[:5]:
        print(f"  {row.describe()}")
    for cell, cell_rows in sorted(listed.items()):
        print(f"  left out at every corner: {cell}, fresh worst ratio {fresh[cell]:.4f} ({heldout.worst(cell_rows).describe()})")
    for cell, reason in sorted(project.unsolved.items()):
        print(f"  left out at every corner: {cell}, a stack with no solution in this run's build: {reason}")
    for line in leftout.not_evaluated(entries, "*", built):
        print(f"  {line}")
    beyond = [row for row in rows if liberty.extrapolated(row.temp_c)]
    if beyond:
        print(f"past the device models' temperatures (extrapolated): {len({(r.flavour, r.temp_c, r.vdd_v) for r in beyond})} "
              f"points, {len(beyond)} entries, worst: {heldout.worst(beyond).describe()}")
    print(f"worst entry: {worst.describe()}")
    print(f"state_entries = {len(rows)}")
    print(f"state_median_ratio = {heldout.median_ratio(rows):.6f}")
    print(f"state_worst_error_pct = {abs(worst.error_pct):.4f}")
    print(f"state_error_ratio = {worst.ratio:.6f}")
    return leftout.exit_status(problems)


if __name__ == "__main__":
    cputime.record("bench heldout", ROOT, Path(sys.argv[1]).stem if len(sys.argv) > 1 else "asap7")
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as error:  # every failure is a failed bench, never a figure
        print(f"bench heldout failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
