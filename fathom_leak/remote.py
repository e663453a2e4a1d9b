"""The dask.distributed client that sends decks to other machines. It knows nothing of decks: the
runner (fathom_leak/spice.py) makes each job and the function that runs it on a worker."""

from __future__ import annotations

import threading

# how long a client waits for the scheduler to answer before the run fails
CONNECT_TIMEOUT_S = 20


class SchedulerError(Exception):
    pass


class Client:
    """One scheduler's client: submit(function, argument) runs the function on a worker."""

    def __init__(self, client, address: str):
        self.client, self.address = client, address

    def submit(self, function, argument):
        return self.client.submit(function, argument, pure=False).result()

    def workers(self) -> int:
        return sum(self.client.nthreads().values()) or 1


_clients, _lock = {}, threading.Lock()


def connect(address: str) -> Client:
    """The client of the scheduler at address, one a process. A scheduler that does not answer is an
    error, raised before any deck runs."""
    with _lock:
        if address not in _clients:
            try:
                from distributed import Client as DaskClient
            except ImportError as error:
                raise SchedulerError(f"{address}: dask.distributed is not installed ({error})") from None
            try:
                client = DaskClient(address, timeout=CONNECT_TIMEOUT_S, set_as_default=False)
            except (OSError, TimeoutError) as error:
                raise SchedulerError(f"no dask scheduler answers at {address} within {CONNECT_TIMEOUT_S} s: {error}") from None
            _clients[address] = Client(client, address)
        return _clients[address]


def close_all() -> None:
    with _lock:
        for found in _clients.values():
            found.client.close()
        _clients.clear()
