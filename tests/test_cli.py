import json
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from brwire import cli, corners, kit, sim, stage
from brwire.characterize import CELLS, SEARCH_LOADS_PF, SEARCH_TAIL_S, Job, Setup, arc_sweeps
from brwire.liberty import RECEIVER_NAMES, read_library, write_library
from brwire.table import Curve

ROOT = Path(__file__).resolve().parent.parent
SMALL = ROOT / "tests" / "cases" / "index" / "hdll_tt_small.index.json"
HDLL = "sky130_fd_sc_hdll__tt_025C_1v80"
EARLIER = "library (earlier) { }\n"
FAKE_ROOT = ROOT / "tests" / "cases" / "kit" / "pdk"


@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    (folder / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(EARLIER)
    return folder


def characterize(out, tmp_path, *extra, cells=("inv_2",), twin="hd", corner="tt_025C_1v80"):
    return cli.main(["characterize", "--twin", twin, "--corner", corner, "--cells", *cells, "--refine",
                     "--out", str(out), "--cache", str(tmp_path / "cache"), "--runs", str(tmp_path / "run"), *extra])


def one_line_error(capsys, *names):
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1, lines
    assert lines[0].startswith("brwire: error: ")
    for name in names:
        assert name in lines[0]


def untouched(out):
    assert sorted(path.name for path in out.iterdir()) == ["sky130_fd_sc_hd__tt_025C_1v80.lib"]
    assert (out / "sky130_fd_sc_hd__tt_025C_1v80.lib").read_text() == EARLIER


def test_missing_pdk_root_stops(out, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    assert characterize(out, tmp_path) == 1
    one_line_error(capsys, "PDK_ROOT")
    untouched(out)


def test_cell_not_in_the_kit_stops(out, tmp_path, capsys):
    assert characterize(out, tmp_path, cells=("inv_2", "nokit_cell_9")) == 1
    one_line_error(capsys, "nokit_cell_9")
    untouched(out)


def test_corner_the_header_lacks_stops(out, tmp_path, capsys):
    assert characterize(out, tmp_path, twin="hdll", corner="ss_100C_1v40") == 1
    one_line_error(capsys, "ss_100C_1v40")
    untouched(out)


def test_corner_unknown_to_the_kit_stops(out, tmp_path, capsys):
    assert characterize(out, tmp_path, corner="nokit_corner") == 1
    one_line_error(capsys, "nokit_corner")
    untouched(out)


def test_corner_whose_kit_liberty_lacks_the_cell_stops(out, tmp_path, capsys, monkeypatch):
    # the made-up kit's nokit_corner Liberty holds buf_8 and not inv_2
    monkeypatch.setenv("PDK_ROOT", str(FAKE_ROOT))
    monkeypatch.setitem(corners.CORNERS, "nokit_corner", corners.Corner("nokit_corner", "ff", "min"))
    assert characterize(out, tmp_path, corner="nokit_corner") == 1
    one_line_error(capsys, "sky130_fd_sc_hd__inv_2", "is not in the kit Liberty", "sky130_fd_sc_hd__nokit_corner.lib")
    untouched(out)


def test_wrong_kit_stops(out, tmp_path, capsys):
    assert characterize(out, tmp_path, twin="nokit") == 1
    one_line_error(capsys, "nokit")
    untouched(out)


def on_index(out, tmp_path, *extra, cells=("inv_2",), index=SMALL):
    return cli.main(["characterize", "--twin", "hdll", "--corner", "tt_025C_1v80", "--cells", *cells, "--index", str(index),
                     "--out", str(out), "--cache", str(tmp_path / "cache"), "--runs", str(tmp_path / "run"), *extra])


def test_unusable_cache_entry_is_simulated_again(tmp_path, capsys):
    out = tmp_path / "lib"
    out.mkdir()
    setup = Setup.load("hdll", "tt_025C_1v80", ["inv_2"])
    search = [(setup.header.default_max_transition, load) for load in SEARCH_LOADS_PF]
    job = Job("inv_2", CELLS["inv_2"].arcs[0], search, SEARCH_TAIL_S, "max_capacitance coarse")
    [sweep] = arc_sweeps(setup, job)
    key = sim.cache_key(sweep)
    entry = tmp_path / "cache" / key[:2] / f"{key}.json"
    entry.parent.mkdir(parents=True)
    entry.write_text("{ not json")

    assert on_index(out, tmp_path) == 0
    warnings = [line for line in capsys.readouterr().err.splitlines() if "cache entry" in line]
    assert len(warnings) == 1 and str(entry) in warnings[0] and "simulated again" in warnings[0]
    assert entry.with_name(entry.name + ".unusable").read_text() == "{ not json"
    assert sim.lookup(sweep, tmp_path / "cache").values


def test_index_is_checked_before_any_simulation(tmp_path, capsys):
    out = tmp_path / "lib"
    out.mkdir()
    index = tmp_path / "bad.index.json"
    index.write_text(SMALL.read_text().replace("[0.001, 0.01, 0.1]", "[0.001, 0.1, 0.01]", 1))
    assert on_index(out, tmp_path, index=index) == 1
    one_line_error(capsys, str(index), "inv_2", "loads", "not strictly increasing")
    assert not (tmp_path / "cache").exists() and not (tmp_path / "run").exists()
    assert list(out.iterdir()) == []


def test_index_of_another_corner_stops_before_any_simulation(tmp_path, capsys):
    out = tmp_path / "lib"
    out.mkdir()
    index = ROOT / "lib" / "sky130_fd_sc_hdll__ss_n40C_1v44.index.json"
    assert on_index(out, tmp_path, index=index) == 1
    one_line_error(capsys, str(index), "is for sky130_fd_sc_hdll__ss_n40C_1v44, not sky130_fd_sc_hdll__tt_025C_1v80")
    assert not (tmp_path / "cache").exists() and not (tmp_path / "run").exists()
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("cells", [("inv_2", "inv_2"), ("sky130_fd_sc_hdll__inv_2", "inv_2")])
def test_cell_listed_twice_stops_before_any_simulation(tmp_path, capsys, cells):
    out = tmp_path / "lib"
    out.mkdir()
    assert on_index(out, tmp_path, cells=cells) == 1
    one_line_error(capsys, "inv_2 is listed twice")
    assert not (tmp_path / "cache").exists() and not (tmp_path / "run").exists()


def test_kit_cell_brwire_does_not_characterise_is_named_as_such(out, tmp_path, capsys):
    assert characterize(out, tmp_path, cells=("nand2_1",)) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and "nand2_1 is not one that brwire characterises" in lines[0]
    assert "netlist" not in lines[0]
    untouched(out)


def command(out, tmp_path, *cells):
    return [sys.executable, "-m", "brwire", "characterize", "--twin", "hdll", "--corner", "tt_025C_1v80",
            "--cells", *cells, "--index", str(SMALL), "--out", str(out), "--cache", str(tmp_path / "cache"),
            "--runs", str(tmp_path / "run"), "--jobs", "1"]


def without_generator(path):
    return path.read_text().split("\n", 1)[1]


def test_two_runs_on_one_cache_and_run_root_both_finish_alike(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    runs = [subprocess.Popen(command(folder, tmp_path, *cells), cwd=ROOT, stderr=subprocess.PIPE, text=True)
            for folder, cells in ((first, ("inv_2", "buf_8")), (second, ("inv_2", "buf_8")))]
    for run in runs:
        _, errors = run.communicate()
        assert run.returncode == 0, errors
    assert without_generator(first / f"{HDLL}.lib") == without_generator(second / f"{HDLL}.lib")
    assert list((tmp_path / "run").iterdir()) == []


def test_rerun_on_unchanged_sources_rewrites_nothing(tmp_path):
    out = tmp_path / "lib"
    out.mkdir()
    report = tmp_path / "report.md"
    argv = command(out, tmp_path, "inv_2") + ["--report", str(report)]
    subprocess.run(argv, cwd=ROOT, check=True, capture_output=True)
    written = {path: (path.read_bytes(), path.stat().st_mtime_ns) for path in (out / f"{HDLL}.lib", report)}
    # max_capacitance coarse and fine, one grid, the pin capacitance, and the receiver at three loads
    assert "The tables were simulated in 7 sweeps" in report.read_text()

    # a cached replay, then a fresh simulation whose cpu time differs
    subprocess.run(argv, cwd=ROOT, check=True, capture_output=True)
    (tmp_path / "cache").rename(tmp_path / "cache.first")
    subprocess.run(argv, cwd=ROOT, check=True, capture_output=True)
    assert {path: (path.read_bytes(), path.stat().st_mtime_ns) for path in written} == written


def children(pid):
    """The ngspice runs of sweeps that pid has started, leaving out its version query."""
    found = []
    for task in Path(f"/proc/{pid}/task").iterdir():
        found += [int(child) for child in (task / "children").read_text().split()]
    running = []
    for child in found:
        try:
            # a child that has not yet run exec, or has exited, shows an empty command line
            arguments = Path(f"/proc/{child}/cmdline").read_bytes().split(b"\0")
            if sim.DECK_NAME.encode() in arguments:
                running.append(child)
        except FileNotFoundError:
            pass
    return running


def started_children(run):
    """The ngspice processes of run once the first appears, waited for by a count of polls."""
    for _ in range(400):
        running = children(run.pid)
        if running:
            return running
        time.sleep(0.05)
    return []


@pytest.mark.parametrize("number, code, last", [(signal.SIGINT, 130, "brwire: interrupted"),
                                                (signal.SIGTERM, 143, "brwire: stopped by signal 15")])
def test_interrupt_stops_at_once_and_takes_ngspice_down(tmp_path, number, code, last):
    out = tmp_path / "lib"
    out.mkdir()
    argv = [sys.executable, "-m", "brwire", "characterize", "--twin", "hd", "--corner", "tt_025C_1v80", "--cells",
            "inv_2", "buf_8", "--refine", "--out", str(out), "--report", str(out / "report.md"),
            "--cache", str(tmp_path / "cache"), "--runs", str(tmp_path / "run"), "--jobs", "2"]
    # a job started in the background of a shell inherits SIGINT ignored, so the child gets the default back
    run = subprocess.Popen(argv, cwd=ROOT, stderr=subprocess.PIPE, text=True,
                           preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))

    running = started_children(run)
    assert running, "no ngspice process was started"

    os.kill(run.pid, number)
    _, errors = run.communicate(timeout=20)
    assert run.returncode == code
    lines = errors.strip().splitlines()
    assert lines[-1] == last
    assert "Traceback" not in errors
    for pid in running:
        assert not Path(f"/proc/{pid}").exists() or "zombie" in Path(f"/proc/{pid}/status").read_text()

    # the sweeps that were running were killed, not finished and cached
    assert list((tmp_path / "cache").rglob("*.json")) == []
    assert list((tmp_path / "run").iterdir()) == []
    assert list(out.iterdir()) == []


def test_garbled_index_stops(out, tmp_path, capsys):
    index = tmp_path / "index.json"
    index.write_text('{"library": "sky130_fd_sc_hd__tt_025C_1v80", "cells": [}')
    code = cli.main(["characterize", "--twin", "hd", "--corner", "tt_025C_1v80", "--cells", "inv_2", "--index", str(index),
                     "--out", str(out), "--cache", str(tmp_path / "cache"), "--runs", str(tmp_path / "run")])
    assert code == 1
    one_line_error(capsys, str(index))
    untouched(out)


@pytest.mark.parametrize("command", [[], ["header"], ["characterize"], ["wire"], ["stages"], ["pending"]])
def test_every_command_has_help(command):
    done = subprocess.run([sys.executable, "-m", "brwire", *command, "--help"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert "usage: brwire" in done.stdout


def test_header_command_prints_the_derate(capsys):
    assert cli.main(["header", "--twin", "hdll", "--corner", "tt_025C_1v80"]) == 0
    assert re.search(r"^slew derate +0.75$", capsys.readouterr().out, re.M)


# wires and stages

def test_wire_prints_values_and_limits_and_stages_run_the_drawn_set(tmp_path, capsys, monkeypatch):
    sets, wire_report, stage_report = tmp_path / "sets.json", tmp_path / "wire.md", tmp_path / "stages.md"
    common = ["--cache", str(tmp_path / "cache"), "--runs", str(tmp_path / "run"), "--jobs", "2"]
    assert cli.main(["wire", "--twins", "hd", "--corners", "tt_025C_1v80", "--cells", "buf_8", "--layers", "met4",
                     "--sets", str(sets), "--report", str(wire_report), *common]) == 0
    printed = capsys.readouterr().out
    assert "| met4 | nom | 0.3 | 0.1567 | 0.07588 |" in printed
    assert "| hd | tt_025C_1v80 | buf_8 | met4 | 1.137 | 4000 | 4000 | length |" in printed
    assert "| hd | tt_025C_1v80 | buf_8 | met4 |" in wire_report.read_text()

    # 6 drawn pairs and 2 at the limit, each at both edges; the map at three lengths, with one dip stage put in
    monkeypatch.setattr(cli.rules, "map_lengths", lambda limit: (1000.0, 3950.0, 4000.0))
    dip = stage.stage_of("hd", "tt_025C_1v80", "buf_8", "met4", 2000.0, 0.05384, "fall")
    monkeypatch.setattr(cli.rules, "dip_stages", lambda rows, names: {dip: ["intrinsic"]})
    load_report = tmp_path / "load.md"
    assert cli.main(["stages", "--sets", str(sets), "--set", "dev", "--out", str(tmp_path / "stages"),
                     "--report", str(stage_report), "--load-report", str(load_report), *common]) == 0
    assert "OpenSTA read the 16 stages" in capsys.readouterr().err
    assert len(list((tmp_path / "stages").glob("*/stage_hd_buf_8.spef"))) == 16
    rows = [line for line in stage_report.read_text().splitlines() if line.startswith("| buf_8 | A-X |")]
    assert len(rows) == 16
    text = load_report.read_text()
    assert len([line for line in text.splitlines() if "| 4000 (limit) |" in line]) == 4
    assert "| intrinsic | development: 16 |" in text and "| intrinsic | dip: 1 |" in text
    assert re.search(r"^\| hd \| tt_025C_1v80 \| buf_8 \| met4 \| fall \| 53\.84 \| 2000 \| intrinsic \| ", text, re.M)
    assert "the adopted rule is intrinsic" in text


@pytest.mark.parametrize("words, names", [
    (["--layers", "met9"], ["unknown layer 'met9'"]),
    (["--twins", "nokit"], ["unknown twin 'nokit'"]),
    (["--corners", "nokit_corner"], ["unknown corner 'nokit_corner'"]),
    (["--cells", "nokit"], ["nokit"]),
])
def test_wire_refuses_bad_choices(tmp_path, capsys, words, names):
    assert cli.main(["wire", "--cache", str(tmp_path / "cache"), "--runs", str(tmp_path / "run"), *words]) == 1
    one_line_error(capsys, *names)


def test_stages_refuse_a_garbled_study_file(tmp_path, capsys):
    path = tmp_path / "sets.json"
    path.write_text('{"format": 1, "limits": [')
    assert cli.main(["stages", "--sets", str(path), "--cache", str(tmp_path / "cache")]) == 1
    one_line_error(capsys, str(path), "garbled at line 1")


# outputs that cannot be written

STUDY = ROOT / "tests" / "cases" / "study" / "sets.json"


def small_sets(tmp_path):
    """The committed study file cut down to hd buf_8 on met4 at tt, with one pair of each set."""
    document = json.loads(STUDY.read_text())
    key = {"twin": "hd", "corner": "tt_025C_1v80", "cell": "buf_8", "layer": "met4"}

    def chosen(record):
        return all(record[name] == value for name, value in key.items())
    document["limits"] = [limit for limit in document["limits"] if chosen(limit)]
    document["pairs"] = [next(pair for pair in document["pairs"] if chosen(pair) and pair["set"] == name)
                         for name in ("dev", "held_out")]
    path = tmp_path / "small_sets.json"
    path.write_text(json.dumps(document))
    return path, document["pairs"][0]["id"]


def outputs_command(tmp_path, command, **given):
    """A run of command whose outputs are all good but those given, which replace them."""
    paths = {"--cache": tmp_path / "cache", "--runs": tmp_path / "run"}
    if command == "characterize":
        (tmp_path / "lib").mkdir(exist_ok=True)
        head = ["characterize", "--twin", "hdll", "--corner", "tt_025C_1v80", "--cells", "inv_2"]
        head += ["--refine"] if given.pop("refine", False) else ["--index", str(SMALL)]
        paths.update({"--out": tmp_path / "lib", "--report": tmp_path / "report.md"})
    elif command == "wire":
        head = ["wire", "--twins", "hd", "--corners", "tt_025C_1v80", "--cells", "buf_8", "--layers", "met4"]
        paths.update({"--sets": tmp_path / "sets.json", "--report": tmp_path / "wire.md"})
    else:
        head = ["stages", "--sets", str(small_sets(tmp_path)[0])]
        paths.update({"--out": tmp_path / "stages", "--report": tmp_path / "stages.md"})
    paths.update({f"--{option}": path for option, path in given.items()})
    return head + [word for option, path in paths.items() for word in (option, str(path))] + ["--jobs", "2"]


@pytest.fixture
def locked(tmp_path):
    folder = tmp_path / "locked"
    folder.mkdir()
    folder.chmod(0o555)
    # root writes through the mode bits, but not into an immutable folder
    if os.geteuid() == 0:
        subprocess.run(["chattr", "+i", str(folder)], check=True)
    yield folder
    if os.geteuid() == 0:
        subprocess.run(["chattr", "-i", str(folder)], check=True)
    folder.chmod(0o755)


def tree(tmp_path):
    return sorted((str(path.relative_to(tmp_path)), path.is_dir() or path.read_bytes()) for path in tmp_path.rglob("*"))


def bad_output(tmp_path, locked, cause, kind):
    """The path given for an output and what the error must say besides it."""
    plain = tmp_path / "plain"
    plain.write_text("a regular file\n")
    if cause == "under a file":
        return plain / "inside", [f"{plain} is a file, not a folder"]
    if cause == "wrong kind" and kind == "file":
        (tmp_path / "folder").mkdir()
        return tmp_path / "folder", ["it is a folder, not a file"]
    if cause == "wrong kind":
        return plain, ["it is a file, not a folder"]
    if kind == "existing folder":
        return locked, []
    return locked / "inside", [f"folder {locked}"]


OUTPUTS = [("characterize", "report", "file"), ("characterize", "out", "existing folder"),
           ("characterize", "cache", "folder"), ("characterize", "runs", "folder"),
           ("wire", "sets", "file"), ("wire", "report", "file"), ("wire", "cache", "folder"), ("wire", "runs", "folder"),
           ("stages", "report", "file"), ("stages", "out", "folder"), ("stages", "cache", "folder"),
           ("stages", "runs", "folder")]


@pytest.mark.parametrize("cause", ["under a file", "wrong kind", "locked parent"])
@pytest.mark.parametrize("command, option, kind", OUTPUTS)
def test_output_that_cannot_be_written_stops_before_anything_runs(tmp_path, locked, capsys, command, option, kind, cause):
    path, names = bad_output(tmp_path, locked, cause, kind)
    argv = outputs_command(tmp_path, command, **{option: path})
    before = tree(tmp_path)
    assert cli.main(argv) == 1
    one_line_error(capsys, str(path), *names)
    assert tree(tmp_path) == before


@pytest.mark.parametrize("name, refine", [(f"{HDLL}.lib", False), (f"{HDLL}.index.json", True)])
def test_folder_where_a_written_library_file_goes_stops(tmp_path, capsys, name, refine):
    argv = outputs_command(tmp_path, "characterize", refine=refine)
    (tmp_path / "lib" / name).mkdir()
    before = tree(tmp_path)
    assert cli.main(argv) == 1
    one_line_error(capsys, str(tmp_path / "lib" / name), "it is a folder, not a file")
    assert tree(tmp_path) == before


def test_file_where_a_stage_folder_goes_stops(tmp_path, capsys):
    argv = outputs_command(tmp_path, "stages")
    _, identity = small_sets(tmp_path)
    (tmp_path / "stages").mkdir()
    (tmp_path / "stages" / f"{identity}-rise").write_text("a regular file\n")
    before = tree(tmp_path)
    assert cli.main(argv) == 1
    one_line_error(capsys, str(tmp_path / "stages" / f"{identity}-rise"), "it is a file, not a folder")
    assert tree(tmp_path) == before


# job count

@pytest.mark.parametrize("jobs", ["0", "-1"])
@pytest.mark.parametrize("command", ["characterize", "wire", "stages"])
def test_jobs_below_one_stop_before_anything_runs(tmp_path, capsys, command, jobs):
    argv = outputs_command(tmp_path, command) + ["--jobs", jobs]
    before = tree(tmp_path)
    assert cli.main(argv) == 1
    one_line_error(capsys, f"--jobs must be at least 1, got {jobs}")
    assert tree(tmp_path) == before


def test_one_job_is_taken(tmp_path, capsys):
    # the layer error shows that the count passed
    argv = outputs_command(tmp_path, "wire") + ["--jobs", "1", "--layers", "met9"]
    assert cli.main(argv) == 1
    one_line_error(capsys, "unknown layer 'met9'")


def test_interrupt_keeps_the_finished_sweeps_and_removes_the_batch_folder(tmp_path):
    out = tmp_path / "lib"
    out.mkdir()
    argv = [sys.executable, "-m", "brwire", "characterize", "--twin", "hd", "--corner", "tt_025C_1v80", "--cells",
            "inv_2", "buf_8", "--refine", "--out", str(out), "--cache", str(tmp_path / "cache"),
            "--runs", str(tmp_path / "run"), "--jobs", "1"]
    # a group of its own, so that the interrupt reaches ngspice too, as Ctrl-C at a terminal does
    run = subprocess.Popen(argv, cwd=ROOT, stderr=subprocess.PIPE, text=True, start_new_session=True,
                           preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))

    # the first batch holds the coarse search of both cells, run one after the other
    printed = []
    for line in run.stderr:
        printed.append(line.rstrip("\n"))
        if line.startswith("brwire: max_capacitance: 1/2 sweeps"):
            break
    running = started_children(run)
    assert running, "the second sweep was not started"

    os.killpg(run.pid, signal.SIGINT)
    _, rest = run.communicate(timeout=20)
    printed += rest.splitlines()
    assert run.returncode == 130, printed
    assert printed[-1] == "brwire: interrupted"
    assert not any("Traceback" in line for line in printed)

    # the sweep that finished stays whole in the cache, and the one that was killed is not there
    setup = Setup.load("hd", "tt_025C_1v80", ["inv_2", "buf_8"])
    search = [(setup.header.default_max_transition, load) for load in SEARCH_LOADS_PF]

    def coarse(cell):
        [sweep] = arc_sweeps(setup, Job(cell, CELLS[cell].arcs[0], search, SEARCH_TAIL_S, "max_capacitance coarse"))
        return sweep
    finished, killed = coarse("inv_2"), coarse("buf_8")
    done = [line for line in printed if " sweeps, " in line]
    assert len(done) == 1 and f" sweeps, {finished.label} " in done[0]
    [entry] = (tmp_path / "cache").rglob("*.json")
    stored = json.loads(entry.read_text())
    assert stored["label"] == finished.label
    assert sim.lookup(finished, tmp_path / "cache").values == stored["values"]
    assert sim.lookup(killed, tmp_path / "cache") is None
    assert list((tmp_path / "run").iterdir()) == []
    assert list(out.iterdir()) == []


# the command named in written files

LIBS = ["characterize", "--twin", "hd", "--corner", "tt_025C_1v80", "--cells", "inv_2", "buf_8", "--refine", "--out", "lib",
        "--report", "reports/sky130_fd_sc_hd__tt_025C_1v80.md"]
STUDY_RUN = ["wire", "--corners", "tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95", "--sets", "tests/cases/study/sets.json",
             "--report", "reports/wire.md"]
STAGES_RUN = ["stages", "--sets", "tests/cases/study/sets.json", "--set", "dev", "--out", "build/stages",
              "--report", "reports/stages.md"]


@pytest.mark.parametrize("run_options", [
    [], ["--jobs", "2"], ["--jobs=2"], ["--job", "2"], ["--j=2"], ["--cache", "elsewhere"], ["--cach=elsewhere"],
    ["--runs", "elsewhere"], ["--ru", "elsewhere"], ["--jobs", "1", "--cache=c", "--runs", "r", "--jobs", "3"],
])
@pytest.mark.parametrize("argv, expected", [
    (LIBS, "brwire characterize --twin hd --corner tt_025C_1v80 --cells inv_2 buf_8 --refine --out lib "
           "--report reports/sky130_fd_sc_hd__tt_025C_1v80.md"),
    (STUDY_RUN, "brwire wire --corners tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95 --sets tests/cases/study/sets.json "
                "--report reports/wire.md"),
    (STAGES_RUN, "brwire stages --sets tests/cases/study/sets.json --set dev --out build/stages --report reports/stages.md"),
])
def test_written_command_leaves_out_the_run_options(argv, expected, run_options):
    assert cli.generated_by(argv + run_options) == expected
    # before the other options as well as after them
    assert cli.generated_by(argv[:1] + run_options + argv[1:]) == expected


def test_runs_with_and_without_a_job_count_write_the_same_bytes(tmp_path):
    out = tmp_path / "lib"
    out.mkdir()
    report = out / "report.md"
    written = []
    for run_options in (["--jobs", "2"], [], ["--job=1"]):
        assert on_index(out, tmp_path, "--report", str(report), *run_options) == 0
        written.append({path.name: path.read_bytes() for path in out.iterdir()})
    assert sorted(written[0]) == ["report.md", f"{HDLL}.lib"]
    assert written[1] == written[0] and written[2] == written[0]
    assert written[0][f"{HDLL}.lib"].startswith(
        f"/* brwire generated this library: brwire characterize --twin hdll --corner tt_025C_1v80 --cells inv_2 "
        f"--index {SMALL} --out {out} --report {report} */\n".encode())


def test_a_failed_opensta_read_drops_the_stages_not_started(tmp_path, monkeypatch):
    # one worker, twenty stages, and the first read fails: at most the one read already taken may follow it
    read = []

    def fail_first(library, paths, net, chain=None):
        read.append(net)
        if len(read) == 1:
            raise cli.spef.SpefError("first read fails")

    monkeypatch.setattr(cli.spef, "write_stage", lambda folder, net, date: {})
    monkeypatch.setattr(cli.spef, "read_with_opensta", fail_first)
    nets = [("library.lib", tmp_path / f"stage{number}", f"net{number}", None) for number in range(20)]
    with pytest.raises(cli.spef.SpefError, match="first read fails"):
        cli._write_and_read(nets, "2026-12-20", 1)
    assert len(read) <= 2


# the two-piece receiver

def curved_lib(folder):
    """The committed library of hd at tt with made-up receiver curves, from 10 to 1000 ps, on every input pin."""
    header = kit.read_header("hd", "tt_025C_1v80")
    _, models = read_library(ROOT / "lib" / f"{header.library}.lib")
    for model in models:
        for pin in model.pins:
            if pin.direction == "input":
                pin.receiver_capacitance = {name: Curve((0.01, 0.1, 1.0), (0.0036, 0.0038, 0.0040))
                                            for name in RECEIVER_NAMES}
    folder.mkdir()
    write_library(folder / f"{header.library}.lib", header, models, "test")
    return folder


def receiver_sets(tmp_path, lengths):
    """The small study file with its development pair moved to each of the lengths."""
    path, _ = small_sets(tmp_path)
    document = json.loads(path.read_text())
    dev, held_out = document["pairs"]
    document["pairs"] = [dict(dev, id=f"{dev['id']}-{number}", length_um=length)
                         for number, length in enumerate(lengths)] + [held_out]
    path.write_text(json.dumps(document))
    return path


def bare_lib(folder):
    """The committed libraries with every receiver_capacitance group cut out of the text."""
    folder.mkdir()
    for source in (ROOT / "lib").glob("*.lib"):
        text = re.sub(r"\n      receiver_capacitance \(\) \{.*?\n      \}", "", source.read_text(), flags=re.S)
        assert "receiver_capacitance" not in text
        (folder / source.name).write_text(text)
    return folder


def test_receiver_needs_the_receiver_curves_before_anything_runs(tmp_path, capsys):
    path, _ = small_sets(tmp_path)
    lib = bare_lib(tmp_path / "lib")
    before = tree(tmp_path)
    assert cli.main(["receiver", "--sets", str(path), "--lib-dir", str(lib), "--cache",
                     str(tmp_path / "cache"), "--runs", str(tmp_path / "run"), "--report",
                     str(tmp_path / "receiver.md")]) == 1
    one_line_error(capsys, "sky130_fd_sc_hd__tt_025C_1v80.lib carries no receiver_capacitance on "
                           "sky130_fd_sc_hd__inv_2 pin A, so the two-piece receiver cannot be run")
    assert tree(tmp_path) == before


def test_receiver_keeps_a_stage_at_the_longest_length_and_leaves_out_one_past_it(tmp_path, capsys, monkeypatch):
    path = receiver_sets(tmp_path, [300.1, 300.0])
    lib = curved_lib(tmp_path / "lib")
    ran = []

    # every ending gives the same figures, and the two-piece run the transition it was looked up at
    def run_stages(benches, stages, runner, phase="direct runs", terminations=stage.TERMINATIONS, two_piece=None):
        ran.append((terminations, [item.length_um for item in stages]))
        results = []
        for item in stages:
            transition = two_piece[item].transition if two_piece else 0.05
            figures = {"cell_delay": 0.1, "driver_transition": 0.05, "far_delay": 0.11, "far_transition": transition}
            results.append(stage.StageResult(item, {name: stage.Run(16, figures, {}, ()) for name in terminations},
                                             0.01))
        return results
    monkeypatch.setattr(stage, "run_stages", run_stages)
    # the made-up curves are not the receiver's, so its measurement and window variants are left out here
    monkeypatch.setattr(cli, "_receiver_curves", lambda benches, keys, runner: ([], {}))
    monkeypatch.setattr(cli.receiver, "summary_lines", lambda cell, pin, summaries: [])

    report = tmp_path / "receiver.md"
    assert cli.main(["receiver", "--sets", str(path), "--longest", "300", "--lib-dir", str(lib), "--report",
                     str(report), "--cache", str(tmp_path / "cache"), "--runs", str(tmp_path / "run")]) == 0
    assert ran == [(("receiver", "capacitor"), [300.0, 300.0]), (("two_piece",), [300.0, 300.0])]
    assert "capacitor: 0 of 8 figures outside the bound" in capsys.readouterr().out
    rows = [line for line in report.read_text().splitlines() if line.startswith("| buf_8 |")]
    assert [row.split(" | ")[4] for row in rows] == ["300", "300"]
    assert "of at most 300 um" in report.read_text()


@pytest.mark.parametrize("longest", ["0", "-300", "nan"])
def test_receiver_refuses_a_longest_length_that_is_not_positive(tmp_path, capsys, longest):
    path, _ = small_sets(tmp_path)
    before = tree(tmp_path)
    assert cli.main(["receiver", "--sets", str(path), "--longest", longest, "--cache", str(tmp_path / "cache")]) == 1
    one_line_error(capsys, "--longest must be a positive length in um")
    assert tree(tmp_path) == before


def test_receiver_with_no_stage_up_to_the_longest_length_stops(tmp_path, capsys):
    path = receiver_sets(tmp_path, [300.1])
    assert cli.main(["receiver", "--sets", str(path), "--longest", "300", "--cache", str(tmp_path / "cache")]) == 1
    one_line_error(capsys, str(path), "has no stage in set dev of 300 um or less")


def test_receiver_has_help_and_its_written_command_leaves_out_the_run_options():
    done = subprocess.run([sys.executable, "-m", "brwire", "receiver", "--help"], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0 and "usage: brwire receiver" in done.stdout
    argv = ["receiver", "--sets", "tests/cases/study/sets.json", "--set", "dev", "--longest", "300", "--report",
            "reports/receiver.md", "--lib-dir", "rx_lib"]
    assert cli.generated_by(argv + ["--jobs", "4", "--cache", "elsewhere"]) == (
        "brwire receiver --sets tests/cases/study/sets.json --set dev --longest 300.0 --lib-dir rx_lib "
        "--report reports/receiver.md")
