"""reports/cells.md: each cell's states of extreme power and of extreme IDDQ at each grid corner,
with their stacks, every state's power and IDDQ at the nominal VDD, each state's leakage by
mechanism, and the stacks' mechanism terms beside their spline fits."""

from __future__ import annotations

from pathlib import Path

from . import build, cells, liberty, logic, mechanism, provenance, report, stack_terms, validate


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


MECHANISM_TEMPS_C = (-40.0, 25.0, 125.0, 150.0)
SHORT = {"channel": "ch", "gidl_gisl": "GIDL", "gate": "gate", "junction": "jn"}


def shares_of(parts: dict) -> dict:
    total = sum(parts.values())
    if not total > 0:
        raise cells.CellError(f"a state's mechanism parts sum to {total} W")
    return {name: value / total for name, value in parts.items()}


def leading_states(model, by_temp: dict) -> list:
    """[(mechanism, state when, share, temp_c)]: for each mechanism, the state and temperature where
    its share of the state's leakage is largest; a tie keeps the first state and temperature."""
    found = []
    for name in mechanism.MECHANISMS:
        best = None
        for temp_c, states in by_temp.items():
            for state, parts in zip(model.states, states):
                share = shares_of(parts)[name]
                if best is None or share > best[1]:
                    best = (logic.state_when(state), share, temp_c)
        found.append((name, *best))
    return found


def mechanism_rows(project, model, vdd_v: float) -> tuple:
    """(rows of every state's shares at each temperature, rows of the leading states)."""
    by_temp = {temp_c: stack_terms.state_parts_w(project, model, temp_c, vdd_v) for temp_c in MECHANISM_TEMPS_C}
    rows = []
    for index, state in enumerate(model.states):
        cols = []
        for temp_c in MECHANISM_TEMPS_C:
            shares = shares_of(by_temp[temp_c][index])
            cols.append(" / ".join(f"{shares[name]:.0%}" for name in ("channel", "gidl_gisl", "gate")))
        rows.append(f"| {model.cell} | {logic.state_when(state)} | " + " | ".join(cols) + " |")
    leads = [f"| {model.cell} | {name} | {when} | {share:.1%} | {temp_c:g} C |"
             for name, when, share, temp_c in leading_states(model, by_temp) if share > 0]
    return rows, leads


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
    top_v = max(vdd_v for _, vdd_v in project.grid)
    split = ["", "## Leakage by mechanism", "",
             f"Each state's leakage at {top_v:g} V split by mechanism: its stacks' device power by mechanism in their own",
             "runs at that point (channel, GIDL and GISL, gate tunnelling; the cards switch impact ionisation and",
             "gate-to-bulk tunnelling off and the decks give no junction areas, so the junction reads 0). 150 C lies outside",
             "the models' -40..125 C: its shares are an extrapolation of the models.", "",
             "| cell | when | " + " | ".join(f"{temp_c:g} C ch / GIDL / gate" for temp_c in MECHANISM_TEMPS_C) + " |",
             "|---|---|" + "---|" * len(MECHANISM_TEMPS_C)]
    leads = ["", "The state where each mechanism leads (its largest share of the state's leakage, over the four temperatures):", "",
             "| cell | mechanism | state | share | at |", "|---|---|---|---|---|"]
    judged = ["", "## The stacks' mechanism terms beside the spline fits", "",
              "Every boundary current of every stack (the current at VDD and each gate current), fitted both ways on the",
              "training hypercube's runs, against the stack's own runs at the held-out hypercube's points of its flavour.",
              "The ratio is |fit - run| / max(5% of run, 1 pW / VDD), the current entries' bound.", "",
              "| flavour | currents | spline: worst ratio | spline: currents beyond 1 | terms: worst ratio | terms: currents beyond 1 | terms' worst |",
              "|---|---|---|---|---|---|---|"]
    work = project.build / "cells-report"
    judgements = []
    for flavour in project.config["flavours"]:
        models, _ = build.flavour_models(project, flavour)
        fits = build.flavour_fits(project, flavour, models)
        terms = build.flavour_terms(project, flavour, models)
        for model in models:
            for temp_c, vdd_v in project.grid:
                lines += corner_rows(project, model, fits, temp_c, vdd_v, work)
            states += state_rows(project, model, fits)
            rows, leading = mechanism_rows(project, model, top_v)
            split += rows
            leads += leading
        j = stack_terms.judge(project, flavour, models, fits, terms)
        judgements.append(j)
        judged.append(f"| {flavour} | {j.currents} | {j.spline_worst:.3f} | {j.spline_beyond} | {j.terms_worst:.3f} | "
                      f"{j.terms_beyond} | {j.worst_stack} |")
    judged += ["", writer_decision(judgements)]
    path = root / "reports" / "cells.md"
    path.write_text("\n".join(lines + states + split + leads + judged) + "\n")
    return path


def writer_decision(judgements: list) -> str:
    """Which fits write the libraries inside the box, and why, from the judgements of both."""
    missing = [j for j in judgements if j.terms_beyond]
    text = ["Inside the box the spline fits write the libraries of every flavour."]
    for j in missing:
        text.append(f"In {j.flavour} the mechanism terms miss their own stacks' runs at the held-out points on {j.terms_beyond} "
                    f"of {j.currents} currents (worst ratio {j.terms_worst:.3f}, where the spline fits' worst is "
                    f"{j.spline_worst:.3f}), most on stacks whose off devices hang from a node that a conducting NMOS lifts "
                    f"towards VDD: that node sits a threshold below VDD, and the threshold's move with temperature is not in "
                    f"the device terms' forms.")
    met = [j for j in judgements if not j.terms_beyond]
    if met:
        text.append("In " + " and ".join(j.flavour for j in met) + " both meet the bound at every held-out point ("
                    + "; ".join(f"{j.flavour}: terms {j.terms_worst:.3f}, spline {j.spline_worst:.3f}" for j in met) + ").")
    text.append("The terms were judged here against the stacks' own runs only, not run through the state, current and "
                "held-out benches as the libraries' writer, so nothing shows that they meet every accuracy row at least as "
                "well as the spline fits do.")
    return "\n".join(text)
