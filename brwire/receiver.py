import math
from dataclasses import dataclass

from . import sim, testbench
from .corners import CELLS, full_name
from .grid import capacitance_point
from .liberty import RECEIVER_NAMES
from .table import Curve, TableError

EDGES = ("rise", "fall")
WINDOW_NAMES = ("before", "first", "second", "ramp", "settle")

# windows the libraries do not carry, run on the study to show why
VARIANTS = {
    "whole_ramp": "C1 from the start of the ramp to the delay threshold and C2 from there to its end",
    "settled": "the same with the charge drawn after the ramp, as the receiver's output settles, counted in C2",
}

# a re-measured C1 or C2 against the library's, relative
WRITTEN_TOLERANCE = 1e-6


class ReceiverError(Exception):
    pass


@dataclass(frozen=True)
class Levels:
    """Voltages, as shares of vdd, that an input edge crosses in order: the slew threshold it meets first,
    the delay threshold, the other slew threshold."""

    first: float
    delay: float
    last: float


def levels(header, edge):
    first, last = testbench.slew_thresholds(header, edge)
    delay = testbench.input_threshold(header, edge)
    sense = 1 if edge == "rise" else -1
    inside = all(0 < share < 1 for share in (first, delay, last))
    if not inside or sense * (delay - first) <= 0 or sense * (last - delay) <= 0:
        raise ReceiverError(f"{edge} thresholds {first:g}, {delay:g}, {last:g} of the header are not three levels "
                            f"inside the swing in the edge's order")
    return Levels(first, delay, last)


@dataclass(frozen=True)
class Measured:
    """C1 and C2 of one edge at one input transition, in library capacitance units, with the charge of each
    window of the transient in coulombs.

    The windows run from the start of the ramp to the first slew threshold (before), to the delay threshold
    (first), to the last slew threshold (second), to the end of the ramp (ramp), and to the end of the
    transient (settle). c1_ramp and c2_ramp are the same over the whole ramp, its start to the delay
    threshold and the delay threshold to its end, and c2_settled is c2_ramp with the settle window counted in.
    The library carries none of these three.
    """

    slew: float
    c1: float
    c2: float
    c1_ramp: float
    c2_ramp: float
    c2_settled: float
    charges: dict

    @property
    def total(self):
        return math.fsum(self.charges.values())


def windows_text(header):
    """The definition of C1 and C2 by the header's thresholds, for the reports."""
    rise, fall = levels(header, "rise"), levels(header, "fall")
    return (f"C1 is the charge drawn while the pin moves from the first slew threshold to the delay threshold, over "
            f"that voltage, and C2 the same from the delay threshold to the other slew threshold ({rise.first:g}, "
            f"{rise.delay:g} and {rise.last:g} of vdd on a rising input and {fall.first:g}, {fall.delay:g} and "
            f"{fall.last:g} on a falling one)")


def _meas_name(point, edge, what):
    return f"{point}_{edge}_{what}"


def edge_steps(header, pin, point, slew, edge, tail_s):
    """Control lines of one transient: the ramp, its crossings and the charge drawn in each window."""
    ramp = testbench.ramp_s(header, slew, edge)
    end = testbench.START_S + ramp
    stop = end + tail_s
    shares = levels(header, edge)
    node = pin.lower()

    def name(what):
        return _meas_name(point, edge, what)

    lines = [
        testbench.ramp_pwl(header, "vin", slew, edge, 2 * stop),
        f"tran {ramp / testbench.STEPS_PER_RAMP:.6g} {stop:.6g} 0 {stop / 50:.6g}",
    ]
    for what in ("first", "delay", "last"):
        level = testbench.level(header, getattr(shares, what))
        lines.append(f"meas tran {name('t_' + what)} when v({node})={level} {edge}=1")
    bounds = {
        "before": (f"{testbench.START_S:.6g}", f"$&{name('t_first')}"),
        "first": (f"$&{name('t_first')}", f"$&{name('t_delay')}"),
        "second": (f"$&{name('t_delay')}", f"$&{name('t_last')}"),
        "ramp": (f"$&{name('t_last')}", f"{end:.6g}"),
        "settle": (f"{end:.6g}", f"{stop:.6g}"),
    }
    for window in WINDOW_NAMES:
        start, finish = bounds[window]
        lines.append(f"meas tran {name('q_' + window)} integ i(vin) from={start} to={finish}")
    lines.append("destroy all")
    names = [name("t_" + what) for what in ("first", "delay", "last")] + [name("q_" + window) for window in WINDOW_NAMES]
    return lines, names


def pin_sweep(header, twin, corner, cell, netlist, models, pin, slews, load):
    """One deck of both edges at every input transition of slews, the output at load (library units).

    The transient runs past the ramp for the settling time of default_max_transition, as the pin
    capacitance's deck does.
    """
    label = f"{twin} {cell} {corner} {pin} receiver capacitance, load {load:.6g}"
    tail_s = testbench.settling_s(header, header.default_max_transition)
    definition = CELLS[cell]
    if pin not in definition.inputs:
        raise ReceiverError(f"{full_name(twin, cell)} has no input pin {pin}")
    sides = [name for name in definition.inputs if name != pin]
    if sides:
        raise ReceiverError(f"{full_name(twin, cell)} pin {pin}: the side inputs {', '.join(sides)} need a state, "
                            f"which the receiver measurement does not set yet")
    if not slews:
        raise ReceiverError(f"{full_name(twin, cell)} pin {pin}: no input transitions to measure")

    steps, expected = [], {}
    for index, slew in enumerate(slews):
        for edge in EDGES:
            lines, names = edge_steps(header, pin, f"p{index}", slew, edge, tail_s)
            steps += lines
            expected[f"pin {pin} {edge} slew {slew:.6g}"] = names
    deck = sim.render(testbench.DECKS / "receiver.sp", {
        "label": label,
        **testbench.supplies(header),
        "input": pin.lower(),
        "connections": testbench.connections(netlist),
        "cell": full_name(twin, cell),
        "output": definition.output.lower(),
        "load": f"{load * header.cap_unit_f:.6g}",
        "steps": "\n".join(steps),
    })
    return sim.Sweep(label, deck, testbench.files(models, netlist), expected)


def measured(header, pin, slews, values):
    """C1 and C2 of each edge at each slew from a pin sweep's values: {edge: [Measured, ...]}."""
    unit = header.cap_unit_f
    found = {}
    for edge in EDGES:
        shares = levels(header, edge)
        first_swing = abs(shares.delay - shares.first) * header.vdd
        second_swing = abs(shares.last - shares.delay) * header.vdd
        sense = 1 if edge == "rise" else -1
        start = 0.0 if edge == "rise" else 1.0
        ramp_first = abs(shares.delay - start) * header.vdd
        ramp_second = header.vdd - ramp_first
        points = []
        for index, slew in enumerate(slews):
            # i(vin) flows into the source's positive node, so the charge that moves the pin is its negative on a
            # rising edge and itself on a falling one
            charges = {window: -sense * values[_meas_name(f"p{index}", edge, "q_" + window)]
                       for window in WINDOW_NAMES}
            c1 = charges["first"] / first_swing / unit
            c2 = charges["second"] / second_swing / unit
            for name, value in (("C1", c1), ("C2", c2)):
                if not value > 0:
                    raise ReceiverError(f"pin {pin} {edge} slew {slew:g}: {name} {value!r} is not positive")
            c1_ramp = (charges["before"] + charges["first"]) / ramp_first / unit
            c2_ramp = (charges["second"] + charges["ramp"]) / ramp_second / unit
            c2_settled = c2_ramp + charges["settle"] / ramp_second / unit
            points.append(Measured(slew, c1, c2, c1_ramp, c2_ramp, c2_settled, charges))
        found[edge] = points
    return found


def curves(found):
    """The pin's receiver_capacitance curves from measured(): C1 and C2 of each edge over input transition."""
    missing = [edge for edge in EDGES if not found.get(edge)]
    if missing:
        raise ReceiverError(f"no receiver measurement of the {' and '.join(missing)} edge")
    result = {}
    for edge in EDGES:
        slews = [point.slew for point in found[edge]]
        try:
            result[f"receiver_capacitance1_{edge}"] = Curve(slews, [point.c1 for point in found[edge]])
            result[f"receiver_capacitance2_{edge}"] = Curve(slews, [point.c2 for point in found[edge]])
        except TableError as error:
            raise ReceiverError(f"{edge} receiver curve: {error}") from None
    return {name: result[name] for name in RECEIVER_NAMES}


# the receiver report's measurement section

@dataclass(frozen=True)
class Summary:
    """The receiver pin of one twin and corner: its measurement at every slew of the sweep, the slews to show,
    and the written charge-over-swing capacitance of each edge, in library units."""

    twin: str
    corner: str
    header: object
    found: dict
    shown: tuple
    written: dict


def summary_lines(cell, pin, summaries):
    lines = [
        "## The receiver's capacitances",
        "",
        f"The receiver is pin {pin} of {cell}, on a straight ramp with its output at the load of its pin "
        f"capacitance. {windows_text(summaries[0].header)}. These are the windows written in the libraries. The "
        f"table gives both at three slews of the receiver's index, beside the same charge over the whole ramp "
        f"(its start to the delay threshold and the delay threshold to its end), which is not written, and the "
        f"written charge-over-swing capacitance of the edge. Capacitances are in fF.",
        "",
        "| Twin | Corner | Edge | Slew (ns) | C1 | C2 | C1 whole ramp | C2 whole ramp | Written |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for item in summaries:
        femto = item.header.cap_unit_f / 1e-15
        for edge in EDGES:
            for point in item.found[edge]:
                if point.slew not in item.shown:
                    continue
                lines.append(
                    f"| {item.twin} | {item.corner} | {edge} | {point.slew * item.header.time_unit_s / 1e-9:.4g} | "
                    f"{point.c1 * femto:.4g} | {point.c2 * femto:.4g} | {point.c1_ramp * femto:.4g} | "
                    f"{point.c2_ramp * femto:.4g} | {item.written[edge] * femto:.4g} |")
    return lines


# the receiver of a bench

def bench_sweep(bench, cell, pin):
    """The receiver measurement of a pin as the characteriser ran it, from a written library of a stage bench:
    the sweep, its slews, the slews of the cell's own index and the slew of its pin capacitance."""
    model = bench.cells.get(full_name(bench.twin, cell))
    if model is None:
        raise ReceiverError(f"{bench.library} has no {full_name(bench.twin, cell)}")
    output = CELLS[cell].output
    (cmax,) = [item.max_capacitance for item in model.pins if item.name == output]
    index = tuple(float(value) for value in model.timings[output][0].tables["cell_rise"].index_1)
    slew, load = capacitance_point(bench.header, cmax)
    slews = sorted({*index, slew})
    sweep = pin_sweep(bench.header, bench.twin, bench.corner, cell, bench.netlists[cell], bench.models, pin, slews,
                      load)
    return sweep, slews, index, slew


def check_written(found, curves, where):
    """The re-measured C1 and C2 at each slew of the written curves must be the written ones."""
    for edge in EDGES:
        points = {point.slew: point for point in found[edge]}
        for number in (1, 2):
            curve = curves[f"receiver_capacitance{number}_{edge}"]
            for slew, written in zip(curve.index_1, curve.values):
                point = points.get(float(slew))
                value = None if point is None else getattr(point, f"c{number}")
                if value is None or abs(value - written) > WRITTEN_TOLERANCE * abs(written):
                    raise ReceiverError(f"{where}: receiver_capacitance{number}_{edge} at slew {slew:g} is {written:g} "
                                        f"in the library and {value!r} measured now, so the library is stale")


def variant_curves(found, index, variant):
    """Curves of one of VARIANTS over the slews of index, in the order of RECEIVER_NAMES."""
    if variant not in VARIANTS:
        raise ReceiverError(f"unknown receiver window variant {variant!r} (known: {', '.join(VARIANTS)})")
    second = "c2_ramp" if variant == "whole_ramp" else "c2_settled"
    curves = {}
    for edge in EDGES:
        points = [point for point in found[edge] if point.slew in index]
        if [point.slew for point in points] != list(index):
            raise ReceiverError(f"the {edge} measurement lacks a slew of the index {list(index)}")
        curves[f"receiver_capacitance1_{edge}"] = Curve(index, [point.c1_ramp for point in points])
        curves[f"receiver_capacitance2_{edge}"] = Curve(index, [getattr(point, second) for point in points])
    return {name: curves[name] for name in RECEIVER_NAMES}
