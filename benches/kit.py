"""Bench kit: our leakage against the kit's shipped NLDM tables at tt 25 C 0.7 V, ff 0 C 0.77 V and
ss 100 C 0.63 V, the one point of each of the kit's process corners.

`median_error_pct` (tt), `median_error_pct_ff` and `median_error_pct_ss` are each the worst
flavour's median of |ours - kit| / kit. The bench runs no simulation; whatever corner it is started
in, it compares those three points.
"""

from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fathom_leak import cputime, kit_compare, leftout  # noqa: E402


def main() -> int:
    paths = kit_compare.library_paths(ROOT / "build" / "lib")
    without_table, impossible = [], []
    entries = kit_compare.compare(paths, without_table=without_table, impossible=impossible)
    print(f"kit comparison at tt 25 C 0.7 V: {len(entries)} entries in {len(paths)} libraries")
    if without_table:
        print(f"  the kit ships no table for {len(without_table)} cells, compared with nothing: {', '.join(without_table)}")
    for cell, when in impossible:
        print(f"  the kit's {cell} has an entry for {when!r}, a state the cell never reaches: not compared")
    for flavour, (abs_pct, signed_pct) in kit_compare.flavour_medians_pct(entries).items():
        print(f"median_error_pct_{flavour} = {abs_pct:.4f}")
        print(f"signed_median_pct_{flavour} = {signed_pct:.4f}")
    print(f"median_error_pct = {kit_compare.median_error_pct(entries):.4f}")
    print("five worst entries:")
    for entry in kit_compare.worst_entries(entries, 5):
        print(f"  {entry.describe()}")
    print(f"kit_entries = {len(entries)}")
    for process in ("ff", "ss"):
        corner = kit_compare.CORNERS[process]
        without_table = []
        found = kit_compare.compare(kit_compare.library_paths(ROOT / "build" / "lib", corner), without_table=without_table)
        print(f"kit comparison at {kit_compare.corner_label(corner)}: {len(found)} entries")
        if without_table:
            print(f"  the kit ships no table for {len(without_table)} cells, compared with nothing: {', '.join(without_table)}")
        for flavour, (abs_pct, signed_pct) in kit_compare.flavour_medians_pct(found).items():
            print(f"median_error_pct_{process}_{flavour} = {abs_pct:.4f}")
            print(f"signed_median_pct_{process}_{flavour} = {signed_pct:.4f}")
        print(f"median_error_pct_{process} = {kit_compare.median_error_pct(found):.4f}")
    problems, listed, unsolved = kit_compare.listed_entries(ROOT, ROOT / "build" / "lib", ROOT / "build" / "fragments" / "tt")
    for cell in unsolved:
        print(f"  left out at every corner: {cell}, a stack with no solution, so no fit to compare")
    for cell in dict.fromkeys(entry.cell for entry in listed):
        mine = [entry for entry in listed if entry.cell == cell]
        print(f"  left out at tt_25C_0p70V: {cell}, fresh median |error| against the kit "
              f"{kit_compare.median([abs(entry.error_pct) for entry in mine]):.2f}%")
    return leftout.exit_status(problems)


if __name__ == "__main__":
    cputime.record("bench kit", ROOT, " ".join(sys.argv[1:]))
    try:
        sys.exit(main())
    except Exception as error:  # every failure is a failed bench, never a figure
        print(f"bench kit failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
