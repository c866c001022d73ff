import functools
import math
from dataclasses import dataclass
from fractions import Fraction

import numpy as np

from .grid import BOUND_PCT, BOUND_PS

# every figure here is in ps, fF and kohm, so that a time constant is kohm times fF
MAX_ORDER = 6

# a ladder's own moments must give back the ones it was built from to this share
MOMENT_TOLERANCE = 1e-6

# crossings: bracketed on a geometric grid of times from this share of the window, then Newton inside the
# bracket to this share of the swing
CROSSING_FIRST = 1e-9
CROSSING_GRID = 96
CROSSING_TOLERANCE = 1e-14
CROSSING_STEPS = 100
_CROSSING_SHARES = np.concatenate(([0.0], np.geomspace(CROSSING_FIRST, 1.0, CROSSING_GRID)))

# the ramp is fitted to the table's transition to this share
FIT_TOLERANCE = 1e-10
FIT_STEPS = 100


class ReduceError(Exception):
    pass


@dataclass(frozen=True)
class Load:
    """A driving-point RC ladder: C1 at the driver, then R1, C2, ... Rq, C(q+1), in fF and kohm."""

    capacitances: tuple
    resistances: tuple
    lumped: bool = False

    @property
    def order(self):
        return len(self.resistances)

    @property
    def total(self):
        return math.fsum(self.capacitances)

    def elements(self):
        """Names and values in ladder order: C1, R1, C2, ..."""
        items = []
        for index, capacitance in enumerate(self.capacitances):
            items.append((f"C{index + 1}", capacitance))
            if index < len(self.resistances):
                items.append((f"R{index + 1}", self.resistances[index]))
        return items


def _check_line(resistance, capacitance, load):
    for name, value in (("line resistance", resistance), ("line capacitance", capacitance), ("far-end load", load)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ReduceError(f"{name} {value!r} is not a finite number of zero or more")
    if capacitance + load <= 0:
        raise ReduceError("the line and its far-end load have no capacitance")


# moments

def moments(resistance, capacitance, load, count):
    """y1 to y(count) of Y(s) = y1 s + y2 s^2 + ... of a uniform line ended by a capacitor.

    With theta = sqrt(s R C), Y = (theta sinh(theta) / R + s load cosh(theta)) / (cosh(theta) + s R load
    sinh(theta) / theta), expanded in s.
    """
    _check_line(resistance, capacitance, load)
    tau = resistance * capacitance
    terms = count + 1
    numerator = np.zeros(terms)
    denominator = np.zeros(terms)
    for n in range(terms):
        denominator[n] += tau ** n / math.factorial(2 * n)
        if n >= 1:
            denominator[n] += load * resistance * tau ** (n - 1) / math.factorial(2 * n - 1)
            numerator[n] = capacitance * tau ** (n - 1) / math.factorial(2 * n - 1) \
                + load * tau ** (n - 1) / math.factorial(2 * n - 2)
    return tuple(float(value) for value in _divide(numerator, denominator)[1:])


def _divide(numerator, denominator):
    quotient = np.zeros(len(numerator))
    for k in range(len(numerator)):
        quotient[k] = (numerator[k] - np.dot(quotient[:k], denominator[k:0:-1])) / denominator[0]
    return quotient


def ladder_moments(capacitances, resistances, count):
    """y1 to y(count) of a ladder C1, R1, C2, ... seen from C1, by adding its elements from the far end."""
    admittance = np.zeros(count + 1)
    admittance[1] = capacitances[-1]
    for capacitance, resistance in zip(reversed(capacitances[:-1]), reversed(resistances)):
        series = np.zeros(count + 1)
        series[0] = 1.0
        series += resistance * admittance
        admittance = _divide(admittance, series)
        admittance[1] += capacitance
    return tuple(float(value) for value in admittance[1:])


def uniform_ladder(resistance, capacitance, load, sections):
    """A line of pi sections, R/N with C/(2N) at each end, ended by the load, as one ladder."""
    capacitances = [capacitance / sections] * (sections + 1)
    capacitances[0] /= 2
    capacitances[-1] = capacitance / (2 * sections) + load
    return tuple(capacitances), (resistance / sections,) * sections


# reduction

def reduce(resistance, capacitance, load, order):
    """The order-q ladder that matches y1 to y(2q+1): the Cauer realisation at infinity of the [q/q] Pade
    approximant of Y(s)/s. A line with no resistance gives the lumped total capacitance."""
    _check_line(resistance, capacitance, load)
    if isinstance(order, bool) or not isinstance(order, int) or not 1 <= order <= MAX_ORDER + 1:
        raise ReduceError(f"order {order!r} is not a whole number from 1 to {MAX_ORDER + 1}")
    total = capacitance + load
    if resistance == 0:
        return Load((total,), (), lumped=True)
    # a resistor into the far-end load alone would need a zero C1, and lumping it would drop the resistor
    if capacitance == 0:
        raise ReduceError(f"a line of {resistance:.6g} kohm with no capacitance has no ladder of positive elements")

    # exact arithmetic on the line scaled to one ohm and one farad, because the Hankel system of the higher
    # orders loses every digit in floating point
    ratio = Fraction(load) / Fraction(capacitance)
    scaled = _exact_moments(ratio, 2 * order + 1)
    capacitances, resistances = _cauer(*_pade(scaled, order))
    built = Load(tuple(float(value) * capacitance for value in capacitances),
                 tuple(float(value) * resistance for value in resistances))

    where = f"order {order} load of a line of {resistance:.6g} kohm and {capacitance:.6g} fF ended by {load:.6g} fF"
    for name, value in built.elements():
        if not value > 0:
            raise ReduceError(f"{where} has {name} = {value:.6g}, not positive")
    target = moments(resistance, capacitance, load, 2 * order + 1)
    found = ladder_moments(built.capacitances, built.resistances, 2 * order + 1)
    for k, (want, got) in enumerate(zip(target, found), 1):
        if abs(got - want) > MOMENT_TOLERANCE * abs(want):
            raise ReduceError(f"{where} misses y{k} by {abs(got / want - 1):.3g} of it")
    return built


def _exact_moments(ratio, count):
    """y1 to y(count) of a line of one ohm and one farad ended by ratio farads, as fractions."""
    numerator = [Fraction(0)] * (count + 1)
    denominator = [Fraction(0)] * (count + 1)
    for n in range(count + 1):
        denominator[n] += Fraction(1, math.factorial(2 * n))
        if n >= 1:
            denominator[n] += ratio / math.factorial(2 * n - 1)
            numerator[n] = Fraction(1, math.factorial(2 * n - 1)) + ratio / math.factorial(2 * n - 2)
    quotient = []
    for k in range(count + 1):
        quotient.append((numerator[k] - sum(quotient[j] * denominator[k - j] for j in range(k))) / denominator[0])
    return quotient[1:]


def _solve(matrix, right):
    """Gaussian elimination on fractions."""
    size = len(right)
    rows = [list(row) + [value] for row, value in zip(matrix, right)]
    for column in range(size):
        pivot = next((row for row in range(column, size) if rows[row][column] != 0), None)
        if pivot is None:
            raise ReduceError(f"the order {size} Pade approximant does not exist for these moments")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column and rows[row][column] != 0:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[row][size] / rows[row][row] for row in range(size)]


def _pade(coefficients, order):
    """Numerator and denominator, lowest power first, of the [q/q] Pade approximant of a series."""
    c = coefficients
    matrix = [[c[k - j] for j in range(1, order + 1)] for k in range(order + 1, 2 * order + 1)]
    denominator = [Fraction(1)] + _solve(matrix, [-c[k] for k in range(order + 1, 2 * order + 1)])
    numerator = [sum(denominator[j] * c[k - j] for j in range(k + 1)) for k in range(order + 1)]
    return numerator, denominator


def _cauer(numerator, denominator):
    """Shunt capacitors and series resistors of Y(s) = s P(s) / Q(s), expanded at infinity."""
    top = [Fraction(0)] + list(numerator)
    bottom = list(denominator)
    capacitances, resistances = [], []
    order = len(denominator) - 1
    for step in range(order + 1):
        # the admittance top/bottom has a pole at infinity: take out s C
        capacitance = top[-1] / bottom[-1]
        capacitances.append(capacitance)
        top = [a - capacitance * b for a, b in zip(top, [Fraction(0)] + bottom)][:-1]
        if step == order:
            if any(top):
                raise ReduceError(f"the order {order} ladder leaves a remainder")
            break
        # the impedance bottom/top tends to R
        if top[-1] == 0:
            raise ReduceError(f"the order {order} approximant has no ladder of that order")
        resistance = bottom[-1] / top[-1]
        resistances.append(resistance)
        bottom = [a - resistance * b for a, b in zip(bottom, top)][:-1]
    return capacitances, resistances


# the linear driver of the order rule

@dataclass(frozen=True)
class Edge:
    """Shares of the swing that the driving point has moved at its delay and slew thresholds, and the derate."""

    delay: float
    first: float
    last: float
    derate: float


@dataclass(frozen=True)
class Figures:
    delay: float
    transition: float


class _Network:
    """A load behind rd, solved by its modes."""

    def __init__(self, load, rd):
        for name, value in load.elements():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or \
                    value <= 0:
                raise ReduceError(f"load element {name} = {value!r} is not a positive finite number")
        if not load.capacitances or len(load.capacitances) != len(load.resistances) + 1:
            raise ReduceError(f"a load of {len(load.capacitances)} capacitors and {len(load.resistances)} resistors "
                              f"is not a ladder")
        caps = np.array(load.capacitances, dtype=float)
        count = len(caps)
        conductance = np.zeros((count, count))
        conductance[0, 0] = 1 / rd
        for index, resistance in enumerate(load.resistances):
            g = 1 / resistance
            conductance[index, index] += g
            conductance[index + 1, index + 1] += g
            conductance[index, index + 1] -= g
            conductance[index + 1, index] -= g
        scale = 1 / np.sqrt(caps)
        rates, vectors = np.linalg.eigh(conductance * scale[:, None] * scale[None, :])
        if not np.all(rates > 0):
            raise ReduceError("the driver and load have a mode that does not decay")
        self.rates = rates
        # driving-point weight of each mode for a source of one volt behind rd
        self.weights = (vectors[0, :] * scale[0]) ** 2 / rd

    def response(self, dt, times):
        """Driving-point voltage, as a share of the swing, for a ramp of duration dt from time 0."""
        times = np.atleast_1d(np.asarray(times, dtype=float))[:, None]
        rates = self.rates
        if dt == 0:
            modes = -np.expm1(-rates * np.maximum(times, 0.0)) / rates
        else:
            modes = (_ramp_integral(rates, times) - _ramp_integral(rates, times - dt)) / dt
        return (modes * self.weights).sum(axis=1)

    def slope(self, dt, times):
        """Time derivative of the response, in shares of the swing a ps."""
        times = np.atleast_1d(np.asarray(times, dtype=float))[:, None]
        rates = self.rates
        if dt == 0:
            modes = np.where(times > 0, np.exp(-rates * np.maximum(times, 0.0)), 0.0)
        else:
            modes = (_step_integral(rates, times) - _step_integral(rates, times - dt)) / dt
        return (modes * self.weights).sum(axis=1)

    def crossings(self, dt, shares):
        """Times at which the driving point reaches each share of the swing.

        The response rises monotonically, so each crossing is kept inside a bracket, and a Newton step that
        leaves it is replaced by halving the bracket.
        """
        shares = np.asarray(shares, dtype=float)
        end = dt + 50 / self.rates.min()
        grid = end * _CROSSING_SHARES
        values = self.response(dt, grid)
        if values[-1] < shares.max():
            raise ReduceError(f"the driving point does not reach {shares.max():g} of the swing")

        # the bracket on a geometric grid, then a straight line across it
        above = np.searchsorted(values, shares, side="left")
        low, high = grid[above - 1], grid[above]
        weight = (shares - values[above - 1]) / (values[above] - values[above - 1])
        times = low + weight * (high - low)
        for _ in range(CROSSING_STEPS):
            miss = self.response(dt, times) - shares
            if np.all(np.abs(miss) <= CROSSING_TOLERANCE):
                return times
            low = np.where(miss < 0, times, low)
            high = np.where(miss > 0, times, high)
            slope = self.slope(dt, times)
            with np.errstate(divide="ignore", invalid="ignore"):
                newton = times - miss / slope
            inside = (slope > 0) & (newton > low) & (newton < high)
            step = np.where(inside, newton, (low + high) / 2)
            if np.all((step == times) | (high - low <= np.spacing(high))):
                return step
            times = step
        raise ReduceError(f"the driving point's crossings did not settle in {CROSSING_STEPS} steps")

    def figures(self, dt, edge):
        delay, first, last = self.crossings(dt, (edge.delay, edge.first, edge.last))
        return Figures(float(delay - edge.delay * dt), float((last - first) / edge.derate))


def _ramp_integral(rates, t):
    """Integral of the response to a unit ramp rising at one volt a ps, a column per mode."""
    t = np.maximum(t, 0.0)
    return t / rates + np.expm1(-rates * t) / rates ** 2


def _step_integral(rates, t):
    """Integral of the response to a unit step, a column per mode."""
    return -np.expm1(-rates * np.maximum(t, 0.0)) / rates


def response(load, rd, dt, times):
    """Driving-point voltage, as a share of the swing, for a ramp of duration dt from time 0 behind rd."""
    return _Network(load, rd).response(dt, times)


def _check_drive(rd, dt):
    for name, value, least in (("driver resistance", rd, "positive"), ("ramp duration", dt, "zero or more")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or \
                value < 0 or (value == 0 and least == "positive"):
            raise ReduceError(f"{name} {value!r} is not {least}")


def driving_point(load, rd, dt, edge):
    """Delay from the source ramp's delay threshold to the driving point's, and the driving point's
    transition divided by the derate, in ps."""
    _check_drive(rd, dt)
    return _Network(load, rd).figures(dt, edge)


def fit_ramp(total, rd, transition, edge):
    """The ramp duration that gives the table's transition on the lumped total capacitance."""
    _check_drive(rd, 0.0)
    for name, value in (("total capacitance", total), ("table transition", transition)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ReduceError(f"{name} {value!r} is not a positive number")
    network = _Network(Load((total,), ()), rd)

    def miss(dt):
        return network.figures(dt, edge).transition - transition

    low, high = 0.0, miss(0.0)
    if high > 0:
        raise ReduceError(f"a step behind {rd:.6g} kohm into {total:.6g} fF already gives a transition of "
                          f"{high + transition:.6g} ps, past the table's {transition:.6g} ps, so no ramp fits")
    if high == 0:
        return 0.0

    # the transition grows with the ramp, so bracket the fit and close in by regula falsi (Illinois)
    ends = [0.0, transition]
    values = [high, miss(transition)]
    while values[1] < 0:
        ends[1] *= 2
        values[1] = miss(ends[1])
    side = 0
    for _ in range(FIT_STEPS):
        middle = (ends[0] * values[1] - ends[1] * values[0]) / (values[1] - values[0])
        value = miss(middle)
        if abs(value) <= FIT_TOLERANCE * transition:
            return middle
        keep = 0 if value > 0 else 1
        ends[1 - keep], values[1 - keep] = middle, value
        if side == keep:
            values[keep] /= 2
        side = keep
    raise ReduceError(f"no ramp behind {rd:.6g} kohm into {total:.6g} fF gives {transition:.6g} ps "
                      f"in {FIT_STEPS} steps")


def ramp_of(transition, edge):
    """The duration of a straight ramp whose own transition, by the edge's thresholds and derate, is the given one."""
    if isinstance(transition, bool) or not isinstance(transition, (int, float)) or not math.isfinite(transition) or \
            transition <= 0:
        raise ReduceError(f"transition {transition!r} is not a positive number")
    return transition * edge.derate / (edge.last - edge.first)


# the order rule

# the converged ladder: sections double from the first count until the linear driver's figures move by less
# than this share of the bound, and the finer ladder is the reference
LADDER_SECTIONS = 32
LADDER_SHARE = 0.01
LADDER_DOUBLINGS = 6

SOURCES = ("fitted", "intrinsic", "step")
AGAINST = ("ladder", "next")


def bound(reference):
    """The accuracy bound of a figure in ps: 5% of it or 2 ps, whichever is larger."""
    return max(abs(reference) * BOUND_PCT / 100, BOUND_PS)


def share(value, reference):
    return abs(value - reference) / bound(reference)


def move_pct(before, after):
    if before == 0:
        return math.inf
    return abs(after / before - 1) * 100


@dataclass(frozen=True)
class Rule:
    """Which sources drive the linear driver, what each order is held against, and how near it must come.

    Against the converged ladder the limit is a share of the bound, and every source must hold. Against the next
    order it is a move in percent.
    """

    name: str
    sources: tuple
    against: str
    limit: float

    def __post_init__(self):
        if not self.sources or any(source not in SOURCES for source in self.sources):
            raise ReduceError(f"rule {self.name}: sources {self.sources!r} are not among {', '.join(SOURCES)}")
        if self.against not in AGAINST:
            raise ReduceError(f"rule {self.name}: {self.against!r} is not one of {', '.join(AGAINST)}")
        if not (isinstance(self.limit, float) and self.limit > 0):
            raise ReduceError(f"rule {self.name}: limit {self.limit!r} is not a positive number")


RULES = {
    "next": Rule("next", ("fitted",), "next", 0.5),
    "fitted": Rule("fitted", ("fitted",), "ladder", 0.1),
    "intrinsic": Rule("intrinsic", ("intrinsic",), "ladder", 0.1),
    "step_fitted": Rule("step_fitted", ("step", "fitted"), "ladder", 0.1),
}
ADOPTED = "intrinsic"


# the same line is reduced again for every slew and edge of a map
@functools.lru_cache(maxsize=4096)
def _reduced(resistance, capacitance, load, order):
    return reduce(resistance, capacitance, load, order)


class Line:
    """A line ended by a capacitor behind the linear driver's rd, whose loads, converged ladder and figures are
    worked out once, when first asked for."""

    def __init__(self, resistance, capacitance, load, rd, edge):
        _check_line(resistance, capacitance, load)
        _check_drive(rd, 0.0)
        self.resistance, self.capacitance, self.load = resistance, capacitance, load
        self.rd, self.edge = rd, edge
        self._loads, self._networks, self._figures, self._ladders = {}, {}, {}, {}

    @property
    def lumped(self):
        return self.resistance == 0

    def reduced(self, order):
        if order not in self._loads:
            self._loads[order] = _reduced(self.resistance, self.capacitance, self.load, order)
        return self._loads[order]

    def _network(self, key, load):
        if key not in self._networks:
            self._networks[key] = _Network(load, self.rd)
        return self._networks[key]

    def figures(self, order, dt):
        """The linear driver's figures on the load of an order."""
        _check_drive(self.rd, dt)
        key = ("order", order, dt)
        if key not in self._figures:
            self._figures[key] = self._network(("order", order), self.reduced(order)).figures(dt, self.edge)
        return self._figures[key]

    def _on_ladder(self, sections, dt):
        key = ("ladder", sections, dt)
        if key not in self._figures:
            ladder = Load(*uniform_ladder(self.resistance, self.capacitance, self.load, sections))
            self._figures[key] = self._network(("ladder", sections), ladder).figures(dt, self.edge)
        return self._figures[key]

    def ladder(self, dt):
        """Sections and figures of the converged ladder."""
        _check_drive(self.rd, dt)
        if dt in self._ladders:
            return self._ladders[dt]
        if self.lumped:
            found = (0, self.figures(1, dt))
        else:
            sections = LADDER_SECTIONS
            coarse = self._on_ladder(sections, dt)
            found = None
            for _ in range(LADDER_DOUBLINGS):
                fine = self._on_ladder(2 * sections, dt)
                if max(share(coarse.delay, fine.delay), share(coarse.transition, fine.transition)) < LADDER_SHARE:
                    found = (2 * sections, fine)
                    break
                sections, coarse = 2 * sections, fine
            if found is None:
                raise ReduceError(f"the ladder of a line of {self.resistance:.6g} kohm and {self.capacitance:.6g} fF "
                                  f"still moves by {LADDER_SHARE:g} of the bound at {sections} sections")
        self._ladders[dt] = found
        return found

    def share(self, order, dt):
        """How far the order's figures are from the converged ladder's, the larger of delay and transition as a
        share of the bound."""
        found, (_, reference) = self.figures(order, dt), self.ladder(dt)
        return max(share(found.delay, reference.delay), share(found.transition, reference.transition))

    def move(self, order, dt):
        """How far the next order moves the figures, the larger of delay and transition in percent."""
        low, high = self.figures(order, dt), self.figures(order + 1, dt)
        return max(move_pct(low.delay, high.delay), move_pct(low.transition, high.transition))


@dataclass(frozen=True)
class Choice:
    """The chosen order, and for each order tried the judged figure of each source: its share of the bound
    against the ladder, or its move in percent to the next order."""

    rule: str
    order: int
    judged: tuple

    def worst(self, order):
        """The source that judges an order worst, and its figure; the first of equals."""
        found = None
        for source, value in self.judged[order - 1].items():
            if found is None or value > found[1]:
                found = (source, value)
        return found


def choose(line, rule, sources):
    """The lowest order at which every source of the rule holds, given each source's ramp duration by name."""
    missing = [source for source in rule.sources if source not in sources]
    if missing:
        raise ReduceError(f"rule {rule.name} needs the {', '.join(missing)} source")
    if line.lumped:
        return Choice(rule.name, 1, ())
    judged = []
    for order in range(1, MAX_ORDER + 1):
        if rule.against == "ladder":
            judged.append({source: line.share(order, sources[source]) for source in rule.sources})
        else:
            judged.append({source: line.move(order, sources[source]) for source in rule.sources})
        if all(value < rule.limit for value in judged[-1].values()):
            return Choice(rule.name, order, tuple(judged))
    source, value = Choice(rule.name, MAX_ORDER, tuple(judged)).worst(MAX_ORDER)
    what = "misses the converged ladder by" if rule.against == "ladder" else "moves at the next order by"
    unit = " of the bound" if rule.against == "ladder" else "%"
    raise ReduceError(f"rule {rule.name}: order {MAX_ORDER} still {what} {value:.3g}{unit} with the {source} source, "
                      f"and no order above {MAX_ORDER} is built")
