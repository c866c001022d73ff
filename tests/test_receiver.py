import dataclasses
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from brwire import characterize, kit, receiver, sim
from brwire.characterize import Characterized, Setup
from brwire.corners import CELLS, Cell
from brwire.grid import capacitance_point
from brwire.liberty import RECEIVER_NAMES, read_library
from brwire.receiver import Measured, ReceiverError

HD_TT = "sky130_fd_sc_hd__tt_025C_1v80"
LIB = Path(__file__).resolve().parent.parent / "lib"


@pytest.fixture(scope="module")
def header():
    return kit.read_header("hd", "tt_025C_1v80")


@pytest.fixture(scope="module")
def hd(tmp_path_factory):
    return Setup.load("hd", "tt_025C_1v80", ["inv_2"], jobs=2, cache_dir=None,
                      run_root=tmp_path_factory.mktemp("run"))


# levels

def test_levels_follow_each_edge(header):
    assert receiver.levels(header, "rise") == receiver.Levels(0.2, 0.5, 0.8)
    assert receiver.levels(header, "fall") == receiver.Levels(0.8, 0.5, 0.2)


@pytest.mark.parametrize("changes", [
    {"slew_lower_rise": 0.6},
    {"input_rise": 0.9},
    {"slew_upper_rise": 1.0},
    {"slew_lower_rise": 0.0},
])
def test_levels_out_of_order_or_outside_the_swing_fail(header, changes):
    with pytest.raises(ReceiverError, match="rise thresholds"):
        receiver.levels(dataclasses.replace(header, **changes), "rise")


# charges to capacitances

def _values(slews, charges):
    """Meas values of a pin sweep: charges maps (edge, window) to the integral of i(vin) in coulombs."""
    values = {}
    for index, _ in enumerate(slews):
        for (edge, window), charge in charges.items():
            values[f"p{index}_{edge}_q_{window}"] = charge
    return values


HAND_CHARGES = {
    # a rising pin draws current out of the source's positive node, so its integral is negative
    ("rise", "before"): -1.0e-15, ("rise", "first"): -2.16e-15, ("rise", "second"): -2.7e-15,
    ("rise", "ramp"): -1.5e-15, ("rise", "settle"): -0.3e-15,
    ("fall", "before"): 0.9e-15, ("fall", "first"): 1.89e-15, ("fall", "second"): 2.43e-15,
    ("fall", "ramp"): 1.4e-15, ("fall", "settle"): 0.2e-15,
}


def test_capacitances_are_window_charge_over_window_swing(header):
    found = receiver.measured(header, "A", [0.1], _values([0.1], HAND_CHARGES))
    rise, fall = found["rise"][0], found["fall"][0]
    # 2.16 fC over 0.3 of 1.8 V is 4 fF, 2.7 fC over the same is 5 fF; in pF
    assert rise.c1 == pytest.approx(0.004, rel=1e-12)
    assert rise.c2 == pytest.approx(0.005, rel=1e-12)
    # 1.89 fC and 2.43 fC over 0.54 V
    assert fall.c1 == pytest.approx(0.0035, rel=1e-12)
    assert fall.c2 == pytest.approx(0.0045, rel=1e-12)
    # whole ramp: 3.16 fC over 0.9 V and 4.2 fC over 0.9 V
    assert rise.c1_ramp == pytest.approx(0.0035111111, rel=1e-8)
    assert rise.c2_ramp == pytest.approx(0.0046666667, rel=1e-8)
    # all windows: 7.66 fC
    assert rise.total == pytest.approx(7.66e-15, rel=1e-12)


def test_a_charge_of_the_wrong_sign_fails(header):
    charges = dict(HAND_CHARGES)
    charges[("fall", "second")] = -2.43e-15
    with pytest.raises(ReceiverError, match="pin A fall slew 0.1: C2 .* is not positive"):
        receiver.measured(header, "A", [0.1], _values([0.1], charges))


def test_curves_carry_each_edge_under_its_name(header):
    slews = [0.05, 0.1]
    found = receiver.measured(header, "A", slews, _values(slews, HAND_CHARGES))
    curves = receiver.curves(found)
    assert list(curves) == list(RECEIVER_NAMES)
    assert curves["receiver_capacitance1_rise"].lookup(0.07) == pytest.approx(0.004)
    assert curves["receiver_capacitance2_fall"].lookup(0.07) == pytest.approx(0.0045)
    assert curves["receiver_capacitance1_fall"].index_1.tolist() == slews


def test_curves_without_an_edge_fail(header):
    found = receiver.measured(header, "A", [0.1], _values([0.1], HAND_CHARGES))
    del found["fall"]
    with pytest.raises(ReceiverError, match="no receiver measurement of the fall edge"):
        receiver.curves(found)


def test_curves_on_a_falling_index_fail(header):
    slews = [0.1, 0.05]
    found = receiver.measured(header, "A", slews, _values(slews, HAND_CHARGES))
    with pytest.raises(ReceiverError, match="rise receiver curve: .*not strictly increasing"):
        receiver.curves(found)


# the charge check

def _measured(c1, c2, before, ramp, settle):
    return Measured(0.0576227, c1, c2, 0.0, 0.0, 0.0, {"before": before, "first": 0.0, "second": 0.0, "ramp": ramp,
                                                       "settle": settle})


def _check(hd, c1, capacitance):
    # C1 4 fF over 0.54 V (2.16 fC), C2 5 fF over 0.54 V (2.7 fC) and 2.8 fC outside make 7.66 fC;
    # the charge over the swing is the pin capacitance times 1.8 V
    found = {edge: [_measured(c1, 0.005, 1.0e-15, 1.5e-15, 0.3e-15)] for edge in receiver.EDGES}
    return characterize.charge_check(hd, "inv_2", 0.282, found, (capacitance, capacitance))


def test_charge_check_adds_the_windows_and_the_rest(hd):
    moves = _check(hd, 0.004, 7.66e-15 / 1.8 / 1e-12)
    assert moves["rise"] == pytest.approx(0.0, abs=1e-9)
    # C1 doubled adds 2.16 fC to 7.66 fC
    moves = _check(hd, 0.008, 7.66e-15 / 1.8 / 1e-12)
    assert moves["fall"] == pytest.approx(2.16 / 7.66 * 100, rel=1e-9)


def _done(hd, c1, capacitance):
    found = {edge: [_measured(c1, 0.005, 1.0e-15, 1.5e-15, 0.3e-15)] for edge in receiver.EDGES}
    return Characterized("inv_2", 0.282, (capacitance, capacitance), None, receiver={"A": found})


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
def test_charge_check_stops_just_past_its_limit(hd, monkeypatch, share, fails):
    # the swing's charge is short of 7.66 fC by share percent of itself
    capacitance = 7.66e-15 / (1 + share / 100) / 1.8 / 1e-12
    item = _done(hd, 0.004, capacitance)
    moves = characterize.charge_check(hd, "inv_2", 0.282, item.receiver["A"], item.capacitance)
    assert moves["rise"] == pytest.approx(share, rel=1e-9)
    monkeypatch.setattr(characterize, "receiver_sweep", lambda *args: None)
    monkeypatch.setattr(hd, "run", lambda sweeps, phase: [SimpleNamespace(values={})] * len(sweeps))
    monkeypatch.setattr(receiver, "measured", lambda header, pin, slews, values: item.receiver["A"])
    item.refined = SimpleNamespace(slews=[0.0576227])
    if fails:
        with pytest.raises(characterize.CharacterizeError, match=r"pin A rise: .* \+1\.010% off .* more than 1%"):
            characterize.measure_receivers(hd, [item])
    else:
        characterize.measure_receivers(hd, [item])
        assert item.charge_checks["A"]["fall"] == pytest.approx(0.99, rel=1e-9)


def test_cell_model_needs_the_receiver(hd):
    item = Characterized("inv_2", 0.282, (0.004, 0.004), None)
    with pytest.raises(characterize.CharacterizeError, match="inv_2 tt_025C_1v80 pin A: no receiver measurement"):
        characterize.cell_model(hd, item)


# the deck

def test_pin_sweep_refuses_a_missing_pin_and_unset_side_inputs(hd, monkeypatch):
    with pytest.raises(ReceiverError, match="sky130_fd_sc_hd__inv_2 has no input pin B"):
        characterize.receiver_sweep(hd, "inv_2", "B", [0.1], 0.005)
    monkeypatch.setitem(CELLS, "inv_2", Cell("inv_2", ("A", "B"), "Y", "!(A&B)", CELLS["inv_2"].arcs))
    with pytest.raises(ReceiverError, match="pin A: the side inputs B need a state"):
        characterize.receiver_sweep(hd, "inv_2", "A", [0.1], 0.005)


def test_inv_2_windows_add_up_to_the_written_pin_capacitance(hd):
    _, cells = read_library(LIB / f"{HD_TT}.lib")
    (inverter,) = [cell for cell in cells if cell.name.endswith("inv_2")]
    pins = {pin.name: pin for pin in inverter.pins}
    slew, load = capacitance_point(hd.header, pins["Y"].max_capacitance)
    (result,) = hd.run([characterize.receiver_sweep(hd, "inv_2", "A", [slew], load)], "receiver")
    found = receiver.measured(hd.header, "A", [slew], result.values)
    # a second deck: the arc deck's charge over the full swing, as the written rise and fall capacitance
    for edge, written in (("rise", pins["A"].rise_capacitance), ("fall", pins["A"].fall_capacitance)):
        (point,) = found[edge]
        total_pf = point.total / hd.header.vdd / 1e-12
        assert total_pf == pytest.approx(written, abs=1e-6)
        print(f"hd inv_2 tt {edge}: C1 {point.c1 * 1e3:.4f} fF, C2 {point.c2 * 1e3:.4f} fF, "
              f"all windows {total_pf * 1e3:.4f} fF, written {written * 1e3:.4f} fF")


def test_a_window_never_crossed_names_pin_and_edge(hd):
    sweep = characterize.receiver_sweep(hd, "inv_2", "A", [0.1], 0.005)
    # the last rising threshold moved above vdd
    deck = re.sub(r"(p0_rise_t_last when v\(a\))=1\.44", r"\1=1.9", sweep.deck)
    assert deck != sweep.deck
    with pytest.raises(sim.SimError, match=r"point pin A rise slew 0\.1: meas p0_rise_t_last failed"):
        hd.run([dataclasses.replace(sweep, deck=deck)], "receiver")


# report sections

def test_summary_shows_the_chosen_slews_in_femtofarads(header):
    slews = [0.05, 0.1, 0.2]
    found = receiver.measured(header, "A", slews, _values(slews, HAND_CHARGES))
    item = receiver.Summary("hd", "tt_025C_1v80", header, found, (0.05, 0.2), {"rise": 0.0042, "fall": 0.0041})
    lines = receiver.summary_lines("inv_2", "A", [item])
    rows = [line for line in lines if line.startswith("| hd ")]
    # two slews of each edge; C1 rise 4 fF and C2 rise 5 fF, the whole-ramp C1 3.16 fC over 0.9 V
    assert [row.split(" | ")[2:4] for row in rows] == [["rise", "0.05"], ["rise", "0.2"], ["fall", "0.05"],
                                                       ["fall", "0.2"]]
    assert rows[0] == "| hd | tt_025C_1v80 | rise | 0.05 | 4 | 5 | 3.511 | 4.667 | 4.2 |"
    assert rows[2].endswith("| 3.5 | 4.5 | 3.1 | 4.256 | 4.1 |")


# window variants and the written curves

def test_variant_curves_of_the_whole_ramp_and_the_settled_ramp(header):
    slews = [0.05, 0.1]
    found = receiver.measured(header, "A", slews, _values(slews, HAND_CHARGES))
    whole = receiver.variant_curves(found, (0.05, 0.1), "whole_ramp")
    settled = receiver.variant_curves(found, (0.05, 0.1), "settled")
    # rising C1: 1.0 + 2.16 fC over 0.9 V; C2: 2.7 + 1.5 fC over 0.9 V, and with 0.3 fC more when settled
    assert whole["receiver_capacitance1_rise"].lookup(0.07) == pytest.approx(3.16 / 0.9 * 1e-3, rel=1e-12)
    assert whole["receiver_capacitance2_rise"].lookup(0.07) == pytest.approx(4.2 / 0.9 * 1e-3, rel=1e-12)
    assert settled["receiver_capacitance1_rise"].lookup(0.07) == pytest.approx(3.16 / 0.9 * 1e-3, rel=1e-12)
    assert settled["receiver_capacitance2_rise"].lookup(0.07) == pytest.approx(4.5 / 0.9 * 1e-3, rel=1e-12)
    # falling C2 settled: 2.43 + 1.4 + 0.2 fC over 0.9 V
    assert settled["receiver_capacitance2_fall"].lookup(0.07) == pytest.approx(4.03 / 0.9 * 1e-3, rel=1e-12)
    with pytest.raises(ReceiverError, match="unknown receiver window variant 'nokit'"):
        receiver.variant_curves(found, (0.05, 0.1), "nokit")
    with pytest.raises(ReceiverError, match="rise measurement lacks a slew of the index"):
        receiver.variant_curves(found, (0.05, 0.2), "whole_ramp")


@pytest.mark.parametrize("scale", [1 + 2e-6, 1 - 2e-6])
def test_a_stale_library_is_refused(header, scale):
    slews = [0.05, 0.1]
    found = receiver.measured(header, "A", slews, _values(slews, HAND_CHARGES))
    curves = receiver.curves(found)
    receiver.check_written(found, curves, "same")
    moved = dict(curves)
    old = curves["receiver_capacitance2_fall"]
    moved["receiver_capacitance2_fall"] = type(old)(old.index_1, old.values * scale)
    with pytest.raises(ReceiverError, match="stale: receiver_capacitance2_fall at slew 0.05"):
        receiver.check_written(found, moved, "stale")


def test_a_bench_measures_the_receiver_with_the_characterisers_own_deck(hd):
    from brwire.stage import Bench

    bench = Bench.load("hd", "tt_025C_1v80", library_dir=LIB)
    sweep, slews, index, slew = receiver.bench_sweep(bench, "inv_2", "A")
    (inverter,) = [cell for cell in bench.cells.values() if cell.name.endswith("inv_2")]
    (cmax,) = [pin.max_capacitance for pin in inverter.pins if pin.name == "Y"]
    _, load = capacitance_point(hd.header, cmax)
    own = characterize.receiver_sweep(hd, "inv_2", "A", slews, load)
    assert sweep.deck == own.deck and sweep.files == own.files and sweep.label == own.label
    assert slew in slews and list(index) == [value for value in slews if value in index]
