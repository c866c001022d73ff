# Characterisation of sky130_fd_sc_hd__ff_100C_1v95

Written by `brwire characterize --twin hd --corner ff_100C_1v95 --cells inv_2 buf_8 --refine --out lib --report reports/sky130_fd_sc_hd__ff_100C_1v95.md` from the sources of commit 5fbcb71.

Each table is measured by the kit header's thresholds with a slew derate of 1. The grid starts at 8 by 8 points and is refined on the midpoint of every interval and the centre of every grid cell, where a miss of more than 0.6 of the bound (5% or 2 ps, whichever is larger) splits the interval, for at most 4 rounds. A run on a committed index tests no point.

Every deck includes the kit's combined device models, section ff. Against the kit's own tables, buf_8 lies furthest below them at ss_n40C_1v44, for two causes of about equal weight found by `scripts/review_ss_models.py --jobs 2` at commit 766203a on 2026-12-20. buf_8 is already low at tt (a geometric mean of 0.806 of the kit's delays and transitions for hd and 0.728 for hdll), and 8 fF on its internal node and on its output raises it to 1.018 and 0.973, as wiring capacitance that the netlists lack would. The rest belongs to the ss section of the combined models, with which every cell falls by 8 to 19% against the kit from tt to ss, while with the kit's older ngspice model set the same decks move by -6 to +8%. The combined models are kept.

| Cell | max_capacitance (pF) | input rise / fall capacitance (fF) | slews | loads | rounds | points tested | worst tested share of bound | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | 0.31805 | 4.427 / 4.427 | 11 | 15 | 2 | 950 | 2.547 | pass |
| buf_8 | 1.3213 | 6.641 / 6.641 | 10 | 9 | 1 | 394 | 0.929 | pass |

## inv_2

Slew index (1 ns): 0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.479, 0.6641, 1.082, 1.5.

Load index (1 pF): 0.0005, 0.001257, 0.003162, 0.005557, 0.006755, 0.007952, 0.01096, 0.01397, 0.02, 0.03514, 0.05029, 0.08838, 0.1265, 0.2223, 0.318.

| Round | points tested | misses | added slews | added loads | worst share of bound | at (slew, load, table) |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 161 | 39 | 0.479, 1.082 | 0.005557, 0.01397, 0.03514, 0.08838, 0.2223 | 2.547 | 1.082, 0.01397, cell_fall |
| 1 | 345 | 7 | 0.2121 | 0.006755, 0.01096 | 0.974 | 0.8731, 0.01096, cell_fall |
| 2 | 444 | 0 |  |  | 0.567 | 0.8731, 0.009458, cell_fall |

## buf_8

Slew index (1 ns): 0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.479, 0.6641, 1.082, 1.5.

Load index (1 pF): 0.0005, 0.001541, 0.00475, 0.01464, 0.02988, 0.04512, 0.1391, 0.4287, 1.321.

| Round | points tested | misses | added slews | added loads | worst share of bound | at (slew, load, table) |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 161 | 10 | 0.479, 1.082 | 0.02988 | 0.929 | 1.082, 0.02988, cell_rise |
| 1 | 233 | 0 |  |  | 0.501 | 0.2121, 0.009695, cell_rise |

## inv_2 pin A as a receiver

C1 is the charge drawn while the pin moves from the first slew threshold to the delay threshold, over that voltage, and C2 the same from the delay threshold to the other slew threshold (0.2, 0.5 and 0.8 of vdd on a rising input and 0.8, 0.5 and 0.2 on a falling one). The pin takes a straight ramp of each slew of the index with the output inv_2 Y at 7.952 fF, the load of its pin capacitance. C1 and C2 are written as the pin's receiver_capacitance group.

| Slew (ns) | C1 rise (fF) | C2 rise (fF) | C1 fall (fF) | C2 fall (fF) |
| --- | --- | --- | --- | --- |
| 0.005 | 3.871 | 3.971 | 3.726 | 3.834 |
| 0.01129 | 3.934 | 4.177 | 3.797 | 3.898 |
| 0.02551 | 4.058 | 4.32 | 3.863 | 3.982 |
| 0.05762 | 4.251 | 4.575 | 3.92 | 4.118 |
| 0.1302 | 4.507 | 5.229 | 3.982 | 4.421 |
| 0.2121 | 4.645 | 5.342 | 4.017 | 4.741 |
| 0.294 | 4.721 | 5.267 | 4.038 | 5.13 |
| 0.479 | 4.848 | 5.13 | 4.066 | 5.753 |
| 0.6641 | 4.95 | 5.024 | 4.083 | 5.846 |
| 1.082 | 5.125 | 4.843 | 4.104 | 5.845 |
| 1.5 | 5.254 | 4.712 | 4.115 | 5.837 |

At the slew of the pin capacitance the charges of the two windows plus those before, after and past the ramp differ from the charge over the full swing by +0.001% rise and +0.001% fall. The build stops past 1%.

With the output at 0.5 fF and at max_capacitance (318 fF) instead, the figures move as follows, the larger move of the two loads against the written figure over the slew index.

| Figure | largest move | at slew (ns) | load |
| --- | --- | --- | --- |
| C1 rise | -17.80% | 1.5 | 318 fF |
| C2 rise | +26.49% | 0.02551 | 0.5 fF |
| C1 fall | -4.06% | 0.005 | 0.5 fF |
| C2 fall | -32.37% | 0.6641 | 318 fF |

## buf_8 pin A as a receiver

C1 is the charge drawn while the pin moves from the first slew threshold to the delay threshold, over that voltage, and C2 the same from the delay threshold to the other slew threshold (0.2, 0.5 and 0.8 of vdd on a rising input and 0.8, 0.5 and 0.2 on a falling one). The pin takes a straight ramp of each slew of the index with the output buf_8 X at 14.64 fF, the load of its pin capacitance. C1 and C2 are written as the pin's receiver_capacitance group.

| Slew (ns) | C1 rise (fF) | C2 rise (fF) | C1 fall (fF) | C2 fall (fF) |
| --- | --- | --- | --- | --- |
| 0.005 | 5.817 | 5.975 | 5.611 | 5.769 |
| 0.01129 | 5.916 | 6.261 | 5.709 | 5.847 |
| 0.02551 | 6.095 | 6.453 | 5.797 | 5.953 |
| 0.05762 | 6.369 | 6.732 | 5.875 | 6.119 |
| 0.1302 | 6.742 | 7.352 | 5.961 | 6.472 |
| 0.294 | 7.056 | 7.875 | 6.043 | 7.023 |
| 0.479 | 7.225 | 7.742 | 6.086 | 7.959 |
| 0.6641 | 7.354 | 7.606 | 6.111 | 8.665 |
| 1.082 | 7.573 | 7.38 | 6.144 | 8.779 |
| 1.5 | 7.732 | 7.217 | 6.163 | 8.766 |

At the slew of the pin capacitance the charges of the two windows plus those before, after and past the ramp differ from the charge over the full swing by +0.000% rise and +0.001% fall. The build stops past 1%.

With the output at 0.5 fF and at max_capacitance (1321 fF) instead, the figures move as follows, the larger move of the two loads against the written figure over the slew index.

| Figure | largest move | at slew (ns) | load |
| --- | --- | --- | --- |
| C1 rise | +0.23% | 1.5 | 1321 fF |
| C2 rise | -2.26% | 0.1302 | 0.5 fF |
| C1 fall | +0.18% | 0.005 | 1321 fF |
| C2 fall | +5.34% | 0.479 | 1321 fF |

The tables were simulated in 54 sweeps of 1104 points, the last of them on 2026-12-20, with 122.8 s of ngspice CPU time in all. A later run that reproduces every table leaves this report as it is.
