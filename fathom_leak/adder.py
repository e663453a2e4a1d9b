"""The adder: a small design mapped by Yosys onto a flavour's libraries, its IDDQ per input vector
predicted from the libraries' leakage_current groups, and the whole mapped netlist run in ngspice.

The prediction and the direct run share nothing but the mapped netlist: the prediction reads the
Liberty (states from the cells' functions), the direct run the kit's transistor netlists.
"""

from __future__ import annotations

import csv
import dataclasses
import hashlib
import json
import math
import os
import random
import re
import subprocess
import tomllib
from pathlib import Path

from . import cells, leftout, liberty, logic, measure, netlist as netlist_module, spice, stacks, sta_power

ROOT = Path(__file__).resolve().parent.parent
SYNTH = ROOT / "synth"
YOSYS_TIMEOUT_S = 300


class AdderError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str           # as Yosys named it
    cell: str
    pins: tuple         # ((pin, net), ...) in the netlist's order


@dataclasses.dataclass(frozen=True)
class Mapped:
    top: str
    inputs: tuple       # primary input bits, a[0] .. ci, in port order
    outputs: tuple
    instances: tuple

    def net_of(self, instance: Instance, pin: str) -> str:
        for name, net in instance.pins:
            if name == pin:
                return net
        raise AdderError(f"{self.top}: instance {instance.name} ({instance.cell}) has no pin {pin}")

    def counts(self) -> dict:
        found = {}
        for instance in self.instances:
            found[instance.cell] = found.get(instance.cell, 0) + 1
        return dict(sorted(found.items()))


def present_cells(libraries: list) -> dict:
    """{cell: ReadCell of the first library} for the cells that every library holds."""
    if not libraries:
        raise AdderError("no library to map onto")
    read = [liberty.read(Path(path).read_text(), str(path)) for path in libraries]
    common = set(read[0].cells).intersection(*(library.cells for library in read[1:]))
    return {name: read[0].cells[name] for name in sorted(common)}


def check_basis(libraries: list, inverter: str, two_input: list, buffers: list) -> None:
    """ABC needs an inverter, a two-input NAND or NOR and a buffer in the library it maps onto;
    without one it stops ("ABC failed with status B", or a crash). A cell that some library lacks
    stops the run with its name."""
    read = {Path(path).name: set(liberty.read(Path(path).read_text(), str(path)).cells) for path in libraries}
    lacking = sorted(name for name, held in read.items() if inverter not in held)
    if lacking:
        raise AdderError(f"the adder's basis needs the inverter {inverter}, which {', '.join(lacking)} lacks")
    for kind, choices in (("a two-input NAND or NOR", two_input), ("a buffer", buffers)):
        if not any(all(cell in held for held in read.values()) for cell in choices):
            raise AdderError(f"the adder's basis needs {kind} ({' or '.join(choices)}) in every library; " + "; ".join(
                f"{cell} is lacking from {', '.join(sorted(name for name, held in read.items() if cell not in held))}"
                for cell in choices))


def map_design(rtl: Path, top: str, libraries: list, inverter: str, two_input: list, buffers: list, folder: Path) -> Mapped:
    """Yosys abc -liberty onto the cells that every library holds, mapping with the first library.
    Writes folder/TOP.v, TOP.json, cells.txt and yosys.log."""
    check_basis(libraries, inverter, two_input, buffers)
    present = present_cells(libraries)
    first = liberty.read(Path(libraries[0]).read_text(), str(libraries[0]))
    dont_use = sorted(set(first.cells) - set(present))
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, ADDER_RTL=str(rtl), ADDER_TOP=top, ADDER_LIBERTY=str(Path(libraries[0]).resolve()),
                       ADDER_DONT_USE=" ".join(dont_use), ADDER_OUT=str(folder.resolve()))
    try:
        done = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-c", str(SYNTH / "map.tcl")],
                              env=environment, capture_output=True, text=True, timeout=YOSYS_TIMEOUT_S)
    except FileNotFoundError:
        raise AdderError("yosys is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise AdderError(f"yosys did not finish in {YOSYS_TIMEOUT_S} s") from None
    if done.returncode != 0:
        raise AdderError(f"yosys exited {done.returncode}: {(done.stderr or done.stdout).strip()[-2000:]}")
    mapped = read_json(folder / f"{top}.json", top)
    unknown = sorted({instance.cell for instance in mapped.instances} - set(present))
    if unknown:
        raise AdderError(f"yosys mapped onto {unknown}, which not every library holds")
    lines = [f"{count} {cell}" for cell, count in mapped.counts().items()]
    (folder / "cells.txt").write_text(f"# {top} mapped by synth/map.tcl onto {Path(libraries[0]).name}\n"
                                      + "\n".join(lines) + f"\n{len(mapped.instances)} instances\n")
    return mapped


def read_json(path: Path, top: str) -> Mapped:
    """The mapped netlist from Yosys write_json. Nets are named by their port bit (a[0]) where they
    are one, else n<bit>. A constant or a bit no instance drives is an error."""
    try:
        module = json.loads(Path(path).read_text())["modules"][top]
    except (OSError, ValueError, KeyError) as error:
        raise AdderError(f"{path}: no module {top} ({type(error).__name__}: {error})") from None
    names, inputs, outputs = {}, [], []
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise AdderError(f"{path}: port {port} bit {index} is the constant {bit!r}")
            name = f"{port}[{index}]" if len(bits) > 1 else port
            names.setdefault(bit, name)
            (inputs if entry["direction"] == "input" else outputs).append(name)
        if entry["direction"] not in ("input", "output"):
            raise AdderError(f"{path}: port {port} is {entry['direction']}")
    instances, driven = [], set()
    for name, cell in sorted(module["cells"].items(), key=lambda item: _natural(item[0])):
        pins = []
        for pin, bits in cell["connections"].items():
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise AdderError(f"{path}: {name} pin {pin} is tied to {bits}")
            net = names.setdefault(bits[0], f"n{bits[0]}")
            pins.append((pin, net))
            if cell["port_directions"].get(pin) == "output":
                driven.add(net)
        instances.append(Instance(name, cell["type"], tuple(pins)))
    for net in outputs:
        if net not in driven and net not in inputs:
            raise AdderError(f"{path}: output {net} is driven by no instance")
    return Mapped(top, tuple(inputs), tuple(outputs), tuple(instances))


def _natural(name: str) -> list:
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def vector(mapped: Mapped, index: int) -> dict:
    """Input vector number index: bit k of it is the level of the k-th primary input bit."""
    if not 0 <= index < 2 ** len(mapped.inputs):
        raise AdderError(f"vector {index} is outside 0..{2 ** len(mapped.inputs) - 1}")
    return {net: (index >> position) & 1 for position, net in enumerate(mapped.inputs)}


def describe(levels: dict) -> str:
    """a=5 b=9 ci=1: each bus as the number its bits make."""
    buses = {}
    for net, level in levels.items():
        match = re.fullmatch(r"(\w+)\[(\d+)\]", net)
        name, position = (match[1], int(match[2])) if match else (net, 0)
        buses[name] = buses.get(name, 0) | (level << position)
    return " ".join(f"{name}={value}" for name, value in buses.items())


def cell_inputs(cell: liberty.ReadCell) -> list:
    return [pin for pin, entry in cell.pins.items() if entry.direction == "input"]


@dataclasses.dataclass
class CellTable:
    """A library cell's truth table and leakage_current groups, by input levels in pin order."""

    inputs: list
    outputs: dict           # {pin: {levels: 0 or 1}}
    currents: dict          # {levels: ReadCurrent}


_TABLES: dict = {}


def cell_table(cell: liberty.ReadCell, where: str = "library") -> CellTable:
    """The cell's table, built once per ReadCell read."""
    cached = _TABLES.get(id(cell))
    if cached is not None and cached[0] is cell:
        return cached[1]
    pins = cell_inputs(cell)
    states = [dict(zip(pins, (number >> (len(pins) - 1 - position) & 1 for position in range(len(pins)))))
              for number in range(2 ** len(pins))]
    outputs = {pin: {tuple(state[name] for name in pins): logic.evaluate_expression(entry.function, state)
                     for state in states}
               for pin, entry in cell.pins.items() if entry.direction == "output"}
    table = CellTable(pins, outputs, state_currents(cell, cell.name) if cell.currents else {})
    _TABLES[id(cell)] = (cell, table)
    return table


def evaluate(mapped: Mapped, library_cells: dict, inputs: dict) -> dict:
    """{net: level} of every net for one input vector, from the cells' Liberty functions."""
    if set(inputs) != set(mapped.inputs):
        raise AdderError(f"a vector gives {sorted(inputs)}, the inputs are {sorted(mapped.inputs)}")
    levels = dict(inputs)
    waiting = list(mapped.instances)
    while waiting:
        left = []
        for instance in waiting:
            cell = library_cells.get(instance.cell)
            if cell is None:
                raise AdderError(f"instance {instance.name}: the library has no cell {instance.cell}")
            table = cell_table(cell)
            nets = [mapped.net_of(instance, pin) for pin in table.inputs]
            if any(net not in levels for net in nets):
                left.append(instance)
                continue
            state = tuple(levels[net] for net in nets)
            for pin, values in table.outputs.items():
                levels[mapped.net_of(instance, pin)] = values[state]
        if len(left) == len(waiting):
            raise AdderError(f"instances {[instance.name for instance in left]} wait on nets nothing drives, or on a loop")
        waiting = left
    return levels


@dataclasses.dataclass
class Prediction:
    """One vector's IDDQ from the libraries, in amperes, with its parts: each instance's pg_current
    (VDD), the gate_leakage of pins on internal nets at 1 (the driver's pull-up carries it from VDD),
    and, apart from IDDQ, the gate_leakage of pins on primary inputs at 1, which their sources feed."""

    cells_a: float
    nets_a: float
    inputs_a: float
    below_floor_a: float    # the part of IDDQ from entries below the bound's floor, 1 pW / VDD

    @property
    def iddq_a(self) -> float:
        return self.cells_a + self.nets_a


def state_currents(cell: liberty.ReadCell, where: str) -> dict:
    """{input levels in pin order: ReadCurrent} of a cell's leakage_current groups; each state once."""
    pins = cell_inputs(cell)
    found = {}
    for group in cell.currents:
        state = liberty.parse_when(group.when, pins)
        key = tuple(state[pin] for pin in pins)
        if key in found:
            raise AdderError(f"{where}: {cell.name} has two leakage_current groups for {group.when!r}")
        found[key] = group
    if len(found) != 2 ** len(pins):
        raise AdderError(f"{where}: {cell.name} has leakage_current groups for {len(found)} of {2 ** len(pins)} states")
    return found


def predict(mapped: Mapped, library: liberty.ReadLibrary, inputs: dict, where: str = "library") -> Prediction:
    """IDDQ for one input vector: the sum over instances of pg_current (VDD) in each instance's
    state, plus, for every internal net at 1, the gate_leakage of the pins it drives."""
    scale_a = liberty.current_scale_a(library.current_unit)
    floor_a = validate_floor_a(library.nom_voltage)
    levels = evaluate(mapped, library.cells, inputs)
    primary = set(mapped.inputs)
    cells_a = nets_a = inputs_a = below_a = 0.0
    for instance in mapped.instances:
        table = cell_table(library.cells[instance.cell], where)
        pins = table.inputs
        state = tuple(levels[mapped.net_of(instance, pin)] for pin in pins)
        if state not in table.currents:
            raise AdderError(f"{where}: {instance.cell} has no leakage_current group")
        group = table.currents[state]
        vdd_a = group.pg["VDD"] * scale_a
        cells_a += vdd_a
        below_a += vdd_a if abs(vdd_a) < floor_a else 0.0
        for pin, level in zip(pins, state):
            if level != 1:
                continue
            kind, value = group.gates[pin]
            current_a = value * scale_a
            if mapped.net_of(instance, pin) in primary:
                inputs_a += current_a
            else:
                nets_a += current_a
                below_a += current_a if abs(current_a) < floor_a else 0.0
    return Prediction(cells_a, nets_a, inputs_a, below_a)


def validate_floor_a(vdd_v: float) -> float:
    """The bound's floor for a current entry, 1 pW / VDD."""
    return 1e-12 / vdd_v


def second_iddq_a(power_w: float, prediction: Prediction, vdd_v: float) -> float:
    """IDDQ from OpenSTA's leakage power: (power - VDD x the gate currents the primary inputs at 1
    feed) / VDD. Every leakage_power is VDD times the VDD pin's and the high inputs' currents, so
    this equals the sum of the leakage_current groups."""
    return (power_w - vdd_v * prediction.inputs_a) / vdd_v


@dataclasses.dataclass
class Flat:
    """The mapped netlist as ngspice sees it: every instance of a kit subcircuit at the top level,
    its devices' terminals on nets named across the whole design."""

    mapped: Mapped
    netlists: dict              # {cell: CellNetlist}, read afresh from the kit
    terminals: tuple
    spice_names: dict           # {instance name: x...}

    def node(self, net: str) -> str:
        return spice_node(net)


def spice_node(net: str) -> str:
    """a[0] -> a_0; n12 stays; vdd and vss are the rails."""
    return re.sub(r"\W", "_", net).strip("_").lower()


def flatten(mapped: Mapped, netlists: dict) -> Flat:
    terminals, spice_names = [], {}
    for instance in mapped.instances:
        net = netlists[instance.cell]
        xname = "x" + spice_node(instance.name)
        if xname in spice_names.values():
            raise AdderError(f"instances {instance.name} and another share the spice name {xname}")
        spice_names[instance.name] = xname
        outer = _outer_nets(mapped, instance, net)
        for device in net.devices:
            for current, raw in zip(measure.TERMINAL_CURRENTS, (device.drain, device.gate, device.source, device.bulk)):
                cell_net = net.net_of(raw)
                if cell_net in outer:
                    node = design_net = outer[cell_net]
                else:
                    node = f"{xname}.{raw.lower()}"
                    design_net = f"{instance.name}/{cell_net}"
                terminals.append(measure.Terminal(f"n.{xname}.{device.name.lower()}", current, node, design_net))
    return Flat(mapped, netlists, tuple(terminals), spice_names)


def _outer_nets(mapped: Mapped, instance: Instance, net) -> dict:
    """{cell net of each port: the design's net, by its spice node}, with the rails as vdd and vss. An
    output that the design leaves open is a net of its own."""
    outer = {net.net_of(net.rail_port("VDD")): "vdd", net.net_of(net.rail_port("VSS")): "vss"}
    connected = dict(instance.pins)
    for pin in net.signal_ports():
        if pin in connected:
            outer[net.net_of(pin)] = spice_node(connected[pin])
        elif pin in net.output_pins():
            outer[net.net_of(pin)] = spice_node(f"open_{instance.name}_{pin}")
        else:
            raise AdderError(f"instance {instance.name} ({instance.cell}): input {pin} is not connected")
    return outer


def input_source(net: str) -> str:
    return f"vin_{spice_node(net)}"


def vector_state(flat: Flat, inputs: dict, library_cells: dict) -> tuple:
    """(circuit for the checks, {design net: level or None}) of one vector: each instance's nets by
    switch-level logic of its kit netlist, whose outputs must agree with the Liberty functions."""
    mapped = flat.mapped
    levels = evaluate(mapped, library_cells, inputs)
    fixed, floating, values = {}, set(), {}
    for instance in mapped.instances:
        net = flat.netlists[instance.cell]
        pins = _cell_pins(net)
        state = tuple(levels[mapped.net_of(instance, pin)] for pin in pins[0])
        cell_values, strong, driven = _cell_state(net, state)
        outer = _outer_nets(mapped, instance, net)
        for pin in pins[1]:
            if pin in dict(instance.pins) and cell_values[net.net_of(pin)] != levels[mapped.net_of(instance, pin)]:
                raise AdderError(f"instance {instance.name} ({instance.cell}): output {pin} is {cell_values[net.net_of(pin)]} "
                                 f"by its transistors and {levels[mapped.net_of(instance, pin)]} by its Liberty function")
        for cell_net, level in cell_values.items():
            design_net = outer.get(cell_net, f"{instance.name}/{cell_net}")
            values[design_net] = level
            if cell_net in driven:
                continue
            if cell_net in strong:
                fixed[design_net] = strong[cell_net]
            else:
                floating.add(design_net)
    sources = [("vvdd", "vdd"), ("vvss", "vss")] + [(input_source(net), spice_node(net)) for net in mapped.inputs]
    source_nets = ["vdd", "vss"] + [spice_node(net) for net in mapped.inputs]
    circuit = measure.Circuit(flat.terminals, tuple(sources), "vdd", tuple(sorted(fixed.items())), tuple(sorted(floating)),
                              tuple(source_nets))
    return circuit, values


_CELL_STATES: dict = {}


def _cell_pins(net) -> tuple:
    """(input pins, output pins) of a kit netlist, found once."""
    key = ("pins", id(net))
    if key not in _CELL_STATES or _CELL_STATES[key][0] is not net:
        _CELL_STATES[key] = (net, (net.input_pins(), net.output_pins()))
    return _CELL_STATES[key][1]


def _cell_state(net, state: tuple) -> tuple:
    """(net values by switch-level logic, nets held strongly, nets the rails and inputs drive) of a
    kit netlist in one input state, found once."""
    key = (id(net), state)
    if key not in _CELL_STATES or _CELL_STATES[key][0] is not net:
        inputs = _cell_pins(net)[0]
        cell_values = logic.evaluate(net, dict(zip(inputs, state)))
        driven = {net.net_of(pin) for pin in ("VDD", "VSS", *inputs)}
        _CELL_STATES[key] = (net, (cell_values, stacks.strong_nets(net, cell_values), driven))
    return _CELL_STATES[key][1]


def design_guesses(flat: Flat, inputs: dict, library_cells: dict, guesses: dict) -> dict:
    """{design net: volts} of the nets no rail holds strongly in one vector, from each instance's
    stacks run alone (guesses: {cell: [{cell net: volts} per state, binary order]})."""
    mapped = flat.mapped
    levels = evaluate(mapped, library_cells, inputs)
    found = {}
    for instance in mapped.instances:
        net = flat.netlists[instance.cell]
        pins = net.input_pins()
        index = sum(levels[mapped.net_of(instance, pin)] << (len(pins) - 1 - position) for position, pin in enumerate(pins))
        outer = _outer_nets(mapped, instance, net)
        for cell_net, volts in guesses[instance.cell][index].items():
            found[outer.get(cell_net, f"{instance.name}/{cell_net}")] = volts
    return found


def cells_file(flat: Flat, path: Path, source: Path) -> Path:
    """The subcircuits of the cells the design uses, as read from the kit's netlist, for the deck."""
    path.parent.mkdir(parents=True, exist_ok=True)
    texts = [flat.netlists[cell].text for cell in sorted(flat.netlists)]
    text = f"* the cells of {flat.mapped.top}, read afresh from {source} by fathom_leak.adder\n" + "\n".join(texts)
    # benches of other corners may read the same file meanwhile, so it is replaced whole
    if not path.is_file() or path.read_text() != text:
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(text)
        temporary.replace(path)
    return path


def instance_lines(flat: Flat) -> str:
    lines = []
    for instance in flat.mapped.instances:
        net = flat.netlists[instance.cell]
        outer = _outer_nets(flat.mapped, instance, net)
        nodes = [outer[net.net_of(port)] for port in net.ports]
        lines.append(f"{flat.spice_names[instance.name]} {' '.join(nodes)} {instance.cell}")
    return "\n".join(lines)


@dataclasses.dataclass
class Vectors:
    """What a deck needs of each vector: its inputs, the circuit its checks read, and its guesses."""

    inputs: list            # [{input net: level}]
    circuits: list          # [measure.Circuit]
    values: list            # [{design net: level or None}]
    guesses: list           # [{design net: volts}]
    internal: tuple = ()    # the design's nets between instances, by spice node


def internal_nets(mapped: Mapped, library_cells: dict) -> tuple:
    """The nets that an instance drives and another's input pin reads, by spice node."""
    driven, read = set(), set()
    for instance in mapped.instances:
        table = cell_table(library_cells[instance.cell])
        for pin, net in instance.pins:
            (read if pin in table.inputs else driven).add(net)
    return tuple(sorted(spice_node(net) for net in driven & read))


def net_gate_current_a(circuit: measure.Circuit, values: dict, nets: list) -> float:
    """The gate currents that flow from the given nets into the devices' gates."""
    wanted = set(nets)
    return sum(measure.current_a(values, t) for t in circuit.terminals if t.current == "igtot" and t.net in wanted)


def prepare(flat: Flat, inputs: list, library_cells: dict, guesses: dict) -> Vectors:
    found = Vectors([], [], [], [], internal_nets(flat.mapped, library_cells))
    for levels in inputs:
        circuit, values = vector_state(flat, levels, library_cells)
        found.inputs.append(levels)
        found.circuits.append(circuit)
        found.values.append(values)
        found.guesses.append(design_guesses(flat, levels, library_cells, guesses))
    return found


def guessed_nets(flat: Flat) -> dict:
    """{design net: [spice nodes]} of every device terminal that no source drives: each gets a nodeset."""
    driven = {"vdd", "vss", "0"} | {spice_node(net) for net in flat.mapped.inputs}
    found = {}
    for terminal in flat.terminals:
        if terminal.node not in driven:
            found.setdefault(terminal.net, set()).add(terminal.node)
    return {net: sorted(nodes) for net, nodes in sorted(found.items())}


def design_deck(flat: Flat, prepared: Vectors, cells_path: Path, header: str, settings: dict, temp_c: float, vdd_v: float,
                name: str, reltols: list) -> spice.Deck:
    """The whole mapped design at one temperature and VDD over its vectors, staged over the solver
    settings. Each point sets each input's level and each net's first guess: its rail where logic
    holds it there, its stack's own voltage where it floats."""
    nets = guessed_nets(flat)
    params = {net: f"guess_{number}_v" for number, net in enumerate(nets)}
    levels = {net: f"level_{spice_node(net)}" for net in flat.mapped.inputs}
    sources = "\n".join(f"V{input_source(net)[1:]} {spice_node(net)} 0 dc {{{levels[net]}*supply_v-datum_v}}"
                         for net in flat.mapped.inputs)
    nodesets = "\n".join(".nodeset " + " ".join(f"v({node})={{{params[net]}-datum_v}}" for node in nodes)
                         for net, nodes in nets.items())
    per_point = []
    for inputs, values, guesses in zip(prepared.inputs, prepared.values, prepared.guesses):
        point = {levels[net]: inputs[net] for net in flat.mapped.inputs}
        floating = {}
        for net, param in params.items():
            if net in guesses:
                point[param] = f"{guesses[net]:.6g}"
                floating[param] = True
            elif values.get(net) in (0, 1):
                point[param] = f"{values[net] * vdd_v:.6g}"
            else:
                raise AdderError(f"{name}: net {net} floats with no guess from its stack's run")
        per_point.append((point, floating))

    def own_params(tried, floating):
        found = cells.attempt_params(tried, vdd_v)
        for entry, own in zip(tried, found):
            if entry["nodesets"] == "ground":
                own.update({param: own["datum_v"] for param in floating})
        return found

    def build(chosen, tried):
        blocks = [cells.point_lines(temp_c, vdd_v, None, own, index, point, own_params(own, floating))
                  for index, ((circuit, point, floating), own) in enumerate(zip(chosen, tried))]
        text = spice.render("adder_dc.sp", title=f"{flat.mapped.top}", header=header, cells_netlist=cells_path.resolve(),
                            vdd_v=vdd_v, input_params="\n".join(f".param {param}=0" for param in levels.values()),
                            input_sources=sources, instances=instance_lines(flat),
                            guess_params="\n".join(f".param {param}=0" for param in params.values()),
                            nodesets=nodesets, saves=cells.save_lines(prepared.circuits[0].vectors()), points="\n".join(blocks), **settings)
        return spice.Deck(name, text, (cells_path.resolve(),), print_all=True)
    chosen = [(circuit, point, floating) for circuit, (point, floating) in zip(prepared.circuits, per_point)]
    return cells.staged(build, chosen, reltols)


@dataclasses.dataclass
class DesignPoint:
    device_power_w: float       # the devices' own V x I, every terminal
    source_power_w: float       # all sources, the supply and every input driver
    iddq_a: float               # the VDD pin's current (measure.iddq_a)
    vdd_terminals_a: float      # the device terminal currents on the vdd net
    net_gates_a: float          # the gate currents that the internal nets at 1 feed
    attempt: int


def run_design(runner: spice.Runner, decks: list, prepared: list, temp_c: float, vdd_v: float, reltols: list,
               progress=None) -> list:
    """[[DesignPoint per vector] per deck]. Every point passes the cell decks' solution checks and pins
    its power down; where the VDD pin's current is above 1 nA the device sum equals all sources' power
    within 1% and the VDD source confirms the pin's current. A vector that no setting solves fails."""
    circuits = {deck.name: vectors.circuits for deck, vectors in zip(decks, prepared)}
    conditions = {deck.name: [(temp_c, vdd_v)] * len(vectors.circuits) for deck, vectors in zip(decks, prepared)}
    results = runner.run_all(decks, cells.solution_check(circuits, conditions, reltols, second_measure=True, pinned=True),
                             cells.to_vss_reference(conditions, reltols), progress)
    found = []
    for deck, points, vectors in zip(decks, results, prepared):
        rows = []
        for point in points:
            circuit = circuits[deck.name][point.index]
            high = [net for net in vectors.internal if vectors.values[point.index].get(net) == 1]
            rows.append(DesignPoint(measure.device_power_w(circuit, point.values), measure.source_power_w(circuit, point.values),
                                    measure.iddq_a(circuit, point.values), measure.vdd_pin_current_a(circuit, point.values),
                                    net_gate_current_a(circuit, point.values, high), point.attempt))
        found.append(rows)
    return found


def mapped_folder(build: Path, flavour: str) -> Path:
    return Path(build) / "adder" / flavour


def flavour_libraries(lib_folder: Path, kit: str, flavour: str, mapping_corner: str, corners: list | None = None) -> list:
    """The flavour's libraries at the given corners (names such as tt_25C_0p70V; None: every corner
    the build wrote), the mapping corner's first, since Yosys maps with it."""
    found = sorted(Path(lib_folder).glob(f"fathom_leak_{kit}_{flavour}_*.lib"))
    found = [path for path in found if not path.name.endswith(".sample.lib")]
    if corners is not None:
        found = [path for path in found if any(path.name == f"fathom_leak_{kit}_{flavour}_{corner}.lib" for corner in corners)]
        if len(found) != len(corners):
            raise AdderError(f"{lib_folder} holds {len(found)} of the {len(corners)} libraries of flavour {flavour}")
    first = [path for path in found if path.name == f"fathom_leak_{kit}_{flavour}_{mapping_corner}.lib"]
    if not first:
        raise AdderError(f"no library of flavour {flavour} at the mapping corner {mapping_corner} in {lib_folder}")
    return first + [path for path in found if path not in first]


def map_flavours(config: dict, kit, lib_folder: Path, build: Path, corners: list) -> dict:
    """{flavour: Mapped}: the design mapped onto the cells that each flavour's libraries at the
    given corners (the Liberty grid's) all hold, under build/adder/FLAVOUR. A screen point's library
    does not narrow the mapping: the adder there runs where its cells are written."""
    adder_config = config["adder"]
    mapping_corner = adder_settings(adder_config)["mapping_corner"]
    found = {}
    for flavour in config["flavours"]:
        found[flavour] = map_design(ROOT / adder_config["rtl"], adder_config["top"],
                                    flavour_libraries(lib_folder, config["kit"], flavour, mapping_corner, corners),
                                    kit.cell_name(adder_config["inverter"], flavour),
                                    [kit.cell_name(cell, flavour) for cell in adder_config["two_input"]],
                                    [kit.cell_name(cell, flavour) for cell in adder_config["buffer"]],
                                    mapped_folder(build, flavour))
    return found


def read_mapped(build: Path, flavour: str, top: str) -> Mapped:
    path = mapped_folder(build, flavour) / f"{top}.json"
    if not path.is_file():
        raise AdderError(f"{path} is missing: `make adder` maps the design")
    return read_json(path, top)


CORNER_NAME = re.compile(r"[a-z]+_m?\d+C_\d+p\d+V")

# why a vector is on a corner's list, in the order the reports give them
REASONS = ("every vector", "all-zero", "all-one", "highest", "lowest", "below-floor share", "sample")


def adder_settings(adder_config: dict) -> dict:
    """The [adder] keys that choose the vectors, each checked. The all-vector corners are computed, so
    a list of them in the configuration is refused rather than left to contradict the choice."""
    if "every_vector_corners" in adder_config:
        raise AdderError("[adder] every_vector_corners: the all-vector corners are chosen from the prediction; "
                         "give every_vector_corner_count instead")
    found = {}
    for key in ("mapping_corner", "every_vector_corner_count", "below_floor_vectors", "sample_vectors", "sample_seed"):
        if key not in adder_config:
            raise AdderError(f"[adder] has no {key}")
        found[key] = adder_config[key]
    if not isinstance(found["mapping_corner"], str) or not CORNER_NAME.fullmatch(found["mapping_corner"]):
        raise AdderError(f"[adder] mapping_corner {found['mapping_corner']!r} is no corner's name (tt_25C_0p70V)")
    for key in ("every_vector_corner_count", "below_floor_vectors", "sample_vectors", "sample_seed"):
        value = found[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < (0 if key == "sample_seed" else 1):
            raise AdderError(f"[adder] {key} = {value!r} is not a count")
    return found


def signoff_corners(root: Path = ROOT) -> list:
    """The corners signoff runs the benches at: the [[corner]] names of signoff/fathom-leak.toml and of
    the files it includes, in their order, each once."""
    names = []
    path = Path(root) / "signoff" / "fathom-leak.toml"
    paths = [path]
    while paths:
        path = paths.pop(0)
        try:
            text = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise AdderError(f"the corners of the benches: {path} does not read ({type(error).__name__}: {error})") from None
        includes = text.get("include", [])
        paths += [Path(root) / name for name in ([includes] if isinstance(includes, str) else includes)]
        own = []
        for entry in text.get("corner", []):
            name = entry.get("name") if isinstance(entry, dict) else None
            if not isinstance(name, str) or not CORNER_NAME.fullmatch(name):
                raise AdderError(f"{path}: a [[corner]] has the name {name!r}, no corner's name (tt_25C_0p70V)")
            if name in own:
                raise AdderError(f"{path}: the corner {name} is given twice")
            own.append(name)
        names += [name for name in own if name not in names]
    if not names:
        raise AdderError(f"{Path(root) / 'signoff' / 'fathom-leak.toml'} and its includes name no [[corner]]")
    return names


def _checked(predictions: list, where: str) -> list:
    """Each vector's (IDDQ, below-floor share); the count must be a power of two, and every IDDQ a
    finite number above zero with a share between 0 and 1."""
    count = len(predictions)
    if count < 2 or count & (count - 1):
        raise AdderError(f"{where}: {count} predictions, not one for each of 2^N vectors")
    found = []
    for number, prediction in enumerate(predictions):
        iddq_a, below_a = (getattr(prediction, "iddq_a", None), getattr(prediction, "below_floor_a", None))
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (iddq_a, below_a)) or iddq_a <= 0:
            raise AdderError(f"{where}: vector {number} has IDDQ {iddq_a!r} and below-floor part {below_a!r}")
        if not 0 <= below_a <= iddq_a:
            raise AdderError(f"{where}: vector {number}'s below-floor part {below_a!r} A lies outside 0..IDDQ {iddq_a!r} A")
        found.append((iddq_a, below_a / iddq_a))
    return found


def pick_vectors(predictions: list, settings: dict, where: str = "prediction") -> dict:
    """{vector number: reasons} of one flavour at one corner, from each vector's prediction there:
    all-zero, all-one, the highest and lowest IDDQ, the vectors with the largest share of their IDDQ
    from entries below the floor (those with any, below_floor_vectors at most), and a fixed-seed
    sample of the rest. Equals go to the lowest vector number."""
    figures = _checked(predictions, where)
    count = len(figures)
    reasons = {}

    def add(number, reason):
        reasons.setdefault(number, set()).add(reason)

    # extremes and shares
    add(0, "all-zero")
    add(count - 1, "all-one")
    add(min(range(count), key=lambda number: (-figures[number][0], number)), "highest")
    add(min(range(count), key=lambda number: (figures[number][0], number)), "lowest")
    shared = sorted((number for number in range(count) if figures[number][1] > 0),
                    key=lambda number: (-figures[number][1], number))
    for number in shared[:settings["below_floor_vectors"]]:
        add(number, "below-floor share")

    # the seeded sample of the rest
    rest = [number for number in range(count) if number not in reasons]
    if len(rest) < settings["sample_vectors"]:
        raise AdderError(f"{where}: {len(rest)} vectors are left for a sample of {settings['sample_vectors']}")
    for number in random.Random(settings["sample_seed"]).sample(rest, settings["sample_vectors"]):
        add(number, "sample")
    return {number: tuple(reason for reason in REASONS if reason in found) for number, found in sorted(reasons.items())}


def flavour_share(predictions: list, where: str = "prediction") -> float:
    """The share of a flavour's IDDQ, summed over every vector, that comes from entries below the floor."""
    figures = _checked(predictions, where)
    return sum(iddq_a * share for iddq_a, share in figures) / sum(iddq_a for iddq_a, _ in figures)


def corner_share(shares: dict, corner_name: str) -> float:
    """A corner's below-floor share: the largest of its flavours' (flavour_share). Each flavour is a
    design of its own, and a sum across them would let the leakiest (SL's IDDQ is some ten times R's)
    drown the others; a vector's own share would rank corners by one vector, whereas the list at
    every corner already holds each flavour's vectors of largest share."""
    if not shares:
        raise AdderError(f"{corner_name}: no flavour runs there")
    for flavour, share in shares.items():
        if not (isinstance(share, (int, float)) and math.isfinite(share) and 0 <= share <= 1):
            raise AdderError(f"{corner_name}: flavour {flavour}'s below-floor share is {share!r}")
    return max(shares.values())


def all_vector_corners(shares: list, count: int) -> list:
    """The count corners of largest share, largest first, from [(corner name, share)]; equals go to the
    corner whose name sorts first."""
    names = [name for name, _ in shares]
    if len(set(names)) != len(names):
        raise AdderError(f"a corner is given twice among {names}")
    for name, share in shares:
        if not (isinstance(share, (int, float)) and math.isfinite(share) and 0 <= share <= 1):
            raise AdderError(f"{name}: the below-floor share is {share!r}")
    if not 0 < count <= len(shares):
        raise AdderError(f"{count} all-vector corners asked of {len(shares)} corners")
    return [name for name, _ in sorted(shares, key=lambda item: (-item[1], item[0]))[:count]]


@dataclasses.dataclass
class Plan:
    """The vectors each corner runs, chosen from the libraries' prediction before any direct run."""

    corners: tuple          # the benches' corners, in signoff's order
    flavours: tuple
    shares: dict            # {corner: {flavour: flavour_share}}
    every: tuple            # the all-vector corners, largest share first
    chosen: dict            # {(corner, flavour): {vector number: reasons}}
    skipped: dict           # {(corner, flavour): [cells its library leaves out]}

    def corner_share(self, corner_name: str) -> float:
        return corner_share(self.shares[corner_name], corner_name)

    def reasons(self, corner_name: str, flavour: str) -> dict:
        if corner_name not in self.corners:
            raise AdderError(f"{corner_name} is not among the benches' corners ({', '.join(self.corners)})")
        if (corner_name, flavour) not in self.chosen:
            raise AdderError(f"flavour {flavour} runs no vector at {corner_name}")
        return self.chosen[(corner_name, flavour)]


def plan_lines(plan: Plan) -> list:
    """The plan in a few lines: each corner's share and its vectors per flavour, the all-vector corners marked."""
    lines = [f"every vector runs at {' and '.join(plan.every)}, the corners of largest below-floor share"]
    for corner_name in plan.corners:
        counts = ", ".join(f"{flavour} {len(plan.chosen[(corner_name, flavour)])}" if (corner_name, flavour) in plan.chosen
                           else f"{flavour} not run ({', '.join(plan.skipped[(corner_name, flavour)])} left out)"
                           for flavour in plan.flavours)
        mark = ", every vector" if corner_name in plan.every else ""
        lines.append(f"vectors at {corner_name} (below-floor share {100 * plan.corner_share(corner_name):.4f}%{mark}): {counts}")
    return lines


def library_path(lib_folder: Path, kit: str, flavour: str, corner_name: str) -> Path:
    return Path(lib_folder) / f"fathom_leak_{kit}_{flavour}_{corner_name}.lib"


def make_plan(config: dict, build: Path, lib_folder: Path, corners: list, left_out: list) -> Plan:
    """Each flavour's prediction for every vector at every corner; the all-vector corners are those of
    largest below-floor share, and every other corner runs each flavour's picked list. A corner's
    library that is missing is an error; a flavour whose library lacks a cell the adder uses is not
    run there, where the left-out list names every such cell."""
    settings = adder_settings(config["adder"])
    top = config["adder"]["top"]
    shares, chosen, skipped, designs = {}, {}, {}, {}
    for flavour in config["flavours"]:
        mapped = designs[flavour] = read_mapped(build, flavour, top)
        inputs = [vector(mapped, number) for number in range(2 ** len(mapped.inputs))]
        for corner_name in corners:
            path = library_path(lib_folder, config["kit"], flavour, corner_name)
            if not path.is_file():
                raise AdderError(f"the library of flavour {flavour} at {corner_name}, {path}, is missing")
            library = liberty.read(path.read_text(), str(path))
            absent = absent_cells(mapped, library, left_out, corner_name, path.name)
            if absent:
                skipped[(corner_name, flavour)] = absent
                continue
            predictions = [predict(mapped, library, levels, path.name) for levels in inputs]
            shares.setdefault(corner_name, {})[flavour] = flavour_share(predictions, path.name)
            chosen[(corner_name, flavour)] = pick_vectors(predictions, settings, path.name)
    ranked = [(corner_name, corner_share(shares.get(corner_name, {}), corner_name)) for corner_name in corners]
    every = all_vector_corners(ranked, settings["every_vector_corner_count"])
    for (corner_name, flavour), picked in chosen.items():
        if corner_name in every:
            count = 2 ** len(designs[flavour].inputs)
            chosen[(corner_name, flavour)] = {number: ("every vector",) + picked.get(number, ()) for number in range(count)}
    return Plan(tuple(corners), tuple(config["flavours"]), {name: shares[name] for name in corners}, tuple(every), chosen,
                skipped)


def plan_path(build: Path) -> Path:
    return Path(build) / "adder" / "plan.json"


def plan_inputs(config: dict, build: Path, lib_folder: Path, corners: list) -> dict:
    """{file: sha256} of what a plan is made from: each flavour's mapped netlist and its library at
    every corner. A missing library is an error naming it."""
    top = config["adder"]["top"]
    found = {}
    for flavour in config["flavours"]:
        paths = [mapped_folder(build, flavour) / f"{top}.json"]
        paths += [library_path(lib_folder, config["kit"], flavour, corner_name) for corner_name in corners]
        for path in paths:
            if not path.is_file():
                raise AdderError(f"{path}, which the adder's vectors are chosen from, is missing")
            found[f"{path.parent.name}/{path.name}"] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


def write_plan(plan: Plan, config: dict, build: Path, lib_folder: Path) -> Path:
    """build/adder/plan.json: the plan with the settings and the digests of the files it was made from."""
    record = {"settings": adder_settings(config["adder"]), "corners": list(plan.corners), "flavours": list(plan.flavours),
              "inputs": plan_inputs(config, build, lib_folder, plan.corners), "every": list(plan.every),
              "shares": plan.shares,
              "chosen": [[corner_name, flavour, [[number, list(why)] for number, why in picked.items()]]
                         for (corner_name, flavour), picked in plan.chosen.items()],
              "skipped": [[corner_name, flavour, cells] for (corner_name, flavour), cells in plan.skipped.items()]}
    path = plan_path(build)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    temporary.write_text(json.dumps(record, indent=1) + "\n")
    temporary.replace(path)
    return path


def read_plan(config: dict, build: Path, lib_folder: Path, corners: list) -> Plan:
    """The plan that `make adder` wrote. It must have been made with today's [adder] settings, for the
    given corners, from the files as they are now: else it is stale, and an error."""
    path = plan_path(build)
    if not path.is_file():
        raise AdderError(f"{path} is missing: `make adder` chooses the vectors")
    try:
        record = json.loads(path.read_text())
        settings, made_from = record["settings"], record["inputs"]
        plan = Plan(tuple(record["corners"]), tuple(record["flavours"]),
                    {name: dict(shares) for name, shares in record["shares"].items()}, tuple(record["every"]),
                    {(corner_name, flavour): {int(number): tuple(why) for number, why in picked}
                     for corner_name, flavour, picked in record["chosen"]},
                    {(corner_name, flavour): list(cells) for corner_name, flavour, cells in record["skipped"]})
    except (ValueError, KeyError, TypeError) as error:
        raise AdderError(f"{path} does not read as a plan ({type(error).__name__}: {error})") from None
    stale = f"{path} is stale (`make adder` chooses the vectors again)"
    if settings != adder_settings(config["adder"]):
        raise AdderError(f"{stale}: it was made with the [adder] settings {settings}")
    if list(plan.corners) != list(corners) or list(plan.flavours) != list(config["flavours"]):
        raise AdderError(f"{stale}: it was made for the corners {list(plan.corners)} and the flavours {list(plan.flavours)}")
    now = plan_inputs(config, build, lib_folder, corners)
    changed = sorted(name for name in set(now) | set(made_from) if now.get(name) != made_from.get(name))
    if changed:
        raise AdderError(f"{stale}: {', '.join(changed)} changed since")
    unknown = sorted({reason for picked in plan.chosen.values() for why in picked.values() for reason in why} - set(REASONS))
    if unknown or set(plan.every) - set(plan.corners):
        raise AdderError(f"{path} does not read as a plan: reasons {unknown}, all-vector corners {list(plan.every)}")
    return plan


@dataclasses.dataclass
class VectorRow:
    flavour: str
    index: int
    inputs: str                 # a=5 b=9 ci=1
    predicted: Prediction
    direct: DesignPoint
    sta_power_w: float
    vdd_v: float
    reasons: tuple = ()         # why the vector is on the corner's list (REASONS)

    @property
    def iddq_error_pct(self) -> float:
        return 100 * abs(self.predicted.iddq_a - self.direct.iddq_a) / self.direct.iddq_a

    @property
    def power_error_pct(self) -> float:
        return 100 * abs(self.sta_power_w - self.direct.device_power_w) / self.direct.device_power_w

    @property
    def second_iddq_a(self) -> float:
        return second_iddq_a(self.sta_power_w, self.predicted, self.vdd_v)

    @property
    def second_error_pct(self) -> float:
        return 100 * abs(self.second_iddq_a - self.predicted.iddq_a) / self.predicted.iddq_a

    def describe(self) -> str:
        return _describe_row(self)

    @property
    def net_gate_ratio(self) -> float:
        """|predicted - direct| / max(5% of direct, 1 pW / VDD) of the gate currents the internal nets
        at 1 feed, the bound of the cells' current entries."""
        direct_a = self.direct.net_gates_a
        return abs(self.predicted.nets_a - direct_a) / max(0.05 * abs(direct_a), validate_floor_a(self.vdd_v))

    @property
    def below_floor_share(self) -> float:
        return self.predicted.below_floor_a / self.predicted.iddq_a


def check_row(row: VectorRow) -> None:
    """Every current and power of a vector is a finite number above zero, so that no error hides
    behind a sign or a nan."""
    figures = {"direct IDDQ": row.direct.iddq_a, "direct power": row.direct.device_power_w,
               "predicted IDDQ": row.predicted.iddq_a, "OpenSTA's power": row.sta_power_w}
    for name, value in figures.items():
        if not (math.isfinite(value) and value > 0):
            raise AdderError(f"{row.flavour} {row.inputs}: the {name} is {value}")


def absent_cells(mapped: Mapped, library: liberty.ReadLibrary, left_out: list, corner_name: str, where: str) -> list:
    """The cells the design uses that the library lacks; each must be listed at this corner."""
    absent = sorted(set(mapped.counts()) - set(library.cells))
    unlisted = [cell for cell in absent if not leftout.listed(left_out, cell, corner_name)]
    if unlisted:
        raise AdderError(f"{where} lacks {', '.join(unlisted)}, which the adder uses and signoff/left-out does not "
                         f"list at {corner_name}")
    return absent


# The most vectors one direct deck holds. Each point is solved from its own nodesets after a reset,
# so the split changes no value; it lets a corner that runs every vector spread its decks, and the
# retries of their unsolved points, over every core given.
DECK_VECTORS = 64


def split_decks(flat: Flat, inputs: list, library_cells: dict, guesses: dict, cells_path: Path, header: str, settings: dict,
                temp_c: float, vdd_v: float, name: str, reltols: list, deck_vectors: int = DECK_VECTORS) -> list:
    """[(Deck, Vectors)] of one design's vectors at one corner, deck_vectors at most in each deck."""
    if deck_vectors < 1 or not inputs:
        raise AdderError(f"{name}: {len(inputs)} vectors in decks of {deck_vectors}")
    starts = range(0, len(inputs), deck_vectors)
    found = []
    for start in starts:
        part = prepare(flat, inputs[start:start + deck_vectors], library_cells, guesses)
        part_name = name if len(starts) == 1 else f"{name}-part{start // deck_vectors}"
        found.append((design_deck(flat, part, cells_path, header, settings, temp_c, vdd_v, part_name, reltols), part))
    return found


def run_split(runner: spice.Runner, designs: list, temp_c: float, vdd_v: float, reltols: list, progress=None) -> list:
    """[[DesignPoint per vector] per design] of designs [[(Deck, Vectors)]], every deck in one pool."""
    pairs = [pair for parts in designs for pair in parts]
    results = run_design(runner, [deck for deck, _ in pairs], [part for _, part in pairs], temp_c, vdd_v, reltols, progress)
    found, start = [], 0
    for parts in designs:
        found.append([point for points in results[start:start + len(parts)] for point in points])
        start += len(parts)
    return found


def run_corner(config: dict, kit, build: Path, lib_folder: Path, corner_name: str, temp_c: float, vdd_v: float,
               model_card: Path, work: Path, progress=None, skipped: list | None = None, left_out_path: Path | None = None,
               plan: Plan | None = None, deck_vectors: int = DECK_VECTORS) -> list:
    """[VectorRow] of every flavour at one corner: the libraries' prediction, OpenSTA's power and a
    direct run of the whole mapped netlist for each of the corner's vectors, as the plan (by default
    the one `make adder` wrote) chooses them. The decks include the
    model card and set the temperature and VDD themselves, and run in build/adder/spice, whose cache
    is keyed by each deck's text, its included files and the ngspice version: a rerun with nothing
    changed, or a fault's copy of the project, replays the runs. A flavour whose library here lacks a
    cell the adder uses is not run, and goes to skipped as (flavour, cells), only where the left-out
    list names every such cell at this corner; else it is an error."""
    adder_config = config["adder"]
    top = adder_config["top"]
    settings = cells.spice_settings(config) | {"itl1": adder_config["spice"]["itl1"]}
    design_attempts = cells.attempts(adder_config["spice"])
    spice_folder = Path(build).resolve() / "adder" / "spice"
    runner = spice.Runner(spice_folder, kit.osdi_path())
    header = cells.model_header(model_card)
    left_out = leftout.read(left_out_path or ROOT / "signoff" / "left-out")
    if plan is None:
        plan = read_plan(config, build, lib_folder, signoff_corners())
    if skipped is None:
        skipped = []
    designs, plans = [], []
    for flavour in config["flavours"]:
        mapped = read_mapped(build, flavour, top)
        tag = liberty.corner_tag(temp_c, vdd_v)
        path = Path(lib_folder) / f"{liberty.library_name(config['kit'], flavour, corner_name.split('_')[0], temp_c, vdd_v)}.lib"
        if path != library_path(lib_folder, config["kit"], flavour, corner_name):
            raise AdderError(f"the corner {corner_name} is not at {temp_c:g} C, {vdd_v:g} V")
        here = liberty.read(path.read_text(), str(path))
        absent = absent_cells(mapped, here, left_out, corner_name, path.name)
        if absent != plan.skipped.get((corner_name, flavour), []):
            raise AdderError(f"{path.name} leaves out {absent or 'nothing'} of the adder's cells, and the plan of vectors "
                             f"{plan.skipped.get((corner_name, flavour)) or 'nothing'}")
        if absent:
            skipped.append((flavour, absent))
            continue
        reasons = plan.reasons(corner_name, flavour)
        numbers = sorted(reasons)
        inputs = [vector(mapped, number) for number in numbers]

        # the kit's subcircuits, read afresh, and each state's floating nodes from its stacks
        nets = {cell: netlist_module.read_cell(kit.netlist_path(flavour), cell) for cell in mapped.counts()}
        flat = flatten(mapped, nets)
        guesses = {}
        for cell, net in nets.items():
            model = cells.cell_model(net, flavour)
            runs = cells.run_stacks(runner, cells.stack_points_for(model, [(temp_c, vdd_v)]), header,
                                    cells.spice_settings(config), cells.attempts(config["spice"]))
            guesses[cell] = cells.floating_guesses(model, runs, 0)
        cells_path = cells_file(flat, spice_folder / "netlists" / flavour / f"{top}_cells.sp", kit.netlist_path(flavour))
        designs.append(split_decks(flat, inputs, here.cells, guesses, cells_path, header, settings, temp_c, vdd_v,
                                   f"{top}-{flavour}-{tag}", design_attempts, deck_vectors))
        powers = sta_power_w(path, mapped_folder(build, flavour) / f"{top}.v", top, inputs, Path(work) / "sta" / flavour)
        plans.append((flavour, mapped, here, numbers, inputs, powers, reasons))
    results = run_split(runner, designs, temp_c, vdd_v, design_attempts, progress)
    rows = []
    for (flavour, mapped, here, numbers, inputs, powers, reasons), points in zip(plans, results, strict=True):
        for number, levels, power_w, point in zip(numbers, inputs, powers, points, strict=True):
            row = VectorRow(flavour, number, describe(levels), predict(mapped, here, levels), point, power_w, vdd_v,
                            reasons[number])
            check_row(row)
            rows.append(row)
    return rows


def sta_power_w(liberty_path: Path, verilog: Path, top: str, inputs: list, work: Path) -> list:
    return sta_power.leakage_power_w(liberty_path, verilog, top, inputs, work)


def worst(rows: list, key) -> VectorRow:
    """The row where key is largest; the first of equals."""
    if not rows:
        raise AdderError("no vector was run")
    return max(rows, key=key)


def extremes(rows: list) -> tuple:
    """(highest, lowest) direct IDDQ rows."""
    if not rows:
        raise AdderError("no vector was run")
    return max(rows, key=lambda row: row.direct.iddq_a), min(rows, key=lambda row: row.direct.iddq_a)


def _describe_row(row) -> str:
    return (f"{row.flavour} {row.inputs}: IDDQ predicted {row.predicted.iddq_a * 1e12:.4f} pA, direct {row.direct.iddq_a * 1e12:.4f} pA "
            f"({100 * (row.predicted.iddq_a - row.direct.iddq_a) / row.direct.iddq_a:+.3f}%); power OpenSTA "
            f"{row.sta_power_w * 1e12:.4f} pW, direct {row.direct.device_power_w * 1e12:.4f} pW "
            f"({100 * (row.sta_power_w - row.direct.device_power_w) / row.direct.device_power_w:+.3f}%)")



def write_rows(rows: list, path: Path) -> None:
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flavour", "vector", "inputs", "predicted_iddq_pa", "direct_iddq_pa", "iddq_error_pct",
                         "sta_power_pw", "direct_power_pw", "power_error_pct", "predicted_net_gates_pa", "direct_net_gates_pa",
                         "below_floor_share", "attempt", "reasons"])
        for row in rows:
            writer.writerow([row.flavour, row.index, row.inputs, f"{row.predicted.iddq_a * 1e12:.6g}",
                             f"{row.direct.iddq_a * 1e12:.6g}", f"{row.iddq_error_pct:.4f}", f"{row.sta_power_w * 1e12:.6g}",
                             f"{row.direct.device_power_w * 1e12:.6g}", f"{row.power_error_pct:.4f}",
                             f"{row.predicted.nets_a * 1e12:.6g}", f"{row.direct.net_gates_a * 1e12:.6g}",
                             f"{row.below_floor_share:.4f}", row.direct.attempt, "; ".join(row.reasons)])
