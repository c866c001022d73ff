# Wires and length limits

Written by `brwire wire --corners tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95 --sets tests/cases/study/sets.json --report reports/wire.md` from the sources of commit 5fbcb71.

A wire is a uniform line on one layer at the layer's minimum width. Its resistance per micron is RPERSQ over the width and its capacitance per micron is CPERSQDIST times the width plus twice EDGECAPACITANCE, each read from the technology LEF of the corner's RC corner at the line given.

| Layer | RC corner | Width (um) | R (ohm/um) | C (fF/um) | File | Lines of WIDTH, RPERSQ, CPERSQDIST, EDGECAPACITANCE |
| --- | --- | --- | --- | --- | --- | --- |
| met1 | nom | 0.14 | 0.8929 | 0.08474 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef | 107, 129, 122, 121 |
| met4 | nom | 0.3 | 0.1567 | 0.07588 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef | 236, 248, 247, 246 |
| met1 | max | 0.14 | 1.036 | 0.08474 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef | 107, 129, 122, 121 |
| met4 | max | 0.3 | 0.1867 | 0.07588 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef | 236, 248, 247, 246 |
| met1 | min | 0.14 | 0.75 | 0.08474 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__min.tlef | 107, 129, 122, 121 |
| met4 | min | 0.3 | 0.1267 | 0.07588 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__min.tlef | 236, 248, 247, 246 |

Study lengths run from 20 um to 4000 um. A driver's limit on a layer is the shorter of two lengths, each of which keeps a margin of the accuracy bound (5%) to the end of the tables, so that a prediction that misses by less than the bound still looks up its next table inside it. Up to the first length, the line and the receiver's written pin capacitance stay within the driver's written max_capacitance over 1.05. Up to the second, the far-end transition stays within default_max_transition over 1.05, taken as the worse of both edges and both terminations with the input at the last slew of the driver's index. Where the far end is too slow at the first length, the second is found by 10 bisections on a logarithmic scale between 20 um and the first length, with every length floored to 0.1 um. The last length inside is kept, and the first length found outside is given under 'Just past'. The gap between the two is the resolution of that limit. 'Set by' names the limit that binds (load, slew, or the 4 mm length), and the far-end transition at the limit is given against default_max_transition over 1.05.

| Twin | Corner | Cell | Layer | max_capacitance (pF) | Load limit (um) | Limit (um) | Set by | Far-end transition at the limit (ns) | Just past (um, ns) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | inv_2 | met1 | 0.282 | 3121.2 | 2745.3 | slew | 1.422 (of 1.429) | 2758.9, 1.429 |
| hd | tt_025C_1v80 | inv_2 | met4 | 0.282 | 3485.9 | 3381.9 | slew | 1.425 (of 1.429) | 3399, 1.431 |
| hd | tt_025C_1v80 | buf_8 | met1 | 1.137 | 4000 | 4000 | length | 0.9581 (of 1.429) |  |
| hd | tt_025C_1v80 | buf_8 | met4 | 1.137 | 4000 | 4000 | length | 0.4609 (of 1.429) |  |
| hd | ss_n40C_1v44 | inv_2 | met1 | 0.3298 | 3663.5 | 3535.1 | slew | 4.755 (of 4.762) | 3553.2, 4.78 |
| hd | ss_n40C_1v44 | inv_2 | met4 | 0.3298 | 4000 | 4000 | length | 4.687 (of 4.762) |  |
| hd | ss_n40C_1v44 | buf_8 | met1 | 1.318 | 4000 | 4000 | length | 1.623 (of 4.762) |  |
| hd | ss_n40C_1v44 | buf_8 | met4 | 1.318 | 4000 | 4000 | length | 1.218 (of 4.762) |  |
| hd | ff_100C_1v95 | inv_2 | met1 | 0.3181 | 3522.1 | 3088.5 | slew | 1.427 (of 1.429) | 3104.1, 1.434 |
| hd | ff_100C_1v95 | inv_2 | met4 | 0.3181 | 3933.7 | 3794 | slew | 1.423 (of 1.429) | 3813.7, 1.429 |
| hd | ff_100C_1v95 | buf_8 | met1 | 1.321 | 4000 | 4000 | length | 0.8045 (of 1.429) |  |
| hd | ff_100C_1v95 | buf_8 | met4 | 1.321 | 4000 | 4000 | length | 0.3983 (of 1.429) |  |
| hdll | tt_025C_1v80 | inv_2 | met1 | 0.2287 | 2517 | 2236.5 | slew | 1.423 (of 1.429) | 2247.1, 1.43 |
| hdll | tt_025C_1v80 | inv_2 | met4 | 0.2287 | 2811.2 | 2730.7 | slew | 1.424 (of 1.429) | 2743.9, 1.43 |
| hdll | tt_025C_1v80 | buf_8 | met1 | 0.9197 | 4000 | 4000 | length | 1.267 (of 1.429) |  |
| hdll | tt_025C_1v80 | buf_8 | met4 | 0.9197 | 4000 | 4000 | length | 0.5791 (of 1.429) |  |
| hdll | ss_n40C_1v44 | inv_2 | met1 | 0.3031 | 3360.5 | 3228.5 | slew | 4.759 (of 4.762) | 3244.6, 4.783 |
| hdll | ss_n40C_1v44 | inv_2 | met4 | 0.3031 | 3753.2 | 3714.9 | slew | 4.749 (of 4.762) | 3734, 4.773 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | 1.211 | 4000 | 4000 | length | 1.908 (of 4.762) |  |
| hdll | ss_n40C_1v44 | buf_8 | met4 | 1.211 | 4000 | 4000 | length | 1.336 (of 4.762) |  |
| hdll | ff_100C_1v95 | inv_2 | met1 | 0.2763 | 3048.2 | 2579.5 | slew | 1.424 (of 1.429) | 2592.2, 1.431 |
| hdll | ff_100C_1v95 | inv_2 | met4 | 0.2763 | 3404.4 | 3270.4 | slew | 1.427 (of 1.429) | 3286.8, 1.433 |
| hdll | ff_100C_1v95 | buf_8 | met1 | 1.134 | 4000 | 4000 | length | 1.088 (of 1.429) |  |
| hdll | ff_100C_1v95 | buf_8 | met4 | 1.134 | 4000 | 4000 | length | 0.483 (of 1.429) |  |

The limits were simulated in 145 sweeps, the last of them on 2026-12-20, with 164.2 s of ngspice CPU time in all.
