"""NLDM characterisation of kit cells in ngspice."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, sim
from .corners import CELLS, full_name
from .liberty import CellModel, Pin, Timing
from .table import Table

DECKS = Path(__file__).resolve().parent.parent / "decks"

GRID_POINTS = 8
FIRST_SLEW_NS = 0.005
FIRST_LOAD_PF = 0.0005
BOUND_PCT = 5.0
BOUND_PS = 2.0
REFINE_MARGIN = 0.6
REFINE_ROUNDS = 4
POINTS_PER_SWEEP = 24

# tight enough that a point moves by under 5% of the bound against reltol=1e-6 with a 20x finer step
OPTIONS = "method=gear reltol=1e-4 trtol=0.15 chgtol=1e-16 abstol=1e-10 klu noinit"
STEPS_PER_RAMP = 50
START_S = 20e-12

# max_capacitance search at the largest input transition
SEARCH_LOADS_PF = tuple(float(x) for x in np.geomspace(0.001, 8.0, 14))
SEARCH_TAIL_S = 200e-9
SEARCH_FINE_POINTS = 8

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class CharacterizeError(Exception):
    pass


@dataclass
class Setup:
    twin: str
    corner: str
    header: kit.Header
    models: str
    jobs: int | None = None
    cache_dir: Path | None = None
    run_root: Path | None = None
    netlists: dict = field(default_factory=dict)
    sweeps: int = 0
    points: int = 0
    cached: int = 0
    cpu_s: float = 0.0
    phase: str = ""
    phases: dict = field(default_factory=dict)

    @classmethod
    def load(cls, twin, corner, cells, jobs=None, cache_dir=None, run_root=None):
        kit.check_twin(twin)
        section = kit.check_corner(twin, corner)
        header = kit.read_header(twin, corner)
        setup = cls(twin, corner, header, kit.model_header(section.models), jobs, cache_dir, run_root)
        for cell in cells:
            setup.netlists[cell] = kit.cell_netlist(twin, cell)
            if cell not in CELLS:
                raise CharacterizeError(f"cell {cell} has no arc description in brwire (known: {', '.join(CELLS)})")
        return setup

    def run(self, sweeps):
        results = sim.run_sweeps(sweeps, jobs=self.jobs, cache_dir=self.cache_dir, run_root=self.run_root)
        phase = self.phases.setdefault(self.phase, {"sweeps": 0, "points": 0, "cached": 0, "cpu_s": 0.0})
        for result in results:
            self.sweeps += 1
            self.points += result.points
            self.cached += result.cached
            self.cpu_s += result.cpu_s
            phase["sweeps"] += 1
            phase["points"] += result.points
            phase["cached"] += result.cached
            phase["cpu_s"] += result.cpu_s
        return results


def bound(value):
    return max(abs(value) * BOUND_PCT / 100, BOUND_PS * 1e-3)


def ramp_s(setup, slew, edge):
    header = setup.header
    lower = header.slew_lower_rise if edge == "rise" else header.slew_lower_fall
    upper = header.slew_upper_rise if edge == "rise" else header.slew_upper_fall
    return slew * header.time_unit_s * header.derate / (upper - lower)


def _edges(arc):
    """(input edge, output edge) pairs of an arc."""
    flip = {"rise": "fall", "fall": "rise"}
    if arc.sense == "positive_unate":
        return (("rise", "rise"), ("fall", "fall"))
    if arc.sense == "negative_unate":
        return (("rise", "fall"), ("fall", "rise"))
    raise CharacterizeError(f"arc {arc.related} to {arc.pin} has sense {arc.sense}, which brwire does not characterise")


def _connections(setup, cell):
    ports = kit.subckt_ports(setup.netlists[cell])
    return " ".join(port.lower() for port in ports)


def _level(setup, value):
    return f"{value * setup.header.vdd:.6g}"


def _edge_steps(setup, arc, name, slew, load, in_edge, out_edge, tail_s, charge=False):
    header = setup.header
    vdd = header.vdd
    ramp = ramp_s(setup, slew, in_edge)
    start, end = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    stop = START_S + ramp + tail_s
    step = ramp / STEPS_PER_RAMP
    pin = arc.related.lower()
    out = arc.pin.lower()
    input_threshold = header.input_rise if in_edge == "rise" else header.input_fall
    output_threshold = header.output_rise if out_edge == "rise" else header.output_fall
    lower = header.slew_lower_rise if out_edge == "rise" else header.slew_lower_fall
    upper = header.slew_upper_rise if out_edge == "rise" else header.slew_upper_fall
    first, last = (lower, upper) if out_edge == "rise" else (upper, lower)
    lines = [
        f"alter cload = {load * header.cap_unit_f:.6g}",
        f"alter @vin[pwl] = [ 0 {start:g} {START_S:.6g} {start:g} {START_S + ramp:.6g} {end:g} {2 * stop:.6g} {end:g} ]",
        f"tran {step:.6g} {stop:.6g} 0 {stop / 50:.6g}",
    ]
    if charge:
        lines.append(f"meas tran {name}_charge_{in_edge} integ i(vin) from=0 to={stop:.6g}")
    else:
        lines += [
            f"meas tran {name}_cell_{out_edge} trig v({pin}) val={_level(setup, input_threshold)} {in_edge}=1"
            f" targ v({out}) val={_level(setup, output_threshold)} {out_edge}=1",
            f"meas tran {name}_{out_edge}_transition trig v({out}) val={_level(setup, first)} {out_edge}=1"
            f" targ v({out}) val={_level(setup, last)} {out_edge}=1",
        ]
    lines.append("destroy all")
    return lines


def _deck(setup, cell, arc, label, steps):
    model = CELLS[cell]
    sides = ""
    return sim.render(DECKS / "arc.sp", {
        "label": label,
        "temp": f"{setup.header.temperature:g}",
        "options": OPTIONS,
        "vdd": f"{setup.header.vdd:g}",
        "sides": sides,
        "input": arc.related.lower(),
        "connections": _connections(setup, cell),
        "cell": full_name(setup.twin, cell),
        "output": model.output.lower(),
        "steps": "\n".join(steps),
    })


def _files(setup, cell):
    return {"header.spice": setup.models, "cell.spice": setup.netlists[cell]}


def arc_sweeps(setup, cell, arc, points, tail_s, label):
    """Sweeps measuring delay and transition of both edges at (slew, load) points, in library units."""
    sweeps = []
    for first in range(0, len(points), POINTS_PER_SWEEP):
        chunk = points[first:first + POINTS_PER_SWEEP]
        steps, expected = [], {}
        for offset, (slew, load) in enumerate(chunk):
            name = f"p{first + offset}"
            tail = tail_s(load) if callable(tail_s) else tail_s
            for in_edge, out_edge in _edges(arc):
                steps += _edge_steps(setup, arc, name, slew, load, in_edge, out_edge, tail)
            expected[f"{name} slew {slew:.6g} load {load:.6g}"] = [f"{name}_{quantity}" for quantity in QUANTITIES]
        sweep_label = f"{setup.twin} {cell} {setup.corner} {arc.related}-{arc.pin} {label}"
        if len(points) > POINTS_PER_SWEEP:
            sweep_label += f" {first // POINTS_PER_SWEEP + 1}"
        sweeps.append(sim.Sweep(sweep_label, _deck(setup, cell, arc, sweep_label, steps), _files(setup, cell), expected))
    return sweeps


def collect(points, results):
    """Library-unit values of each quantity at each point from the sweeps' results."""
    values = {}
    for result in results:
        values.update(result.values)
    out = {}
    for index, point in enumerate(points):
        out[point] = {quantity: values[f"p{index}_{quantity}"] for quantity in QUANTITIES}
    return out


def to_library(setup, measured):
    unit = setup.header.time_unit_s
    derate = setup.header.derate
    return {
        point: {
            "cell_rise": values["cell_rise"] / unit,
            "cell_fall": values["cell_fall"] / unit,
            "rise_transition": values["rise_transition"] / unit / derate,
            "fall_transition": values["fall_transition"] / unit / derate,
        }
        for point, values in measured.items()
    }


def measure(setup, jobs):
    """Runs (cell, arc, points, tail, label) jobs and returns library-unit values per job."""
    sweeps, spans = [], []
    for cell, arc, points, tail, label in jobs:
        made = arc_sweeps(setup, cell, arc, points, tail, label)
        spans.append((len(sweeps), len(sweeps) + len(made)))
        sweeps += made
    results = setup.run(sweeps)
    return [to_library(setup, collect(points, results[a:b])) for (cell, arc, points, tail, label), (a, b) in zip(jobs, spans)]


def worst_transition(values):
    return max(values["rise_transition"], values["fall_transition"])


def crossing(loads, transitions, target):
    """Least load at which the transition reaches target, by linear interpolation between the bracketing loads."""
    for index in range(1, len(loads)):
        if transitions[index - 1] < target <= transitions[index]:
            low, high = transitions[index - 1], transitions[index]
            share = (target - low) / (high - low)
            return loads[index - 1] + share * (loads[index] - loads[index - 1]), index
    raise CharacterizeError(f"the output transition does not cross {target:g} between loads {loads[0]:g} and {loads[-1]:g}")


def max_capacitance(setup, cells):
    """Load, per cell, at which the slowest output transition reaches default_max_transition at the largest input transition."""
    header = setup.header
    target = header.default_max_transition
    slew = target
    coarse = [(slew, load) for load in SEARCH_LOADS_PF]
    jobs = [(cell, CELLS[cell].arcs[0], coarse, SEARCH_TAIL_S, "max_capacitance coarse") for cell in cells]
    found = {}
    brackets = {}
    for cell, values in zip(cells, measure(setup, jobs)):
        worst = [max(worst_transition(values[point]) for point in coarse if point[1] == load) for load in SEARCH_LOADS_PF]
        try:
            _, index = crossing(SEARCH_LOADS_PF, worst, target)
        except CharacterizeError as error:
            raise CharacterizeError(f"{setup.twin} {cell} {setup.corner} max_capacitance: {error}") from None
        brackets[cell] = (SEARCH_LOADS_PF[index - 1], SEARCH_LOADS_PF[index], worst[index])

    jobs = []
    for cell in cells:
        low, high, slowest = brackets[cell]
        loads = tuple(float(x) for x in np.linspace(low, high, SEARCH_FINE_POINTS))
        tail = 4 * slowest * header.time_unit_s * header.derate / 0.6
        jobs.append((cell, CELLS[cell].arcs[0], [(slew, load) for load in loads], tail, "max_capacitance fine"))
    for (cell, arc, points, tail, label), values in zip(jobs, measure(setup, jobs)):
        loads = [load for _, load in points]
        worst = [worst_transition(values[point]) for point in points]
        try:
            found[cell], _ = crossing(loads, worst, target)
        except CharacterizeError as error:
            raise CharacterizeError(f"{setup.twin} {cell} {setup.corner} max_capacitance: {error}") from None
    return found


def grid_tail(setup):
    """Settling time after the input ramp, long enough for the slowest table point."""
    header = setup.header
    return 4 * header.default_max_transition * header.time_unit_s * header.derate / 0.6


def start_index(setup, cmax):
    slews = tuple(float(f"{x:.6g}") for x in np.geomspace(FIRST_SLEW_NS * 1e-9 / setup.header.time_unit_s,
                                                          setup.header.default_max_transition, GRID_POINTS))
    loads = tuple(float(f"{x:.6g}") for x in np.geomspace(FIRST_LOAD_PF * 1e-12 / setup.header.cap_unit_f, cmax, GRID_POINTS))
    return slews, loads


def midpoint(low, high):
    return float(f"{(low + high) / 2:.6g}")


def test_points(slews, loads):
    """Axis midpoints of every interval and the centre of every grid cell, each with the intervals it tests."""
    points = {}
    for i in range(len(slews) - 1):
        for load in loads:
            points[(midpoint(slews[i], slews[i + 1]), load)] = ((0, i),)
    for j in range(len(loads) - 1):
        for slew in slews:
            points[(slew, midpoint(loads[j], loads[j + 1]))] = ((1, j),)
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            points[(midpoint(slews[i], slews[i + 1]), midpoint(loads[j], loads[j + 1]))] = ((0, i), (1, j))
    return points


def tables(slews, loads, values):
    return {
        quantity: Table(np.array(slews), np.array(loads),
                        np.array([[values[(slew, load)][quantity] for load in loads] for slew in slews]))
        for quantity in QUANTITIES
    }


@dataclass
class Round:
    tested: int
    missed: list
    added_slews: list
    added_loads: list
    worst_share: float
    worst_point: tuple


@dataclass
class Refined:
    slews: tuple
    loads: tuple
    values: dict
    rounds: list
    passed: bool


def refinement(slews, loads, rounds=REFINE_ROUNDS, margin=REFINE_MARGIN):
    """Generator that yields the points it needs simulated and returns a Refined grid.

    It splits every interval whose bilinear estimate misses an axis midpoint or a cell centre
    by more than margin of the bound, and tests again, at most rounds times.
    """
    values = dict((yield [(s, c) for s in slews for c in loads]))
    history = []
    for number in range(rounds + 1):
        candidates = test_points(slews, loads)
        fresh = [point for point in candidates if point not in values]
        if fresh:
            values.update((yield fresh))
        estimate = tables(slews, loads, values)
        missed = []
        missing = set()
        worst = (0.0, None)
        for point, intervals in candidates.items():
            for quantity in QUANTITIES:
                simulated = values[point][quantity]
                share = abs(estimate[quantity].lookup(*point) - simulated) / bound(simulated)
                if share > worst[0]:
                    worst = (share, (point, quantity))
                if share > margin:
                    missed.append((point, quantity, share))
                    missing.add(intervals)
        split = {intervals[0] for intervals in missing if len(intervals) == 1}
        # a centre miss splits both of its intervals unless an axis midpoint already splits one
        for intervals in missing:
            if len(intervals) == 2 and not split & set(intervals):
                split.update(intervals)
        if not missed or number == rounds:
            history.append(Round(len(candidates), missed, [], [], *worst))
            return Refined(slews, loads, values, history, not missed)
        added_slews = sorted(midpoint(slews[i], slews[i + 1]) for axis, i in split if axis == 0)
        added_loads = sorted(midpoint(loads[j], loads[j + 1]) for axis, j in split if axis == 1)
        history.append(Round(len(candidates), missed, added_slews, added_loads, *worst))
        slews = tuple(sorted(set(slews) | set(added_slews)))
        loads = tuple(sorted(set(loads) | set(added_loads)))
        fresh = [(s, c) for s in slews for c in loads if (s, c) not in values]
        if fresh:
            values.update((yield fresh))


def fixed_grid(slews, loads):
    """Generator like refinement for a committed index: the grid alone, with nothing tested."""
    values = dict((yield [(s, c) for s in slews for c in loads]))
    return Refined(slews, loads, values, [], True)


def drive(generators, evaluate):
    """Runs generators side by side, evaluating all their requests of one step in one batch.

    evaluate(requests) takes {key: points} and returns {key: {point: values}}.
    """
    finished = {}
    requests = {}
    for key, generator in generators.items():
        requests[key] = next(generator)
    while requests:
        answers = evaluate(requests)
        pending = {}
        for key, points in requests.items():
            try:
                pending[key] = generators[key].send(answers[key])
            except StopIteration as stop:
                finished[key] = stop.value
        requests = pending
    return finished


def refine(slews, loads, evaluate, rounds=REFINE_ROUNDS, margin=REFINE_MARGIN):
    """refinement() with evaluate(points) -> {point: values}, for one table set."""
    return drive({0: refinement(slews, loads, rounds, margin)}, lambda requests: {0: evaluate(requests[0])})[0]


def capacitance_sweep(setup, cell, slew, load):
    """Sweep of the charge drawn from the input source over a full swing of each edge."""
    arc = CELLS[cell].arcs[0]
    steps = []
    for in_edge, out_edge in _edges(arc):
        steps += _edge_steps(setup, arc, "q", slew, load, in_edge, out_edge, grid_tail(setup), charge=True)
    label = f"{setup.twin} {cell} {setup.corner} {arc.related} capacitance"
    return sim.Sweep(label, _deck(setup, cell, arc, label, steps), _files(setup, cell),
                     {f"slew {slew:.6g} load {load:.6g}": ["q_charge_rise", "q_charge_fall"]})


def charge_capacitance(setup, result):
    """Rise and fall pin capacitance in library units from a capacitance sweep's result."""
    unit = setup.header.cap_unit_f * setup.header.vdd
    return abs(result.values["q_charge_rise"]) / unit, abs(result.values["q_charge_fall"]) / unit


@dataclass
class Characterized:
    cell: str
    max_capacitance: float
    capacitance: tuple
    refined: Refined


def characterize_cells(setup, cells, index=None, refine_grid=True):
    """Characterises cells; index, when given, maps each cell to its committed (slews, loads)."""
    setup.phase = "max_capacitance"
    cmax = max_capacitance(setup, cells)
    setup.phase = "tables"
    generators = {}
    for cell in cells:
        if index is not None:
            if cell not in index:
                raise CharacterizeError(f"the committed index has no entry for {setup.twin} {cell} {setup.corner}")
            slews, loads = index[cell]
        else:
            slews, loads = start_index(setup, cmax[cell])
        generators[cell] = refinement(slews, loads) if refine_grid else fixed_grid(slews, loads)

    tail = grid_tail(setup)

    def evaluate(requests):
        jobs = [(cell, CELLS[cell].arcs[0], points, tail, "grid") for cell, points in requests.items()]
        return dict(zip(requests, measure(setup, jobs)))

    refined = drive(generators, evaluate)

    setup.phase = "capacitance"
    sweeps = []
    for cell in cells:
        slews, loads = start_index(setup, cmax[cell])
        sweeps.append(capacitance_sweep(setup, cell, slews[GRID_POINTS // 2 - 1], loads[GRID_POINTS // 2 - 1]))
    capacitances = [charge_capacitance(setup, result) for result in setup.run(sweeps)]
    return [Characterized(cell, cmax[cell], capacitance, refined[cell]) for cell, capacitance in zip(cells, capacitances)]


def cell_model(setup, done):
    """Liberty model of a characterised cell."""
    cell = CELLS[done.cell]
    rise, fall = done.capacitance
    pins = [Pin(name=pin, direction="input", capacitance=(rise + fall) / 2, rise_capacitance=rise, fall_capacitance=fall)
            for pin in cell.inputs]
    pins.append(Pin(name=cell.output, direction="output", function=cell.function, max_capacitance=done.max_capacitance))
    refined = done.refined
    timings = [Timing(related_pin=arc.related, timing_sense=arc.sense, timing_type=arc.timing_type, when=arc.when or None,
                      tables=tables(refined.slews, refined.loads, refined.values))
               for arc in cell.arcs]
    return CellModel(name=full_name(setup.twin, done.cell), area=kit.cell_area(setup.twin, done.cell), pins=pins,
                     timings={cell.output: timings})


def current_capacitance(setup, cell, edge, load, swing_s):
    """Input capacitance of the first input by a second method: a constant current swings the pin from rail to rail.

    The charge delivered until the pin reaches the other rail, divided by the swing, is the capacitance
    in library units. Make swing_s long against the output's own transition (thirty input ramps serve):
    with a fast swing the pin reaches the rail before the output has moved, and part of the Miller
    charge is missed.
    """
    header = setup.header
    arc = CELLS[cell].arcs[0]
    guess = 5e-15
    current = guess * header.vdd / swing_s
    start, ramp = 20e-12, 1e-12
    rising = edge == "rise"
    label = f"{setup.twin} {cell} {setup.corner} {arc.related} capacitance by current, {edge}"
    deck = sim.render(DECKS / "pincap_current.sp", {
        "label": label,
        "temp": f"{header.temperature:g}",
        "options": OPTIONS,
        "vdd": f"{header.vdd:g}",
        "from": "0" if rising else arc.related.lower(),
        "to": arc.related.lower() if rising else "0",
        "pin": arc.related.lower(),
        "rail": "vgnd" if rising else "vpwr",
        "current": f"{current:.6g}",
        "start": f"{start:.6g}",
        "on": f"{start + ramp:.6g}",
        "connections": _connections(setup, cell),
        "cell": full_name(setup.twin, cell),
        "output": CELLS[cell].output.lower(),
        "load": f"{load * header.cap_unit_f:.6g}",
        "step": f"{swing_s / 500:.6g}",
        "stop": f"{start + 20 * swing_s:.6g}",
        "target": f"{header.vdd if rising else 0:g}",
        "edge": "rise" if rising else "fall",
    })
    sweep = sim.Sweep(label, deck, _files(setup, cell), {f"load {load:.6g}": ["swing_time"]})
    (result,) = setup.run([sweep])
    charge = current * (result.values["swing_time"] - ramp / 2)
    return charge / header.vdd / header.cap_unit_f
