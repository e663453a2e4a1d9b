# Cells: extreme states, their stacks, and IDDQ

Written by `make cells-report` (python -m fathom_leak.cli cells-report) at commit 7580def,
from this project's own ngspice runs. Leakage power and IDDQ are the libraries' figures (leakage_power and
pg_current (VDD), from the state's stack fits at the grid point), with each stack's share of the power. The
direct IDDQ is the current into the VDD pin in a direct run of the whole cell from the kit's netlist at that
corner. Leakage power counts all sources (VDD and the input drivers), so IDDQ x VDD differs from it where
the input drivers carry gate-tunnelling current, and the states of extreme power and of extreme IDDQ can differ.

| cell | corner | state | when | leakage (pW) | IDDQ (pA) | direct IDDQ (pA) | stacks (role, devices, share) |
|---|---|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | -40 C, 0.63 V | lowest power | A & B & C | 1.598 | 0.8436 | 0.8436 | on NM1+NM0+NM2 66%, off NM3+NM5+NM4 34% |
| NAND3xp33_ASAP7_75t_R | -40 C, 0.63 V | highest power | !A & B & C | 9.574 | 14.09 | 14.09 | off NM1+NM0+NM2 98%, on NM4+NM5+NM3 2% |
| NAND3xp33_ASAP7_75t_R | -40 C, 0.63 V | lowest IDDQ | A & B & C | 1.598 | 0.8436 | 0.8436 | on NM1+NM0+NM2 66%, off NM3+NM5+NM4 34% |
| NAND3xp33_ASAP7_75t_R | -40 C, 0.63 V | highest IDDQ | !A & !B & !C | 9.116 | 14.47 | 14.47 | off NM1+NM0+NM2 93%, on NM3+NM4+NM5 7% |
| NAND3xp33_ASAP7_75t_R | -40 C, 0.7 V | lowest power | A & B & C | 2.596 | 0.9622 | 0.9421 | on NM1+NM0+NM2 73%, off NM3+NM5+NM4 27% |
| NAND3xp33_ASAP7_75t_R | -40 C, 0.7 V | highest power | !A & B & C | 14.66 | 19.14 | 19.02 | off NM1+NM0+NM2 99%, on NM4+NM5+NM3 1% |
| NAND3xp33_ASAP7_75t_R | -40 C, 0.7 V | lowest IDDQ | A & B & C | 2.596 | 0.9622 | 0.9421 | on NM1+NM0+NM2 73%, off NM3+NM5+NM4 27% |
| NAND3xp33_ASAP7_75t_R | -40 C, 0.7 V | highest IDDQ | !A & !B & !C | 13.48 | 19.25 | 19.21 | off NM1+NM0+NM2 96%, on NM3+NM4+NM5 4% |
| NAND3xp33_ASAP7_75t_R | -40 C, 0.77 V | lowest power | A & B & C | 4.124 | 1.052 | 1.052 | on NM1+NM0+NM2 80%, off NM3+NM5+NM4 20% |
| NAND3xp33_ASAP7_75t_R | -40 C, 0.77 V | highest power | !A & B & C | 21.12 | 24.59 | 24.59 | off NM1+NM0+NM2 99%, on NM4+NM5+NM3 1% |
| NAND3xp33_ASAP7_75t_R | -40 C, 0.77 V | lowest IDDQ | A & B & C | 4.124 | 1.052 | 1.052 | on NM1+NM0+NM2 80%, off NM3+NM5+NM4 20% |
| NAND3xp33_ASAP7_75t_R | -40 C, 0.77 V | highest IDDQ | !A & !B & !C | 18.96 | 24.62 | 24.61 | off NM1+NM0+NM2 97%, on NM3+NM4+NM5 3% |
| NAND3xp33_ASAP7_75t_R | 25 C, 0.63 V | lowest power | !A & !B & !C | 14.04 | 22.28 | 22.38 | off NM1+NM0+NM2 92%, on NM3+NM4+NM5 8% |
| NAND3xp33_ASAP7_75t_R | 25 C, 0.63 V | highest power | A & B & C | 63.95 | 98.36 | 98.5 | off NM3+NM5+NM4 97%, on NM1+NM0+NM2 3% |
| NAND3xp33_ASAP7_75t_R | 25 C, 0.63 V | lowest IDDQ | !A & !B & !C | 14.04 | 22.28 | 22.38 | off NM1+NM0+NM2 92%, on NM3+NM4+NM5 8% |
| NAND3xp33_ASAP7_75t_R | 25 C, 0.63 V | highest IDDQ | A & B & C | 63.95 | 98.36 | 98.5 | off NM3+NM5+NM4 97%, on NM1+NM0+NM2 3% |
| NAND3xp33_ASAP7_75t_R | 25 C, 0.7 V | lowest power | !A & !B & !C | 19.1 | 27.28 | 27.25 | off NM1+NM0+NM2 95%, on NM3+NM4+NM5 5% |
| NAND3xp33_ASAP7_75t_R | 25 C, 0.7 V | highest power | A & B & C | 78.81 | 107.6 | 107.5 | off NM3+NM5+NM4 96%, on NM1+NM0+NM2 4% |
| NAND3xp33_ASAP7_75t_R | 25 C, 0.7 V | lowest IDDQ | !A & !B & !C | 19.1 | 27.28 | 27.25 | off NM1+NM0+NM2 95%, on NM3+NM4+NM5 5% |
| NAND3xp33_ASAP7_75t_R | 25 C, 0.7 V | highest IDDQ | A & B & C | 78.81 | 107.6 | 107.5 | off NM3+NM5+NM4 96%, on NM1+NM0+NM2 4% |
| NAND3xp33_ASAP7_75t_R | 25 C, 0.77 V | lowest power | !A & !B & !C | 25.34 | 32.91 | 32.87 | off NM1+NM0+NM2 97%, on NM3+NM4+NM5 3% |
| NAND3xp33_ASAP7_75t_R | 25 C, 0.77 V | highest power | A & B & C | 96.38 | 117.4 | 117.2 | off NM3+NM5+NM4 94%, on NM1+NM0+NM2 6% |
| NAND3xp33_ASAP7_75t_R | 25 C, 0.77 V | lowest IDDQ | !A & !B & !C | 25.34 | 32.91 | 32.87 | off NM1+NM0+NM2 97%, on NM3+NM4+NM5 3% |
| NAND3xp33_ASAP7_75t_R | 25 C, 0.77 V | highest IDDQ | A & B & C | 96.38 | 117.4 | 117.2 | off NM3+NM5+NM4 94%, on NM1+NM0+NM2 6% |
| NAND3xp33_ASAP7_75t_R | 125 C, 0.63 V | lowest power | !A & !B & !C | 252.2 | 400.3 | 400.6 | off NM1+NM0+NM2 99%, on NM3+NM4+NM5 1% |
| NAND3xp33_ASAP7_75t_R | 125 C, 0.63 V | highest power | A & B & C | 5372 | 8521 | 8524 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_R | 125 C, 0.63 V | lowest IDDQ | !A & !B & !C | 252.2 | 400.3 | 400.6 | off NM1+NM0+NM2 99%, on NM3+NM4+NM5 1% |
| NAND3xp33_ASAP7_75t_R | 125 C, 0.63 V | highest IDDQ | A & B & C | 5372 | 8521 | 8524 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_R | 125 C, 0.7 V | lowest power | !A & !B & !C | 287.3 | 410.4 | 410.1 | off NM1+NM0+NM2 99%, on NM3+NM4+NM5 1% |
| NAND3xp33_ASAP7_75t_R | 125 C, 0.7 V | highest power | A & B & C | 6349 | 9059 | 9102 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_R | 125 C, 0.7 V | lowest IDDQ | !A & !B & !C | 287.3 | 410.4 | 410.1 | off NM1+NM0+NM2 99%, on NM3+NM4+NM5 1% |
| NAND3xp33_ASAP7_75t_R | 125 C, 0.7 V | highest IDDQ | A & B & C | 6349 | 9059 | 9102 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_R | 125 C, 0.77 V | lowest power | !A & !B & !C | 323.5 | 420.2 | 420.3 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_R | 125 C, 0.77 V | highest power | A & B & C | 7490 | 9712 | 9715 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_R | 125 C, 0.77 V | lowest IDDQ | !A & !B & !C | 323.5 | 420.2 | 420.3 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_R | 125 C, 0.77 V | highest IDDQ | A & B & C | 7490 | 9712 | 9715 | off NM3+NM5+NM4 100% |
| BUFx8_ASAP7_75t_R | -40 C, 0.63 V | lowest power | !A | 16.98 | 26.95 | 26.95 | off NM0+NM1 68%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 16%, off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 13%, on NM10+NM11 3% |
| BUFx8_ASAP7_75t_R | -40 C, 0.63 V | highest power | A | 72.72 | 114.7 | 114.7 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 95%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 4%, on NM0+NM1 1%, off NM10+NM11 1% |
| BUFx8_ASAP7_75t_R | -40 C, 0.63 V | lowest IDDQ | !A | 16.98 | 26.95 | 26.95 | off NM0+NM1 68%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 16%, off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 13%, on NM10+NM11 3% |
| BUFx8_ASAP7_75t_R | -40 C, 0.63 V | highest IDDQ | A | 72.72 | 114.7 | 114.7 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 95%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 4%, on NM0+NM1 1%, off NM10+NM11 1% |
| BUFx8_ASAP7_75t_R | -40 C, 0.7 V | lowest power | !A | 25.84 | 36.92 | 36.66 | off NM0+NM1 68%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 20%, off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 11%, on NM10+NM11 1% |
| BUFx8_ASAP7_75t_R | -40 C, 0.7 V | highest power | A | 109.3 | 154.9 | 153.9 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 97%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 2%, on NM0+NM1 1% |
| BUFx8_ASAP7_75t_R | -40 C, 0.7 V | lowest IDDQ | !A | 25.84 | 36.92 | 36.66 | off NM0+NM1 68%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 20%, off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 11%, on NM10+NM11 1% |
| BUFx8_ASAP7_75t_R | -40 C, 0.7 V | highest IDDQ | A | 109.3 | 154.9 | 153.9 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 97%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 2%, on NM0+NM1 1% |
| BUFx8_ASAP7_75t_R | -40 C, 0.77 V | lowest power | !A | 37.47 | 48.67 | 48.66 | off NM0+NM1 67%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 23%, off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 9%, on NM10+NM11 1% |
| BUFx8_ASAP7_75t_R | -40 C, 0.77 V | highest power | A | 154.1 | 198.3 | 198.2 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 97%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 1%, on NM0+NM1 1% |
| BUFx8_ASAP7_75t_R | -40 C, 0.77 V | lowest IDDQ | !A | 37.47 | 48.67 | 48.66 | off NM0+NM1 67%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 23%, off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 9%, on NM10+NM11 1% |
| BUFx8_ASAP7_75t_R | -40 C, 0.77 V | highest IDDQ | A | 154.1 | 198.3 | 198.2 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 97%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 1%, on NM0+NM1 1% |
| BUFx8_ASAP7_75t_R | 25 C, 0.63 V | lowest power | A | 263.5 | 416.8 | 416.8 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 82%, off NM10+NM11 16%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 2% |
| BUFx8_ASAP7_75t_R | 25 C, 0.63 V | highest power | !A | 290.1 | 460.4 | 461 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 85%, off NM0+NM1 12%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 2% |
| BUFx8_ASAP7_75t_R | 25 C, 0.63 V | lowest IDDQ | A | 263.5 | 416.8 | 416.8 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 82%, off NM10+NM11 16%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 2% |
| BUFx8_ASAP7_75t_R | 25 C, 0.63 V | highest IDDQ | !A | 290.1 | 460.4 | 461 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 85%, off NM0+NM1 12%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 2% |
| BUFx8_ASAP7_75t_R | 25 C, 0.7 V | lowest power | A | 335.3 | 476.7 | 476.3 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 83%, off NM10+NM11 15%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 1% |
| BUFx8_ASAP7_75t_R | 25 C, 0.7 V | highest power | !A | 357.8 | 511.2 | 510.8 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 84%, off NM0+NM1 13%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 3% |
| BUFx8_ASAP7_75t_R | 25 C, 0.7 V | lowest IDDQ | A | 335.3 | 476.7 | 476.3 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 83%, off NM10+NM11 15%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 1% |
| BUFx8_ASAP7_75t_R | 25 C, 0.7 V | highest IDDQ | !A | 357.8 | 511.2 | 510.8 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 84%, off NM0+NM1 13%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 3% |
| BUFx8_ASAP7_75t_R | 25 C, 0.77 V | lowest power | A | 420.4 | 542.5 | 542.6 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 84%, off NM10+NM11 14%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 1%, on NM0+NM1 1% |
| BUFx8_ASAP7_75t_R | 25 C, 0.77 V | highest power | !A | 437.2 | 567.7 | 567.3 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 83%, off NM0+NM1 14%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 4% |
| BUFx8_ASAP7_75t_R | 25 C, 0.77 V | lowest IDDQ | A | 420.4 | 542.5 | 542.6 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 84%, off NM10+NM11 14%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 1%, on NM0+NM1 1% |
| BUFx8_ASAP7_75t_R | 25 C, 0.77 V | highest IDDQ | !A | 437.2 | 567.7 | 567.3 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 83%, off NM0+NM1 14%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 4% |
| BUFx8_ASAP7_75t_R | 125 C, 0.63 V | lowest power | A | 1.136e+04 | 1.804e+04 | 1.805e+04 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 68%, off NM10+NM11 31% |
| BUFx8_ASAP7_75t_R | 125 C, 0.63 V | highest power | !A | 2.278e+04 | 3.616e+04 | 3.618e+04 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 94%, off NM0+NM1 6% |
| BUFx8_ASAP7_75t_R | 125 C, 0.63 V | lowest IDDQ | A | 1.136e+04 | 1.804e+04 | 1.805e+04 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 68%, off NM10+NM11 31% |
| BUFx8_ASAP7_75t_R | 125 C, 0.63 V | highest IDDQ | !A | 2.278e+04 | 3.616e+04 | 3.618e+04 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 94%, off NM0+NM1 6% |
| BUFx8_ASAP7_75t_R | 125 C, 0.7 V | lowest power | A | 1.325e+04 | 1.893e+04 | 1.903e+04 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 68%, off NM10+NM11 32% |
| BUFx8_ASAP7_75t_R | 125 C, 0.7 V | highest power | !A | 2.689e+04 | 3.841e+04 | 3.86e+04 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 94%, off NM0+NM1 6% |
| BUFx8_ASAP7_75t_R | 125 C, 0.7 V | lowest IDDQ | A | 1.325e+04 | 1.893e+04 | 1.903e+04 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 68%, off NM10+NM11 32% |
| BUFx8_ASAP7_75t_R | 125 C, 0.7 V | highest IDDQ | !A | 2.689e+04 | 3.841e+04 | 3.86e+04 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 94%, off NM0+NM1 6% |
| BUFx8_ASAP7_75t_R | 125 C, 0.77 V | lowest power | A | 1.545e+04 | 2.005e+04 | 2.006e+04 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 68%, off NM10+NM11 32% |
| BUFx8_ASAP7_75t_R | 125 C, 0.77 V | highest power | !A | 3.169e+04 | 4.115e+04 | 4.117e+04 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 94%, off NM0+NM1 5% |
| BUFx8_ASAP7_75t_R | 125 C, 0.77 V | lowest IDDQ | A | 1.545e+04 | 2.005e+04 | 2.006e+04 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 68%, off NM10+NM11 32% |
| BUFx8_ASAP7_75t_R | 125 C, 0.77 V | highest IDDQ | !A | 3.169e+04 | 4.115e+04 | 4.117e+04 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 94%, off NM0+NM1 5% |
| AOI22xp5_ASAP7_75t_R | -40 C, 0.63 V | lowest power | A1 & A2 & !B2 & !B1 | 1.227 | 0.8111 | 0.8111 | on NM0+NM2+NM1+NM3 57%, off NM5+NM7+NM4+NM6 43% |
| AOI22xp5_ASAP7_75t_R | -40 C, 0.63 V | highest power | A1 & !A2 & !B2 & B1 | 18.67 | 28.53 | 28.53 | off NM0+NM2+NM1+NM3 96%, on NM7+NM5+NM4+NM6 4% |
| AOI22xp5_ASAP7_75t_R | -40 C, 0.63 V | lowest IDDQ | A1 & A2 & B2 & B1 | 1.574 | 0.243 | 0.2473 | on NM2+NM0+NM3+NM1 89%, off NM5+NM7+NM4+NM6 11% |
| AOI22xp5_ASAP7_75t_R | -40 C, 0.63 V | highest IDDQ | !A1 & !A2 & !B2 & !B1 | 18.29 | 29.04 | 29.04 | off NM2+NM0+NM1+NM3 93%, on NM5+NM7+NM4+NM6 7% |
| AOI22xp5_ASAP7_75t_R | -40 C, 0.7 V | lowest power | A1 & A2 & !B2 & !B1 | 1.934 | 0.9231 | 0.9036 | on NM0+NM2+NM1+NM3 65%, off NM5+NM7+NM4+NM6 35% |
| AOI22xp5_ASAP7_75t_R | -40 C, 0.7 V | highest power | A1 & !A2 & !B2 & B1 | 28.26 | 38.56 | 38.31 | off NM0+NM2+NM1+NM3 98%, on NM7+NM5+NM4+NM6 2% |
| AOI22xp5_ASAP7_75t_R | -40 C, 0.7 V | lowest IDDQ | A1 & A2 & B2 & B1 | 2.742 | 0.26 | 0.2488 | on NM2+NM0+NM3+NM1 92%, off NM5+NM7+NM4+NM6 8% |
| AOI22xp5_ASAP7_75t_R | -40 C, 0.7 V | highest IDDQ | !A1 & !A2 & !B2 & !B1 | 27 | 38.57 | 38.53 | off NM2+NM0+NM1+NM3 96%, on NM5+NM7+NM4+NM6 4% |
| AOI22xp5_ASAP7_75t_R | -40 C, 0.77 V | lowest power | A1 & A2 & !B2 & !B1 | 2.992 | 1.006 | 1.006 | on NM0+NM2+NM1+NM3 73%, off NM5+NM7+NM4+NM6 27% |
| AOI22xp5_ASAP7_75t_R | -40 C, 0.77 V | highest power | A1 & !A2 & !B2 & B1 | 40.22 | 49.39 | 49.38 | off NM0+NM2+NM1+NM3 99%, on NM7+NM5+NM4+NM6 1% |
| AOI22xp5_ASAP7_75t_R | -40 C, 0.77 V | lowest IDDQ | A1 & A2 & B2 & B1 | 4.615 | 0.2621 | 0.262 | on NM2+NM0+NM3+NM1 95%, off NM5+NM7+NM4+NM6 5% |
| AOI22xp5_ASAP7_75t_R | -40 C, 0.77 V | highest IDDQ | A1 & !A2 & !B2 & B1 | 40.22 | 49.39 | 49.38 | off NM0+NM2+NM1+NM3 99%, on NM7+NM5+NM4+NM6 1% |
| AOI22xp5_ASAP7_75t_R | 25 C, 0.63 V | lowest power | A1 & A2 & B2 & B1 | 23.18 | 32.6 | 32.73 | off NM5+NM7+NM4+NM6 89%, on NM2+NM0+NM3+NM1 11% |
| AOI22xp5_ASAP7_75t_R | 25 C, 0.63 V | highest power | !A1 & A2 & B2 & B1 | 64.47 | 99.19 | 99.39 | off NM5+NM7+NM4+NM6 97%, on NM2+NM0+NM3+NM1 3% |
| AOI22xp5_ASAP7_75t_R | 25 C, 0.63 V | lowest IDDQ | A1 & A2 & B2 & B1 | 23.18 | 32.6 | 32.73 | off NM5+NM7+NM4+NM6 89%, on NM2+NM0+NM3+NM1 11% |
| AOI22xp5_ASAP7_75t_R | 25 C, 0.63 V | highest IDDQ | !A1 & !A2 & B2 & B1 | 64.35 | 100 | 100.3 | off NM7+NM5+NM4+NM6 98%, on NM2+NM0+NM3+NM1 2% |
| AOI22xp5_ASAP7_75t_R | 25 C, 0.7 V | lowest power | A1 & A2 & B2 & B1 | 28.29 | 33.72 | 33.68 | off NM5+NM7+NM4+NM6 84%, on NM2+NM0+NM3+NM1 16% |
| AOI22xp5_ASAP7_75t_R | 25 C, 0.7 V | highest power | A1 & !A2 & B2 & B1 | 79.27 | 108.2 | 108.2 | off NM7+NM5+NM4+NM6 96%, on NM2+NM0+NM3+NM1 4% |
| AOI22xp5_ASAP7_75t_R | 25 C, 0.7 V | lowest IDDQ | A1 & A2 & B2 & B1 | 28.29 | 33.72 | 33.68 | off NM5+NM7+NM4+NM6 84%, on NM2+NM0+NM3+NM1 16% |
| AOI22xp5_ASAP7_75t_R | 25 C, 0.7 V | highest IDDQ | !A1 & !A2 & B2 & B1 | 78.59 | 108.9 | 108.9 | off NM7+NM5+NM4+NM6 97%, on NM2+NM0+NM3+NM1 3% |
| AOI22xp5_ASAP7_75t_R | 25 C, 0.77 V | lowest power | A1 & A2 & B2 & B1 | 34.6 | 34.52 | 34.64 | off NM5+NM7+NM4+NM6 77%, on NM2+NM0+NM3+NM1 23% |
| AOI22xp5_ASAP7_75t_R | 25 C, 0.77 V | highest power | A1 & !A2 & B2 & B1 | 96.8 | 117.9 | 117.8 | off NM7+NM5+NM4+NM6 94%, on NM2+NM0+NM3+NM1 6% |
| AOI22xp5_ASAP7_75t_R | 25 C, 0.77 V | lowest IDDQ | A1 & A2 & B2 & B1 | 34.6 | 34.52 | 34.64 | off NM5+NM7+NM4+NM6 77%, on NM2+NM0+NM3+NM1 23% |
| AOI22xp5_ASAP7_75t_R | 25 C, 0.77 V | highest IDDQ | !A1 & !A2 & B2 & B1 | 95.23 | 118.4 | 118.3 | off NM7+NM5+NM4+NM6 96%, on NM2+NM0+NM3+NM1 4% |
| AOI22xp5_ASAP7_75t_R | 125 C, 0.63 V | lowest power | !A1 & !A2 & !B2 & !B1 | 792.7 | 1258 | 1259 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_R | 125 C, 0.63 V | highest power | !A1 & !A2 & B2 & B1 | 5371 | 8520 | 8524 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_R | 125 C, 0.63 V | lowest IDDQ | !A1 & !A2 & !B2 & !B1 | 792.7 | 1258 | 1259 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_R | 125 C, 0.63 V | highest IDDQ | !A1 & !A2 & B2 & B1 | 5371 | 8520 | 8524 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_R | 125 C, 0.7 V | lowest power | !A1 & !A2 & !B2 & !B1 | 903 | 1290 | 1292 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_R | 125 C, 0.7 V | highest power | !A1 & A2 & B2 & B1 | 6343 | 9051 | 9095 | off NM5+NM7+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_R | 125 C, 0.7 V | lowest IDDQ | !A1 & !A2 & !B2 & !B1 | 903 | 1290 | 1292 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_R | 125 C, 0.7 V | highest IDDQ | !A1 & !A2 & B2 & B1 | 6342 | 9053 | 9100 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_R | 125 C, 0.77 V | lowest power | !A1 & !A2 & !B2 & !B1 | 1020 | 1325 | 1325 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_R | 125 C, 0.77 V | highest power | A1 & !A2 & B2 & B1 | 7485 | 9705 | 9708 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_R | 125 C, 0.77 V | lowest IDDQ | !A1 & !A2 & !B2 & !B1 | 1020 | 1325 | 1325 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_R | 125 C, 0.77 V | highest IDDQ | !A1 & !A2 & B2 & B1 | 7485 | 9709 | 9713 | off NM7+NM5+NM4+NM6 100% |
| XOR2xp5_ASAP7_75t_R | -40 C, 0.63 V | lowest power | A & B | 1.773 | 0.9204 | 0.9024 | on NM2+NM3+NM4 39%, off NM8+NM7+NM9 29%, on NM0+NM1 26%, off NM5+NM6 5% |
| XOR2xp5_ASAP7_75t_R | -40 C, 0.63 V | highest power | A & !B | 18.82 | 28.93 | 28.93 | off NM2+NM4+NM3 94%, on NM8+NM7+NM9 4%, off NM5+NM6 1%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_R | -40 C, 0.63 V | lowest IDDQ | A & B | 1.773 | 0.9204 | 0.9024 | on NM2+NM3+NM4 39%, off NM8+NM7+NM9 29%, on NM0+NM1 26%, off NM5+NM6 5% |
| XOR2xp5_ASAP7_75t_R | -40 C, 0.63 V | highest IDDQ | A & !B | 18.82 | 28.93 | 28.93 | off NM2+NM4+NM3 94%, on NM8+NM7+NM9 4%, off NM5+NM6 1%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_R | -40 C, 0.7 V | lowest power | A & B | 2.871 | 1.036 | 1.221 | on NM2+NM3+NM4 44%, on NM0+NM1 29%, off NM8+NM7+NM9 23%, off NM5+NM6 4% |
| XOR2xp5_ASAP7_75t_R | -40 C, 0.7 V | highest power | A & !B | 28.38 | 39.01 | 38.76 | off NM2+NM4+NM3 95%, on NM8+NM7+NM9 2%, on NM0+NM1 1%, off NM5+NM6 1% |
| XOR2xp5_ASAP7_75t_R | -40 C, 0.7 V | lowest IDDQ | A & B | 2.871 | 1.036 | 1.221 | on NM2+NM3+NM4 44%, on NM0+NM1 29%, off NM8+NM7+NM9 23%, off NM5+NM6 4% |
| XOR2xp5_ASAP7_75t_R | -40 C, 0.7 V | highest IDDQ | A & !B | 28.38 | 39.01 | 38.76 | off NM2+NM4+NM3 95%, on NM8+NM7+NM9 2%, on NM0+NM1 1%, off NM5+NM6 1% |
| XOR2xp5_ASAP7_75t_R | -40 C, 0.77 V | lowest power | A & B | 4.557 | 1.121 | 1.184 | on NM2+NM3+NM4 48%, on NM0+NM1 32%, off NM8+NM7+NM9 17%, off NM5+NM6 3% |
| XOR2xp5_ASAP7_75t_R | -40 C, 0.77 V | highest power | A & !B | 40.26 | 49.89 | 49.89 | off NM2+NM4+NM3 96%, on NM0+NM1 2%, on NM8+NM7+NM9 1%, off NM5+NM6 1% |
| XOR2xp5_ASAP7_75t_R | -40 C, 0.77 V | lowest IDDQ | A & B | 4.557 | 1.121 | 1.184 | on NM2+NM3+NM4 48%, on NM0+NM1 32%, off NM8+NM7+NM9 17%, off NM5+NM6 3% |
| XOR2xp5_ASAP7_75t_R | -40 C, 0.77 V | highest IDDQ | A & !B | 40.26 | 49.89 | 49.89 | off NM2+NM4+NM3 96%, on NM0+NM1 2%, on NM8+NM7+NM9 1%, off NM5+NM6 1% |
| XOR2xp5_ASAP7_75t_R | 25 C, 0.63 V | lowest power | !A & !B | 69.98 | 111.1 | 111.2 | off NM0+NM1 52%, off NM8+NM7+NM9 46%, on NM5+NM6 2%, on NM2+NM4+NM3 1% |
| XOR2xp5_ASAP7_75t_R | 25 C, 0.63 V | highest power | A & !B | 86.34 | 135.3 | 135.4 | off NM2+NM4+NM3 64%, off NM5+NM6 35%, on NM8+NM7+NM9 1%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_R | 25 C, 0.63 V | lowest IDDQ | A & B | 71.35 | 109.7 | 110.1 | off NM8+NM7+NM9 83%, off NM5+NM6 14%, on NM2+NM3+NM4 2%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_R | 25 C, 0.63 V | highest IDDQ | A & !B | 86.34 | 135.3 | 135.4 | off NM2+NM4+NM3 64%, off NM5+NM6 35%, on NM8+NM7+NM9 1%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_R | 25 C, 0.7 V | lowest power | A & B | 87.17 | 118.9 | 118.9 | off NM8+NM7+NM9 82%, off NM5+NM6 14%, on NM2+NM3+NM4 3%, on NM0+NM1 2% |
| XOR2xp5_ASAP7_75t_R | 25 C, 0.7 V | highest power | A & !B | 109.1 | 153.1 | 153 | off NM2+NM4+NM3 65%, off NM5+NM6 33%, on NM8+NM7+NM9 1%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_R | 25 C, 0.7 V | lowest IDDQ | A & B | 87.17 | 118.9 | 118.9 | off NM8+NM7+NM9 82%, off NM5+NM6 14%, on NM2+NM3+NM4 3%, on NM0+NM1 2% |
| XOR2xp5_ASAP7_75t_R | 25 C, 0.7 V | highest IDDQ | A & !B | 109.1 | 153.1 | 153 | off NM2+NM4+NM3 65%, off NM5+NM6 33%, on NM8+NM7+NM9 1%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_R | 25 C, 0.77 V | lowest power | A & B | 105.6 | 128.4 | 128.4 | off NM8+NM7+NM9 81%, off NM5+NM6 13%, on NM2+NM3+NM4 4%, on NM0+NM1 3% |
| XOR2xp5_ASAP7_75t_R | 25 C, 0.77 V | highest power | A & !B | 136.2 | 172.6 | 172.5 | off NM2+NM4+NM3 66%, off NM5+NM6 32%, on NM0+NM1 1%, on NM8+NM7+NM9 1% |
| XOR2xp5_ASAP7_75t_R | 25 C, 0.77 V | lowest IDDQ | A & B | 105.6 | 128.4 | 128.4 | off NM8+NM7+NM9 81%, off NM5+NM6 13%, on NM2+NM3+NM4 4%, on NM0+NM1 3% |
| XOR2xp5_ASAP7_75t_R | 25 C, 0.77 V | highest IDDQ | A & !B | 136.2 | 172.6 | 172.5 | off NM2+NM4+NM3 66%, off NM5+NM6 32%, on NM0+NM1 1%, on NM8+NM7+NM9 1% |
| XOR2xp5_ASAP7_75t_R | 125 C, 0.63 V | lowest power | !A & !B | 3985 | 6325 | 6330 | off NM8+NM7+NM9 67%, off NM0+NM1 33% |
| XOR2xp5_ASAP7_75t_R | 125 C, 0.63 V | highest power | A & B | 6135 | 9731 | 9736 | off NM8+NM7+NM9 83%, off NM5+NM6 16% |
| XOR2xp5_ASAP7_75t_R | 125 C, 0.63 V | lowest IDDQ | !A & !B | 3985 | 6325 | 6330 | off NM8+NM7+NM9 67%, off NM0+NM1 33% |
| XOR2xp5_ASAP7_75t_R | 125 C, 0.63 V | highest IDDQ | A & B | 6135 | 9731 | 9736 | off NM8+NM7+NM9 83%, off NM5+NM6 16% |
| XOR2xp5_ASAP7_75t_R | 125 C, 0.7 V | lowest power | !A & !B | 4676 | 6680 | 6718 | off NM8+NM7+NM9 68%, off NM0+NM1 32% |
| XOR2xp5_ASAP7_75t_R | 125 C, 0.7 V | highest power | A & B | 7188 | 1.026e+04 | 1.031e+04 | off NM8+NM7+NM9 84%, off NM5+NM6 16% |
| XOR2xp5_ASAP7_75t_R | 125 C, 0.7 V | lowest IDDQ | !A & !B | 4676 | 6680 | 6718 | off NM8+NM7+NM9 68%, off NM0+NM1 32% |
| XOR2xp5_ASAP7_75t_R | 125 C, 0.7 V | highest IDDQ | A & B | 7188 | 1.026e+04 | 1.031e+04 | off NM8+NM7+NM9 84%, off NM5+NM6 16% |
| XOR2xp5_ASAP7_75t_R | 125 C, 0.77 V | lowest power | !A & !B | 5487 | 7126 | 7130 | off NM8+NM7+NM9 68%, off NM0+NM1 32% |
| XOR2xp5_ASAP7_75t_R | 125 C, 0.77 V | highest power | A & B | 8421 | 1.092e+04 | 1.092e+04 | off NM8+NM7+NM9 84%, off NM5+NM6 15% |
| XOR2xp5_ASAP7_75t_R | 125 C, 0.77 V | lowest IDDQ | !A & !B | 5487 | 7126 | 7130 | off NM8+NM7+NM9 68%, off NM0+NM1 32% |
| XOR2xp5_ASAP7_75t_R | 125 C, 0.77 V | highest IDDQ | A & B | 8421 | 1.092e+04 | 1.092e+04 | off NM8+NM7+NM9 84%, off NM5+NM6 15% |
| MAJIxp5_ASAP7_75t_R | -40 C, 0.63 V | lowest power | !B & C & A | 1.922 | 1.358 | 1.358 | on NM4+NM0+NM2+NM1+NM3 55%, off NM7+NM9+NM5+NM6+NM8 45% |
| MAJIxp5_ASAP7_75t_R | -40 C, 0.63 V | highest power | !B & !C & A | 20.52 | 32.57 | 32.57 | off NM4+NM0+NM2+NM3+NM1 93%, on NM9+NM5+NM7+NM6+NM8 7% |
| MAJIxp5_ASAP7_75t_R | -40 C, 0.63 V | lowest IDDQ | B & C & A | 1.965 | 0.3084 | 0.3055 | on NM0+NM4+NM2+NM1+NM3 89%, off NM5+NM9+NM7+NM6+NM8 11% |
| MAJIxp5_ASAP7_75t_R | -40 C, 0.63 V | highest IDDQ | !B & !C & A | 20.52 | 32.57 | 32.57 | off NM4+NM0+NM2+NM3+NM1 93%, on NM9+NM5+NM7+NM6+NM8 7% |
| MAJIxp5_ASAP7_75t_R | -40 C, 0.7 V | lowest power | !B & C & A | 2.872 | 1.357 | 1.335 | on NM4+NM0+NM2+NM1+NM3 66%, off NM7+NM9+NM5+NM6+NM8 34% |
| MAJIxp5_ASAP7_75t_R | -40 C, 0.7 V | highest power | !B & !C & A | 31.16 | 44.5 | 44.23 | off NM4+NM0+NM2+NM3+NM1 96%, on NM9+NM5+NM7+NM6+NM8 4% |
| MAJIxp5_ASAP7_75t_R | -40 C, 0.7 V | lowest IDDQ | B & C & A | 3.427 | 0.3341 | 0.325 | on NM0+NM4+NM2+NM1+NM3 92%, off NM5+NM9+NM7+NM6+NM8 8% |
| MAJIxp5_ASAP7_75t_R | -40 C, 0.7 V | highest IDDQ | !B & !C & A | 31.16 | 44.5 | 44.23 | off NM4+NM0+NM2+NM3+NM1 96%, on NM9+NM5+NM7+NM6+NM8 4% |
| MAJIxp5_ASAP7_75t_R | -40 C, 0.77 V | lowest power | !B & C & A | 4.345 | 1.34 | 1.34 | on NM4+NM0+NM2+NM1+NM3 76%, off NM7+NM9+NM5+NM6+NM8 24% |
| MAJIxp5_ASAP7_75t_R | -40 C, 0.77 V | highest power | !B & !C & A | 44.7 | 58.05 | 58.04 | off NM4+NM0+NM2+NM3+NM1 98%, on NM9+NM5+NM7+NM6+NM8 2% |
| MAJIxp5_ASAP7_75t_R | -40 C, 0.77 V | lowest IDDQ | B & C & A | 5.766 | 0.3355 | 0.3328 | on NM0+NM4+NM2+NM1+NM3 95%, off NM5+NM9+NM7+NM6+NM8 5% |
| MAJIxp5_ASAP7_75t_R | -40 C, 0.77 V | highest IDDQ | !B & !C & A | 44.7 | 58.05 | 58.04 | off NM4+NM0+NM2+NM3+NM1 98%, on NM9+NM5+NM7+NM6+NM8 2% |
| MAJIxp5_ASAP7_75t_R | 25 C, 0.63 V | lowest power | B & C & A | 29.09 | 40.96 | 41.08 | off NM5+NM9+NM7+NM6+NM8 89%, on NM0+NM4+NM2+NM1+NM3 11% |
| MAJIxp5_ASAP7_75t_R | 25 C, 0.63 V | highest power | B & C & !A | 71.34 | 109 | 110 | off NM5+NM9+NM7+NM6+NM8 96%, on NM0+NM4+NM2+NM1+NM3 4% |
| MAJIxp5_ASAP7_75t_R | 25 C, 0.63 V | lowest IDDQ | B & C & A | 29.09 | 40.96 | 41.08 | off NM5+NM9+NM7+NM6+NM8 89%, on NM0+NM4+NM2+NM1+NM3 11% |
| MAJIxp5_ASAP7_75t_R | 25 C, 0.63 V | highest IDDQ | B & C & !A | 71.34 | 109 | 110 | off NM5+NM9+NM7+NM6+NM8 96%, on NM0+NM4+NM2+NM1+NM3 4% |
| MAJIxp5_ASAP7_75t_R | 25 C, 0.7 V | lowest power | B & C & A | 35.69 | 42.64 | 42.61 | off NM5+NM9+NM7+NM6+NM8 84%, on NM0+NM4+NM2+NM1+NM3 16% |
| MAJIxp5_ASAP7_75t_R | 25 C, 0.7 V | highest power | B & C & !A | 88.56 | 119.8 | 118.9 | off NM5+NM9+NM7+NM6+NM8 95%, on NM0+NM4+NM2+NM1+NM3 5% |
| MAJIxp5_ASAP7_75t_R | 25 C, 0.7 V | lowest IDDQ | B & C & A | 35.69 | 42.64 | 42.61 | off NM5+NM9+NM7+NM6+NM8 84%, on NM0+NM4+NM2+NM1+NM3 16% |
| MAJIxp5_ASAP7_75t_R | 25 C, 0.7 V | highest IDDQ | !B & !C & A | 86.24 | 123.2 | 123.1 | off NM4+NM0+NM2+NM3+NM1 98%, on NM9+NM5+NM7+NM6+NM8 2% |
| MAJIxp5_ASAP7_75t_R | 25 C, 0.77 V | lowest power | B & C & A | 44.26 | 44.49 | 44.21 | off NM5+NM9+NM7+NM6+NM8 78%, on NM0+NM4+NM2+NM1+NM3 22% |
| MAJIxp5_ASAP7_75t_R | 25 C, 0.77 V | highest power | !B & !C & A | 109.4 | 142.1 | 142.1 | off NM4+NM0+NM2+NM3+NM1 99%, on NM9+NM5+NM7+NM6+NM8 1% |
| MAJIxp5_ASAP7_75t_R | 25 C, 0.77 V | lowest IDDQ | B & C & A | 44.26 | 44.49 | 44.21 | off NM5+NM9+NM7+NM6+NM8 78%, on NM0+NM4+NM2+NM1+NM3 22% |
| MAJIxp5_ASAP7_75t_R | 25 C, 0.77 V | highest IDDQ | !B & !C & A | 109.4 | 142.1 | 142.1 | off NM4+NM0+NM2+NM3+NM1 99%, on NM9+NM5+NM7+NM6+NM8 1% |
| MAJIxp5_ASAP7_75t_R | 125 C, 0.63 V | lowest power | !B & !C & !A | 958.5 | 1521 | 1522 | off NM4+NM0+NM2+NM3+NM1 99%, on NM5+NM9+NM7+NM6+NM8 1% |
| MAJIxp5_ASAP7_75t_R | 125 C, 0.63 V | highest power | B & C & !A | 6132 | 9724 | 9736 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_R | 125 C, 0.63 V | lowest IDDQ | !B & !C & !A | 958.5 | 1521 | 1522 | off NM4+NM0+NM2+NM3+NM1 99%, on NM5+NM9+NM7+NM6+NM8 1% |
| MAJIxp5_ASAP7_75t_R | 125 C, 0.63 V | highest IDDQ | B & C & !A | 6132 | 9724 | 9736 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_R | 125 C, 0.7 V | lowest power | !B & !C & !A | 1094 | 1562 | 1566 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_R | 125 C, 0.7 V | highest power | B & C & !A | 7097 | 1.012e+04 | 1.031e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_R | 125 C, 0.7 V | lowest IDDQ | !B & !C & !A | 1094 | 1562 | 1566 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_R | 125 C, 0.7 V | highest IDDQ | B & C & !A | 7097 | 1.012e+04 | 1.031e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_R | 125 C, 0.77 V | lowest power | !B & !C & !A | 1240 | 1611 | 1611 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_R | 125 C, 0.77 V | highest power | B & C & !A | 8415 | 1.091e+04 | 1.092e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_R | 125 C, 0.77 V | lowest IDDQ | !B & !C & !A | 1240 | 1611 | 1611 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_R | 125 C, 0.77 V | highest IDDQ | B & C & !A | 8415 | 1.091e+04 | 1.092e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| FAx1_ASAP7_75t_R | -40 C, 0.63 V | lowest power | A & B & CI | 4.896 | 1.573 | 1.648 | on NM6+NM5+NM10+NM8+NM7+NM9+NM11 43%, on NM3+NM1+NM0+NM4+NM2 36%, off NM18+NM17+NM22+NM20+NM21+NM23+NM19 17%, off NM13+NM15+NM12+NM16+NM14 4% |
| FAx1_ASAP7_75t_R | -40 C, 0.63 V | highest power | !A & !B & !CI | 44.49 | 70.62 | 70.59 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 54%, off NM3+NM1+NM2+NM0+NM4 38%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 5%, on NM15+NM13+NM12+NM16+NM14 4% |
| FAx1_ASAP7_75t_R | -40 C, 0.63 V | lowest IDDQ | A & B & CI | 4.896 | 1.573 | 1.648 | on NM6+NM5+NM10+NM8+NM7+NM9+NM11 43%, on NM3+NM1+NM0+NM4+NM2 36%, off NM18+NM17+NM22+NM20+NM21+NM23+NM19 17%, off NM13+NM15+NM12+NM16+NM14 4% |
| FAx1_ASAP7_75t_R | -40 C, 0.63 V | highest IDDQ | !A & !B & !CI | 44.49 | 70.62 | 70.59 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 54%, off NM3+NM1+NM2+NM0+NM4 38%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 5%, on NM15+NM13+NM12+NM16+NM14 4% |
| FAx1_ASAP7_75t_R | -40 C, 0.7 V | lowest power | A & B & CI | 8.294 | 1.79 | 1.715 | on NM6+NM5+NM10+NM8+NM7+NM9+NM11 46%, on NM3+NM1+NM0+NM4+NM2 38%, off NM18+NM17+NM22+NM20+NM21+NM23+NM19 13%, off NM13+NM15+NM12+NM16+NM14 3% |
| FAx1_ASAP7_75t_R | -40 C, 0.7 V | highest power | !A & !B & !CI | 66.58 | 95.12 | 94.75 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 56%, off NM3+NM1+NM2+NM0+NM4 39%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 3%, on NM15+NM13+NM12+NM16+NM14 2% |
| FAx1_ASAP7_75t_R | -40 C, 0.7 V | lowest IDDQ | A & B & CI | 8.294 | 1.79 | 1.715 | on NM6+NM5+NM10+NM8+NM7+NM9+NM11 46%, on NM3+NM1+NM0+NM4+NM2 38%, off NM18+NM17+NM22+NM20+NM21+NM23+NM19 13%, off NM13+NM15+NM12+NM16+NM14 3% |
| FAx1_ASAP7_75t_R | -40 C, 0.7 V | highest IDDQ | !A & !B & !CI | 66.58 | 95.12 | 94.75 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 56%, off NM3+NM1+NM2+NM0+NM4 39%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 3%, on NM15+NM13+NM12+NM16+NM14 2% |
| FAx1_ASAP7_75t_R | -40 C, 0.77 V | lowest power | A & B & CI | 13.6 | 1.901 | 1.891 | on NM6+NM5+NM10+NM8+NM7+NM9+NM11 48%, on NM3+NM1+NM0+NM4+NM2 40%, off NM18+NM17+NM22+NM20+NM21+NM23+NM19 9%, off NM13+NM15+NM12+NM16+NM14 2% |
| FAx1_ASAP7_75t_R | -40 C, 0.77 V | highest power | !A & !B & !CI | 94.83 | 123.2 | 123.1 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 58%, off NM3+NM1+NM2+NM0+NM4 39%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 2%, on NM15+NM13+NM12+NM16+NM14 1% |
| FAx1_ASAP7_75t_R | -40 C, 0.77 V | lowest IDDQ | A & B & CI | 13.6 | 1.901 | 1.891 | on NM6+NM5+NM10+NM8+NM7+NM9+NM11 48%, on NM3+NM1+NM0+NM4+NM2 40%, off NM18+NM17+NM22+NM20+NM21+NM23+NM19 9%, off NM13+NM15+NM12+NM16+NM14 2% |
| FAx1_ASAP7_75t_R | -40 C, 0.77 V | highest IDDQ | !A & !B & !CI | 94.83 | 123.2 | 123.1 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 58%, off NM3+NM1+NM2+NM0+NM4 39%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 2%, on NM15+NM13+NM12+NM16+NM14 1% |
| FAx1_ASAP7_75t_R | 25 C, 0.63 V | lowest power | A & !B & CI | 118.1 | 182.2 | 182.4 | off NM13+NM15+NM12+NM16+NM14 52%, off NM6+NM5+NM10+NM8+NM7+NM9+NM11 45%, on NM3+NM1+NM0+NM4+NM2 2%, on NM18+NM17+NM22+NM20+NM19+NM21+NM23 1% |
| FAx1_ASAP7_75t_R | 25 C, 0.63 V | highest power | !A & !B & CI | 133.1 | 209.2 | 209.6 | off NM3+NM1+NM2+NM0+NM4 49%, off NM20+NM22+NM18+NM17+NM21+NM23+NM19 48%, on NM15+NM13+NM12+NM16+NM14 2%, on NM8+NM10+NM6+NM5+NM9+NM7+NM11 1% |
| FAx1_ASAP7_75t_R | 25 C, 0.63 V | lowest IDDQ | A & !B & CI | 118.1 | 182.2 | 182.4 | off NM13+NM15+NM12+NM16+NM14 52%, off NM6+NM5+NM10+NM8+NM7+NM9+NM11 45%, on NM3+NM1+NM0+NM4+NM2 2%, on NM18+NM17+NM22+NM20+NM19+NM21+NM23 1% |
| FAx1_ASAP7_75t_R | 25 C, 0.63 V | highest IDDQ | !A & !B & CI | 133.1 | 209.2 | 209.6 | off NM3+NM1+NM2+NM0+NM4 49%, off NM20+NM22+NM18+NM17+NM21+NM23+NM19 48%, on NM15+NM13+NM12+NM16+NM14 2%, on NM8+NM10+NM6+NM5+NM9+NM7+NM11 1% |
| FAx1_ASAP7_75t_R | 25 C, 0.7 V | lowest power | !A & B & !CI | 147.9 | 206.3 | 206.2 | off NM17+NM20+NM22+NM18+NM23+NM21+NM19 50%, off NM3+NM1+NM2+NM4+NM0 46%, on NM8+NM10+NM5+NM6+NM11+NM9+NM7 2%, on NM15+NM13+NM16+NM14+NM12 1% |
| FAx1_ASAP7_75t_R | 25 C, 0.7 V | highest power | !A & !B & CI | 167 | 235.2 | 235.1 | off NM3+NM1+NM2+NM0+NM4 50%, off NM20+NM22+NM18+NM17+NM21+NM23+NM19 46%, on NM8+NM10+NM6+NM5+NM9+NM7+NM11 2%, on NM15+NM13+NM12+NM16+NM14 1% |
| FAx1_ASAP7_75t_R | 25 C, 0.7 V | lowest IDDQ | A & !B & CI | 148.2 | 203.4 | 203.3 | off NM13+NM15+NM12+NM16+NM14 50%, off NM6+NM5+NM10+NM8+NM7+NM9+NM11 46%, on NM3+NM1+NM0+NM4+NM2 2%, on NM18+NM17+NM22+NM20+NM19+NM21+NM23 1% |
| FAx1_ASAP7_75t_R | 25 C, 0.7 V | highest IDDQ | !A & !B & CI | 167 | 235.2 | 235.1 | off NM3+NM1+NM2+NM0+NM4 50%, off NM20+NM22+NM18+NM17+NM21+NM23+NM19 46%, on NM8+NM10+NM6+NM5+NM9+NM7+NM11 2%, on NM15+NM13+NM12+NM16+NM14 1% |
| FAx1_ASAP7_75t_R | 25 C, 0.77 V | lowest power | !A & B & !CI | 183.4 | 230.4 | 230.3 | off NM17+NM20+NM22+NM18+NM23+NM21+NM19 48%, off NM3+NM1+NM2+NM4+NM0 48%, on NM8+NM10+NM5+NM6+NM11+NM9+NM7 3%, on NM15+NM13+NM16+NM14+NM12 1% |
| FAx1_ASAP7_75t_R | 25 C, 0.77 V | highest power | !A & !B & CI | 207.4 | 264.2 | 264 | off NM3+NM1+NM2+NM0+NM4 52%, off NM20+NM22+NM18+NM17+NM21+NM23+NM19 44%, on NM8+NM10+NM6+NM5+NM9+NM7+NM11 3%, on NM15+NM13+NM12+NM16+NM14 1% |
| FAx1_ASAP7_75t_R | 25 C, 0.77 V | lowest IDDQ | A & B & CI | 189 | 216.9 | 218.9 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 70%, off NM13+NM15+NM12+NM16+NM14 18%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 6%, on NM3+NM1+NM0+NM4+NM2 5% |
| FAx1_ASAP7_75t_R | 25 C, 0.77 V | highest IDDQ | !A & !B & !CI | 206.7 | 268.5 | 269.9 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 69%, off NM3+NM1+NM2+NM0+NM4 29%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 1%, on NM15+NM13+NM12+NM16+NM14 1% |
| FAx1_ASAP7_75t_R | 125 C, 0.63 V | lowest power | !A & !B & !CI | 4015 | 6374 | 6376 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 24% |
| FAx1_ASAP7_75t_R | 125 C, 0.63 V | highest power | A & B & CI | 1.072e+04 | 1.7e+04 | 1.7e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 23% |
| FAx1_ASAP7_75t_R | 125 C, 0.63 V | lowest IDDQ | !A & !B & !CI | 4015 | 6374 | 6376 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 24% |
| FAx1_ASAP7_75t_R | 125 C, 0.63 V | highest IDDQ | A & B & CI | 1.072e+04 | 1.7e+04 | 1.7e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 23% |
| FAx1_ASAP7_75t_R | 125 C, 0.7 V | lowest power | !A & !B & !CI | 4628 | 6612 | 6642 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 24% |
| FAx1_ASAP7_75t_R | 125 C, 0.7 V | highest power | A & B & CI | 1.263e+04 | 1.8e+04 | 1.794e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 22% |
| FAx1_ASAP7_75t_R | 125 C, 0.7 V | lowest IDDQ | !A & !B & !CI | 4628 | 6612 | 6642 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 24% |
| FAx1_ASAP7_75t_R | 125 C, 0.7 V | highest IDDQ | A & B & CI | 1.263e+04 | 1.8e+04 | 1.794e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 22% |
| FAx1_ASAP7_75t_R | 125 C, 0.77 V | lowest power | !A & !B & !CI | 5326 | 6917 | 6919 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_R | 125 C, 0.77 V | highest power | A & B & CI | 1.462e+04 | 1.893e+04 | 1.892e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 78%, off NM13+NM15+NM12+NM16+NM14 22% |
| FAx1_ASAP7_75t_R | 125 C, 0.77 V | lowest IDDQ | !A & !B & !CI | 5326 | 6917 | 6919 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_R | 125 C, 0.77 V | highest IDDQ | A & B & CI | 1.462e+04 | 1.893e+04 | 1.892e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 78%, off NM13+NM15+NM12+NM16+NM14 22% |
| INVx1_ASAP7_75t_R | -40 C, 0.63 V | lowest power | A | 0.6244 | 0.4218 | 0.4218 | on NM0 56%, off NM1 44% |
| INVx1_ASAP7_75t_R | -40 C, 0.63 V | highest power | !A | 8.986 | 14.26 | 14.26 | off NM0 96%, on NM1 4% |
| INVx1_ASAP7_75t_R | -40 C, 0.63 V | lowest IDDQ | A | 0.6244 | 0.4218 | 0.4218 | on NM0 56%, off NM1 44% |
| INVx1_ASAP7_75t_R | -40 C, 0.63 V | highest IDDQ | !A | 8.986 | 14.26 | 14.26 | off NM0 96%, on NM1 4% |
| INVx1_ASAP7_75t_R | -40 C, 0.7 V | lowest power | A | 0.9817 | 0.4811 | 0.4711 | on NM0 64%, off NM1 36% |
| INVx1_ASAP7_75t_R | -40 C, 0.7 V | highest power | !A | 13.49 | 19.28 | 19.15 | off NM0 98%, on NM1 2% |
| INVx1_ASAP7_75t_R | -40 C, 0.7 V | lowest IDDQ | A | 0.9817 | 0.4811 | 0.4711 | on NM0 64%, off NM1 36% |
| INVx1_ASAP7_75t_R | -40 C, 0.7 V | highest IDDQ | !A | 13.49 | 19.28 | 19.15 | off NM0 98%, on NM1 2% |
| INVx1_ASAP7_75t_R | -40 C, 0.77 V | lowest power | A | 1.515 | 0.5259 | 0.5259 | on NM0 72%, off NM1 28% |
| INVx1_ASAP7_75t_R | -40 C, 0.77 V | highest power | !A | 19.01 | 24.69 | 24.69 | off NM0 99%, on NM1 1% |
| INVx1_ASAP7_75t_R | -40 C, 0.77 V | lowest IDDQ | A | 1.515 | 0.5259 | 0.5259 | on NM0 72%, off NM1 28% |
| INVx1_ASAP7_75t_R | -40 C, 0.77 V | highest IDDQ | !A | 19.01 | 24.69 | 24.69 | off NM0 99%, on NM1 1% |
| INVx1_ASAP7_75t_R | 25 C, 0.63 V | lowest power | !A | 27.66 | 43.9 | 43.89 | off NM0 98%, on NM1 2% |
| INVx1_ASAP7_75t_R | 25 C, 0.63 V | highest power | A | 31.65 | 49.18 | 49.25 | off NM1 98%, on NM0 2% |
| INVx1_ASAP7_75t_R | 25 C, 0.63 V | lowest IDDQ | !A | 27.66 | 43.9 | 43.89 | off NM0 98%, on NM1 2% |
| INVx1_ASAP7_75t_R | 25 C, 0.63 V | highest IDDQ | A | 31.65 | 49.18 | 49.25 | off NM1 98%, on NM0 2% |
| INVx1_ASAP7_75t_R | 25 C, 0.7 V | lowest power | !A | 35.44 | 50.63 | 50.58 | off NM0 99%, on NM1 1% |
| INVx1_ASAP7_75t_R | 25 C, 0.7 V | highest power | A | 38.82 | 53.78 | 53.74 | off NM1 97%, on NM0 3% |
| INVx1_ASAP7_75t_R | 25 C, 0.7 V | lowest IDDQ | !A | 35.44 | 50.63 | 50.58 | off NM0 99%, on NM1 1% |
| INVx1_ASAP7_75t_R | 25 C, 0.7 V | highest IDDQ | A | 38.82 | 53.78 | 53.74 | off NM1 97%, on NM0 3% |
| INVx1_ASAP7_75t_R | 25 C, 0.77 V | lowest power | !A | 44.69 | 58.03 | 58.06 | off NM0 99%, on NM1 1% |
| INVx1_ASAP7_75t_R | 25 C, 0.77 V | highest power | A | 47.2 | 58.68 | 58.61 | off NM1 96%, on NM0 4% |
| INVx1_ASAP7_75t_R | 25 C, 0.77 V | lowest IDDQ | !A | 44.69 | 58.03 | 58.06 | off NM0 99%, on NM1 1% |
| INVx1_ASAP7_75t_R | 25 C, 0.77 V | highest IDDQ | A | 47.2 | 58.68 | 58.61 | off NM1 96%, on NM0 4% |
| INVx1_ASAP7_75t_R | 125 C, 0.63 V | lowest power | !A | 973 | 1544 | 1545 | off NM0 100% |
| INVx1_ASAP7_75t_R | 125 C, 0.63 V | highest power | A | 2685 | 4260 | 4262 | off NM1 100% |
| INVx1_ASAP7_75t_R | 125 C, 0.63 V | lowest IDDQ | !A | 973 | 1544 | 1545 | off NM0 100% |
| INVx1_ASAP7_75t_R | 125 C, 0.63 V | highest IDDQ | A | 2685 | 4260 | 4262 | off NM1 100% |
| INVx1_ASAP7_75t_R | 125 C, 0.7 V | lowest power | !A | 1128 | 1611 | 1620 | off NM0 100% |
| INVx1_ASAP7_75t_R | 125 C, 0.7 V | highest power | A | 3173 | 4530 | 4551 | off NM1 100% |
| INVx1_ASAP7_75t_R | 125 C, 0.7 V | lowest IDDQ | !A | 1128 | 1611 | 1620 | off NM0 100% |
| INVx1_ASAP7_75t_R | 125 C, 0.7 V | highest IDDQ | A | 3173 | 4530 | 4551 | off NM1 100% |
| INVx1_ASAP7_75t_R | 125 C, 0.77 V | lowest power | !A | 1307 | 1697 | 1698 | off NM0 100% |
| INVx1_ASAP7_75t_R | 125 C, 0.77 V | highest power | A | 3743 | 4856 | 4858 | off NM1 100% |
| INVx1_ASAP7_75t_R | 125 C, 0.77 V | lowest IDDQ | !A | 1307 | 1697 | 1698 | off NM0 100% |
| INVx1_ASAP7_75t_R | 125 C, 0.77 V | highest IDDQ | A | 3743 | 4856 | 4858 | off NM1 100% |
| NAND2xp5_ASAP7_75t_R | -40 C, 0.63 V | lowest power | A & B | 1.066 | 0.5624 | 0.5624 | on NM0+NM1 66%, off NM3+NM2 34% |
| NAND2xp5_ASAP7_75t_R | -40 C, 0.63 V | highest power | A & !B | 9.224 | 14.09 | 14.09 | off NM0+NM1 98%, on NM2+NM3 2% |
| NAND2xp5_ASAP7_75t_R | -40 C, 0.63 V | lowest IDDQ | A & B | 1.066 | 0.5624 | 0.5624 | on NM0+NM1 66%, off NM3+NM2 34% |
| NAND2xp5_ASAP7_75t_R | -40 C, 0.63 V | highest IDDQ | !A & !B | 8.925 | 14.17 | 14.17 | off NM0+NM1 95%, on NM2+NM3 5% |
| NAND2xp5_ASAP7_75t_R | -40 C, 0.7 V | lowest power | A & B | 1.731 | 0.6414 | 0.6281 | on NM0+NM1 73%, off NM3+NM2 27% |
| NAND2xp5_ASAP7_75t_R | -40 C, 0.7 V | highest power | A & !B | 14.03 | 19.14 | 19.02 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_R | -40 C, 0.7 V | lowest IDDQ | A & B | 1.731 | 0.6414 | 0.6281 | on NM0+NM1 73%, off NM3+NM2 27% |
| NAND2xp5_ASAP7_75t_R | -40 C, 0.7 V | highest IDDQ | A & !B | 14.03 | 19.14 | 19.02 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_R | -40 C, 0.77 V | lowest power | A & B | 2.749 | 0.7013 | 0.7012 | on NM0+NM1 80%, off NM3+NM2 20% |
| NAND2xp5_ASAP7_75t_R | -40 C, 0.77 V | highest power | A & !B | 20.03 | 24.59 | 24.59 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_R | -40 C, 0.77 V | lowest IDDQ | A & B | 2.749 | 0.7013 | 0.7012 | on NM0+NM1 80%, off NM3+NM2 20% |
| NAND2xp5_ASAP7_75t_R | -40 C, 0.77 V | highest IDDQ | A & !B | 20.03 | 24.59 | 24.59 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_R | 25 C, 0.63 V | lowest power | !A & !B | 16.31 | 25.89 | 25.94 | off NM0+NM1 95%, on NM2+NM3 5% |
| NAND2xp5_ASAP7_75t_R | 25 C, 0.63 V | highest power | A & B | 42.63 | 65.57 | 65.67 | off NM3+NM2 97%, on NM0+NM1 3% |
| NAND2xp5_ASAP7_75t_R | 25 C, 0.63 V | lowest IDDQ | !A & !B | 16.31 | 25.89 | 25.94 | off NM0+NM1 95%, on NM2+NM3 5% |
| NAND2xp5_ASAP7_75t_R | 25 C, 0.63 V | highest IDDQ | A & B | 42.63 | 65.57 | 65.67 | off NM3+NM2 97%, on NM0+NM1 3% |
| NAND2xp5_ASAP7_75t_R | 25 C, 0.7 V | lowest power | !A & !B | 21.78 | 31.12 | 31.1 | off NM0+NM1 97%, on NM2+NM3 3% |
| NAND2xp5_ASAP7_75t_R | 25 C, 0.7 V | highest power | A & B | 52.54 | 71.7 | 71.65 | off NM3+NM2 96%, on NM0+NM1 4% |
| NAND2xp5_ASAP7_75t_R | 25 C, 0.7 V | lowest IDDQ | !A & !B | 21.78 | 31.12 | 31.1 | off NM0+NM1 97%, on NM2+NM3 3% |
| NAND2xp5_ASAP7_75t_R | 25 C, 0.7 V | highest IDDQ | A & B | 52.54 | 71.7 | 71.65 | off NM3+NM2 96%, on NM0+NM1 4% |
| NAND2xp5_ASAP7_75t_R | 25 C, 0.77 V | lowest power | !A & !B | 28.5 | 37.01 | 36.97 | off NM0+NM1 98%, on NM2+NM3 2% |
| NAND2xp5_ASAP7_75t_R | 25 C, 0.77 V | highest power | A & B | 64.25 | 78.24 | 78.15 | off NM3+NM2 94%, on NM0+NM1 6% |
| NAND2xp5_ASAP7_75t_R | 25 C, 0.77 V | lowest IDDQ | !A & !B | 28.5 | 37.01 | 36.97 | off NM0+NM1 98%, on NM2+NM3 2% |
| NAND2xp5_ASAP7_75t_R | 25 C, 0.77 V | highest IDDQ | A & B | 64.25 | 78.24 | 78.15 | off NM3+NM2 94%, on NM0+NM1 6% |
| NAND2xp5_ASAP7_75t_R | 125 C, 0.63 V | lowest power | !A & !B | 395.7 | 628.1 | 628.5 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_R | 125 C, 0.63 V | highest power | A & B | 3582 | 5681 | 5683 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_R | 125 C, 0.63 V | lowest IDDQ | !A & !B | 395.7 | 628.1 | 628.5 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_R | 125 C, 0.63 V | highest IDDQ | A & B | 3582 | 5681 | 5683 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_R | 125 C, 0.7 V | lowest power | !A & !B | 450.9 | 644.2 | 645 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_R | 125 C, 0.7 V | highest power | A & B | 4232 | 6039 | 6068 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_R | 125 C, 0.7 V | lowest IDDQ | !A & !B | 450.9 | 644.2 | 645 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_R | 125 C, 0.7 V | highest IDDQ | A & B | 4232 | 6039 | 6068 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_R | 125 C, 0.77 V | lowest power | !A & !B | 509.7 | 661.9 | 662.1 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_R | 125 C, 0.77 V | highest power | A & B | 4994 | 6474 | 6477 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_R | 125 C, 0.77 V | lowest IDDQ | !A & !B | 509.7 | 661.9 | 662.1 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_R | 125 C, 0.77 V | highest IDDQ | A & B | 4994 | 6474 | 6477 | off NM3+NM2 100% |
| NOR2xp33_ASAP7_75t_R | -40 C, 0.63 V | lowest power | A & B | 0.2918 | 0.08138 | 0.08172 | on NM0+NM1 80%, off NM2+NM3 20% |
| NOR2xp33_ASAP7_75t_R | -40 C, 0.63 V | highest power | !A & !B | 6.213 | 9.863 | 9.863 | off NM0+NM1 93%, on NM2+NM3 7% |
| NOR2xp33_ASAP7_75t_R | -40 C, 0.63 V | lowest IDDQ | A & B | 0.2918 | 0.08138 | 0.08172 | on NM0+NM1 80%, off NM2+NM3 20% |
| NOR2xp33_ASAP7_75t_R | -40 C, 0.63 V | highest IDDQ | !A & !B | 6.213 | 9.863 | 9.863 | off NM0+NM1 93%, on NM2+NM3 7% |
| NOR2xp33_ASAP7_75t_R | -40 C, 0.7 V | lowest power | A & !B | 0.4338 | 0.3077 | 0.3013 | off NM2+NM3 51%, on NM0+NM1 49% |
| NOR2xp33_ASAP7_75t_R | -40 C, 0.7 V | highest power | !A & !B | 9.189 | 13.13 | 13.04 | off NM0+NM1 96%, on NM2+NM3 4% |
| NOR2xp33_ASAP7_75t_R | -40 C, 0.7 V | lowest IDDQ | A & B | 0.4923 | 0.08664 | 0.08131 | on NM0+NM1 86%, off NM2+NM3 14% |
| NOR2xp33_ASAP7_75t_R | -40 C, 0.7 V | highest IDDQ | !A & !B | 9.189 | 13.13 | 13.04 | off NM0+NM1 96%, on NM2+NM3 4% |
| NOR2xp33_ASAP7_75t_R | -40 C, 0.77 V | lowest power | A & !B | 0.6328 | 0.3354 | 0.3354 | on NM0+NM1 58%, off NM2+NM3 42% |
| NOR2xp33_ASAP7_75t_R | -40 C, 0.77 V | highest power | !A & !B | 12.84 | 16.67 | 16.67 | off NM0+NM1 98%, on NM2+NM3 2% |
| NOR2xp33_ASAP7_75t_R | -40 C, 0.77 V | lowest IDDQ | A & B | 0.8089 | 0.08688 | 0.08874 | on NM0+NM1 90%, off NM2+NM3 10% |
| NOR2xp33_ASAP7_75t_R | -40 C, 0.77 V | highest IDDQ | !A & !B | 12.84 | 16.67 | 16.67 | off NM0+NM1 98%, on NM2+NM3 2% |
| NOR2xp33_ASAP7_75t_R | 25 C, 0.63 V | lowest power | A & B | 7.32 | 10.91 | 10.94 | off NM2+NM3 94%, on NM0+NM1 6% |
| NOR2xp33_ASAP7_75t_R | 25 C, 0.63 V | highest power | !A & B | 21.23 | 33.34 | 33.43 | off NM2+NM3 99%, on NM1+NM0 1% |
| NOR2xp33_ASAP7_75t_R | 25 C, 0.63 V | lowest IDDQ | A & B | 7.32 | 10.91 | 10.94 | off NM2+NM3 94%, on NM0+NM1 6% |
| NOR2xp33_ASAP7_75t_R | 25 C, 0.63 V | highest IDDQ | !A & B | 21.23 | 33.34 | 33.43 | off NM2+NM3 99%, on NM1+NM0 1% |
| NOR2xp33_ASAP7_75t_R | 25 C, 0.7 V | lowest power | A & B | 8.68 | 11.27 | 11.25 | off NM2+NM3 91%, on NM0+NM1 9% |
| NOR2xp33_ASAP7_75t_R | 25 C, 0.7 V | highest power | !A & B | 25.81 | 36.3 | 36.29 | off NM2+NM3 99%, on NM1+NM0 1% |
| NOR2xp33_ASAP7_75t_R | 25 C, 0.7 V | lowest IDDQ | A & B | 8.68 | 11.27 | 11.25 | off NM2+NM3 91%, on NM0+NM1 9% |
| NOR2xp33_ASAP7_75t_R | 25 C, 0.7 V | highest IDDQ | !A & B | 25.81 | 36.3 | 36.29 | off NM2+NM3 99%, on NM1+NM0 1% |
| NOR2xp33_ASAP7_75t_R | 25 C, 0.77 V | lowest power | A & B | 10.19 | 11.49 | 11.54 | off NM2+NM3 87%, on NM0+NM1 13% |
| NOR2xp33_ASAP7_75t_R | 25 C, 0.77 V | highest power | !A & B | 31.08 | 39.48 | 39.43 | off NM2+NM3 98%, on NM1+NM0 2% |
| NOR2xp33_ASAP7_75t_R | 25 C, 0.77 V | lowest IDDQ | A & B | 10.19 | 11.49 | 11.54 | off NM2+NM3 87%, on NM0+NM1 13% |
| NOR2xp33_ASAP7_75t_R | 25 C, 0.77 V | highest IDDQ | !A & B | 31.08 | 39.48 | 39.43 | off NM2+NM3 98%, on NM1+NM0 2% |
| NOR2xp33_ASAP7_75t_R | 125 C, 0.63 V | lowest power | !A & !B | 649.3 | 1031 | 1031 | off NM0+NM1 100% |
| NOR2xp33_ASAP7_75t_R | 125 C, 0.63 V | highest power | !A & B | 1790 | 2840 | 2841 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_R | 125 C, 0.63 V | lowest IDDQ | !A & !B | 649.3 | 1031 | 1031 | off NM0+NM1 100% |
| NOR2xp33_ASAP7_75t_R | 125 C, 0.63 V | highest IDDQ | !A & B | 1790 | 2840 | 2841 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_R | 125 C, 0.7 V | lowest power | !A & !B | 752.3 | 1075 | 1081 | off NM0+NM1 100% |
| NOR2xp33_ASAP7_75t_R | 125 C, 0.7 V | highest power | !A & B | 2113 | 3018 | 3033 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_R | 125 C, 0.7 V | lowest IDDQ | !A & !B | 752.3 | 1075 | 1081 | off NM0+NM1 100% |
| NOR2xp33_ASAP7_75t_R | 125 C, 0.7 V | highest IDDQ | !A & B | 2113 | 3018 | 3033 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_R | 125 C, 0.77 V | lowest power | A & B | 864.3 | 1119 | 1119 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_R | 125 C, 0.77 V | highest power | !A & B | 2493 | 3236 | 3238 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_R | 125 C, 0.77 V | lowest IDDQ | A & B | 864.3 | 1119 | 1119 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_R | 125 C, 0.77 V | highest IDDQ | !A & B | 2493 | 3236 | 3238 | off NM2+NM3 100% |
| NAND3xp33_ASAP7_75t_L | -40 C, 0.63 V | lowest power | A & !B & !C | 9.417 | 14.95 | 14.93 | off NM0+NM1+NM2 94%, on NM3+NM4+NM5 6% |
| NAND3xp33_ASAP7_75t_L | -40 C, 0.63 V | highest power | !A & B & C | 15.54 | 23.08 | 23.07 | off NM1+NM0+NM2 98%, on NM4+NM5+NM3 2% |
| NAND3xp33_ASAP7_75t_L | -40 C, 0.63 V | lowest IDDQ | A & !B & !C | 9.417 | 14.95 | 14.93 | off NM0+NM1+NM2 94%, on NM3+NM4+NM5 6% |
| NAND3xp33_ASAP7_75t_L | -40 C, 0.63 V | highest IDDQ | !A & B & C | 15.54 | 23.08 | 23.07 | off NM1+NM0+NM2 98%, on NM4+NM5+NM3 2% |
| NAND3xp33_ASAP7_75t_L | -40 C, 0.7 V | lowest power | A & !B & !C | 13.35 | 19.07 | 18.9 | off NM0+NM1+NM2 96%, on NM3+NM4+NM5 4% |
| NAND3xp33_ASAP7_75t_L | -40 C, 0.7 V | highest power | !A & B & C | 21.94 | 28.82 | 28.34 | off NM1+NM0+NM2 99%, on NM4+NM5+NM3 1% |
| NAND3xp33_ASAP7_75t_L | -40 C, 0.7 V | lowest IDDQ | A & B & C | 15.74 | 18.63 | 18.02 | off NM3+NM5+NM4 83%, on NM1+NM0+NM2 17% |
| NAND3xp33_ASAP7_75t_L | -40 C, 0.7 V | highest IDDQ | !A & B & C | 21.94 | 28.82 | 28.34 | off NM1+NM0+NM2 99%, on NM4+NM5+NM3 1% |
| NAND3xp33_ASAP7_75t_L | -40 C, 0.77 V | lowest power | A & !B & !C | 18.12 | 23.53 | 23.53 | off NM0+NM1+NM2 98%, on NM3+NM4+NM5 2% |
| NAND3xp33_ASAP7_75t_L | -40 C, 0.77 V | highest power | !A & B & C | 29.44 | 34.3 | 34.3 | off NM1+NM0+NM2 99%, on NM4+NM5+NM3 1% |
| NAND3xp33_ASAP7_75t_L | -40 C, 0.77 V | lowest IDDQ | A & B & C | 20.13 | 20.17 | 20.17 | off NM3+NM5+NM4 77%, on NM1+NM0+NM2 23% |
| NAND3xp33_ASAP7_75t_L | -40 C, 0.77 V | highest IDDQ | !A & B & C | 29.44 | 34.3 | 34.3 | off NM1+NM0+NM2 99%, on NM4+NM5+NM3 1% |
| NAND3xp33_ASAP7_75t_L | 25 C, 0.63 V | lowest power | !A & !B & !C | 64.05 | 101.7 | 102.1 | off NM1+NM0+NM2 98%, on NM3+NM4+NM5 2% |
| NAND3xp33_ASAP7_75t_L | 25 C, 0.63 V | highest power | A & B & C | 629.9 | 995.5 | 1003 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_L | 25 C, 0.63 V | lowest IDDQ | !A & !B & !C | 64.05 | 101.7 | 102.1 | off NM1+NM0+NM2 98%, on NM3+NM4+NM5 2% |
| NAND3xp33_ASAP7_75t_L | 25 C, 0.63 V | highest IDDQ | A & B & C | 629.9 | 995.5 | 1003 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_L | 25 C, 0.7 V | lowest power | !A & !B & !C | 75.25 | 107.5 | 107.5 | off NM1+NM0+NM2 98%, on NM3+NM4+NM5 2% |
| NAND3xp33_ASAP7_75t_L | 25 C, 0.7 V | highest power | A & B & C | 772.1 | 1096 | 1096 | off NM3+NM5+NM4 99%, on NM1+NM0+NM2 1% |
| NAND3xp33_ASAP7_75t_L | 25 C, 0.7 V | lowest IDDQ | !A & !B & !C | 75.25 | 107.5 | 107.5 | off NM1+NM0+NM2 98%, on NM3+NM4+NM5 2% |
| NAND3xp33_ASAP7_75t_L | 25 C, 0.7 V | highest IDDQ | A & B & C | 772.1 | 1096 | 1096 | off NM3+NM5+NM4 99%, on NM1+NM0+NM2 1% |
| NAND3xp33_ASAP7_75t_L | 25 C, 0.77 V | lowest power | !A & !B & !C | 87.59 | 113.8 | 113.6 | off NM1+NM0+NM2 99%, on NM3+NM4+NM5 1% |
| NAND3xp33_ASAP7_75t_L | 25 C, 0.77 V | highest power | A & B & C | 930.8 | 1198 | 1197 | off NM3+NM5+NM4 99%, on NM1+NM0+NM2 1% |
| NAND3xp33_ASAP7_75t_L | 25 C, 0.77 V | lowest IDDQ | !A & !B & !C | 87.59 | 113.8 | 113.6 | off NM1+NM0+NM2 99%, on NM3+NM4+NM5 1% |
| NAND3xp33_ASAP7_75t_L | 25 C, 0.77 V | highest IDDQ | A & B & C | 930.8 | 1198 | 1197 | off NM3+NM5+NM4 99%, on NM1+NM0+NM2 1% |
| NAND3xp33_ASAP7_75t_L | 125 C, 0.63 V | lowest power | !A & !B & !C | 1707 | 2710 | 2710 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_L | 125 C, 0.63 V | highest power | A & B & C | 3.038e+04 | 4.821e+04 | 4.82e+04 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_L | 125 C, 0.63 V | lowest IDDQ | !A & !B & !C | 1707 | 2710 | 2710 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_L | 125 C, 0.63 V | highest IDDQ | A & B & C | 3.038e+04 | 4.821e+04 | 4.82e+04 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_L | 125 C, 0.7 V | lowest power | !A & !B & !C | 1920 | 2743 | 2745 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_L | 125 C, 0.7 V | highest power | A & B & C | 3.6e+04 | 5.141e+04 | 5.146e+04 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_L | 125 C, 0.7 V | lowest IDDQ | !A & !B & !C | 1920 | 2743 | 2745 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_L | 125 C, 0.7 V | highest IDDQ | A & B & C | 3.6e+04 | 5.141e+04 | 5.146e+04 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_L | 125 C, 0.77 V | lowest power | !A & !B & !C | 2141 | 2780 | 2781 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_L | 125 C, 0.77 V | highest power | A & B & C | 4.232e+04 | 5.494e+04 | 5.493e+04 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_L | 125 C, 0.77 V | lowest IDDQ | !A & !B & !C | 2141 | 2780 | 2781 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_L | 125 C, 0.77 V | highest IDDQ | A & B & C | 4.232e+04 | 5.494e+04 | 5.493e+04 | off NM3+NM5+NM4 100% |
| BUFx8_ASAP7_75t_L | -40 C, 0.63 V | lowest power | !A | 64.29 | 102.1 | 102 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 63%, off NM0+NM1 30%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 6%, on NM10+NM11 1% |
| BUFx8_ASAP7_75t_L | -40 C, 0.63 V | highest power | A | 124.9 | 197.2 | 197.1 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 91%, off NM10+NM11 5%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 3%, on NM0+NM1 1% |
| BUFx8_ASAP7_75t_L | -40 C, 0.63 V | lowest IDDQ | !A | 64.29 | 102.1 | 102 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 63%, off NM0+NM1 30%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 6%, on NM10+NM11 1% |
| BUFx8_ASAP7_75t_L | -40 C, 0.63 V | highest IDDQ | A | 124.9 | 197.2 | 197.1 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 91%, off NM10+NM11 5%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 3%, on NM0+NM1 1% |
| BUFx8_ASAP7_75t_L | -40 C, 0.7 V | lowest power | !A | 86.49 | 123.6 | 120.4 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 61%, off NM0+NM1 31%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 8%, on NM10+NM11 1% |
| BUFx8_ASAP7_75t_L | -40 C, 0.7 V | highest power | A | 172.3 | 244.5 | 240.2 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 92%, off NM10+NM11 5%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 2%, on NM0+NM1 1% |
| BUFx8_ASAP7_75t_L | -40 C, 0.7 V | lowest IDDQ | !A | 86.49 | 123.6 | 120.4 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 61%, off NM0+NM1 31%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 8%, on NM10+NM11 1% |
| BUFx8_ASAP7_75t_L | -40 C, 0.7 V | highest IDDQ | A | 172.3 | 244.5 | 240.2 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 92%, off NM10+NM11 5%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 2%, on NM0+NM1 1% |
| BUFx8_ASAP7_75t_L | -40 C, 0.77 V | lowest power | !A | 109.8 | 142.6 | 142.6 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 57%, off NM0+NM1 32%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 11% |
| BUFx8_ASAP7_75t_L | -40 C, 0.77 V | highest power | A | 224.5 | 288.9 | 288.9 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 93%, off NM10+NM11 5%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 1%, on NM0+NM1 1% |
| BUFx8_ASAP7_75t_L | -40 C, 0.77 V | lowest IDDQ | !A | 109.8 | 142.6 | 142.6 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 57%, off NM0+NM1 32%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 11% |
| BUFx8_ASAP7_75t_L | -40 C, 0.77 V | highest IDDQ | A | 224.5 | 288.9 | 288.9 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 93%, off NM10+NM11 5%, on NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 1%, on NM0+NM1 1% |
| BUFx8_ASAP7_75t_L | 25 C, 0.63 V | lowest power | A | 2374 | 3766 | 3793 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 82%, off NM10+NM11 18% |
| BUFx8_ASAP7_75t_L | 25 C, 0.63 V | highest power | !A | 2842 | 4511 | 4543 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 88%, off NM0+NM1 11% |
| BUFx8_ASAP7_75t_L | 25 C, 0.63 V | lowest IDDQ | A | 2374 | 3766 | 3793 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 82%, off NM10+NM11 18% |
| BUFx8_ASAP7_75t_L | 25 C, 0.63 V | highest IDDQ | !A | 2842 | 4511 | 4543 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 88%, off NM0+NM1 11% |
| BUFx8_ASAP7_75t_L | 25 C, 0.7 V | lowest power | A | 2845 | 4061 | 4061 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 82%, off NM10+NM11 18% |
| BUFx8_ASAP7_75t_L | 25 C, 0.7 V | highest power | !A | 3471 | 4958 | 4957 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 88%, off NM0+NM1 11% |
| BUFx8_ASAP7_75t_L | 25 C, 0.7 V | lowest IDDQ | A | 2845 | 4061 | 4061 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 82%, off NM10+NM11 18% |
| BUFx8_ASAP7_75t_L | 25 C, 0.7 V | highest IDDQ | !A | 3471 | 4958 | 4957 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 88%, off NM0+NM1 11% |
| BUFx8_ASAP7_75t_L | 25 C, 0.77 V | lowest power | A | 3352 | 4348 | 4347 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 81%, off NM10+NM11 18% |
| BUFx8_ASAP7_75t_L | 25 C, 0.77 V | highest power | !A | 4168 | 5413 | 5410 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 89%, off NM0+NM1 11%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 1% |
| BUFx8_ASAP7_75t_L | 25 C, 0.77 V | lowest IDDQ | A | 3352 | 4348 | 4347 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 81%, off NM10+NM11 18% |
| BUFx8_ASAP7_75t_L | 25 C, 0.77 V | highest IDDQ | !A | 4168 | 5413 | 5410 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 89%, off NM0+NM1 11%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 1% |
| BUFx8_ASAP7_75t_L | 125 C, 0.63 V | lowest power | A | 7.394e+04 | 1.174e+05 | 1.175e+05 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 73%, off NM10+NM11 27% |
| BUFx8_ASAP7_75t_L | 125 C, 0.63 V | highest power | !A | 1.305e+05 | 2.071e+05 | 2.073e+05 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 93%, off NM0+NM1 7% |
| BUFx8_ASAP7_75t_L | 125 C, 0.63 V | lowest IDDQ | A | 7.394e+04 | 1.174e+05 | 1.175e+05 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 73%, off NM10+NM11 27% |
| BUFx8_ASAP7_75t_L | 125 C, 0.63 V | highest IDDQ | !A | 1.305e+05 | 2.071e+05 | 2.073e+05 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 93%, off NM0+NM1 7% |
| BUFx8_ASAP7_75t_L | 125 C, 0.7 V | lowest power | A | 8.623e+04 | 1.232e+05 | 1.234e+05 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 72%, off NM10+NM11 28% |
| BUFx8_ASAP7_75t_L | 125 C, 0.7 V | highest power | !A | 1.544e+05 | 2.205e+05 | 2.21e+05 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 93%, off NM0+NM1 7% |
| BUFx8_ASAP7_75t_L | 125 C, 0.7 V | lowest IDDQ | A | 8.623e+04 | 1.232e+05 | 1.234e+05 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 72%, off NM10+NM11 28% |
| BUFx8_ASAP7_75t_L | 125 C, 0.7 V | highest IDDQ | !A | 1.544e+05 | 2.205e+05 | 2.21e+05 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 93%, off NM0+NM1 7% |
| BUFx8_ASAP7_75t_L | 125 C, 0.77 V | lowest power | A | 9.971e+04 | 1.295e+05 | 1.296e+05 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 72%, off NM10+NM11 28% |
| BUFx8_ASAP7_75t_L | 125 C, 0.77 V | highest power | !A | 1.812e+05 | 2.353e+05 | 2.355e+05 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 93%, off NM0+NM1 7% |
| BUFx8_ASAP7_75t_L | 125 C, 0.77 V | lowest IDDQ | A | 9.971e+04 | 1.295e+05 | 1.296e+05 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 72%, off NM10+NM11 28% |
| BUFx8_ASAP7_75t_L | 125 C, 0.77 V | highest IDDQ | !A | 1.812e+05 | 2.353e+05 | 2.355e+05 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 93%, off NM0+NM1 7% |
| AOI22xp5_ASAP7_75t_L | -40 C, 0.63 V | lowest power | A1 & A2 & B2 & B1 | 4.941 | 4.613 | 4.609 | off NM5+NM7+NM4+NM6 60%, on NM2+NM0+NM3+NM1 40% |
| AOI22xp5_ASAP7_75t_L | -40 C, 0.63 V | highest power | A1 & !A2 & !B2 & B1 | 30.37 | 46.62 | 46.6 | off NM0+NM2+NM1+NM3 97%, on NM7+NM5+NM4+NM6 3% |
| AOI22xp5_ASAP7_75t_L | -40 C, 0.63 V | lowest IDDQ | A1 & A2 & B2 & B1 | 4.941 | 4.613 | 4.609 | off NM5+NM7+NM4+NM6 60%, on NM2+NM0+NM3+NM1 40% |
| AOI22xp5_ASAP7_75t_L | -40 C, 0.63 V | highest IDDQ | A1 & !A2 & !B2 & B1 | 30.37 | 46.62 | 46.6 | off NM0+NM2+NM1+NM3 97%, on NM7+NM5+NM4+NM6 3% |
| AOI22xp5_ASAP7_75t_L | -40 C, 0.7 V | lowest power | A1 & A2 & B2 & B1 | 7.078 | 4.984 | 4.759 | off NM5+NM7+NM4+NM6 50%, on NM2+NM0+NM3+NM1 50% |
| AOI22xp5_ASAP7_75t_L | -40 C, 0.7 V | highest power | A1 & !A2 & !B2 & B1 | 42.37 | 58.01 | 57.04 | off NM0+NM2+NM1+NM3 98%, on NM7+NM5+NM4+NM6 2% |
| AOI22xp5_ASAP7_75t_L | -40 C, 0.7 V | lowest IDDQ | A1 & A2 & B2 & B1 | 7.078 | 4.984 | 4.759 | off NM5+NM7+NM4+NM6 50%, on NM2+NM0+NM3+NM1 50% |
| AOI22xp5_ASAP7_75t_L | -40 C, 0.7 V | highest IDDQ | A1 & !A2 & !B2 & B1 | 42.37 | 58.01 | 57.04 | off NM0+NM2+NM1+NM3 98%, on NM7+NM5+NM4+NM6 2% |
| AOI22xp5_ASAP7_75t_L | -40 C, 0.77 V | lowest power | A1 & A2 & B2 & B1 | 9.892 | 4.893 | 4.893 | on NM2+NM0+NM3+NM1 61%, off NM5+NM7+NM4+NM6 39% |
| AOI22xp5_ASAP7_75t_L | -40 C, 0.77 V | highest power | A1 & !A2 & !B2 & B1 | 56.06 | 68.88 | 68.87 | off NM0+NM2+NM1+NM3 99%, on NM7+NM5+NM4+NM6 1% |
| AOI22xp5_ASAP7_75t_L | -40 C, 0.77 V | lowest IDDQ | A1 & A2 & B2 & B1 | 9.892 | 4.893 | 4.893 | on NM2+NM0+NM3+NM1 61%, off NM5+NM7+NM4+NM6 39% |
| AOI22xp5_ASAP7_75t_L | -40 C, 0.77 V | highest IDDQ | A1 & !A2 & !B2 & B1 | 56.06 | 68.88 | 68.87 | off NM0+NM2+NM1+NM3 99%, on NM7+NM5+NM4+NM6 1% |
| AOI22xp5_ASAP7_75t_L | 25 C, 0.63 V | lowest power | !A1 & !A2 & !B2 & !B1 | 196.2 | 311.4 | 312.9 | off NM2+NM0+NM1+NM3 98%, on NM5+NM7+NM4+NM6 2% |
| AOI22xp5_ASAP7_75t_L | 25 C, 0.63 V | highest power | !A1 & !A2 & B2 & B1 | 631 | 998.6 | 1005 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_L | 25 C, 0.63 V | lowest IDDQ | !A1 & !A2 & !B2 & !B1 | 196.2 | 311.4 | 312.9 | off NM2+NM0+NM1+NM3 98%, on NM5+NM7+NM4+NM6 2% |
| AOI22xp5_ASAP7_75t_L | 25 C, 0.63 V | highest IDDQ | !A1 & !A2 & B2 & B1 | 631 | 998.6 | 1005 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_L | 25 C, 0.7 V | lowest power | !A1 & !A2 & !B2 & !B1 | 229.2 | 327.4 | 327.4 | off NM2+NM0+NM1+NM3 99%, on NM5+NM7+NM4+NM6 1% |
| AOI22xp5_ASAP7_75t_L | 25 C, 0.7 V | highest power | !A1 & A2 & B2 & B1 | 772.7 | 1097 | 1097 | off NM5+NM7+NM4+NM6 99%, on NM2+NM0+NM3+NM1 1% |
| AOI22xp5_ASAP7_75t_L | 25 C, 0.7 V | lowest IDDQ | !A1 & !A2 & !B2 & !B1 | 229.2 | 327.4 | 327.4 | off NM2+NM0+NM1+NM3 99%, on NM5+NM7+NM4+NM6 1% |
| AOI22xp5_ASAP7_75t_L | 25 C, 0.7 V | highest IDDQ | !A1 & !A2 & B2 & B1 | 771.8 | 1098 | 1098 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_L | 25 C, 0.77 V | lowest power | !A1 & !A2 & !B2 & !B1 | 264.5 | 343.6 | 343.4 | off NM2+NM0+NM1+NM3 99%, on NM5+NM7+NM4+NM6 1% |
| AOI22xp5_ASAP7_75t_L | 25 C, 0.77 V | highest power | !A1 & A2 & B2 & B1 | 931.3 | 1199 | 1198 | off NM5+NM7+NM4+NM6 99%, on NM2+NM0+NM3+NM1 1% |
| AOI22xp5_ASAP7_75t_L | 25 C, 0.77 V | lowest IDDQ | !A1 & !A2 & !B2 & !B1 | 264.5 | 343.6 | 343.4 | off NM2+NM0+NM1+NM3 99%, on NM5+NM7+NM4+NM6 1% |
| AOI22xp5_ASAP7_75t_L | 25 C, 0.77 V | highest IDDQ | !A1 & !A2 & B2 & B1 | 929.2 | 1200 | 1199 | off NM7+NM5+NM4+NM6 99%, on NM2+NM0+NM3+NM1 1% |
| AOI22xp5_ASAP7_75t_L | 125 C, 0.63 V | lowest power | !A1 & !A2 & !B2 & !B1 | 5433 | 8624 | 8624 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_L | 125 C, 0.63 V | highest power | !A1 & !A2 & B2 & B1 | 3.032e+04 | 4.812e+04 | 4.811e+04 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_L | 125 C, 0.63 V | lowest IDDQ | !A1 & !A2 & !B2 & !B1 | 5433 | 8624 | 8624 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_L | 125 C, 0.63 V | highest IDDQ | !A1 & !A2 & B2 & B1 | 3.032e+04 | 4.812e+04 | 4.811e+04 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_L | 125 C, 0.7 V | lowest power | !A1 & !A2 & !B2 & !B1 | 6145 | 8779 | 8788 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_L | 125 C, 0.7 V | highest power | !A1 & !A2 & B2 & B1 | 3.592e+04 | 5.131e+04 | 5.137e+04 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_L | 125 C, 0.7 V | lowest IDDQ | !A1 & !A2 & !B2 & !B1 | 6145 | 8779 | 8788 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_L | 125 C, 0.7 V | highest IDDQ | !A1 & !A2 & B2 & B1 | 3.592e+04 | 5.131e+04 | 5.137e+04 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_L | 125 C, 0.77 V | lowest power | !A1 & !A2 & !B2 & !B1 | 6891 | 8949 | 8950 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_L | 125 C, 0.77 V | highest power | !A1 & !A2 & B2 & B1 | 4.223e+04 | 5.483e+04 | 5.483e+04 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_L | 125 C, 0.77 V | lowest IDDQ | !A1 & !A2 & !B2 & !B1 | 6891 | 8949 | 8950 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_L | 125 C, 0.77 V | highest IDDQ | !A1 & !A2 & B2 & B1 | 4.223e+04 | 5.483e+04 | 5.483e+04 | off NM7+NM5+NM4+NM6 100% |
| XOR2xp5_ASAP7_75t_L | -40 C, 0.63 V | lowest power | A & B | 12.75 | 17.52 | 17.6 | off NM8+NM7+NM9 75%, off NM5+NM6 12%, on NM2+NM3+NM4 8%, on NM0+NM1 5% |
| XOR2xp5_ASAP7_75t_L | -40 C, 0.63 V | highest power | A & !B | 35.09 | 54.36 | 54.34 | off NM2+NM4+NM3 83%, off NM5+NM6 14%, on NM8+NM7+NM9 3%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_L | -40 C, 0.63 V | lowest IDDQ | A & B | 12.75 | 17.52 | 17.6 | off NM8+NM7+NM9 75%, off NM5+NM6 12%, on NM2+NM3+NM4 8%, on NM0+NM1 5% |
| XOR2xp5_ASAP7_75t_L | -40 C, 0.63 V | highest IDDQ | A & !B | 35.09 | 54.36 | 54.34 | off NM2+NM4+NM3 83%, off NM5+NM6 14%, on NM8+NM7+NM9 3%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_L | -40 C, 0.7 V | lowest power | A & B | 17.04 | 20.03 | 19.42 | off NM8+NM7+NM9 72%, on NM2+NM3+NM4 10%, off NM5+NM6 10%, on NM0+NM1 7% |
| XOR2xp5_ASAP7_75t_L | -40 C, 0.7 V | highest power | A & !B | 48.35 | 66.94 | 65.67 | off NM2+NM4+NM3 84%, off NM5+NM6 13%, on NM8+NM7+NM9 2%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_L | -40 C, 0.7 V | lowest IDDQ | A & B | 17.04 | 20.03 | 19.42 | off NM8+NM7+NM9 72%, on NM2+NM3+NM4 10%, off NM5+NM6 10%, on NM0+NM1 7% |
| XOR2xp5_ASAP7_75t_L | -40 C, 0.7 V | highest IDDQ | A & !B | 48.35 | 66.94 | 65.67 | off NM2+NM4+NM3 84%, off NM5+NM6 13%, on NM8+NM7+NM9 2%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_L | -40 C, 0.77 V | lowest power | A & B | 21.59 | 21.38 | 21.39 | off NM8+NM7+NM9 68%, on NM2+NM3+NM4 14%, on NM0+NM1 9%, off NM5+NM6 9% |
| XOR2xp5_ASAP7_75t_L | -40 C, 0.77 V | highest power | A & !B | 63 | 78.51 | 78.51 | off NM2+NM4+NM3 86%, off NM5+NM6 12%, on NM0+NM1 2%, on NM8+NM7+NM9 1% |
| XOR2xp5_ASAP7_75t_L | -40 C, 0.77 V | lowest IDDQ | A & B | 21.59 | 21.38 | 21.39 | off NM8+NM7+NM9 68%, on NM2+NM3+NM4 14%, on NM0+NM1 9%, off NM5+NM6 9% |
| XOR2xp5_ASAP7_75t_L | -40 C, 0.77 V | highest IDDQ | A & !B | 63 | 78.51 | 78.51 | off NM2+NM4+NM3 86%, off NM5+NM6 12%, on NM0+NM1 2%, on NM8+NM7+NM9 1% |
| XOR2xp5_ASAP7_75t_L | 25 C, 0.63 V | lowest power | !A & !B | 642.7 | 1020 | 1027 | off NM0+NM1 51%, off NM8+NM7+NM9 49% |
| XOR2xp5_ASAP7_75t_L | 25 C, 0.63 V | highest power | !A & B | 798.1 | 1266 | 1274 | off NM2+NM4+NM3 60%, off NM5+NM6 39% |
| XOR2xp5_ASAP7_75t_L | 25 C, 0.63 V | lowest IDDQ | !A & !B | 642.7 | 1020 | 1027 | off NM0+NM1 51%, off NM8+NM7+NM9 49% |
| XOR2xp5_ASAP7_75t_L | 25 C, 0.63 V | highest IDDQ | !A & B | 798.1 | 1266 | 1274 | off NM2+NM4+NM3 60%, off NM5+NM6 39% |
| XOR2xp5_ASAP7_75t_L | 25 C, 0.7 V | lowest power | !A & !B | 775.5 | 1108 | 1108 | off NM0+NM1 50%, off NM8+NM7+NM9 50% |
| XOR2xp5_ASAP7_75t_L | 25 C, 0.7 V | highest power | !A & B | 961 | 1371 | 1371 | off NM2+NM4+NM3 60%, off NM5+NM6 40% |
| XOR2xp5_ASAP7_75t_L | 25 C, 0.7 V | lowest IDDQ | !A & !B | 775.5 | 1108 | 1108 | off NM0+NM1 50%, off NM8+NM7+NM9 50% |
| XOR2xp5_ASAP7_75t_L | 25 C, 0.7 V | highest IDDQ | !A & B | 961 | 1371 | 1371 | off NM2+NM4+NM3 60%, off NM5+NM6 40% |
| XOR2xp5_ASAP7_75t_L | 25 C, 0.77 V | lowest power | !A & !B | 921.1 | 1196 | 1196 | off NM8+NM7+NM9 50%, off NM0+NM1 49% |
| XOR2xp5_ASAP7_75t_L | 25 C, 0.77 V | highest power | !A & B | 1138 | 1476 | 1475 | off NM2+NM4+NM3 59%, off NM5+NM6 41% |
| XOR2xp5_ASAP7_75t_L | 25 C, 0.77 V | lowest IDDQ | !A & !B | 921.1 | 1196 | 1196 | off NM8+NM7+NM9 50%, off NM0+NM1 49% |
| XOR2xp5_ASAP7_75t_L | 25 C, 0.77 V | highest IDDQ | !A & B | 1138 | 1476 | 1475 | off NM2+NM4+NM3 59%, off NM5+NM6 41% |
| XOR2xp5_ASAP7_75t_L | 125 C, 0.63 V | lowest power | !A & !B | 2.412e+04 | 3.829e+04 | 3.835e+04 | off NM8+NM7+NM9 63%, off NM0+NM1 37% |
| XOR2xp5_ASAP7_75t_L | 125 C, 0.63 V | highest power | A & B | 3.468e+04 | 5.504e+04 | 5.504e+04 | off NM8+NM7+NM9 84%, off NM5+NM6 16% |
| XOR2xp5_ASAP7_75t_L | 125 C, 0.63 V | lowest IDDQ | !A & !B | 2.412e+04 | 3.829e+04 | 3.835e+04 | off NM8+NM7+NM9 63%, off NM0+NM1 37% |
| XOR2xp5_ASAP7_75t_L | 125 C, 0.63 V | highest IDDQ | A & B | 3.468e+04 | 5.504e+04 | 5.504e+04 | off NM8+NM7+NM9 84%, off NM5+NM6 16% |
| XOR2xp5_ASAP7_75t_L | 125 C, 0.7 V | lowest power | !A & !B | 2.835e+04 | 4.051e+04 | 4.061e+04 | off NM8+NM7+NM9 63%, off NM0+NM1 37% |
| XOR2xp5_ASAP7_75t_L | 125 C, 0.7 V | highest power | A & B | 4.077e+04 | 5.823e+04 | 5.83e+04 | off NM8+NM7+NM9 84%, off NM5+NM6 16% |
| XOR2xp5_ASAP7_75t_L | 125 C, 0.7 V | lowest IDDQ | !A & !B | 2.835e+04 | 4.051e+04 | 4.061e+04 | off NM8+NM7+NM9 63%, off NM0+NM1 37% |
| XOR2xp5_ASAP7_75t_L | 125 C, 0.7 V | highest IDDQ | A & B | 4.077e+04 | 5.823e+04 | 5.83e+04 | off NM8+NM7+NM9 84%, off NM5+NM6 16% |
| XOR2xp5_ASAP7_75t_L | 125 C, 0.77 V | lowest power | !A & !B | 3.306e+04 | 4.293e+04 | 4.299e+04 | off NM8+NM7+NM9 64%, off NM0+NM1 36% |
| XOR2xp5_ASAP7_75t_L | 125 C, 0.77 V | highest power | A & B | 4.756e+04 | 6.174e+04 | 6.175e+04 | off NM8+NM7+NM9 85%, off NM5+NM6 15% |
| XOR2xp5_ASAP7_75t_L | 125 C, 0.77 V | lowest IDDQ | !A & !B | 3.306e+04 | 4.293e+04 | 4.299e+04 | off NM8+NM7+NM9 64%, off NM0+NM1 36% |
| XOR2xp5_ASAP7_75t_L | 125 C, 0.77 V | highest IDDQ | A & B | 4.756e+04 | 6.174e+04 | 6.175e+04 | off NM8+NM7+NM9 85%, off NM5+NM6 15% |
| MAJIxp5_ASAP7_75t_L | -40 C, 0.63 V | lowest power | B & C & A | 6.254 | 5.907 | 5.902 | off NM5+NM9+NM7+NM6+NM8 60%, on NM0+NM4+NM2+NM1+NM3 40% |
| MAJIxp5_ASAP7_75t_L | -40 C, 0.63 V | highest power | !B & !C & A | 36.43 | 57.82 | 57.79 | off NM4+NM0+NM2+NM3+NM1 95%, on NM9+NM5+NM7+NM6+NM8 5% |
| MAJIxp5_ASAP7_75t_L | -40 C, 0.63 V | lowest IDDQ | B & C & A | 6.254 | 5.907 | 5.902 | off NM5+NM9+NM7+NM6+NM8 60%, on NM0+NM4+NM2+NM1+NM3 40% |
| MAJIxp5_ASAP7_75t_L | -40 C, 0.63 V | highest IDDQ | !B & !C & A | 36.43 | 57.82 | 57.79 | off NM4+NM0+NM2+NM3+NM1 95%, on NM9+NM5+NM7+NM6+NM8 5% |
| MAJIxp5_ASAP7_75t_L | -40 C, 0.7 V | lowest power | B & C & A | 8.948 | 6.393 | 6.153 | off NM5+NM9+NM7+NM6+NM8 51%, on NM0+NM4+NM2+NM1+NM3 49% |
| MAJIxp5_ASAP7_75t_L | -40 C, 0.7 V | highest power | !B & !C & A | 50.65 | 72.35 | 71.11 | off NM4+NM0+NM2+NM3+NM1 97%, on NM9+NM5+NM7+NM6+NM8 3% |
| MAJIxp5_ASAP7_75t_L | -40 C, 0.7 V | lowest IDDQ | B & C & A | 8.948 | 6.393 | 6.153 | off NM5+NM9+NM7+NM6+NM8 51%, on NM0+NM4+NM2+NM1+NM3 49% |
| MAJIxp5_ASAP7_75t_L | -40 C, 0.7 V | highest IDDQ | !B & !C & A | 50.65 | 72.35 | 71.11 | off NM4+NM0+NM2+NM3+NM1 97%, on NM9+NM5+NM7+NM6+NM8 3% |
| MAJIxp5_ASAP7_75t_L | -40 C, 0.77 V | lowest power | B & C & A | 12.57 | 6.401 | 6.397 | on NM0+NM4+NM2+NM1+NM3 60%, off NM5+NM9+NM7+NM6+NM8 40% |
| MAJIxp5_ASAP7_75t_L | -40 C, 0.77 V | highest power | !B & !C & A | 66.65 | 86.55 | 86.55 | off NM4+NM0+NM2+NM3+NM1 98%, on NM9+NM5+NM7+NM6+NM8 2% |
| MAJIxp5_ASAP7_75t_L | -40 C, 0.77 V | lowest IDDQ | B & C & A | 12.57 | 6.401 | 6.397 | on NM0+NM4+NM2+NM1+NM3 60%, off NM5+NM9+NM7+NM6+NM8 40% |
| MAJIxp5_ASAP7_75t_L | -40 C, 0.77 V | highest IDDQ | !B & !C & A | 66.65 | 86.55 | 86.55 | off NM4+NM0+NM2+NM3+NM1 98%, on NM9+NM5+NM7+NM6+NM8 2% |
| MAJIxp5_ASAP7_75t_L | 25 C, 0.63 V | lowest power | !B & !C & !A | 237 | 376.2 | 378.3 | off NM4+NM0+NM2+NM3+NM1 98%, on NM5+NM9+NM7+NM6+NM8 2% |
| MAJIxp5_ASAP7_75t_L | 25 C, 0.63 V | highest power | B & C & !A | 698.9 | 1103 | 1117 | off NM5+NM9+NM7+NM6+NM8 99%, on NM0+NM4+NM2+NM1+NM3 1% |
| MAJIxp5_ASAP7_75t_L | 25 C, 0.63 V | lowest IDDQ | !B & !C & !A | 237 | 376.2 | 378.3 | off NM4+NM0+NM2+NM3+NM1 98%, on NM5+NM9+NM7+NM6+NM8 2% |
| MAJIxp5_ASAP7_75t_L | 25 C, 0.63 V | highest IDDQ | B & C & !A | 698.9 | 1103 | 1117 | off NM5+NM9+NM7+NM6+NM8 99%, on NM0+NM4+NM2+NM1+NM3 1% |
| MAJIxp5_ASAP7_75t_L | 25 C, 0.7 V | lowest power | !B & !C & !A | 277.2 | 396 | 396 | off NM4+NM0+NM2+NM3+NM1 99%, on NM5+NM9+NM7+NM6+NM8 1% |
| MAJIxp5_ASAP7_75t_L | 25 C, 0.7 V | highest power | B & C & !A | 852.4 | 1208 | 1208 | off NM5+NM9+NM7+NM6+NM8 99%, on NM0+NM4+NM2+NM1+NM3 1% |
| MAJIxp5_ASAP7_75t_L | 25 C, 0.7 V | lowest IDDQ | !B & !C & !A | 277.2 | 396 | 396 | off NM4+NM0+NM2+NM3+NM1 99%, on NM5+NM9+NM7+NM6+NM8 1% |
| MAJIxp5_ASAP7_75t_L | 25 C, 0.7 V | highest IDDQ | B & C & !A | 852.4 | 1208 | 1208 | off NM5+NM9+NM7+NM6+NM8 99%, on NM0+NM4+NM2+NM1+NM3 1% |
| MAJIxp5_ASAP7_75t_L | 25 C, 0.77 V | lowest power | !B & !C & !A | 319.7 | 415.2 | 415 | off NM4+NM0+NM2+NM3+NM1 99%, on NM5+NM9+NM7+NM6+NM8 1% |
| MAJIxp5_ASAP7_75t_L | 25 C, 0.77 V | highest power | B & C & !A | 1017 | 1307 | 1306 | off NM5+NM9+NM7+NM6+NM8 99%, on NM0+NM4+NM2+NM1+NM3 1% |
| MAJIxp5_ASAP7_75t_L | 25 C, 0.77 V | lowest IDDQ | !B & !C & !A | 319.7 | 415.2 | 415 | off NM4+NM0+NM2+NM3+NM1 99%, on NM5+NM9+NM7+NM6+NM8 1% |
| MAJIxp5_ASAP7_75t_L | 25 C, 0.77 V | highest IDDQ | B & C & !A | 1017 | 1307 | 1306 | off NM5+NM9+NM7+NM6+NM8 99%, on NM0+NM4+NM2+NM1+NM3 1% |
| MAJIxp5_ASAP7_75t_L | 125 C, 0.63 V | lowest power | !B & !C & !A | 6583 | 1.045e+04 | 1.045e+04 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_L | 125 C, 0.63 V | highest power | B & C & !A | 3.468e+04 | 5.504e+04 | 5.503e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_L | 125 C, 0.63 V | lowest IDDQ | !B & !C & !A | 6583 | 1.045e+04 | 1.045e+04 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_L | 125 C, 0.63 V | highest IDDQ | B & C & !A | 3.468e+04 | 5.504e+04 | 5.503e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_L | 125 C, 0.7 V | lowest power | !B & !C & !A | 7476 | 1.068e+04 | 1.069e+04 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_L | 125 C, 0.7 V | highest power | B & C & !A | 4.077e+04 | 5.823e+04 | 5.83e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_L | 125 C, 0.7 V | lowest IDDQ | !B & !C & !A | 7476 | 1.068e+04 | 1.069e+04 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_L | 125 C, 0.7 V | highest IDDQ | B & C & !A | 4.077e+04 | 5.823e+04 | 5.83e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_L | 125 C, 0.77 V | lowest power | !B & !C & !A | 8417 | 1.093e+04 | 1.093e+04 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_L | 125 C, 0.77 V | highest power | B & C & !A | 4.756e+04 | 6.174e+04 | 6.174e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_L | 125 C, 0.77 V | lowest IDDQ | !B & !C & !A | 8417 | 1.093e+04 | 1.093e+04 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_L | 125 C, 0.77 V | highest IDDQ | B & C & !A | 4.756e+04 | 6.174e+04 | 6.174e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| FAx1_ASAP7_75t_L | -40 C, 0.63 V | lowest power | A & B & CI | 24.4 | 29.86 | 29.71 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 62%, off NM13+NM15+NM12+NM16+NM14 15%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 12%, on NM3+NM1+NM0+NM4+NM2 10% |
| FAx1_ASAP7_75t_L | -40 C, 0.63 V | highest power | !A & !B & !CI | 70.89 | 112.5 | 112.5 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 64%, off NM3+NM1+NM2+NM0+NM4 29%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 4%, on NM15+NM13+NM12+NM16+NM14 3% |
| FAx1_ASAP7_75t_L | -40 C, 0.63 V | lowest IDDQ | A & B & CI | 24.4 | 29.86 | 29.71 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 62%, off NM13+NM15+NM12+NM16+NM14 15%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 12%, on NM3+NM1+NM0+NM4+NM2 10% |
| FAx1_ASAP7_75t_L | -40 C, 0.63 V | highest IDDQ | !A & !B & !CI | 70.89 | 112.5 | 112.5 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 64%, off NM3+NM1+NM2+NM0+NM4 29%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 4%, on NM15+NM13+NM12+NM16+NM14 3% |
| FAx1_ASAP7_75t_L | -40 C, 0.7 V | lowest power | A & B & CI | 33.25 | 33.41 | 32.66 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 57%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 16%, off NM13+NM15+NM12+NM16+NM14 14%, on NM3+NM1+NM0+NM4+NM2 13% |
| FAx1_ASAP7_75t_L | -40 C, 0.7 V | highest power | !A & !B & !CI | 98.57 | 140.8 | 138.9 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 65%, off NM3+NM1+NM2+NM0+NM4 31%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 2%, on NM15+NM13+NM12+NM16+NM14 2% |
| FAx1_ASAP7_75t_L | -40 C, 0.7 V | lowest IDDQ | A & B & CI | 33.25 | 33.41 | 32.66 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 57%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 16%, off NM13+NM15+NM12+NM16+NM14 14%, on NM3+NM1+NM0+NM4+NM2 13% |
| FAx1_ASAP7_75t_L | -40 C, 0.7 V | highest IDDQ | !A & !B & !CI | 98.57 | 140.8 | 138.9 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 65%, off NM3+NM1+NM2+NM0+NM4 31%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 2%, on NM15+NM13+NM12+NM16+NM14 2% |
| FAx1_ASAP7_75t_L | -40 C, 0.77 V | lowest power | A & B & CI | 44.5 | 35.93 | 35.87 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 51%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 20%, on NM3+NM1+NM0+NM4+NM2 17%, off NM13+NM15+NM12+NM16+NM14 11% |
| FAx1_ASAP7_75t_L | -40 C, 0.77 V | highest power | !A & !B & !CI | 130 | 168.9 | 168.8 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 66%, off NM3+NM1+NM2+NM0+NM4 31%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 1%, on NM15+NM13+NM12+NM16+NM14 1% |
| FAx1_ASAP7_75t_L | -40 C, 0.77 V | lowest IDDQ | A & B & CI | 44.5 | 35.93 | 35.87 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 51%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 20%, on NM3+NM1+NM0+NM4+NM2 17%, off NM13+NM15+NM12+NM16+NM14 11% |
| FAx1_ASAP7_75t_L | -40 C, 0.77 V | highest IDDQ | !A & !B & !CI | 130 | 168.9 | 168.8 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 66%, off NM3+NM1+NM2+NM0+NM4 31%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 1%, on NM15+NM13+NM12+NM16+NM14 1% |
| FAx1_ASAP7_75t_L | 25 C, 0.63 V | lowest power | !A & !B & !CI | 1004 | 1593 | 1604 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_L | 25 C, 0.63 V | highest power | A & B & CI | 1221 | 1923 | 1927 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 78%, off NM13+NM15+NM12+NM16+NM14 21% |
| FAx1_ASAP7_75t_L | 25 C, 0.63 V | lowest IDDQ | !A & !B & !CI | 1004 | 1593 | 1604 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_L | 25 C, 0.63 V | highest IDDQ | A & B & CI | 1221 | 1923 | 1927 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 78%, off NM13+NM15+NM12+NM16+NM14 21% |
| FAx1_ASAP7_75t_L | 25 C, 0.7 V | lowest power | !A & !B & !CI | 1189 | 1699 | 1697 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_L | 25 C, 0.7 V | highest power | A & B & CI | 1469 | 2073 | 2072 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 78%, off NM13+NM15+NM12+NM16+NM14 21%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 1%, on NM3+NM1+NM0+NM4+NM2 1% |
| FAx1_ASAP7_75t_L | 25 C, 0.7 V | lowest IDDQ | !A & !B & !CI | 1189 | 1699 | 1697 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_L | 25 C, 0.7 V | highest IDDQ | A & B & CI | 1469 | 2073 | 2072 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 78%, off NM13+NM15+NM12+NM16+NM14 21%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 1%, on NM3+NM1+NM0+NM4+NM2 1% |
| FAx1_ASAP7_75t_L | 25 C, 0.77 V | lowest power | !A & !B & !CI | 1387 | 1802 | 1798 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_L | 25 C, 0.77 V | highest power | A & B & CI | 1747 | 2230 | 2228 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 79%, off NM13+NM15+NM12+NM16+NM14 20%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 1%, on NM3+NM1+NM0+NM4+NM2 1% |
| FAx1_ASAP7_75t_L | 25 C, 0.77 V | lowest IDDQ | !A & !B & !CI | 1387 | 1802 | 1798 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_L | 25 C, 0.77 V | highest IDDQ | !A & !B & CI | 1723 | 2231 | 2230 | off NM20+NM22+NM18+NM17+NM21+NM23+NM19 54%, off NM3+NM1+NM2+NM0+NM4 46% |
| FAx1_ASAP7_75t_L | 125 C, 0.63 V | lowest power | !A & !B & !CI | 2.77e+04 | 4.397e+04 | 4.397e+04 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 24% |
| FAx1_ASAP7_75t_L | 125 C, 0.63 V | highest power | A & B & CI | 6.057e+04 | 9.61e+04 | 9.61e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 23% |
| FAx1_ASAP7_75t_L | 125 C, 0.63 V | lowest IDDQ | !A & !B & !CI | 2.77e+04 | 4.397e+04 | 4.397e+04 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 24% |
| FAx1_ASAP7_75t_L | 125 C, 0.63 V | highest IDDQ | A & B & CI | 6.057e+04 | 9.61e+04 | 9.61e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 23% |
| FAx1_ASAP7_75t_L | 125 C, 0.7 V | lowest power | !A & !B & !CI | 3.189e+04 | 4.555e+04 | 4.56e+04 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_L | 125 C, 0.7 V | highest power | A & B & CI | 7.093e+04 | 1.013e+05 | 1.014e+05 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 23% |
| FAx1_ASAP7_75t_L | 125 C, 0.7 V | lowest IDDQ | !A & !B & !CI | 3.189e+04 | 4.555e+04 | 4.56e+04 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_L | 125 C, 0.7 V | highest IDDQ | A & B & CI | 7.093e+04 | 1.013e+05 | 1.014e+05 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 23% |
| FAx1_ASAP7_75t_L | 125 C, 0.77 V | lowest power | !A & !B & !CI | 3.639e+04 | 4.727e+04 | 4.727e+04 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_L | 125 C, 0.77 V | highest power | A & B & CI | 8.242e+04 | 1.07e+05 | 1.07e+05 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 78%, off NM13+NM15+NM12+NM16+NM14 22% |
| FAx1_ASAP7_75t_L | 125 C, 0.77 V | lowest IDDQ | !A & !B & !CI | 3.639e+04 | 4.727e+04 | 4.727e+04 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_L | 125 C, 0.77 V | highest IDDQ | A & B & CI | 8.242e+04 | 1.07e+05 | 1.07e+05 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 78%, off NM13+NM15+NM12+NM16+NM14 22% |
| INVx1_ASAP7_75t_L | -40 C, 0.63 V | lowest power | A | 5.589 | 8.055 | 8.049 | off NM1 91%, on NM0 9% |
| INVx1_ASAP7_75t_L | -40 C, 0.63 V | highest power | !A | 14.69 | 23.31 | 23.3 | off NM0 97%, on NM1 3% |
| INVx1_ASAP7_75t_L | -40 C, 0.63 V | lowest IDDQ | A | 5.589 | 8.055 | 8.049 | off NM1 91%, on NM0 9% |
| INVx1_ASAP7_75t_L | -40 C, 0.63 V | highest IDDQ | !A | 14.69 | 23.31 | 23.3 | off NM0 97%, on NM1 3% |
| INVx1_ASAP7_75t_L | -40 C, 0.7 V | lowest power | A | 7.427 | 9.317 | 9.01 | off NM1 88%, on NM0 12% |
| INVx1_ASAP7_75t_L | -40 C, 0.7 V | highest power | !A | 20.3 | 29 | 28.52 | off NM0 98%, on NM1 2% |
| INVx1_ASAP7_75t_L | -40 C, 0.7 V | lowest IDDQ | A | 7.427 | 9.317 | 9.01 | off NM1 88%, on NM0 12% |
| INVx1_ASAP7_75t_L | -40 C, 0.7 V | highest IDDQ | !A | 20.3 | 29 | 28.52 | off NM0 98%, on NM1 2% |
| INVx1_ASAP7_75t_L | -40 C, 0.77 V | lowest power | A | 9.306 | 10.08 | 10.08 | off NM1 84%, on NM0 16% |
| INVx1_ASAP7_75t_L | -40 C, 0.77 V | highest power | !A | 26.52 | 34.44 | 34.44 | off NM0 99%, on NM1 1% |
| INVx1_ASAP7_75t_L | -40 C, 0.77 V | lowest IDDQ | A | 9.306 | 10.08 | 10.08 | off NM1 84%, on NM0 16% |
| INVx1_ASAP7_75t_L | -40 C, 0.77 V | highest IDDQ | !A | 26.52 | 34.44 | 34.44 | off NM0 99%, on NM1 1% |
| INVx1_ASAP7_75t_L | 25 C, 0.63 V | lowest power | !A | 244.3 | 387.8 | 390.5 | off NM0 100% |
| INVx1_ASAP7_75t_L | 25 C, 0.63 V | highest power | A | 314.5 | 497.7 | 501.3 | off NM1 100% |
| INVx1_ASAP7_75t_L | 25 C, 0.63 V | lowest IDDQ | !A | 244.3 | 387.8 | 390.5 | off NM0 100% |
| INVx1_ASAP7_75t_L | 25 C, 0.63 V | highest IDDQ | A | 314.5 | 497.7 | 501.3 | off NM1 100% |
| INVx1_ASAP7_75t_L | 25 C, 0.7 V | lowest power | !A | 291.4 | 416.2 | 416.2 | off NM0 100% |
| INVx1_ASAP7_75t_L | 25 C, 0.7 V | highest power | A | 385.3 | 548 | 547.9 | off NM1 100% |
| INVx1_ASAP7_75t_L | 25 C, 0.7 V | lowest IDDQ | !A | 291.4 | 416.2 | 416.2 | off NM0 100% |
| INVx1_ASAP7_75t_L | 25 C, 0.7 V | highest IDDQ | A | 385.3 | 548 | 547.9 | off NM1 100% |
| INVx1_ASAP7_75t_L | 25 C, 0.77 V | lowest power | !A | 341.6 | 443.7 | 443.6 | off NM0 100% |
| INVx1_ASAP7_75t_L | 25 C, 0.77 V | highest power | A | 464.1 | 599.1 | 598.7 | off NM1 99%, on NM0 1% |
| INVx1_ASAP7_75t_L | 25 C, 0.77 V | lowest IDDQ | !A | 341.6 | 443.7 | 443.6 | off NM0 100% |
| INVx1_ASAP7_75t_L | 25 C, 0.77 V | highest IDDQ | A | 464.1 | 599.1 | 598.7 | off NM1 99%, on NM0 1% |
| INVx1_ASAP7_75t_L | 125 C, 0.63 V | lowest power | !A | 6711 | 1.065e+04 | 1.065e+04 | off NM0 100% |
| INVx1_ASAP7_75t_L | 125 C, 0.63 V | highest power | A | 1.519e+04 | 2.411e+04 | 2.411e+04 | off NM1 100% |
| INVx1_ASAP7_75t_L | 125 C, 0.63 V | lowest IDDQ | !A | 6711 | 1.065e+04 | 1.065e+04 | off NM0 100% |
| INVx1_ASAP7_75t_L | 125 C, 0.63 V | highest IDDQ | A | 1.519e+04 | 2.411e+04 | 2.411e+04 | off NM1 100% |
| INVx1_ASAP7_75t_L | 125 C, 0.7 V | lowest power | !A | 7779 | 1.111e+04 | 1.112e+04 | off NM0 100% |
| INVx1_ASAP7_75t_L | 125 C, 0.7 V | highest power | A | 1.8e+04 | 2.571e+04 | 2.574e+04 | off NM1 100% |
| INVx1_ASAP7_75t_L | 125 C, 0.7 V | lowest IDDQ | !A | 7779 | 1.111e+04 | 1.112e+04 | off NM0 100% |
| INVx1_ASAP7_75t_L | 125 C, 0.7 V | highest IDDQ | A | 1.8e+04 | 2.571e+04 | 2.574e+04 | off NM1 100% |
| INVx1_ASAP7_75t_L | 125 C, 0.77 V | lowest power | !A | 8938 | 1.161e+04 | 1.161e+04 | off NM0 100% |
| INVx1_ASAP7_75t_L | 125 C, 0.77 V | highest power | A | 2.116e+04 | 2.747e+04 | 2.747e+04 | off NM1 100% |
| INVx1_ASAP7_75t_L | 125 C, 0.77 V | lowest IDDQ | !A | 8938 | 1.161e+04 | 1.161e+04 | off NM0 100% |
| INVx1_ASAP7_75t_L | 125 C, 0.77 V | highest IDDQ | A | 2.116e+04 | 2.747e+04 | 2.747e+04 | off NM1 100% |
| NAND2xp5_ASAP7_75t_L | -40 C, 0.63 V | lowest power | A & B | 7.784 | 10.74 | 10.73 | off NM3+NM2 87%, on NM0+NM1 13% |
| NAND2xp5_ASAP7_75t_L | -40 C, 0.63 V | highest power | A & !B | 15.04 | 23.08 | 23.07 | off NM0+NM1 98%, on NM2+NM3 2% |
| NAND2xp5_ASAP7_75t_L | -40 C, 0.63 V | lowest IDDQ | A & B | 7.784 | 10.74 | 10.73 | off NM3+NM2 87%, on NM0+NM1 13% |
| NAND2xp5_ASAP7_75t_L | -40 C, 0.63 V | highest IDDQ | A & !B | 15.04 | 23.08 | 23.07 | off NM0+NM1 98%, on NM2+NM3 2% |
| NAND2xp5_ASAP7_75t_L | -40 C, 0.7 V | lowest power | A & B | 10.49 | 12.42 | 12.01 | off NM3+NM2 83%, on NM0+NM1 17% |
| NAND2xp5_ASAP7_75t_L | -40 C, 0.7 V | highest power | A & !B | 21.06 | 28.82 | 28.34 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_L | -40 C, 0.7 V | lowest IDDQ | A & B | 10.49 | 12.42 | 12.01 | off NM3+NM2 83%, on NM0+NM1 17% |
| NAND2xp5_ASAP7_75t_L | -40 C, 0.7 V | highest IDDQ | A & !B | 21.06 | 28.82 | 28.34 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_L | -40 C, 0.77 V | lowest power | A & B | 13.42 | 13.44 | 13.44 | off NM3+NM2 77%, on NM0+NM1 23% |
| NAND2xp5_ASAP7_75t_L | -40 C, 0.77 V | highest power | A & !B | 27.92 | 34.3 | 34.3 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_L | -40 C, 0.77 V | lowest IDDQ | A & B | 13.42 | 13.44 | 13.44 | off NM3+NM2 77%, on NM0+NM1 23% |
| NAND2xp5_ASAP7_75t_L | -40 C, 0.77 V | highest IDDQ | A & !B | 27.92 | 34.3 | 34.3 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_L | 25 C, 0.63 V | lowest power | !A & !B | 97.58 | 154.9 | 155.7 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_L | 25 C, 0.63 V | highest power | A & B | 420 | 663.6 | 668.4 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_L | 25 C, 0.63 V | lowest IDDQ | !A & !B | 97.58 | 154.9 | 155.7 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_L | 25 C, 0.63 V | highest IDDQ | A & B | 420 | 663.6 | 668.4 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_L | 25 C, 0.7 V | lowest power | !A & !B | 114.2 | 163.1 | 163.1 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_L | 25 C, 0.7 V | highest power | A & B | 514.8 | 730.7 | 730.6 | off NM3+NM2 99%, on NM0+NM1 1% |
| NAND2xp5_ASAP7_75t_L | 25 C, 0.7 V | lowest IDDQ | !A & !B | 114.2 | 163.1 | 163.1 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_L | 25 C, 0.7 V | highest IDDQ | A & B | 514.8 | 730.7 | 730.6 | off NM3+NM2 99%, on NM0+NM1 1% |
| NAND2xp5_ASAP7_75t_L | 25 C, 0.77 V | lowest power | !A & !B | 131.9 | 171.3 | 171.2 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_L | 25 C, 0.77 V | highest power | A & B | 620.6 | 798.7 | 798.3 | off NM3+NM2 99%, on NM0+NM1 1% |
| NAND2xp5_ASAP7_75t_L | 25 C, 0.77 V | lowest IDDQ | !A & !B | 131.9 | 171.3 | 171.2 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_L | 25 C, 0.77 V | highest IDDQ | A & B | 620.6 | 798.7 | 798.3 | off NM3+NM2 99%, on NM0+NM1 1% |
| NAND2xp5_ASAP7_75t_L | 125 C, 0.63 V | lowest power | !A & !B | 2716 | 4311 | 4311 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_L | 125 C, 0.63 V | highest power | A & B | 2.025e+04 | 3.214e+04 | 3.214e+04 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_L | 125 C, 0.63 V | lowest IDDQ | !A & !B | 2716 | 4311 | 4311 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_L | 125 C, 0.63 V | highest IDDQ | A & B | 2.025e+04 | 3.214e+04 | 3.214e+04 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_L | 125 C, 0.7 V | lowest power | !A & !B | 3072 | 4388 | 4393 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_L | 125 C, 0.7 V | highest power | A & B | 2.4e+04 | 3.427e+04 | 3.432e+04 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_L | 125 C, 0.7 V | lowest IDDQ | !A & !B | 3072 | 4388 | 4393 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_L | 125 C, 0.7 V | highest IDDQ | A & B | 2.4e+04 | 3.427e+04 | 3.432e+04 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_L | 125 C, 0.77 V | lowest power | !A & !B | 3445 | 4474 | 4474 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_L | 125 C, 0.77 V | highest power | A & B | 2.821e+04 | 3.663e+04 | 3.663e+04 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_L | 125 C, 0.77 V | lowest IDDQ | !A & !B | 3445 | 4474 | 4474 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_L | 125 C, 0.77 V | highest IDDQ | A & B | 2.821e+04 | 3.663e+04 | 3.663e+04 | off NM3+NM2 100% |
| NOR2xp33_ASAP7_75t_L | -40 C, 0.63 V | lowest power | A & B | 1.317 | 1.541 | 1.541 | off NM2+NM3 75%, on NM0+NM1 25% |
| NOR2xp33_ASAP7_75t_L | -40 C, 0.63 V | highest power | !A & !B | 10.08 | 16.01 | 16 | off NM0+NM1 94%, on NM2+NM3 6% |
| NOR2xp33_ASAP7_75t_L | -40 C, 0.63 V | lowest IDDQ | A & B | 1.317 | 1.541 | 1.541 | off NM2+NM3 75%, on NM0+NM1 25% |
| NOR2xp33_ASAP7_75t_L | -40 C, 0.63 V | highest IDDQ | !A & !B | 10.08 | 16.01 | 16 | off NM0+NM1 94%, on NM2+NM3 6% |
| NOR2xp33_ASAP7_75t_L | -40 C, 0.7 V | lowest power | A & B | 1.755 | 1.64 | 1.584 | off NM2+NM3 66%, on NM0+NM1 34% |
| NOR2xp33_ASAP7_75t_L | -40 C, 0.7 V | highest power | !A & !B | 13.79 | 19.7 | 19.37 | off NM0+NM1 96%, on NM2+NM3 4% |
| NOR2xp33_ASAP7_75t_L | -40 C, 0.7 V | lowest IDDQ | A & B | 1.755 | 1.64 | 1.584 | off NM2+NM3 66%, on NM0+NM1 34% |
| NOR2xp33_ASAP7_75t_L | -40 C, 0.7 V | highest IDDQ | !A & !B | 13.79 | 19.7 | 19.37 | off NM0+NM1 96%, on NM2+NM3 4% |
| NOR2xp33_ASAP7_75t_L | -40 C, 0.77 V | lowest power | A & B | 2.29 | 1.633 | 1.635 | off NM2+NM3 56%, on NM0+NM1 44% |
| NOR2xp33_ASAP7_75t_L | -40 C, 0.77 V | highest power | !A & !B | 17.89 | 23.23 | 23.23 | off NM0+NM1 98%, on NM2+NM3 2% |
| NOR2xp33_ASAP7_75t_L | -40 C, 0.77 V | lowest IDDQ | A & B | 2.29 | 1.633 | 1.635 | off NM2+NM3 56%, on NM0+NM1 44% |
| NOR2xp33_ASAP7_75t_L | -40 C, 0.77 V | highest IDDQ | !A & !B | 17.89 | 23.23 | 23.23 | off NM0+NM1 98%, on NM2+NM3 2% |
| NOR2xp33_ASAP7_75t_L | 25 C, 0.63 V | lowest power | A & B | 69.9 | 109.9 | 110.4 | off NM2+NM3 99%, on NM0+NM1 1% |
| NOR2xp33_ASAP7_75t_L | 25 C, 0.63 V | highest power | !A & B | 210 | 332.9 | 335 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 25 C, 0.63 V | lowest IDDQ | A & B | 69.9 | 109.9 | 110.4 | off NM2+NM3 99%, on NM0+NM1 1% |
| NOR2xp33_ASAP7_75t_L | 25 C, 0.63 V | highest IDDQ | !A & B | 210 | 332.9 | 335 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 25 C, 0.7 V | lowest power | A & B | 80.62 | 113.6 | 113.5 | off NM2+NM3 99%, on NM0+NM1 1% |
| NOR2xp33_ASAP7_75t_L | 25 C, 0.7 V | highest power | !A & B | 256.7 | 366 | 365.9 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 25 C, 0.7 V | lowest IDDQ | A & B | 80.62 | 113.6 | 113.5 | off NM2+NM3 99%, on NM0+NM1 1% |
| NOR2xp33_ASAP7_75t_L | 25 C, 0.7 V | highest IDDQ | !A & B | 256.7 | 366 | 365.9 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 25 C, 0.77 V | lowest power | A & B | 91.66 | 116.6 | 116.5 | off NM2+NM3 98%, on NM0+NM1 2% |
| NOR2xp33_ASAP7_75t_L | 25 C, 0.77 V | highest power | !A & B | 308.8 | 399.9 | 399.6 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 25 C, 0.77 V | lowest IDDQ | A & B | 91.66 | 116.6 | 116.5 | off NM2+NM3 98%, on NM0+NM1 2% |
| NOR2xp33_ASAP7_75t_L | 25 C, 0.77 V | highest IDDQ | !A & B | 308.8 | 399.9 | 399.6 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 125 C, 0.63 V | lowest power | A & B | 3810 | 6045 | 6045 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 125 C, 0.63 V | highest power | !A & B | 1.01e+04 | 1.604e+04 | 1.604e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 125 C, 0.63 V | lowest IDDQ | A & B | 3810 | 6045 | 6045 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 125 C, 0.63 V | highest IDDQ | !A & B | 1.01e+04 | 1.604e+04 | 1.604e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 125 C, 0.7 V | lowest power | A & B | 4332 | 6186 | 6194 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 125 C, 0.7 V | highest power | !A & B | 1.197e+04 | 1.71e+04 | 1.712e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 125 C, 0.7 V | lowest IDDQ | A & B | 4332 | 6186 | 6194 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 125 C, 0.7 V | highest IDDQ | !A & B | 1.197e+04 | 1.71e+04 | 1.712e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 125 C, 0.77 V | lowest power | A & B | 4884 | 6338 | 6339 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 125 C, 0.77 V | highest power | !A & B | 1.407e+04 | 1.828e+04 | 1.828e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 125 C, 0.77 V | lowest IDDQ | A & B | 4884 | 6338 | 6339 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_L | 125 C, 0.77 V | highest IDDQ | !A & B | 1.407e+04 | 1.828e+04 | 1.828e+04 | off NM2+NM3 100% |
| NAND3xp33_ASAP7_75t_SL | -40 C, 0.63 V | lowest power | !A & !B & !C | 36.61 | 58.11 | 58.11 | off NM1+NM0+NM2 97%, on NM3+NM4+NM5 3% |
| NAND3xp33_ASAP7_75t_SL | -40 C, 0.63 V | highest power | A & B & C | 207.5 | 326 | 326 | off NM3+NM5+NM4 99%, on NM1+NM0+NM2 1% |
| NAND3xp33_ASAP7_75t_SL | -40 C, 0.63 V | lowest IDDQ | !A & !B & !C | 36.61 | 58.11 | 58.11 | off NM1+NM0+NM2 97%, on NM3+NM4+NM5 3% |
| NAND3xp33_ASAP7_75t_SL | -40 C, 0.63 V | highest IDDQ | A & B & C | 207.5 | 326 | 326 | off NM3+NM5+NM4 99%, on NM1+NM0+NM2 1% |
| NAND3xp33_ASAP7_75t_SL | -40 C, 0.7 V | lowest power | !A & !B & !C | 44.38 | 63.39 | 62.65 | off NM1+NM0+NM2 98%, on NM3+NM4+NM5 2% |
| NAND3xp33_ASAP7_75t_SL | -40 C, 0.7 V | highest power | A & B & C | 262.6 | 369.9 | 365.1 | off NM3+NM5+NM4 99%, on NM1+NM0+NM2 1% |
| NAND3xp33_ASAP7_75t_SL | -40 C, 0.7 V | lowest IDDQ | !A & !B & !C | 44.38 | 63.39 | 62.65 | off NM1+NM0+NM2 98%, on NM3+NM4+NM5 2% |
| NAND3xp33_ASAP7_75t_SL | -40 C, 0.7 V | highest IDDQ | A & B & C | 262.6 | 369.9 | 365.1 | off NM3+NM5+NM4 99%, on NM1+NM0+NM2 1% |
| NAND3xp33_ASAP7_75t_SL | -40 C, 0.77 V | lowest power | !A & !B & !C | 52.27 | 67.88 | 67.87 | off NM1+NM0+NM2 98%, on NM3+NM4+NM5 2% |
| NAND3xp33_ASAP7_75t_SL | -40 C, 0.77 V | highest power | A & B & C | 320.9 | 408.6 | 408.6 | off NM3+NM5+NM4 98%, on NM1+NM0+NM2 2% |
| NAND3xp33_ASAP7_75t_SL | -40 C, 0.77 V | lowest IDDQ | !A & !B & !C | 52.27 | 67.88 | 67.87 | off NM1+NM0+NM2 98%, on NM3+NM4+NM5 2% |
| NAND3xp33_ASAP7_75t_SL | -40 C, 0.77 V | highest IDDQ | A & B & C | 320.9 | 408.6 | 408.6 | off NM3+NM5+NM4 98%, on NM1+NM0+NM2 2% |
| NAND3xp33_ASAP7_75t_SL | 25 C, 0.63 V | lowest power | !A & !B & !C | 589.5 | 935.8 | 935.8 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_SL | 25 C, 0.63 V | highest power | A & B & C | 6641 | 1.053e+04 | 1.054e+04 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_SL | 25 C, 0.63 V | lowest IDDQ | !A & !B & !C | 589.5 | 935.8 | 935.8 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_SL | 25 C, 0.63 V | highest IDDQ | A & B & C | 6641 | 1.053e+04 | 1.054e+04 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_SL | 25 C, 0.7 V | lowest power | !A & !B & !C | 666.1 | 951.6 | 951.4 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_SL | 25 C, 0.7 V | highest power | A & B & C | 8069 | 1.152e+04 | 1.151e+04 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_SL | 25 C, 0.7 V | lowest IDDQ | !A & !B & !C | 666.1 | 951.6 | 951.4 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_SL | 25 C, 0.7 V | highest IDDQ | A & B & C | 8069 | 1.152e+04 | 1.151e+04 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_SL | 25 C, 0.77 V | lowest power | !A & !B & !C | 746.6 | 969.6 | 967.3 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_SL | 25 C, 0.77 V | highest power | A & B & C | 9723 | 1.261e+04 | 1.258e+04 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_SL | 25 C, 0.77 V | lowest IDDQ | !A & !B & !C | 746.6 | 969.6 | 967.3 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_SL | 25 C, 0.77 V | highest IDDQ | A & B & C | 9723 | 1.261e+04 | 1.258e+04 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_SL | 125 C, 0.63 V | lowest power | !A & !B & !C | 1e+04 | 1.587e+04 | 1.588e+04 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_SL | 125 C, 0.63 V | highest power | A & B & C | 1.669e+05 | 2.649e+05 | 2.645e+05 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_SL | 125 C, 0.63 V | lowest IDDQ | !A & !B & !C | 1e+04 | 1.587e+04 | 1.588e+04 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_SL | 125 C, 0.63 V | highest IDDQ | A & B & C | 1.669e+05 | 2.649e+05 | 2.645e+05 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_SL | 125 C, 0.7 V | lowest power | !A & !B & !C | 1.12e+04 | 1.601e+04 | 1.606e+04 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_SL | 125 C, 0.7 V | highest power | A & B & C | 1.965e+05 | 2.807e+05 | 2.813e+05 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_SL | 125 C, 0.7 V | lowest IDDQ | !A & !B & !C | 1.12e+04 | 1.601e+04 | 1.606e+04 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_SL | 125 C, 0.7 V | highest IDDQ | A & B & C | 1.965e+05 | 2.807e+05 | 2.813e+05 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_SL | 125 C, 0.77 V | lowest power | !A & !B & !C | 1.25e+04 | 1.623e+04 | 1.623e+04 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_SL | 125 C, 0.77 V | highest power | A & B & C | 2.305e+05 | 2.993e+05 | 2.989e+05 | off NM3+NM5+NM4 100% |
| NAND3xp33_ASAP7_75t_SL | 125 C, 0.77 V | lowest IDDQ | !A & !B & !C | 1.25e+04 | 1.623e+04 | 1.623e+04 | off NM1+NM0+NM2 100% |
| NAND3xp33_ASAP7_75t_SL | 125 C, 0.77 V | highest IDDQ | A & B & C | 2.305e+05 | 2.993e+05 | 2.989e+05 | off NM3+NM5+NM4 100% |
| BUFx8_ASAP7_75t_SL | -40 C, 0.63 V | lowest power | !A | 1015 | 1611 | 1611 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 81%, off NM0+NM1 18%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 1% |
| BUFx8_ASAP7_75t_SL | -40 C, 0.63 V | highest power | A | 1264 | 2005 | 2005 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 89%, off NM10+NM11 11% |
| BUFx8_ASAP7_75t_SL | -40 C, 0.63 V | lowest IDDQ | !A | 1015 | 1611 | 1611 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 81%, off NM0+NM1 18%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 1% |
| BUFx8_ASAP7_75t_SL | -40 C, 0.63 V | highest IDDQ | A | 1264 | 2005 | 2005 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 89%, off NM10+NM11 11% |
| BUFx8_ASAP7_75t_SL | -40 C, 0.7 V | lowest power | !A | 1273 | 1819 | 1796 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 81%, off NM0+NM1 18%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 1% |
| BUFx8_ASAP7_75t_SL | -40 C, 0.7 V | highest power | A | 1541 | 2200 | 2176 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 88%, off NM10+NM11 11% |
| BUFx8_ASAP7_75t_SL | -40 C, 0.7 V | lowest IDDQ | !A | 1273 | 1819 | 1796 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 81%, off NM0+NM1 18%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 1% |
| BUFx8_ASAP7_75t_SL | -40 C, 0.7 V | highest IDDQ | A | 1541 | 2200 | 2176 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 88%, off NM10+NM11 11% |
| BUFx8_ASAP7_75t_SL | -40 C, 0.77 V | lowest power | !A | 1543 | 2004 | 2004 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 82%, off NM0+NM1 17%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 1% |
| BUFx8_ASAP7_75t_SL | -40 C, 0.77 V | highest power | A | 1821 | 2361 | 2361 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 88%, off NM10+NM11 12% |
| BUFx8_ASAP7_75t_SL | -40 C, 0.77 V | lowest IDDQ | !A | 1543 | 2004 | 2004 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 82%, off NM0+NM1 17%, on NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 1% |
| BUFx8_ASAP7_75t_SL | -40 C, 0.77 V | highest IDDQ | A | 1821 | 2361 | 2361 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 88%, off NM10+NM11 12% |
| BUFx8_ASAP7_75t_SL | 25 C, 0.63 V | lowest power | A | 2.412e+04 | 3.829e+04 | 3.831e+04 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 82%, off NM10+NM11 18% |
| BUFx8_ASAP7_75t_SL | 25 C, 0.63 V | highest power | !A | 2.984e+04 | 4.736e+04 | 4.741e+04 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 89%, off NM0+NM1 11% |
| BUFx8_ASAP7_75t_SL | 25 C, 0.63 V | lowest IDDQ | A | 2.412e+04 | 3.829e+04 | 3.831e+04 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 82%, off NM10+NM11 18% |
| BUFx8_ASAP7_75t_SL | 25 C, 0.63 V | highest IDDQ | !A | 2.984e+04 | 4.736e+04 | 4.741e+04 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 89%, off NM0+NM1 11% |
| BUFx8_ASAP7_75t_SL | 25 C, 0.7 V | lowest power | A | 2.845e+04 | 4.064e+04 | 4.065e+04 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 81%, off NM10+NM11 19% |
| BUFx8_ASAP7_75t_SL | 25 C, 0.7 V | highest power | !A | 3.612e+04 | 5.159e+04 | 5.16e+04 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 89%, off NM0+NM1 11% |
| BUFx8_ASAP7_75t_SL | 25 C, 0.7 V | lowest IDDQ | A | 2.845e+04 | 4.064e+04 | 4.065e+04 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 81%, off NM10+NM11 19% |
| BUFx8_ASAP7_75t_SL | 25 C, 0.7 V | highest IDDQ | !A | 3.612e+04 | 5.159e+04 | 5.16e+04 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 89%, off NM0+NM1 11% |
| BUFx8_ASAP7_75t_SL | 25 C, 0.77 V | lowest power | A | 3.328e+04 | 4.321e+04 | 4.311e+04 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 81%, off NM10+NM11 19% |
| BUFx8_ASAP7_75t_SL | 25 C, 0.77 V | highest power | !A | 4.335e+04 | 5.629e+04 | 5.614e+04 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 90%, off NM0+NM1 10% |
| BUFx8_ASAP7_75t_SL | 25 C, 0.77 V | lowest IDDQ | A | 3.328e+04 | 4.321e+04 | 4.311e+04 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 81%, off NM10+NM11 19% |
| BUFx8_ASAP7_75t_SL | 25 C, 0.77 V | highest IDDQ | !A | 4.335e+04 | 5.629e+04 | 5.614e+04 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 90%, off NM0+NM1 10% |
| BUFx8_ASAP7_75t_SL | 125 C, 0.63 V | lowest power | A | 4.219e+05 | 6.697e+05 | 6.733e+05 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 74%, off NM10+NM11 26% |
| BUFx8_ASAP7_75t_SL | 125 C, 0.63 V | highest power | !A | 7.193e+05 | 1.142e+06 | 1.146e+06 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 93%, off NM0+NM1 7% |
| BUFx8_ASAP7_75t_SL | 125 C, 0.63 V | lowest IDDQ | A | 4.219e+05 | 6.697e+05 | 6.733e+05 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 74%, off NM10+NM11 26% |
| BUFx8_ASAP7_75t_SL | 125 C, 0.63 V | highest IDDQ | !A | 7.193e+05 | 1.142e+06 | 1.146e+06 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 93%, off NM0+NM1 7% |
| BUFx8_ASAP7_75t_SL | 125 C, 0.7 V | lowest power | A | 4.894e+05 | 6.991e+05 | 7.05e+05 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 73%, off NM10+NM11 27% |
| BUFx8_ASAP7_75t_SL | 125 C, 0.7 V | highest power | !A | 8.458e+05 | 1.208e+06 | 1.217e+06 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 93%, off NM0+NM1 7% |
| BUFx8_ASAP7_75t_SL | 125 C, 0.7 V | lowest IDDQ | A | 4.894e+05 | 6.991e+05 | 7.05e+05 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 73%, off NM10+NM11 27% |
| BUFx8_ASAP7_75t_SL | 125 C, 0.7 V | highest IDDQ | !A | 8.458e+05 | 1.208e+06 | 1.217e+06 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 93%, off NM0+NM1 7% |
| BUFx8_ASAP7_75t_SL | 125 C, 0.77 V | lowest power | A | 5.651e+05 | 7.339e+05 | 7.379e+05 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 73%, off NM10+NM11 27% |
| BUFx8_ASAP7_75t_SL | 125 C, 0.77 V | highest power | !A | 9.906e+05 | 1.286e+06 | 1.291e+06 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 93%, off NM0+NM1 7% |
| BUFx8_ASAP7_75t_SL | 125 C, 0.77 V | lowest IDDQ | A | 5.651e+05 | 7.339e+05 | 7.379e+05 | off NM2+NM3+NM4+NM5+NM6+NM7+NM8+NM9 73%, off NM10+NM11 27% |
| BUFx8_ASAP7_75t_SL | 125 C, 0.77 V | highest IDDQ | !A | 9.906e+05 | 1.286e+06 | 1.291e+06 | off NM12+NM13+NM14+NM15+NM16+NM17+NM18+NM19 93%, off NM0+NM1 7% |
| AOI22xp5_ASAP7_75t_SL | -40 C, 0.63 V | lowest power | A1 & A2 & B2 & B1 | 61.61 | 93.35 | 93.53 | off NM5+NM7+NM4+NM6 96%, on NM2+NM0+NM3+NM1 4% |
| AOI22xp5_ASAP7_75t_SL | -40 C, 0.63 V | highest power | A1 & !A2 & !B2 & B1 | 283 | 447 | 447 | off NM0+NM2+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | -40 C, 0.63 V | lowest IDDQ | A1 & A2 & B2 & B1 | 61.61 | 93.35 | 93.53 | off NM5+NM7+NM4+NM6 96%, on NM2+NM0+NM3+NM1 4% |
| AOI22xp5_ASAP7_75t_SL | -40 C, 0.63 V | highest IDDQ | A1 & !A2 & !B2 & B1 | 283 | 447 | 447 | off NM0+NM2+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | -40 C, 0.7 V | lowest power | A1 & A2 & B2 & B1 | 72.29 | 96.29 | 96.25 | off NM5+NM7+NM4+NM6 93%, on NM2+NM0+NM3+NM1 7% |
| AOI22xp5_ASAP7_75t_SL | -40 C, 0.7 V | highest power | A1 & !A2 & !B2 & B1 | 344.2 | 488.3 | 483.1 | off NM0+NM2+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | -40 C, 0.7 V | lowest IDDQ | A1 & A2 & B2 & B1 | 72.29 | 96.29 | 96.25 | off NM5+NM7+NM4+NM6 93%, on NM2+NM0+NM3+NM1 7% |
| AOI22xp5_ASAP7_75t_SL | -40 C, 0.7 V | highest IDDQ | A1 & !A2 & !B2 & B1 | 344.2 | 488.3 | 483.1 | off NM0+NM2+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | -40 C, 0.77 V | lowest power | A1 & A2 & B2 & B1 | 84.67 | 99.18 | 99.35 | off NM5+NM7+NM4+NM6 90%, on NM2+NM0+NM3+NM1 10% |
| AOI22xp5_ASAP7_75t_SL | -40 C, 0.77 V | highest power | A1 & !A2 & !B2 & B1 | 406.1 | 522.1 | 522.1 | off NM0+NM2+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | -40 C, 0.77 V | lowest IDDQ | A1 & A2 & B2 & B1 | 84.67 | 99.18 | 99.35 | off NM5+NM7+NM4+NM6 90%, on NM2+NM0+NM3+NM1 10% |
| AOI22xp5_ASAP7_75t_SL | -40 C, 0.77 V | highest IDDQ | A1 & !A2 & !B2 & B1 | 406.1 | 522.1 | 522.1 | off NM0+NM2+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 25 C, 0.63 V | lowest power | !A1 & !A2 & !B2 & !B1 | 1895 | 3008 | 3008 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 25 C, 0.63 V | highest power | !A1 & !A2 & B2 & B1 | 6638 | 1.053e+04 | 1.054e+04 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_SL | 25 C, 0.63 V | lowest IDDQ | !A1 & !A2 & !B2 & !B1 | 1895 | 3008 | 3008 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 25 C, 0.63 V | highest IDDQ | !A1 & !A2 & B2 & B1 | 6638 | 1.053e+04 | 1.054e+04 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_SL | 25 C, 0.7 V | lowest power | !A1 & !A2 & !B2 & !B1 | 2154 | 3077 | 3076 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 25 C, 0.7 V | highest power | !A1 & !A2 & B2 & B1 | 8065 | 1.152e+04 | 1.151e+04 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_SL | 25 C, 0.7 V | lowest IDDQ | !A1 & !A2 & !B2 & !B1 | 2154 | 3077 | 3076 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 25 C, 0.7 V | highest IDDQ | !A1 & !A2 & B2 & B1 | 8065 | 1.152e+04 | 1.151e+04 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_SL | 25 C, 0.77 V | lowest power | !A1 & !A2 & !B2 & !B1 | 2428 | 3153 | 3145 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 25 C, 0.77 V | highest power | !A1 & !A2 & B2 & B1 | 9716 | 1.261e+04 | 1.257e+04 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_SL | 25 C, 0.77 V | lowest IDDQ | !A1 & !A2 & !B2 & !B1 | 2428 | 3153 | 3145 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 25 C, 0.77 V | highest IDDQ | !A1 & !A2 & B2 & B1 | 9716 | 1.261e+04 | 1.257e+04 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_SL | 125 C, 0.63 V | lowest power | !A1 & !A2 & !B2 & !B1 | 3.179e+04 | 5.046e+04 | 5.046e+04 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 125 C, 0.63 V | highest power | !A1 & !A2 & B2 & B1 | 1.652e+05 | 2.623e+05 | 2.62e+05 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_SL | 125 C, 0.63 V | lowest IDDQ | !A1 & !A2 & !B2 & !B1 | 3.179e+04 | 5.046e+04 | 5.046e+04 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 125 C, 0.63 V | highest IDDQ | !A1 & !A2 & B2 & B1 | 1.652e+05 | 2.623e+05 | 2.62e+05 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_SL | 125 C, 0.7 V | lowest power | !A1 & !A2 & !B2 & !B1 | 3.583e+04 | 5.119e+04 | 5.134e+04 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 125 C, 0.7 V | highest power | !A1 & !A2 & B2 & B1 | 1.946e+05 | 2.78e+05 | 2.787e+05 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_SL | 125 C, 0.7 V | lowest IDDQ | !A1 & !A2 & !B2 & !B1 | 3.583e+04 | 5.119e+04 | 5.134e+04 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 125 C, 0.7 V | highest IDDQ | !A1 & !A2 & B2 & B1 | 1.946e+05 | 2.78e+05 | 2.787e+05 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_SL | 125 C, 0.77 V | lowest power | !A1 & !A2 & !B2 & !B1 | 4.02e+04 | 5.221e+04 | 5.221e+04 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 125 C, 0.77 V | highest power | !A1 & !A2 & B2 & B1 | 2.283e+05 | 2.965e+05 | 2.962e+05 | off NM7+NM5+NM4+NM6 100% |
| AOI22xp5_ASAP7_75t_SL | 125 C, 0.77 V | lowest IDDQ | !A1 & !A2 & !B2 & !B1 | 4.02e+04 | 5.221e+04 | 5.221e+04 | off NM2+NM0+NM1+NM3 100% |
| AOI22xp5_ASAP7_75t_SL | 125 C, 0.77 V | highest IDDQ | !A1 & !A2 & B2 & B1 | 2.283e+05 | 2.965e+05 | 2.962e+05 | off NM7+NM5+NM4+NM6 100% |
| XOR2xp5_ASAP7_75t_SL | -40 C, 0.63 V | lowest power | A & B | 225.7 | 354.5 | 354.6 | off NM8+NM7+NM9 86%, off NM5+NM6 13%, on NM2+NM3+NM4 1% |
| XOR2xp5_ASAP7_75t_SL | -40 C, 0.63 V | highest power | !A & B | 382 | 605.6 | 605.6 | off NM2+NM4+NM3 73%, off NM5+NM6 27% |
| XOR2xp5_ASAP7_75t_SL | -40 C, 0.63 V | lowest IDDQ | A & B | 225.7 | 354.5 | 354.6 | off NM8+NM7+NM9 86%, off NM5+NM6 13%, on NM2+NM3+NM4 1% |
| XOR2xp5_ASAP7_75t_SL | -40 C, 0.63 V | highest IDDQ | !A & B | 382 | 605.6 | 605.6 | off NM2+NM4+NM3 73%, off NM5+NM6 27% |
| XOR2xp5_ASAP7_75t_SL | -40 C, 0.7 V | lowest power | A & B | 282.4 | 397.5 | 391.9 | off NM8+NM7+NM9 86%, off NM5+NM6 12%, on NM2+NM3+NM4 1%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_SL | -40 C, 0.7 V | highest power | !A & B | 468.3 | 667.8 | 660.3 | off NM2+NM4+NM3 72%, off NM5+NM6 28% |
| XOR2xp5_ASAP7_75t_SL | -40 C, 0.7 V | lowest IDDQ | A & B | 282.4 | 397.5 | 391.9 | off NM8+NM7+NM9 86%, off NM5+NM6 12%, on NM2+NM3+NM4 1%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_SL | -40 C, 0.7 V | highest IDDQ | !A & B | 468.3 | 667.8 | 660.3 | off NM2+NM4+NM3 72%, off NM5+NM6 28% |
| XOR2xp5_ASAP7_75t_SL | -40 C, 0.77 V | lowest power | A & B | 340.5 | 433.2 | 433.3 | off NM8+NM7+NM9 87%, off NM5+NM6 11%, on NM2+NM3+NM4 1%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_SL | -40 C, 0.77 V | highest power | !A & B | 555.9 | 720.2 | 720.1 | off NM2+NM4+NM3 71%, off NM5+NM6 28% |
| XOR2xp5_ASAP7_75t_SL | -40 C, 0.77 V | lowest IDDQ | A & B | 340.5 | 433.2 | 433.3 | off NM8+NM7+NM9 87%, off NM5+NM6 11%, on NM2+NM3+NM4 1%, on NM0+NM1 1% |
| XOR2xp5_ASAP7_75t_SL | -40 C, 0.77 V | highest IDDQ | !A & B | 555.9 | 720.2 | 720.1 | off NM2+NM4+NM3 71%, off NM5+NM6 28% |
| XOR2xp5_ASAP7_75t_SL | 25 C, 0.63 V | lowest power | !A & !B | 6604 | 1.048e+04 | 1.049e+04 | off NM8+NM7+NM9 50%, off NM0+NM1 50% |
| XOR2xp5_ASAP7_75t_SL | 25 C, 0.63 V | highest power | !A & B | 8196 | 1.301e+04 | 1.302e+04 | off NM2+NM4+NM3 59%, off NM5+NM6 40% |
| XOR2xp5_ASAP7_75t_SL | 25 C, 0.63 V | lowest IDDQ | !A & !B | 6604 | 1.048e+04 | 1.049e+04 | off NM8+NM7+NM9 50%, off NM0+NM1 50% |
| XOR2xp5_ASAP7_75t_SL | 25 C, 0.63 V | highest IDDQ | !A & B | 8196 | 1.301e+04 | 1.302e+04 | off NM2+NM4+NM3 59%, off NM5+NM6 40% |
| XOR2xp5_ASAP7_75t_SL | 25 C, 0.7 V | lowest power | !A & !B | 7881 | 1.126e+04 | 1.126e+04 | off NM8+NM7+NM9 51%, off NM0+NM1 49% |
| XOR2xp5_ASAP7_75t_SL | 25 C, 0.7 V | highest power | !A & B | 9746 | 1.392e+04 | 1.392e+04 | off NM2+NM4+NM3 59%, off NM5+NM6 41% |
| XOR2xp5_ASAP7_75t_SL | 25 C, 0.7 V | lowest IDDQ | !A & !B | 7881 | 1.126e+04 | 1.126e+04 | off NM8+NM7+NM9 51%, off NM0+NM1 49% |
| XOR2xp5_ASAP7_75t_SL | 25 C, 0.7 V | highest IDDQ | !A & B | 9746 | 1.392e+04 | 1.392e+04 | off NM2+NM4+NM3 59%, off NM5+NM6 41% |
| XOR2xp5_ASAP7_75t_SL | 25 C, 0.77 V | lowest power | !A & !B | 9327 | 1.211e+04 | 1.208e+04 | off NM8+NM7+NM9 52%, off NM0+NM1 48% |
| XOR2xp5_ASAP7_75t_SL | 25 C, 0.77 V | highest power | !A & B | 1.149e+04 | 1.492e+04 | 1.488e+04 | off NM2+NM4+NM3 58%, off NM5+NM6 42% |
| XOR2xp5_ASAP7_75t_SL | 25 C, 0.77 V | lowest IDDQ | !A & !B | 9327 | 1.211e+04 | 1.208e+04 | off NM8+NM7+NM9 52%, off NM0+NM1 48% |
| XOR2xp5_ASAP7_75t_SL | 25 C, 0.77 V | highest IDDQ | !A & B | 1.149e+04 | 1.492e+04 | 1.488e+04 | off NM2+NM4+NM3 58%, off NM5+NM6 42% |
| XOR2xp5_ASAP7_75t_SL | 125 C, 0.63 V | lowest power | !A & !B | 1.348e+05 | 2.14e+05 | 2.155e+05 | off NM8+NM7+NM9 62%, off NM0+NM1 38% |
| XOR2xp5_ASAP7_75t_SL | 125 C, 0.63 V | highest power | A & B | 1.914e+05 | 3.038e+05 | 3.037e+05 | off NM8+NM7+NM9 83%, off NM5+NM6 17% |
| XOR2xp5_ASAP7_75t_SL | 125 C, 0.63 V | lowest IDDQ | !A & !B | 1.348e+05 | 2.14e+05 | 2.155e+05 | off NM8+NM7+NM9 62%, off NM0+NM1 38% |
| XOR2xp5_ASAP7_75t_SL | 125 C, 0.63 V | highest IDDQ | A & B | 1.914e+05 | 3.038e+05 | 3.037e+05 | off NM8+NM7+NM9 83%, off NM5+NM6 17% |
| XOR2xp5_ASAP7_75t_SL | 125 C, 0.7 V | lowest power | !A & !B | 1.575e+05 | 2.25e+05 | 2.273e+05 | off NM8+NM7+NM9 62%, off NM0+NM1 38% |
| XOR2xp5_ASAP7_75t_SL | 125 C, 0.7 V | highest power | A & B | 2.238e+05 | 3.196e+05 | 3.206e+05 | off NM8+NM7+NM9 84%, off NM5+NM6 16% |
| XOR2xp5_ASAP7_75t_SL | 125 C, 0.7 V | lowest IDDQ | !A & !B | 1.575e+05 | 2.25e+05 | 2.273e+05 | off NM8+NM7+NM9 62%, off NM0+NM1 38% |
| XOR2xp5_ASAP7_75t_SL | 125 C, 0.7 V | highest IDDQ | A & B | 2.238e+05 | 3.196e+05 | 3.206e+05 | off NM8+NM7+NM9 84%, off NM5+NM6 16% |
| XOR2xp5_ASAP7_75t_SL | 125 C, 0.77 V | lowest power | !A & !B | 1.833e+05 | 2.38e+05 | 2.396e+05 | off NM8+NM7+NM9 63%, off NM0+NM1 37% |
| XOR2xp5_ASAP7_75t_SL | 125 C, 0.77 V | highest power | A & B | 2.606e+05 | 3.384e+05 | 3.383e+05 | off NM8+NM7+NM9 84%, off NM5+NM6 16% |
| XOR2xp5_ASAP7_75t_SL | 125 C, 0.77 V | lowest IDDQ | !A & !B | 1.833e+05 | 2.38e+05 | 2.396e+05 | off NM8+NM7+NM9 63%, off NM0+NM1 37% |
| XOR2xp5_ASAP7_75t_SL | 125 C, 0.77 V | highest IDDQ | A & B | 2.606e+05 | 3.384e+05 | 3.383e+05 | off NM8+NM7+NM9 84%, off NM5+NM6 16% |
| MAJIxp5_ASAP7_75t_SL | -40 C, 0.63 V | lowest power | B & C & A | 78.86 | 119.6 | 119.5 | off NM5+NM9+NM7+NM6+NM8 96%, on NM0+NM4+NM2+NM1+NM3 4% |
| MAJIxp5_ASAP7_75t_SL | -40 C, 0.63 V | highest power | !B & !C & A | 327 | 519.1 | 519.1 | off NM4+NM0+NM2+NM3+NM1 99%, on NM9+NM5+NM7+NM6+NM8 1% |
| MAJIxp5_ASAP7_75t_SL | -40 C, 0.63 V | lowest IDDQ | B & C & A | 78.86 | 119.6 | 119.5 | off NM5+NM9+NM7+NM6+NM8 96%, on NM0+NM4+NM2+NM1+NM3 4% |
| MAJIxp5_ASAP7_75t_SL | -40 C, 0.63 V | highest IDDQ | !B & !C & A | 327 | 519.1 | 519.1 | off NM4+NM0+NM2+NM3+NM1 99%, on NM9+NM5+NM7+NM6+NM8 1% |
| MAJIxp5_ASAP7_75t_SL | -40 C, 0.7 V | lowest power | B & C & A | 94.74 | 126.7 | 124.8 | off NM5+NM9+NM7+NM6+NM8 94%, on NM0+NM4+NM2+NM1+NM3 6% |
| MAJIxp5_ASAP7_75t_SL | -40 C, 0.7 V | highest power | !B & !C & A | 395.4 | 564.9 | 558.9 | off NM4+NM0+NM2+NM3+NM1 99%, on NM9+NM5+NM7+NM6+NM8 1% |
| MAJIxp5_ASAP7_75t_SL | -40 C, 0.7 V | lowest IDDQ | B & C & A | 94.74 | 126.7 | 124.8 | off NM5+NM9+NM7+NM6+NM8 94%, on NM0+NM4+NM2+NM1+NM3 6% |
| MAJIxp5_ASAP7_75t_SL | -40 C, 0.7 V | highest IDDQ | !B & !C & A | 395.4 | 564.9 | 558.9 | off NM4+NM0+NM2+NM3+NM1 99%, on NM9+NM5+NM7+NM6+NM8 1% |
| MAJIxp5_ASAP7_75t_SL | -40 C, 0.77 V | lowest power | B & C & A | 110.1 | 129.6 | 129.6 | off NM5+NM9+NM7+NM6+NM8 91%, on NM0+NM4+NM2+NM1+NM3 9% |
| MAJIxp5_ASAP7_75t_SL | -40 C, 0.77 V | highest power | !B & !C & A | 463.7 | 602.2 | 602.1 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | -40 C, 0.77 V | lowest IDDQ | B & C & A | 110.1 | 129.6 | 129.6 | off NM5+NM9+NM7+NM6+NM8 91%, on NM0+NM4+NM2+NM1+NM3 9% |
| MAJIxp5_ASAP7_75t_SL | -40 C, 0.77 V | highest IDDQ | !B & !C & A | 463.7 | 602.2 | 602.1 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 25 C, 0.63 V | lowest power | !B & !C & !A | 2315 | 3675 | 3676 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 25 C, 0.63 V | highest power | B & C & !A | 7401 | 1.174e+04 | 1.175e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_SL | 25 C, 0.63 V | lowest IDDQ | !B & !C & !A | 2315 | 3675 | 3676 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 25 C, 0.63 V | highest IDDQ | B & C & !A | 7401 | 1.174e+04 | 1.175e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_SL | 25 C, 0.7 V | lowest power | !B & !C & !A | 2644 | 3778 | 3777 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 25 C, 0.7 V | highest power | B & C & !A | 8900 | 1.27e+04 | 1.27e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_SL | 25 C, 0.7 V | lowest IDDQ | !B & !C & !A | 2644 | 3778 | 3777 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 25 C, 0.7 V | highest IDDQ | B & C & !A | 8900 | 1.27e+04 | 1.27e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_SL | 25 C, 0.77 V | lowest power | !B & !C & !A | 2994 | 3888 | 3878 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 25 C, 0.77 V | highest power | B & C & !A | 1.062e+04 | 1.377e+04 | 1.373e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_SL | 25 C, 0.77 V | lowest IDDQ | !B & !C & !A | 2994 | 3888 | 3878 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 25 C, 0.77 V | highest IDDQ | B & C & !A | 1.062e+04 | 1.377e+04 | 1.373e+04 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_SL | 125 C, 0.63 V | lowest power | !B & !C & !A | 3.846e+04 | 6.104e+04 | 6.104e+04 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 125 C, 0.63 V | highest power | B & C & !A | 1.914e+05 | 3.038e+05 | 3.037e+05 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_SL | 125 C, 0.63 V | lowest IDDQ | !B & !C & !A | 3.846e+04 | 6.104e+04 | 6.104e+04 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 125 C, 0.63 V | highest IDDQ | B & C & !A | 1.914e+05 | 3.038e+05 | 3.037e+05 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_SL | 125 C, 0.7 V | lowest power | !B & !C & !A | 4.352e+04 | 6.217e+04 | 6.235e+04 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 125 C, 0.7 V | highest power | B & C & !A | 2.238e+05 | 3.196e+05 | 3.206e+05 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_SL | 125 C, 0.7 V | lowest IDDQ | !B & !C & !A | 4.352e+04 | 6.217e+04 | 6.235e+04 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 125 C, 0.7 V | highest IDDQ | B & C & !A | 2.238e+05 | 3.196e+05 | 3.206e+05 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_SL | 125 C, 0.77 V | lowest power | !B & !C & !A | 4.901e+04 | 6.365e+04 | 6.365e+04 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 125 C, 0.77 V | highest power | B & C & !A | 2.606e+05 | 3.384e+05 | 3.383e+05 | off NM5+NM9+NM7+NM6+NM8 100% |
| MAJIxp5_ASAP7_75t_SL | 125 C, 0.77 V | lowest IDDQ | !B & !C & !A | 4.901e+04 | 6.365e+04 | 6.365e+04 | off NM4+NM0+NM2+NM3+NM1 100% |
| MAJIxp5_ASAP7_75t_SL | 125 C, 0.77 V | highest IDDQ | B & C & !A | 2.606e+05 | 3.384e+05 | 3.383e+05 | off NM5+NM9+NM7+NM6+NM8 100% |
| FAx1_ASAP7_75t_SL | -40 C, 0.63 V | lowest power | A & B & CI | 388 | 603.6 | 604.6 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 79%, off NM13+NM15+NM12+NM16+NM14 19%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 1%, on NM3+NM1+NM0+NM4+NM2 1% |
| FAx1_ASAP7_75t_SL | -40 C, 0.63 V | highest power | !A & !B & !CI | 575.6 | 913.6 | 913.5 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 23%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 1%, on NM15+NM13+NM12+NM16+NM14 1% |
| FAx1_ASAP7_75t_SL | -40 C, 0.63 V | lowest IDDQ | A & B & CI | 388 | 603.6 | 604.6 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 79%, off NM13+NM15+NM12+NM16+NM14 19%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 1%, on NM3+NM1+NM0+NM4+NM2 1% |
| FAx1_ASAP7_75t_SL | -40 C, 0.63 V | highest IDDQ | !A & !B & !CI | 575.6 | 913.6 | 913.5 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 23%, on NM20+NM22+NM18+NM17+NM21+NM23+NM19 1%, on NM15+NM13+NM12+NM16+NM14 1% |
| FAx1_ASAP7_75t_SL | -40 C, 0.7 V | lowest power | A & B & CI | 483.3 | 671.3 | 662.3 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 79%, off NM13+NM15+NM12+NM16+NM14 18%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 1%, on NM3+NM1+NM0+NM4+NM2 1% |
| FAx1_ASAP7_75t_SL | -40 C, 0.7 V | highest power | !A & !B & !CI | 694.7 | 992.4 | 981.7 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_SL | -40 C, 0.7 V | lowest IDDQ | A & B & CI | 483.3 | 671.3 | 662.3 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 79%, off NM13+NM15+NM12+NM16+NM14 18%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 1%, on NM3+NM1+NM0+NM4+NM2 1% |
| FAx1_ASAP7_75t_SL | -40 C, 0.7 V | highest IDDQ | !A & !B & !CI | 694.7 | 992.4 | 981.7 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_SL | -40 C, 0.77 V | lowest power | A & B & CI | 582.6 | 727 | 726.8 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 79%, off NM13+NM15+NM12+NM16+NM14 17%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 2%, on NM3+NM1+NM0+NM4+NM2 2% |
| FAx1_ASAP7_75t_SL | -40 C, 0.77 V | highest power | !A & !B & !CI | 813.4 | 1056 | 1056 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 22% |
| FAx1_ASAP7_75t_SL | -40 C, 0.77 V | lowest IDDQ | A & B & CI | 582.6 | 727 | 726.8 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 79%, off NM13+NM15+NM12+NM16+NM14 17%, on NM6+NM5+NM10+NM8+NM7+NM9+NM11 2%, on NM3+NM1+NM0+NM4+NM2 2% |
| FAx1_ASAP7_75t_SL | -40 C, 0.77 V | highest IDDQ | !A & !B & !CI | 813.4 | 1056 | 1056 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 22% |
| FAx1_ASAP7_75t_SL | 25 C, 0.63 V | lowest power | !A & !B & !CI | 1.004e+04 | 1.594e+04 | 1.594e+04 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_SL | 25 C, 0.63 V | highest power | A & B & CI | 1.277e+04 | 2.025e+04 | 2.027e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 78%, off NM13+NM15+NM12+NM16+NM14 22% |
| FAx1_ASAP7_75t_SL | 25 C, 0.63 V | lowest IDDQ | !A & !B & !CI | 1.004e+04 | 1.594e+04 | 1.594e+04 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_SL | 25 C, 0.63 V | highest IDDQ | A & B & CI | 1.277e+04 | 2.025e+04 | 2.027e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 78%, off NM13+NM15+NM12+NM16+NM14 22% |
| FAx1_ASAP7_75t_SL | 25 C, 0.7 V | lowest power | !A & !B & !CI | 1.167e+04 | 1.667e+04 | 1.666e+04 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_SL | 25 C, 0.7 V | highest power | A & B & CI | 1.528e+04 | 2.179e+04 | 2.179e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 79%, off NM13+NM15+NM12+NM16+NM14 21% |
| FAx1_ASAP7_75t_SL | 25 C, 0.7 V | lowest IDDQ | !A & !B & !CI | 1.167e+04 | 1.667e+04 | 1.666e+04 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_SL | 25 C, 0.7 V | highest IDDQ | A & B & CI | 1.528e+04 | 2.179e+04 | 2.179e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 79%, off NM13+NM15+NM12+NM16+NM14 21% |
| FAx1_ASAP7_75t_SL | 25 C, 0.77 V | lowest power | !A & !B & !CI | 1.344e+04 | 1.745e+04 | 1.741e+04 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 78%, off NM3+NM1+NM2+NM0+NM4 22% |
| FAx1_ASAP7_75t_SL | 25 C, 0.77 V | highest power | A & B & CI | 1.813e+04 | 2.349e+04 | 2.342e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 80%, off NM13+NM15+NM12+NM16+NM14 20% |
| FAx1_ASAP7_75t_SL | 25 C, 0.77 V | lowest IDDQ | !A & !B & !CI | 1.344e+04 | 1.745e+04 | 1.741e+04 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 78%, off NM3+NM1+NM2+NM0+NM4 22% |
| FAx1_ASAP7_75t_SL | 25 C, 0.77 V | highest IDDQ | A & B & CI | 1.813e+04 | 2.349e+04 | 2.342e+04 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 80%, off NM13+NM15+NM12+NM16+NM14 20% |
| FAx1_ASAP7_75t_SL | 125 C, 0.63 V | lowest power | !A & !B & !CI | 1.61e+05 | 2.556e+05 | 2.555e+05 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 24% |
| FAx1_ASAP7_75t_SL | 125 C, 0.63 V | highest power | A & B & CI | 3.349e+05 | 5.315e+05 | 5.312e+05 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 23% |
| FAx1_ASAP7_75t_SL | 125 C, 0.63 V | lowest IDDQ | !A & !B & !CI | 1.61e+05 | 2.556e+05 | 2.555e+05 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 24% |
| FAx1_ASAP7_75t_SL | 125 C, 0.63 V | highest IDDQ | A & B & CI | 3.349e+05 | 5.315e+05 | 5.312e+05 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 23% |
| FAx1_ASAP7_75t_SL | 125 C, 0.7 V | lowest power | !A & !B & !CI | 1.846e+05 | 2.637e+05 | 2.644e+05 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 24% |
| FAx1_ASAP7_75t_SL | 125 C, 0.7 V | highest power | A & B & CI | 3.901e+05 | 5.572e+05 | 5.588e+05 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 23% |
| FAx1_ASAP7_75t_SL | 125 C, 0.7 V | lowest IDDQ | !A & !B & !CI | 1.846e+05 | 2.637e+05 | 2.644e+05 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 76%, off NM3+NM1+NM2+NM0+NM4 24% |
| FAx1_ASAP7_75t_SL | 125 C, 0.7 V | highest IDDQ | A & B & CI | 3.901e+05 | 5.572e+05 | 5.588e+05 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 23% |
| FAx1_ASAP7_75t_SL | 125 C, 0.77 V | lowest power | !A & !B & !CI | 2.106e+05 | 2.735e+05 | 2.734e+05 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_SL | 125 C, 0.77 V | highest power | A & B & CI | 4.527e+05 | 5.878e+05 | 5.875e+05 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 23% |
| FAx1_ASAP7_75t_SL | 125 C, 0.77 V | lowest IDDQ | !A & !B & !CI | 2.106e+05 | 2.735e+05 | 2.734e+05 | off NM8+NM10+NM6+NM5+NM7+NM9+NM11 77%, off NM3+NM1+NM2+NM0+NM4 23% |
| FAx1_ASAP7_75t_SL | 125 C, 0.77 V | highest IDDQ | A & B & CI | 4.527e+05 | 5.878e+05 | 5.875e+05 | off NM18+NM17+NM22+NM20+NM21+NM23+NM19 77%, off NM13+NM15+NM12+NM16+NM14 23% |
| INVx1_ASAP7_75t_SL | -40 C, 0.63 V | lowest power | A | 103.4 | 163 | 163 | off NM1 99%, on NM0 1% |
| INVx1_ASAP7_75t_SL | -40 C, 0.63 V | highest power | !A | 140.8 | 223.5 | 223.5 | off NM0 100% |
| INVx1_ASAP7_75t_SL | -40 C, 0.63 V | lowest IDDQ | A | 103.4 | 163 | 163 | off NM1 99%, on NM0 1% |
| INVx1_ASAP7_75t_SL | -40 C, 0.63 V | highest IDDQ | !A | 140.8 | 223.5 | 223.5 | off NM0 100% |
| INVx1_ASAP7_75t_SL | -40 C, 0.7 V | lowest power | A | 130.7 | 184.9 | 182.5 | off NM1 99%, on NM0 1% |
| INVx1_ASAP7_75t_SL | -40 C, 0.7 V | highest power | !A | 170.9 | 244.1 | 241.6 | off NM0 100% |
| INVx1_ASAP7_75t_SL | -40 C, 0.7 V | lowest IDDQ | A | 130.7 | 184.9 | 182.5 | off NM1 99%, on NM0 1% |
| INVx1_ASAP7_75t_SL | -40 C, 0.7 V | highest IDDQ | !A | 170.9 | 244.1 | 241.6 | off NM0 100% |
| INVx1_ASAP7_75t_SL | -40 C, 0.77 V | lowest power | A | 159.4 | 204.3 | 204.3 | off NM1 99%, on NM0 1% |
| INVx1_ASAP7_75t_SL | -40 C, 0.77 V | highest power | !A | 201 | 261.1 | 261 | off NM0 100% |
| INVx1_ASAP7_75t_SL | -40 C, 0.77 V | lowest IDDQ | A | 159.4 | 204.3 | 204.3 | off NM1 99%, on NM0 1% |
| INVx1_ASAP7_75t_SL | -40 C, 0.77 V | highest IDDQ | !A | 201 | 261.1 | 261 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 25 C, 0.63 V | lowest power | !A | 2462 | 3908 | 3910 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 25 C, 0.63 V | highest power | A | 3320 | 5267 | 5270 | off NM1 100% |
| INVx1_ASAP7_75t_SL | 25 C, 0.63 V | lowest IDDQ | !A | 2462 | 3908 | 3910 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 25 C, 0.63 V | highest IDDQ | A | 3320 | 5267 | 5270 | off NM1 100% |
| INVx1_ASAP7_75t_SL | 25 C, 0.7 V | lowest power | !A | 2885 | 4121 | 4120 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 25 C, 0.7 V | highest power | A | 4034 | 5759 | 5758 | off NM1 100% |
| INVx1_ASAP7_75t_SL | 25 C, 0.7 V | lowest IDDQ | !A | 2885 | 4121 | 4120 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 25 C, 0.7 V | highest IDDQ | A | 4034 | 5759 | 5758 | off NM1 100% |
| INVx1_ASAP7_75t_SL | 25 C, 0.77 V | lowest power | !A | 3350 | 4350 | 4339 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 25 C, 0.77 V | highest power | A | 4860 | 6307 | 6288 | off NM1 100% |
| INVx1_ASAP7_75t_SL | 25 C, 0.77 V | lowest IDDQ | !A | 3350 | 4350 | 4339 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 25 C, 0.77 V | highest IDDQ | A | 4860 | 6307 | 6288 | off NM1 100% |
| INVx1_ASAP7_75t_SL | 125 C, 0.63 V | lowest power | !A | 3.884e+04 | 6.164e+04 | 6.164e+04 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 125 C, 0.63 V | highest power | A | 8.344e+04 | 1.324e+05 | 1.324e+05 | off NM1 100% |
| INVx1_ASAP7_75t_SL | 125 C, 0.63 V | lowest IDDQ | !A | 3.884e+04 | 6.164e+04 | 6.164e+04 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 125 C, 0.63 V | highest IDDQ | A | 8.344e+04 | 1.324e+05 | 1.324e+05 | off NM1 100% |
| INVx1_ASAP7_75t_SL | 125 C, 0.7 V | lowest power | !A | 4.48e+04 | 6.4e+04 | 6.418e+04 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 125 C, 0.7 V | highest power | A | 9.825e+04 | 1.404e+05 | 1.408e+05 | off NM1 100% |
| INVx1_ASAP7_75t_SL | 125 C, 0.7 V | lowest IDDQ | !A | 4.48e+04 | 6.4e+04 | 6.418e+04 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 125 C, 0.7 V | highest IDDQ | A | 9.825e+04 | 1.404e+05 | 1.408e+05 | off NM1 100% |
| INVx1_ASAP7_75t_SL | 125 C, 0.77 V | lowest power | !A | 5.143e+04 | 6.68e+04 | 6.679e+04 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 125 C, 0.77 V | highest power | A | 1.153e+05 | 1.497e+05 | 1.496e+05 | off NM1 100% |
| INVx1_ASAP7_75t_SL | 125 C, 0.77 V | lowest IDDQ | !A | 5.143e+04 | 6.68e+04 | 6.679e+04 | off NM0 100% |
| INVx1_ASAP7_75t_SL | 125 C, 0.77 V | highest IDDQ | A | 1.153e+05 | 1.497e+05 | 1.496e+05 | off NM1 100% |
| NAND2xp5_ASAP7_75t_SL | -40 C, 0.63 V | lowest power | !A & !B | 54.85 | 87.06 | 87.06 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_SL | -40 C, 0.63 V | highest power | A & !B | 141.3 | 223.2 | 223.2 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | -40 C, 0.63 V | lowest IDDQ | !A & !B | 54.85 | 87.06 | 87.06 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_SL | -40 C, 0.63 V | highest IDDQ | A & !B | 141.3 | 223.2 | 223.2 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | -40 C, 0.7 V | lowest power | !A & !B | 65.71 | 93.87 | 92.83 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_SL | -40 C, 0.7 V | highest power | A & B | 175.1 | 246.6 | 243.4 | off NM3+NM2 99%, on NM0+NM1 1% |
| NAND2xp5_ASAP7_75t_SL | -40 C, 0.7 V | lowest IDDQ | !A & !B | 65.71 | 93.87 | 92.83 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_SL | -40 C, 0.7 V | highest IDDQ | A & B | 175.1 | 246.6 | 243.4 | off NM3+NM2 99%, on NM0+NM1 1% |
| NAND2xp5_ASAP7_75t_SL | -40 C, 0.77 V | lowest power | !A & !B | 76.41 | 99.23 | 99.23 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_SL | -40 C, 0.77 V | highest power | A & B | 213.9 | 272.4 | 272.4 | off NM3+NM2 98%, on NM0+NM1 2% |
| NAND2xp5_ASAP7_75t_SL | -40 C, 0.77 V | lowest IDDQ | !A & !B | 76.41 | 99.23 | 99.23 | off NM0+NM1 99%, on NM2+NM3 1% |
| NAND2xp5_ASAP7_75t_SL | -40 C, 0.77 V | highest IDDQ | A & B | 213.9 | 272.4 | 272.4 | off NM3+NM2 98%, on NM0+NM1 2% |
| NAND2xp5_ASAP7_75t_SL | 25 C, 0.63 V | lowest power | !A & !B | 946.7 | 1503 | 1503 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | 25 C, 0.63 V | highest power | A & B | 4427 | 7023 | 7027 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_SL | 25 C, 0.63 V | lowest IDDQ | !A & !B | 946.7 | 1503 | 1503 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | 25 C, 0.63 V | highest IDDQ | A & B | 4427 | 7023 | 7027 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_SL | 25 C, 0.7 V | lowest power | !A & !B | 1076 | 1538 | 1537 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | 25 C, 0.7 V | highest power | A & B | 5380 | 7679 | 7677 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_SL | 25 C, 0.7 V | lowest IDDQ | !A & !B | 1076 | 1538 | 1537 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | 25 C, 0.7 V | highest IDDQ | A & B | 5380 | 7679 | 7677 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_SL | 25 C, 0.77 V | lowest power | !A & !B | 1213 | 1576 | 1572 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | 25 C, 0.77 V | highest power | A & B | 6482 | 8409 | 8384 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_SL | 25 C, 0.77 V | lowest IDDQ | !A & !B | 1213 | 1576 | 1572 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | 25 C, 0.77 V | highest IDDQ | A & B | 6482 | 8409 | 8384 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_SL | 125 C, 0.63 V | lowest power | !A & !B | 1.589e+04 | 2.523e+04 | 2.523e+04 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | 125 C, 0.63 V | highest power | A & B | 1.113e+05 | 1.766e+05 | 1.765e+05 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_SL | 125 C, 0.63 V | lowest IDDQ | !A & !B | 1.589e+04 | 2.523e+04 | 2.523e+04 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | 125 C, 0.63 V | highest IDDQ | A & B | 1.113e+05 | 1.766e+05 | 1.765e+05 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_SL | 125 C, 0.7 V | lowest power | !A & !B | 1.791e+04 | 2.559e+04 | 2.567e+04 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | 125 C, 0.7 V | highest power | A & B | 1.31e+05 | 1.871e+05 | 1.877e+05 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_SL | 125 C, 0.7 V | lowest IDDQ | !A & !B | 1.791e+04 | 2.559e+04 | 2.567e+04 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | 125 C, 0.7 V | highest IDDQ | A & B | 1.31e+05 | 1.871e+05 | 1.877e+05 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_SL | 125 C, 0.77 V | lowest power | !A & !B | 2.01e+04 | 2.61e+04 | 2.61e+04 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | 125 C, 0.77 V | highest power | A & B | 1.537e+05 | 1.996e+05 | 1.994e+05 | off NM3+NM2 100% |
| NAND2xp5_ASAP7_75t_SL | 125 C, 0.77 V | lowest IDDQ | !A & !B | 2.01e+04 | 2.61e+04 | 2.61e+04 | off NM0+NM1 100% |
| NAND2xp5_ASAP7_75t_SL | 125 C, 0.77 V | highest IDDQ | A & B | 1.537e+05 | 1.996e+05 | 1.994e+05 | off NM3+NM2 100% |
| NOR2xp33_ASAP7_75t_SL | -40 C, 0.63 V | lowest power | A & B | 20.14 | 31.2 | 31.1 | off NM2+NM3 98%, on NM0+NM1 2% |
| NOR2xp33_ASAP7_75t_SL | -40 C, 0.63 V | highest power | !A & !B | 94.26 | 149.6 | 149.6 | off NM0+NM1 99%, on NM2+NM3 1% |
| NOR2xp33_ASAP7_75t_SL | -40 C, 0.63 V | lowest IDDQ | A & B | 20.14 | 31.2 | 31.1 | off NM2+NM3 98%, on NM0+NM1 2% |
| NOR2xp33_ASAP7_75t_SL | -40 C, 0.63 V | highest IDDQ | !A & !B | 94.26 | 149.6 | 149.6 | off NM0+NM1 99%, on NM2+NM3 1% |
| NOR2xp33_ASAP7_75t_SL | -40 C, 0.7 V | lowest power | A & B | 23.64 | 32.59 | 32.06 | off NM2+NM3 97%, on NM0+NM1 3% |
| NOR2xp33_ASAP7_75t_SL | -40 C, 0.7 V | highest power | !A & !B | 114.3 | 163.2 | 161.5 | off NM0+NM1 99%, on NM2+NM3 1% |
| NOR2xp33_ASAP7_75t_SL | -40 C, 0.7 V | lowest IDDQ | A & B | 23.64 | 32.59 | 32.06 | off NM2+NM3 97%, on NM0+NM1 3% |
| NOR2xp33_ASAP7_75t_SL | -40 C, 0.7 V | highest IDDQ | !A & !B | 114.3 | 163.2 | 161.5 | off NM0+NM1 99%, on NM2+NM3 1% |
| NOR2xp33_ASAP7_75t_SL | -40 C, 0.77 V | lowest power | A & B | 26.86 | 33.06 | 32.97 | off NM2+NM3 95%, on NM0+NM1 5% |
| NOR2xp33_ASAP7_75t_SL | -40 C, 0.77 V | highest power | !A & !B | 134.3 | 174.4 | 174.4 | off NM0+NM1 100% |
| NOR2xp33_ASAP7_75t_SL | -40 C, 0.77 V | lowest IDDQ | A & B | 26.86 | 33.06 | 32.97 | off NM2+NM3 95%, on NM0+NM1 5% |
| NOR2xp33_ASAP7_75t_SL | -40 C, 0.77 V | highest IDDQ | !A & !B | 134.3 | 174.4 | 174.4 | off NM0+NM1 100% |
| NOR2xp33_ASAP7_75t_SL | 25 C, 0.63 V | lowest power | A & B | 733.4 | 1163 | 1164 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 25 C, 0.63 V | highest power | !A & B | 2212 | 3511 | 3513 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 25 C, 0.63 V | lowest IDDQ | A & B | 733.4 | 1163 | 1164 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 25 C, 0.63 V | highest IDDQ | !A & B | 2212 | 3511 | 3513 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 25 C, 0.7 V | lowest power | A & B | 839.6 | 1197 | 1197 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 25 C, 0.7 V | highest power | !A & B | 2688 | 3838 | 3837 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 25 C, 0.7 V | lowest IDDQ | A & B | 839.6 | 1197 | 1197 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 25 C, 0.7 V | highest IDDQ | !A & B | 2688 | 3838 | 3837 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 25 C, 0.77 V | lowest power | A & B | 951.5 | 1232 | 1229 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 25 C, 0.77 V | highest power | !A & B | 3237 | 4203 | 4190 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 25 C, 0.77 V | lowest IDDQ | A & B | 951.5 | 1232 | 1229 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 25 C, 0.77 V | highest IDDQ | !A & B | 3237 | 4203 | 4190 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 125 C, 0.63 V | lowest power | A & B | 2.139e+04 | 3.395e+04 | 3.396e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 125 C, 0.63 V | highest power | !A & B | 5.507e+04 | 8.742e+04 | 8.738e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 125 C, 0.63 V | lowest IDDQ | A & B | 2.139e+04 | 3.395e+04 | 3.396e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 125 C, 0.63 V | highest IDDQ | !A & B | 5.507e+04 | 8.742e+04 | 8.738e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 125 C, 0.7 V | lowest power | A & B | 2.426e+04 | 3.466e+04 | 3.478e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 125 C, 0.7 V | highest power | !A & B | 6.487e+04 | 9.267e+04 | 9.294e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 125 C, 0.7 V | lowest IDDQ | A & B | 2.426e+04 | 3.466e+04 | 3.478e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 125 C, 0.7 V | highest IDDQ | !A & B | 6.487e+04 | 9.267e+04 | 9.294e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 125 C, 0.77 V | lowest power | A & B | 2.74e+04 | 3.558e+04 | 3.558e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 125 C, 0.77 V | highest power | !A & B | 7.61e+04 | 9.883e+04 | 9.878e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 125 C, 0.77 V | lowest IDDQ | A & B | 2.74e+04 | 3.558e+04 | 3.558e+04 | off NM2+NM3 100% |
| NOR2xp33_ASAP7_75t_SL | 125 C, 0.77 V | highest IDDQ | !A & B | 7.61e+04 | 9.883e+04 | 9.878e+04 | off NM2+NM3 100% |

Every state at 0.7 V, as written:

| cell | when | -40 C power (pW) | -40 C IDDQ (pA) | 25 C power (pW) | 25 C IDDQ (pA) | 125 C power (pW) | 125 C IDDQ (pA) |
|---|---|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | !A & !B & !C | 13.48 | 19.25 | 19.1 | 27.28 | 287.3 | 410.4 |
| NAND3xp33_ASAP7_75t_R | !A & !B & C | 13.94 | 19.01 | 22.94 | 31.12 | 453.3 | 644.2 |
| NAND3xp33_ASAP7_75t_R | !A & B & !C | 13.43 | 18.86 | 22.12 | 30.25 | 451.6 | 642.4 |
| NAND3xp33_ASAP7_75t_R | !A & B & C | 14.66 | 19.14 | 37.59 | 50.4 | 1132 | 1610 |
| NAND3xp33_ASAP7_75t_R | A & !B & !C | 9.243 | 13.2 | 20.35 | 29.06 | 447.9 | 639.9 |
| NAND3xp33_ASAP7_75t_R | A & !B & C | 9.906 | 13.24 | 34 | 46.91 | 1105 | 1575 |
| NAND3xp33_ASAP7_75t_R | A & B & !C | 8.687 | 12.39 | 31.9 | 45.56 | 1090 | 1557 |
| NAND3xp33_ASAP7_75t_R | A & B & C | 2.596 | 0.9622 | 78.81 | 107.6 | 6349 | 9059 |
| BUFx8_ASAP7_75t_R | !A | 25.84 | 36.92 | 357.8 | 511.2 | 2.689e+04 | 3.841e+04 |
| BUFx8_ASAP7_75t_R | A | 109.3 | 154.9 | 335.3 | 476.7 | 1.325e+04 | 1.893e+04 |
| AOI22xp5_ASAP7_75t_R | !A1 & !A2 & !B2 & !B1 | 27 | 38.57 | 44.21 | 63.16 | 903 | 1290 |
| AOI22xp5_ASAP7_75t_R | !A1 & !A2 & !B2 & B1 | 27.62 | 38.56 | 58.71 | 82.22 | 1581 | 2256 |
| AOI22xp5_ASAP7_75t_R | !A1 & !A2 & B2 & !B1 | 22.88 | 32.69 | 55.11 | 78.72 | 1554 | 2220 |
| AOI22xp5_ASAP7_75t_R | !A1 & !A2 & B2 & B1 | 2.548 | 1.797 | 78.59 | 108.9 | 6342 | 9053 |
| AOI22xp5_ASAP7_75t_R | !A1 & A2 & !B2 & !B1 | 22.88 | 32.69 | 55.11 | 78.73 | 1554 | 2220 |
| AOI22xp5_ASAP7_75t_R | !A1 & A2 & !B2 & B1 | 23.5 | 32.65 | 69.6 | 97.77 | 2233 | 3186 |
| AOI22xp5_ASAP7_75t_R | !A1 & A2 & B2 & !B1 | 18.74 | 26.75 | 66 | 94.28 | 2206 | 3151 |
| AOI22xp5_ASAP7_75t_R | !A1 & A2 & B2 & B1 | 2.886 | 1.376 | 79.27 | 108.2 | 6343 | 9051 |
| AOI22xp5_ASAP7_75t_R | A1 & !A2 & !B2 & !B1 | 27.62 | 38.55 | 58.71 | 82.21 | 1581 | 2256 |
| AOI22xp5_ASAP7_75t_R | A1 & !A2 & !B2 & B1 | 28.26 | 38.56 | 73.2 | 101.3 | 2260 | 3221 |
| AOI22xp5_ASAP7_75t_R | A1 & !A2 & B2 & !B1 | 23.5 | 32.66 | 69.6 | 97.77 | 2233 | 3186 |
| AOI22xp5_ASAP7_75t_R | A1 & !A2 & B2 & B1 | 2.886 | 1.376 | 79.27 | 108.2 | 6343 | 9051 |
| AOI22xp5_ASAP7_75t_R | A1 & A2 & !B2 & !B1 | 1.934 | 0.9231 | 74.96 | 103.7 | 6144 | 8770 |
| AOI22xp5_ASAP7_75t_R | A1 & A2 & !B2 & B1 | 2.578 | 0.9067 | 74.96 | 102 | 6050 | 8632 |
| AOI22xp5_ASAP7_75t_R | A1 & A2 & B2 & !B1 | 2.578 | 0.907 | 74.96 | 102 | 6050 | 8632 |
| AOI22xp5_ASAP7_75t_R | A1 & A2 & B2 & B1 | 2.742 | 0.26 | 28.29 | 33.72 | 2294 | 3262 |
| XOR2xp5_ASAP7_75t_R | !A & !B | 19.75 | 28.22 | 87.36 | 124.8 | 4676 | 6680 |
| XOR2xp5_ASAP7_75t_R | !A & B | 23.93 | 33.55 | 107.3 | 152.2 | 5401 | 7713 |
| XOR2xp5_ASAP7_75t_R | A & !B | 28.38 | 39.01 | 109.1 | 153.1 | 5329 | 7606 |
| XOR2xp5_ASAP7_75t_R | A & B | 2.871 | 1.036 | 87.17 | 118.9 | 7188 | 1.026e+04 |
| MAJIxp5_ASAP7_75t_R | !B & !C & !A | 27.34 | 39.06 | 48.35 | 69.07 | 1094 | 1562 |
| MAJIxp5_ASAP7_75t_R | !B & !C & A | 31.16 | 44.5 | 86.24 | 123.2 | 2632 | 3760 |
| MAJIxp5_ASAP7_75t_R | !B & C & !A | 28.54 | 38.97 | 73.68 | 102 | 2261 | 3222 |
| MAJIxp5_ASAP7_75t_R | !B & C & A | 2.872 | 1.357 | 77.92 | 106.3 | 6246 | 8912 |
| MAJIxp5_ASAP7_75t_R | B & !C & !A | 23.79 | 33.07 | 70.08 | 98.46 | 2234 | 3187 |
| MAJIxp5_ASAP7_75t_R | B & !C & A | 3.18 | 1.797 | 79.75 | 108.9 | 6345 | 9053 |
| MAJIxp5_ASAP7_75t_R | B & C & !A | 3.331 | 1.092 | 88.56 | 119.8 | 7097 | 1.012e+04 |
| MAJIxp5_ASAP7_75t_R | B & C & A | 3.427 | 0.3341 | 35.69 | 42.64 | 2831 | 4027 |
| FAx1_ASAP7_75t_R | !A & !B & !CI | 66.58 | 95.12 | 162.4 | 232 | 4628 | 6612 |
| FAx1_ASAP7_75t_R | !A & !B & CI | 34.93 | 48.06 | 167 | 235.2 | 8976 | 1.282e+04 |
| FAx1_ASAP7_75t_R | !A & B & !CI | 26.94 | 35.76 | 147.9 | 206.3 | 8432 | 1.204e+04 |
| FAx1_ASAP7_75t_R | !A & B & CI | 28.63 | 35.42 | 152.2 | 207.4 | 8583 | 1.224e+04 |
| FAx1_ASAP7_75t_R | A & !B & !CI | 31.72 | 42.09 | 152.6 | 211.3 | 8505 | 1.214e+04 |
| FAx1_ASAP7_75t_R | A & !B & CI | 26.73 | 33.61 | 148.2 | 203.4 | 8470 | 1.208e+04 |
| FAx1_ASAP7_75t_R | A & B & !CI | 33.17 | 40.11 | 164 | 221 | 9450 | 1.347e+04 |
| FAx1_ASAP7_75t_R | A & B & CI | 8.294 | 1.79 | 155.8 | 204.2 | 1.263e+04 | 1.8e+04 |
| INVx1_ASAP7_75t_R | !A | 13.49 | 19.28 | 35.44 | 50.63 | 1128 | 1611 |
| INVx1_ASAP7_75t_R | A | 0.9817 | 0.4811 | 38.82 | 53.78 | 3173 | 4530 |
| NAND2xp5_ASAP7_75t_R | !A & !B | 13.31 | 19.01 | 21.78 | 31.12 | 450.9 | 644.2 |
| NAND2xp5_ASAP7_75t_R | !A & B | 9.269 | 13.24 | 32.84 | 46.91 | 1103 | 1575 |
| NAND2xp5_ASAP7_75t_R | A & !B | 14.03 | 19.14 | 36.44 | 50.4 | 1130 | 1610 |
| NAND2xp5_ASAP7_75t_R | A & B | 1.731 | 0.6414 | 52.54 | 71.7 | 4232 | 6039 |
| NOR2xp33_ASAP7_75t_R | !A & !B | 9.189 | 13.13 | 23.95 | 34.22 | 752.3 | 1075 |
| NOR2xp33_ASAP7_75t_R | !A & B | 0.6382 | 0.5989 | 25.81 | 36.3 | 2113 | 3018 |
| NOR2xp33_ASAP7_75t_R | A & !B | 0.4338 | 0.3077 | 24.6 | 34.57 | 2047 | 2924 |
| NOR2xp33_ASAP7_75t_R | A & B | 0.4923 | 0.08664 | 8.68 | 11.27 | 767.2 | 1094 |
| NAND3xp33_ASAP7_75t_L | !A & !B & !C | 13.89 | 19.84 | 75.25 | 107.5 | 1920 | 2743 |
| NAND3xp33_ASAP7_75t_L | !A & !B & C | 15.73 | 21.21 | 115.8 | 163.1 | 3074 | 4387 |
| NAND3xp33_ASAP7_75t_L | !A & B & !C | 15.09 | 20.5 | 114.7 | 161.9 | 3073 | 4386 |
| NAND3xp33_ASAP7_75t_L | !A & B & C | 21.94 | 28.82 | 294.4 | 415.9 | 7775 | 1.11e+04 |
| NAND3xp33_ASAP7_75t_L | A & !B & !C | 13.35 | 19.07 | 113.1 | 161.5 | 3058 | 4369 |
| NAND3xp33_ASAP7_75t_L | A & !B & C | 19.12 | 26.05 | 285.6 | 405.8 | 7623 | 1.089e+04 |
| NAND3xp33_ASAP7_75t_L | A & B & !C | 17.58 | 25.11 | 280.7 | 401 | 7548 | 1.078e+04 |
| NAND3xp33_ASAP7_75t_L | A & B & C | 15.74 | 18.63 | 772.1 | 1096 | 3.6e+04 | 5.141e+04 |
| BUFx8_ASAP7_75t_L | !A | 86.49 | 123.6 | 3471 | 4958 | 1.544e+05 | 2.205e+05 |
| BUFx8_ASAP7_75t_L | A | 172.3 | 244.5 | 2845 | 4061 | 8.623e+04 | 1.232e+05 |
| AOI22xp5_ASAP7_75t_L | !A1 & !A2 & !B2 & !B1 | 30.21 | 43.16 | 229.2 | 327.4 | 6145 | 8779 |
| AOI22xp5_ASAP7_75t_L | !A1 & !A2 & !B2 & B1 | 36.34 | 50.66 | 407.6 | 580 | 1.085e+04 | 1.549e+04 |
| AOI22xp5_ASAP7_75t_L | !A1 & !A2 & B2 & !B1 | 33.51 | 47.88 | 398.9 | 569.8 | 1.07e+04 | 1.528e+04 |
| AOI22xp5_ASAP7_75t_L | !A1 & !A2 & B2 & B1 | 15.63 | 19.74 | 771.8 | 1098 | 3.592e+04 | 5.131e+04 |
| AOI22xp5_ASAP7_75t_L | !A1 & A2 & !B2 & !B1 | 33.52 | 47.89 | 398.9 | 569.8 | 1.07e+04 | 1.528e+04 |
| AOI22xp5_ASAP7_75t_L | !A1 & A2 & !B2 & B1 | 39.55 | 55.24 | 577.2 | 822.3 | 1.54e+04 | 2.2e+04 |
| AOI22xp5_ASAP7_75t_L | !A1 & A2 & B2 & !B1 | 36.73 | 52.47 | 568.5 | 812.2 | 1.525e+04 | 2.179e+04 |
| AOI22xp5_ASAP7_75t_L | !A1 & A2 & B2 & B1 | 16.12 | 19.19 | 772.7 | 1097 | 3.585e+04 | 5.12e+04 |
| AOI22xp5_ASAP7_75t_L | A1 & !A2 & !B2 & !B1 | 36.34 | 50.65 | 407.6 | 580 | 1.085e+04 | 1.549e+04 |
| AOI22xp5_ASAP7_75t_L | A1 & !A2 & !B2 & B1 | 42.37 | 58.01 | 585.9 | 832.5 | 1.555e+04 | 2.221e+04 |
| AOI22xp5_ASAP7_75t_L | A1 & !A2 & B2 & !B1 | 39.55 | 55.23 | 577.2 | 822.3 | 1.54e+04 | 2.2e+04 |
| AOI22xp5_ASAP7_75t_L | A1 & !A2 & B2 & B1 | 16.12 | 19.19 | 772.7 | 1097 | 3.585e+04 | 5.12e+04 |
| AOI22xp5_ASAP7_75t_L | A1 & A2 & !B2 & !B1 | 14.31 | 17.86 | 742.3 | 1056 | 3.483e+04 | 4.975e+04 |
| AOI22xp5_ASAP7_75t_L | A1 & A2 & !B2 & B1 | 15.02 | 17.55 | 731.5 | 1038 | 3.427e+04 | 4.895e+04 |
| AOI22xp5_ASAP7_75t_L | A1 & A2 & B2 & !B1 | 15.02 | 17.55 | 731.5 | 1038 | 3.427e+04 | 4.895e+04 |
| AOI22xp5_ASAP7_75t_L | A1 & A2 & B2 & B1 | 7.078 | 4.984 | 244.8 | 340.4 | 1.3e+04 | 1.856e+04 |
| XOR2xp5_ASAP7_75t_L | !A & !B | 35.52 | 50.75 | 775.5 | 1108 | 2.835e+04 | 4.051e+04 |
| XOR2xp5_ASAP7_75t_L | !A & B | 46.18 | 65.1 | 961 | 1371 | 3.336e+04 | 4.766e+04 |
| XOR2xp5_ASAP7_75t_L | A & !B | 48.35 | 66.94 | 954.9 | 1360 | 3.297e+04 | 4.709e+04 |
| XOR2xp5_ASAP7_75t_L | A & B | 17.04 | 20.03 | 851.3 | 1208 | 4.077e+04 | 5.823e+04 |
| MAJIxp5_ASAP7_75t_L | !B & !C & !A | 32 | 45.72 | 277.2 | 396 | 7476 | 1.068e+04 |
| MAJIxp5_ASAP7_75t_L | !B & !C & A | 50.65 | 72.35 | 676.4 | 966.3 | 1.817e+04 | 2.596e+04 |
| MAJIxp5_ASAP7_75t_L | !B & C & !A | 42.75 | 58.55 | 586.6 | 833.4 | 1.556e+04 | 2.221e+04 |
| MAJIxp5_ASAP7_75t_L | !B & C & A | 15.85 | 18.8 | 758.6 | 1077 | 3.538e+04 | 5.053e+04 |
| MAJIxp5_ASAP7_75t_L | B & !C & !A | 39.93 | 55.78 | 577.9 | 823.2 | 1.54e+04 | 2.2e+04 |
| MAJIxp5_ASAP7_75t_L | B & !C & A | 16.51 | 19.74 | 773.4 | 1098 | 3.593e+04 | 5.131e+04 |
| MAJIxp5_ASAP7_75t_L | B & C & !A | 17.29 | 19.55 | 852.4 | 1208 | 4.077e+04 | 5.823e+04 |
| MAJIxp5_ASAP7_75t_L | B & C & A | 8.948 | 6.393 | 309.8 | 430.9 | 1.608e+04 | 2.295e+04 |
| FAx1_ASAP7_75t_L | !A & !B & !CI | 98.57 | 140.8 | 1189 | 1699 | 3.189e+04 | 4.555e+04 |
| FAx1_ASAP7_75t_L | !A & !B & CI | 67.92 | 94.47 | 1451 | 2068 | 5.408e+04 | 7.725e+04 |
| FAx1_ASAP7_75t_L | !A & B & !CI | 56.06 | 76.27 | 1331 | 1895 | 5.053e+04 | 7.217e+04 |
| FAx1_ASAP7_75t_L | !A & B & CI | 58.22 | 75.53 | 1354 | 1921 | 5.134e+04 | 7.331e+04 |
| FAx1_ASAP7_75t_L | A & !B & !CI | 59.36 | 79.75 | 1347 | 1914 | 5.092e+04 | 7.273e+04 |
| FAx1_ASAP7_75t_L | A & !B & CI | 56.04 | 73.68 | 1335 | 1895 | 5.071e+04 | 7.242e+04 |
| FAx1_ASAP7_75t_L | A & B & !CI | 62.03 | 78.42 | 1442 | 2042 | 5.633e+04 | 8.044e+04 |
| FAx1_ASAP7_75t_L | A & B & CI | 33.25 | 33.41 | 1469 | 2073 | 7.093e+04 | 1.013e+05 |
| INVx1_ASAP7_75t_L | !A | 20.3 | 29 | 291.4 | 416.2 | 7779 | 1.111e+04 |
| INVx1_ASAP7_75t_L | A | 7.427 | 9.317 | 385.3 | 548 | 1.8e+04 | 2.571e+04 |
| NAND2xp5_ASAP7_75t_L | !A & !B | 14.84 | 21.2 | 114.2 | 163.1 | 3072 | 4388 |
| NAND2xp5_ASAP7_75t_L | !A & B | 18.24 | 26.05 | 284 | 405.8 | 7625 | 1.089e+04 |
| NAND2xp5_ASAP7_75t_L | A & !B | 21.06 | 28.82 | 292.8 | 415.9 | 7777 | 1.11e+04 |
| NAND2xp5_ASAP7_75t_L | A & B | 10.49 | 12.42 | 514.8 | 730.7 | 2.4e+04 | 3.427e+04 |
| NOR2xp33_ASAP7_75t_L | !A & !B | 13.79 | 19.7 | 194.7 | 278.1 | 5186 | 7409 |
| NOR2xp33_ASAP7_75t_L | !A & B | 4.914 | 6.579 | 256.7 | 366 | 1.197e+04 | 1.71e+04 |
| NOR2xp33_ASAP7_75t_L | A & !B | 4.476 | 5.954 | 246.9 | 351.9 | 1.161e+04 | 1.658e+04 |
| NOR2xp33_ASAP7_75t_L | A & B | 1.755 | 1.64 | 80.62 | 113.6 | 4332 | 6186 |
| NAND3xp33_ASAP7_75t_SL | !A & !B & !C | 44.38 | 63.39 | 666.1 | 951.6 | 1.12e+04 | 1.601e+04 |
| NAND3xp33_ASAP7_75t_SL | !A & !B & C | 66.9 | 93.87 | 1078 | 1538 | 1.79e+04 | 2.556e+04 |
| NAND3xp33_ASAP7_75t_SL | !A & B & !C | 66.05 | 92.88 | 1077 | 1536 | 1.791e+04 | 2.558e+04 |
| NAND3xp33_ASAP7_75t_SL | !A & B & C | 173.1 | 243.9 | 2887 | 4118 | 4.451e+04 | 6.357e+04 |
| NAND3xp33_ASAP7_75t_SL | A & !B & !C | 64.95 | 92.79 | 1072 | 1531 | 1.784e+04 | 2.549e+04 |
| NAND3xp33_ASAP7_75t_SL | A & !B & C | 167.7 | 237.8 | 2830 | 4040 | 4.384e+04 | 6.263e+04 |
| NAND3xp33_ASAP7_75t_SL | A & B & !C | 164.6 | 235.1 | 2802 | 4003 | 4.356e+04 | 6.224e+04 |
| NAND3xp33_ASAP7_75t_SL | A & B & C | 262.6 | 369.9 | 8069 | 1.152e+04 | 1.965e+05 | 2.807e+05 |
| BUFx8_ASAP7_75t_SL | !A | 1273 | 1819 | 3.612e+04 | 5.159e+04 | 8.458e+05 | 1.208e+06 |
| BUFx8_ASAP7_75t_SL | A | 1541 | 2200 | 2.845e+04 | 4.064e+04 | 4.894e+05 | 6.991e+05 |
| AOI22xp5_ASAP7_75t_SL | !A1 & !A2 & !B2 & !B1 | 132.1 | 188.7 | 2154 | 3077 | 3.583e+04 | 5.119e+04 |
| AOI22xp5_ASAP7_75t_SL | !A1 & !A2 & !B2 & B1 | 238.1 | 338.5 | 3963 | 5658 | 6.257e+04 | 8.938e+04 |
| AOI22xp5_ASAP7_75t_SL | !A1 & !A2 & B2 & !B1 | 232.7 | 332.4 | 3906 | 5580 | 6.19e+04 | 8.842e+04 |
| AOI22xp5_ASAP7_75t_SL | !A1 & !A2 & B2 & B1 | 262.4 | 371.3 | 8065 | 1.152e+04 | 1.946e+05 | 2.78e+05 |
| AOI22xp5_ASAP7_75t_SL | !A1 & A2 & !B2 & !B1 | 232.7 | 332.4 | 3906 | 5580 | 6.19e+04 | 8.842e+04 |
| AOI22xp5_ASAP7_75t_SL | !A1 & A2 & !B2 & B1 | 338.7 | 482.2 | 5715 | 8161 | 8.864e+04 | 1.266e+05 |
| AOI22xp5_ASAP7_75t_SL | !A1 & A2 & B2 & !B1 | 333.3 | 476.1 | 5659 | 8084 | 8.796e+04 | 1.257e+05 |
| AOI22xp5_ASAP7_75t_SL | !A1 & A2 & B2 & B1 | 263.1 | 370.6 | 8062 | 1.151e+04 | 1.928e+05 | 2.754e+05 |
| AOI22xp5_ASAP7_75t_SL | A1 & !A2 & !B2 & !B1 | 238.1 | 338.5 | 3963 | 5658 | 6.257e+04 | 8.938e+04 |
| AOI22xp5_ASAP7_75t_SL | A1 & !A2 & !B2 & B1 | 344.2 | 488.3 | 5772 | 8239 | 8.931e+04 | 1.276e+05 |
| AOI22xp5_ASAP7_75t_SL | A1 & !A2 & B2 & !B1 | 338.7 | 482.2 | 5715 | 8161 | 8.864e+04 | 1.266e+05 |
| AOI22xp5_ASAP7_75t_SL | A1 & !A2 & B2 & B1 | 263.1 | 370.6 | 8062 | 1.151e+04 | 1.928e+05 | 2.754e+05 |
| AOI22xp5_ASAP7_75t_SL | A1 & A2 & !B2 & !B1 | 250.6 | 354.5 | 7770 | 1.109e+04 | 1.904e+05 | 2.72e+05 |
| AOI22xp5_ASAP7_75t_SL | A1 & A2 & !B2 & B1 | 247.5 | 348.2 | 7641 | 1.091e+04 | 1.874e+05 | 2.676e+05 |
| AOI22xp5_ASAP7_75t_SL | A1 & A2 & B2 & !B1 | 247.5 | 348.2 | 7641 | 1.091e+04 | 1.874e+05 | 2.676e+05 |
| AOI22xp5_ASAP7_75t_SL | A1 & A2 & B2 & B1 | 72.29 | 96.29 | 2523 | 3591 | 7.28e+04 | 1.04e+05 |
| XOR2xp5_ASAP7_75t_SL | !A & !B | 359.9 | 514.1 | 7881 | 1.126e+04 | 1.575e+05 | 2.25e+05 |
| XOR2xp5_ASAP7_75t_SL | !A & B | 468.3 | 667.8 | 9746 | 1.392e+04 | 1.861e+05 | 2.658e+05 |
| XOR2xp5_ASAP7_75t_SL | A & !B | 467.9 | 665.5 | 9655 | 1.379e+04 | 1.847e+05 | 2.638e+05 |
| XOR2xp5_ASAP7_75t_SL | A & B | 282.4 | 397.5 | 8899 | 1.27e+04 | 2.238e+05 | 3.196e+05 |
| MAJIxp5_ASAP7_75t_SL | !B & !C & !A | 159.5 | 227.8 | 2644 | 3778 | 4.352e+04 | 6.217e+04 |
| MAJIxp5_ASAP7_75t_SL | !B & !C & A | 395.4 | 564.9 | 6682 | 9546 | 1.05e+05 | 1.501e+05 |
| MAJIxp5_ASAP7_75t_SL | !B & C & !A | 344.7 | 489 | 5773 | 8241 | 8.931e+04 | 1.276e+05 |
| MAJIxp5_ASAP7_75t_SL | !B & C & A | 257.7 | 362.9 | 7920 | 1.13e+04 | 1.925e+05 | 2.75e+05 |
| MAJIxp5_ASAP7_75t_SL | B & !C & !A | 339.2 | 482.9 | 5716 | 8163 | 8.864e+04 | 1.266e+05 |
| MAJIxp5_ASAP7_75t_SL | B & !C & A | 263.6 | 371.3 | 8067 | 1.152e+04 | 1.946e+05 | 2.78e+05 |
| MAJIxp5_ASAP7_75t_SL | B & C & !A | 282.7 | 396.8 | 8900 | 1.27e+04 | 2.238e+05 | 3.196e+05 |
| MAJIxp5_ASAP7_75t_SL | B & C & A | 94.74 | 126.7 | 3190 | 4542 | 8.975e+04 | 1.282e+05 |
| FAx1_ASAP7_75t_SL | !A & !B & !CI | 694.7 | 992.4 | 1.167e+04 | 1.667e+04 | 1.846e+05 | 2.637e+05 |
| FAx1_ASAP7_75t_SL | !A & !B & CI | 660 | 939.4 | 1.475e+04 | 2.107e+04 | 2.992e+05 | 4.274e+05 |
| FAx1_ASAP7_75t_SL | !A & B & !CI | 595.3 | 845.2 | 1.357e+04 | 1.938e+04 | 2.801e+05 | 4.002e+05 |
| FAx1_ASAP7_75t_SL | !A & B & CI | 605.2 | 854.2 | 1.379e+04 | 1.968e+04 | 2.832e+05 | 4.045e+05 |
| FAx1_ASAP7_75t_SL | A & !B & !CI | 603.3 | 855 | 1.369e+04 | 1.955e+04 | 2.814e+05 | 4.02e+05 |
| FAx1_ASAP7_75t_SL | A & !B & CI | 596.2 | 843 | 1.361e+04 | 1.943e+04 | 2.808e+05 | 4.011e+05 |
| FAx1_ASAP7_75t_SL | A & B & !CI | 629.8 | 885.8 | 1.468e+04 | 2.094e+04 | 3.13e+05 | 4.471e+05 |
| FAx1_ASAP7_75t_SL | A & B & CI | 483.3 | 671.3 | 1.528e+04 | 2.179e+04 | 3.901e+05 | 5.572e+05 |
| INVx1_ASAP7_75t_SL | !A | 170.9 | 244.1 | 2885 | 4121 | 4.48e+04 | 6.4e+04 |
| INVx1_ASAP7_75t_SL | A | 130.7 | 184.9 | 4034 | 5759 | 9.825e+04 | 1.404e+05 |
| NAND2xp5_ASAP7_75t_SL | !A & !B | 65.71 | 93.87 | 1076 | 1538 | 1.791e+04 | 2.559e+04 |
| NAND2xp5_ASAP7_75t_SL | !A & B | 166.5 | 237.8 | 2829 | 4041 | 4.398e+04 | 6.283e+04 |
| NAND2xp5_ASAP7_75t_SL | A & !B | 171.9 | 243.9 | 2886 | 4119 | 4.465e+04 | 6.379e+04 |
| NAND2xp5_ASAP7_75t_SL | A & B | 175.1 | 246.6 | 5380 | 7679 | 1.31e+05 | 1.871e+05 |
| NOR2xp33_ASAP7_75t_SL | !A & !B | 114.3 | 163.2 | 1924 | 2748 | 2.987e+04 | 4.267e+04 |
| NOR2xp33_ASAP7_75t_SL | !A & B | 87.06 | 123.8 | 2688 | 3838 | 6.487e+04 | 9.267e+04 |
| NOR2xp33_ASAP7_75t_SL | A & !B | 83.13 | 118.2 | 2589 | 3698 | 6.347e+04 | 9.067e+04 |
| NOR2xp33_ASAP7_75t_SL | A & B | 23.64 | 32.59 | 839.6 | 1197 | 2.426e+04 | 3.466e+04 |

## Leakage by mechanism

Each state's leakage at 0.77 V split by mechanism: its stacks' device power by mechanism in their own
runs at that point (channel, GIDL and GISL, gate tunnelling; the cards switch impact ionisation and
gate-to-bulk tunnelling off and the decks give no junction areas, so the junction reads 0). 150 C lies outside
the models' -40..125 C: its shares are an extrapolation of the models.

| cell | when | -40 C ch / GIDL / gate | 25 C ch / GIDL / gate | 125 C ch / GIDL / gate | 150 C ch / GIDL / gate |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | !A & !B & !C | 0% / 94% / 6% | 21% / 72% / 8% | 93% / 6% / 1% | 96% / 3% / 1% |
| NAND3xp33_ASAP7_75t_R | !A & !B & C | 1% / 89% / 10% | 29% / 60% / 12% | 95% / 4% / 1% | 97% / 2% / 1% |
| NAND3xp33_ASAP7_75t_R | !A & B & !C | 0% / 93% / 6% | 26% / 62% / 11% | 95% / 4% / 1% | 97% / 2% / 1% |
| NAND3xp33_ASAP7_75t_R | !A & B & C | 2% / 84% / 14% | 52% / 37% / 11% | 98% / 1% / 1% | 99% / 1% / 0% |
| NAND3xp33_ASAP7_75t_R | A & !B & !C | 12% / 83% / 5% | 35% / 60% / 6% | 96% / 3% / 1% | 98% / 2% / 0% |
| NAND3xp33_ASAP7_75t_R | A & !B & C | 13% / 76% / 11% | 58% / 35% / 7% | 98% / 1% / 1% | 99% / 1% / 0% |
| NAND3xp33_ASAP7_75t_R | A & B & !C | 15% / 81% / 4% | 62% / 35% / 3% | 99% / 1% / 0% | 99% / 1% / 0% |
| NAND3xp33_ASAP7_75t_R | A & B & C | 20% / 0% / 80% | 94% / 0% / 6% | 100% / 0% / 0% | 100% / 0% / 0% |
| BUFx8_ASAP7_75t_R | !A | 10% / 63% / 27% | 90% / 6% / 4% | 100% / 0% / 0% | 100% / 0% / 0% |
| BUFx8_ASAP7_75t_R | A | 2% / 92% / 5% | 62% / 35% / 4% | 99% / 1% / 0% | 99% / 0% / 0% |
| AOI22xp5_ASAP7_75t_R | !A1 & !A2 & !B2 & !B1 | 1% / 94% / 6% | 30% / 63% / 7% | 96% / 4% / 1% | 98% / 2% / 0% |
| AOI22xp5_ASAP7_75t_R | !A1 & !A2 & !B2 & B1 | 1% / 91% / 8% | 45% / 48% / 7% | 97% / 2% / 1% | 99% / 1% / 0% |
| AOI22xp5_ASAP7_75t_R | !A1 & !A2 & B2 & !B1 | 6% / 89% / 5% | 48% / 47% / 5% | 98% / 2% / 0% | 99% / 1% / 0% |
| AOI22xp5_ASAP7_75t_R | !A1 & !A2 & B2 & B1 | 23% / 0% / 77% | 95% / 0% / 5% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_R | !A1 & A2 & !B2 & !B1 | 6% / 89% / 5% | 48% / 47% / 5% | 98% / 2% / 0% | 99% / 1% / 0% |
| AOI22xp5_ASAP7_75t_R | !A1 & A2 & !B2 & B1 | 7% / 86% / 7% | 57% / 38% / 5% | 98% / 1% / 0% | 99% / 1% / 0% |
| AOI22xp5_ASAP7_75t_R | !A1 & A2 & B2 & !B1 | 14% / 82% / 4% | 61% / 36% / 3% | 99% / 1% / 0% | 99% / 1% / 0% |
| AOI22xp5_ASAP7_75t_R | !A1 & A2 & B2 & B1 | 19% / 0% / 81% | 93% / 0% / 7% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_R | A1 & !A2 & !B2 & !B1 | 1% / 91% / 8% | 45% / 48% / 7% | 97% / 2% / 1% | 99% / 1% / 0% |
| AOI22xp5_ASAP7_75t_R | A1 & !A2 & !B2 & B1 | 2% / 89% / 10% | 54% / 39% / 7% | 98% / 1% / 1% | 99% / 1% / 0% |
| AOI22xp5_ASAP7_75t_R | A1 & !A2 & B2 & !B1 | 7% / 86% / 7% | 57% / 38% / 5% | 98% / 1% / 0% | 99% / 1% / 0% |
| AOI22xp5_ASAP7_75t_R | A1 & !A2 & B2 & B1 | 19% / 0% / 81% | 93% / 0% / 7% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_R | A1 & A2 & !B2 & !B1 | 26% / 0% / 74% | 96% / 0% / 4% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_R | A1 & A2 & !B2 & B1 | 19% / 0% / 81% | 93% / 0% / 7% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_R | A1 & A2 & B2 & !B1 | 19% / 0% / 81% | 93% / 0% / 7% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_R | A1 & A2 & B2 & B1 | 4% / 0% / 96% | 77% / 0% / 23% | 99% / 0% / 1% | 100% / 0% / 0% |
| XOR2xp5_ASAP7_75t_R | !A & !B | 3% / 86% / 10% | 73% / 22% / 5% | 99% / 0% / 0% | 100% / 0% / 0% |
| XOR2xp5_ASAP7_75t_R | !A & B | 8% / 85% / 7% | 72% / 25% / 3% | 99% / 1% / 0% | 100% / 0% / 0% |
| XOR2xp5_ASAP7_75t_R | A & !B | 3% / 88% / 9% | 69% / 27% / 5% | 99% / 1% / 0% | 100% / 0% / 0% |
| XOR2xp5_ASAP7_75t_R | A & B | 19% / 0% / 81% | 94% / 0% / 6% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_R | !B & !C & !A | 1% / 93% / 6% | 35% / 58% / 7% | 96% / 3% / 1% | 98% / 1% / 0% |
| MAJIxp5_ASAP7_75t_R | !B & !C & A | 9% / 86% / 5% | 54% / 42% / 4% | 98% / 2% / 0% | 99% / 1% / 0% |
| MAJIxp5_ASAP7_75t_R | !B & C & !A | 2% / 88% / 10% | 53% / 39% / 8% | 98% / 1% / 1% | 99% / 1% / 0% |
| MAJIxp5_ASAP7_75t_R | !B & C & A | 18% / 0% / 82% | 93% / 0% / 7% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_R | B & !C & !A | 7% / 85% / 8% | 57% / 38% / 6% | 98% / 1% / 0% | 99% / 1% / 0% |
| MAJIxp5_ASAP7_75t_R | B & !C & A | 18% / 0% / 82% | 93% / 0% / 7% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_R | B & C & !A | 16% / 0% / 84% | 92% / 0% / 8% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_R | B & C & A | 5% / 0% / 95% | 77% / 0% / 23% | 99% / 0% / 1% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_R | !A & !B & !CI | 7% / 88% / 6% | 49% / 46% / 5% | 98% / 2% / 0% | 99% / 1% / 0% |
| FAx1_ASAP7_75t_R | !A & !B & CI | 10% / 77% / 13% | 72% / 22% / 6% | 99% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_R | !A & B & !CI | 8% / 75% / 17% | 75% / 18% / 7% | 99% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_R | !A & B & CI | 8% / 71% / 21% | 74% / 18% / 8% | 99% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_R | A & !B & !CI | 4% / 80% / 17% | 73% / 19% / 8% | 99% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_R | A & !B & CI | 8% / 73% / 19% | 75% / 17% / 7% | 99% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_R | A & B & !CI | 3% / 74% / 22% | 73% / 18% / 9% | 99% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_R | A & B & CI | 11% / 0% / 89% | 88% / 0% / 12% | 100% / 0% / 0% | 100% / 0% / 0% |
| INVx1_ASAP7_75t_R | !A | 2% / 94% / 4% | 56% / 41% / 3% | 98% / 1% / 0% | 99% / 1% / 0% |
| INVx1_ASAP7_75t_R | A | 27% / 0% / 73% | 96% / 0% / 4% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND2xp5_ASAP7_75t_R | !A & !B | 1% / 95% / 5% | 30% / 64% / 6% | 96% / 4% / 1% | 98% / 2% / 0% |
| NAND2xp5_ASAP7_75t_R | !A & B | 14% / 83% / 4% | 61% / 37% / 3% | 99% / 1% / 0% | 99% / 1% / 0% |
| NAND2xp5_ASAP7_75t_R | A & !B | 2% / 89% / 9% | 54% / 39% / 7% | 98% / 1% / 1% | 99% / 1% / 0% |
| NAND2xp5_ASAP7_75t_R | A & B | 20% / 0% / 80% | 94% / 0% / 6% | 100% / 0% / 0% | 100% / 0% / 0% |
| NOR2xp33_ASAP7_75t_R | !A & !B | 2% / 92% / 6% | 56% / 40% / 4% | 98% / 1% / 0% | 99% / 1% / 0% |
| NOR2xp33_ASAP7_75t_R | !A & B | 34% / 0% / 66% | 97% / 0% / 3% | 100% / 0% / 0% | 100% / 0% / 0% |
| NOR2xp33_ASAP7_75t_R | A & !B | 41% / 0% / 59% | 98% / 0% / 2% | 100% / 0% / 0% | 100% / 0% / 0% |
| NOR2xp33_ASAP7_75t_R | A & B | 8% / 0% / 92% | 87% / 0% / 13% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND3xp33_ASAP7_75t_L | !A & !B & !C | 10% / 85% / 6% | 79% / 19% / 2% | 99% / 1% / 0% | 99% / 0% / 0% |
| NAND3xp33_ASAP7_75t_L | !A & !B & C | 14% / 75% / 11% | 85% / 12% / 3% | 99% / 0% / 0% | 100% / 0% / 0% |
| NAND3xp33_ASAP7_75t_L | !A & B & !C | 11% / 79% / 10% | 85% / 12% / 3% | 99% / 0% / 0% | 100% / 0% / 0% |
| NAND3xp33_ASAP7_75t_L | !A & B & C | 33% / 55% / 13% | 93% / 5% / 2% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND3xp33_ASAP7_75t_L | A & !B & !C | 20% / 75% / 4% | 87% / 12% / 1% | 99% / 0% / 0% | 100% / 0% / 0% |
| NAND3xp33_ASAP7_75t_L | A & !B & C | 39% / 53% / 8% | 95% / 4% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND3xp33_ASAP7_75t_L | A & B & !C | 43% / 54% / 2% | 96% / 4% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND3xp33_ASAP7_75t_L | A & B & C | 77% / 0% / 23% | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| BUFx8_ASAP7_75t_L | !A | 68% / 20% / 12% | 99% / 1% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| BUFx8_ASAP7_75t_L | A | 39% / 58% / 4% | 96% / 4% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_L | !A1 & !A2 & !B2 & !B1 | 15% / 80% / 5% | 86% / 12% / 1% | 99% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_L | !A1 & !A2 & !B2 & B1 | 26% / 67% / 7% | 92% / 7% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_L | !A1 & !A2 & B2 & !B1 | 29% / 67% / 4% | 93% / 7% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_L | !A1 & !A2 & B2 & B1 | 81% / 0% / 19% | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_L | !A1 & A2 & !B2 & !B1 | 29% / 67% / 4% | 93% / 7% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_L | !A1 & A2 & !B2 & B1 | 38% / 57% / 6% | 95% / 5% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_L | !A1 & A2 & B2 & !B1 | 42% / 56% / 3% | 95% / 4% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_L | !A1 & A2 & B2 & B1 | 76% / 0% / 24% | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_L | A1 & !A2 & !B2 & !B1 | 26% / 67% / 7% | 92% / 7% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_L | A1 & !A2 & !B2 & B1 | 34% / 58% / 8% | 94% / 5% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_L | A1 & !A2 & B2 & !B1 | 38% / 57% / 6% | 95% / 5% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_L | A1 & !A2 & B2 & B1 | 76% / 0% / 24% | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_L | A1 & A2 & !B2 & !B1 | 83% / 0% / 17% | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_L | A1 & A2 & !B2 & B1 | 76% / 0% / 24% | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_L | A1 & A2 & B2 & !B1 | 76% / 0% / 24% | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_L | A1 & A2 & B2 & B1 | 38% / 0% / 62% | 96% / 0% / 4% | 100% / 0% / 0% | 100% / 0% / 0% |
| XOR2xp5_ASAP7_75t_L | !A & !B | 45% / 47% / 8% | 97% / 2% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| XOR2xp5_ASAP7_75t_L | !A & B | 46% / 49% / 5% | 97% / 3% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| XOR2xp5_ASAP7_75t_L | A & !B | 42% / 51% / 7% | 96% / 3% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| XOR2xp5_ASAP7_75t_L | A & B | 76% / 0% / 24% | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_L | !B & !C & !A | 18% / 76% / 6% | 88% / 10% / 1% | 99% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_L | !B & !C & A | 35% / 62% / 4% | 94% / 5% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_L | !B & C & !A | 34% / 57% / 9% | 94% / 5% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_L | !B & C & A | 76% / 0% / 24% | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_L | B & !C & !A | 37% / 56% / 6% | 95% / 5% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_L | B & !C & A | 75% / 0% / 25% | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_L | B & C & !A | 73% / 0% / 27% | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_L | B & C & A | 39% / 0% / 61% | 96% / 0% / 4% | 100% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_L | !A & !B & !CI | 30% / 65% / 5% | 93% / 6% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_L | !A & !B & CI | 44% / 47% / 9% | 97% / 3% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_L | !A & B & !CI | 48% / 41% / 12% | 97% / 2% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_L | !A & B & CI | 46% / 39% / 15% | 97% / 2% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_L | A & !B & !CI | 45% / 42% / 14% | 97% / 2% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_L | A & !B & CI | 48% / 39% / 13% | 97% / 2% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_L | A & B & !CI | 43% / 39% / 17% | 97% / 2% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_L | A & B & CI | 62% / 0% / 38% | 98% / 0% / 2% | 100% / 0% / 0% | 100% / 0% / 0% |
| INVx1_ASAP7_75t_L | !A | 36% / 61% / 3% | 95% / 5% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| INVx1_ASAP7_75t_L | A | 83% / 0% / 17% | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND2xp5_ASAP7_75t_L | !A & !B | 15% / 80% / 4% | 86% / 13% / 1% | 99% / 0% / 0% | 100% / 0% / 0% |
| NAND2xp5_ASAP7_75t_L | !A & B | 42% / 56% / 2% | 95% / 4% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND2xp5_ASAP7_75t_L | A & !B | 34% / 58% / 8% | 94% / 5% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND2xp5_ASAP7_75t_L | A & B | 77% / 0% / 23% | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| NOR2xp33_ASAP7_75t_L | !A & !B | 36% / 60% / 4% | 95% / 5% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| NOR2xp33_ASAP7_75t_L | !A & B | 88% / 0% / 12% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NOR2xp33_ASAP7_75t_L | A & !B | 90% / 0% / 10% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NOR2xp33_ASAP7_75t_L | A & B | 55% / 0% / 45% | 98% / 0% / 2% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND3xp33_ASAP7_75t_SL | !A & !B & !C | 70% / 28% / 2% | 98% / 2% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND3xp33_ASAP7_75t_SL | !A & !B & C | 78% / 19% / 4% | 98% / 1% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND3xp33_ASAP7_75t_SL | !A & B & !C | 78% / 19% / 3% | 98% / 1% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND3xp33_ASAP7_75t_SL | !A & B & C | 91% / 7% / 2% | 99% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND3xp33_ASAP7_75t_SL | A & !B & !C | 81% / 18% / 1% | 99% / 1% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND3xp33_ASAP7_75t_SL | A & !B & C | 92% / 7% / 1% | 99% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND3xp33_ASAP7_75t_SL | A & B & !C | 93% / 6% / 0% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND3xp33_ASAP7_75t_SL | A & B & C | 98% / 0% / 2% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| BUFx8_ASAP7_75t_SL | !A | 98% / 1% / 1% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| BUFx8_ASAP7_75t_SL | A | 93% / 6% / 1% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_SL | !A1 & !A2 & !B2 & !B1 | 79% / 19% / 2% | 99% / 1% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_SL | !A1 & !A2 & !B2 & B1 | 88% / 10% / 1% | 99% / 1% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_SL | !A1 & !A2 & B2 & !B1 | 89% / 10% / 1% | 99% / 1% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_SL | !A1 & !A2 & B2 & B1 | 98% / 0% / 2% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_SL | !A1 & A2 & !B2 & !B1 | 89% / 10% / 1% | 99% / 1% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_SL | !A1 & A2 & !B2 & B1 | 92% / 7% / 1% | 99% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_SL | !A1 & A2 & B2 & !B1 | 93% / 7% / 0% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_SL | !A1 & A2 & B2 & B1 | 98% / 0% / 2% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_SL | A1 & !A2 & !B2 & !B1 | 88% / 10% / 1% | 99% / 1% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_SL | A1 & !A2 & !B2 & B1 | 91% / 7% / 1% | 99% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_SL | A1 & !A2 & B2 & !B1 | 92% / 7% / 1% | 99% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_SL | A1 & !A2 & B2 & B1 | 98% / 0% / 2% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_SL | A1 & A2 & !B2 & !B1 | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_SL | A1 & A2 & !B2 & B1 | 98% / 0% / 2% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_SL | A1 & A2 & B2 & !B1 | 98% / 0% / 2% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| AOI22xp5_ASAP7_75t_SL | A1 & A2 & B2 & B1 | 90% / 0% / 10% | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| XOR2xp5_ASAP7_75t_SL | !A & !B | 94% / 5% / 1% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| XOR2xp5_ASAP7_75t_SL | !A & B | 94% / 5% / 1% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| XOR2xp5_ASAP7_75t_SL | A & !B | 94% / 5% / 1% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| XOR2xp5_ASAP7_75t_SL | A & B | 98% / 0% / 2% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_SL | !B & !C & !A | 83% / 16% / 2% | 99% / 1% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_SL | !B & !C & A | 91% / 8% / 1% | 99% / 1% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_SL | !B & C & !A | 91% / 7% / 2% | 99% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_SL | !B & C & A | 98% / 0% / 2% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_SL | B & !C & !A | 92% / 7% / 1% | 99% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_SL | B & !C & A | 98% / 0% / 2% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_SL | B & C & !A | 98% / 0% / 2% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| MAJIxp5_ASAP7_75t_SL | B & C & A | 91% / 0% / 9% | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_SL | !A & !B & !CI | 89% / 10% / 1% | 99% / 1% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_SL | !A & !B & CI | 94% / 5% / 1% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_SL | !A & B & !CI | 95% / 4% / 2% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_SL | !A & B & CI | 94% / 4% / 2% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_SL | A & !B & !CI | 94% / 4% / 2% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_SL | A & !B & CI | 94% / 4% / 2% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_SL | A & B & !CI | 94% / 4% / 2% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| FAx1_ASAP7_75t_SL | A & B & CI | 96% / 0% / 4% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| INVx1_ASAP7_75t_SL | !A | 92% / 7% / 0% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| INVx1_ASAP7_75t_SL | A | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND2xp5_ASAP7_75t_SL | !A & !B | 80% / 19% / 1% | 99% / 1% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND2xp5_ASAP7_75t_SL | !A & B | 93% / 7% / 0% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND2xp5_ASAP7_75t_SL | A & !B | 91% / 7% / 1% | 99% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NAND2xp5_ASAP7_75t_SL | A & B | 98% / 0% / 2% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NOR2xp33_ASAP7_75t_SL | !A & !B | 92% / 7% / 1% | 99% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NOR2xp33_ASAP7_75t_SL | !A & B | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NOR2xp33_ASAP7_75t_SL | A & !B | 99% / 0% / 1% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |
| NOR2xp33_ASAP7_75t_SL | A & B | 95% / 0% / 5% | 100% / 0% / 0% | 100% / 0% / 0% | 100% / 0% / 0% |

The state where each mechanism leads (its largest share of the state's leakage, over the four temperatures):

| cell | mechanism | state | share | at |
|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | channel | A & B & C | 99.9% | 150 C |
| NAND3xp33_ASAP7_75t_R | gidl_gisl | !A & !B & !C | 93.9% | -40 C |
| NAND3xp33_ASAP7_75t_R | gate | A & B & C | 80.4% | -40 C |
| BUFx8_ASAP7_75t_R | channel | !A | 99.9% | 150 C |
| BUFx8_ASAP7_75t_R | gidl_gisl | A | 92.4% | -40 C |
| BUFx8_ASAP7_75t_R | gate | !A | 26.7% | -40 C |
| AOI22xp5_ASAP7_75t_R | channel | A1 & A2 & !B2 & !B1 | 99.9% | 150 C |
| AOI22xp5_ASAP7_75t_R | gidl_gisl | !A1 & !A2 & !B2 & !B1 | 93.7% | -40 C |
| AOI22xp5_ASAP7_75t_R | gate | A1 & A2 & B2 & B1 | 95.5% | -40 C |
| XOR2xp5_ASAP7_75t_R | channel | A & B | 99.9% | 150 C |
| XOR2xp5_ASAP7_75t_R | gidl_gisl | A & !B | 88.5% | -40 C |
| XOR2xp5_ASAP7_75t_R | gate | A & B | 81.0% | -40 C |
| MAJIxp5_ASAP7_75t_R | channel | !B & C & A | 99.9% | 150 C |
| MAJIxp5_ASAP7_75t_R | gidl_gisl | !B & !C & !A | 93.0% | -40 C |
| MAJIxp5_ASAP7_75t_R | gate | B & C & A | 95.4% | -40 C |
| FAx1_ASAP7_75t_R | channel | A & B & CI | 99.8% | 150 C |
| FAx1_ASAP7_75t_R | gidl_gisl | !A & !B & !CI | 87.6% | -40 C |
| FAx1_ASAP7_75t_R | gate | A & B & CI | 89.2% | -40 C |
| INVx1_ASAP7_75t_R | channel | A | 99.9% | 150 C |
| INVx1_ASAP7_75t_R | gidl_gisl | !A | 93.6% | -40 C |
| INVx1_ASAP7_75t_R | gate | A | 73.3% | -40 C |
| NAND2xp5_ASAP7_75t_R | channel | A & B | 99.9% | 150 C |
| NAND2xp5_ASAP7_75t_R | gidl_gisl | !A & !B | 94.5% | -40 C |
| NAND2xp5_ASAP7_75t_R | gate | A & B | 80.4% | -40 C |
| NOR2xp33_ASAP7_75t_R | channel | A & !B | 100.0% | 150 C |
| NOR2xp33_ASAP7_75t_R | gidl_gisl | !A & !B | 92.5% | -40 C |
| NOR2xp33_ASAP7_75t_R | gate | A & B | 91.5% | -40 C |
| NAND3xp33_ASAP7_75t_L | channel | A & B & C | 100.0% | 150 C |
| NAND3xp33_ASAP7_75t_L | gidl_gisl | !A & !B & !C | 84.6% | -40 C |
| NAND3xp33_ASAP7_75t_L | gate | A & B & C | 22.8% | -40 C |
| BUFx8_ASAP7_75t_L | channel | !A | 100.0% | 150 C |
| BUFx8_ASAP7_75t_L | gidl_gisl | A | 57.5% | -40 C |
| BUFx8_ASAP7_75t_L | gate | !A | 12.2% | -40 C |
| AOI22xp5_ASAP7_75t_L | channel | A1 & A2 & !B2 & !B1 | 100.0% | 150 C |
| AOI22xp5_ASAP7_75t_L | gidl_gisl | !A1 & !A2 & !B2 & !B1 | 79.5% | -40 C |
| AOI22xp5_ASAP7_75t_L | gate | A1 & A2 & B2 & B1 | 61.8% | -40 C |
| XOR2xp5_ASAP7_75t_L | channel | A & B | 100.0% | 150 C |
| XOR2xp5_ASAP7_75t_L | gidl_gisl | A & !B | 51.3% | -40 C |
| XOR2xp5_ASAP7_75t_L | gate | A & B | 23.7% | -40 C |
| MAJIxp5_ASAP7_75t_L | channel | !B & C & A | 100.0% | 150 C |
| MAJIxp5_ASAP7_75t_L | gidl_gisl | !B & !C & !A | 76.0% | -40 C |
| MAJIxp5_ASAP7_75t_L | gate | B & C & A | 60.7% | -40 C |
| FAx1_ASAP7_75t_L | channel | A & B & CI | 100.0% | 150 C |
| FAx1_ASAP7_75t_L | gidl_gisl | !A & !B & !CI | 64.9% | -40 C |
| FAx1_ASAP7_75t_L | gate | A & B & CI | 37.8% | -40 C |
| INVx1_ASAP7_75t_L | channel | A | 100.0% | 150 C |
| INVx1_ASAP7_75t_L | gidl_gisl | !A | 60.9% | -40 C |
| INVx1_ASAP7_75t_L | gate | A | 16.6% | -40 C |
| NAND2xp5_ASAP7_75t_L | channel | A & B | 100.0% | 150 C |
| NAND2xp5_ASAP7_75t_L | gidl_gisl | !A & !B | 80.4% | -40 C |
| NAND2xp5_ASAP7_75t_L | gate | A & B | 22.8% | -40 C |
| NOR2xp33_ASAP7_75t_L | channel | A & !B | 100.0% | 150 C |
| NOR2xp33_ASAP7_75t_L | gidl_gisl | !A & !B | 60.2% | -40 C |
| NOR2xp33_ASAP7_75t_L | gate | A & B | 44.9% | -40 C |
| NAND3xp33_ASAP7_75t_SL | channel | A & B & C | 100.0% | 150 C |
| NAND3xp33_ASAP7_75t_SL | gidl_gisl | !A & !B & !C | 28.0% | -40 C |
| NAND3xp33_ASAP7_75t_SL | gate | !A & !B & C | 3.8% | -40 C |
| BUFx8_ASAP7_75t_SL | channel | !A | 100.0% | 150 C |
| BUFx8_ASAP7_75t_SL | gidl_gisl | A | 6.4% | -40 C |
| BUFx8_ASAP7_75t_SL | gate | !A | 1.2% | -40 C |
| AOI22xp5_ASAP7_75t_SL | channel | A1 & A2 & !B2 & !B1 | 100.0% | 150 C |
| AOI22xp5_ASAP7_75t_SL | gidl_gisl | !A1 & !A2 & !B2 & !B1 | 19.1% | -40 C |
| AOI22xp5_ASAP7_75t_SL | gate | A1 & A2 & B2 & B1 | 9.8% | -40 C |
| XOR2xp5_ASAP7_75t_SL | channel | A & B | 100.0% | 150 C |
| XOR2xp5_ASAP7_75t_SL | gidl_gisl | A & !B | 5.3% | -40 C |
| XOR2xp5_ASAP7_75t_SL | gate | A & B | 2.0% | -40 C |
| MAJIxp5_ASAP7_75t_SL | channel | !B & C & A | 100.0% | 150 C |
| MAJIxp5_ASAP7_75t_SL | gidl_gisl | !B & !C & !A | 15.8% | -40 C |
| MAJIxp5_ASAP7_75t_SL | gate | B & C & A | 9.4% | -40 C |
| FAx1_ASAP7_75t_SL | channel | A & B & CI | 100.0% | 150 C |
| FAx1_ASAP7_75t_SL | gidl_gisl | !A & !B & !CI | 9.7% | -40 C |
| FAx1_ASAP7_75t_SL | gate | A & B & CI | 3.9% | -40 C |
| INVx1_ASAP7_75t_SL | channel | A | 100.0% | 150 C |
| INVx1_ASAP7_75t_SL | gidl_gisl | !A | 7.3% | -40 C |
| INVx1_ASAP7_75t_SL | gate | A | 1.3% | -40 C |
| NAND2xp5_ASAP7_75t_SL | channel | A & B | 100.0% | 150 C |
| NAND2xp5_ASAP7_75t_SL | gidl_gisl | !A & !B | 19.1% | -40 C |
| NAND2xp5_ASAP7_75t_SL | gate | A & B | 1.9% | -40 C |
| NOR2xp33_ASAP7_75t_SL | channel | A & !B | 100.0% | 150 C |
| NOR2xp33_ASAP7_75t_SL | gidl_gisl | !A & !B | 7.3% | -40 C |
| NOR2xp33_ASAP7_75t_SL | gate | A & B | 5.2% | -40 C |

## The stacks' mechanism terms beside the spline fits

Every boundary current of every stack (the current at VDD and each gate current), fitted both ways on the
training hypercube's runs, against the stack's own runs at the held-out hypercube's points of its flavour.
The ratio is |fit - run| / max(5% of run, 1 pW / VDD), the current entries' bound.

| flavour | currents | spline: worst ratio | spline: currents beyond 1 | terms: worst ratio | terms: currents beyond 1 | terms' worst |
|---|---|---|---|---|---|---|
| R | 610 | 0.205 | 0 | 2.472 | 10 | stack 088596e5c31924ac, vdd |
| L | 610 | 0.660 | 0 | 0.378 | 0 | stack 3cbda2b321eb3e6c, vdd |
| SL | 610 | 0.241 | 0 | 0.259 | 0 | stack 7bf7e554577ab42c, vdd |

Inside the box the spline fits write the libraries of every flavour.
In R the mechanism terms miss their own stacks' runs at the held-out points on 10 of 610 currents (worst ratio 2.472, where the spline fits' worst is 0.205), most on stacks whose off devices hang from a node that a conducting NMOS lifts towards VDD: that node sits a threshold below VDD, and the threshold's move with temperature is not in the device terms' forms.
In L and SL both meet the bound at every held-out point (L: terms 0.378, spline 0.660; SL: terms 0.259, spline 0.241).
The terms were judged here against the stacks' own runs only, not run through the state, current and held-out benches as the libraries' writer, so nothing shows that they meet every accuracy row at least as well as the spline fits do.

## The screen point

At each screen point, outside the models' -40..125 C, only the mechanism terms are evaluated: every state of
every cell from its stacks' terms against a direct run of the kit's netlist there, with the state bench's
bound, max(5% of direct, 1 pW). A cell that misses is left out of that corner's library (signoff/left-out).

| cell | corner | worst ratio | state | error (%) | written |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | tt_150C_0p77V | 8.436 | A & !B & !C | +42.18 | no, left out |
| BUFx8_ASAP7_75t_R | tt_150C_0p77V | 0.161 | !A | +0.81 | yes |
| AOI22xp5_ASAP7_75t_R | tt_150C_0p77V | 5.098 | !A1 & A2 & B2 & !B1 | +25.49 | no, left out |
| XOR2xp5_ASAP7_75t_R | tt_150C_0p77V | 1.130 | !A & B | +5.65 | no, left out |
| MAJIxp5_ASAP7_75t_R | tt_150C_0p77V | 4.340 | !B & !C & A | +21.70 | no, left out |
| FAx1_ASAP7_75t_R | tt_150C_0p77V | 3.781 | !A & !B & !CI | +18.91 | no, left out |
| INVx1_ASAP7_75t_R | tt_150C_0p77V | 0.170 | A | +0.85 | yes |
| NAND2xp5_ASAP7_75t_R | tt_150C_0p77V | 5.076 | !A & B | +25.38 | no, left out |
| NOR2xp33_ASAP7_75t_R | tt_150C_0p77V | 0.178 | !A & B | +0.89 | yes |
| NAND3xp33_ASAP7_75t_L | tt_150C_0p77V | 0.512 | A & !B & !C | +2.56 | yes |
| BUFx8_ASAP7_75t_L | tt_150C_0p77V | 0.343 | !A | +1.72 | yes |
| AOI22xp5_ASAP7_75t_L | tt_150C_0p77V | 0.455 | !A1 & A2 & B2 & B1 | +2.27 | yes |
| XOR2xp5_ASAP7_75t_L | tt_150C_0p77V | 0.349 | A & B | +1.74 | yes |
| MAJIxp5_ASAP7_75t_L | tt_150C_0p77V | 0.424 | B & !C & A | +2.12 | yes |
| FAx1_ASAP7_75t_L | tt_150C_0p77V | 0.344 | !A & !B & CI | +1.72 | yes |
| INVx1_ASAP7_75t_L | tt_150C_0p77V | 0.385 | A | +1.93 | yes |
| NAND2xp5_ASAP7_75t_L | tt_150C_0p77V | 0.388 | A & B | +1.94 | yes |
| NOR2xp33_ASAP7_75t_L | tt_150C_0p77V | 0.418 | !A & B | +2.09 | yes |
| NAND3xp33_ASAP7_75t_SL | tt_150C_0p77V | 0.719 | A & B & C | +3.60 | yes |
| BUFx8_ASAP7_75t_SL | tt_150C_0p77V | 0.527 | !A | +2.64 | yes |
| AOI22xp5_ASAP7_75t_SL | tt_150C_0p77V | 0.878 | !A1 & A2 & B2 & B1 | +4.39 | yes |
| XOR2xp5_ASAP7_75t_SL | tt_150C_0p77V | 0.618 | A & B | +3.09 | yes |
| MAJIxp5_ASAP7_75t_SL | tt_150C_0p77V | 0.802 | B & !C & A | +4.01 | yes |
| FAx1_ASAP7_75t_SL | tt_150C_0p77V | 0.613 | A & B & CI | +3.06 | yes |
| INVx1_ASAP7_75t_SL | tt_150C_0p77V | 0.679 | A | +3.40 | yes |
| NAND2xp5_ASAP7_75t_SL | tt_150C_0p77V | 0.693 | A & B | +3.46 | yes |
| NOR2xp33_ASAP7_75t_SL | tt_150C_0p77V | 0.779 | !A & B | +3.89 | yes |
