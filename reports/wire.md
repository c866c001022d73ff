# Wires and length limits

Written by `brwire wire --corners tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95 --sets tests/cases/study/sets.json --report reports/wire.md` from the sources of commit 2dc4730.

A wire is a uniform line on one layer at the layer's minimum width. Its resistance per micron is RPERSQ over the width and its capacitance per micron is CPERSQDIST times the width plus twice EDGECAPACITANCE, each read from the technology LEF of the corner's RC corner at the line given.

| Layer | RC corner | Width (um) | R (ohm/um) | C (fF/um) | File | Lines of WIDTH, RPERSQ, CPERSQDIST, EDGECAPACITANCE |
| --- | --- | --- | --- | --- | --- | --- |
| met1 | nom | 0.14 | 0.8929 | 0.08474 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef | 107, 129, 122, 121 |
| met4 | nom | 0.3 | 0.1567 | 0.07588 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef | 236, 248, 247, 246 |
| met1 | max | 0.14 | 1.036 | 0.08474 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef | 107, 129, 122, 121 |
| met4 | max | 0.3 | 0.1867 | 0.07588 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef | 236, 248, 247, 246 |
| met1 | min | 0.14 | 0.75 | 0.08474 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__min.tlef | 107, 129, 122, 121 |
| met4 | min | 0.3 | 0.1267 | 0.07588 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__min.tlef | 236, 248, 247, 246 |

Study lengths run from 20 um to 4000 um. A driver's limit on a layer is the shorter of two lengths. Up to the first, the line and the receiver's written pin capacitance stay within the driver's written max_capacitance. Up to the second, the far-end transition stays within default_max_transition, taken as the worse of both edges and both terminations with the input at the last slew of the driver's index. The second is bisected on a logarithmic scale to 0.1 um steps and the last length inside is kept. 'Set by' names the limit that binds (load, slew, or the 4 mm length).

| Twin | Corner | Cell | Layer | max_capacitance (pF) | Load limit (um) | Limit (um) | Set by | Far-end transition at the limit (ns) | Just past (um, ns) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | inv_2 | met1 | 0.282 | 3279.7 | 2881.1 | slew | 1.494 (of 1.5) | 2895.5, 1.502 |
| hd | tt_025C_1v80 | inv_2 | met4 | 0.282 | 3662.9 | 3570.7 | slew | 1.499 (of 1.5) | 3589, 1.506 |
| hd | tt_025C_1v80 | buf_8 | met1 | 1.137 | 4000 | 4000 | length | 0.9581 (of 1.5) |  |
| hd | tt_025C_1v80 | buf_8 | met4 | 1.137 | 4000 | 4000 | length | 0.4609 (of 1.5) |  |
| hd | ss_n40C_1v44 | inv_2 | met1 | 0.3298 | 3848.8 | 3712.7 | slew | 4.999 (of 5) | 3731.8, 5.026 |
| hd | ss_n40C_1v44 | inv_2 | met4 | 0.3298 | 4000 | 4000 | length | 4.687 (of 5) |  |
| hd | ss_n40C_1v44 | buf_8 | met1 | 1.318 | 4000 | 4000 | length | 1.623 (of 5) |  |
| hd | ss_n40C_1v44 | buf_8 | met4 | 1.318 | 4000 | 4000 | length | 1.218 (of 5) |  |
| hd | ff_100C_1v95 | inv_2 | met1 | 0.3181 | 3700.8 | 3241.1 | slew | 1.495 (of 1.5) | 3257.7, 1.502 |
| hd | ff_100C_1v95 | inv_2 | met4 | 0.3181 | 4000 | 4000 | length | 1.489 (of 1.5) |  |
| hd | ff_100C_1v95 | buf_8 | met1 | 1.321 | 4000 | 4000 | length | 0.8045 (of 1.5) |  |
| hd | ff_100C_1v95 | buf_8 | met4 | 1.321 | 4000 | 4000 | length | 0.3983 (of 1.5) |  |
| hdll | tt_025C_1v80 | inv_2 | met1 | 0.2287 | 2645.5 | 2347.8 | slew | 1.494 (of 1.5) | 2359.1, 1.502 |
| hdll | tt_025C_1v80 | inv_2 | met4 | 0.2287 | 2954.7 | 2883.3 | slew | 1.498 (of 1.5) | 2897.5, 1.505 |
| hdll | tt_025C_1v80 | buf_8 | met1 | 0.9197 | 4000 | 4000 | length | 1.267 (of 1.5) |  |
| hdll | tt_025C_1v80 | buf_8 | met4 | 0.9197 | 4000 | 4000 | length | 0.5791 (of 1.5) |  |
| hdll | ss_n40C_1v44 | inv_2 | met1 | 0.3031 | 3530.9 | 3373.7 | slew | 4.978 (of 5) | 3390.9, 5.004 |
| hdll | ss_n40C_1v44 | inv_2 | met4 | 0.3031 | 3943.4 | 3902.8 | slew | 4.987 (of 5) | 3923, 5.013 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | 1.211 | 4000 | 4000 | length | 1.908 (of 5) |  |
| hdll | ss_n40C_1v44 | buf_8 | met4 | 1.211 | 4000 | 4000 | length | 1.336 (of 5) |  |
| hdll | ff_100C_1v95 | inv_2 | met1 | 0.2763 | 3203.5 | 2706.3 | slew | 1.493 (of 1.5) | 2719.8, 1.501 |
| hdll | ff_100C_1v95 | inv_2 | met4 | 0.2763 | 3577.9 | 3453.1 | slew | 1.497 (of 1.5) | 3470.6, 1.504 |
| hdll | ff_100C_1v95 | buf_8 | met1 | 1.134 | 4000 | 4000 | length | 1.088 (of 1.5) |  |
| hdll | ff_100C_1v95 | buf_8 | met4 | 1.134 | 4000 | 4000 | length | 0.483 (of 1.5) |  |

The limits were simulated in 134 sweeps, the last of them on 2026-12-20, with 75.0 s of ngspice CPU time in all.
