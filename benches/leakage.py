"""Bench leakage: at the corner of $SIGNOFF_HEADER, every written leakage entry against a direct
ngspice run of the whole cell, read afresh from the kit's netlist under $PDK_ROOT (not the copy in
build/).

No whole-cell state is ever fitted; the libraries come from the stack fits alone.
`state_error_ratio` is the worst |predicted - direct| over max(5% of direct, 1 pW) over the
leakage_power entries, `current_error_ratio` the same over the leakage_current entries with the
floor 1 pW / VDD, and `state_gaps` counts the states a cell writes other than exactly once. A
written cell whose direct run has a state that no solver setting solves fails the bench; every such
cell is named once every other cell has run.
"""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fathom_leak import cputime, leftout, liberty, validate  # noqa: E402


def main() -> int:
    corner = validate.corner_from_environment()
    libraries = validate.libraries_for(ROOT / "build" / "lib", corner)
    work = validate.work_folder(ROOT, corner)
    gaps, currents, unsolved = [], [], {}
    # the direct runs are cached with the build's, by content, so that a planted fault's copy of the
    # project replays them; a deck that the fault changes runs afresh
    cache = ROOT / "build" / "cache"
    rows = validate.compare_libraries(libraries, corner, work, gaps=gaps, current_rows=currents, cache=cache,
                                      unsolved=unsolved)
    worst = max(rows, key=lambda row: row.ratio)
    validate.write_table(rows, work / "leakage_states.csv")
    validate.write_current_table(currents, work / "leakage_currents.csv")
    if not currents:
        raise validate.ValidateError("no leakage_current entry was compared")
    worst_current = max(currents, key=lambda row: row.ratio)
    print(f"corner {corner.name}: {len(rows)} entries in {len(libraries)} libraries, from {corner.header}")
    if liberty.extrapolated(corner.temp_c):
        print(f"  {corner.temp_c:g} C lies past the device models' temperatures: the libraries and the direct runs here "
              f"extrapolate the models")
    for row in sorted(rows, key=lambda row: -row.ratio)[:5]:
        print(f"  {row.describe()}")
    print(f"worst entry: {worst.describe()}")
    for gap in gaps:
        print(f"  state gap: {gap}")
    print(f"state_entries = {len(rows)}")
    print(f"state_gaps = {len(gaps)}")
    print(f"state_worst_error_pct = {worst.error_pct:.4f}")
    print(f"state_worst_error_pw = {worst.error_pw:.4f}")
    print(f"state_error_ratio = {worst.ratio:.6f}")
    for row in sorted(currents, key=lambda row: -row.ratio)[:5]:
        print(f"  {row.describe()}")
    print(f"worst current entry: {worst_current.describe()}")
    print(f"current_entries = {len(currents)}")
    print(f"current_worst_error_pa = {abs(worst_current.predicted_a - worst_current.direct_a) * 1e12:.4f}")
    print(f"current_error_ratio = {worst_current.ratio:.6f}")
    problems, fresh, skipped = validate.left_out_problems(ROOT, corner, libraries, work, cache=cache)
    # a written cell that no direct run judges fails the bench, every one of them named
    for (flavour, cell), reason in sorted(unsolved.items()):
        print(f"no direct solution: {cell} is written at {corner.name}, but its direct run there has none: {reason}",
              file=sys.stderr)
    for cell, ratio in sorted(fresh.items()):
        print(f"  left out at {corner.name}: {cell}, fresh worst ratio {ratio:.4f}")
    for line in skipped:
        print(f"  {line}")
    return max(leftout.exit_status(problems), 1 if unsolved else 0)


if __name__ == "__main__":
    cputime.record("bench leakage", ROOT, " ".join(sys.argv[1:]))
    try:
        sys.exit(main())
    except Exception as error:  # every failure is a failed bench, never a figure
        print(f"bench leakage failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
