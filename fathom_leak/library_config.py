"""signoff/fathom-leak-library.cells.toml: the whole library's cell list for its sign-off, derived
from the kit's netlists as `make` builds them, with the include of the locked limits."""

from __future__ import annotations

from pathlib import Path

from . import build

ROOT = Path(__file__).resolve().parent.parent
PATH = ROOT / "signoff" / "fathom-leak-library.cells.toml"


def text(config_path: Path = ROOT / "config" / "asap7.toml") -> str:
    config = build.load_config(config_path)
    kit = build.kit_module.load_kit(config["kit"], config.get("devices"))
    names = [cell for flavour in config["flavours"] for cell in build.cell_names(config, kit, flavour, "library")]
    lines = ["# Written by fathom-leak (make library-cells) from the kit's netlists: every cell that the",
             f"# library selection of {Path(config_path).name} builds, {len(names)} in all. Do not edit; tests/test_library_config.py",
             "# checks it against the derivation.",
             'include = "signoff/fathom-leak-library.limits.toml"',
             "",
             "[library]",
             "cells = ["]
    lines += [f'  "{name}",' for name in names]
    lines[-1] = lines[-1].rstrip(",")
    lines.append("]")
    return "\n".join(lines) + "\n"


def write(path: Path = PATH) -> Path:
    path.write_text(text())
    return path
