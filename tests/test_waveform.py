import math
import re

import numpy as np
import pytest

from brwire import reduce, sim, testbench, waveform
from brwire.reduce import Edge, Load
from brwire.waveform import RampSource, Receiver, WaveformError

EDGE = Edge(0.5, 0.2, 0.8, 1.0)
VDD = 1.8

# crossings of the constant-current case, which is exact but for rounding
HAND = 1e-9


class Constant:
    """A constant current into the near node from time 0."""

    start = 0.0

    def __init__(self, current, rest):
        self.amps = current
        self.rest = rest

    def current(self, time, voltage):
        return self.amps, 0.0


def ramp(rising, t0=20.0, dt=100.0, rd=1.0):
    return RampSource(0.0 if rising else VDD, VDD if rising else 0.0, t0, dt, rd)


# the receiver, written out

@pytest.mark.parametrize("rising", [True, False])
def test_constant_current_charges_c1_then_c2(rising):
    # one node of 1 fF with C1 = 4 fF and C2 = 5 fF at 0.9 V, fed 0.01 mA:
    #   to the threshold (1 + 4) 0.9 / 0.01 = 450 ps, then (1 + 5) 0.9 / 0.01 = 540 ps more, 990 ps in all
    # and a falling far end moves from 1.8 V to 0.9 V and on to 0 V in the same times
    node, c1, c2, threshold, amps = 1.0, 4.0, 5.0, 0.9, 0.01
    rest, end = (0.0, VDD) if rising else (VDD, 0.0)
    source = Constant(amps if rising else -amps, rest)
    result = waveform.solve(Load((node,), ()), Receiver(c1, c2, threshold, rising), source, 1200.0, 1.0)
    assert np.array_equal(result.near, result.far)

    at_threshold = waveform.crossing(result.times, result.far, threshold, rising)
    at_end = waveform.crossing(result.times, result.far, end, rising)
    first = (node + c1) * abs(threshold - rest) / amps
    whole = first + (node + c2) * abs(end - threshold) / amps
    assert first == pytest.approx(450.0, rel=1e-15)
    assert whole == pytest.approx(990.0, rel=1e-15)
    assert at_threshold == pytest.approx(first, rel=HAND)
    assert at_end == pytest.approx(whole, rel=HAND)

    # C2 first would reach the threshold at (1 + 5) 0.9 / 0.01 = 540 ps
    swapped = (node + c2) * abs(threshold - rest) / amps
    assert abs(swapped / at_threshold - 1) > HAND


def test_newton_crosses_the_threshold_in_two_iterations():
    # a step to 1.8 V behind 1 kohm into 1 fF and the receiver, one backward Euler step of 10 ps from 0 V:
    #   (1 + 5) v - (5 - 4) 0.9 = 10 (1.8 - v) / 1, so v = (18 + 0.9) / (6 + 10) = 1.18125 V, past the threshold
    # Newton leaves rest with C1, is held at the threshold, and then lands on the root with C2
    source = RampSource(0.0, VDD, 0.0, 0.0, 1.0)
    result = waveform.solve(Load((1.0,), ()), Receiver(4.0, 5.0, 0.9, True), source, 10.0, 10.0)
    assert result.far[1] == pytest.approx(18.9 / 16, rel=1e-12)
    assert result.iterations == 2


# the linear case against the modal solution

@pytest.mark.parametrize("rising", [True, False])
def test_equal_receiver_capacitances_match_the_linear_ladder(rising):
    # a two-section chain ended by 6 fF either side of the threshold is the ladder with 36 fF at its far end
    chain = Load((20.0, 40.0, 30.0), (0.5, 0.8))
    ladder = Load((20.0, 40.0, 36.0), (0.5, 0.8))
    source = ramp(rising, t0=0.0, dt=80.0)
    result = waveform.solve(chain, Receiver(6.0, 6.0, 0.9, rising), source, 1000.0, 0.2)

    share = reduce.response(ladder, 1.0, 80.0, result.times)
    expected = source.level(share)
    assert np.max(np.abs(result.near - expected)) < 3e-5 * VDD

    figures = waveform.figures(result.times, result.near, source, EDGE)
    linear = reduce.driving_point(ladder, 1.0, 80.0, EDGE)
    assert figures.delay == pytest.approx(linear.delay, rel=2e-5)
    assert figures.transition == pytest.approx(linear.transition, rel=2e-5)


# a second simulation in ngspice

# 1.5 kohm and 300 fF in 16 pi sections, behind 1 kohm and a 100 ps ramp from 20 ps
LINE = Load(*reduce.uniform_ladder(1.5, 300.0, 0.0, 16))
STEP, STOP = 1.0, 1500.0
NAMES = ("near_delay", "near_transition", "far_delay", "far_transition")


def two_piece_sweep(load, receiver, source):
    lines = []
    for index, capacitance in enumerate(load.capacitances, 1):
        lines.append(f"c{index} n{index} 0 {capacitance!r}f")
        if index <= load.order:
            lines.append(f"r{index} n{index} n{index + 1} {load.resistances[index - 1]!r}k")
    values = {
        "options": testbench.OPTIONS,
        "v_start": repr(source.v_start), "v_end": repr(source.v_end),
        "t0": repr(source.t0), "t1": repr(source.t0 + source.dt), "rd": repr(source.rd),
        "chain": "\n".join(lines), "far": f"n{len(load.capacitances)}",
        "c1": repr(receiver.c1), "extra": repr(receiver.c2 - receiver.c1),
        "limit": "min" if receiver.rising else "max", "threshold": repr(receiver.threshold),
        "step": repr(STEP), "stop": repr(STOP),
        "delay_level": repr(source.level(EDGE.delay)), "first_level": repr(source.level(EDGE.first)),
        "last_level": repr(source.level(EDGE.last)), "sense": "rise" if source.rising else "fall",
    }
    deck = sim.render(testbench.DECKS / "two_piece.sp", values)
    label = f"two-piece receiver {receiver.c1:g}/{receiver.c2:g} fF {'rise' if source.rising else 'fall'}"
    return sim.Sweep(label, deck, {}, {"p0": list(NAMES)})


def predicted(load, receiver, source):
    result = waveform.solve(load, receiver, source, STOP, STEP)
    near = waveform.figures(result.times, result.near, source, EDGE)
    far = waveform.figures(result.times, result.far, source, EDGE)
    return near.delay, near.transition, far.delay, far.transition


def miss(figures, simulated):
    return max(abs(got / want - 1) for got, want in zip(figures, simulated))


# a 4 and 5 fF receiver moves the figures by under 0.5% when its sense is swapped, so the sense is checked on a
# larger receiver, 4 fF apart, in both orders
@pytest.mark.parametrize("c1, c2, wrongs", [
    (4.0, 5.0, ("C2 doubled", "rd doubled")),
    (10.0, 14.0, ("sense swapped",)),
    (14.0, 10.0, ("sense swapped",)),
])
def test_two_piece_receiver_agrees_with_ngspice(tmp_path, c1, c2, wrongs):
    cases = [(Receiver(c1, c2, 0.9, rising), ramp(rising)) for rising in (True, False)]
    sweeps = [two_piece_sweep(LINE, receiver, source) for receiver, source in cases]
    results = sim.run_sweeps(sweeps, jobs=2, cache_dir=None, run_root=tmp_path / "run")

    for (receiver, source), result in zip(cases, results):
        simulated = [result.values[name] / 1e-12 for name in NAMES]
        assert miss(predicted(LINE, receiver, source), simulated) < 0.01, receiver

        # each of these errors moves some figure by more than 1% from the simulation
        for name in wrongs:
            if name == "C2 doubled":
                case = (LINE, Receiver(receiver.c1, 2 * receiver.c2, receiver.threshold, receiver.rising), source)
            elif name == "rd doubled":
                case = (LINE, receiver, RampSource(source.v_start, source.v_end, source.t0, source.dt, 2 * source.rd))
            else:
                case = (LINE, Receiver(receiver.c1, receiver.c2, receiver.threshold, not receiver.rising), source)
            assert miss(predicted(*case), simulated) > 0.01, (name, receiver)


# crossings and figures

def test_crossing_is_linear_between_samples():
    times = [0.0, 10.0, 20.0, 30.0]
    rising = [0.0, 1.0, 3.0, 4.0]
    # 2 V halfway from 1 V at 10 ps to 3 V at 20 ps, and 3.5 V in the last interval
    assert waveform.crossing(times, rising, 2.0, True) == pytest.approx(15.0, rel=1e-15)
    assert waveform.crossing(times, rising, 3.5, True) == pytest.approx(25.0, rel=1e-15)
    assert waveform.crossing(times, rising, 0.25, True) == pytest.approx(2.5, rel=1e-15)
    falling = [4.0, 3.0, 1.0, 0.0]
    assert waveform.crossing(times, falling, 2.0, False) == pytest.approx(15.0, rel=1e-15)
    assert waveform.crossing(times, falling, 0.5, False) == pytest.approx(25.0, rel=1e-15)


def test_crossing_takes_the_first_pass_in_its_sense():
    times = [0.0, 10.0, 20.0, 30.0, 40.0]
    values = [2.0, 0.0, 2.0, 0.0, 2.0]
    assert waveform.crossing(times, values, 1.0, True) == pytest.approx(15.0, rel=1e-15)
    assert waveform.crossing(times, values, 1.0, False) == pytest.approx(5.0, rel=1e-15)
    # a sample on the level is the crossing
    assert waveform.crossing(times, [0.0, 1.0, 2.0, 3.0, 4.0], 1.0, True) == 10.0


@pytest.mark.parametrize("values, level, rising, message", [
    ([0.0, 1.0, 1.7], 1.71, True, "does not rise through 1.71 V by 20 ps"),
    ([1.8, 1.0, 0.1], 0.09, False, "does not fall through 0.09 V by 20 ps"),
    ([0.0, 1.0, 1.8], 0.9, False, "does not fall through 0.9 V by 20 ps"),
    ([1.0, 1.2, 1.8], 0.9, True, "does not rise through 0.9 V by 20 ps"),
])
def test_crossing_never_reached_is_refused(values, level, rising, message):
    with pytest.raises(WaveformError, match=re.escape(message)):
        waveform.crossing([0.0, 10.0, 20.0], values, level, rising)


def test_crossing_of_a_garbled_waveform_is_refused():
    with pytest.raises(WaveformError, match="a waveform of 3 times and 2 values has no crossings"):
        waveform.crossing([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, True)
    with pytest.raises(WaveformError, match="a waveform of 1 times and 1 values has no crossings"):
        waveform.crossing([0.0], [0.0], 0.5, True)


@pytest.mark.parametrize("rising", [True, False])
def test_figures_of_a_straight_edge(rising):
    # the node moves the whole 1.8 V from 100 to 300 ps: 50% at 200 ps against the ramp's 20 + 50 = 70 ps,
    # and 20% to 80% from 140 to 260 ps, over a derate of 0.6 is 200 ps
    times = np.linspace(0.0, 400.0, 401)
    share = np.clip((times - 100.0) / 200.0, 0.0, 1.0)
    source = ramp(rising)
    figures = waveform.figures(times, source.level(share), source, Edge(0.5, 0.2, 0.8, 0.6))
    assert figures.delay == pytest.approx(130.0, rel=1e-12)
    assert figures.transition == pytest.approx(200.0, rel=1e-12)


# limits

def test_step_count_just_past_its_limit(monkeypatch):
    monkeypatch.setattr(waveform, "STEP_LIMIT", 100)
    source = ramp(True, t0=0.0, dt=10.0)
    result = waveform.solve(Load((10.0,), ()), Receiver(4.0, 5.0, 0.9, True), source, 100.0, 1.0)
    assert len(result.times) == 101
    with pytest.raises(WaveformError, match="101 steps of 1 ps to 101 ps pass STEP_LIMIT = 100"):
        waveform.solve(Load((10.0,), ()), Receiver(4.0, 5.0, 0.9, True), source, 101.0, 1.0)


def test_newton_count_just_past_its_limit(monkeypatch):
    # the step across the threshold takes two iterations, as worked out above
    source = RampSource(0.0, VDD, 0.0, 0.0, 1.0)
    monkeypatch.setattr(waveform, "NEWTON_LIMIT", 2)
    assert waveform.solve(Load((1.0,), ()), Receiver(4.0, 5.0, 0.9, True), source, 10.0, 10.0).iterations == 2
    monkeypatch.setattr(waveform, "NEWTON_LIMIT", 1)
    with pytest.raises(WaveformError, match="Newton does not settle the step to 10 ps within NEWTON_LIMIT = 1 "
                                            "iterations"):
        waveform.solve(Load((1.0,), ()), Receiver(4.0, 5.0, 0.9, True), source, 10.0, 10.0)


# garbled inputs

@pytest.mark.parametrize("arguments, message", [
    ((0.0, 5.0, 0.9, True), "receiver C1 0.0 is not positive"),
    ((4.0, -5.0, 0.9, True), "receiver C2 -5.0 is not positive"),
    ((math.nan, 5.0, 0.9, True), "receiver C1 nan is not a finite number"),
    ((4.0, "5", 0.9, True), "receiver C2 '5' is not a finite number"),
    ((4.0, 5.0, math.inf, True), "receiver threshold inf is not a finite number"),
    ((4.0, 5.0, 0.9, "rise"), "receiver sense 'rise' is neither rising (True) nor falling (False)"),
])
def test_garbled_receiver_is_refused(arguments, message):
    with pytest.raises(WaveformError, match=re.escape(message)):
        Receiver(*arguments)


@pytest.mark.parametrize("arguments, message", [
    ((0.0, VDD, 0.0, 10.0, 0.0), "driver resistance 0.0 is not positive"),
    ((0.0, VDD, 0.0, 10.0, -1.0), "driver resistance -1.0 is not positive"),
    ((0.0, VDD, 0.0, -10.0, 1.0), "ramp duration -10.0 is not zero or more"),
    ((0.0, VDD, -5.0, 10.0, 1.0), "ramp start time -5.0 is not zero or more"),
    ((0.0, math.nan, 0.0, 10.0, 1.0), "ramp end voltage nan is not a finite number"),
    ((None, VDD, 0.0, 10.0, 1.0), "ramp start voltage None is not a finite number"),
    ((VDD, VDD, 0.0, 10.0, 1.0), "a ramp from 1.8 V to 1.8 V has no swing"),
])
def test_garbled_ramp_is_refused(arguments, message):
    with pytest.raises(WaveformError, match=re.escape(message)):
        RampSource(*arguments)


RECEIVER = Receiver(4.0, 5.0, 0.9, True)


@pytest.mark.parametrize("load, receiver, stop, step, message", [
    (Load((10.0, 20.0), (0.0,)), RECEIVER, 100.0, 1.0, "load element R1 = 0.0 is not a positive finite number"),
    (Load((10.0, -1.0), (1.0,)), RECEIVER, 100.0, 1.0, "load element C2 = -1.0 is not a positive finite number"),
    (Load((math.nan,), ()), RECEIVER, 100.0, 1.0, "load element C1 = nan is not a positive finite number"),
    (Load((10.0,), (1.0,)), RECEIVER, 100.0, 1.0, "a load of 1 capacitors and 1 resistors is not a chain"),
    (Load((), ()), RECEIVER, 100.0, 1.0, "a load of 0 capacitors and 0 resistors is not a chain"),
    (Load((10.0,), ()), 4.0, 100.0, 1.0, "receiver 4.0 is not a two-piece Receiver"),
    (Load((10.0,), ()), RECEIVER, 100.0, 0.0, "time step 0.0 is not positive"),
    (Load((10.0,), ()), RECEIVER, 100.0, -1.0, "time step -1.0 is not positive"),
    (Load((10.0,), ()), RECEIVER, 100.0, math.nan, "time step nan is not a finite number"),
    (Load((10.0,), ()), RECEIVER, 20.0, 1.0, "stop time 20 ps is not after the source's start at 20 ps"),
    (Load((10.0,), ()), RECEIVER, 5.0, 1.0, "stop time 5 ps is not after the source's start at 20 ps"),
    (Load((10.0,), ()), RECEIVER, math.inf, 1.0, "stop time inf is not a finite number"),
])
def test_garbled_solve_is_refused(load, receiver, stop, step, message):
    with pytest.raises(WaveformError, match=re.escape(message)):
        waveform.solve(load, receiver, ramp(True), stop, step)


def test_source_that_is_not_one_is_refused():
    with pytest.raises(WaveformError, match="source 0.01 has no current method"):
        waveform.solve(Load((10.0,), ()), RECEIVER, 0.01, 100.0, 1.0)

    class Unplaced(Constant):
        start = None

    with pytest.raises(WaveformError, match="source start time None is not a finite number"):
        waveform.solve(Load((10.0,), ()), RECEIVER, Unplaced(0.01, 0.0), 100.0, 1.0)


def test_source_giving_no_finite_current_is_refused():
    class Broken(Constant):
        def current(self, time, voltage):
            return (math.nan, 0.0) if time > 5.0 else (0.01, 0.0)

    with pytest.raises(WaveformError, match=r"source current nan mA or its slope 0\.0 at 6 ps is not finite"):
        waveform.solve(Load((10.0,), ()), RECEIVER, Broken(0.01, 0.0), 100.0, 1.0)
