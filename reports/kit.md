# Kit: our leakage against the kit's NLDM tables

Written by `make kit-report (python -m fathom_leak.cli kit-report)` at commit f2a500a (with uncommitted changes), from
`build/lib/fathom_leak_asap7_R_tt_25C_0p70V.lib`, `build/lib/fathom_leak_asap7_L_tt_25C_0p70V.lib`, `build/lib/fathom_leak_asap7_SL_tt_25C_0p70V.lib`.
The kit's NLDM tables (tt, 25 C, 0.7 V) are read as a reference only; only the errors below are
taken from them. Error = (ours - kit) / kit, signed, per written entry (each `when` and
`cell_leakage_power`); the bound is a median \|error\| of at most 40% per flavour.

| flavour | entries | median \|error\| (%) | signed median (%) | worst (%) | within the bound |
|---|---|---|---|---|---|
| R | 12 | 24.4 | -24.4 | -35.2 | yes |
| L | 12 | 39.5 | -39.5 | -43.9 | yes |
| SL | 12 | 41.2 | -41.2 | -43.9 | no |

| cell | entries | median \|error\| (%) | signed median (%) | worst (%) | worst entry |
|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | 9 | 21.5 | -21.5 | -35.2 | `A & B & !C` |
| BUFx8_ASAP7_75t_R | 3 | 27.5 | -27.5 | -31.9 | `A` |
| NAND3xp33_ASAP7_75t_L | 9 | 39.6 | -39.6 | -43.9 | `A & B & !C` |
| BUFx8_ASAP7_75t_L | 3 | 32.8 | -32.8 | -40.9 | `A` |
| NAND3xp33_ASAP7_75t_SL | 9 | 41.5 | -41.5 | -43.9 | `!A & B & C` |
| BUFx8_ASAP7_75t_SL | 3 | 32.3 | -32.3 | -40.6 | `A` |
