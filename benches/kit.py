"""Bench kit: our leakage against the kit's shipped NLDM tables at tt, 25 C, 0.7 V (architecture
section 7, "Kit").

Reads build/lib/fathom_leak_asap7_{R,L,SL}_tt_25C_0p70V.lib and, for each written entry (each
`when` and `cell_leakage_power`), the kit's entry for the same cell and state from the NLDM files
under $FLOW_HOME, read as a reference only. Prints per flavour `median_error_pct_F` (median of
|ours - kit| / kit) and `signed_median_pct_F`, then `median_error_pct`: the worst flavour's median,
the spec row's figure. Runs no simulation; whatever corner it is started in, it compares tt 25 C 0.7 V.
Exits non-zero when a library is missing, a kit table does not parse, or a state is missing from it.
"""

from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fathom_leak import kit_compare  # noqa: E402


def main() -> int:
    paths = kit_compare.library_paths(ROOT / "build" / "lib")
    entries = kit_compare.compare(paths)
    print(f"kit comparison at tt 25 C 0.7 V: {len(entries)} entries in {len(paths)} libraries")
    for flavour, (abs_pct, signed_pct) in kit_compare.flavour_medians_pct(entries).items():
        print(f"median_error_pct_{flavour} = {abs_pct:.4f}")
        print(f"signed_median_pct_{flavour} = {signed_pct:.4f}")
    print(f"median_error_pct = {kit_compare.median_error_pct(entries):.4f}")
    print("five worst entries:")
    for entry in kit_compare.worst_entries(entries, 5):
        print(f"  {entry.describe()}")
    print(f"kit_entries = {len(entries)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # every failure is a failed bench, never a figure
        print(f"bench kit failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
