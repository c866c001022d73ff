Design review findings
======================

The design review of the architecture raised findings R1 to R11. The table gives each finding with its failing case, its severity, the fix or the reason for none, and the test or run that covers it now. A finding whose part is not built yet names the row of ``signoff/pending`` that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The three-moment pi misses on long met1 with a strong driver: hd buf_8 at ff_100C_1v95 on 4 mm of met1 gives a driving-point delay 7.5% high and a slew 13% low.
     - high
     - The pi's range is measured on the development set as a curve of error against length for each layer and driver, and ends where the curve crosses the bound. Case 1 of the second review below replaces the pi by a higher-order load beyond that range, so that no length within the design limits is left out.
     - Not built yet, pending rows ``brwire:pi`` and ``brwire:pi_higher_order``.
   * - R2
     - Weak drivers on long wires fall outside their own tables (hdll ebufn_2 at ss_n40C_1v44 has a maximum capacitance near 92 fF against 343 fF of load).
     - high
     - Study lengths keep the total load within the written ``max_capacitance`` and the far-end slew within ``default_max_transition``. The characteriser measures ``max_capacitance`` as the load at which the slowest output transition reaches ``default_max_transition`` and ends each load index there.
     - ``max_capacitance`` is measured and written now (``tests/test_characterize.py``, the crossing and worst-edge cases). The study lengths are not built yet, pending row ``brwire:wire``.
   * - R3
     - The Thevenin driver fit is underdetermined: Rd of 50 ohm and of 693 ohm both reproduce the hd buf_8 table on 2 mm of met1.
     - high
     - Rd comes from the table's slope of transition against load at the current Ceff. A case with no (t0, dt) solution is an error.
     - Not built yet, pending row ``brwire:ceff``.
   * - R4
     - Three-state arcs of ebufn_2 have no 50% crossing for enable or disable.
     - high
     - Enable starts at the opposite rail by an initial condition. Disable is timed to a 10% move against a stated pull resistor and checked by a second simulation.
     - Not built yet, pending rows ``brwire_hd:liberty:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/present`` and its hdll twin.
   * - R5
     - The side state of a direct run was undefined, and mux2_1 A1 to X differs by 14% between A0 low and A0 high.
     - medium
     - The side state is part of each stage's identity, and a direct run uses the slowest one.
     - Not built yet, pending rows ``brwire:direct`` and the mux2_1, nand2_4 and ebufn_2 rows.
   * - R6
     - CI could not finish in 60 minutes on 2 cores with an empty cache.
     - high
     - Refinement runs only in ``make``. Its chosen index is committed beside each Liberty sample as ``lib/LIBRARY.index.json``, and CI characterises on that index without refinement.
     - The two-core CI run with an empty cache recorded in the README.
   * - R7
     - The cache could not hit between ``make``, the sign-off benches and a fault's copy, because paths entered the key.
     - medium
     - The key hashes the deck text with every included file replaced by the hash of its content, plus the ngspice version line.
     - ``tests/test_sim.py``, one deck run from two run folders gives one key.
   * - R8
     - The characterisation budget was understated, for example 140 ms a point for hd mux2_1 at ss.
     - medium
     - The budget is kept per arc state and corner from measured costs.
     - ``scripts/bench_characterize.py`` and its figures in the README.
   * - R9
     - Refinement on axis midpoints alone misses cell centres, where the sign-off between-points check lands.
     - low
     - Refinement tests the centre of every grid cell as well as every axis midpoint. A centre miss splits both of its intervals unless an axis midpoint already splits one of them.
     - ``tests/test_characterize.py`` (centre miss) and the characterisation reports under ``reports/``.
   * - R10
     - The printed second-order coefficient g2 of the thesis model lacks the R^2 C^2 / 24 term.
     - low
     - The corrected g2 is implemented and the printed form is reported beside it.
     - Not built yet, pending row ``brwire:thesis``.
   * - R11
     - A pending row keyed to a stretch spec row covers nothing, so sign-off fails it.
     - low
     - Rows for parts outside sign-off's own checks use project keys that are not a configuration name, such as ``brwire:thesis``.
     - ``tests/test_pending.py``.

Second review of the plan
-------------------------

A second review of the plan raised three cases by reading alone. Each was run as the shortest simulation that shows it, and each held.

.. list-table::
   :header-rows: 1
   :widths: 5 38 27 30

   * - Case
     - What was run and seen
     - Rule adopted
     - State
   * - 1
     - ``scripts/review_pi_range.py`` on 2026-12-19: hd buf_8 with a 50 ps falling input on nominal met1 into hd inv_2, pi against a 128-section ladder. At ff_100C_1v95 the pi's driving-point slew is 4.1% low at 1.5 mm, 9.9% at 2 mm and 13.9% at 3 mm, and its delay 9.4% high at 4 mm. At tt_025C_1v80 the slew is 8.2% low at 2 mm. The error belongs to the three-moment form, so a claimed range that ends there would leave rows on the pending list for good.
     - Where the three-moment pi misses, the line is reduced to a higher-order RC load matched to more moments, which Ceff then uses. Held-out points are gated over every length that the cell's design limits allow.
     - Not built yet, pending row ``brwire:pi_higher_order``.
   * - 2
     - The plan allows a class of arcs a bound of up to twice 5% or 2 ps with a measured reason, so an arc missing by 8% could pass a widened 10% row and stay in the library.
     - No bound is widened. Every arc is held to 5% or 2 ps, whichever is larger, and an arc that misses is left out of the library and listed with its error.
     - Fixed for what is built: the characterisation's refinement bound is fixed, and ``tests/test_signoff_config.py`` fails on a ``wider`` key in either sign-off configuration. The Ceff, pi and path rows are not built yet, pending row ``brwire:bound_not_widened``.
   * - 3
     - ``scripts/review_fall_window.py`` on 2026-12-19: a 660 ohm source falling into the pi of 2 mm of met1 (28 fF, 857 ohm, 141 fF). The near end reaches 80% at 4.6 ps, where charge matching gives 30.8 fF, and 20% at 194 ps, where it gives 127 fF. A window that ends at the upper threshold reads the table at about a quarter of the right load on a fall.
     - The output-transition Ceff is matched over the window up to the last slew threshold crossed, the lower one on a fall. A gated row compares the predicted driver output transition with the direct ngspice run on both edges at the held-out points.
     - Not built yet, pending row ``brwire:ceff_output_slew``.
