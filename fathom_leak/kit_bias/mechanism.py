"""Mechanism: does the bias follow a state's GIDL or gate share, or is it there where the channel
alone leaks?"""

from __future__ import annotations

import statistics
from pathlib import Path

import numpy as np

from .. import build, kit_compare, logic, mechanism, stack_terms
from . import Finding, StudyError

CONFIGS = {"tt": "asap7.toml", "ff": "asap7_ff.toml", "ss": "asap7_ss.toml"}
CHANNEL_LED = 0.95        # a state whose channel carries at least this share of its leakage
OTHER_LED = 0.20          # a state whose GIDL and gate currents carry at least this share


def state_shares(project, flavour: str, temp_c: float, vdd_v: float) -> dict:
    """{(cell, when): {mechanism: share of the state's leakage}} from the stacks' own runs."""
    models, _ = build.flavour_models(project, flavour)
    found = {}
    for model in models:
        for state, parts in zip(model.states, stack_terms.state_parts_w(project, model, temp_c, vdd_v)):
            total = sum(parts.values())
            if not total > 0:
                raise StudyError(f"{model.cell} {logic.state_when(state)}: its mechanism parts sum to {total} W")
            found[(model.cell, logic.state_when(state))] = {name: value / total for name, value in parts.items()}
    return found


def paired(entries: list, shares: dict) -> list:
    """[(error_pct, shares)] of every state entry; cell_leakage_power is no state and is left out. An
    entry whose state has no shares is an error."""
    found = []
    for entry in entries:
        if entry.entry == kit_compare.CELL_ENTRY:
            continue
        key = (entry.cell, entry.entry)
        if key not in shares:
            raise StudyError(f"{entry.cell} [{entry.entry}]: no mechanism shares for this state")
        found.append((entry.error_pct, shares[key]))
    if not found:
        raise StudyError("no state entry to pair with its mechanism shares")
    return found


def other_share(shares: dict) -> float:
    return shares["gidl_gisl"] + shares["gate"]


def groups(pairs: list) -> tuple:
    """(errors of the channel-led states, errors of the states where GIDL and gate lead at least
    OTHER_LED)."""
    channel = [error for error, shares in pairs if shares["channel"] >= CHANNEL_LED]
    other = [error for error, shares in pairs if other_share(shares) >= OTHER_LED]
    return channel, other


def share_fit(groups_of_pairs: dict) -> tuple:
    """({flavour: error with no GIDL and no gate current in %}, the error's change in points over the
    states' own range of GIDL and gate share): log10(ours / kit) fitted with a level of its own per
    flavour, so that the flavours' levels are not read as the share's effect, and one slope in the
    two shares summed (apart, they move together and their slopes are not resolved)."""
    names = list(groups_of_pairs)
    rows, targets = [], []
    for position, name in enumerate(names):
        for error, shares in groups_of_pairs[name]:
            ratio = 1 + error / 100
            if not ratio > 0:
                raise StudyError(f"{name}: a state's leakage is not above zero")
            rows.append([1.0 if other == position else 0.0 for other in range(len(names))] + [other_share(shares)])
            targets.append(np.log10(ratio))
    if len(rows) < len(names) + 2:
        raise StudyError(f"a fit of {len(names)} levels and a slope needs {len(names) + 2} states or more, not {len(rows)}")
    features = np.array(rows)
    solution, *_ = np.linalg.lstsq(features, np.array(targets), rcond=None)
    levels = {name: 100 * (10 ** solution[position] - 1) for position, name in enumerate(names)}
    widest = features[:, -1].max()
    return levels, 100 * (10 ** (solution[-1] * widest) - 1), widest


MAIN_SHARE = 2 / 3        # the channel's own bias is the main cause if it is this share of the whole at least
MINOR_SHARE = 1 / 3       # and no cause at all below this share


def verdict(fits: list) -> str:
    """fits: [(median error of all states in %, fitted error with no GIDL and no gate in %)] per
    corner and flavour. ruled out where everywhere the channel's own bias is at least MAIN_SHARE of
    the whole: the bias is there with no GIDL or gate current at all. supported where everywhere it
    is under a third; not decided between."""
    if not fits:
        raise StudyError("no corner to judge")
    shares = [base / whole for whole, base in fits]
    if all(share >= MAIN_SHARE for share in shares):
        return "ruled out"
    if all(share < MINOR_SHARE for share in shares):
        return "supported"
    return "not decided"


def median_or_none(values: list):
    return statistics.median(values) if values else None


def study(root: Path, build_folder: Path) -> Finding:
    rows, runs, fits = [], [], []
    for process, name in CONFIGS.items():
        project = build.Project(root / "config" / name, build_folder)
        _, temp_c, vdd_v = kit_compare.CORNERS[process]
        entries = kit_compare.compare(kit_compare.library_paths(build_folder / "lib", kit_compare.CORNERS[process]))
        every = {}
        for flavour in project.config["flavours"]:
            pairs = paired([entry for entry in entries if entry.flavour == flavour], state_shares(project, flavour, temp_c, vdd_v))
            every[flavour] = pairs
            channel, other = groups(pairs)
            rows.append([process, flavour, str(len(pairs)), f"{statistics.median(error for error, _ in pairs):+.1f}",
                         f"{statistics.median(channel):+.1f} ({len(channel)})" if channel else "none",
                         f"{statistics.median(other):+.1f} ({len(other)})" if other else "none",
                         f"{statistics.median(other_share(shares) for _, shares in pairs):.1%}"])
        fits.append((process, {flavour: statistics.median(error for error, _ in pairs) for flavour, pairs in every.items()},
                     share_fit(every)))
        runs.append(f"{process} {temp_c:g} C {vdd_v:g} V")
    decided = verdict([(whole[flavour], levels[flavour]) for _, whole, (levels, _, _) in fits for flavour in whole])
    fit_text = "; ".join(f"at {process}, " + ", ".join(f"{flavour} {whole[flavour]:+.1f}% (all states) and {levels[flavour]:+.1f}% (neither)"
                                                      for flavour in whole)
                         + f", a state's GIDL and gate share moving it by {moved:+.1f} points from 0 to the largest share, {widest:.1%}"
                         for process, whole, (levels, moved, widest) in fits)
    result = (f"Fitting log10(ours / kit) with a level per flavour and one slope in each state's GIDL and gate share: {fit_text}. "
              f"The rule: the GIDL and gate terms are ruled out as the main cause where, at every corner and flavour, the error "
              f"the fit gives a state with neither is at least {MAIN_SHARE:.0%} of the flavour's median error, and supported where "
              f"it is under {MINOR_SHARE:.0%}; between, not decided.")
    runs = [f"At each of the kit's points ({', '.join(runs)}): every state entry of the libraries in build/lib against the "
            "kit's table (kit_compare), and each state's leakage split by mechanism from its stacks' own runs at that point "
            "(stack_terms.state_parts_w: each device's power by mechanism, its terminal currents checked against their sums)."]
    return Finding("Mechanism", "Does the bias follow a state's GIDL or gate-tunnelling share?", runs,
                   ["corner", "flavour", "states", "median error, all (%)",
                    f"median error, channel at least {CHANNEL_LED:.0%} (%) (states)",
                    f"median error, GIDL and gate at least {OTHER_LED:.0%} (%) (states)", "median GIDL and gate share"],
                   rows, decided, result)
