import argparse
import dataclasses
import os
import resource
import signal
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, files, index, kit, pending, receiver, reduce, report, rules, sim, spef, stage, study, testbench, wire
from .characterize import CharacterizeError, Setup, cell_model, characterize_cells, select_cells, short_name
from .corners import CELLS, CORNERS, TWINS, full_name
from .liberty import LibertyError, write_library
from .table import TableError


class UsageError(Exception):
    pass


ERRORS = (kit.KitError, sim.SimError, CharacterizeError, index.IndexFileError, testbench.TestbenchError, TableError,
          LibertyError, pending.PendingError, wire.WireError, stage.StageError, study.StudyError,
          spef.SpefError, files.FileError, reduce.ReduceError, bench.BenchError, receiver.ReceiverError, rules.RulesError,
          UsageError)

# capacitor-ended runs whose driver transition is this many times the line's RC are held to the Elmore delay
ELMORE_SPAN = 10


def _header(args):
    header = kit.read_header(args.twin, args.corner)
    rows = [
        ("library", header.library),
        ("file", header.path),
        ("time unit", f"{header.time_unit_s:g} s"),
        ("capacitance unit", f"{header.cap_unit_f:g} F"),
        ("vdd", f"{header.vdd:g} V"),
        ("temperature", f"{header.temperature:g} C"),
        ("process", f"{header.process:g}"),
        ("slew derate", f"{header.derate:g}"),
        ("default_max_transition", f"{header.default_max_transition:g}"),
        ("input thresholds rise/fall", f"{header.input_rise:g} {header.input_fall:g}"),
        ("output thresholds rise/fall", f"{header.output_rise:g} {header.output_fall:g}"),
        ("slew thresholds rise", f"{header.slew_lower_rise:g} {header.slew_upper_rise:g}"),
        ("slew thresholds fall", f"{header.slew_lower_fall:g} {header.slew_upper_fall:g}"),
    ]
    for name, value in rows:
        print(f"{name:30} {value}")
    return 0


def _characterize(args):
    out = Path(args.out)
    files.check_folder(out, make=False)
    _check_outputs(args, [args.report])
    setup = Setup.load(args.twin, args.corner, args.cells, jobs=args.jobs, cache_dir=Path(args.cache),
                       run_root=Path(args.runs), progress=sim.Progress())
    cells = list(setup.netlists)
    library = setup.header.library
    files.check_file(out / f"{library}.lib")
    if args.refine:
        files.check_file(out / f"{library}.index.json")
    committed = None
    if args.index:
        committed = index.read(args.index, setup.header, lambda name: short_name(args.twin, name))

    # the state of the sources is taken before anything is written
    commit = report.provenance([args.index] if args.index else [])
    generator = args.generator

    done = characterize_cells(setup, cells, index=committed, refine_grid=args.refine, receiver_study=bool(args.report))
    passed = [item for item in done if item.refined.passed]
    missed = [item for item in done if not item.refined.passed]
    for item in missed:
        worst = item.refined.rounds[-1]
        print(f"brwire: {args.twin} {item.cell} {args.corner} misses after {len(item.refined.rounds) - 1} rounds, "
              f"worst {worst.worst_share:.2f} of the bound; left out of the library", file=sys.stderr)

    write_library(out / f"{library}.lib", setup.header, [cell_model(setup, item) for item in passed], generator)
    if args.refine:
        index.write(out / f"{library}.index.json", library, generator, done)
    if args.report:
        report.write_characterisation(Path(args.report), setup, done, generator, commit)
    total = setup.total
    print(f"brwire: {library}: {len(passed)} cells in {out / (library + '.lib')}, {total.sweeps} sweeps of {total.points} points, "
          f"{total.cached} from the cache, {total.spent_s:.1f} s ngspice cpu in this run", file=sys.stderr)
    return 0 if not missed else 3


def _check_outputs(args, named_files, named_folders=()):
    """Stops on an output that cannot be written, before anything is simulated or written."""
    for name in named_files:
        if name:
            files.check_file(name)
    for name in (*named_folders, args.cache, args.runs):
        if name:
            files.check_folder(name)


def _runner(args):
    return stage.Runner(jobs=args.jobs, cache_dir=Path(args.cache), run_root=Path(args.runs), progress=sim.Progress())


def _benches(args, twins, corners):
    return {(twin, corner): stage.Bench.load(twin, corner, library_dir=Path(args.lib_dir))
            for twin in twins for corner in corners}


def _check_choices(kind, given, known):
    for name in given:
        if name not in known:
            raise study.StudyError(f"unknown {kind} {name!r} (known: {', '.join(known)})")


def _wire(args):
    _check_outputs(args, [args.sets, args.report])
    _check_choices("twin", args.twins, TWINS)
    _check_choices("corner", args.corners, CORNERS)
    _check_choices("layer", args.layers, wire.LAYERS)
    cells = select_cells(args.twins[0], args.cells)
    commit = report.provenance([args.lib_dir])
    generator = args.generator

    rcs = list(dict.fromkeys(CORNERS[corner].rc for corner in args.corners))
    wires = [item for rc in rcs for item in wire.read_wires(rc).values() if item.layer in args.layers]
    for line in wire.wire_report_lines(wires):
        print(line)
    print()

    benches = _benches(args, args.twins, args.corners)
    runner = _runner(args)
    limits = study.compute_limits(benches, runner, cells, args.layers)
    for line in study.limit_table(limits):
        print(line)

    if args.sets:
        chosen = study.draw(limits, benches)
        study.check_sets(limits, chosen, benches)
        orders = study.choose_orders([(name, study.stage_id(pair, item), item) for name, pair, item in chosen],
                                     benches)
        files.write_if_changed(Path(args.sets), study.render_sets(generator, limits, chosen, orders))
        print(f"brwire: {len(chosen)} study stages in {args.sets}", file=sys.stderr)
    if args.report:
        report.write_wire(Path(args.report), wires, limits, generator, commit, runner.total)
    return 0


def _stages(args):
    _check_outputs(args, [args.report, args.load_report, args.plot], [args.out])
    committed = study.read_study(args.sets)
    limits, chosen = committed.limits, committed.stages
    picked = [(name, identity, item) for name, identity, item in chosen if name == args.set]
    if not picked:
        raise study.StudyError(f"{args.sets} has no stage in set {args.set}")
    if args.out:
        for _, identity, _ in picked:
            files.check_folder(Path(args.out) / identity)
    twins = list(dict.fromkeys(item.twin for _, _, item in picked))
    corners = list(dict.fromkeys(item.corner for _, _, item in picked))
    benches = _benches(args, twins, corners)
    study.check_sets(limits, chosen, benches)
    study.stop_on_orders(picked, committed.orders, benches)
    commit = report.provenance([args.sets, args.lib_dir])
    generator = args.generator

    runner = _runner(args)
    results = stage.run_stages(benches, [item for _, _, item in picked], runner)
    study.check_far_ends(results, benches)
    elmore = stage.elmore_check(benches, results, ELMORE_SPAN)

    # the pi, the chosen load and the load of every compared rule on every stage
    load_runner = _runner(args)
    rows = _load_rows(benches, [(identity, item, committed.orders[identity]) for _, identity, item in picked],
                      results, load_runner)

    # the rules' map, and the development stages where a rule's order falls as the length grows
    comparison = None
    if args.load_report:
        names = list(reduce.RULES)
        before = _cpu_s()
        grid = rules.order_map([limit for limit in limits if (limit.twin, limit.corner) in benches],
                               args.lib_dir, names, args.jobs)
        print(f"brwire: the map of {len(names)} rules on {sum(len(row.lengths) for row in grid)} points took "
              f"{_cpu_s() - before:.1f} s of CPU", file=sys.stderr)
        falls = rules.dip_stages(grid, names)
        dips = list(falls)
        dip_results = stage.run_stages(benches, dips, load_runner, "dip stages", ("capacitor",))
        study.check_far_ends(dip_results, benches)
        adopted = reduce.ADOPTED
        dip_rows = _load_rows(benches, [(f"{item.twin}-{item.cell}-{item.corner}-{item.layer}-dip-{item.length_um:g}-"
                                         f"{item.slew:g}-{item.edge}", item,
                                         study.choose_order(benches[(item.twin, item.corner)], item).order)
                                        for item in dips], dip_results, load_runner)
        units = {key: bench.header.time_unit_s for key, bench in benches.items()}
        scores = [rules.score(name, [(row.identity, row.orders[name],
                                      row.shares(row.orders[name], units[(row.stage.twin, row.stage.corner)]))
                                     for row in rows + dip_rows]) for name in names]
        comparison = report.Comparison(scores, adopted, rules.pick(scores), grid, dip_rows, list(falls.values()))
        found = next(item for item in scores if item.rule == adopted)
        if found.outside:
            raise study.StudyError(f"the adopted rule {adopted} leaves {found.outside} development stages outside "
                                   f"the bound, worst {max(value for value, _, _ in found.worst.values()):.3f} of it")

    if args.out:
        out = Path(args.out)
        date = runner.total.simulated
        nets = []
        for (_, identity, item), result, row in zip(picked, results, rows):
            bench = benches[(item.twin, item.corner)]
            net = stage.stage_net(bench, item, result.runs["receiver"].sections)
            chain = spef.reduced(row.load, bench.receiver_capacitance * bench.header.cap_unit_f / 1e-12)
            nets.append((bench.library, out / identity, net, chain))
        _write_and_read(nets, date, args.jobs)
        print(f"brwire: OpenSTA read the {len(nets)} stages written under {out}, each with its ladder and its "
              f"reduced load", file=sys.stderr)
    if args.report:
        report.write_stages(Path(args.report), results, benches, generator, commit, runner.total, elmore)
    if args.load_report:
        ranges = report.pi_ranges(committed, benches)
        report.write_load(Path(args.load_report), rows, benches, ranges, generator, commit, load_runner.total,
                          comparison)
    if args.plot:
        report.plot_load(Path(args.plot), rows, benches)
    print(f"brwire: {len(results)} stages of set {args.set}, {runner.total.sweeps + load_runner.total.sweeps} "
          f"sweeps, {runner.total.cached + load_runner.total.cached} from the cache, "
          f"{runner.total.spent_s + load_runner.total.spent_s:.1f} s ngspice cpu in this run", file=sys.stderr)
    return 0


def _cpu_s():
    """CPU time of this process and of its children that have ended."""
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def _load_rows(benches, entries, results, runner):
    """Rows of (id, stage, committed order) on the pi, the committed load and every rule's load, with the
    capacitor-ended line of each stage's run."""
    every = list(reduce.RULES.values())
    rows = []
    for identity, item, order in entries:
        bench = benches[(item.twin, item.corner)]
        chosen = {name: choice.order for name, choice in study.choose_by(bench, item, every).items()}
        wanted = sorted({1, order, *chosen.values()})
        rows.append(report.LoadRow(item, identity, order, study.load_of(bench, item, 1),
                                   study.load_of(bench, item, order), orders=chosen,
                                   loads={q: study.load_of(bench, item, q) for q in wanted}))
    requests = [(row.stage, {f"order {q}": load for q, load in row.loads.items()}) for row in rows]
    for row, result, found in zip(rows, results, stage.run_loads(benches, requests, runner), strict=True):
        row.line = result.runs["capacitor"]
        row.by_order = {q: found[f"order {q}"] for q in row.loads}
        row.pi_figures = row.by_order[1]
        row.figures = row.by_order[row.order]
    return rows


def _receiver(args):
    _check_outputs(args, [args.report])
    if not args.longest > 0:
        raise UsageError(f"--longest must be a positive length in um, got {args.longest:g}")
    committed = study.read_study(args.sets)
    picked = [item for name, _, item in committed.stages if name == args.set and item.length_um <= args.longest]
    if not picked:
        raise study.StudyError(f"{args.sets} has no stage in set {args.set} of {args.longest:g} um or less")
    twins = list(dict.fromkeys(limit.twin for limit in committed.limits))
    corners = list(dict.fromkeys(limit.corner for limit in committed.limits))
    benches = _benches(args, twins, corners)
    for key in dict.fromkeys((item.twin, item.corner) for item in picked):
        benches[key].check_curves()
    study.check_sets(committed.limits, committed.stages, benches)
    commit = report.provenance([args.sets, args.lib_dir])
    generator = args.generator

    # the receiver is measured again first, so that a stale library stops the run before any stage
    runner = _runner(args)
    summaries, variants = _receiver_curves(benches, list(dict.fromkeys((item.twin, item.corner) for item in picked)),
                                           runner)
    results = stage.run_stages(benches, picked, runner)
    study.check_far_ends(results, benches)
    done = stage.run_two_piece(benches, results, runner)
    study.check_far_ends(done, benches)
    others = {variant: stage.run_two_piece({**benches, **replaced}, results, runner, f"two-piece receiver, {variant}")
              for variant, replaced in variants.items()}

    summary, _ = report.receiver_summary(done, benches)
    printed = [(report.ENDING_NAMES[ending], entry) for ending, entry in summary.items()]
    printed += [(f"two-piece receiver, {variant} windows", report.receiver_summary(found, benches)[0][stage.TWO_PIECE])
                for variant, found in others.items()]
    for label, entry in printed:
        worst, result, name = entry["worst"]
        print(f"{label}: {entry['outside']} of {entry['count']} figures outside the bound, worst {worst:.3f} of it "
              f"({result.stage.name}, {report.FIGURE_NAMES[name]})")
    if args.report:
        measurement = receiver.summary_lines(stage.RECEIVER, stage.RECEIVER_PIN, summaries)
        measurement += [""] + report.receiver_variant_lines(others, benches)
        report.write_receiver(Path(args.report), done, benches, args.set, args.longest, generator, commit, runner.total,
                              measurement)
    print(f"brwire: {len(done)} stages of set {args.set} up to {args.longest:g} um, {runner.total.sweeps} sweeps, "
          f"{runner.total.cached} from the cache, {runner.total.spent_s:.1f} s ngspice cpu in this run",
          file=sys.stderr)
    return 0


def _receiver_curves(benches, keys, runner):
    """The receiver's C1 and C2 measured again as the characteriser measured them, held to the written curves,
    with a bench for each window variant that the libraries do not carry."""
    made = [receiver.bench_sweep(benches[key], stage.RECEIVER, stage.RECEIVER_PIN) for key in keys]
    results = runner.run([sweep for sweep, _, _, _ in made], "receiver capacitance")
    summaries, variants = [], {}
    for key, (_, slews, index, slew), result in zip(keys, made, results):
        bench = benches[key]
        found = receiver.measured(bench.header, stage.RECEIVER_PIN, slews, result.values)
        receiver.check_written(found, bench.receiver_curves,
                               f"{bench.library} {stage.RECEIVER} pin {stage.RECEIVER_PIN}")
        model = bench.cells[full_name(bench.twin, stage.RECEIVER)]
        (pin,) = [item for item in model.pins if item.name == stage.RECEIVER_PIN]
        summaries.append(receiver.Summary(bench.twin, bench.corner, bench.header, found, (index[0], slew, index[-1]),
                                          {"rise": pin.rise_capacitance, "fall": pin.fall_capacitance}))
        for variant in receiver.VARIANTS:
            curves = receiver.variant_curves(found, index, variant)
            variants.setdefault(variant, {})[key] = dataclasses.replace(bench, receiver_curves=curves)
    return summaries, variants


def _write_and_read(nets, date, jobs):
    """Writes each stage's files and has OpenSTA read its ladder and its reduced load, one sta process each."""
    # a worker may take the next stage before map cancels it, so a failure also stops the stages not yet begun
    failed = threading.Event()

    def one(item):
        if failed.is_set():
            return None
        try:
            library, folder, net, chain = item
            folder.mkdir(parents=True, exist_ok=True)
            paths = spef.write_stage(folder, net, date)
            spef.read_with_opensta(library, paths, net)
            reduced = dict(paths, spef=folder / f"{net.design}.load.spef")
            spef.write_spef(reduced["spef"], net, date, chain)
            return spef.read_with_opensta(library, reduced, net, chain)
        except BaseException:
            failed.set()
            raise

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        list(pool.map(one, nets))


def _bench(args):
    _check_outputs(args, [])
    signoff = bench.signoff_environment()
    built = bench.signoff_bench(args.twin, args.cell, signoff, Path(args.lib_dir))
    benches = {(args.twin, signoff.corner): built}
    runner = _runner(args)
    entries, points, stages = bench.run_load_gate(args.sets, benches, runner, args.twin, signoff.corner, args.cell)
    orders = {}
    for _, order in entries:
        orders[order] = orders.get(order, 0) + 1
    print(f"{args.twin} {args.cell} {signoff.corner}: {len(entries)} held-out stages on their committed loads "
          f"({', '.join(f'order {order} {count}' for order, count in sorted(orders.items()))}) and on the pi, "
          f"against the full line ended by {built.receiver_capacitance * built.header.cap_unit_f / 1e-15:.4g} fF")
    for line in bench.load_lines(points) + bench.outside_lines(points, stages):
        print(line)
    print(f"brwire: {runner.total.sweeps} sweeps, {runner.total.cached} from the cache, "
          f"{runner.total.spent_s:.1f} s ngspice cpu in this run", file=sys.stderr)
    return 0


def _pending(args):
    rows = pending.read(args.file)
    print(f"{args.file}: {len(rows)} open rows")
    for row in rows:
        print(f"  {row.key}  {row.reason}")
    gates = pending.accuracy_rows(rows)
    if gates:
        raise pending.PendingError(f"{args.file} lists accuracy gates, which may never stand there: "
                                   + ", ".join(row.key for row in gates))
    return 0


def parser():
    return _parsers()[0]


def _parsers():
    top = argparse.ArgumentParser(prog="brwire", description="sky130 cell characterisation in ngspice and long-wire driver models")
    commands = top.add_subparsers(dest="command", required=True)

    header = commands.add_parser("header", help="print the kit Liberty header values that every measurement uses",
                                 description="Print the kit Liberty header values of one twin and corner.")
    header.add_argument("--twin", required=True, help=f"cell library twin ({', '.join(TWINS)})")
    header.add_argument("--corner", required=True, help=f"Liberty corner ({', '.join(CORNERS)})")
    header.set_defaults(run=_header)

    characterize = commands.add_parser("characterize", help="characterise cells in ngspice and write NLDM Liberty",
                                       description="Characterise cells of one twin and corner in ngspice and write "
                                                   "their NLDM Liberty as OUT/LIBRARY.lib.")
    characterize.add_argument("--twin", required=True, help=f"cell library twin ({', '.join(TWINS)})")
    characterize.add_argument("--corner", required=True, help=f"Liberty corner ({', '.join(CORNERS)})")
    characterize.add_argument("--cells", nargs="+", required=True, help=f"cells to characterise, by short or full kit name ({', '.join(CELLS)})")
    grid = characterize.add_mutually_exclusive_group(required=True)
    grid.add_argument("--refine", action="store_true",
                      help="start from the 8 by 8 grid, refine it and write OUT/LIBRARY.index.json")
    grid.add_argument("--index", help="characterise on this committed index, without refinement")
    characterize.add_argument("--out", required=True, help="folder for the Liberty file")
    characterize.add_argument("--report", help="write the characterisation report here")
    _run_options(characterize)
    characterize.set_defaults(run=_characterize)

    wiring = commands.add_parser("wire", help="print per-unit wire values and the length limits, and draw the study sets",
                                 description="Print the per-unit R and C of each studied layer from the technology "
                                             "LEF, compute every driver's length limits in ngspice, and optionally "
                                             "draw the study sets and write the wire report.")
    wiring.add_argument("--twins", nargs="+", default=list(TWINS), help=f"twins (default: {' '.join(TWINS)})")
    wiring.add_argument("--corners", nargs="+", default=list(CORNERS), help="Liberty corners (default: all three)")
    wiring.add_argument("--cells", nargs="+", default=list(CELLS), help=f"driver cells (default: {' '.join(CELLS)})")
    wiring.add_argument("--layers", nargs="+", default=list(wire.LAYERS), help=f"layers (default: {' '.join(wire.LAYERS)})")
    wiring.add_argument("--lib-dir", default="lib", help="folder of the written libraries (default: lib)")
    wiring.add_argument("--sets", help="write the development and held-out sets here")
    wiring.add_argument("--report", help="write the wire report here")
    _run_options(wiring)
    wiring.set_defaults(run=_wire)

    stages = commands.add_parser("stages", help="run one study set's stages in ngspice",
                                 description="Run the stages of one study set on the converged ladder with both "
                                             "terminations, and write their SPEF, Verilog and SDC for OpenSTA.")
    stages.add_argument("--sets", required=True, help="study file written by brwire wire --sets")
    stages.add_argument("--set", default="dev", choices=study.SETS, help="which set to run (default: dev)")
    stages.add_argument("--lib-dir", default="lib", help="folder of the written libraries (default: lib)")
    stages.add_argument("--out", help="write each stage's SPEF, Verilog and SDC under this folder and read them in OpenSTA")
    stages.add_argument("--report", help="write the stage report here")
    stages.add_argument("--load-report", help="write the report of the reduced loads here")
    stages.add_argument("--plot", help="write a PNG of the pi's errors against length here")
    _run_options(stages)
    stages.set_defaults(run=_stages)

    receiving = commands.add_parser("receiver", help="run the short stages of a set on the two-piece receiver",
                                    description="Run the stages of one study set up to a length with the real "
                                                "receiver, its pin capacitance and Liberty's two-piece receiver "
                                                "model, and write the errors of the last two against the first.")
    receiving.add_argument("--sets", required=True, help="study file written by brwire wire --sets")
    receiving.add_argument("--set", default="dev", choices=study.SETS, help="which set to run (default: dev)")
    receiving.add_argument("--longest", type=float, default=300.0,
                           help="run the stages of at most this length, in um (default: 300)")
    receiving.add_argument("--lib-dir", default="lib", help="folder of the written libraries, which must carry "
                                                            "the receiver's curves (default: lib)")
    receiving.add_argument("--report", help="write the receiver report here")
    _run_options(receiving)
    receiving.set_defaults(run=_receiver)

    benching = commands.add_parser("bench", help="a sign-off command bench",
                                   description="Run a sign-off bench at SIGNOFF_CORNER on SIGNOFF_HEADER and "
                                               "SIGNOFF_NETLIST and print its figures as name = value.")
    benching.add_argument("kind", choices=("load",), help="load: the held-out stages on their committed loads "
                                                          "and on the pi against the capacitor-ended line")
    benching.add_argument("--twin", required=True, help=f"cell library twin ({', '.join(TWINS)})")
    benching.add_argument("--cell", required=True, help=f"driver cell, by short name ({', '.join(CELLS)})")
    benching.add_argument("--sets", default="tests/cases/study/sets.json", help="study file (default: "
                                                                                  "tests/cases/study/sets.json)")
    benching.add_argument("--lib-dir", default="lib", help="folder of the written libraries (default: lib)")
    _run_options(benching)
    benching.set_defaults(run=_bench)

    listing = commands.add_parser("pending", help="print the open rows of the pending list",
                                  description="Print the open rows of signoff/pending.")
    listing.add_argument("--file", default="signoff/pending", help="pending list (default: signoff/pending)")
    listing.set_defaults(run=_pending)
    return top, commands.choices


# how a run is carried out, not what it computes, so they stay out of every written file
RUN_OPTIONS = ("jobs", "cache", "runs")


def generated_by(argv):
    """The command line named in written files, rebuilt from the options given, without the run options."""
    top, commands = _parsers()
    args = top.parse_args(argv)
    unset = object()
    rest = argv[argv.index(args.command) + 1:]
    given = commands[args.command].parse_args(rest, argparse.Namespace(**dict.fromkeys(vars(args), unset)))
    words = ["brwire", args.command]
    for name, value in vars(given).items():
        if value is unset or name in RUN_OPTIONS:
            continue
        words.append("--" + name.replace("_", "-"))
        if isinstance(value, list):
            words += map(str, value)
        elif value is not True:
            words.append(str(value))
    return " ".join(words)


def _run_options(command):
    command.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: the cores this process may use)")
    command.add_argument("--cache", default="build/cache", help="result cache folder (default: build/cache)")
    command.add_argument("--runs", default="build/run", help="folder of the workers' run folders (default: build/run)")


class Stopped(BaseException):
    pass


def _stop(number, frame):
    raise Stopped(number)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser().parse_args(argv)
    args.generator = generated_by(argv)
    previous = signal.signal(signal.SIGTERM, _stop)
    try:
        if getattr(args, "jobs", None) is not None and args.jobs < 1:
            raise UsageError(f"--jobs must be at least 1, got {args.jobs}")
        return args.run(args) or 0
    except ERRORS as error:
        print(f"brwire: error: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("brwire: interrupted", file=sys.stderr)
        return 128 + signal.SIGINT
    except Stopped as stop:
        print(f"brwire: stopped by signal {stop.args[0]}", file=sys.stderr)
        return 128 + stop.args[0]
    finally:
        signal.signal(signal.SIGTERM, previous)


if __name__ == "__main__":
    sys.exit(main())
