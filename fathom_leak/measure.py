"""Leakage from one DC operating point, and the checks a point must pass before it is used
(architecture section 4).

Leakage power is the power dissipated in the devices: the sum over devices and terminals of
V * I, with each terminal current read from the device's own operating point (`ideff`, `igtot`,
`iseff`, `isub`: currents into the drain, gate, source and bulk), which the model computes at full
precision. The second measure is the power delivered by all sources, the supply and every input
driver; the two agree by Tellegen's theorem up to the quantisation of currents read through sources.
"""

from __future__ import annotations

import dataclasses
import math

# Currents into the drain, gate, source and bulk terminal, as the BSIM-CMG operating point names them.
TERMINAL_CURRENTS = ("ideff", "igtot", "iseff", "isub")
# The model card's internal source and drain resistances (rsgeo, rdgeo) in ohms. A current through
# them is known only to ulp(V) / R, which sets the floor of the current balance at a floating node.
R_INTERNAL_OHM = 1e-3
RAIL_SHARE = 0.10          # a fixed node lies within 10% of VDD of its rail
# A floating node's currents sum to under 0.1% of the sum of their sizes, or under what ngspice can
# resolve there, whichever is larger. ngspice calls a point converged when each node voltage has
# settled to RELTOL * |V| + VNTOL; at a node held only by subthreshold currents (a stack node between
# off devices, or a node that an NMOS lifts towards VDD - VT) a voltage step dV moves the currents by
# up to dV / (kT/q) of themselves, and each device current hangs on two such voltages. Measured: on NAND3xp33 SL stacks such nodes near 0.6 V closed
# to 2.7% of their currents, on an all-off NMOS stack at 125 C to 0.16% of the largest; tighter
# reltol made ngspice fail to converge. A transient-op leftover (30-45% out, design review B1) stays
# far outside either limit.
KCL_SHARE = 1e-3
SPICE_RELTOL = 1e-3        # ngspice's defaults, which the decks keep
SPICE_VNTOL_V = 1e-6
BOLTZMANN_OVER_Q = 8.617333262e-5   # V/K
SECOND_MEASURE_SHARE = 0.01  # device sum against all sources, at a point above 1 nA
SECOND_MEASURE_MIN_A = 1e-9


class MeasureError(Exception):
    """A point that fails a solution check, or a value that can't be used."""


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

    def vectors(self) -> list[str]:
        names = dict.fromkeys(f"@{t.device}[{t.current}]" for t in self.terminals)
        names |= dict.fromkeys(f"v({t.node})" for t in self.terminals if t.node != "0")
        names |= dict.fromkeys(f"v({node})" for _, node in self.sources if node != "0")
        names |= dict.fromkeys(f"i({name})" for name, _ in self.sources)
        return list(names)


def _value(values: dict, name: str) -> float:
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


def balance_floor_a(currents_nodes: list) -> float:
    """The least current imbalance the solver can resolve at a node: each source or drain current
    passes a 1 mOhm resistance, so it is known to 2 ulp(V) / R (both ends rounded)."""
    return sum(2 * math.ulp(abs(volts)) / R_INTERNAL_OHM for kind, volts in currents_nodes if kind in ("ideff", "iseff"))


def settle_floor_a(currents: list, volts: float, temp_c: float) -> float:
    """The current imbalance that ngspice's convergence test leaves at a subthreshold-held node."""
    # Each device current hangs on two settled voltages, its internal source and drain nodes.
    thermal_v = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    return sum(map(abs, currents)) * 2 * (SPICE_RELTOL * abs(volts) + SPICE_VNTOL_V) / thermal_v


def check_solution(circuit: Circuit, values: dict, vdd_v: float, temp_c: float) -> None:
    """A point is used only if every fixed node lies at its rail and every floating net closes KCL."""
    for net, level in circuit.fixed:
        rail_v = vdd_v * level
        for t in circuit.terminals:
            if t.net == net and abs(voltage_v(values, t.node) - rail_v) > RAIL_SHARE * vdd_v:
                raise MeasureError(f"fixed node {t.node} (net {net}) is at {voltage_v(values, t.node):.6g} V, "
                                   f"more than {RAIL_SHARE:.0%} of VDD from its rail {rail_v:.6g} V")
    for net in circuit.floating:
        touching = [t for t in circuit.terminals if t.net == net]
        if not touching:
            raise MeasureError(f"floating net {net} touches no device terminal")
        currents = [current_a(values, t) for t in touching]
        residual = abs(sum(currents))
        node_v = max(abs(voltage_v(values, t.node)) for t in touching)
        limit = max(KCL_SHARE * sum(map(abs, currents)),
                    balance_floor_a([(t.current, voltage_v(values, t.node)) for t in touching]),
                    settle_floor_a(currents, node_v, temp_c))
        if residual > limit:
            raise MeasureError(f"floating net {net}: device currents sum to {residual:.4g} A, "
                               f"over the limit {limit:.4g} A (their sizes sum to {sum(map(abs, currents)):.4g} A)")


def check_second_measure(circuit: Circuit, values: dict) -> float | None:
    """Where the leakage current is above 1 nA, the device sum equals the power of all sources within
    1%. Returns their relative difference there, None below 1 nA."""
    if abs(vdd_pin_current_a(circuit, values)) < SECOND_MEASURE_MIN_A:
        return None
    devices, sources = device_power_w(circuit, values), source_power_w(circuit, values)
    share = abs(devices - sources) / abs(devices)
    if share > SECOND_MEASURE_SHARE:
        raise MeasureError(f"device power {devices:.6g} W and source power {sources:.6g} W differ by {share:.2%}, "
                           f"over {SECOND_MEASURE_SHARE:.0%}")
    return share
