"""Definition: does the kit count a state's leakage otherwise than the project, as the VDD supply
alone, the current at VSS, with its outputs loaded, or averaged over neighbouring input states?"""

from __future__ import annotations

import dataclasses
import statistics
from pathlib import Path

from .. import build as build_module, kit_compare, liberty, logic, validate
from . import Finding, StudyError

CELLS = ("INVx1", "NAND2xp5", "NOR2xp33", "NAND3xp33", "AOI22xp5", "XOR2xp5")
LOAD_CELL = "INVx1"
PROCESS = "tt"
JOBS = 2                  # ngspice processes at once
LEVEL_PCT = 5.0           # a definition meets the kit's level: |median signed error| at most this
PATTERN_PCT = 3.0         # and its pattern: median |error| of the states' ratios to their cell's mean at most this
PROJECT = "all sources"


@dataclasses.dataclass(frozen=True)
class StateRun:
    """One state's direct run: the power of all sources, the VDD pin's current and each input's."""

    cell: str                 # base name
    inputs: dict              # {pin: 0 or 1}
    outputs: int              # how many outputs the cell has
    outputs_high: int         # how many of them sit at 1
    all_sources_w: float
    vdd_a: float
    pins_a: dict              # {pin: amperes into the cell from its driver}

    @property
    def when(self) -> str:
        return logic.state_when(self.inputs)


def vdd_only_w(runs: list, vdd_v: float, load_a: float) -> list:
    return [run.vdd_a * vdd_v for run in runs]


def all_sources_w(runs: list, vdd_v: float, load_a: float) -> list:
    return [run.all_sources_w for run in runs]


def vss_w(runs: list, vdd_v: float, load_a: float) -> list:
    """VDD times the current that leaves at VSS: the VDD pin's and every input's."""
    return [(run.vdd_a + sum(run.pins_a.values())) * vdd_v for run in runs]


def loaded_w(fanout: int):
    """All sources, with each output at 1 also feeding the gate current of fanout loads through VDD.
    An output at 0 takes the loads' gate current to VSS, which no source of the cell delivers."""
    def power(runs: list, vdd_v: float, load_a: float) -> list:
        if not load_a > 0:
            raise StudyError(f"the load's gate current at 1 is {load_a} A; it must be above zero")
        return [run.all_sources_w + fanout * run.outputs_high * load_a * vdd_v for run in runs]
    return power


def neighbour_mean_w(runs: list, vdd_v: float, load_a: float) -> list:
    """Each state's power averaged with the states one input flip away."""
    found = []
    for run in runs:
        near = [other.all_sources_w for other in runs if flips(run.inputs, other.inputs) <= 1]
        found.append(statistics.fmean(near))
    return found


def cell_mean_w(runs: list, vdd_v: float, load_a: float) -> list:
    mean = statistics.fmean(run.all_sources_w for run in runs)
    return [mean] * len(runs)


def flips(first: dict, second: dict) -> int:
    if sorted(first) != sorted(second):
        raise StudyError(f"states {first} and {second} name other inputs")
    return sum(first[pin] != second[pin] for pin in first)


DEFINITIONS = {
    "VDD only": vdd_only_w,
    PROJECT: all_sources_w,
    "VSS current": vss_w,
    f"fanout 1 {LOAD_CELL}": loaded_w(1),
    f"fanout 4 {LOAD_CELL}": loaded_w(4),
    "mean with neighbours": neighbour_mean_w,
    "cell mean": cell_mean_w,
}


def pattern_errors_pct(ours: list, kit: list) -> list:
    """Per state: 100 (ours / mean of ours) / (kit / mean of kit) - 100, over one cell's states."""
    if len(ours) != len(kit) or not ours:
        raise StudyError(f"{len(ours)} states of ours against {len(kit)} of the kit's")
    if any(not value > 0 for value in [*ours, *kit]):
        raise StudyError("a state's leakage is not above zero; no ratio can be taken")
    ours_mean, kit_mean = statistics.fmean(ours), statistics.fmean(kit)
    return [100 * ((mine / ours_mean) / (theirs / kit_mean) - 1) for mine, theirs in zip(ours, kit)]


@dataclasses.dataclass
class Score:
    definition: str
    flavour: str
    level_pct: list           # per state, signed
    pattern_pct: list         # per state, signed

    @property
    def level_median_pct(self) -> float:
        return statistics.median(self.level_pct)

    @property
    def pattern_median_pct(self) -> float:
        return statistics.median(abs(error) for error in self.pattern_pct)

    @property
    def pattern_worst_pct(self) -> float:
        return max(abs(error) for error in self.pattern_pct)

    @property
    def level_met(self) -> bool:
        return abs(self.level_median_pct) <= LEVEL_PCT

    @property
    def pattern_met(self) -> bool:
        return self.pattern_median_pct <= PATTERN_PCT


def score(definition: str, flavour: str, by_cell: dict, kit_pw: dict, vdd_v: float, load_a: float) -> Score:
    """by_cell: {cell: [StateRun]}; kit_pw: {cell: {state key: pW}}. Every state must have a kit entry."""
    if not by_cell:
        raise StudyError(f"{flavour}: no cell to score")
    levels, patterns = [], []
    for cell, runs in by_cell.items():
        ours_pw = [watts * 1e12 for watts in DEFINITIONS[definition](runs, vdd_v, load_a)]
        theirs = []
        for run in runs:
            key = kit_compare.state_key(run.inputs)
            if key not in kit_pw.get(cell, {}):
                raise StudyError(f"{cell} {flavour} [{run.when}]: no kit entry for this state")
            theirs.append(kit_pw[cell][key])
        levels += [kit_compare.error_pct(mine, kit) for mine, kit in zip(ours_pw, theirs)]
        patterns += pattern_errors_pct(ours_pw, theirs)
    return Score(definition, flavour, levels, patterns)


def verdict(scores: list) -> str:
    """supported where a definition other than the project's meets the kit's level and pattern in
    every flavour; ruled out where none meets both in any flavour; not decided otherwise."""
    others = [s for s in scores if s.definition != PROJECT]
    if not others:
        raise StudyError("no definition other than the project's was scored")
    by_definition = {}
    for found in others:
        by_definition.setdefault(found.definition, []).append(found.level_met and found.pattern_met)
    if any(all(met) for met in by_definition.values()):
        return "supported"
    if not any(any(met) for met in by_definition.values()):
        return "ruled out"
    return "not decided"


def closest(scores: list, figure) -> Score:
    """The score of a definition other than the project's with the least figure; the first of a tie."""
    others = [found for found in scores if found.definition != PROJECT]
    if not others:
        raise StudyError("no definition other than the project's was scored")
    return min(others, key=figure)


def output_split(by_cell: dict, kit_pw: dict) -> tuple:
    """(median kit / ours of the states whose outputs are all at 1, the same for those all at 0),
    ours as the power of all sources."""
    high, low = [], []
    for cell, runs in by_cell.items():
        for run in runs:
            ratio = kit_pw[cell][kit_compare.state_key(run.inputs)] / (run.all_sources_w * 1e12)
            if run.outputs_high == run.outputs:
                high.append(ratio)
            elif run.outputs_high == 0:
                low.append(ratio)
    if not high or not low:
        raise StudyError("no state with every output at 1, or none with every output at 0")
    return statistics.median(high), statistics.median(low)


def direct_runs(project, runner, flavour: str, corner, work: Path) -> tuple:
    """({base name: [StateRun]}, {cell name: OurCell}) from direct runs of the kit's netlists."""
    by_cell, ours = {}, {}
    for base in CELLS:
        name = project.kit.cell_name(base, flavour)
        model, direct = validate.direct_cell(project.kit, flavour, name, corner, runner, work, project.settings,
                                             project.reltols)
        netlist = model.netlist
        outputs = netlist.output_pins()
        runs = []
        for state, point in zip(model.states, direct):
            values = logic.evaluate(netlist, state)
            levels = [values[netlist.net_of(pin)] for pin in outputs]
            if any(level not in (0, 1) for level in levels):
                raise StudyError(f"{name} [{logic.state_when(state)}]: an output is at neither rail: {levels}")
            runs.append(StateRun(base, dict(state), len(outputs), sum(levels), point.device_power_w,
                                 point.vdd_pin_current_a, dict(point.pin_currents_a)))
        by_cell[base] = runs
        ours[name] = kit_compare.OurCell(name, tuple(netlist.input_pins()),
                                         {pin: logic.liberty_function(netlist, pin) for pin in outputs})
    return by_cell, ours


def load_current_a(by_cell: dict) -> float:
    """The gate current of the load's input at 1, from its own direct run."""
    high = [run for run in by_cell[LOAD_CELL] if all(run.inputs.values())]
    if len(high) != 1 or len(high[0].pins_a) != 1:
        raise StudyError(f"{LOAD_CELL}: not one state with its one input at 1")
    return next(iter(high[0].pins_a.values()))


def study(root: Path, build: Path) -> Finding:
    project = build_module.Project(root / "config" / "asap7.toml", build)
    runner = dataclasses.replace(project.runner, jobs=JOBS)
    _, temp_c, vdd_v = kit_compare.CORNERS[PROCESS]
    corner = validate.Corner(f"{PROCESS}_{liberty.corner_tag(temp_c, vdd_v)}", PROCESS, temp_c, vdd_v,
                             project.model_card, project.model_card)
    work = project.build / "kit-bias" / "definition"
    scores, splits, loads = [], {}, {}
    flavours = project.config["flavours"]
    for flavour in flavours:
        by_cell, ours = direct_runs(project, runner, flavour, corner, work)
        paths = kit_compare.kit_library_paths(project.kit.flow_home, flavour, PROCESS)
        kit_cells = kit_compare.read_kit_cells(paths, ours, temp_c, vdd_v)
        kit_pw = {base: kit_cells[project.kit.cell_name(base, flavour)].leakage_pw for base in CELLS}
        loads[flavour] = load_current_a(by_cell)
        scores += [score(name, flavour, by_cell, kit_pw, vdd_v, loads[flavour]) for name in DEFINITIONS]
        splits[flavour] = output_split(by_cell, kit_pw)
    rows = [[s.definition, s.flavour, str(len(s.level_pct)), f"{s.level_median_pct:+.1f}", f"{s.pattern_median_pct:.1f}",
             f"{s.pattern_worst_pct:.1f}", ("yes" if s.level_met else "no") + " / " + ("yes" if s.pattern_met else "no")]
            for s in sorted(scores, key=lambda s: (list(DEFINITIONS).index(s.definition), flavours.index(s.flavour)))]
    decided = verdict(scores)
    best = closest(scores, lambda s: s.pattern_median_pct)
    nearest = closest(scores, lambda s: abs(s.level_median_pct))
    project_scores = {s.flavour: s for s in scores if s.definition == PROJECT}
    runs = [f"Direct runs of the kit's extracted netlists of {', '.join(CELLS)} in flavours {', '.join(flavours)}, every "
            f"input state, at {PROCESS} {temp_c:g} C {vdd_v:g} V with the project's model card and solver settings "
            "(validate.direct_cell: each stack's own run for the floating nodes' start, then the whole cell; outputs "
            "unloaded). Each run gives the power of all sources, the VDD pin's current and each input driver's current.",
            f"The loaded definitions add, for each output at 1, VDD times the input gate current at 1 of {LOAD_CELL} of the "
            "same flavour from its own direct run, once or four times; the pA of the loads' gate current moves the "
            "driving output by nanovolts, so the cell's own currents stand as unloaded.",
            "The kit's per-state leakage_power related to VDD, from its NLDM tables "
            f"(asap7sc7p5t_*_{{RVT,LVT,SLVT}}_TT_nldm_*.lib.gz, read by kit_compare) at {temp_c:g} C {vdd_v:g} V."]
    split_text = "; ".join(f"{flavour} {high:.2f} and {low:.2f}" for flavour, (high, low) in splits.items())
    apart = min(high / low for high, low in splits.values())
    split_reading = (f" In every flavour the kit reads the states with the output at 1 (the pull-down off) at least "
                     f"{apart - 1:.0%} further above ours than those at 0 (the pull-up off)."
                     if apart > 1 + PATTERN_PCT / 100 else "")
    load_text = ", ".join(f"{flavour} {current * 1e12:.2f} pA ({current * vdd_v * 1e12:.2f} pW)"
                          for flavour, current in loads.items())
    project_levels = ", ".join(f"{flavour} {found.level_median_pct:+.1f}%" for flavour, found in project_scores.items())
    project_patterns = ", ".join(f"{flavour} {found.pattern_median_pct:.1f}%" for flavour, found in project_scores.items())
    pattern_only = [f"{s.definition} in {s.flavour}" for s in scores
                    if s.definition != PROJECT and s.pattern_met and not s.level_met]
    pattern_text = (f" {', '.join(pattern_only)} meets the kit's pattern but not its level, so the level points elsewhere."
                    if pattern_only else " No definition other than the project's meets the kit's pattern in any flavour.")
    result = (f"A definition meets the kit where its median signed error over the states lies within {LEVEL_PCT:g}% "
              f"and the median error of each state's ratio to its cell's mean within {PATTERN_PCT:g}%. The rule: "
              "supported where a definition other than the project's meets both in every flavour, ruled out where none "
              "meets both in any flavour, not decided otherwise. "
              f"The project's definition reads {project_levels} against the kit, with pattern errors of {project_patterns}. "
              f"The nearest level of another definition is {nearest.definition} in {nearest.flavour}, "
              f"{nearest.level_median_pct:+.1f}% (pattern {nearest.pattern_median_pct:.1f}%); the nearest pattern is "
              f"{best.definition} in {best.flavour}, {best.pattern_median_pct:.1f}% (level {best.level_median_pct:+.1f}%)."
              f"{pattern_text} "
              f"The gate current of one load at 1 is {load_text}. "
              f"The kit's value over ours (all sources) has medians of {split_text} for the states with every output at 1 "
              f"and at 0.{split_reading}")
    return Finding("Definition", "Does the kit count a state's leakage otherwise than the project (VDD supply alone, "
                   "VSS current, loaded outputs, averaged over input states)?", runs,
                   ["definition", "flavour", "states", "median signed error (%)", "median pattern error (%)",
                    "worst pattern error (%)", "meets level / pattern"], rows, decided, result)
