"""reports/screens.md: the IDDQ budget of a high-temperature screen. At each screen point of each
process corner and in each flavour, every cell's lowest and highest state IDDQ as the libraries
write it, the adder's vectors of lowest and highest predicted IDDQ beside their direct runs, each
point's highest IDDQ against tt 25 C 0.70 V, and the stacks' mechanism terms judged past the
models' temperatures."""

from __future__ import annotations

import dataclasses
import statistics
from pathlib import Path

from . import adder, build, cells, leftout, liberty, logic, provenance, validate

# the process corners whose configurations hold screen points
SCREEN_CONFIGS = ("config/asap7.toml", "config/asap7_ff.toml")
REFERENCE = ("tt", 25.0, 0.7)


class ScreenError(Exception):
    pass


def state_extremes(currents: dict) -> tuple:
    """((when, amperes) of the lowest, (when, amperes) of the highest) of {when: amperes}; equals go to
    the state written first. An empty or non-finite table is an error."""
    if not currents:
        raise ScreenError("a cell writes no leakage_current group")
    for when, value in currents.items():
        if not (isinstance(value, float) and value == value and abs(value) != float("inf")):
            raise ScreenError(f"the IDDQ of {when} is {value!r}")
    order = list(currents)
    lowest = min(order, key=lambda when: (currents[when], order.index(when)))
    highest = min(order, key=lambda when: (-currents[when], order.index(when)))
    return (lowest, currents[lowest]), (highest, currents[highest])


@dataclasses.dataclass
class CellRow:
    corner: str
    flavour: str
    cell: str
    lowest: tuple           # (when, amperes)
    highest: tuple


def library_rows(path: Path, corner: str, flavour: str) -> list:
    """CellRows of every cell of one library, from its leakage_current groups' pg_current (VDD)."""
    library = liberty.read(path.read_text(), str(path))
    scale_a = liberty.current_scale_a(library.current_unit)
    rows = []
    for cell in library.cells.values():
        found = {}
        for group in cell.currents:
            if "VDD" not in group.pg:
                raise ScreenError(f"{path.name}: {cell.name} {group.when!r} has no pg_current (VDD)")
            found[group.when] = float(group.pg["VDD"]) * scale_a
        lowest, highest = state_extremes(found)
        rows.append(CellRow(corner, flavour, cell.name, lowest, highest))
    return rows


def screen_corners(root: Path) -> list:
    """[(project, corner name, temp_c, vdd_v)] of every screen point of the screen configurations."""
    found = []
    for name in SCREEN_CONFIGS:
        project = build.Project(Path(root) / name, Path(root) / "build")
        for temp_c, vdd_v in project.screen:
            found.append((project, f"{project.config['corner']}_{liberty.corner_tag(temp_c, vdd_v)}", temp_c, vdd_v))
    if not found:
        raise ScreenError("no configuration names a screen point")
    return found


def adder_extremes(project, corner: str, temp_c: float, vdd_v: float, work: Path) -> dict:
    """{flavour: (lowest row, highest row)}: the adder's vectors of lowest and highest predicted IDDQ at a
    corner, each with its direct run. The plan that `make adder` wrote holds both at every corner."""
    rows = adder.run_corner(project.config, project.kit, project.build, project.build / "lib", corner, temp_c, vdd_v,
                            project.model_card, work / corner)
    found = {}
    for flavour in project.config["flavours"]:
        mine = [row for row in rows if row.flavour == flavour]
        if not mine:
            raise ScreenError(f"the adder runs no vector of flavour {flavour} at {corner}")
        lowest = [row for row in mine if "lowest" in row.reasons]
        highest = [row for row in mine if "highest" in row.reasons]
        if len(lowest) != 1 or len(highest) != 1:
            raise ScreenError(f"{corner} {flavour}: the plan holds {len(lowest)} lowest and {len(highest)} highest vectors")
        found[flavour] = (lowest[0], highest[0])
    return found


def terms_errors(project, flavour: str, models: list, terms: dict, temp_c: float, vdd_v: float, work: Path) -> list:
    """[(signed error %, cell, when)] of every state of the models: the mechanism terms' state leakage
    against a direct run of the kit's netlist at the point."""
    corner = validate.Corner(f"{project.config['corner']}_{liberty.corner_tag(temp_c, vdd_v)}", project.config["corner"],
                             temp_c, vdd_v, project.model_card, project.model_card)
    runs = validate.direct_cells(project.kit, [(flavour, model.cell) for model in models], corner, project.runner, work,
                                 project.settings, project.reltols)
    found = []
    for model in models:
        predicted = cells.state_leakage_w(model, terms, temp_c, vdd_v)
        for power_w, point, state in zip(predicted, runs[flavour, model.cell][1], model.states, strict=True):
            found.append((100 * (power_w - point.device_power_w) / point.device_power_w, model.cell, logic.state_when(state)))
    return found


def write(root: Path) -> Path:
    root = Path(root)
    commit = provenance.commit_of(root)
    work = root / "build" / "screens-report"
    points = screen_corners(root)
    reference_project = build.Project(root / SCREEN_CONFIGS[0], root / "build")
    reference = f"{REFERENCE[0]}_{liberty.corner_tag(REFERENCE[1], REFERENCE[2])}"
    listed = leftout.read(root / "signoff" / "left-out")

    lines = ["# Screens: the IDDQ budget at the burn-in points", "",
             f"Written by `make screens-report` (python -m fathom_leak.cli screens-report) at commit {commit}, from the",
             "libraries that `make` wrote in build/lib and from ngspice runs that this command makes or finds in the build's",
             "caches (the adder's direct runs in build/adder/spice, the cells' in build/cache). IDDQ is `pg_current (VDD)`",
             "of the libraries' `leakage_current` groups, the current a part draws from VDD in a quiescent state. A point",
             f"past the device models' {liberty.MODEL_TEMPS_C[0]:g}..{liberty.MODEL_TEMPS_C[1]:g} C is marked: every figure "
             "there, the direct runs included, extrapolates the models.", "",
             "## The points", "",
             "| process corner | screen point | past the models | fit box | training points past the models, per flavour |",
             "|---|---|---|---|---|"]
    for project in dict.fromkeys(project for project, *_ in points):
        for temp_c, vdd_v in project.screen:
            beyond = {flavour: sum(liberty.extrapolated(t) for t, _ in found) for flavour, found in project.training.items()}
            counts = ", ".join(f"{flavour} {count} of {len(project.training[flavour])}" for flavour, count in beyond.items())
            lines.append(f"| {project.config['corner']} | {temp_c:g} C, {vdd_v:g} V | "
                         f"{'yes (extrapolated)' if liberty.extrapolated(temp_c) else 'no'} | "
                         f"{project.box.temp_c[0]:g}..{project.box.temp_c[1]:g} C, {project.box.vdd_v[0]:g}..{project.box.vdd_v[1]:g} V | "
                         f"{counts} |")

    # the cells' extremes, each against its flavour's highest state at the reference point
    reference_highest = {}
    for flavour in reference_project.config["flavours"]:
        path = adder.library_path(root / "build" / "lib", reference_project.config["kit"], flavour, reference)
        for row in library_rows(path, reference, flavour):
            reference_highest[flavour, row.cell] = row.highest[1]
    lines += ["", "## Cells", "",
              "Each cell's states of lowest and highest IDDQ as its library writes them, and the highest against the same",
              f"cell's highest at {reference} (the ratio). A cell left out of a library (signoff/left-out) has no row there.", ""]
    for project, corner, temp_c, vdd_v in points:
        for flavour in project.config["flavours"]:
            path = adder.library_path(root / "build" / "lib", project.config["kit"], flavour, corner)
            rows = library_rows(path, corner, flavour)
            mark = " (extrapolated)" if liberty.extrapolated(temp_c) else ""
            lines += [f"{corner}{mark}, {flavour}:", "",
                      "| cell | lowest IDDQ (pA) | its state | highest IDDQ (pA) | its state | highest / at reference |",
                      "|---|---|---|---|---|---|"]
            for row in rows:
                ratio = row.highest[1] / reference_highest[flavour, row.cell]
                lines.append(f"| {row.cell} | {row.lowest[1] * 1e12:.4g} | {row.lowest[0]} | {row.highest[1] * 1e12:.4g} | "
                             f"{row.highest[0]} | {ratio:.1f} |")
            absent = [cell for cell in project.cell_names(flavour) if leftout.listed(listed, cell, corner)]
            lines += ([f"", f"Left out here: {', '.join(absent)}."] if absent else []) + [""]

    # the adder's extremes
    lines += ["## The adder", "",
              "The 4-bit adder mapped onto each flavour (build/adder/), its vectors of lowest and highest IDDQ as the",
              "libraries predict it, each beside a direct ngspice run of the whole mapped netlist at the point. The ratio",
              f"is the highest vector's direct IDDQ over the same flavour's at {reference}.", "",
              "| corner | flavour | lowest vector | predicted (pA) | direct (pA) | highest vector | predicted (pA) | direct (pA) | "
              "highest / at reference |", "|---|---|---|---|---|---|---|---|---|"]
    at_reference = adder_extremes(reference_project, reference, REFERENCE[1], REFERENCE[2], work)
    for project, corner, temp_c, vdd_v in points:
        mark = " (extrapolated)" if liberty.extrapolated(temp_c) else ""
        for flavour, (low, high) in adder_extremes(project, corner, temp_c, vdd_v, work).items():
            ratio = high.direct.iddq_a / at_reference[flavour][1].direct.iddq_a
            lines.append(f"| {corner}{mark} | {flavour} | {low.inputs} | {low.predicted.iddq_a * 1e12:.4g} | "
                         f"{low.direct.iddq_a * 1e12:.4g} | {high.inputs} | {high.predicted.iddq_a * 1e12:.4g} | "
                         f"{high.direct.iddq_a * 1e12:.4g} | {ratio:.1f} |")
    for flavour, (low, high) in at_reference.items():
        lines.append(f"| {reference} | {flavour} | {low.inputs} | {low.predicted.iddq_a * 1e12:.4g} | {low.direct.iddq_a * 1e12:.4g} | "
                     f"{high.inputs} | {high.predicted.iddq_a * 1e12:.4g} | {high.direct.iddq_a * 1e12:.4g} | 1.0 |")

    # the mechanism terms past the models
    lines += ["", "## The stacks' mechanism terms past the models", "",
              f"The mechanism terms of every stack, fitted on the training points inside {liberty.MODEL_TEMPS_C[0]:g}.."
              f"{liberty.MODEL_TEMPS_C[1]:g} C only, give",
              "each state's leakage at the screen points past the models; each is judged against a direct run of the whole",
              "cell there. The figure says how far the physics in the terms carries past the models' range. It gates",
              "nothing, and no library is written from the terms.", "",
              "| corner | flavour | states | median error (%) | worst error (%) | worst state |", "|---|---|---|---|---|---|"]
    for project, corner, temp_c, vdd_v in points:
        if not liberty.extrapolated(temp_c):
            continue
        for flavour in project.config["flavours"]:
            models, _ = build.flavour_models(project, flavour)
            terms = build.flavour_terms(project, flavour, models)
            errors = terms_errors(project, flavour, models, terms, temp_c, vdd_v, work / "terms")
            worst = max(errors, key=lambda error: abs(error[0]))
            lines.append(f"| {corner} (extrapolated) | {flavour} | {len(errors)} | "
                         f"{statistics.median(abs(error) for error, _, _ in errors):.2f} | {worst[0]:+.2f} | "
                         f"{worst[1]} {worst[2]} |")
    path = root / "reports" / "screens.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
