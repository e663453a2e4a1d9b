"""Which commit a committed report was written from: the short hash, marked when tracked files differ."""

from __future__ import annotations

import subprocess
from pathlib import Path


class ProvenanceError(Exception):
    pass


def _git(root: Path, *arguments: str) -> str:
    done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise ProvenanceError(f"git {' '.join(arguments)} failed in {root}: {done.stderr.strip()}")
    return done.stdout.strip()


def commit_of(root: Path) -> str:
    """The short commit, and whether the tracked files differ from it; no commit is an error."""
    commit = _git(root, "rev-parse", "--short", "HEAD")
    if not commit:
        raise ProvenanceError(f"git rev-parse --short HEAD gave nothing in {root}")
    changed = _git(root, "status", "--porcelain", "--untracked-files=no")
    return f"{commit} (with uncommitted changes)" if changed else commit


PACKAGES = ("numpy", "scipy", "scikit-learn", "matplotlib")


def versions() -> dict:
    """The Python and package versions the fits and plots ran under; a missing package is an error."""
    from importlib import metadata
    import platform
    from .spice import ngspice_version
    found = {"ngspice": ngspice_version().removeprefix("ngspice-"), "python": platform.python_version()}
    for name in PACKAGES:
        try:
            found[name] = metadata.version(name)
        except metadata.PackageNotFoundError:
            raise ProvenanceError(f"the package {name} is not installed") from None
    return found


def versions_text() -> str:
    return ", ".join(f"{name} {version}" for name, version in versions().items())
