# Adder: IDDQ and leakage power of a mapped design per input vector

Written by `make adder-report` (python -m fathom_leak.cli adder-report) at commit ef43c09, with ngspice 45, python 3.11.7, numpy 2.4.6, scipy 1.17.1, scikit-learn 1.9.1, matplotlib 3.11.2, from this project's own runs.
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
| tt_m40C_0p63V | 1536 | -0.376 | R a=4 b=15 ci=1 | -0.357 | R a=1 b=13 ci=0 | 0.007 | 0.0001 | 7.435 | 0.285 |
| tt_m40C_0p70V | 1536 | +2.303 | L a=4 b=15 ci=1 | +2.235 | L a=0 b=15 ci=1 | 0.065 | 0.0001 | 4.303 | 0.129 |
| tt_m40C_0p77V | 112 | -0.202 | R a=5 b=5 ci=0 | -0.190 | R a=5 b=5 ci=0 | 0.008 | 0.0001 | 2.436 | 0.067 |
| tt_25C_0p63V | 110 | -0.812 | L a=5 b=5 ci=1 | -0.810 | L a=5 b=5 ci=1 | 0.015 | 0.0002 | 0.240 | 0.005 |
| tt_25C_0p70V | 110 | +0.161 | R a=4 b=7 ci=0 | +0.159 | R a=4 b=7 ci=0 | 0.006 | 0.0002 | 0.143 | 0.001 |
| tt_25C_0p77V | 111 | +0.257 | SL a=15 b=15 ci=1 | +0.257 | SL a=15 b=15 ci=1 | 0.041 | 0.0003 | 0.001 | 0.000 |
| tt_125C_0p63V | 111 | -0.854 | SL a=5 b=2 ci=0 | -0.854 | SL a=5 b=2 ci=0 | 0.136 | 0.0002 | 0.004 | 0.000 |
| tt_125C_0p70V | 111 | -1.147 | SL a=5 b=2 ci=0 | -1.147 | SL a=5 b=2 ci=0 | 0.108 | 0.0001 | 0.000 | 0.000 |
| tt_125C_0p77V | 111 | -0.819 | SL a=5 b=2 ci=0 | -0.819 | SL a=5 b=2 ci=0 | 0.119 | 0.0001 | 0.000 | 0.000 |

Vectors beyond the 10% bound: 0 of 3848 in IDDQ and 0 of 3848 in power.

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
| tt_m40C_0p77V | L | a=10 b=10 ci=1 | 874.0379 | 873.2260 | a=5 b=15 ci=0 | 606.0427 | 605.8681 |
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

`make adder` chooses the vectors from the libraries' prediction before any direct run, from the libraries of
every corner that signoff runs the adder bench at (12 corners), so that every corner's run makes
the same choice. An entry below the bound's floor of 1 pW / VDD is judged by the cell bench only to that floor,
so the more of a vector's IDDQ comes from such entries, the more likely the vector is to miss. A flavour's
below-floor share is the part of its IDDQ, summed over every vector, that comes from such entries, and a
corner's share is the largest of its flavours'. Each flavour is a design of its own, so a sum across them
would let the leakiest drown the others, and each flavour's vectors of largest share are on the list at
every corner.
Every input vector runs at the corners of largest share, tt_m40C_0p63V and tt_m40C_0p70V.

| corner | R share (%) | L share (%) | SL share (%) | corner's share (%) | vectors | in this report |
|---|---|---|---|---|---|---|
| tt_m40C_0p63V | 4.1923 | 1.3636 | 0.0372 | 4.1923 | every vector | yes |
| tt_m40C_0p70V | 1.8936 | 0.4102 | 0.0174 | 1.8936 | every vector | yes |
| tt_m40C_0p77V | 1.1652 | 0.0002 | 0.0000 | 1.1652 | the list | yes |
| tt_25C_0p63V | 0.1423 | 0.0216 | 0.0010 | 0.1423 | the list | yes |
| tt_25C_0p70V | 0.0668 | 0.0000 | 0.0000 | 0.0668 | the list | yes |
| tt_25C_0p77V | 0.0002 | 0.0000 | 0.0000 | 0.0002 | the list | yes |
| tt_125C_0p63V | 0.0016 | 0.0000 | 0.0000 | 0.0016 | the list | yes |
| tt_125C_0p70V | 0.0000 | 0.0000 | 0.0000 | 0.0000 | the list | yes |
| tt_125C_0p77V | 0.0000 | 0.0000 | 0.0000 | 0.0000 | the list | yes |
| ff_0C_0p77V | 0.0003 | 0.0000 | 0.0000 | 0.0003 | the list | no |
| ss_100C_0p63V | 0.0047 | 0.0000 | 0.0000 | 0.0047 | the list | no |
| tt_150C_0p77V | not run | 0.0000 | 0.0000 | 0.0000 | the list | no |

Each other corner runs, for each flavour, a list chosen from that flavour's prediction there: all-zero,
all-one, the vectors of highest and lowest predicted IDDQ, the 10 vectors with the largest below-floor share of their
own IDDQ (of those with any), and a fixed-seed sample of 24 of the rest (seed 20261221). Equal values go to the
lower vector number. A vector's number holds the input bits a[0] to a[3], b[0] to b[3] and ci as its
bits 0 to 8, so a=5 b=9 ci=1 is vector 405. Where reasons coincide the list is shorter. The table gives,
for each corner of this report and each flavour, the vectors judged and why each is on the list; at a
corner that runs every vector, the other columns give the vectors that its list would hold.

| corner | flavour | judged | all-zero | all-one | highest | lowest | below-floor share | sample |
|---|---|---|---|---|---|---|---|---|
| tt_m40C_0p63V | R | every vector, 512 | 0 | 511 | 330 | 241 | 113, 241, 308, 353, 368, 369, 372, 436, 481, 496 | 25, 28, 35, 37, 55, 68, 100, 112, 121, 122, 137, 230, 260, 270, 290, 319, 334, 341, 352, 355, 392, 403, 490, 493 |
| tt_m40C_0p63V | L | every vector, 512 | 0 | 511 | 58 | 245 | 0, 1, 4, 5, 16, 20, 64, 65, 80, 256 | 30, 33, 40, 42, 61, 76, 109, 121, 129, 130, 145, 238, 269, 279, 299, 327, 341, 348, 359, 361, 395, 406, 491, 494 |
| tt_m40C_0p63V | SL | every vector, 512 | 0 | 511 | 218 | 0 | 5, 20, 37, 52, 65, 80, 133, 148, 245, 501 | 27, 30, 38, 40, 59, 73, 106, 118, 126, 127, 143, 238, 268, 278, 298, 326, 340, 347, 358, 360, 394, 405, 490, 493 |
| tt_m40C_0p70V | R | every vector, 512 | 0 | 511 | 330 | 241 | 181, 241, 245, 436, 481, 496, 497, 498, 500, 504 | 25, 28, 35, 37, 55, 68, 100, 112, 120, 121, 136, 230, 261, 271, 291, 319, 334, 341, 352, 354, 388, 399, 486, 489 |
| tt_m40C_0p70V | L | every vector, 512 | 0 | 511 | 298 | 245 | 181, 241, 245, 436, 437, 485, 496, 497, 500, 501 | 25, 28, 35, 37, 55, 68, 100, 112, 120, 121, 136, 230, 261, 271, 291, 320, 334, 341, 352, 354, 388, 399, 487, 490 |
| tt_m40C_0p70V | SL | every vector, 512 | 0 | 511 | 218 | 0 | 191, 251, 255, 375, 447, 477, 495, 507, 510, 511 | 25, 28, 35, 37, 55, 68, 100, 112, 120, 121, 136, 231, 262, 272, 292, 320, 334, 341, 352, 354, 389, 400, 487, 490 |
| tt_m40C_0p77V | R | 37 | 0 | 511 | 330 | 241 | 85, 181, 213, 221, 241, 245, 247, 253, 255, 469 | 25, 28, 35, 37, 55, 68, 101, 113, 121, 122, 137, 233, 267, 277, 297, 325, 340, 347, 358, 360, 394, 405, 491, 494 |
| tt_m40C_0p77V | L | 38 | 0 | 511 | 298 | 245 | 170, 171, 185, 186, 187, 425, 426, 440, 441, 443 | 25, 28, 35, 37, 55, 68, 100, 112, 120, 121, 136, 234, 264, 274, 294, 323, 337, 344, 355, 357, 391, 402, 492, 495 |
| tt_m40C_0p77V | SL | 37 | 0 | 511 | 218 | 0 | 34, 162, 170, 171, 185, 186, 411, 426, 441, 443 | 25, 28, 36, 38, 56, 69, 101, 113, 121, 122, 137, 236, 265, 275, 295, 323, 337, 344, 355, 357, 391, 402, 491, 494 |
| tt_25C_0p63V | R | 37 | 0 | 511 | 54 | 0 | 5, 7, 13, 20, 22, 28, 65, 67, 73, 80 | 31, 34, 41, 43, 62, 78, 111, 123, 131, 132, 147, 240, 269, 279, 299, 327, 341, 348, 359, 361, 395, 406, 491, 494 |
| tt_25C_0p63V | L | 37 | 0 | 511 | 325 | 0 | 5, 7, 13, 20, 22, 28, 65, 67, 73, 80 | 31, 34, 41, 43, 61, 77, 110, 122, 130, 131, 146, 239, 268, 278, 298, 327, 341, 348, 359, 361, 395, 406, 491, 494 |
| tt_25C_0p63V | SL | 36 | 0 | 511 | 325 | 0 | 5, 20, 65, 80, 255, 375, 495, 507, 510, 511 | 27, 30, 37, 39, 57, 71, 104, 116, 124, 125, 140, 233, 263, 273, 293, 321, 336, 343, 354, 356, 391, 402, 487, 490 |
| tt_25C_0p70V | R | 36 | 0 | 511 | 54 | 0 | 5, 20, 65, 255, 375, 447, 495, 507, 510, 511 | 27, 30, 37, 39, 58, 72, 104, 116, 124, 125, 140, 233, 263, 273, 293, 321, 335, 342, 353, 355, 390, 401, 487, 490 |
| tt_25C_0p70V | L | 37 | 0 | 511 | 325 | 0 | 34, 42, 162, 170, 171, 186, 411, 426, 441, 443 | 25, 28, 36, 38, 57, 70, 102, 114, 122, 123, 138, 235, 264, 274, 294, 322, 337, 344, 355, 357, 391, 402, 491, 494 |
| tt_25C_0p70V | SL | 37 | 0 | 511 | 325 | 0 | 34, 42, 170, 171, 186, 290, 411, 426, 441, 443 | 25, 28, 36, 38, 57, 70, 102, 114, 122, 123, 138, 234, 263, 273, 294, 322, 337, 344, 355, 357, 391, 402, 491, 494 |
| tt_25C_0p77V | R | 37 | 0 | 511 | 54 | 0 | 34, 162, 170, 171, 185, 186, 411, 426, 441, 443 | 25, 28, 36, 38, 57, 70, 102, 114, 122, 123, 138, 236, 265, 275, 295, 323, 337, 344, 355, 357, 391, 402, 491, 494 |
| tt_25C_0p77V | L | 37 | 0 | 511 | 325 | 0 | 34, 42, 170, 171, 186, 290, 411, 426, 441, 443 | 25, 28, 36, 38, 57, 70, 102, 114, 122, 123, 138, 234, 263, 273, 294, 322, 337, 344, 355, 357, 391, 402, 491, 494 |
| tt_25C_0p77V | SL | 37 | 0 | 511 | 325 | 0 | 34, 42, 170, 171, 186, 290, 411, 426, 441, 443 | 25, 28, 36, 38, 57, 70, 102, 114, 122, 123, 138, 234, 263, 273, 294, 322, 337, 344, 355, 357, 391, 402, 491, 494 |
| tt_125C_0p63V | R | 37 | 0 | 511 | 85 | 0 | 5, 7, 13, 20, 22, 28, 65, 67, 73, 80 | 31, 34, 41, 43, 61, 77, 111, 123, 131, 132, 147, 240, 269, 279, 299, 327, 341, 348, 359, 361, 395, 406, 491, 494 |
| tt_125C_0p63V | L | 37 | 0 | 511 | 85 | 0 | 34, 35, 42, 50, 170, 171, 186, 290, 411, 426 | 25, 28, 37, 39, 59, 72, 105, 117, 125, 126, 141, 237, 266, 276, 297, 325, 339, 346, 357, 359, 393, 404, 491, 494 |
| tt_125C_0p63V | SL | 37 | 0 | 511 | 85 | 0 | 34, 35, 42, 50, 170, 171, 186, 290, 411, 426 | 25, 28, 37, 39, 59, 72, 105, 117, 125, 126, 141, 237, 266, 276, 297, 325, 339, 346, 357, 359, 393, 404, 491, 494 |
| tt_125C_0p70V | R | 37 | 0 | 511 | 85 | 0 | 34, 35, 42, 50, 170, 171, 186, 290, 411, 426 | 25, 28, 37, 39, 59, 72, 105, 117, 125, 126, 141, 237, 266, 276, 297, 325, 339, 346, 357, 359, 393, 404, 491, 494 |
| tt_125C_0p70V | L | 37 | 0 | 511 | 85 | 0 | 34, 35, 42, 50, 170, 171, 186, 290, 411, 426 | 25, 28, 37, 39, 59, 72, 105, 117, 125, 126, 141, 237, 266, 276, 297, 325, 339, 346, 357, 359, 393, 404, 491, 494 |
| tt_125C_0p70V | SL | 37 | 0 | 511 | 85 | 0 | 34, 35, 42, 50, 170, 171, 186, 290, 411, 426 | 25, 28, 37, 39, 59, 72, 105, 117, 125, 126, 141, 237, 266, 276, 297, 325, 339, 346, 357, 359, 393, 404, 491, 494 |
| tt_125C_0p77V | R | 37 | 0 | 511 | 85 | 0 | 34, 35, 42, 50, 170, 171, 186, 290, 411, 426 | 25, 28, 37, 39, 59, 72, 105, 117, 125, 126, 141, 237, 266, 276, 297, 325, 339, 346, 357, 359, 393, 404, 491, 494 |
| tt_125C_0p77V | L | 37 | 0 | 511 | 85 | 0 | 34, 35, 42, 50, 170, 171, 186, 290, 411, 426 | 25, 28, 37, 39, 59, 72, 105, 117, 125, 126, 141, 237, 266, 276, 297, 325, 339, 346, 357, 359, 393, 404, 491, 494 |
| tt_125C_0p77V | SL | 37 | 0 | 511 | 85 | 0 | 34, 35, 42, 50, 170, 171, 186, 290, 411, 426 | 25, 28, 37, 39, 59, 72, 105, 117, 125, 126, 141, 237, 266, 276, 297, 325, 339, 346, 357, 359, 393, 404, 491, 494 |
