"""The committed Liberty sample: the R library at tt, 25 C and the nominal VDD, copied whole from
the build, which signoff's rebuilt check holds against every new build."""

from __future__ import annotations

from pathlib import Path

from . import liberty


def write(project, folder: Path = Path("liberty")) -> Path:
    name = liberty.library_name(project.config["kit"], "R", project.config["corner"], 25.0, round(project.nominal_v, 4))
    built = project.build / "lib" / f"{name}.lib"
    if not built.is_file():
        raise liberty.LibertyError(f"{built} does not exist: make lib writes it")
    text = built.read_text()
    liberty.read(text, str(built))
    note = (f"/* Copied by `make sample` (python -m fathom_leak.cli sample) from {built.name} as `make lib` wrote it; "
            "signoff's rebuilt check holds it against each new build. */\n")
    out = Path(folder) / f"{name}.lib"
    out.parent.mkdir(exist_ok=True)
    out.write_text(note + text)
    return out
