import math
import re
from fractions import Fraction
from pathlib import Path

import pytest

from brwire import reduce, sim
from brwire.reduce import MAX_ORDER, RULES, Choice, Edge, Figures, Line, Load, ReduceError, Rule

CASES = Path(__file__).parent / "cases" / "reduce"

EDGE = Edge(0.5, 0.2, 0.8, 1.0)

# a line of 2 kohm and 3 fF ended by 1 fF, with its first moments written out below
R, C, CL = 2.0, 3.0, 1.0


def hand_moments(resistance, capacitance, load):
    """y1 to y3 of a loaded line, from the ABCD expansion worked out in test_moments_of_a_loaded_line."""
    y1 = capacitance + load
    y2 = -resistance * (capacitance ** 2 / 3 + capacitance * load + load ** 2)
    y3 = resistance ** 2 * (2 * capacitance ** 3 / 15 + 2 * capacitance ** 2 * load / 3
                            + 4 * capacitance * load ** 2 / 3 + load ** 3)
    return y1, y2, y3


def exact_ladder_moments(capacitances, resistances, count):
    """y1 to y(count) of a ladder on fractions: Y = sC at the far end, then Y <- Y / (1 + R Y) + sC."""
    admittance = [Fraction(0)] * (count + 1)
    admittance[1] = capacitances[-1]
    for capacitance, resistance in zip(reversed(capacitances[:-1]), reversed(resistances)):
        series = [Fraction(1)] + [resistance * value for value in admittance[1:]]
        quotient = []
        for k in range(count + 1):
            quotient.append(admittance[k] - sum(quotient[j] * series[k - j] for j in range(k)))
        quotient[1] += capacitance
        admittance = quotient
    return admittance[1:]


# moments

def test_moments_of_an_open_line():
    # Y = theta tanh(theta) / R with theta^2 = sRC, and x tanh x = x^2 - x^4/3 + 2 x^6/15 - ...
    got = reduce.moments(R, C, 0.0, 3)
    assert got == pytest.approx((C, -R * C ** 2 / 3, 2 * R ** 2 * C ** 3 / 15), rel=1e-14)
    assert got == pytest.approx((3.0, -6.0, 14.4), rel=1e-14)


def test_moments_of_a_loaded_line():
    # Y = (theta sinh(theta) / R + s CL cosh(theta)) / (cosh(theta) + s R CL sinh(theta) / theta), u = sRC:
    #   numerator    n1 = C + CL, n2 = R C^2/6 + R C CL/2, n3 = R^2 C^3/120 + R^2 C^2 CL/24
    #   denominator  1 + d1 s + d2 s^2, d1 = R C/2 + R CL, d2 = R^2 C^2/24 + R^2 C CL/6
    #   y1 = n1 = C + CL
    #   y2 = n2 - d1 y1 = -R (C^2/3 + C CL + CL^2)
    #   y3 = n3 - d1 y2 - d2 y1 = R^2 (2 C^3/15 + 2 C^2 CL/3 + 4 C CL^2/3 + CL^3)
    # and for 2 kohm, 3 fF and 1 fF: 4, -2 (3 + 3 + 1) = -14, 4 (3.6 + 6 + 4 + 1) = 58.4
    got = reduce.moments(R, C, CL, 3)
    assert got == pytest.approx(hand_moments(R, C, CL), rel=1e-14)
    assert got == pytest.approx((4.0, -14.0, 58.4), rel=1e-14)


def test_moments_of_a_line_with_no_capacitance_are_those_of_one_rc():
    # sCL / (1 + sR CL) = sCL - s^2 R CL^2 + s^3 R^2 CL^3
    assert reduce.moments(R, 0.0, CL, 3) == pytest.approx((1.0, -2.0, 4.0), rel=1e-14)


@pytest.mark.parametrize("load", [0.0, CL, 40.0])
def test_moments_agree_with_a_fine_ladder(load):
    # the pi-section ladder's moments converge as 1/N^2, so 1024 sections come within 1e-5 by y9
    target = reduce.moments(R, C, load, 9)
    found = reduce.ladder_moments(*reduce.uniform_ladder(R, C, load, 1024), 9)
    for want, got in zip(target, found):
        assert got == pytest.approx(want, rel=1e-5)


def test_coarse_ladder_misses_the_moments():
    # 16 sections are off by some 0.4% at y9, so the comparison above can fail
    target = reduce.moments(R, C, CL, 9)
    found = reduce.ladder_moments(*reduce.uniform_ladder(R, C, CL, 16), 9)
    assert abs(found[-1] / target[-1] - 1) > 1e-5


def test_uniform_ladder_splits_the_line():
    # R/N per section, C/(2N) at the near end, C/N between, C/(2N) + CL at the far end
    capacitances, resistances = reduce.uniform_ladder(R, C, CL, 3)
    assert capacitances == pytest.approx((0.5, 1.0, 1.0, 1.5), rel=1e-15)
    assert resistances == pytest.approx((2 / 3,) * 3, rel=1e-15)


def test_ladder_moments_of_one_rc_section():
    # C1 = 1, R1 = 2, C2 = 3: y = s + 3s / (1 + 6s) = 4s - 18 s^2 + 108 s^3
    assert reduce.ladder_moments((1.0, 3.0), (2.0,), 3) == pytest.approx((4.0, -18.0, 108.0), rel=1e-15)


# reduction

def test_pi_of_an_open_line():
    # C far = y2^2/y3 = (R^2 C^4/9) / (2 R^2 C^3/15) = 5C/6, R = -y3^2/y2^3 = 12R/25, C near = C - 5C/6 = C/6
    load = reduce.reduce(R, C, 0.0, 1)
    assert load.capacitances == pytest.approx((C / 6, 5 * C / 6), rel=1e-12)
    assert load.resistances == pytest.approx((12 * R / 25,), rel=1e-12)
    assert not load.lumped


def test_pi_of_a_loaded_line():
    y1, y2, y3 = hand_moments(R, C, CL)
    load = reduce.reduce(R, C, CL, 1)
    assert load.capacitances == pytest.approx((y1 - y2 ** 2 / y3, y2 ** 2 / y3), rel=1e-12)
    assert load.resistances == pytest.approx((-y3 ** 2 / y2 ** 3,), rel=1e-12)
    # 196/58.4 fF far and 3410.56/2744 kohm
    assert load.capacitances[1] == pytest.approx(196 / 58.4, rel=1e-12)
    assert load.resistances[0] == pytest.approx(3410.56 / 2744, rel=1e-12)


@pytest.mark.parametrize("resistance, capacitance, load", [(R, C, 0.0), (R, C, CL), (0.05, 400.0, 2.0),
                                                          (3.0, 1.0, 50.0)])
@pytest.mark.parametrize("order", range(1, MAX_ORDER + 2))
def test_every_order_is_positive_and_keeps_the_total(resistance, capacitance, load, order):
    built = reduce.reduce(resistance, capacitance, load, order)
    assert built.order == order
    assert len(built.capacitances) == order + 1
    assert all(value > 0 for _, value in built.elements())
    assert built.total == pytest.approx(capacitance + load, rel=1e-12)


@pytest.mark.parametrize("order", [1, 2, 3])
def test_ladder_moments_match_up_to_the_order_and_no_further(order):
    built = reduce.reduce(R, C, CL, order)
    target = reduce.moments(R, C, CL, 2 * order + 2)
    found = reduce.ladder_moments(built.capacitances, built.resistances, 2 * order + 2)
    for want, got in zip(target[:-1], found[:-1]):
        assert got == pytest.approx(want, rel=1e-12)
    # the first moment past the match is off by 1%, 7e-6 and 9e-10 at orders 1, 2 and 3
    assert abs(found[-1] / target[-1] - 1) > 1e-10


@pytest.mark.parametrize("order", range(1, MAX_ORDER + 2))
@pytest.mark.parametrize("ratio", [Fraction(0), Fraction(1, 3)])
def test_exact_ladder_matches_exactly_up_to_the_order(order, ratio):
    # the higher orders match y(2q+2) to the last bit of a float, so this is done on fractions
    capacitances, resistances = reduce._cauer(*reduce._pade(reduce._exact_moments(ratio, 2 * order + 1), order))
    target = reduce._exact_moments(ratio, 2 * order + 2)
    found = exact_ladder_moments(capacitances, resistances, 2 * order + 2)
    assert found[:-1] == target[:-1]
    assert found[-1] != target[-1]


def test_exact_moments_agree_with_the_float_ones():
    # the line scaled to one kohm and one fF ended by 1/3 fF
    exact = reduce._exact_moments(Fraction(1, 3), 9)
    assert [float(value) for value in exact] == pytest.approx(reduce.moments(1.0, 1.0, 1 / 3, 9), rel=1e-12)


@pytest.mark.parametrize("order", range(1, MAX_ORDER + 2))
def test_line_with_no_resistance_is_lumped(order):
    assert reduce.reduce(0.0, C, CL, order) == Load((C + CL,), (), lumped=True)


def test_line_with_resistance_and_no_capacitance_is_not_taken_as_lumped():
    # the driver sees 2 kohm before 1 fF, so a lumped 1 fF would drop y2 = -R CL^2
    with pytest.raises(ReduceError, match="2 kohm with no capacitance has no ladder"):
        reduce.reduce(R, 0.0, CL, 1)


def test_pi_tends_to_the_lumped_delay_as_the_line_resistance_shrinks():
    # behind 1 kohm, 110 fF lumped gives a step delay of 110 ln 2 ps; the pi's shortfall from resistive
    # shielding falls in proportion to the line resistance
    lumped = 110 * math.log(2)
    assert reduce.driving_point(reduce.reduce(0.0, 100.0, 10.0, 1), 1.0, 0.0, EDGE).delay == \
        pytest.approx(lumped, rel=1e-12)
    misses = [abs(reduce.driving_point(reduce.reduce(resistance, 100.0, 10.0, 1), 1.0, 0.0, EDGE).delay / lumped - 1)
              for resistance in (0.1, 0.01, 0.001, 0.0001)]
    for larger, smaller in zip(misses, misses[1:]):
        assert 8 < larger / smaller < 12
    assert misses[-1] < 1e-4


@pytest.mark.parametrize("elements, name", [
    (([Fraction(1, 6), Fraction(-1, 2)], [Fraction(12, 25)]), "C2 = -1.5"),
    (([Fraction(1, 6), Fraction(5, 6)], [Fraction(0)]), "R1 = 0"),
    (([Fraction(0), Fraction(1)], [Fraction(12, 25)]), "C1 = 0"),
])
def test_non_positive_element_is_named(monkeypatch, elements, name):
    monkeypatch.setattr(reduce, "_cauer", lambda numerator, denominator: elements)
    with pytest.raises(ReduceError, match=f"order 1 load of a line of 2 kohm and 3 fF ended by 0 fF has {name}, "
                                          "not positive"):
        reduce.reduce(R, C, 0.0, 1)


def test_moment_check_just_past_its_limit(monkeypatch):
    # the open line's pi scaled to one kohm and one fF; moving C1 moves y1 = C1 + C2 = 1 alone
    def pi(shift):
        return lambda numerator, denominator: ([Fraction(1, 6) + shift, Fraction(5, 6)], [Fraction(12, 25)])

    monkeypatch.setattr(reduce, "_cauer", pi(Fraction(5, 10 ** 7)))
    assert reduce.reduce(1.0, 1.0, 0.0, 1).capacitances[0] == pytest.approx(1 / 6 + 5e-7, rel=1e-12)
    monkeypatch.setattr(reduce, "_cauer", pi(Fraction(2, 10 ** 6)))
    with pytest.raises(ReduceError, match="misses y1 by 2e-06 of it"):
        reduce.reduce(1.0, 1.0, 0.0, 1)


@pytest.mark.parametrize("resistance, capacitance, load, message", [
    (-1.0, C, CL, "line resistance -1.0 is not a finite number of zero or more"),
    (R, -3.0, CL, "line capacitance -3.0 is not"),
    (R, C, -1.0, "far-end load -1.0 is not"),
    (math.nan, C, CL, "line resistance nan is not"),
    (R, math.inf, CL, "line capacitance inf is not"),
    (R, C, math.nan, "far-end load nan is not"),
    (True, C, CL, "line resistance True is not"),
    (R, False, CL, "line capacitance False is not"),
    (R, C, "1", "far-end load '1' is not"),
    ("2", C, CL, "line resistance '2' is not"),
    (None, C, CL, "line resistance None is not"),
    (R, 0.0, 0.0, "the line and its far-end load have no capacitance"),
])
def test_garbled_line_is_refused(resistance, capacitance, load, message):
    with pytest.raises(ReduceError, match=message):
        reduce.reduce(resistance, capacitance, load, 1)
    with pytest.raises(ReduceError, match=message):
        reduce.moments(resistance, capacitance, load, 3)


@pytest.mark.parametrize("order", [0, MAX_ORDER + 2, True, 1.5, "2", None, -1])
def test_bad_order_is_refused(order):
    with pytest.raises(ReduceError, match=f"order {order!r} is not a whole number from 1 to 7"):
        reduce.reduce(R, C, CL, order)


def test_load_lists_its_elements_in_ladder_order():
    load = Load((1.0, 2.0, 3.0), (4.0, 5.0))
    assert load.elements() == [("C1", 1.0), ("R1", 4.0), ("C2", 2.0), ("R2", 5.0), ("C3", 3.0)]
    assert load.order == 2
    assert load.total == 6.0


# the linear driver

def one_rc_ramp(tau, first_in_ramp):
    """Delay and 20/80 transition of one RC of time constant tau behind a ramp, in closed form.

    In the ramp (t <= dt) v = (t - tau (1 - exp(-t/tau))) / dt, after it v = 1 - (tau/dt)(exp(dt/tau) - 1) exp(-t/tau).
    The ramp is chosen so that 20% is reached in it at first_in_ramp tau, dt = 5 tau (first_in_ramp - 1 +
    exp(-first_in_ramp)), and 50% and 80% after it, at t = tau ln(tau (exp(dt/tau) - 1) / ((1 - p) dt)).
    """
    x = first_in_ramp
    dt = 5 * tau * (x - 1 + math.exp(-x))
    assert (dt - tau * (1 - math.exp(-dt / tau))) / dt < 0.5

    def after(share):
        return tau * math.log(tau * math.expm1(dt / tau) / ((1 - share) * dt))

    return dt, after(0.5) - dt / 2, after(0.8) - x * tau


def test_step_into_a_lumped_capacitor():
    # 2 kohm and 50 fF: 100 ln 2 and 100 ln 4 ps
    figures = reduce.driving_point(Load((50.0,), ()), 2.0, 0.0, EDGE)
    assert figures.delay == pytest.approx(100 * math.log(2), rel=1e-12)
    assert figures.transition == pytest.approx(100 * math.log(4), rel=1e-12)


def test_ramp_into_a_lumped_capacitor():
    # 20% at 0.9 tau in a ramp of 5 tau (exp(-0.9) - 0.1) = 153.28 ps for tau = 100 ps
    dt, delay, transition = one_rc_ramp(100.0, 0.9)
    assert dt == pytest.approx(153.2848, rel=1e-6)
    figures = reduce.driving_point(Load((50.0,), ()), 2.0, dt, EDGE)
    assert figures.delay == pytest.approx(delay, rel=1e-10)
    assert figures.transition == pytest.approx(transition, rel=1e-10)


def test_slow_ramp_keeps_a_step_transition_once_its_crossings_follow_the_ramp():
    # with 20% reached after a ramp of 0.3 tau, the tail is the step's exp(-t/tau), so 100 ln 4 ps
    figures = reduce.driving_point(Load((50.0,), ()), 2.0, 30.0, EDGE)
    assert figures.transition == pytest.approx(100 * math.log(4), rel=1e-12)


def test_derate_scales_the_transition_alone():
    derated = Edge(0.5, 0.2, 0.8, 0.75)
    dt, delay, transition = one_rc_ramp(100.0, 0.9)
    figures = reduce.driving_point(Load((50.0,), ()), 2.0, dt, derated)
    assert figures.delay == pytest.approx(delay, rel=1e-10)
    assert figures.transition == pytest.approx(transition / 0.75, rel=1e-10)


def test_fit_ramp_finds_the_closed_form_ramp():
    dt, _, transition = one_rc_ramp(100.0, 0.9)
    assert reduce.fit_ramp(50.0, 2.0, transition, EDGE) == pytest.approx(dt, rel=1e-8)
    assert reduce.fit_ramp(50.0, 2.0, transition / 0.75, Edge(0.5, 0.2, 0.8, 0.75)) == pytest.approx(dt, rel=1e-8)


@pytest.mark.parametrize("dt", [60.0, 150.0, 400.0, 2000.0])
def test_fit_ramp_round_trips(dt):
    transition = reduce.driving_point(Load((50.0,), ()), 2.0, dt, EDGE).transition
    assert reduce.fit_ramp(50.0, 2.0, transition, EDGE) == pytest.approx(dt, rel=1e-7)


def test_fit_ramp_refuses_a_transition_below_the_step():
    step = 100 * math.log(4)
    with pytest.raises(ReduceError, match=r"already gives a transition of 138\.629 ps, past the table's 138\.616 ps"):
        reduce.fit_ramp(50.0, 2.0, step * (1 - 1e-4), EDGE)
    fitted = reduce.fit_ramp(50.0, 2.0, step * (1 + 1e-4), EDGE)
    assert reduce.driving_point(Load((50.0,), ()), 2.0, fitted, EDGE).transition == \
        pytest.approx(step * (1 + 1e-4), rel=1e-9)


@pytest.mark.parametrize("rd, dt, message", [
    (0.0, 0.0, "driver resistance 0.0 is not positive"),
    (-2.0, 0.0, "driver resistance -2.0 is not positive"),
    (math.nan, 0.0, "driver resistance nan is not positive"),
    (True, 0.0, "driver resistance True is not positive"),
    ("2", 0.0, "driver resistance '2' is not positive"),
    (2.0, -1.0, "ramp duration -1.0 is not zero or more"),
    (2.0, math.inf, "ramp duration inf is not zero or more"),
    (2.0, None, "ramp duration None is not zero or more"),
])
def test_garbled_drive_is_refused(rd, dt, message):
    with pytest.raises(ReduceError, match=message):
        reduce.driving_point(Load((50.0,), ()), rd, dt, EDGE)


@pytest.mark.parametrize("total, rd, transition, message", [
    (50.0, 0.0, 200.0, "driver resistance 0.0 is not positive"),
    (0.0, 2.0, 200.0, "total capacitance 0.0 is not a positive number"),
    (-50.0, 2.0, 200.0, "total capacitance -50.0 is not a positive number"),
    (True, 2.0, 200.0, "total capacitance True is not a positive number"),
    (math.nan, 2.0, 200.0, "total capacitance nan is not a positive number"),
    (50.0, 2.0, math.nan, "table transition nan is not a positive number"),
    (50.0, 2.0, "200", "table transition '200' is not a positive number"),
])
def test_garbled_fit_is_refused(total, rd, transition, message):
    with pytest.raises(ReduceError, match=message):
        reduce.fit_ramp(total, rd, transition, EDGE)


# a second simulation of the linear driver

def ladder_sweep(load, rd, dt):
    values = {"ramp": repr(dt), "rd": repr(rd), "step": "0.1", "stop": "4000"}
    values.update((name.lower(), repr(value)) for name, value in load.elements())
    deck = sim.render(CASES / "ladder_ramp.sp", values)
    return sim.Sweep("reduce order 2 ladder", deck, {}, {"p0": ["dp_delay", "dp_transition"]})


def test_order_two_ladder_agrees_with_ngspice(tmp_path):
    # 1.5 kohm and 300 fF ended by 5 fF, behind 1 kohm and a 100 ps ramp
    load = reduce.reduce(1.5, 300.0, 5.0, 2)
    [result] = sim.run_sweeps([ladder_sweep(load, 1.0, 100.0)], jobs=1, cache_dir=None, run_root=tmp_path / "run")
    delay, transition = result.values["dp_delay"] / 1e-12, result.values["dp_transition"] / 1e-12
    figures = reduce.driving_point(load, 1.0, 100.0, EDGE)
    assert figures.delay == pytest.approx(delay, rel=2e-3)
    assert figures.transition == pytest.approx(transition, rel=2e-3)

    # each of these errors moves a figure by far more than 2% from the simulation
    capacitances, resistances = load.capacitances, load.resistances
    wrong = {
        "near and far capacitors swapped": (Load(capacitances[::-1], resistances), 1.0, 100.0),
        "ladder reversed": (Load(capacitances[::-1], resistances[::-1]), 1.0, 100.0),
        "resistors doubled": (Load(capacitances, tuple(2 * value for value in resistances)), 1.0, 100.0),
        "capacitors doubled": (Load(tuple(2 * value for value in capacitances), resistances), 1.0, 100.0),
        "driver doubled": (load, 2.0, 100.0),
        "ramp doubled": (load, 1.0, 200.0),
    }
    for name, (wrong_load, rd, dt) in wrong.items():
        figures = reduce.driving_point(wrong_load, rd, dt, EDGE)
        miss = max(abs(figures.delay / delay - 1), abs(figures.transition / transition - 1))
        assert miss > 0.02, name


# the order rule

LADDER = RULES["fitted"]
NEXT = RULES["next"]
BOTH = RULES["step_fitted"]


def designed(monkeypatch, orders, ladder, sources=("fitted",)):
    """Figures by order and source, and the converged ladder's by source, in place of the linear driver's.

    orders maps a source to a list of (delay, transition) from order 1 up, and ladder a source to its one pair.
    """
    durations = {source: float(index + 1) for index, source in enumerate(sources)}
    by_dt = {durations[source]: source for source in sources}

    def figures(self, order, dt):
        return Figures(*orders[by_dt[dt]][order - 1])

    def converged(self, dt):
        return 64, Figures(*ladder[by_dt[dt]])

    monkeypatch.setattr(Line, "figures", figures)
    monkeypatch.setattr(Line, "ladder", converged)
    return Line(R, C, CL, 1.0, EDGE), durations


def steady(delay, transition, count=MAX_ORDER + 1):
    return [(delay, transition)] * count


def first_off(first, then):
    return [first] + [then] * MAX_ORDER


# 0.1 of the bound: 0.5 ps on a 100 ps delay, where 5% governs, and 0.2 ps on a 10 ps delay, where 2 ps does;
# 0.99 of it keeps the pi and 1.01 takes order 2
@pytest.mark.parametrize("reference, allowed", [(100.0, 0.5), (10.0, 0.2)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("figure", [0, 1])
@pytest.mark.parametrize("factor, order", [(0.99, 1), (1.01, 2)])
def test_share_either_side_of_a_tenth_of_the_bound(monkeypatch, reference, allowed, sign, figure, factor, order):
    near = [reference, reference]
    near[figure] += sign * allowed * factor
    line, durations = designed(monkeypatch, {"fitted": first_off(tuple(near), (reference, reference))},
                               {"fitted": (reference, reference)})
    choice = reduce.choose(line, LADDER, durations)
    assert choice.order == order
    assert [round(item["fitted"], 9) for item in choice.judged] == [round(factor / 10, 9), 0.0][:order]


def test_neighbouring_orders_that_agree_do_not_stop_the_ladder_rule(monkeypatch):
    # Y1's case: orders 1 and 2 move by 0.3% between them and both miss the ladder by about 3% of 100 ps
    orders = [(97.0, 200.0), (97.3, 200.0), (100.0, 200.0)] + steady(100.0, 200.0, MAX_ORDER - 2)
    line, durations = designed(monkeypatch, {"fitted": orders}, {"fitted": (100.0, 200.0)})
    assert reduce.choose(line, LADDER, durations).order == 3
    assert reduce.choose(line, NEXT, durations).order == 1


@pytest.mark.parametrize("sources", [("step", "fitted"), ("fitted", "step")])
def test_every_source_of_the_rule_must_hold(monkeypatch, sources):
    # the fitted ramp holds at order 1 and the step only at order 3, in either order of the sources: 1 ps off a
    # 20 ps delay is 0.5 of 2 ps, and 3 ps off a 100 ps transition 0.6 of 5 ps
    orders = {"fitted": steady(100.0, 200.0),
              "step": [(21.0, 100.0), (20.0, 103.0), (20.0, 100.0)] + steady(20.0, 100.0, MAX_ORDER - 2)}
    ladder = {"fitted": (100.0, 200.0), "step": (20.0, 100.0)}
    line, durations = designed(monkeypatch, orders, ladder, sources)
    rule = Rule("both", sources, "ladder", 0.1)
    choice = reduce.choose(line, rule, durations)
    assert choice.order == 3
    assert list(choice.judged[0]) == list(sources)
    assert choice.judged[0] == {sources[0]: pytest.approx(0.5 if sources[0] == "step" else 0.0),
                                sources[1]: pytest.approx(0.5 if sources[1] == "step" else 0.0)}
    assert choice.judged[1]["step"] == pytest.approx(0.6, rel=1e-9)
    assert choice.worst(2) == ("step", pytest.approx(0.6, rel=1e-9))


@pytest.mark.parametrize("judged, expected", [
    ({"step": 0.3, "fitted": 0.2}, ("step", 0.3)),
    ({"fitted": 0.2, "step": 0.3}, ("step", 0.3)),
    ({"fitted": 0.3, "step": 0.3}, ("fitted", 0.3)),
])
def test_worst_source_is_the_larger_in_either_order_and_the_first_of_equals(judged, expected):
    assert Choice("both", 1, (judged,)).worst(1) == expected


def test_ladder_rule_still_missing_at_order_6_is_refused(monkeypatch):
    # every order misses the ladder by 2% of 100 ps, 0.4 of the bound
    line, durations = designed(monkeypatch, {"fitted": steady(98.0, 200.0)}, {"fitted": (100.0, 200.0)})
    with pytest.raises(ReduceError, match=r"rule fitted: order 6 still misses the converged ladder by 0\.4 of the "
                                          r"bound with the fitted source, and no order above 6 is built"):
        reduce.choose(line, LADDER, durations)


def test_ladder_rule_holding_first_at_order_6_takes_it(monkeypatch):
    orders = steady(98.0, 200.0, MAX_ORDER - 1) + [(99.6, 200.0), (100.0, 200.0)]
    line, durations = designed(monkeypatch, {"fitted": orders}, {"fitted": (100.0, 200.0)})
    choice = reduce.choose(line, LADDER, durations)
    assert choice.order == 6
    assert len(choice.judged) == 6


def moved(value, pct):
    return value * (1 + pct / 100)


@pytest.mark.parametrize("pct, order", [(0.499, 1), (0.501, 2), (-0.499, 1), (-0.501, 2)])
@pytest.mark.parametrize("figure", [0, 1])
def test_next_order_rule_keeps_its_half_percent(monkeypatch, pct, order, figure):
    moving = [moved(100.0, pct), 100.0]
    moving[figure], moving[1 - figure] = moved(100.0, pct), 100.0
    orders = [(100.0, 100.0)] + [tuple(moving)] * MAX_ORDER
    line, durations = designed(monkeypatch, {"fitted": orders}, {"fitted": (0.0, 0.0)})
    assert reduce.choose(line, NEXT, durations).order == order


def test_next_order_rule_still_moving_at_7_is_refused(monkeypatch):
    # every order moves both figures 1% until the last step, which moves the delay 0.8%
    orders = [(100.0 * 1.01 ** k, 200.0 * 1.01 ** k) for k in range(MAX_ORDER)]
    orders.append((orders[-1][0] * 1.008, orders[-1][1]))
    line, durations = designed(monkeypatch, {"fitted": orders}, {"fitted": (0.0, 0.0)})
    with pytest.raises(ReduceError, match=r"rule next: order 6 still moves at the next order by 0\.8% with the "
                                          r"fitted source"):
        reduce.choose(line, NEXT, durations)


def test_rule_needs_each_of_its_sources():
    line = Line(R, C, CL, 1.0, EDGE)
    with pytest.raises(ReduceError, match="rule step_fitted needs the step source"):
        reduce.choose(line, BOTH, {"fitted": 10.0})


@pytest.mark.parametrize("sources, against, limit, message", [
    ((), "ladder", 0.1, "sources () are not among"),
    (("ramp",), "ladder", 0.1, "sources ('ramp',) are not among"),
    (("step",), "table", 0.1, "'table' is not one of ladder, next"),
    (("step",), "ladder", 0.0, "limit 0.0 is not a positive number"),
    (("step",), "ladder", 1, "limit 1 is not a positive number"),
])
def test_garbled_rule_is_refused(sources, against, limit, message):
    with pytest.raises(ReduceError, match=re.escape(message)):
        Rule("garbled", sources, against, limit)


def test_lumped_line_takes_order_1():
    line = Line(0.0, C, CL, 2.0, EDGE)
    assert reduce.choose(line, LADDER, {"fitted": 0.0}).order == 1
    # 4 fF behind 2 kohm: 8 ln 2 ps
    assert line.figures(1, 0.0).delay == pytest.approx(8 * math.log(2), rel=1e-12)
    assert line.ladder(0.0)[1] == line.figures(1, 0.0)


def test_rule_on_a_real_line_stops_at_its_first_order_within_the_limit():
    line = Line(1.5, 300.0, 5.0, 1.0, EDGE)
    for rule in RULES.values():
        choice = reduce.choose(line, rule, {"fitted": 100.0, "intrinsic": 30.0, "step": 0.0})
        worst = [max(item.values()) for item in choice.judged]
        assert len(worst) == choice.order
        assert worst[-1] < rule.limit
        assert all(value >= rule.limit for value in worst[:-1])


# the converged ladder

def test_converged_ladder_agrees_with_a_far_finer_one():
    # 3.48 kohm and 330 fF behind 0.95 kohm, near the longest buf_8 line on met1
    line = Line(3.48, 330.0, 4.11, 0.95, EDGE)
    for dt in (0.0, 30.0, 250.0):
        sections, found = line.ladder(dt)
        fine = reduce.driving_point(Load(*reduce.uniform_ladder(3.48, 330.0, 4.11, 1024)), 0.95, dt, EDGE)
        assert sections in (64, 128)
        assert reduce.share(found.delay, fine.delay) < reduce.LADDER_SHARE
        assert reduce.share(found.transition, fine.transition) < reduce.LADDER_SHARE


def test_ladder_takes_the_finer_count_once_a_doubling_moves_less_than_its_share(monkeypatch):
    # figures by section count: 32 to 64 moves the 100 ps delay by 0.06 ps, 0.012 of the bound; 64 to 128 by
    # 0.049 ps, just under 0.01 of it
    delays = {32: 100.0, 64: 100.06, 128: 100.109}
    monkeypatch.setattr(Line, "_on_ladder", lambda self, sections, dt: Figures(delays[sections], 200.0))
    assert Line(R, C, CL, 1.0, EDGE).ladder(0.0) == (128, Figures(100.109, 200.0))


def test_ladder_that_never_settles_is_refused(monkeypatch):
    monkeypatch.setattr(Line, "_on_ladder", lambda self, sections, dt: Figures(100.0 + sections / 16, 200.0))
    with pytest.raises(ReduceError, match="still moves by 0.01 of the bound at 2048 sections"):
        Line(R, C, CL, 1.0, EDGE).ladder(0.0)


def test_bound_is_five_percent_or_two_ps():
    assert reduce.bound(100.0) == 5.0
    assert reduce.bound(-100.0) == 5.0
    assert reduce.bound(40.0) == 2.0
    assert reduce.share(103.0, 100.0) == pytest.approx(0.6)
    assert reduce.share(10.5, 10.0) == pytest.approx(0.25)


# the intrinsic ramp

def test_intrinsic_ramp_has_the_table_transition_as_its_own():
    # 60 ps from 20 to 80% is a ramp of 100 ps, and with a derate of 0.75 the measured 45 ps is 60 ps
    assert reduce.ramp_of(60.0, EDGE) == pytest.approx(100.0, rel=1e-12)
    assert reduce.ramp_of(60.0, Edge(0.5, 0.2, 0.8, 0.75)) == pytest.approx(75.0, rel=1e-12)
    # a falling edge's shares are already turned to the swing moved
    assert reduce.ramp_of(60.0, Edge(0.5, 0.3, 0.7, 1.0)) == pytest.approx(150.0, rel=1e-12)


@pytest.mark.parametrize("transition", [0.0, -5.0, math.nan, math.inf, True, "60"])
def test_garbled_intrinsic_transition_is_refused(transition):
    with pytest.raises(ReduceError, match="is not a positive number"):
        reduce.ramp_of(transition, EDGE)


@pytest.mark.parametrize("load, message", [
    (reduce.Load((10.0, 20.0), (0.0,)), "R1 = 0.0 is not a positive"),
    (reduce.Load((10.0, -1.0), (1.0,)), "C2 = -1.0 is not a positive"),
    (reduce.Load((10.0, float("nan")), (1.0,)), "C2 = nan is not a positive"),
    (reduce.Load((10.0,), (1.0,)), "a load of 1 capacitors and 1 resistors is not a ladder"),
])
def test_driving_point_refuses_a_load_that_is_not_a_ladder_of_positive_elements(load, message):
    edge = reduce.Edge(0.5, 0.2, 0.8, 1.0)
    with pytest.raises(reduce.ReduceError, match=re.escape(message)):
        reduce.driving_point(load, 1.0, 10.0, edge)
