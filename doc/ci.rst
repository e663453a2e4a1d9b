CI
==

``.ci/run`` is CI's only entry. It calls the README's own commands on a clean clone and makes no
venv of its own, so a missing install step in the Makefile fails there.


Steps
-----

``.ci/run`` runs these steps in order. A failure in any step before signoff stops it; signoff's
verdict is kept to the end:

1. The tools: ``python3``, ``ngspice`` (with the OSDI BSIM-CMG), ``yosys``, ``sta`` (OpenSTA),
   ``signoff`` and ``stdbuf`` must be on PATH, and ``PDK_ROOT`` and ``FLOW_HOME`` set. HOME is a new
   empty folder when it is not set, and TMPDIR is /tmp.
2. No accuracy row in signoff/pending: a row keyed ``...:spec:`` on a leakage, heldout, kit, adder,
   predictor or devices row fails CI. Accuracy rows fail when they are missed; they never stand as
   pending.
3. The stages that follow each run through one timer (``python3 -m fathom_leak.cputime run``), which
   writes the stage's wall and CPU seconds to a times file that ``$FATHOM_TIMES`` names. Each step
   of ``python -m fathom_leak.cli`` and each bench records its own line there too, labelled with
   its step or bench and its corner; a line from a planted fault's copy of the project counts as
   faults.
4. Stage ``venv``: ``make .venv/installed`` creates .venv from pyproject.toml.
5. Stage ``make test``: the tests with pytest-xdist, a worker a core, each test file in one worker
   so that its fixtures run once.
6. ``rm -rf build``, then stage ``make``: ``make CELLS=sample``, the fixed sample's build from an
   empty cache of config/asap7.toml, config/asap7_ff.toml and config/asap7_ss.toml, the libraries of
   every corner, and the adder's mapping and its choice of vectors. The whole library, which plain
   ``make`` builds, is judged outside CI by ``make library-signoff``.
7. Stage ``signoff``: ``signoff run signoff/fathom-leak.toml``, that is, signoff's own checks of
   every library at every corner (liberty, logic, arcs, and the committed Liberty sample against the
   one just built), the project's benches for the rows of the README's Sign-off table, and the
   planted faults. Each ``[[fault]]`` of signoff/fathom-leak.toml applies a patch from tests/faults/
   to a copy of the project, rebuilds it where the entry says, and must make its named row fail on a
   value, never by a crash.
8. It prints signoff/pending, the one list of unmet figures and parts not built; the table of
   stages, each with its wall and CPU seconds beside its CPU line (below); and CI's time in seconds.
   Within ``make`` the table gives each step of each configuration, and within ``signoff`` each
   bench summed over signoff's corners (the held-out bench by configuration, and the three
   together), the planted faults' copies together, and signoff's own checks as the rest of its
   stage. Each part also gives its children's CPU seconds, which for a bench are its ngspice runs'. It exits with signoff's status: 0 for
   ``SIGNOFF PASS`` and ``SIGNOFF OPEN``, non-zero for ``SIGNOFF FAIL`` or ``SIGNOFF ERROR``. Only
   ``SIGNOFF PASS`` is signed off.


Budget
------

CI's time is the project's ceiling: every cell, corner and flavour adds to it. .ci/cpu-lines.toml
gives CI's CPU line, in CPU seconds (user and system, children included), for each stage and for
each part of ``make`` and ``signoff``; its comment says how their sum follows from thirty minutes on
eight cores. The stage table marks a stage or part that runs over its line. A later machine may
have two cores, and CI is to end within 60 minutes there too; a run that misses it stands in
signoff/pending. Each bench also has a
time-out in signoff/fathom-leak.toml (``minutes``; signoff's default where none is given). The
means of staying within the budget are never fewer points or looser bounds.


Time
----

``.ci/run`` on a clean clone of 167a9af, with the screen corners ff_125C_0p77V and ff_150C_0p77V
(fourteen corners), on this machine's eight cores (AMD EPYC, one thread a core) with nothing else
running and an empty HOME, was green (``SIGNOFF OPEN``) in 1,023 s and 5,215 CPU seconds:

.. list-table::
   :header-rows: 1

   * - stage
     - wall s
     - CPU s
     - of it ngspice
     - CPU line
   * - venv
     - 30
     - 29
     -
     - 60
   * - make test
     - 76
     - 295
     -
     - 600
   * - make (tt, ff, ss at once)
     - 197
     - 1,102
     - 908
     - 1,950
   * - signoff
     - 720
     - 3,789
     -
     - 6,990
   * - held-out benches (tt, ff, ss)
     - 243, 205, 217
     - 862
     - 736
     - 2,000 of ngspice
   * - adder bench, 14 corners
     -
     - 873
     - 773
     - 1,450
   * - state bench, 14 corners
     -
     - 410
     - 320
     - 620
   * - devices, kit and predictor benches
     -
     - 124, 48, 9
     - 111, 0, 0
     - 200, 160, 15
   * - planted faults' copies (140 runs)
     -
     - 628
     - 38
     - 1,345
   * - signoff's own checks
     -
     - 835
     -
     - 1,150

``.ci/run`` on a clean clone of fad90c9, the first to build the sample by ``make CELLS=sample``, was
green (``SIGNOFF OPEN``; signoff's rebuilt check passed on both committed samples) in 651 s and 3,406 CPU seconds on
the same eight cores: venv 25 s, ``make test`` 52 s (311 CPU s), ``make`` 113 s (641), signoff 460 s
(2,431; its held-out benches 570 CPU s, 485 of them ngspice). The same CI on 97b19fb, the commit
before, took 920 s and 3,196 CPU seconds with other work on the machine, so the two walls do not
compare.

The run before the screen corners, on a clean clone of 27f3c2b, took 1,101 s and 5,801 CPU seconds
on the same machine; ff's hot training points converge at the first solver setting, so its build
and held-out bench took less after the wider box than before it.

Every stage kept within its line. The same CI on 45dd5d4 had taken 1,764 s and 9,645 CPU seconds
on the eight cores of the machine then, 45 over the 9,600 line; the machine's host differed, so the
two runs' CPU seconds measure the hosts as much as the commits. Between them, run_stacks and
run_direct_many keep their results whole (doc/measurement.rst, "The cache"), which took a planted
fault's rebuild of one configuration from 24 to 12 CPU seconds and a copy's state bench at one
corner from 7.7 to 2.7, both measured on this machine against the commit before. After 27f3c2b the
kit bench reads the kit's files in one pass, 15.5 to 2.4 CPU seconds a run.

The same CI on a clean clone of 3bde318 under ``taskset -c 0,1`` (two cores, while other work used
the other six) was green in 2,993 s and 5,704 CPU seconds, within sixty minutes on two cores: venv
34 s, ``make test`` 150 s, ``make`` 690 s, signoff 2,118 s (its held-out benches 1,258 CPU seconds,
the planted faults 609). The screen corners that followed add to both figures (doc/cells.rst, "The
screen libraries").

Besides the stage table, ``make`` prints each configuration's build time (``build CONFIG: N s``),
and each long stage of the build prints on stderr how many of its points are done and its elapsed
time at every tenth.


The runner's speed
------------------

``make bench-runner`` measures the runner (``fathom_leak/runner_bench.py``). It runs the stacks of
NAND3xp33_ASAP7_75t_R at their training points three ways, on the same number of workers (``--jobs``
of ``python -m fathom_leak.cli bench-runner``, 2 by default):

- the project's runner with its checks, as ``make`` runs it, in a fresh folder with nothing cached;
- a bare ngspice loop of the same points, one session per stack;
- one ngspice process per point.

The last two solve each point under the solver setting that the runner kept for it: under the first
setting alone some cold points find no solution, and the runner's search for their setting is part
of its time. The runner's decks save every device's mechanism quantities besides the checks' and
print them all with one ``print all`` a point; the bare decks print the checks' vectors by name.
The goals are at least half the bare loop's rate and ten times that of one process per point. The
benchmark prints each way's seconds and points per second and gates nothing; it exits non-zero only
when a run fails, and keeps that run's folder.

``make bench-runner`` on 3bde318, its two workers on two cores of their own while a two-core CI run
used two others:

.. list-table::
   :header-rows: 1

   * - way
     - seconds
     - points per second
   * - the runner
     - 9.43
     - 86.5
   * - bare ngspice loop
     - 2.38
     - 343.4
   * - one process per point
     - 7.61
     - 107.2

Both goals are missed (signoff/pending): 0.252 of the bare loop and 0.81 of one process per point.
Of the 816 points, 55 fail the first setting, and a stack pays every failed setting's full Newton
count and stepping (doc/measurement.rst, "Solver settings").
