import argparse
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from brwire.characterize import Setup, characterize_cells  # noqa: E402
from brwire.corners import CELLS  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="simulation count and ngspice cpu time of one cell from an empty cache")
    parser.add_argument("--twin", default="hd")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--cell", default="inv_2")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--no-refine", action="store_true", help="the starting 8 by 8 grid alone, without refinement")
    args = parser.parse_args()

    with tempfile.TemporaryDirectory(prefix="brwire-bench-") as scratch:
        scratch = Path(scratch)
        setup = Setup.load(args.twin, args.corner, [args.cell], jobs=args.jobs, cache_dir=scratch / "cache",
                           run_root=scratch / "run")
        (done,) = characterize_cells(setup, [args.cell], refine_grid=not args.no_refine)

    states = len(CELLS[args.cell].arcs)
    print(f"{args.twin} {args.cell} {args.corner}: {states} arc state(s), grid {len(done.refined.slews)} x "
          f"{len(done.refined.loads)}, {'passed' if done.refined.passed else 'missed'}")
    print(f"{'phase':16} {'sweeps':>6} {'points':>7} {'transients':>10} {'cpu s':>8} {'ms/point':>9}")
    for phase, figures in [*setup.phases.items(), ("total", setup.total)]:
        per_point = 1000 * figures.cpu_s / figures.points if figures.points else 0.0
        print(f"{phase:16} {figures.sweeps:6d} {figures.points:7d} {figures.points * 2:10d} {figures.cpu_s:8.2f} {per_point:9.1f}")
    print(f"per arc state:   {setup.total.points / states:.0f} points, {setup.total.cpu_s / states:.1f} s ngspice cpu")


if __name__ == "__main__":
    main()
