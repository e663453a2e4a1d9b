"""reports/cells.md: each cell's highest- and lowest-leakage state at each grid corner, the stacks
that make it up with their shares, and the IDDQ (the VDD-pin current) beside the leakage power.

Leakage and shares come from the stack fits at the grid point, as written into the libraries; the
IDDQ comes from a direct ngspice run of the whole cell (the kit's netlist, read afresh) at that
corner, since no library carries it. `make cells-report` writes it.
"""

from __future__ import annotations

from pathlib import Path

from . import build, cells, liberty, logic, provenance, report, validate


def state_extremes(leakage_w: dict) -> tuple:
    """(lowest state, highest state) of {state when: watts}; a tie keeps the first written."""
    return report.extremes(leakage_w)


def stack_shares(model, fits: dict, index: int, temp_c: float, vdd_v: float) -> list:
    """[(role, devices, share)] of one state's stacks at one point, largest first."""
    terms = []
    for use in model.uses[index]:
        fit = fits[use.stack.key]
        terms.append((use.role, use.device_names, 0.0 if fit is None else float(fit.predict_w(temp_c, vdd_v)[0])))
    total = sum(power for _, _, power in terms)
    return sorted(((role, names, power / total) for role, names, power in terms), key=lambda term: -term[2])


def corner_rows(project, model, fits, temp_c: float, vdd_v: float, work: Path) -> list:
    """Lines of the table for one cell at one corner. IDDQ comes from the state bench's own direct
    run of the kit's netlist (validate.direct_cell), whose states must be the copy's."""
    leak_w = cells.state_leakage_w(model, fits, temp_c, vdd_v)
    by_when = {logic.state_when(state): power for state, power in zip(model.states, leak_w)}
    corner = validate.Corner(f"{project.config['corner']}_{liberty.corner_tag(temp_c, vdd_v)}", project.config["corner"],
                             temp_c, vdd_v, project.model_card, project.model_card)
    kit_model, direct = validate.direct_cell(project.kit, model.flavour, model.cell, corner, project.runner, work,
                                             project.settings, project.reltols)
    if [logic.state_when(s) for s in kit_model.states] != list(by_when):
        raise cells.CellError(f"{model.cell}: the copied netlist's states differ from the kit's")
    lows, highs = state_extremes(by_when)
    rows = []
    for label, when in (("lowest", lows), ("highest", highs)):
        index = list(by_when).index(when)
        shares = ", ".join(f"{role} {'+'.join(names)} {share:.0%}" for role, names, share in
                           stack_shares(model, fits, index, temp_c, vdd_v) if share >= 0.005)
        rows.append(f"| {model.cell} | {temp_c:g} C, {vdd_v:g} V | {label} | {when} | {by_when[when] * 1e12:.4g} | "
                    f"{direct[index].vdd_pin_current_a * 1e12:.4g} | {shares} |")
    return rows


def write(project, root: Path) -> Path:
    lines = ["# Cells: extreme states, their stacks, and IDDQ", "",
             f"Written by `make cells-report` (python -m fathom_leak.cli cells-report) at commit {provenance.commit_of(root)},",
             "from this project's own ngspice runs. Leakage is the libraries' figure (the sum of the state's stack fits at",
             "the grid point), with each stack's share; IDDQ is the current into the VDD pin in a direct run of the whole",
             "cell from the kit's netlist at that corner. Leakage power counts all sources (VDD and the input drivers), so",
             "IDDQ x VDD differs from it where the input drivers carry gate-tunnelling current.", "",
             "| cell | corner | state | when | leakage (pW) | IDDQ (pA) | stacks (role, devices, share) |",
             "|---|---|---|---|---|---|---|"]
    work = project.build / "cells-report"
    for flavour in project.config["flavours"]:
        models, _ = build.flavour_models(project, flavour)
        fits = build.flavour_fits(project, flavour, models)
        for model in models:
            for temp_c, vdd_v in project.grid:
                lines += corner_rows(project, model, fits, temp_c, vdd_v, work)
    path = root / "reports" / "cells.md"
    path.write_text("\n".join(lines) + "\n")
    return path
