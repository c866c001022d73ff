# Characterisation of sky130_fd_sc_hdll__ss_n40C_1v44

Written by `brwire characterize --twin hdll --corner ss_n40C_1v44 --cells inv_2 buf_8 --refine --out lib --report reports/sky130_fd_sc_hdll__ss_n40C_1v44.md` from the sources of commit 5fbcb71.

Each table is measured by the kit header's thresholds with a slew derate of 0.75. The grid starts at 8 by 8 points and is refined on the midpoint of every interval and the centre of every grid cell, where a miss of more than 0.6 of the bound (5% or 2 ps, whichever is larger) splits the interval, for at most 4 rounds. A run on a committed index tests no point.

Every deck includes the kit's combined device models, section ss. Against the kit's own tables, buf_8 lies furthest below them at ss_n40C_1v44, for two causes of about equal weight found by `scripts/review_ss_models.py --jobs 2` at commit 766203a on 2026-12-20. buf_8 is already low at tt (a geometric mean of 0.806 of the kit's delays and transitions for hd and 0.728 for hdll), and 8 fF on its internal node and on its output raises it to 1.018 and 0.973, as wiring capacitance that the netlists lack would. The rest belongs to the ss section of the combined models, with which every cell falls by 8 to 19% against the kit from tt to ss, while with the kit's older ngspice model set the same decks move by -6 to +8%. The combined models are kept.

| Cell | max_capacitance (pF) | input rise / fall capacitance (fF) | slews | loads | rounds | points tested | worst tested share of bound | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | 0.30315 | 3.927 / 3.926 | 16 | 12 | 2 | 990 | 1.342 | pass |
| buf_8 | 1.2111 | 5.89 / 5.889 | 10 | 8 | 2 | 549 | 1.142 | pass |

## inv_2

Slew index (1 ns): 0.005, 0.01341, 0.03598, 0.06626, 0.09653, 0.1778, 0.259, 0.4769, 0.6947, 0.987, 1.279, 1.864, 2.648, 3.432, 4.216, 5.

Load index (1 pF): 0.0005, 0.001249, 0.003119, 0.005455, 0.00779, 0.01362, 0.01946, 0.03403, 0.0486, 0.08499, 0.1214, 0.3031.

| Round | points tested | misses | added slews | added loads | worst share of bound | at (slew, load, table) |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 161 | 38 | 0.06626, 0.1778, 0.4769, 1.279, 3.432 | 0.005455 | 1.342 | 0.1778, 0.0008744, rise_transition |
| 1 | 308 | 6 | 0.987, 2.648, 4.216 | 0.01362, 0.03403, 0.08499 | 0.705 | 0.987, 0.01362, rise_transition |
| 2 | 521 | 0 |  |  | 0.584 | 0.1371, 0.0008744, rise_transition |

## buf_8

Slew index (1 ns): 0.005, 0.01341, 0.03598, 0.09653, 0.259, 0.6947, 0.987, 1.279, 1.864, 5.

Load index (1 pF): 0.0005, 0.001522, 0.004633, 0.0141, 0.04293, 0.1307, 0.3979, 1.211.

| Round | points tested | misses | added slews | added loads | worst share of bound | at (slew, load, table) |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 161 | 9 | 1.279 |  | 1.142 | 1.279, 0.004633, fall_transition |
| 1 | 183 | 7 | 0.987 |  | 1.092 | 0.987, 0.0005, fall_transition |
| 2 | 205 | 0 |  |  | 0.454 | 3.432, 0.02852, rise_transition |

## inv_2 pin A as a receiver

C1 is the charge drawn while the pin moves from the first slew threshold to the delay threshold, over that voltage, and C2 the same from the delay threshold to the other slew threshold (0.2, 0.5 and 0.8 of vdd on a rising input and 0.8, 0.5 and 0.2 on a falling one). The pin takes a straight ramp of each slew of the index with the output inv_2 Y at 7.79 fF, the load of its pin capacitance. C1 and C2 are written as the pin's receiver_capacitance group.

| Slew (ns) | C1 rise (fF) | C2 rise (fF) | C1 fall (fF) | C2 fall (fF) |
| --- | --- | --- | --- | --- |
| 0.005 | 3.553 | 3.049 | 2.981 | 3.096 |
| 0.01341 | 3.464 | 3.039 | 2.98 | 3.157 |
| 0.03598 | 3.436 | 3.066 | 2.99 | 3.175 |
| 0.06626 | 3.433 | 3.108 | 2.999 | 3.178 |
| 0.09653 | 3.434 | 3.15 | 3.003 | 3.179 |
| 0.1778 | 3.439 | 3.262 | 3.009 | 3.187 |
| 0.259 | 3.442 | 3.374 | 3.011 | 3.198 |
| 0.4769 | 3.445 | 3.669 | 3.016 | 3.228 |
| 0.6947 | 3.446 | 3.941 | 3.019 | 3.26 |
| 0.987 | 3.448 | 4.271 | 3.021 | 3.302 |
| 1.279 | 3.45 | 4.59 | 3.023 | 3.344 |
| 1.864 | 3.454 | 4.692 | 3.026 | 3.428 |
| 2.648 | 3.46 | 4.681 | 3.029 | 3.539 |
| 3.432 | 3.465 | 4.672 | 3.03 | 3.646 |
| 4.216 | 3.47 | 4.664 | 3.032 | 3.75 |
| 5 | 3.475 | 4.658 | 3.033 | 3.851 |

At the slew of the pin capacitance the charges of the two windows plus those before, after and past the ramp differ from the charge over the full swing by +0.000% rise and +0.003% fall. The build stops past 1%.

With the output at 0.5 fF and at max_capacitance (303.1 fF) instead, the figures move as follows, the larger move of the two loads against the written figure over the slew index.

| Figure | largest move | at slew (ns) | load |
| --- | --- | --- | --- |
| C1 rise | -24.36% | 0.005 | 0.5 fF |
| C2 rise | +46.97% | 0.259 | 0.5 fF |
| C1 fall | -10.00% | 0.005 | 0.5 fF |
| C2 fall | +38.16% | 3.432 | 0.5 fF |

## buf_8 pin A as a receiver

C1 is the charge drawn while the pin moves from the first slew threshold to the delay threshold, over that voltage, and C2 the same from the delay threshold to the other slew threshold (0.2, 0.5 and 0.8 of vdd on a rising input and 0.8, 0.5 and 0.2 on a falling one). The pin takes a straight ramp of each slew of the index with the output buf_8 X at 14.1 fF, the load of its pin capacitance. C1 and C2 are written as the pin's receiver_capacitance group.

| Slew (ns) | C1 rise (fF) | C2 rise (fF) | C1 fall (fF) | C2 fall (fF) |
| --- | --- | --- | --- | --- |
| 0.005 | 5.369 | 4.553 | 4.502 | 4.639 |
| 0.01341 | 5.236 | 4.531 | 4.497 | 4.735 |
| 0.03598 | 5.189 | 4.562 | 4.508 | 4.768 |
| 0.09653 | 5.178 | 4.673 | 4.522 | 4.777 |
| 0.259 | 5.183 | 4.986 | 4.53 | 4.799 |
| 0.6947 | 5.185 | 5.85 | 4.538 | 4.867 |
| 0.987 | 5.186 | 6.299 | 4.541 | 4.913 |
| 1.279 | 5.188 | 6.674 | 4.543 | 4.96 |
| 1.864 | 5.193 | 6.906 | 4.546 | 5.053 |
| 5 | 5.217 | 6.981 | 4.553 | 5.56 |

At the slew of the pin capacitance the charges of the two windows plus those before, after and past the ramp differ from the charge over the full swing by -0.000% rise and +0.001% fall. The build stops past 1%.

With the output at 0.5 fF and at max_capacitance (1211 fF) instead, the figures move as follows, the larger move of the two loads against the written figure over the slew index.

| Figure | largest move | at slew (ns) | load |
| --- | --- | --- | --- |
| C1 rise | +0.23% | 0.005 | 1211 fF |
| C2 rise | -1.61% | 1.279 | 0.5 fF |
| C1 fall | -0.32% | 0.005 | 0.5 fF |
| C2 fall | -0.28% | 5 | 1211 fF |

The tables were simulated in 57 sweeps of 1200 points, the last of them on 2026-12-20, with 58.5 s of ngspice CPU time in all. A later run that reproduces every table leaves this report as it is.
