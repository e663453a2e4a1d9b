"""The whole library's sign-off lists exactly the cells that `make` builds."""

import tomllib
from pathlib import Path

from fathom_leak import library_config

ROOT = Path(__file__).resolve().parent.parent


def test_the_committed_cell_list_is_the_derivations():
    assert library_config.PATH.read_text() == library_config.text()


def test_the_list_holds_every_flavour_of_the_kits_cells_without_storage():
    cells = tomllib.loads(library_config.PATH.read_text())["library"]["cells"]
    assert len(cells) == len(set(cells)) == 3 * 175
    for flavour in ("R", "L", "SL"):
        assert {f"DECAPx1_ASAP7_75t_{flavour}", f"TIEHIx1_ASAP7_75t_{flavour}", f"AOI333xp33_ASAP7_75t_{flavour}"} <= set(cells)
        assert f"DFFHQNx1_ASAP7_75t_{flavour}" not in cells and f"ICGx1_ASAP7_75t_{flavour}" not in cells


def test_the_library_sign_off_includes_the_list_and_the_list_the_locked_limits():
    config = tomllib.loads((ROOT / "signoff" / "fathom-leak-library.toml").read_text())
    assert config["include"] == "signoff/fathom-leak-library.cells.toml"
    assert tomllib.loads(library_config.PATH.read_text())["include"] == "signoff/fathom-leak-library.limits.toml"
    assert all("FATHOM_CELLS=sample" not in bench["command"] for bench in config["bench"])
