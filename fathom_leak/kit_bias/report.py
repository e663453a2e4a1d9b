"""reports/kit-bias.md: each candidate cause with the runs that test it, its table and its verdict,
and what is shown and what is not."""

from __future__ import annotations

import importlib
from pathlib import Path

from .. import kit_compare, provenance
from . import Finding, StudyError

COMMAND = "make kit-bias-report (python -m fathom_leak.cli kit-bias-report)"
CANDIDATES = ("conditions", "netlist", "model", "definition", "mechanism")


def findings(root: Path, build: Path) -> list:
    found = []
    for name in CANDIDATES:
        module = importlib.import_module(f"fathom_leak.kit_bias.{name}")
        finding = module.study(root, build)
        if not isinstance(finding, Finding):
            raise StudyError(f"the {name} study returned no Finding")
        found.append(finding)
    return found


def gap_lines(build: Path) -> list:
    """The gap itself: the signed and absolute medians per corner and flavour, from the built libraries."""
    lines = ["| corner | flavour | entries | median error (%) | median abs error (%) |", "|---|---|---|---|---|"]
    for process, corner in kit_compare.CORNERS.items():
        entries = kit_compare.compare(kit_compare.library_paths(build / "lib", corner))
        for flavour, (absolute, signed) in kit_compare.flavour_medians_pct(entries).items():
            count = sum(1 for entry in entries if entry.flavour == flavour)
            lines.append(f"| {kit_compare.corner_label(corner)} | {flavour} | {count} | {signed:+.1f} | {absolute:.1f} |")
    return lines


def cell_text(cell) -> str:
    """A table cell as Markdown writes it: a bar inside it (|error|) would end the cell."""
    return str(cell).replace("|", "\\|")


def title(finding: Finding) -> str:
    return finding.candidate[:1].upper() + finding.candidate[1:]


def table_lines(finding: Finding) -> list:
    return ["| " + " | ".join(cell_text(name) for name in finding.header) + " |", "|" + "---|" * len(finding.header)] + \
        ["| " + " | ".join(cell_text(cell) for cell in row) + " |" for row in finding.rows]


def conclusion_lines(found: list) -> list:
    by_verdict = {verdict: [title(finding) for finding in found if finding.verdict == verdict]
                  for verdict in ("supported", "ruled out", "not decided")}
    lines = ["## Conclusion", "",
             "| verdict | candidates |", "|---|---|"]
    lines += [f"| {verdict} | {', '.join(names) if names else 'none'} |" for verdict, names in by_verdict.items()]
    lines += [""]
    if by_verdict["supported"]:
        lines += [f"Supported by this study's runs: {', '.join(by_verdict['supported'])}. Each is a difference between the "
                  "kit's characterisation and this project's that moves the leakage by the figure its section gives."]
    else:
        lines += ["No candidate is supported by this study's runs: none of the differences tested here moves the project's "
                  "leakage to the kit's."]
    if by_verdict["ruled out"]:
        lines += [f"Ruled out: {', '.join(by_verdict['ruled out'])}, each by the rule and the figures in its section."]
    if by_verdict["not decided"]:
        lines += [f"Not decided: {', '.join(by_verdict['not decided'])}; its section says what would decide it."]
    verdicts = {finding.candidate.lower(): finding.verdict for finding in found}
    if verdicts == {"conditions": "ruled out", "netlist": "ruled out", "definition": "ruled out", "mechanism": "ruled out",
                    "model": "not decided"}:
        lines += ["", "What the runs show, taken together. The kit's headers state their corner's conditions, and no single "
                  "temperature or VDD shift reproduces the kit's entries: it moves the level and leaves the pattern. The "
                  "netlist the project simulates holds the same devices as the schematic and gives the same leakage state by "
                  "state; at the four FAx1 states where the two differ, the kit follows the extracted netlist, as the project "
                  "does. No other way of counting the same currents reproduces the kit's ratios between states. The bias is "
                  "there in states where the channel alone leaks, so it is not the GIDL or gate-tunnelling terms. What is left "
                  "is the channel current itself, and there the Definition section's split points at the devices: the kit "
                  "reads the states whose pull-down is off (an off NMOS) further above the project than those whose pull-up "
                  "is off, and the Model section finds that INVx1 R would need its NMOS threshold lowered by more than its PMOS "
                  "threshold to meet the kit, by millivolts each (its table gives both). The cards ask for BSIM-CMG 107, and ngspice evaluates them "
                  "with release 111.0.0; a model release or simulator that places the two devices' thresholds a few millivolts "
                  "apart from ngspice's would give such a split, but no 107 model is on this machine, so this is not shown.",
                  "",
                  "Which of the two is right: the project's libraries are right for the cards as this machine's ngspice "
                  "evaluates them, since every entry is judged against direct runs of the kit's netlists with those cards, "
                  "and the gap is no error of the project's measurement, netlist, conditions or definition. Whether the "
                  "kit's tables are right for the cards as their authors meant them can't be decided here. The comparison "
                  "stays as it is."]
    lines += ["", "The accuracy gates are unchanged: the libraries are judged against the project's own direct ngspice runs, "
              "and the kit's tables stay a reference, compared at 40% as before."]
    return lines


def markdown(found: list, gap: list, root: Path) -> str:
    lines = ["# Why the libraries read below the kit's tables", "",
             f"Written by `{COMMAND}` at commit {provenance.commit_of(root)}, from the libraries in build/lib and this",
             "project's own ngspice runs. The kit's Liberty is read as a reference only. Each candidate cause is",
             "tested by its own runs, and its verdict follows from its figures by the rule its section states.", "",
             "## The gap", "",
             "Every leakage entry (each state's and cell_leakage_power) of the project's libraries against the kit's NLDM",
             "table of the same cell at the kit's three points:", ""] + gap + [""]
    for finding in found:
        lines += [f"## {title(finding)}", "", finding.question, "", "Run or read:", ""]
        lines += [f"- {run}" for run in finding.runs] + [""]
        lines += table_lines(finding) + ["", f"Verdict: **{finding.verdict}**. {finding.result}", ""]
    lines += conclusion_lines(found)
    return "\n".join(lines).rstrip() + "\n"


def write(project, root: Path) -> Path:
    found = findings(root, project.build)
    path = root / "reports" / "kit-bias.md"
    path.write_text(markdown(found, gap_lines(project.build), root))
    return path
