"""Bench predictor: the extraction and the predictor on a synthetic ID-VG family built from the
worked example of "Intrinsic Leakage in Low Power Deep Submicron CMOS ICs" (Keshavarzi, Roy,
Hawkins; ITC 1997), section IV.

The paper prints 8.9 pA at 0 C; the reference here is the unrounded value of its own inputs,
Icc * 10^(-0.37 V / (80 mV/dec * 273.15 K / 298.15 K)) = 8.947 pA, computed below without the
project's code, so that a fault in the predictor cannot move it. No corner bears on it: it runs no
simulation and reads no $SIGNOFF_HEADER.
"""

from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fathom_leak import cputime, example  # noqa: E402


def reference_ioff_a() -> float:
    """The paper's 0 C figure from its inputs: VT 0.35 V - 0.8 mV/K x (-25 K) = 0.37 V; S in kelvin."""
    s_mv_dec = 80.0 * (0.0 + 273.15) / (25.0 + 273.15)
    return 1e-6 * 10 ** (-0.37 / (s_mv_dec / 1000.0))


def main() -> int:
    figures = example.paper_example_prediction()
    got = figures.prediction
    reference = reference_ioff_a()
    error_pct = abs(got.ioff_a - reference) / reference * 100.0
    print(f"synthetic family at {', '.join(f'{t:g}' for t in figures.temps_c)} C; VT at 25 C by {figures.vt_method} interpolation")
    print(f"example_reference_ioff_pa = {reference * 1e12:.6f}")
    print(f"example_vt_t1_v = {figures.vt_t1_v:.6f}")
    print(f"example_s_t1_mv_dec = {figures.s_t1_mv_dec:.6f}")
    print(f"example_dvtdt_mv_k = {figures.dvtdt_mv_k:.6f}")
    print(f"example_dibl_dec_v = {figures.dibl_dec_v:.6f}")
    print(f"example_ioff_t1_pa = {figures.ioff_t1_a * 1e12:.6f}")
    print(f"example_decades = {got.decades:.6f}")
    print(f"example_ioff_pa = {got.ioff_a * 1e12:.6f}")
    print(f"example_ioff_error_pct = {error_pct:.6f}")
    print(f"example_s_mv_dec = {got.s_mv_dec:.6f}")
    print(f"example_vt_v = {got.vt_v:.6f}")
    print(f"example_ratio = {got.ratio_to_t1:.6f}")
    return 0


if __name__ == "__main__":
    cputime.record("bench predictor", ROOT, " ".join(sys.argv[1:]))
    try:
        sys.exit(main())
    except Exception as error:  # every failure is a failed bench, never a figure
        print(f"bench predictor failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
