"""Bench adder: at the corner of $SIGNOFF_HEADER, the mapped adder of every flavour (build/adder/),
each input vector of the corner's list predicted from the written libraries and run in ngspice as
one netlist of the kit's subcircuits, read afresh from $PDK_ROOT, with the header's model card,
temperature and VDD. `make adder` chooses the lists from the prediction at every corner of
signoff's configuration (build/adder/plan.json), so that each corner's run reads the same choice of
the corners that run every vector.

`iddq_error_pct` is the worst |predicted - direct| / direct of the VDD pin's current over every
vector and flavour, `power_error_pct` the same of OpenSTA's report_power leakage against the
devices' power, and `net_gate_error_ratio` the worst |predicted - direct| / max(5% of direct,
1 pW / VDD) of the gate currents that the nets between instances feed while at 1, the part of IDDQ
that no cell's own entry holds.
"""

from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fathom_leak import adder, build, cputime, kit as kit_module, leftout, validate  # noqa: E402


def main() -> int:
    corner = validate.corner_from_environment()
    config = build.load_config(ROOT / "config" / "asap7.toml")
    kit = kit_module.load_kit(config["kit"])
    work = validate.work_folder(ROOT, corner)
    validate.libraries_for(ROOT / "build" / "lib", corner)
    skipped = []

    # the vectors of every corner, chosen by `make adder` from the prediction
    plan = adder.read_plan(config, ROOT / "build", ROOT / "build" / "lib", adder.signoff_corners(ROOT))
    print("all-vector corners: " + ", ".join(f"{name} (below-floor share {100 * plan.corner_share(name):.4f}%)"
                                            for name in plan.every))
    rows = adder.run_corner(config, kit, ROOT / "build", ROOT / "build" / "lib", corner.name, corner.temp_c, corner.vdd_v,
                            corner.model_card, work, skipped=skipped, plan=plan)
    for flavour, absent in skipped:
        print(f"flavour {flavour} not run at {corner.name}: its library leaves out {', '.join(absent)} (signoff/left-out)")
    for flavour in config["flavours"]:
        mine = [row for row in rows if row.flavour == flavour]
        if mine:
            tally = ", ".join(f"{reason} {sum(reason in row.reasons for row in mine)}" for reason in adder.REASONS
                              if any(reason in row.reasons for row in mine))
            print(f"vectors of {flavour} at {corner.name}: {len(mine)} ({tally})")
    adder.write_rows(rows, work / "adder_vectors.csv")
    iddq, power = adder.worst(rows, lambda row: row.iddq_error_pct), adder.worst(rows, lambda row: row.power_error_pct)
    second = adder.worst(rows, lambda row: row.second_error_pct)
    gates = adder.worst(rows, lambda row: row.net_gate_ratio)
    floor = adder.worst(rows, lambda row: row.below_floor_share)
    highest, lowest = adder.extremes(rows)
    print(f"corner {corner.name}: {len(rows)} vectors over {len({row.flavour for row in rows})} flavours, from {corner.header}")
    print(f"worst IDDQ: {iddq.describe()}")
    print(f"worst power: {power.describe()}")
    print(f"highest IDDQ: {highest.describe()}")
    print(f"lowest IDDQ: {lowest.describe()}")
    print(f"vectors = {len(rows)}")
    print(f"iddq_error_pct = {iddq.iddq_error_pct:.4f}")
    print(f"power_error_pct = {power.power_error_pct:.4f}")
    print(f"worst net gate currents: {gates.flavour} {gates.inputs}: predicted {gates.predicted.nets_a * 1e12:.4f} pA, "
          f"direct {gates.direct.net_gates_a * 1e12:.4f} pA")
    print(f"net_gate_error_ratio = {gates.net_gate_ratio:.6f}")
    print(f"second_iddq_error_pct = {second.second_error_pct:.6f}")
    print(f"below_floor_share_pct = {100 * floor.below_floor_share:.4f}")
    print(f"highest_iddq_pa = {highest.direct.iddq_a * 1e12:.4f}")
    print(f"lowest_iddq_pa = {lowest.direct.iddq_a * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    cputime.record("bench adder", ROOT, " ".join(sys.argv[1:]))
    try:
        sys.exit(main())
    except Exception as error:  # every failure is a failed bench, never a figure
        print(f"bench adder failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
