import math

import pytest

from brwire import reduce, rules, study, wire
from brwire.rules import MapRow, RulesError, Score
from brwire.stage import Bench, stage_of

TT = "tt_025C_1v80"
KEY = ("hd", TT, "buf_8", "met1")


def limit(length_um, cell="buf_8", layer="met1"):
    return study.Limit("hd", TT, cell, layer, 1.13742, 0.004112255556, 1.5, 1.5, 4000.0, length_um, "length", 0.5,
                       None, None)


@pytest.fixture(scope="module")
def bench():
    return Bench.load("hd", TT)


# the grid

def test_map_lengths_run_geometrically_to_the_knee_then_in_steps_to_the_limit():
    lengths = rules.map_lengths(limit(1234.5))
    below = [length for length in lengths if length < rules.MAP_KNEE_UM]
    assert below[0] == wire.LENGTH_MIN_UM and len(below) == rules.MAP_KNEE_POINTS
    # 20 um to 1000 um in 8 steps is a ratio of 50 ** (1 / 8) = 1.6306, floored to 0.1 um
    ratios = [high / low for low, high in zip(below, below[1:])]
    assert all(ratio == pytest.approx(1.6306, abs=0.003) for ratio in ratios)
    assert lengths[len(below):] == (1000.0, 1050.0, 1100.0, 1150.0, 1200.0, 1234.5)


def test_map_lengths_end_at_a_limit_on_a_step_once():
    assert rules.map_lengths(limit(4000.0))[-3:] == (3900.0, 3950.0, 4000.0)


def test_map_lengths_of_a_limit_below_the_knee_stop_at_it():
    lengths = rules.map_lengths(limit(600.0))
    assert lengths[0] == wire.LENGTH_MIN_UM and lengths[-1] == 600.0
    assert len(lengths) == rules.MAP_KNEE_POINTS + 1
    assert list(lengths) == sorted(set(lengths))


def test_map_slews_lie_evenly_inside_the_index_and_off_it(bench):
    slews = rules.map_slews(bench, limit(4000.0))
    index = study.index_slews(bench, "buf_8", "met1")
    assert len(slews) == rules.MAP_SLEWS
    assert index[0] < slews[0] and slews[-1] < index[-1]
    assert not any(study.on_grid(slew, index) for slew in slews)
    # 5 ps to 1.5 ns is a ratio of 300, so each slew is 300 ** (1 / 6) = 2.5873 times the one before
    assert slews[0] == pytest.approx(0.005 * 300 ** (1 / 12), rel=5e-4)
    assert all(high / low == pytest.approx(2.5873, rel=1e-3) for low, high in zip(slews, slews[1:]))


def test_falls_are_the_lengths_where_the_order_drops():
    row = MapRow(KEY, "rise", 0.01, (1.0, 2.0, 3.0, 4.0, 5.0, 6.0), {"a": (1, 2, 2, 1, 3, 2), "b": (1, 1, 2, 2, 3, 4)})
    assert row.falls("a") == [3, 5]
    assert row.falls("b") == []


def test_dip_stages_are_placed_once_for_every_rule_that_falls_there():
    rows = [MapRow(KEY, "rise", 0.01, (100.0, 200.0, 300.0), {"a": (2, 1, 1), "b": (2, 1, 2), "c": (1, 1, 1)}),
            MapRow(KEY, "fall", 0.01, (100.0, 200.0, 300.0), {"a": (1, 1, 1), "b": (1, 3, 2), "c": (1, 1, 1)})]
    found = rules.dip_stages(rows, ["a", "b", "c"])
    assert found == {stage_of(*KEY, 200.0, 0.01, "rise"): ["a", "b"], stage_of(*KEY, 300.0, 0.01, "fall"): ["b"]}


def test_map_row_is_the_rules_own_choice(bench):
    short = limit(60.0, layer="met4")
    rows = rules.order_map([short], "lib", list(reduce.RULES), jobs=1)
    assert len(rows) == 2 * rules.MAP_SLEWS
    row = rows[5]
    for index in (0, len(row.lengths) - 1):
        item = stage_of(*short.key(), row.lengths[index], row.slew, row.edge)
        chosen = study.choose_by(bench, item, list(reduce.RULES.values()))
        assert {name: orders[index] for name, orders in row.orders.items()} == \
            {name: choice.order for name, choice in chosen.items()}


def test_map_in_worker_processes_is_the_map_in_one(monkeypatch):
    # a short line of hd buf_8 on met1 at its last three lengths
    monkeypatch.setattr(rules, "map_lengths", lambda item: (1800.0, 1850.0, 1900.0))
    one = rules.order_map([limit(1900.0)], "lib", ["intrinsic", "next"], jobs=1)
    two = rules.order_map([limit(1900.0)], "lib", ["intrinsic", "next"], jobs=2)
    assert one == two
    assert all(row.lengths == (1800.0, 1850.0, 1900.0) for row in two)


# scores

def entry(identity, order, delay, transition):
    return identity, order, {"load_delay": delay, "load_slew": transition}


@pytest.mark.parametrize("flip", [False, True])
def test_score_takes_each_figure_s_worst_in_either_order(flip):
    entries = [entry("a", 1, 0.2, 0.9), entry("b", 2, 0.7, 0.1), entry("c", 3, 0.3, 0.4)]
    found = rules.score("rule", entries[::-1] if flip else entries)
    assert found.worst == {"load_delay": (0.7, "b", 2), "load_slew": (0.9, "a", 1)}
    assert found.orders == {1: 1, 2: 1, 3: 1}
    assert (found.total, found.outside, found.count) == (6, 0, 3)


def test_score_counts_a_stage_just_past_the_bound_and_not_one_at_it():
    found = rules.score("rule", [entry("a", 1, 1.0, 0.2), entry("b", 1, 0.3, 1.0001), entry("c", 2, 1.2, 1.5)])
    assert found.outside == 2
    assert found.worst["load_slew"] == (1.5, "c", 2)


def test_score_of_equal_worsts_keeps_the_first():
    found = rules.score("rule", [entry("a", 1, 0.5, 0.5), entry("b", 2, 0.5, 0.5)])
    assert found.worst["load_delay"] == (0.5, "a", 1)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_score_refuses_a_share_that_is_not_finite(value):
    with pytest.raises(RulesError, match=f"rule r: b has a load_slew share of {value!r}"):
        rules.score("r", [entry("a", 1, 0.5, 0.5), entry("b", 1, 0.5, value)])


def test_score_of_no_stage_is_refused():
    with pytest.raises(RulesError, match="rule r: no stage to score"):
        rules.score("r", [])


def scored(rule, totals, outside):
    return Score(rule, {1: totals}, {}, outside, totals)


@pytest.mark.parametrize("flip", [False, True])
def test_pick_takes_the_fit_rule_of_the_lowest_orders_in_either_order(flip):
    scores = [scored("low_but_outside", 100, 1), scored("high", 140, 0), scored("low", 120, 0)]
    assert rules.pick(scores[::-1] if flip else scores) == "low"


def test_pick_of_equal_totals_keeps_the_first_and_of_no_fit_rule_is_none():
    assert rules.pick([scored("first", 120, 0), scored("second", 120, 0)]) == "first"
    assert rules.pick([scored("a", 100, 1), scored("b", 90, 3)]) is None
