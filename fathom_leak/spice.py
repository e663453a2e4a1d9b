"""The ngspice runner: each deck in its own folder and ngspice session, cached by its hash.

The runner knows nothing of leakage. A deck is a list of operating points (or transients) that one
ngspice session steps through; before each point it writes a marker line `@@point K` to its log
and to its output file, and after it the vectors the caller asked for as `name = value` lines.
A point whose log shows an error or a transient op, or whose values are missing or do not parse,
is an error naming the deck's path. A caller's check runs before anything is cached, so a point
that fails it is never cached.
"""

from __future__ import annotations

import concurrent.futures
import dataclasses
import functools
import hashlib
import json
import math
import os
import re
import string
import subprocess
import threading
from pathlib import Path

DECKS = Path(__file__).resolve().parent.parent / "decks"
MARKER = "@@point"
ATTEMPT = "@@attempt"

# Lines of an ngspice log that make a point worthless. "gmin stepping" and "source stepping" are
# not among them: such a point is kept only if the caller's solution checks pass.
# ngspice's notes can land inside other lines, so none of these is anchored to a line's start.
_ERROR = re.compile(r"(?i)\berror\b\s*:|\bfatal\b|simulation\(s\) aborted|no such vector|"
                    r"timestep too small|singular matrix|no convergence|iteration limit reached|"
                    r"cannot open|could not find|unknown (device|model|subckt)|unable to find definition")
_TRANSIENT_OP = re.compile(r"(?i)transient op")
_STEPPING = re.compile(r"(?i)(gmin|source) stepping")
_VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class SpiceError(Exception):
    """A run or a point that gives no usable value; the message names the deck's path. fallback:
    the first solution of the point that passed every check but was Unresolved, if any."""

    fallback = None
    deck = None         # the name of the deck whose run failed, where the runner knows it


class NoSolution(SpiceError):
    """A point that no solver setting solves: every attempt failed or failed its checks."""


class DeckFailures(SpiceError):
    """Every deck of a run that found a point with no solution, raised once all the others have
    run: errors is {deck name: NoSolution}, results each deck's points in order, None for those."""

    def __init__(self, errors: dict, results: list | None = None):
        self.errors, self.results = errors, results
        first = next(iter(errors.values()))
        super().__init__(f"{len(errors)} deck(s) failed; the first, {first.deck}: {first}")
        self.deck = first.deck


class Unresolved(SpiceError):
    """A point's solution that passes every check but does not pin its value down: the runner goes
    on to the next solver setting, and keeps the first such solution only if no setting does better."""


@dataclasses.dataclass(frozen=True)
class Deck:
    """One ngspice session: its text, the files it includes (hashed by content), a short name."""

    name: str
    text: str
    includes: tuple = ()
    # The same circuit at some of its points under every solver setting: retry([indices]) -> Deck.
    # A deck is first run under its first setting alone; the points none of whose attempts passes
    # are run again through retry, so most points cost one operating point.
    retry: object = dataclasses.field(default=None, compare=False, repr=False)
    # Per point, the numbers in the project's list of solver settings of the point's attempts in this
    # deck; empty: each point's attempts are the list's, in order.
    attempt_numbers: tuple = ()
    # The same circuit at some of its points, each under several of the rescuable settings with a
    # larger Newton count: rescue([places in this deck], [[setting numbers] per place]) -> Deck.
    rescue: object = dataclasses.field(default=None, compare=False, repr=False)
    rescuable: tuple = ()
    # The deck prints every saved vector with `print all` (point_block with vectors None), which
    # names a node voltage by the node alone and a source current NAME#branch.
    print_all: bool = False

    def setting_of(self, index: int, number: int) -> int:
        """The list's number of a point's attempt number in this deck."""
        return self.attempt_numbers[index][number] if self.attempt_numbers else number

    def key(self, version: str, spiceinit: str, text: str | None = None, folder: Path | None = None) -> str:
        """The hash of the deck, the ngspice version and start-up file, the contents of the files the
        start-up file loads (the OSDI model), and of every file the deck includes (model cards,
        netlists, headers, and what they include in turn). text and folder: the deck as it runs, and
        the folder its relative includes start from. Files count by content, not by where they lie:
        the deck's own include lines are hashed with each name replaced by its file's hash, so a
        copy of the project (a planted fault's) or a bench's folder elsewhere finds what was cached."""
        text = self.text if text is None else text
        digest = hashlib.sha256()
        for part in (version, spiceinit, by_content(text, folder)):
            digest.update(part.encode())
            digest.update(b"\0")
        loaded = [Path(name) for name in re.findall(r"(?m)^osdi\s+'?([^'\s]+)", spiceinit)]
        for content in sorted(file_hash(path) for path in loaded + included_files(text, self.includes, folder)):
            digest.update(content.encode() + b"\0")
        return digest.hexdigest()


# `.lib FILE SECTION` reads a file; `.lib SECTION` alone opens a section inside a library file
_INCLUDE = re.compile(r'(?im)^\s*\.(?:include|inc)\s+["\']?([^"\'\s]+)["\']?|^\s*\.lib\s+["\']?([^"\'\s]+)["\']?[ \t]+\S')


def file_hash(path: Path) -> str:
    # every deck of a run includes the same model card, so a file is hashed once while it is unchanged
    found = Path(path).stat()
    return _file_hash(str(Path(path).resolve()), found.st_mtime_ns, found.st_size)


@functools.lru_cache(maxsize=4096)
def _file_hash(path: str, mtime_ns: int, size: int) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _included(name: str, base: Path | None) -> Path:
    """The file an include line names, a relative name taken from base. normpath: the base folder
    need not exist (a nominal run folder), so '..' is taken by name."""
    return Path(os.path.normpath(base / name)) if base and not Path(name).is_absolute() else Path(name)


def _existing(path: Path) -> Path:
    if not path.is_file():
        raise SpiceError(f"an included file does not exist: {path}")
    return path


def by_content(text: str, folder: Path | None = None) -> str:
    """The deck's text with the file name of each include line replaced by that file's hash."""
    def replaced(match):
        group = 1 if match[1] else 2
        digest = file_hash(_existing(_included(match[group], folder)))
        start, end = (place - match.start() for place in match.span(group))
        return match[0][:start] + f"sha256:{digest}" + match[0][end:]
    return _INCLUDE.sub(replaced, text)


def included_files(text: str, extra=(), folder: Path | None = None) -> list:
    """Every file that a deck's .include, .inc and .lib lines reach, recursively, a relative name
    taken from the including file's folder; a missing one is an error."""
    def named(body: str, base: Path | None) -> list:
        return [_included(include or library, base) for include, library in _INCLUDE.findall(body)]

    found, queue = [], [Path(path) for path in extra] + named(text, folder)
    while queue:
        path = queue.pop(0)
        if path in found:
            continue
        found.append(_existing(path))
        queue += named(path.read_text(errors="replace"), path.parent)
    return sorted(found)


@dataclasses.dataclass
class Point:
    """What ngspice wrote at one point: its values, whether it needed gmin or source stepping, and
    which of the point's attempts (solver settings, tried in order) gave them."""

    index: int
    values: dict
    stepped: bool = False
    attempt: int = 0
    candidates: list = dataclasses.field(default_factory=list, repr=False)
    settled: bool = True      # False: no setting pinned it down, and it kept a checked solution

    def cached(self) -> dict:
        """What the cache keeps: every attempt, so that a cached point is judged by today's check."""
        return {"index": self.index, "candidates": [list(candidate) for candidate in self.candidates]}

    @classmethod
    def from_cache(cls, stored: dict) -> "Point":
        candidates = [tuple(candidate) for candidate in stored["candidates"]]
        return cls(stored["index"], {}, False, 0, candidates)


def render(template: str, **fields) -> str:
    """A deck template from decks/ with its $fields filled; a field left unfilled is an error."""
    path = DECKS / template
    try:
        return string.Template(path.read_text()).substitute(fields)
    except KeyError as error:
        raise SpiceError(f"{path}: field {error} was not given") from None


def point_block(index: int, setup: list[str], analysis: str, vectors: list[str] | None,
                params: dict | None = None, attempts: list | None = None, attempt_params: list | None = None) -> str:
    """The .control lines of one point. vectors None prints every vector of the plot in one command,
    for a deck that .saves what it needs: ngspice's print takes about a millisecond for each vector
    it names, 0.5 s a point for the 2,700 vectors of the mapped adder, and `print all` a few
    milliseconds in all. params are .param values set before a reset, so that the
    netlist (sources, nodesets) is rebuilt at this point's values and the point starts from its own
    nodesets, not from the previous point's solution; setup lines (temperature, options) follow the
    reset. Each attempt is a list of option lines: the same analysis under other solver settings,
    marked `@@attempt J`, tried in order by the runner; attempt_params (one dict per attempt) adds
    .param values of its own. A clean plot list after each print means a failed analysis can't
    print the previous point's values."""
    lines = [f'echo "{MARKER} {index}"', f'echo "{MARKER} {index}" >> out.txt']
    for number, options in enumerate(attempts or [[]]):
        if attempts:
            lines += [f'echo "{ATTEMPT} {number}"', f'echo "{ATTEMPT} {number}" >> out.txt']
        own = (attempt_params or [{}] * len(attempts or [[]]))[number]
        lines += [f"alterparam {name} = {value}" for name, value in ((params or {}) | own).items()]
        lines += ["reset", *setup, *options, analysis]
        if vectors is None:
            lines.append("print all >> out.txt")
        for start in range(0, len(vectors or []), 40):
            lines.append("print " + " ".join(vectors[start:start + 40]) + " >> out.txt")
        lines.append("destroy all")
    return "\n".join(lines)


class LocalExecutor:
    """Runs each deck on this machine, in its run folder under the build folder."""

    def run(self, folder: Path, text: str, spiceinit: str, build: Path) -> list:
        return run_in(folder, text, spiceinit)

    def workers(self) -> int:
        # the cores this process may run on, which taskset narrows, not the machine's
        return len(os.sched_getaffinity(0)) or 1


@dataclasses.dataclass(frozen=True)
class Job:
    """A deck as another machine runs it. Its result is the deck's parsed points."""

    name: str               # the run folder's name
    text: str               # the deck, its includes renamed to the files below
    files: tuple            # (path in the job's folder, contents) of each included file sent whole
    outside: tuple          # (absolute path, sha256) of each kit file and of the OSDI model
    spiceinit: str
    version: str            # the client's ngspice; a worker with another fails the job


def make_job(folder: Path, text: str, spiceinit: str, build: Path) -> Job:
    """The job of a deck that would run in folder (build/runs/NAME) with this text. The files under
    $PDK_ROOT (the kit's model cards) and the OSDI model go by path and hash: a worker must hold the
    same ones at the same path. Every other file the deck reaches goes whole, under mirror/ in the
    job's folder at its own absolute path, and the include lines that name it, the deck's and those
    of the other files sent, are renamed to match."""
    build = Path(build).resolve()
    kit_root = Path(os.environ["PDK_ROOT"]).resolve() if os.environ.get("PDK_ROOT") else None
    run_folder = build / "runs" / folder.name
    found = [Path(path).resolve() for path in included_files(text, (), run_folder)]
    sent = {path for path in found if not (kit_root and path.is_relative_to(kit_root))}

    def mirrored(path: Path) -> Path:
        return Path("mirror") / path.relative_to(path.anchor)

    def renamed(body: str, real_folder: Path, job_folder: Path) -> str:
        def rename(match):
            group = 1 if match[1] else 2
            target = _included(match[group], real_folder).resolve()
            if target not in sent:
                return match[0]
            start, end = (place - match.start() for place in match.span(group))
            return match[0][:start] + os.path.relpath(mirrored(target), job_folder) + match[0][end:]
        return _INCLUDE.sub(rename, body)

    files = tuple((str(mirrored(path)), renamed(path.read_text(), path.parent, mirrored(path).parent)) for path in sorted(sent))
    loaded = [Path(name).resolve() for name in re.findall(r"(?m)^osdi\s+'?([^'\s]+)", spiceinit)]
    outside = tuple((str(path), file_hash(path)) for path in sorted(set(found) - sent) + loaded)
    return Job(folder.name, renamed(text, run_folder, Path("runs") / folder.name), files, outside, spiceinit,
               ngspice_version())


def run_job(job: Job) -> list:
    """On a worker: the deck's points, run in a folder of its own that is removed afterwards."""
    import tempfile
    version = ngspice_version()
    if version != job.version:
        raise SpiceError(f"{job.name}: this worker runs {version}, the client {job.version}")
    for path, digest in job.outside:
        if not Path(path).is_file():
            raise SpiceError(f"{job.name}: this worker has no {path}; workers need the kit at the client's $PDK_ROOT")
        if hashlib.sha256(Path(path).read_bytes()).hexdigest() != digest:
            raise SpiceError(f"{job.name}: this worker's {path} differs from the client's")
    with tempfile.TemporaryDirectory(prefix="fathom-leak-") as root:
        for relative, contents in job.files:
            target = Path(root) / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(contents)
        return run_in(Path(root) / "runs" / job.name, job.text, job.spiceinit)


class RemoteExecutor:
    """Runs each deck as one job on the workers of a dask.distributed scheduler."""

    def __init__(self, client):
        self.client = client

    def run(self, folder: Path, text: str, spiceinit: str, build: Path) -> list:
        return self.client.submit(run_job, make_job(folder, text, spiceinit, build))

    def workers(self) -> int:
        return self.client.workers()


LOCAL = LocalExecutor()


def executor():
    """Where decks run: this machine, or the workers of the dask.distributed scheduler that
    FATHOM_SCHEDULER names (make SCHEDULER=tcp://HOST:PORT)."""
    address = os.environ.get("FATHOM_SCHEDULER")
    if not address:
        return LOCAL
    from . import remote
    try:
        return RemoteExecutor(remote.connect(address))
    except remote.SchedulerError as error:
        raise SpiceError(str(error)) from None


@dataclasses.dataclass(frozen=True)
class Runner:
    """Runs decks in build/runs/, caching by hash in build/cache/ or the cache folder given. jobs: how
    many at once."""

    build: Path
    osdi: Path | None                 # None for a kit whose models are built into ngspice
    jobs: int = 0
    init_lines: tuple = ()            # the kit's own start-up settings
    cache: Path | None = None         # build/cache unless given

    def spiceinit(self) -> str:
        # optran with a zero step deselects the transient op, ngspice's last fallback after Newton,
        # gmin and source stepping (kept on: 1 1 1). Its result is no DC solution and is rejected
        # anyway; on a cold FAx1 stack it ran for over 15 minutes before it was stopped.
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=12", "optran 1 1 1 0 10u 0"]
        lines += [f"osdi {self.osdi}"] if self.osdi is not None else []
        return "\n".join(lines + list(self.init_lines)) + "\n"

    def workers(self) -> int:
        """Decks at once: jobs, or FATHOM_JOBS, or the executor's cores (this process's, or every
        dask worker's threads)."""
        return self.jobs or int(os.environ.get("FATHOM_JOBS", 0)) or executor().workers()

    def run_all(self, decks: list[Deck], check=None, adjust=None, progress=None, every=False) -> list[list[Point]]:
        """Each deck's points, in order. check(deck, point, folder) raises on a point that fails it;
        adjust(deck, point index, attempt, values) -> values turns an attempt's raw values into the
        ones checked and used (e.g. node voltages back to the vss reference). every: run every deck
        whatever point finds no solution, then raise DeckFailures naming each such deck; any other
        failure stops the run."""
        version = ngspice_version()
        executor()      # a scheduler that does not answer stops the run here, before any deck
        errors = {}

        def one(deck):
            try:
                points = self._one(deck, version, check, adjust)
            except SpiceError as error:
                error.deck = error.deck or deck.name
                if not every or not isinstance(error, NoSolution):
                    raise
                errors[deck.name] = error
                return None
            if progress is not None:
                progress.advance(len(points))
            return points
        if self.workers() == 1 or len(decks) < 2:
            results = [one(deck) for deck in decks]
        else:
            # the longest decks first, so that the last minutes are not one long deck alone
            ranked = sorted(range(len(decks)), key=lambda number: (-len(decks[number].text), number))
            with concurrent.futures.ThreadPoolExecutor(self.workers()) as pool:
                found = dict(zip(ranked, pool.map(one, [decks[number] for number in ranked])))
            results = [found[number] for number in range(len(decks))]
        if errors:
            raise DeckFailures({deck.name: errors[deck.name] for deck in decks if deck.name in errors}, results)
        return results

    def run_chains(self, chains: list, check=None, adjust=None, progress=None, every=False) -> list:
        """Chains side by side, each chain's decks one after another: a chain is a list of callables,
        each given the points of the chain's earlier decks ([[Point] per deck]) and returning its
        deck. Returns per chain [[Point] per deck]; the chains' order is the order they start in.
        every: a chain whose deck finds a point with no solution stops there and the others run on;
        then DeckFailures names each such deck, its chain's place in results None."""
        version = ngspice_version()
        executor()
        errors = {}

        def one(number):
            done = []
            for make in chains[number]:
                deck = make(done)
                try:
                    done.append(self._one(deck, version, check, adjust))
                except SpiceError as error:
                    error.deck = error.deck or deck.name
                    if not every or not isinstance(error, NoSolution):
                        raise
                    errors[number] = error
                    return None
                if progress is not None:
                    progress.advance(len(done[-1]))
            return done
        if self.workers() == 1 or len(chains) < 2:
            results = [one(number) for number in range(len(chains))]
        else:
            with concurrent.futures.ThreadPoolExecutor(self.workers()) as pool:
                results = list(pool.map(one, range(len(chains))))
        if errors:
            raise DeckFailures({errors[number].deck: errors[number] for number in sorted(errors)}, results)
        return results

    def run(self, deck: Deck, check=None, adjust=None) -> list[Point]:
        return self.run_all([deck], check, adjust)[0]

    def _one(self, deck: Deck, version: str, check, adjust) -> list[Point]:
        """A deck's points; those none of whose attempts passes go to the deck's retry (the next
        solver setting), and so on until every point has passed or no setting is left. Then, where
        the deck has a rescue, the points still open run once more under each rescuable setting
        that gave them no solution at all, with a larger Newton count. All the runs are cached only
        once every point has passed."""
        points, where, store = self._raw(deck, version)
        stores, history, fallbacks, faulted = [store], {}, {}, {}
        current, pending, rescued = deck, list(range(len(points))), False
        local = {place: place for place in pending}      # each point's number within the current deck
        while True:
            failed = []
            for place in pending:
                try:
                    choose(points[place], current, where, check, adjust, local[place])
                except SpiceError as error:
                    failed.append((place, error))
                    history.setdefault(place, []).append(str(error))
                    faulted.setdefault(place, []).extend(current.setting_of(local[place], number) for number, candidate
                                                         in enumerate(points[place].candidates) if candidate[2])
                    # the list's first checked setting, whatever order the point tried them in
                    kept = fallbacks.get(place)
                    if error.fallback is not None and (kept is None or error.fallback.attempt < kept.attempt):
                        fallbacks[place] = error.fallback
            if not failed:
                break
            if current.retry is None:
                faulted = {place: sorted(set(numbers) & set(deck.rescuable)) for place, numbers in faulted.items()}
                wanted = [place for place, _ in failed if faulted.get(place)]
                if deck.rescue is not None and not rescued and wanted:
                    rescued, faulted_now = True, {place: faulted[place] for place in wanted}
                    faulted = {}
                    current = deck.rescue(wanted, [faulted_now[place] for place in wanted])
                    local = {place: number for number, place in enumerate(wanted)}
                    redone, where, store = self._raw(current, version)
                    if len(redone) != len(wanted):
                        raise SpiceError(f"{where}: the rescue deck gave {len(redone)} points for {len(wanted)}")
                    for place, new in zip(wanted, redone):
                        new.index = points[place].index
                        points[place] = new
                    stores.append(store)
                    # a point with no setting left to rescue keeps what the settings gave it
                    kept = [place for place, _ in failed if place not in faulted_now]
                    pending = wanted
                    if kept:
                        self._settle(points, kept, fallbacks, history)
                    continue
                self._settle(points, [place for place, _ in failed], fallbacks, history)
                break
            # The retry takes the points' numbers in the current deck; the check knows them by their
            # place in the first.
            current = current.retry([local[place] for place, _ in failed])
            local = {place: number for number, (place, _) in enumerate(failed)}
            redone, where, store = self._raw(current, version)
            if len(redone) != len(failed):
                raise SpiceError(f"{where}: the retry deck gave {len(redone)} points for {len(failed)}")
            for (place, _), new in zip(failed, redone):
                new.index = points[place].index
                points[place] = new
            stores.append(store)
            pending = [place for place, _ in failed]
        for store in stores:
            store()
        return points

    @staticmethod
    def _settle(points: list, places: list, fallbacks: dict, history: dict) -> None:
        """A point that no setting pins down keeps the list's first checked solution; one with none
        is an error giving every attempt's reason."""
        unsolved = [place for place in places if place not in fallbacks]
        if unsolved:
            raise NoSolution(" | then ".join(history[unsolved[0]]))
        for place in places:
            points[place] = dataclasses.replace(fallbacks[place], index=points[place].index, settled=False)

    def cache_folder(self) -> Path:
        return self.cache or self.build / "cache"

    def deck_key(self, deck: Deck, version: str) -> str:
        """The key the deck's points are cached under."""
        # Paths inside the build folder are written relative to the run folders (build/runs/NAME/),
        # so that a deck reads the same wherever the project lies.
        text = deck.text.replace(f"{self.build.resolve()}/", "../../")
        return deck.key(version, self.spiceinit(), text, self.build.resolve() / "runs" / "deck")

    def _raw(self, deck: Deck, version: str):
        """(points with their attempts, where they came from, a function that caches them). Points
        are cached only once every one of them has passed its check."""
        init = self.spiceinit()
        text = deck.text.replace(f"{self.build.resolve()}/", "../../")
        key = self.deck_key(deck, version)
        cached = self.cache_folder() / f"{key}.json"
        if cached.is_file():
            return [named(Point.from_cache(point), deck) for point in json.loads(cached.read_text())], cached, lambda: None
        safe_name = re.sub(r"[^\w.+-]", "_", deck.name)
        # two processes that share a build folder (a build and a bench) may run one deck at once
        folder = self.build / "runs" / f"{safe_name}-{key[:12]}-{os.getpid()}"
        points = executor().run(folder, text, init, self.build.resolve())
        record = json.dumps([point.cached() for point in points])   # what ngspice wrote, before any choice
        points = [named(point, deck) for point in points]

        def store():
            cached.parent.mkdir(parents=True, exist_ok=True)
            # benches that share a cache may store the same deck at once
            temporary = cached.with_name(f"{key}.{os.getpid()}.{threading.get_ident()}.tmp")
            temporary.write_text(record)
            temporary.replace(cached)
        return points, folder, store


def choose(point: Point, deck: Deck, folder: Path, check, adjust=None, place: int | None = None) -> None:
    """Keep the first clean attempt of a point that passes the caller's check(deck, point, folder);
    none passing is an error naming the deck and every attempt's reason, carrying the first
    Unresolved solution as its fallback. place: the point's number in this deck, where a retry deck
    numbers its points otherwise than the first (point.index)."""
    reasons, fallback = [], None
    for number, (values, stepped, fault) in enumerate(point.candidates):
        number = deck.setting_of(point.index if place is None else place, number)
        if fault:
            reasons.append(f"attempt {number}: {fault}")
            continue
        if adjust:
            values = adjust(deck, point.index, number, values)
        point.values, point.stepped, point.attempt = values, stepped, number
        try:
            if check:
                check(deck, point, folder)
            return
        except Unresolved as error:
            reasons.append(f"attempt {number}: {error}")
            fallback = fallback or dataclasses.replace(point, values=values, stepped=stepped, attempt=number)
        except SpiceError as error:
            reasons.append(f"attempt {number}{' (reached by stepping)' if stepped else ''}: {error}")
    error = NoSolution(f"{folder / 'deck.sp'}: point {point.index}: no attempt gives a usable solution: " + "; ".join(reasons))
    error.fallback = fallback
    raise error


def plot_names(values: dict) -> dict:
    """A `print all` point's values under the names an explicit print gives them: v(NODE) for a
    node, i(NAME) for a source's current; device quantities (@...) keep theirs."""
    found = {}
    for name, value in values.items():
        if name.startswith("@"):
            found[name] = value
        elif name.endswith("#branch"):
            found[f"i({name[:-len('#branch')]})"] = value
        else:
            found[f"v({name})"] = value
    return found


def named(point: Point, deck: Deck) -> Point:
    """The point with its candidates' values renamed for a deck that prints all (plot_names)."""
    if not deck.print_all:
        return point
    point.candidates = [(plot_names(values), stepped, fault) for values, stepped, fault in point.candidates]
    point.values = plot_names(point.values) if point.values else point.values
    return point


def ngspice_version() -> str:
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    found = re.search(r"ngspice-\S+", done.stdout)
    if done.returncode != 0 or not found:
        raise SpiceError("ngspice -v did not give a version; is ngspice on PATH?")
    return found[0]


def run_in(folder: Path, text: str, spiceinit: str) -> list[Point]:
    """Run one deck in its folder and parse it. Raises SpiceError naming the deck."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("out.txt", "run.log"):
        (folder / old).unlink(missing_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(spiceinit)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        # stdbuf keeps ngspice's notes (stderr) in order with the point markers (stdout).
        done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                              stdout=log, stderr=subprocess.STDOUT, check=False)
    log_text = (folder / "run.log").read_text(errors="replace")
    # ngspice in batch mode exits 1 when its last analysis failed, as one attempt of a point may, and
    # 0 when a failed analysis is followed by a clean one: the status can't tell, so the log says
    # which attempts failed, and parse keeps a point only if one of its attempts is clean. Any other
    # status (a crash, a signal) is an error.
    if done.returncode not in (0, 1):
        raise SpiceError(f"{deck}: ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    out = folder / "out.txt"
    return parse(deck, log_text, out.read_text(errors="replace") if out.is_file() else "", unsolved_ok=True)


def _segments(deck, text: str, marker: str = MARKER) -> dict[int, list[str]]:
    """Lines after each marker, by index; lines before the first marker under -1. A marker that
    repeats or does not parse is an error naming the deck."""
    found, current = {-1: []}, -1
    for line in text.splitlines():
        if line.startswith(marker):
            match = re.fullmatch(rf"{marker} (\d+)\s*", line)
            if not match:
                raise SpiceError(f"{deck}: marker line does not parse: {line.strip()!r}")
            current = int(match[1])
            if current in found:
                raise SpiceError(f"{deck}: {marker} {current} appears twice")
            found[current] = []
        else:
            found[current].append(line)
    return found


def _attempt(deck, index: int, number: int, log_lines: list, out_lines: list) -> tuple:
    """(values, stepped, fault): fault is "" for a clean attempt, else why it can't be used."""
    for line in log_lines:
        if _TRANSIENT_OP.search(line):
            return {}, False, f"reached by a transient op, which is no DC solution: {line.strip()}"
        if _ERROR.search(line):
            return {}, False, line.strip()
    values = {}
    for line in out_lines:
        if not line.strip():
            continue
        match = _VALUE.match(line)
        if not match:
            raise SpiceError(f"{deck}: point {index}: line does not parse: {line.strip()!r}")
        try:
            number_value = float(match[2])
        except ValueError:
            raise SpiceError(f"{deck}: point {index}: {match[1]} = {match[2]!r} is not a number") from None
        if not math.isfinite(number_value):
            raise SpiceError(f"{deck}: point {index}: {match[1]} is {number_value}")
        values[match[1].lower()] = number_value
    if not values:
        return {}, False, "wrote no values"
    return values, any(_STEPPING.search(line) for line in log_lines), ""


def parse(deck: Path, log_text: str, out_text: str, unsolved_ok: bool = False) -> list[Point]:
    """Points from a run's log and output file. Any doubt is an error naming the deck. A point with
    several attempts is kept if one of them is clean; the runner then picks among the clean ones.
    unsolved_ok keeps a point with no clean attempt too (its reasons in its candidates), for a
    runner that will run it again under other settings."""
    logs, outs = _segments(deck, log_text), _segments(deck, out_text)
    for line in logs[-1]:
        if _ERROR.search(line):
            raise SpiceError(f"{deck}: before the first point: {line.strip()}")
    indices = sorted(index for index in logs if index >= 0)
    if not indices:
        raise SpiceError(f"{deck}: the log holds no point; the deck did not run its .control section")
    if indices != list(range(len(indices))):
        raise SpiceError(f"{deck}: points {indices} are not numbered 0..N-1")
    written = sorted(index for index in outs if index >= 0)
    if written != indices:
        raise SpiceError(f"{deck}: the output file holds points {written}, the log {indices}")
    points = []
    for index in indices:
        log_parts = _segments(deck, "\n".join(logs[index]), ATTEMPT)
        out_parts = _segments(deck, "\n".join(outs.get(index, [])), ATTEMPT)
        numbers = sorted(number for number in log_parts if number >= 0) or [-1]
        if numbers != [-1] and numbers != list(range(len(numbers))):
            raise SpiceError(f"{deck}: point {index}: attempts {numbers} are not numbered 0..N-1")
        if sorted(number for number in out_parts if number >= 0) != [n for n in numbers if n >= 0]:
            raise SpiceError(f"{deck}: point {index}: the output file and the log hold other attempts")
        candidates = [_attempt(deck, index, number, log_parts[number], out_parts.get(number, [])) for number in numbers]
        clean = [candidate for candidate in candidates if not candidate[2]]
        if not clean and unsolved_ok:
            points.append(Point(index, {}, False, 0, candidates))
            continue
        if not clean:
            raise SpiceError(f"{deck}: point {index} " + "; ".join(
                f"{'attempt %d ' % number if len(candidates) > 1 else ''}{fault}" for number, (_, _, fault) in enumerate(candidates)))
        first = clean[0]
        points.append(Point(index, first[0], first[1], candidates.index(first), candidates))
    return points


def need(point: Point, name: str, deck: str = "") -> float:
    """A value that must be there; its absence is an error naming the deck."""
    try:
        return point.values[name.lower()]
    except KeyError:
        raise SpiceError(f"{deck}: point {point.index}: no value for {name}") from None
