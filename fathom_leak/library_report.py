"""reports/library.md: the whole library by cell family and flavour, from its build and its sign-off."""

from __future__ import annotations

import csv
import json
import re
from pathlib import Path

from . import build, cputime, leftout, liberty, provenance

FAMILIES = ("INV", "BUF", "NAND", "NOR", "AND", "OR", "AO", "AOI", "OA", "OAI", "XOR", "XNOR", "MAJ", "HA", "FA", "TIE", "DECAP")
# first match wins: the inverting complex gates before their plain kin, XNOR before NOR and XOR
_FAMILY_PATTERNS = (("DECAP", r"DECAP"), ("TIE", r"TIE"), ("INV", r"CKINVDC|INV"), ("BUF", r"BUF|HB\d"),
                    ("NAND", r"NAND"), ("XNOR", r"XNOR"), ("XOR", r"XOR"), ("NOR", r"NOR"), ("AND", r"AND"),
                    ("AOI", r"AOI|A2O1A1(O1)?I"), ("OAI", r"OAI|O2A1O1I"), ("AO", r"AO"), ("OA", r"OA"), ("OR", r"OR"),
                    ("MAJ", r"MAJ"), ("HA", r"HA"), ("FA", r"FA"))
SIGNOFF = "fathom-leak-library"


class LibraryReportError(Exception):
    pass


def family(cell: str) -> str:
    """The family of a cell's name (INVx1_ASAP7_75t_R: INV); a name of no family is an error."""
    base = cell.split("_")[0]
    for name, pattern in _FAMILY_PATTERNS:
        if re.match(pattern, base):
            return name
    raise LibraryReportError(f"{cell}: no cell family matches its name")


def worst_by_family(rows: list) -> dict:
    """{(family, flavour): (ratio, cell, entry)} of the rows [(cell, flavour, entry, ratio)]; of equal
    ratios the first row's."""
    found = {}
    for cell, flavour, entry, ratio in rows:
        key = (family(cell), flavour)
        if key not in found or ratio > found[key][0]:
            found[key] = (ratio, cell, entry)
    return found


def read_rows(path: Path) -> list:
    """[(cell, flavour, entry, ratio)] of a bench's state table; a missing column or a value that
    does not parse fails."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"cell", "flavour", "entry", "ratio"} - set(reader.fieldnames or ())
        if missing:
            raise LibraryReportError(f"{path}: no column {', '.join(sorted(missing))}")
        try:
            return [(row["cell"], row["flavour"], row["entry"], float(row["ratio"])) for row in reader]
        except ValueError as error:
            raise LibraryReportError(f"{path}: {error}") from None


def family_table(tables: dict, flavours: list, none_ran: str) -> list:
    """Lines of a table of each family's worst ratio per flavour, a column for each of the tables
    {column: bench state table} that exists, and a line naming those that do not."""
    ran = {name: path for name, path in tables.items() if path.is_file()}
    if not ran:
        return [none_ran]
    worst = {name: worst_by_family(read_rows(path)) for name, path in ran.items()}
    lines = ["| family | flavour | " + " | ".join(ran) + " |", "|---|---|" + "---|" * len(ran)]
    for name in FAMILIES:
        for flavour in flavours:
            values = [worst[column].get((name, flavour)) for column in ran]
            lines.append(f"| {name} | {flavour} | " + " | ".join(f"{value[0]:.3f}" if value else "" for value in values) + " |")
    missing = [name for name in tables if name not in ran]
    return lines + (["", f"Not run at {', '.join(missing)}."] if missing else [])


def bench_figures(log: Path) -> dict:
    """The `name = value` lines a bench printed to its log."""
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", log.read_text())}


def corner_names(root: Path) -> list:
    """The corners of the whole library's sign-off, in its order."""
    import tomllib
    config = tomllib.loads((root / "signoff" / "fathom-leak-library.toml").read_text())
    return [corner["name"] for corner in config["corner"]]


def write(project, root: Path) -> Path:
    root = Path(root)
    out = root / "build" / "signoff" / SIGNOFF
    entries = leftout.read(root / "signoff" / "left-out")
    corners = corner_names(root)
    flavours = project.config["flavours"]
    cells = {flavour: build.cell_names(project.config, project.kit, flavour, "library") for flavour in flavours}
    lines = ["# The whole library", "",
             f"Written by `make library-report` (python -m fathom_leak.cli library-report) at commit {provenance.commit_of(root)},",
             f"from the whole library's build (`make`, the library selection) and its sign-off (`make library-signoff`,",
             f"signoff/fathom-leak-library.toml), whose outputs it reads under build/. A part that has not run says so.", "",
             "## Cells", "",
             "Each family's cells per flavour: how many the kit's netlist holds without storage, how many every corner's",
             "library writes, and how many signoff/left-out leaves out (at one corner or more).", "",
             "| family | " + " | ".join(f"{flavour} cells | written | left out" for flavour in flavours) + " |",
             "|---|" + "---|---|---|" * len(flavours)]
    present = {}
    for flavour in flavours:
        sets = []
        for name in corners:
            process, tag = name.split("_", 1)
            path = root / "build" / "lib" / f"fathom_leak_{project.config['kit']}_{flavour}_{process}_{tag}.lib"
            sets.append(set(liberty.read(path.read_text(), str(path)).cells) if path.is_file() else set())
        present[flavour] = set.intersection(*sets) if sets else set()
    for flavour in flavours:
        whole = {cell for cell in cells[flavour] if not any(entry.cell == cell for entry in entries)}
        if present[flavour] != whole:
            lines[-2:-2] = [f"build/lib's {flavour} libraries do not hold the whole library: {len(present[flavour])} cells at every "
                            f"corner where the build writes {len(whole)}. They come from another run (the sample's) or a build "
                            f"that has not finished, and every table below reads them as they are.", ""]
    for name in FAMILIES:
        row = [name]
        for flavour in flavours:
            mine = [cell for cell in cells[flavour] if family(cell) == name]
            left = {entry.cell for entry in entries if entry.cell in mine}
            row += [str(len(mine)), str(len([cell for cell in mine if cell in present[flavour]])), str(len(left))]
        lines.append("| " + " | ".join(row) + " |")

    lines += ["", "## State bench", "",
              "The worst |predicted - direct| / max(5% of direct, 1 pW) of each family's written `leakage_power` entries",
              f"per corner and flavour, from the state bench of the sign-off (build/signoff/{SIGNOFF}/spec/leakage/).", ""]
    tables = {name: out / "spec" / "leakage" / name / "leakage_states.csv" for name in corners}
    lines += family_table(tables, flavours, "The whole library's state bench has not run on this build.")

    lines += ["", "## Held-out bench", "",
              "The worst ratio of each family over the held-out points of each process corner's fit box.", ""]
    held = {process: out / "spec" / bench / corner / "heldout_states.csv"
            for process, bench, corner in (("tt", "heldout", "tt_25C_0p70V"), ("ff", "heldout_ff", "ff_0C_0p77V"),
                                           ("ss", "heldout_ss", "ss_100C_0p63V"))}
    lines += family_table(held, flavours, "The whole library's held-out benches have not run on this build.")

    lines += ["", "## Against the kit's tables", ""]
    log = out / "spec" / "kit" / "tt_25C_0p70V" / "command.log"
    if not log.is_file():
        lines.append("The whole library's kit bench has not run on this build.")
    else:
        figures = bench_figures(log)
        lines += ["The median |ours - kit| / kit over all leakage entries of each flavour's library (bound 40%).", "",
                  "| flavour | tt 25 C 0.7 V (%) | ff 0 C 0.77 V (%) | ss 100 C 0.63 V (%) |", "|---|---|---|---|"]
        for flavour in flavours:
            values = [figures.get(f"median_error_pct_{flavour}"), figures.get(f"median_error_pct_ff_{flavour}"),
                      figures.get(f"median_error_pct_ss_{flavour}")]
            lines.append(f"| {flavour} | " + " | ".join("" if value is None else f"{value:.2f}" for value in values) + " |")

    lines += ["", "## The adder", ""]
    mapped = {flavour: root / "build" / "adder" / flavour / "cells.txt" for flavour in flavours}
    if not all(path.is_file() for path in mapped.values()):
        lines.append("The adder has not been mapped on this build.")
    else:
        lines += ["The 4-bit adder mapped by Yosys and ABC onto each flavour's library (build/adder/FLAVOUR/cells.txt).", "",
                  "| flavour | instances | cells |", "|---|---|---|"]
        for flavour, path in mapped.items():
            counts = [line.split(None, 1) for line in path.read_text().splitlines() if line and not line.startswith("#")]
            total = next((count for count, name in counts if name == "instances"), "")
            used = ", ".join(f"{count} {name}" for count, name in counts if name != "instances")
            lines.append(f"| {flavour} | {total} | {used} |")

    lines += ["", "## Time", ""]
    times = root / "build" / "library" / "times.tsv"
    if not times.is_file():
        lines.append("`make library-signoff` has not run on this build, so no time is recorded.")
    else:
        lines += ["Wall and CPU seconds of `make library-signoff`'s two steps (build/library/times.tsv).", "",
                  "| step | wall s | CPU s |", "|---|---|---|"]
        for label, _, _, wall_s, cpu_s, _ in cputime.read(times):
            lines.append(f"| {label} | {wall_s:.0f} | {cpu_s:.0f} |")

    report = out / "report.json"
    lines += ["", "## Verdict", ""]
    if report.is_file():
        verdict = json.loads(report.read_text()).get("verdict")
        lines.append(f"`signoff run signoff/fathom-leak-library.toml` ended {verdict}.")
    else:
        lines.append("The whole library's sign-off has not run on this build.")
    path = root / "reports" / "library.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
