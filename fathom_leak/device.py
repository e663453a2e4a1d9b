"""Single devices: ID against VG at a linear and at each saturated VD, with the model's own leakage
split, and direct operating points of one device for Ioff at points the sweep never held.

The sweep holds every 5 C across the grid's span, whatever the Liberty grid holds: interpolated
from three temperatures, Ioff came out 27% wrong at 75 C, from eight within 0.25%. A PMOS is driven
mirrored, so both polarities give magnitudes against the same VG axis.
"""

from __future__ import annotations

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from . import cells, mechanism, spice

# The columns of a sweep: `id` is the drain terminal current; the rest is the model's split by
# mechanism: channel (ids), band-to-band tunnelling at drain and source (igidl, igisl), gate
# tunnelling to source and drain overlaps and to the channel (igs, igd, igcs, igcd), the bulk
# terminal (isub; on BSIM4 impact ionisation alone) and the source and drain junctions (ijsb,
# ijdb). All are magnitudes in amperes. Every run reads all of the model's terminal currents and
# mechanisms, signed, and checks that they sum; the columns are taken from them (Family.columns).
COLUMNS = ("id", "ids", "igidl", "igisl", "igs", "igd", "igcs", "igcd", "isub", "ijsb", "ijdb")
VG_START_V = -0.2
VG_STEP_V = 0.01
VD_LINEAR_V = 0.05
TEMP_STEP_C = 5.0
# Axis values are kept rounded, so that they serve as keys and print the same in every file.
DECIMALS = 6
# Weff and Leff are geometry; a block that reports another value means the deck is not what it says.
GEOMETRY_SHARE = 1e-9
CSV_KEYS = ("vd_v", "temp_c", "vg_v")
CSV_META = ("flavour", "polarity", "corner", "weff_m", "leff_m")


class DeviceError(Exception):
    """A sweep or an operating point that gives no usable value; the message names the deck or file."""


@dataclasses.dataclass
class Sweep:
    flavour: str
    polarity: str
    corner: str
    temps_c: np.ndarray
    vds_v: tuple
    vgs_v: np.ndarray
    weff_m: float
    leff_m: float
    data: dict            # {(vd_v, temp_c): {column: np.ndarray over vgs_v}}

    def column(self, name: str, vd_v: float) -> np.ndarray:
        """One column at one VD as an array over (VG, T)."""
        return np.column_stack([self.data[(key_v(vd_v), key_v(temp_c))][name] for temp_c in self.temps_c])


def key_v(value: float) -> float:
    """An axis value as the sweep's dictionaries key it."""
    return round(float(value), DECIMALS)


def temps_c_across(low_c: float, high_c: float) -> np.ndarray:
    """Every 5 C from the step at or below low_c to the step at or above high_c."""
    first = math.floor(low_c / TEMP_STEP_C + 1e-9)
    last = math.ceil(high_c / TEMP_STEP_C - 1e-9)
    return np.array([key_v(step * TEMP_STEP_C) for step in range(first, last + 1)])


def vgs_v_up_to(top_v: float) -> np.ndarray:
    """VG from -0.2 V in 10 mV steps, up to the first step at or above top_v."""
    steps = math.ceil((top_v - VG_START_V) / VG_STEP_V - 1e-9)
    return np.array([key_v(VG_START_V + step * VG_STEP_V) for step in range(steps + 1)])


def grid_vdds_v(project) -> tuple:
    return tuple(sorted({key_v(vdd_v) for _, vdd_v in project.grid}))


def sweep_axes(project) -> tuple:
    """(temps_c, vds_v, vgs_v) of a project's sweeps: the device box's whole temperature span every 5
    C, VD at 50 mV and at each VDD of the grid, VG up to the highest VDD."""
    vdds = grid_vdds_v(project)
    temps_c = temps_c_across(*project.device_box.temp_c)
    return temps_c, (VD_LINEAR_V, *vdds), vgs_v_up_to(max(vdds))


def mirror(polarity: str) -> float:
    """+1 for an NMOS, -1 for a PMOS, whose gate and drain are driven at -VG and -VD."""
    if polarity not in ("n", "p"):
        raise DeviceError(f"unknown polarity {polarity!r}; expected 'n' or 'p'")
    return 1.0 if polarity == "n" else -1.0


def family_of(project) -> mechanism.Family:
    return mechanism.FAMILIES[project.kit.family]


@dataclasses.dataclass(frozen=True)
class Reading:
    """How a device deck's vectors give one device's signed quantities: each terminal current into
    the device and each part, multiplied by mirror(polarity) where the model reports them in the
    device's own sense, so that the drain current reads positive for both polarities."""

    family: mechanism.Family
    instance: str           # the device's path as ngspice names it (n1, m.x1.m...)
    sign: float

    def vector(self, name: str) -> str:
        if name in self.family.terminals and self.family.name == "BSIM4":
            # no terminal currents on the instance: the current through the terminal's source
            return f"i(v{name[1:]})"
        return f"@{self.instance}[{name}]"

    def vectors(self) -> list:
        return [self.vector(name) for name in self.family.quantities]

    def saved(self) -> list:
        return self.vectors() + [self.vector("weff"), self.vector("leff")]

    def signed(self, name: str, raw) -> float:
        if name in self.family.terminals and self.family.name == "BSIM4":
            return -self.sign * raw          # a source's current runs into its positive node
        if name in self.family.parts and not self.family.parts_follow_polarity:
            return raw
        return self.sign * raw

    def values(self, raw: dict) -> dict:
        """{quantity: signed amperes} from {vector: value}."""
        return {name: self.signed(name, raw[self.vector(name)]) for name in self.family.quantities}


def reading(project, flavour: str, polarity: str) -> Reading:
    return Reading(family_of(project), project.kit.instance_path(polarity, flavour), mirror(polarity))


def checked(values: dict, where: str, family: mechanism.Family = mechanism.BSIMCMG) -> dict:
    """Signed values by the family's quantities, after the check that every terminal current is the
    sum of its mechanisms; a point where one is not is an error naming where."""
    try:
        mechanism.check_sum(values, where, family=family)
    except mechanism.MechanismError as error:
        raise DeviceError(str(error)) from None
    return values


def magnitudes(values: dict, family: mechanism.Family = mechanism.BSIMCMG) -> dict:
    """{column: amperes}, the sweep's columns of one point's signed values."""
    return {column: abs(values[family.columns[column]]) for column in COLUMNS}


def solver_lines(project) -> list:
    """The first of the project's solver settings: a single device with every terminal driven needs
    no fallback, and a sweep that fails under it is an error."""
    return cells.attempt_lines(project.reltols)[0]


def data_file(index: int) -> str:
    return f"sweep_{index}.dat"


def sweep_block(index: int, temp_c: float, vd_v: float, vgs_v: np.ndarray, read: Reading, solver: list) -> str:
    """One (temperature, VD) pair: the gate swept over vgs_v, every value written to sweep_K.dat, and
    the device's Weff and Leff printed to out.txt under the point's marker."""
    sign = read.sign
    step_v = VG_STEP_V * sign
    lines = [f'echo "{spice.MARKER} {index}"', f'echo "{spice.MARKER} {index}" >> out.txt',
             *solver, f"option temp = {temp_c:g}", f"alter vdrain dc = {sign * vd_v:.6g}",
             f"dc vgate {sign * vgs_v[0]:.6g} {sign * vgs_v[-1]:.6g} {step_v:.6g}",
             f"wrdata {data_file(index)} " + " ".join(read.vectors()),
             f"let weff_m = {read.vector('weff')}[0]", f"let leff_m = {read.vector('leff')}[0]",
             "print weff_m leff_m >> out.txt", "destroy all"]
    return "\n".join(lines)


def device_text(project, flavour: str, polarity: str, title: str, points: str) -> str:
    sources, instance = project.kit.device_lines(polarity, flavour)
    return spice.render("device_sweep.sp", title=title, header=project.header_text, sources=sources, device=instance,
                        saved=" ".join(reading(project, flavour, polarity).saved()), points=points, **project.settings)


def sweep_deck(project, flavour: str, polarity: str, temps_c, vds_v, vgs_v) -> tuple:
    """(deck, [(vd_v, temp_c)] in block order)."""
    read, solver = reading(project, flavour, polarity), solver_lines(project)
    pairs = [(key_v(vd_v), key_v(temp_c)) for vd_v in vds_v for temp_c in temps_c]
    blocks = [sweep_block(index, temp_c, vd_v, vgs_v, read, solver) for index, (vd_v, temp_c) in enumerate(pairs)]
    model = project.kit.device_model(polarity, flavour)
    text = device_text(project, flavour, polarity, f"{model} {project.config['corner']}, ID-VG sweeps", "\n".join(blocks))
    return spice.Deck(f"device-{model}-{project.config['corner']}", text), pairs


def read_wrdata(path: Path, read: Reading, vgs_v: np.ndarray, deck, vd_v: float, temp_c: float) -> dict:
    """{column: magnitudes over vgs_v} from the wrdata file of the block at (vd_v, temp_c). The
    file's first line names its columns; its sweep column must be the VG axis asked for (mirrored
    for a PMOS). At every VG the signed quantities must pass the mechanism sums."""
    if not path.is_file():
        raise DeviceError(f"{deck}: the run wrote no {path.name}")
    sign = read.sign
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    wanted = ["v-sweep"] + read.vectors()
    if [name.lower() for name in names] != wanted:
        raise DeviceError(f"{deck}: {path.name} has columns {names}, expected {wanted}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise DeviceError(f"{deck}: {path.name}: a value does not parse ({error})") from None
    if table.shape != (len(vgs_v), len(wanted)):
        raise DeviceError(f"{deck}: {path.name} holds {table.shape} values, expected {len(vgs_v)} VG points "
                          f"of {len(wanted)} columns")
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0])
        raise DeviceError(f"{deck}: {path.name}: a value is not finite at VG = {vgs_v[row]} V")
    # ngspice steps the sweep by adding the step, so its values carry rounding far below a microvolt.
    if np.max(np.abs(sign * table[:, 0] - vgs_v)) > 1e-9:
        raise DeviceError(f"{deck}: {path.name}: the swept VG is not the axis asked for")

    # mechanism sums, signed
    family = read.family
    signed = {name: read.signed(name, table[:, 1 + position]) for position, name in enumerate(family.quantities)}
    for row, vg_v in enumerate(vgs_v):
        checked({name: float(values[row]) for name, values in signed.items()},
                f"{deck}: {path.name}: VD = {vd_v:g} V, T = {temp_c:g} C, VG = {vg_v:g} V", family)
    return {column: np.abs(signed[family.columns[column]]) for column in COLUMNS}


def _geometry(points: list, deck) -> tuple:
    weffs = [spice.need(point, "weff_m", deck) for point in points]
    leffs = [spice.need(point, "leff_m", deck) for point in points]
    for name, values in (("Weff", weffs), ("Leff", leffs)):
        if not values[0] > 0 or max(abs(v - values[0]) for v in values) > GEOMETRY_SHARE * values[0]:
            raise DeviceError(f"{deck}: {name} is {min(values)}..{max(values)} m across the sweeps; it is geometry")
    return weffs[0], leffs[0]


def check_sweep(sweep: Sweep, where) -> None:
    """A drain current of zero has no logarithm: the tables could not hold it."""
    for (vd_v, temp_c), columns in sweep.data.items():
        if np.any(columns["id"] <= 0):
            raise DeviceError(f"{where}: ID is zero at VD = {vd_v} V, {temp_c} C")


def run_sweep(project, flavour: str, polarity: str) -> Sweep:
    """The sweeps of one device at the project's corner, from the cache or from one ngspice run;
    also written to build/devices/ (device_csv_path)."""
    temps_c, vds_v, vgs_v = sweep_axes(project)
    deck, pairs = sweep_deck(project, flavour, polarity, temps_c, vds_v, vgs_v)
    sweep = run_sweep_deck(project, deck, Sweep(flavour, polarity, project.config["corner"], temps_c, vds_v, vgs_v,
                                                0.0, 0.0, {}), pairs)
    write_csv(sweep, device_csv_path(project, flavour, polarity))
    return sweep


def run_sweep_deck(project, deck: spice.Deck, asked: Sweep, pairs: list) -> Sweep:
    """The sweep that a deck from sweep_deck gives: read from build/cache/ by the deck's hash, or run
    in its own folder and cached as a CSV. asked holds the device and axes; its data is filled."""
    runner = project.runner
    init = runner.spiceinit()
    key = deck.key(spice.ngspice_version(), init)
    cached = project.build / "cache" / f"{key}.csv"
    if cached.is_file():
        sweep = read_csv(cached)
        same = (sweep.flavour, sweep.polarity, sweep.corner, tuple(sweep.vds_v)) == \
            (asked.flavour, asked.polarity, asked.corner, tuple(asked.vds_v))
        if not same or not np.array_equal(sweep.temps_c, asked.temps_c) or not np.array_equal(sweep.vgs_v, asked.vgs_v):
            raise DeviceError(f"{cached}: the cached sweep is not the one its deck asks for")
        return sweep
    folder = project.build / "runs" / f"{deck.name}-{key[:12]}"
    path = folder / "deck.sp"
    # a file left by an earlier run of this deck must not stand in for one this run fails to write
    for old in folder.glob("sweep_*.dat"):
        old.unlink()
    try:
        points = spice.run_in(folder, deck.text, init)
    except spice.SpiceError as error:
        raise DeviceError(str(error)) from None
    if len(points) != len(pairs):
        raise DeviceError(f"{path}: {len(points)} sweeps ran, {len(pairs)} were asked for")
    # every terminal is driven, so plain Newton must do; a sweep that needed stepping is suspect
    stepped = [pairs[point.index] for point in points if point.stepped]
    if stepped:
        raise DeviceError(f"{path}: the sweeps at (VD, T) = {stepped[:3]} needed gmin or source stepping")
    read = reading(project, asked.flavour, asked.polarity)
    data = {(vd_v, temp_c): read_wrdata(folder / data_file(index), read, asked.vgs_v, path, vd_v, temp_c)
            for index, (vd_v, temp_c) in enumerate(pairs)}
    weff_m, leff_m = _geometry(points, path)
    sweep = dataclasses.replace(asked, weff_m=weff_m, leff_m=leff_m, data=data)
    check_sweep(sweep, path)
    cached.parent.mkdir(parents=True, exist_ok=True)
    temporary = cached.with_suffix(".tmp")
    write_csv(sweep, temporary)
    temporary.replace(cached)
    return sweep


def device_csv_path(project, flavour: str, polarity: str) -> Path:
    model = project.kit.device_model(polarity, flavour)
    return project.build / "devices" / f"{model}_{project.config['corner']}.csv"


def write_csv(sweep: Sweep, path) -> None:
    """Long format: `# name = value` lines for the device, a header, then one row per
    (vd_v, temp_c, vg_v), VG rising within each (VD, T) block."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# flavour = {sweep.flavour}", f"# polarity = {sweep.polarity}", f"# corner = {sweep.corner}",
             f"# weff_m = {sweep.weff_m!r}", f"# leff_m = {sweep.leff_m!r}", ",".join(CSV_KEYS + COLUMNS)]
    for vd_v in sweep.vds_v:
        for temp_c in sweep.temps_c:
            columns = sweep.data[(key_v(vd_v), key_v(temp_c))]
            for row, vg_v in enumerate(sweep.vgs_v):
                lines.append(",".join([f"{key_v(vd_v):.10g}", f"{key_v(temp_c):.10g}", f"{key_v(vg_v):.10g}"]
                                      + [f"{columns[column][row]:.12e}" for column in COLUMNS]))
    path.write_text("\n".join(lines) + "\n")


def _number(text: str, where: str, name: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise DeviceError(f"{where}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DeviceError(f"{where}: {name} is {text}")
    return value


def read_csv(path) -> Sweep:
    """A sweep written by write_csv. A missing column or device field, a garbled number, a NaN, a VG
    axis that does not rise, or a (VD, T) block that differs from the others is an error naming the
    file and line."""
    path = Path(path)
    meta, header, rows = {}, None, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        if line.startswith("#"):
            match = re.fullmatch(r"#\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match:
                meta[match[1]] = (match[2], where)
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            missing = [name for name in CSV_KEYS + COLUMNS if name not in fields]
            if missing:
                raise DeviceError(f"{where}: the header lacks column(s) {', '.join(missing)}")
            header = fields
            continue
        if len(fields) != len(header):
            raise DeviceError(f"{where}: {len(fields)} fields, the header names {len(header)}")
        rows.append((where, {name: _number(text, where, name) for name, text in zip(header, fields)}))
    if header is None or not rows:
        raise DeviceError(f"{path}: no header or no rows")
    missing = [name for name in CSV_META if name not in meta]
    if missing:
        raise DeviceError(f"{path}: the device field(s) {', '.join(missing)} are missing (`# name = value` lines)")
    blocks = {}
    for where, row in rows:
        block = blocks.setdefault((key_v(row["vd_v"]), key_v(row["temp_c"])), [])
        if block and not row["vg_v"] > block[-1][1]["vg_v"]:
            raise DeviceError(f"{where}: VG = {row['vg_v']} V does not rise after {block[-1][1]['vg_v']} V "
                              f"at VD = {row['vd_v']} V, {row['temp_c']} C")
        block.append((where, row))
    vds_v = tuple(dict.fromkeys(vd_v for vd_v, _ in blocks))
    temps_c = np.array(list(dict.fromkeys(temp_c for _, temp_c in blocks)))
    first = next(iter(blocks.values()))
    vgs_v = np.array([key_v(row["vg_v"]) for _, row in first])
    data = {}
    for vd_v in vds_v:
        for temp_c in temps_c:
            block = blocks.get((vd_v, temp_c))
            if block is None:
                raise DeviceError(f"{path}: no rows at VD = {vd_v} V, {temp_c} C")
            axis = np.array([key_v(row["vg_v"]) for _, row in block])
            if axis.shape != vgs_v.shape or np.any(axis != vgs_v):
                raise DeviceError(f"{block[0][0]}: the VG axis at VD = {vd_v} V, {temp_c} C differs from the first block's")
            data[(vd_v, temp_c)] = {column: np.array([row[column] for _, row in block]) for column in COLUMNS}
    if np.any(np.diff(temps_c) <= 0):
        raise DeviceError(f"{path}: the temperatures {temps_c.tolist()} do not rise block by block")
    weff_m = _number(meta["weff_m"][0], meta["weff_m"][1], "weff_m")
    leff_m = _number(meta["leff_m"][0], meta["leff_m"][1], "leff_m")
    sweep = Sweep(meta["flavour"][0], meta["polarity"][0], meta["corner"][0], temps_c, vds_v, vgs_v, weff_m, leff_m, data)
    check_sweep(sweep, path)
    return sweep


def signed_points(project, flavour: str, polarity: str, biases: list) -> list:
    """At each (vg_v, vd_v, temp_c): the device's DC operating point as {quantity: amperes} over
    the family's quantities, signed (Reading), so that the drain current reads positive.
    Each point is solved under the project's solver settings in order, and is kept only if its
    terminal currents are the sums of their mechanisms."""
    read = reading(project, flavour, polarity)
    sign, family, vectors = read.sign, read.family, read.vectors()
    blocks = [spice.point_block(index, [f"option temp = {temp_c:.6g}", f"alter vgate dc = {sign * vg_v:.6g}",
                                        f"alter vdrain dc = {sign * vd_v:.6g}"],
                                "op", vectors,
                                attempts=cells.attempt_lines([a for a in project.reltols if a["reference"] == "vss"]))
              for index, (vg_v, vd_v, temp_c) in enumerate(biases)]
    model = project.kit.device_model(polarity, flavour)
    text = device_text(project, flavour, polarity, f"{model} {project.config['corner']}, operating points", "\n".join(blocks))
    deck = spice.Deck(f"device-op-{model}-{project.config['corner']}", text)

    def values_of(point) -> dict:
        return read.values(point.values)

    def check(deck_, point, folder):
        for vector in vectors:
            spice.need(point, vector, folder / "deck.sp")
        if point.values[read.vector(family.drain)] == 0:
            raise spice.SpiceError("ID is zero")
        vg_v, vd_v, temp_c = biases[point.index]
        try:
            checked(values_of(point), f"VG = {vg_v:g} V, VD = {vd_v:g} V, T = {temp_c:g} C", family)
        except DeviceError as error:
            raise spice.SpiceError(str(error)) from None

    try:
        points = project.runner.run(deck, check)
    except spice.SpiceError as error:
        raise DeviceError(str(error)) from None
    return [values_of(point) for point in points]


def op_points(project, flavour: str, polarity: str, biases: list) -> list:
    """At each (vg_v, vd_v, temp_c): the device's DC operating point as {column: amperes}, magnitudes
    as in the sweep. Each point is solved under the project's solver settings in order."""
    return [magnitudes(values, family_of(project)) for values in signed_points(project, flavour, polarity, biases)]


def ioff_points(project, flavour: str, polarity: str, points: list) -> list:
    """At each (temp_c, vdd_v): the device off (VG = 0) with VD = VDD, as {column: amperes}."""
    return op_points(project, flavour, polarity, [(0.0, vdd_v, temp_c) for temp_c, vdd_v in points])


def mechanism_points(project, flavour: str, polarity: str, points: list) -> list[dict]:
    """At each (temp_c, vdd_v): the device off (VG = 0) with VD = VDD, as {quantity: amperes} over
    the family's quantities, signed so that the drain current reads positive, each point's terminal currents
    checked against the sums of their mechanisms."""
    return signed_points(project, flavour, polarity, [(0.0, vdd_v, temp_c) for temp_c, vdd_v in points])
