# Characterisation of sky130_fd_sc_hd__ss_n40C_1v44

Written by `brwire characterize --twin hd --corner ss_n40C_1v44 --cells inv_2 buf_8 --refine --out lib --report reports/sky130_fd_sc_hd__ss_n40C_1v44.md` from the sources of commit fec52a9.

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

The tables were simulated in 55 sweeps of 1156 points, the last of them on 2026-12-20, with 120.3 s of ngspice CPU time in all. A later run that reproduces every table leaves this report as it is.
