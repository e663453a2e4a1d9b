"""Could a model difference explain the kit's higher leakage: the cards' BSIM-CMG release and
leakage parameters, what the kit's documents say of its devices, and a gate work-function sweep on
INVx1 R at tt 25 C 0.7 V."""

from __future__ import annotations

import math
import re
from pathlib import Path

from . import Finding, StudyError
from .documents import pdf_text
from .. import build as build_module, cells, kit_compare, validate

CANDIDATE = "model"
QUESTION = ("Could a difference of simulator, BSIM-CMG release or model-card parameters between the "
            "kit's characterisation and these runs explain leakage 20 to 40% below the kit's tables?")

CELL = "INVx1_ASAP7_75t_R"
FLAVOUR = "R"
POINT = (25.0, 0.7)
PROCESSES = ("TT", "FF", "SS")
SHIFTS_MV = (-20, -10, 0, 10, 20)
# A work-function offset beyond a third of the step between two flavours (65 mV of phig from rvt
# to lvt) would be another device rather than another release of the same one.
PLAUSIBLE_SHIFT_MV = 20.0
# one shift reproduces the pattern if it brings every state within the project's own bound
PATTERN_SHARE = validate.RELATIVE_SHARE
SEARCH_STEP_MV = 0.1

DEVICES = ("nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt")
LEAKAGE_PARAMETERS = ("phig", "eta0", "dsub", "cdsc", "cdscd", "cit", "dvt0", "dvt1", "agidl", "bgidl", "cgidl",
                      "egidl", "aigc", "bigc", "cigc", "igt", "aigs", "bigs", "cigs", "aigd", "bigd", "cigd",
                      "eot", "toxg", "u0")
SWITCHES = ("version", "bulkmod", "igcmod", "igbmod", "gidlmod", "iimod", "tnom")
# a statement of a device figure, and one of the simulation or models behind the tables
FIGURE_RE = re.compile(r"(?i)\bI[ _-]?(on|off)\b|\bleakage\b|\bV[ _]?th?\b\s*[=:]|threshold voltage|"
                       r"\bsubthreshold\b|\bwork ?function\b|\b(uA|nA|pA)\s*/\s*(um|fin)\b")
SIMULATION_RE = re.compile(r"(?i)spice|spectre|liberate|\bbsim|level\s*=\s*72")
SIMULATOR_RE = re.compile(r"(?i)\b(hspice|spectre|ngspice|finesim|xa\b|eldo|bsim-?cmg|level\s*=\s*72)")


def read_cards(text: str, where: str) -> dict:
    """{model: {parameter: value}} of a card, names in lower case, values as written."""
    cards = {}
    body = re.sub(r"(?m)^\s*\*.*$", "", text)
    for block in re.split(r"(?im)^\.model\s+", body)[1:]:
        name = block.split()[0].lower()
        if name in cards:
            raise StudyError(f"{where}: model {name} is given twice")
        parameters = {}
        first, *rest_lines = block.splitlines()
        lines = ["+" + " ".join(first.split()[2:])] + rest_lines
        for line in lines:
            line = line.strip()
            if not line:
                continue
            if not line.startswith("+"):
                break
            rest = line[1:]
            pairs = re.findall(r"([A-Za-z_]\w*)\s*=\s*(\S+)", rest)
            if re.sub(r"([A-Za-z_]\w*)\s*=\s*(\S+)", "", rest).strip():
                raise StudyError(f"{where}: model {name}: line {line!r} does not parse")
            for key, value in pairs:
                key = key.lower()
                if key in parameters:
                    raise StudyError(f"{where}: model {name}: {key} is given twice")
                try:
                    float(value)
                except ValueError:
                    raise StudyError(f"{where}: model {name}: {key} = {value!r} is not a number") from None
                parameters[key] = value
        cards[name] = parameters
    if not cards:
        raise StudyError(f"{where}: no .model in the card")
    return cards


def card_release(cards: dict, where: str) -> str:
    """The BSIM-CMG release every model of a card asks for (its version)."""
    versions = {name: parameters.get("version") for name, parameters in cards.items()}
    missing = sorted(name for name, version in versions.items() if version is None)
    if missing:
        raise StudyError(f"{where}: no version in {', '.join(missing)}")
    found = sorted(set(versions.values()))
    if len(found) != 1:
        raise StudyError(f"{where}: the models give versions {', '.join(found)}, not one")
    return found[0]


def source_release(text: str, where: str) -> str:
    found = re.findall(r"BSIM-CMG\s+(\d+(?:\.\d+)*)\s+released", text)
    if len(set(found)) != 1:
        raise StudyError(f"{where}: no single 'BSIM-CMG <release> released' line")
    return found[0]


def source_parameters(text: str, where: str) -> set:
    """The parameter names of the Verilog-A source, in lower case."""
    names = {name.lower() for name in re.findall(r"`[A-Z]P[A-Za-z]+\(\s*([A-Za-z]\w*)\s*,", text)}
    if not names:
        raise StudyError(f"{where}: no parameter declaration")
    return names


def binary_holds(data: bytes, names: set) -> set:
    """The names (upper case, as OpenVAF writes them) that a compiled model holds as whole words."""
    words = set(re.findall(rb"[A-Za-z0-9_]+", data))
    return {name for name in names if name.upper().encode() in words}


def liberty_tool(text: str, where: str) -> str:
    found = re.findall(r"Models written by (.+?) from ", text)
    if len(found) != 1:
        raise StudyError(f"{where}: {len(found)} 'Models written by' lines, not one")
    return found[0].strip()


def statements(text: str, pattern: re.Pattern) -> list:
    """The lines of a document that match a pattern, stripped."""
    return [" ".join(line.split()) for line in text.splitlines() if pattern.search(line)]


def shifted_card(text: str, flavour_suffix: str, shift_v: float) -> str:
    """The card with the threshold of nmos_X and pmos_X lowered by shift_v through their work
    function: phig less shift_v for the NMOS, phig plus shift_v for the PMOS."""
    done = []

    def one(match):
        sign = -1.0 if match[1].lower().startswith("nmos") else 1.0
        body, count = re.subn(r"(?i)(\bphig\s*=\s*)([-+0-9.eE]+)",
                              lambda p: f"{p[1]}{float(p[2]) + sign * shift_v:.6f}", match[0], count=1)
        if count != 1:
            raise StudyError(f"model {match[1]} has no phig")
        done.append(match[1].lower())
        return body

    result = re.sub(rf"(?ims)^\.model\s+([np]mos_{flavour_suffix})\b.*?(?=^\.model|\Z)", one, text)
    wanted = [f"nmos_{flavour_suffix}", f"pmos_{flavour_suffix}"]
    if sorted(done) != wanted:
        raise StudyError(f"the card holds models {sorted(done)} of {wanted}")
    return result


def required_shift_mv(shifts_mv: list, leakages_pw: list, kit_pw: float) -> float | None:
    """The shift at which the leakage meets the kit's value, by interpolating log(leakage) between
    the swept shifts; None where the kit's value lies outside the swept range."""
    _check_curve(shifts_mv, leakages_pw)
    if not kit_pw > 0:
        raise StudyError(f"a kit leakage of {kit_pw} pW is not above zero")
    logs = [math.log(value) for value in leakages_pw]
    target = math.log(kit_pw)
    for (s0, l0), (s1, l1) in zip(zip(shifts_mv, logs), zip(shifts_mv[1:], logs[1:])):
        if l0 <= target <= l1:
            return s0 + (s1 - s0) * (target - l0) / (l1 - l0) if l1 > l0 else s0
    return None


def _check_curve(shifts_mv: list, leakages_pw: list) -> None:
    if len(shifts_mv) != len(leakages_pw) or len(shifts_mv) < 2:
        raise StudyError(f"{len(leakages_pw)} leakages for {len(shifts_mv)} shifts; two or more of each are needed")
    if any(b <= a for a, b in zip(shifts_mv, shifts_mv[1:])):
        raise StudyError(f"the shifts {list(shifts_mv)} are not increasing")
    if any(not (value > 0 and math.isfinite(value)) for value in leakages_pw):
        raise StudyError(f"a leakage of {list(leakages_pw)} is not a finite value above zero")
    if any(b <= a for a, b in zip(leakages_pw, leakages_pw[1:])):
        raise StudyError(f"the leakages {list(leakages_pw)} do not rise as the threshold falls")


def leakage_at_pw(shifts_mv: list, leakages_pw: list, shift_mv: float) -> float:
    """log-linear interpolation of the swept leakage; a shift outside the sweep is an error."""
    _check_curve(shifts_mv, leakages_pw)
    if not shifts_mv[0] <= shift_mv <= shifts_mv[-1]:
        raise StudyError(f"shift {shift_mv} mV lies outside the sweep {shifts_mv[0]}..{shifts_mv[-1]} mV")
    for s0, s1, l0, l1 in zip(shifts_mv, shifts_mv[1:], leakages_pw, leakages_pw[1:]):
        if s0 <= shift_mv <= s1:
            return math.exp(math.log(l0) + (math.log(l1) - math.log(l0)) * (shift_mv - s0) / (s1 - s0))
    raise StudyError(f"shift {shift_mv} mV is in no interval of the sweep")


def best_common_shift(shifts_mv: list, curves_pw: list, kits_pw: list) -> tuple:
    """(shift in mV, worst |error| as a share) of the one shift that brings every state nearest its
    kit value, judged by the worst state; searched over the sweep every SEARCH_STEP_MV."""
    if not curves_pw or len(curves_pw) != len(kits_pw):
        raise StudyError(f"{len(curves_pw)} swept states for {len(kits_pw)} kit values")
    best = None
    steps = round((shifts_mv[-1] - shifts_mv[0]) / SEARCH_STEP_MV)
    for step in range(steps + 1):
        shift = shifts_mv[0] + step * SEARCH_STEP_MV
        worst = max(abs(leakage_at_pw(shifts_mv, curve, shift) / kit - 1) for curve, kit in zip(curves_pw, kits_pw))
        if best is None or worst < best[1]:
            best = (shift, worst)
    return best


def decide(kit_simulation_named: bool, needed_mv: list) -> str:
    """ruled out: no state's gap closes within the plausible shift; supported: the kit's Liberty
    names a simulator or release that differs from this project's, and every state closes within it;
    not decided: otherwise."""
    if not needed_mv:
        raise StudyError("no state to decide on")
    closes = [shift is not None and abs(shift) <= PLAUSIBLE_SHIFT_MV for shift in needed_mv]
    if not any(closes):
        return "ruled out"
    if kit_simulation_named and all(closes):
        return "supported"
    return "not decided"


def devices_table(text: str, where: str) -> dict:
    """{device: {column: value}} of the first table under the report's 'Parameters at 25 C' heading;
    it must give S (mV/dec)."""
    section = re.search(r"(?ms)^## Parameters at 25 C.*?(?=^## |\Z)", text)
    if not section:
        raise StudyError(f"{where}: no section 'Parameters at 25 C'")
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in section[0].splitlines() if line.startswith("|")]
    if len(rows) < 3 or "S (mV/dec)" not in rows[0]:
        raise StudyError(f"{where}: the 25 C table has no S (mV/dec) column")
    found = {}
    for row in rows[2:]:
        if len(row) != len(rows[0]):
            raise StudyError(f"{where}: row {row} has {len(row)} cells for {len(rows[0])} columns")
        try:
            found[row[0]] = {name: float(value) for name, value in zip(rows[0][1:], row[1:])}
        except ValueError:
            raise StudyError(f"{where}: row {row} holds a value that is not a number") from None
    return found


def _value(parameters: dict, name: str) -> float | None:
    """A parameter as a number, so that 1.9e-009 and 1.90e-009 read as one value; None if not given."""
    return float(parameters[name]) if name in parameters else None


def _fmt(value: str) -> str:
    return f"{float(value):g}"


def _card_rows(cards: dict, where: str) -> tuple:
    """(table rows, differing parameters across flavours) of the leakage parameters of the rvt pair."""
    for device in DEVICES:
        if device not in cards:
            raise StudyError(f"{where}: no model {device}")
    rows = []
    for device in ("nmos_rvt", "pmos_rvt"):
        given = cards[device]
        groups = (("work function, short channel", ("phig", "eta0", "dsub", "cdsc", "cdscd", "cit", "dvt0", "dvt1")),
                  ("GIDL", ("agidl", "bgidl", "cgidl", "egidl")),
                  ("gate tunnelling", ("aigc", "bigc", "cigc", "igt", "aigd", "bigd", "cigd")),
                  ("switches", ("bulkmod", "igcmod", "igbmod", "gidlmod", "iimod", "tnom")))
        for label, names in groups:
            text = ", ".join(f"{name} {_fmt(given[name])}" if name in given else f"{name} (default)" for name in names)
            rows.append([f"{device}: {label}", text, "no figure in any document", "card value"])
    differing = sorted({name for name in LEAKAGE_PARAMETERS for polarity in ("nmos", "pmos")
                        if len({_value(cards[f"{polarity}_{suffix}"], name) for suffix in ("rvt", "lvt", "slvt")}) > 1})
    return rows, differing


def _without_model_lines(text: str) -> str:
    """A card with each .model line cut to its name: the HSPICE and ngspice copies differ there."""
    return re.sub(r"(?im)^\.model\s+(\w+)\s+.*$", r".model \1", text)


def study(root: Path, build: Path) -> Finding:
    root, build = Path(root), Path(build)
    project = build_module.Project(root / "config" / "asap7.toml", build)
    kit = project.kit
    models_folder = kit.pdk_root / "asap7" / "models"
    runs = []

    # cards and the release each asks for
    cards, releases, raw = {}, {}, {}
    for process in PROCESSES:
        path = models_folder / "ngspice" / f"7nm_{process}.pm"
        if not path.is_file():
            raise StudyError(f"model card not found: {path}")
        raw[process] = path.read_text()
        cards[process] = read_cards(raw[process], str(path))
        releases[process] = card_release(cards[process], str(path))
    if len(set(releases.values())) != 1:
        raise StudyError(f"the cards ask for releases {releases}, not one")
    card_version = releases["TT"]
    card_headers = sorted(set(re.findall(r"(?m)^\*\*\s*(.+?)\s*$", raw["TT"])))
    hspice_same, hspice_levels = [], set()
    for process in PROCESSES:
        path = models_folder / "hspice" / f"7nm_{process}.pm"
        if not path.is_file():
            raise StudyError(f"HSPICE card not found: {path}")
        hspice_text = path.read_text()
        hspice_same.append(_without_model_lines(hspice_text) == _without_model_lines(raw[process]))
        hspice_levels |= set(re.findall(r"(?im)^\.model\s+\w+\s+[np]mos\s+level\s*=\s*(\d+)", hspice_text))
    hspice_levels = sorted(hspice_levels)
    corner_differing = sorted({name for device in DEVICES for name in LEAKAGE_PARAMETERS
                               if len({_value(cards[p][device], name) for p in PROCESSES}) > 1})
    runs.append(f"Read the model cards 7nm_TT.pm, 7nm_FF.pm and 7nm_SS.pm (ngspice and HSPICE copies): every model asks "
                f"for version {card_version}; the leakage parameters and switches of nmos_rvt and pmos_rvt, and of lvt "
                f"and slvt where they differ.")

    # the release the runs use
    va_path = kit.pdk_root / "asap7" / "bsimcmg" / "bsimcmg.va"
    parameters_path = va_path.parent / "bsimcmg_parameters.include"
    for path in (va_path, parameters_path):
        if not path.is_file():
            raise StudyError(f"BSIM-CMG source not found: {path}")
    run_release = source_release(va_path.read_text(), str(va_path))
    known = source_parameters(parameters_path.read_text(), str(parameters_path))
    osdi_data = kit.osdi_path().read_bytes()
    in_binary = binary_holds(osdi_data, known)
    ignored = sorted({name for card in cards["TT"].values() for name in card} - known - {"type"})
    ignored_in_binary = binary_holds(osdi_data, set(ignored))
    ignored_text = (f"{', '.join(ignored)}, none of which bsimcmg.osdi holds" if not ignored_in_binary else
                    f"{', '.join(ignored)}, of which bsimcmg.osdi still holds {', '.join(sorted(ignored_in_binary))}")
    runs.append(f"Read the BSIM-CMG source beside the OSDI model (release {run_release}): {len(in_binary)} of its "
                f"{len(known)} parameter names are in bsimcmg.osdi; the cards give {ignored_text}.")

    # what the kit's tables and documents state
    kit_paths = kit_compare.kit_library_paths(kit.flow_home, FLAVOUR, "tt")
    ours = kit_compare.our_cells((build / "lib" / "fathom_leak_asap7_R_tt_25C_0p70V.lib").read_text(), "our R tt library")
    if CELL not in ours:
        raise StudyError(f"our R tt library has no {CELL}")
    kit_cell = kit_compare.read_kit_cells(kit_paths, {CELL: ours[CELL]}, *POINT)[CELL]
    header_path, header_text, _ = kit_compare.kit_cell_texts([kit_cell.source], {CELL})[CELL]
    tool = liberty_tool(header_text, str(header_path))
    simulators = sorted(set(match.lower() for match in SIMULATOR_RE.findall(header_text)))
    kit_simulation_named = bool(simulators)
    documents = sorted(set(path.resolve() for path in (kit.pdk_root / "asap7" / "docs").glob("*.pdf")))
    if not documents:
        raise StudyError(f"no PDF under {kit.pdk_root / 'asap7' / 'docs'}")
    figures, simulation, streams = {}, {}, {}
    texts = {}
    for path in documents:
        texts[path.name], streams[path.name] = pdf_text(path.read_bytes(), str(path))
    readmes = [(f"$PDK_ROOT/asap7/{path.name}", path) for path in sorted((kit.pdk_root / "asap7").glob("README*"))]
    readmes.append(("$FLOW_HOME/platforms/asap7/README.md", kit.flow_home / "platforms" / "asap7" / "README.md"))
    for name, path in readmes:
        if not path.is_file():
            raise StudyError(f"README not found: {path}")
        texts[name] = path.read_text(errors="replace")
    for name, text in texts.items():
        figures[name] = statements(text, FIGURE_RE)
        simulation[name] = statements(text, SIMULATION_RE)
    runs.append(f"Read the kit's Liberty header ({header_path.name}), the documents {', '.join(sorted(streams))} "
                f"({', '.join(str(count) for _, count in sorted(streams.items()))} content streams of text) and "
                f"{', '.join(name for name in texts if name not in streams)} for device figures and for the simulation "
                f"behind the tables.")

    # the work-function sweep
    suffix = kit.device_model("n", FLAVOUR).split("_")[1]
    net, netlist_path = project.copied_netlist(FLAVOUR, CELL)
    model = cells.cell_model(net, FLAVOUR)
    folder = build / "kit_bias" / CANDIDATE
    folder.mkdir(parents=True, exist_ok=True)
    points = [POINT]
    leakage_pw = {index: [] for index in range(len(model.states))}
    channel_share = []
    for shift_mv in SHIFTS_MV:
        card = folder / f"7nm_TT_phig_{shift_mv:+d}mV.pm"
        text = shifted_card(raw["TT"], suffix, shift_mv / 1000)
        if not card.is_file() or card.read_text() != text:
            card.write_text(text)
        header = f'.include "{card}"'
        stack_runs = cells.run_stacks(project.runner, cells.stack_points_for(model, points), header,
                                      project.settings, project.reltols)
        guesses = cells.floating_guesses(model, stack_runs, 0)
        direct = cells.run_direct(project.runner, net, netlist_path, model.states, points, header,
                                  project.settings, guesses, project.reltols)
        for index, state_points in enumerate(direct):
            leakage_pw[index].append(state_points[0].device_power_w * 1e12)
        if shift_mv == 0:
            for uses in model.uses:
                parts = {}
                for use in uses:
                    for name, watts in stack_runs[use.stack.key].parts_w[0].items():
                        parts[name] = parts.get(name, 0.0) + watts
                total = sum(parts.values())
                if not total > 0:
                    raise StudyError(f"{CELL}: a state's stacks dissipate {total} W at the unshifted card")
                channel_share.append(parts["channel"] / total)
    if 0 not in SHIFTS_MV:
        raise StudyError("the sweep holds no unshifted card")
    runs.append(f"Ran {CELL} in each input state at tt {POINT[0]:g} C {POINT[1]:g} V (device power from the devices' "
                f"own operating points) with 7nm_TT.pm copies whose nmos_{suffix} phig is lowered and pmos_{suffix} "
                f"phig raised by {', '.join(f'{s:+d}' for s in SHIFTS_MV)} mV (each threshold lowered by that much), "
                f"and the unshifted card's stacks for each state's share of channel current.")

    # the device-level expectation
    devices_path = root / "reports" / "devices.md"
    if not devices_path.is_file():
        raise StudyError(f"no {devices_path}: its slopes give the device-level expectation")
    device_figures = devices_table(devices_path.read_text(), str(devices_path))
    slopes = {device: values["S (mV/dec)"] for device, values in device_figures.items()}
    pins = list(net.input_pins())
    off_device = []
    for state in model.states:
        polarity = "n" if all(state[pin] == 0 for pin in pins) else "p"
        off_device.append(kit.device_model(polarity, FLAVOUR))
        if off_device[-1] not in slopes:
            raise StudyError(f"{devices_path}: no slope for {off_device[-1]}")

    # figures
    base = SHIFTS_MV.index(0)
    states = [" ".join(("" if state[pin] else "!") + pin for pin in pins) for state in model.states]
    kits = [kit_cell.leakage_pw[kit_compare.state_key(state)] for state in model.states]
    needed = [required_shift_mv(list(SHIFTS_MV), leakage_pw[index], kits[index]) for index in range(len(states))]
    common_mv, common_worst = best_common_shift(list(SHIFTS_MV), [leakage_pw[index] for index in range(len(states))], kits)
    pattern = common_worst <= PATTERN_SHARE
    verdict = decide(kit_simulation_named, needed)

    rows = [["BSIM-CMG release", f"{run_release} (the OSDI model's source); ngspice ignores {', '.join(ignored)}",
             f"version = {card_version} in every model of the three cards", "differs"],
            ["simulator", "ngspice with the OSDI BSIM-CMG",
             f"Liberty header: {tool}; " + (f"names {', '.join(simulators)}" if simulators else "names no simulator or release"),
             "named" if kit_simulation_named else "not stated"],
            ["HSPICE copy of the cards", "ngspice cards",
             f"level = {', '.join(hspice_levels)}; parameters identical in {sum(hspice_same)} of {len(PROCESSES)} cards",
             "same values" if all(hspice_same) else "values differ"],
            ["models named by the documents", "7nm_TT.pm, 7nm_FF.pm, 7nm_SS.pm",
             "; ".join(f"{name}: {len(found)} lines" for name, found in sorted(simulation.items()) if found) or "none",
             "; ".join(sorted({line for found in simulation.values() for line in found})[:2]) or "none"]]
    for device in ("nmos_rvt", "pmos_rvt"):
        values = device_figures.get(device)
        if values is None or "VT (V)" not in values or "Ioff (pA)" not in values:
            raise StudyError(f"{devices_path}: no VT (V) and Ioff (pA) of {device}")
        rows.append([f"{device}: VT, Ioff per fin, S at 25 C 0.7 V", f"VT {values['VT (V)']:.4f} V, Ioff "
                     f"{values['Ioff (pA)']:.2f} pA, S {values['S (mV/dec)']:.2f} mV/dec (devices report)",
                     "no figure in any document" if not any(figures.values()) else
                     "; ".join(sorted({line for found in figures.values() for line in found}))[:160],
                     "nothing to compare" if not any(figures.values()) else "documented figure beside the card's"])
    card_rows, flavour_differing = _card_rows(cards["TT"], "7nm_TT.pm")
    rows += card_rows
    for index, state in enumerate(states):
        slope = slopes[off_device[index]]
        for position, shift_mv in enumerate(SHIFTS_MV):
            if shift_mv == 0:
                continue
            measured = leakage_pw[index][position] / leakage_pw[index][base]
            expected = 1 + channel_share[index] * (10 ** (shift_mv / slope) - 1)
            rows.append([f"{CELL} {state}, VT {-shift_mv:+d} mV", f"{leakage_pw[index][position]:.2f} pW (x{measured:.3f})",
                         f"{kits[index]:.2f} pW", f"{100 * (leakage_pw[index][position] / kits[index] - 1):+.1f}%; "
                         f"expected x{expected:.3f}"])
        rows.append([f"{CELL} {state}, unshifted", f"{leakage_pw[index][base]:.2f} pW", f"{kits[index]:.2f} pW",
                     f"{100 * (leakage_pw[index][base] / kits[index] - 1):+.1f}%; needs VT "
                     + (f"{-needed[index]:+.1f} mV" if needed[index] is not None else "beyond the sweep")])

    per_state = "; ".join(
        f"{state} (off device {off_device[index]}, channel {100 * channel_share[index]:.0f}% of its power) reads "
        f"{leakage_pw[index][base]:.2f} pW against the kit's {kits[index]:.2f} pW and "
        + (f"meets it with the threshold {needed[index]:.1f} mV lower" if needed[index] is not None
           else "does not meet it within the sweep")
        for index, state in enumerate(states))
    checks = "; ".join(
        f"{state} rose x{leakage_pw[index][SHIFTS_MV.index(10)] / leakage_pw[index][base]:.3f} for 10 mV where "
        f"10^(10/{slopes[off_device[index]]:g}) on its channel share gives "
        f"x{1 + channel_share[index] * (10 ** (10 / slopes[off_device[index]]) - 1):.3f}"
        for index, state in enumerate(states)) if 10 in SHIFTS_MV else "no 10 mV step was run"
    result = (
        f"The cards ask for BSIM-CMG {card_version} (version = {card_version} in all three; the HSPICE copies are "
        f"level {', '.join(hspice_levels)} cards with {'the same' if all(hspice_same) else 'different'} parameter values), "
        f"and ngspice evaluates them with release {run_release}, which has no version parameter and ignores "
        f"{', '.join(ignored)}; so this project and any simulator that honours version = {card_version} run different "
        f"model releases. The kit's Liberty header names {tool} and "
        + (f"{', '.join(simulators)}" if simulators else "neither the simulator nor the release")
        + "; the documents read give "
        + ("no device figure (Ion, Ioff, VT or leakage)" if not any(figures.values()) else
           f"{sum(len(found) for found in figures.values())} lines that may state a device figure")
        + f", so no card value can be checked against a documented target. Among the flavours the cards differ in "
        f"{', '.join(flavour_differing)}, and among the corners in {', '.join(corner_differing)}; phig is the same at "
        f"every corner. In the sweep, {per_state}. {checks}. One common shift fits both states only to "
        f"{100 * common_worst:.1f}% (best at {common_mv:+.1f} mV), so a single work-function offset "
        + ("reproduces the pattern" if pattern else f"gives the level but not the pattern (bound {100 * PATTERN_SHARE:.0f}%)")
        + f". Rule: ruled out if no state meets the kit within a {PLAUSIBLE_SHIFT_MV:g} mV threshold shift; supported "
        f"only if the kit's Liberty names a differing simulator or release and every state meets the kit within that "
        f"shift; not decided otherwise. Here {sum(1 for s in needed if s is not None and abs(s) <= PLAUSIBLE_SHIFT_MV)} "
        f"of {len(states)} states meet it and the Liberty "
        + ("names" if kit_simulation_named else "does not name") + " the simulation, so the verdict is "
        f"{verdict}. The release difference ({card_version} asked, {run_release} run) is real but untested: no "
        f"{card_version} model is on this machine.")
    return Finding(CANDIDATE, QUESTION, runs, ["item", "this project or card", "kit or documentation", "figure"],
                   rows, verdict, result)
