# Held-out points: state leakage between the grid's points

Written by `make heldout-report (python -m fathom_leak.cli heldout-report)` at commit 03ab5bc (with uncommitted changes), from this project's own ngspice runs.
Each entry (every state and `cell_leakage_power` of every written cell) is predicted from the stack fits
summed as the libraries sum them, at a point of the held-out hypercube of that point's flavour, and compared
with a direct DC run of the whole cell read afresh from the kit's netlist. The ratio is
|predicted - direct| / max(5% of direct, 1 pW); at most 1 passes.

| flavour | points | entries | median ratio | worst ratio | within the bound |
|---|---|---|---|---|---|
| R | 32 | 2080 | 0.010 | 0.203 | 2080 of 2080 |
| L | 32 | 2080 | 0.008 | 0.528 | 2080 of 2080 |
| SL | 32 | 2080 | 0.009 | 0.222 | 2080 of 2080 |

![ratio histograms per flavour](heldout_ratio_hist.png)

Five worst entries of R:

| cell | entry | temperature (C) | VDD (V) | predicted (pW) | direct (pW) | error (%) | ratio |
|---|---|---|---|---|---|---|---|
| MAJIxp5_ASAP7_75t_R | `B & C & !A` | 52.5343 | 0.72109 | 387.6599 | 391.6275 | -1.013 | 0.203 |
| MAJIxp5_ASAP7_75t_R | `B & C & !A` | 98.9532 | 0.76116 | 3195.7688 | 3223.4199 | -0.858 | 0.172 |
| MAJIxp5_ASAP7_75t_R | `B & C & !A` | 79.5011 | 0.73645 | 1399.6821 | 1387.9147 | +0.848 | 0.170 |
| MAJIxp5_ASAP7_75t_R | `B & C & !A` | 15.3204 | 0.74347 | 58.3515 | 57.8662 | +0.839 | 0.168 |
| FAx1_ASAP7_75t_R | `A & B & CI` | 24.293 | 0.66715 | 136.0678 | 137.1448 | -0.785 | 0.157 |

Five worst entries of L:

| cell | entry | temperature (C) | VDD (V) | predicted (pW) | direct (pW) | error (%) | ratio |
|---|---|---|---|---|---|---|---|
| BUFx8_ASAP7_75t_L | `!A` | -39.0433 | 0.65247 | 76.2771 | 74.3153 | +2.640 | 0.528 |
| BUFx8_ASAP7_75t_L | `cell_leakage_power` | -39.0433 | 0.65247 | 110.7029 | 108.4392 | +2.088 | 0.418 |
| FAx1_ASAP7_75t_L | `A & !B & CI` | -39.0433 | 0.65247 | 47.8296 | 46.8793 | +2.027 | 0.405 |
| FAx1_ASAP7_75t_L | `!A & B & !CI` | -39.0433 | 0.65247 | 48.0671 | 47.1127 | +2.026 | 0.405 |
| XOR2xp5_ASAP7_75t_L | `cell_leakage_power` | -39.0433 | 0.65247 | 31.5363 | 30.9130 | +2.016 | 0.403 |

Five worst entries of SL:

| cell | entry | temperature (C) | VDD (V) | predicted (pW) | direct (pW) | error (%) | ratio |
|---|---|---|---|---|---|---|---|
| MAJIxp5_ASAP7_75t_SL | `B & C & A` | -32.6807 | 0.65131 | 132.2952 | 133.7793 | -1.109 | 0.222 |
| XOR2xp5_ASAP7_75t_SL | `A & B` | -32.6807 | 0.65131 | 383.5248 | 387.6093 | -1.054 | 0.211 |
| AOI22xp5_ASAP7_75t_SL | `A1 & A2 & B2 & B1` | -33.6538 | 0.70715 | 109.7276 | 110.8691 | -1.030 | 0.206 |
| MAJIxp5_ASAP7_75t_SL | `B & C & !A` | -32.6807 | 0.65131 | 384.1265 | 388.1111 | -1.027 | 0.205 |
| NOR2xp33_ASAP7_75t_SL | `A & !B` | -32.6807 | 0.65131 | 112.4601 | 113.6079 | -1.010 | 0.202 |

## The cold ground truth

At the grid's coldest points, every state of FAx1, NOR2xp33, AOI22xp5 in every flavour is solved
under every solver setting of config/asap7.toml. A solution is accepted as the direct runs accept one: it
passes the solution checks and the second measure, and of those only the solutions whose floating nets pin
the power down to 1% or 0.05 pW (a net stored near the ground of its solve rounds and settles finer) count,
wherever any setting gives one. The spread is (highest - lowest) / lowest of the accepted values. Two accepted
values of one point may differ by at most 1% or 0.05 pW,
whichever is larger; beyond that the checks would not pin the answer down, and the command fails.

| cell | flavour | points | accepted solutions per point | worst spread (%) | worst spread (pW) | where |
|---|---|---|---|---|---|---|
| FAx1_ASAP7_75t_R | R | 24 | 1 to 16 | 0.683 | 0.3048 | `A & !B & !CI` at -40 C, 0.77 V |
| NOR2xp33_ASAP7_75t_R | R | 12 | 9 to 19 | 1.213 | 0.0035 | `A & B` at -40 C, 0.63 V |
| AOI22xp5_ASAP7_75t_R | R | 48 | 8 to 19 | 0.695 | 0.1583 | `!A1 & !A2 & B2 & !B1` at -40 C, 0.7 V |
| FAx1_ASAP7_75t_L | L | 24 | 1 to 18 | 0.550 | 0.2445 | `A & B & CI` at -40 C, 0.77 V |
| NOR2xp33_ASAP7_75t_L | L | 12 | 9 to 19 | 0.287 | 0.0038 | `A & B` at -40 C, 0.63 V |
| AOI22xp5_ASAP7_75t_L | L | 48 | 9 to 19 | 0.461 | 0.2228 | `A1 & !A2 & !B2 & !B1` at -40 C, 0.77 V |
| FAx1_ASAP7_75t_SL | SL | 24 | 1 to 11 | 0.790 | 3.0497 | `A & B & CI` at -40 C, 0.63 V |
| NOR2xp33_ASAP7_75t_SL | SL | 12 | 11 to 19 | 0.281 | 0.0751 | `A & B` at -40 C, 0.77 V |
| AOI22xp5_ASAP7_75t_SL | SL | 48 | 3 to 19 | 0.267 | 0.2259 | `A1 & A2 & B2 & B1` at -40 C, 0.77 V |

FAx1 L with A=B=CI=1 at -40 C, 0.70 V, the case where a run with the ground at vss and ngspice's default gmin gave 35.6 pW: cold-FAx1_ASAP7_75t_L-111: FAx1_ASAP7_75t_L [A & B & CI] at -40 C, 0.7 V: 7 accepted solutions from 32.6825 to 32.6992 pW (0.051%).

Points beyond the limit: 0 of 252.


Points where no setting pins the power down by the estimate of rounding and settling: 9 of 252. Their floating nets sit near both rails, so no ground stores all of them finely; the direct runs keep the first solution that passes the checks, and the accepted solutions of each are:

- cold-FAx1_ASAP7_75t_R-111: FAx1_ASAP7_75t_R [A & B & CI] at -40 C, 0.63 V: 1 accepted solutions from 4.9423 to 4.9423 pW (0.000%)
- cold-FAx1_ASAP7_75t_R-111: FAx1_ASAP7_75t_R [A & B & CI] at -40 C, 0.7 V: 5 accepted solutions from 8.2144 to 8.2589 pW (0.542%)
- cold-FAx1_ASAP7_75t_R-111: FAx1_ASAP7_75t_R [A & B & CI] at -40 C, 0.77 V: 5 accepted solutions from 13.5825 to 13.6412 pW (0.432%)
- cold-FAx1_ASAP7_75t_L-000: FAx1_ASAP7_75t_L [!A & !B & !CI] at -40 C, 0.63 V: 1 accepted solutions from 70.9055 to 70.9055 pW (0.000%)
- cold-FAx1_ASAP7_75t_L-000: FAx1_ASAP7_75t_L [!A & !B & !CI] at -40 C, 0.77 V: 8 accepted solutions from 129.9901 to 130.0967 pW (0.082%)
- cold-FAx1_ASAP7_75t_L-111: FAx1_ASAP7_75t_L [A & B & CI] at -40 C, 0.63 V: 8 accepted solutions from 24.3034 to 24.4226 pW (0.491%)
- cold-FAx1_ASAP7_75t_L-111: FAx1_ASAP7_75t_L [A & B & CI] at -40 C, 0.7 V: 7 accepted solutions from 32.6825 to 32.6992 pW (0.051%)
- cold-FAx1_ASAP7_75t_L-111: FAx1_ASAP7_75t_L [A & B & CI] at -40 C, 0.77 V: 9 accepted solutions from 44.4539 to 44.6984 pW (0.550%)
- cold-FAx1_ASAP7_75t_SL-111: FAx1_ASAP7_75t_SL [A & B & CI] at -40 C, 0.63 V: 9 accepted solutions from 385.9458 to 388.9956 pW (0.790%)
