import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from brwire import report, stage
from brwire.characterize import Characterized
from brwire.grid import Refined, Round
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
