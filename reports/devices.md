# Devices: the paper's method on the ASAP7 FinFETs

Written by `make report` (python -m fathom_leak.cli report) at commit f9daed2, from this
project's own ngspice runs: 7nm_TT.pm with the OSDI BSIM-CMG, one device of L = 20 nm
and nfin = 1 per flavour and polarity, corner tt. The method is that of "Intrinsic Leakage in Low Power
Deep Submicron CMOS ICs" (International Test Conference 1997), sections III and IV.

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

## Ioff by mechanism (VG = 0, VD = 0.7 V), share of the drain current

| device | T (C) | channel | GIDL/GISL | gate | junction |
|---|---|---|---|---|---|
| nmos_rvt | -40 | 2.4% | 94.7% | 2.9% | 0.0% |
| nmos_rvt | 25 | 61.7% | 36.3% | 2.0% | 0.0% |
| nmos_rvt | 125 | 98.7% | 1.2% | 0.1% | 0.0% |
| pmos_rvt | -40 | 96.5% | 0.0% | 3.5% | 0.0% |
| pmos_rvt | 25 | 99.9% | 0.0% | 0.1% | 0.0% |
| pmos_rvt | 125 | 100.0% | 0.0% | 0.0% | 0.0% |
| nmos_lvt | -40 | 41.5% | 56.9% | 1.6% | 0.0% |
| nmos_lvt | 25 | 95.9% | 3.9% | 0.2% | 0.0% |
| nmos_lvt | 125 | 99.8% | 0.2% | 0.0% | 0.0% |
| pmos_lvt | -40 | 99.7% | 0.0% | 0.3% | 0.0% |
| pmos_lvt | 25 | 100.0% | 0.0% | 0.0% | 0.0% |
| pmos_lvt | 125 | 100.0% | 0.0% | 0.0% | 0.0% |
| nmos_slvt | -40 | 93.9% | 5.9% | 0.2% | 0.0% |
| nmos_slvt | 25 | 99.6% | 0.4% | 0.0% | 0.0% |
| nmos_slvt | 125 | 100.0% | 0.0% | 0.0% | 0.0% |
| pmos_slvt | -40 | 100.0% | 0.0% | 0.0% | 0.0% |
| pmos_slvt | 25 | 100.0% | 0.0% | 0.0% | 0.0% |
| pmos_slvt | 125 | 100.0% | 0.0% | 0.0% | 0.0% |

## The predictor from 25 C

Ioff(T2) = Icc 10^(-VT(T2)/S(T2)), S scaling with kelvin, VT moving by dVT/dT, applied from 25 C to
17 temperatures the sweep never held (-37.5 to 122.5 C in 10 C steps) and compared with direct ngspice runs there: against the channel current `ids`, which is what
it models, and against the total Ioff, which is what a screen sees. The specification sets no bound on it;
its misses are printed here, not hidden.

| device | median vs channel (%) | worst vs channel (%) | median vs total (%) | worst vs total (%) |
|---|---|---|---|---|
| nmos_rvt | 2.27 | 4.37 | 18.84 | 97.17 |
| pmos_rvt | 30.41 | 38.73 | 30.48 | 40.50 |
| nmos_lvt | 3.50 | 9.23 | 6.12 | 58.57 |
| pmos_lvt | 29.30 | 38.40 | 29.30 | 38.57 |
| nmos_slvt | 5.45 | 11.24 | 5.52 | 15.96 |
| pmos_slvt | 28.40 | 39.50 | 28.40 | 39.51 |

## The device regression of log Ioff

The project's fit (splines over 1000/T and VDD, pairwise interactions, Ridge) of log10(Ioff x VDD) per
device, on the training hypercube's points of its flavour plus the box's four corners, judged at the
held-out hypercube's points, which the fit never saw.

| device | training points | held-out points | median error (%) | worst error (%) |
|---|---|---|---|---|
| nmos_rvt | 68 | 32 | 0.077 | 0.338 |
| pmos_rvt | 68 | 32 | 0.085 | 1.774 |
| nmos_lvt | 68 | 32 | 0.031 | 1.313 |
| pmos_lvt | 68 | 32 | 0.046 | 4.147 |
| nmos_slvt | 68 | 32 | 0.032 | 0.816 |
| pmos_slvt | 68 | 32 | 0.037 | 1.010 |

## Plots

![devices_id_vg](devices_id_vg.png)
![devices_ioff_t](devices_ioff_t.png)
![devices_predictor_errors](devices_predictor_errors.png)
