import math

import numpy as np
import pytest

from brwire.table import Curve, Table, TableError

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0]
# corners 1, 4, 6 and 17 all differ, and no grid cell is planar
VALUES = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 10.0, 17.0]]


@pytest.fixture
def table():
    return Table(SLEWS, LOADS, VALUES)


def test_grid_points_return_entries(table):
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert table.lookup(slew, load) == VALUES[i][j]


def test_first_interval_of_both_axes(table):
    # weights 0.5 and 0.5 over 1, 2, 3, 5
    assert table.lookup(1.5, 15.0) == pytest.approx(2.75, rel=1e-12)


def test_first_slew_interval_last_load_interval(table):
    # slew weight 0.25, load weight 2/3: rows 10/3 and 23/3 give 53/12
    assert table.lookup(1.25, 40.0) == pytest.approx(53 / 12, rel=1e-12)


def test_last_slew_interval_first_load_interval(table):
    # slew weight 0.75, load weight 0.2: rows 3.4 and 6.8 give 5.95
    assert table.lookup(3.5, 12.0) == pytest.approx(5.95, rel=1e-12)


def test_last_interval_of_both_axes(table):
    # slew weight 0.5, load weight 0.5 over 5, 9, 10, 17
    assert table.lookup(3.0, 35.0) == pytest.approx(10.25, rel=1e-12)


@pytest.mark.parametrize(
    "slew, load, axis",
    [
        (1.0 * (1 - 2e-9), 20.0, "index_1"),
        (4.0 * (1 + 2e-9), 20.0, "index_1"),
        (2.0, 10.0 * (1 - 2e-9), "index_2"),
        (2.0, 50.0 * (1 + 2e-9), "index_2"),
    ],
)
def test_just_outside_each_edge_fails(table, slew, load, axis):
    with pytest.raises(TableError, match=axis) as raised:
        table.lookup(slew, load)
    assert f"{slew if axis == 'index_1' else load:.6g}" in str(raised.value)


@pytest.mark.parametrize(
    "slew, load, expected",
    [
        (1.0 * (1 - 0.5e-9), 10.0, 1.0),
        (4.0 * (1 + 0.5e-9), 50.0, 17.0),
        (2.0, 10.0 * (1 - 0.5e-9), 3.0),
        (2.0, 50.0 * (1 + 0.5e-9), 9.0),
    ],
)
def test_rounding_at_the_ends_is_allowed(table, slew, load, expected):
    assert table.lookup(slew, load) == pytest.approx(expected, rel=1e-8)


@pytest.mark.parametrize("slew, load", [(math.nan, 20.0), (2.0, math.nan), (math.inf, 20.0)])
def test_lookup_of_non_finite_point_fails(table, slew, load):
    with pytest.raises(TableError):
        table.lookup(slew, load)


@pytest.mark.parametrize(
    "index_1, index_2, values, message",
    [
        ([1.0, 4.0, 2.0], LOADS, VALUES, "index_1 .* not strictly increasing"),
        (SLEWS, [10.0, 10.0, 50.0], VALUES, "index_2 .* not strictly increasing"),
        (SLEWS, [50.0, 20.0, 10.0], VALUES, "index_2 .* not strictly increasing"),
        (SLEWS, LOADS, [row[:2] for row in VALUES], r"shape \(3, 2\), expected \(3, 3\)"),
        (SLEWS, LOADS, VALUES[:2], r"shape \(2, 3\), expected \(3, 3\)"),
        (SLEWS, LOADS, [1.0, 2.0, 3.0], r"shape \(3,\), expected \(3, 3\)"),
        (SLEWS, LOADS, [[1.0, 2.0, 4.0], [3.0, math.nan, 9.0], [6.0, 10.0, 17.0]], r"index_1\[1\], index_2\[1\]"),
        (SLEWS, LOADS, [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 10.0, math.inf]], "not finite"),
        ([1.0, math.nan, 4.0], LOADS, VALUES, "index_1 .* not finite"),
        ([], LOADS, [], "index_1 .* non-empty"),
        ([[1.0, 2.0, 4.0]], LOADS, VALUES, "index_1 .* non-empty list"),
        (SLEWS, ["10", "twenty", "50"], VALUES, "index_2 .* not numeric"),
    ],
)
def test_garbled_table_fails(index_1, index_2, values, message):
    with pytest.raises(TableError, match=message):
        Table(index_1, index_2, values)


def test_table_is_read_only(table):
    with pytest.raises(ValueError):
        table.values[0, 0] = math.nan
    with pytest.raises(ValueError):
        table.index_1[0] = 0.5


def test_table_copies_its_input():
    values = np.array(VALUES)
    table = Table(SLEWS, LOADS, values)
    values[0, 0] = 99.0
    assert table.lookup(1.0, 10.0) == 1.0


def test_single_point_axes():
    table = Table([0.05], [0.001], [[0.0]])
    assert table.lookup(0.05, 0.001) == 0.0
    with pytest.raises(TableError, match="index_1"):
        table.lookup(0.06, 0.001)


# slope against index_2

def test_slope_in_the_first_interval_of_both_axes(table):
    # slew weight 0.5 over row slopes (2 - 1)/10 and (5 - 3)/10
    assert table.slope_2(1.5, 15.0) == pytest.approx(0.15, rel=1e-12)


def test_slope_in_the_last_interval_of_both_axes(table):
    # slew weight 0.5 over row slopes (9 - 5)/30 and (17 - 10)/30
    assert table.slope_2(3.0, 35.0) == pytest.approx(5.5 / 30, rel=1e-12)


def test_slope_in_the_first_slew_interval_and_last_load_interval(table):
    # slew weight 0.25 over row slopes 2/30 and 4/30
    assert table.slope_2(1.25, 40.0) == pytest.approx(1 / 12, rel=1e-12)


def test_slope_in_the_last_slew_interval_and_first_load_interval(table):
    # slew weight 0.75 over row slopes 0.2 and 0.4
    assert table.slope_2(3.5, 12.0) == pytest.approx(0.35, rel=1e-12)


def test_slope_at_a_grid_load_comes_from_the_interval_below(table):
    # at 20 the interval from 10 gives (5 - 3)/10, not (9 - 5)/30 from the one above
    assert table.slope_2(2.0, 20.0) == pytest.approx(0.2, rel=1e-12)
    # the ends take their one interval: (2 - 1)/10 at 10 and (17 - 10)/30 at 50
    assert table.slope_2(1.0, 10.0) == pytest.approx(0.1, rel=1e-12)
    assert table.slope_2(4.0, 50.0) == pytest.approx(7 / 30, rel=1e-12)


@pytest.mark.parametrize(
    "slew, load, axis",
    [
        (1.0 * (1 - 2e-9), 20.0, "index_1"),
        (4.0 * (1 + 2e-9), 20.0, "index_1"),
        (2.0, 10.0 * (1 - 2e-9), "index_2"),
        (2.0, 50.0 * (1 + 2e-9), "index_2"),
        (2.0, math.nan, "index_2"),
        ("fast", 20.0, "index_1"),
    ],
)
def test_slope_outside_the_table_fails(table, slew, load, axis):
    with pytest.raises(TableError, match=axis):
        table.slope_2(slew, load)


def test_slope_of_a_one_column_table_fails():
    table = Table(SLEWS, [10.0], [[1.0], [3.0], [6.0]])
    with pytest.raises(TableError, match="one index_2 value has no slope"):
        table.slope_2(2.0, 10.0)


def test_slope_of_a_one_row_table():
    # (3 - 1)/10 whatever the slew at the one index_1 value
    table = Table([1.0], [10.0, 20.0], [[1.0, 3.0]])
    assert table.slope_2(1.0, 12.0) == pytest.approx(0.2, rel=1e-12)


# curves

CURVE_SLEWS = [1.0, 2.0, 4.0]
# every point differs and neither interval is an extension of the other
CURVE_VALUES = [3.0, 7.0, 8.0]


@pytest.fixture
def curve():
    return Curve(CURVE_SLEWS, CURVE_VALUES)


def test_curve_grid_points_return_entries(curve):
    for slew, value in zip(CURVE_SLEWS, CURVE_VALUES):
        assert curve.lookup(slew) == value


def test_curve_first_interval(curve):
    # weight 0.25 from 3 to 7
    assert curve.lookup(1.25) == pytest.approx(4.0, rel=1e-12)


def test_curve_last_interval(curve):
    # weight 0.75 from 7 to 8
    assert curve.lookup(3.5) == pytest.approx(7.75, rel=1e-12)


@pytest.mark.parametrize("slew", [1.0 * (1 - 2e-9), 4.0 * (1 + 2e-9), math.nan, "fast"])
def test_curve_outside_or_garbled_slew_fails(curve, slew):
    with pytest.raises(TableError, match="index_1"):
        curve.lookup(slew)


@pytest.mark.parametrize(
    "index, values, message",
    [
        ([1.0, 2.0, 2.0], [1.0, 2.0, 3.0], "not strictly increasing"),
        ([1.0, 3.0, 2.0], [1.0, 2.0, 3.0], "not strictly increasing"),
        ([1.0, 2.0, 3.0], [1.0, 2.0], "shape"),
        ([1.0, 2.0, 3.0], [1.0, math.inf, 3.0], "index_1\\[1\\] is not finite"),
        ([1.0, 2.0, 3.0], [1.0, "x", 3.0], "not numeric"),
    ],
)
def test_curve_garbled_fails(index, values, message):
    with pytest.raises(TableError, match=message):
        Curve(index, values)
