"""Liberty: one fragment per cell, flavour and grid point, merged under a header. The writer only
formats numbers it is given; the reader reads back what it wrote, for the benches, and fails on
anything it does not understand.
"""

from __future__ import annotations

import dataclasses
import re


class LibertyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    direction: str                 # input or output
    function: str = ""             # outputs
    capacitance: tuple = ()        # inputs: (capacitance, rise_capacitance, fall_capacitance) in the library unit


@dataclasses.dataclass(frozen=True)
class Current:
    """One state's leakage_current group, in the library's current_unit: into the cell at the VDD
    pin, and into each input pin at its level in the `when`. pg_current (VSS) is what they leave."""

    when: str
    vdd: float
    pins: tuple                    # ((pin, level, value), ...) in the cell's pin order

    @property
    def vss(self) -> float:
        return -(self.vdd + sum(value for _, _, value in self.pins))


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    area: float
    pins: tuple
    leakage: tuple                 # (when, value in leakage_power_unit)
    cell_leakage_power: float
    currents: tuple = ()           # Current per state


def number(value: float) -> str:
    return f"{value:.6g}"


def corner_tag(temp_c: float, vdd_v: float) -> str:
    """25C_0p70V, m40C_0p63V: a signoff corner's name after its process (tt_25C_0p70V)."""
    temp = f"m{-temp_c:g}" if temp_c < 0 else f"{temp_c:g}"
    return f"{temp}C_{vdd_v:.2f}".replace(".", "p") + "V"


def library_name(kit: str, flavour: str, process: str, temp_c: float, vdd_v: float) -> str:
    return f"fathom_leak_{kit}_{flavour}_{process}_{corner_tag(temp_c, vdd_v)}"


def cell_fragment(cell: Cell) -> str:
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};",
             f"    cell_leakage_power : {number(cell.cell_leakage_power)};",
             "    pg_pin (VDD) {", "      pg_type : primary_power;", '      voltage_name : "VDD";', "    }",
             "    pg_pin (VSS) {", "      pg_type : primary_ground;", '      voltage_name : "VSS";', "    }"]
    for when, value in cell.leakage:
        if value < 0:
            raise LibertyError(f"{cell.name}: leakage {value} for {when} is below zero")
        lines += ["    leakage_power () {"] + ([f'      when : "{when}";'] if when else []) + [f"      value : {number(value)};",
                  "      related_pg_pin : VDD;", "    }"]
    for current in cell.currents:
        lines += current_group(cell.name, current)
    for pin in cell.pins:
        lines += [f"    pin ({pin.name}) {{", f"      direction : {pin.direction};",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        if pin.function:
            lines.append(f'      function : "{pin.function}";')
        if pin.capacitance:
            total, rise, fall = pin.capacitance
            lines += [f"      capacitance : {number(total)};", f"      rise_capacitance : {number(rise)};",
                      f"      fall_capacitance : {number(fall)};"]
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines) + "\n"


def current_group(cell: str, current: Current) -> list:
    """Liberty's leakage_current group: currents into the cell are positive, so an input held high
    delivers its gate current (input_high_value, at least 0) and one held low takes it
    (input_low_value, at most 0)."""
    if current.vdd < 0:
        raise LibertyError(f"{cell}: pg_current (VDD) {current.vdd} for {current.when} is below zero")
    lines = ["    leakage_current () {"] + ([f'      when : "{current.when}";'] if current.when else []) + [
             "      pg_current (VDD) {", f"        value : {number(current.vdd)};", "      }",
             "      pg_current (VSS) {", f"        value : {number(current.vss)};", "      }"]
    for pin, level, value in current.pins:
        if value * (1 if level else -1) < 0:
            raise LibertyError(f"{cell}: gate_leakage ({pin}) {value} for {current.when} has the wrong sign for level {level}")
        lines += [f"      gate_leakage ({pin}) {{",
                  f"        {'input_high_value' if level else 'input_low_value'} : {number(value)};", "      }"]
    return lines + ["    }"]


# the temperatures the kit's device models are given for
MODEL_TEMPS_C = (-40.0, 125.0)


def extrapolated(temp_c: float) -> bool:
    """A point outside the device models' temperatures: every figure there, a direct run's included,
    extrapolates the models."""
    return not MODEL_TEMPS_C[0] <= temp_c <= MODEL_TEMPS_C[1]


def library(name: str, header, temp_c: float, vdd_v: float, fragments: list, comment: str) -> str:
    """A whole library: the kit's units (header: kit.LibertyHeader), this grid point's conditions."""
    conditions = f"PVT_{vdd_v:.2f}V_{temp_c:g}C".replace(".", "P").replace("-", "M")
    load_value, load_unit = header.capacitive_load_unit
    beyond = extrapolated(temp_c)
    text = [f"/* {comment} */"]
    if beyond:
        text.append(f"/* {temp_c:g} C lies outside {MODEL_TEMPS_C[0]:g}..{MODEL_TEMPS_C[1]:g} C: an extrapolation of the device models. */")
    text += [f"library ({name}) {{",
             f'  comment : "{comment}{" Extrapolated temperature." if beyond else ""}";',
             "  delay_model : table_lookup;",
             f"  capacitive_load_unit ({load_value:g},{load_unit});",
             f'  current_unit : "{header.current_unit}";',
             f'  leakage_power_unit : "{header.leakage_power_unit}";',
             f'  pulling_resistance_unit : "{header.pulling_resistance_unit}";',
             f'  time_unit : "{header.time_unit}";',
             f'  voltage_unit : "{header.voltage_unit}";',
             f"  voltage_map (VDD, {number(vdd_v)});",
             "  voltage_map (VSS, 0);",
             "  nom_process : 1;",
             f"  nom_temperature : {number(temp_c)};",
             f"  nom_voltage : {number(vdd_v)};",
             f"  operating_conditions ({conditions}) {{",
             "    process : 1;",
             f"    temperature : {number(temp_c)};",
             f"    voltage : {number(vdd_v)};",
             "  }",
             f"  default_operating_conditions : {conditions};",
             "  default_cell_leakage_power : 0;",
             "  input_threshold_pct_rise : 50;",
             "  input_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             "  slew_lower_threshold_pct_rise : 10;",
             "  slew_lower_threshold_pct_fall : 10;",
             "  slew_upper_threshold_pct_rise : 90;",
             "  slew_upper_threshold_pct_fall : 90;"]
    return "\n".join(text) + "\n" + "".join(fragments) + "}\n"


@dataclasses.dataclass
class ReadCell:
    name: str
    cell_leakage_power: float
    leakage: list            # (when, value)
    currents: list = dataclasses.field(default_factory=list)   # ReadCurrent per leakage_current group
    pins: dict = dataclasses.field(default_factory=dict)       # {pin: ReadPin}


@dataclasses.dataclass(frozen=True)
class ReadPin:
    direction: str           # input or output
    function: str = ""       # outputs


@dataclasses.dataclass
class ReadCurrent:
    when: str
    pg: dict                 # {VDD: value, VSS: value}
    gates: dict              # {pin: (input_high_value or input_low_value, value)}


@dataclasses.dataclass
class ReadLibrary:
    name: str
    leakage_power_unit: str
    current_unit: str
    nom_temperature: float
    nom_voltage: float
    cells: dict


_ATTR = r"\s*{name}\s*:\s*\"?([^;\"]+)\"?\s*;"


def _attribute(text: str, name: str, where: str) -> str:
    found = re.search(_ATTR.format(name=name), text)
    if not found:
        raise LibertyError(f"{where}: no {name}")
    return found[1].strip()


def _float(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is not a number") from None


def read(text: str, where: str = "library") -> ReadLibrary:
    """The leakage of a library this module wrote. Anything malformed is a LibertyError."""
    head = re.match(r"\s*(?:/\*.*?\*/\s*)*library\s*\((\w+)\)\s*\{", text, re.S)
    if not head or text.count("{") != text.count("}"):
        raise LibertyError(f"{where}: not a whole library (unbalanced braces or no library group)")
    library = ReadLibrary(head[1], _attribute(text, "leakage_power_unit", where), _attribute(text, "current_unit", where),
                          _float(_attribute(text, "nom_temperature", where), where),
                          _float(_attribute(text, "nom_voltage", where), where), {})
    for match in re.finditer(r"\n  cell \((\w+)\) \{\n(.*?)\n  \}(?=\n)", text, re.S):
        name, body = match[1], match[2]
        here = f"{where}: cell {name}"
        entries = []
        for group in re.finditer(r"leakage_power \(\) \{(.*?)\}", body, re.S):
            entries.append((_when(group[1]), _float(_attribute(group[1], "value", here), here)))
            if _attribute(group[1], "related_pg_pin", here) != "VDD":
                raise LibertyError(f"{here}: a leakage_power group not related to VDD")
        if not entries:
            raise LibertyError(f"{here}: no leakage_power group")
        currents = [read_current(group, here) for group in _groups(body, "leakage_current", here)]
        pins = read_pins(body, here)
        if any(pin.direction == "input" for pin in pins.values()) and \
                any(not when for when in [when for when, _ in entries] + [current.when for current in currents]):
            raise LibertyError(f"{here}: a leakage group gives no when, where the cell has inputs")
        library.cells[name] = ReadCell(name, _float(_attribute(body, "cell_leakage_power", here), here), entries, currents,
                                       pins)
    if not library.cells:
        raise LibertyError(f"{where}: no cell")
    groups = len(re.findall(r"\bcell\s*\(", text))
    if groups != len(library.cells):
        raise LibertyError(f"{where}: {groups} cell groups, of which {len(library.cells)} read")
    return library


def _groups(text: str, kind: str, where: str) -> list:
    """The bodies of each `kind () { ... }` group in text, nested groups included."""
    found = []
    for match in re.finditer(rf"\b{kind}\s*\(\s*\)\s*\{{", text):
        depth, at = 1, match.end()
        while depth:
            if at >= len(text):
                raise LibertyError(f"{where}: a {kind} group does not close")
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            at += 1
        found.append(text[match.end():at - 1])
    return found


def read_pins(body: str, where: str) -> dict:
    """{pin: ReadPin} of a cell's pin groups: each has a direction, input or output, and each output
    a function."""
    pins = {}
    for match in re.finditer(r"\bpin\s*\(\s*(\w+)\s*\)\s*\{([^{}]*)\}", body):
        here = f"{where}: pin {match[1]}"
        direction = _attribute(match[2], "direction", here)
        if direction not in ("input", "output") or match[1] in pins:
            raise LibertyError(f"{here}: direction {direction!r}, or the pin given twice")
        function = _attribute(match[2], "function", here) if direction == "output" else ""
        pins[match[1]] = ReadPin(direction, function)
    if len(pins) != len(re.findall(r"\bpin\s*\(", body)):
        raise LibertyError(f"{where}: a pin group holds a group of its own, which this reader does not read")
    return pins


CURRENT_SUM_SHARE = 1e-5   # six written digits: a group sums to zero within this share of its largest current


def read_current(body: str, where: str) -> ReadCurrent:
    """One leakage_current group: its when, pg_current VDD and VSS, and gate_leakage per pin. A
    missing or garbled value, or a group whose currents do not sum to zero, is an error."""
    when = _when(body)
    here = f"{where}: leakage_current {when!r}"
    pg = {}
    for match in re.finditer(r"pg_current\s*\(\s*(\w+)\s*\)\s*\{([^{}]*)\}", body):
        if match[1] in pg:
            raise LibertyError(f"{here}: pg_current ({match[1]}) twice")
        pg[match[1]] = _float(_attribute(match[2], "value", here), here)
    if sorted(pg) != ["VDD", "VSS"]:
        raise LibertyError(f"{here}: pg_current groups {sorted(pg)}, expected VDD and VSS")
    gates = {}
    for match in re.finditer(r"gate_leakage\s*\(\s*(\w+)\s*\)\s*\{([^{}]*)\}", body):
        values = re.findall(r"(input_high_value|input_low_value)\s*:\s*([^;]+);", match[2])
        if len(values) != 1 or match[1] in gates:
            raise LibertyError(f"{here}: gate_leakage ({match[1]}) needs one input_high_value or input_low_value")
        kind, value = values[0][0], _float(values[0][1].strip(), here)
        if value * (1 if kind == "input_high_value" else -1) < 0:
            raise LibertyError(f"{here}: gate_leakage ({match[1]}) {kind} {value} has the wrong sign")
        gates[match[1]] = (kind, value)
    total = pg["VDD"] + pg["VSS"] + sum(value for _, value in gates.values())
    largest = max([abs(value) for value in pg.values()] + [abs(value) for _, value in gates.values()])
    if abs(total) > CURRENT_SUM_SHARE * largest:
        raise LibertyError(f"{here}: the currents sum to {total:.6g}, not zero")
    return ReadCurrent(when, pg, gates)


def _when(group: str) -> str:
    """A group's `when`, or "" where it has none (a cell with no input)."""
    found = re.findall(r'(?<![\w])when\s*:\s*"([^"]*)"\s*;', group)
    if len(found) > 1:
        raise LibertyError(f"a group gives `when` {len(found)} times")
    return found[0] if found else ""


def parse_when(when: str, pins: list) -> dict:
    """'!A & B & C' -> {A: 0, B: 1, C: 1}; every pin exactly once, else an error. "" (no `when`) is
    the one state of a cell with no input."""
    state = {}
    for term in (when.split("&") if when.strip() else []):
        term = term.strip()
        match = re.fullmatch(r"(!?)\s*([A-Za-z_]\w*)", term)
        if not match or match[2] in state:
            raise LibertyError(f"when {when!r}: term {term!r} does not parse")
        state[match[2]] = 0 if match[1] else 1
    if sorted(state) != sorted(pins):
        raise LibertyError(f"when {when!r} does not name each of the pins {pins} once")
    return state


def leakage_scale_w(unit: str) -> float:
    """Watts per unit of leakage_power_unit."""
    match = re.fullmatch(r"(\d+(?:\.\d+)?)\s*([fpnum]?)W", unit.strip())
    if not match:
        raise LibertyError(f"leakage_power_unit {unit!r} is not understood")
    return float(match[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}[match[2]]


def current_scale_a(unit: str) -> float:
    """Amperes per unit of current_unit."""
    match = re.fullmatch(r"(\d+(?:\.\d+)?)\s*([fpnum]?)A", unit.strip())
    if not match:
        raise LibertyError(f"current_unit {unit!r} is not understood")
    return float(match[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}[match[2]]
