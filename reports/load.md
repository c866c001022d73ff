# Moment-matched loads of the development set

Written by `brwire stages --sets tests/cases/study/sets.json --set dev --out build/stages --report reports/stages.md --load-report reports/load.md --plot build/load_pi_errors.png` from the sources of commit 5fbcb71.

Each stage's line, ended by the receiver's written pin capacitance, is reduced to an RC ladder C1, R1, C2, ... C(q+1) seen from the driver, which matches the first 2q+1 moments of the driving-point admittance. The moments come in closed form from the line's ABCD matrix, and the ladder is the Cauer realisation at infinity of the [q/q] Pade approximant of Y(s)/s, computed in exact rational arithmetic. Order 1 is the pi. The order is the lowest at which the driving-point delay and transition of the linear driver on the load come within 0.1 of the bound (5% or 2 ps, whichever is larger) of the same driver's on the converged ladder, with a ramp of the table's transition at its smallest load as the source. The linear driver is Rd, the table's slope of transition against load at the stage's slew and total capacitance times the derate over ln((1 - first) / (1 - last)) of the slew thresholds, behind a source. The fitted ramp is the one whose transition behind Rd on the lumped total capacitance is the table's there, the intrinsic ramp is a straight ramp whose own transition is the table's at the stage's slew and the smallest load of the index, and the step has no duration. The converged ladder doubles its sections from 32 until the linear driver's figures move by less than 0.01 of the bound, and the finer one is taken. Above order 6 the rule stops with an error. The orders were chosen when the sets were drawn and are read from the study file. A line with no resistance would take the lumped total capacitance, and 0 of these 384 stages did.

Each stage was then simulated in ngspice with the transistor-level driver on its pi, on its chosen load and on the full line ended by a capacitor of the same value (the capacitor-ended run of the stage report). An error is the load's cell delay or driver transition against the full line's, given in percent and as a share of the bound (5% or 2 ps, whichever is larger). The same comparison on the held-out set, at its committed orders, is sign-off's load_delay and load_slew rows.

| Twin | Corner | Cell | Stages | Orders | Worst delay share | Worst transition share | Worst pi delay share | Worst pi transition share |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | inv_2 | 32 | 1: 29, 2: 3 | 0.013 | 0.090 | 0.290 | 0.183 |
| hd | tt_025C_1v80 | buf_8 | 32 | 1: 21, 2: 7, 3: 2, 4: 2 | 0.029 | 0.082 | 1.870 | 1.990 |
| hd | ss_n40C_1v44 | inv_2 | 32 | 1: 31, 2: 1 | 0.026 | 0.097 | 0.247 | 0.172 |
| hd | ss_n40C_1v44 | buf_8 | 32 | 1: 23, 2: 6, 3: 3 | 0.021 | 0.039 | 0.606 | 2.171 |
| hd | ff_100C_1v95 | inv_2 | 32 | 1: 29, 2: 3 | 0.019 | 0.104 | 0.485 | 0.208 |
| hd | ff_100C_1v95 | buf_8 | 32 | 1: 23, 2: 4, 3: 4, 4: 1 | 0.023 | 0.106 | 1.685 | 3.000 |
| hdll | tt_025C_1v80 | inv_2 | 32 | 1: 30, 2: 2 | 0.012 | 0.056 | 0.033 | 0.056 |
| hdll | tt_025C_1v80 | buf_8 | 32 | 1: 23, 2: 3, 3: 3, 4: 3 | 0.049 | 0.125 | 1.814 | 2.196 |
| hdll | ss_n40C_1v44 | inv_2 | 32 | 1: 31, 2: 1 | 0.019 | 0.051 | 0.055 | 0.051 |
| hdll | ss_n40C_1v44 | buf_8 | 32 | 1: 24, 2: 5, 3: 2, 4: 1 | 0.027 | 0.159 | 0.655 | 2.383 |
| hdll | ff_100C_1v95 | inv_2 | 32 | 1: 29, 2: 3 | 0.017 | 0.107 | 0.095 | 0.107 |
| hdll | ff_100C_1v95 | buf_8 | 32 | 1: 22, 2: 4, 3: 3, 4: 3 | 0.025 | 0.080 | 1.755 | 2.806 |

## The order rules compared

Every rule judges the linear driver alone and never simulates the transistor driver. Each was run on the 384 development stages, the drawn ones and those at every limit, and on the 148 dip stages, placed wherever a rule's order falls on the map below as the length grows. The transistor-level driver was then simulated on each rule's load of every stage, and a share is its error against the full line as a share of the bound (5% or 2 ps, whichever is larger). A rule is fit for adoption when no stage of either kind is outside the bound, and the fit rule with the lowest sum of orders is picked.

| Rule | Source | Each order held against | Limit |
| --- | --- | --- | --- |
| next | the ramp fitted on the lumped total | the next order | a move of 0.5% |
| fitted | the ramp fitted on the lumped total | the converged ladder | 0.1 of the bound |
| intrinsic | a ramp of the table's transition at its smallest load | the converged ladder | 0.1 of the bound |
| step_fitted | a step and the ramp fitted on the lumped total | the converged ladder | 0.1 of the bound |

| Rule | Stages | Orders | Sum of orders | Worst delay share | Worst transition share | Outside the bound | Falls on the map |
| --- | --- | --- | --- | --- | --- | --- | --- |
| next | development: 384 | 1: 346, 2: 28, 3: 10 | 432 | 1.387 (hdll-buf_8-ff_100C_1v95-met1-dev_limit_fast-rise, order 1) | 1.375 (hdll-buf_8-tt_025C_1v80-met1-dev_limit_fast-rise, order 1) | 5 | 37 |
| next | dip: 148 | 1: 52, 2: 88, 3: 8 | 252 | 0.773 (hdll-buf_8-ff_100C_1v95-met1-dip-3600-0.008043-rise, order 1) | 1.091 (hd-buf_8-ff_100C_1v95-met1-dip-3850-0.02081-rise, order 1) | 4 | 37 |
| fitted | development: 384 | 1: 347, 2: 27, 3: 10 | 431 | 1.387 (hdll-buf_8-ff_100C_1v95-met1-dev_limit_fast-rise, order 1) | 1.375 (hdll-buf_8-tt_025C_1v80-met1-dev_limit_fast-rise, order 1) | 5 | 36 |
| fitted | dip: 148 | 1: 60, 2: 72, 3: 16 | 252 | 0.773 (hdll-buf_8-ff_100C_1v95-met1-dip-3600-0.008043-rise, order 1) | 1.213 (hd-buf_8-ff_100C_1v95-met1-dip-4000-0.3604-rise, order 1) | 8 | 36 |
| intrinsic | development: 384 | 1: 315, 2: 42, 3: 17, 4: 10 | 490 | 0.049 (hdll-buf_8-tt_025C_1v80-met1-dev4-fall, order 1) | 0.159 (hdll-buf_8-ss_n40C_1v44-met1-dev4-fall, order 1) | 0 | 43 |
| intrinsic | dip: 148 | 1: 18, 2: 78, 3: 30, 4: 22 | 352 | 0.098 (hdll-buf_8-ff_100C_1v95-met1-dip-3200-0.008043-fall, order 2) | 0.583 (hd-buf_8-ff_100C_1v95-met1-dip-1600-0.1393-fall, order 1) | 0 | 43 |
| step_fitted | development: 384 | 1: 307, 2: 44, 3: 8, 4: 20, 5: 5 | 524 | 0.030 (hdll-buf_8-tt_025C_1v80-met1-dev_limit_slow-rise, order 4) | 0.107 (hdll-inv_2-ff_100C_1v95-met1-dev_limit_fast-fall, order 1) | 0 | 43 |
| step_fitted | dip: 148 | 1: 2, 2: 55, 3: 49, 4: 42 | 427 | 0.034 (hdll-buf_8-tt_025C_1v80-met1-dip-2850-0.1393-rise, order 3) | 0.075 (hd-buf_8-tt_025C_1v80-met1-dip-3550-0.3604-fall, order 4) | 0 | 43 |

The scores over both kinds of stage pick the rule intrinsic, and the adopted rule is intrinsic.

Each stage that a rule leaves outside the bound, with its order and its delay / transition shares:

| Rule | Stage | Order | Delay share | Transition share |
| --- | --- | --- | --- | --- |
| next | hd-buf_8-tt_025C_1v80-met1-dev_limit_fast-rise | 1 | 0.650 | 1.130 |
| next | hd-buf_8-ff_100C_1v95-met1-dev_limit_fast-rise | 1 | 0.461 | 1.297 |
| next | hdll-buf_8-tt_025C_1v80-met1-dev_limit_fast-rise | 1 | 1.163 | 1.375 |
| next | hdll-buf_8-tt_025C_1v80-met1-dev_limit_slow-rise | 1 | 0.353 | 1.249 |
| next | hdll-buf_8-ff_100C_1v95-met1-dev_limit_fast-rise | 1 | 1.387 | 1.020 |
| next | hd-buf_8-ff_100C_1v95-met1-dip-3850-0.008043-rise | 1 | 0.253 | 1.090 |
| next | hd-buf_8-ff_100C_1v95-met1-dip-3850-0.02081-rise | 1 | 0.242 | 1.091 |
| next | hd-buf_8-ff_100C_1v95-met1-dip-3850-0.05384-rise | 1 | 0.187 | 1.084 |
| next | hd-buf_8-ff_100C_1v95-met1-dip-3850-0.1393-rise | 1 | 0.137 | 1.058 |
| fitted | hd-buf_8-tt_025C_1v80-met1-dev_limit_fast-rise | 1 | 0.650 | 1.130 |
| fitted | hd-buf_8-ff_100C_1v95-met1-dev_limit_fast-rise | 1 | 0.461 | 1.297 |
| fitted | hdll-buf_8-tt_025C_1v80-met1-dev_limit_fast-rise | 1 | 1.163 | 1.375 |
| fitted | hdll-buf_8-tt_025C_1v80-met1-dev_limit_slow-rise | 1 | 0.353 | 1.249 |
| fitted | hdll-buf_8-ff_100C_1v95-met1-dev_limit_fast-rise | 1 | 1.387 | 1.020 |
| fitted | hd-buf_8-ff_100C_1v95-met1-dip-3850-0.008043-rise | 1 | 0.253 | 1.090 |
| fitted | hd-buf_8-ff_100C_1v95-met1-dip-3800-0.008043-rise | 1 | 0.184 | 1.033 |
| fitted | hd-buf_8-ff_100C_1v95-met1-dip-3850-0.02081-rise | 1 | 0.242 | 1.091 |
| fitted | hd-buf_8-ff_100C_1v95-met1-dip-3800-0.02081-rise | 1 | 0.173 | 1.031 |
| fitted | hd-buf_8-ff_100C_1v95-met1-dip-3850-0.05384-rise | 1 | 0.187 | 1.084 |
| fitted | hd-buf_8-ff_100C_1v95-met1-dip-3800-0.05384-rise | 1 | 0.122 | 1.027 |
| fitted | hd-buf_8-ff_100C_1v95-met1-dip-3850-0.1393-rise | 1 | 0.137 | 1.058 |
| fitted | hd-buf_8-ff_100C_1v95-met1-dip-4000-0.3604-rise | 1 | 0.242 | 1.213 |

## The map of orders

Each rule's order on a grid of lengths and slews, from the linear driver alone. The lengths run geometrically from 20 um to 1000 um in 8 steps, then every 50 um to the limit, which is the last. The 6 slews lie at the middles of equal log strata of the driver's index. A cell gives the orders found in its band of length over every slew, rule by rule in the order next / fitted / intrinsic / step_fitted, and a v marks a band where that rule's order falls as the length grows. A dash marks a band past the limit.

| Twin | Corner | Cell | Layer | Edge | 20 to 500 um | 500 to 1000 um | 1000 to 1500 um | 1500 to 2000 um | 2000 to 2500 um | 2500 to 3000 um | 3000 to 3500 um | 3500 to 4000 um |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | inv_2 | met1 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1-2v / 1-2 | 1-2 / 1-2 / 1-2 / 1-2 | 1-2 / 1-2 / 2 / 2 | 1-2 / 1-2 / 2 / 2-3 | - | - |
| hd | tt_025C_1v80 | inv_2 | met1 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | - | - |
| hd | tt_025C_1v80 | inv_2 | met4 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | - |
| hd | tt_025C_1v80 | inv_2 | met4 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | - |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1-2 / 1-2 | 1 / 1 / 2 / 2 | 1-2 / 1-2 / 2-3 / 2-3 | 2 / 2 / 2-3v / 3 | 2 / 2 / 2-3v / 2-3v | 1-2v / 1-2v / 3-4 / 3-4 |
| hd | tt_025C_1v80 | buf_8 | met1 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 2 | 1-2 / 1-2v / 1-2v / 2-3 | 2 / 1-2 / 1-2 / 3 | 2 / 2 / 2-3 / 3 | 2-3 / 2-3 / 2-3 / 3-4 | 3 / 2-3 / 3 / 4 | 2-3v / 2-3v / 3 / 4 |
| hd | tt_025C_1v80 | buf_8 | met4 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 |
| hd | tt_025C_1v80 | buf_8 | met4 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1-2 / 1 | 1 / 1 / 1-2 / 1-2 | 1 / 1 / 2 / 2 | 1 / 1 / 2 / 2 |
| hd | ss_n40C_1v44 | inv_2 | met1 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1-2 | 1-2 / 1-2 / 1-2 / 1-2 | 1-2 / 1-2 / 1-2 / 2 | 1-2 / 1-2 / 1-2 / 2-3 | 1-2 / 1-2 / 2 / 2-3 |
| hd | ss_n40C_1v44 | inv_2 | met1 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 |
| hd | ss_n40C_1v44 | inv_2 | met4 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 |
| hd | ss_n40C_1v44 | inv_2 | met4 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 |
| hd | ss_n40C_1v44 | buf_8 | met1 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1-2 / 1-2 / 1 / 1-2 | 2 / 2 / 1 / 2 | 2 / 2 / 1-2 / 2 | 2 / 2 / 2 / 2 |
| hd | ss_n40C_1v44 | buf_8 | met1 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 2 | 1 / 1 / 1 / 2 | 1-2 / 1-2 / 1-2 / 2-3v | 2 / 2 / 2 / 3-4 | 2 / 2 / 2 / 3-4v | 2-3 / 2-3 / 2-3 / 3-4 | 2-3 / 2-3 / 3 / 4-5 |
| hd | ss_n40C_1v44 | buf_8 | met4 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 |
| hd | ss_n40C_1v44 | buf_8 | met4 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1-2 / 1 | 1 / 1 / 1-2 / 1 | 1 / 1 / 1-2 / 1-2 | 1 / 1 / 2 / 2 |
| hd | ff_100C_1v95 | inv_2 | met1 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1-2v / 1-2v / 1 / 1-2v | 1-2 / 1-2 / 1-2 / 1-2 | 1-2 / 1-2 / 1-2 / 2 | 1-2 / 1-2 / 2 / 2-3 | 1-2 / 1-2 / 2 / 2-3 | - |
| hd | ff_100C_1v95 | inv_2 | met1 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | - |
| hd | ff_100C_1v95 | inv_2 | met4 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 |
| hd | ff_100C_1v95 | inv_2 | met4 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1-2 / 1-2 | 1 / 1 / 2 / 2 | 1-2 / 1-2 / 2-3 / 2-3 | 1-2 / 1-2 / 2-3v / 3 | 2 / 2 / 2-3v / 2-3v | 1-2v / 1-2v / 3-4 / 3-4 |
| hd | ff_100C_1v95 | buf_8 | met1 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 2 | 1-2 / 1-2 / 1 / 2-3 | 1-2 / 1-2v / 1-2v / 3 | 2 / 2 / 2 / 3 | 2-3 / 2-3 / 2-3 / 3-4 | 2-3v / 2-3v / 2-3 / 4 | 2-3 / 2-3 / 3 / 4 |
| hd | ff_100C_1v95 | buf_8 | met4 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 |
| hd | ff_100C_1v95 | buf_8 | met4 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1-2 / 1 | 1 / 1 / 1-2 / 1-2 | 1 / 1 / 2 / 2 | 1 / 1 / 2 / 2 |
| hdll | tt_025C_1v80 | inv_2 | met1 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1-2 / 1 | 1-2 / 1-2 / 1-2 / 1-2 | 1-2v / 1-2v / 1-2 / 2 | - | - | - |
| hdll | tt_025C_1v80 | inv_2 | met1 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | - | - | - |
| hdll | tt_025C_1v80 | inv_2 | met4 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | - | - |
| hdll | tt_025C_1v80 | inv_2 | met4 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | - | - |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1-2 / 1-2 | 1 / 1 / 2-3 / 2-3 | 1-2 / 1-2 / 3 / 3 | 2 / 2 / 2-3v / 2-3v | 2 / 2 / 2-3 / 2-3 | 1-2v / 1-2v / 4 / 4 |
| hdll | tt_025C_1v80 | buf_8 | met1 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 2 | 1-2v / 1-2v / 1 / 2-3 | 2 / 1-2 / 1-2 / 3 | 2 / 2 / 2-3 / 3 | 2-3 / 2-3 / 2-3v / 3-4 | 2-3 / 2-3 / 2-3 / 4 | 2-3 / 2-3 / 3-4 / 4 |
| hdll | tt_025C_1v80 | buf_8 | met4 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 |
| hdll | tt_025C_1v80 | buf_8 | met4 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1-2 / 1 | 1 / 1 / 1-2 / 1-2 | 1 / 1 / 2 / 2 | 1 / 1 / 2 / 2 |
| hdll | ss_n40C_1v44 | inv_2 | met1 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1-2 / 1 | 1-2 / 1-2 / 1-2 / 1-2 | 1-2 / 1-2 / 1-2 / 2 | 1-2 / 1-2 / 2 / 2 | - |
| hdll | ss_n40C_1v44 | inv_2 | met1 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | - |
| hdll | ss_n40C_1v44 | inv_2 | met4 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 |
| hdll | ss_n40C_1v44 | inv_2 | met4 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1-2 / 1-2 / 1 / 1-2 | 2 / 2 / 1 / 2 | 2 / 2 / 1-2 / 2 | 1-2v / 1-2v / 2 / 2 | 1-2v / 1-2v / 2 / 2 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1-2 | 1 / 1 / 1-2v / 2 | 1-2 / 1-2 / 1-3v / 2-3v | 1-2 / 1-2 / 1-3 / 3-4 | 2 / 2 / 2-3 / 4 | 2 / 2 / 2-3 / 3-4v | 2-3 / 2-3 / 3-4 / 3-5 |
| hdll | ss_n40C_1v44 | buf_8 | met4 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 |
| hdll | ss_n40C_1v44 | buf_8 | met4 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1-2 / 1 | 1 / 1 / 1-2 / 1-2 |
| hdll | ff_100C_1v95 | inv_2 | met1 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1-2 / 1 | 1-2 / 1-2 / 1-2 / 1-2 | 1-2 / 1-2 / 1-2 / 2 | 1-2 / 1-2 / 2 / 2 | - | - |
| hdll | ff_100C_1v95 | inv_2 | met1 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | - | - |
| hdll | ff_100C_1v95 | inv_2 | met4 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | - |
| hdll | ff_100C_1v95 | inv_2 | met4 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | - |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1-2 / 1-2 | 1 / 1 / 2-3 / 2-3 | 1-2 / 1-2 / 2-3 / 3 | 2 / 2 / 2-3v / 2-3v | 2 / 2 / 3-4 / 3-4 | 1-2v / 1-2v / 3-4 / 4 |
| hdll | ff_100C_1v95 | buf_8 | met1 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 2 | 1-2 / 1-2 / 1 / 2-3v | 1-2 / 1-2 / 1-3 / 2-3 | 2 / 2 / 2-3 / 3 | 2-3 / 2-3 / 2-3v / 3-4 | 2-3 / 2-3 / 2-3v / 4 | 2-3v / 2-3v / 3-4 / 4 |
| hdll | ff_100C_1v95 | buf_8 | met4 | rise | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 |
| hdll | ff_100C_1v95 | buf_8 | met4 | fall | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1-2 / 1-2 | 1 / 1 / 1-2 / 1-2 | 1 / 1 / 2 / 2 |

## The dip stages

Each stage where a rule's order falls on the map, at the length where it has fallen, with the rules that fall there, and each rule's order and its delay / transition shares there.

| Twin | Corner | Cell | Layer | Edge | Slew (ps) | Length (um) | Falls in | next | fitted | intrinsic | step_fitted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | inv_2 | met1 | rise | 932.5 | 1300 | intrinsic | 1: 0.001 / 0.002 | 1: 0.001 / 0.002 | 1: 0.001 / 0.002 | 1: 0.001 / 0.002 |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 8.043 | 3750 | next, fitted | 1: 0.294 / 0.840 | 1: 0.294 / 0.840 | 3: 0.015 / 0.022 | 3: 0.015 / 0.022 |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 8.043 | 3100 | intrinsic | 2: 0.035 / 0.030 | 2: 0.035 / 0.030 | 2: 0.035 / 0.030 | 3: 0.017 / 0.011 |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 8.043 | 3150 | step_fitted | 2: 0.032 / 0.020 | 2: 0.032 / 0.020 | 2: 0.032 / 0.020 | 2: 0.032 / 0.020 |
| hd | tt_025C_1v80 | buf_8 | met1 | fall | 8.043 | 4000 | next | 2: 0.127 / 0.722 | 3: 0.029 / 0.086 | 3: 0.029 / 0.086 | 4: 0.022 / 0.028 |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 20.81 | 3750 | next, fitted | 1: 0.283 / 0.834 | 1: 0.283 / 0.834 | 3: 0.013 / 0.024 | 3: 0.013 / 0.024 |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 20.81 | 3100 | intrinsic | 2: 0.033 / 0.029 | 2: 0.033 / 0.029 | 2: 0.033 / 0.029 | 3: 0.016 / 0.010 |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 20.81 | 3150 | step_fitted | 2: 0.033 / 0.032 | 2: 0.033 / 0.032 | 2: 0.033 / 0.032 | 2: 0.033 / 0.032 |
| hd | tt_025C_1v80 | buf_8 | met1 | fall | 20.81 | 4000 | next | 2: 0.124 / 0.723 | 3: 0.026 / 0.087 | 3: 0.026 / 0.087 | 4: 0.018 / 0.031 |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 53.84 | 3750 | next, fitted | 1: 0.236 / 0.832 | 1: 0.236 / 0.832 | 3: 0.014 / 0.028 | 3: 0.014 / 0.028 |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 53.84 | 3100 | intrinsic | 2: 0.026 / 0.027 | 2: 0.026 / 0.027 | 2: 0.026 / 0.027 | 3: 0.017 / 0.010 |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 53.84 | 3150 | step_fitted | 2: 0.025 / 0.025 | 2: 0.025 / 0.025 | 2: 0.025 / 0.025 | 2: 0.025 / 0.025 |
| hd | tt_025C_1v80 | buf_8 | met1 | fall | 53.84 | 4000 | next | 2: 0.107 / 0.728 | 3: 0.022 / 0.084 | 3: 0.022 / 0.084 | 4: 0.016 / 0.028 |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 139.3 | 3750 | next, fitted | 1: 0.178 / 0.805 | 1: 0.178 / 0.805 | 3: 0.008 / 0.027 | 3: 0.008 / 0.027 |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 139.3 | 3050 | intrinsic | 2: 0.005 / 0.039 | 2: 0.005 / 0.039 | 2: 0.005 / 0.039 | 3: 0.033 / 0.027 |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 139.3 | 3150 | step_fitted | 2: 0.009 / 0.044 | 2: 0.009 / 0.044 | 2: 0.009 / 0.044 | 2: 0.009 / 0.044 |
| hd | tt_025C_1v80 | buf_8 | met1 | fall | 139.3 | 3950 | next | 2: 0.080 / 0.686 | 3: 0.017 / 0.079 | 3: 0.017 / 0.079 | 4: 0.012 / 0.026 |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 360.4 | 3900 | next | 1: 0.247 / 0.940 | 1: 0.247 / 0.940 | 4: 0.010 / 0.006 | 4: 0.010 / 0.006 |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 360.4 | 3850 | fitted | 2: 0.074 / 0.006 | 1: 0.207 / 0.882 | 4: 0.010 / 0.008 | 4: 0.010 / 0.008 |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 360.4 | 3000 | intrinsic | 2: 0.009 / 0.026 | 2: 0.009 / 0.026 | 2: 0.009 / 0.026 | 3: 0.025 / 0.019 |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 360.4 | 3150 | step_fitted | 2: 0.016 / 0.029 | 2: 0.016 / 0.029 | 2: 0.016 / 0.029 | 2: 0.016 / 0.029 |
| hd | tt_025C_1v80 | buf_8 | met1 | fall | 360.4 | 3500 | next | 2: 0.053 / 0.172 | 3: 0.026 / 0.084 | 3: 0.026 / 0.084 | 4: 0.025 / 0.068 |
| hd | tt_025C_1v80 | buf_8 | met1 | fall | 360.4 | 1450 | fitted | 2: 0.004 / 0.019 | 1: 0.018 / 0.380 | 1: 0.018 / 0.380 | 3: 0.004 / 0.016 |
| hd | tt_025C_1v80 | buf_8 | met1 | fall | 360.4 | 3550 | fitted | 2: 0.055 / 0.197 | 2: 0.055 / 0.197 | 3: 0.026 / 0.092 | 4: 0.026 / 0.075 |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 932.5 | 2700 | intrinsic | 2: 0.009 / 0.021 | 2: 0.009 / 0.021 | 2: 0.009 / 0.021 | 3: 0.015 / 0.018 |
| hd | tt_025C_1v80 | buf_8 | met1 | rise | 932.5 | 3100 | step_fitted | 2: 0.021 / 0.037 | 2: 0.021 / 0.037 | 2: 0.021 / 0.037 | 2: 0.021 / 0.037 |
| hd | tt_025C_1v80 | buf_8 | met1 | fall | 932.5 | 3750 | next | 2: 0.026 / 0.111 | 3: 0.017 / 0.061 | 3: 0.017 / 0.061 | 4: 0.017 / 0.056 |
| hd | tt_025C_1v80 | buf_8 | met1 | fall | 932.5 | 3950 | fitted | 2: 0.029 / 0.164 | 2: 0.029 / 0.164 | 3: 0.019 / 0.064 | 4: 0.019 / 0.059 |
| hd | tt_025C_1v80 | buf_8 | met1 | fall | 932.5 | 1450 | intrinsic | 2: 0.002 / 0.014 | 2: 0.002 / 0.014 | 1: 0.005 / 0.187 | 3: 0.002 / 0.013 |
| hd | ss_n40C_1v44 | buf_8 | met1 | fall | 8.891 | 2800 | step_fitted | 2: 0.022 / 0.053 | 2: 0.022 / 0.053 | 2: 0.022 / 0.053 | 3: 0.018 / 0.030 |
| hd | ss_n40C_1v44 | buf_8 | met1 | fall | 28.12 | 2800 | step_fitted | 2: 0.022 / 0.037 | 2: 0.022 / 0.037 | 2: 0.022 / 0.037 | 3: 0.017 / 0.014 |
| hd | ss_n40C_1v44 | buf_8 | met1 | fall | 88.91 | 2800 | step_fitted | 2: 0.020 / 0.049 | 2: 0.020 / 0.049 | 2: 0.020 / 0.049 | 3: 0.015 / 0.025 |
| hd | ss_n40C_1v44 | buf_8 | met1 | fall | 281.2 | 2800 | step_fitted | 2: 0.014 / 0.039 | 2: 0.014 / 0.039 | 2: 0.014 / 0.039 | 3: 0.011 / 0.016 |
| hd | ss_n40C_1v44 | buf_8 | met1 | fall | 889.1 | 2800 | step_fitted | 2: 0.008 / 0.039 | 2: 0.008 / 0.039 | 2: 0.008 / 0.039 | 3: 0.006 / 0.017 |
| hd | ss_n40C_1v44 | buf_8 | met1 | fall | 2812 | 1600 | step_fitted | 2: 0.001 / 0.005 | 2: 0.001 / 0.005 | 2: 0.001 / 0.005 | 2: 0.001 / 0.005 |
| hd | ff_100C_1v95 | inv_2 | met1 | rise | 139.3 | 1450 | next, fitted, step_fitted | 1: 0.006 / 0.001 | 1: 0.006 / 0.001 | 1: 0.006 / 0.001 | 1: 0.006 / 0.001 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 8.043 | 3850 | next | 1: 0.253 / 1.090 | 1: 0.253 / 1.090 | 3: 0.017 / 0.022 | 3: 0.017 / 0.022 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 8.043 | 3800 | fitted | 2: 0.067 / 0.001 | 1: 0.184 / 1.033 | 3: 0.018 / 0.019 | 3: 0.018 / 0.019 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 8.043 | 3150 | intrinsic | 2: 0.024 / 0.021 | 2: 0.024 / 0.021 | 2: 0.024 / 0.021 | 3: 0.017 / 0.002 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 8.043 | 3200 | step_fitted | 2: 0.022 / 0.024 | 2: 0.022 / 0.024 | 2: 0.022 / 0.024 | 2: 0.022 / 0.024 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 20.81 | 3850 | next | 1: 0.242 / 1.091 | 1: 0.242 / 1.091 | 3: 0.018 / 0.018 | 3: 0.018 / 0.018 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 20.81 | 3800 | fitted | 2: 0.066 / 0.005 | 1: 0.173 / 1.031 | 3: 0.019 / 0.015 | 3: 0.019 / 0.015 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 20.81 | 3150 | intrinsic | 2: 0.023 / 0.021 | 2: 0.023 / 0.021 | 2: 0.023 / 0.021 | 3: 0.017 / 0.003 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 20.81 | 3200 | step_fitted | 2: 0.020 / 0.030 | 2: 0.020 / 0.030 | 2: 0.020 / 0.030 | 2: 0.020 / 0.030 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 53.84 | 3850 | next | 1: 0.187 / 1.084 | 1: 0.187 / 1.084 | 3: 0.011 / 0.029 | 3: 0.011 / 0.029 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 53.84 | 3800 | fitted | 2: 0.068 / 0.012 | 1: 0.122 / 1.027 | 3: 0.016 / 0.013 | 3: 0.016 / 0.013 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 53.84 | 3150 | intrinsic | 2: 0.020 / 0.019 | 2: 0.020 / 0.019 | 2: 0.020 / 0.019 | 3: 0.014 / 0.008 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 53.84 | 3200 | step_fitted | 2: 0.016 / 0.018 | 2: 0.016 / 0.018 | 2: 0.016 / 0.018 | 2: 0.016 / 0.018 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 139.3 | 3850 | next, fitted | 1: 0.137 / 1.058 | 1: 0.137 / 1.058 | 3: 0.008 / 0.014 | 3: 0.008 / 0.014 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 139.3 | 3100 | intrinsic | 2: 0.009 / 0.028 | 2: 0.009 / 0.028 | 2: 0.009 / 0.028 | 3: 0.031 / 0.021 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 139.3 | 3200 | step_fitted | 2: 0.014 / 0.039 | 2: 0.014 / 0.039 | 2: 0.014 / 0.039 | 2: 0.014 / 0.039 |
| hd | ff_100C_1v95 | buf_8 | met1 | fall | 139.3 | 1600 | fitted | 2: 0.008 / 0.035 | 1: 0.031 / 0.583 | 1: 0.031 / 0.583 | 3: 0.008 / 0.024 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 360.4 | 4000 | fitted | 2: 0.097 / 0.006 | 1: 0.242 / 1.213 | 4: 0.012 / 0.010 | 4: 0.012 / 0.010 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 360.4 | 3050 | intrinsic | 2: 0.015 / 0.032 | 2: 0.015 / 0.032 | 2: 0.015 / 0.032 | 3: 0.024 / 0.026 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 360.4 | 3200 | step_fitted | 2: 0.022 / 0.036 | 2: 0.022 / 0.036 | 2: 0.022 / 0.036 | 2: 0.022 / 0.036 |
| hd | ff_100C_1v95 | buf_8 | met1 | fall | 360.4 | 3150 | next | 2: 0.038 / 0.026 | 3: 0.022 / 0.063 | 3: 0.022 / 0.063 | 4: 0.022 / 0.054 |
| hd | ff_100C_1v95 | buf_8 | met1 | fall | 360.4 | 3200 | fitted | 2: 0.040 / 0.011 | 2: 0.040 / 0.011 | 3: 0.023 / 0.059 | 4: 0.023 / 0.049 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 932.5 | 2500 | intrinsic | 1: 0.244 / 0.126 | 1: 0.244 / 0.126 | 2: 0.012 / 0.022 | 3: 0.014 / 0.019 |
| hd | ff_100C_1v95 | buf_8 | met1 | rise | 932.5 | 3150 | step_fitted | 2: 0.026 / 0.030 | 2: 0.026 / 0.030 | 3: 0.021 / 0.021 | 2: 0.026 / 0.030 |
| hd | ff_100C_1v95 | buf_8 | met1 | fall | 932.5 | 1600 | intrinsic | 2: 0.003 / 0.013 | 2: 0.003 / 0.013 | 1: 0.011 / 0.221 | 3: 0.003 / 0.011 |
| hdll | tt_025C_1v80 | inv_2 | met1 | rise | 360.4 | 2000 | next | 1: 0.035 / 0.006 | 2: 0.006 / 0.006 | 1: 0.035 / 0.006 | 2: 0.006 / 0.006 |
| hdll | tt_025C_1v80 | inv_2 | met1 | rise | 360.4 | 2150 | fitted | 1: 0.051 / 0.005 | 1: 0.051 / 0.005 | 2: 0.006 / 0.012 | 2: 0.006 / 0.012 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 8.043 | 3650 | next | 1: 0.636 / 0.854 | 1: 0.636 / 0.854 | 4: 0.017 / 0.008 | 4: 0.017 / 0.008 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 8.043 | 3600 | fitted | 2: 0.109 / 0.002 | 1: 0.562 / 0.794 | 4: 0.016 / 0.011 | 4: 0.016 / 0.011 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 8.043 | 2850 | intrinsic | 2: 0.021 / 0.033 | 2: 0.021 / 0.033 | 2: 0.021 / 0.033 | 3: 0.012 / 0.011 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 8.043 | 2900 | step_fitted | 2: 0.017 / 0.037 | 2: 0.017 / 0.037 | 2: 0.017 / 0.037 | 2: 0.017 / 0.037 |
| hdll | tt_025C_1v80 | buf_8 | met1 | fall | 8.043 | 2950 | intrinsic | 3: 0.009 / 0.018 | 3: 0.009 / 0.018 | 2: 0.078 / 0.002 | 4: 0.012 / 0.009 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 20.81 | 3650 | next | 1: 0.617 / 0.858 | 1: 0.617 / 0.858 | 4: 0.016 / 0.001 | 4: 0.016 / 0.001 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 20.81 | 3600 | fitted | 2: 0.108 / 0.009 | 1: 0.544 / 0.801 | 4: 0.016 / 0.004 | 4: 0.016 / 0.004 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 20.81 | 2850 | intrinsic | 2: 0.021 / 0.033 | 2: 0.021 / 0.033 | 2: 0.021 / 0.033 | 3: 0.011 / 0.011 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 20.81 | 2900 | step_fitted | 2: 0.018 / 0.031 | 2: 0.018 / 0.031 | 2: 0.018 / 0.031 | 2: 0.018 / 0.031 |
| hdll | tt_025C_1v80 | buf_8 | met1 | fall | 20.81 | 2950 | intrinsic | 3: 0.009 / 0.021 | 3: 0.009 / 0.021 | 2: 0.077 / 0.005 | 4: 0.011 / 0.012 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 53.84 | 3650 | next | 1: 0.557 / 0.858 | 1: 0.557 / 0.858 | 4: 0.016 / 0.008 | 4: 0.016 / 0.008 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 53.84 | 3600 | fitted | 2: 0.101 / 0.010 | 1: 0.491 / 0.801 | 4: 0.014 / 0.005 | 4: 0.014 / 0.005 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 53.84 | 2850 | intrinsic | 2: 0.019 / 0.027 | 2: 0.019 / 0.027 | 2: 0.019 / 0.027 | 3: 0.011 / 0.006 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 53.84 | 2900 | step_fitted | 2: 0.015 / 0.025 | 2: 0.015 / 0.025 | 2: 0.015 / 0.025 | 2: 0.015 / 0.025 |
| hdll | tt_025C_1v80 | buf_8 | met1 | fall | 53.84 | 2950 | intrinsic | 3: 0.009 / 0.019 | 3: 0.009 / 0.019 | 2: 0.071 / 0.002 | 4: 0.011 / 0.009 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 139.3 | 3650 | next | 1: 0.447 / 0.846 | 1: 0.447 / 0.846 | 4: 0.012 / 0.007 | 4: 0.012 / 0.007 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 139.3 | 3600 | fitted | 2: 0.092 / 0.006 | 1: 0.389 / 0.781 | 4: 0.011 / 0.014 | 4: 0.011 / 0.014 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 139.3 | 2850 | intrinsic | 2: 0.012 / 0.044 | 2: 0.012 / 0.044 | 2: 0.012 / 0.044 | 3: 0.034 / 0.030 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 139.3 | 2900 | step_fitted | 2: 0.015 / 0.046 | 2: 0.015 / 0.046 | 2: 0.015 / 0.046 | 2: 0.015 / 0.046 |
| hdll | tt_025C_1v80 | buf_8 | met1 | fall | 139.3 | 2900 | intrinsic | 3: 0.029 / 0.058 | 3: 0.029 / 0.058 | 2: 0.076 / 0.052 | 4: 0.031 / 0.050 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 360.4 | 3700 | next, fitted | 1: 0.359 / 0.873 | 1: 0.359 / 0.873 | 4: 0.009 / 0.015 | 4: 0.009 / 0.015 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 360.4 | 2750 | intrinsic | 2: 0.010 / 0.036 | 2: 0.010 / 0.036 | 2: 0.010 / 0.036 | 3: 0.022 / 0.028 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 360.4 | 2900 | step_fitted | 2: 0.016 / 0.030 | 2: 0.016 / 0.030 | 2: 0.016 / 0.030 | 2: 0.016 / 0.030 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 932.5 | 3750 | next, fitted | 1: 0.260 / 0.865 | 1: 0.260 / 0.865 | 4: 0.029 / 0.039 | 4: 0.029 / 0.039 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 932.5 | 2500 | intrinsic | 2: 0.008 / 0.025 | 2: 0.008 / 0.025 | 2: 0.008 / 0.025 | 3: 0.012 / 0.023 |
| hdll | tt_025C_1v80 | buf_8 | met1 | rise | 932.5 | 2850 | step_fitted | 2: 0.016 / 0.029 | 2: 0.016 / 0.029 | 2: 0.016 / 0.029 | 2: 0.016 / 0.029 |
| hdll | tt_025C_1v80 | buf_8 | met1 | fall | 932.5 | 1250 | next, fitted | 1: 0.008 / 0.125 | 1: 0.008 / 0.125 | 1: 0.008 / 0.125 | 2: 0.002 / 0.009 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | rise | 8.891 | 3800 | next | 1: 0.358 / 0.221 | 2: 0.009 / 0.046 | 2: 0.009 / 0.046 | 2: 0.009 / 0.046 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | rise | 8.891 | 3950 | fitted | 1: 0.446 / 0.251 | 1: 0.446 / 0.251 | 2: 0.008 / 0.054 | 2: 0.008 / 0.054 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 8.891 | 1350 | intrinsic | 1: 0.024 / 0.047 | 1: 0.024 / 0.047 | 1: 0.024 / 0.047 | 2: 0.004 / 0.010 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 8.891 | 1700 | intrinsic | 1: 0.057 / 0.194 | 1: 0.057 / 0.194 | 1: 0.057 / 0.194 | 2: 0.006 / 0.019 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 8.891 | 1600 | step_fitted | 1: 0.046 / 0.137 | 1: 0.046 / 0.137 | 2: 0.004 / 0.014 | 2: 0.004 / 0.014 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 8.891 | 3200 | step_fitted | 2: 0.042 / 0.065 | 2: 0.042 / 0.065 | 3: 0.025 / 0.026 | 3: 0.025 / 0.026 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | rise | 28.12 | 3800 | next | 1: 0.352 / 0.219 | 2: 0.010 / 0.048 | 2: 0.010 / 0.048 | 2: 0.010 / 0.048 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | rise | 28.12 | 3950 | fitted | 1: 0.437 / 0.248 | 1: 0.437 / 0.248 | 2: 0.011 / 0.057 | 2: 0.011 / 0.057 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 28.12 | 1350 | intrinsic | 1: 0.024 / 0.054 | 1: 0.024 / 0.054 | 1: 0.024 / 0.054 | 2: 0.004 / 0.003 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 28.12 | 1700 | intrinsic | 1: 0.056 / 0.192 | 1: 0.056 / 0.192 | 1: 0.056 / 0.192 | 2: 0.006 / 0.020 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 28.12 | 1600 | step_fitted | 1: 0.047 / 0.143 | 1: 0.047 / 0.143 | 2: 0.005 / 0.009 | 2: 0.005 / 0.009 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 28.12 | 3200 | step_fitted | 2: 0.042 / 0.062 | 2: 0.042 / 0.062 | 3: 0.025 / 0.023 | 3: 0.025 / 0.023 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | rise | 88.91 | 3800 | next | 1: 0.343 / 0.222 | 2: 0.010 / 0.046 | 2: 0.010 / 0.046 | 2: 0.010 / 0.046 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | rise | 88.91 | 3950 | fitted | 1: 0.428 / 0.242 | 1: 0.428 / 0.242 | 2: 0.011 / 0.063 | 2: 0.011 / 0.063 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 88.91 | 1350 | intrinsic | 1: 0.022 / 0.044 | 1: 0.022 / 0.044 | 1: 0.022 / 0.044 | 2: 0.003 / 0.011 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 88.91 | 1700 | intrinsic | 1: 0.052 / 0.205 | 1: 0.052 / 0.205 | 1: 0.052 / 0.205 | 2: 0.006 / 0.011 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 88.91 | 1600 | step_fitted | 1: 0.043 / 0.143 | 1: 0.043 / 0.143 | 2: 0.005 / 0.009 | 2: 0.005 / 0.009 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 88.91 | 3200 | step_fitted | 2: 0.038 / 0.063 | 2: 0.038 / 0.063 | 3: 0.022 / 0.024 | 3: 0.022 / 0.024 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | rise | 281.2 | 3800 | next | 1: 0.314 / 0.223 | 2: 0.012 / 0.045 | 2: 0.012 / 0.045 | 2: 0.012 / 0.045 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | rise | 281.2 | 3950 | fitted | 1: 0.384 / 0.247 | 1: 0.384 / 0.247 | 2: 0.014 / 0.058 | 2: 0.014 / 0.058 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 281.2 | 1700 | intrinsic | 1: 0.040 / 0.200 | 1: 0.040 / 0.200 | 1: 0.040 / 0.200 | 2: 0.004 / 0.016 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 281.2 | 1600 | step_fitted | 1: 0.033 / 0.143 | 1: 0.033 / 0.143 | 2: 0.003 / 0.007 | 2: 0.003 / 0.007 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 281.2 | 3200 | step_fitted | 2: 0.030 / 0.074 | 2: 0.030 / 0.074 | 3: 0.017 / 0.035 | 3: 0.017 / 0.035 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | rise | 889.1 | 3700 | next | 1: 0.206 / 0.192 | 2: 0.010 / 0.029 | 2: 0.010 / 0.029 | 2: 0.010 / 0.029 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | rise | 889.1 | 3850 | fitted | 1: 0.258 / 0.216 | 1: 0.258 / 0.216 | 2: 0.009 / 0.040 | 2: 0.009 / 0.040 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 889.1 | 1700 | intrinsic | 1: 0.023 / 0.202 | 1: 0.023 / 0.202 | 1: 0.023 / 0.202 | 2: 0.002 / 0.016 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 889.1 | 1600 | step_fitted | 1: 0.019 / 0.151 | 1: 0.019 / 0.151 | 2: 0.002 / 0.007 | 2: 0.002 / 0.007 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 889.1 | 3200 | step_fitted | 2: 0.018 / 0.059 | 2: 0.018 / 0.059 | 3: 0.011 / 0.021 | 3: 0.011 / 0.021 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | rise | 2812 | 3200 | next | 1: 0.051 / 0.078 | 2: 0.004 / 0.014 | 2: 0.004 / 0.014 | 2: 0.004 / 0.014 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | rise | 2812 | 3350 | fitted | 1: 0.069 / 0.099 | 1: 0.069 / 0.099 | 2: 0.004 / 0.017 | 2: 0.004 / 0.017 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 2812 | 1850 | intrinsic | 1: 0.007 / 0.185 | 1: 0.007 / 0.185 | 1: 0.007 / 0.185 | 2: 0.001 / 0.016 |
| hdll | ss_n40C_1v44 | buf_8 | met1 | fall | 2812 | 3050 | step_fitted | 2: 0.005 / 0.034 | 2: 0.005 / 0.034 | 2: 0.005 / 0.034 | 3: 0.004 / 0.023 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 8.043 | 3600 | next | 1: 0.773 / 0.565 | 1: 0.773 / 0.565 | 4: 0.017 / 0.012 | 4: 0.017 / 0.012 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 8.043 | 3550 | fitted | 2: 0.177 / 0.013 | 1: 0.697 / 0.526 | 4: 0.015 / 0.012 | 4: 0.015 / 0.012 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 8.043 | 2700 | intrinsic | 2: 0.006 / 0.023 | 2: 0.006 / 0.023 | 2: 0.006 / 0.023 | 3: 0.012 / 0.009 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 8.043 | 2750 | step_fitted | 2: 0.006 / 0.018 | 2: 0.006 / 0.018 | 2: 0.006 / 0.018 | 2: 0.006 / 0.018 |
| hdll | ff_100C_1v95 | buf_8 | met1 | fall | 8.043 | 3200 | intrinsic | 3: 0.009 / 0.026 | 3: 0.009 / 0.026 | 2: 0.098 / 0.027 | 4: 0.012 / 0.012 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 20.81 | 3600 | next | 1: 0.747 / 0.570 | 1: 0.747 / 0.570 | 4: 0.016 / 0.007 | 4: 0.016 / 0.007 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 20.81 | 3550 | fitted | 2: 0.174 / 0.018 | 1: 0.676 / 0.528 | 4: 0.014 / 0.007 | 4: 0.014 / 0.007 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 20.81 | 2700 | intrinsic | 2: 0.008 / 0.022 | 2: 0.008 / 0.022 | 2: 0.008 / 0.022 | 3: 0.010 / 0.008 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 20.81 | 2750 | step_fitted | 2: 0.001 / 0.016 | 2: 0.001 / 0.016 | 2: 0.001 / 0.016 | 2: 0.001 / 0.016 |
| hdll | ff_100C_1v95 | buf_8 | met1 | fall | 20.81 | 3200 | intrinsic | 3: 0.008 / 0.024 | 3: 0.008 / 0.024 | 2: 0.095 / 0.025 | 4: 0.011 / 0.010 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 53.84 | 3600 | next | 1: 0.672 / 0.568 | 1: 0.672 / 0.568 | 4: 0.014 / 0.009 | 4: 0.014 / 0.009 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 53.84 | 3550 | fitted | 2: 0.162 / 0.022 | 1: 0.608 / 0.533 | 4: 0.013 / 0.004 | 4: 0.013 / 0.004 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 53.84 | 2700 | intrinsic | 2: 0.013 / 0.034 | 2: 0.013 / 0.034 | 2: 0.013 / 0.034 | 3: 0.030 / 0.021 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 53.84 | 2750 | step_fitted | 2: 0.019 / 0.043 | 2: 0.019 / 0.043 | 2: 0.019 / 0.043 | 2: 0.019 / 0.043 |
| hdll | ff_100C_1v95 | buf_8 | met1 | fall | 53.84 | 3200 | intrinsic | 3: 0.008 / 0.029 | 3: 0.008 / 0.029 | 2: 0.088 / 0.029 | 4: 0.011 / 0.015 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 139.3 | 3600 | next | 1: 0.544 / 0.543 | 1: 0.544 / 0.543 | 4: 0.011 / 0.016 | 4: 0.011 / 0.016 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 139.3 | 3550 | fitted | 2: 0.141 / 0.024 | 1: 0.489 / 0.513 | 4: 0.010 / 0.005 | 4: 0.010 / 0.005 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 139.3 | 2650 | intrinsic | 2: 0.014 / 0.031 | 2: 0.014 / 0.031 | 2: 0.014 / 0.031 | 3: 0.023 / 0.024 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 139.3 | 2750 | step_fitted | 2: 0.021 / 0.029 | 2: 0.021 / 0.029 | 2: 0.021 / 0.029 | 2: 0.021 / 0.029 |
| hdll | ff_100C_1v95 | buf_8 | met1 | fall | 139.3 | 2950 | intrinsic | 3: 0.029 / 0.064 | 3: 0.029 / 0.064 | 2: 0.074 / 0.099 | 4: 0.031 / 0.055 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 360.4 | 3750 | next, fitted | 1: 0.535 / 0.669 | 1: 0.535 / 0.669 | 4: 0.009 / 0.013 | 4: 0.009 / 0.013 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 360.4 | 2550 | intrinsic | 2: 0.014 / 0.033 | 2: 0.014 / 0.033 | 2: 0.014 / 0.033 | 3: 0.018 / 0.030 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 360.4 | 2750 | step_fitted | 2: 0.024 / 0.030 | 2: 0.024 / 0.030 | 2: 0.024 / 0.030 | 2: 0.024 / 0.030 |
| hdll | ff_100C_1v95 | buf_8 | met1 | fall | 360.4 | 3850 | next | 2: 0.056 / 0.217 | 3: 0.009 / 0.044 | 3: 0.009 / 0.044 | 4: 0.009 / 0.019 |
| hdll | ff_100C_1v95 | buf_8 | met1 | fall | 360.4 | 3900 | fitted | 2: 0.058 / 0.242 | 2: 0.058 / 0.242 | 3: 0.009 / 0.046 | 4: 0.009 / 0.020 |
| hdll | ff_100C_1v95 | buf_8 | met1 | rise | 932.5 | 2700 | step_fitted | 2: 0.022 / 0.025 | 2: 0.022 / 0.025 | 3: 0.016 / 0.024 | 2: 0.022 / 0.025 |
| hdll | ff_100C_1v95 | buf_8 | met1 | fall | 932.5 | 1450 | step_fitted | 2: 0.003 / 0.013 | 2: 0.003 / 0.013 | 1: 0.012 / 0.186 | 2: 0.003 / 0.013 |

## Where the pi alone is chosen

From the committed orders of both sets, the longest stage below the first one of a higher order, for each driver, layer and corner. This is a finding of the rule, not a limit. Every length up to the driver's limit is studied and gated at its own order.

| Twin | Corner | Cell | Layer | Limit (um) | Stages | Above order 1 | Pi alone up to (um) | First of a higher order |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | inv_2 | met1 | 2745.3 | 32 | 6 | 1069.3 | 1249.2 um, rise, 1051 ps, order 2 |
| hd | tt_025C_1v80 | inv_2 | met4 | 3381.9 | 30 | 0 | 3381.9 | none |
| hd | tt_025C_1v80 | buf_8 | met1 | 4000 | 30 | 12 | 935.9 | 1547.2 um, fall, 177.8 ps, order 2 |
| hd | tt_025C_1v80 | buf_8 | met4 | 4000 | 32 | 5 | 2286.5 | 3000 um, fall, 50 ps, order 2 |
| hd | ss_n40C_1v44 | inv_2 | met1 | 3535.1 | 30 | 3 | 1631.1 | 3106.5 um, rise, 576 ps, order 2 |
| hd | ss_n40C_1v44 | inv_2 | met4 | 4000 | 30 | 0 | 4000 | none |
| hd | ss_n40C_1v44 | buf_8 | met1 | 4000 | 30 | 9 | 1235.2 | 2079.1 um, fall, 31.38 ps, order 2 |
| hd | ss_n40C_1v44 | buf_8 | met4 | 4000 | 30 | 5 | 1233.9 | 2313.6 um, fall, 2489 ps, order 2 |
| hd | ff_100C_1v95 | inv_2 | met1 | 3088.5 | 30 | 4 | 1528.3 | 2853.7 um, rise, 5.061 ps, order 2 |
| hd | ff_100C_1v95 | inv_2 | met4 | 3794 | 30 | 0 | 3794 | none |
| hd | ff_100C_1v95 | buf_8 | met1 | 4000 | 30 | 11 | 740.5 | 1246.7 um, rise, 534 ps, order 2 |
| hd | ff_100C_1v95 | buf_8 | met4 | 4000 | 30 | 4 | 1820.7 | 3491.6 um, fall, 25.76 ps, order 2 |
| hdll | tt_025C_1v80 | inv_2 | met1 | 2236.5 | 30 | 3 | 1661.2 | 2236.5 um, rise, 7.515 ps, order 2 |
| hdll | tt_025C_1v80 | inv_2 | met4 | 2730.7 | 30 | 0 | 2730.7 | none |
| hdll | tt_025C_1v80 | buf_8 | met1 | 4000 | 30 | 11 | 921.2 | 1148.1 um, rise, 19.17 ps, order 2 |
| hdll | tt_025C_1v80 | buf_8 | met4 | 4000 | 30 | 4 | 2542.3 | 3403.9 um, fall, 676.1 ps, order 2 |
| hdll | ss_n40C_1v44 | inv_2 | met1 | 3228.5 | 30 | 2 | 2713.4 | 3228.5 um, rise, 8.189 ps, order 2 |
| hdll | ss_n40C_1v44 | inv_2 | met4 | 3714.9 | 30 | 0 | 3714.9 | none |
| hdll | ss_n40C_1v44 | buf_8 | met1 | 4000 | 30 | 8 | 1906.9 | 3306.9 um, fall, 21.55 ps, order 3 |
| hdll | ss_n40C_1v44 | buf_8 | met4 | 4000 | 30 | 3 | 2923.1 | 4000 um, fall, 8.189 ps, order 2 |
| hdll | ff_100C_1v95 | inv_2 | met1 | 2579.5 | 30 | 4 | 1417.6 | 1901.4 um, rise, 538.4 ps, order 2 |
| hdll | ff_100C_1v95 | inv_2 | met4 | 3270.4 | 30 | 0 | 3270.4 | none |
| hdll | ff_100C_1v95 | buf_8 | met1 | 4000 | 30 | 11 | 1044.8 | 1066.7 um, rise, 1284 ps, order 2 |
| hdll | ff_100C_1v95 | buf_8 | met4 | 4000 | 30 | 4 | 1926.7 | 3529.3 um, fall, 26.99 ps, order 2 |

## The pi alone against length

The largest pi error of the development set in each band of length, over both edges and the three corners, given as delay / transition in percent against the full line. A dash marks a band with no stage.

| Twin | Cell | Layer | 20 to 100 um | 100 to 300 um | 300 to 1000 um | 1000 to 2000 um | 2000 to 4000 um |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hd | buf_8 | met1 | +0.01 / +0.11 | +0.01 / +0.07 | +0.02 / +0.09 | -1.58 / -6.31 | +9.35 / -15.00 |
| hd | buf_8 | met4 | +0.02 / +0.09 | +0.01 / +0.08 | +0.02 / +0.13 | +0.02 / +0.09 | -0.42 / +0.40 |
| hd | inv_2 | met1 | +0.07 / +0.09 | +0.03 / +0.08 | +0.03 / +0.12 | +0.08 / +0.49 | -2.43 / -1.04 |
| hd | inv_2 | met4 | -0.03 / +0.14 | +0.03 / +0.06 | +0.03 / +0.13 | +0.04 / +0.04 | +0.10 / +0.19 |
| hdll | buf_8 | met1 | +0.01 / +0.08 | +0.01 / +0.09 | +0.01 / +0.09 | -0.24 / -0.79 | +9.07 / -14.03 |
| hdll | buf_8 | met4 | +0.01 / +0.10 | +0.01 / +0.09 | +0.02 / +0.12 | +0.01 / +0.08 | -0.33 / +0.44 |
| hdll | inv_2 | met1 | +0.03 / +0.08 | +0.03 / +0.11 | +0.04 / +0.08 | +0.05 / +0.09 | -0.48 / +0.53 |
| hdll | inv_2 | met4 | +0.03 / +0.10 | +0.04 / +0.10 | +0.06 / +0.13 | - | +0.05 / +0.12 |

## hd at tt_025C_1v80

Elements are in fF and ohm from the driver. Delay and transition are given as full line / chosen load in ps, then the chosen load's and the pi's errors in percent. A stage at its driver's length limit is marked.

| Cell | Arc | Edge | Side | Layer | Length (um) | Slew (ps) | N | Order | Elements | Cell delay | Driver transition | Load error (%) | Pi error (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | A-Y | rise | none | met1 | 42.4 | 11.4 | 16 | 1 | C1 0.9639, R1 29.98, C2 6.741 | 22.17 / 22.17 | 18.70 / 18.71 | +0.01 / +0.02 | +0.01 / +0.02 |
| inv_2 | A-Y | fall | none | met1 | 42.4 | 11.4 | 16 | 1 | C1 0.9639, R1 29.98, C2 6.741 | 44.36 / 44.38 | 46.60 / 46.62 | +0.04 / +0.03 | +0.04 / +0.03 |
| inv_2 | A-Y | rise | none | met1 | 85.3 | 40.43 | 16 | 1 | C1 1.713, R1 52.63, C2 9.628 | 38.67 / 38.67 | 27.77 / 27.79 | -0.00 / +0.06 | -0.00 / +0.06 |
| inv_2 | A-Y | fall | none | met1 | 85.3 | 40.43 | 16 | 1 | C1 1.713, R1 52.63, C2 9.628 | 70.26 / 70.27 | 65.83 / 65.85 | +0.02 / +0.03 | +0.02 / +0.03 |
| inv_2 | A-Y | rise | none | met1 | 129.2 | 92.57 | 16 | 1 | C1 2.4, R1 73.33, C2 12.66 | 62.93 / 62.91 | 44.26 / 44.30 | -0.03 / +0.08 | -0.03 / +0.08 |
| inv_2 | A-Y | fall | none | met1 | 129.2 | 92.57 | 16 | 1 | C1 2.4, R1 73.33, C2 12.66 | 107.68 / 107.71 | 86.21 / 86.26 | +0.03 / +0.06 | +0.03 / +0.06 |
| inv_2 | A-Y | rise | none | met1 | 290.6 | 13.14 | 16 | 1 | C1 4.756, R1 144.5, C2 23.98 | 54.46 / 54.47 | 64.12 / 64.16 | +0.02 / +0.05 | +0.02 / +0.05 |
| inv_2 | A-Y | fall | none | met1 | 290.6 | 13.14 | 16 | 1 | C1 4.756, R1 144.5, C2 23.98 | 121.21 / 121.23 | 158.58 / 158.66 | +0.02 / +0.05 | +0.02 / +0.05 |
| inv_2 | A-Y | rise | none | met1 | 692.5 | 378.5 | 16 | 1 | C1 10.46, R1 317.4, C2 52.34 | 232.35 / 232.30 | 186.12 / 186.18 | -0.02 / +0.04 | -0.02 / +0.04 |
| inv_2 | A-Y | fall | none | met1 | 692.5 | 378.5 | 16 | 1 | C1 10.46, R1 317.4, C2 52.34 | 407.01 / 407.15 | 348.29 / 348.51 | +0.03 / +0.06 | +0.03 / +0.06 |
| inv_2 | A-Y | rise | none | met1 | 1249.2 | 1051 | 16 | 2 | C1 7.329, R1 225.6, C2 34.11, R2 488.3, C3 68.54 | 481.87 / 481.77 | 420.32 / 420.64 | -0.02 / +0.08 | -0.02 / +0.06 |
| inv_2 | A-Y | fall | none | met1 | 1249.2 | 1051 | 16 | 1 | C1 18.33, R1 556.1, C2 91.65 | 873.33 / 873.49 | 659.41 / 659.84 | +0.02 / +0.07 | +0.02 / +0.07 |
| inv_2 | A-Y | rise | none | met4 | 36.5 | 22.64 | 16 | 1 | C1 0.7725, R1 4.728, C2 6.109 | 25.02 / 25.02 | 17.13 / 17.13 | +0.01 / +0.01 | +0.01 / +0.01 |
| inv_2 | A-Y | fall | none | met4 | 36.5 | 22.64 | 16 | 1 | C1 0.7725, R1 4.728, C2 6.109 | 45.88 / 45.89 | 42.19 / 42.20 | +0.03 / +0.03 | +0.03 / +0.03 |
| inv_2 | A-Y | rise | none | met4 | 66.1 | 568.7 | 16 | 1 | C1 1.272, R1 7.705, C2 7.856 | 87.53 / 87.51 | 106.40 / 106.48 | -0.01 / +0.08 | -0.01 / +0.08 |
| inv_2 | A-Y | fall | none | met4 | 66.1 | 568.7 | 16 | 1 | C1 1.272, R1 7.705, C2 7.856 | 236.83 / 236.82 | 143.28 / 143.44 | -0.00 / +0.12 | -0.00 / +0.12 |
| inv_2 | A-Y | rise | none | met4 | 199.3 | 79.09 | 16 | 1 | C1 3.135, R1 18.71, C2 16.1 | 66.36 / 66.36 | 47.94 / 47.97 | +0.00 / +0.06 | +0.00 / +0.06 |
| inv_2 | A-Y | fall | none | met4 | 199.3 | 79.09 | 16 | 1 | C1 3.135, R1 18.71, C2 16.1 | 117.46 / 117.50 | 107.12 / 107.17 | +0.03 / +0.05 | +0.03 / +0.05 |
| inv_2 | A-Y | rise | none | met4 | 315.6 | 880.4 | 16 | 1 | C1 4.642, R1 27.64, C2 23.42 | 210.85 / 210.81 | 211.96 / 212.05 | -0.02 / +0.04 | -0.02 / +0.04 |
| inv_2 | A-Y | fall | none | met4 | 315.6 | 880.4 | 16 | 1 | C1 4.642, R1 27.64, C2 23.42 | 467.08 / 467.13 | 288.00 / 288.37 | +0.01 / +0.13 | +0.01 / +0.13 |
| inv_2 | A-Y | rise | none | met4 | 1210.2 | 149.7 | 16 | 1 | C1 15.99, R1 95.07, C2 79.95 | 211.31 / 211.35 | 207.27 / 207.32 | +0.02 / +0.02 | +0.02 / +0.02 |
| inv_2 | A-Y | fall | none | met4 | 1210.2 | 149.7 | 16 | 1 | C1 15.99, R1 95.07, C2 79.95 | 428.85 / 429.02 | 513.13 / 513.33 | +0.04 / +0.04 | +0.04 / +0.04 |
| inv_2 | A-Y | rise | none | met4 | 2367.7 | 7.211 | 16 | 1 | C1 30.63, R1 182.1, C2 153.1 | 283.18 / 283.27 | 399.07 / 399.30 | +0.03 / +0.06 | +0.03 / +0.06 |
| inv_2 | A-Y | fall | none | met4 | 2367.7 | 7.211 | 16 | 1 | C1 30.63, R1 182.1, C2 153.1 | 673.10 / 673.40 | 984.14 / 984.50 | +0.04 / +0.04 | +0.04 / +0.04 |
| buf_8 | A-X | rise | none | met1 | 42.2 | 13.99 | 16 | 1 | C1 0.9601, R1 29.86, C2 6.728 | 53.99 / 54.00 | 19.21 / 19.23 | +0.01 / +0.07 | +0.01 / +0.07 |
| buf_8 | A-X | fall | none | met1 | 42.2 | 13.99 | 16 | 1 | C1 0.9601, R1 29.86, C2 6.728 | 78.85 / 78.85 | 17.28 / 17.29 | +0.00 / +0.05 | +0.00 / +0.05 |
| buf_8 | A-X | rise | none | met1 | 90.7 | 1234 | 16 | 1 | C1 1.8, R1 55.26, C2 9.998 | 166.72 / 166.73 | 50.55 / 50.60 | +0.01 / +0.11 | +0.01 / +0.11 |
| buf_8 | A-X | fall | none | met1 | 90.7 | 1234 | 16 | 1 | C1 1.8, R1 55.26, C2 9.998 | 434.17 / 434.17 | 48.59 / 48.62 | +0.00 / +0.06 | +0.00 / +0.06 |
| buf_8 | A-X | rise | none | met1 | 126.5 | 41.16 | 16 | 1 | C1 2.359, R1 72.09, C2 12.47 | 71.33 / 71.34 | 28.40 / 28.41 | +0.01 / +0.04 | +0.01 / +0.04 |
| buf_8 | A-X | fall | none | met1 | 126.5 | 41.16 | 16 | 1 | C1 2.359, R1 72.09, C2 12.47 | 96.22 / 96.22 | 21.47 / 21.49 | +0.00 / +0.07 | +0.00 / +0.07 |
| buf_8 | A-X | rise | none | met1 | 347.2 | 225 | 16 | 1 | C1 5.564, R1 169, C2 27.97 | 134.54 / 134.55 | 55.66 / 55.69 | +0.01 / +0.04 | +0.01 / +0.04 |
| buf_8 | A-X | fall | none | met1 | 347.2 | 225 | 16 | 1 | C1 5.564, R1 169, C2 27.97 | 189.00 / 189.01 | 33.77 / 33.78 | +0.00 / +0.04 | +0.00 / +0.04 |
| buf_8 | A-X | rise | none | met1 | 1547.2 | 177.8 | 16 | 2 | C1 9.013, R1 277.5, C2 41.95, R2 600.5, C3 84.27 | 169.96 / 169.92 | 194.97 / 195.13 | -0.02 / +0.08 | -0.43 / -0.12 |
| buf_8 | A-X | fall | none | met1 | 1547.2 | 177.8 | 16 | 2 | C1 9.013, R1 277.5, C2 41.95, R2 600.5, C3 84.27 | 180.11 / 180.05 | 63.98 / 64.07 | -0.03 / +0.14 | -0.17 / -3.30 |
| buf_8 | A-X | rise | none | met1 | 1838.9 | 8.083 | 16 | 2 | C1 10.66, R1 328.2, C2 49.62, R2 710.3, C3 99.67 | 120.70 / 120.61 | 224.16 / 224.46 | -0.07 / +0.14 | -1.58 / -0.49 |
| buf_8 | A-X | fall | none | met1 | 1838.9 | 8.083 | 16 | 2 | C1 10.66, R1 328.2, C2 49.62, R2 710.3, C3 99.67 | 103.10 / 103.01 | 64.97 / 65.14 | -0.09 / +0.26 | -0.01 / -6.31 |
| buf_8 | A-X | rise | none | met4 | 47.3 | 16.26 | 16 | 1 | C1 0.963, R1 5.869, C2 6.738 | 54.91 / 54.91 | 19.16 / 19.17 | +0.01 / +0.06 | +0.01 / +0.06 |
| buf_8 | A-X | fall | none | met4 | 47.3 | 16.26 | 16 | 1 | C1 0.963, R1 5.869, C2 6.738 | 79.83 / 79.83 | 17.26 / 17.27 | +0.00 / +0.08 | +0.00 / +0.08 |
| buf_8 | A-X | rise | none | met4 | 97.6 | 12.79 | 16 | 1 | C1 1.747, R1 10.51, C2 9.771 | 57.86 / 57.87 | 23.89 / 23.91 | +0.02 / +0.06 | +0.02 / +0.06 |
| buf_8 | A-X | fall | none | met4 | 97.6 | 12.79 | 16 | 1 | C1 1.747, R1 10.51, C2 9.771 | 81.83 / 81.83 | 19.47 / 19.49 | +0.00 / +0.08 | +0.00 / +0.08 |
| buf_8 | A-X | rise | none | met4 | 190.6 | 208.8 | 16 | 1 | C1 3.02, R1 18.03, C2 15.55 | 119.61 / 119.63 | 35.42 / 35.44 | +0.01 / +0.07 | +0.01 / +0.07 |
| buf_8 | A-X | fall | none | met4 | 190.6 | 208.8 | 16 | 1 | C1 3.02, R1 18.03, C2 15.55 | 175.03 / 175.04 | 25.35 / 25.37 | +0.00 / +0.08 | +0.00 / +0.08 |
| buf_8 | A-X | rise | none | met4 | 515.7 | 70.52 | 16 | 1 | C1 7.192, R1 42.78, C2 36.05 | 109.16 / 109.18 | 65.15 / 65.18 | +0.02 / +0.04 | +0.02 / +0.04 |
| buf_8 | A-X | fall | none | met4 | 515.7 | 70.52 | 16 | 1 | C1 7.192, R1 42.78, C2 36.05 | 126.38 / 126.38 | 36.10 / 36.13 | +0.00 / +0.07 | +0.00 / +0.07 |
| buf_8 | A-X | rise | none | met4 | 947 | 859 | 16 | 1 | C1 12.66, R1 75.27, C2 63.31 | 226.89 / 226.90 | 114.31 / 114.34 | +0.01 / +0.03 | +0.01 / +0.03 |
| buf_8 | A-X | fall | none | met4 | 947 | 859 | 16 | 1 | C1 12.66, R1 75.27, C2 63.31 | 404.38 / 404.38 | 70.67 / 70.76 | +0.00 / +0.13 | +0.00 / +0.13 |
| buf_8 | A-X | rise | none | met4 | 3714.4 | 293.2 | 16 | 1 | C1 47.66, R1 283.4, C2 238.3 | 335.58 / 335.68 | 412.91 / 413.94 | +0.03 / +0.25 | +0.03 / +0.25 |
| buf_8 | A-X | fall | none | met4 | 3714.4 | 293.2 | 16 | 2 | C1 19.06, R1 115, C2 88.72, R2 248.9, C3 178.2 | 280.85 / 280.80 | 156.52 / 156.63 | -0.01 / +0.07 | -0.16 / -0.08 |
| inv_2 | A-Y | rise | none | met1 | 2745.3 (limit) | 16.97 | 16 | 2 | C1 15.78, R1 485.9, C2 73.45, R2 1051, C3 147.5 | 213.73 / 213.60 | 487.85 / 489.05 | -0.06 / +0.24 | -1.45 / -0.92 |
| inv_2 | A-Y | fall | none | met1 | 2745.3 (limit) | 16.97 | 16 | 1 | C1 39.46, R1 1197, C2 197.3 | 727.44 / 727.90 | 1355.38 / 1361.48 | +0.06 / +0.45 | +0.06 / +0.45 |
| inv_2 | A-Y | rise | none | met1 | 2745.3 (limit) | 1392 | 16 | 2 | C1 15.78, R1 485.9, C2 73.45, R2 1051, C3 147.5 | 740.95 / 740.67 | 695.66 / 696.08 | -0.04 / +0.06 | -0.05 / -0.12 |
| inv_2 | A-Y | fall | none | met1 | 2745.3 (limit) | 1392 | 16 | 1 | C1 39.46, R1 1197, C2 197.3 | 1366.86 / 1366.68 | 1344.85 / 1345.59 | -0.01 / +0.06 | -0.01 / +0.06 |
| inv_2 | A-Y | rise | none | met4 | 3381.9 (limit) | 16.97 | 16 | 1 | C1 43.45, R1 258.4, C2 217.3 | 389.41 / 389.46 | 570.08 / 570.44 | +0.01 / +0.06 | +0.01 / +0.06 |
| inv_2 | A-Y | fall | none | met4 | 3381.9 (limit) | 16.97 | 16 | 1 | C1 43.45, R1 258.4, C2 217.3 | 941.72 / 942.29 | 1401.98 / 1402.65 | +0.06 / +0.05 | +0.06 / +0.05 |
| inv_2 | A-Y | rise | none | met4 | 3381.9 (limit) | 1392 | 16 | 1 | C1 43.45, R1 258.4, C2 217.3 | 900.98 / 900.95 | 727.98 / 728.32 | -0.00 / +0.05 | -0.00 / +0.05 |
| inv_2 | A-Y | fall | none | met4 | 3381.9 (limit) | 1392 | 16 | 1 | C1 43.45, R1 258.4, C2 217.3 | 1584.25 / 1584.76 | 1412.25 / 1412.89 | +0.03 / +0.05 | +0.03 / +0.05 |
| buf_8 | A-X | rise | none | met1 | 4000 (limit) | 16.97 | 32 | 4 | C1 7.624, R1 238.5, C2 36.96, R2 528.9, C3 62.13, R3 769.5, C4 84.57, R4 1079, C5 151.8 | 124.83 / 124.70 | 336.87 / 337.04 | -0.11 / +0.05 | +3.25 / -5.65 |
| buf_8 | A-X | fall | none | met1 | 4000 (limit) | 16.97 | 32 | 3 | C1 12.25, R1 381.2, C2 58.47, R2 826.9, C3 96.99, R3 1261, C4 175.4 | 106.61 / 106.45 | 65.37 / 65.64 | -0.15 / +0.41 | +9.35 / -9.95 |
| buf_8 | A-X | rise | none | met1 | 4000 (limit) | 1274 | 32 | 4 | C1 7.624, R1 238.5, C2 36.96, R2 528.9, C3 62.13, R3 769.5, C4 84.57, R4 1079, C5 151.8 | 251.00 / 250.92 | 339.95 / 340.08 | -0.03 / +0.04 | +1.21 / -5.10 |
| buf_8 | A-X | fall | none | met1 | 4000 (limit) | 1274 | 16 | 3 | C1 12.25, R1 381.2, C2 58.47, R2 826.9, C3 96.99, R3 1261, C4 175.4 | 498.37 / 497.97 | 104.39 / 104.67 | -0.08 / +0.26 | +1.20 / -7.35 |
| buf_8 | A-X | rise | none | met4 | 4000 (limit) | 16.97 | 16 | 1 | C1 51.27, R1 304.9, C2 256.3 | 281.30 / 281.55 | 445.84 / 447.64 | +0.09 / +0.40 | +0.09 / +0.40 |
| buf_8 | A-X | fall | none | met4 | 4000 (limit) | 16.97 | 16 | 2 | C1 20.51, R1 123.7, C2 95.44, R2 267.7, C3 191.7 | 159.88 / 159.83 | 164.89 / 165.04 | -0.03 / +0.09 | -0.42 / -0.13 |
| buf_8 | A-X | rise | none | met4 | 4000 (limit) | 1274 | 16 | 1 | C1 51.27, R1 304.9, C2 256.3 | 400.10 / 400.09 | 441.95 / 442.58 | -0.00 / +0.14 | -0.00 / +0.14 |
| buf_8 | A-X | fall | none | met4 | 4000 (limit) | 1274 | 16 | 2 | C1 20.51, R1 123.7, C2 95.44, R2 267.7, C3 191.7 | 557.27 / 557.21 | 178.37 / 178.49 | -0.01 / +0.07 | -0.06 / -0.14 |

## hd at ss_n40C_1v44

Elements are in fF and ohm from the driver. Delay and transition are given as full line / chosen load in ps, then the chosen load's and the pi's errors in percent. A stage at its driver's length limit is marked.

| Cell | Arc | Edge | Side | Layer | Length (um) | Slew (ps) | N | Order | Elements | Cell delay | Driver transition | Load error (%) | Pi error (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | A-Y | rise | none | met1 | 41.7 | 39.99 | 16 | 1 | C1 0.9305, R1 33.51, C2 6.211 | 45.33 / 45.33 | 26.59 / 26.60 | +0.01 / +0.04 | +0.01 / +0.04 |
| inv_2 | A-Y | fall | none | met1 | 41.7 | 39.99 | 16 | 1 | C1 0.9305, R1 33.51, C2 6.211 | 133.82 / 133.86 | 124.67 / 124.72 | +0.02 / +0.03 | +0.02 / +0.03 |
| inv_2 | A-Y | rise | none | met1 | 81.7 | 271.6 | 16 | 1 | C1 1.613, R1 57.43, C2 8.918 | 157.98 / 157.95 | 70.78 / 70.83 | -0.02 / +0.08 | -0.02 / +0.08 |
| inv_2 | A-Y | fall | none | met1 | 81.7 | 271.6 | 16 | 1 | C1 1.613, R1 57.43, C2 8.918 | 320.00 / 320.03 | 175.95 / 176.01 | +0.01 / +0.03 | +0.01 / +0.03 |
| inv_2 | A-Y | rise | none | met1 | 204.1 | 95.84 | 16 | 1 | C1 3.442, R1 121.4, C2 17.46 | 106.64 / 106.65 | 71.50 / 71.56 | +0.01 / +0.08 | +0.01 / +0.08 |
| inv_2 | A-Y | fall | none | met1 | 204.1 | 95.84 | 16 | 1 | C1 3.442, R1 121.4, C2 17.46 | 322.92 / 322.93 | 333.08 / 333.21 | +0.00 / +0.04 | +0.00 / +0.04 |
| inv_2 | A-Y | rise | none | met1 | 572.6 | 2834 | 16 | 1 | C1 8.681, R1 305.6, C2 43.45 | 1199.33 / 1199.04 | 583.26 / 583.62 | -0.02 / +0.06 | -0.02 / +0.06 |
| inv_2 | A-Y | fall | none | met1 | 572.6 | 2834 | 16 | 1 | C1 8.681, R1 305.6, C2 43.45 | 2451.44 / 2451.63 | 879.93 / 880.60 | +0.01 / +0.08 | +0.01 / +0.08 |
| inv_2 | A-Y | rise | none | met1 | 759.3 | 1464 | 16 | 1 | C1 11.32, R1 398.5, C2 56.63 | 838.72 / 838.63 | 420.31 / 420.79 | -0.01 / +0.12 | -0.01 / +0.12 |
| inv_2 | A-Y | fall | none | met1 | 759.3 | 1464 | 16 | 1 | C1 11.32, R1 398.5, C2 56.63 | 1724.86 / 1724.92 | 1049.88 / 1050.31 | +0.00 / +0.04 | +0.00 / +0.04 |
| inv_2 | A-Y | rise | none | met1 | 1631.1 | 11.94 | 16 | 1 | C1 23.64, R1 832, C2 118.2 | 288.76 / 288.86 | 476.93 / 479.25 | +0.04 / +0.49 | +0.04 / +0.49 |
| inv_2 | A-Y | fall | none | met1 | 1631.1 | 11.94 | 16 | 1 | C1 23.64, R1 832, C2 118.2 | 1554.01 / 1555.22 | 2188.84 / 2190.08 | +0.08 / +0.06 | +0.08 / +0.06 |
| inv_2 | A-Y | rise | none | met4 | 32.2 | 2388 | 16 | 1 | C1 0.6809, R1 4.965, C2 5.37 | 562.56 / 562.39 | 292.02 / 292.44 | -0.03 / +0.14 | -0.03 / +0.14 |
| inv_2 | A-Y | fall | none | met4 | 32.2 | 2388 | 16 | 1 | C1 0.6809, R1 4.965, C2 5.37 | 1472.28 / 1472.19 | 346.17 / 346.52 | -0.01 / +0.10 | -0.01 / +0.10 |
| inv_2 | A-Y | rise | none | met4 | 93.8 | 201.3 | 16 | 1 | C1 1.65, R1 11.82, C2 9.075 | 131.54 / 131.53 | 59.22 / 59.24 | -0.01 / +0.03 | -0.01 / +0.03 |
| inv_2 | A-Y | fall | none | met4 | 93.8 | 201.3 | 16 | 1 | C1 1.65, R1 11.82, C2 9.075 | 276.89 / 276.93 | 178.76 / 178.81 | +0.01 / +0.03 | +0.01 / +0.03 |
| inv_2 | A-Y | rise | none | met4 | 197.7 | 22.57 | 16 | 1 | C1 3.05, R1 21.67, C2 15.56 | 64.62 / 64.64 | 63.36 / 63.38 | +0.02 / +0.03 | +0.02 / +0.03 |
| inv_2 | A-Y | fall | none | met4 | 197.7 | 22.57 | 16 | 1 | C1 3.05, R1 21.67, C2 15.56 | 253.20 / 253.21 | 297.88 / 297.98 | +0.00 / +0.03 | +0.00 / +0.03 |
| inv_2 | A-Y | rise | none | met4 | 312.4 | 578.2 | 16 | 1 | C1 4.527, R1 32.11, C2 22.78 | 345.44 / 345.44 | 164.65 / 164.83 | -0.00 / +0.11 | -0.00 / +0.11 |
| inv_2 | A-Y | fall | none | met4 | 312.4 | 578.2 | 16 | 1 | C1 4.527, R1 32.11, C2 22.78 | 707.64 / 707.73 | 429.42 / 429.59 | +0.01 / +0.04 | +0.01 / +0.04 |
| inv_2 | A-Y | rise | none | met4 | 803.8 | 6.748 | 16 | 1 | C1 10.76, R1 76.25, C2 53.84 | 166.76 / 166.79 | 211.71 / 211.81 | +0.02 / +0.05 | +0.02 / +0.05 |
| inv_2 | A-Y | fall | none | met4 | 803.8 | 6.748 | 16 | 1 | C1 10.76, R1 76.25, C2 53.84 | 754.32 / 754.58 | 993.47 / 993.83 | +0.03 / +0.04 | +0.03 / +0.04 |
| inv_2 | A-Y | rise | none | met4 | 2513.9 | 81.67 | 16 | 1 | C1 32.39, R1 229.5, C2 162 | 499.56 / 499.70 | 635.74 / 636.08 | +0.03 / +0.05 | +0.03 / +0.05 |
| inv_2 | A-Y | fall | none | met4 | 2513.9 | 81.67 | 16 | 1 | C1 32.39, R1 229.5, C2 162 | 2226.42 / 2227.98 | 2963.51 / 2964.94 | +0.07 / +0.05 | +0.07 / +0.05 |
| buf_8 | A-X | rise | none | met1 | 39.3 | 6.288 | 16 | 1 | C1 0.8856, R1 31.92, C2 6.053 | 104.03 / 104.04 | 47.52 / 47.54 | +0.01 / +0.04 | +0.01 / +0.04 |
| buf_8 | A-X | fall | none | met1 | 39.3 | 6.288 | 16 | 1 | C1 0.8856, R1 31.92, C2 6.053 | 202.58 / 202.59 | 35.62 / 35.64 | +0.00 / +0.05 | +0.00 / +0.05 |
| buf_8 | A-X | rise | none | met1 | 102.7 | 940.8 | 16 | 1 | C1 1.943, R1 68.93, C2 10.37 | 479.15 / 479.19 | 73.45 / 73.48 | +0.01 / +0.04 | +0.01 / +0.04 |
| buf_8 | A-X | fall | none | met1 | 102.7 | 940.8 | 16 | 1 | C1 1.943, R1 68.93, C2 10.37 | 814.39 / 814.39 | 41.73 / 41.76 | -0.00 / +0.07 | -0.00 / +0.07 |
| buf_8 | A-X | rise | none | met1 | 281.5 | 240.9 | 16 | 1 | C1 4.552, R1 160.4, C2 22.91 | 278.00 / 278.04 | 125.58 / 125.63 | +0.01 / +0.04 | +0.01 / +0.04 |
| buf_8 | A-X | fall | none | met1 | 281.5 | 240.9 | 16 | 1 | C1 4.552, R1 160.4, C2 22.91 | 374.47 / 374.48 | 53.67 / 53.71 | +0.00 / +0.07 | +0.00 / +0.07 |
| buf_8 | A-X | rise | none | met1 | 566.6 | 3271 | 16 | 1 | C1 8.597, R1 302.6, C2 43.03 | 1136.34 / 1136.40 | 230.63 / 230.77 | +0.01 / +0.06 | +0.01 / +0.06 |
| buf_8 | A-X | fall | none | met1 | 566.6 | 3271 | 16 | 1 | C1 8.597, R1 302.6, C2 43.03 | 2214.54 / 2214.53 | 113.39 / 113.49 | -0.00 / +0.09 | -0.00 / +0.09 |
| buf_8 | A-X | rise | none | met1 | 834.1 | 26.77 | 16 | 1 | C1 12.38, R1 435.7, C2 61.91 | 289.00 / 289.06 | 309.06 / 309.22 | +0.02 / +0.05 | +0.02 / +0.05 |
| buf_8 | A-X | fall | none | met1 | 834.1 | 26.77 | 16 | 1 | C1 12.38, R1 435.7, C2 61.91 | 265.29 / 265.27 | 89.34 / 89.35 | -0.01 / +0.02 | -0.01 / +0.02 |
| buf_8 | A-X | rise | none | met1 | 3343.1 | 78.21 | 16 | 2 | C1 19.13, R1 683.1, C2 89.02, R2 1478, C3 178.8 | 637.53 / 637.29 | 1119.79 / 1120.69 | -0.04 / +0.08 | -0.05 / -0.03 |
| buf_8 | A-X | fall | none | met1 | 3343.1 | 78.21 | 16 | 3 | C1 10.25, R1 369.8, C2 48.9, R2 802.1, C3 81.11, R3 1223, C4 146.7 | 306.39 / 306.06 | 130.71 / 130.85 | -0.11 / +0.11 | +1.16 / -9.91 |
| buf_8 | A-X | rise | none | met4 | 29.7 | 67.95 | 16 | 1 | C1 0.6351, R1 4.636, C2 5.226 | 132.06 / 132.07 | 43.48 / 43.50 | +0.01 / +0.05 | +0.01 / +0.05 |
| buf_8 | A-X | fall | none | met4 | 29.7 | 67.95 | 16 | 1 | C1 0.6351, R1 4.636, C2 5.226 | 236.83 / 236.83 | 34.55 / 34.57 | +0.00 / +0.06 | +0.00 / +0.06 |
| buf_8 | A-X | rise | none | met4 | 55.9 | 3321 | 16 | 1 | C1 1.082, R1 7.82, C2 6.767 | 1021.72 / 1021.76 | 83.24 / 83.32 | +0.00 / +0.09 | +0.00 / +0.09 |
| buf_8 | A-X | fall | none | met4 | 55.9 | 3321 | 16 | 1 | C1 1.082, R1 7.82, C2 6.767 | 2175.39 / 2175.39 | 77.87 / 77.91 | -0.00 / +0.06 | -0.00 / +0.06 |
| buf_8 | A-X | rise | none | met4 | 191.3 | 221.5 | 16 | 1 | C1 2.966, R1 21.08, C2 15.16 | 244.39 / 244.41 | 89.53 / 89.57 | +0.01 / +0.04 | +0.01 / +0.04 |
| buf_8 | A-X | fall | none | met4 | 191.3 | 221.5 | 16 | 1 | C1 2.966, R1 21.08, C2 15.16 | 353.02 / 353.02 | 45.52 / 45.55 | +0.00 / +0.06 | +0.00 / +0.06 |
| buf_8 | A-X | rise | none | met4 | 372.6 | 1142 | 16 | 1 | C1 5.295, R1 37.54, C2 26.58 | 593.45 / 593.49 | 145.87 / 145.93 | +0.01 / +0.04 | +0.01 / +0.04 |
| buf_8 | A-X | fall | none | met4 | 372.6 | 1142 | 16 | 1 | C1 5.295, R1 37.54, C2 26.58 | 966.72 / 966.73 | 59.44 / 59.49 | +0.00 / +0.09 | +0.00 / +0.09 |
| buf_8 | A-X | rise | none | met4 | 1233.9 | 30.45 | 16 | 1 | C1 16.2, R1 114.8, C2 81.03 | 367.70 / 367.76 | 390.65 / 390.77 | +0.02 / +0.03 | +0.02 / +0.03 |
| buf_8 | A-X | fall | none | met4 | 1233.9 | 30.45 | 16 | 1 | C1 16.2, R1 114.8, C2 81.03 | 293.27 / 293.30 | 105.66 / 105.75 | +0.01 / +0.08 | +0.01 / +0.08 |
| buf_8 | A-X | rise | none | met4 | 3781.6 | 14.81 | 16 | 1 | C1 48.42, R1 343.1, C2 242.1 | 848.42 / 848.71 | 1142.83 / 1143.37 | +0.03 / +0.05 | +0.03 / +0.05 |
| buf_8 | A-X | fall | none | met4 | 3781.6 | 14.81 | 16 | 2 | C1 19.37, R1 139.2, C2 90.14, R2 301.3, C3 181 | 356.21 / 356.16 | 250.10 / 250.24 | -0.02 / +0.05 | -0.06 / +0.08 |
| inv_2 | A-Y | rise | none | met1 | 3535.1 (limit) | 21.97 | 16 | 2 | C1 20.21, R1 721.8, C2 94.06, R2 1562, C3 188.9 | 423.24 / 422.91 | 928.74 / 931.00 | -0.08 / +0.24 | -1.23 / -0.86 |
| inv_2 | A-Y | fall | none | met1 | 3535.1 (limit) | 21.97 | 16 | 1 | C1 50.53, R1 1779, C2 252.7 | 3115.81 / 3119.86 | 4733.13 / 4736.50 | +0.13 / +0.07 | +0.13 / +0.07 |
| inv_2 | A-Y | rise | none | met1 | 3535.1 (limit) | 4591 | 16 | 1 | C1 50.53, R1 1779, C2 252.7 | 2713.74 / 2712.95 | 1529.56 / 1530.11 | -0.03 / +0.04 | -0.03 / +0.04 |
| inv_2 | A-Y | fall | none | met1 | 3535.1 (limit) | 4591 | 16 | 1 | C1 50.53, R1 1779, C2 252.7 | 6092.65 / 6093.00 | 4725.87 / 4732.16 | +0.01 / +0.13 | +0.01 / +0.13 |
| inv_2 | A-Y | rise | none | met4 | 4000 (limit) | 21.97 | 16 | 1 | C1 51.19, R1 362.7, C2 255.9 | 704.64 / 704.69 | 1010.62 / 1011.19 | +0.01 / +0.06 | +0.01 / +0.06 |
| inv_2 | A-Y | fall | none | met4 | 4000 (limit) | 21.97 | 16 | 1 | C1 51.19, R1 362.7, C2 255.9 | 3407.09 / 3410.50 | 4684.04 / 4686.83 | +0.10 / +0.06 | +0.10 / +0.06 |
| inv_2 | A-Y | rise | none | met4 | 4000 (limit) | 4591 | 16 | 1 | C1 51.19, R1 362.7, C2 255.9 | 2953.21 / 2952.70 | 1530.67 / 1533.52 | -0.02 / +0.19 | -0.02 / +0.19 |
| inv_2 | A-Y | fall | none | met4 | 4000 (limit) | 4591 | 16 | 1 | C1 51.19, R1 362.7, C2 255.9 | 6386.84 / 6389.33 | 4683.96 / 4687.09 | +0.04 / +0.07 | +0.04 / +0.07 |
| buf_8 | A-X | rise | none | met1 | 4000 (limit) | 21.97 | 16 | 2 | C1 22.84, R1 815.6, C2 106.3, R2 1765, C3 213.5 | 639.75 / 639.61 | 1291.25 / 1293.78 | -0.02 / +0.20 | -0.62 / -0.56 |
| buf_8 | A-X | fall | none | met1 | 4000 (limit) | 21.97 | 32 | 3 | C1 12.23, R1 441.6, C2 58.39, R2 957.8, C3 96.85, R3 1460, C4 175.1 | 272.15 / 272.03 | 130.80 / 130.88 | -0.05 / +0.06 | +3.03 / -10.86 |
| buf_8 | A-X | rise | none | met1 | 4000 (limit) | 3053 | 16 | 2 | C1 22.84, R1 815.6, C2 106.3, R2 1765, C3 213.5 | 1501.99 / 1501.62 | 1289.67 / 1291.12 | -0.02 / +0.11 | -0.37 / -0.46 |
| buf_8 | A-X | fall | none | met1 | 4000 (limit) | 3053 | 16 | 3 | C1 12.23, R1 441.6, C2 58.39, R2 957.8, C3 96.85, R3 1460, C4 175.1 | 2135.45 / 2135.01 | 174.91 / 175.14 | -0.02 / +0.13 | +0.21 / -6.80 |
| buf_8 | A-X | rise | none | met4 | 4000 (limit) | 21.97 | 16 | 1 | C1 51.19, R1 362.7, C2 255.9 | 891.54 / 892.11 | 1208.36 / 1208.88 | +0.06 / +0.04 | +0.06 / +0.04 |
| buf_8 | A-X | fall | none | met4 | 4000 (limit) | 21.97 | 16 | 2 | C1 20.47, R1 147.2, C2 95.28, R2 318.5, C3 191.4 | 363.51 / 363.44 | 261.33 / 261.48 | -0.02 / +0.06 | -0.09 / +0.07 |
| buf_8 | A-X | rise | none | met4 | 4000 (limit) | 3053 | 16 | 1 | C1 51.19, R1 362.7, C2 255.9 | 1750.12 / 1750.35 | 1211.91 / 1212.49 | +0.01 / +0.05 | +0.01 / +0.05 |
| buf_8 | A-X | fall | none | met4 | 4000 (limit) | 3053 | 16 | 2 | C1 20.47, R1 147.2, C2 95.28, R2 318.5, C3 191.4 | 2227.18 / 2227.14 | 275.57 / 275.79 | -0.00 / +0.08 | -0.01 / +0.00 |

## hd at ff_100C_1v95

Elements are in fF and ohm from the driver. Delay and transition are given as full line / chosen load in ps, then the chosen load's and the pi's errors in percent. A stage at its driver's length limit is marked.

| Cell | Arc | Edge | Side | Layer | Length (um) | Slew (ps) | N | Order | Elements | Cell delay | Driver transition | Load error (%) | Pi error (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | A-Y | rise | none | met1 | 28.1 | 758.8 | 16 | 1 | C1 0.6841, R1 18, C2 6.124 | 18.38 / 18.39 | 122.07 / 122.12 | +0.07 / +0.04 | +0.07 / +0.04 |
| inv_2 | A-Y | fall | none | met1 | 28.1 | 758.8 | 16 | 1 | C1 0.6841, R1 18, C2 6.124 | 153.98 / 154.00 | 134.19 / 134.31 | +0.01 / +0.09 | +0.01 / +0.09 |
| inv_2 | A-Y | rise | none | met1 | 77.7 | 40.44 | 16 | 1 | C1 1.61, R1 41.67, C2 9.402 | 32.44 / 32.43 | 25.85 / 25.87 | -0.02 / +0.08 | -0.02 / +0.08 |
| inv_2 | A-Y | fall | none | met1 | 77.7 | 40.44 | 16 | 1 | C1 1.61, R1 41.67, C2 9.402 | 57.20 / 57.21 | 55.46 / 55.47 | +0.01 / +0.01 | +0.01 / +0.01 |
| inv_2 | A-Y | rise | none | met1 | 127 | 112.1 | 16 | 1 | C1 2.399, R1 61.63, C2 12.79 | 53.69 / 53.69 | 49.63 / 49.66 | -0.01 / +0.06 | -0.01 / +0.06 |
| inv_2 | A-Y | fall | none | met1 | 127 | 112.1 | 16 | 1 | C1 2.399, R1 61.63, C2 12.79 | 94.29 / 94.30 | 82.87 / 82.92 | +0.02 / +0.06 | +0.02 / +0.06 |
| inv_2 | A-Y | rise | none | met1 | 300 | 454.2 | 16 | 1 | C1 4.937, R1 126, C2 24.91 | 119.71 / 119.71 | 144.55 / 144.61 | -0.00 / +0.04 | -0.00 / +0.04 |
| inv_2 | A-Y | fall | none | met1 | 300 | 454.2 | 16 | 1 | C1 4.937, R1 126, C2 24.91 | 237.95 / 238.00 | 209.84 / 210.00 | +0.02 / +0.08 | +0.02 / +0.08 |
| inv_2 | A-Y | rise | none | met1 | 760 | 30.02 | 16 | 1 | C1 11.46, R1 292.3, C2 57.37 | 97.98 / 97.99 | 136.88 / 137.05 | +0.01 / +0.12 | +0.01 / +0.12 |
| inv_2 | A-Y | fall | none | met1 | 760 | 30.02 | 16 | 1 | C1 11.46, R1 292.3, C2 57.37 | 231.22 / 231.26 | 323.91 / 324.07 | +0.02 / +0.05 | +0.02 / +0.05 |
| inv_2 | A-Y | rise | none | met1 | 2853.7 | 5.061 | 16 | 2 | C1 16.42, R1 424.6, C2 76.4, R2 918.6, C3 153.4 | 188.75 / 188.66 | 463.51 / 464.68 | -0.05 / +0.25 | -1.53 / -0.81 |
| inv_2 | A-Y | fall | none | met1 | 2853.7 | 5.061 | 16 | 1 | C1 41.04, R1 1046, C2 205.2 | 659.29 / 659.60 | 1202.88 / 1208.34 | +0.05 / +0.45 | +0.05 / +0.45 |
| inv_2 | A-Y | rise | none | met4 | 32.6 | 25.62 | 16 | 1 | C1 0.7072, R1 3.508, C2 6.193 | 22.32 / 22.32 | 16.41 / 16.42 | -0.01 / +0.05 | -0.01 / +0.05 |
| inv_2 | A-Y | fall | none | met4 | 32.6 | 25.62 | 16 | 1 | C1 0.7072, R1 3.508, C2 6.193 | 39.29 / 39.29 | 36.66 / 36.67 | +0.01 / +0.03 | +0.01 / +0.03 |
| inv_2 | A-Y | rise | none | met4 | 54.4 | 56.03 | 16 | 1 | C1 1.096, R1 5.394, C2 7.459 | 31.86 / 31.85 | 26.27 / 26.29 | -0.01 / +0.09 | -0.01 / +0.09 |
| inv_2 | A-Y | fall | none | met4 | 54.4 | 56.03 | 16 | 1 | C1 1.096, R1 5.394, C2 7.459 | 54.46 / 54.46 | 47.06 / 47.08 | +0.01 / +0.05 | +0.01 / +0.05 |
| inv_2 | A-Y | rise | none | met4 | 230.2 | 5.496 | 16 | 1 | C1 3.58, R1 17.27, C2 18.31 | 37.29 / 37.30 | 43.09 / 43.11 | +0.01 / +0.05 | +0.01 / +0.05 |
| inv_2 | A-Y | fall | none | met4 | 230.2 | 5.496 | 16 | 1 | C1 3.58, R1 17.27, C2 18.31 | 83.44 / 83.45 | 104.52 / 104.54 | +0.01 / +0.02 | +0.01 / +0.02 |
| inv_2 | A-Y | rise | none | met4 | 399.1 | 1047 | 16 | 1 | C1 5.756, R1 27.7, C2 28.95 | 152.32 / 152.32 | 252.91 / 253.02 | +0.00 / +0.04 | +0.00 / +0.04 |
| inv_2 | A-Y | fall | none | met4 | 399.1 | 1047 | 16 | 1 | C1 5.756, R1 27.7, C2 28.95 | 373.51 / 373.60 | 329.00 / 329.18 | +0.02 / +0.05 | +0.02 / +0.05 |
| inv_2 | A-Y | rise | none | met4 | 900.5 | 106.8 | 16 | 1 | C1 12.12, R1 58.27, C2 60.64 | 136.68 / 136.67 | 140.40 / 140.46 | -0.00 / +0.04 | -0.00 / +0.04 |
| inv_2 | A-Y | fall | none | met4 | 900.5 | 106.8 | 16 | 1 | C1 12.12, R1 58.27, C2 60.64 | 276.51 / 276.57 | 335.66 / 335.80 | +0.02 / +0.04 | +0.02 / +0.04 |
| inv_2 | A-Y | rise | none | met4 | 1985.2 | 317.3 | 16 | 1 | C1 25.84, R1 124.2, C2 129.2 | 307.69 / 307.71 | 310.70 / 310.80 | +0.01 / +0.03 | +0.01 / +0.03 |
| inv_2 | A-Y | fall | none | met4 | 1985.2 | 317.3 | 16 | 1 | C1 25.84, R1 124.2, C2 129.2 | 601.56 / 601.65 | 713.03 / 713.34 | +0.01 / +0.04 | +0.01 / +0.04 |
| buf_8 | A-X | rise | none | met1 | 20 | 15.47 | 16 | 1 | C1 0.5054, R1 13.34, C2 5.617 | 43.94 / 43.94 | 15.79 / 15.80 | +0.01 / +0.05 | +0.01 / +0.05 |
| buf_8 | A-X | fall | none | met1 | 20 | 15.47 | 16 | 1 | C1 0.5054, R1 13.34, C2 5.617 | 65.29 / 65.29 | 15.54 / 15.54 | +0.00 / +0.03 | +0.00 / +0.03 |
| buf_8 | A-X | rise | none | met1 | 114 | 11.99 | 16 | 1 | C1 2.197, R1 56.53, C2 11.89 | 50.42 / 50.43 | 24.26 / 24.27 | +0.01 / +0.04 | +0.01 / +0.04 |
| buf_8 | A-X | fall | none | met1 | 114 | 11.99 | 16 | 1 | C1 2.197, R1 56.53, C2 11.89 | 70.33 / 70.33 | 20.02 / 20.03 | +0.00 / +0.06 | +0.00 / +0.06 |
| buf_8 | A-X | rise | none | met1 | 141 | 170.8 | 16 | 1 | C1 2.613, R1 67.05, C2 13.76 | 83.02 / 83.03 | 30.83 / 30.85 | +0.01 / +0.05 | +0.01 / +0.05 |
| buf_8 | A-X | fall | none | met1 | 141 | 170.8 | 16 | 1 | C1 2.613, R1 67.05, C2 13.76 | 119.28 / 119.28 | 25.07 / 25.08 | +0.00 / +0.06 | +0.00 / +0.06 |
| buf_8 | A-X | rise | none | met1 | 414.6 | 658.2 | 16 | 1 | C1 6.571, R1 167.6, C2 32.99 | 118.32 / 118.33 | 66.96 / 66.98 | +0.01 / +0.04 | +0.01 / +0.04 |
| buf_8 | A-X | fall | none | met1 | 414.6 | 658.2 | 16 | 1 | C1 6.571, R1 167.6, C2 32.99 | 218.77 / 218.77 | 50.06 / 50.08 | -0.00 / +0.05 | -0.00 / +0.05 |
| buf_8 | A-X | rise | none | met1 | 1246.7 | 534 | 16 | 2 | C1 7.335, R1 189.7, C2 34.14, R2 410.5, C3 68.6 | 150.57 / 150.56 | 140.72 / 140.83 | -0.01 / +0.07 | -0.13 / +0.08 |
| buf_8 | A-X | fall | none | met1 | 1246.7 | 534 | 16 | 1 | C1 18.34, R1 467.6, C2 91.73 | 215.98 / 215.89 | 71.70 / 71.31 | -0.05 / -0.53 | -0.05 / -0.53 |
| buf_8 | A-X | rise | none | met1 | 3213.7 | 48.89 | 32 | 2 | C1 18.45, R1 477.2, C2 85.87, R2 1032, C3 172.4 | 119.18 / 119.29 | 263.55 / 263.79 | +0.09 / +0.09 | -2.37 / -2.76 |
| buf_8 | A-X | fall | none | met1 | 3213.7 | 48.89 | 32 | 3 | C1 9.884, R1 258.3, C2 47.17, R2 560.3, C3 78.24, R3 854.2, C4 141.5 | 101.72 / 101.67 | 62.91 / 63.00 | -0.05 / +0.15 | +4.10 / -15.00 |
| buf_8 | A-X | rise | none | met4 | 42.1 | 18.96 | 16 | 1 | C1 0.8823, R1 4.361, C2 6.739 | 46.53 / 46.54 | 17.31 / 17.32 | +0.01 / +0.06 | +0.01 / +0.06 |
| buf_8 | A-X | fall | none | met4 | 42.1 | 18.96 | 16 | 1 | C1 0.8823, R1 4.361, C2 6.739 | 67.48 / 67.48 | 16.42 / 16.43 | -0.00 / +0.04 | -0.00 / +0.04 |
| buf_8 | A-X | rise | none | met4 | 99.9 | 96.68 | 16 | 1 | C1 1.805, R1 8.791, C2 10.2 | 69.95 / 69.96 | 23.79 / 23.80 | +0.01 / +0.03 | +0.01 / +0.03 |
| buf_8 | A-X | fall | none | met4 | 99.9 | 96.68 | 16 | 1 | C1 1.805, R1 8.791, C2 10.2 | 95.70 / 95.70 | 19.31 / 19.32 | +0.00 / +0.05 | +0.00 / +0.05 |
| buf_8 | A-X | rise | none | met4 | 194.3 | 62.48 | 16 | 1 | C1 3.107, R1 15.01, C2 16.06 | 69.48 / 69.49 | 29.83 / 29.84 | +0.01 / +0.03 | +0.01 / +0.03 |
| buf_8 | A-X | fall | none | met4 | 194.3 | 62.48 | 16 | 1 | C1 3.107, R1 15.01, C2 16.06 | 89.00 / 89.01 | 22.47 / 22.48 | +0.01 / +0.07 | +0.01 / +0.07 |
| buf_8 | A-X | rise | none | met4 | 518.9 | 12.61 | 16 | 1 | C1 7.282, R1 35.03, C2 36.52 | 75.83 / 75.83 | 56.79 / 56.81 | +0.00 / +0.03 | +0.00 / +0.03 |
| buf_8 | A-X | fall | none | met4 | 518.9 | 12.61 | 16 | 1 | C1 7.282, R1 35.03, C2 36.52 | 86.40 / 86.40 | 33.38 / 33.41 | +0.01 / +0.09 | +0.01 / +0.09 |
| buf_8 | A-X | rise | none | met4 | 1401.6 | 805.4 | 16 | 1 | C1 18.46, R1 88.75, C2 92.32 | 175.65 / 175.66 | 141.88 / 141.93 | +0.00 / +0.04 | +0.00 / +0.04 |
| buf_8 | A-X | fall | none | met4 | 1401.6 | 805.4 | 16 | 1 | C1 18.46, R1 88.75, C2 92.32 | 275.34 / 275.35 | 81.57 / 81.65 | +0.00 / +0.09 | +0.00 / +0.09 |
| buf_8 | A-X | rise | none | met4 | 1820.7 | 503.9 | 16 | 1 | C1 23.76, R1 114.2, C2 118.8 | 195.19 / 195.19 | 174.91 / 175.00 | -0.00 / +0.05 | -0.00 / +0.05 |
| buf_8 | A-X | fall | none | met4 | 1820.7 | 503.9 | 16 | 1 | C1 23.76, R1 114.2, C2 118.8 | 236.32 / 236.31 | 87.53 / 87.59 | -0.00 / +0.06 | -0.00 / +0.06 |
| inv_2 | A-Y | rise | none | met1 | 3088.5 (limit) | 16.97 | 16 | 2 | C1 17.74, R1 458.9, C2 82.57, R2 992.8, C3 165.8 | 194.49 / 194.37 | 492.32 / 493.94 | -0.06 / +0.33 | -2.43 / -1.04 |
| inv_2 | A-Y | fall | none | met1 | 3088.5 (limit) | 16.97 | 16 | 1 | C1 44.36, R1 1131, C2 221.8 | 701.11 / 701.50 | 1302.38 / 1309.12 | +0.06 / +0.52 | +0.06 / +0.52 |
| inv_2 | A-Y | rise | none | met1 | 3088.5 (limit) | 1274 | 16 | 2 | C1 17.74, R1 458.9, C2 82.57, R2 992.8, C3 165.8 | 587.90 / 587.79 | 707.55 / 708.01 | -0.02 / +0.06 | -0.05 / -0.11 |
| inv_2 | A-Y | fall | none | met1 | 3088.5 (limit) | 1274 | 16 | 1 | C1 44.36, R1 1131, C2 221.8 | 1119.02 / 1117.99 | 1322.85 / 1323.96 | -0.09 / +0.08 | -0.09 / +0.08 |
| inv_2 | A-Y | rise | none | met4 | 3794 (limit) | 16.97 | 16 | 1 | C1 48.72, R1 234.2, C2 243.6 | 374.97 / 375.03 | 569.91 / 570.22 | +0.02 / +0.06 | +0.02 / +0.06 |
| inv_2 | A-Y | fall | none | met4 | 3794 (limit) | 16.97 | 16 | 1 | C1 48.72, R1 234.2, C2 243.6 | 923.26 / 923.40 | 1351.25 / 1351.62 | +0.02 / +0.03 | +0.02 / +0.03 |
| inv_2 | A-Y | rise | none | met4 | 3794 (limit) | 1274 | 16 | 1 | C1 48.72, R1 234.2, C2 243.6 | 748.11 / 748.14 | 740.20 / 740.61 | +0.00 / +0.06 | +0.00 / +0.06 |
| inv_2 | A-Y | fall | none | met4 | 3794 (limit) | 1274 | 16 | 1 | C1 48.72, R1 234.2, C2 243.6 | 1334.17 / 1334.35 | 1387.35 / 1387.91 | +0.01 / +0.04 | +0.01 / +0.04 |
| buf_8 | A-X | rise | none | met1 | 4000 (limit) | 16.97 | 32 | 4 | C1 7.631, R1 200.5, C2 36.99, R2 444.7, C3 62.19, R3 647, C4 84.65, R4 907.4, C5 151.9 | 109.87 / 109.77 | 279.55 / 279.70 | -0.09 / +0.05 | +2.31 / -6.48 |
| buf_8 | A-X | fall | none | met1 | 4000 (limit) | 16.97 | 32 | 3 | C1 12.26, R1 320.5, C2 58.52, R2 695.2, C3 97.08, R3 1060, C4 175.5 | 92.23 / 92.12 | 62.86 / 63.12 | -0.12 / +0.41 | +8.43 / -13.32 |
| buf_8 | A-X | rise | none | met1 | 4000 (limit) | 1274 | 32 | 3 | C1 12.26, R1 320.5, C2 58.52, R2 695.2, C3 97.08, R3 1060, C4 175.5 | 165.94 / 165.88 | 295.35 / 295.47 | -0.04 / +0.04 | +0.68 / -5.39 |
| buf_8 | A-X | fall | none | met1 | 4000 (limit) | 1274 | 16 | 3 | C1 12.26, R1 320.5, C2 58.52, R2 695.2, C3 97.08, R3 1060, C4 175.5 | 329.42 / 329.10 | 104.73 / 105.02 | -0.10 / +0.28 | +1.28 / -7.27 |
| buf_8 | A-X | rise | none | met4 | 4000 (limit) | 16.97 | 16 | 1 | C1 51.32, R1 246.7, C2 256.6 | 248.59 / 248.65 | 379.81 / 381.04 | +0.02 / +0.32 | +0.02 / +0.32 |
| buf_8 | A-X | fall | none | met4 | 4000 (limit) | 16.97 | 16 | 2 | C1 20.53, R1 100.1, C2 95.54, R2 216.7, C3 191.9 | 140.16 / 140.12 | 151.15 / 151.26 | -0.03 / +0.07 | -0.36 / -0.00 |
| buf_8 | A-X | rise | none | met4 | 4000 (limit) | 1274 | 16 | 1 | C1 51.32, R1 246.7, C2 256.6 | 294.11 / 294.08 | 379.83 / 380.18 | -0.01 / +0.09 | -0.01 / +0.09 |
| buf_8 | A-X | fall | none | met4 | 4000 (limit) | 1274 | 16 | 2 | C1 20.53, R1 100.1, C2 95.54, R2 216.7, C3 191.9 | 385.26 / 385.22 | 169.03 / 169.16 | -0.01 / +0.08 | -0.05 / -0.00 |

## hdll at tt_025C_1v80

Elements are in fF and ohm from the driver. Delay and transition are given as full line / chosen load in ps, then the chosen load's and the pi's errors in percent. A stage at its driver's length limit is marked.

| Cell | Arc | Edge | Side | Layer | Length (um) | Slew (ps) | N | Order | Elements | Cell delay | Driver transition | Load error (%) | Pi error (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | A-Y | rise | none | met1 | 24.6 | 9.777 | 16 | 1 | C1 0.6096, R1 19.13, C2 5.987 | 20.59 / 20.58 | 23.10 / 23.10 | -0.01 / +0.02 | -0.01 / +0.02 |
| inv_2 | A-Y | fall | none | met1 | 24.6 | 9.777 | 16 | 1 | C1 0.6096, R1 19.13, C2 5.987 | 37.07 / 37.09 | 50.95 / 50.97 | +0.03 / +0.03 | +0.03 / +0.03 |
| inv_2 | A-Y | rise | none | met1 | 57.9 | 42.83 | 16 | 1 | C1 1.269, R1 39.33, C2 8.149 | 34.70 / 34.71 | 32.10 / 32.12 | +0.01 / +0.06 | +0.01 / +0.06 |
| inv_2 | A-Y | fall | none | met1 | 57.9 | 42.83 | 16 | 1 | C1 1.269, R1 39.33, C2 8.149 | 57.46 / 57.47 | 69.37 / 69.40 | +0.02 / +0.05 | +0.02 / +0.05 |
| inv_2 | A-Y | rise | none | met1 | 186.3 | 268.5 | 16 | 1 | C1 3.3, R1 100.5, C2 17 | 109.67 / 109.67 | 104.11 / 104.20 | +0.01 / +0.08 | +0.01 / +0.08 |
| inv_2 | A-Y | fall | none | met1 | 186.3 | 268.5 | 16 | 1 | C1 3.3, R1 100.5, C2 17 | 174.28 / 174.30 | 154.53 / 154.67 | +0.01 / +0.09 | +0.01 / +0.09 |
| inv_2 | A-Y | rise | none | met1 | 242.3 | 14.31 | 16 | 1 | C1 4.118, R1 125.2, C2 20.93 | 51.86 / 51.87 | 79.28 / 79.31 | +0.03 / +0.05 | +0.03 / +0.05 |
| inv_2 | A-Y | fall | none | met1 | 242.3 | 14.31 | 16 | 1 | C1 4.118, R1 125.2, C2 20.93 | 100.63 / 100.65 | 172.14 / 172.21 | +0.02 / +0.04 | +0.02 / +0.04 |
| inv_2 | A-Y | rise | none | met1 | 678.8 | 144.7 | 16 | 1 | C1 10.33, R1 313.5, C2 51.71 | 143.46 / 143.48 | 193.25 / 193.36 | +0.01 / +0.06 | +0.01 / +0.06 |
| inv_2 | A-Y | fall | none | met1 | 678.8 | 144.7 | 16 | 1 | C1 10.33, R1 313.5, C2 51.71 | 263.66 / 263.78 | 421.06 / 421.33 | +0.04 / +0.06 | +0.04 / +0.06 |
| inv_2 | A-Y | rise | none | met1 | 1661.2 | 635.1 | 16 | 1 | C1 24.21, R1 734.7, C2 121.1 | 382.02 / 381.87 | 477.89 / 478.06 | -0.04 / +0.04 | -0.04 / +0.04 |
| inv_2 | A-Y | fall | none | met1 | 1661.2 | 635.1 | 16 | 1 | C1 24.21, R1 734.7, C2 121.1 | 672.24 / 672.25 | 995.97 / 996.87 | +0.00 / +0.09 | +0.00 / +0.09 |
| inv_2 | A-Y | rise | none | met4 | 34.9 | 1118 | 16 | 1 | C1 0.7524, R1 4.613, C2 6.408 | 101.38 / 101.39 | 167.23 / 167.36 | +0.01 / +0.07 | +0.01 / +0.07 |
| inv_2 | A-Y | fall | none | met4 | 34.9 | 1118 | 16 | 1 | C1 0.7524, R1 4.613, C2 6.408 | 261.97 / 261.93 | 217.20 / 217.30 | -0.01 / +0.05 | -0.01 / +0.05 |
| inv_2 | A-Y | rise | none | met4 | 47.5 | 562.9 | 16 | 1 | C1 0.9805, R1 5.985, C2 7.136 | 92.70 / 92.70 | 112.34 / 112.40 | +0.00 / +0.05 | +0.00 / +0.05 |
| inv_2 | A-Y | fall | none | met4 | 47.5 | 562.9 | 16 | 1 | C1 0.9805, R1 5.985, C2 7.136 | 188.32 / 188.31 | 149.77 / 149.83 | -0.01 / +0.04 | -0.01 / +0.04 |
| inv_2 | A-Y | rise | none | met4 | 159.3 | 5.865 | 16 | 1 | C1 2.647, R1 15.85, C2 13.95 | 36.71 / 36.72 | 53.05 / 53.08 | +0.02 / +0.04 | +0.02 / +0.04 |
| inv_2 | A-Y | fall | none | met4 | 159.3 | 5.865 | 16 | 1 | C1 2.647, R1 15.85, C2 13.95 | 70.62 / 70.65 | 115.77 / 115.83 | +0.04 / +0.06 | +0.04 / +0.06 |
| inv_2 | A-Y | rise | none | met4 | 239.3 | 118 | 16 | 1 | C1 3.71, R1 22.13, C2 18.96 | 79.77 / 79.77 | 76.53 / 76.56 | +0.01 / +0.04 | +0.01 / +0.04 |
| inv_2 | A-Y | fall | none | met4 | 239.3 | 118 | 16 | 1 | C1 3.71, R1 22.13, C2 18.96 | 129.72 / 129.75 | 155.20 / 155.28 | +0.03 / +0.05 | +0.03 / +0.05 |
| inv_2 | A-Y | rise | none | met4 | 930 | 19.66 | 16 | 1 | C1 12.51, R1 74.38, C2 62.57 | 137.46 / 137.49 | 229.80 / 229.87 | +0.02 / +0.03 | +0.02 / +0.03 |
| inv_2 | A-Y | fall | none | met4 | 930 | 19.66 | 16 | 1 | C1 12.51, R1 74.38, C2 62.57 | 272.64 / 272.79 | 497.35 / 497.67 | +0.06 / +0.06 | +0.06 / +0.06 |
| inv_2 | A-Y | rise | none | met4 | 2363.9 | 68.83 | 16 | 1 | C1 30.64, R1 182.2, C2 153.2 | 320.61 / 320.65 | 564.41 / 564.69 | +0.01 / +0.05 | +0.01 / +0.05 |
| inv_2 | A-Y | fall | none | met4 | 2363.9 | 68.83 | 16 | 1 | C1 30.64, R1 182.2, C2 153.2 | 646.17 / 646.44 | 1217.86 / 1218.62 | +0.04 / +0.06 | +0.04 / +0.06 |
| buf_8 | A-X | rise | none | met1 | 22.6 | 168.4 | 16 | 1 | C1 0.5651, R1 17.75, C2 5.862 | 97.66 / 97.66 | 25.25 / 25.26 | +0.00 / +0.05 | +0.00 / +0.05 |
| buf_8 | A-X | fall | none | met1 | 22.6 | 168.4 | 16 | 1 | C1 0.5651, R1 17.75, C2 5.862 | 134.23 / 134.24 | 22.19 / 22.20 | +0.00 / +0.07 | +0.00 / +0.07 |
| buf_8 | A-X | rise | none | met1 | 97.8 | 56.68 | 16 | 1 | C1 1.947, R1 59.8, C2 10.85 | 74.69 / 74.70 | 33.44 / 33.46 | +0.01 / +0.05 | +0.01 / +0.05 |
| buf_8 | A-X | fall | none | met1 | 97.8 | 56.68 | 16 | 1 | C1 1.947, R1 59.8, C2 10.85 | 100.59 / 100.59 | 27.58 / 27.60 | +0.00 / +0.08 | +0.00 / +0.08 |
| buf_8 | A-X | rise | none | met1 | 169.5 | 5.186 | 16 | 1 | C1 3.051, R1 93.03, C2 15.82 | 65.68 / 65.68 | 43.30 / 43.32 | +0.01 / +0.04 | +0.01 / +0.04 |
| buf_8 | A-X | fall | none | met1 | 169.5 | 5.186 | 16 | 1 | C1 3.051, R1 93.03, C2 15.82 | 88.22 / 88.22 | 32.47 / 32.49 | +0.00 / +0.07 | +0.00 / +0.07 |
| buf_8 | A-X | rise | none | met1 | 385.9 | 782.4 | 16 | 1 | C1 6.176, R1 187.5, C2 31.04 | 202.89 / 202.89 | 84.07 / 84.09 | +0.00 / +0.02 | +0.00 / +0.02 |
| buf_8 | A-X | fall | none | met1 | 385.9 | 782.4 | 16 | 1 | C1 6.176, R1 187.5, C2 31.04 | 320.79 / 320.80 | 61.81 / 61.85 | +0.00 / +0.07 | +0.00 / +0.07 |
| buf_8 | A-X | rise | none | met1 | 1148.1 | 19.17 | 16 | 2 | C1 6.783, R1 208.8, C2 31.57, R2 452, C3 63.45 | 112.22 / 112.20 | 190.24 / 190.35 | -0.02 / +0.05 | -0.10 / +0.22 |
| buf_8 | A-X | fall | none | met1 | 1148.1 | 19.17 | 16 | 1 | C1 16.96, R1 514.8, C2 84.84 | 112.18 / 111.91 | 84.05 / 83.53 | -0.24 / -0.62 | -0.24 / -0.62 |
| buf_8 | A-X | rise | none | met1 | 3266.7 | 568.2 | 16 | 3 | C1 10.05, R1 312.6, C2 47.95, R2 678.1, C3 79.54, R3 1034, C4 143.8 | 221.44 / 221.15 | 387.12 / 387.76 | -0.13 / +0.17 | +0.05 / -2.19 |
| buf_8 | A-X | fall | none | met1 | 3266.7 | 568.2 | 16 | 3 | C1 10.05, R1 312.6, C2 47.95, R2 678.1, C3 79.54, R3 1034, C4 143.8 | 287.73 / 287.45 | 104.75 / 105.09 | -0.10 / +0.33 | +1.59 / -10.98 |
| buf_8 | A-X | rise | none | met4 | 34.3 | 120.3 | 16 | 1 | C1 0.7411, R1 4.545, C2 6.373 | 86.99 / 87.00 | 24.84 / 24.85 | +0.00 / +0.06 | +0.00 / +0.06 |
| buf_8 | A-X | fall | none | met4 | 34.3 | 120.3 | 16 | 1 | C1 0.7411, R1 4.545, C2 6.373 | 117.89 / 117.89 | 22.72 / 22.74 | +0.00 / +0.08 | +0.00 / +0.08 |
| buf_8 | A-X | rise | none | met4 | 54.4 | 61.19 | 16 | 1 | C1 1.099, R1 6.694, C2 7.54 | 71.94 / 71.95 | 26.70 / 26.72 | +0.01 / +0.06 | +0.01 / +0.06 |
| buf_8 | A-X | fall | none | met4 | 54.4 | 61.19 | 16 | 1 | C1 1.099, R1 6.694, C2 7.54 | 98.67 / 98.67 | 24.02 / 24.03 | +0.00 / +0.06 | +0.00 / +0.06 |
| buf_8 | A-X | rise | none | met4 | 252.4 | 18.24 | 16 | 1 | C1 3.881, R1 23.14, C2 19.78 | 74.42 / 74.43 | 50.10 / 50.11 | +0.01 / +0.03 | +0.01 / +0.03 |
| buf_8 | A-X | fall | none | met4 | 252.4 | 18.24 | 16 | 1 | C1 3.881, R1 23.14, C2 19.78 | 96.03 / 96.04 | 35.76 / 35.79 | +0.01 / +0.09 | +0.01 / +0.09 |
| buf_8 | A-X | rise | none | met4 | 445 | 701 | 16 | 1 | C1 6.354, R1 37.81, C2 31.92 | 199.67 / 199.69 | 81.72 / 81.77 | +0.01 / +0.06 | +0.01 / +0.06 |
| buf_8 | A-X | fall | none | met4 | 445 | 701 | 16 | 1 | C1 6.354, R1 37.81, C2 31.92 | 306.32 / 306.33 | 59.34 / 59.42 | +0.00 / +0.12 | +0.00 / +0.12 |
| buf_8 | A-X | rise | none | met4 | 711.3 | 559.7 | 16 | 1 | C1 9.736, R1 57.91, C2 48.75 | 202.99 / 203.00 | 110.85 / 110.90 | +0.01 / +0.05 | +0.01 / +0.05 |
| buf_8 | A-X | fall | none | met4 | 711.3 | 559.7 | 16 | 1 | C1 9.736, R1 57.91, C2 48.75 | 284.52 / 284.53 | 69.00 / 69.06 | +0.00 / +0.08 | +0.00 / +0.08 |
| buf_8 | A-X | rise | none | met4 | 2542.3 | 7.322 | 16 | 1 | C1 32.9, R1 195.6, C2 164.5 | 199.80 / 199.85 | 351.51 / 351.90 | +0.03 / +0.11 | +0.03 / +0.11 |
| buf_8 | A-X | fall | none | met4 | 2542.3 | 7.322 | 16 | 1 | C1 32.9, R1 195.6, C2 164.5 | 153.53 / 153.48 | 163.51 / 163.71 | -0.03 / +0.12 | -0.03 / +0.12 |
| inv_2 | A-Y | rise | none | met1 | 2236.5 (limit) | 16.97 | 16 | 2 | C1 12.93, R1 398.2, C2 60.2, R2 861.7, C3 120.9 | 222.58 / 222.51 | 593.05 / 593.55 | -0.04 / +0.08 | -0.16 / -0.01 |
| inv_2 | A-Y | fall | none | met1 | 2236.5 (limit) | 16.97 | 16 | 1 | C1 32.34, R1 981.3, C2 161.7 | 568.66 / 569.00 | 1369.23 / 1373.04 | +0.06 / +0.28 | +0.06 / +0.28 |
| inv_2 | A-Y | rise | none | met1 | 2236.5 (limit) | 1274 | 16 | 2 | C1 12.93, R1 398.2, C2 60.2, R2 861.7, C3 120.9 | 611.35 / 611.19 | 711.64 / 711.87 | -0.03 / +0.03 | -0.04 / -0.12 |
| inv_2 | A-Y | fall | none | met1 | 2236.5 (limit) | 1274 | 16 | 1 | C1 32.34, R1 981.3, C2 161.7 | 1017.25 / 1017.17 | 1348.94 / 1349.98 | -0.01 / +0.08 | -0.01 / +0.08 |
| inv_2 | A-Y | rise | none | met4 | 2730.7 (limit) | 16.97 | 16 | 1 | C1 35.28, R1 209.8, C2 176.4 | 346.11 / 346.15 | 651.19 / 651.54 | +0.01 / +0.05 | +0.01 / +0.05 |
| inv_2 | A-Y | fall | none | met4 | 2730.7 (limit) | 16.97 | 16 | 1 | C1 35.28, R1 209.8, C2 176.4 | 716.70 / 717.05 | 1404.51 / 1405.16 | +0.05 / +0.05 | +0.05 / +0.05 |
| inv_2 | A-Y | rise | none | met4 | 2730.7 (limit) | 1274 | 16 | 1 | C1 35.28, R1 209.8, C2 176.4 | 721.83 / 721.75 | 751.24 / 751.57 | -0.01 / +0.04 | -0.01 / +0.04 |
| inv_2 | A-Y | fall | none | met4 | 2730.7 (limit) | 1274 | 16 | 1 | C1 35.28, R1 209.8, C2 176.4 | 1167.07 / 1167.20 | 1407.23 / 1407.82 | +0.01 / +0.04 | +0.01 / +0.04 |
| buf_8 | A-X | rise | none | met1 | 4000 (limit) | 16.97 | 32 | 4 | C1 7.633, R1 238.8, C2 37, R2 529.5, C3 62.2, R3 770.4, C4 84.67, R4 1081, C5 152 | 118.10 / 117.97 | 406.15 / 406.34 | -0.11 / +0.05 | +5.82 / -6.88 |
| buf_8 | A-X | fall | none | met1 | 4000 (limit) | 16.97 | 32 | 4 | C1 7.633, R1 238.8, C2 37, R2 529.5, C3 62.2, R3 770.4, C4 84.67, R4 1081, C5 152 | 111.70 / 111.58 | 94.43 / 94.57 | -0.10 / +0.14 | +9.07 / -10.76 |
| buf_8 | A-X | rise | none | met1 | 4000 (limit) | 1274 | 16 | 4 | C1 7.633, R1 238.8, C2 37, R2 529.5, C3 62.2, R3 770.4, C4 84.67, R4 1081, C5 152 | 277.85 / 277.44 | 409.06 / 410.01 | -0.15 / +0.23 | +1.76 / -6.25 |
| buf_8 | A-X | fall | none | met1 | 4000 (limit) | 1274 | 16 | 3 | C1 12.27, R1 381.6, C2 58.54, R2 827.8, C3 97.11, R3 1262, C4 175.6 | 435.80 / 435.38 | 127.01 / 127.44 | -0.09 / +0.34 | +1.57 / -8.51 |
| buf_8 | A-X | rise | none | met4 | 4000 (limit) | 16.97 | 16 | 1 | C1 51.34, R1 305.3, C2 256.7 | 263.88 / 264.02 | 555.64 / 558.09 | +0.05 / +0.44 | +0.05 / +0.44 |
| buf_8 | A-X | fall | none | met4 | 4000 (limit) | 16.97 | 16 | 2 | C1 20.53, R1 123.9, C2 95.56, R2 268.1, C3 191.9 | 170.59 / 170.53 | 235.38 / 235.58 | -0.03 / +0.08 | -0.33 / -0.04 |
| buf_8 | A-X | rise | none | met4 | 4000 (limit) | 1274 | 16 | 1 | C1 51.34, R1 305.3, C2 256.7 | 417.50 / 417.55 | 551.14 / 552.15 | +0.01 / +0.18 | +0.01 / +0.18 |
| buf_8 | A-X | fall | none | met4 | 4000 (limit) | 1274 | 16 | 2 | C1 20.53, R1 123.9, C2 95.56, R2 268.1, C3 191.9 | 497.04 / 496.98 | 244.95 / 245.14 | -0.01 / +0.08 | -0.08 / -0.11 |

## hdll at ss_n40C_1v44

Elements are in fF and ohm from the driver. Delay and transition are given as full line / chosen load in ps, then the chosen load's and the pi's errors in percent. A stage at its driver's length limit is marked.

| Cell | Arc | Edge | Side | Layer | Length (um) | Slew (ps) | N | Order | Elements | Cell delay | Driver transition | Load error (%) | Pi error (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | A-Y | rise | none | met1 | 27.7 | 270.5 | 16 | 1 | C1 0.6654, R1 24.14, C2 5.609 | 123.14 / 123.14 | 64.11 / 64.16 | +0.00 / +0.08 | +0.00 / +0.08 |
| inv_2 | A-Y | fall | none | met1 | 27.7 | 270.5 | 16 | 1 | C1 0.6654, R1 24.14, C2 5.609 | 207.88 / 207.90 | 122.33 / 122.40 | +0.01 / +0.06 | +0.01 / +0.06 |
| inv_2 | A-Y | rise | none | met1 | 87.4 | 68.92 | 16 | 1 | C1 1.732, R1 61.65, C2 9.602 | 66.45 / 66.46 | 58.81 / 58.82 | +0.02 / +0.03 | +0.02 / +0.03 |
| inv_2 | A-Y | fall | none | met1 | 87.4 | 68.92 | 16 | 1 | C1 1.732, R1 61.65, C2 9.602 | 162.63 / 162.65 | 205.13 / 205.24 | +0.02 / +0.05 | +0.02 / +0.05 |
| inv_2 | A-Y | rise | none | met1 | 112.5 | 543.6 | 16 | 1 | C1 2.126, R1 75.42, C2 11.33 | 239.12 / 239.13 | 134.38 / 134.52 | +0.00 / +0.11 | +0.00 / +0.11 |
| inv_2 | A-Y | fall | none | met1 | 112.5 | 543.6 | 16 | 1 | C1 2.126, R1 75.42, C2 11.33 | 402.50 / 402.54 | 243.80 / 243.98 | +0.01 / +0.08 | +0.01 / +0.08 |
| inv_2 | A-Y | rise | none | met1 | 373.2 | 2362 | 16 | 1 | C1 5.906, R1 208, C2 29.65 | 856.20 / 856.04 | 500.15 / 500.39 | -0.02 / +0.05 | -0.02 / +0.05 |
| inv_2 | A-Y | fall | none | met1 | 373.2 | 2362 | 16 | 1 | C1 5.906, R1 208, C2 29.65 | 1458.67 / 1458.55 | 706.39 / 706.67 | -0.01 / +0.04 | -0.01 / +0.04 |
| inv_2 | A-Y | rise | none | met1 | 1022 | 16.86 | 16 | 1 | C1 15.09, R1 531, C2 75.45 | 231.17 / 231.26 | 443.75 / 444.06 | +0.04 / +0.07 | +0.04 / +0.07 |
| inv_2 | A-Y | fall | none | met1 | 1022 | 16.86 | 16 | 1 | C1 15.09, R1 531, C2 75.45 | 846.36 / 846.74 | 1521.36 / 1522.26 | +0.05 / +0.06 | +0.05 / +0.06 |
| inv_2 | A-Y | rise | none | met1 | 2713.4 | 5.881 | 16 | 1 | C1 38.98, R1 1372, C2 194.9 | 441.66 / 441.38 | 1121.53 / 1124.41 | -0.06 / +0.26 | -0.06 / +0.26 |
| inv_2 | A-Y | fall | none | met1 | 2713.4 | 5.881 | 16 | 1 | C1 38.98, R1 1372, C2 194.9 | 2006.00 / 2007.22 | 3964.05 / 3967.25 | +0.06 / +0.08 | +0.06 / +0.08 |
| inv_2 | A-Y | rise | none | met4 | 46.2 | 2404 | 16 | 1 | C1 0.9372, R1 6.804, C2 6.495 | 573.51 / 573.46 | 323.30 / 323.63 | -0.01 / +0.10 | -0.01 / +0.10 |
| inv_2 | A-Y | fall | none | met4 | 46.2 | 2404 | 16 | 1 | C1 0.9372, R1 6.804, C2 6.495 | 1080.56 / 1080.45 | 402.14 / 402.31 | -0.01 / +0.04 | -0.01 / +0.04 |
| inv_2 | A-Y | rise | none | met4 | 77.1 | 132.9 | 16 | 1 | C1 1.43, R1 10.29, C2 8.347 | 87.96 / 87.96 | 55.09 / 55.12 | +0.01 / +0.06 | +0.01 / +0.06 |
| inv_2 | A-Y | fall | none | met4 | 77.1 | 132.9 | 16 | 1 | C1 1.43, R1 10.29, C2 8.347 | 177.19 / 177.22 | 179.36 / 179.41 | +0.01 / +0.03 | +0.01 / +0.03 |
| inv_2 | A-Y | rise | none | met4 | 194.9 | 5.48 | 16 | 1 | C1 3.054, R1 21.71, C2 15.66 | 61.61 / 61.63 | 93.45 / 93.49 | +0.03 / +0.04 | +0.03 / +0.04 |
| inv_2 | A-Y | fall | none | met4 | 194.9 | 5.48 | 16 | 1 | C1 3.054, R1 21.71, C2 15.66 | 204.21 / 204.23 | 326.23 / 326.34 | +0.01 / +0.04 | +0.01 / +0.04 |
| inv_2 | A-Y | rise | none | met4 | 488.9 | 20.67 | 16 | 1 | C1 6.822, R1 48.36, C2 34.2 | 127.00 / 127.01 | 198.85 / 198.93 | +0.02 / +0.04 | +0.02 / +0.04 |
| inv_2 | A-Y | fall | none | met4 | 488.9 | 20.67 | 16 | 1 | C1 6.822, R1 48.36, C2 34.2 | 416.84 / 416.88 | 693.06 / 693.35 | +0.01 / +0.04 | +0.01 / +0.04 |
| inv_2 | A-Y | rise | none | met4 | 830.6 | 1356 | 16 | 1 | C1 11.15, R1 79.03, C2 55.8 | 716.04 / 715.92 | 447.12 / 447.41 | -0.02 / +0.06 | -0.02 / +0.06 |
| inv_2 | A-Y | fall | none | met4 | 830.6 | 1356 | 16 | 1 | C1 11.15, R1 79.03, C2 55.8 | 1277.97 / 1278.13 | 1119.88 / 1120.47 | +0.01 / +0.05 | +0.01 / +0.05 |
| inv_2 | A-Y | rise | none | met4 | 2612.7 | 264.4 | 16 | 1 | C1 33.69, R1 238.7, C2 168.5 | 631.37 / 631.56 | 969.41 / 969.85 | +0.03 / +0.05 | +0.03 / +0.05 |
| inv_2 | A-Y | fall | none | met4 | 2612.7 | 264.4 | 16 | 1 | C1 33.69, R1 238.7, C2 168.5 | 1995.69 / 1996.35 | 3354.85 / 3356.71 | +0.03 / +0.06 | +0.03 / +0.06 |
| buf_8 | A-X | rise | none | met1 | 27.2 | 237.4 | 16 | 1 | C1 0.6549, R1 23.77, C2 5.577 | 193.44 / 193.45 | 50.63 / 50.64 | +0.01 / +0.03 | +0.01 / +0.03 |
| buf_8 | A-X | fall | none | met1 | 27.2 | 237.4 | 16 | 1 | C1 0.6549, R1 23.77, C2 5.577 | 295.24 / 295.24 | 41.28 / 41.31 | +0.00 / +0.06 | +0.00 / +0.06 |
| buf_8 | A-X | rise | none | met1 | 93.8 | 55.81 | 16 | 1 | C1 1.834, R1 65.22, C2 10.04 | 136.08 / 136.09 | 73.46 / 73.50 | +0.01 / +0.05 | +0.01 / +0.05 |
| buf_8 | A-X | fall | none | met1 | 93.8 | 55.81 | 16 | 1 | C1 1.834, R1 65.22, C2 10.04 | 221.05 / 221.06 | 48.78 / 48.81 | +0.01 / +0.06 | +0.01 / +0.06 |
| buf_8 | A-X | rise | none | met1 | 190.7 | 4210 | 16 | 1 | C1 3.291, R1 116.2, C2 16.8 | 1160.93 / 1160.98 | 143.61 / 143.74 | +0.00 / +0.09 | +0.00 / +0.09 |
| buf_8 | A-X | fall | none | met1 | 190.7 | 4210 | 16 | 1 | C1 3.291, R1 116.2, C2 16.8 | 1946.55 / 1946.55 | 110.81 / 110.85 | -0.00 / +0.04 | -0.00 / +0.04 |
| buf_8 | A-X | rise | none | met1 | 547.3 | 10.42 | 16 | 1 | C1 8.375, R1 294.8, C2 41.93 | 202.19 / 202.21 | 234.97 / 235.09 | +0.01 / +0.05 | +0.01 / +0.05 |
| buf_8 | A-X | fall | none | met1 | 547.3 | 10.42 | 16 | 1 | C1 8.375, R1 294.8, C2 41.93 | 235.31 / 235.33 | 95.75 / 95.81 | +0.01 / +0.06 | +0.01 / +0.06 |
| buf_8 | A-X | rise | none | met1 | 1626.6 | 1133 | 16 | 1 | C1 23.63, R1 831.7, C2 118.1 | 720.58 / 720.60 | 633.94 / 635.64 | +0.00 / +0.27 | +0.00 / +0.27 |
| buf_8 | A-X | fall | none | met1 | 1626.6 | 1133 | 16 | 1 | C1 23.63, R1 831.7, C2 118.1 | 777.91 / 777.27 | 172.56 / 171.19 | -0.08 / -0.79 | -0.08 / -0.79 |
| buf_8 | A-X | rise | none | met1 | 3306.9 | 21.55 | 16 | 2 | C1 18.94, R1 676.5, C2 88.16, R2 1464, C3 177.1 | 467.25 / 466.96 | 1164.57 / 1166.91 | -0.06 / +0.20 | -0.62 / -0.52 |
| buf_8 | A-X | fall | none | met1 | 3306.9 | 21.55 | 16 | 3 | C1 10.15, R1 366.3, C2 48.43, R2 794.5, C3 80.34, R3 1211, C4 145.3 | 261.02 / 260.66 | 188.91 / 189.15 | -0.14 / +0.12 | +1.24 / -10.49 |
| buf_8 | A-X | rise | none | met4 | 24.7 | 3694 | 16 | 1 | C1 0.546, R1 3.999, C2 5.255 | 1019.47 / 1019.48 | 91.46 / 91.53 | +0.00 / +0.08 | +0.00 / +0.08 |
| buf_8 | A-X | fall | none | met4 | 24.7 | 3694 | 16 | 1 | C1 0.546, R1 3.999, C2 5.255 | 1730.87 / 1730.87 | 84.88 / 84.91 | +0.00 / +0.04 | +0.00 / +0.04 |
| buf_8 | A-X | rise | none | met4 | 96.9 | 130.2 | 16 | 1 | C1 1.721, R1 12.34, C2 9.558 | 163.98 / 164.00 | 70.88 / 70.92 | +0.01 / +0.05 | +0.01 / +0.05 |
| buf_8 | A-X | fall | none | met4 | 96.9 | 130.2 | 16 | 1 | C1 1.721, R1 12.34, C2 9.558 | 253.84 / 253.85 | 47.88 / 47.91 | +0.00 / +0.06 | +0.00 / +0.06 |
| buf_8 | A-X | rise | none | met4 | 150.5 | 25.48 | 16 | 1 | C1 2.464, R1 17.56, C2 12.88 | 133.13 / 133.15 | 87.38 / 87.42 | +0.01 / +0.05 | +0.01 / +0.05 |
| buf_8 | A-X | fall | none | met4 | 150.5 | 25.48 | 16 | 1 | C1 2.464, R1 17.56, C2 12.88 | 212.83 / 212.84 | 53.02 / 53.05 | +0.00 / +0.07 | +0.00 / +0.07 |
| buf_8 | A-X | rise | none | met4 | 363.6 | 11.93 | 16 | 1 | C1 5.228, R1 37.07, C2 26.29 | 166.59 / 166.61 | 153.68 / 153.77 | +0.02 / +0.05 | +0.02 / +0.05 |
| buf_8 | A-X | fall | none | met4 | 363.6 | 11.93 | 16 | 1 | C1 5.228, R1 37.07, C2 26.29 | 224.94 / 224.96 | 72.43 / 72.47 | +0.01 / +0.05 | +0.01 / +0.05 |
| buf_8 | A-X | rise | none | met4 | 1179.3 | 610.2 | 16 | 1 | C1 15.57, R1 110.3, C2 77.84 | 523.70 / 523.75 | 410.75 / 410.98 | +0.01 / +0.06 | +0.01 / +0.06 |
| buf_8 | A-X | fall | none | met4 | 1179.3 | 610.2 | 16 | 1 | C1 15.57, R1 110.3, C2 77.84 | 547.58 / 547.62 | 142.72 / 142.80 | +0.01 / +0.05 | +0.01 / +0.05 |
| buf_8 | A-X | rise | none | met4 | 2923.1 | 184.2 | 16 | 1 | C1 37.62, R1 266.5, C2 188.1 | 651.43 / 651.60 | 970.14 / 970.64 | +0.03 / +0.05 | +0.03 / +0.05 |
| buf_8 | A-X | fall | none | met4 | 2923.1 | 184.2 | 16 | 1 | C1 37.62, R1 266.5, C2 188.1 | 412.93 / 412.87 | 294.44 / 294.71 | -0.01 / +0.09 | -0.01 / +0.09 |
| inv_2 | A-Y | rise | none | met1 | 3228.5 (limit) | 21.97 | 16 | 2 | C1 18.5, R1 660.7, C2 86.1, R2 1430, C3 172.9 | 482.30 / 482.15 | 1296.67 / 1297.76 | -0.03 / +0.08 | -0.28 / -0.21 |
| inv_2 | A-Y | fall | none | met1 | 3228.5 (limit) | 21.97 | 16 | 1 | C1 46.25, R1 1628, C2 231.3 | 2338.50 / 2340.67 | 4722.84 / 4727.28 | +0.09 / +0.09 | +0.09 / +0.09 |
| inv_2 | A-Y | rise | none | met1 | 3228.5 (limit) | 4591 | 16 | 1 | C1 46.25, R1 1628, C2 231.3 | 2335.08 / 2334.45 | 1675.09 / 1672.95 | -0.03 / -0.13 | -0.03 / -0.13 |
| inv_2 | A-Y | fall | none | met1 | 3228.5 (limit) | 4591 | 16 | 1 | C1 46.25, R1 1628, C2 231.3 | 4478.28 / 4479.92 | 4699.02 / 4703.08 | +0.04 / +0.09 | +0.04 / +0.09 |
| inv_2 | A-Y | rise | none | met4 | 3714.9 (limit) | 21.97 | 16 | 1 | C1 47.63, R1 337.5, C2 238.2 | 731.23 / 731.37 | 1375.54 / 1376.23 | +0.02 / +0.05 | +0.02 / +0.05 |
| inv_2 | A-Y | fall | none | met4 | 3714.9 (limit) | 21.97 | 16 | 1 | C1 47.63, R1 337.5, C2 238.2 | 2628.83 / 2630.26 | 4744.97 / 4747.20 | +0.05 / +0.05 | +0.05 / +0.05 |
| inv_2 | A-Y | rise | none | met4 | 3714.9 (limit) | 4591 | 16 | 1 | C1 47.63, R1 337.5, C2 238.2 | 2549.29 / 2549.05 | 1714.02 / 1716.01 | -0.01 / +0.12 | -0.01 / +0.12 |
| inv_2 | A-Y | fall | none | met4 | 3714.9 (limit) | 4591 | 16 | 1 | C1 47.63, R1 337.5, C2 238.2 | 4771.04 / 4771.89 | 4744.21 / 4747.76 | +0.02 / +0.07 | +0.02 / +0.07 |
| buf_8 | A-X | rise | none | met1 | 4000 (limit) | 21.97 | 16 | 2 | C1 22.86, R1 816.4, C2 106.4, R2 1766, C3 213.7 | 478.57 / 478.40 | 1330.67 / 1334.83 | -0.04 / +0.31 | -2.32 / -1.27 |
| buf_8 | A-X | fall | none | met1 | 4000 (limit) | 21.97 | 32 | 4 | C1 7.62, R1 276.5, C2 36.94, R2 613.2, C3 62.1, R3 892.1, C4 84.53, R4 1251, C5 151.7 | 260.93 / 260.81 | 188.99 / 189.04 | -0.05 / +0.03 | +3.28 / -11.92 |
| buf_8 | A-X | rise | none | met1 | 4000 (limit) | 3053 | 16 | 2 | C1 22.86, R1 816.4, C2 106.4, R2 1766, C3 213.7 | 1279.60 / 1279.22 | 1327.14 / 1329.04 | -0.03 / +0.14 | -0.92 / -0.99 |
| buf_8 | A-X | fall | none | met1 | 4000 (limit) | 3053 | 16 | 3 | C1 12.25, R1 442, C2 58.44, R2 958.7, C3 96.94, R3 1461, C4 175.3 | 1588.83 / 1588.38 | 225.05 / 225.43 | -0.03 / +0.17 | +0.34 / -8.73 |
| buf_8 | A-X | rise | none | met4 | 4000 (limit) | 21.97 | 16 | 1 | C1 51.24, R1 363, C2 256.2 | 745.95 / 746.40 | 1322.15 / 1322.75 | +0.06 / +0.04 | +0.06 / +0.04 |
| buf_8 | A-X | fall | none | met4 | 4000 (limit) | 21.97 | 16 | 2 | C1 20.5, R1 147.3, C2 95.38, R2 318.8, C3 191.6 | 364.50 / 364.43 | 383.36 / 383.58 | -0.02 / +0.06 | -0.06 / +0.13 |
| buf_8 | A-X | rise | none | met4 | 4000 (limit) | 3053 | 16 | 1 | C1 51.24, R1 363, C2 256.2 | 1543.65 / 1543.73 | 1324.96 / 1325.68 | +0.01 / +0.05 | +0.01 / +0.05 |
| buf_8 | A-X | fall | none | met4 | 4000 (limit) | 3053 | 16 | 2 | C1 20.5, R1 147.3, C2 95.38, R2 318.8, C3 191.6 | 1691.32 / 1691.27 | 393.60 / 393.82 | -0.00 / +0.06 | -0.01 / +0.04 |

## hdll at ff_100C_1v95

Elements are in fF and ohm from the driver. Delay and transition are given as full line / chosen load in ps, then the chosen load's and the pi's errors in percent. A stage at its driver's length limit is marked.

| Cell | Arc | Edge | Side | Layer | Length (um) | Slew (ps) | N | Order | Elements | Cell delay | Driver transition | Load error (%) | Pi error (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_2 | A-Y | rise | none | met1 | 33.5 | 19.14 | 16 | 1 | C1 0.8071, R1 21.21, C2 6.893 | 21.52 / 21.52 | 23.12 / 23.13 | +0.00 / +0.04 | +0.00 / +0.04 |
| inv_2 | A-Y | fall | none | met1 | 33.5 | 19.14 | 16 | 1 | C1 0.8071, R1 21.21, C2 6.893 | 34.23 / 34.24 | 47.77 / 47.80 | +0.02 / +0.05 | +0.02 / +0.05 |
| inv_2 | A-Y | rise | none | met1 | 48.3 | 10.59 | 16 | 1 | C1 1.104, R1 28.87, C2 7.849 | 21.48 / 21.48 | 26.45 / 26.46 | -0.00 / +0.02 | -0.00 / +0.02 |
| inv_2 | A-Y | fall | none | met1 | 48.3 | 10.59 | 16 | 1 | C1 1.104, R1 28.87, C2 7.849 | 35.54 / 35.54 | 54.43 / 54.46 | +0.01 / +0.05 | +0.01 / +0.05 |
| inv_2 | A-Y | rise | none | met1 | 116.7 | 729.8 | 16 | 1 | C1 2.279, R1 58.7, C2 12.47 | 81.92 / 81.94 | 161.29 / 161.37 | +0.02 / +0.04 | +0.02 / +0.04 |
| inv_2 | A-Y | fall | none | met1 | 116.7 | 729.8 | 16 | 1 | C1 2.279, R1 58.7, C2 12.47 | 193.52 / 193.53 | 198.47 / 198.68 | +0.00 / +0.10 | +0.00 / +0.10 |
| inv_2 | A-Y | rise | none | met1 | 266.8 | 36.71 | 16 | 1 | C1 4.519, R1 115.5, C2 22.95 | 53.18 / 53.18 | 76.22 / 76.26 | -0.00 / +0.05 | -0.00 / +0.05 |
| inv_2 | A-Y | fall | none | met1 | 266.8 | 36.71 | 16 | 1 | C1 4.519, R1 115.5, C2 22.95 | 90.52 / 90.55 | 153.78 / 153.88 | +0.03 / +0.06 | +0.03 / +0.06 |
| inv_2 | A-Y | rise | none | met1 | 889.4 | 170.8 | 16 | 1 | C1 13.36, R1 340.7, C2 66.87 | 148.21 / 148.22 | 222.70 / 222.85 | +0.01 / +0.07 | +0.01 / +0.07 |
| inv_2 | A-Y | fall | none | met1 | 889.4 | 170.8 | 16 | 1 | C1 13.36, R1 340.7, C2 66.87 | 256.12 / 256.19 | 447.97 / 448.34 | +0.03 / +0.08 | +0.03 / +0.08 |
| inv_2 | A-Y | rise | none | met1 | 1901.4 | 538.4 | 16 | 2 | C1 11.06, R1 286.1, C2 51.49, R2 619.2, C3 103.4 | 314.99 / 314.92 | 485.30 / 485.68 | -0.02 / +0.08 | -0.04 / +0.09 |
| inv_2 | A-Y | fall | none | met1 | 1901.4 | 538.4 | 16 | 1 | C1 27.66, R1 705.1, C2 138.3 | 541.37 / 541.37 | 942.45 / 942.90 | -0.00 / +0.05 | -0.00 / +0.05 |
| inv_2 | A-Y | rise | none | met4 | 39.9 | 128.6 | 16 | 1 | C1 0.8535, R1 4.228, C2 7.035 | 38.91 / 38.90 | 45.21 / 45.23 | -0.02 / +0.05 | -0.02 / +0.05 |
| inv_2 | A-Y | fall | none | met4 | 39.9 | 128.6 | 16 | 1 | C1 0.8535, R1 4.228, C2 7.035 | 64.91 / 64.93 | 64.08 / 64.14 | +0.02 / +0.08 | +0.02 / +0.08 |
| inv_2 | A-Y | rise | none | met4 | 75.8 | 39.16 | 16 | 1 | C1 1.466, R1 7.186, C2 9.146 | 30.61 / 30.61 | 31.66 / 31.67 | -0.01 / +0.03 | -0.01 / +0.03 |
| inv_2 | A-Y | fall | none | met4 | 75.8 | 39.16 | 16 | 1 | C1 1.466, R1 7.186, C2 9.146 | 47.69 / 47.70 | 63.01 / 63.04 | +0.03 / +0.05 | +0.03 / +0.05 |
| inv_2 | A-Y | rise | none | met4 | 120.1 | 468.5 | 16 | 1 | C1 2.133, R1 10.37, C2 11.84 | 74.76 / 74.76 | 120.74 / 120.78 | +0.00 / +0.04 | +0.00 / +0.04 |
| inv_2 | A-Y | fall | none | met4 | 120.1 | 468.5 | 16 | 1 | C1 2.133, R1 10.37, C2 11.84 | 152.73 / 152.74 | 155.79 / 155.94 | +0.01 / +0.10 | +0.01 / +0.10 |
| inv_2 | A-Y | rise | none | met4 | 413.9 | 14.95 | 16 | 1 | C1 6.01, R1 28.92, C2 30.26 | 62.27 / 62.28 | 98.42 / 98.43 | +0.01 / +0.01 | +0.01 / +0.01 |
| inv_2 | A-Y | fall | none | met4 | 413.9 | 14.95 | 16 | 1 | C1 6.01, R1 28.92, C2 30.26 | 109.05 / 109.10 | 198.45 / 198.58 | +0.04 / +0.07 | +0.04 / +0.07 |
| inv_2 | A-Y | rise | none | met4 | 954.5 | 879.8 | 16 | 1 | C1 12.87, R1 61.9, C2 64.41 | 282.51 / 282.49 | 366.63 / 366.82 | -0.01 / +0.05 | -0.01 / +0.05 |
| inv_2 | A-Y | fall | none | met4 | 954.5 | 879.8 | 16 | 1 | C1 12.87, R1 61.9, C2 64.41 | 471.00 / 471.15 | 504.46 / 505.13 | +0.03 / +0.13 | +0.03 / +0.13 |
| inv_2 | A-Y | rise | none | met4 | 2897.9 | 6.466 | 16 | 1 | C1 37.46, R1 180.1, C2 187.3 | 312.44 / 312.51 | 608.95 / 609.37 | +0.02 / +0.07 | +0.02 / +0.07 |
| inv_2 | A-Y | fall | none | met4 | 2897.9 | 6.466 | 16 | 1 | C1 37.46, R1 180.1, C2 187.3 | 581.85 / 582.12 | 1216.61 / 1217.40 | +0.05 / +0.07 | +0.05 / +0.07 |
| buf_8 | A-X | rise | none | met1 | 22.3 | 5.905 | 16 | 1 | C1 0.5626, R1 14.85, C2 6.188 | 44.86 / 44.86 | 21.15 / 21.16 | +0.01 / +0.06 | +0.01 / +0.06 |
| buf_8 | A-X | fall | none | met1 | 22.3 | 5.905 | 16 | 1 | C1 0.5626, R1 14.85, C2 6.188 | 60.97 / 60.97 | 20.29 / 20.30 | +0.00 / +0.04 | +0.00 / +0.04 |
| buf_8 | A-X | rise | none | met1 | 113.3 | 142.3 | 16 | 1 | C1 2.225, R1 57.33, C2 12.24 | 79.61 / 79.61 | 33.30 / 33.32 | +0.01 / +0.05 | +0.01 / +0.05 |
| buf_8 | A-X | fall | none | met1 | 113.3 | 142.3 | 16 | 1 | C1 2.225, R1 57.33, C2 12.24 | 105.61 / 105.61 | 27.21 / 27.22 | +0.00 / +0.06 | +0.00 / +0.06 |
| buf_8 | A-X | rise | none | met1 | 181.7 | 24.87 | 16 | 1 | C1 3.273, R1 83.85, C2 16.99 | 59.46 / 59.46 | 38.68 / 38.69 | +0.01 / +0.02 | +0.01 / +0.02 |
| buf_8 | A-X | fall | none | met1 | 181.7 | 24.87 | 16 | 1 | C1 3.273, R1 83.85, C2 16.99 | 75.06 / 75.06 | 30.97 / 30.99 | +0.00 / +0.07 | +0.00 / +0.07 |
| buf_8 | A-X | rise | none | met1 | 399.1 | 45.73 | 16 | 1 | C1 6.416, R1 163.7, C2 32.27 | 75.01 / 75.01 | 64.68 / 64.71 | +0.01 / +0.04 | +0.01 / +0.04 |
| buf_8 | A-X | fall | none | met1 | 399.1 | 45.73 | 16 | 1 | C1 6.416, R1 163.7, C2 32.27 | 89.08 / 89.08 | 43.86 / 43.90 | +0.00 / +0.09 | +0.00 / +0.09 |
| buf_8 | A-X | rise | none | met1 | 1066.7 | 1284 | 16 | 2 | C1 6.345, R1 164.1, C2 29.53, R2 355.2, C3 59.38 | 165.39 / 165.38 | 161.97 / 162.03 | -0.01 / +0.04 | -0.06 / +0.07 |
| buf_8 | A-X | fall | none | met1 | 1066.7 | 1284 | 16 | 1 | C1 15.87, R1 404.6, C2 79.39 | 311.66 / 311.61 | 104.24 / 104.06 | -0.02 / -0.17 | -0.02 / -0.17 |
| buf_8 | A-X | rise | none | met1 | 3566.5 | 507.8 | 32 | 4 | C1 6.824, R1 179.3, C2 33.08, R2 397.7, C3 55.61, R3 578.6, C4 75.7, R4 811.5, C5 135.9 | 152.95 / 152.89 | 349.04 / 349.18 | -0.04 / +0.04 | +1.69 / -2.48 |
| buf_8 | A-X | fall | none | met1 | 3566.5 | 507.8 | 16 | 3 | C1 10.97, R1 286.6, C2 52.34, R2 621.7, C3 86.82, R3 947.8, C4 157 | 209.28 / 209.02 | 104.90 / 105.29 | -0.13 / +0.37 | +2.06 / -11.59 |
| buf_8 | A-X | rise | none | met4 | 24.9 | 487.2 | 16 | 1 | C1 0.5625, R1 2.801, C2 6.188 | 97.79 / 97.79 | 34.05 / 34.08 | +0.00 / +0.10 | +0.00 / +0.10 |
| buf_8 | A-X | fall | none | met4 | 24.9 | 487.2 | 16 | 1 | C1 0.5625, R1 2.801, C2 6.188 | 168.41 / 168.41 | 31.93 / 31.94 | +0.00 / +0.03 | +0.00 / +0.03 |
| buf_8 | A-X | rise | none | met4 | 51.9 | 9.194 | 16 | 1 | C1 1.069, R1 5.274, C2 7.73 | 47.46 / 47.46 | 23.61 / 23.63 | +0.01 / +0.05 | +0.01 / +0.05 |
| buf_8 | A-X | fall | none | met4 | 51.9 | 9.194 | 16 | 1 | C1 1.069, R1 5.274, C2 7.73 | 63.48 / 63.49 | 22.03 / 22.04 | +0.00 / +0.05 | +0.00 / +0.05 |
| buf_8 | A-X | rise | none | met4 | 154.2 | 125.6 | 16 | 1 | C1 2.613, R1 12.66, C2 13.95 | 78.93 / 78.94 | 34.79 / 34.80 | +0.01 / +0.04 | +0.01 / +0.04 |
| buf_8 | A-X | fall | none | met4 | 154.2 | 125.6 | 16 | 1 | C1 2.613, R1 12.66, C2 13.95 | 102.45 / 102.46 | 28.33 / 28.34 | +0.00 / +0.06 | +0.00 / +0.06 |
| buf_8 | A-X | rise | none | met4 | 542.7 | 53.34 | 16 | 1 | C1 7.651, R1 36.81, C2 38.39 | 84.33 / 84.33 | 71.33 / 71.35 | +0.01 / +0.03 | +0.01 / +0.03 |
| buf_8 | A-X | fall | none | met4 | 542.7 | 53.34 | 16 | 1 | C1 7.651, R1 36.81, C2 38.39 | 97.02 / 97.02 | 47.56 / 47.59 | +0.01 / +0.08 | +0.01 / +0.08 |
| buf_8 | A-X | rise | none | met4 | 1318.9 | 1008 | 16 | 1 | C1 17.48, R1 84.07, C2 87.45 | 183.30 / 183.32 | 160.48 / 160.54 | +0.01 / +0.03 | +0.01 / +0.03 |
| buf_8 | A-X | fall | none | met4 | 1318.9 | 1008 | 16 | 1 | C1 17.48, R1 84.07, C2 87.45 | 294.71 / 294.71 | 105.08 / 105.16 | -0.00 / +0.08 | -0.00 / +0.08 |
| buf_8 | A-X | rise | none | met4 | 3529.3 | 26.99 | 16 | 1 | C1 45.44, R1 218.5, C2 227.2 | 195.59 / 195.65 | 404.99 / 406.27 | +0.03 / +0.32 | +0.03 / +0.32 |
| buf_8 | A-X | fall | none | met4 | 3529.3 | 26.99 | 16 | 2 | C1 18.18, R1 88.66, C2 84.59, R2 191.8, C3 169.9 | 144.11 / 144.09 | 193.72 / 193.87 | -0.02 / +0.08 | -0.14 / +0.16 |
| inv_2 | A-Y | rise | none | met1 | 2579.5 (limit) | 16.97 | 16 | 2 | C1 14.9, R1 385.2, C2 69.32, R2 833.5, C3 139.2 | 204.95 / 204.82 | 603.69 / 604.52 | -0.06 / +0.14 | -0.48 / -0.33 |
| inv_2 | A-Y | fall | none | met1 | 2579.5 (limit) | 16.97 | 16 | 1 | C1 37.24, R1 949.3, C2 186.2 | 481.31 / 481.72 | 1314.98 / 1321.99 | +0.09 / +0.53 | +0.09 / +0.53 |
| inv_2 | A-Y | rise | none | met1 | 2579.5 (limit) | 1392 | 16 | 2 | C1 14.9, R1 385.2, C2 69.32, R2 833.5, C3 139.2 | 544.85 / 544.60 | 799.31 / 799.76 | -0.05 / +0.06 | -0.06 / -0.04 |
| inv_2 | A-Y | fall | none | met1 | 2579.5 (limit) | 1392 | 16 | 1 | C1 37.24, R1 949.3, C2 186.2 | 896.80 / 896.17 | 1339.61 / 1340.86 | -0.07 / +0.09 | -0.07 / +0.09 |
| inv_2 | A-Y | rise | none | met4 | 3270.4 (limit) | 16.97 | 16 | 1 | C1 42.17, R1 202.7, C2 210.8 | 349.73 / 349.81 | 687.48 / 687.98 | +0.02 / +0.07 | +0.02 / +0.07 |
| inv_2 | A-Y | fall | none | met4 | 3270.4 (limit) | 16.97 | 16 | 1 | C1 42.17, R1 202.7, C2 210.8 | 653.34 / 653.67 | 1372.70 / 1373.28 | +0.05 / +0.04 | +0.05 / +0.04 |
| inv_2 | A-Y | rise | none | met4 | 3270.4 (limit) | 1392 | 16 | 1 | C1 42.17, R1 202.7, C2 210.8 | 678.59 / 678.65 | 847.64 / 848.28 | +0.01 / +0.08 | +0.01 / +0.08 |
| inv_2 | A-Y | fall | none | met4 | 3270.4 (limit) | 1392 | 16 | 1 | C1 42.17, R1 202.7, C2 210.8 | 1068.30 / 1068.63 | 1407.83 / 1408.74 | +0.03 / +0.06 | +0.03 / +0.06 |
| buf_8 | A-X | rise | none | met1 | 4000 (limit) | 16.97 | 32 | 4 | C1 7.64, R1 200.8, C2 37.04, R2 445.2, C3 62.27, R3 647.8, C4 84.76, R4 908.6, C5 152.1 | 92.63 / 92.54 | 357.28 / 357.42 | -0.10 / +0.04 | +6.93 / -5.10 |
| buf_8 | A-X | fall | none | met1 | 4000 (limit) | 16.97 | 32 | 4 | C1 7.64, R1 200.8, C2 37.04, R2 445.2, C3 62.27, R3 647.8, C4 84.76, R4 908.6, C5 152.1 | 91.55 / 91.45 | 91.19 / 91.32 | -0.10 / +0.14 | +8.78 / -14.03 |
| buf_8 | A-X | rise | none | met1 | 4000 (limit) | 1274 | 32 | 3 | C1 12.28, R1 320.9, C2 58.6, R2 696.1, C3 97.2, R3 1061, C4 175.8 | 175.85 / 175.81 | 366.33 / 366.55 | -0.03 / +0.06 | +2.41 / -4.85 |
| buf_8 | A-X | fall | none | met1 | 4000 (limit) | 1274 | 16 | 3 | C1 12.28, R1 320.9, C2 58.6, R2 696.1, C3 97.2, R3 1061, C4 175.8 | 315.95 / 315.63 | 127.66 / 128.12 | -0.10 / +0.36 | +1.54 / -8.87 |
| buf_8 | A-X | rise | none | met4 | 4000 (limit) | 16.97 | 16 | 1 | C1 51.39, R1 247.1, C2 257 | 207.12 / 207.23 | 460.04 / 461.88 | +0.05 / +0.40 | +0.05 / +0.40 |
| buf_8 | A-X | fall | none | met4 | 4000 (limit) | 16.97 | 16 | 2 | C1 20.56, R1 100.3, C2 95.67, R2 217, C3 192.1 | 144.72 / 144.68 | 214.44 / 214.60 | -0.03 / +0.07 | -0.27 / +0.09 |
| buf_8 | A-X | rise | none | met4 | 4000 (limit) | 1274 | 16 | 1 | C1 51.39, R1 247.1, C2 257 | 282.99 / 282.94 | 456.01 / 456.54 | -0.02 / +0.12 | -0.02 / +0.12 |
| buf_8 | A-X | fall | none | met4 | 4000 (limit) | 1274 | 16 | 2 | C1 20.56, R1 100.3, C2 95.67, R2 217, C3 192.1 | 372.11 / 372.08 | 227.06 / 227.26 | -0.01 / +0.09 | -0.07 / +0.01 |

The loads were simulated in 484 sweeps, the last of them on 2026-12-20, with 344.4 s of ngspice CPU time in all. The full lines are those of the stage report.
