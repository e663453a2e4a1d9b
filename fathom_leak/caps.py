"""Input pin capacitance by charge over swing, C = Q / VDD on the rise and on the fall of a ramp.

Outputs are left unloaded: the charge is the pin's own, gates and wiring, with the Miller charge
of the gates whose output switches. A charge that is missing, not above zero, or still growing at
the end of its window is an error naming the deck; it is never cached and never given a default.
"""

from __future__ import annotations

import dataclasses
import math
from pathlib import Path

from . import cells, logic, spice

# The rise starts after this hold, so the transient begins from the side state's operating point.
RISE_START_PS = 10.0
# Each charge window opens this long before its edge, where the current is only leakage: ngspice's
# `meas integ` loses the first interval of a window that opens exactly on the edge's breakpoint
# (0.1% of the charge of a plain capacitor).
LEAD_PS = 5.0
# The share of a window, at its end, whose charge shows whether the cell has settled.
TAIL_SHARE = 0.10
# The most charge the tail may add; more means the window closes before the cell settles. A cell
# that has settled adds about 1e-7 of its charge there. Where a pin's fall leaves a stack node
# charging through a device in weak inversion (NAND3xp33 B and C, MAJIxp5 B and C), the node creeps
# up with the logarithm of time and adds 3e-4 to 8e-4 in every tail, however long the window: the
# limit sits above that creep and below what a window that closes during the switching adds
# (BUFx8 with settle_ps = 30 to 60: 3e-3 to 4e-2).
SETTLED_SHARE = 2e-3
# Solver settings for the transient's initial operating point: the values config/asap7.toml [spice]
# gives the leakage decks (off stacks at -40 C need the small gmin and pivot tolerances); a settings
# mapping that holds them overrides these. Limits are counts, never seconds.
OP_OPTIONS = {"itl1": 1000, "gmin": 1e-15, "pivtol": 1e-20, "pivrel": 1e-6}
# The deck's supply parameter: each point sets it and resets, so sources, ramp and nodesets follow.
SUPPLY = "supply_v"
# What each point prints: the integral of i(vpin) over each window and over the window's tail, and
# how far short of its stop time the transient ended. A transient that its timepoint count stops
# early still measures: `meas integ` integrates what there is, and gives 0 for a window past the end.
VECTORS = ("q_rise", "q_fall", "q_rise_tail", "q_fall_tail", "short_ps")
PIN_SOURCE = "vpin"
# A transient that ran to its stop time ends on it, to ngspice's rounding of the time axis.
SHORT_PS = 1e-6


class CapError(Exception):
    """A pin with no side state, a bad timing, or a charge that can't be used; names the pin or deck."""


def side_state(netlist, pin: str) -> tuple[dict, str]:
    """The other inputs' values and the output that switches: the first state of the other inputs,
    in binary order, in which toggling `pin` toggles an output."""
    if pin not in netlist.input_pins():
        raise CapError(f"{netlist.cell}: {pin} is not an input pin {list(netlist.input_pins())}")
    for state in logic.states(netlist):
        if state[pin] != 0:
            continue
        low = logic.evaluate(netlist, state)
        high = logic.evaluate(netlist, {**state, pin: 1})
        for output in netlist.output_pins():
            net = netlist.net_of(output)
            if low[net] in (0, 1) and high[net] in (0, 1) and low[net] != high[net]:
                return {other: value for other, value in state.items() if other != pin}, output
    raise CapError(f"{netlist.cell}: no state of the other inputs lets pin {pin} switch an output")


@dataclasses.dataclass(frozen=True)
class Timing:
    """The pin's waveform: rise at RISE_START_PS over ramp_ps, hold, fall settle_ps after the rise
    began, hold; each edge's charge window is settle_ps long and opens LEAD_PS before its edge."""

    ramp_ps: float
    settle_ps: float
    step_ps: float
    timepoints_per_step: float

    def __post_init__(self):
        for name in ("ramp_ps", "settle_ps", "step_ps", "timepoints_per_step"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise CapError(f"{name} = {value!r} is not above zero")
        if self.step_ps > self.ramp_ps / 10:
            raise CapError(f"step_ps = {self.step_ps} resolves the {self.ramp_ps} ps ramp in fewer than 10 steps")
        if self.settle_ps < 2 * (self.ramp_ps + LEAD_PS):
            raise CapError(f"settle_ps = {self.settle_ps} is under twice the {self.ramp_ps} ps ramp and the "
                           f"{LEAD_PS} ps lead: the cell has no time to settle before the next edge")

    @property
    def fall_start_ps(self) -> float:
        return RISE_START_PS + self.settle_ps

    @property
    def stop_ps(self) -> float:
        return self.fall_start_ps + self.settle_ps

    @property
    def timepoints(self) -> int:
        """The most timepoints the transient may accept: its length in steps of step_ps, times
        timepoints_per_step."""
        return math.ceil(self.timepoints_per_step * self.stop_ps / self.step_ps)

    def window_ps(self, edge: str) -> tuple[float, float]:
        start = {"rise": RISE_START_PS, "fall": self.fall_start_ps}[edge] - LEAD_PS
        return start, start + self.settle_ps

    def tail_ps(self, edge: str) -> tuple[float, float]:
        start, stop = self.window_ps(edge)
        return stop - TAIL_SHARE * (stop - start), stop

    def pwl(self) -> str:
        """Time-value pairs of the ramp, times in seconds, the high level the supply parameter. The
        source holds its last value to the end; a corner at the stop time would set a breakpoint
        there, where ngspice has failed with a timestep of 1e-25 s (FAx1 SL pin B, 125 C, 0.63 V)."""
        high, low = f"{{{SUPPLY}-datum_v}}", "{-datum_v}"
        corners = [(0.0, low), (RISE_START_PS, low), (RISE_START_PS + self.ramp_ps, high),
                   (self.fall_start_ps, high), (self.fall_start_ps + self.ramp_ps, low)]
        return " ".join(f"{t_ps * 1e-12:.9g} {level}" for t_ps, level in corners)

    def analysis(self) -> str:
        # ngspice counts the accepted timepoints of a run for `stop after`, from each tran anew
        lines = [f"stop after {self.timepoints}", f"tran {self.step_ps:.9g}p {self.stop_ps:.9g}p"]
        for edge in ("rise", "fall"):
            for vector, (start, stop) in ((f"q_{edge}", self.window_ps(edge)), (f"q_{edge}_tail", self.tail_ps(edge))):
                lines.append(f"meas tran {vector} integ i({PIN_SOURCE}) from={start:.9g}p to={stop:.9g}p")
        lines.append(f"let short_ps = {self.stop_ps:.9g} - time[length(time)-1] * 1e12")
        return "\n".join(lines)


def ramp_deck(netlist_file, cell: str, ports, pin: str, side: dict, points: list, model_card,
              timing: Timing, options: dict, name: str, guesses: dict | None = None,
              attempts: list | None = None) -> tuple[spice.Deck, list]:
    """The pin-capacitance deck of any subcircuit: `ports` in its order, `pin` ramped, `side` pins
    held at 0 or 1; the other ports (outputs) are left unloaded. guesses: {spice node: 0 or 1},
    the nodes' logic levels before the first edge, set as nodesets at each point's VDD."""
    if not points:
        raise CapError(f"{name}: no points to measure")
    if pin not in ports or any(other not in ports for other in side):
        raise CapError(f"{name}: pin {pin} or side pins {sorted(side)} are not ports of {cell} {list(ports)}")
    # ngspice runs in the deck's own folder, so the files it includes are named in full.
    netlist_file, model_card = Path(netlist_file).resolve(), Path(model_card).resolve()
    side_sources = "\n".join(f"Vside_{other.lower()} {other.lower()} 0 dc {_level(level)}" for other, level in side.items())
    nodesets = " ".join(f"v({node})={_level(level)}" for node, level in sorted((guesses or {}).items()))
    side_text = ", ".join(f"{other}={level}" for other, level in side.items()) or "no other inputs"

    def build(chosen, tried):
        """The deck at some points under some solver settings (the project's [spice] attempts):
        the transient's first operating point is what fails at cold corners (FAx1)."""
        blocks = []
        for index, (temp_c, vdd_v) in enumerate(chosen):
            own = None if tried is None else tried[index]
            if own is None:
                blocks.append(spice.point_block(index, [f"option temp = {temp_c}"], timing.analysis(), list(VECTORS),
                                                params={SUPPLY: vdd_v}))
            else:
                blocks.append(spice.point_block(index, [f"option temp = {temp_c}"], timing.analysis(), list(VECTORS),
                                                params={SUPPLY: vdd_v}, attempts=cells.attempt_lines(own),
                                                attempt_params=cells.attempt_params(own, vdd_v)))
        text = spice.render("pin_cap.sp", title=f"{cell} pin {pin}, {side_text}", header=f'.include "{model_card}"',
                            cell_netlist=netlist_file, itl1=options["itl1"], gmin=options["gmin"],
                            pivtol=options["pivtol"], pivrel=options["pivrel"], vdd_v=chosen[0][1],
                            side_sources=side_sources, pin_node=pin.lower(), pin_pwl=timing.pwl(),
                            dut_nodes=" ".join(port.lower() for port in ports), cell=cell,
                            nodesets=f".nodeset {nodesets}" if nodesets else "", points="\n".join(blocks))
        return spice.Deck(name, text, (netlist_file, model_card))
    if attempts is None:
        return build(points, None), list(VECTORS)
    # The pin's charge is a current integrated over time, the same whichever node is ground.
    return cells.staged(build, points, attempts), list(VECTORS)


def _level(level: int) -> str:
    """A logic level as the deck writes it against the ground node: vss or vdd, each less the datum
    (the node that is ground in this attempt, 0 or VDD against vss)."""
    if level not in (0, 1):
        raise CapError(f"logic level {level!r} is not 0 or 1")
    return f"{{{SUPPLY}-datum_v}}" if level else "{-datum_v}"


def cap_deck(netlist_file, netlist, pin: str, points: list, model_card, timing: Timing,
             options: dict | None = None, attempts: list | None = None) -> tuple[spice.Deck, list]:
    """The deck that measures one input pin of a cell over points [(temp_c, vdd_v)]."""
    side, _ = side_state(netlist, pin)
    return ramp_deck(netlist_file, netlist.cell, netlist.ports, pin, side, points, model_card,
                     timing, options or OP_OPTIONS, f"pincap-{netlist.cell}-{pin}",
                     initial_levels(netlist, {**side, pin: 0}), attempts)


def initial_levels(netlist, state: dict) -> dict:
    """{spice node: 0 or 1} of every output port and device terminal whose net logic fixes at a
    rail in `state`, in a deck that instantiates the cell as Xdut; the ports the deck drives are
    left out. Output ports are named apart: the kit's resistors stand between them and the devices."""
    values = logic.evaluate(netlist, state)
    ports = {port.upper(): port.lower() for port in netlist.ports}
    driven = {port.upper() for port in ("VDD", "VSS", *netlist.input_pins())}
    raws = [*netlist.output_pins()]
    raws += [raw for device in netlist.devices for raw in (device.drain, device.gate, device.source, device.bulk)]
    found = {}
    for raw in raws:
        if raw.upper() in driven or values.get(netlist.net_of(raw)) not in (0, 1):
            continue
        found[ports.get(raw.upper(), f"xdut.{raw.lower()}")] = values[netlist.net_of(raw)]
    return found


@dataclasses.dataclass(frozen=True)
class PinCharge:
    """One pin at one point: capacitance per edge, and the share of each edge's charge that its
    window's last 10% added (near zero when the cell settled)."""

    rise_f: float
    fall_f: float
    rise_tail_share: float
    fall_tail_share: float


def read_charge(where: str, values: dict, vdd_v: float) -> PinCharge:
    """Capacitance per edge from one point's printed integrals. i(vpin) flows into the source's
    positive terminal, so the charge delivered to the pin on the rise is the negative of its
    integral, and the charge returned on the fall is the integral itself."""
    found = {}
    for vector in VECTORS:
        if vector not in values:
            raise CapError(f"{where}: no value for {vector}; the deck's meas did not run")
        if not math.isfinite(values[vector]):
            raise CapError(f"{where}: {vector} = {values[vector]} is not finite")
        found[vector] = values[vector]
    if abs(found["short_ps"]) > SHORT_PS:
        raise CapError(f"{where}: the transient ended {found['short_ps']:.6g} ps before its stop time: it reached "
                       f"its count of timepoints (timepoints_per_step)")
    charge_c = {"rise": -found["q_rise"], "fall": found["q_fall"]}
    tails_c = {"rise": -found["q_rise_tail"], "fall": found["q_fall_tail"]}
    for edge, charge in charge_c.items():
        if not charge > 0:
            raise CapError(f"{where}: the {edge} delivers {charge:.6g} C to the pin; a pin's charge must be above zero")
        share = tails_c[edge] / charge
        if abs(share) > SETTLED_SHARE:
            raise CapError(f"{where}: the last {TAIL_SHARE:.0%} of the {edge} window adds {share:.3%} of its charge, "
                           f"over {SETTLED_SHARE:.1%}; the cell has not settled (lengthen settle_ps)")
    return PinCharge(charge_c["rise"] / vdd_v, charge_c["fall"] / vdd_v,
                     tails_c["rise"] / charge_c["rise"], tails_c["fall"] / charge_c["fall"])


def charge_check(vdds: dict):
    """A runner check on one point: its charges are usable, or the point fails and is not cached."""
    def check(deck, point, folder):
        try:
            read_charge(f"{folder / 'deck.sp'}: point {point.index}", point.values, vdds[deck.name][point.index])
        except CapError as error:
            raise spice.SpiceError(str(error)) from None
    return check


def run_charges(runner: spice.Runner, decks: list, points: list, progress=None, failures: dict | None = None) -> list:
    """[[PinCharge per point] per deck]. A run that fails is a CapError naming its deck; where
    failures is given, a deck with a point that no setting gives a usable charge goes there by name,
    with its error, and its place in the answer is None, once every other deck has run."""
    vdds = {deck.name: [vdd_v for _, vdd_v in points] for deck in decks}
    try:
        results = runner.run_all(decks, charge_check(vdds), progress=progress, every=failures is not None)
    except spice.DeckFailures as error:
        failures.update(error.errors)
        results = error.results
    except spice.SpiceError as error:
        raise CapError(str(error)) from error
    found = []
    for deck, run_points in zip(decks, results):
        if run_points is None:
            found.append(None)
            continue
        if len(run_points) != len(points):
            raise CapError(f"{deck.name}: {len(run_points)} points, expected {len(points)}")
        found.append([read_charge(f"{deck.name}: point {point.index}", point.values, vdd_v)
                      for point, vdd_v in zip(run_points, vdds[deck.name])])
    return found


def timing_of(settings: dict) -> Timing:
    try:
        return Timing(float(settings["ramp_ps"]), float(settings["settle_ps"]), float(settings["step_ps"]),
                      float(settings["timepoints_per_step"]))
    except KeyError as error:
        raise CapError(f"capacitance settings give no {error}") from None


def settings_of(config: dict, solver: dict) -> dict:
    """A configuration's [capacitance] timing with the solver's settings; its first_attempts, if it
    gives them, go before the [spice] attempts."""
    settings = dict(config["capacitance"])
    first = settings.pop("first_attempts", [])
    return settings | solver | {"attempts": list(first) + list(config["spice"]["attempts"])}


def pin_decks(netlist_file, netlist, points: list, model_card, settings: dict, pins: list | None = None,
              settle_ps: float | None = None) -> list:
    """One deck per input pin (or per pin of pins); settings hold ramp_ps, settle_ps and step_ps
    (config [capacitance]) and may hold the solver settings of OP_OPTIONS. settle_ps: a window
    other than the settings' own."""
    timing = timing_of(settings)
    options = {key: settings.get(key, value) for key, value in OP_OPTIONS.items()}
    attempts = cells.attempts(settings) if "attempts" in settings else None
    if settle_ps is not None:
        timing = dataclasses.replace(timing, settle_ps=settle_ps)
    return [cap_deck(netlist_file, netlist, pin, points, model_card, timing, options, attempts)[0]
            for pin in (pins or netlist.input_pins())]


def measure_many_pin_charges(runner: spice.Runner, cells_to_run: list, points: list, model_card,
                             settings: dict, progress=None) -> list:
    """Per (netlist_file, netlist) of cells_to_run: {pin: [PinCharge per point]}. The decks of all
    the cells run in one pool, so that a cell with few pins does not leave cores idle. A pin with a
    point that no setting measures within settle_ps (its charge has not settled, or no operating
    point) runs again, at every point, under each of the windows of longer_settle_ps in turn; a pin
    that none of them measures is a CapError naming it."""
    windows = [None] + [float(window) for window in settings.get("longer_settle_ps", [])]
    pending = [(number, pin) for number, (_, netlist) in enumerate(cells_to_run) for pin in netlist.input_pins()]
    found = [{} for _ in cells_to_run]
    for step, window in enumerate(windows):
        decks = [pin_decks(cells_to_run[number][0], cells_to_run[number][1], points, model_card, settings, [pin], window)[0]
                 for number, pin in pending]
        failures = {}
        charges = run_charges(runner, decks, points, progress if step == 0 else None, failures)
        for (number, pin), charge in zip(pending, charges):
            if charge is not None:
                found[number][pin] = charge
        pending = [job for job, charge in zip(pending, charges) if charge is None]
        if not pending:
            break
    if pending:
        number, pin = pending[0]
        raise CapError(f"{cells_to_run[number][1].cell} pin {pin}: no window measures its charge: "
                       f"{next(iter(failures.values()))}")
    return [{pin: cell_found[pin] for pin in netlist.input_pins()} for cell_found, (_, netlist) in zip(found, cells_to_run)]


def measure_pin_charges(runner: spice.Runner, netlist_file, netlist, points: list, model_card,
                        settings: dict) -> dict:
    """{pin: [PinCharge per point]} for every input pin of one cell."""
    return measure_many_pin_charges(runner, [(netlist_file, netlist)], points, model_card, settings)[0]


def as_caps_f(charges: dict) -> dict:
    """{pin: [(rise_f, fall_f) per point]} from {pin: [PinCharge per point]}."""
    return {pin: [(charge.rise_f, charge.fall_f) for charge in found] for pin, found in charges.items()}


def measure_pin_caps(runner: spice.Runner, netlist_file, netlist, points: list, model_card, settings: dict) -> dict:
    """{pin: [(rise_f, fall_f) per point]}: each input's capacitance on the rise and the fall, in farads."""
    return as_caps_f(measure_pin_charges(runner, netlist_file, netlist, points, model_card, settings))


def liberty_caps_ff(rise_f: float, fall_f: float) -> tuple[float, float, float]:
    """(capacitance, rise_capacitance, fall_capacitance) in fF; capacitance is the mean."""
    for name, cap_f in (("rise", rise_f), ("fall", fall_f)):
        if not (math.isfinite(cap_f) and cap_f > 0):
            raise CapError(f"{name} capacitance {cap_f!r} F is not above zero")
    rise_ff, fall_ff = rise_f * 1e15, fall_f * 1e15
    return (rise_ff + fall_ff) / 2, rise_ff, fall_ff
