import json
from pathlib import Path

import pytest

from brwire import corners, index, kit
from brwire.characterize import short_name
from brwire.index import IndexFileError

CASES = Path(__file__).parent / "cases" / "index"
SMALL = CASES / "hdll_tt_small.index.json"
LIB = Path(__file__).resolve().parent.parent / "lib"


@pytest.fixture(scope="module")
def header():
    return kit.read_header("hdll", "tt_025C_1v80")


def read(path, header):
    return index.read(path, header, lambda name: short_name("hdll", name))


def variant(tmp_path, change):
    data = json.loads(SMALL.read_text())
    change(data)
    path = tmp_path / "variant.index.json"
    path.write_text(json.dumps(data))
    return path


def failure(tmp_path, header, change):
    path = variant(tmp_path, change)
    with pytest.raises(IndexFileError) as caught:
        read(path, header)
    message = str(caught.value)
    assert str(path) in message and "\n" not in message
    return message


def test_small_index_reads(header):
    committed = read(SMALL, header)
    assert committed.cells["inv_2"] == ((0.01, 0.1, 1.0), (0.001, 0.01, 0.1))
    committed.check_cells(["inv_2", "buf_8"])


@pytest.mark.parametrize("twin", ["hd", "hdll"])
@pytest.mark.parametrize("corner", list(corners.CORNERS))
def test_committed_indexes_read(twin, corner):
    header = kit.read_header(twin, corner)
    committed = index.read(LIB / f"{header.library}.index.json", header, lambda name: short_name(twin, name))
    assert sorted(committed.cells) == ["buf_8", "inv_2"]


@pytest.mark.parametrize("written, read_at", [("ss_n40C_1v44", "ff_100C_1v95"), ("ff_100C_1v95", "ss_n40C_1v44"),
                                              ("tt_025C_1v80", "ss_n40C_1v44")])
def test_index_of_another_corner_fails(written, read_at):
    path = LIB / f"sky130_fd_sc_hd__{written}.index.json"
    with pytest.raises(IndexFileError, match=f"is for sky130_fd_sc_hd__{written}, not sky130_fd_sc_hd__{read_at}"):
        index.read(path, kit.read_header("hd", read_at), lambda name: short_name("hd", name))


def test_ss_index_renamed_for_ff_fails_on_its_slews(tmp_path):
    # the ss slews reach 5 ns, past ff's default_max_transition of 1.5 ns
    data = json.loads((LIB / "sky130_fd_sc_hd__ss_n40C_1v44.index.json").read_text())
    data["library"] = "sky130_fd_sc_hd__ff_100C_1v95"
    path = tmp_path / "renamed.index.json"
    path.write_text(json.dumps(data))
    with pytest.raises(IndexFileError, match="cell inv_2: slews: 5 is past the limit 1.5"):
        index.read(path, kit.read_header("hd", "ff_100C_1v95"), lambda name: short_name("hd", name))


def test_full_names_are_accepted(tmp_path, header):
    def rename(data):
        data["cells"]["sky130_fd_sc_hdll__inv_2"] = data["cells"].pop("inv_2")
    assert read(variant(tmp_path, rename), header).cells["inv_2"][0] == (0.01, 0.1, 1.0)


@pytest.mark.parametrize("name", ["listed_twice", "full_and_short"])
def test_cell_listed_twice_fails(header, name):
    with pytest.raises(IndexFileError, match="inv_2 is listed twice"):
        read(CASES / f"{name}.index.json", header)


@pytest.mark.parametrize("axis, values, reason", [
    ("slews", [-0.01, 0.1, 1.0], "cell inv_2: slews: -0.01 is not a positive number"),
    ("slews", [0.0, 0.1, 1.0], "slews: 0.0 is not a positive number"),
    ("loads", [0.001, 0.1, 0.01], "loads: 0.01 follows 0.1, so the axis is not strictly increasing"),
    ("loads", [0.001, 0.01, 0.01], "loads: 0.01 follows 0.01"),
    ("loads", [0.001, "0.01", 0.1], "loads: '0.01' is not a positive number"),
    ("slews", [0.01, True, 1.0], "slews: True is not a positive number"),
    ("slews", [0.1], "slews must be a list of at least 2 numbers"),
    ("loads", 0.1, "loads must be a list of at least 2 numbers"),
])
def test_bad_axis_fails_naming_file_cell_and_axis(tmp_path, header, axis, values, reason):
    def change(data):
        data["cells"]["inv_2"][axis] = values
    assert reason in failure(tmp_path, header, change)


def test_two_points_are_enough(tmp_path, header):
    def change(data):
        data["cells"]["inv_2"]["slews"] = [0.01, 0.1]
    assert read(variant(tmp_path, change), header).cells["inv_2"][0] == (0.01, 0.1)


@pytest.mark.parametrize("share, fails", [(1 + 4e-6, False), (1 + 6e-6, True)])
def test_slews_end_at_default_max_transition(tmp_path, header, share, fails):
    last = header.default_max_transition * share

    def change(data):
        data["cells"]["inv_2"]["slews"] = [0.01, 0.1, last]
    if fails:
        assert "slews" in failure(tmp_path, header, change) and "past the limit 1.5" in failure(tmp_path, header, change)
    else:
        assert read(variant(tmp_path, change), header).cells["inv_2"][0][-1] == last


@pytest.mark.parametrize("share, fails", [(1 + 4e-6, False), (1 + 6e-6, True)])
def test_loads_end_at_max_capacitance(header, share, fails):
    committed = read(SMALL, header)
    measured = 0.1 / share
    if fails:
        with pytest.raises(IndexFileError, match="cell inv_2: loads end at 0.1, past its measured max_capacitance"):
            committed.check_loads("inv_2", measured)
    else:
        committed.check_loads("inv_2", measured)


@pytest.mark.parametrize("change, reason", [
    (lambda data: data.update(library="sky130_fd_sc_hd__tt_025C_1v80"), "is for sky130_fd_sc_hd__tt_025C_1v80"),
    (lambda data: data.pop("cells"), "holds no library and cells"),
    (lambda data: data.update(extra=1), "unknown key extra"),
    (lambda data: data["cells"]["inv_2"].update(sides=[1]), "must hold exactly slews and loads"),
    (lambda data: data["cells"].update(nand2_1=data["cells"]["inv_2"]), "nand2_1 is not one that brwire characterises"),
    (lambda data: data["cells"].update({"sky130_fd_sc_hd__inv_2": data["cells"]["inv_2"]}), "not a cell of twin hdll"),
])
def test_bad_index_fails(tmp_path, header, change, reason):
    assert reason in failure(tmp_path, header, change)


def test_garbled_and_missing_index_fail(tmp_path, header):
    garbled = tmp_path / "garbled.index.json"
    garbled.write_text('{"library": "sky130_fd_sc_hdll__tt_025C_1v80", "cells": [}')
    with pytest.raises(IndexFileError, match=f"index {garbled} can't be read"):
        read(garbled, header)
    with pytest.raises(IndexFileError, match="can't be read: No such file"):
        read(tmp_path / "absent.index.json", header)


def test_cell_missing_from_the_index_fails(header):
    with pytest.raises(IndexFileError, match="has no entry for cell clkbuf_4"):
        read(SMALL, header).check_cells(["inv_2", "clkbuf_4"])
