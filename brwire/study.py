import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import reduce, testbench, wire
from .corners import CELLS, CORNERS, TWINS, full_name
from .grid import BOUND_PCT
from .table import TableError
from .stage import Stage, StageError, bench_of, run_stages, stage_of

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

# limits stop short of max_capacitance and default_max_transition by the accuracy bound, so that a prediction
# within the bound still looks its next table up inside that table
MARGIN = 1 + BOUND_PCT / 100
BINDINGS = ("load", "slew", "length")

# held out at every draw, so that a planted swap of the pi's capacitors has a stage of order 1 to fail on
FIXED = {"twin": "hd", "corner": "tt_025C_1v80", "cell": "buf_8", "layer": "met4", "length_um": 3000.0, "slew": 0.05}

# held out at every draw at its full limit length, with a slew between the last two of the driver's index
AT_LIMIT = {"twin": "hd", "corner": "tt_025C_1v80", "cell": "inv_2", "layer": "met1", "slew": 1.45}

# every limit's own stages at its full length, both edges, each slew the geometric mean of two neighbours of the
# driver's index: the development set's between the second and third and between the last two, the held-out
# set's between the first two, because a stratified draw need not come near the top of its last stratum
LIMIT_STAGES = (("dev", "dev_limit_fast", 1), ("dev", "dev_limit_slow", -2), ("held_out", "held_out_limit_fast", 0))

FORMAT = 2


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


def transition_target(default_max_transition):
    return default_max_transition / MARGIN


def load_limit(bench, cell, layer):
    """Longest length whose line and receiver stay within the driver's max_capacitance less the margin."""
    unit = bench.header.cap_unit_f
    try:
        length = wire.load_limit_um(bench.wires[layer], bench.max_capacitance(cell) * unit / MARGIN,
                                    bench.receiver_capacitance * unit)
    except wire.WireError as error:
        raise StudyError(f"{bench.twin} {cell} {bench.corner} {layer}: {error}") from None
    return floor_length(length)


def index_slews(bench, cell, layer):
    """The input slews of the driver's tables, rising."""
    probe = stage_of(bench.twin, bench.corner, cell, layer, wire.LENGTH_MIN_UM, 1.0, "rise")
    return _index_values(bench, probe)[0]


def last_slew(bench, cell, layer):
    return index_slews(bench, cell, layer)[-1]


def _worst_far_transition(result):
    return max(run.figures["far_transition"] for run in result.runs.values())


def combinations(cells, layers=wire.LAYERS, twins=TWINS, corners=CORNERS):
    return [(twin, corner, cell, layer) for twin in twins for corner in corners for cell in cells for layer in layers]


def compute_limits(benches, runner, cells, layers=wire.LAYERS):
    """Length limit of every twin, corner, cell and layer.

    The total load (line and receiver capacitance) stays within the driver's written max_capacitance over
    MARGIN, and the far-end transition at the driver's largest input slew, the worse of both edges and both
    terminations, stays within default_max_transition over MARGIN.
    """
    items = {}
    for twin, corner in benches:
        bench = benches[(twin, corner)]
        for cell in cells:
            for layer in layers:
                load_um = load_limit(bench, cell, layer)
                items[(twin, corner, cell, layer)] = {"load_um": load_um, "slew": last_slew(bench, cell, layer),
                                                      "cmax": bench.max_capacitance(cell), "low": None,
                                                      "high": load_um}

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
    target = {key: transition_target(benches[key[:2]].header.default_max_transition) for key in items}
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
                                 f"{wire.LENGTH_MIN_UM:g} um, past {target[key]:.4g} (default_max_transition "
                                 f"over {MARGIN:g}), so no study length is within the limits")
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
        limits.append(Limit(*key, item["cmax"], bench.receiver_capacitance, bench.header.default_max_transition,
                            item["slew"], item["load_um"], item["low"], binding, item["at_low"], past,
                            past_transition))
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


def round_slew(value):
    return float(f"{value:.{SLEW_DIGITS}g}")


def limit_slew(bench, limit, index):
    """The geometric mean of the driver's index slews at index and the one above it."""
    slews = index_slews(bench, limit.cell, limit.layer)
    position = index % len(slews) if -len(slews) <= index < len(slews) else None
    if position is None or position + 1 >= len(slews):
        raise StudyError(f"{' '.join(limit.key())}: the driver's index of {len(slews)} slews has no slew {index} "
                         f"with one above it")
    return round_slew(math.sqrt(slews[position] * slews[position + 1]))


def draw(limits, benches, seed=SEED):
    """Development and held-out stages of every limit, split by one seeded generator.

    Lengths are drawn log-uniformly, one in each of 2 * PAIRS_PER_SET equal strata from 20 um to the limit, and
    each pair of neighbouring strata gives one length to each set, so both sets span the whole range. Slews are
    drawn the same way over the driver's index_1, in PAIRS_PER_SET strata for each set, and paired with the
    lengths in a random order. Each pair runs at both input edges. A draw that lands on an index value of the
    driver's tables is drawn again. Both sets then get the LIMIT_STAGES of every limit, and the held-out set
    the FIXED stage and the AT_LIMIT stage at its limit's length.
    """
    generator = np.random.default_rng(seed)
    chosen = []
    for limit in limits:
        bench = benches[(limit.twin, limit.corner)]
        slews = index_slews(bench, limit.cell, limit.layer)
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
                    slew = round_slew(math.exp(low_slew + share * (high_slew - low_slew)))
                    slew = min(max(slew, slews[0]), slews[-1])
                    stages = [stage_of(limit.twin, limit.corner, limit.cell, limit.layer, length, slew, edge)
                              for edge in EDGES]
                    if grid_problem(bench, stages[0]) is None:
                        break
                chosen += [(name, f"{name}{pair}", stage) for stage in stages]

    # the stages at every limit, off the grid by their slews and checked for their load
    for limit in limits:
        bench = benches[(limit.twin, limit.corner)]
        for name, pair, index in LIMIT_STAGES:
            slew = limit_slew(bench, limit, index)
            stages = [stage_of(limit.twin, limit.corner, limit.cell, limit.layer, limit.length_um, slew, edge)
                      for edge in EDGES]
            problem = grid_problem(bench, stages[0])
            if problem:
                raise StudyError(f"{stages[0].name}: {pair} at the limit, but its {problem}")
            chosen += [(name, pair, stage) for stage in stages]

    # the fixed stages
    by_key = {limit.key(): limit for limit in limits}
    if (FIXED["twin"], FIXED["corner"], FIXED["cell"], FIXED["layer"]) in by_key:
        chosen += [("held_out", "fixed", stage_of(edge=edge, **FIXED)) for edge in EDGES]
    limit = by_key.get((AT_LIMIT["twin"], AT_LIMIT["corner"], AT_LIMIT["cell"], AT_LIMIT["layer"]))
    if limit is not None:
        stages = [stage_of(length_um=limit.length_um, edge=edge, **AT_LIMIT) for edge in EDGES]
        problem = grid_problem(benches[(limit.twin, limit.corner)], stages[0])
        if problem:
            raise StudyError(f"{stages[0].name}: held out at the limit, but its {problem}")
        chosen += [("held_out", "limit", stage) for stage in stages]
    return chosen


# the committed file

def stage_id(pair, stage):
    return f"{stage.twin}-{stage.cell}-{stage.corner}-{stage.layer}-{pair}-{stage.edge}"


def render_sets(generator, limits, chosen, orders):
    """The study file, one limit or one length and slew pair a line, each pair with the edges it runs at and
    the load order of each."""
    pairs = {}
    for name, pair, stage in chosen:
        key = (name, pair, stage.pair())
        if key not in pairs:
            record = {"id": stage_id(pair, stage).rsplit("-", 1)[0], "set": name, **asdict(stage)}
            record["side"] = dict(stage.side)
            record["edges"] = []
            record["orders"] = {}
            del record["edge"]
            pairs[key] = record
        pairs[key]["edges"].append(stage.edge)
        pairs[key]["orders"][stage.edge] = orders[stage_id(pair, stage)]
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


def _unknown(twin, corner, cell, layer):
    for kind, value, known in (("twin", twin, TWINS), ("corner", corner, CORNERS), ("cell", cell, CELLS),
                               ("layer", layer, wire.LAYERS)):
        if value not in known:
            return f"unknown {kind} {value!r} (known: {', '.join(known)})"
    return None


@dataclass(frozen=True)
class Study:
    limits: list
    stages: list
    orders: dict


def read_sets(path):
    """Limits and stages of a committed study file, the stages as (set, id, Stage)."""
    study = read_study(path)
    return study.limits, study.stages


def read_study(path):
    """Limits, stages as (set, id, Stage), and the committed load order of each stage by its id."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: cannot be read: {error}") from None
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}: garbled at line {error.lineno}: {error.msg}") from None
    if not isinstance(document, dict):
        raise StudyError(f"{path}: not a study file of format {FORMAT} (it holds a JSON {type(document).__name__}, "
                         f"not an object)")
    if "format" not in document:
        raise StudyError(f"{path}: not a study file of format {FORMAT} (it gives no format)")
    found = document["format"]
    if found != FORMAT or isinstance(found, bool):
        raise StudyError(f"{path}: not a study file of format {FORMAT} (it gives format {found!r})")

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
        limit = Limit(**values)
        where = f"{path} limit {number} ({' '.join(limit.key())})"
        unknown = _unknown(*limit.key())
        problems = [unknown] if unknown else limit_problems(limit)
        if problems:
            raise StudyError(f"{where}: {problems[0]}")
        limits.append(limit)
    if not limits:
        raise StudyError(f"{path}: no limits")

    stages = []
    orders = {}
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
        twin, corner, cell, related, pin = (_field(record, field_name, str, where)
                                            for field_name in ("twin", "corner", "cell", "related", "pin"))
        layer = _field(record, "layer", str, where)
        problem = _unknown(twin, corner, cell, layer)
        if problem:
            raise StudyError(f"{where}: {problem}")
        values = [twin, corner, cell, related, pin, tuple(sorted(side.items())), layer,
                  _field(record, "length_um", float, where), _field(record, "slew", float, where)]
        given = record.get("orders")
        if not isinstance(given, dict) or sorted(given) != sorted(edges) or not all(
                isinstance(order, int) and not isinstance(order, bool) and 1 <= order <= reduce.MAX_ORDER
                for order in given.values()):
            raise StudyError(f"{where}: orders {given!r} are not a load order from 1 to {reduce.MAX_ORDER} for "
                             f"each of its edges")
        for edge in edges:
            stages.append((name, f"{identity}-{edge}", Stage(*values, edge)))
            orders[f"{identity}-{edge}"] = given[edge]
    if not stages:
        raise StudyError(f"{path}: no stages")
    return Study(limits, stages, orders)


# checks of the limits and stages

def limit_problems(limit):
    """What is wrong with a limit's own figures, read without a bench."""
    problems = []
    target = transition_target(limit.default_max_transition)
    if limit.binding not in BINDINGS:
        problems.append(f"binding {limit.binding!r} is not one of {', '.join(BINDINGS)}")
    if limit.far_transition > target:
        problems.append(f"far-end transition {limit.far_transition:.6g} at the limit is past {target:.6g}, "
                        f"default_max_transition {limit.default_max_transition:g} over {MARGIN:g}")

    # lengths
    if limit.load_um > wire.LENGTH_MAX_UM:
        problems.append(f"load limit {limit.load_um:g} um is past {wire.LENGTH_MAX_UM:g} um")
    if limit.length_um > wire.LENGTH_MAX_UM:
        problems.append(f"length {limit.length_um:g} um is past {wire.LENGTH_MAX_UM:g} um")
    if limit.length_um > limit.load_um:
        problems.append(f"length {limit.length_um:g} um is past its load limit {limit.load_um:g} um")
    if limit.length_um < wire.LENGTH_MIN_UM:
        problems.append(f"length {limit.length_um:g} um is short of {wire.LENGTH_MIN_UM:g} um")

    # binding against its figures
    past = (limit.past_um, limit.past_transition)
    if limit.binding in ("load", "length") and past != (None, None):
        problems.append(f"binding {limit.binding} has no length just past it, and the limit gives "
                        f"{limit.past_um!r} um and {limit.past_transition!r}")
    if limit.binding == "load" and not limit.length_um == limit.load_um < wire.LENGTH_MAX_UM:
        problems.append(f"binding load needs the length at a load limit short of {wire.LENGTH_MAX_UM:g} um, "
                        f"and the limit gives {limit.length_um:g} um against {limit.load_um:g} um")
    if limit.binding == "length" and limit.length_um != wire.LENGTH_MAX_UM:
        problems.append(f"binding length needs {wire.LENGTH_MAX_UM:g} um, not {limit.length_um:g} um")
    if limit.binding == "slew":
        if limit.length_um >= limit.load_um:
            problems.append(f"binding slew needs a length short of the load limit {limit.load_um:g} um, "
                            f"not {limit.length_um:g} um")
        if None in past:
            problems.append("binding slew needs the length just past the limit and its far-end transition")
        elif not (limit.past_um > limit.length_um and limit.past_transition > target):
            problems.append(f"binding slew needs a far-end transition past {target:.6g} beyond {limit.length_um:g} "
                            f"um, and the limit gives {limit.past_transition:.6g} at {limit.past_um:g} um")
    return problems


def bench_problems(limit, bench):
    """Where a limit differs from what the bench gives now."""
    library = bench.header.library
    if full_name(limit.twin, limit.cell) not in bench.cells:
        return [f"{library} has no {full_name(limit.twin, limit.cell)}"]
    try:
        slew = last_slew(bench, limit.cell, limit.layer)
        load_um = load_limit(bench, limit.cell, limit.layer)
    except (StageError, StudyError) as error:
        return [str(error)]
    problems = []
    for name, value, expected in (
            ("max_capacitance", limit.max_capacitance, bench.max_capacitance(limit.cell)),
            ("receiver_capacitance", limit.receiver_capacitance, bench.receiver_capacitance),
            ("default_max_transition", limit.default_max_transition, bench.header.default_max_transition),
            ("input_slew", limit.input_slew, slew)):
        if value != expected:
            problems.append(f"{name} {value!r} is not the {expected!r} of {library}")
    if limit.length_um > load_um:
        problems.append(f"length {limit.length_um:g} um is past the load limit {load_um:g} um that "
                        f"{library} gives")
    elif limit.load_um != load_um:
        problems.append(f"load limit {limit.load_um:g} um is not the {load_um:g} um that {library} gives")
    return problems


def stage_problems(name, stage, limit, bench):
    """Why a stage of a set lies outside its driver's tables or its limit."""
    try:
        bench.check(stage)
    except StageError as error:
        return [str(error)]
    problems = []
    if not wire.LENGTH_MIN_UM <= stage.length_um <= limit.length_um:
        problems.append(f"length {stage.length_um:g} um is outside {wire.LENGTH_MIN_UM:g} to "
                        f"{limit.length_um:g} um, the limit of {stage.cell} on {stage.layer}")
    total = bench.total_capacitance(stage)
    ceiling = bench.max_capacitance(stage.cell) / MARGIN
    if total > ceiling:
        problems.append(f"total load {total:.7g} is past {ceiling:.7g}, max_capacitance "
                        f"{bench.max_capacitance(stage.cell):.7g} over {MARGIN:g}")
    if name == "held_out":
        problem = grid_problem(bench, stage)
        if problem:
            problems.append(f"held out, but its {problem}")
    return problems


def _stop_on(problems, what):
    """One line naming the count and the first problem."""
    if problems:
        more = f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""
        raise StudyError(f"{len(problems)} {what}: {problems[0]}{more}")


def check_sets(limits, stages, benches):
    """Every limit as its bench gives it, every stage inside its driver's tables and its limit, and no held-out
    stage on an index value."""
    problems = []
    by_key = {}
    for limit in limits:
        where = f"limit {' '.join(limit.key())}"
        if limit.key() in by_key:
            raise StudyError(f"{where} is listed twice")
        by_key[limit.key()] = limit
        bench = benches.get((limit.twin, limit.corner))
        if bench is None:
            problems.append(f"{where}: no bench of {limit.twin} at {limit.corner}")
            continue
        problems += [f"{where}: {problem}" for problem in limit_problems(limit) + bench_problems(limit, bench)]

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
        problems += [f"{identity}: {problem}" for problem in stage_problems(name, stage, limit, bench)]
        counts[(limit.key(), name)] = counts.get((limit.key(), name), 0) + 1
    for key in by_key:
        for name in SETS:
            if not counts.get((key, name)):
                problems.append(f"{' '.join(key)}: the {name} set is empty")
    _stop_on(problems, "study problems")


def check_far_ends(results, benches):
    """Every direct run's far-end transition within the header's own default_max_transition.

    The limit search runs lengths past the limit on purpose, so this is applied to the runs of a set alone.
    """
    problems = []
    for result in results:
        stage = result.stage
        ceiling = bench_of(benches, stage).header.default_max_transition
        for termination, run in result.runs.items():
            value = run.figures["far_transition"]
            if not value <= ceiling:
                problems.append(f"{stage.name}, {termination}: far-end transition {value:.7g} is past "
                                f"default_max_transition {ceiling:g}")
    _stop_on(problems, "direct runs pass default_max_transition")


# the reduced load and its order

def line_of(bench, stage):
    """Resistance (kohm) and capacitance (fF) of a stage's line, and its far-end capacitor (fF)."""
    line = bench.wire_of(stage)
    unit = bench.header.cap_unit_f / 1e-15
    return (line.resistance_ohm(stage.length_um) / 1e3, line.capacitance_f(stage.length_um) / 1e-15,
            bench.receiver_capacitance * unit)


def reduce_edge(header, out_edge):
    """Shares of the swing moved at the output's delay and slew thresholds."""
    first, last = testbench.slew_thresholds(header, out_edge)
    delay = testbench.output_threshold(header, out_edge)
    if out_edge == "fall":
        first, last, delay = 1 - first, 1 - last, 1 - delay
    return reduce.Edge(delay, first, last, header.derate)


def linear_driver(bench, stage, sources=reduce.SOURCES):
    """Rd (kohm) from the table's slope of transition against load at the total capacitance, the edge, and the
    ramp duration (ps) of each named source.

    fitted: the ramp that gives the table's transition at the stage's slew on the lumped total behind Rd.
    intrinsic: a straight ramp of the table's transition at the stage's slew and the smallest load of its index.
    step: a ramp of no duration.
    """
    header = bench.header
    _, timing = bench.driver(stage)
    out_edge = bench.out_edge(stage)
    edge = reduce_edge(header, out_edge)
    total = bench.total_capacitance(stage)
    table = timing.tables[f"{out_edge}_transition"]
    try:
        slope = table.slope_2(stage.slew, total)
        transition = table.lookup(stage.slew, total)
        least = table.lookup(stage.slew, float(table.index_2[0]))
    except TableError as error:
        raise StudyError(f"{stage.name}: {error}") from None
    ohm = slope * header.time_unit_s / header.cap_unit_f
    rd = ohm * header.derate / math.log((1 - edge.first) / (1 - edge.last)) / 1e3
    if not rd > 0:
        raise StudyError(f"{stage.name}: the transition table falls with load at {total:.6g}, so it gives no "
                         f"driver resistance")
    ps = header.time_unit_s / 1e-12
    durations = {}
    try:
        for source in sources:
            if source == "fitted":
                durations[source] = reduce.fit_ramp(total * header.cap_unit_f / 1e-15, rd, transition * ps, edge)
            elif source == "intrinsic":
                durations[source] = reduce.ramp_of(least * ps, edge)
            elif source == "step":
                durations[source] = 0.0
            else:
                raise StudyError(f"{stage.name}: unknown source {source!r}")
    except reduce.ReduceError as error:
        raise StudyError(f"{stage.name}: {error}") from None
    return rd, durations, edge


def line_driven(bench, stage, rules):
    """The stage's line behind its linear driver, with the ramp of every source that the rules use."""
    sources = tuple(dict.fromkeys(source for rule in rules for source in rule.sources))
    rd, durations, edge = linear_driver(bench, stage, sources)
    try:
        return reduce.Line(*line_of(bench, stage), rd, edge), durations
    except reduce.ReduceError as error:
        raise StudyError(f"{stage.name}: {error}") from None


def choose_by(bench, stage, rules):
    """Each rule's choice on a stage, by the rule's name."""
    line, durations = line_driven(bench, stage, rules)
    try:
        return {rule.name: reduce.choose(line, rule, durations) for rule in rules}
    except reduce.ReduceError as error:
        raise StudyError(f"{stage.name}: {error}") from None


def choose_order(bench, stage, rule=None):
    """The adopted rule, or the one given, on a stage."""
    rule = rule or reduce.RULES[reduce.ADOPTED]
    return choose_by(bench, stage, [rule])[rule.name]


def choose_orders(stages, benches):
    """The adopted rule's order for each (set, id, Stage), by id."""
    return {identity: choose_order(bench_of(benches, stage), stage).order for _, identity, stage in stages}


def order_problems(stages, orders, benches):
    """Where a committed order differs from the rule's now."""
    problems = []
    for identity, order in choose_orders(stages, benches).items():
        if orders.get(identity) != order:
            problems.append(f"{identity}: committed order {orders.get(identity)}, the rule gives {order} now")
    return problems


def stop_on_orders(stages, orders, benches):
    _stop_on(order_problems(stages, orders, benches), "committed load orders differ from the rule "
                                                      "(draw the sets again with brwire wire --sets)")


def load_of(bench, stage, order):
    try:
        return reduce.reduce(*line_of(bench, stage), order)
    except reduce.ReduceError as error:
        raise StudyError(f"{stage.name}: {error}") from None


def limit_table(limits):
    """Markdown rows of the limits."""
    rows = ["| Twin | Corner | Cell | Layer | max_capacitance (pF) | Load limit (um) | Limit (um) | Set by | "
            "Far-end transition at the limit (ns) | Just past (um, ns) |",
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for limit in limits:
        past = "" if limit.past_um is None else f"{limit.past_um:g}, {limit.past_transition:.4g}"
        rows.append(f"| {limit.twin} | {limit.corner} | {limit.cell} | {limit.layer} | {limit.max_capacitance:.4g} | "
                    f"{limit.load_um:g} | {limit.length_um:g} | {limit.binding} | {limit.far_transition:.4g} "
                    f"(of {transition_target(limit.default_max_transition):.4g}) | {past} |")
    return rows
