# Characterisation of sky130_fd_sc_hdll__ff_100C_1v95

Written by `brwire characterize --twin hdll --corner ff_100C_1v95 --cells inv_2 buf_8 --refine --out lib --report reports/sky130_fd_sc_hdll__ff_100C_1v95.md` from the sources of commit fec52a9.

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

The tables were simulated in 50 sweeps of 1030 points, the last of them on 2026-12-20, with 54.6 s of ngspice CPU time in all. A later run that reproduces every table leaves this report as it is.
