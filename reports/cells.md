# Cells: extreme states, their stacks, and IDDQ

Written by `make cells-report` (python -m fathom_leak.cli cells-report) at commit 7bbf7cb,
from this project's own ngspice runs. Leakage is the libraries' figure (the sum of the state's stack fits at
the grid point), with each stack's share; IDDQ is the current into the VDD pin in a direct run of the whole
cell from the kit's netlist at that corner. Leakage power counts all sources (VDD and the input drivers), so
IDDQ x VDD differs from it where the input drivers carry gate-tunnelling current.

| cell | corner | state | when | leakage (pW) | IDDQ (pA) | stacks (role, devices, share) |
|---|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | -40 C, 0.63 V | lowest | A & B & C | 1.618 | 0.8436 | on NM1+NM0+NM2 65%, off NM3+NM5+NM4 35% |
| NAND3xp33_ASAP7_75t_R | -40 C, 0.63 V | highest | !A & B & C | 9.577 | 14.58 | off NM1+NM0+NM2 98%, on NM4+NM5+NM3 2% |
| NAND3xp33_ASAP7_75t_R | -40 C, 0.7 V | lowest | A & B & C | 2.63 | 0.9421 | on NM1+NM0+NM2 72%, off NM3+NM5+NM4 28% |
| NAND3xp33_ASAP7_75t_R | -40 C, 0.7 V | highest | !A & B & C | 14.66 | 23.39 | off NM1+NM0+NM2 99%, on NM4+NM5+NM3 1% |
| NAND3xp33_ASAP7_75t_R | -40 C, 0.77 V | lowest | A & B & C | 4.143 | 1.052 | on NM1+NM0+NM2 79%, off NM3+NM5+NM4 21% |
| NAND3xp33_ASAP7_75t_R | -40 C, 0.77 V | highest | !A & B & C | 21.13 | 22.98 | off NM1+NM0+NM2 99%, on NM4+NM5+NM3 1% |
| NAND3xp33_ASAP7_75t_R | 25 C, 0.63 V | lowest | !A & !B & !C | 14.02 | 27.38 | off NM1+NM0+NM2 92%, on NM3+NM4+NM5 8% |
| NAND3xp33_ASAP7_75t_R | 25 C, 0.63 V | highest | A & B & C | 63.87 | 98.5 | off NM3+NM5+NM4 97%, on NM1+NM0+NM2 3% |
| NAND3xp33_ASAP7_75t_R | 25 C, 0.7 V | lowest | !A & !B & !C | 19.1 | 25.38 | off NM1+NM0+NM2 95%, on NM3+NM4+NM5 5% |
| NAND3xp33_ASAP7_75t_R | 25 C, 0.7 V | highest | A & B & C | 78.78 | 107.5 | off NM3+NM5+NM4 96%, on NM1+NM0+NM2 4% |
| NAND3xp33_ASAP7_75t_R | 25 C, 0.77 V | lowest | !A & !B & !C | 25.34 | 34.96 | off NM1+NM0+NM2 97%, on NM3+NM4+NM5 3% |
| NAND3xp33_ASAP7_75t_R | 25 C, 0.77 V | highest | A & B & C | 96.36 | 117.2 | off NM3+NM5+NM4 94%, on NM1+NM0+NM2 6% |
| NAND3xp33_ASAP7_75t_R | 125 C, 0.63 V | lowest | !A & !B & !C | 252.2 | 401.4 | off NM1+NM0+NM2 99%, on NM3+NM4+NM5 1% |
| NAND3xp33_ASAP7_75t_R | 125 C, 0.63 V | highest | A & B & C | 5372 | 8524 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_R | 125 C, 0.7 V | lowest | !A & !B & !C | 287 | 412.9 | off NM1+NM0+NM2 99%, on NM3+NM4+NM5 1% |
| NAND3xp33_ASAP7_75t_R | 125 C, 0.7 V | highest | A & B & C | 6345 | 9102 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_R | 125 C, 0.77 V | lowest | !A & !B & !C | 323.5 | 426.1 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_R | 125 C, 0.77 V | highest | A & B & C | 7490 | 9715 | off NM3+NM5+NM4 100% |
| BUFx8_ASAP7_75t_R | -40 C, 0.63 V | lowest | !A | 16.98 | 26.57 | off NM0+NM1 68%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 16%, off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 13%, on NM10+NM11 3% |
| BUFx8_ASAP7_75t_R | -40 C, 0.63 V | highest | A | 72.75 | 114.2 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 95%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 4%, on NM0+NM1 1%, off NM10+NM11 1% |
| BUFx8_ASAP7_75t_R | -40 C, 0.7 V | lowest | !A | 25.87 | 36.51 | off NM0+NM1 68%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 20%, off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 11%, on NM10+NM11 2% |
| BUFx8_ASAP7_75t_R | -40 C, 0.7 V | highest | A | 109.3 | 153.5 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 97%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 2%, on NM0+NM1 1% |
| BUFx8_ASAP7_75t_R | -40 C, 0.77 V | lowest | !A | 37.48 | 48.78 | off NM0+NM1 67%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 23%, off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 9%, on NM10+NM11 1% |
| BUFx8_ASAP7_75t_R | -40 C, 0.77 V | highest | A | 154.2 | 199.6 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 97%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 1%, on NM0+NM1 1% |
| BUFx8_ASAP7_75t_R | 25 C, 0.63 V | lowest | A | 263.4 | 417 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 82%, off NM10+NM11 16%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 2% |
| BUFx8_ASAP7_75t_R | 25 C, 0.63 V | highest | !A | 290 | 460.7 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 85%, off NM0+NM1 12%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 2% |
| BUFx8_ASAP7_75t_R | 25 C, 0.7 V | lowest | A | 335.3 | 476.6 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 83%, off NM10+NM11 15%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 1% |
| BUFx8_ASAP7_75t_R | 25 C, 0.7 V | highest | !A | 357.9 | 510.9 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 84%, off NM0+NM1 13%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 3% |
| BUFx8_ASAP7_75t_R | 25 C, 0.77 V | lowest | A | 420.4 | 541.6 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 84%, off NM10+NM11 14%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 1%, on NM0+NM1 1% |
| BUFx8_ASAP7_75t_R | 25 C, 0.77 V | highest | !A | 437.2 | 567.2 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 83%, off NM0+NM1 14%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 4% |
| BUFx8_ASAP7_75t_R | 125 C, 0.63 V | lowest | A | 1.136e+04 | 1.805e+04 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 68%, off NM10+NM11 31% |
| BUFx8_ASAP7_75t_R | 125 C, 0.63 V | highest | !A | 2.278e+04 | 3.618e+04 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 94%, off NM0+NM1 6% |
| BUFx8_ASAP7_75t_R | 125 C, 0.7 V | lowest | A | 1.325e+04 | 1.903e+04 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 68%, off NM10+NM11 32% |
| BUFx8_ASAP7_75t_R | 125 C, 0.7 V | highest | !A | 2.688e+04 | 3.86e+04 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 94%, off NM0+NM1 6% |
| BUFx8_ASAP7_75t_R | 125 C, 0.77 V | lowest | A | 1.545e+04 | 2.006e+04 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 68%, off NM10+NM11 32% |
| BUFx8_ASAP7_75t_R | 125 C, 0.77 V | highest | !A | 3.169e+04 | 4.117e+04 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 94%, off NM0+NM1 5% |
| AOI22xp5_ASAP7_75t_R | -40 C, 0.63 V | lowest | A1 & A2 & !B2 & !B1 | 1.248 | 0.8113 | on NM0+NM2+NM1+NM3 56%, off NM5+NM7+NM4+NM6 44% |
| AOI22xp5_ASAP7_75t_R | -40 C, 0.63 V | highest | A1 & !A2 & !B2 & B1 | 18.67 | 28.62 | off NM0+NM2+NM1+NM3 96%, on NM7+NM5+NM4+NM6 4% |
| AOI22xp5_ASAP7_75t_R | -40 C, 0.7 V | lowest | A1 & A2 & !B2 & !B1 | 1.969 | 0.9038 | on NM0+NM2+NM1+NM3 65%, off NM5+NM7+NM4+NM6 35% |
| AOI22xp5_ASAP7_75t_R | -40 C, 0.7 V | highest | A1 & !A2 & !B2 & B1 | 28.25 | 38.94 | off NM0+NM2+NM1+NM3 98%, on NM7+NM5+NM4+NM6 2% |
| AOI22xp5_ASAP7_75t_R | -40 C, 0.77 V | lowest | A1 & A2 & !B2 & !B1 | 3.012 | 1.007 | on NM0+NM2+NM1+NM3 73%, off NM5+NM7+NM4+NM6 27% |
| AOI22xp5_ASAP7_75t_R | -40 C, 0.77 V | highest | A1 & !A2 & !B2 & B1 | 40.22 | 49.65 | off NM0+NM2+NM1+NM3 99%, on NM7+NM5+NM4+NM6 1% |
| AOI22xp5_ASAP7_75t_R | 25 C, 0.63 V | lowest | A1 & A2 & B2 & B1 | 23.42 | 32.84 | off NM5+NM7+NM4+NM6 89%, on NM2+NM0+NM3+NM1 11% |
| AOI22xp5_ASAP7_75t_R | 25 C, 0.63 V | highest | !A1 & A2 & B2 & B1 | 64.45 | 99.22 | off NM5+NM7+NM4+NM6 97%, on NM2+NM0+NM3+NM1 3% |
| AOI22xp5_ASAP7_75t_R | 25 C, 0.7 V | lowest | A1 & A2 & B2 & B1 | 28.47 | 33.72 | off NM5+NM7+NM4+NM6 84%, on NM2+NM0+NM3+NM1 16% |
| AOI22xp5_ASAP7_75t_R | 25 C, 0.7 V | highest | A1 & !A2 & B2 & B1 | 79.27 | 107.9 | off NM7+NM5+NM4+NM6 96%, on NM2+NM0+NM3+NM1 4% |
| AOI22xp5_ASAP7_75t_R | 25 C, 0.77 V | lowest | A1 & A2 & B2 & B1 | 34.76 | 34.59 | off NM5+NM7+NM4+NM6 77%, on NM2+NM0+NM3+NM1 23% |
| AOI22xp5_ASAP7_75t_R | 25 C, 0.77 V | highest | A1 & !A2 & B2 & B1 | 96.75 | 117.7 | off NM7+NM5+NM4+NM6 94%, on NM2+NM0+NM3+NM1 6% |
| AOI22xp5_ASAP7_75t_R | 125 C, 0.63 V | lowest | !A1 & !A2 & !B2 & !B1 | 792.7 | 1259 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_R | 125 C, 0.63 V | highest | !A1 & !A2 & B2 & B1 | 5371 | 8524 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_R | 125 C, 0.7 V | lowest | !A1 & !A2 & !B2 & !B1 | 903 | 1291 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_R | 125 C, 0.7 V | highest | !A1 & !A2 & B2 & B1 | 6341 | 9100 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_R | 125 C, 0.77 V | lowest | !A1 & !A2 & !B2 & !B1 | 1020 | 1325 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_R | 125 C, 0.77 V | highest | A1 & !A2 & B2 & B1 | 7485 | 9708 | off NM7+NM5+NM4+NM6 100% |
| XOR2xp5_ASAP7_75t_R | -40 C, 0.63 V | lowest | A & B | 1.877 | 0.8549 | on NM2+NM3+NM4 37%, off NM8+NM7+NM9 29%, on NM0+NM1 25%, off NM5+NM6 9% |
| XOR2xp5_ASAP7_75t_R | -40 C, 0.63 V | highest | A & !B | 18.85 | 28.71 | off NM2+NM4+NM3 94%, on NM8+NM7+NM9 4%, off NM5+NM6 2%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_R | -40 C, 0.7 V | lowest | A & B | 2.948 | 0.973 | on NM2+NM3+NM4 43%, on NM0+NM1 29%, off NM8+NM7+NM9 23%, off NM5+NM6 5% |
| XOR2xp5_ASAP7_75t_R | -40 C, 0.7 V | highest | A & !B | 28.42 | 38.53 | off NM2+NM4+NM3 95%, on NM8+NM7+NM9 2%, on NM0+NM1 2%, off NM5+NM6 1% |
| XOR2xp5_ASAP7_75t_R | -40 C, 0.77 V | lowest | A & B | 4.626 | 1.07 | on NM2+NM3+NM4 47%, on NM0+NM1 32%, off NM8+NM7+NM9 18%, off NM5+NM6 4% |
| XOR2xp5_ASAP7_75t_R | -40 C, 0.77 V | highest | A & !B | 40.29 | 49.97 | off NM2+NM4+NM3 96%, on NM0+NM1 2%, on NM8+NM7+NM9 1%, off NM5+NM6 1% |
| XOR2xp5_ASAP7_75t_R | 25 C, 0.63 V | lowest | !A & !B | 70.03 | 110.9 | off NM0+NM1 52%, off NM8+NM7+NM9 46%, on NM5+NM6 2%, on NM2+NM4+NM3 1% |
| XOR2xp5_ASAP7_75t_R | 25 C, 0.63 V | highest | A & !B | 86.29 | 135.2 | off NM2+NM4+NM3 64%, off NM5+NM6 35%, on NM8+NM7+NM9 1%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_R | 25 C, 0.7 V | lowest | A & B | 87.18 | 118.8 | off NM8+NM7+NM9 82%, off NM5+NM6 14%, on NM2+NM3+NM4 3%, on NM0+NM1 2% |
| XOR2xp5_ASAP7_75t_R | 25 C, 0.7 V | highest | A & !B | 109.1 | 152.8 | off NM2+NM4+NM3 65%, off NM5+NM6 33%, on NM8+NM7+NM9 1%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_R | 25 C, 0.77 V | lowest | A & B | 105.5 | 128.3 | off NM8+NM7+NM9 81%, off NM5+NM6 13%, on NM2+NM3+NM4 4%, on NM0+NM1 3% |
| XOR2xp5_ASAP7_75t_R | 25 C, 0.77 V | highest | A & !B | 136.2 | 172.4 | off NM2+NM4+NM3 66%, off NM5+NM6 32%, on NM0+NM1 1%, on NM8+NM7+NM9 1% |
| XOR2xp5_ASAP7_75t_R | 125 C, 0.63 V | lowest | !A & !B | 3985 | 6329 | off NM8+NM7+NM9 67%, off NM0+NM1 33% |
| XOR2xp5_ASAP7_75t_R | 125 C, 0.63 V | highest | A & B | 6136 | 9736 | off NM8+NM7+NM9 83%, off NM5+NM6 16% |
| XOR2xp5_ASAP7_75t_R | 125 C, 0.7 V | lowest | !A & !B | 4676 | 6718 | off NM8+NM7+NM9 68%, off NM0+NM1 32% |
| XOR2xp5_ASAP7_75t_R | 125 C, 0.7 V | highest | A & B | 7189 | 1.031e+04 | off NM8+NM7+NM9 84%, off NM5+NM6 16% |
| XOR2xp5_ASAP7_75t_R | 125 C, 0.77 V | lowest | !A & !B | 5487 | 7129 | off NM8+NM7+NM9 68%, off NM0+NM1 32% |
| XOR2xp5_ASAP7_75t_R | 125 C, 0.77 V | highest | A & B | 8421 | 1.092e+04 | off NM8+NM7+NM9 84%, off NM5+NM6 15% |
| MAJIxp5_ASAP7_75t_R | -40 C, 0.63 V | lowest | !B & C & A | 1.929 | 1.525 | on NM4+NM0+NM2+NM1+NM3 54%, off NM7+NM9+NM5+NM6+NM8 46% |
| MAJIxp5_ASAP7_75t_R | -40 C, 0.63 V | highest | !B & !C & A | 20.52 | 32.8 | off NM4+NM0+NM2+NM3+NM1 93%, on NM9+NM5+NM7+NM6+NM8 7% |
| MAJIxp5_ASAP7_75t_R | -40 C, 0.7 V | lowest | !B & C & A | 2.9 | 1.397 | on NM4+NM0+NM2+NM1+NM3 66%, off NM7+NM9+NM5+NM6+NM8 34% |
| MAJIxp5_ASAP7_75t_R | -40 C, 0.7 V | highest | !B & !C & A | 31.16 | 44.56 | off NM4+NM0+NM2+NM3+NM1 96%, on NM9+NM5+NM7+NM6+NM8 4% |
| MAJIxp5_ASAP7_75t_R | -40 C, 0.77 V | lowest | !B & C & A | 4.362 | 1.481 | on NM4+NM0+NM2+NM1+NM3 75%, off NM7+NM9+NM5+NM6+NM8 25% |
| MAJIxp5_ASAP7_75t_R | -40 C, 0.77 V | highest | !B & !C & A | 44.7 | 58.35 | off NM4+NM0+NM2+NM3+NM1 98%, on NM9+NM5+NM7+NM6+NM8 2% |
| MAJIxp5_ASAP7_75t_R | 25 C, 0.63 V | lowest | B & C & A | 29.08 | 41.14 | off NM5+NM9+NM7+NM6+NM8 89%, on NM0+NM4+NM2+NM1+NM3 11% |
| MAJIxp5_ASAP7_75t_R | 25 C, 0.63 V | highest | B & C & !A | 71.93 | 110 | off NM5+NM9+NM7+NM6+NM8 96%, on NM0+NM4+NM2+NM1+NM3 4% |
| MAJIxp5_ASAP7_75t_R | 25 C, 0.7 V | lowest | B & C & A | 35.74 | 42.59 | off NM5+NM9+NM7+NM6+NM8 84%, on NM0+NM4+NM2+NM1+NM3 16% |
| MAJIxp5_ASAP7_75t_R | 25 C, 0.7 V | highest | B & C & !A | 87.99 | 118.8 | off NM5+NM9+NM7+NM6+NM8 95%, on NM0+NM4+NM2+NM1+NM3 5% |
| MAJIxp5_ASAP7_75t_R | 25 C, 0.77 V | lowest | B & C & A | 44.13 | 44.1 | off NM5+NM9+NM7+NM6+NM8 77%, on NM0+NM4+NM2+NM1+NM3 23% |
| MAJIxp5_ASAP7_75t_R | 25 C, 0.77 V | highest | !B & !C & A | 109.4 | 141.9 | off NM4+NM0+NM2+NM3+NM1 99%, on NM9+NM5+NM7+NM6+NM8 1% |
| MAJIxp5_ASAP7_75t_R | 125 C, 0.63 V | lowest | !B & !C & !A | 958.5 | 1522 | off NM4+NM0+NM2+NM3+NM1 99%, on NM5+NM9+NM7+NM6+NM8 1% |
| MAJIxp5_ASAP7_75t_R | 125 C, 0.63 V | highest | B & C & !A | 6136 | 9736 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_R | 125 C, 0.7 V | lowest | !B & !C & !A | 1094 | 1566 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_R | 125 C, 0.7 V | highest | B & C & !A | 7188 | 1.031e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_R | 125 C, 0.77 V | lowest | !B & !C & !A | 1240 | 1611 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_R | 125 C, 0.77 V | highest | B & C & !A | 8423 | 1.092e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| FAx1_ASAP7_75t_R | -40 C, 0.63 V | lowest | A & B & CI | 4.95 | 1.517 | on NM6+NM5+NM10+NM8+NM7+NM9+NM11 42%, on NM3+NM1+NM0+NM4+NM2 35%, off NM18+NM17+NM22+NM20+NM21+NM23+NM19 17%, off NM13+NM15+NM12+NM16+NM14 5% |
| FAx1_ASAP7_75t_R | -40 C, 0.63 V | highest | !A & !B & !CI | 44.49 | 66.21 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 54%, off NM3+NM1+NM2+NM0+NM4 38%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 5%, on NM15+NM13+NM12+NM16+NM14 4% |
| FAx1_ASAP7_75t_R | -40 C, 0.7 V | lowest | A & B & CI | 8.338 | 1.713 | on NM6+NM5+NM10+NM8+NM7+NM9+NM11 46%, on NM3+NM1+NM0+NM4+NM2 38%, off NM18+NM17+NM22+NM20+NM21+NM23+NM19 13%, off NM13+NM15+NM12+NM16+NM14 4% |
| FAx1_ASAP7_75t_R | -40 C, 0.7 V | highest | !A & !B & !CI | 66.59 | 93.63 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 56%, off NM3+NM1+NM2+NM0+NM4 39%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 3%, on NM15+NM13+NM12+NM16+NM14 2% |
| FAx1_ASAP7_75t_R | -40 C, 0.77 V | lowest | A & B & CI | 13.66 | 1.868 | on NM6+NM5+NM10+NM8+NM7+NM9+NM11 48%, on NM3+NM1+NM0+NM4+NM2 40%, off NM18+NM17+NM22+NM20+NM21+NM23+NM19 9%, off NM13+NM15+NM12+NM16+NM14 3% |
| FAx1_ASAP7_75t_R | -40 C, 0.77 V | highest | !A & !B & !CI | 94.84 | 116.7 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 58%, off NM3+NM1+NM2+NM0+NM4 39%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 2%, on NM15+NM13+NM12+NM16+NM14 1% |
| FAx1_ASAP7_75t_R | 25 C, 0.63 V | lowest | A & !B & CI | 118.1 | 175.4 | off NM13+NM15+NM12+NM16+NM14 52%, off NM6+NM5+NM10+NM8+NM7+NM9+NM11 45%, on NM3+NM1+NM0+NM4+NM2 2%, on NM18+NM17+NM22+NM20+NM19+NM21+NM23 1% |
| FAx1_ASAP7_75t_R | 25 C, 0.63 V | highest | !A & !B & CI | 133.2 | 216.7 | off NM3+NM1+NM2+NM0+NM4 49%, off NM20+NM22+NM18+NM17+NM21+NM23+NM19 48%, on NM15+NM13+NM12+NM16+NM14 2%, on NM8+NM10+NM6+NM5+NM9+NM7+NM11 1% |
| FAx1_ASAP7_75t_R | 25 C, 0.7 V | lowest | !A & B & !CI | 147.9 | 199.3 | off NM17+NM20+NM22+NM18+NM23+NM21+NM19 50%, off NM3+NM1+NM2+NM4+NM0 46%, on NM8+NM10+NM5+NM6+NM11+NM9+NM7 2%, on NM15+NM13+NM16+NM14+NM12 1% |
| FAx1_ASAP7_75t_R | 25 C, 0.7 V | highest | !A & !B & CI | 167 | 247.2 | off NM3+NM1+NM2+NM0+NM4 50%, off NM20+NM22+NM18+NM17+NM21+NM23+NM19 46%, on NM8+NM10+NM6+NM5+NM9+NM7+NM11 2%, on NM15+NM13+NM12+NM16+NM14 1% |
| FAx1_ASAP7_75t_R | 25 C, 0.77 V | lowest | !A & B & !CI | 183.3 | 230.1 | off NM17+NM20+NM22+NM18+NM23+NM21+NM19 48%, off NM3+NM1+NM2+NM4+NM0 48%, on NM8+NM10+NM5+NM6+NM11+NM9+NM7 3%, on NM15+NM13+NM16+NM14+NM12 1% |
| FAx1_ASAP7_75t_R | 25 C, 0.77 V | highest | !A & !B & CI | 207.3 | 270.9 | off NM3+NM1+NM2+NM0+NM4 52%, off NM20+NM22+NM18+NM17+NM21+NM23+NM19 44%, on NM8+NM10+NM6+NM5+NM9+NM7+NM11 3%, on NM15+NM13+NM12+NM16+NM14 1% |
| FAx1_ASAP7_75t_R | 125 C, 0.63 V | lowest | !A & !B & !CI | 4016 | 6383 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 24% |
| FAx1_ASAP7_75t_R | 125 C, 0.63 V | highest | A & B & CI | 1.072e+04 | 1.7e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 23% |
| FAx1_ASAP7_75t_R | 125 C, 0.7 V | lowest | !A & !B & !CI | 4629 | 6648 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 24% |
| FAx1_ASAP7_75t_R | 125 C, 0.7 V | highest | A & B & CI | 1.251e+04 | 1.793e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 22% |
| FAx1_ASAP7_75t_R | 125 C, 0.77 V | lowest | !A & !B & !CI | 5326 | 6924 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_R | 125 C, 0.77 V | highest | A & B & CI | 1.461e+04 | 1.892e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 78%, off NM13+NM15+NM12+NM16+NM14 22% |
| INVx1_ASAP7_75t_R | -40 C, 0.63 V | lowest | A | 0.6572 | 0.4218 | on NM0 54%, off NM1 46% |
| INVx1_ASAP7_75t_R | -40 C, 0.63 V | highest | !A | 8.988 | 14.17 | off NM0 96%, on NM1 4% |
| INVx1_ASAP7_75t_R | -40 C, 0.7 V | lowest | A | 1.02 | 0.4711 | on NM0 63%, off NM1 37% |
| INVx1_ASAP7_75t_R | -40 C, 0.7 V | highest | !A | 13.51 | 19.24 | off NM0 98%, on NM1 2% |
| INVx1_ASAP7_75t_R | -40 C, 0.77 V | lowest | A | 1.546 | 0.5259 | on NM0 71%, off NM1 29% |
| INVx1_ASAP7_75t_R | -40 C, 0.77 V | highest | !A | 19.02 | 24.71 | off NM0 99%, on NM1 1% |
| INVx1_ASAP7_75t_R | 25 C, 0.63 V | lowest | !A | 27.67 | 43.88 | off NM0 98%, on NM1 2% |
| INVx1_ASAP7_75t_R | 25 C, 0.63 V | highest | A | 31.6 | 49.25 | off NM1 98%, on NM0 2% |
| INVx1_ASAP7_75t_R | 25 C, 0.7 V | lowest | !A | 35.44 | 50.58 | off NM0 99%, on NM1 1% |
| INVx1_ASAP7_75t_R | 25 C, 0.7 V | highest | A | 38.79 | 53.74 | off NM1 97%, on NM0 3% |
| INVx1_ASAP7_75t_R | 25 C, 0.77 V | lowest | !A | 44.68 | 57.89 | off NM0 99%, on NM1 1% |
| INVx1_ASAP7_75t_R | 25 C, 0.77 V | highest | A | 47.17 | 58.61 | off NM1 96%, on NM0 4% |
| INVx1_ASAP7_75t_R | 125 C, 0.63 V | lowest | !A | 973 | 1545 | off NM0 100% |
| INVx1_ASAP7_75t_R | 125 C, 0.63 V | highest | A | 2686 | 4262 | off NM1 100% |
| INVx1_ASAP7_75t_R | 125 C, 0.7 V | lowest | !A | 1128 | 1620 | off NM0 100% |
| INVx1_ASAP7_75t_R | 125 C, 0.7 V | highest | A | 3171 | 4551 | off NM1 100% |
| INVx1_ASAP7_75t_R | 125 C, 0.77 V | lowest | !A | 1307 | 1697 | off NM0 100% |
| INVx1_ASAP7_75t_R | 125 C, 0.77 V | highest | A | 3743 | 4858 | off NM1 100% |
| NAND2xp5_ASAP7_75t_R | -40 C, 0.63 V | lowest | A & B | 1.092 | 0.5624 | on NM0+NM1 64%, off NM3+NM2 36% |
| NAND2xp5_ASAP7_75t_R | -40 C, 0.63 V | highest | A & !B | 9.227 | 13.73 | off NM0+NM1 98%, on NM2+NM3 2% |
| NAND2xp5_ASAP7_75t_R | -40 C, 0.7 V | lowest | A & B | 1.769 | 0.6281 | on NM0+NM1 72%, off NM3+NM2 28% |
| NAND2xp5_ASAP7_75t_R | -40 C, 0.7 V | highest | A & !B | 14.04 | 19.14 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_R | -40 C, 0.77 V | lowest | A & B | 2.775 | 0.7012 | on NM0+NM1 79%, off NM3+NM2 21% |
| NAND2xp5_ASAP7_75t_R | -40 C, 0.77 V | highest | A & !B | 20.03 | 24.69 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_R | 25 C, 0.63 V | lowest | !A & !B | 16.3 | 25.87 | off NM0+NM1 95%, on NM2+NM3 5% |
| NAND2xp5_ASAP7_75t_R | 25 C, 0.63 V | highest | A & B | 42.57 | 65.67 | off NM3+NM2 97%, on NM0+NM1 3% |
| NAND2xp5_ASAP7_75t_R | 25 C, 0.7 V | lowest | !A & !B | 21.79 | 31.19 | off NM0+NM1 97%, on NM2+NM3 3% |
| NAND2xp5_ASAP7_75t_R | 25 C, 0.7 V | highest | A & B | 52.5 | 71.65 | off NM3+NM2 96%, on NM0+NM1 4% |
| NAND2xp5_ASAP7_75t_R | 25 C, 0.77 V | lowest | !A & !B | 28.5 | 36.86 | off NM0+NM1 98%, on NM2+NM3 2% |
| NAND2xp5_ASAP7_75t_R | 25 C, 0.77 V | highest | A & B | 64.23 | 78.15 | off NM3+NM2 94%, on NM0+NM1 6% |
| NAND2xp5_ASAP7_75t_R | 125 C, 0.63 V | lowest | !A & !B | 395.7 | 628.6 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_R | 125 C, 0.63 V | highest | A & B | 3582 | 5683 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_R | 125 C, 0.7 V | lowest | !A & !B | 450.6 | 644.8 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_R | 125 C, 0.7 V | highest | A & B | 4229 | 6068 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_R | 125 C, 0.77 V | lowest | !A & !B | 509.7 | 662.2 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_R | 125 C, 0.77 V | highest | A & B | 4993 | 6477 | off NM3+NM2 100% |
| NOR2xp33_ASAP7_75t_R | -40 C, 0.63 V | lowest | A & !B | 0.3344 | 0.2704 | off NM2+NM3 63%, on NM0+NM1 37% |
| NOR2xp33_ASAP7_75t_R | -40 C, 0.63 V | highest | !A & !B | 6.215 | 9.351 | off NM0+NM1 93%, on NM2+NM3 7% |
| NOR2xp33_ASAP7_75t_R | -40 C, 0.7 V | lowest | A & !B | 0.47 | 0.3012 | off NM2+NM3 54%, on NM0+NM1 46% |
| NOR2xp33_ASAP7_75t_R | -40 C, 0.7 V | highest | !A & !B | 9.21 | 13.62 | off NM0+NM1 96%, on NM2+NM3 4% |
| NOR2xp33_ASAP7_75t_R | -40 C, 0.77 V | lowest | A & !B | 0.6719 | 0.3355 | on NM0+NM1 55%, off NM2+NM3 45% |
| NOR2xp33_ASAP7_75t_R | -40 C, 0.77 V | highest | !A & !B | 12.84 | 16.63 | off NM0+NM1 97%, on NM2+NM3 3% |
| NOR2xp33_ASAP7_75t_R | 25 C, 0.63 V | lowest | A & B | 7.256 | 10.99 | off NM2+NM3 94%, on NM0+NM1 6% |
| NOR2xp33_ASAP7_75t_R | 25 C, 0.63 V | highest | !A & B | 21.24 | 33.48 | off NM2+NM3 99%, on NM1+NM0 1% |
| NOR2xp33_ASAP7_75t_R | 25 C, 0.7 V | lowest | A & B | 8.685 | 11.25 | off NM2+NM3 91%, on NM0+NM1 9% |
| NOR2xp33_ASAP7_75t_R | 25 C, 0.7 V | highest | !A & B | 25.8 | 36.49 | off NM2+NM3 99%, on NM1+NM0 1% |
| NOR2xp33_ASAP7_75t_R | 25 C, 0.77 V | lowest | A & B | 10.17 | 11.54 | off NM2+NM3 87%, on NM0+NM1 13% |
| NOR2xp33_ASAP7_75t_R | 25 C, 0.77 V | highest | !A & B | 31.04 | 39.41 | off NM2+NM3 98%, on NM1+NM0 2% |
| NOR2xp33_ASAP7_75t_R | 125 C, 0.63 V | lowest | !A & !B | 649.3 | 1032 | off NM0+NM1 100% |
| NOR2xp33_ASAP7_75t_R | 125 C, 0.63 V | highest | !A & B | 1790 | 2841 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_R | 125 C, 0.7 V | lowest | !A & !B | 752.3 | 1081 | off NM0+NM1 100% |
| NOR2xp33_ASAP7_75t_R | 125 C, 0.7 V | highest | !A & B | 2112 | 3033 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_R | 125 C, 0.77 V | lowest | A & B | 863.9 | 1119 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_R | 125 C, 0.77 V | highest | !A & B | 2493 | 3238 | off NM2+NM3 100% |
| NAND3xp33_ASAP7_75t_L | -40 C, 0.63 V | lowest | A & !B & !C | 9.426 | 19.08 | off NM0+NM1+NM2 94%, on NM3+NM4+NM5 6% |
| NAND3xp33_ASAP7_75t_L | -40 C, 0.63 V | highest | !A & B & C | 15.54 | 21.27 | off NM1+NM0+NM2 98%, on NM4+NM5+NM3 2% |
| NAND3xp33_ASAP7_75t_L | -40 C, 0.7 V | lowest | A & !B & !C | 13.41 | 23.66 | off NM0+NM1+NM2 96%, on NM3+NM4+NM5 4% |
| NAND3xp33_ASAP7_75t_L | -40 C, 0.7 V | highest | !A & B & C | 21.97 | 29.21 | off NM1+NM0+NM2 99%, on NM4+NM5+NM3 1% |
| NAND3xp33_ASAP7_75t_L | -40 C, 0.77 V | lowest | A & !B & !C | 18.12 | 27.5 | off NM0+NM1+NM2 98%, on NM3+NM4+NM5 2% |
| NAND3xp33_ASAP7_75t_L | -40 C, 0.77 V | highest | !A & B & C | 29.44 | 39.4 | off NM1+NM0+NM2 99%, on NM4+NM5+NM3 1% |
| NAND3xp33_ASAP7_75t_L | 25 C, 0.63 V | lowest | !A & !B & !C | 64.13 | 105.3 | off NM1+NM0+NM2 98%, on NM3+NM4+NM5 2% |
| NAND3xp33_ASAP7_75t_L | 25 C, 0.63 V | highest | A & B & C | 631.6 | 1003 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_L | 25 C, 0.7 V | lowest | !A & !B & !C | 75.25 | 103.6 | off NM1+NM0+NM2 98%, on NM3+NM4+NM5 2% |
| NAND3xp33_ASAP7_75t_L | 25 C, 0.7 V | highest | A & B & C | 772.2 | 1096 | off NM3+NM5+NM4 99%, on NM1+NM0+NM2 1% |
| NAND3xp33_ASAP7_75t_L | 25 C, 0.77 V | lowest | !A & !B & !C | 87.6 | 113.5 | off NM1+NM0+NM2 99%, on NM3+NM4+NM5 1% |
| NAND3xp33_ASAP7_75t_L | 25 C, 0.77 V | highest | A & B & C | 930.9 | 1197 | off NM3+NM5+NM4 99%, on NM1+NM0+NM2 1% |
| NAND3xp33_ASAP7_75t_L | 125 C, 0.63 V | lowest | !A & !B & !C | 1707 | 2718 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_L | 125 C, 0.63 V | highest | A & B & C | 3.038e+04 | 4.82e+04 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_L | 125 C, 0.7 V | lowest | !A & !B & !C | 1920 | 2751 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_L | 125 C, 0.7 V | highest | A & B & C | 3.6e+04 | 5.147e+04 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_L | 125 C, 0.77 V | lowest | !A & !B & !C | 2141 | 2792 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_L | 125 C, 0.77 V | highest | A & B & C | 4.232e+04 | 5.493e+04 | off NM3+NM5+NM4 100% |
| BUFx8_ASAP7_75t_L | -40 C, 0.63 V | lowest | !A | 64.3 | 102.2 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 63%, off NM0+NM1 30%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 6%, on NM10+NM11 1% |
| BUFx8_ASAP7_75t_L | -40 C, 0.63 V | highest | A | 125 | 197.4 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 91%, off NM10+NM11 5%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 3%, on NM0+NM1 1% |
| BUFx8_ASAP7_75t_L | -40 C, 0.7 V | lowest | !A | 86.5 | 120.6 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 60%, off NM0+NM1 31%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 8%, on NM10+NM11 1% |
| BUFx8_ASAP7_75t_L | -40 C, 0.7 V | highest | A | 172.3 | 241.6 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 92%, off NM10+NM11 5%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 2%, on NM0+NM1 1% |
| BUFx8_ASAP7_75t_L | -40 C, 0.77 V | lowest | !A | 109.8 | 142.3 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 57%, off NM0+NM1 32%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 11% |
| BUFx8_ASAP7_75t_L | -40 C, 0.77 V | highest | A | 224.5 | 289.1 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 93%, off NM10+NM11 5%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 1%, on NM0+NM1 1% |
| BUFx8_ASAP7_75t_L | 25 C, 0.63 V | lowest | A | 2376 | 3792 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 82%, off NM10+NM11 18% |
| BUFx8_ASAP7_75t_L | 25 C, 0.63 V | highest | !A | 2843 | 4543 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 88%, off NM0+NM1 11% |
| BUFx8_ASAP7_75t_L | 25 C, 0.7 V | lowest | A | 2845 | 4060 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 82%, off NM10+NM11 18% |
| BUFx8_ASAP7_75t_L | 25 C, 0.7 V | highest | !A | 3471 | 4958 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 88%, off NM0+NM1 11% |
| BUFx8_ASAP7_75t_L | 25 C, 0.77 V | lowest | A | 3352 | 4349 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 81%, off NM10+NM11 18% |
| BUFx8_ASAP7_75t_L | 25 C, 0.77 V | highest | !A | 4168 | 5410 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 89%, off NM0+NM1 11%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 1% |
| BUFx8_ASAP7_75t_L | 125 C, 0.63 V | lowest | A | 7.394e+04 | 1.175e+05 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 73%, off NM10+NM11 27% |
| BUFx8_ASAP7_75t_L | 125 C, 0.63 V | highest | !A | 1.305e+05 | 2.073e+05 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 93%, off NM0+NM1 7% |
| BUFx8_ASAP7_75t_L | 125 C, 0.7 V | lowest | A | 8.623e+04 | 1.234e+05 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 72%, off NM10+NM11 28% |
| BUFx8_ASAP7_75t_L | 125 C, 0.7 V | highest | !A | 1.544e+05 | 2.21e+05 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 93%, off NM0+NM1 7% |
| BUFx8_ASAP7_75t_L | 125 C, 0.77 V | lowest | A | 9.971e+04 | 1.296e+05 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 72%, off NM10+NM11 28% |
| BUFx8_ASAP7_75t_L | 125 C, 0.77 V | highest | !A | 1.812e+05 | 2.355e+05 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 93%, off NM0+NM1 7% |
| AOI22xp5_ASAP7_75t_L | -40 C, 0.63 V | lowest | A1 & A2 & B2 & B1 | 5.042 | 4.528 | off NM5+NM7+NM4+NM6 60%, on NM2+NM0+NM3+NM1 40% |
| AOI22xp5_ASAP7_75t_L | -40 C, 0.63 V | highest | A1 & !A2 & !B2 & B1 | 30.37 | 46.67 | off NM0+NM2+NM1+NM3 97%, on NM7+NM5+NM4+NM6 3% |
| AOI22xp5_ASAP7_75t_L | -40 C, 0.7 V | lowest | A1 & A2 & B2 & B1 | 7.389 | 4.754 | off NM5+NM7+NM4+NM6 52%, on NM2+NM0+NM3+NM1 48% |
| AOI22xp5_ASAP7_75t_L | -40 C, 0.7 V | highest | A1 & !A2 & !B2 & B1 | 42.38 | 57.46 | off NM0+NM2+NM1+NM3 98%, on NM7+NM5+NM4+NM6 2% |
| AOI22xp5_ASAP7_75t_L | -40 C, 0.77 V | lowest | A1 & A2 & B2 & B1 | 9.838 | 4.912 | on NM2+NM0+NM3+NM1 62%, off NM5+NM7+NM4+NM6 38% |
| AOI22xp5_ASAP7_75t_L | -40 C, 0.77 V | highest | A1 & !A2 & !B2 & B1 | 56.06 | 68.35 | off NM0+NM2+NM1+NM3 99%, on NM7+NM5+NM4+NM6 1% |
| AOI22xp5_ASAP7_75t_L | 25 C, 0.63 V | lowest | !A1 & !A2 & !B2 & !B1 | 196.2 | 312.9 | off NM2+NM0+NM1+NM3 98%, on NM5+NM7+NM4+NM6 2% |
| AOI22xp5_ASAP7_75t_L | 25 C, 0.63 V | highest | !A1 & A2 & B2 & B1 | 632.4 | 1004 | off NM5+NM7+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_L | 25 C, 0.7 V | lowest | !A1 & !A2 & !B2 & !B1 | 229.2 | 327.9 | off NM2+NM0+NM1+NM3 99%, on NM5+NM7+NM4+NM6 1% |
| AOI22xp5_ASAP7_75t_L | 25 C, 0.7 V | highest | !A1 & A2 & B2 & B1 | 772.8 | 1097 | off NM5+NM7+NM4+NM6 99%, on NM2+NM0+NM3+NM1 1% |
| AOI22xp5_ASAP7_75t_L | 25 C, 0.77 V | lowest | !A1 & !A2 & !B2 & !B1 | 264.5 | 343.5 | off NM2+NM0+NM1+NM3 99%, on NM5+NM7+NM4+NM6 1% |
| AOI22xp5_ASAP7_75t_L | 25 C, 0.77 V | highest | !A1 & A2 & B2 & B1 | 931.4 | 1198 | off NM5+NM7+NM4+NM6 99%, on NM2+NM0+NM3+NM1 1% |
| AOI22xp5_ASAP7_75t_L | 125 C, 0.63 V | lowest | !A1 & !A2 & !B2 & !B1 | 5433 | 8624 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_L | 125 C, 0.63 V | highest | !A1 & !A2 & B2 & B1 | 3.032e+04 | 4.811e+04 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_L | 125 C, 0.7 V | lowest | !A1 & !A2 & !B2 & !B1 | 6145 | 8788 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_L | 125 C, 0.7 V | highest | !A1 & !A2 & B2 & B1 | 3.592e+04 | 5.137e+04 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_L | 125 C, 0.77 V | lowest | !A1 & !A2 & !B2 & !B1 | 6891 | 8950 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_L | 125 C, 0.77 V | highest | !A1 & !A2 & B2 & B1 | 4.223e+04 | 5.482e+04 | off NM7+NM5+NM4+NM6 100% |
| XOR2xp5_ASAP7_75t_L | -40 C, 0.63 V | lowest | A & B | 12.78 | 17.47 | off NM8+NM7+NM9 75%, off NM5+NM6 12%, on NM2+NM3+NM4 8%, on NM0+NM1 5% |
| XOR2xp5_ASAP7_75t_L | -40 C, 0.63 V | highest | A & !B | 35.12 | 53.98 | off NM2+NM4+NM3 83%, off NM5+NM6 14%, on NM8+NM7+NM9 3%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_L | -40 C, 0.7 V | lowest | A & B | 17.18 | 19.34 | off NM8+NM7+NM9 72%, off NM5+NM6 11%, on NM2+NM3+NM4 10%, on NM0+NM1 7% |
| XOR2xp5_ASAP7_75t_L | -40 C, 0.7 V | highest | A & !B | 48.44 | 65.54 | off NM2+NM4+NM3 84%, off NM5+NM6 13%, on NM8+NM7+NM9 2%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_L | -40 C, 0.77 V | lowest | A & B | 21.56 | 21.37 | off NM8+NM7+NM9 68%, on NM2+NM3+NM4 14%, on NM0+NM1 9%, off NM5+NM6 9% |
| XOR2xp5_ASAP7_75t_L | -40 C, 0.77 V | highest | A & !B | 63.01 | 78.31 | off NM2+NM4+NM3 86%, off NM5+NM6 12%, on NM0+NM1 2%, on NM8+NM7+NM9 1% |
| XOR2xp5_ASAP7_75t_L | 25 C, 0.63 V | lowest | !A & !B | 644 | 1026 | off NM0+NM1 50%, off NM8+NM7+NM9 49% |
| XOR2xp5_ASAP7_75t_L | 25 C, 0.63 V | highest | !A & B | 799.6 | 1274 | off NM2+NM4+NM3 60%, off NM5+NM6 40% |
| XOR2xp5_ASAP7_75t_L | 25 C, 0.7 V | lowest | !A & !B | 775.5 | 1108 | off NM0+NM1 50%, off NM8+NM7+NM9 50% |
| XOR2xp5_ASAP7_75t_L | 25 C, 0.7 V | highest | !A & B | 961 | 1371 | off NM2+NM4+NM3 60%, off NM5+NM6 40% |
| XOR2xp5_ASAP7_75t_L | 25 C, 0.77 V | lowest | !A & !B | 921.1 | 1195 | off NM8+NM7+NM9 50%, off NM0+NM1 49% |
| XOR2xp5_ASAP7_75t_L | 25 C, 0.77 V | highest | !A & B | 1138 | 1475 | off NM2+NM4+NM3 59%, off NM5+NM6 41% |
| XOR2xp5_ASAP7_75t_L | 125 C, 0.63 V | lowest | !A & !B | 2.412e+04 | 3.835e+04 | off NM8+NM7+NM9 63%, off NM0+NM1 37% |
| XOR2xp5_ASAP7_75t_L | 125 C, 0.63 V | highest | A & B | 3.468e+04 | 5.504e+04 | off NM8+NM7+NM9 84%, off NM5+NM6 16% |
| XOR2xp5_ASAP7_75t_L | 125 C, 0.7 V | lowest | !A & !B | 2.835e+04 | 4.061e+04 | off NM8+NM7+NM9 63%, off NM0+NM1 37% |
| XOR2xp5_ASAP7_75t_L | 125 C, 0.7 V | highest | A & B | 4.077e+04 | 5.83e+04 | off NM8+NM7+NM9 84%, off NM5+NM6 16% |
| XOR2xp5_ASAP7_75t_L | 125 C, 0.77 V | lowest | !A & !B | 3.306e+04 | 4.299e+04 | off NM8+NM7+NM9 64%, off NM0+NM1 36% |
| XOR2xp5_ASAP7_75t_L | 125 C, 0.77 V | highest | A & B | 4.756e+04 | 6.175e+04 | off NM8+NM7+NM9 85%, off NM5+NM6 15% |
| MAJIxp5_ASAP7_75t_L | -40 C, 0.63 V | lowest | B & C & A | 6.353 | 5.869 | off NM5+NM9+NM7+NM6+NM8 61%, on NM0+NM4+NM2+NM1+NM3 39% |
| MAJIxp5_ASAP7_75t_L | -40 C, 0.63 V | highest | !B & !C & A | 36.43 | 57.79 | off NM4+NM0+NM2+NM3+NM1 95%, on NM9+NM5+NM7+NM6+NM8 5% |
| MAJIxp5_ASAP7_75t_L | -40 C, 0.7 V | lowest | B & C & A | 9.142 | 6.001 | off NM5+NM9+NM7+NM6+NM8 51%, on NM0+NM4+NM2+NM1+NM3 49% |
| MAJIxp5_ASAP7_75t_L | -40 C, 0.7 V | highest | !B & !C & A | 50.64 | 71.51 | off NM4+NM0+NM2+NM3+NM1 97%, on NM9+NM5+NM7+NM6+NM8 3% |
| MAJIxp5_ASAP7_75t_L | -40 C, 0.77 V | lowest | B & C & A | 12.51 | 6.493 | on NM0+NM4+NM2+NM1+NM3 61%, off NM5+NM9+NM7+NM6+NM8 39% |
| MAJIxp5_ASAP7_75t_L | -40 C, 0.77 V | highest | !B & !C & A | 66.65 | 86.77 | off NM4+NM0+NM2+NM3+NM1 98%, on NM9+NM5+NM7+NM6+NM8 2% |
| MAJIxp5_ASAP7_75t_L | 25 C, 0.63 V | lowest | !B & !C & !A | 237.1 | 378.2 | off NM4+NM0+NM2+NM3+NM1 98%, on NM5+NM9+NM7+NM6+NM8 2% |
| MAJIxp5_ASAP7_75t_L | 25 C, 0.63 V | highest | B & C & !A | 701.6 | 1117 | off NM5+NM9+NM7+NM6+NM8 99%, on NM0+NM4+NM2+NM1+NM3 1% |
| MAJIxp5_ASAP7_75t_L | 25 C, 0.7 V | lowest | !B & !C & !A | 277.2 | 396.3 | off NM4+NM0+NM2+NM3+NM1 99%, on NM5+NM9+NM7+NM6+NM8 1% |
| MAJIxp5_ASAP7_75t_L | 25 C, 0.7 V | highest | B & C & !A | 852.4 | 1208 | off NM5+NM9+NM7+NM6+NM8 99%, on NM0+NM4+NM2+NM1+NM3 1% |
| MAJIxp5_ASAP7_75t_L | 25 C, 0.77 V | lowest | !B & !C & !A | 319.7 | 415.1 | off NM4+NM0+NM2+NM3+NM1 99%, on NM5+NM9+NM7+NM6+NM8 1% |
| MAJIxp5_ASAP7_75t_L | 25 C, 0.77 V | highest | B & C & !A | 1017 | 1306 | off NM5+NM9+NM7+NM6+NM8 99%, on NM0+NM4+NM2+NM1+NM3 1% |
| MAJIxp5_ASAP7_75t_L | 125 C, 0.63 V | lowest | !B & !C & !A | 6583 | 1.045e+04 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_L | 125 C, 0.63 V | highest | B & C & !A | 3.468e+04 | 5.504e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_L | 125 C, 0.7 V | lowest | !B & !C & !A | 7476 | 1.069e+04 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_L | 125 C, 0.7 V | highest | B & C & !A | 4.077e+04 | 5.83e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_L | 125 C, 0.77 V | lowest | !B & !C & !A | 8417 | 1.093e+04 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_L | 125 C, 0.77 V | highest | B & C & !A | 4.756e+04 | 6.174e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| FAx1_ASAP7_75t_L | -40 C, 0.63 V | lowest | A & B & CI | 24.54 | 29.89 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 62%, off NM13+NM15+NM12+NM16+NM14 16%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 12%, on NM3+NM1+NM0+NM4+NM2 10% |
| FAx1_ASAP7_75t_L | -40 C, 0.63 V | highest | !A & !B & !CI | 70.89 | 122.7 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 64%, off NM3+NM1+NM2+NM0+NM4 29%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 4%, on NM15+NM13+NM12+NM16+NM14 3% |
| FAx1_ASAP7_75t_L | -40 C, 0.7 V | lowest | A & B & CI | 34.03 | 32.75 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 56%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 16%, off NM13+NM15+NM12+NM16+NM14 15%, on NM3+NM1+NM0+NM4+NM2 13% |
| FAx1_ASAP7_75t_L | -40 C, 0.7 V | highest | !A & !B & !CI | 98.56 | 135.7 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 65%, off NM3+NM1+NM2+NM0+NM4 31%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 2%, on NM15+NM13+NM12+NM16+NM14 2% |
| FAx1_ASAP7_75t_L | -40 C, 0.77 V | lowest | A & B & CI | 44.68 | 35.88 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 51%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 20%, on NM3+NM1+NM0+NM4+NM2 17%, off NM13+NM15+NM12+NM16+NM14 12% |
| FAx1_ASAP7_75t_L | -40 C, 0.77 V | highest | !A & !B & !CI | 130 | 170.4 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 66%, off NM3+NM1+NM2+NM0+NM4 31%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 1%, on NM15+NM13+NM12+NM16+NM14 1% |
| FAx1_ASAP7_75t_L | 25 C, 0.63 V | lowest | !A & !B & !CI | 1004 | 1608 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_L | 25 C, 0.63 V | highest | A & B & CI | 1226 | 1925 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 78%, off NM13+NM15+NM12+NM16+NM14 22% |
| FAx1_ASAP7_75t_L | 25 C, 0.7 V | lowest | !A & !B & !CI | 1189 | 1705 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_L | 25 C, 0.7 V | highest | A & B & CI | 1469 | 2070 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 78%, off NM13+NM15+NM12+NM16+NM14 21%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 1%, on NM3+NM1+NM0+NM4+NM2 1% |
| FAx1_ASAP7_75t_L | 25 C, 0.77 V | lowest | !A & !B & !CI | 1387 | 1806 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_L | 25 C, 0.77 V | highest | A & B & CI | 1747 | 2224 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 79%, off NM13+NM15+NM12+NM16+NM14 20%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 1%, on NM3+NM1+NM0+NM4+NM2 1% |
| FAx1_ASAP7_75t_L | 125 C, 0.63 V | lowest | !A & !B & !CI | 2.77e+04 | 4.397e+04 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 24% |
| FAx1_ASAP7_75t_L | 125 C, 0.63 V | highest | A & B & CI | 6.056e+04 | 9.61e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 23% |
| FAx1_ASAP7_75t_L | 125 C, 0.7 V | lowest | !A & !B & !CI | 3.189e+04 | 4.56e+04 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_L | 125 C, 0.7 V | highest | A & B & CI | 7.093e+04 | 1.014e+05 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 23% |
| FAx1_ASAP7_75t_L | 125 C, 0.77 V | lowest | !A & !B & !CI | 3.639e+04 | 4.728e+04 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_L | 125 C, 0.77 V | highest | A & B & CI | 8.242e+04 | 1.07e+05 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 78%, off NM13+NM15+NM12+NM16+NM14 22% |
| INVx1_ASAP7_75t_L | -40 C, 0.63 V | lowest | A | 5.606 | 8.049 | off NM1 91%, on NM0 9% |
| INVx1_ASAP7_75t_L | -40 C, 0.63 V | highest | !A | 14.69 | 23.37 | off NM0 97%, on NM1 3% |
| INVx1_ASAP7_75t_L | -40 C, 0.7 V | lowest | A | 7.511 | 9.01 | off NM1 88%, on NM0 12% |
| INVx1_ASAP7_75t_L | -40 C, 0.7 V | highest | !A | 20.32 | 28.66 | off NM0 98%, on NM1 2% |
| INVx1_ASAP7_75t_L | -40 C, 0.77 V | lowest | A | 9.307 | 10.08 | off NM1 84%, on NM0 16% |
| INVx1_ASAP7_75t_L | -40 C, 0.77 V | highest | !A | 26.52 | 34.42 | off NM0 99%, on NM1 1% |
| INVx1_ASAP7_75t_L | 25 C, 0.63 V | lowest | !A | 244.6 | 390.4 | off NM0 100% |
| INVx1_ASAP7_75t_L | 25 C, 0.63 V | highest | A | 316.1 | 501.3 | off NM1 100% |
| INVx1_ASAP7_75t_L | 25 C, 0.7 V | lowest | !A | 291.4 | 416.1 | off NM0 100% |
| INVx1_ASAP7_75t_L | 25 C, 0.7 V | highest | A | 385.3 | 547.9 | off NM1 100% |
| INVx1_ASAP7_75t_L | 25 C, 0.77 V | lowest | !A | 341.6 | 443.7 | off NM0 100% |
| INVx1_ASAP7_75t_L | 25 C, 0.77 V | highest | A | 464.2 | 598.7 | off NM1 99%, on NM0 1% |
| INVx1_ASAP7_75t_L | 125 C, 0.63 V | lowest | !A | 6711 | 1.065e+04 | off NM0 100% |
| INVx1_ASAP7_75t_L | 125 C, 0.63 V | highest | A | 1.519e+04 | 2.411e+04 | off NM1 100% |
| INVx1_ASAP7_75t_L | 125 C, 0.7 V | lowest | !A | 7779 | 1.112e+04 | off NM0 100% |
| INVx1_ASAP7_75t_L | 125 C, 0.7 V | highest | A | 1.8e+04 | 2.574e+04 | off NM1 100% |
| INVx1_ASAP7_75t_L | 125 C, 0.77 V | lowest | !A | 8938 | 1.161e+04 | off NM0 100% |
| INVx1_ASAP7_75t_L | 125 C, 0.77 V | highest | A | 2.116e+04 | 2.747e+04 | off NM1 100% |
| NAND2xp5_ASAP7_75t_L | -40 C, 0.63 V | lowest | A & B | 7.799 | 10.73 | off NM3+NM2 87%, on NM0+NM1 13% |
| NAND2xp5_ASAP7_75t_L | -40 C, 0.63 V | highest | A & !B | 15.05 | 23.26 | off NM0+NM1 98%, on NM2+NM3 2% |
| NAND2xp5_ASAP7_75t_L | -40 C, 0.7 V | lowest | A & B | 10.56 | 12.01 | off NM3+NM2 83%, on NM0+NM1 17% |
| NAND2xp5_ASAP7_75t_L | -40 C, 0.7 V | highest | A & !B | 21.08 | 28.73 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_L | -40 C, 0.77 V | lowest | A & B | 13.42 | 13.44 | off NM3+NM2 77%, on NM0+NM1 23% |
| NAND2xp5_ASAP7_75t_L | -40 C, 0.77 V | highest | A & !B | 27.93 | 34.27 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_L | 25 C, 0.63 V | lowest | !A & !B | 97.74 | 155.5 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_L | 25 C, 0.63 V | highest | A & B | 421.7 | 668.4 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_L | 25 C, 0.7 V | lowest | !A & !B | 114.2 | 163 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_L | 25 C, 0.7 V | highest | A & B | 514.8 | 730.6 | off NM3+NM2 99%, on NM0+NM1 1% |
| NAND2xp5_ASAP7_75t_L | 25 C, 0.77 V | lowest | !A & !B | 131.9 | 171.2 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_L | 25 C, 0.77 V | highest | A & B | 620.7 | 798.3 | off NM3+NM2 99%, on NM0+NM1 1% |
| NAND2xp5_ASAP7_75t_L | 125 C, 0.63 V | lowest | !A & !B | 2716 | 4311 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_L | 125 C, 0.63 V | highest | A & B | 2.025e+04 | 3.214e+04 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_L | 125 C, 0.7 V | lowest | !A & !B | 3072 | 4393 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_L | 125 C, 0.7 V | highest | A & B | 2.4e+04 | 3.432e+04 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_L | 125 C, 0.77 V | lowest | !A & !B | 3445 | 4474 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_L | 125 C, 0.77 V | highest | A & B | 2.821e+04 | 3.663e+04 | off NM3+NM2 100% |
| NOR2xp33_ASAP7_75t_L | -40 C, 0.63 V | lowest | A & B | 1.296 | 1.583 | off NM2+NM3 74%, on NM0+NM1 26% |
| NOR2xp33_ASAP7_75t_L | -40 C, 0.63 V | highest | !A & !B | 10.09 | 16.62 | off NM0+NM1 94%, on NM2+NM3 6% |
| NOR2xp33_ASAP7_75t_L | -40 C, 0.7 V | lowest | A & B | 1.83 | 1.603 | off NM2+NM3 67%, on NM0+NM1 33% |
| NOR2xp33_ASAP7_75t_L | -40 C, 0.7 V | highest | !A & !B | 13.83 | 19.86 | off NM0+NM1 96%, on NM2+NM3 4% |
| NOR2xp33_ASAP7_75t_L | -40 C, 0.77 V | lowest | A & B | 2.272 | 1.666 | off NM2+NM3 56%, on NM0+NM1 44% |
| NOR2xp33_ASAP7_75t_L | -40 C, 0.77 V | highest | !A & !B | 17.89 | 23.28 | off NM0+NM1 98%, on NM2+NM3 2% |
| NOR2xp33_ASAP7_75t_L | 25 C, 0.63 V | lowest | A & B | 70.19 | 110.3 | off NM2+NM3 99%, on NM0+NM1 1% |
| NOR2xp33_ASAP7_75t_L | 25 C, 0.63 V | highest | !A & B | 211.2 | 335.1 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 25 C, 0.7 V | lowest | A & B | 80.67 | 113.6 | off NM2+NM3 99%, on NM0+NM1 1% |
| NOR2xp33_ASAP7_75t_L | 25 C, 0.7 V | highest | !A & B | 256.8 | 365.9 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 25 C, 0.77 V | lowest | A & B | 91.7 | 116.6 | off NM2+NM3 98%, on NM0+NM1 2% |
| NOR2xp33_ASAP7_75t_L | 25 C, 0.77 V | highest | !A & B | 308.9 | 399.7 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 125 C, 0.63 V | lowest | A & B | 3810 | 6045 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 125 C, 0.63 V | highest | !A & B | 1.01e+04 | 1.604e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 125 C, 0.7 V | lowest | A & B | 4332 | 6194 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 125 C, 0.7 V | highest | !A & B | 1.197e+04 | 1.712e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 125 C, 0.77 V | lowest | A & B | 4885 | 6339 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 125 C, 0.77 V | highest | !A & B | 1.407e+04 | 1.828e+04 | off NM2+NM3 100% |
| NAND3xp33_ASAP7_75t_SL | -40 C, 0.63 V | lowest | !A & !B & !C | 36.61 | 55.98 | off NM1+NM0+NM2 97%, on NM3+NM4+NM5 3% |
| NAND3xp33_ASAP7_75t_SL | -40 C, 0.63 V | highest | A & B & C | 207.5 | 326 | off NM3+NM5+NM4 99%, on NM1+NM0+NM2 1% |
| NAND3xp33_ASAP7_75t_SL | -40 C, 0.7 V | lowest | !A & !B & !C | 44.41 | 63.13 | off NM1+NM0+NM2 98%, on NM3+NM4+NM5 2% |
| NAND3xp33_ASAP7_75t_SL | -40 C, 0.7 V | highest | A & B & C | 262.7 | 365.1 | off NM3+NM5+NM4 99%, on NM1+NM0+NM2 1% |
| NAND3xp33_ASAP7_75t_SL | -40 C, 0.77 V | lowest | !A & !B & !C | 52.27 | 73.57 | off NM1+NM0+NM2 98%, on NM3+NM4+NM5 2% |
| NAND3xp33_ASAP7_75t_SL | -40 C, 0.77 V | highest | A & B & C | 320.9 | 408.6 | off NM3+NM5+NM4 98%, on NM1+NM0+NM2 2% |
| NAND3xp33_ASAP7_75t_SL | 25 C, 0.63 V | lowest | !A & !B & !C | 589.6 | 933.4 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_SL | 25 C, 0.63 V | highest | A & B & C | 6642 | 1.054e+04 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_SL | 25 C, 0.7 V | lowest | !A & !B & !C | 666.1 | 951.8 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_SL | 25 C, 0.7 V | highest | A & B & C | 8069 | 1.151e+04 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_SL | 25 C, 0.77 V | lowest | !A & !B & !C | 746.1 | 971.2 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_SL | 25 C, 0.77 V | highest | A & B & C | 9717 | 1.258e+04 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_SL | 125 C, 0.63 V | lowest | !A & !B & !C | 1e+04 | 1.588e+04 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_SL | 125 C, 0.63 V | highest | A & B & C | 1.669e+05 | 2.645e+05 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_SL | 125 C, 0.7 V | lowest | !A & !B & !C | 1.12e+04 | 1.606e+04 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_SL | 125 C, 0.7 V | highest | A & B & C | 1.965e+05 | 2.813e+05 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_SL | 125 C, 0.77 V | lowest | !A & !B & !C | 1.25e+04 | 1.623e+04 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_SL | 125 C, 0.77 V | highest | A & B & C | 2.305e+05 | 2.989e+05 | off NM3+NM5+NM4 100% |
| BUFx8_ASAP7_75t_SL | -40 C, 0.63 V | lowest | !A | 1015 | 1611 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 81%, off NM0+NM1 18%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 1% |
| BUFx8_ASAP7_75t_SL | -40 C, 0.63 V | highest | A | 1264 | 2006 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 89%, off NM10+NM11 11% |
| BUFx8_ASAP7_75t_SL | -40 C, 0.7 V | lowest | !A | 1274 | 1797 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 81%, off NM0+NM1 18%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 1% |
| BUFx8_ASAP7_75t_SL | -40 C, 0.7 V | highest | A | 1542 | 2176 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 88%, off NM10+NM11 11% |
| BUFx8_ASAP7_75t_SL | -40 C, 0.77 V | lowest | !A | 1543 | 2004 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 82%, off NM0+NM1 17%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 1% |
| BUFx8_ASAP7_75t_SL | -40 C, 0.77 V | highest | A | 1821 | 2361 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 88%, off NM10+NM11 12% |
| BUFx8_ASAP7_75t_SL | 25 C, 0.63 V | lowest | A | 2.413e+04 | 3.831e+04 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 82%, off NM10+NM11 18% |
| BUFx8_ASAP7_75t_SL | 25 C, 0.63 V | highest | !A | 2.984e+04 | 4.741e+04 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 89%, off NM0+NM1 11% |
| BUFx8_ASAP7_75t_SL | 25 C, 0.7 V | lowest | A | 2.845e+04 | 4.065e+04 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 81%, off NM10+NM11 19% |
| BUFx8_ASAP7_75t_SL | 25 C, 0.7 V | highest | !A | 3.611e+04 | 5.16e+04 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 89%, off NM0+NM1 11% |
| BUFx8_ASAP7_75t_SL | 25 C, 0.77 V | lowest | A | 3.326e+04 | 4.311e+04 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 81%, off NM10+NM11 19% |
| BUFx8_ASAP7_75t_SL | 25 C, 0.77 V | highest | !A | 4.332e+04 | 5.614e+04 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 90%, off NM0+NM1 10% |
| BUFx8_ASAP7_75t_SL | 125 C, 0.63 V | lowest | A | 4.219e+05 | 6.733e+05 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 74%, off NM10+NM11 26% |
| BUFx8_ASAP7_75t_SL | 125 C, 0.63 V | highest | !A | 7.193e+05 | 1.146e+06 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 93%, off NM0+NM1 7% |
| BUFx8_ASAP7_75t_SL | 125 C, 0.7 V | lowest | A | 4.894e+05 | 7.051e+05 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 73%, off NM10+NM11 27% |
| BUFx8_ASAP7_75t_SL | 125 C, 0.7 V | highest | !A | 8.458e+05 | 1.217e+06 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 93%, off NM0+NM1 7% |
| BUFx8_ASAP7_75t_SL | 125 C, 0.77 V | lowest | A | 5.651e+05 | 7.379e+05 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 73%, off NM10+NM11 27% |
| BUFx8_ASAP7_75t_SL | 125 C, 0.77 V | highest | !A | 9.906e+05 | 1.291e+06 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 93%, off NM0+NM1 7% |
| AOI22xp5_ASAP7_75t_SL | -40 C, 0.63 V | lowest | A1 & A2 & B2 & B1 | 61.61 | 93.38 | off NM5+NM7+NM4+NM6 96%, on NM2+NM0+NM3+NM1 4% |
| AOI22xp5_ASAP7_75t_SL | -40 C, 0.63 V | highest | A1 & !A2 & !B2 & B1 | 283 | 447 | off NM0+NM2+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | -40 C, 0.7 V | lowest | A1 & A2 & B2 & B1 | 72.35 | 96.35 | off NM5+NM7+NM4+NM6 93%, on NM2+NM0+NM3+NM1 7% |
| AOI22xp5_ASAP7_75t_SL | -40 C, 0.7 V | highest | A1 & !A2 & !B2 & B1 | 344.4 | 483.4 | off NM0+NM2+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | -40 C, 0.77 V | lowest | A1 & A2 & B2 & B1 | 84.67 | 98.96 | off NM5+NM7+NM4+NM6 90%, on NM2+NM0+NM3+NM1 10% |
| AOI22xp5_ASAP7_75t_SL | -40 C, 0.77 V | highest | A1 & !A2 & !B2 & B1 | 406.1 | 522 | off NM0+NM2+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 25 C, 0.63 V | lowest | !A1 & !A2 & !B2 & !B1 | 1895 | 3008 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 25 C, 0.63 V | highest | !A1 & !A2 & B2 & B1 | 6639 | 1.054e+04 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_SL | 25 C, 0.7 V | lowest | !A1 & !A2 & !B2 & !B1 | 2154 | 3076 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 25 C, 0.7 V | highest | !A1 & !A2 & B2 & B1 | 8065 | 1.151e+04 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_SL | 25 C, 0.77 V | lowest | !A1 & !A2 & !B2 & !B1 | 2426 | 3144 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 25 C, 0.77 V | highest | !A1 & !A2 & B2 & B1 | 9709 | 1.257e+04 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_SL | 125 C, 0.63 V | lowest | !A1 & !A2 & !B2 & !B1 | 3.179e+04 | 5.046e+04 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 125 C, 0.63 V | highest | !A1 & !A2 & B2 & B1 | 1.652e+05 | 2.62e+05 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_SL | 125 C, 0.7 V | lowest | !A1 & !A2 & !B2 & !B1 | 3.583e+04 | 5.134e+04 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 125 C, 0.7 V | highest | !A1 & !A2 & B2 & B1 | 1.946e+05 | 2.787e+05 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_SL | 125 C, 0.77 V | lowest | !A1 & !A2 & !B2 & !B1 | 4.02e+04 | 5.221e+04 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 125 C, 0.77 V | highest | !A1 & !A2 & B2 & B1 | 2.283e+05 | 2.962e+05 | off NM7+NM5+NM4+NM6 100% |
| XOR2xp5_ASAP7_75t_SL | -40 C, 0.63 V | lowest | A & B | 225.7 | 354.5 | off NM8+NM7+NM9 86%, off NM5+NM6 13%, on NM2+NM3+NM4 1% |
| XOR2xp5_ASAP7_75t_SL | -40 C, 0.63 V | highest | !A & B | 382 | 605.6 | off NM2+NM4+NM3 73%, off NM5+NM6 27% |
| XOR2xp5_ASAP7_75t_SL | -40 C, 0.7 V | lowest | A & B | 282.5 | 391.8 | off NM8+NM7+NM9 86%, off NM5+NM6 12%, on NM2+NM3+NM4 1%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_SL | -40 C, 0.7 V | highest | !A & B | 468.5 | 660.3 | off NM2+NM4+NM3 72%, off NM5+NM6 28% |
| XOR2xp5_ASAP7_75t_SL | -40 C, 0.77 V | lowest | A & B | 340.5 | 433 | off NM8+NM7+NM9 87%, off NM5+NM6 11%, on NM2+NM3+NM4 1%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_SL | -40 C, 0.77 V | highest | !A & B | 555.9 | 720.1 | off NM2+NM4+NM3 71%, off NM5+NM6 28% |
| XOR2xp5_ASAP7_75t_SL | 25 C, 0.63 V | lowest | !A & !B | 6605 | 1.049e+04 | off NM8+NM7+NM9 50%, off NM0+NM1 50% |
| XOR2xp5_ASAP7_75t_SL | 25 C, 0.63 V | highest | !A & B | 8198 | 1.302e+04 | off NM2+NM4+NM3 59%, off NM5+NM6 40% |
| XOR2xp5_ASAP7_75t_SL | 25 C, 0.7 V | lowest | !A & !B | 7881 | 1.126e+04 | off NM8+NM7+NM9 51%, off NM0+NM1 49% |
| XOR2xp5_ASAP7_75t_SL | 25 C, 0.7 V | highest | !A & B | 9745 | 1.392e+04 | off NM2+NM4+NM3 59%, off NM5+NM6 41% |
| XOR2xp5_ASAP7_75t_SL | 25 C, 0.77 V | lowest | !A & !B | 9321 | 1.208e+04 | off NM8+NM7+NM9 52%, off NM0+NM1 48% |
| XOR2xp5_ASAP7_75t_SL | 25 C, 0.77 V | highest | !A & B | 1.148e+04 | 1.488e+04 | off NM2+NM4+NM3 58%, off NM5+NM6 42% |
| XOR2xp5_ASAP7_75t_SL | 125 C, 0.63 V | lowest | !A & !B | 1.348e+05 | 2.155e+05 | off NM8+NM7+NM9 62%, off NM0+NM1 38% |
| XOR2xp5_ASAP7_75t_SL | 125 C, 0.63 V | highest | A & B | 1.914e+05 | 3.037e+05 | off NM8+NM7+NM9 83%, off NM5+NM6 17% |
| XOR2xp5_ASAP7_75t_SL | 125 C, 0.7 V | lowest | !A & !B | 1.575e+05 | 2.273e+05 | off NM8+NM7+NM9 62%, off NM0+NM1 38% |
| XOR2xp5_ASAP7_75t_SL | 125 C, 0.7 V | highest | A & B | 2.238e+05 | 3.206e+05 | off NM8+NM7+NM9 84%, off NM5+NM6 16% |
| XOR2xp5_ASAP7_75t_SL | 125 C, 0.77 V | lowest | !A & !B | 1.833e+05 | 2.396e+05 | off NM8+NM7+NM9 63%, off NM0+NM1 37% |
| XOR2xp5_ASAP7_75t_SL | 125 C, 0.77 V | highest | A & B | 2.606e+05 | 3.384e+05 | off NM8+NM7+NM9 84%, off NM5+NM6 16% |
| MAJIxp5_ASAP7_75t_SL | -40 C, 0.63 V | lowest | B & C & A | 78.86 | 119.6 | off NM5+NM9+NM7+NM6+NM8 96%, on NM0+NM4+NM2+NM1+NM3 4% |
| MAJIxp5_ASAP7_75t_SL | -40 C, 0.63 V | highest | !B & !C & A | 327 | 518.8 | off NM4+NM0+NM2+NM3+NM1 99%, on NM9+NM5+NM7+NM6+NM8 1% |
| MAJIxp5_ASAP7_75t_SL | -40 C, 0.7 V | lowest | B & C & A | 94.81 | 124.6 | off NM5+NM9+NM7+NM6+NM8 94%, on NM0+NM4+NM2+NM1+NM3 6% |
| MAJIxp5_ASAP7_75t_SL | -40 C, 0.7 V | highest | !B & !C & A | 395.6 | 559.2 | off NM4+NM0+NM2+NM3+NM1 99%, on NM9+NM5+NM7+NM6+NM8 1% |
| MAJIxp5_ASAP7_75t_SL | -40 C, 0.77 V | lowest | B & C & A | 110.1 | 129.6 | off NM5+NM9+NM7+NM6+NM8 91%, on NM0+NM4+NM2+NM1+NM3 9% |
| MAJIxp5_ASAP7_75t_SL | -40 C, 0.77 V | highest | !B & !C & A | 463.7 | 602.3 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 25 C, 0.63 V | lowest | !B & !C & !A | 2315 | 3676 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 25 C, 0.63 V | highest | B & C & !A | 7402 | 1.175e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_SL | 25 C, 0.7 V | lowest | !B & !C & !A | 2644 | 3777 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 25 C, 0.7 V | highest | B & C & !A | 8900 | 1.27e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_SL | 25 C, 0.77 V | lowest | !B & !C & !A | 2992 | 3878 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 25 C, 0.77 V | highest | B & C & !A | 1.061e+04 | 1.373e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_SL | 125 C, 0.63 V | lowest | !B & !C & !A | 3.846e+04 | 6.104e+04 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 125 C, 0.63 V | highest | B & C & !A | 1.914e+05 | 3.037e+05 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_SL | 125 C, 0.7 V | lowest | !B & !C & !A | 4.352e+04 | 6.235e+04 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 125 C, 0.7 V | highest | B & C & !A | 2.238e+05 | 3.206e+05 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_SL | 125 C, 0.77 V | lowest | !B & !C & !A | 4.901e+04 | 6.365e+04 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 125 C, 0.77 V | highest | B & C & !A | 2.606e+05 | 3.383e+05 | off NM5+NM9+NM7+NM6+NM8 100% |
| FAx1_ASAP7_75t_SL | -40 C, 0.63 V | lowest | A & B & CI | 388 | 602.9 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 79%, off NM13+NM15+NM12+NM16+NM14 19%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 1%, on NM3+NM1+NM0+NM4+NM2 1% |
| FAx1_ASAP7_75t_SL | -40 C, 0.63 V | highest | !A & !B & !CI | 575.6 | 911 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 23%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 1%, on NM15+NM13+NM12+NM16+NM14 1% |
| FAx1_ASAP7_75t_SL | -40 C, 0.7 V | lowest | A & B & CI | 483.6 | 662.3 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 79%, off NM13+NM15+NM12+NM16+NM14 18%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 1%, on NM3+NM1+NM0+NM4+NM2 1% |
| FAx1_ASAP7_75t_SL | -40 C, 0.7 V | highest | !A & !B & !CI | 695 | 981.5 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_SL | -40 C, 0.77 V | lowest | A & B & CI | 582.6 | 726.7 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 79%, off NM13+NM15+NM12+NM16+NM14 17%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 2%, on NM3+NM1+NM0+NM4+NM2 2% |
| FAx1_ASAP7_75t_SL | -40 C, 0.77 V | highest | !A & !B & !CI | 813.4 | 1055 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 22% |
| FAx1_ASAP7_75t_SL | 25 C, 0.63 V | lowest | !A & !B & !CI | 1.004e+04 | 1.595e+04 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_SL | 25 C, 0.63 V | highest | A & B & CI | 1.278e+04 | 2.027e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 78%, off NM13+NM15+NM12+NM16+NM14 22% |
| FAx1_ASAP7_75t_SL | 25 C, 0.7 V | lowest | !A & !B & !CI | 1.167e+04 | 1.666e+04 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_SL | 25 C, 0.7 V | highest | A & B & CI | 1.528e+04 | 2.179e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 79%, off NM13+NM15+NM12+NM16+NM14 21% |
| FAx1_ASAP7_75t_SL | 25 C, 0.77 V | lowest | !A & !B & !CI | 1.343e+04 | 1.742e+04 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 78%, off NM3+NM1+NM2+NM0+NM4 22% |
| FAx1_ASAP7_75t_SL | 25 C, 0.77 V | highest | A & B & CI | 1.812e+04 | 2.342e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 80%, off NM13+NM15+NM12+NM16+NM14 20% |
| FAx1_ASAP7_75t_SL | 125 C, 0.63 V | lowest | !A & !B & !CI | 1.61e+05 | 2.555e+05 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 24% |
| FAx1_ASAP7_75t_SL | 125 C, 0.63 V | highest | A & B & CI | 3.349e+05 | 5.313e+05 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 23% |
| FAx1_ASAP7_75t_SL | 125 C, 0.7 V | lowest | !A & !B & !CI | 1.846e+05 | 2.644e+05 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 24% |
| FAx1_ASAP7_75t_SL | 125 C, 0.7 V | highest | A & B & CI | 3.901e+05 | 5.588e+05 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 23% |
| FAx1_ASAP7_75t_SL | 125 C, 0.77 V | lowest | !A & !B & !CI | 2.106e+05 | 2.734e+05 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_SL | 125 C, 0.77 V | highest | A & B & CI | 4.527e+05 | 5.876e+05 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 23% |
| INVx1_ASAP7_75t_SL | -40 C, 0.63 V | lowest | A | 103.4 | 163 | off NM1 99%, on NM0 1% |
| INVx1_ASAP7_75t_SL | -40 C, 0.63 V | highest | !A | 140.8 | 223.4 | off NM0 100% |
| INVx1_ASAP7_75t_SL | -40 C, 0.7 V | lowest | A | 130.8 | 182.5 | off NM1 99%, on NM0 1% |
| INVx1_ASAP7_75t_SL | -40 C, 0.7 V | highest | !A | 171 | 241.5 | off NM0 100% |
| INVx1_ASAP7_75t_SL | -40 C, 0.77 V | lowest | A | 159.4 | 204.3 | off NM1 99%, on NM0 1% |
| INVx1_ASAP7_75t_SL | -40 C, 0.77 V | highest | !A | 201 | 261 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 25 C, 0.63 V | lowest | !A | 2462 | 3910 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 25 C, 0.63 V | highest | A | 3320 | 5270 | off NM1 100% |
| INVx1_ASAP7_75t_SL | 25 C, 0.7 V | lowest | !A | 2884 | 4120 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 25 C, 0.7 V | highest | A | 4034 | 5758 | off NM1 100% |
| INVx1_ASAP7_75t_SL | 25 C, 0.77 V | lowest | !A | 3348 | 4339 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 25 C, 0.77 V | highest | A | 4857 | 6288 | off NM1 100% |
| INVx1_ASAP7_75t_SL | 125 C, 0.63 V | lowest | !A | 3.884e+04 | 6.163e+04 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 125 C, 0.63 V | highest | A | 8.344e+04 | 1.324e+05 | off NM1 100% |
| INVx1_ASAP7_75t_SL | 125 C, 0.7 V | lowest | !A | 4.48e+04 | 6.418e+04 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 125 C, 0.7 V | highest | A | 9.825e+04 | 1.408e+05 | off NM1 100% |
| INVx1_ASAP7_75t_SL | 125 C, 0.77 V | lowest | !A | 5.143e+04 | 6.679e+04 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 125 C, 0.77 V | highest | A | 1.153e+05 | 1.496e+05 | off NM1 100% |
| NAND2xp5_ASAP7_75t_SL | -40 C, 0.63 V | lowest | !A & !B | 54.85 | 87.25 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_SL | -40 C, 0.63 V | highest | A & !B | 141.3 | 223.1 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | -40 C, 0.7 V | lowest | !A & !B | 65.75 | 93.01 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_SL | -40 C, 0.7 V | highest | A & B | 175.1 | 243.4 | off NM3+NM2 99%, on NM0+NM1 1% |
| NAND2xp5_ASAP7_75t_SL | -40 C, 0.77 V | lowest | !A & !B | 76.41 | 99.23 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_SL | -40 C, 0.77 V | highest | A & B | 213.9 | 272.4 | off NM3+NM2 98%, on NM0+NM1 2% |
| NAND2xp5_ASAP7_75t_SL | 25 C, 0.63 V | lowest | !A & !B | 946.9 | 1503 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | 25 C, 0.63 V | highest | A & B | 4428 | 7027 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_SL | 25 C, 0.7 V | lowest | !A & !B | 1076 | 1538 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | 25 C, 0.7 V | highest | A & B | 5380 | 7677 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_SL | 25 C, 0.77 V | lowest | !A & !B | 1213 | 1572 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | 25 C, 0.77 V | highest | A & B | 6478 | 8384 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_SL | 125 C, 0.63 V | lowest | !A & !B | 1.589e+04 | 2.523e+04 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | 125 C, 0.63 V | highest | A & B | 1.113e+05 | 1.765e+05 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_SL | 125 C, 0.7 V | lowest | !A & !B | 1.791e+04 | 2.567e+04 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | 125 C, 0.7 V | highest | A & B | 1.31e+05 | 1.877e+05 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_SL | 125 C, 0.77 V | lowest | !A & !B | 2.01e+04 | 2.61e+04 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | 125 C, 0.77 V | highest | A & B | 1.537e+05 | 1.994e+05 | off NM3+NM2 100% |
| NOR2xp33_ASAP7_75t_SL | -40 C, 0.63 V | lowest | A & B | 20.14 | 31.16 | off NM2+NM3 98%, on NM0+NM1 2% |
| NOR2xp33_ASAP7_75t_SL | -40 C, 0.63 V | highest | !A & !B | 94.26 | 149.8 | off NM0+NM1 99%, on NM2+NM3 1% |
| NOR2xp33_ASAP7_75t_SL | -40 C, 0.7 V | lowest | A & B | 23.67 | 32.12 | off NM2+NM3 97%, on NM0+NM1 3% |
| NOR2xp33_ASAP7_75t_SL | -40 C, 0.7 V | highest | !A & !B | 114.3 | 161.9 | off NM0+NM1 99%, on NM2+NM3 1% |
| NOR2xp33_ASAP7_75t_SL | -40 C, 0.77 V | lowest | A & B | 26.86 | 33.03 | off NM2+NM3 95%, on NM0+NM1 5% |
| NOR2xp33_ASAP7_75t_SL | -40 C, 0.77 V | highest | !A & !B | 134.3 | 174.3 | off NM0+NM1 100% |
| NOR2xp33_ASAP7_75t_SL | 25 C, 0.63 V | lowest | A & B | 733.5 | 1164 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 25 C, 0.63 V | highest | !A & B | 2213 | 3513 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 25 C, 0.7 V | lowest | A & B | 839.6 | 1197 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 25 C, 0.7 V | highest | !A & B | 2688 | 3838 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 25 C, 0.77 V | lowest | A & B | 950.8 | 1229 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 25 C, 0.77 V | highest | !A & B | 3235 | 4190 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 125 C, 0.63 V | lowest | A & B | 2.139e+04 | 3.396e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 125 C, 0.63 V | highest | !A & B | 5.507e+04 | 8.738e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 125 C, 0.7 V | lowest | A & B | 2.426e+04 | 3.478e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 125 C, 0.7 V | highest | !A & B | 6.487e+04 | 9.294e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 125 C, 0.77 V | lowest | A & B | 2.74e+04 | 3.558e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 125 C, 0.77 V | highest | !A & B | 7.61e+04 | 9.878e+04 | off NM2+NM3 100% |
