# fathom-leak

fathom-leak measures the off-state leakage of the ASAP7 FinFETs in ngspice, fits it, and carries
the fit up to the state-dependent leakage of combinational cells, written as Liberty
`leakage_power` groups (one `when` for every input state) that OpenSTA and Yosys read. It is for
the reliability engineer who sets IDDQ budgets for high-temperature screens: every number in a
written library comes from the project's own ngspice runs of the kit's models and netlists.

## The two commands

    make          # build the libraries of config/asap7.toml under build/lib/
    make test     # the tests

Each of them first creates the project's venv (.venv) from pyproject.toml when it is missing or
older than pyproject.toml, so a fresh clone needs nothing else. The Python packages are pinned to
the versions that made the committed figures (numpy 2.4.6, scipy 1.17.1, scikit-learn 1.9.1,
matplotlib 3.11.2, pytest 9.2.0, pytest-xdist 3.9.0), because the fits depend on them. build/characterised_CORNER.json and
each library's comment record the commit, the ngspice version and these versions. `make test` runs
the test files on every core, each file's tests in one worker, so that a file's fixtures run once.

`make` reads the kit as installed ($PDK_ROOT/asap7: models, OSDI BSIM-CMG, cell netlists;
$FLOW_HOME/platforms/asap7: the NLDM header for units and nominal VDD, the LEF for areas, the
Verilog models), splits each cell into the stacks of each input state, runs each stack alone in
ngspice at the fit's training points, fits log10 of its power over (1000/T, VDD), and writes each
state's leakage as the sum of its stacks' fits at every grid point. Pin capacitances are charge
over swing from ngspice transients. Runs are cached by the hash of the deck and every file it
includes, so a second `make` with nothing changed runs no ngspice. While it runs, each stage (the
stacks, the fits and the pin capacitances of each flavour, then the libraries) prints on stderr how
many of its points are done of the total and its elapsed time, one line at each tenth.

## What comes out

- `build/lib/fathom_leak_asap7_{R,L,SL}_tt_{T}C_{V}V.lib`: one library per flavour and grid point
  (tt; -40, 25, 125 C; 0.63, 0.70, 0.77 V), with `pg_pin` VDD and VSS, `leakage_power` per
  state (related to VDD; the value is the power of all sources, the supply and the input drivers,
  which equals the power dissipated in the devices), `cell_leakage_power` (the mean over states),
  a `leakage_current` group per state (below), `function`, `capacitance`, `rise_capacitance`,
  `fall_capacitance` and `area`.
- `build/lib/fathom_leak_asap7_{R,L,SL}_ff_0C_0p77V.lib` and `..._ss_100C_0p63V.lib`: the ff and
  ss corners, each built from its own configuration (below).
- `build/characterised_{tt,ff,ss}.json`: every state's leakage at every grid point of a process
  corner, and the stack fits' worst training error.
- `liberty/`: small committed samples, each saying which command wrote it.
- `reports/`: short committed reports, each naming the run that made its figures.

- `build/adder/{R,L,SL}/`: the 4-bit adder (synth/adder4.v) mapped by Yosys onto each flavour,
  as Verilog and JSON, with its cell counts (below).

Cells of this release, each in R, L and SL: NAND3xp33, BUFx8, AOI22xp5, XOR2xp5, MAJIxp5, FAx1,
and INVx1, NAND2xp5 and NOR2xp33 (with BUFx8, the adder's basis).

`make` builds every process corner of `CONFIGS` in the Makefile: config/asap7.toml (tt),
config/asap7_ff.toml and config/asap7_ss.toml. The last two take every key they don't give from
the first (`base`), and each reads its own corner's model card (7nm_FF.pm, 7nm_SS.pm) and NLDM
header, whose nominal VDD and units it writes. Each grid is the one point the specification names
(ff 0 C 0.77 V, ss 100 C 0.63 V), and each fit's box around it is as small as the spline fit
needs: 30 C and 10% of VDD across (`box_temps_c`, `box_vdd_scales`). signoff judges both corners'
libraries (liberty, logic, arcs), and the state bench runs there under rows of the project's own
(`leakage_ff_ss`, `leakage_states_ff_ss`, `leakage_current_ff_ss`). The kit bench compares both
corners' libraries with the kit's FF and SS tables too (`kit_ff`, `kit_ss`, bounded at 40% like
tt's). Run on this release's libraries (`make kit-report`, reports/kit.md), the worst flavours'
medians are 33.0% at tt (L), 36.7% at ff (SL) and 25.7% at ss (L), every median signed negative.
reports/kit-bias.md (`make kit-bias-report`) tests five candidate causes of that gap with runs of
their own. It rules out the conditions, the netlist, the definition of leakage and the GIDL and
gate-tunnelling terms, and leaves the model release undecided: the cards ask for BSIM-CMG 107, and
ngspice evaluates them with release 111.0.0, but no 107 model is on this machine to test it. The
adder runs at both corners over its fixed list of vectors (`adder_iddq_ff_ss`, `adder_power_ff_ss`),
and reports/devices.md gives each device's VT, S, Ioff, DIBL and dVT/dT at each corner's nominal
point. The held-out bench runs at both corners too (`benches/heldout.py config/asap7_ff.toml`, rows
`heldout_ff` and `heldout_ss`, bounded at 1 like tt's), on each corner's own hypercube of 96 points
across its own fit box. On this release's libraries it gave a worst ratio of 0.193 at ff (6240
entries; NOR2xp33 L, A & B, -7.5 C, 0.800 V, +1.0%) and 0.095 at ss (6240 entries; XOR2xp5 SL,
!A & !B, 114.8 C, 0.647 V, -0.47%).

Other commands:

| command | what it writes |
|---|---|
| `make report` | reports/devices.md: the paper's method on the devices (VT, S, Ioff, DIBL, dVT/dT), Ioff by mechanism, the paper's and the extended predictor, the spline fit and the mechanism terms side by side, and the terms at -55 C and 150 C |
| `make report CONFIG=config/sky130.toml` | reports/devices_sky130.md: the same on the sky130 high-VT PMOS and its partner NMOS, and both kits side by side |
| `make kit-report` | reports/kit.md: the libraries against the kit's own tables, read as a reference only |
| `make kit-bias-report` | reports/kit-bias.md: why the libraries read below the kit's tables, each candidate cause (conditions, netlist, model, definition, mechanism) with the runs that test it and its verdict |
| `make cells-report` | reports/cells.md: each cell's extreme states with their stacks and IDDQ |
| `make heldout-report` | reports/heldout.md: the held-out errors per flavour, and the spread of the cold solutions that pass the checks |
| `make adder` | build/adder/: the adder mapped onto each flavour (also part of `make`) |
| `make adder-report` | reports/adder.md: the adder's IDDQ and power per input vector against whole-netlist runs at the nine tt corners, with the vectors of highest and lowest IDDQ |
| `make sample` | the committed Liberty sample |
| `make bench-runner` | nothing: prints the runner's points per second against a bare ngspice loop and one process per point |

## Currents by pin

A reliability engineer's IDDQ budget is the current a tester reads at the VDD pin, which
`leakage_power` is not: at -40 C with every input of NAND3xp33 R high, the input drivers deliver
three quarters of the power through gate tunnelling. So every state also has Liberty's
`leakage_current` group, with the same `when`, in the header's `current_unit` (currents into the
cell are positive):

    leakage_current () {
      when : "A & !B";
      pg_current (VDD) { value : ...; }          /* the VDD pin's current, IDDQ */
      pg_current (VSS) { value : ...; }          /* minus the sum of the others */
      gate_leakage (A) { input_high_value : ...; }   /* at least 0 */
      gate_leakage (B) { input_low_value : ...; }    /* at most 0 */
    }

They come from the stacks' runs. Each stack run gives its boundary currents: each device's gate
current, and the current entering at its nets held at VDD, taken as the stack's power over VDD less
the gate currents there (the drains' and sources' own currents at VDD carry the imbalance that
ngspice leaves at nodes between conducting devices). A net held at VDD only delivers current and one
held at ground only takes it, wherever the run resolves the current; a run that shows otherwise is an
error naming its deck. A current whose devices have drain, gate and source at one rail is a
structural zero, as is one that no training point resolves: neither is fitted, and each adds 0.
The others are fitted with the one fit family, weighted relative to the current wherever the run
resolves it (above the rounding floor of its floating nets, at the voltage ngspice stored them) and
by the 1 pW / VDD floor below it. A state's `pg_current (VDD)` is the sum of its stacks' currents at
VDD and of the gate currents of devices driven by internal nets at 1, which the driving stage's
pull-up carries from VDD. `gate_leakage` of a pin is the sum of the gate currents of the devices on
it. `leakage_power` is VDD times `pg_current (VDD)` and the `gate_leakage` of the pins at 1, so power
and currents agree by construction.

The state bench judges each `pg_current (VDD)` against the direct run's VDD-pin current and each
`gate_leakage` against the current of that input's driver, with the bound max(5%, 1 pW / VDD). The
direct run's VDD-pin current is taken from the devices' power less the inputs' share, (power - sum
of V times I over the inputs) / VDD: read from the terminals on the VDD net, or from the VDD source,
it carries the imbalance that Newton leaves at nets that conducting devices hold at a rail (NAND3xp33
L with A=B=1, C=0 at -40 C, 0.70 V: 17.65 pA at the terminals and 17.85 pA at the source against
24.7 pA, with the output net 6.95 pA out of balance). Where that current is above 1 nA, the
terminals on the VDD net must agree with the VDD source within 1%, and the power with the sum over
the driven nets of V times I within 0.1%.

## Devices: the mechanism terms

A device's off current is a sum of mechanisms, and BSIM-CMG's operating point gives each:
the drain current IDEFF is the channel (ids), GIDL (igidl), gate tunnelling at the drain (-igd -
igcd) and the drain junction (ijdb). Every sweep point and every operating point is checked: each
terminal current (ideff, iseff, igtot, isub) must equal the sum of its mechanisms within 0.1%
(fathom_leak/mechanism.py). The junction current is ijsb + ijdb, never isub less GIDL. The
ASAP7 cards switch gate-to-channel tunnelling on (igcmod = 1) and impact ionisation and
gate-to-bulk tunnelling off (iimod = igbmod = 0), and the device decks give no junction areas, so
three terms are fitted on the NMOS devices (channel, GIDL, gate) and two on the PMOS, whose GIDL
reads 0.

Each term is a least-squares line in log10 of its own mechanism's current over the training
hypercube: the channel in log10 T, 1/T and VDD/T (weak inversion), GIDL in VDD, 1/VDD and T, the
gate current in VDD, log10 VDD and log10 T (the card's (T/Tnom)^igt law). Ioff is their sum.
`benches/devices.py` judges it at the held-out hypercube (`devices.mechanism_heldout_ratio`,
bounded at 1) and prints, with no bound, the paper's predictor extended by the GIDL and gate terms
(`devices.extended_predictor_worst_pct`, against total Ioff at the 17 temperatures the sweep never
held) and the terms at -55 C and 150 C (`devices.extrapolated_worst_pct`), where every figure is an
extrapolation of the models and the spline fit refuses to answer. reports/devices.md (`make
report`) gives the split, both fits side by side, both predictors and the extrapolated points.

## The sky130 devices

config/sky130.toml runs the device level on sky130A's high-VT PMOS, sky130_fd_pr__pfet_01v8_hvt,
and the NMOS that sky130_fd_sc_hd pairs with it, sky130_fd_pr__nfet_01v8 (the kit has no high-VT
NMOS). Each is drawn at L = 0.15 um and the width it has most often in the hd netlists: 1.0 um for
the PMOS (2757 of its 4160 instances) and 0.65 um for the NMOS (2618 of 3968). The models are the
kit's BSIM4 cards, read through its own `.lib` section (`tt`) and built into ngspice, with the
kit's start-up setting `ngbehavior=hsa`. The nominal VDD, 1.8 V, comes from the header of
sky130_fd_sc_hd's tt 25 C 1.8 V Liberty. The sweeps span -40 to 125 C every 5 C at 0.9, 1.0 and 1.1
times VDD. The device decks serve both kits from one template (decks/device_sweep.sp): the kit
gives the instance and its terminal sources (fathom_leak/kit.py), and the model family gives the
quantities read (fathom_leak/mechanism.py, `Family`).

BSIM4 gives no terminal currents on the instance, so each sky130 deck drives all four terminals
from their own sources and reads the terminal currents through them. Each must equal the sum of
its mechanisms within 0.1%, as on ASAP7. Both cards set igcmod = igbmod = 0, so gate tunnelling is
reported as zero, the NMOS card sets agidl = 0 in every bin (no GIDL), and the hd netlists give no
junction areas, so BSIM4 takes its default 10 fA for each junction. The NMOS gets a channel term,
the PMOS a channel and a GIDL term.

`benches/devices.py` prints `devices.sky130_heldout_ratio`, the mechanism terms against direct
operating points at the configuration's own held-out hypercube, bounded at 1 like the ASAP7 row.
`make report CONFIG=config/sky130.toml` writes reports/devices_sky130.md, with both kits side by
side at 25 C and nominal VDD. Figures from benches/devices.py on this release:

| device | terms | held-out worst ratio | extended predictor, worst vs total (%) |
|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | channel | 0.216 | 97.6 |
| sky130_fd_pr__pfet_01v8_hvt | channel, GIDL | 0.038 | 71.6 |

The NMOS's predictor misses at the cold end, where the junction's fixed 10 fA, which no term
carries, is most of its Ioff. The PMOS's Ioff at 25 C is 99% GIDL, which these cards give no
temperature dependence.

## Stacks by mechanism, and the burn-in screen point

Each stack's run saves every device's operating point, and each boundary current is split by
mechanism, summed over the stack's devices: the current at VDD by each mechanism's power over VDD
(less, for gate tunnelling, the currents the gates at VDD take themselves), each gate current as
gate tunnelling. The parts sum to the boundary current exactly, and every device's terminal
currents must equal the sums of its mechanisms within 0.1%. `make` fits each part with the
device terms' forms (above), each term signed as its part is at every training point.

Inside the box the spline fits write the libraries: judged against the stacks' own runs at the
held-out points, the mechanism terms miss where the spline fits do not, most on stacks whose off
devices hang from a node that a conducting NMOS lifts towards VDD (reports/cells.md, `make
cells-report`, gives both figures per flavour). Outside the box only the terms can answer:
`screen_points` in config/asap7.toml holds 150 C at 0.77 V, the highest VDD of the grid, where
`make` writes `fathom_leak_asap7_{R,L,SL}_tt_150C_0p77V.lib` from the stacks' terms, with pin
capacitances from transients at that point. Each says in its comment that it is an extrapolation
of the device models. signoff judges them at the corner `tt_150C_0p77V` with the state bench's
and the adder bench's rows of the project's own (`leakage_150C`, `leakage_states_150C`,
`leakage_current_150C`, `adder_iddq_150C`, `adder_power_150C`), with the locked rows' bounds.
Six R cells miss the state bound there and are left out of that library (signoff/left-out, each
with its measured error); the adder of flavour R, which uses two of them, does not run at 150 C.

## The adder: IDDQ per test vector

The adder is the user's own case: an IDDQ budget for each test vector of a block. synth/adder4.v
is a 4-bit ripple-carry adder (a[3:0], b[3:0], ci; s[3:0], co). `make adder` maps it with Yosys
`abc -liberty` (synth/map.tcl) once per flavour, onto the cells that the flavour's library holds
at every corner, mapping with the tt 25 C 0.70 V library. Before ABC runs, the basis is checked:
INVx1, NAND2xp5 or NOR2xp33, and BUFx8, since Yosys 0.69's ABC stops with "ABC failed with status
B" on a library without a buffer. A library that lacks one stops the run with the cell's name. In
this release every flavour maps onto 4 INVx1, 4 MAJIxp5 and 8 XOR2xp5.

For each input vector, each instance's state comes from the mapped netlist evaluated by the cells'
Liberty functions, and:

- the predicted IDDQ is the sum over instances of `pg_current (VDD)` in that state, plus, for every
  net between instances at 1, the `gate_leakage` of the pins it drives, which the driving cell's
  pull-up carries from VDD;
- the predicted power is OpenSTA's `report_power` leakage with the vector set by
  `set_case_analysis` (sta/adder_power.tcl, one OpenSTA session per flavour and corner over the
  vectors);
- the direct run is one ngspice DC run of the whole mapped netlist, built of the kit's subcircuits
  read afresh from $PDK_ROOT with an ideal source on each input, one session per flavour and corner
  over the vectors. Its VDD-pin current and power are measured as a cell's are, and each vector
  passes the same solution checks. A vector that no solver setting solves fails the bench.

`benches/adder.py` prints, per corner, the worst error over every vector and flavour, and signoff
bounds them:

| row | figure | bound |
|---|---|---|
| `adder_iddq` | \|predicted - direct\| / direct of the VDD-pin current | at most 10% |
| `adder_power` | \|OpenSTA - direct\| / direct of the leakage power | at most 10% |
| `adder_second_iddq` | IDDQ again from OpenSTA's power, (power - VDD x the gate currents that the inputs at 1 feed) / VDD, against the first | at most 1% |
| `adder_net_gates` | the gate currents that the nets between instances feed while at 1, against the direct run's: \|error\| / max(5% of direct, 1 pW / VDD) | at most 1 |

The last row exists because the first can't see that part: those currents are at most 6.1% of the
adder's IDDQ (R, -40 C, 0.77 V), so a library or a sum that dropped them would still pass 10%.

A straightforward whole-netlist run took 0.5 to 1.5 s a vector. ngspice's `print` took 0.5 s of it
(about a millisecond for each of the 2,700 vectors it named), so the adder's decks `.save` what the
checks read and `print all` once a point; and a failed setting went through gmin and source
stepping, so the adder's settings ([adder.spice] in config/asap7.toml) run plain Newton from the
instances' own stack solutions and stop after 100 iterations. A vector now costs 0.16 to 0.25 s of
CPU time: all 512 vectors of the three flavours at one corner took 338 s of CPU time (2 min 25 s on
three ngspice processes at once) at tt 25 C 0.70 V. All 512 vectors at all nine corners would cost
about 51 CPU minutes at that rate, more at -40 C, which CI on two cores can't hold beside the rest. So every vector runs at
tt_25C_0p70V and tt_125C_0p77V, and the other seven corners run a fixed list: all-zero, all-one,
the vectors of highest and lowest predicted IDDQ at tt 25 C 0.70 V and at the corner itself, and a
fixed-seed sample of 24 of the rest (81 to 86 vectors a corner over the three flavours).

The bench keeps its ngspice runs in build/adder/spice, cached by each deck's text, its included
files and the ngspice version, as `make` does. A rerun with nothing changed replays them, and so does
the copy of the project in which signoff plants a fault, when signoff's own run of the bench came
first.

## The runner's speed

`make bench-runner` runs the stacks of NAND3xp33_ASAP7_75t_R at their 68 training points (816
points) three ways on two workers: the project's runner with its checks, as `make` runs it, in a
fresh folder with nothing cached; a bare ngspice loop of the same points in one session per
stack; and one ngspice process per point. The last two solve each point under the solver setting
the runner kept for it, since under the first setting alone 55 cold points find no solution. The
goals are at least half the bare loop's rate and ten times that of a process per point. The
runner's decks save every device's mechanism quantities besides the checks' and print them all
with one `print all` a point; the bare decks print the checks' vectors by name. Run on this
release's tree with `--jobs 2`, pinned to two cores while a CI run used the machine's other cores
(a first run under the same load gave 20.0, 100.0 and 37.3 points per second):

| way | seconds | points per second |
|---|---|---|
| the runner | 14.33 | 56.9 |
| bare ngspice loop | 3.90 | 209.3 |
| one process per point | 10.13 | 80.6 |

Both goals are missed: 0.27 of the bare loop, and 0.71 of a process per point. Nearly all of the
runner's time is ngspice's: the cold points that fail a setting pay for Newton's 1000 iterations and
gmin and source stepping before the next setting solves them, and ngspice with the kit's models
starts in a fraction of a second here, so a process per point costs little more than a loop. The
benchmark gates nothing.

## CI's time

`.ci/run` on a clean clone of d2021eb, with an empty HOME on this machine's eight cores, took
3778 s and 16973 CPU seconds, and every spec figure equalled the run before it on 1b15c5e:

| step | seconds |
|---|---|
| the venv | 54 |
| `make test` (pytest-xdist, a worker a core) | 346 |
| `make`: the builds of tt, ff and ss | 857 (488, 276 and 96) |
| `make`: the libraries and the adder's mapping | 15 |
| signoff: logic, arcs and spec, which run at once | 1969 |
| signoff: the planted faults | 513 |

The run before it took 5540 s. Three changes made the difference, none of which moves a leakage
figure. The pin capacitances' transients take a 0.5 ps step and try a loose solver setting first
(config/asap7.toml, [capacitance], which gives the measured effect), which cut their ngspice time
from 3124 to 532 CPU seconds. The state bench caches its direct runs with the build's, keyed by
content, so a planted fault's copy of the project replays them (faults: 1322 to 513 s). A fit keeps
its predictions at single points, which the cells' states ask again and again (a build from the
cache, tt: 165 to 88 CPU seconds). Whole-cell decks now hold at most eight points, so that the retries
of the held-out bench's FAx1 decks, its last minutes, run side by side.

Two cores are still far from 60 minutes (signoff/pending): of ngspice's 12606 CPU seconds the
three held-out benches took 7543, and 87% of that went to FAx1's whole-cell runs at points that
fail setting after setting before one solves them, or that no setting pins down and so run under
all twenty.

## Cells left out

signoff/left-out lists the cells that are left out of the written libraries for missing their
accuracy bound, one a line as CELL/CORNER with the measured error and the command that measured
it. CORNER is a corner's name, or `*` for a cell whose fits miss between the corners. `make`
writes nothing the list names. Each item has its row in signoff/pending,
`fathom-leak:liberty:CELL/CORNER/present`. Every accuracy bench judges exactly what is written,
fails when a configured cell is absent and not listed or listed and written as well, and
evaluates each listed item from its fits against direct runs as if it were written. It prints that
fresh error and fails when the item now meets its bound, so that the item is restored. The state
bench decides items listed at its corner and the held-out bench items listed at `*`. The kit
bench prints the listed items' errors against the kit's tables but decides none, since its bound
is a median over a flavour. The list holds no item in this release.

## Sign-off

The project needs the machine's `signoff` command (kind models, kit asap7). After `make`:

    signoff run signoff/fathom-leak.toml

Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, the one list of figures not yet met and parts not yet built. No
release is made while it holds a row. signoff/fathom-leak.limits.toml is the locked specification
(kind, kit, corners, cells and the accuracy rows), and signoff/fathom-leak.toml adds the libraries
of each corner, the benches, the adder's basis cells and the planted faults. The benches run the
project's own interpreter, .venv/bin/python. They give signoff these rows:

| row | what the bench compares | bound |
|---|---|---|
| `leakage.state_error_ratio` | at each tt corner, every written leakage entry against a direct ngspice run of the whole cell, read afresh from the kit's netlist: worst \|error\| over max(5% of direct, 1 pW) | at most 1 |
| `leakage.state_gaps` | states a cell writes other than exactly once, in `leakage_power` or `leakage_current` | 0 |
| `leakage.current_error_ratio` | at each tt corner, every `leakage_current` entry against the direct run: worst \|error\| over max(5% of direct, 1 pW / VDD) | at most 1 |
| `kit.median_error_pct` | at tt 25 C 0.7 V, the worst flavour's median \|error\| against the kit's tables | at most 40% |
| `kit.median_error_pct_ff`, `kit.median_error_pct_ss` | the same at ff 0 C 0.77 V and ss 100 C 0.63 V, against the kit's FF and SS tables | at most 40% |
| `predictor.example_ioff_error_pct` | the paper's worked example through extraction and the predictor | at most 1% |
| `heldout.state_error_ratio` | every state and `cell_leakage_power` of every written cell at the 96 points of the held-out hypercube (32 per flavour, between the grid's points, none a training point), predicted from the stack fits as the libraries are, against a direct run of the kit's netlist | at most 1 |
| `adder.iddq_error_pct`, `adder.power_error_pct`, `adder.second_iddq_error_pct`, `adder.net_gate_error_ratio` | the mapped adder per input vector at each tt corner (above) | 10%, 10%, 1%, 1 |
| `leakage.state_error_ratio`, `leakage.state_gaps`, `leakage.current_error_ratio` at ff_0C_0p77V, ss_100C_0p63V and tt_150C_0p77V | the state bench at the ff and ss corners and at the burn-in screen point, under rows of the project's own | as at tt |
| `adder.iddq_error_pct`, `adder.power_error_pct` at tt_150C_0p77V | the adder at the burn-in screen point, in the flavours whose cells are written there | 10%, 10% |
| `devices.mechanism_heldout_ratio` | each device's Ioff as the sum of its mechanism terms, fitted on the training hypercube, against direct operating points at the held-out hypercube: worst \|error\| over max(5% of direct, 1 pW / VDD) over the six devices | at most 1 |
| `heldout_ff.state_error_ratio`, `heldout_ss.state_error_ratio` | the held-out bench at ff and ss, each on its own corner's hypercube of 96 points across its own fit box, under rows of the project's own | at most 1 |
| `devices.sky130_heldout_ratio` | the same as `devices.mechanism_heldout_ratio` on the sky130 high-VT PMOS and its partner NMOS (config/sky130.toml) | at most 1 |

`.ci/run` is CI's only entry: it runs `make test` and `make` (which create the venv), builds the
libraries afresh, runs signoff and prints `signoff/pending`.

The design review of the plan and the project's own review cases stand in one table,
doc/design_review.rst, each finding with the test or run that covers it.

## How leakage is measured

From each device's own operating point (`ideff`, `igtot`, `iseff`, `isub`): the sum over devices
and terminals of V * I. A current read through a source is quantised near 0.1 pA by the devices'
1 mOhm internal resistances, so the supply reading is only the second measure: where the leakage
current is above 1 nA, the device sum must equal the power of all sources within 1%. A point is
used only if its log shows no transient op and no error, every node that logic holds at a rail lies
within 10% of VDD of it, and every floating node closes its current balance (see
fathom_leak/measure.py for the limit and why). A failed point is an error naming its deck; it is
never cached and never given a default.

Each point is solved under a list of solver settings in order ([spice] attempts in
config/asap7.toml), and the first solution that passes is kept. Some settings put the ground at
the vdd rail: a node is stored and settled finer the nearer it lies to the ground of its solve,
and at -40 C the rounding or the settling of a node near the other rail can move a cell's power by
more than 1%. So a direct run of a whole cell, which judges the libraries, also asks that its
floating nets pin the power down to 1% or 0.05 pW, and goes on to the next setting until one does.
Where no setting does (a state whose floating nets sit near both rails), it keeps the first
solution that passed the checks. `make heldout-report` shows the spread of all accepted solutions
at -40 C. A stack's run keeps its first checked solution: its fit weighs each point relative to
the current only where the run resolves it.

The last setting also widens ngspice's convergence test on source currents (abstol 1e-10 A against
its default 1e-12 A) and changes nothing else: node voltages still settle to reltol and vntol, and
every check still applies. Two nets of FAx1 R join their pieces through 10 uOhm, not 1 mOhm, so a
current through that resistor rounds to about 11 pA near 0.77 V from the ground. With the ground at
vdd the net near vss can't close its balance; with it at vss the net held at VDD moves the VDD
source's current by 9 pA between Newton steps, and Newton never stops. At ff, -0.74 C, 0.776 V
(a held-out point) every earlier setting failed, and this one solves it in plain Newton.

## Limits

- The ff and ss corners hold one grid point each, inside fit boxes of 30 C by 10% of VDD.
- The spline fit is per stack and flavour over -40..125 C and 0.63..0.77 V; it refuses points
  outside. The burn-in libraries at 150 C come from the stacks' mechanism terms instead.
- Pin capacitance is measured at each grid point with the outputs unloaded.
- No timing arcs are written: these libraries carry leakage, functions and capacitances.
