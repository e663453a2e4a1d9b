"""The committed Liberty samples: the R libraries at the configuration's sample points, copied whole
from the build, which signoff's rebuilt check holds against every new build."""

from __future__ import annotations

from pathlib import Path

from . import liberty


def write(project, folder: Path = Path("liberty")) -> list:
    """The R library at each [[sample_points]] (temperature, VDD as a multiple of the nominal) of the
    configuration; each must be a grid or screen point."""
    written = []
    for temp_c, scale in project.config.get("sample_points", []):
        point = (float(temp_c), round(scale * project.nominal_v, 4))
        if point not in project.grid + project.screen:
            raise liberty.LibertyError(f"the sample point {temp_c} C, {scale} x VDD is neither a grid nor a screen point")
        name = liberty.library_name(project.config["kit"], "R", project.config["corner"], *point)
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
        written.append(out)
    return written
