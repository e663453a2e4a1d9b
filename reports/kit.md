# Kit: our leakage against the kit's NLDM tables

Written by `make kit-report (python -m fathom_leak.cli kit-report)` at commit 965ae7e, from
`build/lib/fathom_leak_asap7_R_tt_25C_0p70V.lib`, `build/lib/fathom_leak_asap7_L_tt_25C_0p70V.lib`, `build/lib/fathom_leak_asap7_SL_tt_25C_0p70V.lib`, `build/lib/fathom_leak_asap7_R_ff_0C_0p77V.lib`, `build/lib/fathom_leak_asap7_L_ff_0C_0p77V.lib`, `build/lib/fathom_leak_asap7_SL_ff_0C_0p77V.lib`, `build/lib/fathom_leak_asap7_R_ss_100C_0p63V.lib`, `build/lib/fathom_leak_asap7_L_ss_100C_0p63V.lib`, `build/lib/fathom_leak_asap7_SL_ss_100C_0p63V.lib`.
The kit's NLDM tables (tt, 25 C, 0.7 V; ff, 0 C, 0.77 V; ss, 100 C, 0.63 V) are read as a reference only; only the errors below are
taken from them. Error = (ours - kit) / kit, signed, per written entry (each `when` and
`cell_leakage_power`); the bound is a median \|error\| of at most 40% per flavour.

| corner | flavour | entries | median \|error\| (%) | signed median (%) |
|---|---|---|---|---|
| tt, 25 C, 0.7 V | R | 65 | 26.4 | -26.4 |
| tt, 25 C, 0.7 V | L | 65 | 33.0 | -33.0 |
| tt, 25 C, 0.7 V | SL | 65 | 32.7 | -32.7 |
| ff, 0 C, 0.77 V | R | 65 | 21.8 | -21.8 |
| ff, 0 C, 0.77 V | L | 65 | 35.8 | -35.8 |
| ff, 0 C, 0.77 V | SL | 65 | 36.7 | -36.7 |
| ss, 100 C, 0.63 V | R | 65 | 24.6 | -24.6 |
| ss, 100 C, 0.63 V | L | 65 | 25.7 | -25.7 |
| ss, 100 C, 0.63 V | SL | 65 | 25.6 | -25.6 |

At tt, 25 C, 0.7 V, 195 of 195 entries read below the kit's.
At ff, 0 C, 0.77 V, 195 of 195 entries read below the kit's.
At ss, 100 C, 0.63 V, 195 of 195 entries read below the kit's.

The bias moves with the corner: the signed medians above differ by flavour and corner, and no one
offset carries them from tt to ff and ss.

## tt, 25 C, 0.7 V

| flavour | entries | median \|error\| (%) | signed median (%) | worst (%) | within the bound |
|---|---|---|---|---|---|
| R | 65 | 26.4 | -26.4 | -35.1 | yes |
| L | 65 | 33.0 | -33.0 | -44.0 | yes |
| SL | 65 | 32.7 | -32.7 | -43.9 | yes |

| cell | entries | median \|error\| (%) | signed median (%) | worst (%) | worst entry |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | 9 | 21.5 | -21.5 | -35.1 | `A & B & !C` |
| BUFx8_ASAP7_75t_R | 3 | 27.4 | -27.4 | -31.8 | `A` |
| AOI22xp5_ASAP7_75t_R | 17 | 26.2 | -26.2 | -34.6 | `!A1 & A2 & B2 & !B1` |
| XOR2xp5_ASAP7_75t_R | 5 | 27.8 | -27.8 | -29.7 | `!A & B` |
| MAJIxp5_ASAP7_75t_R | 9 | 21.7 | -21.7 | -33.7 | `B & !C & !A` |
| FAx1_ASAP7_75t_R | 9 | 26.9 | -26.9 | -29.3 | `!A & !B & !CI` |
| INVx1_ASAP7_75t_R | 3 | 27.4 | -27.4 | -33.5 | `!A` |
| NAND2xp5_ASAP7_75t_R | 5 | 27.7 | -27.7 | -34.8 | `!A & B` |
| NOR2xp33_ASAP7_75t_R | 5 | 20.3 | -20.3 | -33.1 | `!A & !B` |
| NAND3xp33_ASAP7_75t_L | 9 | 39.5 | -39.5 | -43.9 | `A & B & !C` |
| BUFx8_ASAP7_75t_L | 3 | 32.8 | -32.8 | -40.9 | `A` |
| AOI22xp5_ASAP7_75t_L | 17 | 39.5 | -39.5 | -43.9 | `A1 & !A2 & !B2 & B1` |
| XOR2xp5_ASAP7_75t_L | 5 | 34.3 | -34.3 | -36.6 | `A & !B` |
| MAJIxp5_ASAP7_75t_L | 9 | 32.1 | -32.1 | -43.9 | `!B & C & !A` |
| FAx1_ASAP7_75t_L | 9 | 32.5 | -32.5 | -42.6 | `!A & !B & !CI` |
| INVx1_ASAP7_75t_L | 3 | 32.8 | -32.8 | -44.0 | `!A` |
| NAND2xp5_ASAP7_75t_L | 5 | 39.6 | -39.6 | -43.9 | `A & !B` |
| NOR2xp33_ASAP7_75t_L | 5 | 20.6 | -20.6 | -43.9 | `!A & !B` |
| NAND3xp33_ASAP7_75t_SL | 9 | 41.5 | -41.5 | -43.9 | `!A & B & C` |
| BUFx8_ASAP7_75t_SL | 3 | 32.3 | -32.3 | -40.6 | `A` |
| AOI22xp5_ASAP7_75t_SL | 17 | 41.5 | -41.5 | -43.9 | `A1 & !A2 & !B2 & B1` |
| XOR2xp5_ASAP7_75t_SL | 5 | 33.9 | -33.9 | -36.2 | `A & !B` |
| MAJIxp5_ASAP7_75t_SL | 9 | 31.8 | -31.8 | -43.9 | `!B & C & !A` |
| FAx1_ASAP7_75t_SL | 9 | 32.1 | -32.1 | -43.1 | `!A & !B & !CI` |
| INVx1_ASAP7_75t_SL | 3 | 32.2 | -32.2 | -43.9 | `!A` |
| NAND2xp5_ASAP7_75t_SL | 5 | 41.5 | -41.5 | -43.9 | `A & !B` |
| NOR2xp33_ASAP7_75t_SL | 5 | 20.3 | -20.3 | -43.9 | `!A & !B` |

## ff, 0 C, 0.77 V

| flavour | entries | median \|error\| (%) | signed median (%) | worst (%) | within the bound |
|---|---|---|---|---|---|
| R | 65 | 21.8 | -21.8 | -34.0 | yes |
| L | 65 | 35.8 | -35.8 | -43.4 | yes |
| SL | 65 | 36.7 | -36.7 | -45.3 | yes |

| cell | entries | median \|error\| (%) | signed median (%) | worst (%) | worst entry |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | 9 | 18.0 | -18.0 | -28.1 | `A & B & C` |
| BUFx8_ASAP7_75t_R | 3 | 20.7 | -20.7 | -23.3 | `!A` |
| AOI22xp5_ASAP7_75t_R | 17 | 20.1 | -20.1 | -24.6 | `!A1 & A2 & B2 & B1` |
| XOR2xp5_ASAP7_75t_R | 5 | 22.9 | -22.9 | -28.2 | `A & B` |
| MAJIxp5_ASAP7_75t_R | 9 | 21.9 | -21.9 | -28.3 | `!B & C & A` |
| FAx1_ASAP7_75t_R | 9 | 22.5 | -22.5 | -26.9 | `A & B & CI` |
| INVx1_ASAP7_75t_R | 3 | 20.7 | -20.7 | -25.1 | `A` |
| NAND2xp5_ASAP7_75t_R | 5 | 20.1 | -20.1 | -28.1 | `A & B` |
| NOR2xp33_ASAP7_75t_R | 5 | 27.8 | -27.8 | -34.0 | `A & !B` |
| NAND3xp33_ASAP7_75t_L | 9 | 34.4 | -34.4 | -43.4 | `A & B & !C` |
| BUFx8_ASAP7_75t_L | 3 | 36.1 | -36.1 | -41.5 | `A` |
| AOI22xp5_ASAP7_75t_L | 17 | 35.4 | -35.4 | -43.3 | `!A1 & A2 & B2 & !B1` |
| XOR2xp5_ASAP7_75t_L | 5 | 37.2 | -37.2 | -38.8 | `A & !B` |
| MAJIxp5_ASAP7_75t_L | 9 | 34.9 | -34.9 | -43.2 | `B & !C & !A` |
| FAx1_ASAP7_75t_L | 9 | 35.8 | -35.8 | -40.7 | `!A & !B & !CI` |
| INVx1_ASAP7_75t_L | 3 | 36.1 | -36.1 | -43.3 | `!A` |
| NAND2xp5_ASAP7_75t_L | 5 | 37.2 | -37.2 | -43.4 | `!A & B` |
| NOR2xp33_ASAP7_75t_L | 5 | 25.3 | -25.3 | -43.2 | `!A & !B` |
| NAND3xp33_ASAP7_75t_SL | 9 | 41.4 | -41.4 | -45.2 | `!A & B & C` |
| BUFx8_ASAP7_75t_SL | 3 | 36.6 | -36.6 | -43.1 | `A` |
| AOI22xp5_ASAP7_75t_SL | 17 | 41.5 | -41.5 | -45.3 | `A1 & !A2 & !B2 & B1` |
| XOR2xp5_ASAP7_75t_SL | 5 | 38.0 | -38.0 | -39.8 | `A & !B` |
| MAJIxp5_ASAP7_75t_SL | 9 | 36.0 | -36.0 | -45.3 | `!B & C & !A` |
| FAx1_ASAP7_75t_SL | 9 | 36.5 | -36.5 | -44.1 | `!A & !B & !CI` |
| INVx1_ASAP7_75t_SL | 3 | 36.6 | -36.6 | -45.3 | `!A` |
| NAND2xp5_ASAP7_75t_SL | 5 | 41.5 | -41.5 | -45.3 | `A & !B` |
| NOR2xp33_ASAP7_75t_SL | 5 | 25.1 | -25.1 | -45.3 | `!A & !B` |

## ss, 100 C, 0.63 V

| flavour | entries | median \|error\| (%) | signed median (%) | worst (%) | within the bound |
|---|---|---|---|---|---|
| R | 65 | 24.6 | -24.6 | -40.8 | yes |
| L | 65 | 25.7 | -25.7 | -40.7 | yes |
| SL | 65 | 25.6 | -25.6 | -40.0 | yes |

| cell | entries | median \|error\| (%) | signed median (%) | worst (%) | worst entry |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | 9 | 37.9 | -37.9 | -40.7 | `!A & B & C` |
| BUFx8_ASAP7_75t_R | 3 | 24.0 | -24.0 | -34.3 | `A` |
| AOI22xp5_ASAP7_75t_R | 17 | 37.8 | -37.8 | -40.7 | `A1 & !A2 & !B2 & B1` |
| XOR2xp5_ASAP7_75t_R | 5 | 25.6 | -25.6 | -28.1 | `A & !B` |
| MAJIxp5_ASAP7_75t_R | 9 | 23.5 | -23.5 | -40.7 | `!B & C & !A` |
| FAx1_ASAP7_75t_R | 9 | 23.9 | -23.9 | -39.8 | `!A & !B & !CI` |
| INVx1_ASAP7_75t_R | 3 | 24.0 | -24.0 | -40.8 | `!A` |
| NAND2xp5_ASAP7_75t_R | 5 | 37.9 | -37.9 | -40.8 | `A & !B` |
| NOR2xp33_ASAP7_75t_R | 5 | 16.0 | -16.0 | -40.7 | `!A & !B` |
| NAND3xp33_ASAP7_75t_L | 9 | 39.1 | -39.1 | -40.7 | `!A & B & C` |
| BUFx8_ASAP7_75t_L | 3 | 25.0 | -25.0 | -35.2 | `A` |
| AOI22xp5_ASAP7_75t_L | 17 | 39.1 | -39.1 | -40.7 | `A1 & !A2 & !B2 & B1` |
| XOR2xp5_ASAP7_75t_L | 5 | 26.7 | -26.7 | -29.2 | `A & !B` |
| MAJIxp5_ASAP7_75t_L | 9 | 24.5 | -24.5 | -40.7 | `!B & C & !A` |
| FAx1_ASAP7_75t_L | 9 | 24.9 | -24.9 | -40.1 | `!A & !B & !CI` |
| INVx1_ASAP7_75t_L | 3 | 24.9 | -24.9 | -40.7 | `!A` |
| NAND2xp5_ASAP7_75t_L | 5 | 39.1 | -39.1 | -40.7 | `A & !B` |
| NOR2xp33_ASAP7_75t_L | 5 | 15.9 | -15.9 | -40.7 | `!A & !B` |
| NAND3xp33_ASAP7_75t_SL | 9 | 38.6 | -38.6 | -39.8 | `!A & B & C` |
| BUFx8_ASAP7_75t_SL | 3 | 24.8 | -24.8 | -34.7 | `A` |
| AOI22xp5_ASAP7_75t_SL | 17 | 38.7 | -38.7 | -39.9 | `A1 & !A2 & !B2 & B1` |
| XOR2xp5_ASAP7_75t_SL | 5 | 26.6 | -26.6 | -28.8 | `A & !B` |
| MAJIxp5_ASAP7_75t_SL | 9 | 24.1 | -24.1 | -39.9 | `!B & C & !A` |
| FAx1_ASAP7_75t_SL | 9 | 24.6 | -24.6 | -39.4 | `!A & !B & !CI` |
| INVx1_ASAP7_75t_SL | 3 | 24.5 | -24.5 | -40.0 | `!A` |
| NAND2xp5_ASAP7_75t_SL | 5 | 38.7 | -38.7 | -39.9 | `A & !B` |
| NOR2xp33_ASAP7_75t_SL | 5 | 15.4 | -15.4 | -39.9 | `!A & !B` |
