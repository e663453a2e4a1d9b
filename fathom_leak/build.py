"""The main job: from the kit's netlists to Liberty fragments, through stacks, their runs and fits."""

from __future__ import annotations

import functools
import json
import os
import tomllib
from pathlib import Path

from . import cells, kit as kit_module, leftout, liberty, logic, netlist as netlist_module, provenance, spice
from .fit import Box, training_points
from .progress import Progress

ROOT = Path(__file__).resolve().parent.parent


def load_config(path) -> dict:
    """A configuration; one that names a base (a file beside it) takes the base's keys and replaces
    the ones it gives itself, whole."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    if "base" in config:
        with open(Path(path).parent / config.pop("base"), "rb") as handle:
            base = tomllib.load(handle)
        if "base" in base:
            raise cells.CellError(f"{path}: its base names a base of its own; one level is all")
        config = base | config
    return config


def fragment_folder(project) -> Path:
    """build/fragments/CORNER: each flavour's fragments, one folder a grid point."""
    return project.build / "fragments" / project.config["corner"]


def grid(config: dict, nominal_v: float) -> list:
    """[(temp_c, vdd_v)] of the Liberty grid; VDD as multiples of the kit's nominal."""
    vdds = [round(scale * nominal_v, 4) for scale in config["vdd_scales"]]
    return [(float(temp), vdd) for temp in config["temps_c"] for vdd in vdds]


def screen(config: dict, nominal_v: float) -> list:
    """[(temp_c, vdd_v)] of the screen points: library points besides the grid, inside the fit's box."""
    return [(float(temp), round(scale * nominal_v, 4)) for temp, scale in config.get("screen_points", [])]


SELECTIONS = ("library", "sample")


def selection() -> str:
    """Which cells a run builds and judges: the configuration's whole list (library, the default)
    or its fixed sample (sample, CI's). Make passes CELLS through as FATHOM_CELLS."""
    chosen = os.environ.get("FATHOM_CELLS") or "library"
    if chosen not in SELECTIONS:
        raise cells.CellError(f"FATHOM_CELLS={chosen!r}: one of {', '.join(SELECTIONS)}")
    return chosen


def cell_names(config: dict, kit, flavour: str, chosen: str | None = None) -> list:
    """The cells of one flavour that a run builds: the configuration's `cells` (base names as the
    kit names them, or "kit" for every cell of the kit's netlist that holds no value,
    logic.combinational_cells), or under the sample selection its `sample_cells`."""
    chosen = chosen or selection()
    key = "sample_cells" if chosen == "sample" else "cells"
    if key not in config:
        raise cells.CellError(f"the configuration has no {key} for the {chosen} selection")
    if config[key] == "kit":
        return _kit_cells(str(kit.netlist_path(flavour)))
    if isinstance(config[key], str):
        raise cells.CellError(f"{key} = {config[key]!r}: a list of base names, or \"kit\"")
    return [kit.cell_name(base, flavour) for base in config[key]]


def sample_cells(config: dict, kit) -> set:
    """Every flavour's cells of the fixed sample."""
    return {cell for flavour in config["flavours"] for cell in cell_names(config, kit, flavour, "sample")}


@functools.lru_cache(maxsize=None)
def _kit_cells(path: str) -> list:
    return logic.combinational_cells(path)


def box_of(points: list) -> Box:
    temps, vdds = zip(*points)
    return Box((min(temps), max(temps)), (min(vdds), max(vdds)))


class Project:
    """What every step needs: the configuration, the kit, the runner and the build folder."""

    def __init__(self, config_path, build: Path, only_flavours: list | None = None):
        self.config = load_config(config_path)
        self.kit = kit_module.load_kit(self.config["kit"], self.config.get("devices"))
        self.build = Path(build).resolve()  # decks run in their own folders, so their includes are absolute
        self.runner = spice.Runner(self.build, self.kit.osdi_path(), init_lines=self.kit.spiceinit_lines())
        flavours = self.config["flavours"]
        for flavour in flavours:
            self.kit.device_model("n", flavour)  # an unknown flavour fails here, before any run
        self.headers = {flavour: kit_module.read_liberty_header(self.kit.nldm_header_path(flavour, self.config["corner"]))
                        for flavour in flavours}
        self.nominal_v = self.headers[flavours[0]].nom_voltage_v
        self.grid = grid(self.config, self.nominal_v)
        self.screen = screen(self.config, self.nominal_v)
        # the fit's box: the grid's, or one of its own around a grid of one point
        box_points = [(float(temp), round(scale * self.nominal_v, 4)) for temp in self.config.get("box_temps_c", [])
                      for scale in self.config.get("box_vdd_scales", [])]
        self.box = box_of(box_points or self.grid)
        if any(not inside_box(self.box, temp_c, vdd_v) for temp_c, vdd_v in self.grid + self.screen):
            raise cells.CellError(f"{config_path}: a grid or screen point lies outside the fit's box {self.box}")
        fit_cfg = self.config["fit"]
        self.training = training_points(fit_cfg["train_points"], fit_cfg["train_seed"], self.box, flavours,
                                        self.grid + self.screen)
        # the device level keeps to the models' temperatures, and judges its terms past them
        self.device_box = Box((max(self.box.temp_c[0], liberty.MODEL_TEMPS_C[0]), min(self.box.temp_c[1], liberty.MODEL_TEMPS_C[1])),
                              self.box.vdd_v)
        self.device_training = training_points(fit_cfg["train_points"], fit_cfg["train_seed"], self.device_box, flavours)
        self.model_card = self.kit.model_card(self.config["corner"])
        self.header_text = self.kit.model_header(self.config["corner"])
        self.settings = cells.spice_settings(self.config)
        self.reltols = cells.attempts(self.config["spice"])
        self.runs = {}          # the stacks' runs at the training points, by flavour and stacks
        self.unsolved = {}      # cells left out for a stack with no solution: {cell: the run's error}
        # the flavours the build and the merge write; the training points are every flavour's still
        unknown = sorted(set(only_flavours or ()) - set(self.config["flavours"]))
        if unknown:
            raise cells.CellError(f"flavours {unknown} are not the configuration's {self.config['flavours']}")
        self.built_flavours = [flavour for flavour in self.config["flavours"] if not only_flavours or flavour in only_flavours]
        self.left_out_path = ROOT / "signoff" / "left-out"

    def cell_names(self, flavour: str) -> list:
        return cell_names(self.config, self.kit, flavour)

    def copied_netlist(self, flavour: str, cell: str):
        """The kit's cell written to build/netlists/, and read back: stacks see the copy."""
        from_kit = netlist_module.read_cell(self.kit.netlist_path(flavour), cell)
        path = netlist_module.write_copy(from_kit, self.build / "netlists" / flavour)
        return netlist_module.read_cell(path, cell), path


def check_function(project: Project, net, flavour: str) -> dict:
    """Liberty functions from the truth table, which must equal the platform's Verilog model. A cell
    with no output (a DECAP cell) has no function and nothing to compare; the platform gives some of
    them no model."""
    table = logic.truth_table(net)
    base = net.cell.rsplit("_", 1)[0] + "_R"
    inputs, outputs = net.input_pins(), net.output_pins()
    if not outputs:
        return {}
    verilog = logic.verilog_truth_table(project.kit.verilog_paths(), base, inputs, outputs)
    if verilog != table:
        raise cells.CellError(f"{net.cell}: the switch-level truth table differs from the Verilog model {base}")
    return {output: logic.liberty_function(net, output) for output in outputs}


class UnsolvedStacks(spice.SpiceError):
    """Stacks with no usable solution at some training point: errors is {stack key: error}."""

    def __init__(self, message: str, errors: dict):
        super().__init__(message)
        self.errors = errors


def flavour_models(project: Project, flavour: str) -> tuple:
    """([CellModel], {cell: copied netlist path}) of every cell of the run in one flavour, each with
    its Liberty functions and its stacks run at the training points. A cell with a stack that no
    solver setting solves is dropped where the left-out list leaves it out at every corner
    (project.unsolved keeps the reason); anywhere else it stops the run with its name."""
    models, files = [], {}
    for cell in project.cell_names(flavour):
        net, path = project.copied_netlist(flavour, cell)
        model = cells.cell_model(net, flavour)
        model.functions = check_function(project, net, flavour)
        models.append(model)
        files[cell] = path
    progress = f"stacks {project.config['corner']} {flavour}"
    try:
        flavour_runs(project, flavour, models, progress)
    except UnsolvedStacks as unsolved:
        entries = leftout.read(project.left_out_path)
        failed = {model.cell: next(str(error) for key, error in unsolved.errors.items() if key in model.stacks())
                  for model in models if set(unsolved.errors) & set(model.stacks())}
        unlisted = [cell for cell in failed if not any(entry.cell == cell and entry.corner == "*" for entry in entries)]
        if unlisted:
            raise spice.SpiceError(f"{', '.join(unlisted)}: a stack has no solution, and the left-out list does not leave "
                                   f"the cell out at every corner: {unsolved}") from None
        project.unsolved.update(failed)
        models = [model for model in models if model.cell not in failed]
        files = {model.cell: files[model.cell] for model in models}
        flavour_runs(project, flavour, models, progress)
    return models, files


def flavour_runs(project: Project, flavour: str, models: list, progress_name: str | None = None) -> tuple:
    """(runs, points, stacks): every stack of the models at the flavour's training points. A project
    keeps what it has read, since the spline fits and the mechanism terms both ask it. A stack with
    no usable solution at some point raises UnsolvedStacks once every other stack has run."""
    wanted = {}
    for model in models:
        for key, stack in model.stacks().items():
            if cells.stack_flavour(stack) != flavour:
                raise cells.CellError(f"{model.cell}: stack {key} is not of flavour {flavour}")
            wanted[key] = (stack, project.training[flavour])
    name = (flavour, tuple(sorted(wanted)))
    if name not in project.runs:
        run_total = sum(len(points) for stack, points in wanted.values() if not stack.unbiased())
        try:
            project.runs[name] = cells.run_stacks(project.runner, wanted, project.header_text, project.settings,
                                                  project.reltols, Progress(progress_name, run_total) if progress_name else None)
        except cells.StackFailures as failures:
            raise UnsolvedStacks("; ".join(f"{users_of(key, models)}: {error}" for key, error in failures.errors.items()),
                                 failures.errors) from None
    return project.runs[name], {key: points for key, (_, points) in wanted.items()}, {key: stack for key, (stack, _) in wanted.items()}


def users_of(key: str, models: list) -> str:
    """The cells that use a stack, for a message."""
    found = [model.cell for model in models if key in model.stacks()]
    return "the stack of " + (", ".join(found) if found else "no cell of this flavour")


def flavour_terms(project: Project, flavour: str, models: list) -> dict:
    """{stack key: StackTerms} of every stack of the models, from the spline fits' runs at the
    training points inside the device models' temperatures: the terms are judged past them."""
    runs, points, stacks_by_key = flavour_runs(project, flavour, models)
    inside_models = {key: [index for index, (temp_c, _) in enumerate(chosen) if not liberty.extrapolated(temp_c)]
                     for key, chosen in points.items()}
    return cells.fit_stack_terms({key: run.at(inside_models[key]) for key, run in runs.items()},
                                 {key: [points[key][index] for index in inside_models[key]] for key in points}, stacks_by_key)


def inside_box(box: Box, temp_c: float, vdd_v: float) -> bool:
    return box.temp_c[0] <= temp_c <= box.temp_c[1] and box.vdd_v[0] <= vdd_v <= box.vdd_v[1]


def inside(project: Project, temp_c: float, vdd_v: float) -> bool:
    return inside_box(project.box, temp_c, vdd_v)


def corner_fits(project: Project, flavour: str, models: list, temp_c: float, vdd_v: float) -> dict:
    """The fits that write a corner's library: the spline fits, at any point of their box."""
    if not inside(project, temp_c, vdd_v):
        raise cells.CellError(f"{temp_c:g} C, {vdd_v:g} V lies outside the fit's box {project.box}")
    return flavour_fits(project, flavour, models)


def flavour_fits(project: Project, flavour: str, models: list) -> dict:
    """{stack key: fit} of every stack of the models, each run at the flavour's training points.
    The libraries and the benches that judge the fits between the corners both come through here;
    after `make` every run is a cache hit, so a bench refits from the same runs."""
    runs, points, stacks_by_key = flavour_runs(project, flavour, models, f"stacks {project.config['corner']} {flavour}")
    return cells.fit_stacks(runs, points, stacks_by_key, project.config["fit"],
                            Progress(f"fits {project.config['corner']} {flavour}", len(runs), "stacks"), project.build / "cache" / "fits")


def characterise(project: Project) -> dict:
    """Stacks run at the training points, fitted; every cell's state leakage and pin capacitance at
    every grid point, as Liberty fragments under build/fragments/."""
    from . import caps
    summary = {"commit": provenance.commit_of(ROOT), "versions": provenance.versions(), "grid": project.grid, "cells": {}}
    for flavour in project.built_flavours:
        models, files = flavour_models(project, flavour)
        fits = flavour_fits(project, flavour, models)
        cells.remember_fits(fits, project.grid + project.screen)
        header = project.headers[flavour]
        cap_settings = caps.settings_of(project.config, project.settings)
        pins_total = sum(len(model.netlist.input_pins()) for model in models) * len(project.grid)
        all_caps = caps.measure_many_pin_charges(project.runner, [(files[model.cell], model.netlist) for model in models],
                                                 project.grid, project.model_card, cap_settings,
                                                 Progress(f"capacitances {project.config['corner']} {flavour}", pins_total))
        # the screen points' own decks, so that the grid's transients stay cached as they are
        screen_caps = caps.measure_many_pin_charges(project.runner, [(files[model.cell], model.netlist) for model in models],
                                                    project.screen, project.model_card, cap_settings) if project.screen else \
            [{pin: [] for pin in model.netlist.input_pins()} for model in models]
        for model, charges, hot in zip(models, all_caps, screen_caps):
            area = kit_module.read_lef_area_um2(project.kit.lef_path(flavour), model.cell)
            summary["cells"][model.cell] = write_fragments(project, model, fits, caps.as_caps_f(charges), area, header)
            summary["cells"][model.cell]["screen"] = write_fragments(project, model, fits, caps.as_caps_f(hot), area, header,
                                                                      project.screen)
            summary["cells"][model.cell]["stack_fit_worst_share"] = max(
                (fits[use.stack.key].train_worst_share_ for uses in model.uses for use in uses if fits[use.stack.key]), default=0.0)
        # a flavour's runs of the whole library take gigabytes, and nothing after its fragments reads them
        project.runs = {name: runs for name, runs in project.runs.items() if name[0] != flavour}
    (project.build / f"characterised_{project.config['corner']}.json").write_text(json.dumps(summary, indent=1) + "\n")
    write_unsolved(project)
    return summary


def unsolved_path(build: Path, corner: str) -> Path:
    return Path(build) / f"unsolved_{corner}.json"


def write_unsolved(project: Project) -> None:
    """build/unsolved_CORNER.json: the cells left out for a stack with no solution, each with its
    run's error; their fragments of an earlier build are removed, so that nothing reads them."""
    for cell in project.unsolved:
        for stale in fragment_folder(project).glob(f"*/*/{cell}.lib"):
            stale.unlink()
    path = unsolved_path(project.build, project.config["corner"])
    # a build of some flavours keeps what an earlier build found in the others
    earlier = json.loads(path.read_text()) if path.is_file() else {}
    kept = {cell: error for cell, error in earlier.items()
            if not any(cell.endswith(f"_{flavour}") for flavour in project.built_flavours)}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(kept | project.unsolved, indent=1, sort_keys=True) + "\n")


def read_unsolved(build: Path, corner: str) -> dict:
    """{cell: error} of the build's cells left out for a stack with no solution; a build that has
    not written the file is an error."""
    path = unsolved_path(build, corner)
    if not path.is_file():
        raise cells.CellError(f"{path} does not exist: run make first")
    return json.loads(path.read_text())


def write_fragments(project: Project, model, fits: dict, pin_caps: dict, area: float, header, points: list | None = None) -> dict:
    """Fragments at the grid's points (or the given ones), from the fits given for them."""
    from . import caps
    scale_w = header.leakage_power_w
    cap_scale_f = header.capacitance_f
    record = {"flavour": model.flavour, "states": [logic.state_when(state) for state in model.states], "points": {}}
    for index, (temp_c, vdd_v) in enumerate(project.grid if points is None else points):
        leak_w = cells.state_leakage_w(model, fits, temp_c, vdd_v)
        states = cells.state_currents(model, fits, temp_c, vdd_v)
        pins = []
        for pin in model.netlist.input_pins():
            rise_f, fall_f = pin_caps[pin][index]
            total, rise, fall = caps.liberty_caps_ff(rise_f, fall_f)
            # liberty_caps_ff gives fF; the library's unit comes from the kit's header.
            to_unit = 1e-15 / cap_scale_f
            pins.append(liberty.Pin(pin, "input", capacitance=(total * to_unit, rise * to_unit, fall * to_unit)))
        for output in model.netlist.output_pins():
            pins.append(liberty.Pin(output, "output", function=model.functions[output]))
        cell = liberty.Cell(model.cell, area, tuple(pins),
                            tuple((logic.state_when(state), power / scale_w) for state, power in zip(model.states, leak_w)),
                            cells.mean_w(leak_w) / scale_w,
                            tuple(liberty.Current(logic.state_when(state), currents.vdd_a / header.current_a,
                                                  tuple((pin, state[pin], currents.pins_a[pin] / header.current_a)
                                                        for pin in model.netlist.input_pins()))
                                  for state, currents in zip(model.states, states)))
        tag = liberty.corner_tag(temp_c, vdd_v)
        folder = fragment_folder(project) / model.flavour / tag
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{model.cell}.lib").write_text(liberty.cell_fragment(cell))
        record["points"][tag] = [power for power in leak_w]
        record.setdefault("vdd_pin_a", {})[tag] = [currents.vdd_a for currents in states]
    return record


def merge(project: Project, left_out_path: Path | None = None) -> list:
    """build/lib/fathom_leak_asap7_{flavour}_tt_{T}C_{V}V.lib from the fragments, less every cell
    that the left-out list (signoff/left-out) names at that corner."""
    written = []
    out = project.build / "lib"
    out.mkdir(parents=True, exist_ok=True)
    left_out = leftout.read(left_out_path or ROOT / "signoff" / "left-out")
    stamp = f"commit {provenance.commit_of(ROOT)}; {provenance.versions_text()}"
    progress = Progress(f"libraries {project.config['corner']}", len(project.built_flavours) * len(project.grid + project.screen), "libraries")
    for flavour in project.built_flavours:
        for temp_c, vdd_v in project.grid + project.screen:
            tag = liberty.corner_tag(temp_c, vdd_v)
            fragments = []
            for cell in project.cell_names(flavour):
                if leftout.listed(left_out, cell, f"{project.config['corner']}_{tag}"):
                    continue
                path = fragment_folder(project) / flavour / tag / f"{cell}.lib"
                if not path.is_file():
                    raise cells.CellError(f"{path} is missing: run the build step first")
                fragments.append(path.read_text())
            name = liberty.library_name(project.config["kit"], flavour, project.config["corner"], temp_c, vdd_v)
            comment = (f"Written by fathom-leak (make lib) from its own ngspice runs of the kit's netlists and "
                       f"{project.model_card.name}; leakage_power is the power of all sources, VDD and the input drivers. "
                       f"{stamp}.")
            if liberty.extrapolated(temp_c):
                comment += (f" {temp_c:g} C lies past the device models' -40..125 C: the stack fits there, and the direct "
                            f"ngspice runs that judge them, extrapolate the models.")
            text = liberty.library(name, project.headers[flavour], temp_c, vdd_v, fragments, comment)
            path = out / f"{name}.lib"
            path.write_text(text)
            written.append(path)
            progress.advance()
    return written
