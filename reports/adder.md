# Adder: IDDQ and leakage power of a mapped design per input vector

Written by `make adder-report` (python -m fathom_leak.cli adder-report) at commit b3eadd2, with ngspice 45, python 3.11.7, numpy 2.4.6, scipy 1.17.1, scikit-learn 1.9.1, matplotlib 3.11.2, from this project's own runs.
The design, adder4, is mapped by Yosys onto each flavour's cells. For each input vector, IDDQ is
predicted from the libraries' leakage_current groups: the pg_current (VDD) of each instance in its state, plus
the gate_leakage that the internal nets at 1 feed, which their drivers' pull-ups carry from VDD. It is compared
with the current into the VDD pin in an ngspice DC run of the whole mapped netlist, built of the kit's own
subcircuits. OpenSTA's report_power leakage, with the vector set by set_case_analysis, is compared with the
devices' power in the same run. Either error is |predicted - direct| / direct, and the bound is
10% for both.

## The mapping

Each flavour's mapping uses the cells that every one of its libraries holds.

| flavour | instances | cells |
|---|---|---|
| R | 16 | 4 INVx1_ASAP7_75t_R, 4 MAJIxp5_ASAP7_75t_R, 8 XOR2xp5_ASAP7_75t_R |
| L | 16 | 4 INVx1_ASAP7_75t_L, 4 MAJIxp5_ASAP7_75t_L, 8 XOR2xp5_ASAP7_75t_L |
| SL | 16 | 4 INVx1_ASAP7_75t_SL, 4 MAJIxp5_ASAP7_75t_SL, 8 XOR2xp5_ASAP7_75t_SL |

## Errors per corner

Each corner's worst errors are taken over its vectors of every flavour and given with their sign and the
vector where they occur. The net-gate ratio is |predicted - direct| / max(5% of direct, 1 pW / VDD) of the
gate currents that the internal nets at 1 feed, the part of IDDQ that no cell's own entry holds. The second
calculation takes IDDQ from OpenSTA's power again, as (power - VDD x the gate currents that the primary inputs
at 1 feed) / VDD, against the sum of the current groups; signoff bounds it at 1% (adder_second_iddq).
The last two columns give the part of IDDQ that comes from entries below the bound's floor of 1 pW / VDD, as
the largest share of any one vector and as the share of the IDDQ summed over all the corner's vectors.

| corner | vectors | worst IDDQ error (%) | where | worst power error (%) | where | worst net-gate ratio | worst second calculation (%) | largest below-floor share (%) | below-floor share of the sum (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt_m40C_0p63V | 86 | -0.365 | R a=1 b=7 ci=0 | -0.349 | R a=1 b=7 ci=0 | 0.005 | 0.0001 | 6.853 | 0.307 |
| tt_m40C_0p70V | 86 | +2.186 | L a=3 b=14 ci=1 | +2.126 | L a=3 b=14 ci=1 | 0.065 | 0.0001 | 4.303 | 0.133 |
| tt_m40C_0p77V | 86 | -0.168 | R a=9 b=8 ci=0 | -0.165 | R a=9 b=8 ci=0 | 0.008 | 0.0001 | 2.168 | 0.059 |
| tt_25C_0p63V | 81 | -0.804 | L a=5 b=4 ci=1 | -0.802 | L a=5 b=4 ci=1 | 0.015 | 0.0002 | 0.230 | 0.004 |
| tt_25C_0p70V | 1536 | +0.262 | R a=5 b=5 ci=0 | +0.259 | R a=5 b=5 ci=0 | 0.007 | 0.0002 | 0.143 | 0.001 |
| tt_25C_0p77V | 81 | +0.258 | R a=13 b=5 ci=1 | +0.257 | SL a=15 b=15 ci=1 | 0.041 | 0.0003 | 0.001 | 0.000 |
| tt_125C_0p63V | 84 | -0.856 | SL a=10 b=7 ci=0 | -0.856 | SL a=10 b=7 ci=0 | 0.119 | 0.0001 | 0.004 | 0.000 |
| tt_125C_0p70V | 84 | -1.147 | SL a=5 b=2 ci=0 | -1.147 | SL a=5 b=2 ci=0 | 0.094 | 0.0001 | 0.000 | 0.000 |
| tt_125C_0p77V | 1536 | -0.843 | SL a=7 b=0 ci=0 | -0.843 | SL a=7 b=0 ci=0 | 0.130 | 0.0001 | 0.000 | 0.000 |

Vectors beyond the 10% bound: 0 of 3660 in IDDQ and 0 of 3660 in power.

The signed IDDQ error, (predicted - direct) / direct, of every vector at every corner, with the bound in red:

![IDDQ error histograms per flavour](adder_iddq_error_hist.png)

## Highest and lowest IDDQ

Per corner and flavour, the vectors of highest and lowest direct IDDQ. The lowest-IDDQ vectors are the ones
an IDDQ screen would apply, since a defect's current stands out most against the least quiescent current.

| corner | flavour | highest vector | direct (pA) | predicted (pA) | lowest vector | direct (pA) | predicted (pA) |
|---|---|---|---|---|---|---|---|
| tt_m40C_0p63V | R | a=10 b=4 ci=1 | 300.1882 | 300.1912 | a=1 b=15 ci=0 | 179.4521 | 178.8277 |
| tt_m40C_0p63V | L | a=10 b=3 ci=0 | 604.6584 | 604.8915 | a=5 b=15 ci=0 | 433.1643 | 432.8762 |
| tt_m40C_0p63V | SL | a=10 b=13 ci=0 | 6909.5942 | 6909.4192 | a=0 b=0 ci=0 | 5354.8529 | 5354.5967 |
| tt_m40C_0p70V | R | a=10 b=4 ci=1 | 401.0141 | 403.6700 | a=1 b=15 ci=0 | 237.6278 | 239.3179 |
| tt_m40C_0p70V | L | a=10 b=2 ci=1 | 728.9026 | 743.4204 | a=5 b=15 ci=0 | 512.8314 | 523.6946 |
| tt_m40C_0p70V | SL | a=10 b=13 ci=0 | 7550.1520 | 7637.3505 | a=0 b=0 ci=0 | 5834.2205 | 5902.8236 |
| tt_m40C_0p77V | R | a=10 b=4 ci=1 | 518.3191 | 518.3580 | a=1 b=15 ci=0 | 307.1382 | 306.8083 |
| tt_m40C_0p77V | L | a=10 b=2 ci=1 | 873.9677 | 873.9808 | a=5 b=15 ci=0 | 606.0427 | 605.8681 |
| tt_m40C_0p77V | SL | a=10 b=13 ci=0 | 8254.7337 | 8254.8454 | a=0 b=0 ci=0 | 6364.6318 | 6364.4617 |
| tt_25C_0p63V | R | a=6 b=3 ci=0 | 1638.3901 | 1635.8598 | a=0 b=0 ci=0 | 1332.1454 | 1330.6358 |
| tt_25C_0p63V | L | a=5 b=4 ci=1 | 15543.8860 | 15418.9839 | a=0 b=0 ci=0 | 12048.9315 | 11968.0925 |
| tt_25C_0p63V | SL | a=5 b=4 ci=1 | 160234.5511 | 160082.9962 | a=0 b=0 ci=0 | 123083.3062 | 122969.2228 |
| tt_25C_0p70V | R | a=6 b=3 ci=0 | 1838.2331 | 1840.2855 | a=0 b=0 ci=0 | 1501.6611 | 1502.6703 |
| tt_25C_0p70V | L | a=5 b=4 ci=1 | 16768.1897 | 16769.2847 | a=0 b=0 ci=0 | 12933.1353 | 12933.8778 |
| tt_25C_0p70V | SL | a=5 b=4 ci=1 | 172044.1839 | 172015.0057 | a=0 b=0 ci=0 | 131221.5719 | 131198.0908 |
| tt_25C_0p77V | R | a=6 b=3 ci=0 | 2063.0681 | 2065.6798 | a=0 b=0 ci=0 | 1695.6388 | 1697.0098 |
| tt_25C_0p77V | L | a=5 b=4 ci=1 | 18092.7264 | 18098.1310 | a=0 b=0 ci=0 | 13890.7575 | 13895.9041 |
| tt_25C_0p77V | SL | a=5 b=4 ci=1 | 184705.7029 | 185160.7553 | a=0 b=0 ci=0 | 139888.8729 | 140232.7925 |
| tt_125C_0p63V | R | a=5 b=5 ci=0 | 106383.5023 | 106284.8175 | a=0 b=0 ci=0 | 76379.0846 | 76326.4111 |
| tt_125C_0p63V | L | a=5 b=5 ci=0 | 629834.5258 | 629076.3045 | a=0 b=0 ci=0 | 461305.9392 | 460673.8227 |
| tt_125C_0p63V | SL | a=5 b=5 ci=0 | 3527848.2248 | 3506843.8655 | a=0 b=0 ci=0 | 2601920.6468 | 2584810.7579 |
| tt_125C_0p70V | R | a=5 b=5 ci=0 | 112661.5315 | 111498.0895 | a=0 b=0 ci=0 | 80596.8853 | 80137.8879 |
| tt_125C_0p70V | L | a=5 b=5 ci=0 | 665979.0931 | 664388.8596 | a=0 b=0 ci=0 | 485676.7162 | 484461.8266 |
| tt_125C_0p70V | SL | a=5 b=5 ci=0 | 3716661.6682 | 3683138.1588 | a=0 b=0 ci=0 | 2729732.4606 | 2703766.7960 |
| tt_125C_0p77V | R | a=5 b=5 ci=0 | 119290.6551 | 119176.3261 | a=0 b=0 ci=0 | 85040.7456 | 84988.8921 |
| tt_125C_0p77V | L | a=5 b=5 ci=0 | 704003.2928 | 703121.8687 | a=0 b=0 ci=0 | 511195.5007 | 510494.3207 |
| tt_125C_0p77V | SL | a=5 b=5 ci=0 | 3914040.7023 | 3891603.4258 | a=0 b=0 ci=0 | 2862749.2174 | 2845044.5887 |

## Vectors run

Every input vector runs at tt_25C_0p70V and tt_125C_0p77V. The other corners run a fixed list:
all-zero, all-one, the vectors of highest and lowest predicted IDDQ at tt 25 C 0.70 V and at the corner itself,
and a fixed-seed sample of 24 vectors (seed 20261221).
Where these coincide the list is shorter.
