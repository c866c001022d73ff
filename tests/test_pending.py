from pathlib import Path

import pytest

from brwire import cli, pending
from brwire.pending import PendingError, covers_accuracy

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "pending"


def test_committed_list_holds_no_accuracy_gate():
    rows = pending.read(ROOT / "signoff" / "pending")
    assert rows
    assert pending.accuracy_rows(rows) == []


def test_committed_list_keys_stretch_rows_by_project_key():
    for row in pending.read(ROOT / "signoff" / "pending"):
        parts = row.parts
        if len(parts) > 2 and parts[1] == "spec":
            assert not parts[2].startswith("thesis"), row.key


@pytest.mark.parametrize("key", [
    "brwire_hd:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80/delay/A-Y/fall",
    "brwire_hdll:arcs:sky130_fd_sc_hdll__buf_8/tt_025C_1v80/slew/A-X/rise/between",
    "brwire_hd:arcs:*",
    "brwire_hd:arcs",
    "brwire_hd:reference:tt_025C_1v80/plain",
    "brwire_*:spec:ceff_delay",
    "brwire_hdll:spec:ceff_slew",
    "brwire_hd:spec:paths",
    "brwire_hd:spec:load_delay_buf_8",
    "brwire_hd:spec:load_slew_inv_2",
    "brwire_hdll:spec:load_delay_inv_2/schematic",
    "brwire_hdll:spec:load_*",
    "brwire_*:spec:load_",
    "brwire_hd:spec:*",
    "brwire_hd:goals:kit_median_error_tt_025C_1v80_constraints_pct",
    "brwire_hd:*",
    "brwire_hd",
    "*",
])
def test_accuracy_keys_are_caught(key):
    assert covers_accuracy(key)


@pytest.mark.parametrize("key", [
    "brwire_hd:liberty:sky130_fd_sc_hd__mux2_1/tt_025C_1v80/present",
    "brwire_hd:liberty:ss_n40C_1v44/present",
    "brwire_hd:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80/capacitance/A",
    "brwire_hd:spec:thesis_sakurai",
    "brwire_hd:spec:loader",
    "brwire_hd:spec:load",
    "brwire_hd:spec:unload_delay",
    "brwire_hd:spec:pi_delay_buf_8",
    "brwire_hdll:spec:pi_slew_buf_8/tt_025C_1v80",
    "brwire_hd:spec:load-delay_buf_8",
    "brwire:load_orders",
    "brwire:ceff",
    "brwire:paths",
    "nokit_hd:arcs:*",
])
def test_other_keys_pass(key):
    assert not covers_accuracy(key)


def test_garbled_row_fails():
    with pytest.raises(PendingError, match="line 2"):
        pending.read(CASES / "garbled")


def test_missing_list_fails():
    with pytest.raises(PendingError, match="can't be read"):
        pending.read(CASES / "absent")


def test_command_fails_on_an_accuracy_row(capsys):
    assert cli.main(["pending", "--file", str(CASES / "accuracy")]) == 1
    assert "brwire_hd:spec:ceff_delay" in capsys.readouterr().err


@pytest.mark.parametrize("key", ["brwire_hd:spec:load_delay_buf_8", "brwire_hd:spec:load_slew_inv_2",
                                 "brwire_hdll:spec:load_*"])
def test_command_fails_on_a_load_row(tmp_path, capsys, key):
    path = tmp_path / "pending"
    path.write_text(f"brwire:ceff  not built yet\n{key}  1.2 of the bound on the fixed stage\n")
    assert cli.main(["pending", "--file", str(path)]) == 1
    assert key in capsys.readouterr().err


def test_command_passes_a_row_that_only_looks_like_a_load_gate(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text("brwire_hd:spec:loader  not a gate\n")
    assert cli.main(["pending", "--file", str(path)]) == 0
    assert "brwire_hd:spec:loader" in capsys.readouterr().out


def test_command_prints_the_rows(capsys):
    assert cli.main(["pending", "--file", str(ROOT / "signoff" / "pending")]) == 0
    assert "brwire:ceff" in capsys.readouterr().out
