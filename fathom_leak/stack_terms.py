"""The stacks' mechanism terms beside their spline fits: both judged against the stacks' own runs at
the held-out hypercube, and each state's leakage split by mechanism from its stacks' runs."""

from __future__ import annotations

import dataclasses

from . import build, cells, mechanism
from .fit import heldout_points


@dataclasses.dataclass
class Judgement:
    flavour: str
    currents: int               # boundary currents judged, each at every held-out point
    spline_worst: float         # worst |fit - run| / max(5% of run, 1 pW / VDD)
    terms_worst: float
    spline_beyond: int          # currents with a point beyond the bound
    terms_beyond: int
    worst_stack: str            # the stack and current where the terms miss most


def current_ratio(predicted_a: float, run_a: float, vdd_v: float) -> float:
    """|predicted - run| / max(5% of |run|, 1 pW / VDD), the current entries' bound."""
    return abs(predicted_a - run_a) / max(0.05 * abs(run_a), 1e-12 / vdd_v)


def judge(project, flavour: str, models: list, splines: dict, terms: dict) -> Judgement:
    """Both fits of every stack of the models against the stacks' own runs at the flavour's
    held-out points, current by current."""
    fit_cfg = project.config["fit"]
    held = heldout_points(fit_cfg["heldout_points"], fit_cfg["heldout_seed"], fit_cfg["train_seed"], project.box,
                          project.config["flavours"], fit_cfg["train_points"])[flavour]
    stacks_by_key = {key: stack for model in models for key, stack in model.stacks().items()}
    runs = cells.run_stacks(project.runner, {key: (stack, held) for key, stack in stacks_by_key.items()},
                            project.header_text, project.settings, project.reltols)
    count, worst = 0, {"spline": (0.0, ""), "terms": (0.0, "")}
    beyond = {"spline": 0, "terms": 0}
    for key, run in runs.items():
        if splines[key] is None:
            continue
        for name in cells.boundary_currents(stacks_by_key[key]):
            count += 1
            for label, fits in (("spline", splines), ("terms", terms)):
                ratios = [current_ratio(fits[key].current_a(name, temp_c, vdd_v), currents[name], vdd_v)
                          for (temp_c, vdd_v), currents in zip(held, run.currents_a)]
                if max(ratios) > 1:
                    beyond[label] += 1
                if max(ratios) > worst[label][0]:
                    worst[label] = (max(ratios), f"stack {key}, {name}")
    return Judgement(flavour, count, worst["spline"][0], worst["terms"][0], beyond["spline"], beyond["terms"], worst["terms"][1])


def state_parts_w(project, model, temp_c: float, vdd_v: float) -> list:
    """Per state: {mechanism: watts}, its stacks' device power by mechanism in their own runs at the
    point. The parts sum to the state's power from its stacks."""
    runs = cells.run_stacks(project.runner, cells.stack_points_for(model, [(temp_c, vdd_v)]), project.header_text,
                            project.settings, project.reltols)
    found = []
    for uses in model.uses:
        parts = {name: 0.0 for name in mechanism.MECHANISMS}
        for use in uses:
            for name, watts in runs[use.stack.key].parts_w[0].items():
                parts[name] += watts
        found.append(parts)
    return found


def flavour_judgement(project, flavour: str) -> Judgement:
    models, _ = build.flavour_models(project, flavour)
    return judge(project, flavour, models, build.flavour_fits(project, flavour, models), build.flavour_terms(project, flavour, models))
