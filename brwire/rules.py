import math
import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import reduce, study, wire
from .stage import Bench, stage_of

# the map's lengths: geometric from the shortest study length up to the knee, then every step to the limit
MAP_KNEE_UM = 1000.0
MAP_KNEE_POINTS = 8
MAP_STEP_UM = 50.0

# the map's slews, spread evenly on a log scale over the driver's index, the ends excluded
MAP_SLEWS = 6


class RulesError(Exception):
    pass


def map_lengths(limit):
    """Lengths of a limit's map, rising, ending at the limit."""
    knee = min(MAP_KNEE_UM, limit.length_um)
    lengths = [study.floor_length(wire.LENGTH_MIN_UM * (knee / wire.LENGTH_MIN_UM) ** (k / MAP_KNEE_POINTS))
               for k in range(MAP_KNEE_POINTS)]
    steps = math.floor((limit.length_um - knee) / MAP_STEP_UM + 1e-9)
    lengths += [study.floor_length(knee + k * MAP_STEP_UM) for k in range(steps + 1)]
    lengths.append(limit.length_um)
    return tuple(sorted(set(length for length in lengths if length <= limit.length_um)))


def map_slews(bench, limit):
    """MAP_SLEWS slews at the middles of equal log strata of the driver's index."""
    slews = study.index_slews(bench, limit.cell, limit.layer)
    low, high = math.log(slews[0]), math.log(slews[-1])
    return tuple(study.round_slew(math.exp(low + (k + 0.5) / MAP_SLEWS * (high - low))) for k in range(MAP_SLEWS))


@dataclass(frozen=True)
class MapRow:
    """Each rule's orders along the lengths of one driver, layer, corner, edge and slew."""

    key: tuple
    edge: str
    slew: float
    lengths: tuple
    orders: dict

    def falls(self, rule):
        """Indices of the lengths where the rule's order is below the one at the length before."""
        orders = self.orders[rule]
        return [index for index in range(1, len(orders)) if orders[index] < orders[index - 1]]


_benches = {}


def _bench(library_dir, twin, corner):
    if (library_dir, twin, corner) not in _benches:
        _benches[(library_dir, twin, corner)] = Bench.load(twin, corner, Path(library_dir))
    return _benches[(library_dir, twin, corner)]


def _map_rows(task):
    """Both edges of one driver, layer, corner and slew."""
    library_dir, key, slew, lengths, names = task
    bench = _bench(library_dir, *key[:2])
    rules = [reduce.RULES[name] for name in names]
    rows = []
    for edge in study.EDGES:
        found = {name: [] for name in names}
        for length in lengths:
            choices = study.choose_by(bench, stage_of(*key, length, slew, edge), rules)
            for name in names:
                found[name].append(choices[name].order)
        rows.append(MapRow(key, edge, slew, lengths, {name: tuple(orders) for name, orders in found.items()}))
    return rows


def order_map(limits, library_dir, names, jobs=None):
    """Every rule's order on a grid of lengths and slews of every limit, for both edges, without simulation."""
    tasks = []
    for limit in limits:
        bench = _bench(str(library_dir), limit.twin, limit.corner)
        lengths = map_lengths(limit)
        for slew in map_slews(bench, limit):
            tasks.append((str(library_dir), limit.key(), slew, lengths, tuple(names)))
    workers = jobs or len(os.sched_getaffinity(0))
    if workers == 1:
        return [row for task in tasks for row in _map_rows(task)]
    # spawned rather than forked, because forking a process that has run threads can copy a lock while it is held
    with ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("spawn")) as pool:
        return [row for rows in pool.map(_map_rows, tasks) for row in rows]


def dip_stages(rows, names):
    """A development stage at every length where a rule's order falls, once for all the rules that fall there."""
    found = {}
    for row in rows:
        for name in names:
            for index in row.falls(name):
                item = stage_of(*row.key, row.lengths[index], row.slew, row.edge)
                found.setdefault(item, []).append(name)
    return found


# scores

@dataclass(frozen=True)
class Score:
    """A rule on a set of simulated stages: the count of each order, the worst share of each figure with its
    stage, and the stages outside the bound."""

    rule: str
    orders: dict
    worst: dict
    outside: int
    count: int

    @property
    def total(self):
        return sum(order * count for order, count in self.orders.items())


def score(rule, entries):
    """entries: (stage id, order, shares by figure) of each simulated stage under the rule."""
    entries = list(entries)
    if not entries:
        raise RulesError(f"rule {rule}: no stage to score")
    orders, worst, outside = {}, {}, 0
    for identity, order, shares in entries:
        orders[order] = orders.get(order, 0) + 1
        for figure, value in shares.items():
            if not math.isfinite(value):
                raise RulesError(f"rule {rule}: {identity} has a {figure} share of {value!r}")
            if figure not in worst or value > worst[figure][0]:
                worst[figure] = (value, identity, order)
        if max(shares.values()) > 1:
            outside += 1
    return Score(rule, dict(sorted(orders.items())), worst, outside, len(entries))


def pick(scores):
    """The rule that keeps every stage inside the bound with the lowest orders, or None; the first of equals."""
    found = None
    for item in scores:
        if item.outside == 0 and (found is None or item.total < found.total):
            found = item
    return None if found is None else found.rule
