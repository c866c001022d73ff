# Characterisation of sky130_fd_sc_hd__ss_n40C_1v44

Written by `brwire characterize --twin hd --corner ss_n40C_1v44 --cells inv_2 buf_8 --refine --out lib --report reports/sky130_fd_sc_hd__ss_n40C_1v44.md` from the sources of commit 5fbcb71.

Each table is measured by the kit header's thresholds with a slew derate of 1. The grid starts at 8 by 8 points and is refined on the midpoint of every interval and the centre of every grid cell, where a miss of more than 0.6 of the bound (5% or 2 ps, whichever is larger) splits the interval, for at most 4 rounds. A run on a committed index tests no point.

Every deck includes the kit's combined device models, section ss. Against the kit's own tables, buf_8 lies furthest below them at ss_n40C_1v44, for two causes of about equal weight found by `scripts/review_ss_models.py --jobs 2` at commit 766203a on 2026-12-20. buf_8 is already low at tt (a geometric mean of 0.806 of the kit's delays and transitions for hd and 0.728 for hdll), and 8 fF on its internal node and on its output raises it to 1.018 and 0.973, as wiring capacitance that the netlists lack would. The rest belongs to the ss section of the combined models, with which every cell falls by 8 to 19% against the kit from tt to ss, while with the kit's older ngspice model set the same decks move by -6 to +8%. The combined models are kept.

| Cell | max_capacitance (pF) | input rise / fall capacitance (fF) | slews | loads | rounds | points tested | worst tested share of bound | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | 0.32977 | 3.608 / 3.607 | 17 | 13 | 3 | 1458 | 1.148 | pass |
| buf_8 | 1.3176 | 5.412 / 5.411 | 10 | 8 | 2 | 549 | 0.943 | pass |

## inv_2

Slew index (1 ns): 0.005, 0.01341, 0.03598, 0.06626, 0.09653, 0.1778, 0.259, 0.3679, 0.4769, 0.6947, 1.279, 1.864, 2.256, 2.648, 3.432, 4.216, 5.

Load index (1 pF): 0.0005, 0.001264, 0.003195, 0.005636, 0.008076, 0.01116, 0.01425, 0.02042, 0.03601, 0.05161, 0.09103, 0.1305, 0.3298.

| Round | points tested | misses | added slews | added loads | worst share of bound | at (slew, load, table) |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 161 | 49 | 0.1778, 0.4769, 1.279, 3.432 |  | 1.148 | 0.1778, 0.001264, rise_transition |
| 1 | 249 | 5 | 0.3679, 2.648, 4.216 | 0.005636, 0.01425, 0.09103 | 0.747 | 2.648, 0.03601, rise_transition |
| 2 | 444 | 2 | 0.06626, 2.256 | 0.01116, 0.03601 | 0.664 | 2.256, 0.03601, rise_transition |
| 3 | 604 | 0 |  |  | 0.590 | 1.572, 0.2301, fall_transition |

## buf_8

Slew index (1 ns): 0.005, 0.01341, 0.03598, 0.09653, 0.259, 0.6947, 0.987, 1.279, 1.864, 5.

Load index (1 pF): 0.0005, 0.00154, 0.004746, 0.01462, 0.04505, 0.1388, 0.4276, 1.318.

| Round | points tested | misses | added slews | added loads | worst share of bound | at (slew, load, table) |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 161 | 10 | 1.279 |  | 0.901 | 1.279, 0.04505, fall_transition |
| 1 | 183 | 7 | 0.987 |  | 0.943 | 0.987, 0.004746, fall_transition |
| 2 | 205 | 0 |  |  | 0.522 | 3.432, 0.003143, cell_rise |

## inv_2 pin A as a receiver

C1 is the charge drawn while the pin moves from the first slew threshold to the delay threshold, over that voltage, and C2 the same from the delay threshold to the other slew threshold (0.2, 0.5 and 0.8 of vdd on a rising input and 0.8, 0.5 and 0.2 on a falling one). The pin takes a straight ramp of each slew of the index with the output inv_2 Y at 8.076 fF, the load of its pin capacitance. C1 and C2 are written as the pin's receiver_capacitance group.

| Slew (ns) | C1 rise (fF) | C2 rise (fF) | C1 fall (fF) | C2 fall (fF) |
| --- | --- | --- | --- | --- |
| 0.005 | 3.041 | 2.777 | 2.859 | 2.785 |
| 0.01341 | 2.986 | 2.802 | 2.862 | 2.807 |
| 0.03598 | 2.966 | 2.866 | 2.877 | 2.805 |
| 0.06626 | 2.961 | 2.948 | 2.885 | 2.801 |
| 0.09653 | 2.958 | 3.027 | 2.889 | 2.8 |
| 0.1778 | 2.955 | 3.233 | 2.894 | 2.802 |
| 0.259 | 2.952 | 3.428 | 2.897 | 2.807 |
| 0.3679 | 2.95 | 3.673 | 2.9 | 2.815 |
| 0.4769 | 2.949 | 3.898 | 2.902 | 2.823 |
| 0.6947 | 2.948 | 4.344 | 2.905 | 2.841 |
| 1.279 | 2.952 | 4.539 | 2.909 | 2.889 |
| 1.864 | 2.957 | 4.527 | 2.911 | 2.936 |
| 2.256 | 2.961 | 4.521 | 2.913 | 2.968 |
| 2.648 | 2.965 | 4.515 | 2.913 | 2.999 |
| 3.432 | 2.973 | 4.504 | 2.915 | 3.061 |
| 4.216 | 2.98 | 4.495 | 2.916 | 3.121 |
| 5 | 2.986 | 4.488 | 2.917 | 3.18 |

At the slew of the pin capacitance the charges of the two windows plus those before, after and past the ramp differ from the charge over the full swing by -0.001% rise and +0.000% fall. The build stops past 1%.

With the output at 0.5 fF and at max_capacitance (329.8 fF) instead, the figures move as follows, the larger move of the two loads against the written figure over the slew index.

| Figure | largest move | at slew (ns) | load |
| --- | --- | --- | --- |
| C1 rise | -19.16% | 0.005 | 0.5 fF |
| C2 rise | +51.41% | 0.1778 | 0.5 fF |
| C1 fall | -8.67% | 0.005 | 0.5 fF |
| C2 fall | +36.98% | 5 | 0.5 fF |

## buf_8 pin A as a receiver

C1 is the charge drawn while the pin moves from the first slew threshold to the delay threshold, over that voltage, and C2 the same from the delay threshold to the other slew threshold (0.2, 0.5 and 0.8 of vdd on a rising input and 0.8, 0.5 and 0.2 on a falling one). The pin takes a straight ramp of each slew of the index with the output buf_8 X at 14.62 fF, the load of its pin capacitance. C1 and C2 are written as the pin's receiver_capacitance group.

| Slew (ns) | C1 rise (fF) | C2 rise (fF) | C1 fall (fF) | C2 fall (fF) |
| --- | --- | --- | --- | --- |
| 0.005 | 4.572 | 4.166 | 4.303 | 4.176 |
| 0.01341 | 4.49 | 4.199 | 4.307 | 4.21 |
| 0.03598 | 4.459 | 4.287 | 4.326 | 4.212 |
| 0.09653 | 4.444 | 4.518 | 4.342 | 4.206 |
| 0.259 | 4.434 | 5.127 | 4.352 | 4.215 |
| 0.6947 | 4.428 | 6.507 | 4.361 | 4.257 |
| 0.987 | 4.429 | 6.72 | 4.365 | 4.287 |
| 1.279 | 4.432 | 6.726 | 4.367 | 4.316 |
| 1.864 | 4.439 | 6.785 | 4.37 | 4.376 |
| 5 | 4.478 | 6.733 | 4.377 | 4.695 |

At the slew of the pin capacitance the charges of the two windows plus those before, after and past the ramp differ from the charge over the full swing by -0.001% rise and -0.000% fall. The build stops past 1%.

With the output at 0.5 fF and at max_capacitance (1318 fF) instead, the figures move as follows, the larger move of the two loads against the written figure over the slew index.

| Figure | largest move | at slew (ns) | load |
| --- | --- | --- | --- |
| C1 rise | +0.13% | 0.005 | 0.5 fF |
| C2 rise | -1.24% | 0.987 | 0.5 fF |
| C1 fall | -0.27% | 0.005 | 0.5 fF |
| C2 fall | +0.20% | 0.005 | 0.5 fF |

The tables were simulated in 61 sweeps of 1318 points, the last of them on 2026-12-20, with 130.2 s of ngspice CPU time in all. A later run that reproduces every table leaves this report as it is.
