import dataclasses
import re
from pathlib import Path

import pytest

from brwire import kit, sim, stage, study, testbench
from brwire.corners import CELLS, Arc, Cell
from brwire.liberty import read_library, write_library
from brwire.reduce import Load
from brwire.stage import (DOUBLINGS, FIGURES, LOOKUP_PCT, LOOKUP_ROUNDS, SETTLED_PCT, Bench, Runner, StageError,
                          TwoPiece, check_at_double, run_stages, settle, stage_of)
from brwire.table import Curve

TT = "tt_025C_1v80"

# side inputs of the plan's multi-input cells, which brwire does not characterise yet
NAND2_4 = Cell("nand2_4", ("A", "B"), "Y", "!(A&B)", (Arc("A", "Y", "negative_unate"), Arc("B", "Y", "negative_unate")))
MUX2_1 = Cell("mux2_1", ("A0", "A1", "S"), "X", "(A0&!S)|(A1&S)",
              (Arc("A0", "X", "positive_unate"), Arc("A1", "X", "positive_unate"), Arc("S", "X", "positive_unate")))
EBUFN_2 = Cell("ebufn_2", ("A", "TE_B"), "Z", "A", (Arc("A", "Z", "positive_unate", when="!TE_B"),))


@pytest.fixture(scope="module")
def benches():
    return {(twin, TT): Bench.load(twin, TT) for twin in ("hd", "hdll")}


@pytest.fixture
def runner(tmp_path):
    return Runner(jobs=2, cache_dir=None, run_root=tmp_path / "run")


def figures(cell_delay, driver=1.0, far_delay=None, far=1.0):
    return {"cell_delay": cell_delay, "driver_transition": driver,
            "far_delay": cell_delay if far_delay is None else far_delay, "far_transition": far}


# settling of the ladder

def test_ladder_settles_on_a_move_just_under_the_limit():
    moved = 1 + (SETTLED_PCT - 0.001) / 100
    assert settle([figures(100.0), figures(100.0 * moved)]) == 1


def test_ladder_does_not_settle_on_a_move_just_past_the_limit():
    moved = 1 + (SETTLED_PCT + 0.001) / 100
    assert settle([figures(100.0), figures(100.0 * moved)]) is None
    assert settle([figures(100.0), figures(100.0 * moved), figures(100.0 * moved)]) == 2


@pytest.mark.parametrize("name", ["far_delay", "far_transition"])
def test_every_settling_figure_must_settle(name):
    first = figures(100.0, far_delay=200.0)
    second = dict(first)
    second[name] = first[name] * 1.01
    assert settle([first, second]) is None


def test_driver_transition_does_not_hold_the_count_back():
    first = figures(100.0, driver=50.0)
    assert settle([first, {**first, "driver_transition": 55.0}]) == 1


def test_ladder_settling_at_the_last_doubling_passes():
    # every doubling moves 1% until the ninth
    sequence = [figures(100.0 * 1.01 ** k) for k in range(DOUBLINGS)]
    sequence.append(dict(sequence[-1]))
    assert len(sequence) == DOUBLINGS + 1
    assert settle(sequence) == DOUBLINGS


def test_ladder_still_moving_after_nine_doublings_fails():
    sequence = [figures(100.0 * 1.01 ** k) for k in range(DOUBLINGS + 1)]
    with pytest.raises(StageError, match=r"has not settled after 9 doublings to 4096 sections"):
        settle(sequence, "hd inv_2 stage")


def test_a_count_past_nine_doublings_is_never_taken():
    # the tenth doubling would settle, but it is never run
    sequence = [figures(100.0 * 1.01 ** k) for k in range(DOUBLINGS + 1)] + [figures(100.0 * 1.01 ** DOUBLINGS)]
    with pytest.raises(StageError, match="not settled"):
        settle(sequence)


def test_check_at_twice_the_count_takes_the_worst_figure_in_either_order():
    settled = figures(100.0, driver=50.0)
    for worse in ("driver_transition", "cell_delay"):
        doubled = dict(settled)
        doubled[worse] *= 1 + 0.6 / 100
        other = "cell_delay" if worse == "driver_transition" else "driver_transition"
        doubled[other] *= 1 + 0.2 / 100
        with pytest.raises(StageError, match=f"32 sections move {worse} by 0.600% from the settled 16"):
            check_at_double([settled, settled, doubled], 1)


def test_check_at_twice_the_count_holds_at_the_limit():
    settled = figures(100.0)
    doubled = {name: value * (1 + SETTLED_PCT / 100) for name, value in settled.items()}
    moves = check_at_double([settled, doubled], 0)
    assert max(moves.values()) == pytest.approx(SETTLED_PCT)
    doubled = {name: value * (1 + (SETTLED_PCT + 0.001) / 100) for name, value in settled.items()}
    with pytest.raises(StageError):
        check_at_double([settled, doubled], 0)


# stage checks

def test_stage_without_the_side_state_its_cell_needs_is_refused(benches):
    bench = dataclasses.replace(benches[("hd", TT)], cell_defs={**CELLS, "nand2_4": NAND2_4, "mux2_1": MUX2_1,
                                                                  "ebufn_2": EBUFN_2})
    for cell, related, pin, missing in (("nand2_4", "A", "Y", "B"), ("mux2_1", "A1", "X", "A0, S"),
                                        ("ebufn_2", "A", "Z", "TE_B")):
        given = stage.Stage("hd", TT, cell, related, pin, (), "met1", 100.0, 0.05, "rise")
        with pytest.raises(StageError, match=f"needs the side state of {missing}"):
            bench.check(given)


def test_side_state_naming_the_arc_pin_or_a_stranger_is_refused():
    with pytest.raises(StageError, match="A is not a side input"):
        stage.check_side(NAND2_4, "A", (("A", 1), ("B", 1)))
    with pytest.raises(StageError, match="Q is not a side input"):
        stage.check_side(NAND2_4, "A", (("B", 1), ("Q", 0)))
    with pytest.raises(StageError, match="not 0 or 1"):
        stage.check_side(NAND2_4, "A", (("B", 2),))
    stage.check_side(NAND2_4, "A", (("B", 1),))
    stage.check_side(CELLS["inv_2"], "A", ())


def test_side_input_is_tied_to_its_rail(benches):
    bench = benches[("hd", TT)]
    netlist = ".subckt sky130_fd_sc_hd__nand2_4 A B VGND VNB VPB VPWR Y\n.ends\n"
    bench = dataclasses.replace(bench, cell_defs={**CELLS, "nand2_4": NAND2_4},
                                netlists={**bench.netlists, "nand2_4": netlist})
    given = stage.Stage("hd", TT, "nand2_4", "A", "Y", (("B", 1),), "met1", 100.0, 0.05, "rise")
    _, _, _, lines = stage.copy_lines(bench, given, "capacitor", 8)
    assert lines[1] == "xc8_drv in vpwr vgnd vnb vpb vpwr c8_0 sky130_fd_sc_hd__nand2_4"


@pytest.mark.parametrize("change, message", [
    ({"length_um": -100.0}, "length -100.0 um is not a positive length"),
    ({"length_um": 0.0}, "is not a positive length"),
    ({"length_um": float("nan")}, "is not a positive length"),
    ({"layer": "met9"}, "layer met9 is not a studied layer (met1, met4)"),
    ({"layer": "nokit"}, "layer nokit is not a studied layer"),
    ({"slew": -0.05}, "input slew -0.05 is not a positive transition"),
    ({"slew": 9.0}, "outside the driver's tables, input transition 9 lies outside index_1"),
    ({"edge": "up"}, "edge 'up' is not rise or fall"),
    ({"pin": "Z"}, "has no arc A to Z"),
    ({"corner": "ss_n40C_1v44"}, "not a stage of hd at tt_025C_1v80"),
])
def test_bad_stage_is_refused(benches, change, message):
    given = dataclasses.replace(stage_of("hd", TT, "inv_2", "met1", 100.0, 0.05, "rise"), **change)
    with pytest.raises(StageError, match=re.escape(message)):
        benches[("hd", TT)].check(given)


def test_stage_just_past_the_load_limit_lies_outside_the_table(benches):
    bench = benches[("hd", TT)]
    line = bench.wires["met4"]
    cmax = bench.max_capacitance("inv_2")
    unit = bench.header.cap_unit_f
    at_limit = (cmax - bench.receiver_capacitance) * unit / line.farad_per_um
    bench.check(stage_of("hd", TT, "inv_2", "met4", at_limit * (1 - 1e-6), 0.05, "rise"))
    with pytest.raises(StageError, match="output capacitance 0.28.* lies outside index_2"):
        bench.check(stage_of("hd", TT, "inv_2", "met4", at_limit * 1.001, 0.05, "rise"))


def test_unknown_cell_is_refused():
    with pytest.raises(StageError, match="cell nokit is not one that brwire characterises"):
        stage_of("hd", TT, "nokit", "met1", 100.0, 0.05, "rise")


def test_library_of_another_corner_is_refused(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(
        (Path(stage.LIB) / "sky130_fd_sc_hd__ss_n40C_1v44.lib").read_text())
    with pytest.raises(StageError, match="holds library sky130_fd_sc_hd__ss_n40C_1v44, not sky130_fd_sc_hd__tt_025C_1v80"):
        Bench.load("hd", TT, library_dir=tmp_path)


def test_missing_library_is_refused(tmp_path):
    with pytest.raises(StageError, match="cannot read library"):
        Bench.load("hd", TT, library_dir=tmp_path)


def test_stage_listed_twice_is_refused(benches, runner):
    given = stage_of("hd", TT, "inv_2", "met1", 100.0, 0.05, "rise")
    with pytest.raises(StageError, match="listed twice"):
        run_stages(benches, [given, given], runner)


# runs against a second simulation

def test_short_line_matches_the_table_at_a_grid_point(benches, runner):
    # the capacitor-ended run of a line short enough to be lumped, with its slew and total load on the driver's
    # grid, against the characteriser's own value there: catches a swapped edge, a lost derate or a wrong node
    chosen = []
    for twin in ("hd", "hdll"):
        bench = benches[(twin, TT)]
        _, timing = bench.driver(stage_of(twin, TT, "inv_2", "met4", 100.0, 0.05, "rise"))
        table = timing.tables["cell_rise"]
        slew = float(table.index_1[3])
        load = next(float(value) for value in table.index_2 if value > bench.receiver_capacitance + 0.0025)
        length = (load - bench.receiver_capacitance) * bench.header.cap_unit_f / bench.wires["met4"].farad_per_um
        assert length > 20
        chosen += [(bench, timing, stage_of(twin, TT, "inv_2", "met4", length, slew, edge)) for edge in ("rise", "fall")]
    results = run_stages(benches, [item for _, _, item in chosen], runner)
    for (bench, timing, given), result in zip(chosen, results):
        out_edge = testbench.OPPOSITE[given.edge]
        figures = result.runs["capacitor"].figures
        slew, load = given.slew, result.total_capacitance
        print(given.name, figures, timing.tables[f"cell_{out_edge}"].lookup(slew, load))
        assert figures["cell_delay"] == pytest.approx(timing.tables[f"cell_{out_edge}"].lookup(slew, load), rel=0.01)
        assert figures["driver_transition"] == pytest.approx(
            timing.tables[f"{out_edge}_transition"].lookup(slew, load), rel=0.01)

        # the line's RC is a fraction of a ps, so the far end follows the driving point
        far_delay, far_transition = (timing.tables[f"cell_{out_edge}"].lookup(slew, load),
                                     timing.tables[f"{out_edge}_transition"].lookup(slew, load))
        print(f"{given.name}: far delay {figures['far_delay']:.6g} ns against {far_delay:.6g}, "
              f"far transition {figures['far_transition']:.6g} ns against {far_transition:.6g}")
        assert figures["far_delay"] == pytest.approx(far_delay, rel=0.01)
        assert figures["far_transition"] == pytest.approx(far_transition, rel=0.01)


# met1 at the nom RC corner: RPERSQ 0.125 ohm over 0.14 um, CPERSQDIST 25.7784e-6 pF/um2 x 0.14 um plus
# EDGECAPACITANCE 2 x 40.567e-6 pF/um
MET1_OHM_PER_UM = 0.125 / 0.14
MET1_F_PER_UM = (25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1e-12

# receiver inv_2 at tt: the A capacitance written in lib/, and the fourth load of the starting axis,
# 0.5 fF x (max_capacitance / 0.5 fF) ** (3 / 7) with max_capacitance 282.05 fF (hd) and 228.71 fF (hdll)
RECEIVER_PIN_FF = {"hd": 4.112, "hdll": 4.512}
RECEIVER_LOAD_FF = {"hd": 7.553, "hdll": 6.904}

DERATE = {"hd": 1.0, "hdll": 0.75}


@pytest.mark.parametrize("twin", ["hd", "hdll"])
def test_receiver_figures_are_the_written_ones(benches, twin):
    bench = benches[(twin, TT)]
    assert bench.receiver_capacitance * 1e3 == pytest.approx(RECEIVER_PIN_FF[twin], rel=1e-3)
    assert bench.receiver_load * 1e3 == pytest.approx(RECEIVER_LOAD_FF[twin], rel=1e-3)


def hand_deck(twin, edge, sections, length, ending):
    """inv_2 at tt with a 50 ps input into met1, with the ladder, its ending and the thresholds written out here."""
    resistance = MET1_OHM_PER_UM * length / sections
    capacitance = MET1_F_PER_UM * length / sections

    # 20 to 80% of the ramp is the 50 ps slew times the derate
    ramp = 0.05e-9 * DERATE[twin] / 0.6
    low, high = (0, 1.8) if edge == "rise" else (1.8, 0)
    out = "fall" if edge == "rise" else "rise"
    first, last = (1.44, 0.36) if out == "fall" else (0.36, 1.44)

    ladder = []
    for k in range(sections):
        ladder.append(f"rl{k} w{k} w{k + 1} {resistance:.6g}")
        ladder.append(f"cl{k} w{k} 0 {capacitance / (2 if k == 0 else 1):.6g}")
    ladder.append(f"cl{sections} w{sections} 0 {capacitance / 2:.6g}")
    return f"""hand stage
.include header.spice
.include cells.spice
.temp 25
.option {testbench.OPTIONS}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
vin a 0 pwl(0 {low} 20p {low} {20e-12 + ramp:.6g} {high})
xdrv a vgnd vnb vpb vpwr w0 sky130_fd_sc_{twin}__inv_2
{chr(10).join(ladder)}
{ending}
.control
tran 1p 2n 0 5p
meas tran cell_delay trig v(a) val=0.9 {edge}=1 targ v(w0) val=0.9 {out}=1
meas tran driver_transition trig v(w0) val={first} {out}=1 targ v(w0) val={last} {out}=1
meas tran far_delay trig v(a) val=0.9 {edge}=1 targ v(w{sections}) val=0.9 {out}=1
meas tran far_transition trig v(w{sections}) val={first} {out}=1 targ v(w{sections}) val={last} {out}=1
.endc
.end
"""


@pytest.mark.parametrize("twin", ["hd", "hdll"])
def test_both_endings_match_a_deck_written_in_the_test(benches, runner, tmp_path, twin):
    # inv_2 into 500 um of met1, ended by inv_2 or by its pin capacitance, at the settled section count, on both
    # input edges
    bench = benches[(twin, TT)]
    given = [stage_of(twin, TT, "inv_2", "met1", 500.0, 0.05, edge) for edge in ("rise", "fall")]
    results = run_stages(benches, given, runner)
    endings = {
        "receiver": f"xrcv w{{n}} vgnd vnb vpb vpwr z sky130_fd_sc_{twin}__inv_2\n"
                    f"cz z 0 {RECEIVER_LOAD_FF[twin]}f",
        "capacitor": f"cend w{{n}} 0 {RECEIVER_PIN_FF[twin]}f",
    }
    files = {"header.spice": bench.models, "cells.spice": bench.netlists["inv_2"]}
    for result in results:
        edge = result.stage.edge
        for termination, ending in endings.items():
            run = result.runs[termination]
            deck = hand_deck(twin, edge, run.sections, 500.0, ending.format(n=run.sections))
            (hand,) = sim.run_sweeps([sim.Sweep(f"hand {termination}", deck, files, {"p": list(FIGURES)})], jobs=1,
                                     cache_dir=None, run_root=tmp_path / f"{edge}_{termination}")
            for name in FIGURES:
                # in ps, because approx allows 1e-12 besides rel; the stage's transitions are library values,
                # the measured time over the derate
                expected = hand.values[name] * 1e12 / (DERATE[twin] if name.endswith("transition") else 1.0)
                print(f"{twin} {edge} {termination} {name}: stage {run.figures[name] * 1e3:.4f} ps, "
                      f"hand {expected:.4f} ps")
                assert run.figures[name] * 1e3 == pytest.approx(expected, rel=0.01), (edge, termination, name)
        assert result.runs["receiver"].figures["cell_delay"] != result.runs["capacitor"].figures["cell_delay"]


def test_elmore_delay_of_a_millimetre_of_met1(benches):
    # 0.893 kohm x (84.7 fF / 2 + 4.112 fF) = 41.5 ps, where the whole line's C would give about 80 ps
    given = stage_of("hd", TT, "inv_2", "met1", 1000.0, 1.5, "fall")
    assert stage.elmore_ns(benches[("hd", TT)], given) == pytest.approx(0.0415, rel=0.01)


def test_far_end_lag_on_a_slow_ramp_is_the_elmore_delay(benches, runner):
    # 1 mm of met1 (RC about 76 ps) behind a driver transition of hundreds of ps
    bench = benches[("hd", TT)]
    given = stage_of("hd", TT, "inv_2", "met1", 1000.0, 1.5, "fall")
    (result,) = run_stages(benches, [given], runner)
    figures = result.runs["capacitor"].figures
    line = bench.wires["met1"]
    assert figures["driver_transition"] * 1e-9 > 5 * line.resistance_ohm(1000.0) * line.capacitance_f(1000.0)
    lag_ps = (figures["far_delay"] - figures["cell_delay"]) * 1000
    print(f"lag {lag_ps:.2f} ps against an Elmore delay of 41.5 ps")
    assert lag_ps == pytest.approx(41.5, rel=0.05)


def test_twice_the_settled_count_in_a_deck_of_its_own_moves_no_figure_past_the_limit(benches, runner):
    # hd buf_8 on 2 mm of met1, where the line is far from lumped
    given = stage_of("hd", TT, "buf_8", "met1", 2000.0, 0.05, "fall")
    (result,) = run_stages(benches, [given], runner)
    bench = benches[("hd", TT)]
    for termination, run in result.runs.items():
        sweep = stage.pair_sweep(bench, [given], (2 * run.sections,))
        (again,) = runner.run([sweep], "second simulation")
        doubled = stage._figures(bench, again.values, "fall", f"{stage.TAGS[termination]}{2 * run.sections}")
        for name in FIGURES:
            assert stage.move_pct(run.figures[name], doubled[name]) <= SETTLED_PCT, (termination, name)


@dataclasses.dataclass
class Recording(Runner):
    decks: list = dataclasses.field(default_factory=list)

    def run(self, sweeps, stage):
        self.decks += [sweep.deck for sweep in sweeps]
        return super().run(sweeps, stage)


def ladders(deck):
    """Resistors of each ladder copy in a deck, by the copy's name."""
    copies = {}
    for line in deck.splitlines():
        found = re.match(r"r(\w+)_\d+ ", line)
        if found:
            copies[found[1]] = copies.get(found[1], 0) + 1
    return copies


def ran(decks):
    """Section counts the decks ran, in order, each held by one copy of each termination."""
    counts = []
    for deck in decks:
        sizes = sorted(ladders(deck).values())
        assert sizes[::2] == sizes[1::2], sizes
        counts += sizes[::2]
    return counts


def test_windows_are_the_doublings_from_8_to_8192():
    assert stage.WINDOWS == ((8, 16, 32, 64), (128, 256), (512, 1024), (2048, 4096), (8192,))


@pytest.mark.parametrize("window", [(8, 16, 32, 64), (128, 256), (512, 1024), (2048, 4096), (8192,)])
def test_deck_of_a_window_holds_a_ladder_of_each_count(benches, window):
    given = stage_of("hd", TT, "inv_2", "met1", 500.0, 0.05, "rise")
    sweep = stage.pair_sweep(benches[("hd", TT)], [given], window)
    assert sorted(ladders(sweep.deck).values()) == sorted(window * 2)


def test_runs_record_their_sections_and_history(benches, tmp_path):
    recording = Recording(jobs=2, cache_dir=None, run_root=tmp_path / "run")
    given = stage_of("hdll", TT, "buf_8", "met1", 3000.0, 0.2, "rise")
    (result,) = run_stages(benches, [given], recording)
    for run in result.runs.values():
        counts = [sections for sections, _ in run.history]
        assert counts[:4] == [8, 16, 32, 64]
        assert counts == ran(recording.decks)
        assert run.sections in counts
        assert dict(run.history)[run.sections] == run.figures
    # the receiver and the capacitor differ, so the two terminations did not share a node
    assert result.runs["receiver"].figures != result.runs["capacitor"].figures


def test_history_follows_the_windows_the_decks_ran(benches, tmp_path, monkeypatch):
    # windows that do not start at 8, one or two counts a deck: the record must name what each deck held
    monkeypatch.setattr(stage, "WINDOWS", ((12,), (24,), (48, 96), (192, 384)))
    recording = Recording(jobs=2, cache_dir=None, run_root=tmp_path / "run")
    given = stage_of("hd", TT, "inv_2", "met1", 500.0, 0.05, "rise")
    (result,) = run_stages(benches, [given], recording)
    assert ran(recording.decks) == [12, 24, 48, 96]
    for run in result.runs.values():
        assert [sections for sections, _ in run.history] == [12, 24, 48, 96]
        assert run.sections in (12, 24, 48)
        assert dict(run.history)[run.sections] == run.figures


def fake_result(item, capacitor, receiver=None):
    runs = {"capacitor": stage.Run(16, capacitor, dict.fromkeys(FIGURES, 0.0), ()),
            "receiver": stage.Run(16, receiver or capacitor, dict.fromkeys(FIGURES, 0.0), ())}
    return stage.StageResult(item, runs, 0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_elmore_check_reports_the_least_and_greatest_ratio_in_either_order(benches, order):
    items = [stage_of("hd", TT, "inv_2", "met1", 1000.0, slew, "rise") for slew in (0.5, 1.0)]
    # 0.892857 ohm/um x 1000 um x (84.742976 fF / 2 + 4.112256 fF)
    elmore = 0.041503342
    results = [fake_result(item, figures(0.1, driver=1.0, far_delay=0.1 + ratio * elmore))
               for item, ratio in zip(items, (0.9, 1.1))][::order]
    found = stage.elmore_check(benches, results, 10)
    assert found["count"] == 2
    assert found["low"] == pytest.approx(0.9) and found["high"] == pytest.approx(1.1)


def test_elmore_check_leaves_out_a_run_just_under_its_span(benches):
    bench = benches[("hd", TT)]
    item = stage_of("hd", TT, "inv_2", "met1", 1000.0, 0.5, "rise")
    line = bench.wires["met1"]
    rc_ns = line.resistance_ohm(1000.0) * line.capacitance_f(1000.0) / 1e-9
    inside = fake_result(item, figures(0.1, driver=10 * rc_ns, far_delay=0.2))
    outside = fake_result(item, figures(0.1, driver=10 * rc_ns * 0.999, far_delay=0.2))
    assert stage.elmore_check(benches, [inside], 10)["count"] == 1
    assert stage.elmore_check(benches, [outside], 10)["count"] == 0


def test_delay_near_zero_is_judged_in_percent_and_can_stop_the_run():
    # a cell delay of 0.01 ps moving by 0.0001 ps a doubling never settles by the percent rule, so the run stops
    # with an error rather than taking a count: inv_2 at ff with a slow rising input on a short line can come near
    sequence = [figures(1e-5 + 1e-7 * (DOUBLINGS - k), far_delay=0.1) for k in range(DOUBLINGS + 1)]
    with pytest.raises(StageError, match="not settled after 9 doublings"):
        settle(sequence)


# terminations

@pytest.mark.parametrize("terminations", [("resistor",), ("capacitor", "resistor"), (), ("capacitor", "capacitor")])
def test_unknown_termination_is_refused(benches, tmp_path, terminations):
    recording = Recording(jobs=2, cache_dir=None, run_root=tmp_path / "run")
    given = stage_of("hd", TT, "inv_2", "met1", 500.0, 0.05, "rise")
    with pytest.raises(StageError, match=re.escape(f"terminations {terminations!r} are not some of receiver, "
                                                   "capacitor, two_piece")):
        run_stages(benches, [given], recording, terminations=terminations)
    assert recording.decks == []


def test_capacitor_termination_alone_gives_the_capacitor_run(benches, tmp_path):
    recording = Recording(jobs=2, cache_dir=None, run_root=tmp_path / "run")
    given = stage_of("hd", TT, "inv_2", "met1", 500.0, 0.05, "rise")
    (alone,) = run_stages(benches, [given], recording, terminations=("capacitor",))
    assert list(alone.runs) == ["capacitor"]
    assert all(name.startswith("c") for deck in recording.decks for name in ladders(deck))
    assert not any("_rcv " in deck for deck in recording.decks)

    # the copies of one deck share its time steps, which moves a figure by a few hundredths of a percent
    (both,) = run_stages(benches, [given], recording)
    assert alone.runs["capacitor"].sections == both.runs["capacitor"].sections
    for name in FIGURES:
        assert alone.runs["capacitor"].figures[name] == pytest.approx(both.runs["capacitor"].figures[name],
                                                                      rel=1e-3), name


# reduced loads

def test_loads_refused_before_any_run(benches, tmp_path):
    recording = Recording(jobs=2, cache_dir=None, run_root=tmp_path / "run")
    rise, fall = (stage_of("hd", TT, "buf_8", "met1", 200.0, 0.05, edge) for edge in ("rise", "fall"))
    pi = Load((2.9, 15.5), (0.09,))
    other = Load((2.8, 15.6), (0.09,))
    cases = [
        ([(rise, {"pi": pi}), (rise, {"pi": pi})], "listed twice"),
        ([(rise, {"pi": pi}), (fall, {"pi": other})], "two loads are named pi"),
        ([(fall, {"pi": other}), (rise, {"pi": pi})], "two loads are named pi"),
        ([(rise, {"pi": pi}), (fall, {})], "no load to run"),
        ([(rise, {})], "no load to run"),
    ]
    for requests, message in cases:
        with pytest.raises(StageError, match=re.escape(message)):
            stage.run_loads(benches, requests, recording)
    assert recording.decks == []


# hd buf_8 at tt with a 50 ps input, a short met1 stage and the fixed met4 stage of the sets
LOAD_STAGES = {"short met1": ("met1", 200.0), "long met4": ("met4", 3000.0)}
LOAD_DECK = Path(__file__).parent / "cases" / "load" / "pi.sp"


@pytest.fixture(scope="module")
def pi_runs(benches, tmp_path_factory):
    root = tmp_path_factory.mktemp("loads")
    runner = Runner(jobs=2, cache_dir=root / "cache", run_root=root / "run")
    bench = benches[("hd", TT)]
    requests = []
    for layer, length in LOAD_STAGES.values():
        for edge in ("rise", "fall"):
            given = stage_of("hd", TT, "buf_8", layer, length, 0.05, edge)
            requests.append((given, {"pi": study.load_of(bench, given, 1)}))
    found = stage.run_loads(benches, requests, runner)
    # one deck a stage for both edges
    assert runner.total.sweeps == 2
    return {(given.layer, given.edge): (loads["pi"], figures["pi"]) for (given, loads), figures in zip(requests, found)}


def pi_deck(header, edge, near_ff, resistance_kohm, far_ff):
    # buf_8 does not invert, so the output edge is the input's
    return sim.render(LOAD_DECK, {
        "options": testbench.OPTIONS,
        "near": f"{near_ff:.9g}f",
        "resistance": f"{resistance_kohm:.9g}k",
        "far": f"{far_ff:.9g}f",
        "ramp": testbench.ramp_pwl(header, "vin", 0.05, edge, 6e-9),
        "step": "1p",
        "stop": "3n",
        "delay": testbench.delay_meas(header, "cell_delay", "in", edge, "near", edge),
        "transition": testbench.transition_meas(header, "driver_transition", "near", edge),
    })


def run_pi_deck(benches, folder, deck):
    files = {"header.spice": benches[("hd", TT)].models, "cells.spice": kit.cell_netlist("hd", "buf_8")}
    (hand,) = sim.run_sweeps([sim.Sweep("pi from its own deck", deck, files, {"p": list(stage.LOAD_FIGURES)})], jobs=1,
                             cache_dir=None, run_root=folder)
    # seconds to ns, and hd's derate is 1
    return {name: value / 1e-9 for name, value in hand.values.items()}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("name", list(LOAD_STAGES))
def test_pi_run_matches_a_deck_written_in_the_test(benches, pi_runs, tmp_path, name, edge):
    layer, _ = LOAD_STAGES[name]
    pi, figures = pi_runs[(layer, edge)]
    (near, far), (resistance,) = pi.capacitances, pi.resistances
    hand = run_pi_deck(benches, tmp_path, pi_deck(benches[("hd", TT)].header, edge, near, resistance, far))
    for figure in stage.LOAD_FIGURES:
        print(f"{name} {edge} {figure}: run_loads {figures[figure] * 1e3:.4f} ps, hand {hand[figure] * 1e3:.4f} ps")
        assert figures[figure] == pytest.approx(hand[figure], rel=2e-3), figure


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_swapped_pi_on_the_long_stage_moves_the_delay_past_the_bound(benches, pi_runs, tmp_path, edge):
    pi, figures = pi_runs[("met4", edge)]
    (near, far), (resistance,) = pi.capacitances, pi.resistances
    swapped = run_pi_deck(benches, tmp_path, pi_deck(benches[("hd", TT)].header, edge, far, resistance, near))
    # the bound is 5% or 2 ps, whichever is larger
    bound = max(0.05 * figures["cell_delay"], 0.002)
    print(f"{edge}: cell delay {figures['cell_delay'] * 1e3:.2f} ps, swapped {swapped['cell_delay'] * 1e3:.2f} ps")
    assert abs(swapped["cell_delay"] - figures["cell_delay"]) > bound


# the two-piece receiver

# made-up curves over 10, 100 and 1000 ps in pF, each value its own, so that a swapped name or edge shows
CURVE_INDEX = (0.01, 0.1, 1.0)
CURVES = {
    "receiver_capacitance1_rise": (0.0031, 0.0032, 0.0034),
    "receiver_capacitance1_fall": (0.0041, 0.0042, 0.0044),
    "receiver_capacitance2_rise": (0.0051, 0.0052, 0.0054),
    "receiver_capacitance2_fall": (0.0061, 0.0062, 0.0064),
}


def curved_library(folder):
    """The committed library of hd at tt with the made-up curves on every input pin."""
    header = kit.read_header("hd", TT)
    _, models = read_library(Path(stage.LIB) / f"{header.library}.lib")
    for model in models:
        for pin in model.pins:
            if pin.direction == "input":
                pin.receiver_capacitance = {name: Curve(CURVE_INDEX, values) for name, values in CURVES.items()}
    write_library(Path(folder) / f"{header.library}.lib", header, models, "test")


@pytest.fixture(scope="module")
def curved(tmp_path_factory):
    folder = tmp_path_factory.mktemp("curved")
    curved_library(folder)
    return {("hd", TT): Bench.load("hd", TT, library_dir=folder)}


# 550 ps is halfway along the last interval, so each value is halfway between its last two
@pytest.mark.parametrize("cell, edge, far, c1, c2", [
    ("inv_2", "rise", "fall", 0.0043, 0.0063),
    ("inv_2", "fall", "rise", 0.0033, 0.0053),
    ("buf_8", "rise", "rise", 0.0033, 0.0053),
    ("buf_8", "fall", "fall", 0.0043, 0.0063),
])
def test_two_piece_takes_the_curves_of_the_far_end_edge(curved, cell, edge, far, c1, c2):
    values = curved[("hd", TT)].two_piece(stage_of("hd", TT, cell, "met1", 100.0, 0.05, edge), 0.55)
    assert (values.edge, values.transition) == (far, 0.55)
    assert values.c1 == pytest.approx(c1, rel=1e-9) and values.c2 == pytest.approx(c2, rel=1e-9)


def test_two_piece_lookup_in_the_first_interval(curved):
    # 55 ps is halfway from 10 to 100 ps, and a falling input gives inv_2 a rising far end
    values = curved[("hd", TT)].two_piece(stage_of("hd", TT, "inv_2", "met1", 100.0, 0.05, "fall"), 0.055)
    assert values.c1 == pytest.approx(0.00315, rel=1e-9) and values.c2 == pytest.approx(0.00515, rel=1e-9)


@pytest.mark.parametrize("transition", [0.0099, 1.01])
def test_two_piece_lookup_outside_the_curves_is_refused(curved, transition):
    given = stage_of("hd", TT, "inv_2", "met1", 100.0, 0.05, "rise")
    message = (f"{given.name}: outside the receiver's receiver_capacitance1_fall, input transition {transition:g} "
               "lies outside index_1 [0.01, 1]")
    with pytest.raises(StageError, match=re.escape(message)):
        curved[("hd", TT)].two_piece(given, transition)


def test_library_without_receiver_curves_refuses_the_two_piece_receiver(benches, tmp_path):
    # the committed library with its receiver_capacitance groups cut out of the text
    name = "sky130_fd_sc_hd__tt_025C_1v80.lib"
    text = (stage.LIB / name).read_text()
    (tmp_path / name).write_text(re.sub(r"\n      receiver_capacitance \(\) \{.*?\n      \}", "", text, flags=re.S))
    bench = Bench.load("hd", TT, library_dir=tmp_path)
    assert bench.receiver_curves is None
    benches = {**benches, ("hd", TT): bench}
    given = stage_of("hd", TT, "inv_2", "met1", 100.0, 0.05, "rise")
    message = ("sky130_fd_sc_hd__tt_025C_1v80.lib carries no receiver_capacitance on sky130_fd_sc_hd__inv_2 pin A, "
               "so the two-piece receiver cannot be run")
    with pytest.raises(StageError, match=re.escape(message)):
        bench.two_piece(given, 0.1)
    recording = Recording(jobs=2, cache_dir=None, run_root=tmp_path / "run")
    with pytest.raises(StageError, match=re.escape(message)):
        stage.run_two_piece(benches, [fake_result(given, figures(0.1))], recording)
    assert recording.decks == []


def control_blocks(deck):
    """The control lines before each transient of a deck."""
    lines = deck.splitlines()
    blocks, block = [], []
    for line in lines[lines.index(".control") + 1:]:
        if line.startswith("tran "):
            blocks.append(block)
            block = []
        else:
            block.append(line)
    return blocks


def test_two_piece_deck_holds_each_edge_values_before_its_transient(benches):
    bench = benches[("hd", TT)]
    rise, fall = (stage_of("hd", TT, "inv_2", "met1", 100.0, 0.05, edge) for edge in ("rise", "fall"))
    # the rising input's far end falls and takes C2 - C1 = 3.1 fF, the falling one's rises with C2 below C1
    values = {"rise": TwoPiece("fall", 0.1, 0.0031, 0.0062), "fall": TwoPiece("rise", 0.2, 0.0045, 0.0039)}
    sweep = stage.pair_sweep(bench, [rise, fall], (8, 16), ("two_piece",), values)
    lines = sweep.deck.splitlines()
    for sections in (8, 16):
        tag, far = f"t{sections}", f"t{sections}_{sections}"
        assert f"c{tag}_end {far} 0 3.1e-15" in lines
        assert f"c{tag}_step {far} {tag}_hold 3.1e-15" in lines
        assert f"v{tag}_sense {tag}_sense 0 0" in lines
        # the hold node follows the far end to half of 1.8 V on either edge
        assert (f"b{tag}_hold {tag}_hold 0 v = v({tag}_sense) * min(v({far}), 0.9) + (1 - v({tag}_sense)) * "
                f"max(v({far}), 0.9)") in lines

    first, second = control_blocks(sweep.deck)
    assert [line for line in first if not line.startswith("alter @vin")] == [
        "alter ct8_end = 3.1e-15", "alter ct8_step = 3.1e-15", "alter @vt8_sense[dc] = 0",
        "alter ct16_end = 3.1e-15", "alter ct16_step = 3.1e-15", "alter @vt16_sense[dc] = 0"]
    assert [line for line in second if line.startswith(("alter c", "alter @vt"))] == [
        "alter ct8_end = 4.5e-15", "alter ct8_step = -6e-16", "alter @vt8_sense[dc] = 1",
        "alter ct16_end = 4.5e-15", "alter ct16_step = -6e-16", "alter @vt16_sense[dc] = 1"]
    assert second.index("destroy all") < second.index("alter ct8_end = 4.5e-15")

    # nothing of the other endings
    assert sorted(ladders(sweep.deck)) == ["t16", "t8"]
    assert "_rcv " not in sweep.deck
    assert sweep.files["cells.spice"] == bench.netlists["inv_2"] + "\n"


def test_two_piece_values_missing_or_of_the_wrong_edge_are_refused(benches, tmp_path):
    bench = benches[("hd", TT)]
    rise = stage_of("hd", TT, "inv_2", "met1", 100.0, 0.05, "rise")
    with pytest.raises(StageError, match="given the values of a rise far end, and the far end falls"):
        stage.pair_sweep(bench, [rise], (8,), ("two_piece",), {"rise": TwoPiece("rise", 0.1, 0.003, 0.004)})
    with pytest.raises(StageError, match="the two-piece receiver is given no C1 and C2"):
        stage.pair_sweep(bench, [rise], (8,), ("two_piece",), {"fall": TwoPiece("rise", 0.1, 0.003, 0.004)})
    recording = Recording(jobs=2, cache_dir=None, run_root=tmp_path / "run")
    with pytest.raises(StageError, match="the two-piece receiver is given no C1 and C2"):
        run_stages(benches, [rise], recording, terminations=("two_piece",))
    assert recording.decks == []


# lookup rounds

def scripted(transitions):
    """A simulate for two_piece_rounds that gives each stage the far-end transitions of its script in turn."""
    calls = []

    def simulate(stages, values):
        calls.append({item: values[item] for item in stages})
        results = []
        for item in stages:
            run = stage.Run(16, figures(0.1, far=transitions[item].pop(0)), dict.fromkeys(FIGURES, 0.0), ())
            results.append(stage.StageResult(item, {"two_piece": run}, 0.01))
        return results
    return simulate, calls


def test_lookup_rounds_are_four():
    assert (LOOKUP_ROUNDS, LOOKUP_PCT) == (4, 1.0)


def test_lookup_settles_on_a_move_just_under_the_limit_in_the_last_round(curved):
    quick, slow = (stage_of("hd", TT, "inv_2", "met1", 100.0, 0.05, edge) for edge in ("rise", "fall"))
    # both capacitor runs give 100 ps; quick moves 0.5% in its first round and slow 0.999% in its fourth
    last = 0.13 * (1 + 0.999 / 100)
    simulate, calls = scripted({quick: [0.1005], slow: [0.2, 0.15, 0.13, last]})
    done = stage.two_piece_rounds(curved, [fake_result(item, figures(0.1, far=0.1)) for item in (quick, slow)],
                                  simulate)
    assert [list(call) for call in calls] == [[quick, slow], [slow], [slow], [slow]]
    assert [call[slow].transition for call in calls] == [0.1, 0.2, 0.15, 0.13]
    assert [result.rounds for result in done] == [1, 4]
    assert done[1].lookups == (0.1, 0.2, 0.15, 0.13)
    assert done[1].runs["two_piece"].figures["far_transition"] == last

    # slow's far end rises and keeps the rise curves at 130 ps, a thirtieth of the way from 100 to 1000 ps
    assert done[1].two_piece.edge == "rise"
    assert done[1].two_piece.c1 == pytest.approx(0.0032 + 0.0002 / 30, rel=1e-9)
    assert done[1].two_piece.c2 == pytest.approx(0.0052 + 0.0002 / 30, rel=1e-9)
    assert done[0].two_piece.c1 == pytest.approx(0.0042, rel=1e-9)
    assert set(done[0].runs) == {"receiver", "capacitor", "two_piece"}


def test_lookup_still_moving_just_past_the_limit_after_the_last_round_stops(curved):
    given = stage_of("hd", TT, "inv_2", "met1", 100.0, 0.05, "rise")
    simulate, calls = scripted({given: [0.2, 0.15, 0.13, 0.13 * (1 + 1.001 / 100)]})
    message = f"{given.name}: the two-piece receiver's far-end transition still moves 1.001% after 4 lookup rounds"
    with pytest.raises(StageError, match=re.escape(message)):
        stage.two_piece_rounds(curved, [fake_result(given, figures(0.1, far=0.1))], simulate)
    assert len(calls) == 4


# the two-piece receiver in ngspice

TWO_PIECE_STAGES = [stage_of("hd", TT, "inv_2", "met1", 200.0, 0.05, edge) for edge in ("rise", "fall")]


@pytest.fixture(scope="module")
def two_piece_runs(benches, tmp_path_factory):
    """hd inv_2 on 200 um of met1 ended by its pin capacitance, and by two-piece receivers whose C1 is that
    capacitance and whose C2 is the same, twice it or half of it."""
    runner = Runner(jobs=2, cache_dir=None, run_root=tmp_path_factory.mktemp("two_piece") / "run")
    bench = benches[("hd", TT)]
    pin = bench.receiver_capacitance
    capacitor = {result.stage.edge: result.runs["capacitor"].figures
                 for result in run_stages(benches, TWO_PIECE_STAGES, runner, terminations=("capacitor",))}
    found = {}
    for name, c2 in (("equal", pin), ("larger", 2 * pin), ("smaller", pin / 2)):
        values = {item: TwoPiece(bench.out_edge(item), 0.1, pin, c2) for item in TWO_PIECE_STAGES}
        for result in run_stages(benches, TWO_PIECE_STAGES, runner, terminations=("two_piece",), two_piece=values):
            found[(name, result.stage.edge)] = result.runs["two_piece"].figures
    return capacitor, found


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_two_piece_of_equal_capacitances_is_the_capacitor(two_piece_runs, edge):
    capacitor, found = two_piece_runs
    for name in FIGURES:
        assert found[("equal", edge)][name] == pytest.approx(capacitor[edge][name], rel=1e-3), name


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("name, sign", [("larger", 1), ("smaller", -1)])
def test_c2_acts_past_the_threshold_alone(two_piece_runs, edge, name, sign):
    # both delays end where the far end crosses the threshold, before C2 takes over, so only the transitions move
    capacitor, found = two_piece_runs
    figures_found = found[(name, edge)]
    for figure in ("cell_delay", "far_delay"):
        assert figures_found[figure] == pytest.approx(capacitor[edge][figure], rel=1e-3), figure
    move = (figures_found["far_transition"] / capacitor[edge]["far_transition"] - 1) * 100
    print(f"{name} {edge}: far-end transition moves {move:+.2f}%")
    assert sign * move > 1


def test_two_piece_rounds_in_ngspice_end_within_the_limit(curved, tmp_path):
    runner = Runner(jobs=2, cache_dir=None, run_root=tmp_path / "run")
    given = [stage_of("hd", TT, "inv_2", "met4", 50.0, 0.2, edge) for edge in ("rise", "fall")]
    done = stage.run_two_piece(curved, run_stages(curved, given, runner), runner)
    for result in done:
        transition = result.runs["two_piece"].figures["far_transition"]
        print(f"{result.stage.name}: {result.rounds} rounds, lookups {result.lookups}, last run {transition:.6g}")
        assert 1 <= result.rounds <= LOOKUP_ROUNDS
        assert result.two_piece.transition == result.lookups[-1]
        assert stage.move_pct(result.two_piece.transition, transition) < LOOKUP_PCT
