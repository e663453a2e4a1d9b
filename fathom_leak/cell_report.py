"""reports/cells.md: each cell's states of extreme power and of extreme IDDQ at each grid corner,
with their stacks, and every state's power and IDDQ at the nominal VDD."""

from __future__ import annotations

from pathlib import Path

from . import build, cells, liberty, logic, provenance, report, validate


def state_extremes(leakage_w: dict) -> tuple:
    """(lowest state, highest state) of {state when: watts}; a tie keeps the first written."""
    return report.extremes(leakage_w)


def stack_shares(model, fits: dict, index: int, temp_c: float, vdd_v: float) -> list:
    """[(role, devices, share)] of one state's stacks' power at one point, largest first."""
    terms = []
    for use in model.uses[index]:
        fit = fits[use.stack.key]
        terms.append((use.role, use.device_names, 0.0 if fit is None else fit.power_w(temp_c, vdd_v)))
    total = sum(power for _, _, power in terms)
    return sorted(((role, names, power / total) for role, names, power in terms), key=lambda term: -term[2])


EXTREMES = (("lowest power", "power", 0), ("highest power", "power", 1), ("lowest IDDQ", "iddq", 0), ("highest IDDQ", "iddq", 1))


def corner_rows(project, model, fits, temp_c: float, vdd_v: float, work: Path) -> list:
    """Lines of the table for one cell at one corner: its states of lowest and highest power and of
    lowest and highest IDDQ, which need not be the same. IDDQ is the libraries' pg_current (VDD)
    beside the state bench's own direct run of the kit's netlist (validate.direct_cell)."""
    currents = cells.state_currents(model, fits, temp_c, vdd_v)
    whens = [logic.state_when(state) for state in model.states]
    corner = validate.Corner(f"{project.config['corner']}_{liberty.corner_tag(temp_c, vdd_v)}", project.config["corner"],
                             temp_c, vdd_v, project.model_card, project.model_card)
    kit_model, direct = validate.direct_cell(project.kit, model.flavour, model.cell, corner, project.runner, work,
                                             project.settings, project.reltols)
    if [logic.state_when(s) for s in kit_model.states] != whens:
        raise cells.CellError(f"{model.cell}: the copied netlist's states differ from the kit's")
    picked = {"power": state_extremes({when: c.power_w for when, c in zip(whens, currents)}),
              "iddq": state_extremes({when: c.vdd_a for when, c in zip(whens, currents)})}
    rows = []
    for label, figure, end in EXTREMES:
        index = whens.index(picked[figure][end])
        shares = ", ".join(f"{role} {'+'.join(names)} {share:.0%}" for role, names, share in
                           stack_shares(model, fits, index, temp_c, vdd_v) if share >= 0.005)
        rows.append(f"| {model.cell} | {temp_c:g} C, {vdd_v:g} V | {label} | {whens[index]} | {currents[index].power_w * 1e12:.4g} | "
                    f"{currents[index].vdd_a * 1e12:.4g} | {direct[index].vdd_pin_current_a * 1e12:.4g} | {shares} |")
    return rows


STATE_TEMPS_C = (-40.0, 25.0, 125.0)


def state_rows(project, model, fits) -> list:
    """Every state of one cell at the nominal VDD and the grid's temperatures: its power and its
    IDDQ as the libraries write them."""
    columns = [cells.state_currents(model, fits, temp_c, project.nominal_v) for temp_c in STATE_TEMPS_C]
    rows = []
    for index, state in enumerate(model.states):
        figures = " | ".join(f"{column[index].power_w * 1e12:.4g} | {column[index].vdd_a * 1e12:.4g}" for column in columns)
        rows.append(f"| {model.cell} | {logic.state_when(state)} | {figures} |")
    return rows


def write(project, root: Path) -> Path:
    lines = ["# Cells: extreme states, their stacks, and IDDQ", "",
             f"Written by `make cells-report` (python -m fathom_leak.cli cells-report) at commit {provenance.commit_of(root)},",
             "from this project's own ngspice runs. Leakage power and IDDQ are the libraries' figures (leakage_power and",
             "pg_current (VDD), from the state's stack fits at the grid point), with each stack's share of the power. The",
             "direct IDDQ is the current into the VDD pin in a direct run of the whole cell from the kit's netlist at that",
             "corner. Leakage power counts all sources (VDD and the input drivers), so IDDQ x VDD differs from it where",
             "the input drivers carry gate-tunnelling current, and the states of extreme power and of extreme IDDQ can differ.", "",
             "| cell | corner | state | when | leakage (pW) | IDDQ (pA) | direct IDDQ (pA) | stacks (role, devices, share) |",
             "|---|---|---|---|---|---|---|---|"]
    states = ["", f"Every state at {project.nominal_v:g} V, as written:", "",
              "| cell | when | " + " | ".join(f"{temp_c:g} C power (pW) | {temp_c:g} C IDDQ (pA)" for temp_c in STATE_TEMPS_C) + " |",
              "|---|---|" + "---|---|" * len(STATE_TEMPS_C)]
    work = project.build / "cells-report"
    for flavour in project.config["flavours"]:
        models, _ = build.flavour_models(project, flavour)
        fits = build.flavour_fits(project, flavour, models)
        for model in models:
            for temp_c, vdd_v in project.grid:
                lines += corner_rows(project, model, fits, temp_c, vdd_v, work)
            states += state_rows(project, model, fits)
    path = root / "reports" / "cells.md"
    path.write_text("\n".join(lines + states) + "\n")
    return path
