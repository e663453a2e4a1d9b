Devices: the paper's method and the mechanism terms
===================================================

The device level applies the method of "Intrinsic Leakage in Low Power Deep Submicron CMOS ICs"
(Keshavarzi, Roy, Hawkins; International Test Conference 1997), sections III and IV, to single
devices of the kit: constant-current VT, the weak-inversion slope S, Ioff at VG = 0, DIBL, dVT/dT,
and the prediction of Ioff at another temperature from S(T) and dVT/dT. It then splits Ioff by
mechanism and fits one physical term per mechanism, the form that carries leakage past the models'
temperatures, where a burn-in screen is set. ``make report`` writes reports/devices.md, and
``benches/devices.py`` prints the figures that signoff bounds. The code is ``fathom_leak/device.py``,
``table.py``, ``extract.py``, ``predict.py``, ``mechanism.py`` and ``device_terms.py``.


Sweeps and tables
-----------------

One deck per flavour, polarity and process corner (``decks/device_sweep.sp``) holds a single device,
on ASAP7 the kit's ``nmos_*`` or ``pmos_*`` model at L = 20 nm and nfin = 1, source and bulk at 0 V.
VG runs from -0.2 V in 10 mV steps up to the highest VDD of the grid, VD is 50 mV and each VDD of the
grid, and the temperature runs every 5 C across the span of the fit's box (tt: -40 to 125 C), whatever
the Liberty grid holds. A PMOS is driven mirrored (gate at -VG, drain at -VD), so both polarities are
read against the same VG axis. Every current is read from the device's own operating point, with its
split by mechanism (below). Every terminal is driven, so a sweep that needs gmin or source stepping is
an error. A sweep is cached in ``build/cache/`` by its deck's hash, as a run is (doc/measurement.rst),
and written to ``build/devices/``.

Each sweep becomes look-up tables of log10 ``|ID|`` over (VG, T), one per VD (``table.Table``): a
bicubic spline through every table value, which refuses any point outside the table. Tables are
checked against direct runs at interval midpoints, within 0.5%
(``tests/test_device.py::test_midpoints_against_direct_runs``); the one known miss stands in
signoff/pending.


Extraction and the predictor
----------------------------

From each sweep's curves (``extract.py``), read in log10 ID:

- VT: the VG where ID = Icc, with Icc = 100 nA x Weff/Leff of one fin, Weff and Leff read from the
  model's operating point; interpolated cubically in log10 ID through the four sweep points around
  it, linearly at either end of the sweep;
- S: the inverse of the steepest slope of log10 ID against VG below VT, in mV/dec, from a
  least-squares line over the window where the slope is within 10% of the steepest (at least three
  points);
- Ioff: ID at VG = 0 on the curve at VD = VDD;
- DIBL: (log10 ID(VD = VDD) - log10 ID(VD = 50 mV)) / (VDD - 0.05 V) at VG = VT - 0.1 V, in decades
  per volt;
- dVT/dT: the least-squares slope of VT over the sweep's temperatures, in mV/K.

The predictor (``predict.py``) is the paper's equation 2: Ioff(T2) = Icc x 10^(-VT(T2) / S(T2)),
with S(T2) = S(T1) x T2 / T1 in kelvin and VT(T2) = VT(T1) + dVT/dT x (T2 - T1). It models the
weak-inversion channel alone. The paper's worked example (VT 0.35 V at 1 uA, S 80 mV/dec,
-0.8 mV/K, Ioff 42 pA at 25 C) gives 73.3 mV/dec, 0.37 V, 5.05 decades, 8.9 pA and a reduction of
4.7 at 0 C (``tests/test_predict.py::test_paper_worked_example_at_0c``). The predictor bench
(``benches/predictor.py``, row ``predictor``) builds a synthetic ID-VG family from the example's
inputs (``example.py``), runs extraction and the predictor on it, and compares Ioff at 0 C with the
example's unrounded 8.947 pA, computed from its inputs without the project's code.

On the ASAP7 devices the predictor is carried from 25 C to the 17 temperatures the sweep never held
(-37.5 to 122.5 C in 10 C steps) at VD = 0.7 V and compared with direct runs twice: against the
channel current, which it models, and against the total Ioff, which a screen sees. The specification
sets no bound on it; reports/devices.md prints its misses. They come from GIDL: nmos_rvt at -40 C,
0.7 V leaks 6.25 pA, 94.7% of it GIDL, and the predictor misses its total Ioff by up to 97.17%
(reports/devices.md, ``make report`` at 0b62564).


Mechanism terms
---------------

BSIM-CMG's operating point writes each terminal current as a sum of mechanisms (``mechanism.py``
gives the equations). Ioff is the drain current ``ideff``, and its parts are the channel
(``ids + idsgen + iii``), GIDL (``igidl``), gate tunnelling at the drain (``-igd - igcd``) and the
drain junction (``ijdb``). The junction current is ``ijsb + ijdb``, never ``isub`` less GIDL: ``isub``
holds GIDL, GISL, impact ionisation and gate-to-bulk tunnelling as well. At every sweep point and
every operating point each terminal current (``ideff``, ``iseff``, ``igtot``, ``isub``) must equal
the sum of its mechanisms within 0.1%, or the run fails. Where a device sits with its source above
its drain the model swaps its ends, and each device's orientation is the one under which its
terminal currents sum (``mechanism.orientation``).

Only mechanisms that the card switches on, and whose areas the netlist gives, are fitted. The ASAP7
cards set igcmod = 1 (gate-to-channel tunnelling on) and iimod = igbmod = 0, and the device decks
give no junction areas, so the NMOS devices get three terms (channel, GIDL, gate) and the PMOS two
(channel, gate), their GIDL reading 0.

Each term is a least-squares line in log10 of its own mechanism's current, each point weighted by
that mechanism's share of Ioff, in one of three forms (``mechanism.term_features``):

- channel, weak inversion: log10 I linear in log10 T, 1/T and VDD/T (S proportional to T, VT linear
  in T, DIBL linear in VD);
- GIDL and GISL: log10 I linear in VDD, 1/VDD and T;
- gate tunnelling: log10 I linear in VDD, log10 VDD and log10 T (the card's (T/Tnom)^igt law).

Ioff is the sum of the terms. They are fitted on the flavour's training points (the hypercube and
the box's corners, as for the stacks, doc/cells.rst) from direct operating points of the device, and
judged at the held-out hypercube's points against direct operating points there:
``devices.mechanism_heldout_ratio`` is the worst ``|terms - direct| / max(5% of direct, 1 pW / VDD)``
over the six devices (row ``devices_mechanism``). ``benches/devices.py`` prints with no bound the
paper's predictor extended by the GIDL and gate terms (``devices.extended_predictor_worst_pct``: the
GIDL and gate currents of a direct run at 25 C carried to each temperature by their own terms,
against total Ioff at the 17 temperatures above) and the terms at -55 C and 150 C
(``devices.extrapolated_worst_pct``), where every figure is an extrapolation of the models and the
spline fit refuses to answer. reports/devices.md gives the split, the spline fit and the terms side
by side, both predictors and the extrapolated points.

The same forms carry the stacks' currents to the 150 C screen libraries (doc/cells.rst).


The sky130 devices
------------------

config/sky130.toml runs the device level on sky130A's high-VT PMOS, ``sky130_fd_pr__pfet_01v8_hvt``,
and the NMOS that sky130_fd_sc_hd pairs with it, ``sky130_fd_pr__nfet_01v8`` (the kit has no high-VT
NMOS). Each is drawn at L = 0.15 um and at the width it has most often in the hd netlists
(``[devices]``; the configuration's comment gives the counts). The models are the kit's BSIM4 cards,
read through its own ``.lib`` section (``tt``) of ``libs.tech/combined/sky130.lib.spice`` and built
into ngspice, with the kit's start-up setting ``ngbehavior=hsa``. The nominal VDD, 1.8 V, and the
units come from the header of sky130_fd_sc_hd's tt 25 C 1.8 V Liberty. The sweeps span -40 to 125 C
every 5 C at 0.9, 1.0 and 1.1 times VDD. One template serves both kits: the kit gives the instance
and its terminal sources (``kit.py``), the model family the quantities read (``mechanism.Family``).

BSIM4 gives no terminal currents on the instance, so each sky130 deck drives all four terminals from
their own sources and reads the terminal currents through them; each must equal the sum of its
mechanisms within 0.1%, as on ASAP7. Both cards set igcmod = igbmod = 0, so gate tunnelling reads
zero; the NMOS card sets agidl = 0 in every bin (no GIDL); and the hd netlists give no junction
areas, so BSIM4 takes its default saturation current, 10 fA for each junction, which no term
carries. The NMOS gets a channel term, the PMOS a channel and a GIDL term.

``benches/devices.py`` prints ``devices.sky130_heldout_ratio``, the terms against direct operating
points at the sky130 configuration's own held-out hypercube (row ``devices_sky130``), in the same
run as the ASAP7 figure. ``make report CONFIG=config/sky130.toml`` writes reports/devices_sky130.md,
with both kits side by side at 25 C and nominal VDD. The figures below are that report's
(``make report CONFIG=config/sky130.toml`` at 0b62564, with uncommitted changes); the README of dfdcd1e
recorded the same figures from ``benches/devices.py``:

.. list-table::
   :header-rows: 1

   * - device
     - terms
     - held-out worst ratio
     - extended predictor, worst against total Ioff (%)
   * - sky130_fd_pr__nfet_01v8
     - channel
     - 0.216
     - 97.62
   * - sky130_fd_pr__pfet_01v8_hvt
     - channel, GIDL
     - 0.038
     - 71.62

The NMOS's predictor misses at the cold end, where the junction's fixed 10 fA is most of its Ioff.
The PMOS's Ioff at 25 C is 98.9% GIDL (the same report), which these cards give no temperature
dependence.
