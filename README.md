# brwire

brwire characterises sky130 standard cells of the hd and hdll libraries from their transistor netlists in ngspice and writes NLDM Liberty that OpenSTA and Yosys read. It reads every threshold, unit, derate and operating condition from the kit's own Liberty header, simulates with the kit's combined device models, and refines each table's grid until its bilinear estimate holds between points. It reads the per-unit resistance and capacitance of met1 and met4 from the technology LEF, bounds each driver's wire lengths by its own tables, and runs each stage of a cell driving a long line in ngspice at transistor level, on a ladder refined until it settles. Each stage's line is reduced to a moment-matched RC load whose order is chosen for the stage, the pi being the first, and sign-off holds the driver on that load to the full line at every corner. Those direct runs are also the reference for the long-wire models still to come: effective capacitance by charge matching and the second-order driver model of the fractional-order interconnect thesis.

## Setting up

On a fresh machine with the tools listed below, two commands serve:

```
make          # characterise with refinement, compute the wire limits, draw the study sets, run the development set
make test     # unit tests, characterisation on the committed index, and signoff run on both twins
```

Both characterise inv_2 and buf_8 of both twins at the three corners tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95 (`make libs CORNERS=tt_025C_1v80` rebuilds one corner's libraries). `make JOBS=2` runs two ngspice processes at once, where the default is every core the process may use. The job count changes no result and is named in no written file. Both first make a virtual environment in `build/venv` and install brwire with numpy, liberty-parser, matplotlib and pytest into it, leaving the Python on your PATH unchanged. The tests need the sky130 kit at `$PDK_ROOT` and stop with one message when it is missing.

## Tools

| Tool | Used for |
| --- | --- |
| ngspice 45 | every simulation |
| `signoff` | the project's sign-off, `signoff run signoff/brwire_hd.toml` and `signoff/brwire_hdll.toml` |
| OpenSTA (`sta`) and Yosys | reading the written Liberty, in the tests and in sign-off, and OpenSTA reading every written SPEF |
| the sky130 kit at `$PDK_ROOT` | Liberty headers, cell netlists, LEF and device models |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which `make` and CI print.

spicelib 1.6.4 is not used. Its `SpiceEditor` refuses lower-case instance names such as `vvgnd`, which ngspice accepts, and its ngspice runner returns only the exit code, adds `-o` and `-r` switches that merge ngspice's error output into the log, and gives no CPU time of the ngspice process. brwire fills its deck templates as text and runs ngspice with its own runner in `brwire/sim.py`. scipy is not installed yet because no part built so far imports it. matplotlib draws the one plot of the load study, `build/load_pi_errors.png`.

## Commands

| Command | Does |
| --- | --- |
| `brwire header --twin hd --corner tt_025C_1v80` | prints the kit header values that every measurement uses |
| `brwire characterize --twin T --corner C --cells ... --refine --out lib` | characterises with refinement and writes `LIBRARY.lib` and `LIBRARY.index.json` |
| `brwire characterize ... --index lib/LIBRARY.index.json --out build/lib` | characterises on a committed index without refinement, as CI does |
| `brwire wire --sets tests/cases/study/sets.json --report reports/wire.md` | prints the per-unit wire values and every driver's length limits, draws the study sets and writes the wire report |
| `brwire stages --sets tests/cases/study/sets.json --set dev --out build/stages --report reports/stages.md` | runs one study set in ngspice with both terminations, writes each stage's SPEF, Verilog and SDC, has OpenSTA read them, and writes the stage report |
| `brwire stages ... --load-report reports/load.md --plot build/load_pi_errors.png` | runs the same stages on the pi, on their chosen loads and on the load of every compared order rule, maps the rules' orders and runs the stages where one falls, writes each chosen load's SPEF beside the ladder's, and writes the load report and its plot |
| `brwire receiver --sets tests/cases/study/sets.json --set dev --longest 300 --report reports/receiver.md` | runs the short stages of a set on the real receiver, its pin capacitance and the two-piece receiver, and writes the receiver report |
| `brwire bench load --twin T --cell C` | the sign-off bench of the load and pi rows, run by `signoff run` at each corner (it needs sign-off's environment) |
| `brwire pending` | prints `signoff/pending` and fails if a row covers an accuracy gate |

Every subcommand takes `--help`. Cells are given by short name (`inv_2`) or full kit name (`sky130_fd_sc_hd__inv_2`), each once. A bad input stops with a one-line error and writes nothing. Bad inputs include a missing `$PDK_ROOT`, a corner the kit has no Liberty for, a cell the kit's netlist or the corner's kit Liberty lacks, a cell brwire has no arcs for, and an index that fails the checks below, such as the index of another corner.

Every output is checked before the first sweep: `--out`, `--report` and `--sets`, with the `--cache` and `--runs` folders. A path under a regular file, a folder given where a file is due (or a file where a folder is due) and a folder that cannot be written each stop the run in one line that names the path.

## Runs

`--jobs` sets the number of ngspice processes, one thread each, and defaults to the cores the process may use. A count below 1 is refused. The run options `--jobs`, `--cache` and `--runs` change how a run is carried out and not what it computes, so they are left out of the command named in every written library, index, report and study file, and `make JOBS=2` writes the same files as `make`. Each batch of sweeps runs in a folder of its own under `build/run/`, named by the process ID and a random suffix, so that several runs can share a clone and a cache. The folder is removed when the batch succeeds or is interrupted, and kept when it fails, because the error names the deck in it.

Results are cached under `build/cache/` by the content of each deck and of every file it includes. An entry holds the values, the ngspice CPU time and the date of the run that simulated them. An entry that cannot be used (truncated, garbled, of another key or lacking a value) is named in one line, renamed to `KEY.json.unusable` and simulated again. It is never turned into a value.

Progress is printed as one count of sweeps done out of planned for each phase and refinement round, with cached sweeps summarised in one line a batch. Ctrl-C, or SIGTERM, stops the run at once with one line and exit status 130 (143 for SIGTERM). Every ngspice process of the batch is killed, and a sweep whose ngspice was killed is never cached. The sweeps that finished before the interrupt stay in the cache, because each entry is whole, and the next run replays them. No Liberty, index or report is written.

## Characterisation

The input is a straight ramp whose 20 to 80 percent time equals the table's input transition times the header's `slew_derate_from_library` (1.0 for hd, 0.75 for hdll). Delay runs from the input threshold to the output threshold, and the output transition is the measured threshold-to-threshold time divided by the derate. Each edge is its own transient in a sweep that loads the models once.

`max_capacitance` is the load at which the slower output edge reaches `default_max_transition` with the input at `default_max_transition`. Each cell's grid starts at 8 geometric points from 5 ps to `default_max_transition` and from 0.5 fF to `max_capacitance`. Every axis midpoint and every grid-cell centre is then simulated, and an interval whose bilinear estimate misses such a point by more than 0.6 of the bound (5% or 2 ps, whichever is larger) is split, for at most 4 rounds. Pin capacitance is the charge drawn from the input source over a full swing divided by the swing, for each edge, at the fourth point of each starting axis.

A committed index is checked when it is read, before any simulation. Each cell appears once, by short or full name, with `slews` and `loads` of at least two positive, strictly increasing numbers. The slews end at or below `default_max_transition`. The loads must end at or below the cell's `max_capacitance`, which is checked as soon as that is measured, before any table sweep. Index values are rounded to six significant digits, so an end may pass its limit by 5e-6 of it. Every error names the file, the cell and the axis.

`make` writes the refined libraries under `lib/` with their index files, and the reports under `reports/`. CI characterises afresh on the committed index without refinement and writes `build/lib/`, which sign-off judges and compares with `lib/` (`[[rebuilt]]`).

Each report names the last commit that changed its sources (`brwire/`, `decks/`, `pyproject.toml` and, on a committed index, the index file), and says whether they had uncommitted changes. That state is taken once, before anything is written, and the generated files are not part of it. The report's last paragraph gives the sweeps, the date and the ngspice CPU time of the runs that simulated its results, taken from the cache entries when they are replayed. Each file is put in place through a temporary file of its own in the same folder, so runs that share a clone never write over each other's. A file whose text would not change is not rewritten, and a report whose tables and figures are unchanged keeps the record of the run that first made them, so a rerun on unchanged sources leaves `git status` clean.

## Receiver model

Every input pin carries Liberty's two-piece receiver model as a `receiver_capacitance` group beside its `capacitance`, `rise_capacitance` and `fall_capacitance`. `receiver_capacitance1_rise` and `receiver_capacitance2_rise` are C1 and C2 of a rising input, and the `_fall` pair those of a falling one, each a table of input transition on the cell's own slew index (template `receiver_cap_N`, variable `input_net_transition`). C1 is the charge drawn from the input source while the pin moves from the first slew threshold of its edge to the delay threshold, divided by that voltage, and C2 the same from the delay threshold to the other slew threshold (20 to 50% and 50 to 80% of the swing in both twins). The input is a straight ramp of the table's slew and the output carries the load of the pin capacitance (the fourth point of the starting load axis), as for the charge-over-swing capacitance. The same transient also gives the charge before, after and past the ramp, and at the slew of the pin capacitance all five charges must add up to the charge over the full swing of the pin capacitance's own deck within 1%, or the characterisation stops. The characterisation report gives every C1 and C2, that check, and how far each figure moves with the output at 0.5 fF and at `max_capacitance` instead. In the reports written from the sources of 80e25bd, inv_2 moves by up to 51% between those loads (C2 of a rising input at hd ss_n40C_1v44 with 0.5 fF) and buf_8 by up to 6.8%, and the charges add up to within 0.003%.

`brwire receiver` runs every development stage of at most 300 um with three endings, the real receiver, a capacitor of its pin capacitance and the two-piece receiver, and writes `reports/receiver.md`. In ngspice the two-piece receiver is C1 from the far end to ground plus C2 - C1 from the far end to a node that a B-source holds at the far end's voltage clipped at the delay threshold, because a capacitor valued by its own voltage hangs ngspice at the project's tolerances. C1 and C2 are looked up at the far-end transition of the two-piece run itself, starting from the capacitor-ended run's, until it moves by less than 1%, for at most 4 rounds. The same command measures the receiver again with the characteriser's deck, stops if that differs from the library, and runs two other pairs of windows on the same stages. In the run of 2026-12-20 on 154 stage edges the capacitor put 36 of 616 figures outside the bound (worst 2.08 of it) and the two-piece receiver none (worst 0.71). Windows over the whole ramp put 4 outside, and counting in C2 the charge drawn after the ramp put 49 outside.

A prediction ends the line in C1 until the far end crosses the delay threshold and in C2 after it. `brwire/waveform.py` solves an RC chain ended that way, driven at its near end by any source that gives a current from the near voltage and the time (a saturated ramp behind a resistance now), by second-order Gear steps with Newton on the charge balance. Its tests hold it to a constant-current case written out and to ngspice running the same chain, with the receiver as C1 to ground plus C2 - C1 to a node held by a B-source at the far end's voltage clipped at the threshold.

## Wires and direct runs

A wire is a uniform line on met1 (0.14 um) or met4 (0.30 um). Its resistance per micron is RPERSQ over the width, and its capacitance per micron is CPERSQDIST times the width plus twice EDGECAPACITANCE. Both are read from the technology LEF of the corner's RC corner (nom at tt, max at ss, min at ff). The three LEF files differ only in resistance. `reports/wire.md` gives each value with its file and line.

A stage is a driver arc with its side state, an input edge and slew, a layer and a length at one corner. The line is N identical pi sections, R/N with C/(2N) at each end. It is ended either by the A pin of inv_2 of the same twin or by a capacitor equal to that pin's written capacitance. The receiver's own output carries the load at which that capacitance was measured (7.55 fF for hd at tt), because the receiver's load moves the driver's falling transition by several percent (see the R12 runs in `doc/design_review.rst`). One deck holds the stage at 8, 16, 32 and 64 sections for both terminations, all driven by one input source, so the models load once and one transient per edge gives every count. N doubles from 8 until cell delay, far-end delay and far-end transition each move by less than 0.5%, for at most 9 doublings, and a further deck runs the next counts when 64 is not enough. The figures at twice the settled N must stay within 0.5% as well. A line that does not settle is an error. Each run gives cell delay, driver output transition, far-end delay and far-end transition by the header's thresholds and derate.

A driver's wire lengths run from 20 um to 4 mm. A length stops where the line and the receiver's pin capacitance exceed the driver's written `max_capacitance` over 1.05, or where the far-end transition exceeds `default_max_transition` over 1.05. The margin is the accuracy bound's own 5%, so that a prediction within the bound still looks up the receiver's capacitance, or the next stage of a path, inside its table. The far end is judged at the last slew of the driver's index, on the worse of both edges and both terminations. Its limit is found by 10 bisections on a logarithmic scale between 20 um and the load limit, with lengths floored to 0.1 um, and the wire report gives the first length found outside beside the last one inside. `brwire wire` prints both limits for each twin, corner, cell and layer.

A study file is checked when it is read and again against the written libraries before any run. Each limit must carry a binding of load, slew or length that agrees with its figures. Its far-end transition must be within `default_max_transition` over 1.05, and its length within 4 mm and within the load limit that the libraries give now. Its input slew must be the driver's last index slew, and its `max_capacitance`, receiver capacitance and `default_max_transition` must be those of the libraries. Every stage's total load must stay within `max_capacitance` over 1.05. A direct run of a study stage whose far-end transition passes the header's own `default_max_transition` stops the run with an error naming the stage, before anything is written.

The study sets are drawn with a fixed seed into `tests/cases/study/sets.json`. Each twin, corner, cell and layer gets 12 lengths, one in each of 12 equal logarithmic strata from 20 um to its limit. Each pair of neighbouring strata gives one length to the development set and one to the held-out set, so both sets span every allowed length. Slews are drawn the same way over the driver's slew index, and every length and slew pair runs at both input edges. A stage whose slew or total load equals an index value of the driver's tables is drawn again. A stratified draw need not come near the top of its last stratum, so every limit also has stages at its full length, at both edges, with a slew that is the geometric mean of two neighbours of the driver's index, rounded to four digits.

| Set | Slew between | hd buf_8 at tt |
| --- | --- | --- |
| development | the second and third index slews | 16.97 ps |
| development | the last two index slews | 1274 ps |
| held-out | the first two index slews | 7.515 ps |

A limit stage whose total load falls on an index value stops the draw with an error, since it cannot be moved. The held-out set also holds two fixed stages: hd buf_8 on 3 mm of met4 at tt with a 50 ps input, kept for the planted pi-swap fault, and hd inv_2 on met1 at tt at its full limit length with a 1.45 ns input, between the last two slews of its index. That gives 384 development and 340 held-out stages. The load order of every stage of both sets is chosen when the sets are drawn and written beside its edge (see below). `make` runs the development set. The held-out set is left for the sign-off benches.

`make` draws the sets and chooses the orders again on every run, from the committed libraries. The draw is fixed by its seed, so the file is rewritten only when a library, a limit or the rule has changed, and a changed file is committed with the libraries that made it.

Each stage of a run is written as SPEF (`*D_NET` with every internal node, in the Liberty's units) with its Verilog and SDC under `build/stages/`. `sta/stage.tcl` reads them with the written Liberty, and brwire fails the run when OpenSTA prints a warning or an error, leaves the net unannotated, or reports a wire capacitance or a pi model on either edge that does not match the written line. `*R_NET` is never written, because OpenSTA 3.1.0 applies a reduced pi to the rising arc alone and times the falling arc against the receiver pin only.

## Moment-matched loads

Each stage's line, ended by the receiver's written pin capacitance, is reduced to an RC ladder C1, R1, C2, ... C(q+1) seen from the driver, which matches the first 2q+1 moments y1 to y(2q+1) of the driving-point admittance Y(s) = y1 s + y2 s^2 + ... The moments come in closed form from the series of the line's ABCD matrix, in ps, fF and kohm. The ladder of order q is the Cauer realisation at infinity of the [q/q] Pade approximant of Y(s)/s. Order 1 is the pi (C far = y2^2 / y3, R = -y3^2 / y2^3, C near = y1 - C far, which for an open line of resistance R and capacitance C gives C near = C/6, a resistance of 12R/25 and C far = 5C/6). The Pade and Cauer steps are taken in exact rational arithmetic on the line scaled to one ohm and one farad, because in floating point the Hankel system of order 6 already gives a negative resistor. The capacitors of every order add up to the total, a non-positive element is an error, and each ladder's own moments must give back those of the line to 1e-6. A line with no resistance is the lumped total capacitance, flagged as lumped. No study line is one.

The order is the lowest at which the driving-point delay and transition of a linear driver on the load come within 0.1 of the bound (5% or 2 ps, whichever is larger) of the same driver's figures on the converged ladder. Above order 6 the rule stops with an error. The linear driver is a straight ramp behind Rd, solved exactly through the modes of the ladder it drives. Rd is the slope of the driver's transition table against load at the stage's slew and total capacitance (the slope of the bilinear surface), times the derate, over ln((1 - a) / (1 - b)) where a and b are the shares of the swing moved at the first and last slew thresholds (ln 4 for 20 and 80%). The ramp is the driver's intrinsic transition: its own transition, by the same thresholds and derate, is the table's at the stage's slew and the smallest load of the index. The delay runs from the ramp's crossing of the delay threshold to the driving point's. The converged ladder is the line in 32 equal pi sections, doubled until the linear driver's figures move by less than 0.01 of the bound, and the finer of the last two is taken (64 or 128 sections on the study lines). The rule never simulates the transistor driver, because held against the converged ladder it would run the gate's own reference on the held-out stages.

The rule was chosen from four candidates, compared in `reports/load.md` on the development set with its limit stages and on dip stages, which are placed wherever a candidate's order falls on a map of lengths and slews as the length grows. Each candidate's orders on that map come from the linear driver alone. The transistor driver was then simulated on every candidate's load of every stage.

| Rule | Source | Each order held against | Limit |
| --- | --- | --- | --- |
| next | a ramp fitted so that behind Rd it gives the table's transition on the lumped total | the next order | a move of 0.5% |
| fitted | the same fitted ramp | the converged ladder | 0.1 of the bound |
| intrinsic | a ramp of the table's transition at its smallest load | the converged ladder | 0.1 of the bound |
| step_fitted | a step and the fitted ramp, each of which must hold | the converged ladder | 0.1 of the bound |

`next` was the rule up to commit a49962f. On rising buf_8 at 3.7 to 4 mm of met1 the fitted ramp lasts 188 to 254 ps at tt and ff, against 16 to 20 ps for the intrinsic ramp (`scripts/review_limit_orders.py`, see `doc/design_review.rst`). That is long enough that the driving point follows the ramp and the pi looks like order 2 and like the ladder, so `next` and `fitted` keep the pi there, and the transistor on it misses the full line by up to 1.39 of the bound (hdll buf_8 at ff, 4 mm of met1, 16.97 ps, cell delay +6.9%). `intrinsic` and `step_fitted` keep every development and dip stage inside the bound, and `intrinsic` does so with the lower orders (a sum of 490 over the 384 development stages against 524), so it is the rule. The figures are those of `reports/load.md`.

`brwire wire --sets` chooses the order of every stage of both sets from the written libraries and writes it into the study file. The sign-off benches read the committed order and never evaluate the rule, because a rule that chose inside a bench would reject a wrong pi in a faulty copy, and the fault would stop the bench instead of failing its row. A bench checks the study file and its limits. A test holds the committed orders equal to what the rule gives now, and `brwire stages` stops if they differ. Of the 724 committed stages, 615 take order 1, 67 order 2, 25 order 3 and 17 order 4.

`brwire stages` runs each stage's driver in ngspice on its pi and on its chosen load, one deck a stage for both edges, and compares the cell delay and driver transition with the capacitor-ended run of the full line. The reduction can stand only for a linear load, so its reference is the line ended by a capacitor of the receiver's value and not the receiver. Each chosen load is written as SPEF (`build/stages/ID/DESIGN.load.spef`) beside the ladder's, as a `*D_NET` with its internal nodes. Its far capacitor holds the receiver pin less the pin's own capacitance, which OpenSTA adds from Liberty. OpenSTA reads it with the stage's Verilog and SDC, and brwire fails the run on any warning or error, or when OpenSTA's wire capacitance or its own pi of the net differs from the chain written. With `--load-report` the same command also runs each stage on the load of every candidate rule and the dip stages of the map, on the full line and on each candidate's load. The map's orders come from a pool of Python processes, one a job. In the run that wrote `reports/load.md` from the sources of f9635ff, the map of 4 rules on 17592 points took 474.0 s of CPU, with 8 jobs. `reports/load.md` lists the rules compared, the map, the dip stages, every development stage with its elements and errors (a stage at its limit is marked), the pi's own error against length, and, for each driver, layer and corner, the longest stage below the first that took a higher order. That length is a finding, not a limit. The command stops with an error if the adopted rule leaves a development or dip stage outside the bound.

### The load gate in sign-off

Each configuration has a `command` bench for each driver, `load_inv_2` and `load_buf_8`, because sign-off gives a bench the netlist of one cell. At each corner the bench runs every held-out stage of its twin, cell and corner on the committed load, on the pi and on the full line, all from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, whose subcircuit must have the kit's ports. The pi of a stage of order 1 is its committed load, and the pi of any other stage runs in a deck of its own. The bench prints the worst error of each figure as a share of the bound (5% or 2 ps, whichever is larger), with the error in percent and ps and the stage where it falls, and then every stage outside the bound with its layer, length and slew.

| Spec row | Figure | Max |
| --- | --- | --- |
| `load_delay_inv_2`, `load_delay_buf_8` | worst driving-point delay error, as a share of the bound | 1.0 |
| `load_slew_inv_2`, `load_slew_buf_8` | worst driving-point transition error, as a share of the bound | 1.0 |
| `pi_delay_inv_2`, `pi_delay_buf_8` | worst driving-point delay error on the pi alone, as a share of the bound | 1.0 |
| `pi_slew_inv_2`, `pi_slew_buf_8` | worst driving-point transition error on the pi alone, as a share of the bound | 1.0 |

In the sign-off run of the sources of 6e21c2d the pi alone misses the bound on buf_8 over long met1 in both twins, by up to 2.80 times it in transition (hdll at ff, 4 mm, -14.01%), so `pi_delay_buf_8` and `pi_slew_buf_8` stand in `signoff/pending`, and sign-off gates the chosen load. The load rows hold at all three corners. The fault `pi_swap` in `signoff/brwire_hd.toml` applies `tests/faults/pi_swap.patch`, which swaps C near and C far where a pi is written into a deck, and must fail `load_delay_buf_8`. The fixed held-out stage, hd buf_8 rising on 3 mm of met4 at tt, takes order 1, and the swap moves its cell delay by +11.9% (see `doc/design_review.rst`, T1).

## Files

| Path | Contents |
| --- | --- |
| `brwire/` | kit reader (`kit`), runner, cache and run tallies (`sim`), deck filling, thresholds and settling time (`testbench`), starting grid and refinement (`grid`), committed index (`index`), characterisation, tables, Liberty writer and reader, wires (`wire`), direct runs and reduced-load runs (`stage`), length limits, study sets and load orders (`study`), moments, reduced loads, the linear driver and the order rules (`reduce`), the rules' map, dip stages and scores (`rules`), receiver capacitance (`receiver`), the two-piece receiver's waveform solve (`waveform`), sign-off benches (`bench`), SPEF, Verilog and SDC (`spef`), file writing and output checks (`files`), reports, command line |
| `decks/` | ngspice deck templates, with `{{name}}` placeholders |
| `lib/` | the written libraries of both twins at the three corners and their committed index files, generated by `make` |
| `reports/` | the characterisation report of each library, the wire report, and the development set's stage, load and receiver reports, generated by `make` |
| `sta/` | Tcl for OpenSTA |
| `signoff/` | sign-off configurations, the locked limits files copied unchanged, and `pending` |
| `doc/design_review.rst` | the design review findings of every round, with what covers each and the runs of the review scripts |
| `scripts/` | the characterisation benchmark and the review calculations |
| `tests/` | pytest tests, with `cases/` written here and `fixtures/` taken from elsewhere. `cases/study/sets.json` is generated by `brwire wire --sets`. `faults/` holds the patches of sign-off's planted faults |

## Measurements

### Cost of characterisation

The cost of characterising one cell from an empty cache was measured with `python3 scripts/bench_characterize.py --twin T --corner C --cell X --jobs 2` at commit 922af26 on 2026-12-20, each run pinned to two cores of its own. Each of these cells has one arc state, and a point is one rise and one fall transient. The grid is the refined one, slews by loads, and equals the committed index.

| Cell | Corner | Grid after refinement | Points | ngspice CPU (s) | ms a point |
| --- | --- | --- | --- | --- | --- |
| hd inv_2 | tt_025C_1v80 | 14 x 16 | 860 | 25.8 | 30 |
| hd inv_2 | ss_n40C_1v44 | 17 x 13 | 848 | 20.8 | 25 |
| hd inv_2 | ff_100C_1v95 | 11 x 15 | 632 | 17.7 | 28 |
| hd buf_8 | tt_025C_1v80 | 10 x 9 | 346 | 37.9 | 110 |
| hd buf_8 | ss_n40C_1v44 | 10 x 8 | 308 | 32.0 | 104 |
| hd buf_8 | ff_100C_1v95 | 10 x 9 | 346 | 35.3 | 102 |
| hdll inv_2 | tt_025C_1v80 | 13 x 13 | 648 | 15.4 | 24 |
| hdll inv_2 | ss_n40C_1v44 | 16 x 12 | 736 | 17.3 | 24 |
| hdll inv_2 | ff_100C_1v95 | 14 x 14 | 752 | 17.4 | 23 |
| hdll buf_8 | tt_025C_1v80 | 9 x 9 | 312 | 13.6 | 44 |
| hdll buf_8 | ss_n40C_1v44 | 10 x 8 | 308 | 9.7 | 32 |
| hdll buf_8 | ff_100C_1v95 | 9 x 8 | 278 | 11.6 | 42 |

At ss_n40C_1v44 the header's `default_max_transition` is 5 ns against 1.5 ns at the other two corners, so the slew index runs to 5 ns. Refinement held there, and every cell passed within the 4 rounds allowed. hd inv_2 at ss took 3 rounds, the most of any cell, and the reports under `reports/` give each round. A point at ss did not cost more than at tt in these runs. The hd buf_8 netlist draws each finger as its own transistor (22 devices), while the hdll CDL gives the same stages as four devices with `m`, which explains most of the difference in cost a point.

### Build and CI time

Both were timed on 2026-12-20 in a fresh clone with an empty HOME and an empty cache, under `taskset -c 0,1` on an otherwise idle machine, and both include making the virtual environment.

| Run | Commit | Wall time | CPU time (user and system) | ngspice CPU of its parts |
| --- | --- | --- | --- | --- |
| `make JOBS=2` | e9505f4 | 9 min 26 s | 16 min 48 s | characterisation with refinement 512 s, length limits 156 s, development set 236 s |
| `.ci/run` | 637180a | 5 min 6 s | 6 min 56 s | characterisation on the committed index 160 s; the unit tests took 140 s of wall time |
| `.ci/run` | 03e560a | 8 min 41 s | 12 min 39 s | characterisation on the committed index 149 s, the load benches 187 s and the pi-swap fault's copy 25 s; the unit tests took 217 s of wall time |
| `.ci/run` | d8684ab | 9 min 26 s | 14 min 19 s | characterisation on the committed index 198 s, the load benches 245 s and the pi-swap fault's copy 28 s; the unit tests took 199 s of wall time |

The second `.ci/run` adds the load benches of both configurations, the fault's run and the tests of the reduction, and sign-off's spec check took 66 s (hd) and 58 s (hdll) of it. `make` now also runs the development set on its pi and chosen loads, which took 144 sweeps and 65.8 s of ngspice CPU in the run that wrote `reports/load.md`, and was not timed again on two cores. A second `make JOBS=2` on the committed result left `git status` clean. The run at d8684ab adds the limit stages to the held-out set (340 stages against 292) and the tests of the changed order rule, and sign-off's spec check took 91 s (hd) and 63 s (hdll) of it. `make` now also maps the order rules and runs the development set on every compared rule's load and the dip stages. That was not timed on two cores. With 8 jobs and a warm cache, `make` took 2 min 33 s of wall time from the sources of f9635ff, of which the map took 474 s of CPU. The ngspice CPU of these runs is about twice what the same sweeps recorded in earlier runs (258 s for the refined characterisation in the reports written at 2dc4730, 73 s for CI at 204f4ee, when `.ci/run` took 104 s), so the machine of the day is slower, and the costs a point in the table above come from the faster runs.

### Sign-off figures

From the `signoff run` of both configurations in the timed CI run (commit 637180a, 2026-12-20). The figures equal those of the run at 204f4ee, because the libraries have not changed since, and the kit medians of the run at 03e560a are the same to the hundredth of a percent. The kit median is the `reference` check's median error of our delays and slews against the kit's tables of the same corner, with a limit of 25% for a plain netlist. The worst arc item is the `arcs` item whose table value is furthest from sign-off's ngspice run, as a share of the bound (5% or 2 ps, whichever is larger), computed from the `table_ps` and `ngspice_ps` of `build/signoff/NAME/report.json`.

| Twin | Corner | kit median | worst arc item | table / ngspice (ps) | share of bound |
| --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | 10.25% | buf_8 delay A-X rise, between points (slew 1291 ps, load 1.004 fF) | 138.9 / 139.8 | 0.13 |
| hd | ss_n40C_1v44 | 13.35% | buf_8 slew A-X fall, between points (slew 840.9 ps, load 3.143 fF) | 32.90 / 32.34 | 0.28 |
| hd | ff_100C_1v95 | 10.13% | buf_8 slew A-X rise, between points (slew 571.6 ps, load 9.695 fF) | 34.07 / 34.69 | 0.31 |
| hdll | tt_025C_1v80 | 7.79% | buf_8 delay A-X rise, between points (slew 479 ps, load 6.346 fF) | 140.6 / 144.0 | 0.46 |
| hdll | ss_n40C_1v44 | 12.96% | inv_2 slew A-Y fall, on a grid point (slew 694.7 ps, load 1.249 fF) | 80.96 / 81.50 | 0.13 |
| hdll | ff_100C_1v95 | 9.21% | inv_2 delay A-Y fall, between points (slew 1396 ps, load 8.858 fF) | 37.15 / 37.52 | 0.19 |

The cell furthest from the kit is buf_8 at ss on both twins. Sign-off names it at 27.5% (hd) and 36.5% (hdll) against corner medians of 13.35% and 12.96%, and at 16.3% and 23.6% at tt. `scripts/review_ss_models.py --jobs 2`, run at commit 766203a on 2026-12-20, found two causes of about equal weight. It runs the characteriser's own decks with the kit's combined models and with its older `libs.tech/ngspice` set, and compares 16 entries a cell and corner with the kit's tables (the four delay and transition tables at the 2nd and 5th slew by the 2nd and 5th load of the kit's index). A figure below is the geometric mean of brwire over kit.

| Cell | Combined, tt | Combined, ss | Combined, ss / tt | Older set, ss / tt |
| --- | --- | --- | --- | --- |
| hd inv_2 | 0.975 | 0.893 | 0.917 | 1.078 |
| hdll inv_2 | 0.926 | 0.838 | 0.905 | 1.013 |
| hd buf_8 | 0.806 | 0.678 | 0.842 | 1.044 |
| hdll buf_8 | 0.728 | 0.592 | 0.814 | 0.943 |

buf_8 is already low at tt, and 8 fF from its internal node and from its output to VGND raises it to 1.018 (hd) and 0.973 (hdll), as wiring capacitance that the netlists lack would. That capacitance moves ss/tt by at most 0.02. The rest belongs to the ss process section of the combined models: every cell falls against the kit by 8 to 19% from tt to ss with them, and moves by -6 to +8% with the older set. Against the older set, the combined tt section gives figures 7 to 10% larger at tt and at the temperature and supply of ss alike, and the ss section 3 to 12% smaller. The combined models are kept, and every characterisation report states this. The run is tabulated in full in `doc/design_review.rst`.

The load rows of both configurations, from the `.ci/run` at d8684ab. A figure is the worst share of the bound over the held-out stages of its cell and corner, with its error, the stage it falls on and that stage's committed order. Every row holds at all three corners, and the fault `pi_swap` was caught by `load_delay_buf_8` at 3.48 to 4.36 times the bound.

| Twin | Cell | Corner | Stages | load_delay | at | load_slew | at |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hd | inv_2 | tt_025C_1v80 | 30 | 0.016 (-0.08%, -0.17 ps) | met1 held_out_limit_fast rise, order 2 | 0.081 (+0.41%, +5.49 ps) | met1 held_out_limit_fast fall, order 1 |
| hd | inv_2 | ss_n40C_1v44 | 28 | 0.017 (-0.09%, -0.36 ps) | met1 held_out_limit_fast rise, order 2 | 0.037 (+0.19%, +0.71 ps) | met1 held_out4 rise, order 1 |
| hd | inv_2 | ff_100C_1v95 | 28 | 0.015 (-0.08%, -0.14 ps) | met1 held_out_limit_fast rise, order 2 | 0.097 (+0.49%, +6.34 ps) | met1 held_out_limit_fast fall, order 1 |
| hd | buf_8 | tt_025C_1v80 | 30 | 0.074 (-0.37%, -0.54 ps) | met1 held_out5 fall, order 2 | 0.081 (+0.41%, +0.27 ps) | met1 held_out_limit_fast fall, order 3 |
| hd | buf_8 | ss_n40C_1v44 | 28 | 0.022 (+0.11%, +0.56 ps) | met1 held_out5 rise, order 1 | 0.099 (+0.50%, +3.65 ps) | met1 held_out5 rise, order 1 |
| hd | buf_8 | ff_100C_1v95 | 28 | 0.023 (-0.11%, -0.10 ps) | met1 held_out_limit_fast fall, order 3 | 0.083 (+0.41%, +0.26 ps) | met1 held_out_limit_fast fall, order 3 |
| hdll | inv_2 | tt_025C_1v80 | 28 | 0.009 (-0.04%, -0.09 ps) | met1 held_out_limit_fast rise, order 2 | 0.046 (+0.23%, +3.18 ps) | met1 held_out_limit_fast fall, order 1 |
| hdll | inv_2 | ss_n40C_1v44 | 28 | 0.009 (-0.05%, -0.22 ps) | met1 held_out_limit_fast rise, order 2 | 0.012 (+0.06%, +0.24 ps) | met1 held_out0 fall, order 1 |
| hdll | inv_2 | ff_100C_1v95 | 28 | 0.011 (+0.06%, +0.26 ps) | met1 held_out_limit_fast fall, order 1 | 0.112 (+0.56%, +1.97 ps) | met1 held_out5 rise, order 1 |
| hdll | buf_8 | tt_025C_1v80 | 28 | 0.022 (-0.11%, -0.12 ps) | met1 held_out_limit_fast rise, order 4 | 0.077 (+0.38%, +2.13 ps) | met4 held_out_limit_fast rise, order 1 |
| hdll | buf_8 | ss_n40C_1v44 | 28 | 0.054 (-0.27%, -0.98 ps) | met1 held_out5 fall, order 1 | 0.362 (-1.81%, -3.27 ps) | met1 held_out5 fall, order 1 |
| hdll | buf_8 | ff_100C_1v95 | 28 | 0.032 (-0.16%, -0.14 ps) | met1 held_out4 fall, order 1 | 0.063 (+0.31%, +1.44 ps) | met4 held_out_limit_fast rise, order 1 |

Under the rule before X1 the worst of these rows was 0.543, on rising hdll buf_8 at ff on 2018.9 um of met1 at order 1, a stage that now takes order 3, and the limit stages were not in the set. The worst now is 0.362, on a falling hdll buf_8 stage at ss of order 1. The largest move at the limit is in the driver transition of inv_2's falling edge (up to 6.34 ps, 0.097 of the bound), where the rule keeps the pi.

### Wires and direct runs

From `make JOBS=2` at commit e9505f4 on 2026-12-20 (the timed run above), whose reports are `reports/wire.md` and `reports/stages.md`. The length limits took 145 sweeps and 156.3 s of ngspice CPU. The far-end transition sets the limit of inv_2 in 11 of its 12 twins, corners and layers, from 2236.5 um (hdll, tt, met1) to 3794 um (hd, ff, met4), and hd inv_2 on met4 at ss reaches 4 mm with 4.687 ns against 4.762 ns. buf_8 reaches 4 mm everywhere. Ten bisections left the first length found outside 10.6 to 19.7 um past the last one inside. The development set's 288 stages took 144 sweeps and 235.6 s of ngspice CPU, about 0.8 s a stage with both edges and both terminations at 8 to 64 sections. Every line settled at 16 or 32 sections, and the worst move of any figure at twice the settled count was 0.238%. On the 203 capacitor-ended runs whose driver transition is at least ten times the line's RC, the far-end delay less the cell delay came within 0.987 to 1.026 of the Elmore delay R (C/2 + CL). No far end passed `default_max_transition`, and OpenSTA read all 288 written stages without a warning.

Ending the line in the real receiver rather than its pin capacitance matters most for inv_2 on short lines. The largest difference is in the cell delay of hd inv_2 at ff_100C_1v95 on 28.1 um of met1 with a 759 ps rising input, 14.6 ps with the receiver against 18.4 ps with the capacitor (-20.8%). For buf_8 the cell delays differ by at most 1.45% and the driver transitions by at most 5.78%.

### Second simulations

Sign-off does not simulate `max_capacitance`, pin capacitance or a stage, so each is simulated again in the tests. A check that shares the characteriser's deck and measurement code tests only its search and interpolation, so each figure also has a check of its own deck. The figures are from `pytest -s tests/test_corners.py tests/test_measure.py tests/test_stage.py` on 2026-12-20, at commit 637180a and, for the tt constant current, at b5b41af, which adds only its print. Those of the reduction and the loads are from `tests/test_reduce.py`, `tests/test_spef.py` and `tests/test_stage.py` at 03e560a on the same day. Those of the receiver are from the characterisation reports written from the sources of 80e25bd and from `tests/test_waveform.py` at aa11412, on the same day.

| Figure | Check | Own deck | Result | Test holds |
| --- | --- | --- | --- | --- |
| `max_capacitance` at ss_n40C_1v44 | the characteriser's deck at the written load with a 5 ns input | no | slower edge 4.9993 to 5.0000 ns | 1% of 5 ns |
| `max_capacitance` at ss_n40C_1v44 | a deck written in the test, with the ramp, thresholds and derate written out, on both edges | yes | slower edge 4.9964 to 4.9969 ns | 1% of 5 ns |
| pin capacitance at ff_100C_1v95 | the characteriser's deck at 20 times the measuring load | no | within 0.02% | 1% |
| pin capacitance at ff_100C_1v95 | a constant current into the pin (`decks/pincap_current.sp`) | yes | within 0.07% | 2% |
| pin capacitance at tt_025C_1v80 | the same constant current against charge over the swing (`tests/test_measure.py`), hd inv_2 | yes | within 0.05% | 2% |
| stage figures at tt_025C_1v80 | a ladder deck written in the test for hd and hdll inv_2 on 500 um of met1, both edges and both endings, with the derate and the receiver's figures written out | yes | all four figures within 0.06% | 1% |
| stage figures at tt_025C_1v80 | a short line of hd and hdll inv_2 whose total load and slew lie on the driver's grid, against the table, both edges | the characteriser's deck made the table | cell delay, far-end delay and far-end transition within 0.17% | 1% |
| moments of a loaded line | the closed form against the moment recursion of a 1024-section ladder, y1 to y9, and against the series written out in the test to y3 | the recursion is separate code | within 1e-5 | 1e-5 |
| the pi of an open line | C near = C/6, a resistance of 12R/25 and C far = 5C/6 | a formula | exact to rounding | 1e-12 |
| linear driver of the order rule | an order-2 ladder behind 1 kohm and a 100 ps ramp in a deck of its own (`tests/cases/reduce/ladder_ramp.sp`) | yes | delay and transition within 0.0001% | 0.2% |
| converged ladder of the order rule | the line of 3.48 kohm and 330 fF in 1024 sections behind 0.95 kohm, with a step and ramps of 30 and 250 ps (`tests/test_reduce.py`) | the same mode solve on a finer ladder | within 0.01 of the bound | 0.01 of the bound |
| intrinsic ramp of the order rule | 60 ps between 20 and 80% with derates of 1 and 0.75, and between 30 and 70% (`tests/test_reduce.py`) | a formula | exact to rounding | 1e-12 |
| limit-stage slews | the geometric means of hd buf_8's index slews at tt, written out (`tests/test_study.py`) | a formula | equal to four digits | equal |
| reduced-load runs at tt_025C_1v80 | hd buf_8 with a 50 ps input on the pi of 200 um of met1 and of 3 mm of met4, both edges, against a deck of its own (`tests/cases/load/pi.sp`) | yes | cell delay and driver transition within 0.063% | 0.2% |
| OpenSTA's pi of each reduced load | the pi of the chain written, by the three-moment formulas | a formula | within 2e-5 | 2e-5 |
| receiver C1 and C2 at each corner | C1 and C2 turned back into charge over their windows, plus the charge before, after and past them, against the charge over the full swing of the pin capacitance's arc deck, both edges, every input pin | yes | within 0.003% | 1%, in every characterisation |
| two-piece waveform solve | a 16-section chain behind a 1 kohm, 100 ps ramp, ended by C1 and C2 as ngspice's B-source clip (`decks/two_piece.sp`), near and far delay and transition on both edges, three receivers | yes | within 0.006% | 1% |
| two-piece waveform solve | a constant current into C1 then C2, written out, both senses | a formula | within 1e-9 | 1e-9 |

The decks of their own still share the kit's model header and netlists, the Liberty reader and the runner with the characteriser, and the constant-current deck takes VDD from the header, so a wrong header value would pass both of its checks.
