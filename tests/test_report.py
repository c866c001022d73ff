import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from brwire import report, rules, stage, study
from brwire.characterize import Characterized
from brwire.grid import Refined, Round
from brwire.reduce import Load
from brwire.rules import MapRow
from brwire.sim import Phase

ROOT = Path(__file__).resolve().parent.parent
HEADER = SimpleNamespace(library="sky130_fd_sc_hd__tt_025C_1v80", derate=1.0, cap_unit_f=1e-12, time_unit_s=1e-9)


def done(worst=0.5):
    rounds = [Round(9, [], [], [], worst, ((0.15, 0.001), "cell_rise"))]
    return [Characterized("inv_2", 0.2, (0.004, 0.0041), Refined((0.1, 0.2), (0.001, 0.002), {}, rounds, True))]


def setup(cpu_s, simulated):
    return SimpleNamespace(header=HEADER, corner="tt_025C_1v80",
                           total=Phase(sweeps=3, points=12, cpu_s=cpu_s, simulated=simulated))


def test_report_keeps_the_record_of_the_run_that_made_it(tmp_path):
    path = tmp_path / "report.md"
    assert report.write_characterisation(path, setup(2.5, "2026-12-19"), done(), "brwire characterize", "commit abc")
    first = path.read_text()
    assert "the last of them on 2026-12-19, with 2.5 s of ngspice CPU time" in first

    assert not report.write_characterisation(path, setup(2.7, "2026-12-20"), done(), "brwire characterize", "commit abc")
    assert path.read_text() == first

    assert report.write_characterisation(path, setup(2.7, "2026-12-20"), done(0.6), "brwire characterize", "commit abc")
    assert "2.7 s" in path.read_text() and "| 0.600 |" in path.read_text()
    assert report.write_characterisation(path, setup(2.7, "2026-12-20"), done(0.6), "brwire characterize", "commit def")
    assert "from the sources of commit def" in path.read_text()


def provenance_in(tree, *inputs):
    code = f"from brwire import report; print(report.provenance({list(inputs)!r}))"
    return subprocess.run([sys.executable, "-c", code], cwd=tree, capture_output=True, text=True, check=True).stdout.strip()


def git(tree, *words):
    return subprocess.run(["git", *words], cwd=tree, capture_output=True, text=True, check=True).stdout.strip()


def test_provenance_names_the_last_commit_of_the_sources(tmp_path):
    tree = tmp_path / "tree"
    for name in ("brwire", "decks", "lib"):
        shutil.copytree(ROOT / name, tree / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", tree)
    # the project's ignore list, so that bytecode written on import is not taken for a changed source
    shutil.copy(ROOT / ".gitignore", tree)
    git(tree, "init", "-q")
    git(tree, "add", ".")
    git(tree, "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "sources")
    sources = git(tree, "rev-parse", "--short", "HEAD")

    # a later commit of generated files alone does not move it
    (tree / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text("regenerated\n")
    git(tree, "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-am", "libraries")
    assert provenance_in(tree) == f"commit {sources}"

    # nor does an uncommitted generated file, while a changed source or input does
    (tree / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text("again\n")
    assert provenance_in(tree) == f"commit {sources}"
    index = "lib/sky130_fd_sc_hd__tt_025C_1v80.index.json"
    (tree / index).write_text("{}\n")
    assert provenance_in(tree, index) == f"commit {sources} with uncommitted changes to its sources"
    assert provenance_in(tree) == f"commit {sources}"
    (tree / "decks" / "arc.sp").write_text("changed\n")
    assert provenance_in(tree) == f"commit {sources} with uncommitted changes to its sources"


def test_provenance_outside_a_checkout(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "brwire", tree / "brwire", ignore=shutil.ignore_patterns("__pycache__"))
    assert provenance_in(tree) == "no git commit (run outside a checkout)"


@pytest.mark.parametrize("order", [1, -1])
def test_stage_report_spans_the_receiver_differences_in_either_order(tmp_path, order):
    benches = {("hd", "tt_025C_1v80"): stage.Bench.load("hd", "tt_025C_1v80")}
    items = [stage.stage_of("hd", "tt_025C_1v80", "inv_2", "met4", length, 0.05, "rise") for length in (100.0, 200.0)]
    capacitor = {"cell_delay": 0.1, "driver_transition": 0.1, "far_delay": 0.1, "far_transition": 0.1}
    results = []
    for item, share, move in zip(items, (0.9, 1.05), (0.1, 0.3)):
        receiver = {name: value * share for name, value in capacitor.items()}
        runs = {"receiver": stage.Run(16, receiver, dict.fromkeys(capacitor, move), ()),
                "capacitor": stage.Run(32, capacitor, dict.fromkeys(capacitor, 0.0), ())}
        results.append(stage.StageResult(item, runs, 0.01))
    path = tmp_path / "stage.md"
    report.write_stages(path, results[::order], benches, "brwire stages", "commit 0000000", Phase(),
                        {"span": 10, "count": 0, "low": float("nan"), "high": float("nan")})
    text = path.read_text()
    assert "| hd | tt_025C_1v80 | inv_2 | met4 | 2 | -10.00 to +5.00 | -10.00 to +5.00 |" in text
    assert "worst move of any of the four figures there is 0.300%" in text
    assert "ranges over 16, 32" in text
    assert "No run of the set qualifies." in text


# reduced loads

TT = "tt_025C_1v80"


def limit(cell, layer, length_um):
    return study.Limit("hd", TT, cell, layer, 1.0, 0.004, 1.5, 1.5, length_um, length_um, "length", 0.5, None, None)


def committed(order):
    buf_8 = [(stage.stage_of("hd", TT, "buf_8", "met1", length, 0.05, edge), chosen) for length, edge, chosen in
             ((100.0, "rise", 1), (500.0, "fall", 1), (1000.0, "fall", 1), (1000.0, "rise", 2), (2000.0, "rise", 1))]
    buf_8 += [(stage.stage_of("hd", TT, "buf_8", "met4", length, 0.05, "rise"), 1) for length in (300.0, 3000.0)]
    inv_2 = [(stage.stage_of("hd", TT, "inv_2", "met1", length, 0.05, "fall"), chosen)
             for length, chosen in ((50.0, 2), (800.0, 1))]
    entries = (buf_8 + inv_2)[::order]
    stages = [("dev" if index % 2 else "held_out", f"stage{index}", item) for index, (item, _) in enumerate(entries)]
    orders = {f"stage{index}": chosen for index, (_, chosen) in enumerate(entries)}
    limits = [limit("buf_8", "met1", 4000.0), limit("buf_8", "met4", 4000.0), limit("inv_2", "met1", 1500.0)]
    return study.Study(limits, stages, orders)


@pytest.mark.parametrize("order", [1, -1])
def test_pi_ranges_stop_below_the_first_higher_order(order):
    ranges = {item["key"]: item for item in report.pi_ranges(committed(order), {})}
    first = (stage.stage_of("hd", TT, "buf_8", "met1", 1000.0, 0.05, "rise"), 2)
    # the order 1 at 2000 um past the order 2 at 1000 um, and the fall edge at 1000 um, are not below it
    assert ranges[("hd", TT, "buf_8", "met1")] == {"key": ("hd", TT, "buf_8", "met1"), "limit_um": 4000.0,
                                                   "stages": 5, "higher": 1, "pi_up_to_um": 500.0, "first": first}
    assert ranges[("hd", TT, "buf_8", "met4")] == {"key": ("hd", TT, "buf_8", "met4"), "limit_um": 4000.0,
                                                   "stages": 2, "higher": 0, "pi_up_to_um": 3000.0, "first": None}
    inv_2 = ranges[("hd", TT, "inv_2", "met1")]
    assert (inv_2["limit_um"], inv_2["stages"], inv_2["higher"], inv_2["pi_up_to_um"]) == (1500.0, 2, 1, None)
    assert inv_2["first"][0].length_um == 50.0
    assert len(ranges) == 3


def load_row(length, edge, slew, order, load, line, pi_figures, figures, sections):
    item = stage.stage_of("hd", TT, "buf_8", "met1", length, slew, edge)
    pi = Load(load.capacitances[:1] + load.capacitances[-1:], load.resistances[:1])
    return report.LoadRow(item, f"stage-{length:g}", order, pi, load, stage.Run(sections, line, {}, ()),
                          pi_figures, figures)


def load_figures(delay, transition):
    return {"cell_delay": delay, "driver_transition": transition}


def load_rows():
    # delay and transition in ns: the full line, the pi and the chosen load
    return [
        load_row(100.0, "rise", 0.05, 1, Load((2.0, 8.0), (0.05,)), load_figures(0.030, 0.050),
                 load_figures(0.0306, 0.049), load_figures(0.0306, 0.049), 16),
        load_row(4000.0, "fall", 0.1, 3, Load((10.5, 40.25, 60.0, 90.1), (0.2, 0.4, 0.6)), load_figures(0.400, 0.300),
                 load_figures(0.420, 0.291), load_figures(0.402, 0.2985), 256),
        load_row(2000.0, "rise", 0.2, 2, Load((8.0, 60.0, 112.0), (0.3, 0.6)), load_figures(0.250, 0.200),
                 load_figures(0.230, 0.202), load_figures(0.2505, 0.200), 64),
    ]


LOAD_BENCHES = {("hd", TT): SimpleNamespace(header=SimpleNamespace(time_unit_s=1e-9))}


@pytest.mark.parametrize("order", [1, -1])
def test_load_report_renders_every_stage_by_hand(tmp_path, order):
    path = tmp_path / "load.md"
    ranges = report.pi_ranges(committed(1), {})
    assert report.write_load(path, load_rows()[::order], LOAD_BENCHES, ranges, "brwire stages", "commit 0000000",
                             Phase(sweeps=2, cpu_s=1.5, simulated="2026-12-20"))
    lines = path.read_text().splitlines()

    # shares of 5% or 2 ps, whichever is larger: the 30 ps delay at 100 um is held to 2 ps, so 0.6 ps is 0.300,
    # and the worst pi delay is 20 ps against 12.5 ps at 2000 um
    assert "| hd | tt_025C_1v80 | buf_8 | 3 | 1: 1, 2: 1, 3: 1 | 0.300 | 0.400 | 1.600 | 0.600 |" in lines

    assert "| hd | tt_025C_1v80 | buf_8 | met1 | 4000 | 5 | 1 | 500 | 1000 um, rise, 50 ps, order 2 |" in lines
    assert "| hd | tt_025C_1v80 | buf_8 | met4 | 4000 | 2 | 0 | 3000 | none |" in lines
    assert "| hd | tt_025C_1v80 | inv_2 | met1 | 1500 | 2 | 1 | none | 50 um, fall, 50 ps, order 2 |" in lines

    # 100 um opens its band, 4000 um closes the last, and 2000 um takes the larger pi error of either stage
    assert ("| Twin | Cell | Layer | 20 to 100 um | 100 to 300 um | 300 to 1000 um | 1000 to 2000 um | "
            "2000 to 4000 um |") in lines
    assert "| hd | buf_8 | met1 | - | +2.00 / -2.00 | - | - | -8.00 / -3.00 |" in lines

    rows = [
        "| buf_8 | A-X | rise | none | met1 | 100 | 50 | 16 | 1 | C1 2, R1 50, C2 8 | 30.00 / 30.60 | "
        "50.00 / 49.00 | +2.00 / -2.00 | +2.00 / -2.00 |",
        "| buf_8 | A-X | fall | none | met1 | 4000 (limit) | 100 | 256 | 3 | C1 10.5, R1 200, C2 40.25, R2 400, C3 60, "
        "R3 600, C4 90.1 | 400.00 / 402.00 | 300.00 / 298.50 | +0.50 / -0.50 | +5.00 / -3.00 |",
        "| buf_8 | A-X | rise | none | met1 | 2000 | 200 | 64 | 2 | C1 8, R1 300, C2 60, R2 600, C3 112 | "
        "250.00 / 250.50 | 200.00 / 200.00 | +0.20 / +0.00 | -8.00 / +1.00 |",
    ]
    assert [line for line in lines if line.startswith("| buf_8 |")] == rows[::order]
    assert "The loads were simulated in 2 sweeps, the last of them on 2026-12-20, with 1.5 s" in lines[-1]


def test_load_report_on_unchanged_figures_is_left_as_it_is(tmp_path):
    path = tmp_path / "load.md"
    ranges = report.pi_ranges(committed(1), {})
    assert report.write_load(path, load_rows(), LOAD_BENCHES, ranges, "brwire stages", "commit abc",
                             Phase(sweeps=2, cpu_s=1.5, simulated="2026-12-19"))
    first = path.read_text()

    assert not report.write_load(path, load_rows(), LOAD_BENCHES, ranges, "brwire stages", "commit abc",
                                 Phase(sweeps=4, cpu_s=2.5, simulated="2026-12-20"))
    assert path.read_text() == first

    changed = load_rows()
    changed[0].figures = load_figures(0.0307, 0.049)
    assert report.write_load(path, changed, LOAD_BENCHES, ranges, "brwire stages", "commit abc",
                             Phase(sweeps=4, cpu_s=2.5, simulated="2026-12-20"))
    assert "30.00 / 30.70" in path.read_text() and "2.5 s" in path.read_text()


# the order rules compared

def compared_row(identity, length, line, by_order, orders):
    item = stage.stage_of("hd", TT, "buf_8", "met1", length, 0.05, "rise")
    row = report.LoadRow(item, identity, orders["intrinsic"], None, None, stage.Run(32, load_figures(*line), {}, ()),
                         orders=orders, by_order={order: load_figures(*pair) for order, pair in by_order.items()})
    return row


def comparison():
    # delay and transition in ns. Stage a: the pi is 4 ps off 100 ps (0.8 of 5 ps) and 9.5 ps off 200 ps (0.95 of
    # 10 ps); order 2 is 0.5 ps and 1 ps off (0.1 and 0.1). Stage b: the pi is 2.5 ps off 10 ps (1.25 of 2 ps);
    # order 2 is 0.19 ps off 10 ps (0.095) and 0.5 ps off 50 ps (0.2 of 2.5 ps)
    rows = [compared_row("a", 1500.0, (0.100, 0.200), {1: (0.104, 0.1905), 2: (0.1005, 0.201)},
                         {"next": 1, "intrinsic": 2}),
            compared_row("b", 2100.0, (0.010, 0.050), {1: (0.0125, 0.050), 2: (0.01019, 0.0505)},
                         {"next": 1, "intrinsic": 2})]
    # the present rule falls from order 2 to 1 at 3000 um, where a dip stage is run; the pi is 3 ps off 100 ps
    dips = [compared_row("d", 3000.0, (0.100, 0.200), {1: (0.103, 0.200), 3: (0.1001, 0.2002)},
                         {"next": 1, "intrinsic": 3})]
    grid = [MapRow(("hd", TT, "buf_8", "met1"), "rise", 0.05, (1000.0, 2000.0, 3000.0),
                   {"next": (1, 2, 1), "intrinsic": (1, 2, 3)})]
    units = {("hd", TT): 1e-9}
    scores = [rules.score(name, [(row.identity, row.orders[name], row.shares(row.orders[name], 1e-9))
                                 for row in rows + dips]) for name in ("next", "intrinsic")]
    return report.Comparison(scores, "intrinsic", rules.pick(scores), grid, dips, [["next"]]), rows, units


def test_rules_compared_written_out():
    found, rows, units = comparison()
    assert found.picked == "intrinsic"
    lines = report.comparison_lines(found, rows, units)
    assert ("| next | the ramp fitted on the lumped total | the next order | a move of 0.5% |") in lines
    assert ("| intrinsic | a ramp of the table's transition at its smallest load | the converged ladder | "
            "0.1 of the bound |") in lines
    assert ("| next | development: 2 | 1: 2 | 2 | 1.250 (b, order 1) | 0.950 (a, order 1) | 1 | 1 |") in lines
    assert ("| next | dip: 1 | 1: 1 | 1 | 0.600 (d, order 1) | 0.000 (d, order 1) | 0 | 1 |") in lines
    assert ("| intrinsic | development: 2 | 2: 2 | 4 | 0.100 (a, order 2) | 0.200 (b, order 2) | 0 | 0 |") in lines
    assert ("| intrinsic | dip: 1 | 3: 1 | 3 | 0.020 (d, order 3) | 0.020 (d, order 3) | 0 | 0 |") in lines
    assert "The scores over both kinds of stage pick the rule intrinsic, and the adopted rule is intrinsic." in lines
    # stage a's pi at 0.95 of the bound stays off the list of stages outside it
    start = lines.index("| Rule | Stage | Order | Delay share | Transition share |") + 2
    assert lines[start:lines.index("", start)] == ["| next | b | 1 | 1.250 | 0.000 |"]

    # the map: a dash where the band holds no length, and a v where the present rule falls
    assert "| hd | tt_025C_1v80 | buf_8 | met1 | rise | - | - | 1 / 1 | - | 2 / 2 | - | 1v / 3 | - |" in lines
    assert "| hd | tt_025C_1v80 | buf_8 | met1 | rise | 50 | 3000 | next | 1: 0.600 / 0.000 | 3: 0.020 / 0.020 |" \
        in lines


def test_rules_compared_in_the_load_report(tmp_path):
    found, rows, _ = comparison()
    for row in rows:
        row.pi, row.load = Load((2.0, 8.0), (0.05,)), Load((1.0, 4.0, 5.0), (0.02, 0.03))
        row.pi_figures, row.figures = row.by_order[1], row.by_order[2]
    path = tmp_path / "load.md"
    report.write_load(path, rows, LOAD_BENCHES, report.pi_ranges(committed(1), {}), "brwire stages", "commit abc",
                      Phase(sweeps=2, cpu_s=1.5, simulated="2026-12-20"), found)
    text = path.read_text()
    assert text.index("## The order rules compared") < text.index("## The map of orders") < \
        text.index("## The dip stages") < text.index("## Where the pi alone is chosen")
    assert ("The order is the lowest at which the driving-point delay and transition of the linear driver on the "
            "load come within 0.1 of the bound (5% or 2 ps, whichever is larger) of the same driver's on the "
            "converged ladder, with a ramp of the table's transition at its smallest load as the source.") in text


# the two-piece receiver

RECEIVER_BENCHES = {("hd", TT): SimpleNamespace(
    header=SimpleNamespace(time_unit_s=1e-9, cap_unit_f=1e-12, input_rise=0.5, input_fall=0.5),
    receiver_capacitance=0.004112)}


def receiver_figures(cell_delay, driver_transition, far_delay, far_transition):
    return {"cell_delay": cell_delay, "driver_transition": driver_transition, "far_delay": far_delay,
            "far_transition": far_transition}


def receiver_result(length, edge, capacitor, two_piece, lookups):
    item = stage.stage_of("hd", TT, "inv_2", "met1", length, 0.05, edge)
    # the real receiver's bounds are 5 ps, 2 ps, 5.5 ps and 3 ps
    receiver = receiver_figures(0.100, 0.040, 0.110, 0.060)
    runs = {name: stage.Run(16, figures, {}, ()) for name, figures in
            (("receiver", receiver), ("capacitor", capacitor), ("two_piece", two_piece))}
    values = stage.TwoPiece(stage.testbench.OPPOSITE[edge], lookups[-1], 0.0037, 0.0045)
    return stage.ReceiverResult(item, runs, values, lookups)


def receiver_results():
    # shares of the capacitor 1.2, 0.5, 0.545, 1.3 and 1.4, 0.2, 1.091, 0.1; of the two-piece 0.2, 0.3, 0.382,
    # 0.4 and 0.7, 0.4, 0, 0.1
    return [
        receiver_result(100.0, "rise", receiver_figures(0.106, 0.041, 0.113, 0.0639),
                        receiver_figures(0.101, 0.0406, 0.1121, 0.0612), (0.05,)),
        receiver_result(200.0, "fall", receiver_figures(0.093, 0.0404, 0.104, 0.0603),
                        receiver_figures(0.1035, 0.0392, 0.110, 0.0597), (0.05, 0.06)),
    ]


@pytest.mark.parametrize("order", [1, -1])
def test_receiver_summary_takes_the_worst_share_in_either_order(order):
    summary, by_figure = report.receiver_summary(receiver_results()[::order], RECEIVER_BENCHES)
    for ending, outside, worst in (("capacitor", 4, 1.4), ("two_piece", 0, 0.7)):
        share, result, name = summary[ending]["worst"]
        assert (summary[ending]["outside"], summary[ending]["count"]) == (outside, 8)
        assert share == pytest.approx(worst) and (result.stage.length_um, name) == (200.0, "cell_delay")
    assert by_figure == {("capacitor", "cell_delay"): 2, ("capacitor", "driver_transition"): 0,
                         ("capacitor", "far_delay"): 1, ("capacitor", "far_transition"): 1,
                         **{("two_piece", name): 0 for name in stage.FIGURES}}


@pytest.mark.parametrize("order", [1, -1])
def test_receiver_report_renders_every_stage_edge_by_hand(tmp_path, order):
    path = tmp_path / "receiver.md"
    measurement = ["## Receiver curves", "", "The curves of the engineer's own measurement."]
    assert report.write_receiver(path, receiver_results()[::order], RECEIVER_BENCHES, "dev", 300.0, "brwire receiver",
                                 "commit 0000000", Phase(sweeps=5, cpu_s=12.5, simulated="2026-12-20"), measurement)
    lines = path.read_text().splitlines()
    assert lines[0] == "# The two-piece receiver on the short development stages"
    assert "where vth is the library's input threshold of that edge (50% of vdd)" in path.read_text()
    assert "Every stage of the development set of at most 300 um" in path.read_text()

    # the measurement sits between the design and the study
    design = next(number for number, line in enumerate(lines) if line.endswith("lies outside the bound."))
    assert lines[design + 2:design + 5] == measurement
    assert lines.index("## Summary") == design + 6

    assert "The study holds 2 stage edges. The lookup settled in 1 round for 1, in 2 rounds for 1." in lines
    assert ("| capacitor | 4 of 8 | 1.400 | hd inv_2 tt_025C_1v80 A-Y fall (no side inputs) met1 200 um 0.05 ns | "
            "cell delay |") in lines
    assert ("| two-piece receiver | 0 of 8 | 0.700 | hd inv_2 tt_025C_1v80 A-Y fall (no side inputs) met1 200 um "
            "0.05 ns | cell delay |") in lines
    assert [line for line in lines if line.startswith(("| cell delay |", "| driver transition |", "| far-end "))] == [
        "| cell delay | 2 | 0 |", "| driver transition | 0 | 0 |", "| far-end delay | 1 | 0 |",
        "| far-end transition | 1 | 0 |"]

    # 113 ps against 110 ps is +2.73% and 3 ps of a 5.5 ps bound
    rows = [
        "| inv_2 | A-Y | rise | met1 | 100 | 50 | 50 | 3.7 | 4.5 | 1 | 100.0 / +6.00 (1.200) / +1.00 (0.200) | "
        "40.0 / +2.50 (0.500) / +1.50 (0.300) | 110.0 / +2.73 (0.545) / +1.91 (0.382) | "
        "60.0 / +6.50 (1.300) / +2.00 (0.400) |",
        "| inv_2 | A-Y | fall | met1 | 200 | 50 | 60 | 3.7 | 4.5 | 2 | 100.0 / -7.00 (1.400) / +3.50 (0.700) | "
        "40.0 / +1.00 (0.200) / -2.00 (0.400) | 110.0 / -5.45 (1.091) / +0.00 (0.000) | "
        "60.0 / +0.50 (0.100) / -0.50 (0.100) |",
    ]
    assert [line for line in lines if line.startswith("| inv_2 |")] == rows[::order]
    assert lines[-1] == ("The stages were simulated in 5 sweeps, the last of them on 2026-12-20, with 12.5 s of "
                         "ngspice CPU time in all.")


def test_receiver_report_on_unchanged_figures_is_left_as_it_is(tmp_path):
    path = tmp_path / "receiver.md"
    arguments = (RECEIVER_BENCHES, "dev", 300.0, "brwire receiver", "commit abc")
    assert report.write_receiver(path, receiver_results(), *arguments,
                                 Phase(sweeps=5, cpu_s=1.5, simulated="2026-12-19"))
    first = path.read_text()
    assert not report.write_receiver(path, receiver_results(), *arguments,
                                     Phase(sweeps=9, cpu_s=2.5, simulated="2026-12-20"))
    assert path.read_text() == first
