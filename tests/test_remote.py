"""Decks on a dask.distributed cluster give exactly the local pool's numbers, and a scheduler that
does not answer stops the run before anything is cached."""

import dataclasses
from pathlib import Path

import distributed
import pytest

from fathom_leak import build, cells, remote, spice

ROOT = Path(__file__).resolve().parent.parent
CELL = "NAND2xp5_ASAP7_75t_R"
POINTS = [(-40.0, 0.63), (25.0, 0.7), (125.0, 0.77)]


def stack_and_direct_runs(folder: Path) -> tuple:
    """The cell's stacks and two of its states at three points, each deck run by the executor that
    FATHOM_SCHEDULER names."""
    project = build.Project(ROOT / "config" / "asap7.toml", folder)
    net, path = project.copied_netlist("R", CELL)
    model = cells.cell_model(net, "R")
    runs = cells.run_stacks(project.runner, {key: (stack, POINTS) for key, stack in model.stacks().items()},
                            project.header_text, project.settings, project.reltols)
    states = model.states[:2]
    guesses = cells.floating_guesses_per_point(model, runs, len(POINTS))
    direct = cells.run_direct(project.runner, net, path, states, POINTS, project.header_text, project.settings,
                              guesses[:2], project.reltols)
    stack_powers = {key: run.powers_w for key, run in runs.items()}
    direct_values = [[(point.device_power_w, point.vdd_pin_current_a, point.pin_currents_a) for point in state] for state in direct]
    return stack_powers, direct_values


@pytest.fixture(scope="module")
def cluster():
    with distributed.LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None) as found:
        yield found
    remote.close_all()


def test_two_dask_workers_give_exactly_the_pools_numbers(tmp_path, monkeypatch, cluster):
    monkeypatch.delenv("FATHOM_SCHEDULER", raising=False)
    local = stack_and_direct_runs(tmp_path / "local")
    monkeypatch.setenv("FATHOM_SCHEDULER", cluster.scheduler_address)
    assert spice.executor().workers() == 2
    far = stack_and_direct_runs(tmp_path / "far")
    assert far == local
    assert not (tmp_path / "far" / "runs").exists()
    assert any((tmp_path / "far" / "cache").glob("*.json"))


def test_a_worker_with_another_kit_file_fails_the_job(tmp_path):
    project = build.Project(ROOT / "config" / "asap7.toml", tmp_path)
    text = f'.include "{project.model_card}"\n.end\n'
    job = spice.make_job(tmp_path / "runs" / "deck", text, project.runner.spiceinit(), tmp_path)
    assert [path for path, _ in job.outside] == [str(project.model_card.resolve()), str(project.kit.osdi_path().resolve())]
    changed = dataclasses.replace(job, outside=((job.outside[0][0], "0" * 64),))
    with pytest.raises(spice.SpiceError, match="differs from the client's"):
        spice.run_job(changed)
    elsewhere = dataclasses.replace(job, outside=(("/nokit/7nm_TT.pm", "0" * 64),))
    with pytest.raises(spice.SpiceError, match="no /nokit/7nm_TT.pm"):
        spice.run_job(elsewhere)
    older = dataclasses.replace(job, version="ngspice-0")
    with pytest.raises(spice.SpiceError, match="the client ngspice-0"):
        spice.run_job(older)


def test_a_job_sends_every_file_outside_the_kit_whole_and_renames_its_includes(tmp_path):
    (tmp_path / "build" / "netlists").mkdir(parents=True)
    (tmp_path / "build" / "netlists" / "cell.sp").write_text('* a cell\n.include "../bench/header.sp"\n')
    (tmp_path / "build" / "bench").mkdir()
    (tmp_path / "build" / "bench" / "header.sp").write_text("* a header\n")
    (tmp_path / "elsewhere.sp").write_text("* a bench's netlist\n")
    text = f'.include "../../netlists/cell.sp"\n.include "{tmp_path / "elsewhere.sp"}"\n.end\n'
    job = spice.make_job(tmp_path / "build" / "runs" / "deck", text, "set num_threads=1\n", tmp_path / "build")
    mirror = f"mirror{tmp_path}"
    assert dict(job.files) == {f"{mirror}/build/netlists/cell.sp": '* a cell\n.include "../bench/header.sp"\n',
                               f"{mirror}/build/bench/header.sp": "* a header\n",
                               f"{mirror}/elsewhere.sp": "* a bench's netlist\n"}
    assert job.text == f'.include "../../{mirror}/build/netlists/cell.sp"\n.include "../../{mirror}/elsewhere.sp"\n.end\n'
    assert job.outside == ()


def test_a_scheduler_that_does_not_answer_fails_and_caches_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(remote, "CONNECT_TIMEOUT_S", 2)
    # port 9 (discard) has no listener here
    monkeypatch.setenv("FATHOM_SCHEDULER", "tcp://127.0.0.1:9")
    with pytest.raises(spice.SpiceError, match="no dask scheduler answers at tcp://127.0.0.1:9"):
        stack_and_direct_runs(tmp_path / "build")
    assert not (tmp_path / "build" / "cache").exists() and not (tmp_path / "build" / "runs").exists()
