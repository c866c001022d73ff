import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from brwire import reduce, sim, stage, study  # noqa: E402

ORDERS = (1, 2, 3, 4)

# the stages behind the plan's table of orders and the planted swap
CASES = (
    ("hd", "ff_100C_1v95", "buf_8", "met1", 3000.0, 0.05, "fall"),
    ("hd", "ff_100C_1v95", "buf_8", "met1", 4000.0, 0.05, "fall"),
    ("hd", "tt_025C_1v80", "buf_8", "met4", 3000.0, 0.05, "rise"),
    ("hd", "tt_025C_1v80", "buf_8", "met4", 3000.0, 0.05, "fall"),
)


def pct(value, reference):
    return f"{(value / reference - 1) * 100:+.2f}%"


def main():
    parser = argparse.ArgumentParser(description="driving-point errors of the loads of order 1 to 4 and of the pi "
                                                 "with its capacitors swapped, against the capacitor-ended line")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    benches = {}
    stages = []
    for twin, corner, cell, layer, length, slew, edge in CASES:
        benches.setdefault((twin, corner), stage.Bench.load(twin, corner))
        stages.append(stage.stage_of(twin, corner, cell, layer, length, slew, edge))
    runner = stage.Runner(jobs=args.jobs, cache_dir=ROOT / "build" / "cache", run_root=ROOT / "build" / "run")

    requests = []
    for item in stages:
        bench = benches[(item.twin, item.corner)]
        loads = {f"order {order}": study.load_of(bench, item, order) for order in ORDERS}
        pi = loads["order 1"]
        loads["pi swapped"] = reduce.Load(pi.capacitances[::-1], pi.resistances)
        requests.append((item, loads))
    try:
        lines = stage.run_stages(benches, stages, runner, "full lines", ("capacitor",))
        found = stage.run_loads(benches, requests, runner)
    except (sim.SimError, stage.StageError, study.StudyError) as error:
        sys.exit(f"review_load_orders: {error}")

    print("| Stage | N | Chosen order | Linear driver against the converged ladder, order by order (share of the "
          "bound) | Load | Delay | Transition |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for item, line, loads in zip(stages, lines, found):
        bench = benches[(item.twin, item.corner)]
        choice = study.choose_order(bench, item)
        shares = ", ".join(f"{choice.worst(order)[1]:.3f}" for order in range(1, choice.order + 1))
        reference = line.runs["capacitor"]
        ps = bench.header.time_unit_s / 1e-12
        name = f"{item.twin} {item.cell} {item.corner} {item.layer} {item.length_um:g} um {item.slew * 1e3:g} ps {item.edge}"
        print(f"| {name} | {reference.sections} | {choice.order} | {shares} | full line | "
              f"{reference.figures['cell_delay'] * ps:.2f} ps | {reference.figures['driver_transition'] * ps:.2f} ps |")
        for label, figures in loads.items():
            print(f"| | | | | {label} | {pct(figures['cell_delay'], reference.figures['cell_delay'])} | "
                  f"{pct(figures['driver_transition'], reference.figures['driver_transition'])} |")
    print(f"\n{runner.total.sweeps} sweeps, {runner.total.cached} from the cache, {runner.total.cpu_s:.1f} s of ngspice "
          f"CPU time, the last run on {runner.total.simulated}")


if __name__ == "__main__":
    main()
