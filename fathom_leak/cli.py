"""Command line of the Makefile's steps: `python -m fathom_leak.cli STEP`."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import build, cputime


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="fathom-leak")
    parser.add_argument("step", choices=["build", "lib", "sample", "report", "kit-report", "cells-report", "heldout-report", "bench-runner", "adder", "adder-report", "kit-bias-report", "screens-report", "library-cells", "library-report"])
    parser.add_argument("--config", default="config/asap7.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2, help="bench-runner: ngspice processes at once")
    parser.add_argument("--flavours", default="", help="build, lib: only these of the configuration's flavours (R,L)")
    args = parser.parse_args(argv)
    cputime.record(args.step, Path.cwd(), Path(args.config).stem)
    project = build.Project(args.config, Path(args.build), [name for name in args.flavours.split(",") if name])
    if args.step == "build":
        summary = build.characterise(project)
        print(f"characterised {len(summary['cells'])} cell-flavours at {len(project.grid)} grid points")
    elif args.step == "lib":
        for path in build.merge(project):
            print(f"wrote {path}")
    elif args.step == "report":
        from . import report
        print(f"wrote {report.write(project, Path.cwd())}")
    elif args.step == "sample":
        from . import sample
        for path in sample.write(project):
            print(f"wrote {path}")
    elif args.step == "cells-report":
        from . import cell_report
        print(f"wrote {cell_report.write(project, Path.cwd())}")
    elif args.step == "heldout-report":
        from . import heldout_report
        print(f"wrote {heldout_report.write(project, Path.cwd())}")
    elif args.step == "kit-report":
        from . import kit_compare
        paths = kit_compare.library_paths(project.build / "lib")
        others = [(kit_compare.CORNERS[process], kit_compare.library_paths(project.build / "lib", kit_compare.CORNERS[process]))
                  for process in ("ff", "ss")]
        print(f"wrote {kit_compare.write_report(paths, Path.cwd() / 'reports' / 'kit.md', project.kit.flow_home, others=others)}")
    elif args.step == "adder":
        from . import adder, leftout, liberty
        corners = [f"{project.config['corner']}_{liberty.corner_tag(temp_c, vdd_v)}" for temp_c, vdd_v in project.grid]
        for flavour, mapped in adder.map_flavours(project.config, project.kit, project.build / "lib", project.build, corners).items():
            counts = ", ".join(f"{count} {cell}" for cell, count in mapped.counts().items())
            print(f"mapped {mapped.top} onto {flavour}: {counts}")

        # the vectors of every corner, chosen from the prediction before any run
        plan = adder.make_plan(project.config, project.build, project.build / "lib", adder.signoff_corners(),
                               leftout.read(adder.ROOT / "signoff" / "left-out"))
        for line in adder.plan_lines(plan):
            print(line)
        print(f"wrote {adder.write_plan(plan, project.config, project.build, project.build / 'lib')}")
    elif args.step == "kit-bias-report":
        from .kit_bias import report as kit_bias_report
        print(f"wrote {kit_bias_report.write(project, Path.cwd())}")
    elif args.step == "adder-report":
        from . import adder_report
        print(f"wrote {adder_report.write(project, Path.cwd())}")
    elif args.step == "screens-report":
        from . import screens
        print(f"wrote {screens.write(Path.cwd())}")
    elif args.step == "library-cells":
        from . import library_config
        print(f"wrote {library_config.write()}")
    elif args.step == "library-report":
        from . import library_report
        print(f"wrote {library_report.write(project, Path.cwd())}")
    elif args.step == "bench-runner":
        from . import runner_bench
        return runner_bench.main(args.config, args.jobs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
