"""Decks on other machines: a dask.distributed client that sends each deck to the scheduler's workers.

A job is a deck's text as it runs in build/runs/NAME/, the contents of the files it includes from
the build folder, the path and hash of every other file it reads (the kit's model cards and the
OSDI model, which a worker must hold at the same path), the start-up file and the ngspice version.
Its result is the parsed points. The cache stays with the client: the runner stores the points
only after its own checks pass.
"""

from __future__ import annotations

import dataclasses
import hashlib
import re
import tempfile
import threading
from pathlib import Path

from . import spice

# how long a client waits for the scheduler to answer before the run fails
CONNECT_TIMEOUT_S = 20


@dataclasses.dataclass(frozen=True)
class Job:
    name: str               # the run folder's name
    text: str               # the deck, its build folder's paths written relative to the run folder
    files: tuple            # (path inside the build folder, contents) of each included file there
    outside: tuple          # (absolute path, sha256) of each other file the deck or start-up file reads
    spiceinit: str
    version: str            # the client's ngspice; a worker with another fails the job


def make_job(folder: Path, text: str, spiceinit: str, build: Path) -> Job:
    """The job of a deck that would run in folder (build/runs/NAME) with this text."""
    build = Path(build).resolve()
    files, outside = [], []
    loaded = [Path(name) for name in re.findall(r"(?m)^osdi\s+'?([^'\s]+)", spiceinit)]
    for path in spice.included_files(text, (), build / "runs" / folder.name) + loaded:
        resolved = Path(path).resolve()
        if resolved.is_relative_to(build):
            files.append((str(resolved.relative_to(build)), resolved.read_text()))
        else:
            outside.append((str(resolved), spice.file_hash(resolved)))
    return Job(folder.name, text, tuple(files), tuple(outside), spiceinit, spice.ngspice_version())


def run_job(job: Job) -> list:
    """On a worker: the deck's points, run in a folder of its own that is removed afterwards."""
    version = spice.ngspice_version()
    if version != job.version:
        raise spice.SpiceError(f"{job.name}: this worker runs {version}, the client {job.version}")
    for path, digest in job.outside:
        if not Path(path).is_file():
            raise spice.SpiceError(f"{job.name}: this worker has no {path}; workers need the kit at the client's $PDK_ROOT")
        if hashlib.sha256(Path(path).read_bytes()).hexdigest() != digest:
            raise spice.SpiceError(f"{job.name}: this worker's {path} differs from the client's")
    with tempfile.TemporaryDirectory(prefix="fathom-leak-") as root:
        for relative, contents in job.files:
            target = Path(root) / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(contents)
        return spice.run_in(Path(root) / "runs" / job.name, job.text, job.spiceinit)


class DaskExecutor:
    """Runs each deck as one task on the scheduler's workers."""

    def __init__(self, client, address: str):
        self.client, self.address = client, address

    def run(self, folder: Path, text: str, spiceinit: str, build: Path) -> list:
        job = make_job(folder, text, spiceinit, build)
        return self.client.submit(run_job, job, pure=False).result()

    def workers(self) -> int:
        return sum(self.client.nthreads().values()) or 1


_clients, _lock = {}, threading.Lock()


def connect(address: str) -> DaskExecutor:
    """The executor of the scheduler at address, one client a process. A scheduler that does not
    answer is an error, raised before any deck runs."""
    with _lock:
        if address not in _clients:
            try:
                from distributed import Client
            except ImportError as error:
                raise spice.SpiceError(f"FATHOM_SCHEDULER={address}: dask.distributed is not installed ({error})") from None
            try:
                client = Client(address, timeout=CONNECT_TIMEOUT_S, set_as_default=False)
            except (OSError, TimeoutError) as error:
                raise spice.SpiceError(f"no dask scheduler answers at {address} within {CONNECT_TIMEOUT_S} s: {error}") from None
            _clients[address] = DaskExecutor(client, address)
        return _clients[address]


def close_all() -> None:
    with _lock:
        for executor in _clients.values():
            executor.client.close()
        _clients.clear()

