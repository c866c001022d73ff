import json
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from brwire import bench, cli, kit, stage
from brwire.bench import (ENVIRONMENT, PI_FIGURES, BenchError, Point, Signoff, load_lines, load_points, outside_lines,
                          share, worst)

SETS = Path(__file__).parent / "cases" / "study" / "sets.json"
TT = "tt_025C_1v80"
NS = 1e-9
PS = 1e-12
INV_2 = "sky130_fd_sc_hd__inv_2"


def point(identity, value_share, order=1):
    return Point(identity, order, 0.1, 0.1, value_share, NS)


# shares of the bound

def test_share_of_a_long_delay_is_against_five_percent():
    # 103 ps against 100 ps: 3 ps of a 5 ps bound
    assert share(0.103, 0.100, NS) == pytest.approx(0.6)
    assert share(0.097, 0.100, NS) == pytest.approx(0.6)
    assert share(103.0, 100.0, PS) == pytest.approx(0.6)


def test_share_of_a_short_delay_is_against_two_ps():
    # 21 ps against 20 ps: 5% would be 1 ps, so the 2 ps floor holds and the share is 1 / 2
    assert share(0.021, 0.020, NS) == pytest.approx(0.5)
    assert share(21.0, 20.0, PS) == pytest.approx(0.5)

    # at 40 ps both bounds are 2 ps
    assert share(0.041, 0.040, NS) == pytest.approx(0.5)


@pytest.mark.parametrize("reference, bound", [(0.100, 0.005), (0.020, 0.002)])
def test_share_crosses_one_at_the_bound(reference, bound):
    for sign in (1, -1):
        assert share(reference + sign * bound * (1 - 1e-6), reference, NS) < 1
        assert share(reference + sign * bound * (1 + 1e-6), reference, NS) > 1


def test_point_errors_in_percent_and_ps():
    # 190 ps against 200 ps is 5% and 10 ps short
    low = Point("low", 1, 0.200, 0.190, 1.0, NS)
    assert low.error_pct == pytest.approx(-5.0)
    assert low.error_ps == pytest.approx(-10.0)
    high = Point("high", 2, 40.0, 41.0, 0.5, PS)
    assert high.error_pct == pytest.approx(2.5)
    assert high.error_ps == pytest.approx(1.0)


def test_worst_takes_the_larger_share_in_either_order():
    small, large = point("small", 0.3), point("large", 0.7)
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    assert worst([small, point("middle", 0.5), large, point("last", 0.1)]) is large


def test_worst_of_equal_shares_is_the_first():
    first, second = point("first", 0.4), point("second", 0.4)
    assert worst([first, second]) is first
    assert worst([second, first]) is second


def test_worst_of_nothing_is_an_error():
    with pytest.raises(BenchError, match="no point to judge"):
        worst([])
    with pytest.raises(BenchError, match="no point to judge"):
        worst(iter([]))


# points and printed lines

def run(cell_delay, driver_transition):
    # the far-end figures differ from both driving-point figures, so a wrong pick shows
    return SimpleNamespace(figures={"cell_delay": cell_delay, "driver_transition": driver_transition,
                                    "far_delay": 9.0, "far_transition": 8.0})


ENTRIES = [("a-rise", 1), ("b-fall", 2)]
LINES = [run(0.100, 0.200), run(0.020, 0.030)]
LOADS = [{"cell_delay": 0.103, "driver_transition": 0.198}, {"cell_delay": 0.021, "driver_transition": 0.0291}]


def test_load_points_pair_each_entry_with_its_runs():
    points = load_points(ENTRIES, LINES, LOADS, NS)
    assert sorted(points) == ["load_delay", "load_slew"]
    delay, slew = points["load_delay"], points["load_slew"]
    assert [(item.identity, item.order) for item in delay] == ENTRIES
    assert [(item.identity, item.order) for item in slew] == ENTRIES

    # delay from cell_delay, slew from driver_transition
    assert [(item.reference, item.value) for item in delay] == [(0.100, 0.103), (0.020, 0.021)]
    assert [(item.reference, item.value) for item in slew] == [(0.200, 0.198), (0.030, 0.0291)]

    # 3 of 5 ps and 1 of 2 ps; 2 of 10 ps and 0.9 of 2 ps
    assert [item.share for item in delay] == pytest.approx([0.6, 0.5])
    assert [item.share for item in slew] == pytest.approx([0.2, 0.45])
    assert all(item.time_unit_s == NS for item in delay + slew)


@pytest.mark.parametrize("cut", ["entries", "lines", "loads"])
def test_load_points_need_a_run_for_every_entry(cut):
    given = {"entries": ENTRIES, "lines": LINES, "loads": LOADS}
    given[cut] = given[cut][:1]
    with pytest.raises(ValueError, match="zip"):
        load_points(given["entries"], given["lines"], given["loads"], NS)


def test_load_lines_print_the_worst_of_each_figure():
    lines = load_lines(load_points(ENTRIES, LINES, LOADS, NS))
    assert lines == [
        "load_delay = 0.6000",
        "load_delay_error_pct = 3.0000",
        "load_delay_error_ps = 3.0000",
        "worst load_delay at a-rise: order 1, full line 100.00 ps, load 103.00 ps",
        "load_slew = 0.4500",
        "load_slew_error_pct = -3.0000",
        "load_slew_error_ps = -0.9000",
        "worst load_slew at b-fall: order 2, full line 30.00 ps, load 29.10 ps",
    ]


def test_pi_points_take_their_own_names_and_figures():
    points = load_points(ENTRIES, LINES, LOADS, NS, PI_FIGURES)
    assert sorted(points) == ["pi_delay", "pi_slew"]
    assert [(item.reference, item.value) for item in points["pi_delay"]] == [(0.100, 0.103), (0.020, 0.021)]
    assert [(item.reference, item.value) for item in points["pi_slew"]] == [(0.200, 0.198), (0.030, 0.0291)]


# shares of 0.9999, exactly 1 and 1.0001 of the bound
EDGE_POINTS = {"pi_slew": [Point("in", 1, 0.100, 0.104999, 0.9999, NS), Point("on", 1, 0.100, 0.105, 1.0, NS),
                           Point("out", 1, 0.100, 0.095, 1.0001, NS)]}
EDGE_STAGES = {
    "in": SimpleNamespace(layer="met4", length_um=500.0, slew=0.02),
    "on": SimpleNamespace(layer="met1", length_um=1000.0, slew=0.02),
    "out": SimpleNamespace(layer="met1", length_um=2000.5, slew=0.02551),
}


def test_outside_lines_name_each_point_past_the_bound():
    assert outside_lines(EDGE_POINTS, EDGE_STAGES) == [
        "outside pi_slew at out: 1.0001 of the bound (-5.00%), met1 2000.5 um, slew 25.51 ps"]
    backwards = {"pi_slew": EDGE_POINTS["pi_slew"][::-1]}
    assert outside_lines(backwards, EDGE_STAGES) == outside_lines(EDGE_POINTS, EDGE_STAGES)
    assert outside_lines({"pi_slew": EDGE_POINTS["pi_slew"][:2]}, EDGE_STAGES) == []


def test_outside_point_of_no_stage_is_an_error():
    kept = {key: value for key, value in EDGE_STAGES.items() if key != "out"}
    with pytest.raises(BenchError, match="pi_slew at out: no such held-out stage"):
        outside_lines(EDGE_POINTS, kept)


def test_load_lines_figures_read_as_name_and_number():
    figures = {}
    for line in load_lines(load_points(ENTRIES, LINES, LOADS, NS)):
        if "=" in line:
            name, value = re.fullmatch(r"(\w+) = (\S+)", line).groups()
            figures[name] = float(value)
        else:
            assert line.startswith("worst ")
    assert figures == {"load_delay": 0.6, "load_delay_error_pct": 3.0, "load_delay_error_ps": 3.0,
                       "load_slew": 0.45, "load_slew_error_pct": -3.0, "load_slew_error_ps": -0.9}


# sign-off's environment

@pytest.fixture
def environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* sign-off models\n")
    netlist = tmp_path / "inv_2.spice"
    netlist.write_text(kit.cell_netlist("hd", "inv_2"))
    folder = tmp_path / "signoff"
    folder.mkdir()
    return {"SIGNOFF_CORNER": TT, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(folder)}


def test_full_environment_is_read(environment):
    found = bench.signoff_environment(environment)
    assert found == Signoff(TT, Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]),
                            Path(environment["SIGNOFF_DIR"]))


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"])
def test_every_study_corner_is_taken(environment, corner):
    assert bench.signoff_environment({**environment, "SIGNOFF_CORNER": corner}).corner == corner


def test_environment_is_read_from_the_process(environment, monkeypatch):
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert bench.signoff_environment().corner == TT
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(BenchError, match="SIGNOFF_DIR not set"):
        bench.signoff_environment()


@pytest.mark.parametrize("name", ENVIRONMENT)
def test_missing_variable_is_named(environment, name):
    kept = {key: value for key, value in environment.items() if key != name}
    with pytest.raises(BenchError, match=f"^not run by signoff: {name} not set$"):
        bench.signoff_environment(kept)
    with pytest.raises(BenchError, match=f"^not run by signoff: {name} not set$"):
        bench.signoff_environment({**environment, name: ""})


def test_every_missing_variable_is_named():
    with pytest.raises(BenchError, match="SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR not set"):
        bench.signoff_environment({})


def test_unknown_corner_is_refused(environment):
    with pytest.raises(BenchError, match=re.escape("SIGNOFF_CORNER 'nokit' is not a corner brwire characterises "
                                                   "(tt_025C_1v80, ss_n40C_1v44, ff_100C_1v95)")):
        bench.signoff_environment({**environment, "SIGNOFF_CORNER": "nokit"})


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_header_and_netlist_must_be_files(environment, tmp_path, name):
    absent = tmp_path / "absent.spice"
    with pytest.raises(BenchError, match=f"^{name} {re.escape(str(absent))} is not a file$"):
        bench.signoff_environment({**environment, name: str(absent)})
    with pytest.raises(BenchError, match=f"^{name} {re.escape(str(tmp_path))} is not a file$"):
        bench.signoff_environment({**environment, name: str(tmp_path)})


def test_signoff_dir_must_be_a_folder(environment, tmp_path):
    for path in (environment["SIGNOFF_HEADER"], str(tmp_path / "absent")):
        with pytest.raises(BenchError, match=f"^SIGNOFF_DIR {re.escape(path)} is not a folder$"):
            bench.signoff_environment({**environment, "SIGNOFF_DIR": path})


# sign-off's netlist in the bench

def signoff_of(tmp_path, netlist_text, header_text="* sign-off models\n"):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(netlist_text)
    return Signoff(TT, header, netlist, tmp_path)


def test_good_netlist_gives_a_bench_on_the_signoff_files(tmp_path):
    text = "* sign-off netlist\n" + kit.cell_netlist("hd", "inv_2")
    built = bench.signoff_bench("hd", "inv_2", signoff_of(tmp_path, text, "* tt from sign-off\n"))
    assert built.models == "* tt from sign-off\n"
    assert built.netlists["inv_2"] == text
    assert (built.twin, built.corner) == ("hd", TT)


def test_other_cells_keep_the_kit_netlist(tmp_path):
    text = kit.cell_netlist("hd", "buf_8")
    built = bench.signoff_bench("hd", "buf_8", signoff_of(tmp_path, text))
    assert built.netlists["buf_8"] == text
    assert built.netlists["inv_2"] == kit.cell_netlist("hd", "inv_2")


def test_ports_in_another_case_are_taken(tmp_path):
    text = kit.cell_netlist("hd", "inv_2").replace("A VGND VNB VPB VPWR Y", "a vgnd vnb vpb vpwr y")
    assert bench.signoff_bench("hd", "inv_2", signoff_of(tmp_path, text)).netlists["inv_2"] == text


def test_netlist_of_another_cell_is_refused(tmp_path):
    signoff = signoff_of(tmp_path, kit.cell_netlist("hd", "buf_8"))
    with pytest.raises(BenchError, match=f"SIGNOFF_NETLIST {re.escape(str(signoff.netlist))} holds no subcircuit "
                                         f"{INV_2}$"):
        bench.signoff_bench("hd", "inv_2", signoff)

    # a name that only begins with the cell's
    text = kit.cell_netlist("hd", "inv_2").replace(INV_2, INV_2 + "_lvt")
    with pytest.raises(BenchError, match=f"holds no subcircuit {INV_2}$"):
        bench.signoff_bench("hd", "inv_2", signoff_of(tmp_path, text))


@pytest.mark.parametrize("ports", ["Y A VGND VNB VPB VPWR", "A VGND VPB VPWR Y", "A VGND VNB VPB VPWR Y Z"])
def test_netlist_with_other_ports_is_refused(tmp_path, ports):
    text = kit.cell_netlist("hd", "inv_2").replace("A VGND VNB VPB VPWR Y", ports)
    with pytest.raises(BenchError, match=re.escape(f"{INV_2} has ports {ports}, not those of the kit's netlist")):
        bench.signoff_bench("hd", "inv_2", signoff_of(tmp_path, text))


@pytest.mark.parametrize("text, count", [
    ("", 0),
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n", 0),
    (None, 2),
])
def test_garbled_netlist_is_refused(tmp_path, text, count):
    if text is None:
        text = kit.cell_netlist("hd", "inv_2") + kit.cell_netlist("hd", "buf_8")
    signoff = signoff_of(tmp_path, text)
    with pytest.raises(BenchError, match=f"^SIGNOFF_NETLIST {re.escape(str(signoff.netlist))}: netlist has {count} "
                                         r"\.subckt lines, not 1$"):
        bench.signoff_bench("hd", "inv_2", signoff)


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER"])
def test_file_that_is_not_text_is_refused(tmp_path, name):
    signoff = signoff_of(tmp_path, kit.cell_netlist("hd", "inv_2"))
    path = signoff.netlist if name == "SIGNOFF_NETLIST" else signoff.header
    path.write_bytes(path.read_bytes() + b"* caf\xe9\n")
    with pytest.raises(BenchError, match=f"^{name} {re.escape(str(path))} can't be read: 'utf-8' codec"):
        bench.signoff_bench("hd", "inv_2", signoff)


def test_unknown_twin_or_cell_is_refused(tmp_path):
    signoff = signoff_of(tmp_path, kit.cell_netlist("hd", "inv_2"))
    with pytest.raises(BenchError, match=re.escape("unknown twin 'nokit' (known: hd, hdll)")):
        bench.signoff_bench("nokit", "inv_2", signoff)
    with pytest.raises(BenchError, match=re.escape("unknown cell 'nokit_cell' (known: inv_2, buf_8)")):
        bench.signoff_bench("hd", "nokit_cell", signoff)


# the bench on a small study file

# the met1 limit of hd inv_2 at tt with one development pair, and two held-out pairs, one of them at order 2 rising
KEPT = ("hd-inv_2-tt_025C_1v80-met1-dev0", "hd-inv_2-tt_025C_1v80-met1-held_out0",
        "hd-inv_2-tt_025C_1v80-met1-held_out5")


@pytest.fixture
def small_sets(tmp_path):
    document = json.loads(SETS.read_text())
    key = ("hd", TT, "inv_2", "met1")
    document["limits"] = [limit for limit in document["limits"]
                          if (limit["twin"], limit["corner"], limit["cell"], limit["layer"]) == key]
    document["pairs"] = [pair for pair in document["pairs"] if pair["id"] in KEPT]
    assert len(document["limits"]) == 1 and len(document["pairs"]) == 3
    path = tmp_path / "sets.json"
    path.write_text(json.dumps(document))
    return path


def test_driver_without_held_out_stages_is_refused(small_sets):
    benches = {("hd", TT): stage.Bench.load("hd", TT)}
    with pytest.raises(BenchError, match=f"has no held_out stage of hd buf_8 at {TT}"):
        bench.run_load_gate(small_sets, benches, None, "hd", TT, "buf_8")


def test_pi_of_a_stage_of_higher_order_is_run_and_the_pi_of_order_1_is_its_load(small_sets, monkeypatch):
    # each fake run gives the cell delay as the load's count of capacitors and the transition as its first
    # capacitor, so a pi (2) and an order-2 load (3) tell apart; the full line gives 10 and 20
    calls = []

    def run_stages(benches, stages, runner, phase, terminations):
        return [SimpleNamespace(runs={"capacitor": SimpleNamespace(figures={"cell_delay": 10.0,
                                                                           "driver_transition": 20.0})})
                for _ in stages]

    def run_loads(benches, requests, runner, phase):
        calls.append((phase, [(item.name, sorted(loads)) for item, loads in requests]))
        return [{name: {"cell_delay": float(len(load.capacitances)), "driver_transition": load.capacitances[0]}
                 for name, load in loads.items()} for _, loads in requests]

    monkeypatch.setattr(stage, "run_stages", run_stages)
    monkeypatch.setattr(stage, "run_loads", run_loads)
    benches = {("hd", TT): stage.Bench.load("hd", TT)}
    entries, points, stages = bench.run_load_gate(small_sets, benches, None, "hd", TT, "inv_2")

    higher = "hd-inv_2-tt_025C_1v80-met1-held_out5-rise"
    assert dict(entries) == {"hd-inv_2-tt_025C_1v80-met1-held_out0-rise": 1,
                             "hd-inv_2-tt_025C_1v80-met1-held_out0-fall": 1, higher: 2,
                             "hd-inv_2-tt_025C_1v80-met1-held_out5-fall": 1}
    assert sorted(stages) == sorted(dict(entries))

    # one run of the chosen loads, then the pi of the order-2 stage alone
    assert [phase for phase, _ in calls] == ["chosen loads", "pi loads"]
    assert calls[1][1] == [(stages[higher].name, ["pi"])]

    delays = {name: {item.identity: item.value for item in points[name]} for name in ("load_delay", "pi_delay")}
    assert delays["load_delay"][higher] == 3.0
    assert delays["pi_delay"][higher] == 2.0
    for identity, order in entries:
        if order == 1:
            assert delays["pi_delay"][identity] == delays["load_delay"][identity] == 2.0
    assert all(item.order == 1 for item in points["pi_delay"] + points["pi_slew"])

    # the transition is the first capacitor, which the pi holds larger than the order-2 load
    slews = {name: {item.identity: item.value for item in points[name]} for name in ("load_slew", "pi_slew")}
    assert slews["pi_slew"][higher] > slews["load_slew"][higher]
    assert [item.reference for item in points["pi_delay"]] == [10.0] * 4
    assert [item.reference for item in points["pi_slew"]] == [20.0] * 4


def test_command_outside_signoff_stops_with_the_variables(tmp_path, capsys, monkeypatch):
    for name in ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert cli.main(["bench", "load", "--twin", "hd", "--cell", "inv_2", "--cache", str(tmp_path / "cache"),
                     "--runs", str(tmp_path / "run")]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert error == ["brwire: error: not run by signoff: SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST, "
                     "SIGNOFF_DIR not set"]


def test_command_prints_shares_within_the_bound(small_sets, tmp_path, capsys, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(kit.model_header("tt"))
    netlist = tmp_path / "inv_2.spice"
    netlist.write_text(kit.cell_netlist("hd", "inv_2"))
    folder = tmp_path / "signoff"
    folder.mkdir()
    for name, value in zip(ENVIRONMENT, (TT, header, netlist, folder)):
        monkeypatch.setenv(name, str(value))

    assert cli.main(["bench", "load", "--twin", "hd", "--cell", "inv_2", "--jobs", "2", "--sets", str(small_sets),
                     "--cache", str(tmp_path / "cache"), "--runs", str(tmp_path / "run")]) == 0
    out = capsys.readouterr().out
    print(out)
    assert f"hd inv_2 {TT}: 4 held-out stages on their committed loads (order 1 3, order 2 1) and on the pi" in out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}
    assert sorted(figures) == sorted(f"{name}{suffix}" for name in ("load_delay", "load_slew", "pi_delay", "pi_slew")
                                     for suffix in ("", "_error_pct", "_error_ps"))
    assert "outside" not in out

    orders = {"hd-inv_2-tt_025C_1v80-met1-held_out0-rise": 1, "hd-inv_2-tt_025C_1v80-met1-held_out0-fall": 1,
              "hd-inv_2-tt_025C_1v80-met1-held_out5-rise": 2, "hd-inv_2-tt_025C_1v80-met1-held_out5-fall": 1}
    for name in ("load_delay", "load_slew", "pi_delay", "pi_slew"):
        found = re.search(rf"^worst {name} at (\S+): order (\d), full line (\S+) ps, load (\S+) ps$", out, re.MULTILINE)
        assert found, name
        identity, order, reference_ps, value_ps = found[1], int(found[2]), float(found[3]), float(found[4])
        assert order == (1 if name.startswith("pi_") else orders[identity])

        # the bound is 5% of the full line's figure or 2 ps, whichever is larger
        bound_ps = max(0.05 * reference_ps, 2.0)
        error_ps, error_pct, figure = (figures[f"{name}_error_ps"], figures[f"{name}_error_pct"], figures[name])
        assert 0 <= figure < 1
        assert figure == pytest.approx(abs(error_ps) / bound_ps, abs=2e-4)
        assert error_ps == pytest.approx(value_ps - reference_ps, abs=0.01)
        assert error_pct == pytest.approx(error_ps / reference_ps * 100, abs=2e-4)
