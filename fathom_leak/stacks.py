"""Channel-connected components, and the stacks of each input state.

Devices joined through source and drain, with the rails as boundaries, form channel-connected
components (CCCs). In a state, each CCC output sits at a rail. Cut at the rails and at the CCC's
outputs, a CCC falls into stacks: the one that holds an output at its rail is an on stack, the one
between an output and the other rail an off stack. A stack is simulated alone: its devices exactly
as in the netlist (model, L, nfin, source and drain order), gates and end nodes at their rails,
internal nodes free. Stacks are keyed by a canonical form, so one that recurs across states or
cells is simulated once.

An on stack leaks too: its conducting devices carry gate tunnelling (the kit's cards set
igcmod = 1), which the direct whole-cell runs include.
"""

from __future__ import annotations

import dataclasses
import functools
import hashlib
import itertools

RAILS = {"VDD": 1, "VSS": 0}
LEVEL_NAME = {1: "vdd", 0: "vss"}


class StackError(Exception):
    """A state in which a stack's end or gate is at no rail."""


@dataclasses.dataclass(frozen=True)
class StackDevice:
    """One device of a stack; nodes are 'vdd', 'vss' or internal 'n0', 'n1', ..."""

    model: str
    l_m: float
    nfin: int
    drain: str
    gate: str
    source: str
    bulk: str

    def conducts(self) -> bool:
        on_gate = "vdd" if self.model.startswith("n") else "vss"
        return self.gate == on_gate


@dataclasses.dataclass(frozen=True)
class Stack:
    devices: tuple

    @property
    def key(self) -> str:
        return hashlib.sha256(repr(self.devices).encode()).hexdigest()[:16]

    @property
    def internal_nodes(self) -> tuple:
        nodes = {node for device in self.devices for node in (device.drain, device.source)}
        return tuple(sorted(node for node in nodes if node not in ("vdd", "vss")))

    @property
    def flavour_models(self) -> tuple:
        return tuple(sorted({device.model for device in self.devices}))

    def unbiased(self) -> bool:
        """Every terminal of every device at one rail: it dissipates nothing, by construction."""
        nodes = {node for d in self.devices for node in (d.drain, d.gate, d.source, d.bulk)}
        return len(nodes) == 1

    def weak_levels(self) -> dict:
        """Internal nodes joined to an end through any conducting device, with that end's level
        (what switch-level logic says, strong or not)."""
        channels = [(d.drain, d.source, p) for d in self.devices if d.conducts() for p in ("n", "p")]
        level = strong_levels({"vdd": 1, "vss": 0}, channels)
        return {node: value for node, value in level.items() if node not in ("vdd", "vss")}

    def internal_levels(self) -> dict:
        """Internal nodes held at a rail: joined to it through conducting devices that pass that
        level strongly (NMOS a 0, PMOS a 1). An NMOS passes a 1 only to about VDD - VT, so a node
        it lifts is not at a rail and is judged by its current balance instead."""
        channels = [(d.drain, d.source, "n" if d.model.startswith("n") else "p") for d in self.devices if d.conducts()]
        level = strong_levels({"vdd": 1, "vss": 0}, channels)
        return {node: value for node, value in level.items() if node not in ("vdd", "vss")}


@dataclasses.dataclass(frozen=True)
class StackUse:
    """One stack in one state of one cell: which of the cell's devices, in the stack's order, and
    which cell net each internal node is."""

    stack: Stack
    role: str                 # "on" or "off"
    ccc: int
    device_names: tuple       # the cell's devices, in the order of stack.devices
    internal_nets: tuple      # (stack node, cell net)


def strong_levels(held: dict, channels: list) -> dict:
    """{node: level} of the nodes that conducting channels (a, b, polarity) join to a held node and
    that pass its level strongly: NMOS passes 0, PMOS passes 1."""
    level = dict(held)
    changed = True
    while changed:
        changed = False
        for a, b, polarity in channels:
            for near, far in ((a, b), (b, a)):
                if near in level and far not in level and level[near] == (0 if polarity == "n" else 1):
                    level[far] = level[near]
                    changed = True
    return level


def strong_nets(netlist, values: dict) -> dict:
    """{net: level} of the cell's nets held at a rail strongly in a state (logic values given); the
    rails and input pins are held by their sources."""
    held = {net: level for net, level in values.items()
            if net in {netlist.net_of(pin) for pin in ("VDD", "VSS", *netlist.input_pins())}}
    channels = [(netlist.net_of(d.drain), netlist.net_of(d.source), d.polarity) for d in netlist.devices
                if values.get(netlist.net_of(d.gate)) == (1 if d.polarity == "n" else 0)]
    return strong_levels(held, channels)


def _union_find(pairs, items):
    parent = {item: item for item in items}

    def find(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    for a, b in pairs:
        parent[find(a)] = find(b)
    groups = {}
    for item in items:
        groups.setdefault(find(item), []).append(item)
    return list(groups.values())


def _rail_nets(netlist) -> dict:
    return {netlist.net_of(port): level for port, level in RAILS.items()}


def cccs(netlist) -> list:
    """Channel-connected components: lists of device names, in netlist order."""
    rails = _rail_nets(netlist)
    by_net = {}
    for device in netlist.devices:
        for node in (device.drain, device.source):
            net = netlist.net_of(node)
            if net not in rails:
                by_net.setdefault(net, []).append(device.name)
    pairs = [(names[0], other) for names in by_net.values() for other in names[1:]]
    order = [device.name for device in netlist.devices]
    groups = _union_find(pairs, order)
    return sorted((sorted(group, key=order.index) for group in groups), key=lambda group: order.index(group[0]))


def ccc_outputs(netlist, names) -> set:
    """Nets of a CCC (other than rails) that are output pins or drive a gate."""
    rails = _rail_nets(netlist)
    devices = {device.name: device for device in netlist.devices}
    channel = {netlist.net_of(node) for name in names for node in (devices[name].drain, devices[name].source)} - set(rails)
    gates = {netlist.net_of(device.gate) for device in netlist.devices}
    outputs = {netlist.net_of(pin) for pin in netlist.output_pins()}
    return {net for net in channel if net in gates or net in outputs}


def canonical(devices: list) -> tuple:
    """(the stack, its node relabelling): internal nodes renamed n0.. by the permutation that gives the
    least sorted device list, so that equal stacks get equal keys whatever the netlist's names."""
    form, positions, rename = _canonical(tuple(devices))
    return form, list(positions), dict(rename)


# the states of a cell share most of their stacks, and the search tries every permutation
@functools.lru_cache(maxsize=65536)
def _canonical(devices: tuple) -> tuple:
    internal = sorted({node for d in devices for node in (d.drain, d.source, d.bulk) if node not in ("vdd", "vss")})
    if len(internal) > 7:
        raise StackError(f"a stack with {len(internal)} internal nodes is beyond the canonical search")
    # Each renamed device is compared by its repr, written here as the dataclass writes it
    # (device_text), without building the device: the search tries up to 5040 renamings.
    best = None
    for order in itertools.permutations(range(len(internal))):
        rename = {node: f"n{index}" for node, index in zip(internal, order)}
        rename |= {"vdd": "vdd", "vss": "vss"}
        texts = [device_text(d, rename[d.drain], rename[d.source], rename[d.bulk]) for d in devices]
        positions = sorted(range(len(devices)), key=texts.__getitem__)
        candidate = ", ".join(texts[position] for position in positions)
        if best is None or candidate < best[0]:
            best = (candidate, positions, rename)
    _, positions, rename = best
    form = tuple(dataclasses.replace(devices[position], drain=rename[devices[position].drain],
                                     source=rename[devices[position].source], bulk=rename[devices[position].bulk])
                 for position in positions)
    return form, positions, rename


def device_text(device: StackDevice, drain: str, source: str, bulk: str) -> str:
    """repr() of the device with its nodes renamed."""
    return (f"StackDevice(model={device.model!r}, l_m={device.l_m!r}, nfin={device.nfin!r}, drain={drain!r}, "
            f"gate={device.gate!r}, source={source!r}, bulk={bulk!r})")


def stacks_of_state(netlist, values: dict) -> list:
    """The stacks of every CCC in one input state; values are the logic's net values."""
    rails = _rail_nets(netlist)
    devices = {device.name: device for device in netlist.devices}
    uses = []
    for index, names in enumerate(cccs(netlist)):
        outputs = ccc_outputs(netlist, names)
        for net in sorted(outputs):
            if values.get(net) not in (0, 1):
                raise StackError(f"{netlist.cell}: output net {net} of CCC {index} is at no rail in this state")
        ends = dict(rails) | {net: values[net] for net in outputs}
        by_net = {}
        for name in names:
            for node in (devices[name].drain, devices[name].source):
                net = netlist.net_of(node)
                if net not in ends:
                    by_net.setdefault(net, []).append(name)
        pairs = [(group[0], other) for group in by_net.values() for other in group[1:]]
        # Pieces between the same end nodes lie in parallel (a NAND's pull-up devices): one network.
        networks = {}
        for piece in _union_find(pairs, names):
            touched = frozenset(netlist.net_of(node) for name in piece
                                for node in (devices[name].drain, devices[name].source)) & set(ends)
            networks.setdefault(touched, []).extend(piece)
        for piece in sorted(networks.values(), key=lambda piece: min(map(names.index, piece))):
            piece = sorted(piece, key=names.index)
            uses.append(_use(netlist, [devices[name] for name in piece], ends, outputs, values, index))
    return uses


def _label(netlist, node, ends):
    net = netlist.net_of(node)
    return LEVEL_NAME[ends[net]] if net in ends else net


def _use(netlist, piece, ends, outputs, values, ccc) -> StackUse:
    raw = []
    for device in piece:
        gate = values.get(netlist.net_of(device.gate))
        if gate not in (0, 1):
            raise StackError(f"{netlist.cell}: gate of {device.name} is at no rail in this state")
        raw.append(StackDevice(device.model, device.l_m, device.nfin, _label(netlist, device.drain, ends),
                               LEVEL_NAME[gate], _label(netlist, device.source, ends), _label(netlist, device.bulk, ends)))
    form, positions, rename = canonical(raw)
    stack = Stack(form)
    names = tuple(piece[position].name for position in positions)
    internal = tuple(sorted((stack_node, net) for net, stack_node in rename.items() if net not in ("vdd", "vss")))
    return StackUse(stack, _role(piece, netlist, outputs, values), ccc, names, internal)


def _role(piece, netlist, outputs, values) -> str:
    """on: conducting devices of this stack join one of the CCC's outputs to a rail."""
    reached = {netlist.net_of("VDD"), netlist.net_of("VSS")}
    changed = True
    while changed:
        changed = False
        for device in piece:
            gate = values[netlist.net_of(device.gate)]
            if gate != (1 if device.polarity == "n" else 0):
                continue
            a, b = netlist.net_of(device.drain), netlist.net_of(device.source)
            if (a in reached) != (b in reached):
                reached |= {a, b}
                changed = True
    return "on" if reached & set(outputs) else "off"
