# Screens: the IDDQ budget at the burn-in points

Written by `make screens-report` (python -m fathom_leak.cli screens-report) at commit 26b9306, from the
libraries that `make` wrote in build/lib and from ngspice runs that this command makes or finds in the build's
caches (the adder's direct runs in build/adder/spice, the cells' in build/cache). IDDQ is `pg_current (VDD)`
of the libraries' `leakage_current` groups, the current a part draws from VDD in a quiescent state. A point
past the device models' -40..125 C is marked: every figure there, the direct runs included, extrapolates the models.

## The points

| process corner | screen point | past the models | fit box | training points past the models, per flavour |
|---|---|---|---|---|
| tt | 150 C, 0.77 V | yes (extrapolated) | -40..150 C, 0.63..0.77 V | R 11 of 75, L 10 of 75, SL 10 of 75 |
| ff | 125 C, 0.77 V | no | -15..150 C, 0.7315..0.8085 V | R 13 of 71, L 12 of 71, SL 13 of 71 |
| ff | 150 C, 0.77 V | yes (extrapolated) | -15..150 C, 0.7315..0.8085 V | R 13 of 71, L 12 of 71, SL 13 of 71 |

## Cells

Each cell's states of lowest and highest IDDQ as its library writes them, and the highest against the same
cell's highest at tt_25C_0p70V (the ratio). A cell left out of a library (signoff/left-out) has no row there.

tt_150C_0p77V (extrapolated), R:

| cell | lowest IDDQ (pA) | its state | highest IDDQ (pA) | its state | highest / at reference |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | 841.9 | !A & !B & !C | 2.154e+04 | A & B & C | 200.4 |
| BUFx8_ASAP7_75t_R | 4.176e+04 | A | 9.079e+04 | !A | 177.7 |
| AOI22xp5_ASAP7_75t_R | 2680 | !A1 & !A2 & !B2 & !B1 | 2.153e+04 | !A1 & !A2 & B2 & B1 | 197.7 |
| XOR2xp5_ASAP7_75t_R | 1.534e+04 | !A & !B | 2.435e+04 | A & B | 159.1 |
| MAJIxp5_ASAP7_75t_R | 3261 | !B & !C & !A | 2.434e+04 | B & C & !A | 197.7 |
| FAx1_ASAP7_75t_R | 1.398e+04 | !A & !B & !CI | 4.23e+04 | A & B & CI | 179.9 |
| INVx1_ASAP7_75t_R | 3424 | !A | 1.077e+04 | A | 200.4 |
| NAND2xp5_ASAP7_75t_R | 1339 | !A & !B | 1.436e+04 | A & B | 200.4 |
| NOR2xp33_ASAP7_75t_R | 2284 | !A & !B | 7176 | !A & B | 197.7 |

tt_150C_0p77V (extrapolated), L:

| cell | lowest IDDQ (pA) | its state | highest IDDQ (pA) | its state | highest / at reference |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_L | 5145 | !A & !B & !C | 1.088e+05 | A & B & C | 99.3 |
| BUFx8_ASAP7_75t_L | 2.416e+05 | A | 4.635e+05 | !A | 93.5 |
| AOI22xp5_ASAP7_75t_L | 1.652e+04 | !A1 & !A2 & !B2 & !B1 | 1.084e+05 | !A1 & !A2 & B2 & B1 | 98.8 |
| XOR2xp5_ASAP7_75t_L | 8.248e+04 | !A & !B | 1.231e+05 | A & B | 89.8 |
| MAJIxp5_ASAP7_75t_L | 2.014e+04 | !B & !C & !A | 1.231e+05 | B & C & !A | 101.9 |
| FAx1_ASAP7_75t_L | 8.637e+04 | !A & !B & !CI | 2.139e+05 | A & B & CI | 103.2 |
| INVx1_ASAP7_75t_L | 2.113e+04 | !A | 5.44e+04 | A | 99.3 |
| NAND2xp5_ASAP7_75t_L | 8262 | !A & !B | 7.254e+04 | A & B | 99.3 |
| NOR2xp33_ASAP7_75t_L | 1.298e+04 | A & B | 3.613e+04 | !A & B | 98.8 |

tt_150C_0p77V (extrapolated), SL:

| cell | lowest IDDQ (pA) | its state | highest IDDQ (pA) | its state | highest / at reference |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_SL | 2.716e+04 | !A & !B & !C | 5.208e+05 | A & B & C | 45.2 |
| BUFx8_ASAP7_75t_SL | 1.225e+06 | A | 2.23e+06 | !A | 43.2 |
| AOI22xp5_ASAP7_75t_SL | 8.706e+04 | !A1 & !A2 & !B2 & !B1 | 5.127e+05 | !A1 & !A2 & B2 & B1 | 44.5 |
| XOR2xp5_ASAP7_75t_SL | 4.046e+05 | !A & !B | 5.934e+05 | A & B | 42.6 |
| MAJIxp5_ASAP7_75t_SL | 1.059e+05 | !B & !C & !A | 5.934e+05 | B & C & !A | 46.7 |
| FAx1_ASAP7_75t_SL | 4.508e+05 | !A & !B & !CI | 1.034e+06 | A & B & CI | 47.5 |
| INVx1_ASAP7_75t_SL | 1.097e+05 | !A | 2.604e+05 | A | 45.2 |
| NAND2xp5_ASAP7_75t_SL | 4.353e+04 | !A & !B | 3.472e+05 | A & B | 45.2 |
| NOR2xp33_ASAP7_75t_SL | 6.444e+04 | A & B | 1.709e+05 | !A & B | 44.5 |

ff_125C_0p77V, R:

| cell | lowest IDDQ (pA) | its state | highest IDDQ (pA) | its state | highest / at reference |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | 606.7 | !A & !B & !C | 1.292e+04 | A & B & C | 120.2 |
| BUFx8_ASAP7_75t_R | 2.86e+04 | A | 5.505e+04 | !A | 107.7 |
| AOI22xp5_ASAP7_75t_R | 1922 | !A1 & !A2 & !B2 & !B1 | 1.292e+04 | !A1 & !A2 & B2 & B1 | 118.6 |
| XOR2xp5_ASAP7_75t_R | 9797 | !A & !B | 1.429e+04 | A & B | 93.4 |
| MAJIxp5_ASAP7_75t_R | 2342 | !B & !C & !A | 1.429e+04 | B & C & !A | 116.0 |
| FAx1_ASAP7_75t_R | 1.013e+04 | !A & !B & !CI | 2.463e+04 | A & B & CI | 104.7 |
| INVx1_ASAP7_75t_R | 2498 | !A | 6460 | A | 120.2 |
| NAND2xp5_ASAP7_75t_R | 960.3 | !A & !B | 8614 | A & B | 120.2 |
| NOR2xp33_ASAP7_75t_R | 1403 | A & B | 4306 | !A & B | 118.6 |

ff_125C_0p77V, L:

| cell | lowest IDDQ (pA) | its state | highest IDDQ (pA) | its state | highest / at reference |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_L | 3993 | !A & !B & !C | 7.281e+04 | A & B & C | 66.4 |
| BUFx8_ASAP7_75t_L | 1.844e+05 | A | 3.139e+05 | !A | 63.3 |
| AOI22xp5_ASAP7_75t_L | 1.29e+04 | !A1 & !A2 & !B2 & !B1 | 7.265e+04 | !A1 & !A2 & B2 & B1 | 66.2 |
| XOR2xp5_ASAP7_75t_L | 5.902e+04 | !A & !B | 8.046e+04 | A & B | 58.7 |
| MAJIxp5_ASAP7_75t_L | 1.579e+04 | !B & !C & !A | 8.046e+04 | B & C & !A | 66.6 |
| FAx1_ASAP7_75t_L | 6.879e+04 | !A & !B & !CI | 1.386e+05 | A & B & CI | 66.9 |
| INVx1_ASAP7_75t_L | 1.699e+04 | !A | 3.64e+04 | A | 66.4 |
| NAND2xp5_ASAP7_75t_L | 6449 | !A & !B | 4.854e+04 | A & B | 66.4 |
| NOR2xp33_ASAP7_75t_L | 7914 | A & B | 2.422e+04 | !A & B | 66.2 |

ff_125C_0p77V, SL:

| cell | lowest IDDQ (pA) | its state | highest IDDQ (pA) | its state | highest / at reference |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_SL | 2.318e+04 | !A & !B & !C | 3.956e+05 | A & B & C | 34.3 |
| BUFx8_ASAP7_75t_SL | 1.042e+06 | A | 1.712e+06 | !A | 33.2 |
| AOI22xp5_ASAP7_75t_SL | 7.485e+04 | !A1 & !A2 & !B2 & !B1 | 3.916e+05 | !A1 & !A2 & B2 & B1 | 34.0 |
| XOR2xp5_ASAP7_75t_SL | 3.265e+05 | !A & !B | 4.399e+05 | A & B | 31.6 |
| MAJIxp5_ASAP7_75t_SL | 9.149e+04 | !B & !C & !A | 4.399e+05 | B & C & !A | 34.6 |
| FAx1_ASAP7_75t_SL | 3.959e+05 | !A & !B & !CI | 7.597e+05 | A & B & CI | 34.9 |
| INVx1_ASAP7_75t_SL | 9.724e+04 | !A | 1.978e+05 | A | 34.3 |
| NAND2xp5_ASAP7_75t_SL | 3.742e+04 | !A & !B | 2.638e+05 | A & B | 34.3 |
| NOR2xp33_ASAP7_75t_SL | 4.438e+04 | A & B | 1.305e+05 | !A & B | 34.0 |

ff_150C_0p77V (extrapolated), R:

| cell | lowest IDDQ (pA) | its state | highest IDDQ (pA) | its state | highest / at reference |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | 1201 | !A & !B & !C | 2.853e+04 | A & B & C | 265.3 |
| BUFx8_ASAP7_75t_R | 5.874e+04 | A | 1.208e+05 | !A | 236.4 |
| AOI22xp5_ASAP7_75t_R | 3835 | !A1 & !A2 & !B2 & !B1 | 2.85e+04 | !A1 & !A2 & B2 & B1 | 261.8 |
| XOR2xp5_ASAP7_75t_R | 2.089e+04 | !A & !B | 3.175e+04 | A & B | 207.4 |
| MAJIxp5_ASAP7_75t_R | 4676 | !B & !C & !A | 3.176e+04 | B & C & !A | 257.9 |
| FAx1_ASAP7_75t_R | 2.017e+04 | !A & !B & !CI | 5.485e+04 | A & B & CI | 233.3 |
| INVx1_ASAP7_75t_R | 4965 | !A | 1.426e+04 | A | 265.3 |
| NAND2xp5_ASAP7_75t_R | 1917 | !A & !B | 1.902e+04 | A & B | 265.3 |
| NOR2xp33_ASAP7_75t_R | 3205 | A & B | 9502 | !A & B | 261.8 |

ff_150C_0p77V (extrapolated), L:

| cell | lowest IDDQ (pA) | its state | highest IDDQ (pA) | its state | highest / at reference |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_L | 7282 | !A & !B & !C | 1.435e+05 | A & B & C | 131.0 |
| BUFx8_ASAP7_75t_L | 3.392e+05 | A | 6.148e+05 | !A | 124.0 |
| AOI22xp5_ASAP7_75t_L | 2.347e+04 | !A1 & !A2 & !B2 & !B1 | 1.43e+05 | !A1 & !A2 & B2 & B1 | 130.2 |
| XOR2xp5_ASAP7_75t_L | 1.122e+05 | !A & !B | 1.598e+05 | A & B | 116.5 |
| MAJIxp5_ASAP7_75t_L | 2.867e+04 | !B & !C & !A | 1.598e+05 | B & C & !A | 132.3 |
| FAx1_ASAP7_75t_L | 1.238e+05 | !A & !B & !CI | 2.761e+05 | A & B & CI | 133.3 |
| INVx1_ASAP7_75t_L | 3.044e+04 | !A | 7.177e+04 | A | 131.0 |
| NAND2xp5_ASAP7_75t_L | 1.173e+04 | !A & !B | 9.569e+04 | A & B | 131.0 |
| NOR2xp33_ASAP7_75t_L | 1.621e+04 | A & B | 4.765e+04 | !A & B | 130.2 |

ff_150C_0p77V (extrapolated), SL:

| cell | lowest IDDQ (pA) | its state | highest IDDQ (pA) | its state | highest / at reference |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_SL | 3.822e+04 | !A & !B & !C | 6.851e+05 | A & B & C | 59.5 |
| BUFx8_ASAP7_75t_SL | 1.714e+06 | A | 2.95e+06 | !A | 57.2 |
| AOI22xp5_ASAP7_75t_SL | 1.23e+05 | !A1 & !A2 & !B2 & !B1 | 6.738e+05 | !A1 & !A2 & B2 & B1 | 58.5 |
| XOR2xp5_ASAP7_75t_SL | 5.493e+05 | !A & !B | 7.685e+05 | A & B | 55.2 |
| MAJIxp5_ASAP7_75t_SL | 1.499e+05 | !B & !C & !A | 7.685e+05 | B & C & !A | 60.5 |
| FAx1_ASAP7_75t_SL | 6.426e+05 | !A & !B & !CI | 1.333e+06 | A & B & CI | 61.2 |
| INVx1_ASAP7_75t_SL | 1.572e+05 | !A | 3.425e+05 | A | 59.5 |
| NAND2xp5_ASAP7_75t_SL | 6.148e+04 | !A & !B | 4.567e+05 | A & B | 59.5 |
| NOR2xp33_ASAP7_75t_SL | 8.049e+04 | A & B | 2.246e+05 | !A & B | 58.5 |

## The adder

The 4-bit adder mapped onto each flavour (build/adder/), its vectors of lowest and highest IDDQ as the
libraries predict it, each beside a direct ngspice run of the whole mapped netlist at the point. The ratio
is the highest vector's direct IDDQ over the same flavour's at tt_25C_0p70V.

| corner | flavour | lowest vector | predicted (pA) | direct (pA) | highest vector | predicted (pA) | direct (pA) | highest / at reference |
|---|---|---|---|---|---|---|---|---|
| tt_150C_0p77V (extrapolated) | R | a=0 b=0 ci=0 | 1.84e+05 | 1.841e+05 | a=5 b=5 ci=0 | 2.602e+05 | 2.604e+05 | 141.7 |
| tt_150C_0p77V (extrapolated) | L | a=0 b=0 ci=0 | 9.873e+05 | 9.897e+05 | a=5 b=5 ci=0 | 1.37e+06 | 1.373e+06 | 81.9 |
| tt_150C_0p77V (extrapolated) | SL | a=0 b=0 ci=0 | 4.875e+06 | 4.924e+06 | a=5 b=5 ci=0 | 6.698e+06 | 6.76e+06 | 39.3 |
| ff_125C_0p77V | R | a=0 b=0 ci=0 | 1.155e+05 | 1.155e+05 | a=5 b=4 ci=1 | 1.606e+05 | 1.607e+05 | 87.4 |
| ff_125C_0p77V | L | a=0 b=0 ci=0 | 6.941e+05 | 6.952e+05 | a=5 b=4 ci=1 | 9.486e+05 | 9.499e+05 | 56.7 |
| ff_125C_0p77V | SL | a=0 b=0 ci=0 | 3.86e+06 | 3.888e+06 | a=5 b=4 ci=1 | 5.237e+06 | 5.273e+06 | 30.7 |
| ff_150C_0p77V (extrapolated) | R | a=0 b=0 ci=0 | 2.477e+05 | 2.48e+05 | a=5 b=5 ci=0 | 3.477e+05 | 3.48e+05 | 189.3 |
| ff_150C_0p77V (extrapolated) | L | a=0 b=0 ci=0 | 1.329e+06 | 1.333e+06 | a=5 b=4 ci=1 | 1.829e+06 | 1.834e+06 | 109.4 |
| ff_150C_0p77V (extrapolated) | SL | a=0 b=0 ci=0 | 6.55e+06 | 6.626e+06 | a=5 b=5 ci=0 | 8.922e+06 | 9.021e+06 | 52.4 |
| tt_25C_0p70V | R | a=0 b=0 ci=0 | 1502 | 1502 | a=6 b=3 ci=0 | 1839 | 1838 | 1.0 |
| tt_25C_0p70V | L | a=0 b=0 ci=0 | 1.293e+04 | 1.293e+04 | a=5 b=4 ci=1 | 1.677e+04 | 1.677e+04 | 1.0 |
| tt_25C_0p70V | SL | a=0 b=0 ci=0 | 1.312e+05 | 1.312e+05 | a=5 b=4 ci=1 | 1.72e+05 | 1.72e+05 | 1.0 |

## The stacks' mechanism terms past the models

The mechanism terms of every stack, fitted on the training points inside -40..125 C only, give
each state's leakage at the screen points past the models; each is judged against a direct run of the whole
cell there. The figure says how far the physics in the terms carries past the models' range. It gates
nothing, and no library is written from the terms.

| corner | flavour | states | median error (%) | worst error (%) | worst state |
|---|---|---|---|---|---|
| tt_150C_0p77V (extrapolated) | R | 56 | 0.82 | +41.09 | NAND3xp33_ASAP7_75t_R A & !B & !C |
| tt_150C_0p77V (extrapolated) | L | 56 | 1.43 | +2.55 | NAND3xp33_ASAP7_75t_L A & !B & !C |
| tt_150C_0p77V (extrapolated) | SL | 56 | 1.66 | +4.40 | AOI22xp5_ASAP7_75t_SL !A1 & A2 & B2 & B1 |
| ff_150C_0p77V (extrapolated) | R | 56 | 0.75 | +15.38 | NAND3xp33_ASAP7_75t_R A & !B & !C |
| ff_150C_0p77V (extrapolated) | L | 56 | 0.74 | +1.64 | AOI22xp5_ASAP7_75t_L !A1 & A2 & B2 & B1 |
| ff_150C_0p77V (extrapolated) | SL | 56 | 0.88 | +3.23 | AOI22xp5_ASAP7_75t_SL !A1 & A2 & B2 & B1 |
