from dataclasses import dataclass

import numpy as np

from .table import Table

BOUND_PCT = 5.0
BOUND_PS = 2.0
REFINE_MARGIN = 0.6
REFINE_ROUNDS = 4

# starting grid
GRID_POINTS = 8
FIRST_SLEW_NS = 0.005
FIRST_LOAD_PF = 0.0005


def bound(value_ns):
    return max(abs(value_ns) * BOUND_PCT / 100, BOUND_PS * 1e-3)


def start_axes(header, cmax):
    slews = np.geomspace(FIRST_SLEW_NS * 1e-9 / header.time_unit_s, header.default_max_transition, GRID_POINTS)
    loads = np.geomspace(FIRST_LOAD_PF * 1e-12 / header.cap_unit_f, cmax, GRID_POINTS)
    return tuple(float(f"{x:.6g}") for x in slews), tuple(float(f"{x:.6g}") for x in loads)


def capacitance_point(header, cmax):
    """Input transition and output load at which pin capacitance is measured, the fourth point of each start axis."""
    slews, loads = start_axes(header, cmax)
    return slews[GRID_POINTS // 2 - 1], loads[GRID_POINTS // 2 - 1]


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
    quantities = values[(slews[0], loads[0])]
    return {
        quantity: Table(np.array(slews), np.array(loads),
                        np.array([[values[(slew, load)][quantity] for load in loads] for slew in slews]))
        for quantity in quantities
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


@dataclass(frozen=True)
class Request:
    round: int
    points: list


def refinement(slews, loads, rounds=REFINE_ROUNDS, margin=REFINE_MARGIN):
    """Generator that yields a Request for the points it needs simulated and returns a Refined grid.

    Every interval whose bilinear estimate misses an axis midpoint or a cell centre by more than
    margin of the bound is split, and the grid is tested again, at most rounds times.
    """
    values = dict((yield Request(0, [(s, c) for s in slews for c in loads])))
    history = []
    for number in range(rounds + 1):
        candidates = test_points(slews, loads)
        fresh = [point for point in candidates if point not in values]
        if fresh:
            values.update((yield Request(number, fresh)))
        estimate = tables(slews, loads, values)
        missed = []
        missing = set()
        worst = (0.0, None)
        for point, intervals in candidates.items():
            for quantity, table in estimate.items():
                simulated = values[point][quantity]
                share = abs(table.lookup(*point) - simulated) / bound(simulated)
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
            values.update((yield Request(number + 1, fresh)))


def fixed_grid(slews, loads):
    """Generator like refinement for a committed index: the grid alone, with nothing tested."""
    values = dict((yield Request(0, [(s, c) for s in slews for c in loads])))
    return Refined(slews, loads, values, [], True)


def drive(generators, evaluate):
    """Runs generators side by side, answering all their requests of one step in one batch.

    evaluate(requests) takes {key: Request} and returns {key: {point: values}}.
    """
    finished = {}
    requests = {key: next(generator) for key, generator in generators.items()}
    while requests:
        answers = evaluate(requests)
        pending = {}
        for key in requests:
            try:
                pending[key] = generators[key].send(answers[key])
            except StopIteration as stop:
                finished[key] = stop.value
        requests = pending
    return finished


def refine(slews, loads, evaluate, rounds=REFINE_ROUNDS, margin=REFINE_MARGIN):
    """refinement() of one table set, with evaluate(points) returning {point: values}."""
    return drive({0: refinement(slews, loads, rounds, margin)}, lambda requests: {0: evaluate(requests[0].points)})[0]
