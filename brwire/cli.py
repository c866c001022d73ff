import argparse
import signal
import sys
from pathlib import Path

from . import index, kit, pending, report, sim, testbench
from .characterize import CharacterizeError, Setup, cell_model, characterize_cells, short_name
from .corners import CELLS, CORNERS, TWINS
from .liberty import LibertyError, write_library
from .table import TableError

ERRORS = (kit.KitError, sim.SimError, CharacterizeError, index.IndexFileError, testbench.TestbenchError, TableError,
          LibertyError, report.ReportError, pending.PendingError)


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
    if not out.is_dir():
        raise CharacterizeError(f"output folder {out} does not exist")
    setup = Setup.load(args.twin, args.corner, args.cells, jobs=args.jobs, cache_dir=Path(args.cache),
                       run_root=Path(args.runs), progress=sim.Progress())
    cells = list(setup.netlists)
    library = setup.header.library
    committed = None
    if args.index:
        committed = index.read(args.index, setup.header, lambda name: short_name(args.twin, name))

    # the state of the sources is taken before anything is written
    commit = report.provenance([args.index] if args.index else [])
    generator = "brwire " + " ".join(args.argv)

    done = characterize_cells(setup, cells, index=committed, refine_grid=args.refine)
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
    characterize.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: the cores this process may use)")
    characterize.add_argument("--cache", default="build/cache", help="result cache folder (default: build/cache)")
    characterize.add_argument("--runs", default="build/run", help="folder of the workers' run folders (default: build/run)")
    characterize.set_defaults(run=_characterize)

    listing = commands.add_parser("pending", help="print the open rows of the pending list",
                                  description="Print the open rows of signoff/pending.")
    listing.add_argument("--file", default="signoff/pending", help="pending list (default: signoff/pending)")
    listing.set_defaults(run=_pending)
    return top


class Stopped(BaseException):
    pass


def _stop(number, frame):
    raise Stopped(number)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser().parse_args(argv)
    args.argv = argv
    previous = signal.signal(signal.SIGTERM, _stop)
    try:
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
