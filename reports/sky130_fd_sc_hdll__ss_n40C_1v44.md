# Characterisation of sky130_fd_sc_hdll__ss_n40C_1v44

Written by `brwire characterize --twin hdll --corner ss_n40C_1v44 --cells inv_2 buf_8 --refine --out lib --report reports/sky130_fd_sc_hdll__ss_n40C_1v44.md` from the sources of commit fec52a9.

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

The tables were simulated in 51 sweeps of 1044 points, the last of them on 2026-12-20, with 55.0 s of ngspice CPU time in all. A later run that reproduces every table leaves this report as it is.
