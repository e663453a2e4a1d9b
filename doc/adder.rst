The adder bench: IDDQ per test vector
=====================================

The adder is the user's own case: an IDDQ budget for each test vector of a block, read from the
libraries. A small design is mapped onto each flavour's cells, its IDDQ and leakage power are
predicted for each input vector from the written libraries alone, and the whole mapped netlist is run
in ngspice as the reference. The prediction and the direct run share nothing but the mapped netlist:
the prediction reads the Liberty, the direct run the kit's transistor netlists. The code is
``fathom_leak/adder.py`` and ``sta_power.py``, the bench ``benches/adder.py``.


The design and its mapping
--------------------------

synth/adder4.v is a 4-bit ripple-carry adder (inputs ``a[3:0]``, ``b[3:0]``, ``ci``; outputs
``s[3:0]``, ``co``): 512 input vectors. ``make adder``, part of ``make``, maps it with Yosys
``abc -liberty`` (synth/map.tcl) once per flavour, onto the cells that the flavour's libraries at
every tt grid point all hold, mapping with the library at ``[adder] mapping_corner`` (tt_25C_0p70V);
a screen point's library does not narrow the mapping. Before ABC runs, the basis of ``[adder]`` is
checked in every library: the inverter (INVx1), a two-input NAND or NOR (NAND2xp5, NOR2xp33) and a
buffer (BUFx8), since Yosys's ABC stops with "ABC failed with status B" on a library without a
buffer. A library that lacks one stops the run with the cell's name. The mapped design is written to
``build/adder/FLAVOUR/`` as Verilog and JSON, with its cell counts. Every flavour maps onto 4 INVx1,
4 MAJIxp5 and 8 XOR2xp5 (reports/adder.md, ``make adder-report`` at b3eadd2).


Prediction
----------

For each input vector, each instance's state comes from the mapped netlist evaluated by the cells'
Liberty functions. Then:

- the predicted IDDQ is the sum over instances of ``pg_current (VDD)`` in that state, plus, for
  every net between instances at 1, the ``gate_leakage`` of the pins it drives, which the driving
  cell's pull-up carries from VDD;
- the predicted power is OpenSTA's ``report_power`` leakage with the vector set by
  ``set_case_analysis`` (sta/adder_power.tcl, one OpenSTA session per flavour and corner over the
  vectors): the figure a user of the library reads;
- the second calculation takes IDDQ again from OpenSTA's power, (power - VDD x the ``gate_leakage``
  that the primary inputs at 1 feed) / VDD. Every ``leakage_power`` is VDD times its state's
  VDD-pin and high-input currents, so this equals the first calculation; it checks the sum and the
  libraries' identity through an independent tool.


The direct run
--------------

The reference is one ngspice DC run of the whole mapped netlist, built of the kit's subcircuits read
afresh from ``$PDK_ROOT``, with an ideal source on each input (``decks/adder_dc.sp``), each deck
holding at most 64 of the corner's vectors (``adder.DECK_VECTORS``), so that a corner that runs
every vector spreads them over the cores. Each net's first guess is its rail where logic holds it
there, and otherwise the voltage that its instance's stack left in a stack run at the same point. The
VDD-pin current and the power are measured as a cell's are, and each vector passes the same solution
checks, second measure and pinning (doc/measurement.rst). A vector that no solver setting solves
fails the bench.

The adder has its own solver settings (``[adder.spice]``): plain Newton from those guesses (gmin and
source stepping off) with the iteration limit at 100, through a list of settings that begins with a
loose vntol (1e-2 V). A whole design at -40 C holds floating nodes near both rails at once, which no
ground of the solve stores finely; its solutions must still pass the current balance of every
floating net and pin the power. config/asap7.toml gives, beside the list, the cases that set it, and
doc/design_review.rst the costs that shaped it.

The bench keeps its ngspice runs in ``build/adder/spice``, cached as ``make`` caches its own: a rerun
with nothing changed replays them, and so does the copy of the project in which signoff plants a
fault, when signoff's own run of the bench came first.


Vectors per corner
------------------

The vectors are chosen from the libraries' prediction before any direct run, from the libraries of
every corner at which signoff runs the adder bench (the ``[[corner]]`` entries of
signoff/fathom-leak.toml and of the file it includes), so that every corner's run makes the same
choice (``adder.make_plan``). An entry below the bound's floor of 1 pW / VDD is judged by the state
bench only to that floor, so the more of a vector's IDDQ comes from such entries, the more likely
the vector is to miss. A flavour's below-floor share is the part of its IDDQ, summed over every
vector, that comes from such entries; a corner's share is the largest of its flavours'.

Every vector runs at the ``[adder] every_vector_corner_count`` corners of largest share. Each other
corner runs, for each flavour, a list chosen from that flavour's prediction there: all-zero,
all-one, the vectors of highest and lowest predicted IDDQ, the ``below_floor_vectors`` vectors with
the largest below-floor share of their own IDDQ (of those with any), and a fixed-seed sample
(``sample_vectors``, ``sample_seed``) of the rest. Equal values go to the lower vector number; where
reasons coincide the list is shorter. ``make adder`` prints the choice, the all-vector corners and
each corner's share and number of vectors per flavour, and writes it to build/adder/plan.json with
the digests of the libraries and mapped netlists it came from. The bench and ``make adder-report``
read that file and refuse it when it is missing, garbled or made from other files, so that every
corner's run, and a planted fault's copy, judges the same vectors.

A flavour whose library at a corner lacks a cell the adder uses is not run there, provided
signoff/left-out names every such cell at that corner; otherwise the bench fails.


Figures
-------

``benches/adder.py`` runs at each signoff corner, with the model card, temperature and VDD of
``$SIGNOFF_HEADER``, and prints the worst over every vector and flavour of each figure:

- ``adder.iddq_error_pct``: ``|predicted - direct| / direct`` of the VDD-pin current (row
  ``adder_iddq``, at most 10%);
- ``adder.power_error_pct``: ``|OpenSTA - direct| / direct`` of the leakage power (row
  ``adder_power``, at most 10%);
- ``adder.second_iddq_error_pct``: the second calculation against the first (row
  ``adder_second_iddq``, at most 1%, at the nine tt corners);
- ``adder.net_gate_error_ratio``: the gate currents that the nets between instances feed while
  at 1, against the same currents in the direct run, ``|error| / max(5% of direct, 1 pW / VDD)`` (row
  ``adder_net_gates``, at most 1, at the nine tt corners).

It also prints the vectors of highest and lowest IDDQ, which are the ones a screen would use (the
lowest, since a defect's current stands out most against the least quiescent current), and the
largest share of a vector's IDDQ that comes from entries below the bound's floor, 1 pW / VDD.

The last row exists because the first can't see its part: the currents that nets between instances
feed are a few percent of the adder's IDDQ, so a library or a sum that dropped them would still pass
10%. The planted fault ``adder_no_net_gate_current`` drops them; signoff/pending records what it
does to each row.

``make adder-report`` runs the adder at the nine tt corners and writes reports/adder.md: per corner
the worst errors with their vectors and the below-floor shares, the highest- and lowest-IDDQ vectors
of each flavour, a histogram of every vector's IDDQ error, and the vectors run with the reason each
is on its corner's list.
