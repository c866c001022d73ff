import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from brwire import bench, reduce, sim, stage, study  # noqa: E402
from brwire.corners import CORNERS, TWINS  # noqa: E402

# X1: rising buf_8 inputs on met1 near the length limit, at two slews
X1_LENGTHS = (3700.0, 4000.0)
X1_SLEWS = (0.02, 0.1)

# Y1: the band where a ramp of the table's transition at its smallest load, held against the next order, keeps the pi
Y1_CASE = ("hd", "ff_100C_1v95", "buf_8", "met1")
Y1_LENGTHS = (3775.0, 3800.0)
Y1_SLEWS = (0.0075, 0.05, 0.2)

# Y2: a step behind the table's Rd on a falling input of hd buf_8 at tt, 4 mm of met1
Y2_CASE = ("hd", "tt_025C_1v80", "buf_8", "met1", 4000.0)
Y2_SLEWS = (1.40, 1.49)


def pct(value, reference):
    return (value / reference - 1) * 100


def figure_cells(found, reference, time_unit_s):
    cells = []
    for name, figure in bench.LOAD_FIGURES.items():
        value, line = found[figure], reference[figure]
        cells.append(f"{pct(value, line):+.2f}% ({bench.share(value, line, time_unit_s):.2f})")
    return cells


def x1(benches, runner):
    rules = list(reduce.RULES.values())
    stages = [stage.stage_of(twin, corner, "buf_8", "met1", length, slew, "rise")
              for twin in TWINS for corner in CORNERS for length in X1_LENGTHS for slew in X1_SLEWS]
    requests, chosen, drives = [], [], []
    for item in stages:
        bench_ = benches[(item.twin, item.corner)]
        orders = {name: choice.order for name, choice in study.choose_by(bench_, item, rules).items()}
        chosen.append(orders)
        rd, durations, _ = study.linear_driver(bench_, item, ("fitted", "intrinsic"))
        drives.append(f"{rd:.3f}, {durations['fitted']:.1f}, {durations['intrinsic']:.1f}")
        wanted = sorted({1, 2, orders[reduce.ADOPTED]})
        requests.append((item, {f"order {q}": study.load_of(bench_, item, q) for q in wanted}))
    lines = stage.run_stages(benches, stages, runner, "X1 full lines", ("capacitor",))
    loads = stage.run_loads(benches, requests, runner, "X1 loads")

    print("X1: buf_8 rising on met1, transistor driver on each load against the capacitor-ended full line, "
          "delay then transition in percent with the share of the bound")
    print()
    print(f"| Stage | N | Rd (kohm), fitted and intrinsic ramps (ps) | Orders ({', '.join(reduce.RULES)}) | Pi | "
          f"Order 2 | Adopted rule's order |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    outside = {"pi": 0, "order 2": 0, "adopted": 0}
    worst = {"pi": (0.0, ""), "order 2": (0.0, ""), "adopted": (0.0, "")}
    for item, line, found, orders, drive in zip(stages, lines, loads, chosen, drives):
        unit = benches[(item.twin, item.corner)].header.time_unit_s
        reference = line.runs["capacitor"].figures
        name = f"{item.twin} {item.corner} {item.length_um:g} um {item.slew * 1e3:g} ps"
        adopted = orders[reduce.ADOPTED]
        columns = {"pi": found["order 1"], "order 2": found["order 2"], "adopted": found[f"order {adopted}"]}
        for label, figures in columns.items():
            for key, figure in bench.LOAD_FIGURES.items():
                value = bench.share(figures[figure], reference[figure], unit)
                outside[label] += value > 1
                if value > worst[label][0]:
                    worst[label] = (value, f"{name}, {key}")
        cells = [" / ".join(figure_cells(figures, reference, unit)) for figures in columns.values()]
        print(f"| {name} | {line.runs['capacitor'].sections} | {drive} | "
              f"{', '.join(str(orders[rule]) for rule in reduce.RULES)} "
              f"| {cells[0]} | {cells[1]} | {adopted}: {cells[2]} |")
    print()
    for label in outside:
        print(f"{label}: {outside[label]} of {2 * len(stages)} figures outside the bound, worst {worst[label][0]:.3f} "
              f"({worst[label][1]})")
    print()


def y1(benches, runner):
    twin, corner, cell, layer = Y1_CASE
    bench_ = benches[(twin, corner)]
    intrinsic_next = reduce.Rule("intrinsic_next", ("intrinsic",), "next", 0.5)
    stages = [stage.stage_of(twin, corner, cell, layer, length, slew, "rise") for length in Y1_LENGTHS
              for slew in Y1_SLEWS]
    lines = stage.run_stages(benches, stages, runner, "Y1 full lines", ("capacitor",))
    loads = stage.run_loads(benches, [(item, {"order 1": study.load_of(bench_, item, 1)}) for item in stages], runner,
                            "Y1 pi")
    print(f"Y1: {twin} {cell} at {corner} rising on {layer}. The linear driver with the intrinsic ramp: its order "
          f"held against the next order, and the pi's and order 2's figures against the converged ladder; then the "
          f"transistor driver on the pi against the full line")
    print()
    print("| Stage | Order against the next | Adopted order | Ladder sections | Pi against the ladder | "
          "Order 2 against the ladder | Transistor on the pi |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for item, line, found in zip(stages, lines, loads):
        unit = bench_.header.time_unit_s
        path, durations = study.line_driven(bench_, item, [intrinsic_next, reduce.RULES[reduce.ADOPTED]])
        dt = durations["intrinsic"]
        order = reduce.choose(path, intrinsic_next, durations).order
        adopted = reduce.choose(path, reduce.RULES[reduce.ADOPTED], durations).order
        sections, reference = path.ladder(dt)
        linear = []
        for q in (1, 2):
            figures = path.figures(q, dt)
            linear.append(f"{pct(figures.delay, reference.delay):+.2f}%, "
                          f"{pct(figures.transition, reference.transition):+.2f}%")
        transistor = " / ".join(figure_cells(found["order 1"], line.runs["capacitor"].figures, unit))
        print(f"| {item.length_um:g} um {item.slew * 1e3:g} ps | {order} | {adopted} | {sections} | {linear[0]} | "
              f"{linear[1]} | {transistor} |")
    print()


def y2(benches):
    twin, corner, cell, layer, length = Y2_CASE
    bench_ = benches[(twin, corner)]
    step_next = reduce.Rule("step_next", ("step",), "next", 0.5)
    print(f"Y2: a step behind Rd into {twin} {cell} at {corner}, falling input on {length:g} um of {layer}")
    print()
    print("| Slew (ns) | Driving-point delay (ps) | Move from order 6 to 7 (%) | The same as a share of the bound | "
          "Order against the next | Adopted order |")
    print("| --- | --- | --- | --- | --- | --- |")
    for slew in Y2_SLEWS:
        item = stage.stage_of(twin, corner, cell, layer, length, slew, "fall")
        path, durations = study.line_driven(bench_, item, [step_next, reduce.RULES[reduce.ADOPTED]])
        sixth, seventh = path.figures(6, 0.0), path.figures(7, 0.0)
        move = max(reduce.move_pct(sixth.delay, seventh.delay), reduce.move_pct(sixth.transition, seventh.transition))
        shares = max(reduce.share(sixth.delay, seventh.delay), reduce.share(sixth.transition, seventh.transition))
        try:
            order = str(reduce.choose(path, step_next, durations).order)
        except reduce.ReduceError as error:
            order = f"none ({error})"
        adopted = reduce.choose(path, reduce.RULES[reduce.ADOPTED], durations).order
        print(f"| {slew:g} | {path.figures(1, 0.0).delay:.2f} | {move:.3f} | {shares:.4f} | {order} | {adopted} |")
    print()


def main():
    parser = argparse.ArgumentParser(description="the cases of findings X1, Y1 and Y2 at the length limit, on the "
                                                 "committed libraries")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    benches = {(twin, corner): stage.Bench.load(twin, corner) for twin in TWINS for corner in CORNERS}
    runner = stage.Runner(jobs=args.jobs, cache_dir=ROOT / "build" / "cache", run_root=ROOT / "build" / "run")
    try:
        x1(benches, runner)
        y1(benches, runner)
        y2(benches)
    except (sim.SimError, stage.StageError, study.StudyError, reduce.ReduceError) as error:
        sys.exit(f"review_limit_orders: {error}")
    print(f"{runner.total.sweeps} sweeps, {runner.total.cached} from the cache, {runner.total.cpu_s:.1f} s of ngspice "
          f"CPU time, the last run on {runner.total.simulated}")


if __name__ == "__main__":
    main()
