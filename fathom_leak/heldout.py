"""State leakage between the grid's points: the stack fits summed as the libraries sum them, against
direct runs of the whole cell at the held-out hypercube, and the spread of the cold solutions that
pass the checks."""

from __future__ import annotations

import csv
import dataclasses
import statistics
from pathlib import Path

from . import build, cells, fit, leftout, liberty, logic, spice, validate
from .progress import Progress


class HeldoutError(Exception):
    pass


def points(project) -> dict:
    """{flavour: [(temp_c, vdd_v)]} of the held-out hypercube. A point that equals a training point,
    a corner of the box or a grid point is an error naming it, never dropped."""
    config = project.config["fit"]
    flavours = project.config["flavours"]
    held = fit.hypercube(config["heldout_points"], config["heldout_seed"], project.box, flavours)
    check_unseen(held, project.training, fit.box_corners(project.box), project.grid)
    return held


def check_unseen(held: dict, training: dict, corners: list, grid: list) -> None:
    for flavour, found in held.items():
        for point in found:
            for what, others in (("a training point", training.get(flavour, [])), ("a corner of the box", corners),
                                 ("a grid point", grid)):
                if point in others:
                    raise HeldoutError(f"held-out point {point} of flavour {flavour} is {what}")
        if len(set(found)) != len(found):
            raise HeldoutError(f"the held-out points of flavour {flavour} repeat a point")


@dataclasses.dataclass
class Row:
    cell: str
    flavour: str
    entry: str
    temp_c: float
    vdd_v: float
    predicted_w: float
    direct_w: float

    @property
    def ratio(self) -> float:
        return validate.error_ratio(self.predicted_w, self.direct_w)

    @property
    def error_pct(self) -> float:
        return 100 * (self.predicted_w - self.direct_w) / self.direct_w

    def describe(self) -> str:
        mark = " (extrapolated)" if liberty.extrapolated(self.temp_c) else ""
        return (f"{self.cell} [{self.entry}] at {self.temp_c:g} C{mark}, {self.vdd_v:g} V: predicted {self.predicted_w * 1e12:.4f} pW, "
                f"direct {self.direct_w * 1e12:.4f} pW, error {self.error_pct:+.3f}% "
                f"({(self.predicted_w - self.direct_w) * 1e12:+.4f} pW), ratio {self.ratio:.4f}")


def worst(rows: list) -> Row:
    if not rows:
        raise HeldoutError("no held-out entry was compared")
    return max(rows, key=lambda row: row.ratio)


def median_ratio(rows: list) -> float:
    if not rows:
        raise HeldoutError("no held-out entry was compared")
    return statistics.median(row.ratio for row in rows)


def cell_rows(model, fits: dict, fresh_model, direct: list, flavour: str, held: list) -> list:
    """Rows of one cell: every state and cell_leakage_power at every point. model and fits are the
    library's (the copy in build/); fresh_model and direct come from the kit's netlist read afresh."""
    if [dict(state) for state in fresh_model.states] != [dict(state) for state in model.states]:
        raise HeldoutError(f"{model.cell}: the kit's netlist and the copy give other input states")
    rows = []
    for index, (temp_c, vdd_v) in enumerate(held):
        predicted = cells.state_leakage_w(model, fits, temp_c, vdd_v)
        measured = [state_points[index].device_power_w for state_points in direct]
        for state, predicted_w, direct_w in zip(model.states, predicted, measured):
            rows.append(Row(model.cell, flavour, logic.state_when(state), temp_c, vdd_v, predicted_w, direct_w))
        rows.append(Row(model.cell, flavour, "cell_leakage_power", temp_c, vdd_v, cells.mean_w(predicted), cells.mean_w(measured)))
    return rows


def direct_runs(project, runner, work: Path, cell_names: dict, held: dict) -> dict:
    """{flavour: {cell: (fresh model, [[DirectPoint per point] per state])}} for the kit's netlists
    read afresh, cell_names and held by flavour. Floating nodes start from each stack's own run at
    the same point. Every flavour's stacks run in one pool, and then every flavour's cells."""
    fresh, wanted = {}, {}
    for flavour, names in cell_names.items():
        for cell in names:
            net, path = validate.fresh_netlist(project.kit, flavour, cell, work)
            fresh[flavour, cell] = (cells.cell_model(net, flavour), path)
            wanted.update(cells.stack_points_for(fresh[flavour, cell][0], held[flavour]))
    total = sum(len(points) for stack, points in wanted.values() if not stack.unbiased())
    runs = cells.run_stacks(runner, wanted, project.header_text, project.settings, project.reltols,
                            Progress("held-out stacks", total))
    jobs = [(model.netlist, path, model.states, cells.floating_guesses_per_point(model, runs, len(held[flavour])), held[flavour])
            for (flavour, _), (model, path) in fresh.items()]
    total = sum(len(model.states) * len(held[flavour]) for (flavour, _), (model, _) in fresh.items())
    direct = cells.run_direct_many(runner, jobs, [], project.header_text, project.settings, project.reltols,
                                   Progress("held-out cells", total))
    found = {flavour: {} for flavour in cell_names}
    for (flavour, cell), result in zip(fresh, direct):
        found[flavour][cell] = (fresh[flavour, cell][0], result)
    return found


def compare(project, work: Path, entries: list) -> tuple:
    """(rows of the written cells, {cell: rows} of the cells the list leaves out at every corner).
    Each point's flavour is its own: the cells of that flavour only."""
    held = points(project)
    runner = spice.Runner(work / "spice", project.kit.osdi_path())
    models, fits = {}, {}
    for flavour in project.config["flavours"]:
        if not held[flavour]:
            raise HeldoutError(f"the held-out hypercube holds no point of flavour {flavour}")
        models[flavour], _ = build.flavour_models(project, flavour)
        fits[flavour] = build.flavour_fits(project, flavour, models[flavour])
        cells.remember_fits(fits[flavour], held[flavour])
    direct = direct_runs(project, runner, work, {flavour: [model.cell for model in found] for flavour, found in models.items()},
                         held)
    written, listed = [], {}
    for flavour, found in models.items():
        for model in found:
            fresh_model, result = direct[flavour][model.cell]
            rows = cell_rows(model, fits[flavour], fresh_model, result, flavour, held[flavour])
            if any(entry.cell == model.cell and entry.corner == "*" for entry in entries):
                listed[model.cell] = rows
            else:
                written += rows
    return written, listed


def write_table(rows: list, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "flavour", "entry", "temp_c", "vdd_v", "predicted_pw", "direct_pw", "error_pct", "ratio"])
        for row in rows:
            writer.writerow([row.cell, row.flavour, row.entry, f"{row.temp_c:g}", f"{row.vdd_v:g}",
                             f"{row.predicted_w * 1e12:.6g}", f"{row.direct_w * 1e12:.6g}", f"{row.error_pct:.4f}",
                             f"{row.ratio:.5f}"])


def read_table(path: Path) -> list:
    if not Path(path).is_file():
        raise HeldoutError(f"the held-out table {path} does not exist: run the held-out bench first")
    rows = []
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                rows.append(Row(line["cell"], line["flavour"], line["entry"], float(line["temp_c"]), float(line["vdd_v"]),
                                float(line["predicted_pw"]) * 1e-12, float(line["direct_pw"]) * 1e-12))
            except (KeyError, TypeError, ValueError) as error:
                raise HeldoutError(f"{path}: a row does not parse: {line} ({error})") from None
    if not rows:
        raise HeldoutError(f"{path} holds no row")
    return rows


def library_check(project, entries: list) -> list:
    """Problems with what the built libraries hold against the configuration and the left-out list."""
    corner = project.config["corner"]
    expected, present = {}, {}
    for flavour in project.config["flavours"]:
        for temp_c, vdd_v in project.grid:
            name = f"{corner}_{liberty.corner_tag(temp_c, vdd_v)}"
            path = project.build / "lib" / f"{liberty.library_name(project.config['kit'], flavour, corner, temp_c, vdd_v)}.lib"
            if not path.is_file():
                raise HeldoutError(f"the library {path} does not exist: run make first")
            library = liberty.read(path.read_text(), str(path))
            expected.setdefault(name, set()).update(project.cell_names(flavour))
            present.setdefault(name, set()).update(library.cells)
    return leftout.check_written(expected, present, entries)


COLD_CELLS = ("FAx1", "NOR2xp33", "AOI22xp5")
SPREAD_SHARE = 0.01        # two accepted solutions of one point may differ by 1%
SPREAD_FLOOR_W = 0.05e-12  # or by 0.05 pW, whichever is larger


@dataclasses.dataclass
class Spread:
    """The solutions of one cold point that pass every check, one per solver setting that gave one."""

    cell: str
    flavour: str
    state: str
    temp_c: float
    vdd_v: float
    deck: str
    accepted: list        # [(attempt, device power in W)]
    resolved: bool = True # False: no setting pinned the power down, and these passed the checks

    @property
    def low_w(self) -> float:
        return min(power for _, power in self.accepted)

    @property
    def high_w(self) -> float:
        return max(power for _, power in self.accepted)

    @property
    def spread_share(self) -> float:
        return (self.high_w - self.low_w) / self.low_w

    @property
    def within(self) -> bool:
        return self.high_w - self.low_w <= max(SPREAD_SHARE * self.low_w, SPREAD_FLOOR_W)

    def describe(self) -> str:
        return (f"{self.deck}: {self.cell} [{self.state}] at {self.temp_c:g} C, {self.vdd_v:g} V: {len(self.accepted)} "
                f"accepted solutions from {self.low_w * 1e12:.4f} to {self.high_w * 1e12:.4f} pW "
                f"({100 * self.spread_share:.3f}%)")


def accepted_solutions(point, deck, circuit, vdd_v: float, reltols: list, adjust) -> tuple:
    """([(attempt, device power in W)], resolved): the attempts of a point that the direct runs
    would accept. Those that pass the solution checks and the second measure, and of them only those
    that pin the power down (measure.check_resolved) where any does; resolved says which it was."""
    from . import measure
    checked, pinned = [], []
    for number, (values, stepped, fault) in enumerate(point.candidates):
        if fault:
            continue
        values = adjust(deck, point.index, number, values)
        setting = reltols[number]
        datum_v = vdd_v if setting["reference"] == "vdd" else 0.0
        try:
            measure.check_solution(circuit, values, vdd_v, setting["reltol"], datum_v)
            measure.check_second_measure(circuit, values)
        except measure.MeasureError:
            continue
        checked.append((number, measure.device_power_w(circuit, values)))
        try:
            measure.check_resolved(circuit, values, datum_v, setting["reltol"])
            pinned.append(checked[-1])
        except measure.Unresolved:
            pass
    return (pinned, True) if pinned else (checked, False)


def cold_spread(project, work: Path, bases=COLD_CELLS) -> list:
    """[Spread] of every state of the given cells, every flavour, at the grid's coldest points, each
    solved under every solver setting. A point with no accepted solution is an error naming its deck."""
    coldest = min(temp_c for temp_c, _ in project.grid)
    corners = [(temp_c, vdd_v) for temp_c, vdd_v in project.grid if temp_c == coldest]
    runner = spice.Runner(work / "spice", project.kit.osdi_path())
    spreads = []
    for flavour in project.config["flavours"]:
        fresh = []
        for base in bases:
            net, path = validate.fresh_netlist(project.kit, flavour, project.kit.cell_name(base, flavour), work)
            fresh.append((cells.cell_model(net, flavour), path))
        wanted = {}
        for model, _ in fresh:
            wanted.update(cells.stack_points_for(model, corners))
        runs = cells.run_stacks(runner, wanted, project.header_text, project.settings, project.reltols)
        decks, circuits, conditions, labels = [], {}, {}, []
        for model, path in fresh:
            guesses = cells.floating_guesses_per_point(model, runs, len(corners))
            for index, state in enumerate(model.states):
                name = f"cold-{model.cell}-{''.join(str(state[pin]) for pin in model.netlist.input_pins())}"
                decks.append(cells.cell_deck(model.netlist, path, state, corners, project.header_text, project.settings,
                                             guesses[index], name, project.reltols, every_attempt=True))
                circuits[name] = cells.cell_circuit(model.netlist, logic.evaluate(model.netlist, state))
                conditions[name] = corners
                labels.append((model.cell, logic.state_when(state)))
        adjust = cells.to_vss_reference(conditions, project.reltols)
        results = runner.run_all(decks, progress=Progress(f"cold states {flavour}", len(decks) * len(corners)))
        for deck, (cell, state), points in zip(decks, labels, results):
            for point, (temp_c, vdd_v) in zip(points, corners):
                accepted, resolved = accepted_solutions(point, deck, circuits[deck.name], vdd_v, project.reltols, adjust)
                if not accepted:
                    raise HeldoutError(f"{deck.name}: point {point.index} ({temp_c:g} C, {vdd_v:g} V): no setting "
                                       "gives a solution that passes the checks")
                spreads.append(Spread(cell, flavour, state, temp_c, vdd_v, deck.name, accepted, resolved))
    return spreads


def spread_problems(spreads: list) -> list:
    """Each point whose accepted solutions differ by more than 1% or 0.05 pW: the checks do not pin
    its answer down."""
    return [spread.describe() for spread in spreads if not spread.within]
