"""The kit as installed: paths under $PDK_ROOT and $FLOW_HOME, the NLDM header's units, LEF areas.

Every getter checks that its file exists; a missing file is a KitError naming the path,
never a default.
"""

from __future__ import annotations

import gzip
import os
import re
from dataclasses import dataclass
from pathlib import Path

KITS = ("asap7", "sky130")
FLAVOURS = ("R", "L", "SL")
CORNERS = ("tt", "ff", "ss")

_DEVICE_SUFFIX = {"R": "rvt", "L": "lvt", "SL": "slvt"}
_LIBERTY_TAG = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
_POLARITIES = ("n", "p")

_POWER_W = {"fw": 1e-15, "pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3, "w": 1.0}
_CAPACITANCE_F = {"ff": 1e-15, "pf": 1e-12}
_CURRENT_A = {"fa": 1e-15, "pa": 1e-12, "na": 1e-9, "ua": 1e-6, "ma": 1e-3, "a": 1.0}


class KitError(Exception):
    """The kit is not installed as expected: a missing variable, file, flavour or attribute."""


def device_suffix(flavour: str) -> str:
    """The model-name suffix of a flavour: R -> rvt."""
    _check_flavour(flavour)
    return _DEVICE_SUFFIX[flavour]


def liberty_tag(flavour: str) -> str:
    """The flavour as the kit's Liberty file names write it: R -> RVT."""
    _check_flavour(flavour)
    return _LIBERTY_TAG[flavour]


def _check_flavour(flavour: str) -> None:
    if flavour not in FLAVOURS:
        raise KitError(f"unknown flavour {flavour!r}; the kit has {', '.join(FLAVOURS)}")


def _check_corner(corner: str) -> None:
    if corner not in CORNERS:
        raise KitError(f"unknown corner {corner!r}; the kit has {', '.join(CORNERS)}")


def _existing(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    return path


def _one_by_glob(folder: Path, pattern: str, what: str) -> Path:
    matches = sorted(folder.glob(pattern))
    if not matches:
        raise KitError(f"{what} not found: no {folder / pattern}")
    if len(matches) > 1:
        raise KitError(f"{what} is ambiguous: {', '.join(str(m) for m in matches)}")
    return matches[0]


def _env_path(variable: str) -> Path:
    value = os.environ.get(variable)
    if not value:
        raise KitError(f"environment variable {variable} is not set; the kit is found through it")
    return Path(value)


@dataclass(frozen=True)
class Kit:
    pdk_root: Path
    flow_home: Path

    @property
    def platform(self) -> Path:
        return self.flow_home / "platforms" / "asap7"

    def osdi_path(self) -> Path:
        return _existing(self.pdk_root / "asap7" / "models" / "osdi" / "bsimcmg.osdi", "OSDI model")

    def model_card(self, corner: str) -> Path:
        _check_corner(corner)
        path = self.pdk_root / "asap7" / "models" / "ngspice" / f"7nm_{corner.upper()}.pm"
        return _existing(path, "model card")

    def netlist_path(self, flavour: str) -> Path:
        _check_flavour(flavour)
        path = self.pdk_root / "asap7" / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"
        return _existing(path, "cell netlist")

    def nldm_header_path(self, flavour: str, corner: str) -> Path:
        """The SIMPLE library of the flavour and corner; it carries the units and nominal VDD.

        Chosen by glob over the date so a re-dated file is found. Several names that resolve
        to one file count as one: in this platform asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz
        is a symbolic link to ..._250407.lib.gz, and the oldest date (211120, the date every
        other flavour and corner carries) is the name returned. Names that resolve to
        different files are ambiguous and an error.
        """
        _check_corner(corner)
        folder = self.platform / "lib" / "NLDM"
        pattern = f"asap7sc7p5t_SIMPLE_{liberty_tag(flavour)}_{corner.upper()}_nldm_*.lib.gz"
        matches = sorted(folder.glob(pattern))
        if not matches:
            raise KitError(f"NLDM header not found: no {folder / pattern}")
        files = {m.resolve() for m in matches}
        if len(files) > 1:
            raise KitError(f"NLDM header is ambiguous: {', '.join(str(m) for m in matches)}")
        return matches[0]

    def lef_path(self, flavour: str) -> Path:
        _check_flavour(flavour)
        return _one_by_glob(self.platform / "lef", f"asap7sc7p5t_28_{flavour}_1x_*.lef", "cell LEF")

    def verilog_paths(self) -> tuple[Path, ...]:
        folder = self.platform / "verilog" / "stdcell"
        paths = tuple(sorted(folder.glob("*.v")))
        if not paths:
            raise KitError(f"stdcell Verilog not found: no {folder / '*.v'}")
        return paths

    def cell_name(self, base: str, flavour: str) -> str:
        _check_flavour(flavour)
        return f"{base}_ASAP7_75t_{flavour}"

    def device_model(self, polarity: str, flavour: str) -> str:
        if polarity not in _POLARITIES:
            raise KitError(f"unknown polarity {polarity!r}; expected 'n' or 'p'")
        return f"{polarity}mos_{device_suffix(flavour)}"

    # the device decks: one BSIM-CMG instance through OSDI, drawn length, one fin
    family = "bsimcmg"
    length_m = 20e-9
    nfin = 1

    def spiceinit_lines(self) -> tuple:
        return ()

    def model_header(self, corner: str) -> str:
        return f'.include "{self.model_card(corner)}"'

    def card_model(self, polarity: str, flavour: str) -> str:
        return self.device_model(polarity, flavour)

    def instance_path(self, polarity: str, flavour: str) -> str:
        return "n1"

    def device_lines(self, polarity: str, flavour: str) -> tuple:
        """(source lines beyond the drain and gate drivers, the instance line) of a device deck."""
        return "", f"N1 drain gate 0 0 {self.device_model(polarity, flavour)} L={self.length_m * 1e9:g}n nfin={self.nfin}"

    def geometry(self) -> str:
        return f"L = {self.length_m * 1e9:g} nm, nfin = {self.nfin}"


SKY130_FLAVOURS = ("hd",)
SKY130_CORNERS = ("tt",)


@dataclass(frozen=True)
class Sky130Kit:
    """sky130A at the device level: the high-VT PMOS and its partner NMOS as sky130_fd_sc_hd draws
    them, BSIM4 through the kit's own .lib sections. devices: the configuration's [devices], one
    {model, length_um, width_um} per polarity. Its one flavour, hd, is that pair."""

    pdk_root: Path
    devices: dict
    family = "bsim4"

    @property
    def root(self) -> Path:
        return self.pdk_root / "sky130A"

    def _check(self, polarity: str, flavour: str) -> dict:
        if flavour not in SKY130_FLAVOURS:
            raise KitError(f"unknown flavour {flavour!r}; the sky130 kit has {', '.join(SKY130_FLAVOURS)}")
        if polarity not in self.devices:
            raise KitError(f"no sky130 device of polarity {polarity!r} in the configuration's [devices]")
        return self.devices[polarity]

    def osdi_path(self) -> None:
        return None

    def spiceinit_lines(self) -> tuple:
        # the kit's own start-up file sets this: W is per finger, as the hd netlists draw it
        return ("set ngbehavior=hsa",)

    def model_library(self) -> Path:
        return _existing(self.root / "libs.tech" / "combined" / "sky130.lib.spice", "model library")

    def model_card(self, corner: str) -> Path:
        """The file whose .model cards the .lib sections load: the switches are read from it."""
        if corner not in SKY130_CORNERS:
            raise KitError(f"unknown corner {corner!r}; the sky130 configuration has {', '.join(SKY130_CORNERS)}")
        return _existing(self.root / "libs.tech" / "combined" / "continuous" / "models_fet.spice", "model card")

    def model_header(self, corner: str) -> str:
        self.model_card(corner)
        return f'.lib "{self.model_library()}" {corner}'

    def nldm_header_path(self, flavour: str, corner: str) -> Path:
        if flavour not in SKY130_FLAVOURS:
            raise KitError(f"unknown flavour {flavour!r}; the sky130 kit has {', '.join(SKY130_FLAVOURS)}")
        if corner not in SKY130_CORNERS:
            raise KitError(f"unknown corner {corner!r}; the sky130 configuration has {', '.join(SKY130_CORNERS)}")
        path = self.root / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}_025C_1v80.lib"
        return _existing(path, "NLDM header")

    def device_model(self, polarity: str, flavour: str) -> str:
        return self._check(polarity, flavour)["model"]

    def card_model(self, polarity: str, flavour: str) -> str:
        """The binned .model that the device's subcircuit instantiates (nshort_model, ...)."""
        model = self.device_model(polarity, flavour)
        text = self.model_card("tt").read_text()
        body = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", text, re.M | re.S | re.I)
        if not body:
            raise KitError(f"{self.model_card('tt')}: no subcircuit {model}")
        instance = re.search(rf"^m{re.escape(model)}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body[0], re.M | re.I)
        if not instance:
            raise KitError(f"{self.model_card('tt')}: subcircuit {model} has no instance M{model}")
        return instance[1]

    def instance_path(self, polarity: str, flavour: str) -> str:
        return f"m.x1.m{self.device_model(polarity, flavour)}"

    def device_lines(self, polarity: str, flavour: str) -> tuple:
        device = self._check(polarity, flavour)
        # .option scale = 1u comes with the models: lengths are written in micrometres
        sources = "Vsource source 0 dc 0\nVbulk bulk 0 dc 0"
        return sources, (f"X1 drain gate source bulk {device['model']} l={device['length_um']:g} w={device['width_um']:g} nf=1")

    def geometry(self) -> str:
        return ", ".join(f"{device['model']} L = {device['length_um']:g} um, W = {device['width_um']:g} um"
                         for device in self.devices.values())


def load_kit(name: str = "asap7", devices: dict | None = None):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(KITS)}")
    if name == "sky130":
        if not devices:
            raise KitError("the sky130 kit needs the configuration's [devices]: model, length_um and width_um per polarity")
        for polarity in _POLARITIES:
            missing = [key for key in ("model", "length_um", "width_um") if key not in devices.get(polarity, {})]
            if missing:
                raise KitError(f"[devices] {polarity}: no {', '.join(missing)}")
        return Sky130Kit(pdk_root=_env_path("PDK_ROOT"), devices=devices)
    return Kit(pdk_root=_env_path("PDK_ROOT"), flow_home=_env_path("FLOW_HOME"))


@dataclass(frozen=True)
class LibertyHeader:
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    nom_voltage_v: float

    @property
    def leakage_power_w(self) -> float:
        """Watts per leakage_power unit: 1pW -> 1e-12."""
        return _in_si("leakage_power_unit", self.leakage_power_unit, _POWER_W)

    @property
    def current_a(self) -> float:
        """Amperes per current unit: 1mA -> 1e-3."""
        return _in_si("current_unit", self.current_unit, _CURRENT_A)

    @property
    def capacitance_f(self) -> float:
        """Farads per capacitive_load unit: (1, ff) -> 1e-15."""
        scale, unit = self.capacitive_load_unit
        if unit.lower() not in _CAPACITANCE_F:
            raise KitError(f"capacitive_load_unit {self.capacitive_load_unit!r} has an unknown unit")
        return scale * _CAPACITANCE_F[unit.lower()]


def _in_si(name: str, text: str, units: dict) -> float:
    scale, unit = _split_unit(text)
    if unit.lower() not in units:
        raise KitError(f"{name} {text!r} has an unknown unit")
    return scale * units[unit.lower()]


_UNIT_RE = re.compile(r"^\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)\s*$")
_CELL_RE = re.compile(r"^\s*cell\s*\(")
_SIMPLE_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                      "pulling_resistance_unit", "nom_voltage")


def _split_unit(text: str) -> tuple[float, str]:
    match = _UNIT_RE.match(text)
    if not match:
        raise KitError(f"unit {text!r} is not a number followed by a unit")
    return float(match.group(1)), match.group(2)


def _header_text(path: Path) -> str:
    """The library text before its first `cell (` group, block comments removed."""
    if not path.is_file():
        raise KitError(f"Liberty file not found: {path}")
    opener = gzip.open if path.name.endswith(".gz") else open
    lines = []
    with opener(path, "rt", encoding="utf-8") as stream:
        for line in stream:
            if _CELL_RE.match(line):
                break
            lines.append(line)
    return re.sub(r"/\*.*?\*/", " ", "".join(lines), flags=re.S)


def _attribute(text: str, name: str, path: Path) -> str:
    values = re.findall(rf"^\s*{name}\s*:\s*\"?([^\";]*?)\"?\s*;", text, flags=re.M)
    if not values:
        raise KitError(f"{name} missing from the Liberty header of {path}")
    if len(set(values)) > 1:
        raise KitError(f"{name} is given twice with different values in {path}: {values}")
    return values[0].strip()


def _capacitive_load_unit(text: str, path: Path) -> tuple[float, str]:
    values = re.findall(r"^\s*capacitive_load_unit\s*\(\s*([^,)]+?)\s*,\s*\"?([A-Za-z]+)\"?\s*\)",
                        text, flags=re.M)
    if not values:
        raise KitError(f"capacitive_load_unit missing from the Liberty header of {path}")
    if len(set(values)) > 1:
        raise KitError(f"capacitive_load_unit is given twice with different values in {path}")
    scale, unit = values[0]
    try:
        return float(scale), unit
    except ValueError:
        raise KitError(f"capacitive_load_unit scale {scale!r} is not a number in {path}") from None


def read_liberty_header(path: Path | str) -> LibertyHeader:
    path = Path(path)
    text = _header_text(path)
    found = {name: _attribute(text, name, path) for name in _SIMPLE_ATTRIBUTES}
    try:
        nom_voltage_v = float(found["nom_voltage"])
    except ValueError:
        raise KitError(f"nom_voltage {found['nom_voltage']!r} is not a number in {path}") from None
    header = LibertyHeader(
        time_unit=found["time_unit"],
        voltage_unit=found["voltage_unit"],
        current_unit=found["current_unit"],
        leakage_power_unit=found["leakage_power_unit"],
        pulling_resistance_unit=found["pulling_resistance_unit"],
        capacitive_load_unit=_capacitive_load_unit(text, path),
        nom_voltage_v=nom_voltage_v,
    )
    # The conversions run here so an unknown or zero unit fails at reading, not later at writing.
    if header.leakage_power_w <= 0 or header.capacitance_f <= 0:
        raise KitError(f"a unit of zero in {path}: {header.leakage_power_unit}, {header.capacitive_load_unit}")
    return header


def read_lef_area_um2(path: Path | str, cell: str) -> float:
    """The cell's area from its MACRO's `SIZE W BY H` (LEF sizes are in microns)."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"LEF file not found: {path}")
    inside = False
    with open(path, encoding="utf-8") as stream:
        for number, line in enumerate(stream, start=1):
            words = line.split()
            if words[:2] == ["MACRO", cell]:
                inside = True
            elif inside and words[:2] == ["END", cell]:
                break
            elif inside and words[:1] == ["SIZE"]:
                return _size_area_um2(words, path, number)
    if inside:
        raise KitError(f"MACRO {cell} in {path} has no SIZE")
    raise KitError(f"MACRO {cell} not found in {path}")


def _size_area_um2(words: list[str], path: Path, number: int) -> float:
    # SIZE W BY H ;
    if len(words) < 4 or words[2] != "BY":
        raise KitError(f"{path}:{number}: SIZE is not `SIZE W BY H`")
    try:
        width_um, height_um = float(words[1]), float(words[3])
    except ValueError:
        raise KitError(f"{path}:{number}: SIZE has a value that is not a number") from None
    return round(width_um * height_um, 6)
