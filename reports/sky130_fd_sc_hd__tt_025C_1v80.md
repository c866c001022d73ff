# Characterisation of sky130_fd_sc_hd__tt_025C_1v80

Written by `brwire characterize --twin hd --corner tt_025C_1v80 --cells inv_2 buf_8 --refine --out lib --report reports/sky130_fd_sc_hd__tt_025C_1v80.md` from the sources of commit fec52a9.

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

The tables were simulated in 57 sweeps of 1206 points, the last of them on 2026-12-20, with 120.7 s of ngspice CPU time in all. A later run that reproduces every table leaves this report as it is.
