import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import wire
from .corners import CELLS, CORNERS, TWINS, full_name
from .stage import TERMINATIONS, Stage, StageError, run_stages, stage_of

SEED = 7413
PAIRS_PER_SET = 6
SETS = ("dev", "held_out")
EDGES = ("rise", "fall")

# the slew limit is bisected on log length this many times, so it lands within about 0.5% below the crossing
LIMIT_BISECTIONS = 10
LENGTH_STEP_UM = 0.1
SLEW_DIGITS = 4
REDRAWS = 100

# an index value and a drawn point this close, relative, count as one
ON_GRID = 1e-6

# held out at every draw, so that a planted swap of the pi's capacitors has a stage of order 1 to fail on
FIXED = {"twin": "hd", "corner": "tt_025C_1v80", "cell": "buf_8", "layer": "met4", "length_um": 3000.0, "slew": 0.05}

FORMAT = 1


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Limit:
    """Longest study length of a driver on a layer at a corner, with the figures behind it."""

    twin: str
    corner: str
    cell: str
    layer: str
    max_capacitance: float
    receiver_capacitance: float
    default_max_transition: float
    input_slew: float
    load_um: float
    length_um: float
    binding: str
    far_transition: float
    past_um: float | None
    past_transition: float | None

    def key(self):
        return (self.twin, self.corner, self.cell, self.layer)


def floor_length(length_um):
    return round(math.floor(length_um / LENGTH_STEP_UM + 1e-9) * LENGTH_STEP_UM, 6)


def _worst_far_transition(result):
    return max(run.figures["far_transition"] for run in result.runs.values())


def combinations(cells, layers=wire.LAYERS, twins=TWINS, corners=CORNERS):
    return [(twin, corner, cell, layer) for twin in twins for corner in corners for cell in cells for layer in layers]


def compute_limits(benches, runner, cells, layers=wire.LAYERS):
    """Length limit of every twin, corner, cell and layer.

    The total load (line and receiver capacitance) stays within the driver's written max_capacitance, and the
    far-end transition at the driver's largest input slew, the worse of both edges and both terminations, stays
    within default_max_transition.
    """
    items = {}
    for twin, corner in benches:
        bench = benches[(twin, corner)]
        unit = bench.header.cap_unit_f
        for cell in cells:
            for layer in layers:
                line = bench.wires[layer]
                cmax = bench.max_capacitance(cell)
                try:
                    load_um = floor_length(wire.load_limit_um(line, cmax * unit, bench.receiver_capacitance * unit))
                except wire.WireError as error:
                    raise StudyError(f"{twin} {cell} {corner} {layer}: {error}") from None
                probe = stage_of(twin, corner, cell, layer, wire.LENGTH_MIN_UM, 1.0, "rise")
                slew = _index_values(bench, probe)[0][-1]
                items[(twin, corner, cell, layer)] = {"load_um": load_um, "slew": slew, "cmax": cmax,
                                                      "low": None, "high": load_um, "steps": 0}

    def evaluate(lengths):
        stages = [stage_of(key[0], key[1], key[2], key[3], length, items[key]["slew"], edge)
                  for key, length in lengths.items() for edge in EDGES]
        results = run_stages(benches, stages, runner, "length limits")
        worst = {}
        for result in results:
            key = (result.stage.twin, result.stage.corner, result.stage.cell, result.stage.layer)
            worst[key] = max(worst.get(key, 0.0), _worst_far_transition(result))
        return worst

    # the load limit first
    target = {key: benches[key[:2]].header.default_max_transition for key in items}
    at_load = evaluate({key: item["load_um"] for key, item in items.items()})
    open_items = {}
    for key, item in items.items():
        item["at_high"] = at_load[key]
        if at_load[key] <= target[key]:
            item["low"], item["at_low"] = item["load_um"], at_load[key]
        else:
            open_items[key] = item

    # then bisect where the far end is too slow there
    if open_items:
        at_min = evaluate({key: wire.LENGTH_MIN_UM for key in open_items})
        for key, item in open_items.items():
            if at_min[key] > target[key]:
                raise StudyError(f"{' '.join(key)}: the far-end transition is {at_min[key]:.4g} at "
                                 f"{wire.LENGTH_MIN_UM:g} um, past default_max_transition {target[key]:g}, "
                                 f"so no study length is within the limits")
            item["low"], item["at_low"] = wire.LENGTH_MIN_UM, at_min[key]
    for _ in range(LIMIT_BISECTIONS):
        middles = {}
        for key, item in open_items.items():
            middle = floor_length(math.sqrt(item["low"] * item["high"]))
            if item["low"] < middle < item["high"]:
                middles[key] = middle
        if not middles:
            break
        found = evaluate(middles)
        for key, middle in middles.items():
            item = open_items[key]
            if found[key] <= target[key]:
                item["low"], item["at_low"] = middle, found[key]
            else:
                item["high"], item["at_high"] = middle, found[key]

    limits = []
    for key, item in items.items():
        bench = benches[key[:2]]
        if key in open_items:
            binding, past, past_transition = "slew", item["high"], item["at_high"]
        else:
            binding = "length" if item["load_um"] >= wire.LENGTH_MAX_UM else "load"
            past, past_transition = None, None
        limits.append(Limit(*key, item["cmax"], bench.receiver_capacitance, target[key], item["slew"],
                            item["load_um"], item["low"], binding, item["at_low"], past, past_transition))
    return limits


# drawing the sets

def _index_values(bench, stage):
    _, timing = bench.driver(stage)
    slews, loads = set(), set()
    for table in timing.tables.values():
        slews.update(float(value) for value in table.index_1)
        loads.update(float(value) for value in table.index_2)
    return sorted(slews), sorted(loads)


def on_grid(value, index):
    return any(abs(value - point) <= ON_GRID * abs(point) for point in index)


def grid_problem(bench, stage):
    """Why a stage sits on an index value of the driver's tables, or None."""
    slews, loads = _index_values(bench, stage)
    if on_grid(stage.slew, slews):
        return f"input slew {stage.slew:g} is an index_1 value of the driver's tables"
    total = bench.total_capacitance(stage)
    if on_grid(total, loads):
        return f"total load {total:.6g} is an index_2 value of the driver's tables"
    return None


def _round_slew(value):
    return float(f"{value:.{SLEW_DIGITS}g}")


def draw(limits, benches, seed=SEED):
    """Development and held-out stages of every limit, split by one seeded generator.

    Lengths are drawn log-uniformly, one in each of 2 * PAIRS_PER_SET equal strata from 20 um to the limit, and
    each pair of neighbouring strata gives one length to each set, so both sets span the whole range. Slews are
    drawn the same way over the driver's index_1, in PAIRS_PER_SET strata for each set, and paired with the
    lengths in a random order. Each pair runs at both input edges. A draw that lands on an index value of the
    driver's tables is drawn again.
    """
    generator = np.random.default_rng(seed)
    chosen = []
    for limit in limits:
        bench = benches[(limit.twin, limit.corner)]
        probe = stage_of(limit.twin, limit.corner, limit.cell, limit.layer, limit.length_um, limit.input_slew, "rise")
        slews, _ = _index_values(bench, probe)
        low_length, high_length = math.log(wire.LENGTH_MIN_UM), math.log(limit.length_um)
        low_slew, high_slew = math.log(slews[0]), math.log(slews[-1])
        strata = 2 * PAIRS_PER_SET
        order = [generator.permutation(2) for _ in range(PAIRS_PER_SET)]
        slew_order = {name: generator.permutation(PAIRS_PER_SET) for name in SETS}
        for pair in range(PAIRS_PER_SET):
            for slot, name in enumerate(SETS):
                stratum = 2 * pair + int(order[pair][slot])
                for attempt in range(REDRAWS + 1):
                    if attempt == REDRAWS:
                        raise StudyError(f"{limit.twin} {limit.cell} {limit.corner} {limit.layer}: no draw off the "
                                         f"grid in {REDRAWS} attempts")
                    share = (stratum + generator.uniform()) / strata
                    length = floor_length(math.exp(low_length + share * (high_length - low_length)))
                    length = min(max(length, wire.LENGTH_MIN_UM), limit.length_um)
                    share = (slew_order[name][pair] + generator.uniform()) / PAIRS_PER_SET
                    slew = _round_slew(math.exp(low_slew + share * (high_slew - low_slew)))
                    slew = min(max(slew, slews[0]), slews[-1])
                    stages = [stage_of(limit.twin, limit.corner, limit.cell, limit.layer, length, slew, edge)
                              for edge in EDGES]
                    if grid_problem(bench, stages[0]) is None:
                        break
                chosen += [(name, f"{name}{pair}", stage) for stage in stages]
    if any(limit.key() == (FIXED["twin"], FIXED["corner"], FIXED["cell"], FIXED["layer"]) for limit in limits):
        chosen += [("held_out", "fixed", stage_of(edge=edge, **FIXED)) for edge in EDGES]
    return chosen


# the committed file

def stage_id(pair, stage):
    return f"{stage.twin}-{stage.cell}-{stage.corner}-{stage.layer}-{pair}-{stage.edge}"


def render_sets(generator, limits, chosen):
    """The study file, one limit or one length and slew pair a line, each pair with the edges it runs at."""
    pairs = {}
    for name, pair, stage in chosen:
        key = (name, pair, stage.pair())
        if key not in pairs:
            record = {"id": stage_id(pair, stage).rsplit("-", 1)[0], "set": name, **asdict(stage)}
            record["side"] = dict(stage.side)
            record["edges"] = []
            del record["edge"]
            pairs[key] = record
        pairs[key]["edges"].append(stage.edge)
    head = {"note": f"generated by {generator}; run it again rather than edit", "format": FORMAT, "seed": SEED,
            "pairs_per_set": PAIRS_PER_SET}
    lines = ["{"] + [f" {json.dumps(name)}: {json.dumps(value)}," for name, value in head.items()]
    for name, records in (("limits", [asdict(limit) for limit in limits]), ("pairs", list(pairs.values()))):
        lines.append(f" {json.dumps(name)}: [")
        lines += [f"  {json.dumps(record)}," for record in records]
        lines[-1] = lines[-1].rstrip(",")
        lines.append(" ],")
    lines[-1] = " ]"
    return "\n".join(lines + ["}"]) + "\n"


def _field(record, name, kind, where):
    if name not in record:
        raise StudyError(f"{where}: no {name}")
    value = record[name]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise StudyError(f"{where}: {name} is {value!r}, not a {kind.__name__}")
    if kind is float and not math.isfinite(value):
        raise StudyError(f"{where}: {name} is not finite")
    return value


def read_sets(path):
    """Limits and stages of a committed study file, the stages as (set, id, Stage)."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: cannot be read: {error}") from None
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}: garbled at line {error.lineno}: {error.msg}") from None
    if not isinstance(document, dict) or document.get("format") != FORMAT:
        raise StudyError(f"{path}: not a study file of format {FORMAT}")

    limits = []
    for number, record in enumerate(document.get("limits") or []):
        where = f"{path} limit {number}"
        if not isinstance(record, dict):
            raise StudyError(f"{where}: not a record")
        values = {}
        for name, kind in Limit.__annotations__.items():
            optional = name in ("past_um", "past_transition")
            if optional and record.get(name) is None:
                values[name] = None
                continue
            values[name] = _field(record, name, str if kind is str else float, where)
        limits.append(Limit(**values))
    if not limits:
        raise StudyError(f"{path}: no limits")

    stages = []
    seen = set()
    for number, record in enumerate(document.get("pairs") or []):
        where = f"{path} pair {number}"
        if not isinstance(record, dict):
            raise StudyError(f"{where}: not a record")
        identity = _field(record, "id", str, where)
        where = f"{path} pair {identity}"
        if identity in seen:
            raise StudyError(f"{where}: listed twice")
        seen.add(identity)
        name = _field(record, "set", str, where)
        if name not in SETS:
            raise StudyError(f"{where}: set {name!r} is not one of {', '.join(SETS)}")
        side = record.get("side")
        if not isinstance(side, dict) or not all(isinstance(level, int) for level in side.values()):
            raise StudyError(f"{where}: side state {side!r} is not a map of pins to 0 or 1")
        edges = record.get("edges")
        if not isinstance(edges, list) or not edges or len(set(edges)) != len(edges) or \
                not all(edge in EDGES for edge in edges):
            raise StudyError(f"{where}: edges {edges!r} are not a list of rise and fall, each at most once")
        values = [_field(record, field_name, str, where) for field_name in ("twin", "corner", "cell", "related", "pin")]
        values += [tuple(sorted(side.items())), _field(record, "layer", str, where),
                   _field(record, "length_um", float, where), _field(record, "slew", float, where)]
        stages += [(name, f"{identity}-{edge}", Stage(*values, edge)) for edge in edges]
    if not stages:
        raise StudyError(f"{path}: no stages")
    return limits, stages


def check_sets(limits, stages, benches):
    """Every stage inside its driver's tables and its limit, and no held-out stage on an index value."""
    by_key = {}
    for limit in limits:
        if limit.key() in by_key:
            raise StudyError(f"limit of {' '.join(limit.key())} is listed twice")
        by_key[limit.key()] = limit
    problems = []
    counts = {}
    for name, identity, stage in stages:
        limit = by_key.get((stage.twin, stage.corner, stage.cell, stage.layer))
        if limit is None:
            problems.append(f"{identity}: no limit of {stage.twin} {stage.cell} {stage.corner} {stage.layer}")
            continue
        bench = benches.get((stage.twin, stage.corner))
        if bench is None:
            problems.append(f"{identity}: no bench of {stage.twin} at {stage.corner}")
            continue
        try:
            bench.check(stage)
        except StageError as error:
            problems.append(f"{identity}: {error}")
            continue
        if not wire.LENGTH_MIN_UM <= stage.length_um <= limit.length_um:
            problems.append(f"{identity}: length {stage.length_um:g} um is outside {wire.LENGTH_MIN_UM:g} to "
                            f"{limit.length_um:g} um, the limit of {stage.cell} on {stage.layer}")
        total = bench.total_capacitance(stage)
        if total > bench.max_capacitance(stage.cell):
            problems.append(f"{identity}: total load {total:.6g} exceeds max_capacitance "
                            f"{bench.max_capacitance(stage.cell):.6g}")
        if name == "held_out":
            problem = grid_problem(bench, stage)
            if problem:
                problems.append(f"{identity}: held out, but its {problem}")
        counts[(limit.key(), name)] = counts.get((limit.key(), name), 0) + 1
    for key in by_key:
        for name in SETS:
            if not counts.get((key, name)):
                problems.append(f"{' '.join(key)}: the {name} set is empty")
    if problems:
        raise StudyError(f"{len(problems)} study stages fail: {problems[0]}" +
                         (f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""))


def limit_table(limits):
    """Markdown rows of the limits."""
    rows = ["| Twin | Corner | Cell | Layer | max_capacitance (pF) | Load limit (um) | Limit (um) | Set by | "
            "Far-end transition at the limit (ns) | Just past (um, ns) |",
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for limit in limits:
        past = "" if limit.past_um is None else f"{limit.past_um:g}, {limit.past_transition:.4g}"
        rows.append(f"| {limit.twin} | {limit.corner} | {limit.cell} | {limit.layer} | {limit.max_capacitance:.4g} | "
                    f"{limit.load_um:g} | {limit.length_um:g} | {limit.binding} | {limit.far_transition:.4g} "
                    f"(of {limit.default_max_transition:g}) | {past} |")
    return rows
