# brwire

brwire characterises sky130 standard cells of the hd and hdll libraries from their transistor netlists in ngspice and writes NLDM Liberty that OpenSTA and Yosys read. It reads every threshold, unit, derate and operating condition from the kit's own Liberty header, simulates with the kit's combined device models, and refines each table's grid until its bilinear estimate holds between points. The same simulation layer will drive the long-wire studies: pi reduction by admittance moments, effective capacitance by charge matching and the second-order driver model of the fractional-order interconnect thesis, each checked against transistor-level ngspice runs.

## Setting up

On a fresh machine with the tools listed below, two commands serve:

```
make          # characterise with refinement, write lib/ and reports/, print the pending list
make test     # unit tests, characterisation on the committed index, and signoff run on both twins
```

Both install the Python dependencies (numpy, liberty-parser and pytest) with pip first.

## Tools

| Tool | Used for |
| --- | --- |
| ngspice 45 | every simulation |
| `signoff` | the project's sign-off, `signoff run signoff/brwire_hd.toml` and `signoff/brwire_hdll.toml` |
| OpenSTA (`sta`) and Yosys | reading the written Liberty, in the tests and in sign-off |
| the sky130 kit at `$PDK_ROOT` | Liberty headers, cell netlists, LEF and device models |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which `make` and CI print.

spicelib 1.6.4 is not used, although the plan names it. Its `SpiceEditor` refuses lower-case instance names such as `vvgnd`, which ngspice accepts, and its ngspice runner returns only the exit code, adds `-o` and `-r` switches that merge ngspice's error output into the log, and gives no CPU time of the ngspice process. brwire fills its deck templates as text and runs ngspice with its own runner in `brwire/sim.py`. scipy is not installed yet because no part built so far imports it.

## Commands

| Command | Does |
| --- | --- |
| `brwire header --twin hd --corner tt_025C_1v80` | prints the kit header values that every measurement uses |
| `brwire characterize --twin T --corner C --cells ... --refine --out lib` | characterises with refinement and writes `LIBRARY.lib` and `LIBRARY.index.json` |
| `brwire characterize ... --index lib/LIBRARY.index.json --out build/lib` | characterises on a committed index without refinement, as CI does |
| `brwire pending` | prints `signoff/pending` and fails if a row covers an accuracy gate |

Every subcommand takes `--help`. `--jobs` sets the number of ngspice processes, one thread each, and defaults to the cores the process may use. Results are cached under `build/cache/` by the content of each deck and of every file it includes. A bad input (a missing `$PDK_ROOT`, a cell or corner the kit lacks, an unreadable cache entry) stops with a one-line error and writes nothing.

## Characterisation

The input is a straight ramp whose 20 to 80 percent time equals the table's input transition times the header's `slew_derate_from_library` (1.0 for hd, 0.75 for hdll). Delay runs from the input threshold to the output threshold, and the output transition is the measured threshold-to-threshold time divided by the derate. Each edge is its own transient in a sweep that loads the models once.

`max_capacitance` is the load at which the slower output edge reaches `default_max_transition` with the input at `default_max_transition`. Each cell's grid starts at 8 geometric points from 5 ps to `default_max_transition` and from 0.5 fF to `max_capacitance`. Every axis midpoint and every grid-cell centre is then simulated, and an interval whose bilinear estimate misses such a point by more than 0.6 of the bound (5% or 2 ps, whichever is larger) is split, for at most 4 rounds. Pin capacitance is the charge drawn from the input source over a full swing divided by the swing, for each edge, at the fourth point of each starting axis.

`make` writes the refined libraries under `lib/` with their index files, and the reports under `reports/`. CI characterises afresh on the committed index without refinement and writes `build/lib/`, which sign-off judges and compares with `lib/` (`[[rebuilt]]`).

## Measurements

FIGURES
