import pytest

from brwire import grid
from brwire.characterize import QUANTITIES
from brwire.grid import Request, bound, drive, fixed_grid, refine, refinement

STAR = 0.1 + 0.1 / 3


def same(value):
    return {quantity: value for quantity in QUANTITIES}


def hinge(slope):
    """A delay of -40 ps with a kink at STAR: each split halves the interval around it, so the miss halves too."""
    def evaluate(points):
        return {point: same(-0.04 + slope * max(0.0, point[0] - STAR)) for point in points}
    return evaluate


def bump(height):
    """Flat 10 ps everywhere but one axis midpoint."""
    def evaluate(points):
        return {point: same(0.01 + (height if point == (0.15, 0.001) else 0.0)) for point in points}
    return evaluate


def test_bound_is_five_percent_or_two_ps():
    assert bound(1.0) == pytest.approx(0.05)
    assert bound(-1.0) == pytest.approx(0.05)
    assert bound(0.01) == pytest.approx(0.002)


def test_miss_just_past_the_margin_splits():
    refined = refine((0.1, 0.2), (0.001, 0.002), bump(0.6 * 0.002 * 1.01))
    assert refined.passed
    assert refined.rounds[0].added_slews == [0.15]
    assert refined.rounds[0].added_loads == []
    assert refined.slews == (0.1, 0.15, 0.2)
    assert len(refined.rounds) == 2


def test_miss_just_inside_the_margin_keeps_the_grid():
    refined = refine((0.1, 0.2), (0.001, 0.002), bump(0.6 * 0.002 * 0.99))
    assert refined.passed
    assert refined.slews == (0.1, 0.2)
    assert len(refined.rounds) == 1
    assert refined.rounds[0].worst_share == pytest.approx(0.594)


def test_passes_on_the_last_round():
    # the miss after k splits is slope / (60 * 2**k) ns; four splits bring it just inside 0.6 of 2 ps
    refined = refine((0.1, 0.2), (0.001, 0.002), hinge(0.00119 * 960))
    assert refined.passed
    assert len(refined.rounds) == 5
    assert [len(entry.added_slews) for entry in refined.rounds] == [1, 1, 1, 1, 0]


def test_miss_one_round_past_the_count_is_a_miss():
    refined = refine((0.1, 0.2), (0.001, 0.002), hinge(0.00121 * 960))
    assert not refined.passed
    assert len(refined.rounds) == 5
    assert refined.rounds[-1].worst_share == pytest.approx(0.605, rel=1e-3)
    assert refined.rounds[-1].missed


def test_centre_miss_splits_both_axes():
    def evaluate(points):
        return {point: same(0.01 + (0.002 if point == (0.15, 0.0015) else 0.0)) for point in points}
    refined = refine((0.1, 0.2), (0.001, 0.002), evaluate)
    assert refined.rounds[0].added_slews == [0.15]
    assert refined.rounds[0].added_loads == [0.0015]


@pytest.mark.parametrize("first, second", [(0.003, 0.002), (0.002, 0.003)])
def test_worst_miss_is_the_larger_in_either_order(first, second):
    def evaluate(points):
        extra = {(0.15, 0.001): first, (0.15, 0.002): second}
        return {point: same(0.01 + extra.get(point, 0.0)) for point in points}
    refined = refine((0.1, 0.2), (0.001, 0.002), evaluate, rounds=0)
    larger = max(first, second)
    assert refined.rounds[0].worst_share == pytest.approx(larger / 0.002)
    assert refined.rounds[0].worst_point[0] == ((0.15, 0.001) if first > second else (0.15, 0.002))


def test_test_points_cover_midpoints_and_centres():
    points = grid.test_points((0.1, 0.2, 0.4), (0.001, 0.003))
    assert (0.15, 0.001) in points and (0.3, 0.003) in points
    assert (0.1, 0.002) in points and (0.4, 0.002) in points
    assert points[(0.15, 0.002)] == ((0, 0), (1, 0))
    assert len(points) == 2 * 2 + 3 * 1 + 2 * 1


def test_requests_carry_their_round():
    generator = refinement((0.1, 0.2), (0.001, 0.002))
    first = next(generator)
    assert first == Request(0, [(0.1, 0.001), (0.1, 0.002), (0.2, 0.001), (0.2, 0.002)])
    evaluate = bump(0.002)
    tests = generator.send(evaluate(first.points))
    assert tests.round == 0 and (0.15, 0.001) in tests.points

    # the split adds no grid point that was not tested already, so round 1 asks for its tests at once
    following = generator.send(evaluate(tests.points))
    assert following.round == 1 and (0.125, 0.001) in following.points


def test_fixed_grid_asks_for_the_grid_once_and_tests_nothing():
    slews, loads = (0.1, 0.2, 0.4), (0.001, 0.002)
    asked = []

    def evaluate(requests):
        asked.append(requests[0])
        return {0: {point: same(0.01) for point in requests[0].points}}

    refined = drive({0: fixed_grid(slews, loads)}, evaluate)[0]
    assert [request.round for request in asked] == [0]
    assert len(asked[0].points) == 6
    assert refined.passed and refined.rounds == [] and refined.slews == slews


# three unequal intervals on each axis, so that each midpoint has one right pair of neighbours
SLEWS = (0.1, 0.2, 0.4, 0.7)
LOADS = (0.001, 0.002, 0.005, 0.01)
SLEW_MIDPOINTS = {0.15: 0, 0.3: 1, 0.55: 2}
LOAD_MIDPOINTS = {0.0015: 0, 0.0035: 1, 0.0075: 2}


def test_test_points_of_unequal_intervals_take_their_own_neighbours():
    expected = {}
    for slew, i in SLEW_MIDPOINTS.items():
        for load in LOADS:
            expected[(slew, load)] = ((0, i),)
    for load, j in LOAD_MIDPOINTS.items():
        for slew in SLEWS:
            expected[(slew, load)] = ((1, j),)
    for slew, i in SLEW_MIDPOINTS.items():
        for load, j in LOAD_MIDPOINTS.items():
            expected[(slew, load)] = ((0, i), (1, j))
    assert grid.test_points(SLEWS, LOADS) == expected


def test_split_of_an_inner_interval_adds_its_own_midpoint():
    # misses at the midpoint of the third slew interval and of the second load interval
    def evaluate(points):
        return {point: same(0.01 + (0.002 if point in ((0.55, 0.001), (0.1, 0.0035)) else 0.0)) for point in points}

    generator = refinement(SLEWS, LOADS)
    first = next(generator)
    tests = generator.send(evaluate(first.points))
    assert tests.round == 0 and len(tests.points) == 33
    following = generator.send(evaluate(tests.points))
    assert following.round == 1
    slews = (0.1, 0.2, 0.4, 0.55, 0.7)
    loads = (0.001, 0.002, 0.0035, 0.005, 0.01)
    assert {slew for slew, _ in following.points} - set(slews) == {0.15, 0.3, 0.475, 0.625}
    assert {load for _, load in following.points} - set(loads) == {0.0015, 0.00275, 0.00425, 0.0075}

    refined = refine(SLEWS, LOADS, evaluate, rounds=1)
    assert refined.rounds[0].added_slews == [0.55]
    assert refined.rounds[0].added_loads == [0.0035]
    assert refined.slews == slews and refined.loads == loads
