Cells: from stacks to Liberty
=============================

``make`` writes the state-dependent leakage of each cell without ever fitting a whole cell. It
splits every input state of a cell into stacks, runs each stack alone in ngspice at the fit's
training points, fits each stack's boundary currents over temperature and VDD, and writes each
state's currents and power as sums of its stacks' fits at every grid point. Direct runs of the whole
cell, read afresh from the kit, judge the result (doc/measurement.rst says how every run is
measured and checked). The code is ``fathom_leak/build.py``, ``netlist.py``, ``logic.py``,
``stacks.py``, ``cells.py``, ``fit.py``, ``caps.py`` and ``liberty.py``.


Cells and netlists
------------------

A run builds one of two selections of the configuration's cells (``FATHOM_CELLS``, which ``make
CELLS=...`` sets): the whole library, ``cells``, or the fixed sample, ``sample_cells``. ``cells =
"kit"`` takes every subcircuit of each flavour's netlist in which logic evaluation finds no storage
(``logic.combinational_cells``: 175 of the 208 in R); a list gives base names. Each cell is built in every
flavour as the kit names it (``NAND3xp33_ASAP7_75t_R``, ``_L``, ``_SL``). Each cell's subcircuit and the ``PM_`` parasitic
subcircuits it instantiates are read from the kit's extracted netlist,
``$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp``, and written to ``build/netlists/FLAVOUR/``:
the copied netlist, with its resistors and capacitors, which the pin-capacitance decks include. For
logic and stacks, nodes joined by a resistor are one net (at picoamperes a few ohms move nothing) and
capacitors are left out. The direct runs that judge the libraries read the kit's file afresh, never
the copy, so a fault in the copy shows as a difference.

Logic (``logic.py``) is switch-level: a device conducts when its gate is at its on-rail; a net
joined to a rail through conducting devices takes that rail; a net joined to both is an error; a net
joined to neither floats. The truth table of every output gives the Liberty ``function`` (a minimal
sum of products), and it must equal the platform's Verilog model of the cell
(``$FLOW_HOME/platforms/asap7/verilog/stdcell``); a difference stops the build.

A cell with feedback is evaluated from every combination of values on the gate nets of its loops
(``logic.held_values``): nets joined through a channel form a group, and a group that gates its own
channels or those of a group that leads back to it lies on a loop. A state that settles two ways
holds a value, and the cell has storage; one that settles one way is evaluated as that way. In the
kit's R netlist (``logic.combinational_cells``) 175 of its 208 cells hold no value, the tie cells
(whose output is held by a cross-coupled pair) and the DECAP cells among them; the 33 flip-flops,
latches and clock gates hold one. A cell with no input has one state, written as one
``leakage_power`` and one ``leakage_current`` group without a ``when``.


Stacks
------

Devices joined through source and drain, with the rails as boundaries, form channel-connected
components. In a state each component's outputs sit at rails; cut at the rails and at its outputs,
a component falls into stacks: the one that holds an output at its rail is an on stack, the one
between an output and the other rail an off stack. The off stacks carry the channel and GIDL
current; the on stacks carry the gate tunnelling of their conducting devices (the kit's cards set
igcmod = 1), which the direct runs include too.

A stack is run alone: its devices exactly as in the netlist (model, L, nfin, source and drain
order), gates and end nodes at their rails, internal nodes free (``decks/stack_dc.sp``). Stacks are
keyed by a canonical form, so a stack that recurs in other states or cells runs once. A stack whose
every device terminal sits at one rail dissipates nothing and is not run. That the state is the sum
of its stacks is tested against physics: in a whole-cell run, the device power grouped by stack
equals each stack's own run
(``tests/test_cells.py::test_device_power_grouped_by_stack_equals_each_stack_run``).


Boundary currents
-----------------

A stack's run gives, besides its power, the currents at its boundary:

- the current entering at its nets held at VDD through drains, sources and bulks, taken as the
  stack's power over VDD less the gate currents at VDD (read from the drains' and sources' own
  currents it would carry the imbalance that ngspice leaves at nodes between conducting devices);
- each device's gate current, the model's own ``igtot``.

The current at the nets held at ground is what the others leave. A device whose drain, gate and
source sit at one rail carries no current: its currents are structural zeros, neither fitted nor
checked, and add 0. Physics fixes every sign: a net held at VDD only delivers current, a net held at
ground only takes it. A current that the run resolves (above the rounding floor of its floating
nets, or above a thousandth of 1 pW / VDD for a gate current) and that has the wrong sign is an
error naming the deck, as is a stack whose power is not above zero.


Fits
----

A flavour's stacks all run at the same training points: the fit box's four corners, every grid and
screen point (the points the libraries are written at), and the flavour's share of one fixed-seed
Latin hypercube over temperature, VDD and flavour, whose flavour axis is cut into equal bins
(``[fit] train_points``, ``train_seed``). With the default 192 points and three flavours that is 64
hypercube points a flavour, and 75 training points a flavour at tt. The box is the one that
``box_temps_c`` and ``box_vdd_scales`` give (the grid's bounding box where they are absent); it must
hold every grid and screen point. tt's box is -40 to 150 C and 0.63 to 0.77 V.

Each boundary current that some training point resolves is fitted with one model family
(``fit.LeakageFit``): log10 of its size over (1000/T in kelvin, VDD), scaled to the box, through a
cubic SplineTransformer (``spline_knots`` per axis), pairwise interaction terms and Ridge
(``ridge_alpha``). Each point weighs 1 / max(``weight_share``, floor / I)^2: relative to the current
wherever the run resolves it (floor 0), and by the floor ``weight_floor_w`` / VDD (1 pW / VDD) below
that. A point weighed down to the floor can still be missed by more than the floor where the spline
bends freely in a corner of the box that only such points hold. The fit is therefore redone up to
``bound_rounds`` times: each round gives every point missed by more than its allowance, max(``weight_share``
× I, ``weight_floor_w`` / VDD), at least a resolved point's weight, times (2 × miss / allowance)^2. A fit
that misses no training point by more than its allowance is the first one, unchanged. AOI222xp33 R's
pull-up stack current at -40 C, 0.63 V is the case that needed it: one round brings the fit from
4.09 pA to 0.388 pA, the run's value (tests/test_currents.py).

A current that no training point resolves is not fitted and adds 0. A fit refuses any point
outside the box it was fitted on. config/asap7.toml gives, beside ``ridge_alpha`` and the weights,
what they were chosen against.

The stack's power is not fitted on its own: it is VDD times the currents entering at its nets held
at VDD (drains, sources, bulks and gates), so power and currents agree by construction.


State leakage and currents by pin
---------------------------------

At a grid point, each state's figures are sums over its stacks' fits (``cells.state_currents``):

- ``pg_current (VDD)``, the current a tester reads at the VDD pin: the stacks' currents at VDD,
  plus the gate currents of devices driven by internal nets at 1, which the driving stage's pull-up
  carries from VDD;
- ``gate_leakage (PIN)``: the gate currents of the devices on that input, written as
  ``input_high_value`` (at least 0) or ``input_low_value`` (at most 0) by the pin's level in the
  ``when``;
- ``pg_current (VSS)``: minus the sum of the others, so that the group sums to zero;
- ``leakage_power``: VDD times ``pg_current (VDD)`` and the ``gate_leakage`` of the pins at 1, the
  identity that holds in every direct run. A negative value is an error.

``cell_leakage_power`` is the mean of the states' ``leakage_power``. Currents into the cell are
positive, in the header's ``current_unit``; power is in its ``leakage_power_unit``::

    leakage_current () {
      when : "A & !B";
      pg_current (VDD) { value : ...; }
      pg_current (VSS) { value : ...; }
      gate_leakage (A) { input_high_value : ...; }
      gate_leakage (B) { input_low_value : ...; }
    }

``leakage_power`` and IDDQ differ where the input drivers carry gate tunnelling. At -40 C, 0.70 V
with every input of NAND3xp33 R high the library writes 2.596 pW and a VDD-pin current of 0.9622 pA
(reports/cells.md, ``make cells-report`` at 7580def): the VDD pin carries about a quarter of the
power, the input drivers the rest
(``tests/test_currents.py::test_nand3_all_high_at_minus_40c_by_hand_against_the_written_values``
holds that share between a fifth and a third). So an IDDQ budget reads ``pg_current (VDD)``, not
``leakage_power``.


Pin capacitance
---------------

Each input pin is ramped from 0 to VDD and, ``settle_ps`` later, back to 0, over ``ramp_ps`` each
way, with the other inputs at a side state in which the pin switches an output (the first such state
in binary order) and the outputs unloaded (``decks/pin_cap.sp``). The charge the pin's source
delivers over a window of ``settle_ps`` that opens 5 ps before each edge, over VDD, is the pin's
capacitance on that edge; ``capacitance`` is the mean of ``rise_capacitance`` and
``fall_capacitance``. A charge that is missing, not above zero, or still growing at the end of its
window (its last 10% adds more than 0.2%) is an error naming the deck. The transient's largest step
is ``step_ps``; its first operating point tries ``[capacitance] first_attempts`` before the
``[spice]`` list. A transient accepts at most ``timepoints_per_step`` timepoints per ``step_ps`` of its
length (ngspice's ``stop after``); one that reaches the count ends short of its stop time, and its
point fails under that setting and runs under the next, as a point with no operating point does. Pin capacitance is measured at every grid point and screen point of the cell's
copied netlist.


Libraries
---------

``make`` writes one fragment per cell, flavour and point under ``build/fragments/`` and merges them
into one library per flavour and point, ``build/lib/fathom_leak_asap7_FLAVOUR_CORNER_TC_VV.lib``
(``m40C`` for -40 C, ``0p70V`` for 0.70 V). Liberty's own names are used throughout. The units and
the nominal VDD come from the kit's NLDM header of that flavour and process corner (the ``SIMPLE``
library under ``$FLOW_HOME/platforms/asap7/lib/NLDM``), never retyped; each library states its own
``nom_voltage``, ``nom_temperature``, ``operating_conditions`` and ``voltage_map`` for VDD and VSS,
and each cell its ``pg_pin`` VDD and VSS and its ``area`` from the LEF. The library's comment names
the model card, the commit, and the versions of ngspice, Python, numpy, scipy, scikit-learn and
matplotlib; a library outside the fit's box says that it is an extrapolation.
``build/characterised_CORNER.json`` holds every state's leakage and VDD-pin current at every point,
each cell's worst stack-fit training error, the commit and the versions.

The merge writes nothing that signoff/left-out names at that corner. ``make sample`` copies the R
library at tt 25 C 0.70 V whole to liberty/, with a line naming the command; signoff's rebuilt check
holds that committed copy against each new build.


How the libraries are judged
----------------------------

The benches print the figures that signoff's rows bound (README, Sign-off). Each compares with
direct DC runs of the whole cell: the kit's netlist read afresh from ``$PDK_ROOT``, floating nets
started from each stack's own run at the same point, every point passing the solution checks, the
second measure and the pinning of doc/measurement.rst. No whole-cell state is ever fitted.

- The state bench (``benches/leakage.py``) runs at each signoff corner, with the model card,
  temperature and VDD of ``$SIGNOFF_HEADER``. It judges every ``leakage_power`` entry and
  ``cell_leakage_power`` against the direct run's power, each ``pg_current (VDD)`` against its
  VDD-pin current and each ``gate_leakage`` against the current of that input's driver, and counts
  the states a cell writes other than exactly once. Each entry is judged against the state its
  ``when`` names, so a wrong ``when`` fails on a value. A corner with no library fails.
- The held-out bench (``benches/heldout.py [CONFIG]``) judges every state and ``cell_leakage_power``
  of every written cell at the points of the configuration's held-out hypercube
  (``[fit] heldout_points``, ``heldout_seed``; 32 points a flavour by default), predicted from the
  stack fits as the libraries are. A held-out point that equals a training point, a corner of the
  box or a grid point is an error, never dropped. Each point sets its own temperature, VDD and the
  configuration's model card, so the bench runs once. ``make heldout-report`` writes its errors per
  flavour (reports/heldout.md).
- The kit bench (``benches/kit.py``) compares every written entry with the kit's own NLDM table of
  the same cell and state at the three points the kit ships: tt 25 C 0.7 V, ff 0 C 0.77 V and ss
  100 C 0.63 V. It runs no simulation; the kit's tables are read as a reference only.


The left-out list
-----------------

signoff/left-out lists the cells left out of the written libraries for missing their accuracy
bound, one a line: ``CELL/CORNER``, the run that found it (``sample``, ``library`` or ``sky130``), the
measured error and the command that measured it. CORNER is a corner's name, or ``*`` for a cell left
out everywhere: one whose fits miss between the corners, or one with a stack that no solver setting
solves at some training point, so that it has no fit at all. Each item has its rows in
signoff/pending, ``NAME:liberty:CELL/CORNER/present``, one for each sign-off that judges the cell:
fathom-leak-library for every ASAP7 cell, fathom-leak as well for a cell of the fixed sample, and
fathom-leak-sky130 for a sky130 cell.

Every accuracy bench judges exactly what its run builds (``FATHOM_CELLS``: the whole library or the
sample). It fails when a cell of the run is absent and not listed, or listed and written as well,
and it evaluates each listed item of a cell the run builds from its fits against direct runs as if it
were written, prints that fresh error, and fails when the item now meets its bound, so that the item
is restored rather than left out unseen. The items of cells the run does not build are printed as not
evaluated in that run, so an item that the whole library's run found never fails the sample's; an
item that the sample's run found for a cell the sample no longer builds fails. The state bench
decides the items listed at its corner, the held-out bench those listed at ``*``; the kit bench
prints the listed items' errors against the kit's tables and decides none, since its bound is a
median over a flavour.

A stack that no setting solves does not stop the build at once: every other stack runs first, and
then the build names each cell that uses a failed stack. A cell that the list leaves out at ``*``
is dropped from the run, and the held-out bench counts it as still missing; any other such cell
stops the build with its name and the runs' errors. The build runs the failed stacks again each
time, since a failed deck is never cached, so a cell whose stacks come to solve is built and judged
again.


The ff and ss corners
---------------------

config/asap7_ff.toml and config/asap7_ss.toml name config/asap7.toml as their ``base`` and take
every key they don't give from it. Each reads its own model card (7nm_FF.pm, 7nm_SS.pm) and NLDM
header, whose nominal VDD and units it writes. Each grid is the one point the kit ships tables for,
ff 0 C 0.77 V and ss 100 C 0.63 V. ss's fit box around its point is as small as the spline fit
needs, 30 C and 10% of VDD across; ff's reaches its screen points too, -15 to 150 C over 10% of VDD. signoff judges both corners' libraries with its own checks, the state
bench and the adder bench; the held-out bench runs on each corner's own hypercube across its own box
(``benches/heldout.py config/asap7_ff.toml``, ``config/asap7_ss.toml``).

``benches/heldout.py`` under signoff on cfd01d7 gave a worst ratio of 0.454 at tt (6240 entries;
BUFx8 L, ``!A``, -38.9 C, 0.652 V, +2.27%), 0.502 at ff (6240 entries; NOR2xp33 L, ``A & !B``,
-14.0 C, 0.744 V, +2.51%) and 0.095 at ss (6240 entries; XOR2xp5 SL, ``!A & !B``, 114.8 C, 0.647 V,
-0.48%). Of tt's 96 held-out points 12 lie past 125 C (worst ratio 0.173 there), and of ff's 14
(0.235).

Against the kit's tables every entry reads low at all three points; the worst flavours' medians are
33.0% at tt (L), 36.7% at ff (SL) and 25.7% at ss (L) (reports/kit.md, ``make kit-report`` at
965ae7e). reports/kit-bias.md (``make kit-bias-report`` at 7c17083) tests five candidate causes with
runs of their own: it rules out the conditions, the netlist, the definition of leakage and the GIDL
and gate-tunnelling terms, and leaves the model release undecided (the cards ask for BSIM-CMG 107,
ngspice evaluates release 111.0.0, and no 107 model is on this machine).


The screen libraries
--------------------

A high-temperature or burn-in IDDQ screen is set where leakage is highest: the fast process corner,
the highest VDD, 125 to 150 C. ``screen_points`` names such points beside the grid: tt 150 C at 1.1
times the nominal VDD (0.77 V), ff 125 C and 150 C at its nominal 0.77 V. Each lies inside its
corner's fit box and is a training point, so the spline fits write its libraries as they write the
grid's, with pin capacitances from transients at that point:
``fathom_leak_asap7_{R,L,SL}_tt_150C_0p77V.lib``, ``..._ff_125C_0p77V.lib`` and
``..._ff_150C_0p77V.lib``. signoff judges them at its corners of the same names with every row that
names no corner. Past the device models' -40 to 125 C (``liberty.extrapolated``) every figure, the
direct runs that judge the libraries included, extrapolates the models: each such library's comment
says so, as do the benches' lines and the reports for each point and training point there.
``make screens-report`` writes reports/screens.md, the screen budget: each cell's states of lowest
and highest IDDQ at each screen point, the adder's vectors of lowest and highest predicted IDDQ
beside their direct runs, and each against tt 25 C 0.70 V.

The mechanism terms
-------------------

The mechanism terms are fitted on the same stack runs as the spline fits. Each stack run saves every
device's operating point, and each boundary current is split by mechanism, summed over the stack's
devices: the current at VDD by each mechanism's power over VDD (less, for gate tunnelling, the
currents that the gates at VDD take themselves), each gate current as gate tunnelling. The parts sum
to the boundary current exactly, and every device's terminal currents must equal the sums of its
mechanisms within 0.1%. Each part is fitted with the device terms' forms (doc/devices.rst), signed
as it is at every training point and weighted by its share of the current; a part that never
reaches a millionth of its current, or that changes sign and never reaches a thousandth, is left
out, and one that changes sign above that is an error.

The spline fits write every library. Inside the models' temperatures the mechanism terms miss the
stacks' own held-out runs where the spline fits do not, most on stacks whose off devices hang from a
node that a conducting NMOS lifts towards VDD (reports/cells.md, ``make cells-report``, gives both
per flavour). The terms are fitted on the training points inside -40 to 125 C only, and judged at
the screen points past it against direct runs of every state (reports/screens.md): a figure of how
far the physics in them carries past the models' range, which gates nothing.
