"""The adder's vectors chosen from the prediction: each flavour's list at a corner, the corners that
run every vector, the corners of the benches, and a split of the direct decks that changes no value."""

import json
import math
import shutil
from pathlib import Path

import pytest

from fathom_leak import adder, build, cells, kit as kit_module, liberty, netlist, spice

from test_adder import VDD_V, write_library

ROOT = Path(__file__).resolve().parent.parent
CONFIG = build.load_config(ROOT / "config" / "asap7.toml")
SETTINGS = {"mapping_corner": "tt_25C_0p70V", "every_vector_corner_count": 2, "below_floor_vectors": 3,
            "sample_vectors": 2, "sample_seed": 1}

# sixteen vectors: IDDQ in pA, and the part of it below the floor in pA
IDDQ_PA = [40, 31, 55, 47, 38, 61, 29, 44, 52, 35, 49, 58, 33, 42, 57, 36]
BELOW_PA = [0, 3.1, 0, 9.4, 1.9, 0, 5.5, 0, 2.6, 0, 0, 0.58, 0, 6.3, 0, 1.8]


def predictions(iddq_pa, below_pa):
    return [adder.Prediction(iddq * 1e-12, 0.0, 0.0, below * 1e-12) for iddq, below in zip(iddq_pa, below_pa)]


def by_reason(picked):
    return {reason: sorted(number for number, why in picked.items() if reason in why) for reason in adder.REASONS}


def test_the_list_holds_the_extremes_the_largest_shares_and_the_sample():
    """Highest IDDQ 61 pA (vector 5), lowest 29 pA (6); shares 9.4/47 = 0.200 (3), 5.5/29 = 0.190
    (6), 6.3/42 = 0.150 (13), then 3.1/31 = 0.100 (1), which is left out. Two more are drawn."""
    picked = by_reason(adder.pick_vectors(predictions(IDDQ_PA, BELOW_PA), SETTINGS))
    assert picked["all-zero"] == [0] and picked["all-one"] == [15]
    assert picked["highest"] == [5] and picked["lowest"] == [6]
    assert picked["below-floor share"] == [3, 6, 13]
    assert len(picked["sample"]) == 2 and not set(picked["sample"]) & {0, 3, 5, 6, 13, 15}
    assert picked["every vector"] == []


def test_the_same_values_in_the_other_order_pick_the_mirrored_vectors():
    """Vector k's values given to vector 15 - k: the extremes and the shares follow their values."""
    picked = by_reason(adder.pick_vectors(predictions(IDDQ_PA[::-1], BELOW_PA[::-1]), SETTINGS))
    assert picked["all-zero"] == [0] and picked["all-one"] == [15]
    assert picked["highest"] == [10] and picked["lowest"] == [9]
    assert picked["below-floor share"] == [2, 9, 12]


def test_equals_go_to_the_lower_vector_number():
    """Vectors 2 and 9 share the highest IDDQ and vectors 4 and 11 the lowest; vectors 7, 1 and 12
    the largest share, and only two of them are taken. Given in the other order, the same."""
    iddq_pa = [50.0] * 16
    iddq_pa[2] = iddq_pa[9] = 80.0
    iddq_pa[4] = iddq_pa[11] = 20.0
    below_pa = [0.0] * 16
    for number in (12, 7, 1):
        below_pa[number] = 10.0
    settings = SETTINGS | {"below_floor_vectors": 2}
    picked = by_reason(adder.pick_vectors(predictions(iddq_pa, below_pa), settings))
    assert (picked["highest"], picked["lowest"], picked["below-floor share"]) == ([2], [4], [1, 7])
    mirrored = by_reason(adder.pick_vectors(predictions(iddq_pa[::-1], below_pa[::-1]), settings))
    assert (mirrored["highest"], mirrored["lowest"], mirrored["below-floor share"]) == ([6], [4], [3, 8])


def test_no_below_floor_entry_picks_no_vector_for_it_and_the_sample_is_fixed():
    picked = adder.pick_vectors(predictions(IDDQ_PA, [0.0] * 16), SETTINGS)
    assert by_reason(picked)["below-floor share"] == []
    assert picked == adder.pick_vectors(predictions(IDDQ_PA, [0.0] * 16), SETTINGS)


@pytest.mark.parametrize("iddq_pa, below_pa, message", [
    (IDDQ_PA[:15], BELOW_PA[:15], "15 predictions"),
    (IDDQ_PA[:1], BELOW_PA[:1], "1 predictions"),
    ([math.nan] + IDDQ_PA[1:], BELOW_PA, "vector 0 has IDDQ nan"),
    (IDDQ_PA[:3] + [0.0] + IDDQ_PA[4:], BELOW_PA, "vector 3 has IDDQ 0.0"),
    (IDDQ_PA[:3] + [-47.0] + IDDQ_PA[4:], BELOW_PA, "vector 3 has IDDQ -4.7e-11"),
    (IDDQ_PA, BELOW_PA[:3] + [47.5] + BELOW_PA[4:], "vector 3's below-floor part"),
    (IDDQ_PA, BELOW_PA[:3] + [-0.1] + BELOW_PA[4:], "vector 3's below-floor part"),
])
def test_a_garbled_prediction_fails(iddq_pa, below_pa, message):
    with pytest.raises(adder.AdderError, match=message):
        adder.pick_vectors(predictions(iddq_pa, below_pa), SETTINGS)


def test_a_missing_figure_or_too_few_vectors_for_the_sample_fails():
    with pytest.raises(adder.AdderError, match="vector 1 has IDDQ None"):
        adder.pick_vectors([predictions(IDDQ_PA, BELOW_PA)[0], object()] + predictions(IDDQ_PA, BELOW_PA)[2:], SETTINGS)
    with pytest.raises(adder.AdderError, match="10 vectors are left for a sample of 11"):
        adder.pick_vectors(predictions(IDDQ_PA, BELOW_PA), SETTINGS | {"sample_vectors": 11})


SHARES = [("tt_m40C_0p63V", 0.00307), ("tt_m40C_0p70V", 0.00133), ("tt_m40C_0p77V", 0.00059), ("tt_25C_0p70V", 0.00001),
          ("ss_100C_0p63V", 0.0), ("tt_150C_0p77V", 0.00134)]


@pytest.mark.parametrize("order", [1, -1])
def test_the_all_vector_corners_are_those_of_largest_share_in_either_order(order):
    assert adder.all_vector_corners(SHARES[::order], 2) == ["tt_m40C_0p63V", "tt_150C_0p77V"]
    assert adder.all_vector_corners(SHARES[::order], 3) == ["tt_m40C_0p63V", "tt_150C_0p77V", "tt_m40C_0p70V"]


@pytest.mark.parametrize("order", [1, -1])
def test_equal_shares_go_to_the_corner_whose_name_sorts_first(order):
    shares = [("tt_m40C_0p70V", 0.002), ("tt_25C_0p63V", 0.002), ("tt_m40C_0p63V", 0.003)][::order]
    assert adder.all_vector_corners(shares, 2) == ["tt_m40C_0p63V", "tt_25C_0p63V"]


def test_a_corners_share_is_its_largest_flavours():
    """R's share is larger though its IDDQ is a tenth of SL's; the flavours are not summed."""
    assert adder.corner_share({"R": 0.004, "L": 0.001, "SL": 0.0005}, "tt_m40C_0p63V") == 0.004
    assert adder.corner_share({"SL": 0.0005, "L": 0.001, "R": 0.004}, "tt_m40C_0p63V") == 0.004
    share = adder.flavour_share(predictions([10, 30], [1, 0.5]))
    assert share == pytest.approx(1.5 / 40)


@pytest.mark.parametrize("shares, count, message", [
    (SHARES + [("tt_m40C_0p63V", 0.001)], 2, "given twice"),
    (SHARES[:1] + [("tt_25C_0p63V", math.nan)], 1, "tt_25C_0p63V: the below-floor share is nan"),
    (SHARES[:1] + [("tt_25C_0p63V", 1.5)], 1, "is 1.5"),
    (SHARES[:1] + [("tt_25C_0p63V", None)], 1, "is None"),
    (SHARES, 7, "7 all-vector corners asked of 6"),
    (SHARES, 0, "0 all-vector corners"),
])
def test_garbled_shares_fail(shares, count, message):
    with pytest.raises(adder.AdderError, match=message):
        adder.all_vector_corners(shares, count)


def test_a_corner_with_no_flavour_or_a_garbled_share_fails():
    with pytest.raises(adder.AdderError, match="tt_150C_0p77V: no flavour runs there"):
        adder.corner_share({}, "tt_150C_0p77V")
    with pytest.raises(adder.AdderError, match="flavour L's below-floor share is -0.1"):
        adder.corner_share({"R": 0.1, "L": -0.1}, "tt_150C_0p77V")


def test_the_settings_refuse_a_list_of_all_vector_corners_and_garbled_counts():
    assert adder.adder_settings(CONFIG["adder"])["mapping_corner"] == "tt_25C_0p70V"
    with pytest.raises(adder.AdderError, match="every_vector_corners: the all-vector corners are chosen"):
        adder.adder_settings(CONFIG["adder"] | {"every_vector_corners": ["tt_m40C_0p63V", "tt_m40C_0p70V"]})
    with pytest.raises(adder.AdderError, match="has no below_floor_vectors"):
        adder.adder_settings({key: value for key, value in CONFIG["adder"].items() if key != "below_floor_vectors"})
    for key, value in (("sample_vectors", "24"), ("every_vector_corner_count", 0), ("below_floor_vectors", 2.5),
                       ("sample_seed", True)):
        with pytest.raises(adder.AdderError, match=f"{key} = .* is not a count"):
            adder.adder_settings(CONFIG["adder"] | {key: value})
    with pytest.raises(adder.AdderError, match="mapping_corner 'tt 25 C' is no corner's name"):
        adder.adder_settings(CONFIG["adder"] | {"mapping_corner": "tt 25 C"})


def test_the_benches_corners_are_signoffs():
    names = adder.signoff_corners(ROOT)
    assert names[:9] == ["tt_m40C_0p63V", "tt_m40C_0p70V", "tt_m40C_0p77V", "tt_25C_0p63V", "tt_25C_0p70V", "tt_25C_0p77V",
                         "tt_125C_0p63V", "tt_125C_0p70V", "tt_125C_0p77V"]
    assert sorted(names[9:]) == ["ff_0C_0p77V", "ff_125C_0p77V", "ff_150C_0p77V", "ss_100C_0p63V", "tt_150C_0p77V"]


def _signoff(root, text, limits=None):
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    (root / "signoff" / "fathom-leak.toml").write_text(text)
    if limits is not None:
        (root / "signoff" / "limits.toml").write_text(limits)
    return root


def test_the_corners_come_from_the_configuration_and_its_include(tmp_path):
    root = _signoff(tmp_path, 'include = "signoff/limits.toml"\n[[corner]]\nname = "tt_150C_0p77V"\n'
                              '[[corner]]\nname = "tt_25C_0p70V"\n',
                    '[[corner]]\nname = "tt_25C_0p70V"\n[[corner]]\nname = "ff_0C_0p77V"\n')
    assert adder.signoff_corners(root) == ["tt_150C_0p77V", "tt_25C_0p70V", "ff_0C_0p77V"]


@pytest.mark.parametrize("text, limits, message", [
    (None, None, "does not read"),
    ("[[corner]\nname = 1", None, "does not read .TOMLDecodeError"),
    ('[[corner]]\nname = "tt 25C"\n', None, "the name 'tt 25C'"),
    ('[[corner]]\nlib = ["x.lib"]\n', None, "the name None"),
    ('[[corner]]\nname = "tt_25C_0p70V"\n[[corner]]\nname = "tt_25C_0p70V"\n', None, "given twice"),
    ('include = "signoff/limits.toml"\n', None, "limits.toml does not read"),
    ('kind = "models"\n', None, "name no \\[\\[corner\\]\\]"),
])
def test_a_missing_or_garbled_signoff_configuration_fails(tmp_path, text, limits, message):
    root = _signoff(tmp_path, text, limits) if text is not None else tmp_path
    with pytest.raises(adder.AdderError, match=message):
        adder.signoff_corners(root)


def _design(build_folder, flavour="R"):
    """Four inputs: u1 NAND2 (a, b) -> n1, u2 NOR2 (n1, c) -> y, u3 INV (d) -> z, u4 NOR2 (a, d) -> w."""
    bits = {"a": 2, "b": 3, "c": 4, "d": 5, "n1": 6, "y": 7, "z": 8, "w": 9}
    ports = {name: {"direction": "input", "bits": [bits[name]]} for name in "abcd"}
    ports |= {name: {"direction": "output", "bits": [bits[name]]} for name in ("y", "z", "w")}

    def instance(cell, pins):
        return {"type": f"{cell}_ASAP7_75t_{flavour}",
                "port_directions": {pin: "output" if pin == "Y" else "input" for pin in pins},
                "connections": {pin: [bits[net]] for pin, net in pins.items()}}
    design = {"u1": instance("NAND2xp5", {"A": "a", "B": "b", "Y": "n1"}),
              "u2": instance("NOR2xp33", {"A": "n1", "B": "c", "Y": "y"}),
              "u3": instance("INVx1", {"A": "d", "Y": "z"}),
              "u4": instance("NOR2xp33", {"A": "a", "B": "d", "Y": "w"})}
    folder = adder.mapped_folder(build_folder, flavour)
    folder.mkdir(parents=True)
    (folder / "quad.json").write_text(json.dumps({"modules": {"quad": {"ports": ports, "cells": design, "netnames": {}}}}))


def _plan_config(count=1):
    return {"kit": "asap7", "flavours": ["R"], "adder": {"top": "quad"} | SETTINGS | {"every_vector_corner_count": count}}


def _built(tmp_path):
    """A build folder with the design mapped and its libraries at two corners."""
    _design(tmp_path)
    lib = tmp_path / "lib"
    lib.mkdir()
    for temp_c in (25.0, -40.0):
        write_library(lib / f"{liberty.library_name('asap7', 'R', 'tt', temp_c, VDD_V)}.lib", temp_c=temp_c)
    return lib


CORNERS = ["tt_m40C_0p70V", "tt_25C_0p70V"]


def test_a_plan_from_libraries_runs_every_vector_at_the_corner_of_largest_share(tmp_path):
    """The test library's currents are the same at both temperatures, so the shares are equal and the
    corner whose name sorts first runs every vector; the other runs its list."""
    lib = _built(tmp_path)
    plan = adder.make_plan(_plan_config(), tmp_path, lib, CORNERS, [])
    assert plan.every == ("tt_25C_0p70V",)
    assert plan.shares["tt_25C_0p70V"] == plan.shares["tt_m40C_0p70V"] and plan.corner_share("tt_25C_0p70V") > 0
    assert sorted(plan.reasons("tt_25C_0p70V", "R")) == list(range(16))
    assert all(why[0] == "every vector" for why in plan.reasons("tt_25C_0p70V", "R").values())
    listed = plan.reasons("tt_m40C_0p70V", "R")
    assert {0, 15} <= set(listed) and 2 + 2 <= len(listed) <= 2 + 2 + 3 + 2
    assert "every vector" not in {reason for why in listed.values() for reason in why}
    with pytest.raises(adder.AdderError, match="tt_125C_0p77V is not among the benches' corners"):
        plan.reasons("tt_125C_0p77V", "R")


def test_a_missing_library_stops_the_plan_with_its_name(tmp_path):
    _design(tmp_path)
    lib = tmp_path / "lib"
    lib.mkdir()
    write_library(lib / f"{liberty.library_name('asap7', 'R', 'tt', 25.0, VDD_V)}.lib")
    with pytest.raises(adder.AdderError, match="flavour R at ss_100C_0p63V, .*fathom_leak_asap7_R_ss_100C_0p63V.lib, is missing"):
        adder.make_plan(_plan_config(), tmp_path, lib, ["tt_25C_0p70V", "ss_100C_0p63V"], [])


def test_a_written_plan_reads_back_as_it_was_made(tmp_path):
    lib = _built(tmp_path)
    plan = adder.make_plan(_plan_config(), tmp_path, lib, CORNERS, [])
    adder.write_plan(plan, _plan_config(), tmp_path, lib)
    assert adder.read_plan(_plan_config(), tmp_path, lib, CORNERS) == plan


def test_a_plan_made_from_other_files_settings_or_corners_is_stale(tmp_path):
    lib = _built(tmp_path)
    adder.write_plan(adder.make_plan(_plan_config(), tmp_path, lib, CORNERS, []), _plan_config(), tmp_path, lib)
    with pytest.raises(adder.AdderError, match="stale .* settings"):
        adder.read_plan(_plan_config(2), tmp_path, lib, CORNERS)
    with pytest.raises(adder.AdderError, match="stale .* made for the corners"):
        adder.read_plan(_plan_config(), tmp_path, lib, CORNERS[::-1])
    changed = lib / "fathom_leak_asap7_R_tt_m40C_0p70V.lib"
    changed.write_text(changed.read_text().replace("a test library", "a changed test library"))
    with pytest.raises(adder.AdderError, match="stale .*: lib/fathom_leak_asap7_R_tt_m40C_0p70V.lib changed since"):
        adder.read_plan(_plan_config(), tmp_path, lib, CORNERS)
    changed.unlink()
    with pytest.raises(adder.AdderError, match="fathom_leak_asap7_R_tt_m40C_0p70V.lib, which the adder's vectors are chosen from"):
        adder.read_plan(_plan_config(), tmp_path, lib, CORNERS)


@pytest.mark.parametrize("garble, message", [
    (None, "plan.json is missing: `make adder` chooses the vectors"),
    (lambda text: text[:len(text) // 2], "does not read as a plan .JSONDecodeError"),
    (lambda text: text.replace('"every"', '"all"'), "does not read as a plan .KeyError"),
    (lambda text: text.replace('"all-zero"', '"all-nine"'), "reasons \\['all-nine'\\]"),
])
def test_a_missing_or_garbled_plan_fails(tmp_path, garble, message):
    lib = _built(tmp_path)
    path = adder.write_plan(adder.make_plan(_plan_config(), tmp_path, lib, CORNERS, []), _plan_config(), tmp_path, lib)
    if garble is None:
        path.unlink()
    else:
        path.write_text(garble(path.read_text()))
    with pytest.raises(adder.AdderError, match=message):
        adder.read_plan(_plan_config(), tmp_path, lib, CORNERS)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_a_run_split_into_decks_equals_one_deck(tmp_path):
    """The four-input design's sixteen vectors at -40 C in one deck and in decks of five give the same
    values at the first, a middle and the last vector, which sit in the first, second and last deck."""
    kit = kit_module.load_kit("asap7")
    _design(tmp_path)
    mapped = adder.read_mapped(tmp_path, "R", "quad")
    library = liberty.read(write_library(tmp_path / "quad.lib").read_text())
    nets = {cell: netlist.read_cell(kit.netlist_path("R"), cell) for cell in mapped.counts()}
    flat = adder.flatten(mapped, nets)
    runner = spice.Runner(tmp_path / "spice", kit.osdi_path(), jobs=2)
    header = cells.model_header(kit.model_card("tt"))
    temp_c = -40.0
    guesses = {}
    for cell, net in nets.items():
        model = cells.cell_model(net, "R")
        runs = cells.run_stacks(runner, cells.stack_points_for(model, [(temp_c, VDD_V)]), header, cells.spice_settings(CONFIG),
                                cells.attempts(CONFIG["spice"]))
        guesses[cell] = cells.floating_guesses(model, runs, 0)
    cells_path = adder.cells_file(flat, tmp_path / "spice" / "quad_cells.sp", kit.netlist_path("R"))
    settings = cells.spice_settings(CONFIG) | {"itl1": CONFIG["adder"]["spice"]["itl1"]}
    attempts = cells.attempts(CONFIG["adder"]["spice"])
    inputs = [adder.vector(mapped, number) for number in range(16)]
    common = (flat, inputs, library.cells, guesses, cells_path, header, settings, temp_c, VDD_V, "quad", attempts)
    whole, split = adder.split_decks(*common, 16), adder.split_decks(*common, 5)
    assert [len(part.inputs) for _, part in whole] == [16] and [len(part.inputs) for _, part in split] == [5, 5, 5, 1]
    one, parts = adder.run_split(runner, [whole, split], temp_c, VDD_V, attempts)
    assert len(one) == len(parts) == 16
    for number in (0, 7, 15):
        assert parts[number] == one[number]
        assert parts[number].iddq_a > 0
