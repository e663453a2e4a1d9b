# Kit: our leakage against the kit's NLDM tables

Written by `make kit-report (python -m fathom_leak.cli kit-report)` at commit e33a516 (with uncommitted changes), from
`build/lib/fathom_leak_asap7_R_tt_25C_0p70V.lib`, `build/lib/fathom_leak_asap7_L_tt_25C_0p70V.lib`, `build/lib/fathom_leak_asap7_SL_tt_25C_0p70V.lib`.
The kit's NLDM tables (tt, 25 C, 0.7 V) are read as a reference only; only the errors below are
taken from them. Error = (ours - kit) / kit, signed, per written entry (each `when` and
`cell_leakage_power`); the bound is a median \|error\| of at most 40% per flavour.

| flavour | entries | median \|error\| (%) | signed median (%) | worst (%) | within the bound |
|---|---|---|---|---|---|
| R | 65 | 26.4 | -26.4 | -35.2 | yes |
| L | 65 | 33.0 | -33.0 | -44.0 | yes |
| SL | 65 | 32.7 | -32.7 | -43.9 | yes |

| cell | entries | median \|error\| (%) | signed median (%) | worst (%) | worst entry |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | 9 | 21.5 | -21.5 | -35.2 | `A & B & !C` |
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
