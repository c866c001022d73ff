import math
from dataclasses import dataclass
from fractions import Fraction

import numpy as np

# every figure here is in ps, fF and kohm, so that a time constant is kohm times fF
MAX_ORDER = 6
ORDER_PCT = 0.5

# a ladder's own moments must give back the ones it was built from to this share
MOMENT_TOLERANCE = 1e-6

# crossings are bisected to the last bit of the window
CROSSING_STEPS = 54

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

    def crossings(self, dt, shares):
        """Times at which the driving point reaches each share of the swing, bisected together."""
        shares = np.asarray(shares, dtype=float)
        end = dt + 50 / self.rates.min()
        if self.response(dt, end)[0] < shares.max():
            raise ReduceError(f"the driving point does not reach {shares.max():g} of the swing")
        low, high = np.zeros_like(shares), np.full_like(shares, end)
        for _ in range(CROSSING_STEPS):
            middle = (low + high) / 2
            below = self.response(dt, middle) < shares
            low = np.where(below, middle, low)
            high = np.where(below, high, middle)
        return (low + high) / 2

    def figures(self, dt, edge):
        delay, first, last = self.crossings(dt, (edge.delay, edge.first, edge.last))
        return Figures(float(delay - edge.delay * dt), float((last - first) / edge.derate))


def _ramp_integral(rates, t):
    """Integral of the response to a unit ramp rising at one volt a ps, a column per mode."""
    t = np.maximum(t, 0.0)
    return t / rates + np.expm1(-rates * t) / rates ** 2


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


# the order rule

def move_pct(before, after):
    if before == 0:
        return math.inf
    return abs(after / before - 1) * 100


@dataclass(frozen=True)
class Choice:
    order: int
    loads: tuple
    figures: tuple

    def moves(self):
        """Largest move of delay or transition from each order to the next, in percent."""
        return tuple(max(move_pct(low.delay, high.delay), move_pct(low.transition, high.transition))
                     for low, high in zip(self.figures, self.figures[1:]))


def choose_order(resistance, capacitance, load, rd, dt, edge):
    """The lowest order whose driving-point delay and transition move by less than ORDER_PCT at the next."""
    if resistance == 0:
        lumped = reduce(resistance, capacitance, load, 1)
        return Choice(1, (lumped,), (driving_point(lumped, rd, dt, edge),))
    loads, figures = [], []
    for order in range(1, MAX_ORDER + 2):
        loads.append(reduce(resistance, capacitance, load, order))
        figures.append(driving_point(loads[-1], rd, dt, edge))
        if order > 1:
            low, high = figures[-2], figures[-1]
            if move_pct(low.delay, high.delay) < ORDER_PCT and move_pct(low.transition, high.transition) < ORDER_PCT:
                return Choice(order - 1, tuple(loads), tuple(figures))
    moves = Choice(MAX_ORDER, tuple(loads), tuple(figures)).moves()
    raise ReduceError(f"order {MAX_ORDER + 1} still moves the driving point by {moves[-1]:.3g}% from order "
                      f"{MAX_ORDER}, and no order above {MAX_ORDER} is built")
