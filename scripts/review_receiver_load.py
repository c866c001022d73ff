import argparse
import dataclasses
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from brwire import sim, stage  # noqa: E402
from brwire.corners import CORNERS, TWINS  # noqa: E402


def main():
    parser = argparse.ArgumentParser(
        description="driver delay and transition with the line ended by the receiver's pin capacitance, against the "
                    "real receiver, for several loads on the receiver's own output")
    # case R12 of the design review: hd inv_2 into 60 um of met4 and hd inv_2, 20 ps input
    parser.add_argument("--twin", default="hd", choices=list(TWINS))
    parser.add_argument("--corner", default="tt_025C_1v80", choices=list(CORNERS))
    parser.add_argument("--cell", default="inv_2")
    parser.add_argument("--layer", default="met4")
    parser.add_argument("--length-um", type=float, default=60.0)
    parser.add_argument("--slew-ns", type=float, default=0.02)
    parser.add_argument("--loads-ff", type=float, nargs="+", default=[0.0, 0.5, 20.0],
                        help="receiver output loads beside the one the direct runs use")
    args = parser.parse_args()

    bench = stage.Bench.load(args.twin, args.corner)
    unit = bench.header.cap_unit_f / 1e-15
    loads = sorted({bench.receiver_load, *(load / unit for load in args.loads_ff)})
    stages = [stage.stage_of(args.twin, args.corner, args.cell, args.layer, args.length_um, args.slew_ns, edge)
              for edge in ("rise", "fall")]
    print(f"{args.twin} {args.cell} {args.corner}, {args.length_um:g} um of {args.layer}, {args.slew_ns * 1000:g} ps "
          f"input, into {args.twin} inv_2 ({bench.receiver_capacitance * unit:.3f} fF); the direct runs load the "
          f"receiver's output with {bench.receiver_load * unit:.3f} fF")
    print("| Receiver output load (fF) | Input edge | Delay, capacitor against receiver | Transition, capacitor against receiver |")
    print("| --- | --- | --- | --- |")
    with tempfile.TemporaryDirectory(prefix="review-receiver-") as scratch:
        for load in loads:
            benches = {(args.twin, args.corner): dataclasses.replace(bench, receiver_load=load)}
            runner = stage.Runner(jobs=2, cache_dir=None, run_root=Path(scratch))
            try:
                results = stage.run_stages(benches, stages, runner)
            except (stage.StageError, sim.SimError) as error:
                sys.exit(f"review_receiver_load: {error}")
            for result in results:
                receiver, capacitor = (result.runs[name].figures for name in ("receiver", "capacitor"))
                delay = (capacitor["cell_delay"] / receiver["cell_delay"] - 1) * 100
                transition = (capacitor["driver_transition"] / receiver["driver_transition"] - 1) * 100
                print(f"| {load * unit:.3f} | {result.stage.edge} | {delay:+.1f}% | {transition:+.1f}% |")


if __name__ == "__main__":
    main()
