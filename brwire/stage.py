import math
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, sim, spef, testbench, wire
from .corners import CELLS, TWINS, full_name
from .grid import capacitance_point
from .liberty import LibertyError, read_library
from .reduce import move_pct
from .sim import Phase
from .table import TableError
from .testbench import settling_s

LIB = Path(__file__).resolve().parent.parent / "lib"

RECEIVER = "inv_2"
RECEIVER_PIN = "A"
TERMINATIONS = ("receiver", "capacitor")
# the two-piece receiver runs in decks of its own, which leaves the text of the others, their cache key, as it was
TWO_PIECE = "two_piece"
KNOWN_TERMINATIONS = (*TERMINATIONS, TWO_PIECE)
FIGURES = ("cell_delay", "driver_transition", "far_delay", "far_transition")
SETTLING_FIGURES = ("cell_delay", "far_delay", "far_transition")

# ladder sections: 8 doubled at most 9 times, then once more for the check at twice the settled count
FIRST_SECTIONS = 8
DOUBLINGS = 9
SETTLED_PCT = 0.5
WINDOWS = ((8, 16, 32, 64), (128, 256), (512, 1024), (2048, 4096), (8192,))

# transient tail past the ramp, in Elmore delays of the line beyond the table's settling time
TAIL_ELMORES = 10

POWER_PORTS = ("vgnd", "vnb", "vpb", "vpwr")
TAGS = {"receiver": "r", "capacitor": "c", TWO_PIECE: "t"}

# rounds of the two-piece receiver's lookup at its own far-end transition
LOOKUP_ROUNDS = 4
LOOKUP_PCT = 1.0


class StageError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    """A driver arc on a line of one layer, for one input edge. The slew is in library time units."""

    twin: str
    corner: str
    cell: str
    related: str
    pin: str
    side: tuple
    layer: str
    length_um: float
    slew: float
    edge: str

    @property
    def name(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.side) or "no side inputs"
        return (f"{self.twin} {self.cell} {self.corner} {self.related}-{self.pin} {self.edge} ({side}) "
                f"{self.layer} {self.length_um:g} um {self.slew:g} ns")

    def pair(self):
        """The stage without its edge, which one deck runs at both edges."""
        return (self.twin, self.corner, self.cell, self.related, self.pin, self.side, self.layer, self.length_um,
                self.slew)


@dataclass(frozen=True)
class Run:
    """One termination of a stage at its settled section count, with figures in library time units."""

    sections: int
    figures: dict
    check_moves_pct: dict
    history: tuple


@dataclass
class StageResult:
    stage: Stage
    runs: dict
    total_capacitance: float


@dataclass(frozen=True)
class TwoPiece:
    """The receiver's capacitances for one far-end edge, C1 up to the delay threshold and C2 past it, looked up
    at a far-end transition. All are in library units."""

    edge: str
    transition: float
    c1: float
    c2: float


@dataclass
class ReceiverResult:
    """A stage ended by the receiver, the capacitor and the two-piece receiver, with the two-piece's lookup.

    lookups holds the transition of every round, the last of them the one the kept run was looked up at.
    """

    stage: Stage
    runs: dict
    two_piece: TwoPiece
    lookups: tuple

    @property
    def rounds(self):
        return len(self.lookups)


def check_side(cell, related, side):
    """The side state must hold every input of the cell but the arc's own, each at 0 or 1, and nothing else."""
    needed = [name for name in cell.inputs if name != related]
    given = dict(side)
    if len(given) != len(side):
        raise StageError(f"cell {cell.name} arc {related}: side state {side} names a pin twice")
    missing = [name for name in needed if name not in given]
    if missing:
        raise StageError(f"cell {cell.name} arc {related} to {cell.output} needs the side state of "
                         f"{', '.join(missing)}, and the stage gives {'none' if not side else dict(side)}")
    extra = [name for name in given if name not in needed]
    if extra:
        raise StageError(f"cell {cell.name} arc {related} to {cell.output}: {', '.join(extra)} is not a side input")
    for name, level in side:
        if level not in (0, 1) or isinstance(level, bool):
            raise StageError(f"cell {cell.name} arc {related}: side input {name} is {level!r}, not 0 or 1")


def settle(sequence, label="line"):
    """Index into sequence (figures at 8, 16, 32 ... sections) of the settled count, or None while more are needed.

    The count settles at the first doubling that moves each of the settling figures by less than SETTLED_PCT.
    """
    for index in range(1, min(len(sequence), DOUBLINGS + 1)):
        before, after = sequence[index - 1], sequence[index]
        if all(move_pct(before[name], after[name]) < SETTLED_PCT for name in SETTLING_FIGURES):
            return index
    if len(sequence) > DOUBLINGS:
        last = sequence[DOUBLINGS - 1], sequence[DOUBLINGS]
        moves = ", ".join(f"{name} {move_pct(last[0][name], last[1][name]):.3f}%" for name in SETTLING_FIGURES)
        raise StageError(f"{label}: ladder has not settled after {DOUBLINGS} doublings to "
                         f"{FIRST_SECTIONS << DOUBLINGS} sections (last doubling moved {moves})")
    return None


def check_at_double(sequence, index, label="line"):
    """Moves of every figure from the settled count to twice it, which must each stay within SETTLED_PCT."""
    settled, doubled = sequence[index], sequence[index + 1]
    moves = {name: move_pct(settled[name], doubled[name]) for name in FIGURES}
    worst = max(moves, key=moves.get)
    if moves[worst] > SETTLED_PCT:
        raise StageError(f"{label}: {FIRST_SECTIONS << (index + 1)} sections move {worst} by {moves[worst]:.3f}% "
                         f"from the settled {FIRST_SECTIONS << index}, more than {SETTLED_PCT}%")
    return moves


@dataclass
class Bench:
    """What the direct runs of one twin and corner read: the header, models, netlists, library and wires."""

    twin: str
    corner: str
    header: kit.Header
    models: str
    library: Path
    cells: dict
    wires: dict
    netlists: dict
    receiver_capacitance: float
    receiver_load: float
    cell_defs: dict = field(default_factory=lambda: dict(CELLS))
    # receiver_capacitance1_rise and the like of the receiver's pin, or None where the library has none
    receiver_curves: dict | None = None

    @classmethod
    def load(cls, twin, corner, library_dir=LIB):
        section = kit.check_corner(twin, corner)
        header = kit.read_header(twin, corner)
        path = Path(library_dir) / f"{header.library}.lib"
        try:
            name, models = read_library(path)
        except LibertyError as error:
            raise StageError(str(error)) from None
        if name != header.library:
            raise StageError(f"{path} holds library {name}, not {header.library}")
        cells = {model.name: model for model in models}
        receiver = cells.get(full_name(twin, RECEIVER))
        if receiver is None:
            raise StageError(f"{path} has no {full_name(twin, RECEIVER)}, the receiver of every stage")
        pins = {pin.name: pin for pin in receiver.pins}
        capacitance = pins[RECEIVER_PIN].capacitance
        output = pins[CELLS[RECEIVER].output]
        if capacitance is None or output.max_capacitance is None:
            raise StageError(f"{path} {receiver.name} lacks the capacitance of A or the max_capacitance of Y")
        # the receiver's output carries the load its pin capacitance was measured at
        _, load = capacitance_point(header, output.max_capacitance)
        netlists = {}
        for short in {RECEIVER, *(model.name.split("__", 1)[1] for model in models)}:
            netlists[short] = kit.cell_netlist(twin, short)
        return cls(twin, corner, header, kit.model_header(section.models), path, cells,
                   wire.read_wires(section.rc), netlists, capacitance, load,
                   receiver_curves=pins[RECEIVER_PIN].receiver_capacitance)

    # lookups

    def driver(self, stage):
        model = self.cells.get(full_name(self.twin, stage.cell))
        if model is None:
            raise StageError(f"{stage.name}: {self.library} has no {full_name(self.twin, stage.cell)}")
        for timing in model.timings.get(stage.pin, []):
            if timing.related_pin == stage.related:
                return model, timing
        raise StageError(f"{stage.name}: {model.name} in {self.library} has no arc {stage.related} to {stage.pin}")

    def max_capacitance(self, cell):
        model = self.cells[full_name(self.twin, cell)]
        (value,) = [pin.max_capacitance for pin in model.pins if pin.name == CELLS[cell].output]
        return value

    def wire_of(self, stage):
        if stage.layer not in self.wires:
            raise StageError(f"{stage.name}: layer {stage.layer} is not a studied layer ({', '.join(self.wires)})")
        return self.wires[stage.layer]

    def total_capacitance(self, stage):
        """Line and receiver, in library capacitance units."""
        line = self.wire_of(stage).capacitance_f(stage.length_um) / self.header.cap_unit_f
        return line + self.receiver_capacitance

    def check(self, stage):
        if stage.twin != self.twin or stage.corner != self.corner:
            raise StageError(f"{stage.name}: not a stage of {self.twin} at {self.corner}")
        if stage.cell not in self.cell_defs:
            raise StageError(f"{stage.name}: cell {stage.cell} is not one that brwire characterises")
        cell = self.cell_defs[stage.cell]
        if not any(arc.related == stage.related and arc.pin == stage.pin for arc in cell.arcs):
            raise StageError(f"{stage.name}: cell {stage.cell} has no arc {stage.related} to {stage.pin}")
        try:
            check_side(cell, stage.related, stage.side)
        except StageError as error:
            raise StageError(f"{stage.name}: {error}") from None
        if stage.edge not in testbench.OPPOSITE:
            raise StageError(f"{stage.name}: edge {stage.edge!r} is not rise or fall")
        if not (isinstance(stage.length_um, (int, float)) and math.isfinite(stage.length_um) and stage.length_um > 0):
            raise StageError(f"{stage.name}: length {stage.length_um!r} um is not a positive length")
        if not (isinstance(stage.slew, (int, float)) and math.isfinite(stage.slew) and stage.slew > 0):
            raise StageError(f"{stage.name}: input slew {stage.slew!r} is not a positive transition")
        self.wire_of(stage)
        self.lookup(stage)

    def lookup(self, stage):
        """Table delay and transition of the driver's output edge at the stage's slew and total load."""
        _, timing = self.driver(stage)
        out_edge = self.out_edge(stage)
        total = self.total_capacitance(stage)
        try:
            delay = timing.tables[f"cell_{out_edge}"].lookup(stage.slew, total)
            transition = timing.tables[f"{out_edge}_transition"].lookup(stage.slew, total)
        except TableError as error:
            raise StageError(f"{stage.name}: outside the driver's tables, {error} (total load {total:.6g})") from None
        return delay, transition

    def out_edge(self, stage):
        arc = next(arc for arc in self.cell_defs[stage.cell].arcs
                   if arc.related == stage.related and arc.pin == stage.pin)
        return dict(testbench.edges(arc))[stage.edge]

    def check_curves(self):
        if self.receiver_curves is None:
            raise StageError(f"{self.library} carries no receiver_capacitance on {full_name(self.twin, RECEIVER)} "
                             f"pin {RECEIVER_PIN}, so the two-piece receiver cannot be run")

    def two_piece(self, stage, transition):
        """C1 and C2 of the far end's edge, which is the driver's output edge, at a far-end transition."""
        self.check_curves()
        edge = self.out_edge(stage)
        values = []
        for number in (1, 2):
            try:
                values.append(self.receiver_curves[f"receiver_capacitance{number}_{edge}"].lookup(transition))
            except TableError as error:
                raise StageError(f"{stage.name}: outside the receiver's receiver_capacitance{number}_{edge}, "
                                 f"{error}") from None
        return TwoPiece(edge, transition, *values)


@dataclass
class Runner:
    """The worker pool, cache and run folders that every batch of direct runs shares."""

    jobs: int | None = None
    cache_dir: Path | None = None
    run_root: Path | None = None
    progress: sim.Progress | None = None
    total: Phase = field(default_factory=Phase)

    def run(self, sweeps, stage):
        results = sim.run_sweeps(sweeps, jobs=self.jobs, cache_dir=self.cache_dir, run_root=self.run_root,
                                 progress=self.progress, stage=stage)
        for result in results:
            self.total.add(result)
        return results


# deck

def _instance(name, netlist, mapping, cell):
    nodes = []
    for port in kit.subckt_ports(netlist):
        node = port.lower()
        if node in mapping:
            nodes.append(mapping[node])
        elif node in POWER_PORTS:
            nodes.append(node)
        else:
            raise StageError(f"{cell}: port {port} is neither the arc's, a side input nor a supply")
    return f"{name} {' '.join(nodes)} {cell}"


def _driver(bench, stage, tag, output):
    mapping = {stage.related.lower(): "in", bench.cell_defs[stage.cell].output.lower(): output}
    mapping.update({pin.lower(): "vpwr" if level else "vgnd" for pin, level in stage.side})
    return _instance(f"x{tag}_drv", bench.netlists[stage.cell], mapping, full_name(bench.twin, stage.cell))


def copy_lines(bench, stage, termination, sections, two_piece=None):
    """One copy of the stage: the driver, the ladder and its termination, on nodes of its own.

    two_piece holds the values the two-piece receiver starts from, which its edge's steps alter in any case.
    """
    tag = f"{TAGS[termination]}{sections}"
    line = bench.wire_of(stage)
    resistance = line.resistance_ohm(stage.length_um) / sections
    capacitance = line.capacitance_f(stage.length_um) / sections

    def node(k):
        return f"{tag}_{k}"

    lines = [f"* {termination}, {sections} sections", _driver(bench, stage, tag, node(0))]
    for k in range(sections):
        lines.append(f"r{tag}_{k + 1} {node(k)} {node(k + 1)} {resistance:.6g}")
    for k in range(sections + 1):
        share = capacitance / 2 if k in (0, sections) else capacitance
        lines.append(f"c{tag}_{k} {node(k)} 0 {share:.6g}")

    unit = bench.header.cap_unit_f
    if termination == "receiver":
        receiver = {RECEIVER_PIN.lower(): node(sections), CELLS[RECEIVER].output.lower(): f"{tag}_y"}
        lines.append(_instance(f"x{tag}_rcv", bench.netlists[RECEIVER], receiver, full_name(bench.twin, RECEIVER)))
        lines.append(f"c{tag}_y {tag}_y 0 {bench.receiver_load * unit:.6g}")
    elif termination == TWO_PIECE:
        if two_piece is None:
            raise StageError(f"{stage.name}: the two-piece receiver is given no C1 and C2")
        lines += _two_piece_lines(bench, tag, node(sections), two_piece)
    else:
        lines.append(f"c{tag}_end {node(sections)} 0 {bench.receiver_capacitance * unit:.6g}")
    return tag, node(0), node(sections), lines


# the hold node follows the far end up to the threshold and stays there after it, so the step capacitor C2 - C1
# carries current only past the threshold; a capacitor valued by its own voltage would hang ngspice instead
SENSE = {"rise": 1, "fall": 0}


def _two_piece_lines(bench, tag, far, values):
    header = bench.header
    rise, fall = (testbench.level(header, testbench.input_threshold(header, edge)) for edge in ("rise", "fall"))
    sense, hold = f"{tag}_sense", f"{tag}_hold"
    unit = header.cap_unit_f
    return [f"c{tag}_end {far} 0 {values.c1 * unit:.6g}",
            f"c{tag}_step {far} {hold} {(values.c2 - values.c1) * unit:.6g}",
            f"v{tag}_sense {sense} 0 {SENSE[values.edge]}",
            f"b{tag}_hold {hold} 0 v = v({sense}) * min(v({far}), {rise}) + (1 - v({sense})) * max(v({far}), {fall})"]


def two_piece_alters(bench, tag, values):
    """Control lines that set a two-piece copy to one edge's values before its transient."""
    unit = bench.header.cap_unit_f
    return [f"alter c{tag}_end = {values.c1 * unit:.6g}",
            f"alter c{tag}_step = {(values.c2 - values.c1) * unit:.6g}",
            f"alter @v{tag}_sense[dc] = {SENSE[values.edge]}"]


def meas_name(edge, tag, figure):
    return f"{edge}_{tag}_{figure}"


def _deck(bench, label, copies, steps):
    return sim.render(testbench.DECKS / "stage.sp", {
        "label": label,
        **testbench.supplies(bench.header),
        "copies": "\n".join(copies).rstrip(),
        "steps": "\n".join(steps),
    })


def pair_sweep(bench, stages, window, terminations=TERMINATIONS, two_piece=None):
    """One deck of a stage at its edges, each termination and every section count of the window.

    two_piece maps each input edge to its TwoPiece where the two-piece receiver is among the terminations.
    """
    header = bench.header
    first = stages[0]
    if TWO_PIECE in terminations:
        for stage in stages:
            values = (two_piece or {}).get(stage.edge)
            if values is None:
                raise StageError(f"{stage.name}: the two-piece receiver is given no C1 and C2")
            if values.edge != bench.out_edge(stage):
                raise StageError(f"{stage.name}: the two-piece receiver is given the values of a {values.edge} far "
                                 f"end, and the far end {bench.out_edge(stage)}s")
    copies, probes = [], []
    for termination in terminations:
        for sections in window:
            start = two_piece[first.edge] if termination == TWO_PIECE else None
            tag, near, far, lines = copy_lines(bench, first, termination, sections, start)
            copies += lines + [""]
            probes.append((termination, tag, near, far))

    steps, expected = [], {}
    for stage in stages:
        out_edge = bench.out_edge(stage)
        for termination, tag, _, _ in probes:
            if termination == TWO_PIECE:
                steps += two_piece_alters(bench, tag, two_piece[stage.edge])
        steps += _transient(bench, stage)
        names = []
        for _, tag, near, far in probes:
            steps += [
                testbench.delay_meas(header, meas_name(stage.edge, tag, "cell_delay"), "in", stage.edge, near, out_edge),
                testbench.transition_meas(header, meas_name(stage.edge, tag, "driver_transition"), near, out_edge),
                testbench.delay_meas(header, meas_name(stage.edge, tag, "far_delay"), "in", stage.edge, far, out_edge),
                testbench.transition_meas(header, meas_name(stage.edge, tag, "far_transition"), far, out_edge),
            ]
            names += [meas_name(stage.edge, tag, figure) for figure in FIGURES]
        steps.append("destroy all")
        expected[f"{stage.edge} sections {','.join(map(str, window))}"] = names

    label = f"{first.name.replace(f' {first.edge} ', ' ')} sections {window[0]}-{window[-1]}"
    deck = _deck(bench, label, copies, steps)
    cells = bench.netlists[first.cell] + "\n"
    if first.cell != RECEIVER and "receiver" in terminations:
        cells += bench.netlists[RECEIVER] + "\n"
    return sim.Sweep(label, deck, {"header.spice": bench.models, "cells.spice": cells}, expected)


def _transient(bench, stage):
    """The input ramp and a transient long enough for the table's delay and transition and the line's tail."""
    header = bench.header
    delay, transition = bench.lookup(stage)
    ramp = testbench.ramp_s(header, stage.slew, stage.edge)
    stop = testbench.START_S + ramp + settling_s(header, transition) + delay * header.time_unit_s \
        + TAIL_ELMORES * elmore_ns(bench, stage) * header.time_unit_s
    return [testbench.ramp_pwl(header, "vin", stage.slew, stage.edge, 2 * stop),
            f"tran {ramp / testbench.STEPS_PER_RAMP:.6g} {stop:.6g} 0 {stop / 50:.6g}"]


def _figures(bench, values, edge, tag, names=FIGURES):
    unit, derate = bench.header.time_unit_s, bench.header.derate
    figures = {}
    for figure in names:
        value = values[meas_name(edge, tag, figure)] / unit
        figures[figure] = value / derate if figure.endswith("transition") else value
    return figures


def bench_of(benches, stage):
    bench = benches.get((stage.twin, stage.corner))
    if bench is None:
        raise StageError(f"{stage.name}: no bench of {stage.twin} at {stage.corner} is loaded")
    return bench


def run_stages(benches, stages, runner, phase="direct runs", terminations=TERMINATIONS, two_piece=None):
    """Direct runs of stages, each termination on a ladder doubled from 8 sections until it settles.

    benches maps (twin, corner) to its Bench, and every sweep of a batch goes to the runner's one pool.
    two_piece maps each stage to its TwoPiece where the two-piece receiver is among the terminations.
    """
    unknown = [name for name in terminations if name not in KNOWN_TERMINATIONS]
    if unknown or not terminations or len(set(terminations)) != len(terminations):
        raise StageError(f"terminations {terminations!r} are not some of {', '.join(KNOWN_TERMINATIONS)}")
    for stage in stages:
        bench_of(benches, stage).check(stage)
    pairs = {}
    values = {}
    for stage in stages:
        group = pairs.setdefault(stage.pair(), [])
        if any(other.edge == stage.edge for other in group):
            raise StageError(f"{stage.name}: listed twice")
        group.append(stage)
        if TWO_PIECE in terminations:
            if stage not in (two_piece or {}):
                raise StageError(f"{stage.name}: the two-piece receiver is given no C1 and C2")
            values.setdefault(stage.pair(), {})[stage.edge] = two_piece[stage]

    sequences = {(key, stage.edge, termination): [] for key, group in pairs.items() for stage in group
                 for termination in terminations}
    counts = {key: [] for key in pairs}
    windows = dict.fromkeys(pairs, 0)
    settled = {}
    active = list(pairs)
    while active:
        built = {key: WINDOWS[windows[key]] for key in active}
        sweeps = [pair_sweep(bench_of(benches, pairs[key][0]), pairs[key], built[key], terminations,
                             values.get(key)) for key in active]
        results = runner.run(sweeps, phase)
        following = []
        for key, result in zip(active, results):
            counts[key] += built[key]
            more = False
            for stage in pairs[key]:
                for termination in terminations:
                    sequence = sequences[(key, stage.edge, termination)]
                    for sections in built[key]:
                        tag = f"{TAGS[termination]}{sections}"
                        sequence.append(_figures(bench_of(benches, stage), result.values, stage.edge, tag))
                    label = f"{stage.name}, {termination}"
                    index = settle(sequence, label)
                    if index is None or index + 1 >= len(sequence):
                        more = True
                    else:
                        settled[(key, stage.edge, termination)] = (index, check_at_double(sequence, index, label))
            if more:
                windows[key] += 1
                if windows[key] == len(WINDOWS):
                    raise StageError(f"{pairs[key][0].name}: no section counts left to run")
                settled = {item: value for item, value in settled.items() if item[0] != key}
                following.append(key)
        active = following

    done = []
    for stage in stages:
        key = stage.pair()
        runs = {}
        for termination in terminations:
            sequence = sequences[(key, stage.edge, termination)]
            index, moves = settled[(key, stage.edge, termination)]
            history = tuple(zip(counts[key], sequence))
            runs[termination] = Run(counts[key][index], sequence[index], moves, history)
        done.append(StageResult(stage, runs, bench_of(benches, stage).total_capacitance(stage)))
    return done


# the two-piece receiver

def run_two_piece(benches, results, runner, phase="two-piece receiver", rounds=LOOKUP_ROUNDS):
    """The stages of results, each with its receiver and capacitor runs, on the two-piece receiver."""
    def simulate(stages, values):
        return run_stages(benches, stages, runner, phase, (TWO_PIECE,), values)
    return two_piece_rounds(benches, results, simulate, rounds)


def two_piece_rounds(benches, results, simulate, rounds=LOOKUP_ROUNDS):
    """The two-piece receiver looked up at the far-end transition it gives itself.

    The first round looks C1 and C2 up at the capacitor-ended run's far-end transition, and each later one at the
    transition of the round before, until a run's own far-end transition lies within LOOKUP_PCT of the one its
    values were looked up at. simulate(stages, values) runs the stages with the TwoPiece of each, all in one batch.
    """
    for result in results:
        bench_of(benches, result.stage).check_curves()
    lookups = {result.stage: [result.runs["capacitor"].figures["far_transition"]] for result in results}
    kept = {}
    active = [result.stage for result in results]
    for _ in range(rounds):
        values = {item: bench_of(benches, item).two_piece(item, lookups[item][-1]) for item in active}
        following = []
        for item, found in zip(active, simulate(active, values)):
            run = found.runs[TWO_PIECE]
            if move_pct(lookups[item][-1], run.figures["far_transition"]) < LOOKUP_PCT:
                kept[item] = (run, values[item])
            else:
                following.append(item)
                lookups[item].append(run.figures["far_transition"])
        active = following
        if not active:
            break

    if active:
        item = active[0]
        steps = ", ".join(f"{value:.6g}" for value in lookups[item])
        more = f" (and {len(active) - 1} more stages)" if len(active) > 1 else ""
        raise StageError(f"{item.name}: the two-piece receiver's far-end transition still moves "
                         f"{move_pct(lookups[item][-2], lookups[item][-1]):.3f}% after {rounds} lookup rounds, more "
                         f"than {LOOKUP_PCT:g}% (lookups {steps}){more}")
    done = []
    for result in results:
        run, values = kept[result.stage]
        done.append(ReceiverResult(result.stage, {**result.runs, TWO_PIECE: run}, values,
                                   tuple(lookups[result.stage])))
    return done


# reduced loads

LOAD_FIGURES = ("cell_delay", "driver_transition")


def load_lines(tag, near, load):
    """A reduced load from near, its capacitors in fF and resistors in kohm, as SPICE lines."""
    capacitances = load.capacitances
    nodes = [near] + [f"{tag}_{k}" for k in range(1, len(capacitances))]
    lines = [f"c{tag}_{k + 1} {node} 0 {value * 1e-15:.9g}" for k, (node, value) in enumerate(zip(nodes, capacitances))]
    lines += [f"r{tag}_{k + 1} {nodes[k]} {nodes[k + 1]} {value * 1e3:.9g}" for k, value in enumerate(load.resistances)]
    return lines


def load_sweep(bench, stages, loads):
    """One deck of a stage at its edges, with a copy of the driver on each named load."""
    first = stages[0]
    copies, tags = [], {}
    for index, (name, load) in enumerate(loads.items()):
        tag = f"q{index}"
        tags[name] = tag
        copies += [f"* {name}", _driver(bench, first, tag, f"{tag}_0"), *load_lines(tag, f"{tag}_0", load), ""]

    steps, expected = [], {}
    for stage in stages:
        out_edge = bench.out_edge(stage)
        steps += _transient(bench, stage)
        names = []
        for name, tag in tags.items():
            near = f"{tag}_0"
            steps += [
                testbench.delay_meas(bench.header, meas_name(stage.edge, tag, "cell_delay"), "in", stage.edge, near,
                                     out_edge),
                testbench.transition_meas(bench.header, meas_name(stage.edge, tag, "driver_transition"), near,
                                          out_edge),
            ]
            names += [meas_name(stage.edge, tag, figure) for figure in LOAD_FIGURES]
        steps.append("destroy all")
        expected[f"{stage.edge} loads"] = names

    label = f"{first.name.replace(f' {first.edge} ', ' ')} loads {', '.join(loads)}"
    deck = _deck(bench, label, copies, steps)
    return sim.Sweep(label, deck, {"header.spice": bench.models, "cells.spice": bench.netlists[first.cell] + "\n"},
                     expected), tags


def run_loads(benches, requests, runner, phase="reduced loads"):
    """Each stage's driver on each of its named reduced loads, one deck for both edges of a stage.

    requests pairs each stage with a map of names to loads, and the result maps each name to the driving
    point's cell delay and transition in library time units, a map a request.
    """
    pairs = {}
    for stage, loads in requests:
        bench_of(benches, stage).check(stage)
        if not loads:
            raise StageError(f"{stage.name}: no load to run")
        group = pairs.setdefault(stage.pair(), ({}, []))
        for name, load in loads.items():
            if group[0].setdefault(name, load) != load:
                raise StageError(f"{stage.name}: two loads are named {name}")
        if any(other.edge == stage.edge for other in group[1]):
            raise StageError(f"{stage.name}: listed twice")
        group[1].append(stage)

    built = {key: load_sweep(bench_of(benches, stages[0]), stages, loads) for key, (loads, stages) in pairs.items()}
    results = runner.run([sweep for sweep, _ in built.values()], phase)
    values = {key: result.values for key, result in zip(built, results)}
    done = []
    for stage, loads in requests:
        tags = built[stage.pair()][1]
        bench = bench_of(benches, stage)
        done.append({name: _figures(bench, values[stage.pair()], stage.edge, tags[name], LOAD_FIGURES)
                     for name in loads})
    return done


def elmore_ns(bench, stage):
    """R (C/2 + CL) of the stage's line and receiver, in library time units."""
    line = bench.wire_of(stage)
    load = line.capacitance_f(stage.length_um) / 2 + bench.receiver_capacitance * bench.header.cap_unit_f
    return line.resistance_ohm(stage.length_um) * load / bench.header.time_unit_s


def stage_of(twin, corner, cell, layer, length_um, slew, edge, side=()):
    """A stage of the first arc of a characterised cell."""
    if twin not in TWINS:
        raise StageError(f"unknown twin {twin!r}")
    if cell not in CELLS:
        raise StageError(f"cell {cell} is not one that brwire characterises (known: {', '.join(CELLS)})")
    arc = CELLS[cell].arcs[0]
    return Stage(twin, corner, cell, arc.related, arc.pin, tuple(side), layer, float(length_um), float(slew), edge)


def elmore_check(benches, results, span):
    """Far-end delay minus cell delay over R (C/2 + CL), on capacitor-ended runs whose driver transition is at
    least span times the line's RC."""
    ratios = []
    for result in results:
        stage = result.stage
        bench = bench_of(benches, stage)
        line = bench.wire_of(stage)
        rc = line.resistance_ohm(stage.length_um) * line.capacitance_f(stage.length_um) / bench.header.time_unit_s
        run = result.runs["capacitor"]
        measured_transition = run.figures["driver_transition"] * bench.header.derate
        if measured_transition >= span * rc:
            lag = run.figures["far_delay"] - run.figures["cell_delay"]
            ratios.append(lag / elmore_ns(bench, stage))
    return {"span": span, "count": len(ratios), "low": min(ratios, default=math.nan),
            "high": max(ratios, default=math.nan)}


def stage_net(bench, stage, sections):
    """The stage's detailed ladder and its instances, for SPEF, Verilog and SDC."""
    line = bench.wire_of(stage)
    return spef.StageNet(
        design=f"stage_{stage.twin}_{stage.cell}",
        driver=full_name(bench.twin, stage.cell),
        driver_input=stage.related,
        driver_output=stage.pin,
        receiver=full_name(bench.twin, RECEIVER),
        resistance_ohm=line.resistance_ohm(stage.length_um),
        capacitance_f=line.capacitance_f(stage.length_um),
        sections=sections,
        input_slew=stage.slew,
        output_load=bench.receiver_load,
        side=stage.side,
    )
