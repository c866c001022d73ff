# Characterisation of sky130_fd_sc_hdll__ff_100C_1v95

Written by `brwire characterize --twin hdll --corner ff_100C_1v95 --cells inv_2 buf_8 --refine --out lib --report reports/sky130_fd_sc_hdll__ff_100C_1v95.md` from the sources of commit 5fbcb71.

Each table is measured by the kit header's thresholds with a slew derate of 0.75. The grid starts at 8 by 8 points and is refined on the midpoint of every interval and the centre of every grid cell, where a miss of more than 0.6 of the bound (5% or 2 ps, whichever is larger) splits the interval, for at most 4 rounds. A run on a committed index tests no point.

Every deck includes the kit's combined device models, section ff. Against the kit's own tables, buf_8 lies furthest below them at ss_n40C_1v44, for two causes of about equal weight found by `scripts/review_ss_models.py --jobs 2` at commit 766203a on 2026-12-20. buf_8 is already low at tt (a geometric mean of 0.806 of the kit's delays and transitions for hd and 0.728 for hdll), and 8 fF on its internal node and on its output raises it to 1.018 and 0.973, as wiring capacitance that the netlists lack would. The rest belongs to the ss section of the combined models, with which every cell falls by 8 to 19% against the kit from tt to ss, while with the kit's older ngspice model set the same decks move by -6 to +8%. The combined models are kept.

| Cell | max_capacitance (pF) | input rise / fall capacitance (fF) | slews | loads | rounds | points tested | worst tested share of bound | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | 0.27634 | 4.861 / 4.86 | 14 | 14 | 2 | 1079 | 1.603 | pass |
| buf_8 | 1.1341 | 7.292 / 7.292 | 9 | 8 | 1 | 344 | 0.772 | pass |

## inv_2

Slew index (1 ns): 0.005, 0.01129, 0.02551, 0.04157, 0.05762, 0.09389, 0.1302, 0.2121, 0.294, 0.479, 0.6641, 1.082, 1.291, 1.5.

Load index (1 pF): 0.0005, 0.001232, 0.003038, 0.005262, 0.007487, 0.01023, 0.01297, 0.01845, 0.03197, 0.04549, 0.0788, 0.1121, 0.1942, 0.2763.

| Round | points tested | misses | added slews | added loads | worst share of bound | at (slew, load, table) |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 161 | 44 | 0.04157, 0.09389, 0.479, 1.082 | 0.005262, 0.01297, 0.03197, 0.0788 | 1.603 | 1.082, 0.005262, cell_fall |
| 1 | 385 | 3 | 0.2121, 1.291 | 0.01023, 0.1942 | 0.677 | 0.2121, 0.01023, cell_fall |
| 2 | 533 | 0 |  |  | 0.483 | 0.8731, 0.002135, cell_fall |

## buf_8

Slew index (1 ns): 0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5.

Load index (1 pF): 0.0005, 0.001508, 0.004547, 0.01371, 0.04135, 0.1247, 0.3761, 1.134.

| Round | points tested | misses | added slews | added loads | worst share of bound | at (slew, load, table) |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 161 | 6 | 1.082 |  | 0.772 | 1.082, 0.02753, cell_rise |
| 1 | 183 | 0 |  |  | 0.556 | 0.479, 0.00913, cell_rise |

## inv_2 pin A as a receiver

C1 is the charge drawn while the pin moves from the first slew threshold to the delay threshold, over that voltage, and C2 the same from the delay threshold to the other slew threshold (0.2, 0.5 and 0.8 of vdd on a rising input and 0.8, 0.5 and 0.2 on a falling one). The pin takes a straight ramp of each slew of the index with the output inv_2 Y at 7.487 fF, the load of its pin capacitance. C1 and C2 are written as the pin's receiver_capacitance group.

| Slew (ns) | C1 rise (fF) | C2 rise (fF) | C1 fall (fF) | C2 fall (fF) |
| --- | --- | --- | --- | --- |
| 0.005 | 4.232 | 4.335 | 3.927 | 4.102 |
| 0.01129 | 4.282 | 4.539 | 4.018 | 4.158 |
| 0.02551 | 4.385 | 4.83 | 4.093 | 4.247 |
| 0.04157 | 4.483 | 4.918 | 4.133 | 4.313 |
| 0.05762 | 4.564 | 5.008 | 4.156 | 4.371 |
| 0.09389 | 4.703 | 5.224 | 4.185 | 4.509 |
| 0.1302 | 4.818 | 5.429 | 4.204 | 4.649 |
| 0.2121 | 5.012 | 5.88 | 4.236 | 4.95 |
| 0.294 | 5.139 | 5.858 | 4.256 | 5.245 |
| 0.479 | 5.291 | 5.699 | 4.285 | 6.079 |
| 0.6641 | 5.381 | 5.599 | 4.301 | 6.477 |
| 1.082 | 5.54 | 5.431 | 4.323 | 6.603 |
| 1.291 | 5.607 | 5.362 | 4.33 | 6.604 |
| 1.5 | 5.668 | 5.299 | 4.336 | 6.601 |

At the slew of the pin capacitance the charges of the two windows plus those before, after and past the ramp differ from the charge over the full swing by -0.002% rise and +0.000% fall. The build stops past 1%.

With the output at 0.5 fF and at max_capacitance (276.3 fF) instead, the figures move as follows, the larger move of the two loads against the written figure over the slew index.

| Figure | largest move | at slew (ns) | load |
| --- | --- | --- | --- |
| C1 rise | -19.70% | 0.005 | 0.5 fF |
| C2 rise | +25.89% | 0.04157 | 0.5 fF |
| C1 fall | -6.92% | 0.005 | 0.5 fF |
| C2 fall | -34.83% | 1.082 | 276.3 fF |

## buf_8 pin A as a receiver

C1 is the charge drawn while the pin moves from the first slew threshold to the delay threshold, over that voltage, and C2 the same from the delay threshold to the other slew threshold (0.2, 0.5 and 0.8 of vdd on a rising input and 0.8, 0.5 and 0.2 on a falling one). The pin takes a straight ramp of each slew of the index with the output buf_8 X at 13.71 fF, the load of its pin capacitance. C1 and C2 are written as the pin's receiver_capacitance group.

| Slew (ns) | C1 rise (fF) | C2 rise (fF) | C1 fall (fF) | C2 fall (fF) |
| --- | --- | --- | --- | --- |
| 0.005 | 6.409 | 6.566 | 5.938 | 6.197 |
| 0.01129 | 6.481 | 6.806 | 6.063 | 6.254 |
| 0.02551 | 6.612 | 7.161 | 6.156 | 6.347 |
| 0.05762 | 6.835 | 7.379 | 6.233 | 6.484 |
| 0.1302 | 7.173 | 7.761 | 6.295 | 6.774 |
| 0.294 | 7.634 | 8.446 | 6.366 | 7.326 |
| 0.6641 | 7.994 | 8.475 | 6.432 | 8.527 |
| 1.082 | 8.192 | 8.264 | 6.467 | 9.814 |
| 1.5 | 8.343 | 8.106 | 6.487 | 9.914 |

At the slew of the pin capacitance the charges of the two windows plus those before, after and past the ramp differ from the charge over the full swing by +0.000% rise and +0.001% fall. The build stops past 1%.

With the output at 0.5 fF and at max_capacitance (1134 fF) instead, the figures move as follows, the larger move of the two loads against the written figure over the slew index.

| Figure | largest move | at slew (ns) | load |
| --- | --- | --- | --- |
| C1 rise | +0.26% | 0.005 | 1134 fF |
| C2 rise | +3.30% | 0.294 | 1134 fF |
| C1 fall | +0.26% | 0.005 | 1134 fF |
| C2 fall | +6.21% | 0.6641 | 1134 fF |

The tables were simulated in 56 sweeps of 1168 points, the last of them on 2026-12-20, with 54.6 s of ngspice CPU time in all. A later run that reproduces every table leaves this report as it is.
