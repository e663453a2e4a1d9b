"""The committed Liberty sample: NAND3xp33 R at tt, 25 C, 0.70 V, cut from the built library."""

from __future__ import annotations

import re
from pathlib import Path

from . import liberty

SAMPLE_CELL = "NAND3xp33_ASAP7_75t_R"


def write(project) -> Path:
    name = liberty.library_name(project.config["kit"], "R", project.config["corner"], 25.0, round(project.nominal_v, 4))
    built = project.build / "lib" / f"{name}.lib"
    text = built.read_text()
    cells = list(re.finditer(r"\n  cell \((\w+)\) \{\n.*?\n  \}(?=\n)", text, re.S))
    keep = [match for match in cells if match[1] == SAMPLE_CELL]
    if len(keep) != 1:
        raise liberty.LibertyError(f"{built} holds {len(keep)} cells named {SAMPLE_CELL}")
    head = text[:cells[0].start()]
    note = ("/* Sample: written by `make sample` (python -m fathom_leak.cli sample), which keeps only "
            f"{SAMPLE_CELL} of {built.name} as `make lib` wrote it. */\n")
    out = Path("liberty") / f"{name}.sample.lib"
    out.parent.mkdir(exist_ok=True)
    out.write_text(note + head.rstrip("\n") + keep[0][0] + "\n}\n")
    liberty.read(out.read_text().split("*/\n", 1)[1], str(out))
    return out
