"""Whether the kit's tables were made at other conditions than their headers say: the kit's headers
read for the conditions they state, and the temperature shift and, apart, the VDD shift that bring
our direct runs' signed median error to zero at each corner and flavour."""

from __future__ import annotations

import dataclasses
import gzip
import math
import re
import statistics
from pathlib import Path

from . import Finding, StudyError
from .. import build as build_module, cells, kit as kit_module, kit_compare, liberty, validate

NAME = "conditions"
QUESTION = ("Were the kit's tables made at other conditions than their headers say: does one temperature "
            "or VDD shift from the header's point explain every corner?")

HEADER_GROUPS = ("SIMPLE", "INVBUF", "AO", "OA")
PROCESSES = ("tt", "ff", "ss")

# the fits, in the order they run: every flavour at tt and R at every corner first
FITS = [("tt", "R"), ("tt", "L"), ("tt", "SL"), ("ff", "R"), ("ss", "R"), ("ff", "L"), ("ff", "SL"), ("ss", "L"), ("ss", "SL")]

# the search: first steps, how far from the header's point, when to stop
FIRST_STEP = {"temp": 10.0, "vdd": 0.05}
SHIFT_LIMIT = {"temp": 60.0, "vdd": 0.25}
RESOLUTION = {"temp": 0.05, "vdd": 0.0005}
TOLERANCE_PCT = 1.0
MOST_EVALUATIONS = 6

# the verdict: one shift within these spreads, each corner's median |error| after it at most this
SPREAD = {"temp": 5.0, "vdd": 0.03}
AFTER_ABS_PCT = 10.0

# beyond this the device models are carried past their temperature range
MODEL_TEMP_MAX_C = 125.0

UNITS = {"temp": "C", "vdd": "V"}


@dataclasses.dataclass(frozen=True)
class HeaderConditions:
    """The conditions a kit file's header states."""

    path: Path
    writer: str                  # the generator comment, or ""
    nom_process: float
    nom_temperature_c: float
    nom_voltage_v: float
    vdd_map_v: float
    operating: tuple             # (name, process, temperature, voltage) of each operating_conditions group
    default_operating: str
    derating: tuple              # (name, value) of each k_ attribute
    leakage_density: str         # default_leakage_power_density, or ""
    model_notes: tuple           # comments naming a simulator, a model or conditions


_SIMULATOR_RE = re.compile(r"(?i)spectre|hspice|eldo|ngspice|bsim|model card|\.pm\b|\bsimulat|temperature|corner")


def _number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{where}: {text!r} is not a finite number")
    return value


def _only(found: list, name: str, where: str) -> str:
    if len(found) != 1:
        raise StudyError(f"{where}: {len(found)} {name} attributes in the header, not one")
    return found[0].strip().strip('"')


def read_header_conditions(text: str, path: Path) -> HeaderConditions:
    """The stated conditions of a header (a file's text before its first cell group)."""
    where = str(path)
    comments = re.findall(r"/\*(.*?)\*/", text, flags=re.S)
    plain = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    if not re.search(r"^\s*library\s*\(", plain, flags=re.M):
        raise StudyError(f"{where}: no library group in the header")

    def attribute(name: str) -> list:
        return re.findall(rf"^\s*{name}\s*:\s*([^;]+);", plain, flags=re.M)

    writers = [" ".join(c.split()) for c in comments if "written by" in c.lower()]
    operating = []
    for name, body in re.findall(r"operating_conditions\s*\(\s*\"?([^)\"]*)\"?\s*\)\s*\{([^}]*)\}", plain):
        values = dict(re.findall(r"(\w+)\s*:\s*([^;]+);", body))
        here = f"{where}: operating_conditions {name}"
        operating.append((name.strip(), *(_number(_only([values[key]] if key in values else [], key, here), f"{here}: {key}")
                                          for key in ("process", "temperature", "voltage"))))
    vdd_maps = re.findall(r"^\s*voltage_map\s*\(\s*VDD\s*,\s*([^)]+)\)", plain, flags=re.M)
    defaults = attribute("default_operating_conditions")
    density = attribute("default_leakage_power_density")
    return HeaderConditions(
        path=Path(path),
        writer=writers[0] if writers else "",
        nom_process=_number(_only(attribute("nom_process"), "nom_process", where), f"{where}: nom_process"),
        nom_temperature_c=_number(_only(attribute("nom_temperature"), "nom_temperature", where), f"{where}: nom_temperature"),
        nom_voltage_v=_number(_only(attribute("nom_voltage"), "nom_voltage", where), f"{where}: nom_voltage"),
        vdd_map_v=_number(_only(vdd_maps, "voltage_map (VDD)", where), f"{where}: voltage_map (VDD)"),
        operating=tuple(operating),
        default_operating=_only(defaults, "default_operating_conditions", where) if defaults else "",
        derating=tuple((name, value.strip()) for name, value in re.findall(r"^\s*(k_\w+)\s*:\s*([^;]+);", plain, flags=re.M)),
        leakage_density=density[0].strip() if density else "",
        model_notes=tuple(" ".join(c.split()) for c in comments if _SIMULATOR_RE.search(c) and "written by" not in c.lower()),
    )


def header_text(path: Path) -> str:
    """A kit file's text before its first cell group."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"kit library not found: {path}")
    opener = gzip.open if path.name.endswith(".gz") else open
    lines = []
    with opener(path, "rt", encoding="utf-8") as stream:
        for line in stream:
            if re.match(r"^\s*cell\s*\(", line):
                return "".join(lines)
            lines.append(line)
    raise StudyError(f"{path}: no cell group")


def header_disagreements(header: HeaderConditions, temp_c: float, vdd_v: float) -> list:
    """What in a header departs from a plain statement of one point (temp_c, vdd_v): anything
    found here would be a reason to read the tables at other conditions."""
    found = []
    if header.nom_temperature_c != temp_c or header.nom_voltage_v != vdd_v or header.vdd_map_v != vdd_v:
        found.append(f"nominal {header.nom_temperature_c:g} C, {header.nom_voltage_v:g} V, VDD map {header.vdd_map_v:g} V")
    if header.nom_process != 1:
        found.append(f"nom_process {header.nom_process:g}")
    if len(header.operating) != 1:
        found.append(f"{len(header.operating)} operating_conditions groups")
    for name, process, temperature, voltage in header.operating:
        if (process, temperature, voltage) != (header.nom_process, temp_c, vdd_v):
            found.append(f"operating_conditions {name}: {process:g}, {temperature:g} C, {voltage:g} V")
    if header.operating and header.default_operating != header.operating[0][0]:
        found.append(f"default_operating_conditions {header.default_operating!r}")
    found += [f"{name} : {value}" for name, value in header.derating]
    if header.leakage_density:
        found.append(f"default_leakage_power_density : {header.leakage_density}")
    found += [f"comment: {note}" for note in header.model_notes]
    return found


def header_files(flow_home: Path, flavour: str, process: str) -> list:
    """The kit's SIMPLE, INVBUF, AO and OA files of a flavour and process."""
    paths = kit_compare.kit_library_paths(flow_home, flavour, process)
    return [path for path in paths if any(f"_{group}_" in path.name for group in HEADER_GROUPS)]


def signed_median_pct(errors: list) -> float:
    if not errors:
        raise StudyError("the median of no errors")
    return statistics.median(errors)


def abs_median_pct(errors: list) -> float:
    if not errors:
        raise StudyError("the median of no errors")
    return statistics.median(abs(error) for error in errors)


def _log_ratio(median_pct: float) -> float:
    """log(1 + median): near linear in a shift, since leakage is near exponential in both."""
    if not median_pct > -100:
        raise StudyError(f"a signed median of {median_pct}% leaves no power")
    return math.log1p(median_pct / 100)


def next_shift(history: list, step: float, limit: float, tolerance_pct: float = TOLERANCE_PCT,
               resolution: float = 0.0):
    """The next shift to run, or None when the search is done. history: [(shift, signed median %)].
    A bracket is narrowed by regula falsi on log(1 + median); without one the two nearest points are
    extended by a secant, and one point alone steps by `step` towards the zero (leakage rises with
    both temperature and VDD). Shifts stay within +-limit; a search that reaches the limit on the
    same side is done without a zero (see best_shift)."""
    if not history:
        return 0.0
    for shift, median_pct in history:
        if not math.isfinite(shift) or not math.isfinite(median_pct):
            raise StudyError(f"a search point ({shift}, {median_pct}) is not finite")
    if any(abs(median_pct) <= tolerance_pct for _, median_pct in history):
        return None
    points = sorted({shift: _log_ratio(median_pct) for shift, median_pct in history}.items())
    for (low, g_low), (high, g_high) in zip(points, points[1:]):
        if g_low * g_high < 0:
            if high - low <= resolution:
                return None
            return low - g_low * (high - low) / (g_high - g_low)
    if len(points) == 1:
        shift, g = points[0]
        wanted = shift - math.copysign(step, g)
    else:
        (a, g_a), (b, g_b) = sorted(points, key=lambda point: abs(point[1]))[:2]
        if g_a == g_b:
            raise StudyError(f"the signed median does not move between shifts {a:g} and {b:g}")
        wanted = a - g_a * (b - a) / (g_b - g_a)
        # a secant that turns back, or leaps, is replaced by a step beyond the nearest point
        direction = 1.0 if -g_a * (g_b - g_a) / (b - a) > 0 else -1.0
        if (wanted - a) * direction <= 0 or abs(wanted - a) > 4 * abs(b - a) + step:
            wanted = a + direction * max(step, abs(b - a))
    wanted = max(-limit, min(limit, wanted))
    if any(abs(wanted - shift) <= resolution for shift, _ in points):
        return None
    return wanted


def best_shift(history: list, tolerance_pct: float = TOLERANCE_PCT) -> tuple:
    """(shift, signed median %, found): the point of least |signed median|; found when it is within
    the tolerance. Of two equally near, the smaller shift."""
    if not history:
        raise StudyError("a search with no point")
    shift, median_pct = min(history, key=lambda point: (abs(point[1]), abs(point[0])))
    return shift, median_pct, abs(median_pct) <= tolerance_pct


@dataclasses.dataclass
class Fit:
    process: str
    flavour: str
    kind: str                    # temp or vdd
    shift: float
    signed_pct: float            # signed median at the shift
    abs_pct: float               # median |error| at the shift
    found: bool
    evaluations: int


def spread(values: list) -> float:
    if not values:
        raise StudyError("the spread of no values")
    return max(values) - min(values)


def kind_verdict(fits: list, kind: str) -> str:
    """supported: every fit found its zero, the shifts lie within SPREAD and every median |error|
    after the shift is at most AFTER_ABS_PCT; ruled out: a fit found no zero within the limit, the
    spread is wider or a median |error| is larger."""
    mine = [fit for fit in fits if fit.kind == kind]
    if not mine:
        raise StudyError(f"no {kind} fit")
    if not all(fit.found for fit in mine):
        return "ruled out"
    if spread([fit.shift for fit in mine]) > SPREAD[kind] or max(fit.abs_pct for fit in mine) > AFTER_ABS_PCT:
        return "ruled out"
    return "supported"


def verdict(fits: list) -> str:
    kinds = [kind_verdict(fits, kind) for kind in ("temp", "vdd")]
    return "supported" if "supported" in kinds else "ruled out"


def entry_errors_pct(models: list, direct: list, kit_cells: dict, point: int) -> list:
    """(ours - kit) / kit * 100 of every state and each cell's mean, as kit_compare pairs them; ours
    from the direct runs at one point."""
    errors = []
    for model, states in zip(models, direct):
        kit = kit_cells[model.cell]
        powers_pw = [points[point].device_power_w * 1e12 for points in states]
        for state, power_pw in zip(model.states, powers_pw):
            key = kit_compare.state_key(state)
            if key not in kit.leakage_pw:
                raise StudyError(f"{model.cell}: state {state} is missing from the kit's table in {kit.source}")
            errors.append(kit_compare.error_pct(power_pw, kit.leakage_pw[key]))
        errors.append(kit_compare.error_pct(sum(powers_pw) / len(powers_pw), kit.cell_leakage_pw))
    return errors


class Corner:
    """One flavour at one process corner: its written cells, the kit's tables of them, and direct
    runs of every state at any (T, VDD)."""

    def __init__(self, root: Path, build: Path, process: str, flavour: str):
        self.process, self.flavour = process, flavour
        _, self.temp_c, self.vdd_v = kit_compare.CORNERS[process]
        self.project = build_module.Project(validate.config_path_for(root, process), build)
        library = Path(build) / "lib" / f"{liberty.library_name('asap7', flavour, process, self.temp_c, self.vdd_v)}.lib"
        if not library.is_file():
            raise StudyError(f"library not found: {library}")
        ours = kit_compare.our_cells(library.read_text(), str(library))
        self.kit_paths = kit_compare.kit_library_paths(self.project.kit.flow_home, flavour, process)
        texts = kit_compare.kit_cell_texts(self.kit_paths, set(ours))
        self.kit_cells, self.cell_comments = {}, []
        for name, (path, head, body) in texts.items():
            scale_pw, kit_temp_c, kit_vdd_v = kit_compare.kit_header(path, head)
            if (kit_temp_c, kit_vdd_v) != (self.temp_c, self.vdd_v):
                raise StudyError(f"{path}: nom_temperature/nom_voltage {kit_temp_c:g}/{kit_vdd_v:g} are not "
                                 f"the corner's {self.temp_c:g}/{self.vdd_v:g}")
            self.kit_cells[name] = kit_compare.kit_cell(name, path, body, scale_pw, ours[name])
            self.cell_comments += [f"{name}: {' '.join(c.split())}" for c in re.findall(r"/\*(.*?)\*/", body, flags=re.S)]
        work = Path(build) / "kit_bias" / NAME
        self.netlists = [validate.fresh_netlist(self.project.kit, flavour, name, work) for name in ours]
        self.models = [cells.cell_model(net, flavour) for net, _ in self.netlists]
        self.evaluated = {}

    def errors_at(self, points: list) -> dict:
        """{(temp_c, vdd_v): [error %]} from direct runs of every state at the points."""
        wanted = [point for point in dict.fromkeys(points) if point not in self.evaluated]
        if wanted:
            project, jobs = self.project, []
            for model, (net, path) in zip(self.models, self.netlists):
                runs = cells.run_stacks(project.runner, cells.stack_points_for(model, wanted), project.header_text,
                                        project.settings, project.reltols)
                jobs.append((net, path, model.states, cells.floating_guesses_per_point(model, runs, len(wanted))))
            direct = cells.run_direct_many(project.runner, jobs, wanted, project.header_text, project.settings,
                                           project.reltols)
            for index, point in enumerate(wanted):
                self.evaluated[point] = entry_errors_pct(self.models, direct, self.kit_cells, index)
        return {point: self.evaluated[point] for point in points}

    def point(self, kind: str, shift: float) -> tuple:
        if kind == "temp":
            return (round(self.temp_c + shift, 4), self.vdd_v)
        return (self.temp_c, round(self.vdd_v + shift, 5))


def search(corner: Corner) -> list:
    """The temperature and the VDD fit of one corner, their candidates run side by side."""
    histories = {kind: [] for kind in FIRST_STEP}
    done = {kind: False for kind in FIRST_STEP}
    while not all(done.values()):
        wanted = {}
        for kind, history in histories.items():
            if done[kind]:
                continue
            shift = next_shift(history, FIRST_STEP[kind], SHIFT_LIMIT[kind], TOLERANCE_PCT, RESOLUTION[kind])
            if shift is None or len(history) >= MOST_EVALUATIONS:
                done[kind] = True
            else:
                wanted[kind] = shift
        found = corner.errors_at([corner.point(kind, shift) for kind, shift in wanted.items()])
        for kind, shift in wanted.items():
            histories[kind].append((shift, signed_median_pct(found[corner.point(kind, shift)])))
    fits = []
    for kind, history in histories.items():
        shift, signed_pct, found = best_shift(history)
        errors = corner.evaluated[corner.point(kind, shift)]
        fits.append(Fit(corner.process, corner.flavour, kind, shift, signed_pct, abs_median_pct(errors), found, len(history)))
    return fits


def study(root: Path, build: Path) -> Finding:
    root, build = Path(root), Path(build)
    runs, notes, rows, fits, at_header = [], [], [], [], {}

    # the kit's headers
    flow_home = kit_module.load_kit().flow_home
    writers = {}
    for process in PROCESSES:
        _, temp_c, vdd_v = kit_compare.CORNERS[process]
        for flavour in kit_module.FLAVOURS:
            for path in header_files(flow_home, flavour, process):
                header = read_header_conditions(header_text(path), path)
                writer = re.search(r"written by (.+?) from", header.writer)
                writers.setdefault(writer[1] if writer else "no generator", []).append(path.name)
                notes += [f"{path.name}: {item}" for item in header_disagreements(header, temp_c, vdd_v)]
    runs.append(f"Read the headers of the kit's {', '.join(HEADER_GROUPS)} NLDM files in R, L and SL at tt, ff and ss "
                "under $FLOW_HOME/platforms/asap7/lib/NLDM for nom_process, nom_temperature, nom_voltage, voltage_map "
                "(VDD), operating_conditions, k_ derating factors, default_leakage_power_density and comments; "
                "the generator comments name "
                + "; ".join(f"{writer} ({len(names)} file{'s' if len(names) > 1 else ''}" + (f": {', '.join(names)})" if len(names) <= 2 else ")")
                            for writer, names in sorted(writers.items(), key=lambda item: -len(item[1]))) + ".")

    # the fits
    comments = []
    for process, flavour in FITS:
        corner = Corner(root, build, process, flavour)
        comments += corner.cell_comments
        found = search(corner)
        fits += found
        header_errors = corner.evaluated[(corner.temp_c, corner.vdd_v)]
        at_header[(process, flavour)] = (signed_median_pct(header_errors), abs_median_pct(header_errors))
        by_kind = {fit.kind: fit for fit in found}
        count = sum(len(model.states) for model in corner.models)
        runs.append(f"{process} {flavour}: direct ngspice runs of the {count} states of {len(corner.models)} cells "
                    f"(build/lib's {kit_compare.corner_label(kit_compare.CORNERS[process])} library, netlists read afresh "
                    f"from the kit, {corner.project.model_card.name}) at {len(corner.evaluated)} points: "
                    + ", ".join(f"{t:g} C {v:g} V" for t, v in corner.evaluated) + ".")
        temp, vdd = by_kind["temp"], by_kind["vdd"]
        rows.append([process, flavour, f"{corner.temp_c:g} C, {corner.vdd_v:g} V",
                     f"{at_header[(process, flavour)][0]:+.1f}",
                     f"{temp.shift:+.2f}" + ("" if temp.found else " (no zero)"), f"{temp.signed_pct:+.1f}", f"{temp.abs_pct:.1f}",
                     f"{1000 * vdd.shift:+.1f}" + ("" if vdd.found else " (no zero)"), f"{vdd.signed_pct:+.1f}", f"{vdd.abs_pct:.1f}"])
    runs.append("Cell groups of the compared cells in the kit files: "
                + (f"{len(comments)} comments ({'; '.join(comments[:3])})." if comments else "no comment."))

    # the verdict
    kinds = {kind: kind_verdict(fits, kind) for kind in ("temp", "vdd")}
    chosen = verdict(fits)
    temps = [fit.shift for fit in fits if fit.kind == "temp"]
    vdds = [fit.shift for fit in fits if fit.kind == "vdd"]
    hot = [fit for fit in fits if fit.kind == "temp" and kit_compare.CORNERS[fit.process][1] + fit.shift > MODEL_TEMP_MAX_C]
    per_corner = {process: [fit.shift for fit in fits if fit.process == process and fit.kind == "temp"] for process in PROCESSES}
    per_flavour = {flavour: [fit.shift for fit in fits if fit.flavour == flavour and fit.kind == "temp"]
                   for flavour in kit_module.FLAVOURS}
    before = max(abs_pct for _, abs_pct in at_header.values())
    header_text_ = ("No header departs from its corner's point: every one states nom_process 1 and one "
                    "operating_conditions group at its nominal temperature and voltage, with no k_ derating factor, "
                    "no default_leakage_power_density and no comment naming a simulator, model or condition."
                    if not notes else f"The headers depart from their corners' points in {len(notes)} places: "
                    + "; ".join(notes[:6]) + ".")
    result = (
        f"{header_text_} The temperature shifts that zero the signed median span {min(temps):+.1f} to {max(temps):+.1f} C "
        f"(a spread of {spread(temps):.1f} C; per corner "
        + ", ".join(f"{p} {spread(v):.1f} C" for p, v in per_corner.items() if v) + " across flavours"
        "; by flavour across corners "
        + ", ".join(f"{flavour} {min(v):+.1f} to {max(v):+.1f} C" for flavour, v in per_flavour.items() if v)
        + f"), and the VDD shifts {1000 * min(vdds):+.0f} to {1000 * max(vdds):+.0f} mV (a spread of {1000 * spread(vdds):.0f} mV). "
        f"At the headers' points the median |error| per flavour and corner is at most {before:.1f}%. "
        f"After the temperature shift it is at most "
        f"{max(f.abs_pct for f in fits if f.kind == 'temp'):.1f}%; after the VDD shift, at most "
        f"{max(f.abs_pct for f in fits if f.kind == 'vdd'):.1f}%. "
        + (f"{len(hot)} temperature fits lie beyond the device models' {MODEL_TEMP_MAX_C:g} C. " if hot else "")
        + f"The rule: a shift is supported when every fit finds its zero within +-{SHIFT_LIMIT['temp']:g} C or "
        f"+-{1000 * SHIFT_LIMIT['vdd']:g} mV, the fitted shifts lie within {SPREAD['temp']:g} C or "
        f"{1000 * SPREAD['vdd']:g} mV of each other, and the median |error| after the shift is at most "
        f"{AFTER_ABS_PCT:g}% everywhere; the temperature shift is {kinds['temp']} and the VDD shift {kinds['vdd']}, "
        f"so the candidate is {chosen}."
    )
    header = ["corner", "flavour", "header's point", "signed median at it (%)", "dT (C)", "signed after dT (%)",
              "median |error| after dT (%)", "dV (mV)", "signed after dV (%)", "median |error| after dV (%)"]
    return Finding(NAME, QUESTION, runs, header, rows, chosen, result)
