# Characterisation of sky130_fd_sc_hdll__tt_025C_1v80

Written by `brwire characterize --twin hdll --corner tt_025C_1v80 --cells inv_2 buf_8 --refine --out lib --report reports/sky130_fd_sc_hdll__tt_025C_1v80.md` from the sources of commit fec52a9.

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

The tables were simulated in 46 sweeps of 960 points, the last of them on 2026-12-20, with 50.9 s of ngspice CPU time in all. A later run that reproduces every table leaves this report as it is.
