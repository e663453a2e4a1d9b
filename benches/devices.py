"""Bench devices: each of the six devices (R, L, SL; n and p) off at VG = 0, its Ioff split by
mechanism from the model's operating point, the mechanism terms fitted on the training hypercube
and judged at the held-out hypercube, the paper's predictor extended by those terms, and the terms
carried to -55 C and 150 C, outside the models' -40 to 125 C.

`mechanism_heldout_ratio` is the worst |fit - direct| / max(5% of direct, 1 pW / VDD) over the six
devices' held-out points. The same is run on the sky130 high-VT PMOS and its partner NMOS
(config/sky130.toml), each on its own card and box, and `sky130_heldout_ratio` is their worst. `extended_predictor_worst_pct` (against the total Ioff at the 17
temperatures the sweep never held) and `extrapolated_worst_pct` (at -55 C and 150 C, an
extrapolation of the models) are printed with no bound, since the specification sets none.
"""

from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fathom_leak import build, cputime, device_terms  # noqa: E402


def show(terms: list) -> None:
    for entry in terms:
        worst = entry.worst_heldout()
        spline = device_terms.worst(entry.spline_heldout, lambda row: row.ratio)
        print(f"{entry.name}: terms {', '.join(entry.fit.mechanisms)}; held-out worst ratio {worst.ratio:.4f} at "
              f"{worst.temp_c:g} C, {worst.vdd_v:g} V ({worst.error_pct:+.3f}%); spline fit {spline.ratio:.4f}")
        for name, why in entry.fitted.items():
            if why:
                print(f"  {name}: not fitted, {why}")


def main() -> int:
    terms = device_terms.all_terms(build.Project(ROOT / "config" / "asap7.toml", ROOT / "build"))
    sky130 = device_terms.all_terms(build.Project(ROOT / "config" / "sky130.toml", ROOT / "build"))
    show(terms)
    show(sky130)
    held = device_terms.worst([entry.worst_heldout() for entry in terms], lambda row: row.ratio)
    extended = max(abs(row.extended_pct) for entry in terms for row in entry.predicted)
    channel_only = max(abs(row.channel_only_pct) for entry in terms for row in entry.predicted)
    extrapolated = max(abs(row.error_pct) for entry in terms for row in entry.extrapolated)
    print(f"mechanism_heldout_ratio = {held.ratio:.6f}")
    print(f"extended_predictor_worst_pct = {extended:.4f}")
    print(f"channel_predictor_worst_pct = {channel_only:.4f}")
    print(f"extrapolated_worst_pct = {extrapolated:.4f}")
    print(f"sky130_heldout_ratio = {device_terms.worst([entry.worst_heldout() for entry in sky130], lambda row: row.ratio).ratio:.6f}")
    print(f"sky130_extended_predictor_worst_pct = {max(abs(row.extended_pct) for entry in sky130 for row in entry.predicted):.4f}")
    print(f"sky130_extrapolated_worst_pct = {max(abs(row.error_pct) for entry in sky130 for row in entry.extrapolated):.4f}")
    return 0


if __name__ == "__main__":
    cputime.record("bench devices", ROOT, " ".join(sys.argv[1:]))
    try:
        sys.exit(main())
    except Exception as error:  # every failure is a failed bench, never a figure
        print(f"bench devices failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
