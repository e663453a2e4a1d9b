"""Switch-level logic of a cell's transistor netlist, its Liberty `function`, and the kit's Verilog.

A device conducts when its gate is at its on-rail (nmos at 1, pmos at 0). A net joined to a
rail through conducting devices takes that rail; one joined to both is an error; one joined
to neither floats (None). Gates may be internal nets (a buffer's second stage, an XOR's
internal node), so evaluation repeats until no net changes.
"""

from __future__ import annotations

import itertools
import re
from pathlib import Path
from typing import Iterable, Mapping

from fathom_leak.netlist import CellNetlist, cell_names, read_cell


class LogicError(Exception):
    """The cell's logic cannot be evaluated or does not match its reference."""


# the most nets on feedback loops whose values held_values tries in every combination
MOST_HELD_NETS = 12


def held_values(netlist: CellNetlist, inputs: Mapping[str, int]) -> list[dict[str, int | None]]:
    """Every way the cell can settle in one input state: the values of all its nets, once for each
    distinct settled solution. The gate nets on feedback loops start at each combination of values
    and the rails then drive the rest; a start that leaves a gate floating is no solution. A cell
    without feedback settles one way (evaluate); a tie cell's cross-coupled pair one way; a latch
    whose loop is closed two ways."""
    looped = set(feedback_nets(netlist))
    gates = sorted({netlist.net_of(device.gate) for device in netlist.devices} & looped)
    if len(gates) > MOST_HELD_NETS:
        raise LogicError(f"{netlist.cell}: {len(gates)} gate nets lie on feedback loops, more than the "
                         f"{MOST_HELD_NETS} whose values are tried")
    found = []
    for bits in itertools.product((0, 1), repeat=len(gates)):
        try:
            values = evaluate(netlist, inputs, dict(zip(gates, bits)))
        except LogicError:
            continue
        if values not in found:
            found.append(values)
    return found


def has_storage(netlist: CellNetlist) -> bool:
    """Whether some input state lets the cell settle two ways; a state in which it settles no way is
    an error naming it."""
    if not feedback_nets(netlist):
        return False
    for inputs in states(netlist):
        found = held_values(netlist, inputs)
        if not found:
            raise LogicError(f"{netlist.cell}: no settled solution in state {_state_text(inputs)}")
        if len(found) > 1:
            return True
    return False


def combinational_cells(path) -> list[str]:
    """The cells of a netlist file that hold no value (has_storage), in the file's order. A cell that
    can't be read or evaluated is an error naming it, never left out."""
    found = []
    for name in cell_names(path):
        try:
            if not has_storage(read_cell(path, name)):
                found.append(name)
        except LogicError:
            raise
        except Exception as error:
            raise LogicError(f"{name}: {type(error).__name__}: {error}") from None
    return found


_FEEDBACK: dict = {}


def _has_feedback(netlist: CellNetlist) -> bool:
    # keyed by the object, which is kept alive with its answer
    kept = _FEEDBACK.get(id(netlist))
    if kept is None or kept[0] is not netlist:
        kept = _FEEDBACK[id(netlist)] = (netlist, bool(feedback_nets(netlist)))
    return kept[1]


def evaluate(netlist: CellNetlist, inputs: Mapping[str, int], start: Mapping[str, int] | None = None) -> dict[str, int | None]:
    """The value of every collapsed net of the cell in one input state. A cell with feedback (a tie
    cell's cross-coupled pair) takes the one way it settles (held_values); one that settles two ways
    holds a value, and one that settles no way can't be evaluated: both are errors. start: values
    some nets take before the rails drive them."""
    if start is None and _has_feedback(netlist):
        found = held_values(netlist, inputs)
        if len(found) != 1:
            raise LogicError(f"{netlist.cell}: settles {len(found)} ways in state {_state_text(inputs)}; "
                             f"a cell without storage settles one way")
        return found[0]
    fixed = _fixed_nets(netlist, inputs)
    channels = [(netlist.net_of(d.drain), netlist.net_of(d.source), netlist.net_of(d.gate),
                 1 if d.polarity == "n" else 0) for d in netlist.devices]
    start = dict(start or {})
    values: dict[str, int | None] = {net: fixed.get(net, start.get(net)) for net in netlist.nets()}
    # Each pass can only settle nets that the previous pass's gates decide; a combinational
    # cell settles within one pass per net. More passes than that is a loop that does not settle.
    # A started net keeps its value until the rails drive it, and must then be driven to it.
    for _ in range(len(values) + 2):
        on = [(a, b) for a, b, gate, on_value in channels if values[gate] == on_value]
        settled = _propagate(fixed, on, values.keys(), netlist, inputs)
        held = {net: start[net] if value is None and net in start else value for net, value in settled.items()}
        if held == values:
            undriven = [net for net in start if settled[net] != start[net]]
            if undriven:
                raise LogicError(f"{netlist.cell}: {', '.join(undriven)} do not hold their start values in state "
                                 f"{_state_text(inputs)}")
            _check_gates_decided(netlist, channels, values, inputs)
            return values
        values = held
    raise LogicError(f"{netlist.cell}: switch-level values do not settle in state {_state_text(inputs)}")


def _fixed_nets(netlist: CellNetlist, inputs: Mapping[str, int]) -> dict[str, int]:
    pins = netlist.input_pins()
    if set(inputs) != set(pins):
        raise LogicError(f"{netlist.cell}: state gives {sorted(inputs)}, the input pins are {list(pins)}")
    fixed: dict[str, int] = {}
    for pin, value in inputs.items():
        if value not in (0, 1):
            raise LogicError(f"{netlist.cell}: input {pin} = {value!r} is not 0 or 1")
        fixed[netlist.net_of(pin)] = value
    for rail, value in netlist.rail_nets().items():
        fixed[netlist.net_of(rail)] = value
    return fixed


def _propagate(fixed: dict[str, int], on: list[tuple[str, str]], nets: Iterable[str],
               netlist: CellNetlist, inputs: Mapping[str, int]) -> dict[str, int | None]:
    """Values after following conducting channels outward from each rail.

    Only the rails drive through channels: input pins touch gates only (netlist.input_pins),
    so an input net never appears in `on`.
    """
    neighbours: dict[str, list[str]] = {}
    for a, b in on:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    reached: dict[str, int] = {}
    for rail_net in netlist.rail_nets():
        rail_net = netlist.net_of(rail_net)
        value = fixed[rail_net]
        stack, seen = [rail_net], {rail_net}
        while stack:
            net = stack.pop()
            if reached.get(net, value) != value:
                _joined_to_both(netlist, net, inputs)
            reached[net] = value
            for other in neighbours.get(net, ()):
                if other in fixed and fixed[other] != value:
                    _joined_to_both(netlist, net, inputs)
                if other not in seen and other not in fixed:  # a rail is a boundary, not a path
                    seen.add(other)
                    stack.append(other)
    return {net: fixed.get(net, reached.get(net)) for net in nets}


def _joined_to_both(netlist: CellNetlist, net: str, inputs: Mapping[str, int]) -> None:
    raise LogicError(f"{netlist.cell}: net {net} is joined to both VDD and VSS "
                     f"in state {_state_text(inputs)}")


def _check_gates_decided(netlist, channels, values, inputs) -> None:
    # A floating gate leaves its device's state unknown: the state has no switch-level value.
    for _, _, gate, _ in channels:
        if values[gate] is None:
            raise LogicError(f"{netlist.cell}: gate net {gate} floats in state {_state_text(inputs)}")


def feedback_nets(netlist: CellNetlist) -> list[str]:
    """The nets of a cell that lie on a feedback loop, sorted; none in a cell without storage. Nets
    joined through a device's channel form a group (the rails apart), and a group leads to each group
    whose channels a net of it gates. A loop among the groups, or a group that gates its own
    channels, holds a value: a cross-coupled pair, a latch's transmission gate with its inverters,
    a keeper."""
    rails = {netlist.net_of(rail) for rail in netlist.rail_nets()}
    group = {net: net for net in netlist.nets()}

    def find(net):
        while group[net] != net:
            group[net] = group[group[net]]
            net = group[net]
        return net
    for device in netlist.devices:
        drain, source = netlist.net_of(device.drain), netlist.net_of(device.source)
        if drain not in rails and source not in rails:
            group[find(drain)] = find(source)
    leads: dict[str, set[str]] = {}
    for device in netlist.devices:
        gate = netlist.net_of(device.gate)
        if gate in rails:
            continue
        for end in (netlist.net_of(device.drain), netlist.net_of(device.source)):
            if end not in rails:
                leads.setdefault(find(gate), set()).add(find(end))

    # groups on a cycle: those from which a walk returns to themselves
    looped = set()
    for start in leads:
        waiting, seen = list(leads[start]), set()
        while waiting:
            here = waiting.pop()
            if here == start:
                looped.add(start)
                break
            if here not in seen:
                seen.add(here)
                waiting += leads.get(here, ())
    return sorted(net for net in netlist.nets() if net not in rails and find(net) in looped)


def states(netlist: CellNetlist) -> list[dict[str, int]]:
    """Every input state in binary order, the first input pin the most significant."""
    return _states(netlist.input_pins())


def _states(pins: tuple[str, ...]) -> list[dict[str, int]]:
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def truth_table(netlist: CellNetlist) -> dict[tuple[int, ...], dict[str, int]]:
    """Output values per input state, keyed by the input bits in input_pins order."""
    outputs = netlist.output_pins()
    table: dict[tuple[int, ...], dict[str, int]] = {}
    for state in states(netlist):
        values = evaluate(netlist, state)
        row = {}
        for pin in outputs:
            value = values[netlist.net_of(pin)]
            if value is None:
                raise LogicError(f"{netlist.cell}: output {pin} floats in state {state_when(state)}")
            row[pin] = value
        table[tuple(state.values())] = row
    return table


def _state_text(inputs: Mapping[str, int]) -> str:
    return state_when(inputs) or "(no inputs)"


def state_when(inputs: Mapping[str, int]) -> str:
    """The Liberty `when` of a state: {A: 0, B: 1} -> "!A & B"."""
    if not inputs:
        return ""      # a cell with no input has one state, written with no `when`
    return " & ".join(pin if value else f"!{pin}" for pin, value in inputs.items())


def liberty_function(netlist: CellNetlist, output: str) -> str:
    """A minimal sum of products of `output` in Liberty syntax."""
    if output not in netlist.output_pins():
        raise LogicError(f"{netlist.cell}: {output} is not an output pin {netlist.output_pins()}")
    pins = netlist.input_pins()
    table = truth_table(netlist)
    ones = [bits for bits, row in table.items() if row[output] == 1]
    return sum_of_products(pins, ones)


def sum_of_products(pins: tuple[str, ...], ones: list[tuple[int, ...]]) -> str:
    """A minimal sum of products over `pins` true exactly on `ones` (Quine-McCluskey)."""
    if not ones:
        return "0"
    if len(ones) == 2 ** len(pins):
        return "1"
    cover = _minimal_cover(_prime_implicants(set(ones)), set(ones))
    terms = [_term_text(pins, cube) for cube in sorted(cover, key=_cube_order)]
    if len(terms) == 1:
        return terms[0]
    return " | ".join(f"({term})" for term in terms)


# A cube is a tuple over the inputs of 0, 1 or None (the input does not appear).


def _prime_implicants(ones: set[tuple[int, ...]]) -> set[tuple]:
    cubes: set[tuple] = set(ones)
    primes: set[tuple] = set()
    while cubes:
        merged: set[tuple] = set()
        used: set[tuple] = set()
        for cube in cubes:
            for i, bit in enumerate(cube):
                partner = cube[:i] + (None if bit is None else 1 - bit,) + cube[i + 1:]
                if bit is not None and partner in cubes:  # the two differ in input i only
                    merged.add(cube[:i] + (None,) + cube[i + 1:])
                    used.update((cube, partner))
        primes |= cubes - used
        cubes = merged
    return primes


def _covers(cube: tuple, bits: tuple[int, ...]) -> bool:
    return all(c is None or c == b for c, b in zip(cube, bits))


def _minimal_cover(primes: set[tuple], ones: set[tuple[int, ...]]) -> list[tuple]:
    """Essential primes, then the fewest further primes (fewest literals on a tie)."""
    covering = {m: [p for p in primes if _covers(p, m)] for m in ones}
    chosen = sorted({found[0] for found in covering.values() if len(found) == 1}, key=_cube_order)
    left = {m for m in ones if not any(_covers(p, m) for p in chosen)}
    rest = sorted(primes - set(chosen), key=_cube_order)
    for size in range(len(rest) + 1):
        candidates = [combo for combo in itertools.combinations(rest, size)
                      if all(any(_covers(p, m) for p in combo) for m in left)]
        if candidates:
            best = min(candidates, key=lambda combo: (sum(_literals(p) for p in combo),
                                                      [_cube_order(p) for p in combo]))
            return chosen + list(best)
    raise LogicError("no cover found for a set of prime implicants")  # cannot happen: primes cover ones


def _literals(cube: tuple) -> int:
    return sum(c is not None for c in cube)


def _cube_order(cube: tuple) -> tuple:
    return (_literals(cube), tuple(2 if c is None else c for c in cube))


def _term_text(pins: tuple[str, ...], cube: tuple) -> str:
    return " & ".join(pin if c else f"!{pin}" for pin, c in zip(pins, cube) if c is not None)


# Liberty: ! and postfix ' invert, ^ xor, & * or a space and, | + or. Verilog: ~ or ! invert,
# & and, ^ xor, | or, with & binding tighter than ^ (Liberty binds ^ tighter than &).
_PRECEDENCE = {"liberty": {"|": 1, "&": 2, "^": 3}, "verilog": {"|": 1, "^": 2, "&": 3}}
_OPERATORS = {
    "liberty": {"!": "!", "'": "'", "&": "&", "*": "&", "|": "|", "+": "|", "^": "^"},
    "verilog": {"~": "!", "!": "!", "&": "&", "|": "|", "^": "^", "1'b0": "0", "1'b1": "1"},
}
_TOKEN_RE = re.compile(r"\s*(1'b[01]|[A-Za-z_][A-Za-z0-9_]*|[01]|[!~&|^()'*+])")


def _tokens(text: str, dialect: str) -> list[str]:
    tokens: list[str] = []
    position, text = 0, text.strip()
    while position < len(text):
        match = _TOKEN_RE.match(text, position)
        if not match:
            raise LogicError(f"{dialect} expression {text!r}: cannot read at {text[position:]!r}")
        raw = match.group(1)
        if raw in ("(", ")", "0", "1") or re.match(r"[A-Za-z_]", raw):
            token = raw
        elif raw in _OPERATORS[dialect]:
            token = _OPERATORS[dialect][raw]
        else:
            raise LogicError(f"{dialect} expression {text!r}: operator {raw!r} is not handled")
        if dialect == "liberty" and tokens and _ends_operand(tokens[-1]) and _starts_operand(token):
            tokens.append("&")  # Liberty reads a space between operands as AND
        tokens.append(token)
        position = match.end()
    return tokens


def _ends_operand(token: str) -> bool:
    return token not in ("!", "&", "|", "^", "(")


def _starts_operand(token: str) -> bool:
    return token not in ("&", "|", "^", ")", "'")


def evaluate_expression(text: str, values: Mapping[str, int], dialect: str = "liberty") -> int:
    """The value of a Boolean expression; every name must be in `values`."""
    tokens = _tokens(text, dialect)
    value, position = _parse_binary(tokens, 0, 1, values, dialect, text)
    if position != len(tokens):
        raise LogicError(f"{dialect} expression {text!r}: unexpected {tokens[position]!r}")
    return value


def _parse_binary(tokens, position, level, values, dialect, text):
    value, position = _parse_unary(tokens, position, values, dialect, text)
    while position < len(tokens) and _PRECEDENCE[dialect].get(tokens[position], 0) >= level:
        operator = tokens[position]
        right, position = _parse_binary(tokens, position + 1, _PRECEDENCE[dialect][operator] + 1,
                                        values, dialect, text)
        value = {"&": value & right, "|": value | right, "^": value ^ right}[operator]
    return value, position


def _parse_unary(tokens, position, values, dialect, text):
    if position >= len(tokens):
        raise LogicError(f"{dialect} expression {text!r} ends early")
    token = tokens[position]
    if token == "!":
        value, position = _parse_unary(tokens, position + 1, values, dialect, text)
        value = 1 - value
    elif token == "(":
        value, position = _parse_binary(tokens, position + 1, 1, values, dialect, text)
        if position >= len(tokens) or tokens[position] != ")":
            raise LogicError(f"{dialect} expression {text!r}: missing ')'")
        position += 1
    elif token in ("0", "1"):
        value, position = int(token), position + 1
    elif re.match(r"[A-Za-z_]", token):
        if token not in values:
            raise LogicError(f"{dialect} expression {text!r}: {token} has no value")
        value, position = values[token], position + 1
    else:
        raise LogicError(f"{dialect} expression {text!r}: unexpected {token!r}")
    while position < len(tokens) and tokens[position] == "'":  # Liberty's postfix invert
        value, position = 1 - value, position + 1
    return value, position


_GATES = {
    "and": lambda xs: int(all(xs)), "or": lambda xs: int(any(xs)),
    "nand": lambda xs: 1 - int(all(xs)), "nor": lambda xs: 1 - int(any(xs)),
    "xor": lambda xs: sum(xs) % 2, "xnor": lambda xs: 1 - sum(xs) % 2,
}


def reference_module(cell: str) -> str:
    """The Verilog module that models a cell: the platform ships only the _R modules, so an
    _L or _SL cell is compared against the _R module of the same base name."""
    match = re.match(r"^(.*_ASAP7_75t_)(R|L|SL)$", cell)
    if not match:
        raise LogicError(f"cell name {cell!r} is not BASE_ASAP7_75t_{{R,L,SL}}")
    return match.group(1) + "R"


def verilog_truth_table(paths: Iterable[Path | str], module: str, inputs: Iterable[str],
                        outputs: Iterable[str]) -> dict[tuple[int, ...], dict[str, int]]:
    """The module's outputs per input state, keyed like truth_table (bits in `inputs` order)."""
    inputs, outputs = tuple(inputs), tuple(outputs)
    source, text = _module_text(paths, module)
    declared_inputs, declared_outputs, drivers = _parse_module(source, module, text)
    if set(declared_inputs) != set(inputs):
        raise LogicError(f"{source}: module {module} inputs {declared_inputs} differ from {list(inputs)}")
    missing = set(outputs) - set(declared_outputs)
    if missing:
        raise LogicError(f"{source}: module {module} has no output {sorted(missing)}")
    return {tuple(state.values()): _simulate(source, module, drivers, state, outputs)
            for state in _states(inputs)}


def _module_text(paths: Iterable[Path | str], module: str) -> tuple[Path, str]:
    found: list[tuple[Path, str]] = []
    pattern = re.compile(rf"\bmodule\s+{re.escape(module)}\b(.*?)\bendmodule\b", re.S)
    paths = [Path(p) for p in paths]
    if not paths:
        raise LogicError(f"no Verilog files given to look for module {module}")
    for path in paths:
        if not path.is_file():
            raise LogicError(f"Verilog file not found: {path}")
        text = _without_comments(path.read_text(encoding="utf-8", errors="replace"))
        found += [(path, match.group(1)) for match in pattern.finditer(text)]
    if not found:
        raise LogicError(f"module {module} not found in {', '.join(str(p) for p in paths)}")
    if len(found) > 1:
        raise LogicError(f"module {module} is defined {len(found)} times: "
                         f"{', '.join(str(p) for p, _ in found)}")
    return found[0]


def _without_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def _parse_module(source: Path, module: str, text: str):
    """Inputs, outputs and the driver of each net: (kind, inputs) for gates, ("assign", expr)."""
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", " ", text, flags=re.S)  # timing only
    statements = [s.strip() for s in text.split(";")]
    if not statements or not re.fullmatch(r"(\(\s*[\w\s,]*\))?", statements[0]):
        raise LogicError(f"{source}: module {module} port list {statements[0][:60]!r} is not handled")
    inputs: list[str] = []
    outputs: list[str] = []
    drivers: dict[str, tuple[str, object]] = {}
    for statement in statements[1:]:
        if statement:
            _parse_statement(source, module, statement, inputs, outputs, drivers)
    return inputs, outputs, drivers


def _parse_statement(source, module, statement, inputs, outputs, drivers) -> None:
    words = statement.split(None, 1)
    keyword = words[0]
    rest = words[1] if len(words) > 1 else ""
    if keyword in ("input", "output", "wire"):
        names = [n.strip() for n in rest.split(",")]
        if not all(re.fullmatch(r"[A-Za-z_]\w*", n) for n in names):
            raise LogicError(f"{source}: module {module}: declaration {statement!r} is not handled")
        {"input": inputs, "output": outputs, "wire": []}[keyword].extend(names)
    elif keyword == "assign":
        target, equals, expression = rest.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", target.strip()):
            raise LogicError(f"{source}: module {module}: {statement!r} is not handled")
        _drive(source, module, drivers, target.strip(), ("assign", expression.strip()))
    elif keyword in _GATES or keyword in ("not", "buf"):
        _parse_gate(source, module, keyword, rest, drivers, statement)
    else:
        raise LogicError(f"{source}: module {module}: construct {keyword!r} in {statement!r} is not handled")


def _parse_gate(source, module, kind, rest, drivers, statement) -> None:
    match = re.fullmatch(r"(?:[A-Za-z_]\w*\s*)?\(([^()]*)\)", rest.strip())
    if not match:
        raise LogicError(f"{source}: module {module}: gate {statement!r} is not handled")
    terminals = [t.strip() for t in match.group(1).split(",")]
    # a gate's inputs may be constants: a tie cell's buf (H, 1'b1)
    if not all(re.fullmatch(r"[A-Za-z_]\w*", t) for t in terminals[:1]) or len(terminals) < 2 or \
            not all(re.fullmatch(r"[A-Za-z_]\w*|1'b[01]", t) for t in terminals[1:]):
        raise LogicError(f"{source}: module {module}: gate {statement!r} is not handled")
    if kind in ("not", "buf"):  # outputs first, the one input last
        for target in terminals[:-1]:
            _drive(source, module, drivers, target, (kind, (terminals[-1],)))
    else:
        _drive(source, module, drivers, terminals[0], (kind, tuple(terminals[1:])))


def _drive(source, module, drivers, target, driver) -> None:
    if target in drivers:
        raise LogicError(f"{source}: module {module}: net {target} has two drivers")
    drivers[target] = driver


def _simulate(source, module, drivers, state, outputs) -> dict[str, int]:
    values: dict[str, int] = dict(state)

    def value_of(net: str, depth: int = 0) -> int:
        if net in values:
            return values[net]
        if net in ("1'b0", "1'b1"):
            return int(net[-1])
        if net not in drivers:
            raise LogicError(f"{source}: module {module}: net {net} is read but never driven")
        if depth > len(drivers):
            raise LogicError(f"{source}: module {module}: net {net} is in a loop")
        kind, operands = drivers[net]
        if kind == "assign":
            names = set(re.findall(r"[A-Za-z_]\w*", re.sub(r"1'b[01]", " ", operands)))
            result = evaluate_expression(operands, {n: value_of(n, depth + 1) for n in names}, "verilog")
        else:
            inputs = [value_of(n, depth + 1) for n in operands]
            result = {"not": lambda xs: 1 - xs[0], "buf": lambda xs: xs[0], **_GATES}[kind](inputs)
        values[net] = result
        return result

    return {pin: value_of(pin) for pin in outputs}
