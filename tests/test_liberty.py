import copy
import dataclasses
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from brwire import kit
from brwire.liberty import RECEIVER_NAMES, CellModel, LibertyError, Pin, Timing, read_library, write_library
from brwire.table import Curve, Table

CASES = Path(__file__).parent / "cases" / "liberty"
CORNER = "tt_025C_1v80"
GENERATOR = "brwire liberty --twin hd --corner tt_025C_1v80"

COPIED = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "default_max_transition",
    "default_operating_conditions",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
)
NOT_COPIED = ("default_wire_load", "default_wire_load_mode", "driver_model", "library_features", "revision")
NOT_COPIED_GROUPS = ("wire_load", "power_lut_template", "normalized_driver_waveform", "type", "cell")


def _tables(rows, columns, seed, offset=0.0):
    generator = np.random.default_rng(seed)
    slews = np.cumsum(generator.uniform(0.01, 0.4, rows))
    loads = np.cumsum(generator.uniform(0.0005, 0.05, columns))
    tables = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        values = generator.uniform(0.01, 2.0, (rows, columns)) + offset
        tables[name] = Table(slews, loads, values)
    return tables


def _curves(points, seed):
    generator = np.random.default_rng(seed)
    slews = np.cumsum(generator.uniform(0.01, 0.4, points))
    return {name: Curve(slews, generator.uniform(0.001, 0.006, points)) for name in RECEIVER_NAMES}


def _cells(twin="hd"):
    prefix = f"sky130_fd_sc_{twin}__"
    inverter_tables = _tables(3, 4, seed=1)

    # a negative delay, many digits and a tiny value all survive the round trip
    values = np.array(inverter_tables["cell_fall"].values)
    values[0, 0] = -0.0123456789012
    values[2, 3] = 1.5e-7
    inverter_tables["cell_fall"] = Table(inverter_tables["cell_fall"].index_1, inverter_tables["cell_fall"].index_2, values)

    inverter = CellModel(
        name=prefix + "inv_2",
        area=4.6368,
        pins=[
            Pin("A", "input", capacitance=0.00452, rise_capacitance=0.00468, fall_capacitance=0.00436,
                receiver_capacitance=_curves(3, seed=5)),
            Pin("Y", "output", function="!A", max_capacitance=0.1254372),
        ],
        timings={"Y": [Timing("A", "negative_unate", tables=inverter_tables)]},
    )

    flat = Table([0.05], [0.001], [[0.0]])
    disable_tables = _tables(2, 3, seed=4)
    disable_tables["rise_transition"] = flat
    disable_tables["fall_transition"] = flat
    buffer = CellModel(
        name=prefix + "ebufn_2",
        area=11.2608,
        pins=[
            Pin("A", "input", capacitance=0.001818, rise_capacitance=0.001893, fall_capacitance=0.001744,
                receiver_capacitance=_curves(2, seed=6)),
            Pin("TE_B", "input", capacitance=0.004083, rise_capacitance=0.00441, fall_capacitance=0.003755,
                receiver_capacitance=_curves(2, seed=7)),
            Pin("Z", "output", function="(A)", max_capacitance=0.125437, three_state="(TE_B)"),
        ],
        timings={
            "Z": [
                Timing("A", "positive_unate", tables=_tables(2, 3, seed=2)),
                Timing("TE_B", "negative_unate", "three_state_enable", tables=_tables(2, 3, seed=3, offset=0.5)),
                Timing("TE_B", "positive_unate", "three_state_disable", when="A", tables=disable_tables),
            ]
        },
    )
    return [inverter, buffer]


def _assert_same_cell(read, written):
    assert read.name == written.name
    assert read.area == pytest.approx(written.area, rel=1e-6)
    assert read.pg_pins == [tuple(pg_pin) for pg_pin in written.pg_pins]

    assert [pin.name for pin in read.pins] == [pin.name for pin in written.pins]
    for read_pin, written_pin in zip(read.pins, written.pins):
        curves = written_pin.receiver_capacitance
        assert (read_pin.receiver_capacitance is None) == (curves is None), (written.name, written_pin.name)
        for name, curve in (curves or {}).items():
            read_curve = read_pin.receiver_capacitance[name]
            for axis in ("index_1", "values"):
                np.testing.assert_allclose(getattr(read_curve, axis), getattr(curve, axis), rtol=1e-6, atol=0,
                                           err_msg=f"{written.name} {written_pin.name} {name} {axis}")
        for field in dataclasses.fields(written_pin):
            name, value = field.name, getattr(written_pin, field.name)
            if name == "receiver_capacitance":
                continue
            if isinstance(value, float):
                assert getattr(read_pin, name) == pytest.approx(value, rel=1e-6), (written.name, written_pin.name, name)
            else:
                assert getattr(read_pin, name) == value, (written.name, written_pin.name, name)

    assert read.timings.keys() == written.timings.keys()
    for output, timings in written.timings.items():
        assert len(read.timings[output]) == len(timings)
        for read_timing, written_timing in zip(read.timings[output], timings):
            for name in ("related_pin", "timing_sense", "timing_type", "when"):
                assert getattr(read_timing, name) == getattr(written_timing, name)
            assert read_timing.tables.keys() == written_timing.tables.keys()
            for name, table in written_timing.tables.items():
                for axis in ("index_1", "index_2", "values"):
                    np.testing.assert_allclose(
                        getattr(read_timing.tables[name], axis), getattr(table, axis), rtol=1e-6, atol=0,
                        err_msg=f"{written.name} {output} {name} {axis}",
                    )


def _form(value):
    if isinstance(value, list):
        return [_form(item) for item in value]
    if isinstance(value, EscapedString):
        return ("quoted", value.value)
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return ("number", float(value))
    return ("name", str(value))


@pytest.fixture(scope="module", params=["hd", "hdll"])
def twin(request):
    return request.param


@pytest.fixture
def written(tmp_path, twin):
    header = kit.read_header(twin, CORNER)
    path = tmp_path / f"{twin}.lib"
    cells = _cells(twin)
    write_library(path, header, cells, GENERATOR)
    return header, path, cells


# round trip

def test_written_library_reads_back_as_the_models(written):
    header, path, cells = written
    name, read = read_library(path)
    assert name == header.library
    assert [cell.name for cell in read] == [cell.name for cell in cells]
    for read_cell, written_cell in zip(read, cells):
        _assert_same_cell(read_cell, written_cell)


def test_tables_of_the_two_cells_differ(written):
    _, _, cells = written
    first = cells[0].timings["Y"][0].tables["cell_rise"]
    second = cells[1].timings["Z"][0].tables["cell_rise"]
    assert first.values.shape != second.values.shape
    assert not np.allclose(first.index_1[:2], second.index_1)


def test_numbers_are_written_in_header_units(written):
    _, path, cells = written
    text = path.read_text()
    assert "capacitance : 0.00452;" in text
    assert "-0.0123456789" in text
    assert "1.5e-07" in text


# header

def test_header_values_are_the_kits(written):
    header, path, _ = written
    library = parse_liberty(path.read_text())
    kit_group = header.group
    assert library.args[0].value == header.library

    for name in COPIED:
        kit_values = kit_group.get_attributes(name)
        assert len(kit_values) == 1, name
        assert [_form(value) for value in library.get_attributes(name)] == [_form(kit_values[0])], name

    assert [_form(value) for value in library.get_attributes("voltage_map")] == [
        _form(value) for value in kit_group.get_attributes("voltage_map")
    ]

    name = kit_group.get_attribute("default_operating_conditions").value
    written_conditions = library.get_groups("operating_conditions")
    kit_conditions = kit_group.get_groups("operating_conditions", name)
    assert len(written_conditions) == 1 and len(kit_conditions) == 1
    assert written_conditions[0].args[0].value == name
    assert [(a.name, _form(a.value)) for a in written_conditions[0].attributes] == [
        (a.name, _form(a.value)) for a in kit_conditions[0].attributes
    ]


def test_header_numbers_match_the_kit_reader(written):
    header, path, _ = written
    library = parse_liberty(path.read_text())
    assert library.get_attribute("slew_derate_from_library") == header.derate
    assert library.get_attribute("default_max_transition") == header.default_max_transition
    assert library.get_attribute("nom_voltage") == header.nom_voltage
    assert library.get_attribute("nom_temperature") == header.nom_temperature


def test_twins_keep_their_own_derate(tmp_path):
    derates = {}
    for twin in ("hd", "hdll"):
        path = tmp_path / f"{twin}.lib"
        write_library(path, kit.read_header(twin, CORNER), _cells(twin), GENERATOR)
        derates[twin] = parse_liberty(path.read_text()).get_attribute("slew_derate_from_library")
    assert derates == {"hd": 1.0, "hdll": 0.75}


def test_kit_extras_are_left_out(written):
    header, path, cells = written
    library = parse_liberty(path.read_text())
    for name in NOT_COPIED:
        assert not library.get_attributes(name), name
    assert not library.defines

    kit_groups = {group.group_name for group in header.group.groups}
    assert "wire_load" in kit_groups and "lu_table_template" in kit_groups
    for name in NOT_COPIED_GROUPS[:-1]:
        assert not library.get_groups(name), name
    assert {group.group_name for group in library.groups} == {"operating_conditions", "lu_table_template", "cell"}


def test_one_template_per_table_size(written):
    _, path, _ = written
    library = parse_liberty(path.read_text())
    templates = library.get_groups("lu_table_template")
    names = sorted(template.args[0].value for template in templates)
    assert names == ["nldm_1x1", "nldm_2x3", "nldm_3x4", "receiver_cap_2", "receiver_cap_3"]
    for template in templates:
        assert template.get_attribute("variable_1").value == "input_net_transition"
        if template.args[0].value.startswith("nldm_"):
            assert template.get_attribute("variable_2").value == "total_output_net_capacitance"
        else:
            assert "variable_2" not in template

    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for table in timing.groups:
                    rows = len(table.get_attribute("values"))
                    columns = len(table.get_attribute("index_2")[0].value.split(","))
                    assert table.args[0].value == f"nldm_{rows}x{columns}"
                    assert "index_1" in table and "index_2" in table
            for receiver in pin.get_groups("receiver_capacitance"):
                assert [curve.group_name for curve in receiver.groups] == list(RECEIVER_NAMES)
                for curve in receiver.groups:
                    points = len(curve.get_attribute("index_1")[0].value.split(","))
                    assert curve.args[0].value == f"receiver_cap_{points}"
                    assert len(curve.get_attribute("values")[0].value.split(",")) == points


def test_first_line_names_the_generator(written):
    _, path, _ = written
    first = path.read_text().splitlines()[0]
    assert first.startswith("/*") and first.endswith("*/")
    assert "brwire" in first and GENERATOR in first


def test_signal_pins_name_their_supplies(written):
    _, path, _ = written
    library = parse_liberty(path.read_text())
    for cell in library.get_groups("cell"):
        assert [(g.args[0].value, g["pg_type"].value, g["voltage_name"].value) for g in cell.get_groups("pg_pin")] == [
            ("VGND", "primary_ground", "VGND"),
            ("VNB", "pwell", "VNB"),
            ("VPB", "nwell", "VPB"),
            ("VPWR", "primary_power", "VPWR"),
        ]
        for pin in cell.get_groups("pin"):
            assert pin["related_power_pin"].value == "VPWR"
            assert pin["related_ground_pin"].value == "VGND"


# failed writes

PREVIOUS = "previous library\n"


def _existing(tmp_path):
    path = tmp_path / "out.lib"
    path.write_text(PREVIOUS)
    return path


def test_nan_value_leaves_existing_file(tmp_path):
    path = _existing(tmp_path)
    cells = _cells()
    cells[0].pins[0].capacitance = math.nan
    with pytest.raises(LibertyError, match="sky130_fd_sc_hd__inv_2 pin A capacitance"):
        write_library(path, kit.read_header("hd", CORNER), cells, GENERATOR)
    assert path.read_text() == PREVIOUS
    assert sorted(tmp_path.iterdir()) == [path]


def test_failed_rename_leaves_existing_file(tmp_path, monkeypatch):
    path = _existing(tmp_path)

    def refuse(source, target):
        raise OSError(5, "Input/output error")

    monkeypatch.setattr("brwire.liberty.os.replace", refuse)
    with pytest.raises(LibertyError, match=re.escape(str(path))):
        write_library(path, kit.read_header("hd", CORNER), _cells(), GENERATOR)
    monkeypatch.undo()
    assert path.read_text() == PREVIOUS
    assert sorted(tmp_path.iterdir()) == [path]


@pytest.mark.parametrize("folder", ["absent", "a_file"])
def test_unusable_folder_fails(tmp_path, folder):
    (tmp_path / "a_file").write_text("not a folder\n")
    path = tmp_path / folder / "out.lib"
    with pytest.raises(LibertyError, match=re.escape(str(path))):
        write_library(path, kit.read_header("hd", CORNER), _cells(), GENERATOR)


def _nan_area(cells):
    cells[0].area = math.nan


def _zero_area(cells):
    cells[0].area = 0.0


def _negative_capacitance(cells):
    cells[0].pins[0].rise_capacitance = -0.001


def _no_function(cells):
    cells[0].pins[1].function = None


def _no_fall_capacitance(cells):
    cells[1].pins[1].fall_capacitance = None


def _inout(cells):
    cells[0].pins[0].direction = "inout"


def _twin_pin(cells):
    cells[0].pins.append(Pin("A", "input", 0.001, 0.001, 0.001))


def _no_receiver(cells):
    cells[0].pins[0].receiver_capacitance = None


def _receiver_without_an_edge(cells):
    del cells[1].pins[1].receiver_capacitance["receiver_capacitance2_fall"]


def _receiver_of_another_name(cells):
    curves = cells[0].pins[0].receiver_capacitance
    curves["receiver_capacitance3_rise"] = curves["receiver_capacitance1_rise"]


def _receiver_on_output(cells):
    cells[0].pins[1].receiver_capacitance = dict(cells[0].pins[0].receiver_capacitance)


def _receiver_not_positive(cells):
    curve = cells[0].pins[0].receiver_capacitance["receiver_capacitance1_fall"]
    values = np.array(curve.values)
    values[-1] = 0.0
    cells[0].pins[0].receiver_capacitance["receiver_capacitance1_fall"] = Curve(curve.index_1, values)


def _receiver_crowded_index(cells):
    curves = cells[0].pins[0].receiver_capacitance
    slews = np.array(curves["receiver_capacitance2_rise"].index_1)
    slews[1] = slews[0] * (1 + 1e-12)
    curves["receiver_capacitance2_rise"] = Curve(slews, curves["receiver_capacitance2_rise"].values)


def _timing_on_input(cells):
    cells[0].timings["A"] = cells[0].timings.pop("Y")


def _unknown_related(cells):
    cells[0].timings["Y"][0].related_pin = "B"


def _bad_sense(cells):
    cells[0].timings["Y"][0].timing_sense = "unate"


def _power_table(cells):
    timing = cells[0].timings["Y"][0]
    timing.tables["rise_power"] = timing.tables["cell_rise"]


def _lone_cell_rise(cells):
    del cells[1].timings["Z"][0].tables["rise_transition"]


def _no_tables(cells):
    cells[1].timings["Z"][1].tables = {}


def _no_power_pin(cells):
    cells[0].pg_pins = [pg_pin for pg_pin in cells[0].pg_pins if pg_pin[1] != "primary_power"]


def _unmapped_voltage(cells):
    cells[0].pg_pins = [("VGND", "primary_ground", "VGND"), ("VPWR", "primary_power", "VDDX")]


def _twin_cell(cells):
    cells.append(copy.deepcopy(cells[0]))


def _no_cells(cells):
    cells.clear()


def _reassigned_values(cells):
    table = cells[1].timings["Z"][0].tables["cell_fall"]
    table.values = np.full(table.values.shape, math.inf)


def _crowded_index(cells):
    timing = cells[1].timings["Z"][0]
    table = timing.tables["cell_rise"]
    loads = np.array(table.index_2)
    loads[1] = loads[0] * (1 + 1e-12)
    timing.tables["cell_rise"] = Table(table.index_1, loads, table.values)


@pytest.mark.parametrize(
    "damage, message",
    [
        (_nan_area, "inv_2: area nan"),
        (_zero_area, "inv_2: area 0.0"),
        (_negative_capacitance, "inv_2 pin A: rise_capacitance -0.001 is negative"),
        (_no_function, "inv_2 pin Y: output has no function"),
        (_no_fall_capacitance, "ebufn_2 pin TE_B: input has no fall_capacitance"),
        (_inout, "inv_2 pin A: direction 'inout'"),
        (_twin_pin, "inv_2: pin A appears twice"),
        (_timing_on_input, "inv_2: timings given for A"),
        (_unknown_related, "inv_2 arc B->Y: related_pin B"),
        (_bad_sense, "inv_2 arc A->Y: timing_sense 'unate'"),
        (_power_table, "inv_2 arc A->Y: table rise_power"),
        (_lone_cell_rise, "ebufn_2 arc A->Z: cell_rise and rise_transition"),
        (_no_tables, "ebufn_2 arc TE_B->Z: no tables"),
        (_no_power_pin, "inv_2: needs exactly one primary_power pg_pin, found 0"),
        (_unmapped_voltage, "inv_2 pg_pin VPWR: voltage_name VDDX"),
        (_twin_cell, "cell sky130_fd_sc_hd__inv_2 appears twice"),
        (_no_cells, "no cells"),
        (_reassigned_values, "ebufn_2 arc A->Z cell_fall values is not a finite number"),
        (_crowded_index, "ebufn_2 arc A->Z cell_rise index_2 is no longer strictly increasing once written"),
        (_no_receiver, "inv_2 pin A: input has no receiver_capacitance"),
        (_receiver_without_an_edge, "ebufn_2 pin TE_B: receiver_capacitance lacks receiver_capacitance2_fall"),
        (_receiver_of_another_name, "inv_2 pin A: receiver_capacitance table receiver_capacitance3_rise"),
        (_receiver_on_output, "inv_2 pin Y: an output carries no receiver_capacitance"),
        (_receiver_not_positive, "inv_2 pin A receiver_capacitance1_fall: a capacitance is not positive"),
        (_receiver_crowded_index, "inv_2 pin A receiver_capacitance2_rise index_1 is no longer strictly increasing"),
    ],
)
def test_bad_model_fails(tmp_path, damage, message):
    path = _existing(tmp_path)
    cells = _cells()
    damage(cells)
    with pytest.raises(LibertyError, match=re.escape(message)):
        write_library(path, kit.read_header("hd", CORNER), cells, GENERATOR)
    assert path.read_text() == PREVIOUS


@pytest.mark.parametrize("generator", ["brwire\nliberty", "brwire */ liberty"])
def test_generator_that_breaks_the_comment_fails(tmp_path, generator):
    with pytest.raises(LibertyError, match="generator"):
        write_library(tmp_path / "out.lib", kit.read_header("hd", CORNER), _cells(), generator)


@pytest.mark.parametrize("attribute", ["slew_derate_from_library", "capacitive_load_unit", "nom_voltage"])
def test_header_without_a_copied_attribute_fails(tmp_path, attribute):
    header = kit.read_header("hd", CORNER)
    group = copy.deepcopy(header.group)
    del group[attribute]
    header = dataclasses.replace(header, group=group)
    with pytest.raises(LibertyError, match=f"{re.escape(str(header.path))}: needs exactly one {attribute}, found 0"):
        write_library(tmp_path / "out.lib", header, _cells(), GENERATOR)


def test_header_without_its_operating_conditions_fails(tmp_path):
    header = kit.read_header("hd", CORNER)
    group = copy.deepcopy(header.group)
    group.groups = [g for g in group.groups if g.group_name != "operating_conditions"]
    header = dataclasses.replace(header, group=group)
    with pytest.raises(LibertyError, match="operating_conditions group 'tt_025C_1v80', found 0"):
        write_library(tmp_path / "out.lib", header, _cells(), GENERATOR)


# reading

def test_case_library_reads_its_values():
    name, cells = read_library(CASES / "inv_2.lib")
    assert name == "sky130_fd_sc_hd__tt_025C_1v80"
    (cell,) = cells
    assert cell.area == 4.6368
    assert cell.pins[0] == Pin("A", "input", 0.00452, 0.00468, 0.00436)
    assert cell.pins[1] == Pin("Y", "output", function="!A", max_capacitance=0.3)
    (timing,) = cell.timings["Y"]
    assert (timing.related_pin, timing.timing_sense, timing.timing_type, timing.when) == (
        "A", "negative_unate", "combinational", None
    )
    cell_fall = timing.tables["cell_fall"]
    assert cell_fall.index_1.tolist() == [0.01, 1.5]
    assert cell_fall.index_2.tolist() == [0.0005, 0.02, 0.3]
    assert cell_fall.values.tolist() == [[0.017, 0.078, 0.93], [0.051, 0.187, 1.12]]
    assert timing.tables["fall_transition"].values[1, 2] == 1.70


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.lib", "cannot read library"),
        ("garbled.lib", "garbled at line 17"),
        ("truncated.lib", "garbled at line"),
        ("bad_value.lib", "arc A->Y cell_rise: values row '0.021, 0.1l2, 1.41'"),
        ("unsorted_index.lib", "arc A->Y cell_rise: table index_1 (input transition) is not strictly increasing"),
        ("short_row.lib", "arc A->Y cell_fall: values rows differ in length"),
        ("wrong_power_pin.lib", "pin A: related_power_pin VPB"),
        ("receiver_missing_edge.lib", "pin A: receiver_capacitance lacks receiver_capacitance2_fall"),
        ("receiver_unsorted_index.lib",
         "pin A receiver_capacitance1_fall: table index_1 (input transition) is not strictly increasing"),
    ],
)
def test_bad_library_fails(name, message):
    path = CASES / name
    with pytest.raises(LibertyError, match=re.escape(message)) as raised:
        read_library(path)
    assert str(path) in str(raised.value)
    assert "\n" not in str(raised.value)


def test_case_receiver_reads_its_curves():
    _, (cell,) = read_library(CASES / "receiver.lib")
    curves = cell.pins[0].receiver_capacitance
    assert list(curves) == list(RECEIVER_NAMES)
    assert curves["receiver_capacitance1_fall"].index_1.tolist() == [0.01, 0.2, 1.5]
    assert curves["receiver_capacitance1_fall"].values.tolist() == [0.0035, 0.0036, 0.0039]
    assert curves["receiver_capacitance2_rise"].values.tolist() == [0.0045, 0.0046, 0.0044]
    # weight 0.5 in the last interval of receiver_capacitance2_fall: 0.0040 to 0.0042
    assert curves["receiver_capacitance2_fall"].lookup(0.85) == pytest.approx(0.0041, rel=1e-12)
    assert cell.pins[1].receiver_capacitance is None


# other readers

def _run(command, cwd):
    executable = shutil.which(command[0])
    assert executable, f"{command[0]} is not on PATH"
    done = subprocess.run([executable, *command[1:]], cwd=cwd, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def test_opensta_reads_the_library(written, tmp_path):
    _, path, cells = written
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    code, output = _run(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert code == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
    assert f"cells {len(cells)}" in output.splitlines()


def test_opensta_interpolates_like_table_lookup(tmp_path):
    path = tmp_path / "hd.lib"
    cells = _cells("hd")
    write_library(path, kit.read_header("hd", CORNER), cells, GENERATOR)
    table = cells[0].timings["Y"][0].tables["cell_fall"]
    slew = float(np.mean(table.index_1[:2]) * 0.7 + table.index_1[0] * 0.3)
    load = float(table.index_2[-2] * 0.4 + table.index_2[-1] * 0.6)

    (tmp_path / "top.v").write_text(
        "module top (a, y);\n  input a;\n  output y;\n"
        "  sky130_fd_sc_hd__inv_2 u1 (.A(a), .Y(y));\nendmodule\n"
    )
    script = tmp_path / "delay.tcl"
    script.write_text(
        f"read_liberty {path}\nread_verilog top.v\nlink_design top\n"
        f"set_input_transition {slew!r} [get_ports a]\nset_load {load!r} [get_ports y]\n"
        "report_dcalc -from u1/A -to u1/Y -digits 8\n"
    )
    code, output = _run(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert code == 0, output

    # the rising input gives the falling output, whose delay is reported first
    delays = re.findall(r"^Delay = (\S+)$", output, re.M)
    assert len(delays) == 2, output
    assert float(delays[0]) == pytest.approx(table.lookup(slew, load), rel=1e-5)


def test_yosys_reads_the_library(written, tmp_path):
    _, path, cells = written
    code, output = _run(["yosys", "-p", f"read_liberty -lib {path}"], tmp_path)
    assert code == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "ERROR" in line], output
    assert f"Imported {len(cells)} cell types from liberty file." in output
