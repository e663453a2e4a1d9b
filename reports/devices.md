# Devices: the paper's method on the ASAP7 FinFETs

Written by `make report` (python -m fathom_leak.cli report) at commit 0b62564, from this
project's own ngspice runs: 7nm_TT.pm with the OSDI BSIM-CMG, one device of L = 20 nm
and nfin = 1 per flavour and polarity, corner tt. The method is that of "Intrinsic Leakage in Low Power Deep Submicron CMOS ICs" (International Test Conference 1997), sections III and IV.

## Parameters at 25 C, VD = 0.7 V

VT at constant current (100 nA x Weff/Leff per fin); S from the steepest weak-inversion slope below VT;
Ioff at VG = 0; DIBL at VG = VT - 0.1 V between VD = 50 mV and VDD; dVT/dT the least-squares slope of VT
over the sweep's temperatures (-40 to 125 C every 5 C).

| device | VT (V) | S (mV/dec) | Ioff (pA) | DIBL (dec/V) | dVT/dT (mV/K) |
|---|---|---|---|---|---|
| nmos_rvt | 0.2767 | 62.53 | 16.628 | 0.423 | -0.4753 |
| pmos_rvt | 0.2630 | 60.72 | 17.923 | 0.601 | -0.6683 |
| nmos_lvt | 0.2083 | 62.48 | 138.442 | 0.436 | -0.4838 |
| pmos_lvt | 0.2024 | 60.95 | 182.668 | 0.616 | -0.6772 |
| nmos_slvt | 0.1460 | 62.66 | 1372.880 | 0.442 | -0.4892 |
| pmos_slvt | 0.1409 | 61.18 | 1919.314 | 0.622 | -0.6827 |

Lowest Ioff at 25 C: nmos_rvt; highest: pmos_slvt.

## Parameters at each process corner's nominal point

Each corner's own model card and NLDM header's nominal VDD; the sweep spans the corner's fit box every 5 C,
so dVT/dT is the slope over that span (tt: -40 to 125 C; ff: -15 to 15 C; ss: 85 to 115 C).

| corner | device | T (C) | VD (V) | VT (V) | S (mV/dec) | Ioff (pA) | DIBL (dec/V) | dVT/dT (mV/K) |
|---|---|---|---|---|---|---|---|---|
| tt | nmos_rvt | 25 | 0.7 | 0.2767 | 62.53 | 16.628 | 0.423 | -0.4753 |
| tt | pmos_rvt | 25 | 0.7 | 0.2630 | 60.72 | 17.923 | 0.601 | -0.6683 |
| tt | nmos_lvt | 25 | 0.7 | 0.2083 | 62.48 | 138.442 | 0.436 | -0.4838 |
| tt | pmos_lvt | 25 | 0.7 | 0.2024 | 60.95 | 182.668 | 0.616 | -0.6772 |
| tt | nmos_slvt | 25 | 0.7 | 0.1460 | 62.66 | 1372.880 | 0.442 | -0.4892 |
| tt | pmos_slvt | 25 | 0.7 | 0.1409 | 61.18 | 1919.314 | 0.622 | -0.6827 |
| ff | nmos_rvt | 0 | 0.77 | 0.2779 | 57.33 | 15.933 | 0.432 | -0.4616 |
| ff | pmos_rvt | 0 | 0.77 | 0.2714 | 55.56 | 5.625 | 0.700 | -0.6462 |
| ff | nmos_lvt | 0 | 0.77 | 0.2099 | 57.38 | 80.313 | 0.448 | -0.4695 |
| ff | pmos_lvt | 0 | 0.77 | 0.2111 | 55.74 | 70.387 | 0.718 | -0.6545 |
| ff | nmos_slvt | 0 | 0.77 | 0.1478 | 57.45 | 890.134 | 0.455 | -0.4744 |
| ff | pmos_slvt | 0 | 0.77 | 0.1497 | 56.02 | 917.666 | 0.726 | -0.6596 |
| ss | nmos_rvt | 100 | 0.63 | 0.2540 | 77.83 | 141.545 | 0.440 | -0.4948 |
| ss | pmos_rvt | 100 | 0.63 | 0.2207 | 76.02 | 426.200 | 0.516 | -0.6965 |
| ss | nmos_lvt | 100 | 0.63 | 0.1848 | 77.90 | 1098.694 | 0.449 | -0.5038 |
| ss | pmos_lvt | 100 | 0.63 | 0.1593 | 76.40 | 2737.357 | 0.526 | -0.7060 |
| ss | nmos_slvt | 100 | 0.63 | 0.1220 | 77.99 | 7182.952 | 0.454 | -0.5093 |
| ss | pmos_slvt | 100 | 0.63 | 0.0972 | 77.04 | 17332.893 | 0.532 | -0.7118 |

## Ioff by mechanism (VG = 0, VD = 0.7 V)

From each device's own operating point: the drain current IDEFF is the channel (ids + idsgen + iii), GIDL
(igidl), gate tunnelling at the drain (-igd - igcd) and the drain junction (ijdb), exactly as BSIM-CMG sums it.
The junction current is ijsb + ijdb, never isub less GIDL, since isub holds GIDL and GISL as well. At every
sweep point and every operating point of this report, each terminal current (ideff, iseff, igtot, isub) equals
the sum of its mechanisms within 0.1%, or the run fails; the largest mismatch of IDEFF against its parts below
is given per device.

| device | T (C) | channel (pA) | GIDL/GISL (pA) | gate (pA) | junction (pA) | sum (pA) | IDEFF (pA) | channel | GIDL/GISL | gate | junction |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nmos_rvt | -40 | 0.1503 | 5.9135 | 0.1836 | 0.0000 | 6.2474 | 6.2474 | 2.4% | 94.7% | 2.9% | 0.0% |
| nmos_rvt | 25 | 10.2519 | 6.0369 | 0.3396 | 0.0000 | 16.6284 | 16.6284 | 61.7% | 36.3% | 2.0% | 0.0% |
| nmos_rvt | 125 | 532.6201 | 6.2319 | 0.6998 | 0.0000 | 539.5518 | 539.5518 | 98.7% | 1.2% | 0.1% | 0.0% |
| pmos_rvt | -40 | 0.1570 | 0.0000 | 0.0057 | 0.0000 | 0.1627 | 0.1627 | 96.5% | 0.0% | 3.5% | 0.0% |
| pmos_rvt | 25 | 17.9124 | 0.0000 | 0.0103 | 0.0000 | 17.9227 | 17.9227 | 99.9% | 0.0% | 0.1% | 0.0% |
| pmos_rvt | 125 | 1517.0060 | 0.0000 | 0.0208 | 0.0000 | 1517.0268 | 1517.0268 | 100.0% | 0.0% | 0.0% | 0.0% |
| nmos_lvt | -40 | 3.8745 | 5.3038 | 0.1476 | 0.0000 | 9.3259 | 9.3259 | 41.5% | 56.9% | 1.6% | 0.0% |
| nmos_lvt | 25 | 132.7425 | 5.4266 | 0.2729 | 0.0000 | 138.4420 | 138.4420 | 95.9% | 3.9% | 0.2% | 0.0% |
| nmos_lvt | 125 | 3701.3471 | 5.6209 | 0.5623 | 0.0000 | 3707.5303 | 3707.5303 | 99.8% | 0.2% | 0.0% | 0.0% |
| pmos_lvt | -40 | 3.0035 | 0.0000 | 0.0100 | 0.0000 | 3.0135 | 3.0135 | 99.7% | 0.0% | 0.3% | 0.0% |
| pmos_lvt | 25 | 182.6494 | 0.0000 | 0.0184 | 0.0000 | 182.6678 | 182.6678 | 100.0% | 0.0% | 0.0% | 0.0% |
| pmos_lvt | 125 | 8580.0426 | 0.0000 | 0.0376 | 0.0000 | 8580.0802 | 8580.0802 | 100.0% | 0.0% | 0.0% | 0.0% |
| nmos_slvt | -40 | 75.4223 | 4.7376 | 0.1215 | 0.0000 | 80.2814 | 80.2814 | 93.9% | 5.9% | 0.2% | 0.0% |
| nmos_slvt | 25 | 1367.7961 | 4.8595 | 0.2247 | 0.0000 | 1372.8802 | 1372.8802 | 99.6% | 0.4% | 0.0% | 0.0% |
| nmos_slvt | 125 | 21390.7796 | 5.0532 | 0.4630 | 0.0000 | 21396.2957 | 21396.2957 | 100.0% | 0.0% | 0.0% | 0.0% |
| pmos_slvt | -40 | 60.8450 | 0.0000 | 0.0182 | 0.0000 | 60.8632 | 60.8632 | 100.0% | 0.0% | 0.0% | 0.0% |
| pmos_slvt | 25 | 1919.2809 | 0.0000 | 0.0336 | 0.0000 | 1919.3145 | 1919.3145 | 100.0% | 0.0% | 0.0% | 0.0% |
| pmos_slvt | 125 | 46943.8794 | 0.0000 | 0.0714 | 0.0000 | 46943.9508 | 46943.9508 | 100.0% | 0.0% | 0.0% | 0.0% |

| device | largest mismatch of IDEFF against its parts | mechanisms fitted | not fitted, and why |
|---|---|---|---|
| nmos_rvt | 5.4e-13 | channel, GIDL/GISL, gate | junction: the device decks give no junction areas (as, ad, ps, pd), and the drain junction current reads at most 0.0e+00 A |
| pmos_rvt | 6.0e-12 | channel, gate | GIDL/GISL: at most 1.7e-35 of Ioff at every training point; junction: the device decks give no junction areas (as, ad, ps, pd), and the drain junction current reads at most 0.0e+00 A |
| nmos_lvt | 4.9e-13 | channel, GIDL/GISL, gate | junction: the device decks give no junction areas (as, ad, ps, pd), and the drain junction current reads at most 0.0e+00 A |
| pmos_lvt | 7.6e-12 | channel, gate | GIDL/GISL: at most 0.0e+00 of Ioff at every training point; junction: the device decks give no junction areas (as, ad, ps, pd), and the drain junction current reads at most 0.0e+00 A |
| nmos_slvt | 7.8e-13 | channel, GIDL/GISL, gate | junction: the device decks give no junction areas (as, ad, ps, pd), and the drain junction current reads at most 0.0e+00 A |
| pmos_slvt | 7.2e-12 | channel, gate | GIDL/GISL: at most 0.0e+00 of Ioff at every training point; junction: the device decks give no junction areas (as, ad, ps, pd), and the drain junction current reads at most 0.0e+00 A |

The cards set igcmod = 1 (gate-to-channel tunnelling on), iimod = 0 (no impact ionisation) and igbmod = 0
(no gate-to-bulk tunnelling); the device decks give L and nfin and no junction areas.

## The predictors from 25 C

The paper's predictor, Ioff(T2) = Icc 10^(-VT(T2)/S(T2)) with S scaling with kelvin and VT moving by dVT/dT,
models the channel alone. The extended predictor adds the GIDL and gate currents of a direct run at 25 C, each
carried to T2 by its own mechanism term's temperature law (the ratio of the fitted term at T2 to it at 25 C).
Both are applied from 25 C to 17 temperatures the sweep never held (-37.5 to 122.5 C in 10 C steps) at VD = 0.7 V and compared with direct ngspice runs there.
The paper's is also compared with the channel current `ids`, which is what it models. The specification sets
no bound on either; their misses are printed here, not hidden.

| device | paper's, median vs channel (%) | paper's, worst vs channel (%) | paper's, median vs total (%) | paper's, worst vs total (%) | extended, median vs total (%) | extended, worst vs total (%) |
|---|---|---|---|---|---|---|
| nmos_rvt | 2.27 | 4.37 | 18.84 | 97.17 | 1.42 | 4.31 |
| pmos_rvt | 30.41 | 38.73 | 30.48 | 40.50 | 30.37 | 37.61 |
| nmos_lvt | 3.50 | 9.23 | 6.12 | 58.57 | 3.23 | 7.49 |
| pmos_lvt | 29.30 | 38.40 | 29.30 | 38.57 | 29.29 | 38.29 |
| nmos_slvt | 5.45 | 11.24 | 5.52 | 15.96 | 5.42 | 10.64 |
| pmos_slvt | 28.40 | 39.50 | 28.40 | 39.51 | 28.40 | 39.49 |

The extended predictor misses the total about as far as the paper's misses the channel current: its GIDL and
gate terms carry those currents closely, so what remains is the channel predictor's own error, 30 to 40% for
the PMOS devices.

## The device regression of log Ioff: two fits

Both fits see the training hypercube's points of the device's flavour plus the box's four corners, and both
are judged at the held-out hypercube's points, which neither saw. The spline fit is the project's fit
(splines over 1000/T and VDD, pairwise interactions, Ridge) of log10(Ioff x VDD). The mechanism terms are one
fitted current per mechanism that the card turns on, each on its own current from the operating points:
channel, log10 I linear in log10 T, 1/T and VDD/T (S proportional to T, VT linear in T, DIBL linear in VD);
GIDL and GISL, log10 I linear in VDD, 1/VDD and T; gate tunnelling, log10 I linear in VDD and log10 VDD, with
the card's (T/Tnom)^igt law as log10 T. Ioff is their sum. The ratio is |fit - direct| / max(5% of direct,
1 pW / VDD), at most 1 to pass (`devices.mechanism_heldout_ratio` in `signoff run` gates the mechanism terms).

| device | training points | held-out points | spline: median (%) | spline: worst (%) | spline: worst ratio | terms: median (%) | terms: worst (%) | terms: worst ratio |
|---|---|---|---|---|---|---|---|---|
| nmos_rvt | 68 | 32 | 0.077 | 0.338 | 0.068 | 0.058 | 0.202 | 0.040 |
| pmos_rvt | 68 | 32 | 0.085 | 1.774 | 0.054 | 0.056 | 0.145 | 0.029 |
| nmos_lvt | 68 | 32 | 0.031 | 1.313 | 0.071 | 0.115 | 0.236 | 0.046 |
| pmos_lvt | 68 | 32 | 0.046 | 4.147 | 0.081 | 0.191 | 0.346 | 0.062 |
| nmos_slvt | 68 | 32 | 0.032 | 0.816 | 0.163 | 0.166 | 0.306 | 0.061 |
| pmos_slvt | 68 | 32 | 0.037 | 1.010 | 0.202 | 0.350 | 1.078 | 0.216 |

## Past the models' temperatures (extrapolation)

At -55 C and 150 C, outside the models' -40 to 125 C, every figure below is an
extrapolation of the device models: the mechanism terms fitted inside the box against direct runs of the same
models there. The spline fit refuses these points (it raises for any point outside the box it was fitted on:
"a point [[2.3632281696797826, 0.7]] lies outside the fitted box [2.511616225040814, 0.63]..[4.2890842805061125, 0.77]").

| device | T (C) | VDD (V) | terms (pA) | direct (pA) | error (%) |
|---|---|---|---|---|---|
| nmos_rvt | -55 (extrapolated) | 0.63 | 4.4392 | 4.4330 | +0.140 |
| nmos_rvt | -55 (extrapolated) | 0.7 | 6.0809 | 6.0818 | -0.015 |
| nmos_rvt | -55 (extrapolated) | 0.77 | 7.9277 | 7.9370 | -0.117 |
| nmos_rvt | 150 (extrapolated) | 0.63 | 1053.5382 | 1046.0177 | +0.719 |
| nmos_rvt | 150 (extrapolated) | 0.7 | 1098.8488 | 1092.9713 | +0.538 |
| nmos_rvt | 150 (extrapolated) | 0.77 | 1146.2504 | 1141.4397 | +0.421 |
| pmos_rvt | -55 (extrapolated) | 0.63 | 0.0362 | 0.0363 | -0.270 |
| pmos_rvt | -55 (extrapolated) | 0.7 | 0.0411 | 0.0411 | -0.216 |
| pmos_rvt | -55 (extrapolated) | 0.77 | 0.0467 | 0.0468 | -0.135 |
| pmos_rvt | 150 (extrapolated) | 0.63 | 3205.8170 | 3178.7489 | +0.852 |
| pmos_rvt | 150 (extrapolated) | 0.7 | 3408.2141 | 3379.9561 | +0.836 |
| pmos_rvt | 150 (extrapolated) | 0.77 | 3623.3907 | 3592.8438 | +0.850 |
| nmos_lvt | -55 (extrapolated) | 0.63 | 5.0790 | 5.0956 | -0.325 |
| nmos_lvt | -55 (extrapolated) | 0.7 | 6.6945 | 6.7122 | -0.264 |
| nmos_lvt | -55 (extrapolated) | 0.77 | 8.5169 | 8.5408 | -0.280 |
| nmos_lvt | 150 (extrapolated) | 0.63 | 6562.0817 | 6492.4695 | +1.072 |
| nmos_lvt | 150 (extrapolated) | 0.7 | 6819.7187 | 6764.3531 | +0.818 |
| nmos_lvt | 150 (extrapolated) | 0.77 | 7087.6111 | 7043.3029 | +0.629 |
| pmos_lvt | -55 (extrapolated) | 0.63 | 0.7500 | 0.7578 | -1.028 |
| pmos_lvt | -55 (extrapolated) | 0.7 | 0.8461 | 0.8549 | -1.030 |
| pmos_lvt | -55 (extrapolated) | 0.77 | 0.9547 | 0.9642 | -0.991 |
| pmos_lvt | 150 (extrapolated) | 0.63 | 16329.5802 | 16070.2379 | +1.614 |
| pmos_lvt | 150 (extrapolated) | 0.7 | 17374.3239 | 17076.3368 | +1.745 |
| pmos_lvt | 150 (extrapolated) | 0.77 | 18485.9107 | 18138.4893 | +1.915 |
| nmos_slvt | -55 (extrapolated) | 0.63 | 32.0453 | 32.5508 | -1.553 |
| nmos_slvt | -55 (extrapolated) | 0.7 | 35.5372 | 36.0035 | -1.295 |
| nmos_slvt | -55 (extrapolated) | 0.77 | 39.3869 | 39.7838 | -0.998 |
| nmos_slvt | 150 (extrapolated) | 0.63 | 34281.7422 | 33881.7350 | +1.181 |
| nmos_slvt | 150 (extrapolated) | 0.7 | 35545.8939 | 35207.6478 | +0.961 |
| nmos_slvt | 150 (extrapolated) | 0.77 | 36856.8144 | 36562.3699 | +0.805 |
| pmos_slvt | -55 (extrapolated) | 0.63 | 18.2271 | 18.6667 | -2.355 |
| pmos_slvt | -55 (extrapolated) | 0.7 | 20.5474 | 21.0582 | -2.426 |
| pmos_slvt | -55 (extrapolated) | 0.77 | 23.1637 | 23.7460 | -2.452 |
| pmos_slvt | 150 (extrapolated) | 0.63 | 79291.1550 | 77718.7967 | +2.023 |
| pmos_slvt | 150 (extrapolated) | 0.7 | 84344.4736 | 82161.6258 | +2.657 |
| pmos_slvt | 150 (extrapolated) | 0.77 | 89719.8495 | 86809.8254 | +3.352 |


## Plots

![devices_id_vg](devices_id_vg.png)
![devices_ioff_t](devices_ioff_t.png)
![devices_predictor_errors](devices_predictor_errors.png)
