# fathom-leak

fathom-leak measures the off-state leakage of the ASAP7 FinFETs in ngspice, fits it, and writes the
state-dependent leakage of combinational cells as Liberty (`leakage_power` and `leakage_current`, a
`when` for every input state) that OpenSTA and Yosys read. Every number in a library comes from the
project's own ngspice runs of the kit's models and netlists. The method is in doc/ (measurement,
cells, devices, adder, ci); doc/design_review.rst holds the design review.

## The two commands

    make          # the whole library at every corner, and the adder's mapping
    make test     # the tests, a worker a core

Both create .venv from pyproject.toml (pinned versions) when it is missing or older. `make` reads
the kit under $PDK_ROOT/asap7 and $FLOW_HOME/platforms/asap7 and needs ngspice, stdbuf and Yosys on
PATH. Runs are cached in build/cache, so a second `make` with nothing changed runs no deck.

`make` builds the whole library: every cell of the kit's netlist in which logic evaluation finds no
storage, 175 in each of R, L and SL. On one machine of eight cores that takes hours (reports/library.md
gives the measured time); `make SCHEDULER=tcp://HOST:PORT` spreads the decks over a dask cluster.
`make CELLS=sample` builds the fixed sample instead, the nine cells in every flavour that CI builds and
signoff/fathom-leak.toml judges, through the same code and configuration.

## What comes out

| path | what |
|---|---|
| `build/lib/fathom_leak_asap7_{R,L,SL}_tt_{T}C_{V}V.lib` | a library per flavour and grid point: -40, 25, 125 C; 0.63, 0.70, 0.77 V |
| `..._ff_0C_0p77V.lib`, `..._ss_100C_0p63V.lib` | the ff and ss corners |
| `..._tt_150C_0p77V.lib`, `..._ff_125C_0p77V.lib`, `..._ff_150C_0p77V.lib` | the burn-in screen points; at 150 C an extrapolation of the models |
| `build/characterised_{tt,ff,ss}.json` | each state's leakage and VDD-pin current at each point |
| `build/adder/{R,L,SL}/` | the 4-bit adder mapped by Yosys onto each flavour |
| `liberty/`, `reports/` | the committed Liberty samples and reports, naming command and commit |

Each cell has `pg_pin` VDD and VSS; per state `leakage_power` (related to VDD: the power of all
sources, equal to that dissipated in the devices) and a `leakage_current` group; `cell_leakage_power`
(the mean over states); `function`, `capacitance`, `rise_capacitance`, `fall_capacitance`, `area`.
A library's comment names its commit and tool versions. A cell with no input (TIEHI, TIELO, the
DECAP cells) has one state, written with no `when`. The libraries hold every cell of the selection
in R, L and SL, less those signoff/left-out names: the whole library (175 cells a flavour) or the
sample (NAND3xp33, AOI22xp5, XOR2xp5, MAJIxp5, FAx1, BUFx8, INVx1, NAND2xp5, NOR2xp33).

## Configuration

`make` builds config/asap7.toml (tt), config/asap7_ff.toml and config/asap7_ss.toml (`CONFIGS` in the
Makefile). The ff and ss files take every key they don't give from asap7.toml (key `base`).
config/sky130.toml runs the device level on sky130A. Defaults are asap7.toml's.

| key | meaning | default |
|---|---|---|
| `kit`, `corner` | kit; process corner (model card, NLDM header) | `asap7`, `tt` (ff, ss: `ff`, `ss`; sky130: `sky130`) |
| `flavours` | device and cell flavours | `["R", "L", "SL"]` (sky130: `["hd"]`) |
| `temps_c`, `vdd_scales` | Liberty grid; VDD as multiples of the header's nominal | `[-40, 25, 125]`, `[0.9, 1.0, 1.1]` (ff: `[0]`, `[1.0]`; ss: `[100]`, `[1.0]`) |
| `box_temps_c`, `box_vdd_scales` | the fit's box; absent: the grid's | `[-40, 150]`, `[0.9, 1.1]` (ff: `[-15, 150]`, ss: `[85, 115]`; both `[0.95, 1.05]`) |
| `screen_points` | (temperature, VDD scale) of libraries besides the grid's, inside the box | `[[150, 1.1]]` (ff: `[[125, 1.0], [150, 1.0]]`; ss: `[]`) |
| `sample_points` | (temperature, VDD scale) of the committed R samples | `[[25, 1.0]]` (ff: `[[150, 1.0]]`; ss: `[]`) |
| `cells` | the whole library's cells, each built in every flavour: base names, or `"kit"` for every cell of the kit's netlist that holds no value | `"kit"` (sky130: `[]`) |
| `sample_cells` | the fixed sample's base names (`CELLS=sample`) | the nine above (sky130: `[]`) |
| `[devices]` `n`, `p` | model, length_um, width_um | sky130 only |
| `[fit]` `train_points`, `train_seed` | training hypercube, besides the box's corners and the grid and screen points | 192, 20261219 (sky130: 64) |
| `[fit]` `heldout_points`, `heldout_seed` | held-out hypercube | 96, 20261220 (sky130: 32) |
| `[fit]` `spline_knots`, `ridge_alpha` | spline knots per axis; Ridge alpha | 4, 1e-3 |
| `[fit]` `weight_share`, `weight_floor_w` | weight 1 / max(share, floor / P)^2 | 0.05, 1e-12 |
| `[fit]` `bound_rounds` | fits more, each weighing up the points missed by more than max(share × P, floor / VDD) | 4 |
| `[spice]` `itl1`, `gmin`, `pivtol` | options of every deck | 1000, 1e-15, 1e-20 |
| `[spice]` `attempts` | solver settings, tried in order | 20 settings (sky130: 2) |
| `[spice]` `newton_itl1`, `rescue_itl1` | Newton iterations of every setting but the last, which alone steps gmin and sources; and of their second try at a whole cell's point that no setting pins | 100, 1000 (sky130: neither, every setting in full) |
| `[capacitance]` `ramp_ps`, `settle_ps`, `step_ps` | pin capacitance: edge, window, step | 10, 200, 0.5 |
| `[capacitance]` `longer_settle_ps` | windows a pin that has not settled runs again under, in turn | 400, 800 |
| `[capacitance]` `timepoints_per_step` | the most timepoints a transient accepts, per `step_ps` of its length | 10 |
| `[capacitance]` `first_attempts` | settings tried first there | 1 setting |
| `[adder]` `rtl`, `top` | the adder's RTL | `synth/adder4.v`, `adder4` |
| `[adder]` `inverter`, `two_input`, `buffer` | the basis ABC needs | INVx1; NAND2xp5, NOR2xp33; BUFx8 |
| `[adder]` `mapping_corner` | the library Yosys maps with | tt_25C_0p70V |
| `[adder]` `every_vector_corner_count` | corners that run every vector | 2 |
| `[adder]` `below_floor_vectors`, `sample_vectors`, `sample_seed` | a corner's list elsewhere | 10, 24, 20261221 |
| `[adder.spice]` `itl1`, `attempts` | the adder's own solver settings | 100, 8 settings |

## Other commands

| command | what it does |
|---|---|
| `make report` | reports/devices.md: the paper's method and mechanism terms; with `CONFIG=config/sky130.toml`, reports/devices_sky130.md |
| `make cells-report` | reports/cells.md: extreme states, their stacks and IDDQ |
| `make heldout-report` | reports/heldout.md: held-out errors, spread of cold solutions |
| `make kit-report` | reports/kit.md: the libraries against the kit's tables |
| `make kit-bias-report` | reports/kit-bias.md: causes of the gap to the kit's tables |
| `make adder`, `make adder-report` | build/adder/ (part of `make`); reports/adder.md |
| `make screens-report` | reports/screens.md: the IDDQ budget at every screen point |
| `make sample` | liberty/: the sample's R libraries at tt 25 C 0.70 V and ff 150 C 0.77 V, which signoff checks against each build |
| `make bench-runner` | prints the runner's speed (doc/ci.rst) |
| `make signoff` | the sample (`make CELLS=sample`), then `signoff run signoff/fathom-leak.toml` |
| `make library-signoff` | the whole library, then `signoff run signoff/fathom-leak-library.toml`, each timed into build/library/times.tsv |
| `make library-cells` | signoff/fathom-leak-library.cells.toml: the whole library's cell list, from the kit's netlists |
| `make library-report` | reports/library.md: the whole library by cell family, from its build and sign-off |
| `make clean` | removes build/ |

`CELLS=library` (the default) or `CELLS=sample` chooses the cells (`FATHOM_CELLS` in the environment).
`FLAVOURS=R,L`: the build and the libraries of these flavours only; the training points, and so the
fits, stay those of every flavour of the configuration.
`FATHOM_JOBS=N`: ngspice processes at once (default: one a core, or every thread of the dask workers).

## More machines

With `SCHEDULER=tcp://HOST:PORT` (or `FATHOM_SCHEDULER` in the environment) every stack, cell and
pin-capacitance deck goes to the workers of a dask.distributed scheduler. A job is the deck's text,
the contents of the files it includes from build/, the path and hash of every other file it reads,
and the ngspice version; its result is the parsed points. The client keeps the cache and checks
every point itself. Each worker needs the same ngspice, the kit at the client's $PDK_ROOT (the
model cards and bsimcmg.osdi are checked by hash) and this project's venv:

    .venv/bin/dask scheduler --port 8786                               # on one machine
    .venv/bin/dask worker tcp://HOST:8786 --nthreads 8 --nworkers 1    # on each machine, a thread a core
    make SCHEDULER=tcp://HOST:8786

A scheduler that does not answer within 20 s stops the run before anything is cached. The device
sweeps (`make report`) always run on the client: they read ngspice's data files from their folder.

## Sign-off

The project needs the machine's `signoff` command (kind models, kit asap7). After `make CELLS=sample`:

    signoff run signoff/fathom-leak.toml

Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in signoff/pending, the one list of unmet figures and parts not built; no release is made
while it holds a row. signoff/fathom-leak.limits.toml is the locked specification, which
signoff/fathom-leak.toml includes. A row without corners holds at every corner: the nine tt corners,
ff_0C_0p77V, ss_100C_0p63V and the burn-in screen points tt_150C_0p77V, ff_125C_0p77V and
ff_150C_0p77V. A ratio is |predicted -
direct| over max(5% of direct, 1 pW), or 1 pW / VDD for a current; direct is an ngspice run.

| row | figure | compares | bound |
|---|---|---|---|
| `leakage` | `leakage.state_error_ratio` | every `leakage_power` and `cell_leakage_power` against a direct run | 1 |
| `leakage_states` | `leakage.state_gaps` | states written other than once, in power or current groups | 0 |
| `leakage_current` | `leakage.current_error_ratio` | every `leakage_current` entry against the direct run | 1 |
| `kit`, `kit_ff`, `kit_ss` | `kit.median_error_pct`, `_ff`, `_ss` | worst flavour's median \|ours - kit\| / kit at tt 25 C 0.7 V, ff 0 C 0.77 V, ss 100 C 0.63 V | 40% |
| `predictor` | `predictor.example_ioff_error_pct` | the paper's worked example, against 8.947 pA at 0 C | 1% |
| `heldout`, `heldout_ff`, `heldout_ss` | `heldout.state_error_ratio`, `heldout_ff.`, `heldout_ss.` | every state at the held-out points of each box, one run | 1 |
| `adder_iddq` | `adder.iddq_error_pct` | the adder's VDD-pin current per vector, \|predicted - direct\| / direct | 10% |
| `adder_power` | `adder.power_error_pct` | OpenSTA's leakage power per vector against the direct run | 10% |
| `adder_second_iddq` | `adder.second_iddq_error_pct` | IDDQ from OpenSTA's power against the current groups, tt corners | 1% |
| `adder_net_gates` | `adder.net_gate_error_ratio` | gate currents fed by nets between instances, tt corners | 1 |
| `devices_mechanism` | `devices.mechanism_heldout_ratio` | six devices' Ioff as mechanism terms, held-out points | 1 |
| `devices_sky130` | `devices.sky130_heldout_ratio` | the same on the sky130 high-VT PMOS and its NMOS | 1 |

`.ci/run` is CI's only entry: it runs `make test`, builds the sample afresh with `make CELLS=sample`,
runs signoff and prints signoff/pending (doc/ci.rst).

The whole library has its own sign-off, `make library-signoff`, outside CI:
signoff/fathom-leak-library.toml includes the generated cell list, which includes the locked
signoff/fathom-leak-library.limits.toml, and runs the same benches with `FATHOM_CELLS=library`.
Each entry of signoff/left-out names the run that found it (sample, library or sky130). A bench judges
the entries of the cells its run builds and prints the others as not evaluated. A cell with a stack
that no solver setting solves at a training point is left out at every corner (CELL/*) and listed;
the build stops on such a cell that the list does not name. The state bench runs every written cell's
states and fails naming each cell whose direct run has a state with no solution at its corner; such
a cell is left out there (CELL/CORNER) and listed, and its fresh figure is infinite until it solves.

## Limits

- The spline fits answer inside their box only: tt -40..150 C, 0.63..0.77 V; ff -15..150 C and ss
  85..115 C, each over 10% of its VDD. Past the models' 125 C every figure, the direct runs that
  judge the libraries included, extrapolates the models.
- Combinational cells only, no timing arcs. Pin capacitance is taken with the outputs unloaded.
- Entries read below the kit's tables (reports/kit-bias.md).
- sky130 is characterised at the device level only.
