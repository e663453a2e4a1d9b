"""Our leakage against the kit's shipped NLDM tables.

The kit's Liberty is read as a reference only: its values are used to form error figures, and
nothing else from it is written anywhere. For each written entry of our library (each `when`, and
`cell_leakage_power`), error_pct = (ours - kit) / kit * 100, signed. Per flavour: the median of
|error_pct| over the entries of that flavour's library, and the signed median.

The kit writes, per state, one leakage_power group related to VDD and one related to VSS (the VSS
ones hold 0); the VDD ones are taken. Its `when` is a product of literals over input and output
pins, "(A * !B * C * !Y)": the input literals are the state, and each output literal must agree
with our library's `function` for that output in that state. The kit writes no
`cell_leakage_power` attribute; its leakage_power group related to VDD without a `when` is its
figure for the cell as a whole, and our `cell_leakage_power` is compared against it (or against a
`cell_leakage_power` attribute, where a kit file gives one instead).

Anything not understood is a KitCompareError: a cell in no kit file or in two, a kit table that
does not parse, a state missing from the kit's table, two kit entries for one state.
"""

from __future__ import annotations

import dataclasses
import gzip
import math
import re
import statistics
import tomllib
from pathlib import Path

from . import build, kit as kit_module, liberty, logic, provenance

KIT_GROUPS = ("SIMPLE", "INVBUF", "AO", "OA", "SEQ")
MEDIAN_BOUND_PCT = 40.0          # the spec row kit.median_error_pct: at most 40 in every flavour
CORNER = ("tt", 25.0, 0.7)       # process, temperature (C), VDD (V): the kit's one tt point
# the kit's tables at each process corner: tt 25 C 0.7 V, ff 0 C 0.77 V, ss 100 C 0.63 V
CORNERS = {"tt": CORNER, "ff": ("ff", 0.0, 0.77), "ss": ("ss", 100.0, 0.63)}
CELL_ENTRY = "cell_leakage_power"


class KitCompareError(Exception):
    pass


class Impossible(KitCompareError):
    """A kit `when` names an output level that our function never gives with its inputs."""


@dataclasses.dataclass(frozen=True)
class OurCell:
    """What the comparison needs of one of our cells: its input pins and its outputs' functions."""
    name: str
    inputs: tuple
    functions: dict                  # output pin -> Liberty function


@dataclasses.dataclass(frozen=True)
class KitCell:
    name: str
    source: Path
    leakage_pw: dict                 # state (sorted tuple of (pin, 0|1)) -> pW
    cell_leakage_pw: float
    impossible: tuple = ()           # the `when` of entries for an output level the cell never gives


@dataclasses.dataclass(frozen=True)
class Entry:
    cell: str
    flavour: str
    entry: str                       # our `when`, or cell_leakage_power
    ours_pw: float
    kit_pw: float

    @property
    def error_pct(self) -> float:
        return error_pct(self.ours_pw, self.kit_pw)

    def describe(self) -> str:
        return (f"{self.cell} [{self.entry}] ours {self.ours_pw:.4f} pW, kit {self.kit_pw:.4f} pW, "
                f"error {self.error_pct:+.2f}%")


def error_pct(ours_pw: float, kit_pw: float) -> float:
    """(ours - kit) / kit * 100, signed."""
    if not kit_pw > 0 or not math.isfinite(kit_pw):
        raise KitCompareError(f"a kit leakage of {kit_pw} pW is not above zero")
    return (ours_pw - kit_pw) / kit_pw * 100


def state_key(state: dict) -> tuple:
    return tuple(sorted(state.items()))


_GROUP_RE = re.compile(r"(\w+)\s*\(([^)]*)\)\s*\{")
_ATTRIBUTE_RE = re.compile(r"(\w+)\s*:\s*(\"[^\"]*\"|[^;]*?)\s*;")
_BRACE_RE = re.compile(r"[{}]")


def _without_comments(text: str) -> str:
    return re.sub(r"/\*.*?\*/", " ", text, flags=re.S)


def _group_end(text: str, start: int, where: str) -> int:
    """The index of the brace that closes the group whose body starts at `start`."""
    depth = 1
    for brace in _BRACE_RE.finditer(text, start):
        depth += 1 if brace[0] == "{" else -1
        if depth == 0:
            return brace.start()
    raise KitCompareError(f"{where}: a group is not closed")


def top_groups(body: str, where: str) -> tuple:
    """(groups, attributes) at the top level of a group's body: groups as (kind, argument, body),
    attributes as (name, value) with quotes removed; nested groups are left out of the attributes."""
    groups, rest, position = [], [], 0
    while True:
        found = _GROUP_RE.search(body, position)
        if not found:
            rest.append(body[position:])
            break
        rest.append(body[position:found.start()])
        end = _group_end(body, found.end(), where)
        groups.append((found[1], found[2].strip().strip('"'), body[found.end():end]))
        position = end + 1
    flat = "".join(rest)
    if "}" in flat:
        raise KitCompareError(f"{where}: a closing brace without its group")
    attributes = [(name, value.strip('"').strip()) for name, value in _ATTRIBUTE_RE.findall(flat)]
    return groups, attributes


def _one(attributes: list, name: str, where: str, required: bool = True):
    values = [value for key, value in attributes if key == name]
    if len(values) > 1:
        raise KitCompareError(f"{where}: {name} is given {len(values)} times")
    if not values:
        if required:
            raise KitCompareError(f"{where}: no {name}")
        return None
    return values[0]


def _pins(body: str, where: str) -> tuple:
    """(inputs, outputs, functions) of a cell's pin groups."""
    groups, _ = top_groups(body, where)
    inputs, outputs, functions = [], [], {}
    for kind, name, pin_body in groups:
        if kind != "pin":
            continue
        _, attributes = top_groups(pin_body, f"{where}: pin {name}")
        direction = _one(attributes, "direction", f"{where}: pin {name}")
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            outputs.append(name)
            function = _one(attributes, "function", f"{where}: pin {name}", required=False)
            if function:
                functions[name] = function
        else:
            raise KitCompareError(f"{where}: pin {name} has direction {direction!r}")
    return tuple(inputs), tuple(outputs), functions


def our_cells(text: str, where: str) -> dict:
    """Each cell of our library: its input pins and its outputs' functions."""
    groups, _ = top_groups(_without_comments(text), where)
    if len(groups) != 1 or groups[0][0] != "library":
        raise KitCompareError(f"{where}: not one library group")
    cells = {}
    for kind, name, body in top_groups(groups[0][2], where)[0]:
        if kind == "cell":
            inputs, _, functions = _pins(body, f"{where}: cell {name}")
            cells[name] = OurCell(name, inputs, functions)
    return cells


def kit_library_paths(flow_home: Path, flavour: str, process: str) -> list:
    """The kit's NLDM files of a flavour and process, one per group (SIMPLE, INVBUF, AO, OA, SEQ).
    Names that resolve to one file count as one; a group without a file is an error."""
    folder = Path(flow_home) / "platforms" / "asap7" / "lib" / "NLDM"
    tag = kit_module.liberty_tag(flavour)
    paths = []
    for group in KIT_GROUPS:
        pattern = f"asap7sc7p5t_{group}_{tag}_{process.upper()}_*.lib"
        found = sorted(folder.glob(pattern)) + sorted(folder.glob(pattern + ".gz"))
        if not found:
            raise KitCompareError(f"no kit library {folder / pattern}(.gz)")
        seen = set()
        for path in found:
            if path.resolve() not in seen:
                seen.add(path.resolve())
                paths.append(path)
    return paths


# a cell group's first line; anchored by hand (_line_starts), since an anchored pattern is tried at
# every position of the kit's 20 MB files
_CELL_LINE_RE = re.compile(r"cell[ \t]*\([ \t]*\"?(\w+)\"?[ \t]*\)[ \t]*\{")


def _line_starts(text: str, match) -> bool:
    return not text[text.rfind("\n", 0, match.start()) + 1:match.start()].strip(" \t")


def _open_text(path: Path):
    opener = gzip.open if path.name.endswith(".gz") else open
    return opener(path, "rt", encoding="utf-8")


def kit_cell_texts(paths: list, names: set, may_lack: set = frozenset()) -> dict:
    """name -> (path, header text, cell body) for each wanted cell; each must be in exactly one cell
    group of the files, or in none where may_lack names it. The header is the file's text before
    its first cell group."""
    found = {name: [] for name in names}
    headers = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise KitCompareError(f"kit library not found: {path}")
        with _open_text(path) as stream:
            text = stream.read()
        starts = [match for match in _CELL_LINE_RE.finditer(text) if _line_starts(text, match)]
        headers[path] = text[:starts[0].start()] if starts else text
        for match in starts:
            if match[1] not in names:
                continue
            depth, place = 1, match.end()
            while depth > 0:
                place = min((found_at for found_at in (text.find("{", place), text.find("}", place)) if found_at >= 0),
                            default=-1)
                if place < 0:
                    raise KitCompareError(f"{path}: cell {match[1]} is not closed")
                depth += 1 if text[place] == "{" else -1
                place += 1
            found[match[1]].append((path, text[match.end():place - 1]))
    texts = {}
    for name, places in sorted(found.items()):
        if not places and name in may_lack:
            continue
        if len(places) != 1:
            where = ", ".join(str(path) for path, _ in places) or "none of " + ", ".join(map(str, paths))
            raise KitCompareError(f"cell {name} is in {len(places)} kit cell groups ({where}); exactly one is needed")
        path, text = places[0]
        texts[name] = (path, headers[path], text)
    return texts


def kit_header(path: Path, header_text: str) -> tuple:
    """(pW per unit of the file's leakage_power_unit, nom_temperature, nom_voltage)."""
    try:
        header = kit_module.read_liberty_header(path)
    except kit_module.KitError as error:
        raise KitCompareError(str(error)) from None
    try:
        scale_pw = liberty.leakage_scale_w(header.leakage_power_unit) / 1e-12
    except liberty.LibertyError as error:
        raise KitCompareError(f"{path}: {error}") from None
    temps = re.findall(r"^\s*nom_temperature\s*:\s*([^;]+);", _without_comments(header_text), flags=re.M)
    if len(temps) != 1:
        raise KitCompareError(f"{path}: {len(temps)} nom_temperature attributes in the header, not one")
    return scale_pw, _number(temps[0].strip(), f"{path}: nom_temperature"), header.nom_voltage_v


def _number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise KitCompareError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise KitCompareError(f"{where}: {text!r} is not a finite number")
    return value


def kit_state(when: str, ours: OurCell, outputs: tuple, where: str) -> dict:
    """The input state of a kit `when` such as "(A * !B * !Y)"; each output literal is checked
    against our function for that output."""
    product = when.strip()
    if product.startswith("(") and product.endswith(")"):
        product = product[1:-1]
    literals = {}
    for term in product.split("*"):
        match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", term)
        if not match or match[2] in literals:
            raise KitCompareError(f"{where}: when {when!r} does not parse at {term.strip()!r}")
        literals[match[2]] = 0 if match[1] else 1
    state = {pin: value for pin, value in literals.items() if pin in ours.inputs}
    if sorted(state) != sorted(ours.inputs):
        raise KitCompareError(f"{where}: when {when!r} does not name each input pin {list(ours.inputs)} once")
    for pin, value in literals.items():
        if pin in ours.inputs:
            continue
        if pin not in outputs:
            raise KitCompareError(f"{where}: when {when!r} names {pin}, which is no pin of the cell")
        if pin not in ours.functions:
            raise KitCompareError(f"{where}: when {when!r} names output {pin}, for which our library has no function")
        try:
            expected = logic.evaluate_expression(ours.functions[pin], state)
        except logic.LogicError as error:
            raise KitCompareError(f"{where}: our function of {pin}: {error}") from None
        if expected != value:
            raise Impossible(f"{where}: when {when!r} has {pin}={value}, where our function "
                             f"{ours.functions[pin]!r} gives {expected}")
    return state


def kit_cell(name: str, source: Path, body: str, scale_pw: float, ours: OurCell) -> KitCell:
    """The kit's leakage table of one cell, in pW, keyed by input state. In a cell with no input, an
    entry for an output level that its function never gives describes no state: it is kept out and
    named (impossible); in any other cell it is an error."""
    where = f"{source}: cell {name}"
    body = _without_comments(body)
    inputs, outputs, _ = _pins(body, where)
    if sorted(inputs) != sorted(ours.inputs):
        raise KitCompareError(f"{where}: the kit's input pins {list(inputs)} are not ours {list(ours.inputs)}")
    groups, attributes = top_groups(body, where)
    leakage_pw, cell_values_pw, impossible = {}, [], []
    attribute = _one(attributes, CELL_ENTRY, where, required=False)
    if attribute is not None:
        cell_values_pw.append(_kit_value_pw(attribute, scale_pw, f"{where}: {CELL_ENTRY}"))
    for kind, _, group_body in groups:
        if kind != "leakage_power":
            continue
        _, group = top_groups(group_body, where)
        related = _one(group, "related_pg_pin", f"{where}: leakage_power")
        when = _one(group, "when", f"{where}: leakage_power", required=False)
        here = f"{where}: leakage_power {when or '(no when)'}"
        value = _one(group, "value", here)
        if related == "VSS":
            continue
        if related != "VDD":
            raise KitCompareError(f"{here}: related_pg_pin {related!r} is neither VDD nor VSS")
        value_pw = _kit_value_pw(value, scale_pw, here)
        if when is None:
            cell_values_pw.append(value_pw)
            continue
        try:
            key = state_key(kit_state(when, ours, outputs, where))
        except Impossible:
            # the kit's TIEHIx1 writes an entry for !H beside one for H, one value each
            if ours.inputs:
                raise
            impossible.append(when)
            continue
        if key in leakage_pw:
            raise KitCompareError(f"{where}: two kit entries for the state of {when!r}")
        leakage_pw[key] = value_pw
    if not leakage_pw:
        raise KitCompareError(f"{where}: no leakage_power group with a when related to VDD")
    # The kit's FF tables give some cells both, with one value (FAx1_ASAP7_75t_R: 145.43 twice).
    if not cell_values_pw or len(set(cell_values_pw)) != 1:
        raise KitCompareError(f"{where}: {len(cell_values_pw)} cell-level leakage figures (a {CELL_ENTRY} "
                              "attribute or a leakage_power group without when, related to VDD), "
                              f"{sorted(set(cell_values_pw))}; one value is needed")
    return KitCell(name, source, leakage_pw, cell_values_pw[0], tuple(impossible))


def _kit_value_pw(text: str, scale_pw: float, where: str) -> float:
    value_pw = _number(text, where) * scale_pw
    if not value_pw > 0:
        raise KitCompareError(f"{where}: value {text} is not above zero; no error can be taken against it")
    return value_pw


def read_kit_cells(kit_paths: list, ours: dict, temp_c: float, vdd_v: float) -> dict:
    """name -> KitCell for each of our cells, from whichever kit file holds it; the file's
    nom_temperature and nom_voltage must be the given ones. A cell with no output (a DECAP cell)
    has no timing, and the kit ships no table for it: such a cell may be absent, and is then left
    out of the answer."""
    cells = {}
    no_output = {name for name, cell in ours.items() if not cell.functions}
    for name, (path, header_text, body) in kit_cell_texts(kit_paths, set(ours), no_output).items():
        scale_pw, kit_temp_c, kit_vdd_v = kit_header(path, header_text)
        if abs(kit_temp_c - temp_c) > 1e-9 or abs(kit_vdd_v - vdd_v) > 1e-9:
            raise KitCompareError(f"{path}: nom_temperature/nom_voltage {kit_temp_c:g}/{kit_vdd_v:g} are not "
                                  f"our library's {temp_c:g}/{vdd_v:g}")
        cells[name] = kit_cell(name, path, body, scale_pw, ours[name])
    return cells


_NAME_RE = re.compile(r"fathom_leak_[a-z0-9]+_([A-Z]+)_([a-z]+)_")


def compare_library(path: Path, kit_paths: list, without_table: list | None = None, impossible: list | None = None) -> list:
    """One Entry per written leakage entry of our library (each `when`, then cell_leakage_power).
    The cells the kit has no table for are added to without_table, where given, and compared with
    nothing; the kit's entries for states a cell never reaches go to impossible, as (cell, when)."""
    path = Path(path)
    if not path.is_file():
        raise KitCompareError(f"library not found: {path}")
    text = path.read_text()
    try:
        library = liberty.read(text, str(path))
    except liberty.LibertyError as error:
        raise KitCompareError(str(error)) from None
    match = _NAME_RE.match(library.name)
    if not match:
        raise KitCompareError(f"{path}: library {library.name} names no flavour and process")
    flavour = match[1]
    scale_pw = liberty.leakage_scale_w(library.leakage_power_unit) / 1e-12
    ours = our_cells(text, str(path))
    if sorted(ours) != sorted(library.cells):
        raise KitCompareError(f"{path}: cells {sorted(ours)} are not those with leakage {sorted(library.cells)}")
    kit_cells = read_kit_cells(kit_paths, ours, library.nom_temperature, library.nom_voltage)
    entries = []
    for cell in library.cells.values():
        if cell.name not in kit_cells:
            if without_table is not None:
                without_table.append(cell.name)
            continue
        kit, seen = kit_cells[cell.name], set()
        if impossible is not None:
            impossible += [(cell.name, when) for when in kit.impossible]
        for when, value in cell.leakage:
            try:
                key = state_key(liberty.parse_when(when, list(ours[cell.name].inputs)))
            except liberty.LibertyError as error:
                raise KitCompareError(f"{path}: cell {cell.name}: {error}") from None
            if key in seen:
                raise KitCompareError(f"{path}: cell {cell.name}: state {when!r} is written twice in our library")
            seen.add(key)
            if key not in kit.leakage_pw:
                raise KitCompareError(f"{path}: cell {cell.name}: state {when!r} is missing from the kit's table "
                                      f"in {kit.source}")
            entries.append(Entry(cell.name, flavour, when, value * scale_pw, kit.leakage_pw[key]))
        entries.append(Entry(cell.name, flavour, CELL_ENTRY, cell.cell_leakage_power * scale_pw, kit.cell_leakage_pw))
    return entries


def library_paths(lib_folder: Path, corner: tuple = CORNER) -> list:
    """Our libraries at one of the kit's points (tt 25 C 0.7 V unless given), one per flavour; a
    missing one is an error."""
    process, temp_c, vdd_v = corner
    paths = [Path(lib_folder) / f"{liberty.library_name('asap7', flavour, process, temp_c, vdd_v)}.lib"
             for flavour in kit_module.FLAVOURS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise KitCompareError(f"no library {', '.join(missing)}")
    return paths


def compare(paths: list, flow_home: Path | None = None, without_table: list | None = None, impossible: list | None = None) -> list:
    """Entries of every library, each against the kit files of its flavour and process; the cells
    the kit has no table for go to without_table, and the kit's entries for states a cell never
    reaches to impossible, where given."""
    flow_home = Path(flow_home) if flow_home else kit_module.load_kit().flow_home
    entries = []
    for path in paths:
        if not Path(path).is_file():
            raise KitCompareError(f"library not found: {path}")
        head = re.search(r"^library\s*\((\w+)\)", Path(path).read_text(), flags=re.M)
        match = _NAME_RE.match(head[1]) if head else None
        if not match:
            raise KitCompareError(f"{path}: the library's name names no flavour and process")
        entries += compare_library(path, kit_library_paths(flow_home, match[1], match[2]), without_table, impossible)
    if not entries:
        raise KitCompareError("no leakage entry was compared")
    return entries


def median(values: list) -> float:
    if not values:
        raise KitCompareError("the median of no values")
    return statistics.median(values)


def flavour_medians_pct(entries: list) -> dict:
    """flavour -> (median of |error_pct|, median of error_pct), in the kit's flavour order."""
    flavours = [f for f in kit_module.FLAVOURS if any(e.flavour == f for e in entries)]
    flavours += sorted({e.flavour for e in entries} - set(flavours))
    figures = {}
    for flavour in flavours:
        errors = [e.error_pct for e in entries if e.flavour == flavour]
        figures[flavour] = (median([abs(error) for error in errors]), median(errors))
    return figures


def median_error_pct(entries: list) -> float:
    """The spec row's figure: the worst flavour's median |error_pct|."""
    return max(abs_pct for abs_pct, _ in flavour_medians_pct(entries).values())


def within_bound(entries: list) -> bool:
    return median_error_pct(entries) <= MEDIAN_BOUND_PCT


def worst_entries(entries: list, count: int = 5) -> list:
    """The entries of largest |error_pct|, largest first; ties keep the order they are given in."""
    return sorted(entries, key=lambda entry: -abs(entry.error_pct))[:count]


def _shown(path: Path, root: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(root.resolve()))
    except ValueError:
        return str(path)


def corner_label(corner: tuple) -> str:
    process, temp_c, vdd_v = corner
    return f"{process}, {temp_c:g} C, {vdd_v:g} V"


def markdown(entries: list, paths: list, root: Path, command: str, others: list = ()) -> str:
    """The report: per flavour and cell at tt 25 C 0.7 V; others: [(corner, entries, paths)] at
    the kit's other points, per flavour and cell as well."""
    lines = ["# Kit: our leakage against the kit's NLDM tables", "",
             f"Written by `{command}` at commit {provenance.commit_of(root)}, from",
             ", ".join(f"`{_shown(path, root)}`" for path in [*paths, *(p for _, _, found in others for p in found)]) + ".",
             "The kit's NLDM tables (" + "; ".join(corner_label(corner) for corner in [CORNER, *(c for c, _, _ in others)])
             + ") are read as a reference only; only the errors below are",
             "taken from them. Error = (ours - kit) / kit, signed, per written entry (each `when` and",
             f"`cell_leakage_power`); the bound is a median \\|error\\| of at most {MEDIAN_BOUND_PCT:g}% per flavour.", ""]
    if others:
        lines += ["| corner | flavour | entries | median \\|error\\| (%) | signed median (%) |", "|---|---|---|---|---|"]
        for corner, found in [(CORNER, entries), *((c, e) for c, e, _ in others)]:
            for flavour, (abs_pct, signed_pct) in flavour_medians_pct(found).items():
                count = sum(1 for e in found if e.flavour == flavour)
                lines.append(f"| {corner_label(corner)} | {flavour} | {count} | {abs_pct:.1f} | {signed_pct:+.1f} |")
        lines += [""]
        for corner, found in [(CORNER, entries), *((c, e) for c, e, _ in others)]:
            below = sum(1 for e in found if e.error_pct < 0)
            lines.append(f"At {corner_label(corner)}, {below} of {len(found)} entries read below the kit's.")
        lines += ["", "The bias moves with the corner: the signed medians above differ by flavour and corner, and no one",
                  "offset carries them from tt to ff and ss.", "", f"## {corner_label(CORNER)}", ""]
    lines += _tables(entries)
    for corner, found, _ in others:
        lines += [f"## {corner_label(corner)}", ""] + _tables(found)
    return "\n".join(lines)


def _tables(entries: list) -> list:
    lines = ["| flavour | entries | median \\|error\\| (%) | signed median (%) | worst (%) | within the bound |",
             "|---|---|---|---|---|---|"]
    for flavour, (abs_pct, signed_pct) in flavour_medians_pct(entries).items():
        mine = [e for e in entries if e.flavour == flavour]
        lines.append(f"| {flavour} | {len(mine)} | {abs_pct:.1f} | {signed_pct:+.1f} | "
                     f"{worst_entries(mine, 1)[0].error_pct:+.1f} | {'yes' if abs_pct <= MEDIAN_BOUND_PCT else 'no'} |")
    lines += ["", "| cell | entries | median \\|error\\| (%) | signed median (%) | worst (%) | worst entry |",
              "|---|---|---|---|---|---|"]
    for cell in dict.fromkeys(e.cell for e in entries):
        mine = [e for e in entries if e.cell == cell]
        worst = worst_entries(mine, 1)[0]
        lines.append(f"| {cell} | {len(mine)} | {median([abs(e.error_pct) for e in mine]):.1f} | "
                     f"{median([e.error_pct for e in mine]):+.1f} | {worst.error_pct:+.1f} | `{worst.entry}` |")
    lines.append("")
    return lines


def write_report(paths: list, out_path: Path, flow_home: Path | None = None,
                 command: str = "make kit-report (python -m fathom_leak.cli kit-report)", others: list = ()) -> Path:
    """reports/kit.md: per flavour and cell, the median and worst error against the kit, signed;
    others: [(corner, paths)] at the kit's other points."""
    out_path = Path(out_path)
    root = Path(__file__).resolve().parent.parent
    entries = compare(paths, flow_home)
    text = markdown(entries, paths, root, command, [(corner, compare(found, flow_home), found) for corner, found in others])
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


def listed_entries(root: Path, lib_folder: Path, fragment_folder: Path, flow_home: Path | None = None) -> tuple:
    """(problems, entries of the listed cells, listed cells with no fit) of the left-out list at tt
    25 C 0.7 V. Each cell the list leaves out there is compared as if it were written, from the
    fragment that `make` wrote from its fits; the state bench, not this one, decides whether such a
    cell now meets its bound. A cell with a stack that no setting solves has no fit and no fragment,
    and is compared with nothing."""
    from . import leftout
    process, temp_c, vdd_v = CORNER
    corner = f"{process}_{liberty.corner_tag(temp_c, vdd_v)}"
    entries = leftout.read(root / "signoff" / "left-out")
    kit = kit_module.load_kit()
    config = tomllib.loads((root / "config" / "asap7.toml").read_text())
    problems = leftout.check_pending(entries, (root / "signoff" / "pending").read_text(), build.sample_cells(config, kit))
    expected, present, found = set(), set(), []
    unsolved = build.read_unsolved(Path(root) / "build", process)
    for flavour in config["flavours"]:
        path = Path(lib_folder) / f"{liberty.library_name('asap7', flavour, process, temp_c, vdd_v)}.lib"
        if not path.is_file():
            raise KitCompareError(f"library not found: {path}")
        present |= set(liberty.read(path.read_text(), str(path)).cells)
        names = build.cell_names(config, kit, flavour)
        expected |= set(names)
        fragments = [Path(fragment_folder) / flavour / liberty.corner_tag(temp_c, vdd_v) / f"{cell}.lib"
                     for cell in names if leftout.listed(entries, cell, corner) and cell not in unsolved]
        if not fragments:
            continue
        for fragment in fragments:
            if not fragment.is_file():
                raise KitCompareError(f"the fragment {fragment} of a listed cell does not exist: run make first")
        header = kit_module.read_liberty_header(kit.nldm_header_path(flavour, process))
        name = liberty.library_name("asap7", flavour, process, temp_c, vdd_v)
        listed_path = Path(fragment_folder) / f"{name}.listed.lib"
        listed_path.write_text(liberty.library(name, header, temp_c, vdd_v, [f.read_text() for f in fragments],
                                               "listed cells, as if written"))
        found += compare([listed_path], flow_home)
    problems += leftout.check_written({corner: expected}, {corner: present}, entries)
    return problems, found, sorted(set(unsolved) & expected)
