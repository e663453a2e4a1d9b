"""Cell leakage as the sum of its stacks' fits, and the direct whole-cell runs that judge it."""

from __future__ import annotations

import ast
import dataclasses
import functools
import hashlib
import os
import pickle
from pathlib import Path

import numpy as np

from . import logic, measure, mechanism, spice, stacks
from . import fit as fit_module
from .fit import LeakageFit

SUFFIX_FLAVOUR = {"rvt": "R", "lvt": "L", "slvt": "SL"}
FLOAT_SHARE = 0.03   # a floating stack node's first guess, as a share of VDD from its bulk's rail
WEAK_SHARE = 0.08    # a weakly passed node's first guess, as a share of VDD from its rail


class CellError(Exception):
    pass


class StackFailures(CellError):
    """Every stack that has no usable solution at some point: no solver setting solves it, or its
    solution breaks a rule of the currents. errors is {stack key: error}; raised once every other
    stack has run."""

    def __init__(self, errors: dict):
        self.errors = errors
        key, first = next(iter(errors.items()))
        super().__init__(f"{len(errors)} stack(s) have no usable solution; the first, {key}: {first}")


class DirectFailures(CellError):
    """Every state of a run of whole cells that has a point no solver setting solves, raised once
    every other state has run: errors is {(job number, state index): NoSolution}, results the
    run's answer with None in those states' places."""

    def __init__(self, errors: dict, results: list):
        self.errors, self.results = errors, results
        (job, index), first = next(iter(errors.items()))
        super().__init__(f"{len(errors)} state(s) have no solution; the first, state {index} of job {job}: {first}")


def model_header(model_card) -> str:
    return f'.include "{model_card}"'


def spice_settings(config: dict) -> dict:
    return {name: config["spice"][name] for name in ("itl1", "gmin", "pivtol")}


def attempts(spice_config: dict) -> list:
    """The solver settings each point is solved under, in order of preference ([spice] attempts)."""
    found = [{"nodesets": "stacks"} | dict(entry) for entry in spice_config["attempts"]]
    for entry in found:
        if set(entry) - {"abstol"} != {"reference", "reltol", "pivrel", "vntol", "solver", "nodesets"} \
                or entry["reference"] not in ("vss", "vdd") or entry["solver"] not in ("sparse", "klu") \
                or entry["nodesets"] not in ("stacks", "ground"):
            raise CellError(f"[spice] attempts: {entry} needs reference (vss or vdd), reltol, pivrel, vntol and solver "
                            "(sparse or klu), may give nodesets (stacks or ground) and abstol, and nothing else")
    if not found:
        raise CellError("[spice] attempts lists no solver setting")
    counts = {}
    for key in ("newton_itl1", "rescue_itl1"):
        count = spice_config.get(key)
        if count is not None and not (isinstance(count, int) and not isinstance(count, bool) and MIN_NEWTON_ITL1 <= count):
            raise CellError(f"[spice] {key} = {count!r}: a count of Newton iterations, at least {MIN_NEWTON_ITL1}")
        counts[key] = count
    if (counts["newton_itl1"] is None) != (counts["rescue_itl1"] is None):
        raise CellError("[spice] newton_itl1 and rescue_itl1 come together")
    if counts["newton_itl1"] is not None:
        for entry in found[:-1]:
            entry |= counts
    return found


# ngspice runs at least 100 Newton iterations whatever itl1 asks (niiter.c)
MIN_NEWTON_ITL1 = 100


# ngspice's own abstol, which an attempt that gives none keeps
DEFAULT_ABSTOL_A = 1e-12


def attempt_lines(settings: list) -> list:
    """Each attempt's option lines; every attempt sets every option, so none inherits another's.
    abstol is written only where one of the settings gives it. A setting with a Newton limit stops
    after that many iterations and skips gmin and source stepping; the deck's own .options (itl1,
    and ngspice's stepping) hold for the others, since a reset drops what `option` set."""
    with_abstol = any("abstol" in entry for entry in settings)
    found = []
    for entry in settings:
        lines = [f"option reltol = {entry['reltol']}", f"option pivrel = {entry['pivrel']}",
                 f"option vntol = {entry['vntol']}", f"option {entry['solver']}"]
        lines += [f"option abstol = {entry.get('abstol', DEFAULT_ABSTOL_A)}"] if with_abstol else []
        if "newton_itl1" in entry:
            lines += [f"option itl1 = {entry['newton_itl1']}", "option gminsteps = 0", "option srcsteps = 0"]
        found.append(lines)
    return found


def attempt_params(settings: list, vdd_v: float) -> list:
    """Each attempt's reference node: the ground at vss (datum_v = 0) or at vdd (datum_v = VDD)."""
    return [{"datum_v": vdd_v if entry["reference"] == "vdd" else 0} for entry in settings]


def point_lines(temp_c: float, vdd_v: float, vectors: list, settings: list, index: int, params: dict | None = None,
                own_params: list | None = None) -> str:
    """One point's block; params: .param values of the point, own_params: of each attempt, which win."""
    return spice.point_block(index, [f"option temp = {temp_c}"], "op", vectors, params={"supply_v": vdd_v} | (params or {}),
                             attempts=attempt_lines(settings), attempt_params=own_params or attempt_params(settings, vdd_v))


def to_vss_reference(conditions: dict, settings: list):
    """A runner adjust: an attempt solved with the ground at vdd printed node voltages VDD lower;
    move them back, so that every check and sum sees voltages against vss. (The devices' power is
    the same in either frame, since each device's terminal currents sum to zero.)"""
    def adjust(deck, index, attempt, values):
        if settings[attempt]["reference"] != "vdd":
            return values
        vdd_v = conditions[deck.name][index][1]
        return {name: value + vdd_v if name.startswith("v(") else value for name, value in values.items()}
    return adjust


def staged(build, points: list, settings: list, orders: list | None = None) -> spice.Deck:
    """A deck that runs each point under one solver setting, and those it leaves unsolved again under
    the next of that point's order, and so on: build(points, [[setting] per point]) -> Deck. orders
    holds per point the settings' numbers in the order it tries them, each once; without it every
    point tries the list in its own order. Most points cost one operating point."""
    count = len(settings)
    orders = [list(range(count))] * len(points) if orders is None else [list(order) for order in orders]
    if len(orders) != len(points) or any(sorted(order) != list(range(count)) for order in orders):
        raise CellError(f"each of {len(points)} points needs an order that holds each of the {count} settings once")
    deck = _stage(build, points, settings, orders, list(range(len(points))), 0)
    if not any("rescue_itl1" in entry for entry in settings):
        return deck
    # A setting stopped by its Newton count may have pinned the point with a larger one (FAx1 L,
    # A=B=CI=1 at ff, -10.03 C, 0.760 V: only setting 4 pins it, after more than 100 iterations), so
    # a point that no setting pinned runs those settings again with the rescue's count.
    rescued = rescue_attempts(settings)

    def rescue(places, numbers):
        own = [[rescued[number] for number in wanted] for wanted in numbers]
        return dataclasses.replace(build([points[place] for place in places], own),
                                   attempt_numbers=tuple(tuple(wanted) for wanted in numbers))
    return dataclasses.replace(deck, rescue=rescue,
                               rescuable=tuple(number for number, entry in enumerate(settings) if "rescue_itl1" in entry))


def _stage(build, points: list, settings: list, orders: list, members: list, step: int) -> spice.Deck:
    numbers = tuple((orders[member][step],) for member in members)
    deck = build([points[member] for member in members], [[settings[number] for number in own] for own in numbers])
    deck = dataclasses.replace(deck, attempt_numbers=numbers)
    if step + 1 >= len(settings):
        return deck
    return dataclasses.replace(deck, retry=lambda indices: _stage(build, points, settings, orders,
                                                                  [members[index] for index in indices], step + 1))


def hinted_order(hint: int | None, count: int) -> list:
    """The settings' numbers with the hint first and the rest in the list's order."""
    return list(range(count)) if hint is None else [hint] + [number for number in range(count) if number != hint]


def nearest_setting(point: tuple, solved: list, scale: tuple) -> int | None:
    """The setting that solved the nearest of solved [((temp_c, vdd_v), setting)] to point (temp_c,
    vdd_v), in (1000/T, VDD), each axis divided by its scale; the earlier one of two as near. None
    where nothing is solved."""
    def place(temp_c, vdd_v):
        return 1000 / (temp_c + 273.15) / scale[0], vdd_v / scale[1]
    here = place(*point)
    best = None
    for number, (where, setting) in enumerate(solved):
        there = place(*where)
        distance = (here[0] - there[0]) ** 2 + (here[1] - there[1]) ** 2
        if best is None or distance < best[0]:
            best = (distance, setting)
    return None if best is None else best[1]


def axis_scale(points: list) -> tuple:
    """The spans of 1000/T and VDD over points, each at least a thousandth of its axis' value, so that
    a run at one temperature or one VDD still weighs the other axis."""
    inverse = [1000 / (temp_c + 273.15) for temp_c, _ in points]
    vdds = [vdd_v for _, vdd_v in points]
    return (max(max(inverse) - min(inverse), 1e-3 * max(inverse)), max(max(vdds) - min(vdds), 1e-3 * max(vdds)))


def stack_flavour(stack: stacks.Stack) -> str:
    flavours = {SUFFIX_FLAVOUR[model.split("_", 1)[1]] for model in stack.flavour_models}
    if len(flavours) != 1:
        raise CellError(f"stack {stack.key} mixes flavours {sorted(flavours)}")
    return flavours.pop()


def stack_circuit(stack: stacks.Stack) -> measure.Circuit:
    terminals = []
    for index, device in enumerate(stack.devices):
        for current, node in zip(measure.TERMINAL_CURRENTS, (device.drain, device.gate, device.source, device.bulk)):
            terminals.append(measure.Terminal(f"n{index}", current, node, node))
    levels = stack.internal_levels()
    return measure.Circuit(tuple(terminals), (("vvdd", "vdd"), ("vvss", "vss")), "vdd",
                           fixed=tuple(sorted(levels.items())), floating=stack.internal_nodes)


def stack_nodesets(stack: stacks.Stack) -> str:
    """Initial guesses for a stack's internal nodes, as shares of the point's supply: a node that
    conducting devices join strongly to an end sits at that end's rail; one that an NMOS lifts (or a
    PMOS pulls down) sits a threshold short of it; a floating node between off devices sits a few
    percent of VDD from the rail of its devices' bulk (NMOS stacks float low, PMOS stacks high)."""
    return nodeset_line(stack_shares(stack))


def one_sided(stack: stacks.Stack) -> bool:
    """Whether every node that no rail holds strongly sits nearer one and the same rail, so that one
    ground of the solve can store them all finely."""
    fixed = stack.internal_levels()
    sides = {share > 0.5 for node, share in stack_shares(stack).items() if node not in fixed}
    return len(sides) <= 1


def stack_shares(stack: stacks.Stack) -> dict:
    fixed, weak = stack.internal_levels(), stack.weak_levels()
    shares = {}
    for node in stack.internal_nodes:
        if node in fixed:
            shares[node] = float(fixed[node])
        elif node in weak:
            shares[node] = 1 - WEAK_SHARE if weak[node] else WEAK_SHARE
        else:
            bulk = {d.bulk for d in stack.devices if node in (d.drain, d.source)}
            shares[node] = FLOAT_SHARE if bulk == {"vss"} else 1 - FLOAT_SHARE
    return shares


def nodeset_line(shares: dict) -> str:
    """`.nodeset` with each node at its share of the supply parameter, so it follows each point's VDD."""
    if not shares:
        return ""
    return ".nodeset " + " ".join(f"v({node})={{{share:.6g}*supply_v-datum_v}}" for node, share in sorted(shares.items()))


def save_lines(vectors: list) -> str:
    """.save of every node and source (all) and of each device quantity a deck's checks read, for a
    deck that prints them all with one `print all` a point."""
    wanted = [name for name in vectors if name.startswith("@")]
    return "\n".join([".save all"] + [".save " + " ".join(wanted[start:start + 20]) for start in range(0, len(wanted), 20)])


def stack_vectors(stack: stacks.Stack) -> list:
    """What a stack's deck saves: the checks' quantities and every device's mechanisms."""
    return stack_circuit(stack).vectors() + [f"@n{index}[{name}]" for index in range(len(stack.devices))
                                             for name in mechanism.QUANTITIES]


def full_attempts(settings: list) -> list:
    """The settings with the deck's full Newton count and ngspice's stepping, as a stack's deck runs
    them. A stack keeps them at every setting: most stacks keep their first checked solution, which
    a shorter count would move, and a stack's failed setting is cheap."""
    return [{key: value for key, value in entry.items() if key not in ("newton_itl1", "rescue_itl1")} for entry in settings]


def rescue_attempts(settings: list) -> list:
    """The settings as a rescue runs them: a setting with a Newton count gets the rescue's larger
    count, still without stepping."""
    return [entry | {"newton_itl1": entry["rescue_itl1"]} if "rescue_itl1" in entry else entry for entry in settings]


def stack_deck(stack: stacks.Stack, points: list, header: str, settings: dict, reltols: list,
               orders: list | None = None) -> spice.Deck:
    """The stack over points [(temp_c, vdd_v)], staged over the solver settings (reltols). Each point
    prints every saved quantity at once (print all): ngspice's print costs about a millisecond for
    each vector it names."""
    devices = "\n".join(f"N{index} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} L={d.l_m:.6g} nfin={d.nfin}"
                        for index, d in enumerate(stack.devices))

    def build(chosen, tried):
        blocks = [point_lines(temp_c, vdd_v, None, own, index) for index, ((temp_c, vdd_v), own) in enumerate(zip(chosen, tried))]
        text = spice.render("stack_dc.sp", title=f"stack {stack.key}", header=header, vdd_v=chosen[0][1],
                            devices=devices, nodesets=stack_nodesets(stack), saves=save_lines(stack_vectors(stack)),
                            points="\n".join(blocks), **settings)
        return spice.Deck(f"stack-{stack.key}", text, print_all=True)
    return staged(build, points, full_attempts(reltols), orders)


def solution_check(circuits: dict, conditions: dict, reltols: list, second_measure: bool = False, pinned=False):
    """A runner check on one point: it passes the solution checks under the reltol of the attempt
    that gave it (and the second measure, where asked), or the runner tries the next attempt. Where
    pinned is asked (True, or the names of the decks that ask it), a solution that passes them but
    does not pin its power down is Unresolved: the runner goes on to the next setting and keeps it
    only if none does better. conditions: {deck name: [(temp_c, vdd_v)]}; circuits: {deck name:
    Circuit, or a list of them, one per point}."""
    def check(deck, point, folder):
        _, vdd_v = conditions[deck.name][point.index]
        setting = reltols[point.attempt]
        datum_v = vdd_v if setting["reference"] == "vdd" else 0.0
        circuit = circuits[deck.name]
        circuit = circuit[point.index] if isinstance(circuit, list) else circuit
        try:
            measure.check_solution(circuit, point.values, vdd_v, setting["reltol"], datum_v)
            if second_measure:
                measure.check_second_measure(circuit, point.values)
                measure.check_pin_currents(circuit, point.values)
            if pinned is True or (pinned and deck.name in pinned):
                measure.check_resolved(circuit, point.values, datum_v, setting["reltol"])
        except measure.Unresolved as error:
            raise spice.Unresolved(str(error)) from None
        except measure.MeasureError as error:
            raise spice.SpiceError(str(error)) from None
    return check


@dataclasses.dataclass
class StackRun:
    powers_w: list        # per point
    node_v: list          # per point: {stack node: volts}
    currents_a: list = dataclasses.field(default_factory=list)    # per point: {boundary current: amperes}
    resolution_a: list = dataclasses.field(default_factory=list)  # per point: the least current it resolves
    parts_a: list = dataclasses.field(default_factory=list)       # per point: {boundary current: {mechanism: amperes}}
    parts_w: list = dataclasses.field(default_factory=list)       # per point: {mechanism: watts} of the devices

    def at(self, indices: list) -> "StackRun":
        """The run at some of its points, in the order given."""
        return StackRun(*([getattr(self, field.name)[index] for index in indices] for field in dataclasses.fields(self)))


VDD_CURRENT = "vdd"


def gate_current(index: int) -> str:
    return f"gate {index}"


def quiet(device: stacks.StackDevice) -> bool:
    """Drain, gate and source at one rail: the device carries no current. Its bulk may sit at the
    other rail, since the kit's cards have no gate-to-bulk tunnelling (igbmod = 0) and their
    junction currents read zero there (1e-24 A at 125 C)."""
    return device.drain == device.gate == device.source


def boundary_currents(stack: stacks.Stack) -> dict:
    """{current: sign} of the currents a stack's run gives at its boundary: the one that enters at
    its nets held at VDD through drains, sources and bulks ("vdd", at least 0), and each device's
    gate current ("gate K": at least 0 for a gate held at VDD, at most 0 for one held at ground).
    A current that logic says is zero (its devices quiet) is not among them: a structural zero.
    The current at its nets held at ground is what the others leave, so it is not fitted."""
    found = {}
    if any(VDD_CURRENT in (device.drain, device.source, device.bulk) for device in stack.devices if not quiet(device)):
        found[VDD_CURRENT] = 1
    for index, device in enumerate(stack.devices):
        if not quiet(device):
            found[gate_current(index)] = 1 if device.gate == "vdd" else -1
    return found


def stack_currents_a(stack: stacks.Stack, values: dict, power_w: float, vdd_v: float) -> dict:
    """{current: amperes} of the boundary currents. Each gate current is the device's own. The
    current at the nets held at VDD is the stack's power over VDD less the gates' currents there:
    read from the drains' and sources' own currents instead, it would carry the imbalance at the
    nodes between conducting devices, which ngspice settles only to reltol (NOR2xp33 R with A=B=0
    at -40 C, 0.63 V: the on PMOS pair's terminals at VDD read 0.33 pA where its gates draw 0.71 pA).
    In the power those nodes weigh at the rail's voltage, so it keeps the balance."""
    found = {name: values[f"@n{name.split()[1]}[igtot]"] for name in boundary_currents(stack) if name != VDD_CURRENT}
    if VDD_CURRENT in boundary_currents(stack):
        at_vdd = sum(current for name, current in found.items() if stack.devices[int(name.split()[1])].gate == "vdd")
        found[VDD_CURRENT] = power_w / vdd_v - at_vdd
    return found


@functools.lru_cache(maxsize=None)
def _quantity_names(index: int) -> tuple:
    return tuple((name, f"@n{index}[{name}]") for name in mechanism.QUANTITIES)


def device_quantities(values: dict, index: int) -> dict:
    return {name: values[key] for name, key in _quantity_names(index)}


def stack_mechanism_parts(stack: stacks.Stack, values: dict, vdd_v: float, where: str) -> tuple:
    """({boundary current: {mechanism: amperes}}, {mechanism: watts}) of one stack point. Each device's terminal currents
    must equal the sums of its mechanisms (mechanism.check_sum). The current at VDD is split by
    each mechanism's power over VDD, less, for the gate mechanism, the gate currents the gates at
    VDD take themselves (counted apart as their own boundary currents): its parts sum to the current
    at VDD exactly, since stack_currents_a takes that from the power too. A gate current is gate
    tunnelling alone."""
    signs = boundary_currents(stack)
    power_w = {name: 0.0 for name in mechanism.MECHANISMS}
    gates = {}
    for index, device in enumerate(stack.devices):
        quantities = device_quantities(values, index)
        volts = {terminal: measure.voltage_v(values, node) for terminal, node in
                 zip(("d", "g", "s", "b"), (device.drain, device.gate, device.source, device.bulk))}
        polarity = 1.0 if device.model.startswith("n") else -1.0
        reversed_ = mechanism.orientation(quantities, f"{where}: device {index}", polarity * (volts["d"] - volts["s"]) < 0)
        for name, watts in mechanism.device_power_w(quantities, volts, reversed_).items():
            power_w[name] += watts
        if gate_current(index) in signs:
            gates[gate_current(index)] = {"gate": quantities["igtot"]}
    found = dict(gates)
    if VDD_CURRENT in signs:
        at_vdd = sum(parts["gate"] for name, parts in gates.items() if stack.devices[int(name.split()[1])].gate == "vdd")
        found[VDD_CURRENT] = {name: watts / vdd_v for name, watts in power_w.items()}
        found[VDD_CURRENT]["gate"] -= at_vdd
    return found, power_w


# A gate current is the model's own, as exact as the voltages across the gate. Where the channel
# sits within microvolts of the gate's rail it falls to 1e-21 A, and where a floating node settles
# a few microvolts past that rail it flows the other way (-8.3e-17 A at a gate held at VDD, in the
# pull-up of FAx1 R with A=CI=1, B=0 at -40 C, 0.63 V). Below a thousandth of the bound's floor (1 pW over VDD) it can
# move no entry, so there it may have either sign, and a current that never rises above it is zero.
NEGLIGIBLE_SHARE = 1e-3


def floor_a(name: str, resolution_a: float, vdd_v: float) -> float:
    """The least size of a boundary current that a run resolves: the run's rounding floor for the
    current at VDD, which the floating nets' imbalance reaches; a negligible share of the bound's
    floor for a gate current."""
    return resolution_a if name == VDD_CURRENT else NEGLIGIBLE_SHARE * 1e-12 / vdd_v


def check_signs(currents_a: dict, signs: dict, resolution_a: float, vdd_v: float, where: str) -> None:
    """A net held at VDD only delivers current and a net held at ground only takes it, wherever the
    run resolves the current; a current below its floor may have either sign."""
    for name, current in currents_a.items():
        least_a = floor_a(name, resolution_a, vdd_v)
        if abs(current) > least_a and current * signs[name] < 0:
            raise CellError(f"{where}: the {name} current is {current:.4g} A, of the wrong sign for its rail "
                            f"(the run resolves {least_a:.3g} A)")


def run_stacks(runner: spice.Runner, wanted: dict, header: str, settings: dict, reltols: list,
               progress=None) -> dict:
    """{stack key: StackRun} for {stack key: (stack, points)}. A stack that dissipates nothing by
    construction (every terminal at one rail) is not run: its power is zero at every point."""
    decks, circuits, vdds, order = [], {}, {}, []
    found = {}
    for key, (stack, points) in wanted.items():
        if stack.unbiased():
            found[key] = StackRun([0.0] * len(points), [{} for _ in points], [{} for _ in points], [0.0] * len(points),
                                  [{} for _ in points], [{name: 0.0 for name in mechanism.MECHANISMS} for _ in points])
            continue
        deck = stack_deck(stack, points, header, settings, reltols)
        decks.append(deck)
        circuits[deck.name] = stack_circuit(stack)
        vdds[deck.name] = list(points)
        order.append(key)
    # A stack whose free nodes sit near both rails can't be pinned down by either ground, and a
    # search through every setting for it cost more than all the other stacks' runs; its fit weighs
    # each point by what the run resolves instead.
    pinned = {deck.name for deck, key in zip(decks, order) if one_sided(wanted[key][0])}
    version = spice.ngspice_version()
    memo = _memo(runner, "stacks", [settings, reltols, sorted(pinned), order],
                 [f"{deck.name}\0{runner.deck_key(deck, version)}" for deck in decks])
    if memo.is_file():
        found.update(pickle.loads(memo.read_bytes()))
        if progress is not None:
            progress.advance(sum(len(vdds[deck.name]) for deck in decks))
        return found
    failed = {}
    try:
        results = runner.run_all(decks, stack_check(wanted, order, decks, circuits, vdds, reltols, pinned),
                                 to_vss_reference(vdds, reltols), progress, every=True)
    except spice.DeckFailures as failures:
        results = failures.results
        failed = {name.removeprefix("stack-"): error for name, error in failures.errors.items()}
    for key, deck, points in zip(order, decks, results):
        if points is None:
            continue
        try:
            found[key] = stack_run(wanted[key][0], circuits[deck.name], deck.name, points, vdds[deck.name], reltols)
        except CellError as error:
            failed[key] = error
    if failed:
        raise StackFailures({key: failed[key] for key in order if key in failed})
    _keep(memo, {key: found[key] for key in order})
    return found


def stack_check(wanted: dict, order: list, decks: list, circuits: dict, conditions: dict, reltols: list, pinned: set):
    """The runner's check on a stack's point: the solution checks, then the rules of the stack's
    currents (stack_run), so that a solution breaking them sends the point on to the next setting
    like any other failed check. A solution that is not pinned is kept as a fallback only when it
    keeps the rules."""
    solved = solution_check(circuits, conditions, reltols, pinned=pinned)
    stacks_by_deck = {deck.name: wanted[key][0] for key, deck in zip(order, decks)}

    def check(deck, point, folder):
        unpinned = None
        try:
            solved(deck, point, folder)
        except spice.Unresolved as error:
            unpinned = error
        try:
            stack_run(stacks_by_deck[deck.name], circuits[deck.name], deck.name, [point], [conditions[deck.name][point.index]],
                      reltols)
        except CellError as error:
            raise spice.SpiceError(str(error)) from None
        if unpinned is not None:
            raise unpinned
    return check


def stack_run(stack: stacks.Stack, circuit: measure.Circuit, name: str, points: list, conditions: list, reltols: list) -> StackRun:
    """A stack's run from its deck's points: its power, node voltages, boundary currents and
    mechanism parts at each point. A power not above zero or a current of the wrong sign beyond
    what the run resolves is an error naming the point."""
    powers = [measure.device_power_w(circuit, point.values) for point in points]
    for point, power in zip(points, powers):
        if not power > 0:
            raise CellError(f"{name}: point {point.index} dissipates {power:.4g} W; a stack's power must be above zero")
    node_v = [{node: measure.voltage_v(point.values, node) for node in stack.internal_nodes} for point in points]
    currents, floors, parts = [], [], []
    signs = boundary_currents(stack)
    for point, power, (_, vdd_v) in zip(points, powers, conditions):
        floors.append(measure.resolution_a(circuit, point.values, vdd_v if reltols[point.attempt]["reference"] == "vdd" else 0.0))
        currents.append(stack_currents_a(stack, point.values, power, vdd_v))
        check_signs(currents[-1], signs, floors[-1], vdd_v, f"{name}: point {point.index}")
        parts.append(stack_mechanism_parts(stack, point.values, vdd_v, f"{name}: point {point.index}"))
    return StackRun(powers, node_v, currents, floors, [part for part, _ in parts], [watts for _, watts in parts])


def _memo(runner: spice.Runner, kind: str, arguments: list, decks: list) -> Path:
    """Where run_stacks or run_direct_many keeps what it made of its decks. Reading a cached deck's
    points back and checking them again costs more than its ngspice run, and a planted fault's copy
    of the project repeats that for every deck, so the whole result is kept under the hash of the
    decks' cache keys, the other arguments, and the source of this module and of every module of
    the package it imports: a change to any code that reads or checks the points makes a new key."""
    digest = hashlib.sha256()
    for part in [package_source_hash("cells"), repr(arguments)] + decks:
        digest.update(part.encode() + b"\0")
    return runner.cache_folder() / kind / f"{digest.hexdigest()}.pickle"


def _keep(path: Path, found) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f"{path.stem}.{os.getpid()}.tmp")
    temporary.write_bytes(pickle.dumps(found))
    temporary.replace(path)


@functools.lru_cache(maxsize=None)
def package_source_hash(module: str) -> str:
    """The hash of the source of package_modules(module)."""
    package = Path(__file__).resolve().parent
    digest = hashlib.sha256()
    for name in package_modules(module):
        digest.update(f"{name}\0".encode() + (package / f"{name}.py").read_bytes() + b"\0")
    return digest.hexdigest()


def package_modules(module: str) -> list:
    """A module of this package and every module of the package that it imports, in turn (at any
    depth of its code), with the package's __init__."""
    package = Path(__file__).resolve().parent
    seen, waiting = set(), ["__init__", module]
    while waiting:
        name = waiting.pop()
        if name in seen or not (package / f"{name}.py").is_file():
            continue
        seen.add(name)
        for node in ast.walk(ast.parse((package / f"{name}.py").read_text())):
            if isinstance(node, ast.ImportFrom) and (node.level == 1 or (node.module or "").split(".")[0] == package.name):
                inner = (node.module or "").split(".")[1:] if node.level == 0 else (node.module or "").split(".")
                waiting += [inner[0]] if inner and inner[0] else [alias.name for alias in node.names]
            elif isinstance(node, ast.Import):
                waiting += [alias.name.split(".")[1] for alias in node.names if alias.name.startswith(f"{package.name}.")]
    return sorted(seen)


@dataclasses.dataclass
class CellModel:
    cell: str
    flavour: str
    netlist: object
    states: list          # input dicts, binary order
    uses: list            # per state: [StackUse]

    def stacks(self) -> dict:
        return {use.stack.key: use.stack for uses in self.uses for use in uses}


def cell_model(netlist, flavour: str) -> CellModel:
    states = logic.states(netlist)
    uses = [stacks.stacks_of_state(netlist, logic.evaluate(netlist, state)) for state in states]
    return CellModel(netlist.cell, flavour, netlist, states, uses)


class BoundaryCurrents:
    """What StackFits and StackTerms share: a stack's power from its signed boundary currents."""

    signs: dict

    def current_a(self, name: str, temp_c: float, vdd_v: float) -> float:
        raise NotImplementedError

    def power_w(self, temp_c: float, vdd_v: float) -> float:
        """VDD times the currents entering at its nets held at VDD: drains, sources, bulks and gates."""
        entering = self.current_a(VDD_CURRENT, temp_c, vdd_v)
        entering += sum(self.current_a(name, temp_c, vdd_v) for name, sign in self.signs.items()
                        if name != VDD_CURRENT and sign > 0)
        return vdd_v * entering


@dataclasses.dataclass
class StackFits(BoundaryCurrents):
    """A stack's boundary currents as fits of their size over (T, VDD), each with its sign. A
    current that no training point resolves, or that logic makes zero, has no fit and adds 0."""

    signs: dict           # {current: +1 or -1}
    fits: dict            # {current: LeakageFit or None}

    def current_a(self, name: str, temp_c: float, vdd_v: float) -> float:
        fit = self.fits.get(name)
        return 0.0 if fit is None else self.signs[name] * float(fit.predict_w(temp_c, vdd_v)[0])

    @property
    def train_worst_share_(self) -> float:
        return max((fit.train_worst_share_ for fit in self.fits.values() if fit is not None), default=0.0)


def remember_fits(fits: dict, points: list) -> None:
    """Predict every stack fit's currents at points in one call each, for the states that will ask
    them point by point: a call through the fit's pipeline costs about 5 ms of input checks."""
    for stack_fits in fits.values():
        for fit in (stack_fits.fits.values() if stack_fits is not None else ()):
            if fit is not None:
                fit.remember(points)


def fit_stacks(runs: dict, points: dict, stacks_by_key: dict, fit_cfg: dict, progress=None, cache=None) -> dict:
    """{stack key: StackFits, or None for a stack that carries nothing}. Each boundary current is
    fitted on its size with weights relative to it wherever the run resolves it; below the run's
    resolution the bound's floor (1 pW over VDD) weighs instead. A point that the fit misses by more
    than the bound, max(share of the current, floor over VDD), is weighed up for at most
    bound_rounds fits more. fit_cfg: config [fit]."""
    fits = {}
    for key, run in runs.items():
        stack = stacks_by_key[key]
        if stack.unbiased():
            fits[key] = None
        else:
            temps, vdds = zip(*points[key])
            signs = boundary_currents(stack)
            found = {}
            for name in signs:
                sizes = [abs(currents[name]) for currents in run.currents_a]
                least = [floor_a(name, resolution, vdd_v) for resolution, vdd_v in zip(run.resolution_a, vdds)]
                if all(size <= floor for size, floor in zip(sizes, least)):
                    found[name] = None
                    continue
                floors = [0.0 if size > floor else fit_cfg["weight_floor_w"] / vdd_v
                          for size, floor, vdd_v in zip(sizes, least, vdds)]
                allowances = [max(fit_cfg["weight_share"] * size, fit_cfg["weight_floor_w"] / vdd_v)
                              for size, vdd_v in zip(sizes, vdds)]
                found[name] = fit_module.fitted(new_fit(fit_cfg), temps, vdds, sizes, floors, cache, allowances)
            fits[key] = StackFits(signs, found)
        if progress is not None:
            progress.advance()
    return fits


# A mechanism's part of a boundary current that never rises above a millionth of that current is
# not fitted; one whose sign changes between training points can't be a log-linear term, and is left
# out only if it never rises above a thousandth.
TERM_NEGLIGIBLE_SHARE = 1e-6
TERM_MIXED_SHARE = 1e-3


@dataclasses.dataclass
class StackTerms(BoundaryCurrents):
    """A stack's boundary currents as sums of mechanism terms (mechanism.term_features), each term
    signed as its part of the current is at every training point. A current that logic makes zero,
    or that no training point resolves, has no terms and adds 0, as in StackFits."""

    signs: dict           # {current: +1 or -1}
    terms: dict           # {current: {mechanism: (sign, coefficients)}}
    dropped: dict = dataclasses.field(default_factory=dict)   # {current: {mechanism: why}}

    def part_a(self, name: str, mechanism_name: str, temp_c: float, vdd_v: float) -> float:
        sign, coefficients = self.terms[name][mechanism_name]
        features = mechanism.term_features(mechanism_name, np.atleast_1d(temp_c), np.atleast_1d(vdd_v))
        return sign * float(10 ** (features @ coefficients)[0])

    def current_a(self, name: str, temp_c: float, vdd_v: float) -> float:
        return sum(self.part_a(name, part, temp_c, vdd_v) for part in self.terms.get(name, {}))


def fit_stack_terms(runs: dict, points: dict, stacks_by_key: dict, progress=None) -> dict:
    """{stack key: StackTerms, or None for a stack that carries nothing}. Each boundary current's
    parts by mechanism (StackRun.parts_a) are fitted one term each, on log10 of the part's size, each
    point weighted by the part's share of the current and, below the run's resolution, by the
    current over its floor, as the spline fit weighs such points down."""
    found = {}
    for key, run in runs.items():
        stack = stacks_by_key[key]
        if stack.unbiased():
            found[key] = None
        else:
            temps, vdds = zip(*points[key])
            signs = boundary_currents(stack)
            terms, dropped = {}, {}
            for name in signs:
                sizes = np.array([abs(currents[name]) for currents in run.currents_a])
                floors = np.array([floor_a(name, resolution, vdd_v) for resolution, vdd_v in zip(run.resolution_a, vdds)])
                if np.all(sizes <= floors):
                    continue
                terms[name], dropped[name] = {}, {}
                resolved = np.minimum(1.0, sizes / np.maximum(floors, 1e-300))
                for part in mechanism.MECHANISMS:
                    values = np.array([parts[name].get(part, 0.0) for parts in run.parts_a])
                    shares = np.abs(values) / np.maximum(sizes, 1e-300)
                    if np.max(shares) <= TERM_NEGLIGIBLE_SHARE:
                        dropped[name][part] = f"at most {np.max(shares):.1e} of the current"
                        continue
                    sign = 1.0 if np.all(values > 0) else -1.0 if np.all(values < 0) else 0.0
                    if sign == 0.0:
                        if np.max(shares) <= TERM_MIXED_SHARE:
                            dropped[name][part] = f"changes sign, at most {np.max(shares):.1e} of the current"
                            continue
                        raise CellError(f"stack {key}: the {part} part of the {name} current changes sign between training "
                                        f"points and reaches {np.max(shares):.3g} of it")
                    terms[name][part] = (sign, mechanism.fit_term(part, temps, vdds, np.abs(values), shares * resolved))
            found[key] = StackTerms(signs, terms, dropped)
        if progress is not None:
            progress.advance()
    return found


def new_fit(fit_cfg: dict) -> LeakageFit:
    return LeakageFit(fit_cfg["spline_knots"], fit_cfg["ridge_alpha"], fit_cfg["weight_share"], fit_cfg["weight_floor_w"],
                      fit_cfg["bound_rounds"])


@dataclasses.dataclass
class StateCurrents:
    """One state's currents at one point, as Liberty's leakage_current group holds them: into the
    cell at the VDD pin, into each input pin (gate_leakage), and the power of all sources."""

    vdd_a: float
    pins_a: dict
    power_w: float

    @property
    def vss_a(self) -> float:
        return -(self.vdd_a + sum(self.pins_a.values()))


def state_currents(model: CellModel, fits: dict, temp_c: float, vdd_v: float) -> list:
    """Per state, the sum of its stacks' fitted currents. The VDD pin delivers every current that
    enters at nets held at VDD, and the gate currents of devices driven by internal nets at 1,
    whose driving stage's pull-up carries them from VDD. Each input pin delivers the gate currents
    of the devices it drives. The power is VDD times the VDD pin's current and the currents of the
    inputs at 1, so power and currents agree by construction."""
    netlist = model.netlist
    inputs = {netlist.net_of(pin): pin for pin in netlist.input_pins()}
    found = []
    for state, uses in zip(model.states, model.uses):
        values = logic.evaluate(netlist, state)
        devices = {device.name: device for device in netlist.devices}
        vdd_a, pins_a = 0.0, {pin: 0.0 for pin in netlist.input_pins()}
        for use in uses:
            stack_fits = fits[use.stack.key]
            if stack_fits is None:
                continue
            vdd_a += stack_fits.current_a(VDD_CURRENT, temp_c, vdd_v)
            for index, name in enumerate(use.device_names):
                current = stack_fits.current_a(gate_current(index), temp_c, vdd_v)
                gate_net = netlist.net_of(devices[name].gate)
                if gate_net in inputs:
                    pins_a[inputs[gate_net]] += current
                elif values[gate_net] == 1:
                    vdd_a += current
        power_w = vdd_v * (vdd_a + sum(current for pin, current in pins_a.items() if state[pin] == 1))
        found.append(StateCurrents(vdd_a, pins_a, power_w))
    return found


def state_leakage_w(model: CellModel, fits: dict, temp_c: float, vdd_v: float) -> list:
    """Per state: its power, derived from its fitted currents. Every one is >= 0."""
    found = []
    for currents in state_currents(model, fits, temp_c, vdd_v):
        if currents.power_w < 0:
            raise CellError(f"{model.cell}: a state's currents give {currents.power_w} W")
        found.append(currents.power_w)
    return found


def _node(netlist, raw: str) -> str:
    """The spice node of a device terminal in a deck that instantiates the cell as Xdut."""
    ports = {port.upper(): port.lower() for port in netlist.ports}
    return ports.get(raw.upper(), f"xdut.{raw.lower()}")


def input_source(pin: str) -> str:
    return f"vin_{pin.lower()}"


def cell_circuit(netlist, values: dict) -> measure.Circuit:
    terminals = []
    for device in netlist.devices:
        for current, raw in zip(measure.TERMINAL_CURRENTS, (device.drain, device.gate, device.source, device.bulk)):
            terminals.append(measure.Terminal(f"n.xdut.{device.name.lower()}", current, _node(netlist, raw), netlist.net_of(raw)))
    sources = [("vvdd", "vdd"), ("vvss", "vss")] + [(input_source(pin), pin.lower()) for pin in netlist.input_pins()]
    driven = {netlist.net_of(port) for port in ("VDD", "VSS", *netlist.input_pins())}
    strong = stacks.strong_nets(netlist, values)
    fixed = tuple(sorted((net, level) for net, level in strong.items() if net not in driven))
    # Floating nets, and nets that a device lifts only weakly (an NMOS passing a 1), are judged by
    # their current balance.
    floating = tuple(sorted(net for net in values if net not in strong))
    source_nets = tuple(netlist.net_of(port) for port in ("VDD", "VSS", *netlist.input_pins()))
    return measure.Circuit(tuple(terminals), tuple(sources), netlist.net_of("VDD"), fixed, floating, source_nets)


def cell_deck(netlist, netlist_file, state: dict, points: list, header: str, settings: dict,
              floating_v, name: str, reltols: list, every_attempt: bool = False, orders: list | None = None) -> spice.Deck:
    """One cell in one input state over points [(temp_c, vdd_v)], staged over the solver settings.
    floating_v holds the voltage of each net no rail holds strongly, from its stack's own run, for
    the nodesets: one {net: volts} for every point, or a list of them, one per point, which each
    point sets as .param values before its reset. every_attempt: each point is solved under every
    setting in one deck, for a study of all the solutions that pass the checks. orders: per point,
    the settings' numbers in the order it tries them (staged)."""
    values = logic.evaluate(netlist, state)
    circuit = cell_circuit(netlist, values)
    sources = "\n".join(f"V{input_source(pin)[1:]} {pin.lower()} 0 dc {{{state[pin]}*supply_v-datum_v}}"
                        for pin in netlist.input_pins())
    nodes = " ".join(port.lower() for port in netlist.ports)
    driven = {node for _, node in circuit.sources}
    per_point = isinstance(floating_v, list)
    if per_point and len(floating_v) != len(points):
        raise CellError(f"{name}: {len(floating_v)} sets of floating guesses for {len(points)} points")
    nets = sorted(set().union(*floating_v)) if per_point else sorted(floating_v)
    shares, volts = {}, {}
    for t in circuit.terminals:
        if t.node == "0" or t.node in driven:
            continue
        if t.net in nets:
            volts[t.node] = t.net
        elif values.get(t.net) in (0, 1):
            shares[t.node] = float(values[t.net])
    nodesets = nodeset_line(shares)
    # one parameter per floating net, so that each point and each attempt can set its own start
    names = {net: f"float_{number}_v" for number, net in enumerate(sorted(set(volts.values())))}
    guesses = []
    for found in (floating_v if per_point else [floating_v] * len(points)):
        missing = [net for net in names if net not in found]
        if missing:
            raise CellError(f"{name}: no floating guess for nets {missing} at every point")
        guesses.append({param: f"{found[net]:.6g}" for net, param in names.items()})
    if names:
        nodesets += "\n" + "\n".join(f".param {param}={guesses[0][param]}" for param in names.values())
        nodesets += "\n.nodeset " + " ".join(f"v({node})={{{names[net]}-datum_v}}" for node, net in sorted(volts.items()))

    def params_of(tried, vdd_v):
        """Each attempt's own .param values: its ground, and for an attempt that starts the floating
        nets at the ground of its solve (nodesets = ground), as a run without their nodesets would."""
        found = attempt_params(tried, vdd_v)
        for entry, own in zip(tried, found):
            if entry["nodesets"] == "ground":
                own.update({param: own["datum_v"] for param in names.values()})
        return found

    def build(chosen, tried):
        blocks = [point_lines(temp_c, vdd_v, circuit.vectors(), own, index, guess, params_of(own, vdd_v))
                  for index, ((temp_c, vdd_v, guess), own) in enumerate(zip(chosen, tried))]
        text = spice.render("cell_dc.sp", title=f"{netlist.cell} {logic.state_when(state)}", header=header,
                            cell_netlist=Path(netlist_file).resolve(), vdd_v=chosen[0][1], input_sources=sources,
                            dut_nodes=nodes, cell=netlist.cell, nodesets=nodesets, points="\n".join(blocks), **settings)
        return spice.Deck(name, text, (Path(netlist_file).resolve(),))
    chosen = [(temp_c, vdd_v, guess) for (temp_c, vdd_v), guess in zip(points, guesses)]
    return build(chosen, [reltols] * len(chosen)) if every_attempt else staged(build, chosen, reltols, orders)


@dataclasses.dataclass
class DirectPoint:
    device_power_w: float
    source_power_w: float
    vdd_pin_current_a: float
    device_powers_w: dict
    second_measure_share: float | None
    pin_currents_a: dict = dataclasses.field(default_factory=dict)   # into the devices from each input pin


def run_direct(runner: spice.Runner, netlist, netlist_file, states: list, points: list, header: str,
               settings: dict, floating_v: list, reltols: list) -> list:
    """[[DirectPoint per point] per state]. Each point passes the solution checks; where the leakage
    current is above 1 nA the device sum must equal all sources' power within 1%."""
    return run_direct_many(runner, [(netlist, netlist_file, states, floating_v)], points, header, settings, reltols)[0]


# The most points one whole-cell deck holds. A deck's points that no setting solves run again, deck
# by deck, under each later setting in turn, so a state whose points all take every setting (FAx1 R
# at ff) holds up only its own small decks, and these run at once. Each point is solved from its own
# nodesets after a reset, so the split changes no value.
DECK_POINTS = 8


def run_direct_many(runner: spice.Runner, jobs: list, points: list, header: str, settings: dict, reltols: list,
                    progress=None, every: bool = False) -> list:
    """run_direct for many cells in one pool: jobs [(netlist, netlist_file, states, floating_v)],
    where floating_v holds per state one {net: volts} or a list of them, one per point; a job may
    add its own points as a fifth item. Returns per job [[DirectPoint per point] per state].

    A state's points run in decks of DECK_POINTS, one deck after another. A point of a later deck
    first tries the setting that solved the nearest point of the state's earlier decks (nearest in
    1000/T and VDD, each over its span), then the list in its order; only a point that a setting
    pinned down hints. The states run side by side, the cells with most devices first. every: run
    every state whatever state finds a point with no solution, then raise DirectFailures naming
    each such state."""
    chains, circuits, conditions, order = [], {}, {}, []
    for job_number, job in enumerate(jobs):
        netlist, netlist_file, states, floating_v = job[:4]
        job_points = list(job[4]) if len(job) > 4 else list(points)
        scale = axis_scale(job_points)
        for index, state in enumerate(states):
            base = f"cell-{netlist.cell}-{''.join(str(state[pin]) for pin in netlist.input_pins())}"
            circuit = cell_circuit(netlist, logic.evaluate(netlist, state))
            starts = list(range(0, len(job_points), DECK_POINTS))
            makers = []
            for start in starts:
                chosen = job_points[start:start + DECK_POINTS]
                guesses = floating_v[index]
                guesses = guesses[start:start + DECK_POINTS] if isinstance(guesses, list) else guesses
                name = base if len(starts) == 1 else f"{base}-part{start // DECK_POINTS}"
                circuits[name], conditions[name] = circuit, chosen
                makers.append(ChainedDeck(netlist, netlist_file, state, chosen, header, settings, guesses, name, reltols,
                                            job_points[:start], scale))
            chains.append(makers)
            order.append((job_number, index, len(netlist.devices)))

    # hints come from the earlier decks of a chain, so each deck counts here without them
    version = spice.ngspice_version()
    memo = _memo(runner, "direct", [settings, reltols, order, [[(maker.name, maker.points, maker.guesses) for maker in makers]
                                                               for makers in chains]],
                 [runner.deck_key(maker([]), version) for makers in chains for maker in makers])
    if memo.is_file():
        if progress is not None:
            progress.advance(sum(len(maker.points) for makers in chains for maker in makers))
        return pickle.loads(memo.read_bytes())

    # longest first, so that the last minutes are not one cell's tail
    ranked = sorted(range(len(chains)), key=lambda number: (-order[number][2], number))
    failed = {}
    try:
        results = runner.run_chains([chains[number] for number in ranked],
                                    solution_check(circuits, conditions, reltols, second_measure=True, pinned=True),
                                    to_vss_reference(conditions, reltols), progress, every)
    except spice.DeckFailures as failures:
        results = failures.results
        for number, points in zip(ranked, results):
            if points is None:
                names = {maker.name for maker in chains[number]}
                failed[number] = next(error for name, error in failures.errors.items() if name in names)
    by_chain = dict(zip(ranked, results))

    found = [[None] * len(job[2]) for job in jobs]
    for number, (job_number, index, _) in enumerate(order):
        if number in failed:
            continue
        state_points = []
        for maker, run_points in zip(chains[number], by_chain[number]):
            circuit, pins = circuits[maker.name], jobs[job_number][0].input_pins()
            state_points += [DirectPoint(measure.device_power_w(circuit, p.values), measure.source_power_w(circuit, p.values),
                                         measure.iddq_a(circuit, p.values), measure.device_powers_w(circuit, p.values),
                                         measure.check_second_measure(circuit, p.values),
                                         {pin: measure.net_current_a(circuit, p.values, jobs[job_number][0].net_of(pin))
                                          for pin in pins})
                             for p in run_points]
        expected = len(jobs[job_number][4]) if len(jobs[job_number]) > 4 else len(points)
        if len(state_points) != expected:
            raise CellError(f"a state's decks gave {len(state_points)} points for {expected}")
        found[job_number][index] = state_points
    if failed:
        raise DirectFailures({order[number][:2]: failed[number] for number in sorted(failed)}, found)
    _keep(memo, found)
    return found


@dataclasses.dataclass(frozen=True)
class ChainedDeck:
    """One deck of a state's chain: given the chain's earlier decks' points, the deck whose points
    first try the setting of the nearest pinned point among them."""

    netlist: object
    netlist_file: object
    state: dict
    points: list
    header: str
    settings: dict
    guesses: object
    name: str
    reltols: list
    earlier: list          # the points of the chain's earlier decks, in order
    scale: tuple

    def __call__(self, done: list) -> spice.Deck:
        solved = [(where, point.attempt) for where, point in zip(self.earlier, [p for deck in done for p in deck])
                  if point.settled]
        orders = [hinted_order(nearest_setting(point, solved, self.scale), len(self.reltols)) for point in self.points]
        return cell_deck(self.netlist, self.netlist_file, self.state, self.points, self.header, self.settings,
                         self.guesses, self.name, self.reltols, orders=orders)


def floating_guesses(model: CellModel, runs: dict, point_index: int) -> list:
    """Per state: {cell net: volts} of the nets no rail holds strongly (floating, or passed weakly
    by an NMOS lifting or a PMOS pulling down), from the stack's own run at one point."""
    found = []
    for state, uses in zip(model.states, model.uses):
        values = logic.evaluate(model.netlist, state)
        strong = stacks.strong_nets(model.netlist, values)
        guesses = {}
        for use in uses:
            run = runs.get(use.stack.key)
            if run is None or not run.node_v[point_index]:
                continue
            for stack_node, net in use.internal_nets:
                if net not in strong:
                    guesses[net] = run.node_v[point_index][stack_node]
        found.append(guesses)
    return found


def floating_guesses_per_point(model: CellModel, runs: dict, count: int) -> list:
    """Per state: [{cell net: volts} per point], for a direct deck over count points."""
    by_point = [floating_guesses(model, runs, index) for index in range(count)]
    return [[guesses[state] for guesses in by_point] for state in range(len(model.states))]


def stack_points_for(model: CellModel, points: list) -> dict:
    """{stack key: (stack, points)} for running every stack of a cell model at the same points."""
    return {key: (stack, list(points)) for key, stack in model.stacks().items()}


def mean_w(values) -> float:
    return float(np.mean(values))
