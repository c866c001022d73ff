# Characterisation of sky130_fd_sc_hdll__tt_025C_1v80

Written by `brwire characterize --twin hdll --corner tt_025C_1v80 --cells inv_2 buf_8 --refine --out lib --report reports/sky130_fd_sc_hdll__tt_025C_1v80.md` from the sources of commit 5fbcb71.

Each table is measured by the kit header's thresholds with a slew derate of 0.75. The grid starts at 8 by 8 points and is refined on the midpoint of every interval and the centre of every grid cell, where a miss of more than 0.6 of the bound (5% or 2 ps, whichever is larger) splits the interval, for at most 4 rounds. A run on a committed index tests no point.

Every deck includes the kit's combined device models, section tt. Against the kit's own tables, buf_8 lies furthest below them at ss_n40C_1v44, for two causes of about equal weight found by `scripts/review_ss_models.py --jobs 2` at commit 766203a on 2026-12-20. buf_8 is already low at tt (a geometric mean of 0.806 of the kit's delays and transitions for hd and 0.728 for hdll), and 8 fF on its internal node and on its output raises it to 1.018 and 0.973, as wiring capacitance that the netlists lack would. The rest belongs to the ss section of the combined models, with which every cell falls by 8 to 19% against the kit from tt to ss, while with the kit's older ngspice model set the same decks move by -6 to +8%. The combined models are kept.

| Cell | max_capacitance (pF) | input rise / fall capacitance (fF) | slews | loads | rounds | points tested | worst tested share of bound | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | 0.22871 | 4.513 / 4.511 | 13 | 13 | 2 | 937 | 1.569 | pass |
| buf_8 | 0.91967 | 6.768 / 6.767 | 9 | 9 | 1 | 369 | 0.620 | pass |

## inv_2

Slew index (1 ns): 0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.3865, 0.479, 0.6641, 0.8731, 1.082, 1.5.

Load index (1 pF): 0.0005, 0.0012, 0.002039, 0.002878, 0.004891, 0.006904, 0.01173, 0.01656, 0.02815, 0.03974, 0.06753, 0.09533, 0.2287.

| Round | points tested | misses | added slews | added loads | worst share of bound | at (slew, load, table) |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 161 | 43 | 0.2121, 0.479, 1.082 | 0.002039, 0.004891, 0.01173 | 1.569 | 1.082, 0.002039, cell_fall |
| 1 | 320 | 4 | 0.3865, 0.8731 | 0.02815, 0.06753 | 0.704 | 0.8731, 0.02815, cell_fall |
| 2 | 456 | 0 |  |  | 0.555 | 0.09389, 0.01415, fall_transition |

## buf_8

Slew index (1 ns): 0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5.

Load index (1 pF): 0.0005, 0.001463, 0.004283, 0.008409, 0.01253, 0.03669, 0.1074, 0.3142, 0.9197.

| Round | points tested | misses | added slews | added loads | worst share of bound | at (slew, load, table) |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 161 | 2 | 1.082 | 0.008409 | 0.620 | 1.082, 0.02461, cell_rise |
| 1 | 208 | 0 |  |  | 0.536 | 0.2121, 0.001463, fall_transition |

## inv_2 pin A as a receiver

C1 is the charge drawn while the pin moves from the first slew threshold to the delay threshold, over that voltage, and C2 the same from the delay threshold to the other slew threshold (0.2, 0.5 and 0.8 of vdd on a rising input and 0.8, 0.5 and 0.2 on a falling one). The pin takes a straight ramp of each slew of the index with the output inv_2 Y at 6.904 fF, the load of its pin capacitance. C1 and C2 are written as the pin's receiver_capacitance group.

| Slew (ns) | C1 rise (fF) | C2 rise (fF) | C1 fall (fF) | C2 fall (fF) |
| --- | --- | --- | --- | --- |
| 0.005 | 4.035 | 3.962 | 3.485 | 3.891 |
| 0.01129 | 4.047 | 4.028 | 3.554 | 3.932 |
| 0.02551 | 4.1 | 4.165 | 3.611 | 3.974 |
| 0.05762 | 4.204 | 4.302 | 3.655 | 4.046 |
| 0.1302 | 4.339 | 4.645 | 3.684 | 4.202 |
| 0.2121 | 4.423 | 5.053 | 3.698 | 4.384 |
| 0.294 | 4.486 | 5.432 | 3.707 | 4.563 |
| 0.3865 | 4.549 | 5.467 | 3.714 | 4.759 |
| 0.479 | 4.601 | 5.418 | 3.719 | 4.946 |
| 0.6641 | 4.677 | 5.333 | 3.728 | 5.348 |
| 0.8731 | 4.733 | 5.269 | 3.737 | 5.862 |
| 1.082 | 4.776 | 5.222 | 3.742 | 6.101 |
| 1.5 | 4.848 | 5.145 | 3.751 | 6.2 |

At the slew of the pin capacitance the charges of the two windows plus those before, after and past the ramp differ from the charge over the full swing by +0.002% rise and +0.000% fall. The build stops past 1%.

With the output at 0.5 fF and at max_capacitance (228.7 fF) instead, the figures move as follows, the larger move of the two loads against the written figure over the slew index.

| Figure | largest move | at slew (ns) | load |
| --- | --- | --- | --- |
| C1 rise | -21.70% | 0.005 | 0.5 fF |
| C2 rise | +30.76% | 0.05762 | 0.5 fF |
| C1 fall | -7.67% | 0.005 | 0.5 fF |
| C2 fall | -34.37% | 1.5 | 228.7 fF |

## buf_8 pin A as a receiver

C1 is the charge drawn while the pin moves from the first slew threshold to the delay threshold, over that voltage, and C2 the same from the delay threshold to the other slew threshold (0.2, 0.5 and 0.8 of vdd on a rising input and 0.8, 0.5 and 0.2 on a falling one). The pin takes a straight ramp of each slew of the index with the output buf_8 X at 12.53 fF, the load of its pin capacitance. C1 and C2 are written as the pin's receiver_capacitance group.

| Slew (ns) | C1 rise (fF) | C2 rise (fF) | C1 fall (fF) | C2 fall (fF) |
| --- | --- | --- | --- | --- |
| 0.005 | 6.152 | 5.992 | 5.281 | 5.873 |
| 0.01129 | 6.172 | 6.009 | 5.374 | 5.918 |
| 0.02551 | 6.228 | 6.134 | 5.444 | 5.96 |
| 0.05762 | 6.339 | 6.308 | 5.496 | 6.032 |
| 0.1302 | 6.5 | 6.724 | 5.531 | 6.188 |
| 0.294 | 6.69 | 7.511 | 5.56 | 6.548 |
| 0.6641 | 6.96 | 8.022 | 5.586 | 7.228 |
| 1.082 | 7.109 | 7.887 | 5.605 | 7.885 |
| 1.5 | 7.206 | 7.782 | 5.616 | 9.012 |

At the slew of the pin capacitance the charges of the two windows plus those before, after and past the ramp differ from the charge over the full swing by +0.000% rise and +0.001% fall. The build stops past 1%.

With the output at 0.5 fF and at max_capacitance (919.7 fF) instead, the figures move as follows, the larger move of the two loads against the written figure over the slew index.

| Figure | largest move | at slew (ns) | load |
| --- | --- | --- | --- |
| C1 rise | +0.28% | 0.005 | 919.7 fF |
| C2 rise | -1.50% | 0.294 | 0.5 fF |
| C1 fall | +0.28% | 0.005 | 919.7 fF |
| C2 fall | +6.78% | 1.082 | 919.7 fF |

The tables were simulated in 52 sweeps of 1092 points, the last of them on 2026-12-20, with 55.7 s of ngspice CPU time in all. A later run that reproduces every table leaves this report as it is.
