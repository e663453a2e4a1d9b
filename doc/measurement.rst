How leakage is measured
=======================

Every leakage figure fathom-leak writes or judges comes from a DC operating point that ngspice
solved on the kit's own model cards (7nm_TT.pm, 7nm_FF.pm, 7nm_SS.pm through the OSDI BSIM-CMG) and
netlists. This
manual says what is read from a solution, how a solution is run, which checks it must pass before it
is used, and how runs are cached. The code is ``fathom_leak/measure.py`` (what is read and checked)
and ``fathom_leak/spice.py`` (the runner, which knows nothing of leakage).


Leakage from the devices' own operating points
----------------------------------------------

Leakage power is the power dissipated in the devices: the sum over devices and terminals of V x I,
each terminal current read from the device's own operating point, ``ideff``, ``igtot``, ``iseff``
and ``isub`` (the currents into drain, gate, source and bulk), which the model computes at full
precision (``measure.device_power_w``). By Tellegen's theorem it equals the power delivered by all
sources, the supply and every input driver. That is the value a library's ``leakage_power`` carries.

Currents are not read through the sources. Each BSIM-CMG device joins its terminals to its channel
through 1 mOhm internal resistances, so a current through them, and a current read through a source,
is known only to about 0.1 pA. Read from the operating points, the sum does not depend on ngspice's
tolerances.

The current at the VDD pin (IDDQ) of a whole-cell or whole-design run is taken from the same sum:
(device power - the sum over the input pins of their voltage times the current the devices take from
them) / VDD (``measure.iddq_a``). Read from the terminals on the VDD net, or from the VDD source, it
would carry the current imbalance that Newton leaves at nets that conducting devices hold at a rail;
the power weighs that imbalance only by the microvolts across those devices. doc/design_review.rst
records the case that showed it.


Decks and the runner
--------------------

A deck is one of the templates in decks/ (``stack_dc.sp``, ``cell_dc.sp``, ``adder_dc.sp``,
``pin_cap.sp``, ``device_sweep.sp``) with its fields filled in; a field left unfilled is an error. A
deck is one ngspice session in batch mode, run in a folder of its own (for the build, under
``build/runs/``, named by the deck and the start of its hash). Its ``.spiceinit`` sets one thread,
twelve digits and the OSDI model, and deselects ngspice's transient op (``optran 1 1 1 0 10u 0``),
whose result is no DC solution; Newton, gmin stepping and source stepping stay.

A deck loads the models once and steps through its points in its ``.control`` section. Each point
sets its own ``.param`` values (the supply, the reference node of the solver setting, and in a
whole-cell deck its nets' first guesses) and resets, so that sources and nodesets are rebuilt at
that point's values and the point starts from its own initial guesses, never from the previous
point's solution. It then sets its temperature and solver options, runs the analysis, and writes a
marker line and its values to ``out.txt`` (a device sweep writes its curves with ``wrdata``);
nothing is read from the terminal output, where ngspice's notes land inside other lines. Every deck
sets ``.options itl1 gmin pivtol`` from ``[spice]`` in the configuration: limits are counts, never
seconds.

Initial guesses (``.nodeset``): a node that logic holds at a rail starts at that rail. In a stack's
run a floating node starts 3% of VDD from the rail of its devices' bulk, and a node that a device
passes weakly (an NMOS lifting, a PMOS pulling down) 8% of VDD from its rail. In a whole-cell run, and
in the adder's, each floating net starts where its stack's own run at the same point left it.

Decks run at once in a pool of as many workers as ``FATHOM_JOBS`` gives, or one a core. A whole-cell
deck holds at most eight points (``cells.DECK_POINTS``), so that a state whose points need many
settings holds up only its own small decks.


The solution checks
-------------------

A point is used only when it passes every check below. A point that passes none of its solver
settings' checks is an error naming the deck's path and each setting's reason; it is never cached
and never given a default.

- Its log shows no error (``error:``, ``fatal``, ``singular matrix``, ``no convergence``, ``iteration
  limit reached``, ``timestep too small``, an unknown device or model, a file not found) and no
  transient op. A point reached by gmin or source stepping is kept only if it passes the checks
  that follow.
- Every value it was asked for is there and parses as a finite number.
- Every fixed node, one that logic holds at a rail, lies within 10% of VDD of that rail.
- At every floating net (one that no rail holds strongly) the device terminal currents sum to no
  more than the largest of three limits: 0.1% of the sum of their sizes; the rounding floor, two
  units in the last place of VDD over 1 mOhm for each channel end at the net; and the settling
  floor, the error that ngspice's stopping test leaves, (gm + gds) of the devices there times
  twice (reltol x V + 1 uV), V being the node's voltage from the ground of the solve
  (``measure.check_solution``).

Stack runs, device sweeps and pin transients add checks of their own: doc/cells.rst and
doc/devices.rst give them.


The second measure
------------------

Direct runs of a whole cell, which judge the libraries, and of the mapped adder add a second
measure wherever the VDD pin's current, read from the device terminals on the VDD net, is above
1 nA, where a source's current is fine enough to judge by:

- the device sum equals the power of all sources, the supply and every input driver, within 1%
  (``measure.check_second_measure``). The supply alone is not the comparison: the input drivers
  deliver the gate-tunnelling current of the devices they drive (the kit's cards set igcmod = 1);
- the current the devices take from the VDD net equals the VDD source's within 1%, and the device
  power equals the sum over the driven nets (VDD and every input) of their voltage times the
  current the devices take from them within 0.1% (``measure.check_pin_currents``).

Below 1 nA a current read through a source is too coarse, and the first measure stands alone.


The cache
---------

Before a deck runs, the runner looks up its hash in ``build/cache/``. The hash (SHA-256) covers the
ngspice version (``ngspice -v``), the ``.spiceinit`` text, the deck's text with the file name in each
``.include`` and ``.lib`` line replaced by the hash of that file's contents, and the contents of the
OSDI model and of every file the deck includes, followed recursively. Paths inside ``build/`` are
written relative to the run folder. Files count by content, not by where they lie: a copy of the
project (the one in which signoff plants a fault) finds what was cached, and a changed model card,
netlist, template or setting runs afresh.

An entry keeps every solver setting's raw values of every point, so that a cached point is judged by
the checks of the code that loads it. A deck's runs are stored only once every one of its points has
passed, including the points run again under later settings; a point that fails is never cached. A
second ``make`` with nothing changed runs no deck.

Reading a cached deck back and checking its points again costs more Python time than the ngspice
run itself. So ``cells.run_stacks`` and ``cells.run_direct_many`` also keep what they made of their
decks (the stacks' powers, currents and mechanism parts, the states' direct points) in
``build/cache/stacks/`` and ``build/cache/direct/``. Such an entry is keyed by the decks' own cache
keys, the solver settings, and the source of ``fathom_leak/cells.py`` and of every module of the
package that it imports in turn (``cells.package_modules``), so any change to the code that reads or
checks the points makes a new key, and the decks are read and checked again. A planted fault in
the library writer (``fathom_leak/build.py``) leaves these entries valid.

The state bench (``benches/leakage.py``) keeps its direct runs in ``build/cache/`` with the build's,
so a planted fault's copy of the project replays those the fault does not change. The adder bench
keeps its runs in ``build/adder/spice/``, the held-out bench in the folder signoff gives it
(``$SIGNOFF_DIR/spice``, or ``build/bench/heldout/spice``).


Solver settings
---------------

Each point is solved under a list of solver settings (``[spice] attempts`` in the configuration),
and the first solution that passes the checks is kept. Each setting gives every option it sets
(reltol, pivrel, vntol, the sparse or KLU solver), so none inherits another's. A deck runs each of
its points under one setting; the points it leaves unsolved run again, in a deck of their own, under
the next setting of each point's order, and so on (``cells.staged``).

Every setting but the last stops after ``newton_itl1`` Newton iterations (100, the least that
ngspice runs whatever itl1 asks) and skips gmin and source stepping; the last keeps the deck's itl1
of 1000 and ngspice's stepping. The count comes from ``benches/heldout.py`` at tt on dc15d40, whose
solver stepped at every setting, run with each attempt's iterations and analysis time printed
(ngspice's ``rusage totiter time``): of the 19,562 attempts that Newton solved alone, 18,771 (96%)
took at most 100 iterations, while the 943 failed whole-cell attempts took 6,400 iterations each on
average and 1,779 s of analysis time, of the run's 2,866 CPU seconds. A stack's deck keeps the full count and stepping at every setting: most stacks
keep their first checked solution (below), which a shorter count would move, and a failed stack
setting costs little.

The points of one state of a whole cell run in decks of at most eight, one deck after another
(``cells.run_direct_many``, ``spice.Runner.run_chains``). A point of a later deck first tries the
setting that pinned the nearest point of the state's earlier decks, nearest in 1000/T and VDD with
each axis divided by its span over the state's points, and then the list in its order. A point whose
solution no setting pins gives no hint. The states run side by side, those of the cells with most
devices first, so that the last minutes are not one cell's tail. ``[capacitance] first_attempts``
go before the list in the pin transients, and the adder has its own list (``[adder.spice]``,
doc/adder.rst).

Some settings put the ground of the solve at the vdd rail (``reference = "vdd"``): every source is
moved by -VDD, no element or branch voltage changes, and node voltages are moved back before any
check. A node is stored and settled finer the nearer it lies to the ground of its solve, and at
-40 C the rounding or the settling of a node near the other rail can move a cell's power by more
than 1%. So a direct run of a whole cell, and the adder's, also asks that its floating nets pin the
power down: over its floating nets, the larger of each net's rounding and settling floors (both at
the voltage the net was stored at) times the power that an imbalance there moves must sum to at most
1% of the power or 0.05 pW (``measure.check_resolved``). A solution that passes the checks but does
not pin its power goes on to the next setting. Where no setting pins it (a state whose floating nets
sit near both rails), the solution of the list's first setting that passed the checks stands,
whatever order the point tried the settings in, so that a hint can't move it. ``make
heldout-report`` shows the spread of all accepted solutions at -40 C. A stack's run asks for pinning
only where every free node sits nearer one and the same rail (``cells.one_sided``), so that one
ground can store them all finely; other stacks keep their first checked solution, and their fits
weigh each point relative to a current only where the run resolves it (doc/cells.rst).

A point that no setting pins under the Newton count may have lost the one setting that would: FAx1
L with A=B=CI=1 at ff, -10.03 C, 0.760 V is pinned only by the fifth setting, after more than 100
iterations. So a whole cell's point that no setting pins runs the settings that gave it no solution
once more, each with ``rescue_itl1`` (1000) iterations and still no stepping, before it keeps a
checked solution (``Deck.rescue``). The rescue steps no gmin or sources: with stepping it cost 420 of
the tt held-out bench's 1,171 CPU seconds on 854a3cc, without it that bench took 751.

The solver's order and counts may move a result only inside the pinning bound. Every held-out point
of tt, ff and ss and every state-bench entry at the twelve corners was run on dc15d40 (each setting
in full, in the list's order) and on 3712420 (this solver), on the same libraries, and compared
entry by entry. No direct value moved by more than max(1%, 0.05 pW). The largest moves were +0.71%
(+0.062 pW, MAJIxp5 R with B=C=1, A=0 at -15.30 C, 0.697 V, a tt held-out point) and, in picowatts,
+1.12 pW (+0.021%, FAx1 R with A=B=CI=1 at ss, 114.1 C, 0.622 V). The predictions did not move, since
the stacks' runs are those of before. The figures of the rows:

.. list-table::
   :header-rows: 1

   * - bench
     - ``state_error_ratio``, dc15d40 to 3712420
     - ``current_error_ratio``
     - CPU s, dc15d40 to 3712420
   * - heldout (tt, ff, ss)
     - 0.527967, 0.193281, 0.094713, unchanged
     -
     - 2,866, 4,248, 1,231 to 751, 495, 352
   * - leakage, ff_0C_0p77V
     - 0.044996 to 0.046809
     - 0.049929, unchanged
     - 115 to 49
   * - leakage, tt_25C_0p70V
     - 0.152143 to 0.161110
     - 0.160513 to 0.169994
     - 163 to 58
   * - leakage, tt_25C_0p77V
     - 0.268929 to 0.262285
     - 0.291333 to 0.284138
     - 110 to 50
   * - leakage, tt_m40C_0p77V
     - 0.092612 to 0.101141
     - 0.105122 to 0.114856
     - 211 to 85
   * - leakage, the other eight corners
     - unchanged
     - unchanged
     - 857 to 407

The dc15d40 runs printed each attempt's iterations (``rusage``), which moves no value; all CPU
seconds are the bench's own and its ngspice runs', on a machine shared with other runs.

Settings with ``nodesets = "ground"`` start a whole cell's floating nets at the ground of the solve,
as a run without their nodesets would; in a stack's deck, which has no such guesses, they repeat an
earlier setting.

The last setting also widens ngspice's convergence test on source currents (``abstol`` 1e-10 A
against its default 1e-12 A) and changes nothing else: node voltages still settle to reltol and
vntol, and every check still applies. Two nets of FAx1 R join their pieces through 10 uOhm, not
1 mOhm, so a current through that resistor rounds to about 11 pA near 0.77 V from the ground. With the
ground at vdd the net near vss can't close its balance; with it at vss the net held at VDD moves the
VDD source's current by 9 pA between Newton steps, and Newton never stops. At ff, -0.74 C, 0.776 V
(a held-out point of ``benches/heldout.py config/asap7_ff.toml``) every earlier setting failed, and
this one solves it in plain Newton (the setting came with dfdcd1e). config/asap7.toml gives, beside
each part of the list, the case that needs it.
