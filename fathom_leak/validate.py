"""Direct runs that judge the written libraries, for benches/.

Every number here comes from a fresh ngspice run of the kit's own netlist, read from $PDK_ROOT and
not from the copy in build/, so a fault in the copy shows as a difference.
"""

from __future__ import annotations

import csv
import dataclasses
import math
import os
import re
from pathlib import Path

from . import build, cells, kit as kit_module, liberty, logic, netlist as netlist_module, spice

ABSOLUTE_FLOOR_W = 1e-12    # the bound is max(5% of direct, 1 pW)
RELATIVE_SHARE = 0.05


class ValidateError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    vdd_v: float
    header: Path
    model_card: Path


def read_header(path: Path) -> tuple:
    """(model card, temp_c, vdd_v) from a signoff header; each must be there exactly once."""
    if not path.is_file():
        raise ValidateError(f"the header {path} does not exist")
    text = path.read_text()
    cards = re.findall(r'(?im)^\.include\s+"?([^"\s]+7nm_\w+\.pm)"?', text)
    temps = re.findall(r"(?im)^\.temp\s+(\S+)", text)
    vdds = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", text)
    if len(cards) != 1 or len(temps) != 1 or len(vdds) != 1:
        raise ValidateError(f"{path}: expected one model card, one .temp and one .param vdd; found "
                            f"{len(cards)}, {len(temps)}, {len(vdds)}")
    try:
        return Path(cards[0]), float(temps[0]), float(vdds[0])
    except ValueError:
        raise ValidateError(f"{path}: .temp {temps[0]!r} or vdd {vdds[0]!r} is not a number") from None


def corner_from_environment() -> Corner:
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise ValidateError("SIGNOFF_HEADER is not set: this bench runs under signoff, or with it set to a header")
    card, temp_c, vdd_v = read_header(Path(header))
    for name, value in (("SIGNOFF_TEMP", temp_c), ("SIGNOFF_VDD", vdd_v)):
        if name in os.environ and abs(float(os.environ[name]) - value) > 1e-9:
            raise ValidateError(f"{name}={os.environ[name]} disagrees with the header's {value}")
    process = os.environ.get("SIGNOFF_PROCESS") or re.search(r"7nm_(\w+)\.pm", card.name)[1].lower()
    name = os.environ.get("SIGNOFF_CORNER", f"{process}_{liberty.corner_tag(temp_c, vdd_v)}")
    return Corner(name, process, temp_c, vdd_v, Path(header), card)


def libraries_for(folder: Path, corner: Corner) -> list:
    pattern = f"fathom_leak_*_{corner.process}_{liberty.corner_tag(corner.temp_c, corner.vdd_v)}.lib"
    found = sorted(folder.glob(pattern))
    if not found:
        raise ValidateError(f"no library {pattern} in {folder} for corner {corner.name}")
    return found


def work_folder(root: Path, corner: Corner) -> Path:
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else root / "build" / "bench" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


@dataclasses.dataclass
class Row:
    cell: str
    flavour: str
    entry: str            # the `when`, or cell_leakage_power
    predicted_w: float
    direct_w: float
    iddq_a: float

    @property
    def error_w(self) -> float:
        return abs(self.predicted_w - self.direct_w)

    @property
    def ratio(self) -> float:
        return error_ratio(self.predicted_w, self.direct_w)

    @property
    def error_pct(self) -> float:
        return 100 * self.error_w / self.direct_w

    @property
    def error_pw(self) -> float:
        return self.error_w * 1e12

    def describe(self) -> str:
        signed_w = self.predicted_w - self.direct_w
        return (f"{self.cell} [{self.entry}] predicted {self.predicted_w * 1e12:.4f} pW, direct {self.direct_w * 1e12:.4f} pW, "
                f"error {100 * signed_w / self.direct_w:+.3f}% ({signed_w * 1e12:+.4f} pW), ratio {self.ratio:.4f}, "
                f"IDDQ {self.iddq_a * 1e12:.4f} pA")


@dataclasses.dataclass
class CurrentRow:
    cell: str
    flavour: str
    entry: str            # the `when`, then pg_current (VDD) or gate_leakage (PIN)
    predicted_a: float
    direct_a: float
    vdd_v: float

    @property
    def ratio(self) -> float:
        return current_error_ratio(self.predicted_a, self.direct_a, self.vdd_v)

    @property
    def error_pct(self) -> float:
        return 100 * (self.predicted_a - self.direct_a) / abs(self.direct_a) if self.direct_a else float("inf")

    def describe(self) -> str:
        signed_a = self.predicted_a - self.direct_a
        return (f"{self.cell} [{self.entry}] predicted {self.predicted_a * 1e12:.4f} pA, direct {self.direct_a * 1e12:.4f} pA, "
                f"error {signed_a * 1e12:+.4f} pA, ratio {self.ratio:.4f}")


def current_error_ratio(predicted_a: float, direct_a: float, vdd_v: float) -> float:
    """|predicted - direct| / max(5% of |direct|, 1 pW / VDD): at most 1 passes."""
    if not vdd_v > 0:
        raise ValidateError(f"VDD {vdd_v} V is not above zero")
    return abs(predicted_a - direct_a) / max(RELATIVE_SHARE * abs(direct_a), ABSOLUTE_FLOOR_W / vdd_v)


def error_ratio(predicted_w: float, direct_w: float) -> float:
    """|predicted - direct| / max(5% of direct, 1 pW): at most 1 passes."""
    if not direct_w > 0:
        raise ValidateError(f"a direct leakage of {direct_w} W is not above zero")
    return abs(predicted_w - direct_w) / max(RELATIVE_SHARE * direct_w, ABSOLUTE_FLOOR_W)


def flavour_of(library_name: str) -> str:
    match = re.match(r"fathom_leak_[a-z0-9]+_([A-Z]+)_", library_name)
    if not match:
        raise ValidateError(f"library {library_name} names no flavour")
    return match[1]


def fresh_netlist(kit, flavour: str, cell: str, work: Path) -> tuple:
    """(netlist, path): the cell read afresh from the kit's netlist, not from the copy in build/, and
    written alone under the work folder for the direct decks to include."""
    net = netlist_module.read_cell(kit.netlist_path(flavour), cell)
    path = work / "netlists" / flavour / f"{cell}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {cell}: read afresh from {kit.netlist_path(flavour)} by fathom_leak.validate\n{net.text}")
    return net, path


def direct_cell(kit, flavour: str, cell: str, corner: Corner, runner, work: Path, settings: dict, reltols: list):
    """(cell model, [DirectPoint per state]) at the corner, from the kit's netlist read afresh."""
    return direct_cells(kit, [(flavour, cell)], corner, runner, work, settings, reltols)[flavour, cell]


def direct_cells(kit, wanted: list, corner: Corner, runner, work: Path, settings: dict, reltols: list,
                 unsolved: dict | None = None) -> dict:
    """{(flavour, cell): (cell model, [DirectPoint per state])} at the corner for wanted [(flavour,
    cell)], as direct_cell runs one: every cell's stacks in one pool, then every cell's states.
    unsolved: where given, a cell with a stack or a state that no solver setting solves goes there,
    {(flavour, cell): reason}, once every other cell has run, and is left out of the answer; without
    it the first such cell stops the run."""
    header = f'.include "{corner.header}"'
    point = [(corner.temp_c, corner.vdd_v)]
    fresh = {}
    for flavour, cell in wanted:
        net, path = fresh_netlist(kit, flavour, cell, work)
        fresh[flavour, cell] = (cells.cell_model(net, flavour), path)

    # stacks, for the states' first guesses
    def stacks_of(keys):
        found = {}
        for key in keys:
            found.update(cells.stack_points_for(fresh[key][0], point))
        return found
    try:
        runs = cells.run_stacks(runner, stacks_of(fresh), header, settings, reltols)
    except cells.StackFailures as failures:
        if unsolved is None:
            raise
        for key, (model, _) in fresh.items():
            failed = [stack for stack in model.stacks() if stack in failures.errors]
            if failed:
                unsolved[key] = f"stack {failed[0]} has no solution: {failures.errors[failed[0]]}"
        runs = cells.run_stacks(runner, stacks_of([key for key in fresh if key not in unsolved]), header, settings, reltols)

    # whole cells, state by state
    keys = [key for key in fresh if key not in (unsolved or {})]
    jobs = [(fresh[key][0].netlist, fresh[key][1], fresh[key][0].states, cells.floating_guesses(fresh[key][0], runs, 0))
            for key in keys]
    try:
        direct = cells.run_direct_many(runner, jobs, point, header, settings, reltols, every=unsolved is not None)
    except cells.DirectFailures as failures:
        direct = failures.results
        for (job, index), error in failures.errors.items():
            state = logic.state_when(fresh[keys[job]][0].states[index])
            unsolved.setdefault(keys[job], f"state {state} has no solution: {error}")
    return {key: (fresh[key][0], [points[0] for points in found]) for key, found in zip(keys, direct)
            if key not in (unsolved or {})}


def compare_libraries(paths: list, corner: Corner, work: Path, config_path: Path | None = None,
                      gaps: list | None = None, current_rows: list | None = None, cache: Path | None = None,
                      unsolved: dict | None = None) -> list:
    """Rows of every written leakage_power entry against its direct run; current_rows (if given)
    collects a CurrentRow for every leakage_current entry, pg_current (VDD) against the direct run's
    VDD-pin current and each gate_leakage against the current of that input's driver; gaps (if given)
    collects every state that a cell writes other than exactly once, in either group. The direct
    runs are cached in `cache` if given, else under the work folder. unsolved: where given, each
    written cell whose direct run has a state with no solution goes there ({(flavour, cell):
    reason}, as direct_cells gives it) and has no rows; without it the first stops the run."""
    gaps = [] if gaps is None else gaps
    current_rows = [] if current_rows is None else current_rows
    config = build.load_config(config_path or Path(__file__).resolve().parent.parent / "config" / "asap7.toml")
    kit = kit_module.load_kit(config["kit"])
    runner = spice.Runner(work / "spice", kit.osdi_path(), cache=cache)
    settings = cells.spice_settings(config)
    reltols = cells.attempts(config["spice"])
    rows, libraries = [], []
    for path in paths:
        library = liberty.read(path.read_text(), str(path))
        if abs(library.nom_temperature - corner.temp_c) > 1e-9 or abs(library.nom_voltage - corner.vdd_v) > 1e-9:
            raise ValidateError(f"{path}: nom_temperature/nom_voltage {library.nom_temperature}/{library.nom_voltage} "
                                f"are not the corner's {corner.temp_c}/{corner.vdd_v}")
        libraries.append((path, library))
    runs = direct_cells(kit, [(flavour_of(library.name), cell) for _, library in libraries for cell in library.cells],
                        corner, runner, work, settings, reltols, unsolved)
    for path, library in libraries:
        scale_w = liberty.leakage_scale_w(library.leakage_power_unit)
        current_scale_a = liberty.current_scale_a(library.current_unit)
        flavour = flavour_of(library.name)
        for cell in library.cells.values():
            if (flavour, cell.name) not in runs:
                continue
            model, direct = runs[flavour, cell.name]
            pins = list(model.netlist.input_pins())
            counts = [0] * len(model.states)
            for when, value in cell.leakage:
                # Each entry is judged against the state its `when` names, so a wrong `when` fails
                # on a value; a state written twice or never is counted apart (state_gaps).
                index = model.states.index(liberty.parse_when(when, pins))
                counts[index] += 1
                rows.append(Row(cell.name, flavour, when, value * scale_w, direct[index].device_power_w,
                                direct[index].vdd_pin_current_a))
            for state, count in zip(model.states, counts):
                if count != 1:
                    gaps.append(f"{path.name}: {cell.name}: state {logic.state_when(state)} has {count} leakage_power groups")
            current_counts = [0] * len(model.states)
            for group in cell.currents:
                state = liberty.parse_when(group.when, pins)
                index = model.states.index(state)
                current_counts[index] += 1
                current_rows += current_rows_of(cell.name, flavour, group, state, direct[index], current_scale_a, corner.vdd_v,
                                                f"{path.name}: {cell.name}")
            for state, count in zip(model.states, current_counts):
                if count != 1:
                    gaps.append(f"{path.name}: {cell.name}: state {logic.state_when(state)} has {count} leakage_current groups")
            mean_w = sum(point.device_power_w for point in direct) / len(direct)
            mean_a = sum(point.vdd_pin_current_a for point in direct) / len(direct)
            rows.append(Row(cell.name, flavour, "cell_leakage_power", cell.cell_leakage_power * scale_w, mean_w, mean_a))
    if not rows:
        raise ValidateError("no leakage entry was compared")
    return rows


def current_rows_of(cell: str, flavour: str, group, state: dict, direct, scale_a: float, vdd_v: float, where: str) -> list:
    """CurrentRows of one leakage_current group against its state's direct run. Every input pin has
    its gate_leakage, of the kind its level in the `when` asks; anything else is an error."""
    if sorted(group.gates) != sorted(state):
        raise ValidateError(f"{where}: leakage_current {group.when!r} has gate_leakage for {sorted(group.gates)}, "
                            f"not for each input {sorted(state)}")
    rows = [CurrentRow(cell, flavour, f"{group.when}: pg_current (VDD)", group.pg["VDD"] * scale_a, direct.vdd_pin_current_a, vdd_v)]
    for pin, (kind, value) in group.gates.items():
        if kind != ("input_high_value" if state[pin] else "input_low_value"):
            raise ValidateError(f"{where}: leakage_current {group.when!r}: gate_leakage ({pin}) gives {kind} for level {state[pin]}")
        rows.append(CurrentRow(cell, flavour, f"{group.when}: gate_leakage ({pin})", value * scale_a, direct.pin_currents_a[pin], vdd_v))
    return rows


def write_table(rows: list, path: Path) -> None:
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "flavour", "entry", "predicted_pw", "direct_pw", "error_pct", "ratio", "iddq_pa"])
        for row in rows:
            writer.writerow([row.cell, row.flavour, row.entry, f"{row.predicted_w * 1e12:.6g}", f"{row.direct_w * 1e12:.6g}",
                             f"{row.error_pct:.4f}", f"{row.ratio:.5f}", f"{row.iddq_a * 1e12:.6g}"])


def write_current_table(rows: list, path: Path) -> None:
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "flavour", "entry", "predicted_pa", "direct_pa", "ratio"])
        for row in rows:
            writer.writerow([row.cell, row.flavour, row.entry, f"{row.predicted_a * 1e12:.6g}", f"{row.direct_a * 1e12:.6g}",
                             f"{row.ratio:.5f}"])


def config_path_for(root: Path, process: str) -> Path:
    """The configuration that builds a process corner: config/asap7.toml for tt, config/asap7_PROCESS.toml else."""
    path = root / "config" / ("asap7.toml" if process == "tt" else f"asap7_{process}.toml")
    if not path.is_file():
        raise ValidateError(f"no configuration {path} for the process corner {process}")
    return path


def left_out_problems(root: Path, corner: Corner, libraries: list, work: Path, config_path: Path | None = None,
                      cache: Path | None = None) -> tuple:
    """(problems, {cell: fresh worst ratio}, lines on the items not evaluated) of the left-out list at
    one corner: every cell the run builds is written or listed and never both, each listed item has
    its pending row, and each item listed at this corner whose cell the run builds is judged afresh
    from its fits against direct runs, as if it were written."""
    from . import leftout
    config_path = config_path or config_path_for(root, corner.process)
    entries = leftout.read(root / "signoff" / "left-out")
    config = build.load_config(config_path)
    kit = kit_module.load_kit(config["kit"])
    problems = leftout.check_pending(entries, (root / "signoff" / "pending").read_text(), build.sample_cells(config, kit))
    expected = {cell for flavour in config["flavours"] for cell in build.cell_names(config, kit, flavour)}
    present = set()
    for path in libraries:
        present |= set(liberty.read(path.read_text(), str(path)).cells)
    problems += leftout.check_written({corner.name: expected}, {corner.name: present}, entries)
    fresh = {}
    # the items listed at this corner; those listed at * are the held-out bench's to judge, and a
    # cell with a stack that no setting solves is among them
    here = [entry for entry in entries if entry.corner == corner.name and entry.cell in expected]
    if here:
        project = build.Project(config_path, root / "build")
        runner = spice.Runner(work / "spice", kit.osdi_path(), cache=cache)
        predictions = {}
        for flavour in config["flavours"]:
            wanted = [entry.cell for entry in here if entry.cell in project.cell_names(flavour)]
            if not wanted:
                continue
            models, _ = build.flavour_models(project, flavour)
            fits = build.corner_fits(project, flavour, models, corner.temp_c, corner.vdd_v)
            for model in models:
                if model.cell in wanted:
                    predictions[flavour, model.cell] = cells.state_leakage_w(model, fits, corner.temp_c, corner.vdd_v)
        unsolved = {}
        runs = direct_cells(kit, list(predictions), corner, runner, work, project.settings, project.reltols, unsolved)
        for (flavour, cell), predicted in predictions.items():
            if (flavour, cell) in unsolved:
                fresh[cell] = math.inf
                continue
            measured = [point.device_power_w for point in runs[flavour, cell][1]]
            ratios = [error_ratio(p, d) for p, d in zip(predicted, measured)]
            ratios.append(error_ratio(cells.mean_w(predicted), cells.mean_w(measured)))
            fresh[cell] = max(ratios)
    problems += leftout.check_fresh(entries, fresh, corner.name, expected, build.selection())
    return problems, fresh, leftout.not_evaluated(entries, corner.name, expected)
