"""Bad input stops the main job with its message before any run, and writes nothing to the cache or
to build/lib."""

import gzip
import os
from pathlib import Path

import pytest

from fathom_leak import build, kit, netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def config_with(tmp_path, old, new):
    text = (ROOT / "config" / "asap7.toml").read_text()
    assert old in text
    path = tmp_path / "config.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def nothing_written(folder: Path):
    return not (folder / "cache").exists() and not (folder / "lib").exists() and not (folder / "runs").exists()


def run_main_job(config, folder):
    project = build.Project(config, folder)
    build.characterise(project)
    build.merge(project)


def test_unknown_kit_fails_and_writes_nothing(tmp_path):
    config = config_with(tmp_path, 'kit = "asap7"', 'kit = "nokit"')
    with pytest.raises(kit.KitError, match="nokit"):
        run_main_job(config, tmp_path / "build")
    assert nothing_written(tmp_path / "build")


def test_unknown_flavour_fails_and_writes_nothing(tmp_path):
    config = config_with(tmp_path, 'flavours = ["R", "L", "SL"]', 'flavours = ["R", "XL"]')
    with pytest.raises(kit.KitError, match="XL"):
        run_main_job(config, tmp_path / "build")
    assert nothing_written(tmp_path / "build")


def test_missing_header_fails_and_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    with pytest.raises(kit.KitError, match="NLDM|header|lib"):
        run_main_job(ROOT / "config" / "asap7.toml", tmp_path / "build")
    assert nothing_written(tmp_path / "build")


def test_header_without_leakage_power_unit_fails_and_writes_nothing(tmp_path, monkeypatch):
    nldm = tmp_path / "flow" / "platforms" / "asap7" / "lib" / "NLDM"
    nldm.mkdir(parents=True)
    text = (CASES / "header_no_leakage_unit.lib").read_bytes()
    for tag in ("RVT", "LVT", "SLVT"):
        with gzip.open(nldm / f"asap7sc7p5t_SIMPLE_{tag}_TT_nldm_211120.lib.gz", "wb") as handle:
            handle.write(text)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    with pytest.raises(kit.KitError, match="leakage_power_unit"):
        run_main_job(ROOT / "config" / "asap7.toml", tmp_path / "build")
    assert nothing_written(tmp_path / "build")


def test_truncated_netlist_fails_and_writes_nothing(tmp_path, monkeypatch):
    """A kit whose R netlist is cut short: the cell's .subckt has no .ends."""
    pdk = tmp_path / "pdk" / "asap7"
    (pdk / "netlist").mkdir(parents=True)
    real = Path(os.environ["PDK_ROOT"]) / "asap7"
    (pdk / "models").symlink_to(real / "models")
    source = (real / "netlist" / "asap7sc7p5t_28_R.sp").read_text().split("\n")
    start = next(i for i, line in enumerate(source) if line.startswith(".subckt NAND3xp33_ASAP7_75t_R "))
    (pdk / "netlist" / "asap7sc7p5t_28_R.sp").write_text("\n".join(source[:start + 12]) + "\n")
    for flavour in ("L", "SL"):
        (pdk / "netlist" / f"asap7sc7p5t_28_{flavour}.sp").symlink_to(real / "netlist" / f"asap7sc7p5t_28_{flavour}.sp")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(netlist.NetlistError, match="NAND3xp33_ASAP7_75t_R"):
        run_main_job(ROOT / "config" / "asap7.toml", tmp_path / "build")
    assert nothing_written(tmp_path / "build")


def test_grid_holds_the_specification_corners():
    """The grid is -40, 25, 125 C by 0.9, 1.0, 1.1 times the kit's nominal 0.7 V."""
    config = build.load_config(ROOT / "config" / "asap7.toml")
    assert build.grid(config, 0.7) == [(t, v) for t in (-40.0, 25.0, 125.0) for v in (0.63, 0.7, 0.77)]


def test_second_build_runs_no_ngspice(tmp_path, monkeypatch):
    """A second build with nothing changed comes wholly from the cache: no ngspice process starts.
    One cell in one flavour keeps the test short."""
    text = (ROOT / "config" / "asap7.toml").read_text()
    old_cells = next(line for line in text.splitlines() if line.startswith("sample_cells = "))
    config = config_with(tmp_path, old_cells, 'sample_cells = ["NAND3xp33"]')
    config.write_text(config.read_text().replace('flavours = ["R", "L", "SL"]', 'flavours = ["R"]'))
    run_main_job(config, tmp_path / "build")
    first = (tmp_path / "build" / "lib" / "fathom_leak_asap7_R_tt_25C_0p70V.lib").read_text()

    def no_run(*args, **kwargs):
        raise AssertionError("ngspice was started on a build with nothing changed")

    monkeypatch.setattr("fathom_leak.spice.run_in", no_run)
    run_main_job(config, tmp_path / "build")
    assert (tmp_path / "build" / "lib" / "fathom_leak_asap7_R_tt_25C_0p70V.lib").read_text() == first


def test_a_corner_configuration_takes_its_base_and_its_own_box(tmp_path):
    from fathom_leak import build as build_module
    ff = build_module.Project(build_module.ROOT / "config" / "asap7_ff.toml", tmp_path)
    assert ff.config["corner"] == "ff" and ff.config["cells"] == build_module.load_config(build_module.ROOT / "config" / "asap7.toml")["cells"]
    assert ff.grid == [(0.0, 0.77)] and ff.model_card.name == "7nm_FF.pm"
    assert ff.box.temp_c == (-15.0, 150.0) and ff.box.vdd_v == (0.7315, 0.8085)
    assert ff.screen == [(125.0, 0.77), (150.0, 0.77)] and ff.device_box.temp_c == (-15.0, 125.0)
    assert {(0.0, 0.77), (125.0, 0.77), (150.0, 0.77)} <= set(ff.training["R"])
    (tmp_path / "base.toml").write_text((build_module.ROOT / "config" / "asap7.toml").read_text())
    (tmp_path / "outside.toml").write_text('base = "base.toml"\ncorner = "ss"\ntemps_c = [100]\nvdd_scales = [1.0]\n'
                                           'box_temps_c = [0, 50]\nbox_vdd_scales = [0.95, 1.05]\n')
    with pytest.raises(build_module.cells.CellError, match="outside the fit's box"):
        build_module.Project(tmp_path / "outside.toml", tmp_path)
    (tmp_path / "twice.toml").write_text('base = "outside.toml"\n')
    with pytest.raises(build_module.cells.CellError, match="one level is all"):
        build_module.load_config(tmp_path / "twice.toml")


def test_each_process_corner_has_its_configuration():
    from fathom_leak import build as build_module, validate
    assert validate.config_path_for(build_module.ROOT, "ss").name == "asap7_ss.toml"
    assert validate.config_path_for(build_module.ROOT, "tt").name == "asap7.toml"
    with pytest.raises(validate.ValidateError, match="no configuration"):
        validate.config_path_for(build_module.ROOT, "nokit")


def test_the_kit_cell_list_is_derived_from_its_netlist_and_a_bad_word_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FATHOM_CELLS", "library")
    project = build.Project(ROOT / "config" / "asap7.toml", tmp_path / "build")
    names = project.cell_names("SL")
    assert len(names) == 175 and "DECAPx1_ASAP7_75t_SL" in names and "DFFHQNx1_ASAP7_75t_SL" not in names
    wrong = build.Project(config_with(tmp_path, 'cells = "kit"', 'cells = "all"'), tmp_path / "build")
    with pytest.raises(build.cells.CellError, match="a list of base names"):
        wrong.cell_names("R")
    monkeypatch.setenv("FATHOM_CELLS", "nokit")
    with pytest.raises(build.cells.CellError, match="one of library, sample"):
        project.cell_names("R")


def test_the_sample_is_the_locked_cells_with_the_adders_basis():
    import tomllib
    project = build.Project(ROOT / "config" / "asap7.toml", ROOT / "build")
    sample = {cell for flavour in project.config["flavours"] for cell in build.cell_names(project.config, project.kit, flavour, "sample")}
    locked = tomllib.loads((ROOT / "signoff" / "fathom-leak.limits.toml").read_text())["library"]["cells"]
    basis = [cell["name"] for cell in tomllib.loads((ROOT / "signoff" / "fathom-leak.toml").read_text())["cell"]]
    assert sample == set(locked) | set(basis)
    adder = project.config["adder"]
    assert {adder["inverter"], *adder["two_input"], *adder["buffer"]} <= set(project.config["sample_cells"])
    assert set(project.cell_names("R")) == {cell for cell in sample if cell.endswith("_R")}


def test_a_stack_run_that_fails_names_the_cells_that_use_the_stack(tmp_path, monkeypatch):
    project = build.Project(ROOT / "config" / "asap7.toml", tmp_path / "build")
    models = [build.cells.cell_model(build.netlist_module.read_cell(project.kit.netlist_path("R"), cell), "R")
              for cell in ("INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R")]
    inverter, nand = (set(model.stacks()) for model in models)
    only_nand = sorted(nand - inverter)[0]

    def refuse(*args, **kwargs):
        raise build.cells.StackFailures({only_nand: build.spice.NoSolution(
            f"{tmp_path}/runs/stack-{only_nand}-0123456789ab/deck.sp: point 3: no attempt gives a usable solution")})
    monkeypatch.setattr(build.cells, "run_stacks", refuse)
    with pytest.raises(build.UnsolvedStacks, match="^the stack of NAND2xp5_ASAP7_75t_R: .*point 3"):
        build.flavour_runs(project, "R", models)
    shared = sorted(nand & inverter)
    if shared:
        assert build.users_of(shared[0], models) == "the stack of INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R"
    assert build.users_of("0123456789abcdef", models) == "the stack of no cell of this flavour"


def test_a_stack_whose_solutions_all_break_the_sign_rule_is_named_after_every_other_has_run(tmp_path, monkeypatch):
    project = build.Project(ROOT / "config" / "asap7.toml", tmp_path / "build")
    net = build.netlist_module.read_cell(project.kit.netlist_path("R"), "NAND2xp5_ASAP7_75t_R")
    wanted = {key: (stack, [(25.0, 0.7)]) for key, stack in build.cells.cell_model(net, "R").stacks().items()
              if not stack.unbiased()}
    assert len(wanted) > 1
    broken = sorted(wanted)[0]
    real = build.cells.stack_run
    seen = []

    def judged(stack, *args):
        seen.append(stack.key)
        if stack.key == broken:
            raise build.cells.CellError(f"stack-{broken}: point 0: the gate 1 current is 2.046e-15 A, of the wrong sign for its rail")
        return real(stack, *args)
    monkeypatch.setattr(build.cells, "stack_run", judged)
    with pytest.raises(build.cells.StackFailures) as raised:
        build.cells.run_stacks(project.runner, wanted, project.header_text, project.settings, project.reltols)
    assert list(raised.value.errors) == [broken] and set(seen) == set(wanted)
    # the rule is a check of the runner's choice: the point tried every setting before it failed
    message = str(raised.value.errors[broken])
    assert isinstance(raised.value.errors[broken], build.spice.NoSolution) and "wrong sign" in message
    assert f"attempt {len(project.reltols) - 1}" in message


def test_the_runner_names_the_deck_whose_run_fails(tmp_path, monkeypatch):
    def fail(self, deck, version, check, adjust):
        raise build.spice.SpiceError("no attempt gives a usable solution")
    monkeypatch.setattr(build.spice.Runner, "_one", fail)
    with pytest.raises(build.spice.SpiceError) as raised:
        build.spice.Runner(tmp_path, None, jobs=1).run_all([build.spice.Deck("stack-0123456789abcdef", "* a deck\n")])
    assert raised.value.deck == "stack-0123456789abcdef"


@pytest.mark.parametrize("jobs", [1, 3])
def test_every_deck_runs_before_the_points_with_no_solution_are_named(tmp_path, monkeypatch, jobs):
    ran = []

    def one(self, deck, version, check, adjust):
        ran.append(deck.name)
        if deck.name.endswith("bad"):
            raise build.spice.NoSolution(f"{deck.name}: point 0: no attempt gives a usable solution")
        return []
    monkeypatch.setattr(build.spice.Runner, "_one", one)
    decks = [build.spice.Deck(name, "* a deck\n") for name in ("stack-a-bad", "stack-b", "stack-c-bad", "stack-d")]
    with pytest.raises(build.spice.DeckFailures) as raised:
        build.spice.Runner(tmp_path, None, jobs=jobs).run_all(decks, every=True)
    assert sorted(ran) == sorted(deck.name for deck in decks)
    assert list(raised.value.errors) == ["stack-a-bad", "stack-c-bad"]


def test_a_failure_other_than_no_solution_stops_a_run_of_every_deck(tmp_path, monkeypatch):
    def one(self, deck, version, check, adjust):
        if deck.name == "stack-crash":
            raise build.spice.SpiceError(f"{deck.name}: ngspice exited with 139")
        raise build.spice.NoSolution(f"{deck.name}: point 0: no attempt gives a usable solution")
    monkeypatch.setattr(build.spice.Runner, "_one", one)
    decks = [build.spice.Deck(name, "* a deck\n") for name in ("stack-bad", "stack-crash")]
    with pytest.raises(build.spice.SpiceError, match="exited with 139") as raised:
        build.spice.Runner(tmp_path, None, jobs=1).run_all(decks, every=True)
    assert not isinstance(raised.value, build.spice.DeckFailures)


def sample_with_a_stack_that_fails(tmp_path, monkeypatch, listed: str):
    """The sample's R cells, with every stack that NAND2xp5 alone uses failing."""
    project = build.Project(ROOT / "config" / "asap7.toml", tmp_path / "build")
    project.config["flavours"] = ["R"]
    project.left_out_path = tmp_path / "left-out"
    project.left_out_path.write_text(listed)
    nets = {cell: build.netlist_module.read_cell(project.kit.netlist_path("R"), cell) for cell in project.cell_names("R")}
    keys = {cell: set(build.cells.cell_model(net, "R").stacks()) for cell, net in nets.items()}
    others = set().union(*(found for cell, found in keys.items() if cell != "NAND2xp5_ASAP7_75t_R"))
    failing = sorted(keys["NAND2xp5_ASAP7_75t_R"] - others)
    assert failing

    def runs(runner, wanted, *args, **kwargs):
        errors = {key: build.spice.NoSolution(f"stack {key}: point 17: no attempt gives a usable solution")
                  for key in failing if key in wanted}
        if errors:
            raise build.cells.StackFailures(errors)
        return {key: None for key in wanted}
    monkeypatch.setattr(build.cells, "run_stacks", runs)
    return project


def test_a_cell_whose_stack_has_no_solution_stops_the_build_unless_left_out_everywhere(tmp_path, monkeypatch):
    project = sample_with_a_stack_that_fails(tmp_path, monkeypatch, "")
    with pytest.raises(build.spice.SpiceError, match="^NAND2xp5_ASAP7_75t_R: a stack has no solution"):
        build.flavour_models(project, "R")
    at_one_corner = "NAND2xp5_ASAP7_75t_R/tt_25C_0p70V  library  no operating point at one training point (make)\n"
    project = sample_with_a_stack_that_fails(tmp_path, monkeypatch, at_one_corner)
    with pytest.raises(build.spice.SpiceError, match="does not leave the cell out at every corner"):
        build.flavour_models(project, "R")


def test_a_cell_left_out_everywhere_for_a_stack_with_no_solution_is_dropped_and_named(tmp_path, monkeypatch):
    everywhere = "NAND2xp5_ASAP7_75t_R/*  library  no operating point at one training point (make)\n"
    project = sample_with_a_stack_that_fails(tmp_path, monkeypatch, everywhere)
    models, files = build.flavour_models(project, "R")
    assert "NAND2xp5_ASAP7_75t_R" not in {model.cell for model in models} | set(files)
    assert len(models) == len(project.cell_names("R")) - 1
    assert list(project.unsolved) == ["NAND2xp5_ASAP7_75t_R"] and "point 17" in project.unsolved["NAND2xp5_ASAP7_75t_R"]


def test_the_unsolved_cells_are_written_with_their_errors_and_their_old_fragments_removed(tmp_path):
    project = build.Project(ROOT / "config" / "asap7.toml", tmp_path / "build")
    with pytest.raises(build.cells.CellError, match="run make first"):
        build.read_unsolved(project.build, "tt")
    stale = build.fragment_folder(project) / "R" / "25C_0p70V" / "NOR4xp75_ASAP7_75t_R.lib"
    kept = stale.with_name("NOR4xp25_ASAP7_75t_R.lib")
    stale.parent.mkdir(parents=True)
    stale.write_text("  cell (NOR4xp75_ASAP7_75t_R) {\n  }\n")
    kept.write_text("  cell (NOR4xp25_ASAP7_75t_R) {\n  }\n")
    project.unsolved["NOR4xp75_ASAP7_75t_R"] = "stack d7a6fbb0972242e4: point 17: no attempt gives a usable solution"
    build.write_unsolved(project)
    assert build.read_unsolved(project.build, "tt") == project.unsolved
    assert not stale.exists() and kept.exists()


def test_a_build_of_some_flavours_keeps_every_flavours_training_points(tmp_path):
    whole = build.Project(ROOT / "config" / "asap7.toml", tmp_path / "build")
    some = build.Project(ROOT / "config" / "asap7.toml", tmp_path / "build", ["SL", "R"])
    assert whole.built_flavours == ["R", "L", "SL"] and some.built_flavours == ["R", "SL"]
    assert some.training == whole.training
    with pytest.raises(build.cells.CellError, match="nokit"):
        build.Project(ROOT / "config" / "asap7.toml", tmp_path / "build", ["R", "nokit"])


def test_a_build_of_some_flavours_keeps_the_unsolved_cells_of_the_others(tmp_path):
    whole = build.Project(ROOT / "config" / "asap7.toml", tmp_path / "build")
    whole.unsolved = {"NOR4xp75_ASAP7_75t_R": "no solution", "NOR5xp2_ASAP7_75t_SL": "no solution"}
    build.write_unsolved(whole)
    some = build.Project(ROOT / "config" / "asap7.toml", tmp_path / "build", ["L", "SL"])
    some.unsolved = {"NOR5xp2_ASAP7_75t_L": "no solution"}
    build.write_unsolved(some)
    assert sorted(build.read_unsolved(tmp_path / "build", "tt")) == ["NOR4xp75_ASAP7_75t_R", "NOR5xp2_ASAP7_75t_L"]


@pytest.mark.parametrize("jobs", [1, 3])
@pytest.mark.parametrize("bad", ["a", "c"])
def test_every_chain_runs_before_the_states_with_no_solution_are_named(tmp_path, monkeypatch, jobs, bad):
    """A chain stops at its deck with no solution and runs no later deck; the other chains finish."""
    ran = []

    def one(self, deck, version, check, adjust):
        ran.append(deck.name)
        if deck.name == f"cell-{bad}-part1":
            raise build.spice.NoSolution(f"{deck.name}: point 0: no attempt gives a usable solution")
        return [deck.name]

    def chain(name):
        return [lambda done, part=part: build.spice.Deck(f"cell-{name}-part{part}", "* a deck\n") for part in range(3)]
    monkeypatch.setattr(build.spice.Runner, "_one", one)
    with pytest.raises(build.spice.DeckFailures) as raised:
        build.spice.Runner(tmp_path, None, jobs=jobs).run_chains([chain(name) for name in "abc"], every=True)
    assert list(raised.value.errors) == [f"cell-{bad}-part1"]
    assert f"cell-{bad}-part2" not in ran and len(ran) == 8
    good = [name for name in "abc" if name != bad]
    assert [points is None for points in raised.value.results] == [name == bad for name in "abc"]
    assert all(raised.value.results["abc".index(name)] == [[f"cell-{name}-part{part}"] for part in range(3)] for name in good)
    with pytest.raises(build.spice.NoSolution):
        build.spice.Runner(tmp_path, None, jobs=jobs).run_chains([chain(name) for name in "abc"])


def test_run_direct_many_names_each_state_with_no_solution(tmp_path, monkeypatch):
    project = build.Project(ROOT / "config" / "asap7.toml", tmp_path / "build")
    jobs = []
    for cell in ("INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"):
        net, path = project.copied_netlist("R", cell)
        model = build.cells.cell_model(net, "R")
        jobs.append((model.netlist, path, model.states, [{} for _ in model.states]))

    def one(self, deck, version, check, adjust):
        raise build.spice.NoSolution(f"{deck.name}: point 0: no attempt gives a usable solution")
    monkeypatch.setattr(build.spice.Runner, "_one", one)
    with pytest.raises(build.cells.DirectFailures) as raised:
        build.cells.run_direct_many(project.runner, jobs, [(-40.0, 0.63)], project.header_text, project.settings,
                                    project.reltols, every=True)
    assert sorted(raised.value.errors) == [(0, 0), (0, 1), (1, 0), (1, 1), (1, 2), (1, 3)]
    assert "cell-NAND2xp5_ASAP7_75t_R-10" in str(raised.value.errors[1, 2])
    assert raised.value.results == [[None, None], [None] * 4]
    with pytest.raises(build.spice.NoSolution):
        build.cells.run_direct_many(project.runner, jobs, [(-40.0, 0.63)], project.header_text, project.settings,
                                    project.reltols)
