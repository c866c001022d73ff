import math
from dataclasses import dataclass
from typing import Protocol

import numpy as np

from .reduce import Figures

# ps, fF, kohm, V and mA throughout, so that fF V / ps and V / kohm are both mA
NEWTON_LIMIT = 20
STEP_LIMIT = 1_000_000

# a step has converged when every node's charge balance is within this share of the network's charge scale
CHARGE_TOLERANCE = 1e-13


class WaveformError(Exception):
    pass


def _number(name, value, least="positive"):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WaveformError(f"{name} {value!r} is not a finite number")
    if least == "positive" and value <= 0:
        raise WaveformError(f"{name} {value!r} is not positive")
    if least == "zero" and value < 0:
        raise WaveformError(f"{name} {value!r} is not zero or more")
    return float(value)


# receiver

@dataclass(frozen=True)
class Receiver:
    """Liberty's two-piece receiver at the far end: c1 before the far end crosses the threshold, c2 after."""

    c1: float
    c2: float
    threshold: float
    rising: bool

    def __post_init__(self):
        _number("receiver C1", self.c1)
        _number("receiver C2", self.c2)
        _number("receiver threshold", self.threshold, least=None)
        if not isinstance(self.rising, bool):
            raise WaveformError(f"receiver sense {self.rising!r} is neither rising (True) nor falling (False)")

    def charge(self, voltage, side=0):
        """Charge and capacitance at a far-end voltage. At the threshold itself the side (+1 above, -1 below)
        picks the capacitance, and with no side the one above is taken."""
        excess = voltage - self.threshold
        above = excess > 0 or (excess == 0 and side >= 0)
        if above == self.rising:
            return self.c1 * voltage + (self.c2 - self.c1) * excess, self.c2
        return self.c1 * voltage, self.c1


# sources

class Source(Protocol):
    """A driver at the near node. The network rests at `rest` volts until `start` ps."""

    rest: float
    start: float

    def current(self, time, voltage):
        """Current into the near node in mA and its derivative against the near voltage in mA/V."""


@dataclass(frozen=True)
class RampSource:
    """A saturated ramp from v_start to v_end over dt from t0, behind rd. A dt of zero is a step."""

    v_start: float
    v_end: float
    t0: float
    dt: float
    rd: float

    def __post_init__(self):
        _number("ramp start voltage", self.v_start, least=None)
        _number("ramp end voltage", self.v_end, least=None)
        _number("ramp start time", self.t0, least="zero")
        _number("ramp duration", self.dt, least="zero")
        _number("driver resistance", self.rd)
        if self.v_start == self.v_end:
            raise WaveformError(f"a ramp from {self.v_start:g} V to {self.v_end:g} V has no swing")

    @property
    def rest(self):
        return float(self.v_start)

    @property
    def start(self):
        return float(self.t0)

    @property
    def rising(self):
        return self.v_end > self.v_start

    def level(self, share):
        return self.v_start + share * (self.v_end - self.v_start)

    def voltage(self, time):
        if time < self.t0:
            return float(self.v_start)
        if self.dt == 0 or time >= self.t0 + self.dt:
            return float(self.v_end)
        return self.level((time - self.t0) / self.dt)

    def current(self, time, voltage):
        return (self.voltage(time) - voltage) / self.rd, -1 / self.rd


# solve

@dataclass(frozen=True)
class Waveforms:
    times: np.ndarray
    near: np.ndarray
    far: np.ndarray
    iterations: int


def _chain(load):
    capacitances, resistances = tuple(load.capacitances), tuple(load.resistances)
    if not capacitances or len(capacitances) != len(resistances) + 1:
        raise WaveformError(f"a load of {len(capacitances)} capacitors and {len(resistances)} resistors "
                            f"is not a chain")
    for name, value in load.elements():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or \
                value <= 0:
            raise WaveformError(f"load element {name} = {value!r} is not a positive finite number")
    return [float(value) for value in capacitances], [1 / float(value) for value in resistances]


def _tridiagonal(lower, diagonal, upper, right):
    """Thomas elimination, no pivoting, which the chain's diagonally dominant matrix does not need."""
    size = len(diagonal)
    diagonal = list(diagonal)
    right = list(right)
    for row in range(1, size):
        factor = lower[row - 1] / diagonal[row - 1]
        diagonal[row] -= factor * upper[row - 1]
        right[row] -= factor * right[row - 1]
    solution = [0.0] * size
    solution[-1] = right[-1] / diagonal[-1]
    for row in range(size - 2, -1, -1):
        solution[row] = (right[row] - upper[row] * solution[row + 1]) / diagonal[row]
    return solution


def solve(load, receiver, source, stop, step):
    """Near and far voltages of a chain ended by the receiver and driven at its near node, from time 0 to
    stop in fixed steps: second-order Gear with a backward Euler first step, Newton on the charge balance."""
    capacitances, conductances = _chain(load)
    if not isinstance(receiver, Receiver):
        raise WaveformError(f"receiver {receiver!r} is not a two-piece Receiver")
    if not callable(getattr(source, "current", None)):
        raise WaveformError(f"source {source!r} has no current method")
    step = _number("time step", step)
    stop = _number("stop time", stop)
    start = _number("source start time", getattr(source, "start", None), least="zero")
    rest = _number("source rest voltage", getattr(source, "rest", None), least=None)
    if stop <= start:
        raise WaveformError(f"stop time {stop:g} ps is not after the source's start at {start:g} ps")
    count = math.ceil(stop / step - 1e-9)
    if count > STEP_LIMIT:
        raise WaveformError(f"{count} steps of {step:g} ps to {stop:g} ps pass STEP_LIMIT = {STEP_LIMIT}")

    size = len(capacitances)
    far = size - 1
    scale = CHARGE_TOLERANCE * (math.fsum(capacitances) + max(receiver.c1, receiver.c2))

    # the chain's conductance matrix, which never changes
    diagonal = [0.0] * size
    for index, g in enumerate(conductances):
        diagonal[index] += g
        diagonal[index + 1] += g
    coupling = [-g for g in conductances]

    def charges(voltages, side):
        values = [c * v for c, v in zip(capacitances, voltages)]
        slopes = list(capacitances)
        charge, slope = receiver.charge(voltages[far], side)
        values[far] += charge
        slopes[far] += slope
        return values, slopes

    # at rest
    voltages = [rest] * size
    history = [charges(voltages, 0)[0]]
    times = [0.0]
    near, far_end = [rest], [rest]
    previous = None
    most = 0

    for index in range(1, count + 1):
        time = index * step

        # gear 2 from the second step on: q(n+1) - 4/3 q(n) + 1/3 q(n-1) = 2/3 h f(n+1)
        if previous is None:
            weight = step
            base = history[-1]
            guess = list(voltages)
        else:
            weight = 2 * step / 3
            base = [(4 * now - before) / 3 for now, before in zip(history[-1], history[-2])]
            guess = [2 * now - before for now, before in zip(voltages, previous)]

        side = 0
        iterations = 0
        while True:
            values, slopes = charges(guess, side)
            current, slope = source.current(time, guess[0])
            if not (math.isfinite(current) and math.isfinite(slope)):
                raise WaveformError(f"source current {current!r} mA or its slope {slope!r} at {time:g} ps "
                                    f"is not finite")

            # charge balance, q - base - weight (source - G v)
            residual = []
            for node in range(size):
                flow = -diagonal[node] * guess[node]
                if node > 0:
                    flow -= coupling[node - 1] * guess[node - 1]
                if node < far:
                    flow -= coupling[node] * guess[node + 1]
                if node == 0:
                    flow += current
                residual.append(values[node] - base[node] - weight * flow)
            limit = scale * max(1.0, max(abs(v) for v in guess))
            if max(abs(r) for r in residual) <= limit:
                break

            iterations += 1
            if iterations > NEWTON_LIMIT:
                raise WaveformError(f"Newton does not settle the step to {time:g} ps within "
                                    f"NEWTON_LIMIT = {NEWTON_LIMIT} iterations")
            matrix = [s + weight * d for s, d in zip(slopes, diagonal)]
            matrix[0] -= weight * slope
            off = [weight * c for c in coupling]
            change = _tridiagonal(off, matrix, off, [-r for r in residual])

            # a change that takes the far end across the threshold stops on it, and the next change starts from
            # the capacitance of the side it was heading for, which damps an overshoot made with the wrong one
            old = guess[far] - receiver.threshold
            new = old + change[far]
            if old * new < 0:
                share = -old / change[far]
                guess = [v + share * c for v, c in zip(guess, change)]
                guess[far] = receiver.threshold
                side = 1 if change[far] > 0 else -1
            else:
                guess = [v + c for v, c in zip(guess, change)]
                side = 0

        most = max(most, iterations)
        previous, voltages = voltages, guess
        history = [history[-1], charges(voltages, side)[0]]
        times.append(time)
        near.append(voltages[0])
        far_end.append(voltages[far])

    return Waveforms(np.array(times), np.array(near), np.array(far_end), most)


# figures

def crossing(times, values, level, rising):
    """First time the waveform passes the level in the given sense, linear between samples."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 2:
        raise WaveformError(f"a waveform of {len(times)} times and {len(values)} values has no crossings")
    sign = 1.0 if rising else -1.0
    shifted = sign * (values - level)
    passes = np.flatnonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))
    if not len(passes):
        sense = "rise" if rising else "fall"
        raise WaveformError(f"the waveform does not {sense} through {level:g} V by {times[-1]:g} ps")
    index = passes[0]
    before, after = shifted[index], shifted[index + 1]
    return float(times[index] + (times[index + 1] - times[index]) * -before / (after - before))


def figures(times, values, ramp, edge):
    """Delay from the ramp's delay threshold to the node's, and the node's transition from the first to the last
    slew threshold divided by the derate, with thresholds as shares of the ramp's swing."""
    rising = ramp.rising
    reference = ramp.t0 + edge.delay * ramp.dt
    delay = crossing(times, values, ramp.level(edge.delay), rising) - reference
    first = crossing(times, values, ramp.level(edge.first), rising)
    last = crossing(times, values, ramp.level(edge.last), rising)
    return Figures(delay, (last - first) / edge.derate)
