# Characterisation of sky130_fd_sc_hd__tt_025C_1v80

Written by `brwire characterize --twin hd --corner tt_025C_1v80 --cells inv_2 buf_8 --refine --out lib --report reports/sky130_fd_sc_hd__tt_025C_1v80.md` from the sources of commit 5fbcb71.

Each table is measured by the kit header's thresholds with a slew derate of 1. The grid starts at 8 by 8 points and is refined on the midpoint of every interval and the centre of every grid cell, where a miss of more than 0.6 of the bound (5% or 2 ps, whichever is larger) splits the interval, for at most 4 rounds. A run on a committed index tests no point.

Every deck includes the kit's combined device models, section tt. Against the kit's own tables, buf_8 lies furthest below them at ss_n40C_1v44, for two causes of about equal weight found by `scripts/review_ss_models.py --jobs 2` at commit 766203a on 2026-12-20. buf_8 is already low at tt (a geometric mean of 0.806 of the kit's delays and transitions for hd and 0.728 for hdll), and 8 fF on its internal node and on its output raises it to 1.018 and 0.973, as wiring capacitance that the netlists lack would. The rest belongs to the ss section of the combined models, with which every cell falls by 8 to 19% against the kit from tt to ss, while with the kit's older ngspice model set the same decks move by -6 to +8%. The combined models are kept.

| Cell | max_capacitance (pF) | input rise / fall capacitance (fF) | slews | loads | rounds | points tested | worst tested share of bound | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | 0.28205 | 4.113 / 4.112 | 14 | 16 | 2 | 1156 | 2.948 | pass |
| buf_8 | 1.1374 | 6.169 / 6.169 | 10 | 9 | 1 | 394 | 0.815 | pass |

## inv_2

Slew index (1 ns): 0.005, 0.01129, 0.02551, 0.05762, 0.09389, 0.1302, 0.2121, 0.294, 0.479, 0.6641, 0.8731, 1.082, 1.291, 1.5.

Load index (1 pF): 0.0005, 0.001236, 0.002146, 0.003055, 0.00418, 0.005304, 0.007553, 0.01033, 0.01311, 0.01867, 0.03241, 0.04616, 0.08013, 0.1141, 0.1981, 0.282.

| Round | points tested | misses | added slews | added loads | worst share of bound | at (slew, load, table) |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 161 | 59 | 0.2121, 0.479, 1.082 | 0.002146, 0.005304, 0.01311, 0.03241, 0.08013 | 2.948 | 1.082, 0.005304, cell_fall |
| 1 | 382 | 5 | 0.09389, 0.8731, 1.291 | 0.00418, 0.01033, 0.1981 | 0.955 | 0.8731, 0.00418, cell_fall |
| 2 | 613 | 0 |  |  | 0.408 | 0.3865, 0.02554, cell_fall |

## buf_8

Slew index (1 ns): 0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.479, 0.6641, 1.082, 1.5.

Load index (1 pF): 0.0005, 0.001508, 0.004551, 0.00914, 0.01373, 0.04142, 0.125, 0.377, 1.137.

| Round | points tested | misses | added slews | added loads | worst share of bound | at (slew, load, table) |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 161 | 10 | 0.479, 1.082 | 0.00914 | 0.815 | 1.082, 0.00914, cell_rise |
| 1 | 233 | 0 |  |  | 0.478 | 1.5, 0.08319, rise_transition |

## inv_2 pin A as a receiver

C1 is the charge drawn while the pin moves from the first slew threshold to the delay threshold, over that voltage, and C2 the same from the delay threshold to the other slew threshold (0.2, 0.5 and 0.8 of vdd on a rising input and 0.8, 0.5 and 0.2 on a falling one). The pin takes a straight ramp of each slew of the index with the output inv_2 Y at 7.553 fF, the load of its pin capacitance. C1 and C2 are written as the pin's receiver_capacitance group.

| Slew (ns) | C1 rise (fF) | C2 rise (fF) | C1 fall (fF) | C2 fall (fF) |
| --- | --- | --- | --- | --- |
| 0.005 | 3.679 | 3.522 | 3.239 | 3.599 |
| 0.01129 | 3.694 | 3.575 | 3.288 | 3.632 |
| 0.02551 | 3.751 | 3.677 | 3.331 | 3.677 |
| 0.05762 | 3.851 | 3.897 | 3.362 | 3.76 |
| 0.09389 | 3.926 | 4.158 | 3.374 | 3.852 |
| 0.1302 | 3.977 | 4.418 | 3.381 | 3.946 |
| 0.2121 | 4.074 | 4.957 | 3.392 | 4.154 |
| 0.294 | 4.137 | 4.982 | 3.398 | 4.35 |
| 0.479 | 4.223 | 4.889 | 3.408 | 4.746 |
| 0.6641 | 4.292 | 4.814 | 3.415 | 5.166 |
| 0.8731 | 4.365 | 4.737 | 3.42 | 5.515 |
| 1.082 | 4.432 | 4.667 | 3.423 | 5.62 |
| 1.291 | 4.497 | 4.601 | 3.426 | 5.644 |
| 1.5 | 4.558 | 4.539 | 3.428 | 5.648 |

At the slew of the pin capacitance the charges of the two windows plus those before, after and past the ramp differ from the charge over the full swing by -0.000% rise and -0.000% fall. The build stops past 1%.

With the output at 0.5 fF and at max_capacitance (282 fF) instead, the figures move as follows, the larger move of the two loads against the written figure over the slew index.

| Figure | largest move | at slew (ns) | load |
| --- | --- | --- | --- |
| C1 rise | +21.48% | 1.5 | 0.5 fF |
| C2 rise | +36.02% | 0.05762 | 0.5 fF |
| C1 fall | -5.75% | 0.005 | 0.5 fF |
| C2 fall | -33.77% | 1.082 | 282 fF |

## buf_8 pin A as a receiver

C1 is the charge drawn while the pin moves from the first slew threshold to the delay threshold, over that voltage, and C2 the same from the delay threshold to the other slew threshold (0.2, 0.5 and 0.8 of vdd on a rising input and 0.8, 0.5 and 0.2 on a falling one). The pin takes a straight ramp of each slew of the index with the output buf_8 X at 13.73 fF, the load of its pin capacitance. C1 and C2 are written as the pin's receiver_capacitance group.

| Slew (ns) | C1 rise (fF) | C2 rise (fF) | C1 fall (fF) | C2 fall (fF) |
| --- | --- | --- | --- | --- |
| 0.005 | 5.553 | 5.282 | 4.883 | 5.416 |
| 0.01129 | 5.578 | 5.335 | 4.95 | 5.456 |
| 0.02551 | 5.651 | 5.468 | 5.006 | 5.512 |
| 0.05762 | 5.781 | 5.783 | 5.047 | 5.611 |
| 0.1302 | 5.955 | 6.414 | 5.074 | 5.831 |
| 0.294 | 6.187 | 7.28 | 5.096 | 6.315 |
| 0.479 | 6.313 | 7.347 | 5.109 | 6.726 |
| 0.6641 | 6.411 | 7.247 | 5.119 | 7.022 |
| 1.082 | 6.61 | 7.038 | 5.131 | 8.155 |
| 1.5 | 6.785 | 6.858 | 5.139 | 8.455 |

At the slew of the pin capacitance the charges of the two windows plus those before, after and past the ramp differ from the charge over the full swing by -0.001% rise and -0.001% fall. The build stops past 1%.

With the output at 0.5 fF and at max_capacitance (1137 fF) instead, the figures move as follows, the larger move of the two loads against the written figure over the slew index.

| Figure | largest move | at slew (ns) | load |
| --- | --- | --- | --- |
| C1 rise | +0.21% | 0.005 | 1137 fF |
| C2 rise | +2.47% | 0.294 | 1137 fF |
| C1 fall | +0.22% | 0.005 | 1137 fF |
| C2 fall | +3.94% | 0.6641 | 1137 fF |

The tables were simulated in 63 sweeps of 1350 points, the last of them on 2026-12-20, with 151.3 s of ngspice CPU time in all. A later run that reproduces every table leaves this report as it is.
