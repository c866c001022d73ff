import re
import subprocess
import sys
from pathlib import Path

import pytest

from brwire import cli, kit, sim
from brwire.characterize import CELLS, SEARCH_LOADS_PF, SEARCH_TAIL_S, Setup, arc_sweeps

ROOT = Path(__file__).resolve().parent.parent
EARLIER = "library (earlier) { }\n"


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


def test_wrong_kit_stops(out, tmp_path, capsys):
    assert characterize(out, tmp_path, twin="nokit") == 1
    one_line_error(capsys, "nokit")
    untouched(out)


def test_unreadable_cache_entry_stops(out, tmp_path, capsys):
    setup = Setup.load("hd", "tt_025C_1v80", ["inv_2"])
    search = [(setup.header.default_max_transition, load) for load in SEARCH_LOADS_PF]
    for sweep in arc_sweeps(setup, "inv_2", CELLS["inv_2"].arcs[0], search, SEARCH_TAIL_S, "max_capacitance coarse"):
        key = sim.cache_key(sweep)
        entry = tmp_path / "cache" / key[:2] / f"{key}.json"
        entry.parent.mkdir(parents=True, exist_ok=True)
        entry.write_text("{ not json")
    assert characterize(out, tmp_path) == 1
    one_line_error(capsys, "cache entry", str(tmp_path / "cache"))
    untouched(out)


def test_garbled_index_stops(out, tmp_path, capsys):
    index = tmp_path / "index.json"
    index.write_text('{"library": "sky130_fd_sc_hd__tt_025C_1v80", "cells": [}')
    code = cli.main(["characterize", "--twin", "hd", "--corner", "tt_025C_1v80", "--cells", "inv_2", "--index", str(index),
                     "--out", str(out), "--cache", str(tmp_path / "cache"), "--runs", str(tmp_path / "run")])
    assert code == 1
    one_line_error(capsys, str(index))
    untouched(out)


@pytest.mark.parametrize("command", [[], ["header"], ["characterize"], ["pending"]])
def test_every_command_has_help(command):
    done = subprocess.run([sys.executable, "-m", "brwire", *command, "--help"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert "usage: brwire" in done.stdout


def test_header_command_prints_the_derate(capsys):
    assert cli.main(["header", "--twin", "hdll", "--corner", "tt_025C_1v80"]) == 0
    assert re.search(r"^slew derate +0.75$", capsys.readouterr().out, re.M)
