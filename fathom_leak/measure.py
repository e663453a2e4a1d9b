"""Leakage from one DC operating point, and the checks a point must pass before it is used.

Leakage power is the power dissipated in the devices: the sum over devices and terminals of
V * I, with each terminal current read from the device's own operating point (`ideff`, `igtot`,
`iseff`, `isub`: currents into the drain, gate, source and bulk), which the model computes at full
precision. The second measure is the power delivered by all sources, the supply and every input
driver; the two agree by Tellegen's theorem up to the quantisation of currents read through sources.
"""

from __future__ import annotations

import dataclasses
import functools
import math

# Currents into the drain, gate, source and bulk terminal, as the BSIM-CMG operating point names them.
TERMINAL_CURRENTS = ("ideff", "igtot", "iseff", "isub")
# The channel's small-signal conductances, which say how far a settled node's currents can be off.
CONDUCTANCES = ("gm", "gds")
# The model card's internal source and drain resistances (rsgeo, rdgeo) in ohms. A current through
# them is known only to ulp(V) / R, which sets the floor of the current balance at a floating node.
R_INTERNAL_OHM = 1e-3
RAIL_SHARE = 0.10          # a fixed node lies within 10% of VDD of its rail
# A floating node's currents sum to under 0.1% of the sum of their sizes, or under what ngspice can
# resolve there, whichever is larger:
# - rounding: each source or drain current passes a 1 mOhm internal resistance (balance_floor_a);
# - settling: ngspice stops Newton when each node voltage has settled to reltol * |V| + vntol, which
#   leaves each device current off by (gm + gds) times that (settle_floor_a).
# Measured over every stack of NAND3xp33, BUFx8, NOR2xp33, AOI22xp5, MAJIxp5 and XOR2xp5 in R, L and
# SL at their 68 training points each (21012 node-points): at the default reltol (1e-3) an all-off
# NMOS stack closed only to 0.16% at 125 C, and a node between conducting PMOS stopped 0.14 mV above
# VDD with 51 nA circulating. A transient-op leftover (30-45% out) is rejected by its log in any
# case.
KCL_SHARE = 1e-3
# What a point's floating nets may leave uncertain in its power. Measured at -40 C on NOR2xp33 R
# with A=B=1 (both PMOS off): fifteen solutions that passed the current balance with the ground at
# vss or at vdd gave 0.27 to 0.34 pW, those with the ground at vdd 0.289 to 0.293 pW.
RESOLVED_SHARE = 0.01
RESOLVED_FLOOR_W = 0.05e-12
SPICE_VNTOL_V = 1e-6       # ngspice's default, which the decks keep
SECOND_MEASURE_SHARE = 0.01  # device sum against all sources, at a point above 1 nA
SECOND_MEASURE_MIN_A = 1e-9


class MeasureError(Exception):
    """A point that fails a solution check, or a value that can't be used."""


class Unresolved(MeasureError):
    """A solution that passes every check but whose floating nets don't pin its power down."""


@dataclasses.dataclass(frozen=True)
class Terminal:
    device: str   # the device as ngspice names it, e.g. n.xdut.nm0
    current: str  # one of TERMINAL_CURRENTS
    node: str     # the spice node it touches, "0" for ground
    net: str      # the net after resistors are collapsed, for the current balance


@dataclasses.dataclass(frozen=True)
class Circuit:
    """What a deck prints and how its points are read."""

    terminals: tuple
    sources: tuple            # (source name, positive node), e.g. ("vvdd", "vdd")
    vdd_net: str              # the net of the cell's VDD pin
    fixed: tuple = ()         # (net, 0 or 1): nets that logic holds at a rail
    floating: tuple = ()      # nets that no rail holds: checked by their current balance
    source_nets: tuple = ()   # the net each source drives, where it differs from its node's name

    @functools.cached_property
    def power_names(self) -> tuple:
        """(voltage name or None for ground, current name) per terminal, as the values are keyed."""
        return tuple((None if t.node == "0" else f"v({t.node})".lower(), f"@{t.device}[{t.current}]".lower())
                     for t in self.terminals)

    @functools.cached_property
    def by_net(self) -> dict:
        found = {}
        for t in self.terminals:
            found.setdefault(t.net, []).append(t)
        return found

    def source_net(self, index: int) -> str:
        return self.source_nets[index] if self.source_nets else self.sources[index][1]

    def vectors(self) -> list[str]:
        names = dict.fromkeys(f"@{t.device}[{t.current}]" for t in self.terminals)
        names |= dict.fromkeys(f"@{t.device}[{g}]" for t in self.terminals for g in CONDUCTANCES)
        names |= dict.fromkeys(f"v({t.node})" for t in self.terminals if t.node != "0")
        names |= dict.fromkeys(f"v({node})" for _, node in self.sources if node != "0")
        names |= dict.fromkeys(f"i({name})" for name, _ in self.sources)
        return list(names)


def _value(values: dict, name: str) -> float:
    found = values.get(name)
    if found is not None and name.islower():
        return found
    try:
        return values[name.lower()]
    except KeyError:
        raise MeasureError(f"no value for {name}") from None


def voltage_v(values: dict, node: str) -> float:
    return 0.0 if node == "0" else _value(values, f"v({node})")


def current_a(values: dict, terminal: Terminal) -> float:
    return _value(values, f"@{terminal.device}[{terminal.current}]")


def device_power_w(circuit: Circuit, values: dict) -> float:
    """Sum over devices and terminals of V * I (current into the terminal)."""
    try:
        return sum([(0.0 if node is None else values[node]) * values[current] for node, current in circuit.power_names])
    except KeyError:
        # name the missing value
        return sum(voltage_v(values, t.node) * current_a(values, t) for t in circuit.terminals)


def device_powers_w(circuit: Circuit, values: dict) -> dict:
    """The same sum, per device."""
    found = {}
    for t in circuit.terminals:
        found[t.device] = found.get(t.device, 0.0) + voltage_v(values, t.node) * current_a(values, t)
    return found


def source_power_w(circuit: Circuit, values: dict, leave_out: tuple = ()) -> float:
    """Power delivered by the sources. ngspice's branch current flows into the positive node, so a
    source that delivers power has a negative one."""
    return sum(-voltage_v(values, node) * _value(values, f"i({name})")
               for name, node in circuit.sources if name not in leave_out)


def vdd_pin_current_a(circuit: Circuit, values: dict) -> float:
    """IDDQ: the current that leaves the VDD net into the devices, from their own terminal currents."""
    return sum(current_a(values, t) for t in circuit.terminals if t.net == circuit.vdd_net)


def iddq_a(circuit: Circuit, values: dict) -> float:
    """The VDD pin's current, from the devices' power: (power - the sum over the input pins of their
    voltage times the current the devices take from them) / VDD. Read from the terminals on the VDD
    net, or from the VDD source, it would carry the imbalance that Newton leaves at the nets that
    conducting devices hold at a rail, which the power weighs by the few microvolts across those
    devices (NAND3xp33 L with A=B=1, C=0 at -40 C, 0.70 V: the devices take 17.65 pA from VDD and
    the source reads 17.85 pA, while the output net's own currents are 6.95 pA out of balance; the
    devices at VSS take 24.0 pA, and the power gives 24.7 pA)."""
    vdd_index = [index for index in range(len(circuit.sources)) if circuit.source_net(index) == circuit.vdd_net]
    if len(vdd_index) != 1:
        raise MeasureError(f"the VDD net {circuit.vdd_net} has {len(vdd_index)} sources, one is needed")
    vdd_v = voltage_v(values, circuit.sources[vdd_index[0]][1])
    if not vdd_v > 0:
        raise MeasureError(f"the VDD net is at {vdd_v} V")
    inputs_w = sum(voltage_v(values, node) * net_current_a(circuit, values, circuit.source_net(index))
                   for index, (_, node) in enumerate(circuit.sources)
                   if index != vdd_index[0] and node != "0" and circuit.source_net(index) != circuit.vdd_net)
    return (device_power_w(circuit, values) - inputs_w) / vdd_v


def balance_floor_a(currents: list, volts: float) -> float:
    """The least current imbalance the solver can resolve at a node. Each source or drain current
    passes a 1 mOhm internal resistance, whose current is known only to 2 ulp(V) / R for voltages
    of size V: 0.22 pA at 0.7 V. currents: (terminal current name, amperes) at the node."""
    ends = sum(1 for kind, _ in currents if kind in ("ideff", "iseff"))
    return ends * 2 * math.ulp(abs(volts)) / R_INTERNAL_OHM


def settle_floor_a(conductances_s: list, volts: float, reltol: float) -> float:
    """The current imbalance that ngspice's stopping test leaves at a node: each device's current
    moves by (gm + gds) times a settling error of its internal source or drain, each settled to
    reltol * |V| + vntol."""
    return sum(conductances_s) * 2 * (reltol * abs(volts) + SPICE_VNTOL_V)


def _conductance_s(values: dict, device: str) -> float:
    return sum(abs(_value(values, f"@{device}[{name}]")) for name in CONDUCTANCES)


def check_solution(circuit: Circuit, values: dict, vdd_v: float, reltol: float, datum_v: float = 0.0) -> None:
    """A point is used only if every fixed node lies at its rail and every floating net closes KCL.
    datum_v: the voltage (against vss) of the node that was ground when ngspice solved the point;
    its stopping test worked on voltages against that node."""
    by_net = _by_net(circuit)
    for net, level in circuit.fixed:
        rail_v = vdd_v * level
        if not by_net.get(net):
            raise MeasureError(f"fixed net {net} touches no device terminal")
        for t in by_net[net]:
            if abs(voltage_v(values, t.node) - rail_v) > RAIL_SHARE * vdd_v:
                raise MeasureError(f"fixed node {t.node} (net {net}) is at {voltage_v(values, t.node):.6g} V, "
                                   f"more than {RAIL_SHARE:.0%} of VDD from its rail {rail_v:.6g} V")
    for net in circuit.floating:
        touching = _touching(circuit, net, by_net)
        currents = [current_a(values, t) for t in touching]
        residual = abs(sum(currents))
        node_v = max(abs(voltage_v(values, t.node) - datum_v) for t in touching)
        limit = max(KCL_SHARE * sum(map(abs, currents)),
                    balance_floor_a([(t.current, current) for t, current in zip(touching, currents)], vdd_v),
                    settle_floor_a([_conductance_s(values, t.device) for t in touching if t.current in ("ideff", "iseff")],
                                   node_v, reltol))
        if residual > limit:
            raise MeasureError(f"floating net {net}: device currents sum to {residual:.4g} A, "
                               f"over the limit {limit:.4g} A (their sizes sum to {sum(map(abs, currents)):.4g} A)")


def resolution_a(circuit: Circuit, values: dict, datum_v: float) -> float:
    """The least boundary current a run resolves: the largest rounding floor of its floating nets,
    each at the voltage ngspice stored it against the ground of the solve (balance_floor_a). A
    circuit with no floating net resolves every current. The settling floor of check_solution is
    left out: it bounds a current circulating through conducting devices at a node, which reaches
    no boundary."""
    found = 0.0
    by_net = _by_net(circuit)
    for net in circuit.floating:
        touching = _touching(circuit, net, by_net)
        node_v = max(abs(voltage_v(values, t.node) - datum_v) for t in touching)
        found = max(found, balance_floor_a([(t.current, current_a(values, t)) for t in touching], node_v))
    return found


def net_current_a(circuit: Circuit, values: dict, net: str) -> float:
    """The current that flows from a net into the devices' terminals on it."""
    return sum(current_a(values, t) for t in circuit.terminals if t.net == net)


def _by_net(circuit: Circuit) -> dict:
    return circuit.by_net


def _touching(circuit: Circuit, net: str, by_net: dict | None = None) -> list:
    touching = (by_net or _by_net(circuit)).get(net, [])
    if not touching:
        raise MeasureError(f"floating net {net} touches no device terminal")
    return touching


def unresolved_w(circuit: Circuit, values: dict, datum_v: float, reltol: float) -> float:
    """How far the rounding and the settling of the floating nets leave the power uncertain. Each
    net's balance is known to the larger of its rounding floor and its settling floor, both at the
    voltage ngspice stored it against the ground of the solve, and an imbalance moves the power by
    the net's lever (lever_v). A net near the solve's ground is stored and settled finer: at -40 C
    the floating node of NOR2xp33 R with A=B=1 sits 25 mV below VDD, and its solutions with the
    ground at vdd agreed within 0.004 pW where those with the ground at vss spread over 0.07 pW of
    0.29 pW; the node of NOR2xp33 SL, settled to reltol 1e-3 against vss, was left 1.3 pA out of
    32 pA and its power 2.7% high."""
    total_w = 0.0
    by_net, ends = _by_net(circuit), _channel_ends(circuit)
    for net in circuit.floating:
        touching = _touching(circuit, net, by_net)
        node_v = max(abs(voltage_v(values, t.node) - datum_v) for t in touching)
        rounding_a = balance_floor_a([(t.current, current_a(values, t)) for t in touching], node_v)
        settling_a = settle_floor_a([_conductance_s(values, t.device) for t in touching if t.current in ("ideff", "iseff")],
                                    node_v, reltol)
        total_w += max(rounding_a, settling_a) * lever_v(circuit, values, net, ends)
    return total_w


def _channel_ends(circuit: Circuit) -> dict:
    """{device: {ideff or iseff: its terminal}}."""
    ends = {}
    for t in circuit.terminals:
        if t.current in ("ideff", "iseff"):
            ends.setdefault(t.device, {})[t.current] = t
    return ends


def lever_v(circuit: Circuit, values: dict, net: str, ends: dict | None = None) -> float:
    """How much power an imbalance of one ampere at a floating net moves. The imbalance moves the
    node by imbalance / (sum of g), and each channel at the node carries g times that across its own
    voltage, so the power moves by the imbalance times the mean voltage across the channels at the
    node, weighted by their conductance g = gm + gds. Where they conduct nothing, the largest voltage."""
    ends = ends if ends is not None else _channel_ends(circuit)
    weighted, total_s, largest_v = 0.0, 0.0, 0.0
    for device, found in ends.items():
        for kind, other in (("ideff", "iseff"), ("iseff", "ideff")):
            if kind in found and other in found and found[kind].net == net and found[other].net != net:
                across_v = abs(voltage_v(values, found[other].node) - voltage_v(values, found[kind].node))
                conductance_s = _conductance_s(values, device)
                weighted += conductance_s * across_v
                total_s += conductance_s
                largest_v = max(largest_v, across_v)
    return weighted / total_s if total_s > 0 else largest_v


def check_resolved(circuit: Circuit, values: dict, datum_v: float, reltol: float) -> float:
    """A checked solution pins its power down when its floating nets leave it uncertain by at most
    1% or 0.05 pW (unresolved_w). Returns the uncertainty; raises Unresolved when it is larger, so
    that the runner tries the next solver setting, and keeps this solution only if none does better."""
    power_w = device_power_w(circuit, values)
    uncertain_w = unresolved_w(circuit, values, datum_v, reltol)
    allowed_w = max(RESOLVED_SHARE * abs(power_w), RESOLVED_FLOOR_W)
    if uncertain_w > allowed_w:
        raise Unresolved(f"the floating nets' rounding leaves the power uncertain by {uncertain_w:.4g} W, "
                         f"over {allowed_w:.4g} W ({RESOLVED_SHARE:.0%} of {power_w:.4g} W or "
                         f"{RESOLVED_FLOOR_W * 1e12:g} pW)")
    return uncertain_w


PIN_CURRENT_SHARE = 0.01    # the VDD pin's current from the devices against the VDD source's
POWER_IDENTITY_SHARE = 1e-3  # the devices' power against VDD times the currents of the nets held high


def check_pin_currents(circuit: Circuit, values: dict) -> tuple | None:
    """Where the VDD pin's current is above 1 nA, where the source resolves it: the current that the
    devices take from the VDD net equals the VDD source's within 1%, and the devices' power equals
    the sum over the driven nets of their voltage times the current the devices take from them
    (VDD and every input) within 0.1%. Returns the two shares there, None below 1 nA."""
    vdd_a = vdd_pin_current_a(circuit, values)
    if abs(vdd_a) < SECOND_MEASURE_MIN_A:
        return None
    names = [name for index, (name, _) in enumerate(circuit.sources) if circuit.source_net(index) == circuit.vdd_net]
    if len(names) != 1:
        raise MeasureError(f"the VDD net {circuit.vdd_net} has {len(names)} sources, one is needed")
    source_a = -_value(values, f"i({names[0]})")
    pin_share = abs(vdd_a - source_a) / abs(vdd_a)
    if pin_share > PIN_CURRENT_SHARE:
        raise MeasureError(f"the devices take {vdd_a:.6g} A from the VDD net and its source gives {source_a:.6g} A: "
                           f"{pin_share:.2%} apart, over {PIN_CURRENT_SHARE:.0%}")
    devices_w = device_power_w(circuit, values)
    driven_w = sum(voltage_v(values, node) * net_current_a(circuit, values, circuit.source_net(index))
                   for index, (_, node) in enumerate(circuit.sources) if node != "0")
    power_share = abs(devices_w - driven_w) / devices_w
    if power_share > POWER_IDENTITY_SHARE:
        raise MeasureError(f"the devices' power {devices_w:.6g} W and the driven nets' voltage times current "
                           f"{driven_w:.6g} W differ by {power_share:.3%}, over {POWER_IDENTITY_SHARE:.1%}")
    return pin_share, power_share


def second_measure_share(circuit: Circuit, values: dict, leave_out: tuple = ()) -> float:
    """|device sum - power of the sources| / device sum; leave_out names sources left out of the sum."""
    devices = device_power_w(circuit, values)
    if not devices > 0:
        raise MeasureError(f"the devices' power {devices:.6g} W is not above zero")
    return abs(devices - source_power_w(circuit, values, leave_out)) / devices


def check_second_measure(circuit: Circuit, values: dict) -> float | None:
    """Where the leakage current is above 1 nA, the device sum equals the power of all sources within
    1%. Returns their relative difference there, None below 1 nA, where a current read through a
    source is too coarse (0.1 pA steps) to judge by."""
    if abs(vdd_pin_current_a(circuit, values)) < SECOND_MEASURE_MIN_A:
        return None
    share = second_measure_share(circuit, values)
    if share > SECOND_MEASURE_SHARE:
        raise MeasureError(f"device power {device_power_w(circuit, values):.6g} W and source power "
                           f"{source_power_w(circuit, values):.6g} W differ by {share:.2%}, over {SECOND_MEASURE_SHARE:.0%}")
    return share
