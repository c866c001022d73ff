import io
import json
import math
import os
import shutil
from pathlib import Path

import pytest

from brwire.sim import Children, Progress, SimError, Sweep, cache_key, ngspice_version, render, run_sweep, run_sweeps

CASES = Path(__file__).parent / "cases" / "sim"
TOP = CASES / "tree" / "top.spice"
STEP = (CASES / "tree" / "parts" / "step.spice").read_text()
RC_POINTS = {"p0": ["p0_t50"], "p1": ["p1_t50"], "p2": ["p2_t50"]}


def rc_sweep(label="rc step", source=TOP, loads=("1p", "2p", "3p"), points=RC_POINTS, files=None):
    deck = render(CASES / "rc_step.sp", {"source": source, "resistance": "1k",
                                          "load0": loads[0], "load1": loads[1], "load2": loads[2]})
    return Sweep(label, deck, files or {}, points)


def case_sweep(name, points, **values):
    values.setdefault("source", TOP)
    return Sweep(name, render(CASES / name, values), {}, points)


def echo_sweep(*lines, points=None):
    deck = render(CASES / "rc_echo.sp", {"source": TOP, "lines": "\n".join(lines)})
    return Sweep("rc echo", deck, {}, points or {"p0": ["p0_t50", "p0_flag"]})


def entries(cache):
    return sorted(Path(cache).rglob("*.json"))


# render

def test_render_fills_every_placeholder():
    assert render("t\nr1 a b {{r}}\nc1 b 0 {{c}}\n", {"r": "1k", "c": 2e-12}) == "t\nr1 a b 1k\nc1 b 0 2e-12\n"


def test_render_missing_value_fails():
    with pytest.raises(SimError, match=r"rc_step.sp: no value for placeholder \{\{load2\}\}"):
        render(CASES / "rc_step.sp", {"source": TOP, "resistance": "1k", "load0": "1p", "load1": "2p"})


def test_render_unused_value_fails():
    values = {"source": TOP, "resistance": "1k", "load0": "1p", "load1": "2p", "load2": "3p", "load3": "4p"}
    with pytest.raises(SimError, match="rc_step.sp: value load3 is not used"):
        render(CASES / "rc_step.sp", values)


def test_render_malformed_placeholder_fails():
    with pytest.raises(SimError, match=r"malformed placeholder in line 'c1 b 0 \{\{ c \}\}'"):
        render("t\nc1 b 0 {{ c }}\n", {})


def test_render_missing_template_fails():
    with pytest.raises(SimError, match="nosuch.sp: cannot be read"):
        render(CASES / "nosuch.sp", {})


# cache key

def test_same_deck_from_two_run_folders_is_one_key_and_a_cache_hit(tmp_path):
    sweep = rc_sweep()
    first = run_sweep(sweep, tmp_path / "a", cache_dir=tmp_path / "cache")
    key = cache_key(sweep)
    second = run_sweep(sweep, tmp_path / "b", cache_dir=tmp_path / "cache")

    assert cache_key(sweep) == key
    assert not first.cached and second.cached
    assert second.values == first.values and second.points == 3
    assert second.cpu_s == first.cpu_s and second.simulated == first.simulated
    assert entries(tmp_path / "cache") == [tmp_path / "cache" / key[:2] / f"{key}.json"]
    assert not (tmp_path / "b").exists()


def copy_tree(destination):
    shutil.copytree(CASES / "tree", destination)
    return destination / "top.spice"


def test_key_ignores_include_path_but_follows_nested_content(tmp_path):
    here = copy_tree(tmp_path / "one" / "tree")
    there = copy_tree(tmp_path / "elsewhere" / "deeper" / "tree")
    key = cache_key(rc_sweep(source=here))

    assert cache_key(rc_sweep(source=there)) == key
    assert cache_key(rc_sweep(source=TOP)) == key

    child = there.parent / "parts" / "step.spice"
    before = child.stat()
    child.write_text(STEP.replace("1.001n 1", "1.001n 2"))
    os.utime(child, ns=(before.st_atime_ns, before.st_mtime_ns + 1_000_000_000))
    assert cache_key(rc_sweep(source=there)) != key
    assert cache_key(rc_sweep(source=here)) == key


def test_key_follows_sweep_file_content_not_its_name():
    key = cache_key(rc_sweep(source="step.spice", files={"step.spice": STEP}))

    assert cache_key(rc_sweep(source="input.spice", files={"input.spice": STEP})) == key
    assert cache_key(rc_sweep(source="step.spice", files={"step.spice": STEP + "r9 in 0 1meg\n"})) != key


def test_key_expands_leading_variable_as_ngspice_does(monkeypatch, tmp_path):
    monkeypatch.setenv("BRWIRE_SIM_CASES", str(CASES))
    sweep = rc_sweep(source="$BRWIRE_SIM_CASES/tree/top.spice")

    assert cache_key(sweep) == cache_key(rc_sweep(source=TOP))
    assert run_sweep(sweep, tmp_path / "run").values == run_sweep(rc_sweep(source=TOP), tmp_path / "other").values


def test_key_fails_on_unset_variable(monkeypatch):
    monkeypatch.delenv("BRWIRE_SIM_CASES", raising=False)
    with pytest.raises(SimError, match="rc step: deck.sp line 2: environment variable BRWIRE_SIM_CASES is not set"):
        cache_key(rc_sweep(source="$BRWIRE_SIM_CASES/tree/top.spice"))


def test_key_fails_on_missing_include(tmp_path):
    with pytest.raises(SimError, match="rc step: deck.sp line 2: included file .*nosuch.spice not found"):
        cache_key(rc_sweep(source=tmp_path / "nosuch.spice"))
    with pytest.raises(SimError, match="rc step: deck.sp line 2: step.spice is neither among the sweep's files"):
        cache_key(rc_sweep(source="step.spice"))


def corner_sweep(corner, library):
    return case_sweep("rc_corner.sp", {"p0": ["p0_t50"]}, library=library, corner=corner)


def test_lib_section_enters_key_and_result(tmp_path):
    library = CASES / "tree" / "corners.lib"
    light = corner_sweep("light", library)
    heavy = corner_sweep("heavy", library)

    assert cache_key(light) != cache_key(heavy)
    assert cache_key(corner_sweep("light", copy_tree(tmp_path / "tree").parent / "corners.lib")) == cache_key(light)

    light_t50 = run_sweep(light, tmp_path / "light").values["p0_t50"]
    heavy_t50 = run_sweep(heavy, tmp_path / "heavy").values["p0_t50"]
    assert heavy_t50 == pytest.approx(3 * light_t50, rel=0.01)


# hand calculation

def test_rc_half_point_is_rc_ln2(tmp_path):
    result = run_sweep(rc_sweep(), tmp_path / "run")

    assert result.points == 3 and not result.cached and result.cpu_s > 0
    for index, load in enumerate((1e-12, 2e-12, 3e-12)):
        assert result.values[f"p{index}_t50"] == pytest.approx(1e3 * load * math.log(2), rel=0.01)


# failures

def test_meas_without_crossing_names_its_point(tmp_path):
    sweep = case_sweep("rc_no_crossing.sp", {"p0": ["p0_t50"], "p1": ["p1_t50"]})
    deck = tmp_path / "run" / "deck.sp"
    with pytest.raises(SimError, match=f"rc_no_crossing.sp: point p1: meas p1_t50 failed \\({deck}\\)"):
        run_sweep(sweep, tmp_path / "run", cache_dir=tmp_path / "cache")
    assert entries(tmp_path / "cache") == []


def test_refused_analysis_fails_despite_stale_value(tmp_path):
    sweep = case_sweep("rc_aborted.sp", {"p0": ["p0_t50"], "p1": ["p1_t50"]})
    with pytest.raises(SimError, match="rc_aborted.sp: ngspice: Error: TSTEP is invalid"):
        run_sweep(sweep, tmp_path / "run", cache_dir=tmp_path / "cache")
    assert "p1_t50" in (tmp_path / "run" / "ngspice.out").read_text()
    assert entries(tmp_path / "cache") == []


@pytest.mark.parametrize("name, message", [
    ("rc_syntax_error.sp", r"Error on line 4 or its substitute: c1 out 0 1p 3 4 5 junk"),
    ("rc_unknown_model.sp", r"Error on line 5 or its substitute: d1 out 0 nosuchdiode"),
])
def test_failed_run_fails_and_is_not_cached(tmp_path, name, message):
    with pytest.raises(SimError, match=f"{name}: ngspice: {message}"):
        run_sweep(case_sweep(name, {"p0": ["p0_t50"]}), tmp_path / "run", cache_dir=tmp_path / "cache")
    assert entries(tmp_path / "cache") == []


def test_non_zero_exit_fails(tmp_path):
    sweep = echo_sweep("echo p0_flag = 1", "quit 3")
    with pytest.raises(SimError, match="rc echo: ngspice exit status 3"):
        run_sweep(sweep, tmp_path / "run", cache_dir=tmp_path / "cache")
    assert entries(tmp_path / "cache") == []


def test_missing_expected_name_fails(tmp_path):
    points = dict(RC_POINTS, p2=["p2_t50", "p2_slew"])
    with pytest.raises(SimError, match="rc step: point p2: meas p2_slew not printed"):
        run_sweep(rc_sweep(points=points), tmp_path / "run", cache_dir=tmp_path / "cache")
    assert entries(tmp_path / "cache") == []


def test_unexpected_result_line_fails(tmp_path):
    points = {"p0": ["p0_t50"], "p1": ["p1_t50"]}
    with pytest.raises(SimError, match=r"rc step: unexpected result line 'p2_t50 +=  2\.07"):
        run_sweep(rc_sweep(points=points), tmp_path / "run")


def test_unparsed_value_fails(tmp_path):
    with pytest.raises(SimError, match="rc echo: point p0: meas p0_flag value 'garbage' is not a finite number"):
        run_sweep(echo_sweep("echo p0_flag = garbage"), tmp_path / "run")


def test_non_finite_value_fails(tmp_path):
    with pytest.raises(SimError, match="meas p0_flag value 'nan' is not a finite number"):
        run_sweep(echo_sweep("echo p0_flag = nan"), tmp_path / "run")


def test_repeated_equal_value_passes(tmp_path):
    result = run_sweep(echo_sweep("echo p0_flag = 1", "echo p0_flag = 1.0"), tmp_path / "run")
    assert result.values["p0_flag"] == 1.0


@pytest.mark.parametrize("first, second", [("1", "2"), ("2", "1")])
def test_repeated_different_value_fails(tmp_path, first, second):
    sweep = echo_sweep(f"echo p0_flag = {first}", f"echo p0_flag = {second}")
    with pytest.raises(SimError, match=f"point p0: meas p0_flag printed twice, {first}.0 and {second}.0"):
        run_sweep(sweep, tmp_path / "run", cache_dir=tmp_path / "cache")
    assert entries(tmp_path / "cache") == []


def truncate(text):
    return text[:len(text) // 2]


def other_key(text):
    return json.dumps(dict(json.loads(text), key="0" * 64))


def lacking_name(text):
    stored = json.loads(text)
    del stored["values"]["p1_t50"]
    return json.dumps(stored)


def extra_name(text):
    stored = json.loads(text)
    stored["values"]["p3_t50"] = 1.0
    return json.dumps(stored)


def no_cost(text):
    stored = json.loads(text)
    del stored["cpu_s"]
    return json.dumps(stored)


@pytest.mark.parametrize("spoil, reason", [
    (truncate, "cannot be read"),
    (lambda text: os.urandom(len(text)), "cannot be read"),
    (other_key, "does not hold key"),
    (lacking_name, "lacks meas p1_t50 of point p1"),
    (extra_name, "holds unexpected meas p3_t50"),
    (no_cost, "has no valid cpu_s"),
])
def test_unusable_cache_entry_is_set_aside_and_simulated_again(tmp_path, capsys, spoil, reason):
    sweep = rc_sweep()
    first = run_sweep(sweep, tmp_path / "a", cache_dir=tmp_path / "cache")
    [entry] = entries(tmp_path / "cache")
    spoilt = spoil(entry.read_text())
    if isinstance(spoilt, bytes):
        entry.write_bytes(spoilt)
    else:
        entry.write_text(spoilt)
    capsys.readouterr()

    again = run_sweep(sweep, tmp_path / "b", cache_dir=tmp_path / "cache")

    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and str(entry) in lines[0] and reason in lines[0]
    assert "set aside" in lines[0]
    assert not again.cached and again.values == first.values
    aside = entry.with_name(entry.name + ".unusable")
    assert aside.read_bytes() == (spoilt if isinstance(spoilt, bytes) else spoilt.encode())
    assert json.loads(entry.read_text())["values"] == first.values
    assert run_sweep(sweep, tmp_path / "c", cache_dir=tmp_path / "cache").cached


def test_non_empty_run_folder_fails(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "deck.sp").write_text("stale\n")
    with pytest.raises(SimError, match=f"rc step: run folder {tmp_path / 'run'} is not empty"):
        run_sweep(rc_sweep(), tmp_path / "run")


@pytest.mark.parametrize("points, message", [
    ({}, "no points"),
    ({"p0": []}, "point p0: no meas names"),
    ({"p0": ["P0_T50"]}, "point p0: meas name 'P0_T50' is not a lower-case identifier"),
    ({"p0": ["p0_t50"], "p1": ["p0_t50"]}, "point p1: meas name p0_t50 is also expected by point p0"),
])
def test_malformed_points_fail(tmp_path, points, message):
    with pytest.raises(SimError, match=f"rc step: {message}"):
        run_sweep(rc_sweep(points=points), tmp_path / "run")


def test_reserved_file_name_fails(tmp_path):
    with pytest.raises(SimError, match="rc step: file name '.spiceinit' is not allowed"):
        run_sweep(rc_sweep(files={".spiceinit": "set ngbehavior=lt\n"}), tmp_path / "run")


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    ngspice_version.cache_clear()
    try:
        with pytest.raises(SimError, match="ngspice: not found on PATH"):
            ngspice_version()
        with pytest.raises(SimError, match="ngspice: not found on PATH"):
            run_sweep(rc_sweep(), tmp_path / "run")
    finally:
        ngspice_version.cache_clear()


def test_version_line():
    assert ngspice_version().startswith("ngspice-")


# parallel runs

def test_run_sweeps_keeps_order_in_a_run_folder_of_its_own(tmp_path):
    loads = [("3p", "3p", "3p"), ("1p", "1p", "1p"), ("2p", "2p", "2p"), ("1.5p", "1.5p", "1.5p")]
    sweeps = [rc_sweep(label=f"rc {load[0]}", loads=load) for load in loads]
    stale = tmp_path / "runs" / "w0"
    stale.mkdir(parents=True)
    (stale / "deck.sp").write_text("another run's deck\n")
    progress = io.StringIO()
    results = run_sweeps(sweeps, jobs=2, cache_dir=tmp_path / "cache", run_root=tmp_path / "runs",
                         progress=Progress(progress), stage="rc")

    expected = [1e3 * float(load[0][:-1]) * 1e-12 * math.log(2) for load in loads]
    assert [result.values["p0_t50"] for result in results] == pytest.approx(expected, rel=0.01)
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == ["w0"]
    assert (stale / "deck.sp").read_text() == "another run's deck\n"
    lines = progress.getvalue().splitlines()
    assert [line.split(" sweeps")[0] for line in lines] == [f"brwire: rc: {index}/4" for index in range(1, 5)]

    progress = io.StringIO()
    again = run_sweeps(sweeps, jobs=2, cache_dir=tmp_path / "cache", run_root=tmp_path / "runs",
                       progress=Progress(progress), stage="rc")
    assert [result.values for result in again] == [result.values for result in results]
    assert all(result.cached for result in again)
    assert progress.getvalue() == "brwire: rc: 4/4 sweeps, 4 of this batch from the cache\n"


def test_progress_counts_on_across_batches_of_one_stage(tmp_path):
    stream = io.StringIO()
    progress = Progress(stream)
    first = [rc_sweep(label="rc a", loads=("1p", "1p", "1p"))]
    second = [rc_sweep(label="rc b", loads=("2p", "2p", "2p")), rc_sweep(label="rc a", loads=("1p", "1p", "1p"))]
    run_sweeps(first, jobs=1, cache_dir=tmp_path / "cache", run_root=tmp_path / "runs", progress=progress, stage="one")
    run_sweeps(second, jobs=1, cache_dir=tmp_path / "cache", run_root=tmp_path / "runs", progress=progress, stage="one")
    run_sweeps(first, jobs=1, cache_dir=tmp_path / "cache", run_root=tmp_path / "runs", progress=progress, stage="two")
    lines = stream.getvalue().splitlines()
    assert lines[0].startswith("brwire: one: 1/1 sweeps, rc a ")
    assert lines[1] == "brwire: one: 2/3 sweeps, 1 of this batch from the cache"
    assert lines[2].startswith("brwire: one: 3/3 sweeps, rc b ")
    assert lines[3] == "brwire: two: 1/1 sweeps, 1 of this batch from the cache"
    assert len(lines) == 4


def test_run_sweeps_stops_at_first_error_and_keeps_its_folder(tmp_path):
    bad = case_sweep("rc_no_crossing.sp", {"p0": ["p0_t50"], "p1": ["p1_t50"]})
    sweeps = [rc_sweep(label="rc first"), bad, rc_sweep(label="rc last", loads=("4p", "4p", "4p"))]
    progress = io.StringIO()
    with pytest.raises(SimError, match="rc_no_crossing.sp: point p1: meas p1_t50 failed"):
        run_sweeps(sweeps, jobs=1, cache_dir=tmp_path / "cache", run_root=tmp_path / "runs", progress=Progress(progress))

    key = cache_key(sweeps[0])
    assert entries(tmp_path / "cache") == [tmp_path / "cache" / key[:2] / f"{key}.json"]
    assert progress.getvalue().startswith("brwire: sweeps: 1/3 sweeps, rc first ")
    assert len(progress.getvalue().splitlines()) == 1
    [folder] = (tmp_path / "runs").iterdir()
    assert (folder / "w0" / "deck.sp").read_text() == bad.deck


def test_run_sweeps_refuses_zero_jobs(tmp_path):
    with pytest.raises(SimError, match="jobs must be at least 1, got 0"):
        run_sweeps([rc_sweep()], jobs=0, cache_dir=None, run_root=tmp_path)


def test_run_sweeps_without_cache(tmp_path):
    results = run_sweeps([rc_sweep()], cache_dir=None, run_root=tmp_path / "runs", progress=None)
    assert len(results) == 1 and not results[0].cached
    assert list((tmp_path / "runs").iterdir()) == []


def test_stopped_children_are_killed_and_no_more_start(tmp_path):
    children = Children()
    sweep = rc_sweep()
    process = children.start(sweep, ["sleep", "30"])
    children.stop()
    assert process.wait() == -9
    children.done(process)
    with pytest.raises(SimError, match="rc step: not started, the batch is stopping"):
        children.start(sweep, ["sleep", "30"])
