"""The kit's extracted cell netlist: one cell's subcircuit, its PM_ parasitic subcircuits, its devices.

The kit's .sp holds every cell of a flavour (about 145k lines). It is scanned once per file
(and again only when the file changes) into an index of subcircuit spans; a cell is then parsed
from its own span and the spans of the subcircuits it instantiates.

For switch-level logic and stacks, resistors are collapsed (at picoamperes a few ohms move
nothing): nodes joined by a resistor, through the PM_ subcircuits, are one net. Capacitors are
ignored there; they stay in `text`, which is what ngspice simulates.
"""

from __future__ import annotations

import os

import re
from dataclasses import dataclass, field
from pathlib import Path

RAILS = ("VDD", "VSS")

_MODEL_RE = re.compile(r"^([np])mos_\w+$", re.I)
_NUMBER_RE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)$")
_SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
_DEVICE_PARAMETERS = ("l", "w", "nfin")


class NetlistError(Exception):
    """The cell netlist cannot be read as written; the message names the file and line."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    l_m: float
    nfin: int

    @property
    def polarity(self) -> str:
        return _MODEL_RE.match(self.model).group(1).lower()


@dataclass
class CellNetlist:
    cell: str
    ports: tuple[str, ...]
    text: str
    devices: tuple[Device, ...]
    path: Path
    _net_by_key: dict[str, str] = field(repr=False, default_factory=dict)

    def net_of(self, node: str) -> str:
        """The collapsed net of a node of the cell's own subcircuit (case-insensitive)."""
        try:
            return self._net_by_key[node.lower()]
        except KeyError:
            raise NetlistError(f"{self.path}: node {node!r} is not in cell {self.cell}") from None

    def nets(self) -> list[str]:
        """The collapsed nets that device terminals touch, sorted."""
        return sorted({self.net_of(node) for device in self.devices for node in _terminals(device)})

    def rail_nets(self) -> dict[str, int]:
        """The supply nets and their logic values: VDD 1, VSS 0."""
        return {self.rail_port("VDD"): 1, self.rail_port("VSS"): 0}

    def rail_port(self, rail: str) -> str:
        for port in self.ports:
            if port.upper() == rail:
                return port
        raise NetlistError(f"{self.path}: cell {self.cell} has no {rail} port")

    def input_pins(self) -> tuple[str, ...]:
        """Ports other than the rails whose net touches only gates, in port order."""
        roles = _net_roles(self)
        return tuple(p for p in self.signal_ports() if roles[self.net_of(p)] == {"gate"})

    def output_pins(self) -> tuple[str, ...]:
        """Ports other than the rails whose net touches a source or drain, in port order."""
        roles = _net_roles(self)
        return tuple(p for p in self.signal_ports() if "channel" in roles[self.net_of(p)])

    def signal_ports(self) -> tuple[str, ...]:
        return tuple(p for p in self.ports if p.upper() not in RAILS)


def _terminals(device: Device) -> tuple[str, str, str, str]:
    return (device.drain, device.gate, device.source, device.bulk)


def _net_roles(cell: CellNetlist) -> dict[str, set[str]]:
    roles: dict[str, set[str]] = {}
    for device in cell.devices:
        roles.setdefault(cell.net_of(device.gate), set()).add("gate")
        for node in (device.drain, device.source):
            roles.setdefault(cell.net_of(node), set()).add("channel")
    return roles


@dataclass(frozen=True)
class _Span:
    name: str
    first: int  # index of the .subckt line
    last: int  # index of the .ends line


@dataclass(frozen=True)
class _Index:
    path: Path
    lines: tuple[str, ...]
    spans: dict[str, _Span]  # by lower-case name


_INDEX_CACHE: dict[str, tuple[int, int, _Index]] = {}


def _index(path: Path) -> _Index:
    if not path.is_file():
        raise NetlistError(f"netlist file not found: {path}")
    stat = path.stat()
    key = str(path.resolve())
    cached = _INDEX_CACHE.get(key)
    if cached and cached[:2] == (stat.st_mtime_ns, stat.st_size):
        return cached[2]
    with open(path, encoding="utf-8", errors="strict") as stream:
        lines = tuple(stream.read().splitlines())
    index = _Index(path, lines, _scan_spans(path, lines))
    _INDEX_CACHE[key] = (stat.st_mtime_ns, stat.st_size, index)
    return index


def _scan_spans(path: Path, lines: tuple[str, ...]) -> dict[str, _Span]:
    spans: dict[str, _Span] = {}
    open_at: int | None = None
    name = ""
    for i, line in enumerate(lines):
        word = line[:7].lower()
        if word.startswith(".subckt"):
            if open_at is not None:
                raise NetlistError(f"{path}:{open_at + 1}: .subckt {name} has no .ends "
                                   f"before the next .subckt at line {i + 1}")
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"{path}:{i + 1}: .subckt without a name")
            open_at, name = i, words[1]
        elif word.startswith(".ends"):
            if open_at is None:
                raise NetlistError(f"{path}:{i + 1}: .ends without a .subckt")
            if name.lower() in spans:
                raise NetlistError(f"{path}:{open_at + 1}: .subckt {name} is defined twice")
            spans[name.lower()] = _Span(name, open_at, i)
            open_at = None
    if open_at is not None:
        raise NetlistError(f"{path}:{open_at + 1}: .subckt {name} has no .ends "
                           f"(the file ends at line {len(lines)})")
    return spans


@dataclass(frozen=True)
class _Line:
    number: int  # 1-based, of the first physical line
    first: int  # index of the first physical line
    last: int  # index of the last physical line
    words: tuple[str, ...]  # without $-comments
    comment: str  # the $-comment part, as written


def _logical_lines(index: _Index, span: _Span) -> list[_Line]:
    """The span's statements: `+` continuations joined, `*` comment and blank lines left out."""
    statements: list[list] = []
    for i in range(span.first, span.last + 1):
        text = index.lines[i]
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise NetlistError(f"{index.path}:{i + 1}: continuation line with nothing to continue")
            statements[-1][1] = i
            statements[-1][2] += " " + stripped[1:]
        else:
            statements.append([i, i, stripped])
    return [_split_statement(first, last, text) for first, last, text in statements]


def _split_statement(first: int, last: int, text: str) -> _Line:
    words = text.split()
    for cut, word in enumerate(words):
        if word.startswith("$"):
            return _Line(first + 1, first, last, tuple(words[:cut]), " ".join(words[cut:]))
    return _Line(first + 1, first, last, tuple(words), "")


def _spice_number(text: str) -> float | None:
    match = _NUMBER_RE.match(text)
    if not match:
        return None
    value, letters = float(match.group(1)), match.group(2).lower()
    if not letters:
        return value
    if letters.startswith("meg"):
        return value * 1e6
    if letters[0] in _SCALE:
        return value * _SCALE[letters[0]]
    return None


@dataclass
class _Body:
    ports: tuple[str, ...]
    resistors: list[tuple[str, str]] = field(default_factory=list)
    instances: list[tuple[_Line, str, tuple[str, ...]]] = field(default_factory=list)
    devices: list[tuple[_Line, Device]] = field(default_factory=list)
    nodes: list[str] = field(default_factory=list)  # every node named in an element, as written


def _parse_body(index: _Index, span: _Span) -> _Body:
    lines = _logical_lines(index, span)
    header, statements = lines[0], lines[1:-1]
    if any("=" in word for word in header.words):
        raise NetlistError(f"{index.path}:{header.number}: .subckt {span.name} has parameters, "
                           "which this reader does not handle")
    body = _Body(ports=tuple(header.words[2:]))
    for line in statements:
        _parse_element(index, span, line, body)
    return body


def _parse_element(index: _Index, span: _Span, line: _Line, body: _Body) -> None:
    kind = line.words[0][0].lower()
    where = f"{index.path}:{line.number}"
    # M is the kit's spelling; N is the copy's, where the OSDI model needs device names to start with N.
    if kind in "mn":
        device = _parse_device(where, line)
        body.devices.append((line, device))
        body.nodes.extend(_terminals(device))
    elif kind in "rc":
        _check_two_terminal(where, line)
        body.nodes.extend(line.words[1:3])
        if kind == "r":
            body.resistors.append((line.words[1], line.words[2]))
    elif kind == "x":
        if len(line.words) < 3:
            raise NetlistError(f"{where}: instance {line.words[0]} has no nodes or no subcircuit")
        nodes = tuple(line.words[1:-1])
        body.instances.append((line, line.words[-1], nodes))
        body.nodes.extend(nodes)
    else:
        raise NetlistError(f"{where}: element {line.words[0]} in {span.name} is of a kind "
                           "this reader does not handle (only M, R, C and X)")


def _check_two_terminal(where: str, line: _Line) -> None:
    if len(line.words) != 4:
        raise NetlistError(f"{where}: {line.words[0]} needs two nodes and a value, "
                           f"has {' '.join(line.words[1:])!r}")
    if _spice_number(line.words[3]) is None:
        raise NetlistError(f"{where}: {line.words[0]} value {line.words[3]!r} does not parse")


def _parse_device(where: str, line: _Line) -> Device:
    positional = [w for w in line.words if "=" not in w]
    named = [w for w in line.words if "=" in w]
    if line.words[: len(positional)] != tuple(positional):
        raise NetlistError(f"{where}: device {line.words[0]} has a node or model after its parameters")
    if len(positional) != 6:
        raise NetlistError(f"{where}: device {line.words[0]} has {len(positional) - 2} terminals "
                           "and a model; it needs drain, gate, source, bulk and a model")
    name, drain, gate, source, bulk, model = positional
    if not _MODEL_RE.match(model):
        raise NetlistError(f"{where}: device {name} model {model!r} is not nmos_* or pmos_*")
    parameters = _device_parameters(where, name, named)
    return Device(name=name if name[0] in "nN" else "N" + name, drain=drain, gate=gate, source=source, bulk=bulk, model=model,
                  l_m=_device_length_m(where, name, parameters), nfin=_device_nfin(where, name, parameters))


def _device_parameters(where: str, name: str, named: list[str]) -> dict[str, str]:
    parameters: dict[str, str] = {}
    for word in named:
        key, _, value = word.partition("=")
        key = key.lower()
        if key not in _DEVICE_PARAMETERS:
            # A parameter the stacks would not carry over is refused rather than dropped.
            raise NetlistError(f"{where}: device {name} parameter {key!r} is not one of L, W, nfin")
        if key in parameters:
            raise NetlistError(f"{where}: device {name} gives {key} twice")
        parameters[key] = value
    return parameters


def _device_length_m(where: str, name: str, parameters: dict[str, str]) -> float:
    if "l" not in parameters:
        raise NetlistError(f"{where}: device {name} has no L=")
    l_m = _spice_number(parameters["l"])
    if l_m is None or l_m <= 0:
        raise NetlistError(f"{where}: device {name} L={parameters['l']!r} is not a positive length")
    return l_m


def _device_nfin(where: str, name: str, parameters: dict[str, str]) -> int:
    if "nfin" not in parameters:
        raise NetlistError(f"{where}: device {name} has no nfin=")
    value = _spice_number(parameters["nfin"])
    if value is None or value < 1 or value != int(value):
        raise NetlistError(f"{where}: device {name} nfin={parameters['nfin']!r} is not a whole count")
    return int(value)


class _Union:
    def __init__(self) -> None:
        self.parent: dict[str, str] = {}

    def find(self, key: str) -> str:
        self.parent.setdefault(key, key)
        root = key
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[key] != root:
            self.parent[key], key = root, self.parent[key]
        return root

    def join(self, a: str, b: str) -> None:
        self.parent[self.find(a)] = self.find(b)


def _flatten(index: _Index, span: _Span, body: _Body, outer: dict[str, str], prefix: str,
             union: _Union, used: dict[str, _Span], depth: int = 0) -> None:
    """Join resistor ends of `span` into `union`, keyed by flattened lower-case node names."""
    if depth > 8:
        raise NetlistError(f"{index.path}:{span.first + 1}: subcircuits nest deeper than 8 levels")

    def key(node: str) -> str:
        lower = node.lower()
        if lower in outer:
            return outer[lower]
        return lower if lower == "0" else prefix + lower  # node 0 is global ground in SPICE

    for node in body.nodes:
        union.find(key(node))
    for a, b in body.resistors:
        union.join(key(a), key(b))
    for line, subckt, nodes in body.instances:
        inner_span = index.spans.get(subckt.lower())
        if inner_span is None:
            raise NetlistError(f"{index.path}:{line.number}: instance {line.words[0]} "
                               f"of {subckt}, which is not defined in the file")
        inner = _parse_body(index, inner_span)
        if len(nodes) != len(inner.ports):
            raise NetlistError(f"{index.path}:{line.number}: instance {line.words[0]} has "
                               f"{len(nodes)} nodes, {subckt} has {len(inner.ports)} ports")
        if inner.devices:
            raise NetlistError(f"{index.path}:{inner.devices[0][0].number}: device in "
                               f"subcircuit {subckt}; only the cell's own subcircuit may hold devices")
        used[inner_span.name.lower()] = inner_span
        mapping = {p.lower(): key(n) for p, n in zip(inner.ports, nodes)}
        _flatten(index, inner_span, inner, mapping, f"{prefix}{line.words[0].lower()}/",
                 union, used, depth + 1)


def _net_names(path: Path, cell: str, ports: tuple[str, ...], body: _Body,
               union: _Union) -> dict[str, str]:
    """A name for every node key: the port's name when the group holds one, else the smallest
    cell-level node name of the group (so names are stable from run to run)."""
    groups: dict[str, list[str]] = {}
    for key in union.parent:
        groups.setdefault(union.find(key), []).append(key)
    raw_by_key: dict[str, set[str]] = {}
    for node in body.nodes + list(ports):
        raw_by_key.setdefault(node.lower(), set()).add(node)
    port_by_key = {p.lower(): p for p in ports}
    names: dict[str, str] = {}
    for members in groups.values():
        held = sorted({port_by_key[k] for k in members if k in port_by_key})
        if len(held) > 1:
            raise NetlistError(f"{path}: cell {cell} ports {', '.join(held)} are joined by resistors")
        raw = sorted(r for k in members for r in raw_by_key.get(k, ()))
        name = held[0] if held else (raw[0] if raw else min(members))
        for k in members:
            names[k] = name
    return names


def _device_text(line: _Line, device: Device) -> str:
    kept = [w for w in line.words[6:] if w.partition("=")[0].lower() != "w"]
    words = [device.name, *line.words[1:6], *kept]
    if line.comment:
        words.append(line.comment)
    return " ".join(words)


def _span_text(index: _Index, span: _Span, devices: list[tuple[_Line, Device]]) -> list[str]:
    rewritten = {line.first: (line.last, _device_text(line, device)) for line, device in devices}
    out: list[str] = []
    i = span.first
    while i <= span.last:
        if i in rewritten:
            last, text = rewritten[i]
            out.append(text)
            i = last + 1
        else:
            out.append(index.lines[i])
            i += 1
    return out


def cell_names(path: Path | str) -> list[str]:
    """The cells of a netlist file: its subcircuits that no other instantiates, in the file's order."""
    index = _index(Path(path))
    used = set()
    for span in index.spans.values():
        for line in index.lines[span.first + 1:span.last]:
            if line[:1].lower() in ("x", "+"):
                used |= {word.lower() for word in line.split() if word.lower() in index.spans}
    return [span.name for span in sorted(index.spans.values(), key=lambda span: span.first) if span.name.lower() not in used]


def read_cell(path: Path | str, cell: str) -> CellNetlist:
    path = Path(path)
    index = _index(path)
    span = index.spans.get(cell.lower())
    if span is None:
        raise NetlistError(f"{path}:{len(index.lines)}: cell {cell} not found (read to the end of the file)")
    body = _parse_body(index, span)
    where = f"{path}:{span.first + 1}"
    if not body.devices:
        raise NetlistError(f"{where}: cell {cell} has no devices")
    union = _Union()
    used: dict[str, _Span] = {}
    _flatten(index, span, body, {p.lower(): p.lower() for p in body.ports}, "", union, used)
    for port in body.ports:
        union.find(port.lower())
    text_lines: list[str] = []
    for inner in sorted(used.values(), key=lambda s: s.first):
        text_lines += _span_text(index, inner, []) + [""]
    text_lines += _span_text(index, span, body.devices)
    netlist = CellNetlist(cell=span.name, ports=body.ports, text="\n".join(text_lines) + "\n",
                          devices=tuple(d for _, d in body.devices), path=path,
                          _net_by_key=_net_names(path, cell, body.ports, body, union))
    _check_ports_touch_devices(netlist, where)
    return netlist


def _check_ports_touch_devices(netlist: CellNetlist, where: str) -> None:
    touched = set(netlist.nets())
    for port in netlist.ports:
        if netlist.net_of(port) not in touched:
            raise NetlistError(f"{where}: port {port} of {netlist.cell} reaches no device terminal")


def write_copy(cell_netlist: CellNetlist, folder: Path | str) -> Path:
    """Write folder/CELL.sp: the copied netlist that the decks include."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{cell_netlist.cell}.sp"
    first = f"* {cell_netlist.cell}: written by fathom_leak.netlist from the kit file {cell_netlist.path}\n"
    # the process corners build at once and write the same copy, so none may read one half written
    temporary = target.with_name(f"{target.name}.{os.getpid()}.tmp")
    temporary.write_text(first + cell_netlist.text, encoding="utf-8")
    temporary.replace(target)
    return target
