Design review findings
======================

brwire characterises the driver cells of the sky130 hd and hdll libraries in ngspice, writes NLDM Liberty, and predicts each stage of a cell driving a long on-chip line by a moment-matched load and an effective capacitance, which are checked against ngspice runs of the cell on the distributed line. The findings against this design are recorded in *Design review of the architecture*. The tables below give each finding with its failing case, its severity, the fix adopted and what covers it in the work tree now. A part that is not built yet names the row of ``signoff/pending`` that holds it open, and CI prints that list.

Figures in a failing case are the reviewers' own, from runs outside the project, and were not reproduced here unless the row names a run of this project by its command and date. The project's runs are tabulated under `Runs of the review scripts`_.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The three-moment pi misses on long met1 with a strong driver (hd buf_8 at ff_100C_1v95, 50 ps falling input, met1 into hd inv_2). The reviewers gave a driving-point delay 7.5% high and a slew 13% low at 4 mm, and a slew about 7% low at 2 mm and 2% low at 1.5 mm. These are the reviewers' figures and were not reproduced as such. The project's run of the stage (``python3 scripts/review_pi_range.py`` on 2026-12-20) printed a delay 9.4% high and a slew 9.8% low at 4 mm, and a slew 9.9% low at 2 mm and 4.1% low at 1.5 mm. The reviewers' decks are not in the project, so the difference between the two is not explained.
     - high
     - First fixed by a range of lengths for the pi. S1 replaced that range by a load whose order is chosen for each stage, with the pi as order 1.
     - ``brwire/reduce.py`` reduces every stage's line to a load of the order that S1's rule picks, the pi being order 1. The rows load_delay and load_slew of both sign-off configurations gate the held-out stages on their committed loads at all three corners, and ``reports/load.md`` gives the pi's own error against length on the development set. The run of ``scripts/review_load_orders.py`` below repeats this stage against the capacitor-ended line: the pi misses the transition by 13.3% at 4 mm, and the rule picks order 3, whose errors are -0.1% in delay and +0.4% in transition.
   * - R2
     - Weak drivers on long wires fall outside their own tables. hdll ebufn_2 at ss_n40C_1v44 has a maximum capacitance near 92 fF against 343 fF of load on 4 mm of met1 (reviewers' figures, not reproduced here).
     - high
     - Study lengths keep the total load within the written ``max_capacitance`` and the far-end slew within ``default_max_transition``, each over 1.05 since U3. The characteriser measures ``max_capacitance`` as the load at which the slowest output transition reaches ``default_max_transition`` and ends each load index there.
     - ``max_capacitance`` is measured and written now (``tests/test_characterize.py``, the crossing and worst-edge cases). ``brwire wire`` computes the length limit of inv_2 and buf_8 of both twins on met1 and met4 at every corner and prints it, and ``reports/wire.md`` lists them. The far-end slew sets the limit of inv_2 on 11 of its 12 layers and corners, and the 4 mm length that of buf_8. ``tests/test_study.py`` holds every committed study stage inside its driver's tables and its limit, refuses a stage just past either, and simulates the hd inv_2 tt met1 limit again (the far end within ``default_max_transition`` over 1.05 at the limit and past it at the first length the bisection found outside). The limits of the four cells not characterised are pending row ``brwire:direct``.
   * - R3
     - The Thevenin driver fit is underdetermined. For hd buf_8 on 2 mm of met1, Rd of 50 ohm and of 693 ohm both reproduce the table (reviewers' figures, not reproduced here).
     - high
     - Rd comes from the table's slope of transition against load at the current Ceff. A case with no (t0, dt) solution is an error.
     - Not built yet, pending row ``brwire:ceff``.
   * - R4
     - Three-state arcs of ebufn_2 have no 50% crossing for enable or disable.
     - high
     - Enable starts at the opposite rail by an initial condition. Disable is timed to a 10% move against a stated pull resistor and checked by a second simulation.
     - Not built yet, pending rows ``brwire_hd:liberty:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/present`` and its hdll twin.
   * - R5
     - The side state of a direct run was undefined. In the kit's hdll tt tables mux2_1 A1 to X differs by 14% between A0 low and A0 high (reviewers' reading, not reproduced here).
     - medium
     - The side state is part of each stage's identity, and a direct run uses the slowest one.
     - Every stage carries its side state, and a stage of a cell with side inputs that does not give each of them at 0 or 1 is refused (``tests/test_stage.py``, on the plan's definitions of nand2_4, mux2_1 and ebufn_2, which brwire does not characterise yet). inv_2 and buf_8 have no side inputs. The runs of the three cells at their slowest side state are pending row ``brwire:direct``.
   * - R6
     - CI could not finish in 60 minutes on 2 cores with an empty cache.
     - high
     - Refinement runs only in ``make``. Its chosen index is committed beside each Liberty sample as ``lib/LIBRARY.index.json``, and CI characterises on that index without refinement. The held-out study runs only inside the sign-off benches.
     - The empty-cache runs on two cores in the README (section Measurements): ``.ci/run`` took 5 min 6 s at commit 637180a and ``make JOBS=2`` 9 min 26 s at e9505f4, for inv_2 and buf_8 of both twins at the three corners. The other cells are not built yet (their rows in ``signoff/pending``), nor are the benches (pending row ``brwire:benches``).
   * - R7
     - The cache could not hit between ``make``, the sign-off benches and a fault's copy, because paths entered the key.
     - medium
     - The key hashes the deck text with every included file replaced by the hash of its content, plus the ngspice version line.
     - ``tests/test_sim.py``, where one deck run from two run folders gives one key and a cache hit, and an include through a leading variable is expanded as ngspice expands it.
   * - R8
     - The characterisation budget was understated. hd mux2_1 at ss costs 140 ms a point (reviewers' figure, not reproduced here).
     - medium
     - The budget is kept per arc state and corner from measured costs.
     - ``scripts/bench_characterize.py`` and its costs for inv_2 and buf_8 of both twins at the three corners in the README (section Measurements). At ss these cells cost 24 to 104 ms a point, no more than at tt. The other cells, mux2_1 among them, are not characterised yet (their rows in ``signoff/pending``).
   * - R9
     - Refinement on axis midpoints alone misses cell centres, where the sign-off between-points check lands.
     - low
     - Refinement tests the centre of every grid cell as well as every axis midpoint. A centre miss splits both of its intervals unless an axis midpoint already splits one of them.
     - ``tests/test_grid.py`` (the centre-miss and test-point cases) and the characterisation reports under ``reports/``.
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

Second review
-------------

A second review of the fixed design raised three cases by reading alone. S1 and S3 were each run as the shortest computation that shows them, with the project's scripts, and both held. S2 is a rule of the sign-off configuration and needs no run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A range of lengths for the pi leaves rows on the pending list for good, because the error belongs to the three-moment form. In the runs of ``scripts/review_pi_range.py`` below, the pi's slew error exceeds the bound from 2 mm on at both ff_100C_1v95 and tt_025C_1v80.
     - high
     - The line is reduced to a ladder of order q matched to 2q+1 moments, the Cauer realisation of the [q/q] Pade approximant of Y(s)/s. q is raised from 1 until a linear driver on the load comes within 0.1 of the bound of the same driver on the converged ladder (the rule of X1 and Y1 below; it first asked for a move of less than 0.5% to the next order), and the choice fails above order 6. Held-out points are gated over every length that the cells' design limits allow.
     - ``brwire/reduce.py`` builds the ladder of every order from 1 to 7 in exact rational arithmetic and refuses a non-positive element, and ``study.choose_order`` applies the rule (``tests/test_reduce.py``, with cases just either side of 0.1 of the bound and past order 6). Of the 724 committed stages, 615 take order 1, 67 order 2, 25 order 3 and 17 order 4. The rows load_delay and load_slew of both sign-off configurations hold every held-out stage, over every length to each driver's limit and at the limit itself, to the bound at all three corners. ``reports/load.md`` gives, for each driver, layer and corner, the length up to which the pi alone was chosen.
   * - S2
     - The earlier design allowed a class of arcs a bound of up to twice 5% or 2 ps with a measured reason, so an arc missing by 8% could pass a widened 10% row and stay in the library.
     - high
     - No bound is widened. Every arc is held to 5% or 2 ps, whichever is larger, and an arc that misses is left out of the library and listed with its error.
     - For what is built, the refinement bound is fixed (``tests/test_grid.py``) and ``tests/test_signoff_config.py`` fails on a ``wider`` key in either sign-off configuration. The load gates hold every held-out stage to 5% or 2 ps with no class bound and drop no stage. The Ceff and path gates are not built yet, pending row ``brwire:bound_not_widened``.
   * - S3
     - The output-transition Ceff window ended at the upper slew threshold, which a falling output crosses first. In the run of ``scripts/review_fall_window.py`` below, the charge-matched Ceff at the 20% crossing is about four times the one at the 80% crossing, so a window that ends at the upper threshold reads the table far below the right load on a fall.
     - high
     - The window ends at the last slew threshold crossed, the lower one on a fall. T2 later showed that no table lookup at a second Ceff gives the transition on resistive met1, so the driver output transition now comes from the driver model's waveform. The ceff_transition gate compares it with the direct ngspice run on both edges at the held-out points.
     - Not built yet, pending rows ``brwire:ceff_output_slew`` and ``brwire:driver_model``.

Findings from reference runs
----------------------------

Reference runs after the first landing found two more faults (*Design review of the architecture*, section Findings from reference runs after the first landing). Their figures were not reproduced here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The receiver at the far end is not a linear capacitor, so ending the line in the receiver's charge-over-swing pin capacitance misses on short lines, where the receiver is a large share of the load. For hd inv_2 at tt on 60 um of met4 into hd inv_2 with a 20 ps input, the driver delay and transition were 6.4% and 5.6% high on a rising input and 3.1% high and 5.7% low on a falling one, against the real receiver. No single capacitance fixes both. The project's direct runs reproduce these figures to the tenth of a percent when the receiver's own output is left open. With that output loaded as the direct runs load it, the falling transition turns to 2.1% high (see `Runs of the review scripts`_).
     - high
     - Every input pin gets two receiver capacitances per edge as Liberty's composite current source model defines them, C1 up to the delay threshold and C2 after it, measured as tables of input transition and written as ``receiver_capacitance`` groups. Predictions step the far-end capacitance from C1 to C2 where the far end crosses the delay threshold. The reduction gate keeps a line ended by a capacitor as its reference, because a reduced load can only stand for a linear load.
     - Built for the pins of inv_2 and buf_8. ``brwire/receiver.py`` measures C1 between the first slew threshold and the delay threshold and C2 between the delay threshold and the other slew threshold, by charge on a straight ramp with the output at the load of the pin capacitance, on each cell's own slew index. Every written library carries them as ``receiver_capacitance`` groups, which OpenSTA and Yosys read with no warning (sign-off's ``liberty`` check and ``tests/test_liberty.py``). Every characterisation stops when the charges of the windows and of the rest of the transient miss the charge over the full swing of the pin capacitance's own deck by more than 1%. ``brwire/waveform.py`` ends an RC chain in C1 stepping to C2 at the threshold, and ``tests/test_waveform.py`` holds it to ngspice running the same chain. ``brwire receiver`` on 2026-12-20 (``reports/receiver.md``) ran the 154 development stage edges of at most 300 um: the capacitor left 36 of 616 figures outside the bound, worst 2.08 of it, and the two-piece receiver none, worst 0.71. Windows over the whole ramp left 4 outside, and C2 with the charge drawn after the ramp left 49. The predictions that end in the receiver model are pending rows ``brwire:ceff`` and ``brwire:driver_model``, and the pins with side inputs stand in ``brwire:receiver``.
   * - R13
     - The pi's misses on long met1 with buf_8 at every corner belong to the three-moment form, not to the driver. Against a line ended by the same capacitor, the two-section load (five moments) stayed within 1.5% on the stages where the pi missed by up to 13%.
     - medium
     - No fix of its own. The order rule of S1 covers it.
     - The load_delay and load_slew rows, as for S1. On the development set the pi alone misses buf_8's transition on met1 past 1 mm by up to 3.0 times the bound, and the chosen loads stay within 0.33 of it (``reports/load.md``).
   * - P1
     - No row judged the pi alone, which misses buf_8's transition on met1 from 1838.9 um (hd) and 1967.2 um (hdll), worst 2.80 of the bound (hdll, ff).
     - medium
     - None within the three-moment form.
     - Rows pi_delay and pi_slew, pending for buf_8.

Review of the changed design
----------------------------

After the receiver model and the chosen-order load were added, one reviewer who had no part in them worked cases with ngspice and numpy, and four faults held. The figures are the reviewer's own and were not reproduced here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The order rule hides the planted pi swap. hd buf_8 rising into 3 mm of met4 at tt takes order 1, within 0.03% of order 2, and the swap moves its delay by 11.5%. In the faulty copy the rule sees the swapped pi 11.5% away from order 2, raises the order, and the gate judges an unpatched ladder.
     - high
     - The order of every held-out stage is chosen once in the full build and committed with the study set, and the benches read it instead of choosing again. The held-out set always holds that stage of order 1.
     - ``brwire wire --sets`` chooses the order of every stage of both sets and writes it to ``tests/cases/study/sets.json``, and the sign-off benches read it and never choose. ``tests/test_study.py`` holds the committed orders equal to the rule's. The fault ``pi_swap`` of ``signoff/brwire_hd.toml`` swaps C near and C far where a pi is written into a deck, and sign-off's faults check finds it caught by load_delay_buf_8. In the project's run of ``scripts/review_load_orders.py`` below, the fixed stage takes order 1 under the rule of X1, its linear driver on the pi 0.067 of the bound from the converged ladder against the rule's 0.1, and the swap moves its cell delay by +11.9%.
   * - T2
     - The driver output transition cannot be read from the table at a second Ceff on resistive met1. For hd buf_8 on 2 mm of met1 at tt, ngspice gives 238.5 ps rising and 65.2 ps falling, and even the transistor's own charge up to the last threshold gives a Ceff where the table reads 24.6% and 23.8% short.
     - high
     - The output transition is read from the waveform of the nonlinear driver model of T3.
     - Not built yet, pending rows ``brwire:driver_model`` and ``brwire:ceff_output_slew``. Once built, the ceff_transition gate.
   * - T3
     - The linear Thevenin source with Rd from the table's slope puts the far-end 20 to 80% time 9 to 15% slow for hd buf_8 on 1 and 2 mm of met1 at tt, whatever Ceff is used.
     - high
     - A nonlinear driver model takes the DC currents of the cell's own output devices over gate and output voltage, with the cell's output capacitance, and a gate waveform whose timing is fitted at Ceff. In the reviewer's probe on the same stages, a straight gate ramp brought the rising edge within 1% in cell delay, driving-point transition, far-end delay and far-end transition, but left the falling driving-point transition 7 to 9% short. An exponential gate waveform brought both edges within 4% on all four figures. The gate waveform is settled on the development set before any gate judges the model.
     - Not built yet, pending row ``brwire:driver_model``. Once built, the ceff_delay, ceff_transition and ceff_slew gates.
   * - T4
     - A ``corners`` key on the gates would leave the written ss and ff libraries unjudged, and sign-off reserves that key for projects whose requirements name fewer corners.
     - medium
     - The ss and ff libraries are built before the first gate, and every gate holds at all three corners with no ``corners`` key.
     - The ss and ff libraries of inv_2 and buf_8 of both twins are written, and each configuration lists the three corners. In the CI run at commit 204f4ee these cells passed ``liberty``, ``logic``, ``arcs`` and ``reference`` at every corner, and the verdict stayed SIGNOFF OPEN on the rows of the four cells not built. The benches are not built yet (pending row ``brwire:benches``).

Review of the driver model and the Ceff issues
----------------------------------------------

A driver-model study changed the model to one current-source stage for each channel-connected group, and one reviewer who had no part in it then read the plan and the next three work items (*Design review of the architecture*, section Review of the driver model and the Ceff issues). Five faults held. The figures are the reviewer's own and were not reproduced here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Dropping an arc that misses, inside the gate, lets a planted fault hide. In the copy where Ceff is the total wire capacitance, hd buf_8 on 3 mm of met1 misses by far more than the bound, is dropped, and the row judges what is left or nothing.
     - high
     - The arcs left out are one committed file with their measured errors, read by the Liberty writer and the benches. A bench judges every held-out stage of every other arc and drops none. Fault stages and the receiver's arcs can never be on the file.
     - Not built yet, pending rows ``brwire:benches`` and ``brwire:bound_not_widened``.
   * - U2
     - With the driver model fitted over the whole table, neither Ceff nor the reduced load enters the gated waveform figures.
     - high
     - Ceff is matched by charge over the Liberty delay window against the driver model's own driving-point current into the reduced load, and the gated cell delay is the table delay at that Ceff.
     - Not built yet, pending rows ``brwire:ceff`` and ``brwire:driver_model``.
   * - U3
     - The length limits ended on the last slew index of every table. An inv_2 stage whose far-end slew is 98% of the maximum, predicted 3% slow, is within the bound but looks up the receiver's tables, or a timed path's next stage, past their end, and stops with an error.
     - high
     - Lengths end where the far-end transition reaches ``default_max_transition`` over 1.05 and the total load ``max_capacitance`` over 1.05. One fixed held-out stage sits at a limit.
     - Built (finding WR11 below). ``tests/test_study.py`` holds the margin on the fake-run limits, on the committed limits and on every stage's load, and keeps hd inv_2 on met1 at tt at its limit length in the held-out set. The gates on that stage are pending row ``brwire:benches``.
   * - U4
     - The hdll-table fault can error instead of failing, because an hd stage near its load limit can lie past the hdll table's last load.
     - high
     - The fault patches one named arc, and a test holds every held-out stage of that arc inside both twins' tables.
     - Not built yet, pending row ``brwire:fault_hdll_table``.
   * - U5
     - C1 and C2 are tables of the far-end slew, which nothing predicts before the driver model, and a reduced load has no far-end node for the step.
     - medium
     - The reduced load ends in C1, looked up at a far-end slew estimated from the linear source on the converged ladder. The step from C1 to C2 belongs to the waveform solve.
     - The receiver's curves are written and ``brwire/waveform.py`` steps the far end from C1 to C2 (R12). The Ceff loop that looks C1 up on the converged ladder is not built yet, pending row ``brwire:ceff``.
   * - U6
     - The output node needs its own capacitance in the driver fit, a second run with Ceff as the only load checks nothing, and a stage sweep cannot give one device's current where both conduct.
     - low
     - The output capacitance is fitted, Ceff is checked against the transistor cell's charge into the same reduced load within 10%, and the alpha-power fit sweeps each device alone.
     - Not built yet, pending rows ``brwire:driver_model`` and ``brwire:thesis``.

Second review of the wire and direct runs
-----------------------------------------

A second implementation written apart from the project ran 96 inv_2 and buf_8 stages at the three corners and agreed with ``brwire stages`` within 0.14% and 0.77 ps on all four figures and both endings, so the direct runs were found right. Mutation probes and a run as a new user found the weak spots below. The figures in a failing case are the reviewers' unless the row names a run of this project. Every fix has a test that fails on the code before it, and each new test was run once against the bug it guards, planted in a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - WR1
     - Leaving the slew derate off the far-end transition passed every test, because the hand-written ladder deck covered hd (derate 1.0) on a rising input only, and the hdll short-line test asserted cell delay and driver transition only. The reviewers put the hdll tt inv_2 met1 limit at 2645.5 um instead of 2347.8 um under that fault (not reproduced here).
     - high
     - None needed in the product.
     - ``tests/test_stage.py``. The short-line test asserts far-end delay and transition against the table on both twins and edges (within 0.11% in its run). The hand deck is written for hd and hdll with the derate (1.0 and 0.75) written out, on both edges and both endings, and agreed within 0.06%. With the derate planted off, both fail.
   * - WR2
     - Taking the first index slew instead of the last for the slew-bound limit passed every test.
     - medium
     - None needed in the product.
     - ``tests/test_study.py``, where the made-up far-end transition grows with the input slew and the limit must be taken at the last index slew (1.5 ns for hd tt) and at the length that slew gives. The first and the second-last slew, planted, both fail.
   * - WR3
     - The expected Elmore ratios were built from the function under test, so C in place of C/2 passed.
     - medium
     - None needed in the product.
     - ``tests/test_stage.py`` holds hd tt on 1 mm of met1 to 0.893 kohm x (42.35 + 4.112) fF = 41.5 ps and builds the ratio cases from that figure. The simulated lag on the same line is held to 41.5 ps within 5% (41.10 ps in its run).
   * - WR4
     - The hand deck took the receiver's output load from the code under test, so a wrong load (57.6 fF) passed.
     - medium
     - None needed in the product.
     - ``tests/test_stage.py`` holds the receiver's pin capacitance and output load to written figures (4.112 fF and 7.553 fF for hd, 4.512 fF and 6.904 fF for hdll at tt) and writes them into the hand deck.
   * - WR5
     - The ss ``max_capacitance`` and ff pin-capacitance checks used the characteriser's own functions and deck, so a fault shared with them passed.
     - medium
     - None needed in the product.
     - ``tests/test_corners.py`` adds a deck written in the test at ss, with the ramp, thresholds and derate written out, and the constant-current deck at ff. A derate lost in the table writer and a swing of 1.8 V at ff, each planted and carried into the written values, passed the old checks and failed the new ones. The README says which checks are independent.
   * - WR6
     - ``check_sets`` took a limit with any binding, a far-end transition of 9 ns, an input slew other than the driver's last and stages past the true limit. A limit edited to 3200 um ran a 3150 um stage with a 1.63 ns far-end transition against 1.5 ns without a word.
     - high
     - A limit is refused when its binding is not load, slew or length or disagrees with its figures, when its far-end transition passes ``default_max_transition`` over 1.05, when its length passes 4 mm or the load limit the libraries give now, when its input slew is not the driver's last, and when its ``max_capacitance``, receiver capacitance or ``default_max_transition`` differ from the libraries'. A direct run of a study stage whose far-end transition passes the header's ``default_max_transition`` stops the command naming the stage.
     - ``tests/test_study.py``, a case just past and just inside each rule, the 3200 um edit, and the far-end check on either ending and edge. ``tests/test_cli.py`` runs a far end of 1.6 ns through ``brwire stages``, which stops with one line and writes nothing.
   * - WR7
     - ``brwire stages --out`` or ``--report`` under a regular file, and ``brwire wire --report`` or ``--sets`` there, ended in a traceback after every sweep, and ``wire`` had already written ``sets.json``.
     - medium
     - Every output of every command, with the cache and run folders, is checked before the first sweep and stops the run in one line.
     - ``tests/test_cli.py``, 39 cases of a path under a file, the wrong kind and a locked folder, each leaving the tree unchanged.
   * - WR8
     - After Ctrl-C the finished sweeps stayed in the cache, while the README said nothing was cached, and the batch folder stayed under ``build/run/``.
     - low
     - Complete entries stay and the README says so. The batch folder is removed on an interrupt and on SIGTERM.
     - ``tests/test_cli.py`` interrupts a run after one sweep has finished and finds that one entry loadable, the killed sweep absent and no batch folder.
   * - WR9
     - Concurrent runs shared one temporary report name.
     - low
     - Every writer takes a temporary file of its own (``brwire/files.py``), the stage files included.
     - ``tests/test_files.py``.
   * - WR10
     - ``--jobs 0`` named an internal function, a study file of another format did not say which format it held, and an unknown twin or corner in a study file named neither the file nor the pair.
     - low
     - Each message names what it found.
     - ``tests/test_cli.py`` and ``tests/test_study.py``.
   * - WR11
     - Length limits ended on the last table index (finding U3).
     - high
     - Limits end at ``default_max_transition`` over 1.05 and ``max_capacitance`` over 1.05, the study sets were drawn again with seed 7413, and hd inv_2 on met1 at tt at its limit length with a 1.45 ns input is held out.
     - ``tests/test_study.py`` and ``reports/wire.md``. The new limits are in the README (section Measurements).
   * - WR12
     - ``make JOBS=2`` dirtied 21 tracked files, because the job count went into every generated-by line.
     - medium
     - The command named in a written file is rebuilt from the parsed options without ``--jobs``, ``--cache`` and ``--runs``.
     - ``tests/test_cli.py`` (every spelling argparse takes, and a run with and without ``--jobs 2`` writing the same bytes), and the README's timed ``make JOBS=2``.
   * - WR13
     - The README said the far end set 8 of the 12 inv_2 limits where the wire report showed 10, and that the limit was bisected to 0.1 um steps where the code stopped after 10 bisections with gaps of 11 to 20 um.
     - low
     - The README and the wire report say what the run did, with the run named.
     - The README (section Measurements) and ``tests/test_wire.py`` on the report's wording.
   * - WR14
     - A clean clone of 899264b took 4 min 27 s for ``.ci/run`` on two cores against the README's 104 s.
     - medium
     - ``make`` from an empty cache and ``.ci/run`` are timed on two cores with an empty HOME and named by commit.
     - The README (section Measurements): ``.ci/run`` took 5 min 6 s at 637180a and ``make JOBS=2`` 9 min 26 s at e9505f4, both on 2026-12-20, on a machine whose ngspice CPU for the same sweeps was about twice that of the earlier runs.
   * - WR15
     - Sign-off's reference check put buf_8 at 27.5% (hd) and 36.5% (hdll) at ss, unexplained.
     - low
     - The cause is reproduced and stated, and the combined models are kept.
     - ``scripts/review_ss_models.py`` (see `Runs of the review scripts`_), the README and every characterisation report.
   * - WR16
     - Of 40 mutants drawn with seed 20261220, 11 survived the suite, among them ``elmore_ns`` with C*2, the first grid slew halved, a load midpoint from the wrong neighbour in ``grid.py``, and a first ladder window of 4 sections recorded as 8.
     - medium
     - Each ladder run is recorded with the section count its deck held.
     - ``tests/test_stage.py`` (the windows written out, the ladder copies of each deck and the history of what the decks ran), ``tests/test_characterize.py`` (the starting axes written out) and ``tests/test_grid.py`` (midpoints on axes of unequal intervals). Each named mutant was planted and fails.
   * - WR17
     - ``index.py`` imported ``report.py`` only for ``write_if_changed``, and ``stage.py`` imported ``characterize.py`` for ``Phase``, ``capacitance_point`` and ``settling_s``.
     - low
     - File writing is in ``files``, the settling time in ``testbench``, the run tally in ``sim`` and the starting grid in ``grid``, and every module imports relatively.
     - ``tests/test_setup.py``.

Review of the landed load and receiver
--------------------------------------

Stages drawn afresh and stages placed at the length limit were run through brwire's own commands on the landed load and receiver (*Design review of the architecture*, section Review of the landed load and receiver). The row gives the reviewers' figures and the project's run that reproduced them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The order rule returns to the pi near the length limit. On buf_8 with a rising input on met1 at 3.7 to 4.0 mm, in five of the six twin and corner pairs, the linear driver with its ramp fitted on the lumped total moves by less than 0.5% from the pi to order 2, while the transistor driver on the pi misses the capacitor-ended line by up to +6.9% in delay (hdll ff, 4 mm, 20 ps) and -6.9% in transition (hdll tt). 11 of 24 figures of 12 such stages were outside the bound, and order 2 brought each within 0.35 of it. The held-out set's longest buf_8 met1 stage was 2841.5 um, so the gate could not see it.
     - high
     - Every driver, layer, corner and twin has stages at its full limit length in both sets, at both edges: the development set at a slew between the second and third of the driver's index and at one between the last two, the held-out set at one between the first two. The rule's linear driver is held against the converged ladder, with a ramp of the driver's intrinsic transition as its source, chosen from four candidates on the development set (Y1 to Y4).
     - The project's run of ``scripts/review_limit_orders.py`` below reproduced the miss: on rising buf_8 at 3.7 and 4 mm of met1 with 20 and 100 ps inputs, the pi put 11 of 48 figures outside the bound, worst 1.379 (hdll ff, 4 mm, 20 ps, cell delay +6.90%, transition -6.88% at hdll tt), order 2 none (worst 0.349) and the adopted rule's order none (worst 0.058). The limit stages are in ``tests/cases/study/sets.json``, and ``tests/test_study.py`` holds them at every limit with their slews written out for hd buf_8 at tt. The held-out ones are judged by the load rows of both configurations at every corner. ``tests/test_study.py`` also holds the development limit stage of hdll buf_8 at ff at order 1 under the old rule and above it under the adopted one. In ``reports/load.md`` the candidates ``intrinsic`` and ``step_fitted`` keep all 384 development stages and all 148 dip stages inside the bound, while ``next`` (the old rule) and ``fitted`` leave 5 development stages outside. ``intrinsic`` does so with the lower orders, a sum of 490 over the development stages against 524, so it is the adopted rule.

Review of the changed order rule
--------------------------------

One reviewer read the changed rule and the two work items that follow from X1 (*Design review of the architecture*, section Review of the landed load and receiver). Four faults held. Y1 and Y2 were run again with ``scripts/review_limit_orders.py``, whose tables are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - A sharper source held against the next order still dips. With a ramp of the table's transition at its smallest load, hd buf_8 at ff, rising on met1 from 3775 to 3800 um at every slew from 7.5 to 200 ps, keeps the pi: the pi and order 2 agree within 0.35% and both miss a 128-section ladder by 2.8 to 3.1%, and the transistor on the pi misses the full line's transition by 1.01 to 1.03 of the bound.
     - high
     - Every candidate's orders are judged against the same linear driver on the converged ladder, mapped on a grid of lengths and slews without simulation, and development stages are simulated wherever a candidate's order falls as the length grows.
     - ``brwire/reduce.py`` (``Line.ladder`` and ``choose``), ``brwire/rules.py`` (the map, the dip stages and the scores) and ``reports/load.md``. ``tests/test_reduce.py`` holds two orders that agree with each other while both miss the ladder from stopping the rule. In the project's run the intrinsic ramp held against the next order kept the pi on five of the six stages at 3775 and 3800 um (3800 um at 200 ps took order 3), the pi and order 2 missed the 64-section converged ladder by -2.35 to -3.09% and -2.88 to -3.22% in delay, and the transistor on the pi missed the full line's transition by 0.95 to 1.04 of the bound. The adopted rule takes order 3 on all six.
   * - Y2
     - A bare 0.5% asks too much of a tiny delay. A step behind the table's Rd into hd buf_8 at tt on 4 mm of met1, falling input at 1.40 to 1.49 ns, gives a 5.96 ps driving-point delay that order 7 still moves by 0.52% (0.03 ps), so the rule stops the full build.
     - medium
     - The move is judged as a share of the bound, 5% or 2 ps, whichever is larger, with 0.1 of it as the limit (0.5% where 5% governs).
     - ``tests/test_reduce.py`` puts a figure at 0.99 and 1.01 of the limit, on either side, on a 100 ps delay where 5% governs and on a 10 ps delay where 2 ps does, for delay and transition. In the project's run order 7 moved the step's figures by 0.516% and 0.563% at 1.40 and 1.49 ns, 0.015 and 0.017 of the bound, and the step held against the next order at 0.5% found no order up to 6, as the reviewer found. The driving-point delay there was 14.09 and 13.94 ps against the reviewer's 5.96 ps, and the cause of that difference was not found.
   * - Y3
     - Asking every command that reads a study file for the same checks would put the rule inside the load bench. With a rule that simulates, the pi-swap copy moves the fixed stage and the rule returns order 2 against the committed 1, so the bench stops and the fault errors instead of failing.
     - medium
     - Benches check the study file and its limits and run the committed orders, and never evaluate the rule. ``brwire receiver`` is to apply the checks of ``brwire stages``.
     - ``bench.run_load_gate`` reads the committed orders and checks the file and limits alone, and the fault ``pi_swap`` fails ``load_delay_buf_8`` in sign-off. ``brwire receiver`` does not yet stop on a changed committed order. That is item 7 of the issue of the third review's repairs, which comes next, and is not built in this change.
   * - Y4
     - The rule comparison could only see X1's misses on held-out stages: the slow-slew development limit stages pass under the old rule in three of four failing pairs (order 2, worst 0.11), while the misses sit at fast slews, which only the held-out limit stages held.
     - medium
     - The development set has limit stages at a fast slew as well as a slow one, and the rule is chosen on the development set alone.
     - ``brwire stages --load-report`` compares the rules on the development stages and the dip stages only, and the held-out set is simulated only by the sign-off benches. In ``reports/load.md`` the old rule (``next``) leaves 5 development stages outside the bound: the fast-slew limit stage of rising buf_8 on met1 in both twins at tt and ff, and the slow-slew one of hdll at tt. The slow-slew limit stages of the other three pairs are inside, as Y4 found.

Runs of the review scripts
--------------------------

The scripts were run from the work tree on 2026-12-20 with ``PDK_ROOT`` set to the installed kit.

``python3 scripts/review_pi_range.py`` drives hd buf_8 with a 50 ps falling input into met1 ended by hd inv_2 and compares the pi with a 128-section ladder. Its default corner is ff_100C_1v95, and ``--corner tt_025C_1v80`` gives the tt columns. The per-unit values are the nominal met1 figures at both corners, as in the reviewers' case. The wire model pairs ff_100C_1v95 with the min technology LEF instead, whose met1 has 0.75 ohm/um against 0.893 at nom. The ladder ends in a real inv_2, while the pi holds the receiver as its pin capacitance (4.11 fF, pin A of the committed tt library), so the errors carry the receiver's share (R12) as well as the reduction's. An error is the pi's driving-point figure against the ladder's.

.. list-table::
   :header-rows: 1

   * - Length (mm)
     - Delay error, ff
     - Slew error, ff
     - Delay error, tt
     - Slew error, tt
   * - 0.5
     - +0.2%
     - +0.3%
     - +0.3%
     - +1.1%
   * - 1
     - -0.1%
     - -0.4%
     - -0.1%
     - +0.1%
   * - 1.5
     - -0.2%
     - -4.1%
     - -0.3%
     - -2.9%
   * - 2
     - +0.7%
     - -9.9%
     - +0.3%
     - -8.2%
   * - 3
     - +4.6%
     - -13.9%
     - +3.7%
     - -13.4%
   * - 4
     - +9.4%
     - -9.8%
     - +8.3%
     - -10.0%

``python3 scripts/review_fall_window.py`` steps a 660 ohm source from 1 to 0 into the pi of 2 mm of open met1 (28 fF, 857 ohm, 141 fF) and gives the charge-matched Ceff over the window up to each near-end crossing.

.. list-table::
   :header-rows: 1

   * - Near end reaches
     - At (ps)
     - Ceff (fF)
   * - 80%
     - 4.6
     - 30.8
   * - 50%
     - 20.9
     - 42.9
   * - 20%
     - 193.8
     - 127.0

``build/venv/bin/python scripts/review_receiver_load.py`` runs the R12 stage, hd inv_2 at tt_025C_1v80 with a 20 ps input into 60 um of met4 and hd inv_2, through the direct-run code, once with the line ended by the receiver and once by its written pin capacitance (4.112 fF). It repeats the pair for several loads on the receiver's own output. 7.553 fF is the load at which the pin capacitance was measured, and the direct runs use it. A figure is the capacitor-ended run against the receiver-ended one.

.. list-table::
   :header-rows: 1

   * - Receiver output load (fF)
     - Input edge
     - Delay
     - Transition
   * - 0
     - rise
     - +6.4%
     - +5.6%
   * - 0
     - fall
     - +3.1%
     - -5.7%
   * - 0.5
     - rise
     - +6.3%
     - +6.0%
   * - 0.5
     - fall
     - +3.2%
     - -6.0%
   * - 7.553
     - rise
     - +5.9%
     - +6.6%
   * - 7.553
     - fall
     - +3.0%
     - +2.1%
   * - 20
     - rise
     - +5.6%
     - +6.6%
   * - 20
     - fall
     - +2.4%
     - +4.6%

``build/venv/bin/python scripts/review_ss_models.py --jobs 2`` (WR15) was run at commit 766203a on 2026-12-20 and took 445.8 s of ngspice CPU in 52 sweeps. It runs the characteriser's own decks for hd and hdll inv_2 and buf_8 at tt_025C_1v80 and ss_n40C_1v44 with two model sets, the kit's combined models and its older ``libs.tech/ngspice`` set, and compares 16 entries a cell and corner with the kit's tables: cell_rise, cell_fall, rise_transition and fall_transition at the 2nd and 5th slew by the 2nd and 5th load of the kit's own index. A figure is the geometric mean of brwire over kit.

.. list-table::
   :header-rows: 1

   * - Cell
     - Models
     - tt
     - ss
     - ss / tt
   * - hd inv_2
     - combined
     - 0.975
     - 0.893
     - 0.917
   * - hd inv_2
     - ngspice
     - 0.891
     - 0.961
     - 1.078
   * - hdll inv_2
     - combined
     - 0.926
     - 0.838
     - 0.905
   * - hdll inv_2
     - ngspice
     - 0.851
     - 0.862
     - 1.013
   * - hd buf_8
     - combined
     - 0.806
     - 0.678
     - 0.842
   * - hd buf_8
     - ngspice
     - 0.738
     - 0.770
     - 1.044
   * - hdll buf_8
     - combined
     - 0.728
     - 0.592
     - 0.814
   * - hdll buf_8
     - ngspice
     - 0.662
     - 0.625
     - 0.943

With the combined models every cell falls against the kit by 8 to 19% from tt to ss, and with the older set the same decks move by -6 to +8%. The reviewers' run, whose entries are not known, gave 0.822 to 0.685 (hd buf_8), 0.769 to 0.584 (hdll buf_8), 0.988 to 0.908 (hd inv_2) and 0.968 to 0.819 (hdll inv_2), and 0.95 to 1.09 with the older set, so the two runs agree in kind but not to the figure, and hdll buf_8 at 0.943 lies just outside the reviewers' range. Against the older set, the combined models give figures 7 to 10% larger with their tt section, at tt and at the temperature and supply of ss alike, and 3 to 12% smaller with their ss section, so the shift lies in the ss process section and not in the decks or the operating conditions. buf_8's own gap at tt closes with 8 fF from its internal node (``a_27_47#`` in hd, ``Ab`` in hdll) and from its output to VGND (1.018 for hd and 0.973 for hdll), and 4 fF on both nodes leaves it at 0.918 and 0.854. That capacitance moves ss/tt by at most 0.02, so it does not explain the corner's share.

``build/venv/bin/python scripts/review_load_orders.py --jobs 4``, run on 2026-12-20 from the sources of f9635ff, runs four hd buf_8 stages on the full line ended by a capacitor at its settled section count (N), on the loads of order 1 to 4 and on the pi with its capacitors swapped. The first two are the stages of R1 and S1, the last two the fixed held-out stage of T1 at both edges. An error is the load's cell delay or driver transition against the full line's. The chosen order is the adopted rule's, and the linear driver's figure of each order up to it is its share of the bound from the converged ladder.

.. list-table::
   :header-rows: 1

   * - Stage
     - Chosen order
     - Linear driver against the ladder
     - Order 1
     - Order 2
     - Order 3
     - Order 4
     - Pi swapped
   * - ff_100C_1v95, met1, 3 mm, 50 ps fall (N 32)
     - 2
     - 4.813, 0.069
     - +3.2%, -14.8%
     - -0.3%, +0.2%
     - -0.1%, +0.1%
     - -0.1%, 0.0%
     - +67.6%, +99.1%
   * - ff_100C_1v95, met1, 4 mm, 50 ps fall (N 32)
     - 3
     - 8.381, 0.424, 0.042
     - +7.6%, -13.3%
     - -0.6%, -2.4%
     - -0.1%, +0.4%
     - -0.1%, +0.1%
     - +92.5%, +156.8%
   * - tt_025C_1v80, met4, 3 mm, 50 ps rise (N 16)
     - 1
     - 0.067
     - 0.0%, +0.1%
     - 0.0%, 0.0%
     - 0.0%, 0.0%
     - 0.0%, 0.0%
     - +11.9%, -6.2%
   * - tt_025C_1v80, met4, 3 mm, 50 ps fall (N 16)
     - 2
     - 0.259, 0.002
     - -0.1%, +0.1%
     - 0.0%, 0.0%
     - 0.0%, 0.0%
     - 0.0%, 0.0%
     - +18.0%, -1.5%

Orders 3 and 4 of the 4 mm stage agree with the figures of S1 (+0.4% and +0.1% on transition), while orders 1 and 2 read -13.3% and -2.4% here against -9.8% and -5.3% there. The line of S1 ended in a real inv_2 and this one in its written capacitance, and the receiver's share (R12) is largest where the reduction is poorest, so the two are not the same comparison. The swap moves the T1 stage's delay by +11.9% against the reviewer's +11.5%. The reviewer found the falling edge of the same line at order 2, and the adopted rule gives order 2 there as well. The rule before X1, whose ramp was fitted on the lumped total and held against the next order, gave order 1 (a move of 0.13% to order 2).

``build/venv/bin/python scripts/review_limit_orders.py --jobs 4``, run on 2026-12-20 from the sources of f9635ff, works the cases of X1, Y1 and Y2 on the committed libraries (60 sweeps, 60 from the cache, 44.7 s of ngspice CPU time). For X1 it runs rising buf_8 on 3.7 and 4 mm of met1 with 20 and 100 ps inputs, on the full line ended by a capacitor at its settled section count (N), on the pi, on order 2 and on the adopted rule's order. It gives Rd and the two ramps of the linear driver, each rule's order (next, fitted, intrinsic and step_fitted), and each load's cell delay and driver transition against the full line, in percent and as a share of the bound.

.. list-table::
   :header-rows: 1

   * - Stage
     - N
     - Rd (kohm), fitted and intrinsic ramps (ps)
     - Orders (next, fitted, intrinsic, step_fitted)
     - Pi
     - Order 2
     - Adopted rule's order
   * - hd tt_025C_1v80 3700 um 20 ps
     - 32
     - 0.946, 239.6, 17.0
     - 2, 2, 3, 3
     - +1.08% (0.22) / -3.95% (0.79)
     - -0.26% (0.05) / -0.02% (0.00)
     - 3: -0.07% (0.01) / +0.09% (0.02)
   * - hd tt_025C_1v80 3700 um 100 ps
     - 32
     - 0.946, 239.6, 19.2
     - 2, 2, 3, 3
     - +0.70% (0.14) / -3.87% (0.77)
     - -0.27% (0.05) / -0.04% (0.01)
     - 3: -0.05% (0.01) / +0.08% (0.02)
   * - hd tt_025C_1v80 4000 um 20 ps
     - 32
     - 0.946, 254.3, 17.0
     - 1, 1, 4, 4
     - +3.23% (0.65) / -5.66% (1.13)
     - -0.73% (0.15) / -0.10% (0.02)
     - 4: -0.09% (0.02) / +0.03% (0.01)
   * - hd tt_025C_1v80 4000 um 100 ps
     - 32
     - 0.946, 254.2, 19.2
     - 1, 1, 4, 4
     - +2.44% (0.49) / -5.55% (1.11)
     - -0.65% (0.13) / -0.09% (0.02)
     - 4: -0.07% (0.01) / +0.05% (0.01)
   * - hd ss_n40C_1v44 3700 um 20 ps
     - 16
     - 2.724, 683.5, 39.4
     - 2, 2, 2, 2
     - -0.23% (0.05) / -0.35% (0.07)
     - -0.02% (0.00) / +0.10% (0.02)
     - 2: -0.02% (0.00) / +0.10% (0.02)
   * - hd ss_n40C_1v44 3700 um 100 ps
     - 16
     - 2.724, 684.0, 39.5
     - 2, 2, 2, 2
     - -0.31% (0.06) / -0.38% (0.08)
     - -0.04% (0.01) / +0.08% (0.02)
     - 2: -0.04% (0.01) / +0.08% (0.02)
   * - hd ss_n40C_1v44 4000 um 20 ps
     - 16
     - 2.724, 725.6, 39.4
     - 2, 2, 2, 2
     - -0.61% (0.12) / -0.59% (0.12)
     - -0.02% (0.00) / +0.17% (0.03)
     - 2: -0.02% (0.00) / +0.17% (0.03)
   * - hd ss_n40C_1v44 4000 um 100 ps
     - 16
     - 2.724, 726.1, 39.5
     - 2, 2, 2, 2
     - -0.66% (0.13) / -0.62% (0.12)
     - -0.05% (0.01) / +0.15% (0.03)
     - 2: -0.05% (0.01) / +0.15% (0.03)
   * - hd ff_100C_1v95 3700 um 20 ps
     - 32
     - 0.815, 206.3, 16.3
     - 2, 2, 3, 3
     - +0.23% (0.05) / -4.63% (0.93)
     - -0.21% (0.04) / +0.01% (0.00)
     - 3: -0.09% (0.02) / +0.08% (0.02)
   * - hd ff_100C_1v95 3700 um 100 ps
     - 32
     - 0.815, 206.9, 20.1
     - 2, 2, 3, 3
     - -0.02% (0.00) / -4.46% (0.89)
     - -0.24% (0.05) / +0.00% (0.00)
     - 3: -0.05% (0.01) / +0.08% (0.02)
   * - hd ff_100C_1v95 4000 um 20 ps
     - 32
     - 0.815, 218.9, 16.3
     - 1, 1, 4, 4
     - +2.25% (0.45) / -6.45% (1.29)
     - -0.61% (0.12) / -0.05% (0.01)
     - 4: -0.08% (0.02) / +0.04% (0.01)
   * - hd ff_100C_1v95 4000 um 100 ps
     - 32
     - 0.815, 219.6, 20.1
     - 1, 1, 4, 4
     - +1.62% (0.32) / -6.33% (1.27)
     - -0.59% (0.12) / -0.06% (0.01)
     - 4: -0.06% (0.01) / +0.05% (0.01)
   * - hdll tt_025C_1v80 3700 um 20 ps
     - 32
     - 0.876, 227.8, 17.4
     - 1, 1, 4, 4
     - +3.46% (0.69) / -4.55% (0.91)
     - -0.70% (0.14) / -0.03% (0.01)
     - 4: -0.09% (0.02) / +0.06% (0.01)
   * - hdll tt_025C_1v80 3700 um 100 ps
     - 32
     - 0.876, 228.4, 18.3
     - 1, 1, 4, 4
     - +2.75% (0.55) / -4.57% (0.91)
     - -0.61% (0.12) / -0.07% (0.01)
     - 4: -0.07% (0.01) / +0.05% (0.01)
   * - hdll tt_025C_1v80 4000 um 20 ps
     - 32
     - 0.876, 241.5, 17.4
     - 1, 1, 4, 4
     - +5.76% (1.15) / -6.88% (1.38)
     - -1.26% (0.25) / -0.13% (0.03)
     - 4: -0.11% (0.02) / +0.05% (0.01)
   * - hdll tt_025C_1v80 4000 um 100 ps
     - 32
     - 0.876, 242.2, 18.3
     - 1, 1, 4, 4
     - +4.68% (0.94) / -6.83% (1.37)
     - -1.08% (0.22) / -0.19% (0.04)
     - 4: -0.08% (0.02) / +0.02% (0.00)
   * - hdll ss_n40C_1v44 3700 um 20 ps
     - 16
     - 2.222, 565.1, 34.4
     - 2, 2, 2, 2
     - -1.49% (0.30) / -0.94% (0.19)
     - -0.06% (0.01) / +0.27% (0.05)
     - 2: -0.06% (0.01) / +0.27% (0.05)
   * - hdll ss_n40C_1v44 3700 um 100 ps
     - 16
     - 2.222, 564.9, 34.4
     - 2, 2, 2, 2
     - -1.44% (0.29) / -0.99% (0.20)
     - -0.06% (0.01) / +0.22% (0.04)
     - 2: -0.06% (0.01) / +0.22% (0.04)
   * - hdll ss_n40C_1v44 4000 um 20 ps
     - 16
     - 2.222, 599.6, 34.4
     - 1, 1, 2, 2
     - -2.35% (0.47) / -1.35% (0.27)
     - -0.04% (0.01) / +0.23% (0.05)
     - 2: -0.04% (0.01) / +0.23% (0.05)
   * - hdll ss_n40C_1v44 4000 um 100 ps
     - 16
     - 2.222, 599.4, 34.4
     - 1, 1, 2, 2
     - -2.26% (0.45) / -1.30% (0.26)
     - -0.06% (0.01) / +0.29% (0.06)
     - 2: -0.06% (0.01) / +0.29% (0.06)
   * - hdll ff_100C_1v95 3700 um 20 ps
     - 32
     - 0.711, 187.9, 16.3
     - 1, 1, 4, 4
     - +4.51% (0.90) / -3.31% (0.66)
     - -1.14% (0.23) / -0.17% (0.03)
     - 4: -0.08% (0.02) / +0.00% (0.00)
   * - hdll ff_100C_1v95 3700 um 100 ps
     - 32
     - 0.711, 188.1, 18.2
     - 1, 1, 4, 4
     - +3.57% (0.71) / -3.20% (0.64)
     - -0.97% (0.19) / -0.13% (0.03)
     - 4: -0.06% (0.01) / +0.07% (0.01)
   * - hdll ff_100C_1v95 4000 um 20 ps
     - 32
     - 0.711, 199.1, 16.3
     - 1, 1, 4, 4
     - +6.90% (1.38) / -5.11% (1.02)
     - -1.75% (0.35) / -0.18% (0.04)
     - 4: -0.10% (0.02) / +0.08% (0.02)
   * - hdll ff_100C_1v95 4000 um 100 ps
     - 32
     - 0.711, 199.4, 18.2
     - 1, 1, 4, 4
     - +5.53% (1.11) / -5.07% (1.01)
     - -1.47% (0.29) / -0.23% (0.05)
     - 4: -0.08% (0.02) / +0.05% (0.01)

Of the 48 figures, the pi put 11 outside the bound, worst 1.379 (hdll ff_100C_1v95, 4 mm, 20 ps, cell delay), order 2 none, worst 0.349, and the adopted rule's order none, worst 0.058.

For Y1 it takes hd buf_8 at ff_100C_1v95 rising on met1 with the intrinsic ramp, gives the order held against the next order by 0.5% and the adopted rule's order, the pi's and order 2's linear figures against the converged ladder (delay, transition), and the transistor driver on the pi against the full line.

.. list-table::
   :header-rows: 1

   * - Stage
     - Order against the next
     - Adopted order
     - Ladder sections
     - Pi against the ladder
     - Order 2 against the ladder
     - Transistor on the pi
   * - 3775 um 7.5 ps
     - 1
     - 3
     - 64
     - -3.09%, -0.54%
     - -2.88%, -0.18%
     - +0.76% (0.15) / -5.03% (1.01)
   * - 3775 um 50 ps
     - 1
     - 3
     - 64
     - -3.06%, -0.53%
     - -2.89%, -0.18%
     - +0.47% (0.09) / -5.01% (1.00)
   * - 3775 um 200 ps
     - 1
     - 3
     - 64
     - -2.69%, -0.54%
     - -3.03%, -0.12%
     - +0.24% (0.05) / -4.74% (0.95)
   * - 3800 um 7.5 ps
     - 1
     - 3
     - 64
     - -2.75%, -0.54%
     - -3.07%, -0.19%
     - +0.94% (0.19) / -5.19% (1.04)
   * - 3800 um 50 ps
     - 1
     - 3
     - 64
     - -2.72%, -0.53%
     - -3.09%, -0.18%
     - +0.65% (0.13) / -5.11% (1.02)
   * - 3800 um 200 ps
     - 3
     - 3
     - 64
     - -2.35%, -0.54%
     - -3.22%, -0.12%
     - +0.35% (0.07) / -4.90% (0.98)

For Y2 it drives the same buf_8 at tt_025C_1v80 with a falling input on 4 mm of met1 from a step behind Rd, and gives the move from order 6 to order 7 and the order that the step held against the next order by 0.5% would take.

.. list-table::
   :header-rows: 1

   * - Slew (ns)
     - Driving-point delay (ps)
     - Move from order 6 to 7 (%)
     - The same as a share of the bound
     - Order against the next
     - Adopted order
   * - 1.4
     - 14.09
     - 0.516
     - 0.0154
     - none (rule step_next: order 6 still moves at the next order by 0.516% with the step source, and no order above 6 is built)
     - 3
   * - 1.49
     - 13.94
     - 0.563
     - 0.0165
     - none (rule step_next: order 6 still moves at the next order by 0.563% with the step source, and no order above 6 is built)
     - 3
