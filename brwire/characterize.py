from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import grid, kit, receiver, sim, testbench
from .corners import CELLS, TWINS, full_name
from .grid import capacitance_point, start_axes
from .liberty import CellModel, Pin, Timing
from .sim import Phase
from .testbench import settling_s

POINTS_PER_SWEEP = 24

# max_capacitance search at the largest input transition
SEARCH_LOADS_PF = tuple(float(x) for x in np.geomspace(0.001, 8.0, 14))
SEARCH_TAIL_S = 200e-9
SEARCH_FINE_POINTS = 8

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# the receiver's windows and the rest of its transient against the charge over the full swing
CHARGE_CHECK_PCT = 1.0


class CharacterizeError(Exception):
    pass


def short_name(twin, name):
    prefix = f"{kit.check_twin(twin)}__"
    cell = name[len(prefix):] if name.startswith(prefix) else name
    if "__" in cell:
        raise CharacterizeError(f"cell {name} is not a cell of twin {twin} ({TWINS[twin]})")
    return cell


def select_cells(twin, names):
    """Short names of the cells to characterise, given by short or full kit name, each once."""
    cells = []
    for name in names:
        cell = short_name(twin, name)
        if cell not in CELLS:
            raise CharacterizeError(f"cell {name} is not one that brwire characterises (known: {', '.join(CELLS)})")
        if cell in cells:
            raise CharacterizeError(f"cell {cell} is listed twice")
        cells.append(cell)
    return cells


@dataclass
class Setup:
    twin: str
    corner: str
    header: kit.Header
    models: str
    jobs: int | None = None
    cache_dir: Path | None = None
    run_root: Path | None = None
    progress: sim.Progress | None = None
    netlists: dict = field(default_factory=dict)
    total: Phase = field(default_factory=Phase)
    phases: dict = field(default_factory=dict)

    @classmethod
    def load(cls, twin, corner, cells, jobs=None, cache_dir=None, run_root=None, progress=None):
        cells = select_cells(twin, cells)
        section = kit.check_corner(twin, corner)
        header = kit.read_header(twin, corner)
        kit.check_liberty_cells(twin, corner, cells)
        setup = cls(twin, corner, header, kit.model_header(section.models), jobs, cache_dir, run_root, progress)
        for cell in cells:
            setup.netlists[cell] = kit.cell_netlist(twin, cell)
        return setup

    def run(self, sweeps, phase, stage=None):
        results = sim.run_sweeps(sweeps, jobs=self.jobs, cache_dir=self.cache_dir, run_root=self.run_root,
                                 progress=self.progress, stage=stage or phase)
        figures = self.phases.setdefault(phase, Phase())
        for result in results:
            figures.add(result)
            self.total.add(result)
        return results


@dataclass(frozen=True)
class Job:
    cell: str
    arc: object
    points: list
    tail_s: float
    label: str


def arc_sweeps(setup, job):
    """Sweeps measuring delay and transition of both edges at (slew, load) points, in library units."""
    header = setup.header
    sweeps = []
    for first in range(0, len(job.points), POINTS_PER_SWEEP):
        chunk = job.points[first:first + POINTS_PER_SWEEP]
        steps, expected = [], {}
        for offset, (slew, load) in enumerate(chunk):
            name = f"p{first + offset}"
            for in_edge, out_edge in testbench.edges(job.arc):
                steps += testbench.edge_steps(header, job.arc, name, slew, load, in_edge, out_edge, job.tail_s)
            expected[f"{name} slew {slew:.6g} load {load:.6g}"] = [f"{name}_{quantity}" for quantity in QUANTITIES]
        label = f"{setup.twin} {job.cell} {setup.corner} {job.arc.related}-{job.arc.pin} {job.label}"
        if len(job.points) > POINTS_PER_SWEEP:
            label += f" {first // POINTS_PER_SWEEP + 1}"
        netlist = setup.netlists[job.cell]
        deck = testbench.arc_deck(header, setup.twin, job.cell, netlist, job.arc, label, steps)
        sweeps.append(sim.Sweep(label, deck, testbench.files(setup.models, netlist), expected))
    return sweeps


def to_library(setup, points, results):
    measured = {}
    for result in results:
        measured.update(result.values)
    unit = setup.header.time_unit_s
    derate = setup.header.derate
    values = {}
    for index, point in enumerate(points):
        values[point] = {
            "cell_rise": measured[f"p{index}_cell_rise"] / unit,
            "cell_fall": measured[f"p{index}_cell_fall"] / unit,
            "rise_transition": measured[f"p{index}_rise_transition"] / unit / derate,
            "fall_transition": measured[f"p{index}_fall_transition"] / unit / derate,
        }
    return values


def measure(setup, jobs, phase, stage=None):
    sweeps, spans = [], []
    for job in jobs:
        made = arc_sweeps(setup, job)
        spans.append((len(sweeps), len(sweeps) + len(made)))
        sweeps += made
    results = setup.run(sweeps, phase, stage)
    return [to_library(setup, job.points, results[first:last]) for job, (first, last) in zip(jobs, spans)]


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
    """Load of each cell at which the slower output edge reaches default_max_transition with the input at it."""
    target = setup.header.default_max_transition

    # coarse
    coarse = [(target, load) for load in SEARCH_LOADS_PF]
    jobs = [Job(cell, CELLS[cell].arcs[0], coarse, SEARCH_TAIL_S, "max_capacitance coarse") for cell in cells]
    brackets = {}
    for job, values in zip(jobs, measure(setup, jobs, "max_capacitance")):
        worst = [worst_transition(values[point]) for point in coarse]
        try:
            _, index = crossing(SEARCH_LOADS_PF, worst, target)
        except CharacterizeError as error:
            raise CharacterizeError(f"{setup.twin} {job.cell} {setup.corner} max_capacitance: {error}") from None
        brackets[job.cell] = (SEARCH_LOADS_PF[index - 1], SEARCH_LOADS_PF[index], worst[index])

    # fine
    jobs = []
    for cell in cells:
        low, high, slowest = brackets[cell]
        points = [(target, float(load)) for load in np.linspace(low, high, SEARCH_FINE_POINTS)]
        jobs.append(Job(cell, CELLS[cell].arcs[0], points, settling_s(setup.header, slowest), "max_capacitance fine"))
    found = {}
    for job, values in zip(jobs, measure(setup, jobs, "max_capacitance")):
        loads = [load for _, load in job.points]
        try:
            found[job.cell], _ = crossing(loads, [worst_transition(values[point]) for point in job.points], target)
        except CharacterizeError as error:
            raise CharacterizeError(f"{setup.twin} {job.cell} {setup.corner} max_capacitance: {error}") from None
    return found


def grid_tail(setup):
    return settling_s(setup.header, setup.header.default_max_transition)


def capacitance_sweep(setup, cell, slew, load):
    """Sweep of the charge drawn from the input source over a full swing of each edge."""
    header = setup.header
    arc = CELLS[cell].arcs[0]
    steps = []
    for in_edge, out_edge in testbench.edges(arc):
        steps += testbench.edge_steps(header, arc, "q", slew, load, in_edge, out_edge, grid_tail(setup), charge=True)
    label = f"{setup.twin} {cell} {setup.corner} {arc.related} capacitance"
    netlist = setup.netlists[cell]
    return sim.Sweep(label, testbench.arc_deck(header, setup.twin, cell, netlist, arc, label, steps),
                     testbench.files(setup.models, netlist),
                     {f"slew {slew:.6g} load {load:.6g}": ["q_charge_rise", "q_charge_fall"]})


def charge_capacitance(setup, result):
    """Rise and fall pin capacitance in library units from a capacitance sweep's result."""
    unit = setup.header.cap_unit_f * setup.header.vdd
    return abs(result.values["q_charge_rise"]) / unit, abs(result.values["q_charge_fall"]) / unit


@dataclass
class Characterized:
    """A cell's results; receiver maps each input pin to its receiver.measured() at the load of its pin
    capacitance, and receiver_loads, for the report, to the same at the least and greatest load by load."""

    cell: str
    max_capacitance: float
    capacitance: tuple
    refined: grid.Refined
    receiver: dict = field(default_factory=dict)
    receiver_loads: dict = field(default_factory=dict)
    charge_checks: dict = field(default_factory=dict)


def receiver_loads(setup, cmax):
    """Output loads of the receiver measurement: that of the pin capacitance, and the ends of the starting load
    axis."""
    _, load = capacitance_point(setup.header, cmax)
    _, loads = start_axes(setup.header, cmax)
    return load, (loads[0], loads[-1])


def receiver_sweep(setup, cell, pin, slews, load):
    return receiver.pin_sweep(setup.header, setup.twin, setup.corner, cell, setup.netlists[cell], setup.models, pin,
                              slews, load)


def charge_check(setup, cell, cmax, found, capacitance):
    """Charge of C1 and C2 over their windows plus the charge outside them, against the charge over the full
    swing at the slew and load of the pin capacitance, in percent of the latter for each edge.

    C1 and C2 are turned back into charge through their own windows' swings, so a wrong swing or unit shows.
    """
    header = setup.header
    unit = header.cap_unit_f
    slew, _ = capacitance_point(header, cmax)
    moves = {}
    for edge, swing_capacitance in zip(receiver.EDGES, capacitance):
        points = [point for point in found[edge] if point.slew == slew]
        if len(points) != 1:
            raise CharacterizeError(f"{setup.twin} {cell} {setup.corner} receiver: the {edge} edge has no point at "
                                    f"the pin capacitance's slew {slew:g}")
        (point,) = points
        levels = receiver.levels(header, edge)
        windows = (point.c1 * abs(levels.delay - levels.first) + point.c2 * abs(levels.last - levels.delay)) \
            * header.vdd * unit
        outside = point.charges["before"] + point.charges["ramp"] + point.charges["settle"]
        swing = swing_capacitance * header.vdd * unit
        moves[edge] = (windows + outside - swing) / swing * 100
    return moves


def characterize_cells(setup, cells, index=None, refine_grid=True, receiver_study=False):
    cells = select_cells(setup.twin, cells)
    if index is not None:
        index.check_cells(cells)
    cmax = max_capacitance(setup, cells)

    generators = {}
    for cell in cells:
        if index is not None:
            index.check_loads(cell, cmax[cell])
            slews, loads = index.cells[cell]
        else:
            slews, loads = start_axes(setup.header, cmax[cell])
        generators[cell] = grid.refinement(slews, loads) if refine_grid else grid.fixed_grid(slews, loads)

    tail = grid_tail(setup)

    def evaluate(requests):
        cells = list(requests)
        stage = f"tables round {requests[cells[0]].round}"
        jobs = [Job(cell, CELLS[cell].arcs[0], requests[cell].points, tail, "grid") for cell in cells]
        return dict(zip(cells, measure(setup, jobs, "tables", stage)))

    refined = grid.drive(generators, evaluate)

    sweeps = []
    for cell in cells:
        sweeps.append(capacitance_sweep(setup, cell, *capacitance_point(setup.header, cmax[cell])))
    capacitances = [charge_capacitance(setup, result) for result in setup.run(sweeps, "capacitance")]
    done = [Characterized(cell, cmax[cell], capacitance, refined[cell]) for cell, capacitance in zip(cells, capacitances)]
    measure_receivers(setup, done, all_loads=receiver_study)
    return done


def measure_receivers(setup, done, all_loads=False):
    """C1 and C2 of every input pin of each cell on its own slew index, checked against its pin capacitance.

    The sweep adds the slew of the pin capacitance where the index lacks it, for the check alone.
    """
    requests = []
    for item in done:
        load, others = receiver_loads(setup, item.max_capacitance)
        slew, _ = capacitance_point(setup.header, item.max_capacitance)
        slews = sorted({*item.refined.slews, slew})
        for pin in CELLS[item.cell].inputs:
            requests.append((item, pin, load, slews, True))
            if all_loads:
                requests += [(item, pin, other, slews, False) for other in others]
    sweeps = [receiver_sweep(setup, item.cell, pin, slews, load) for item, pin, load, slews, _ in requests]
    results = setup.run(sweeps, "receiver capacitance")

    checked = {}
    for (item, pin, load, slews, written), result in zip(requests, results):
        try:
            found = receiver.measured(setup.header, pin, slews, result.values)
        except receiver.ReceiverError as error:
            raise CharacterizeError(f"{setup.twin} {item.cell} {setup.corner} {error}") from None
        indexed = {edge: [point for point in points if point.slew in item.refined.slews]
                   for edge, points in found.items()}
        if written:
            item.receiver[pin] = indexed
            checked[(item.cell, pin)] = found
        elif all_loads:
            item.receiver_loads.setdefault(pin, {})[load] = indexed

    for item in done:
        for pin in item.receiver:
            moves = charge_check(setup, item.cell, item.max_capacitance, checked[(item.cell, pin)], item.capacitance)
            item.charge_checks[pin] = moves
            worst = max(moves, key=lambda edge: abs(moves[edge]))
            if abs(moves[worst]) > CHARGE_CHECK_PCT:
                raise CharacterizeError(
                    f"{setup.twin} {item.cell} {setup.corner} pin {pin} {worst}: the receiver's charges add up to "
                    f"{moves[worst]:+.3f}% off the charge over the full swing, more than {CHARGE_CHECK_PCT:g}%")


def cell_model(setup, done):
    cell = CELLS[done.cell]
    rise, fall = done.capacitance
    pins = []
    for pin in cell.inputs:
        if pin not in done.receiver:
            raise CharacterizeError(f"{setup.twin} {done.cell} {setup.corner} pin {pin}: no receiver measurement")
        pins.append(Pin(name=pin, direction="input", capacitance=(rise + fall) / 2, rise_capacitance=rise,
                        fall_capacitance=fall, receiver_capacitance=receiver.curves(done.receiver[pin])))
    pins.append(Pin(name=cell.output, direction="output", function=cell.function, max_capacitance=done.max_capacitance))
    refined = done.refined
    timings = [Timing(related_pin=arc.related, timing_sense=arc.sense, timing_type=arc.timing_type, when=arc.when or None,
                      tables=grid.tables(refined.slews, refined.loads, refined.values))
               for arc in cell.arcs]
    return CellModel(name=full_name(setup.twin, done.cell), area=kit.cell_area(setup.twin, done.cell), pins=pins,
                     timings={cell.output: timings})


def current_capacitance(setup, cell, edge, load, swing_s):
    """Input capacitance of the first input by a second method, a constant current that swings the pin.

    The charge delivered until the pin reaches the other rail, divided by the swing, is the capacitance
    in library units. Make swing_s long against the output's own transition (thirty input ramps serve),
    because with a fast swing the pin reaches the rail before the output has moved and part of the
    Miller charge is missed.
    """
    header = setup.header
    arc = CELLS[cell].arcs[0]
    netlist = setup.netlists[cell]
    guess = 5e-15
    current = guess * header.vdd / swing_s
    start, ramp = 20e-12, 1e-12
    rising = edge == "rise"
    label = f"{setup.twin} {cell} {setup.corner} {arc.related} capacitance by current, {edge}"
    deck = sim.render(testbench.DECKS / "pincap_current.sp", {
        "label": label,
        **testbench.supplies(header),
        "from": "0" if rising else arc.related.lower(),
        "to": arc.related.lower() if rising else "0",
        "pin": arc.related.lower(),
        "rail": "vgnd" if rising else "vpwr",
        "current": f"{current:.6g}",
        "start": f"{start:.6g}",
        "on": f"{start + ramp:.6g}",
        "connections": testbench.connections(netlist),
        "cell": full_name(setup.twin, cell),
        "output": CELLS[cell].output.lower(),
        "load": f"{load * header.cap_unit_f:.6g}",
        "step": f"{swing_s / 500:.6g}",
        "stop": f"{start + 20 * swing_s:.6g}",
        "target": f"{header.vdd if rising else 0:g}",
        "edge": "rise" if rising else "fall",
    })
    sweep = sim.Sweep(label, deck, testbench.files(setup.models, netlist), {f"load {load:.6g}": ["swing_time"]})
    (result,) = setup.run([sweep], "capacitance by current")
    charge = current * (result.values["swing_time"] - ramp / 2)
    return charge / header.vdd / header.cap_unit_f
