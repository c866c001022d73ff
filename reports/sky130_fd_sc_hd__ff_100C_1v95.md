# Characterisation of sky130_fd_sc_hd__ff_100C_1v95

Written by `brwire characterize --twin hd --corner ff_100C_1v95 --cells inv_2 buf_8 --refine --out lib --report reports/sky130_fd_sc_hd__ff_100C_1v95.md` from the sources of commit fec52a9.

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

The tables were simulated in 48 sweeps of 978 points, the last of them on 2026-12-20, with 122.3 s of ngspice CPU time in all. A later run that reproduces every table leaves this report as it is.
