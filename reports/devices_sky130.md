# Devices: the paper's method on the sky130 high-VT devices

Written by `make report CONFIG=config/sky130.toml` (python -m fathom_leak.cli report) at commit
0b62564 (with uncommitted changes), from this project's own ngspice runs: the kit's BSIM4 cards through section tt of
sky130.lib.spice (`.lib`), built into ngspice, one device each: sky130_fd_pr__nfet_01v8 L = 0.15 um, W = 0.65 um, sky130_fd_pr__pfet_01v8_hvt L = 0.15 um, W = 1 um. The NMOS
is the partner that sky130_fd_sc_hd pairs with the high-VT PMOS; the kit has no high-VT NMOS. The nominal
VDD, 1.8 V, is read from the header of sky130_fd_sc_hd's tt 25 C 1.8 V Liberty. The method is that of "Intrinsic Leakage in Low Power Deep Submicron CMOS ICs" (International Test Conference 1997), sections III and IV.

## Parameters at 25 C, VD = 1.8 V

VT at constant current (100 nA x Weff/Leff); S from the steepest weak-inversion slope below VT;
Ioff at VG = 0; DIBL at VG = VT - 0.1 V between VD = 50 mV and VDD; dVT/dT the least-squares slope of VT
over the sweep's temperatures (-40 to 125 C every 5 C).

| device | VT (V) | S (mV/dec) | Ioff (pA) | DIBL (dec/V) | dVT/dT (mV/K) |
|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.6028 | 89.75 | 0.125 | 0.525 | -0.8189 |
| sky130_fd_pr__pfet_01v8_hvt | 0.7581 | 81.99 | 1.515 | 0.485 | -2.2914 |

Lowest Ioff at 25 C: sky130_fd_pr__nfet_01v8; highest: sky130_fd_pr__pfet_01v8_hvt.

## sky130 beside ASAP7 at 25 C and nominal VDD

Each kit at its own nominal VDD (1.8 V and 0.7 V), from the same extraction on each
kit's own sweeps; Ioff per micrometre divides by the model's Weff. The body factor m is S over its ideal
(kT/q) ln 10, 59.16 mV/dec at 25 C; DIBL in mV/V is the decades per volt times S.

| kit | device | VDD (V) | VT (V) | S (mV/dec) | m | Ioff (pA) | Ioff (pA/um) | DIBL (dec/V) | DIBL (mV/V) | dVT/dT (mV/K) | channel | GIDL/GISL | gate | junction |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | sky130_fd_pr__nfet_01v8 | 1.8 | 0.6028 | 89.75 | 1.52 | 0.1250 | 0.206 | 0.525 | 47.2 | -0.819 | 90.6% | 0.0% | 0.0% | 9.4% |
| sky130 | sky130_fd_pr__pfet_01v8_hvt | 1.8 | 0.7581 | 81.99 | 1.39 | 1.5154 | 1.544 | 0.485 | 39.8 | -2.291 | 0.3% | 98.9% | 0.0% | 0.8% |
| asap7 | nmos_rvt | 0.7 | 0.2767 | 62.53 | 1.06 | 16.6284 | 235.864 | 0.423 | 26.5 | -0.475 | 61.7% | 36.3% | 2.0% | 0.0% |
| asap7 | pmos_rvt | 0.7 | 0.2630 | 60.72 | 1.03 | 17.9227 | 254.223 | 0.601 | 36.5 | -0.668 | 99.9% | 0.0% | 0.1% | 0.0% |
| asap7 | nmos_lvt | 0.7 | 0.2083 | 62.48 | 1.06 | 138.4420 | 1963.716 | 0.436 | 27.2 | -0.484 | 95.9% | 3.9% | 0.2% | 0.0% |
| asap7 | pmos_lvt | 0.7 | 0.2024 | 60.95 | 1.03 | 182.6678 | 2591.033 | 0.616 | 37.5 | -0.677 | 100.0% | 0.0% | 0.0% | 0.0% |
| asap7 | nmos_slvt | 0.7 | 0.1460 | 62.66 | 1.06 | 1372.8802 | 19473.479 | 0.442 | 27.7 | -0.489 | 99.6% | 0.4% | 0.0% | 0.0% |
| asap7 | pmos_slvt | 0.7 | 0.1409 | 61.18 | 1.03 | 1919.3145 | 27224.319 | 0.622 | 38.1 | -0.683 | 100.0% | 0.0% | 0.0% | 0.0% |

What differs, and why:

- **S.** sky130's devices turn off more slowly: 89.7 and 82.0 mV/dec, against 60.7 to 62.7 for every ASAP7 device. In a planar bulk device the gate reaches the channel through the oxide in series with the depletion layer under it, so m = 1 + Cdep/Cox sets S above the ideal (m = 1.52 and 1.39); the FinFET's gate wraps three sides of a thin undoped fin, and its m stays within a few percent of 1.
- **DIBL.** Per volt of drain the two kits are of one order in decades (0.525 and 0.485 dec/V against 0.42 to 0.62), but as a VT shift sky130's is larger (47 and 40 mV/V against 26 to 38), and it acts over a supply 2.6 times higher: from VD = 50 mV to VDD its NMOS gains 0.92 decades of off current, ASAP7's nmos_rvt 0.27. At L = 150 nm a planar drain still lowers the source barrier through the depletion region; the fin's gate screens the drain from it at a seventh of the length.
- **dVT/dT.** sky130's VT falls faster with temperature (-0.82 and -2.29 mV/K against -0.48 to -0.68). A doped planar channel's VT holds the Fermi potential and the depletion charge, which both fall as the temperature rises, more steeply the heavier the doping; the high-VT PMOS, whose VT comes from a heavier implant, falls fastest. The undoped fin's VT is set by the gate's work function, and moves far less.
- **Ioff and its mechanisms.** Per micrometre of width sky130 leaks over a hundred times less (0.206 and 1.544 pA/um): its VT is two to five times ASAP7's, divided by a larger S. With its channel that far off, the high-VT PMOS's Ioff at 25 C is GIDL (99%), from the 1.8 V drain-to-gate field over a gate overlap; at 125 C the channel leads (96%). GIDL in these cards (BSIM4 version 4.5) has no temperature dependence: the PMOS's reads 1.4991 pA at -40, 25 and 125 C alike, so a colder part does not leak less through it. The NMOS card has no GIDL term (agidl = 0 in every bin), so its Ioff is channel current and, at the cold end, the junction's fixed 10 fA. Neither card computes gate tunnelling (igcmod = igbmod = 0); through their 4.1 to 4.2 nm of oxide (toxe) it would be negligible anyway, where ASAP7's thin oxide gives a few percent at 25 C and more at -40 C. The paper's predictor models the channel alone, so on the PMOS it misses the total by nearly all of it wherever GIDL leads.

## Ioff by mechanism (VG = 0, VD = 1.8 V)

BSIM4 gives no terminal currents on the instance, so each deck drives all four terminals from their own
sources and reads the terminal currents through them. The drain's is the channel (id + isub, impact
ionisation counted with the channel), GIDL (igidl), gate tunnelling (-igd - igcd) and the drain junction
(-ibd), as BSIM4 sums it. At every sweep point and every operating point of this report, each terminal
current (drain, source, gate, bulk) equals the sum of its mechanisms within 0.1%, or the run fails; the
largest mismatch of the drain current against its parts below is given per device.

| device | T (C) | channel (pA) | GIDL/GISL (pA) | gate (pA) | junction (pA) | sum (pA) | IDRAIN (pA) | channel | GIDL/GISL | gate | junction |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | -40 | 0.0003 | 0.0000 | 0.0000 | 0.0118 | 0.0121 | 0.0121 | 2.3% | 0.0% | 0.0% | 97.7% |
| sky130_fd_pr__nfet_01v8 | 25 | 0.1132 | 0.0000 | 0.0000 | 0.0118 | 0.1250 | 0.1250 | 90.6% | 0.0% | 0.0% | 9.4% |
| sky130_fd_pr__nfet_01v8 | 125 | 24.7902 | 0.0000 | 0.0000 | 0.0118 | 24.8020 | 24.8020 | 100.0% | 0.0% | 0.0% | 0.0% |
| sky130_fd_pr__pfet_01v8_hvt | -40 | 0.0000 | 1.4991 | 0.0000 | 0.0118 | 1.5109 | 1.5109 | 0.0% | 99.2% | 0.0% | 0.8% |
| sky130_fd_pr__pfet_01v8_hvt | 25 | 0.0046 | 1.4991 | 0.0000 | 0.0118 | 1.5154 | 1.5154 | 0.3% | 98.9% | 0.0% | 0.8% |
| sky130_fd_pr__pfet_01v8_hvt | 125 | 33.1367 | 1.4991 | 0.0000 | 0.0118 | 34.6476 | 34.6476 | 95.6% | 4.3% | 0.0% | 0.0% |

| device | largest mismatch of IDRAIN against its parts | mechanisms fitted | not fitted, and why |
|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 3.4e-04 | channel | GIDL/GISL: every one of the card's 48 bins sets agidl = 0; gate: the card sets igcmod = igbmod = 0, so the model has no gate tunnelling at all; junction: the device decks give no junction areas (as, ad, ps, pd), as the hd netlists give none, and the drain junction current reads at most 1.2e-14 A |
| sky130_fd_pr__pfet_01v8_hvt | 2.9e-06 | channel, GIDL/GISL | gate: the card sets igcmod = igbmod = 0, so the model has no gate tunnelling at all; junction: the device decks give no junction areas (as, ad, ps, pd), as the hd netlists give none, and the drain junction current reads at most 1.2e-14 A |

Every bin of both cards sets igcmod = igbmod = 0, so the model has no gate-tunnelling term at all: the gate
column reads zero because the card computes none, not because it is small. The NMOS card's bins all set
agidl = 0 (no GIDL); the PMOS card's do not. The hd netlists give no junction areas or perimeters, and
neither do the decks; BSIM4 then takes a saturation current of 1e-14 A for each junction, so the drain
junction reads 10 fA at every temperature, plus gmin (1e-15 S here) times the drain voltage. That is part
of Ioff as ngspice computes it for these netlists, but it is not a junction of any drawn size, so it is not
fitted, and it sets the cold NMOS's Ioff.

## The predictors from 25 C

The paper's predictor, Ioff(T2) = Icc 10^(-VT(T2)/S(T2)) with S scaling with kelvin and VT moving by dVT/dT,
models the channel alone. The extended predictor adds the GIDL and gate currents of a direct run at 25 C, each
carried to T2 by its own mechanism term's temperature law (the ratio of the fitted term at T2 to it at 25 C).
Both are applied from 25 C to 17 temperatures the sweep never held (-37.5 to 122.5 C in 10 C steps) at VD = 1.8 V and compared with direct ngspice runs there.
The paper's is also compared with the channel current `ids`, which is what it models. The specification sets
no bound on either; their misses are printed here, not hidden.

| device | paper's, median vs channel (%) | paper's, worst vs channel (%) | paper's, median vs total (%) | paper's, worst vs total (%) | extended, median vs total (%) | extended, worst vs total (%) |
|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 17.29 | 23.68 | 19.89 | 97.62 | 19.89 | 97.62 |
| sky130_fd_pr__pfet_01v8_hvt | 90.73 | 98.10 | 99.80 | 100.00 | 2.69 | 71.62 |

## The device regression of log Ioff: two fits

Both fits see the training hypercube's points of the device's flavour plus the box's four corners, and both
are judged at the held-out hypercube's points, which neither saw. The spline fit is the project's fit
(splines over 1000/T and VDD, pairwise interactions, Ridge) of log10(Ioff x VDD). The mechanism terms are one
fitted current per mechanism that the card turns on, each on its own current from the operating points:
channel, log10 I linear in log10 T, 1/T and VDD/T (S proportional to T, VT linear in T, DIBL linear in VD);
GIDL and GISL, log10 I linear in VDD, 1/VDD and T; gate tunnelling, log10 I linear in VDD and log10 VDD, with
the card's (T/Tnom)^igt law as log10 T. Ioff is their sum. The ratio is |fit - direct| / max(5% of direct,
1 pW / VDD), at most 1 to pass (`devices.sky130_heldout_ratio` in `signoff run` gates the mechanism terms).

| device | training points | held-out points | spline: median (%) | spline: worst (%) | spline: worst ratio | terms: median (%) | terms: worst (%) | terms: worst ratio |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 68 | 32 | 0.825 | 204.360 | 0.043 | 2.964 | 97.835 | 0.216 |
| sky130_fd_pr__pfet_01v8_hvt | 68 | 32 | 1.447 | 10.499 | 0.530 | 0.508 | 2.406 | 0.038 |

## Past the models' temperatures (extrapolation)

At -55 C and 150 C, outside the models' -40 to 125 C, every figure below is an
extrapolation of the device models: the mechanism terms fitted inside the box against direct runs of the same
models there. The spline fit refuses these points (it raises for any point outside the box it was fitted on:
"a point [[2.3632281696797826, 1.8]] lies outside the fitted box [2.511616225040814, 1.62]..[4.2890842805061125, 1.98]").

| device | T (C) | VDD (V) | terms (pA) | direct (pA) | error (%) |
|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | -55 (extrapolated) | 1.62 | 0.0000 | 0.0117 | -99.706 |
| sky130_fd_pr__nfet_01v8 | -55 (extrapolated) | 1.8 | 0.0000 | 0.0118 | -99.640 |
| sky130_fd_pr__nfet_01v8 | -55 (extrapolated) | 1.98 | 0.0001 | 0.0120 | -99.559 |
| sky130_fd_pr__nfet_01v8 | 150 (extrapolated) | 1.62 | 56.8691 | 56.1968 | +1.196 |
| sky130_fd_pr__nfet_01v8 | 150 (extrapolated) | 1.8 | 63.6590 | 64.0067 | -0.543 |
| sky130_fd_pr__nfet_01v8 | 150 (extrapolated) | 1.98 | 71.2596 | 72.4162 | -1.597 |
| sky130_fd_pr__pfet_01v8_hvt | -55 (extrapolated) | 1.62 | 0.4057 | 0.4174 | -2.794 |
| sky130_fd_pr__pfet_01v8_hvt | -55 (extrapolated) | 1.8 | 1.4991 | 1.5109 | -0.781 |
| sky130_fd_pr__pfet_01v8_hvt | -55 (extrapolated) | 1.98 | 4.4813 | 4.4929 | -0.259 |
| sky130_fd_pr__pfet_01v8_hvt | 150 (extrapolated) | 1.62 | 139.3414 | 137.9359 | +1.019 |
| sky130_fd_pr__pfet_01v8_hvt | 150 (extrapolated) | 1.8 | 158.0444 | 157.5990 | +0.283 |
| sky130_fd_pr__pfet_01v8_hvt | 150 (extrapolated) | 1.98 | 180.8683 | 180.7080 | +0.089 |


## Plots

![devices_sky130_id_vg](devices_sky130_id_vg.png)
![devices_sky130_ioff_t](devices_sky130_ioff_t.png)
![devices_sky130_predictor_errors](devices_sky130_predictor_errors.png)
