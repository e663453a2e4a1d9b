"""Bench leakage: at one corner, every written leakage entry against a direct ngspice run of the
whole cell (architecture section 7, "Unseen states at the grid").

The cell is read afresh from the kit's netlist under $PDK_ROOT (not the copy in build/), with the
model card, temperature and VDD of $SIGNOFF_HEADER, and measured as the characteriser measures:
the power dissipated in the devices. No whole-cell state is ever fitted; the libraries come from
the stack fits alone. Prints `state_error_ratio = R`: the worst |predicted - direct| over
max(5% of direct, 1 pW), over every `when` entry and every `cell_leakage_power`, each against the
state its `when` names; and `state_gaps = N`, the states a cell writes other than exactly once.
Exits non-zero when a run fails, an entry does not parse, or no library exists for the corner.
"""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fathom_leak import validate as validate  # noqa: E402


def main() -> int:
    corner = validate.corner_from_environment()
    libraries = validate.libraries_for(ROOT / "build" / "lib", corner)
    work = validate.work_folder(ROOT, corner)
    gaps = []
    rows = validate.compare_libraries(libraries, corner, work, gaps=gaps)
    worst = max(rows, key=lambda row: row.ratio)
    validate.write_table(rows, work / "leakage_states.csv")
    print(f"corner {corner.name}: {len(rows)} entries in {len(libraries)} libraries, from {corner.header}")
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
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # every failure is a failed bench, never a figure
        print(f"bench leakage failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
