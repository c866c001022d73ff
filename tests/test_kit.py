import gzip
import os
import re
from pathlib import Path

import pytest

from brwire import corners, kit
from brwire.kit import KitError

CASES = Path(__file__).parent / "cases" / "kit"
FIXTURES = Path(__file__).parent / "fixtures" / "signoff_netlists"
FAKE_ROOT = CASES / "pdk"

# the six driver cells whose sign-off netlists are fixtures
DRIVERS = ("inv_2", "buf_8", "clkbuf_4", "nand2_4", "mux2_1", "ebufn_2")


def failure(call, *args):
    with pytest.raises(KitError) as caught:
        call(*args)
    message = str(caught.value)
    assert "\n" not in message
    return message


def variant(tmp_path, old, new, name="variant.lib"):
    text = (CASES / "small.lib").read_text()
    assert text.count(old) == 1
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def devices(netlist):
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        nodes = tuple(word for word in words[1:] if "=" not in word)
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        found.append((words[0], nodes[:-1], nodes[-1], {key: float(value) for key, value in parameters.items()}))
    return found


# kit headers
def test_derates_differ_between_twins():
    hd = kit.read_header("hd", "tt_025C_1v80")
    hdll = kit.read_header("hdll", "tt_025C_1v80")

    assert hd.derate == 1.0
    assert hdll.derate == 0.75
    for header in (hd, hdll):
        assert header.group.get_attribute("slew_derate_from_library") == header.derate
        assert header.path.is_relative_to(kit.pdk_root())
        assert header.library == f"{corners.TWINS[header.twin]}__tt_025C_1v80"


@pytest.mark.parametrize("twin", ["hd", "hdll"])
def test_typical_header_numbers(twin):
    header = kit.read_header(twin, "tt_025C_1v80")

    assert header.time_unit_s == pytest.approx(1e-9)
    assert header.cap_unit_f == pytest.approx(1e-12)
    assert header.voltage_unit_v == 1.0
    assert header.vdd == pytest.approx(1.8)
    assert header.temperature == pytest.approx(25.0)
    assert header.process == 1.0
    assert (header.nom_voltage, header.nom_temperature, header.nom_process) == (1.8, 25.0, 1.0)
    assert header.default_max_transition == pytest.approx(1.5)
    assert (header.input_rise, header.input_fall, header.output_rise, header.output_fall) == (0.5, 0.5, 0.5, 0.5)
    assert (header.slew_lower_rise, header.slew_lower_fall) == (0.2, 0.2)
    assert (header.slew_upper_rise, header.slew_upper_fall) == (0.8, 0.8)


@pytest.mark.parametrize("twin", ["hd", "hdll"])
@pytest.mark.parametrize("corner", list(corners.CORNERS))
def test_study_corner_conditions_match_names(twin, corner):
    header = kit.read_header(twin, corner)
    sign, degrees, volts, fraction = re.fullmatch(r"[a-z]+_(n?)(\d+)C_(\d)v(\d+)", corner).groups()

    assert header.temperature == (-1 if sign else 1) * float(degrees)
    assert header.vdd == pytest.approx(float(f"{volts}.{fraction}"))
    assert kit.check_corner(twin, corner) is corners.CORNERS[corner]


def test_header_group_holds_header_only():
    header = kit.read_header("hd", "tt_025C_1v80")

    assert header.group.get_groups("cell") == []
    assert header.group.get_group("operating_conditions", "tt_025C_1v80").get_attribute("voltage") == header.vdd
    assert header.group.get_attribute("capacitive_load_unit")[0] == 1.0
    assert len(header.group.get_attributes("voltage_map")) > 0


# header case files
def test_small_case_reads():
    header = kit.read_header_file(CASES / "small.lib")

    assert header.library == "small_tt"
    assert (header.twin, header.corner) == (None, None)
    assert header.derate == 0.75
    assert header.time_unit_s == pytest.approx(1e-9)


def test_picosecond_and_femtofarad_units_convert():
    header = kit.read_header_file(CASES / "picoseconds.lib")

    assert header.time_unit_s == pytest.approx(1e-12)
    assert header.cap_unit_f == pytest.approx(1e-15)
    assert header.default_max_transition == 1500.0
    assert header.default_max_transition * header.time_unit_s == pytest.approx(1.5e-9)


@pytest.mark.parametrize(
    "old, new, expected",
    [
        ('time_unit : "1ns"', 'time_unit : "10ps"', 1e-11),
        ('time_unit : "1ns"', 'time_unit : "1us"', 1e-6),
        ('time_unit : "1ns"', "time_unit : 1ps", 1e-12),
        ('time_unit : "1ns"', 'time_unit : "1s"', 1.0),
    ],
)
def test_other_time_units_convert(tmp_path, old, new, expected):
    assert kit.read_header_file(variant(tmp_path, old, new)).time_unit_s == pytest.approx(expected)


def test_other_voltage_and_load_units_convert(tmp_path):
    path = variant(tmp_path, 'voltage_unit : "1V"', 'voltage_unit : "1mV"')
    assert kit.read_header_file(path).voltage_unit_v == pytest.approx(1e-3)

    path = variant(tmp_path, '(1.0000000000, "pf")', '(10.0, "ff")')
    assert kit.read_header_file(path).cap_unit_f == pytest.approx(1e-14)


@pytest.mark.parametrize(
    "old, new, named",
    [
        ('time_unit : "1ns"', 'time_unit : "1 fortnight"', "time_unit"),
        ('time_unit : "1ns"', 'time_unit : "1nV"', "time_unit"),
        ('time_unit : "1ns"', 'time_unit : "0ns"', "time_unit"),
        ('time_unit : "1ns"', 'time_unit : "ns"', "time_unit"),
        ('voltage_unit : "1V"', 'voltage_unit : "1xV"', "voltage_unit"),
        ('(1.0000000000, "pf")', '(1.0, "pV")', "capacitive_load_unit"),
        ('(1.0000000000, "pf")', '("pf")', "capacitive_load_unit"),
    ],
)
def test_unreadable_units_fail(tmp_path, old, new, named):
    path = variant(tmp_path, old, new)
    message = failure(kit.read_header_file, path)
    assert str(path) in message and named in message


def test_garbled_header_fails_naming_file():
    path = CASES / "garbled.lib"
    message = failure(kit.read_header_file, path)
    assert str(path) in message and "garbled" in message and "line 20" in message


def test_unclosed_group_fails(tmp_path):
    path = variant(tmp_path, "        temperature : 25.000000000;\n    }\n", "        temperature : 25.000000000;\n")
    assert "garbled" in failure(kit.read_header_file, path)


def test_missing_header_file_fails_naming_file(tmp_path):
    path = tmp_path / "absent.lib"
    message = failure(kit.read_header_file, path)
    assert str(path) in message and "not found" in message


def test_header_without_cell_group_fails(tmp_path):
    path = tmp_path / "headless.lib"
    path.write_text((CASES / "small.lib").read_text().split("    cell (")[0])
    message = failure(kit.read_header_file, path)
    assert str(path) in message and "no cell group" in message


def test_gzip_header_reads_and_plain_text_named_gz_fails(tmp_path):
    text = (CASES / "small.lib").read_text()
    packed = tmp_path / "small.lib.gz"
    with gzip.open(packed, "wt") as stream:
        stream.write(text)
    assert kit.read_header_file(packed).derate == 0.75

    fake = tmp_path / "plain.lib.gz"
    fake.write_text(text)
    message = failure(kit.read_header_file, fake)
    assert str(fake) in message and "unreadable" in message


def test_header_lacking_derate_fails():
    path = CASES / "no_derate.lib"
    message = failure(kit.read_header_file, path)
    assert str(path) in message and "slew_derate_from_library" in message


@pytest.mark.parametrize(
    "old, named",
    [
        ('    time_unit : "1ns";\n', "time_unit"),
        ('    capacitive_load_unit(1.0000000000, "pf");\n', "capacitive_load_unit"),
        ('    default_operating_conditions : "tt";\n', "default_operating_conditions"),
        ("        voltage : 1.8000000000;\n", "voltage"),
        ("    nom_process : 1.0000000000;\n", "nom_process"),
        ("    default_max_transition : 1.5000000000;\n", "default_max_transition"),
        ("    slew_upper_threshold_pct_fall : 80.000000000;\n", "slew_upper_threshold_pct_fall"),
    ],
)
def test_header_lacking_attribute_fails(tmp_path, old, named):
    assert named in failure(kit.read_header_file, variant(tmp_path, old, ""))


def test_operating_conditions_must_match_default(tmp_path):
    path = variant(tmp_path, 'default_operating_conditions : "tt"', 'default_operating_conditions : "ss"')
    assert "operating_conditions" in failure(kit.read_header_file, path)


def test_top_group_must_be_library(tmp_path):
    path = variant(tmp_path, 'library ("small_tt")', 'cell_library ("small_tt")')
    assert "not a named library" in failure(kit.read_header_file, path)


def test_repeated_attribute_fails(tmp_path):
    path = variant(tmp_path, "    nom_voltage : 1.8000000000;\n", "    nom_voltage : 1.8;\n    nom_voltage : 1.6;\n")
    assert "2 values of nom_voltage" in failure(kit.read_header_file, path)


def test_quoted_number_fails(tmp_path):
    path = variant(tmp_path, "slew_derate_from_library : 0.7500000000", 'slew_derate_from_library : "0.75"')
    assert "not a number" in failure(kit.read_header_file, path)


@pytest.mark.parametrize("value, passes", [("1.0", True), ("1.01", False), ("0.01", True), ("0.0", False), ("-0.5", False)])
def test_derate_limits(tmp_path, value, passes):
    path = variant(tmp_path, "slew_derate_from_library : 0.7500000000", f"slew_derate_from_library : {value}")
    if passes:
        assert kit.read_header_file(path).derate == float(value)
    else:
        assert "slew_derate_from_library" in failure(kit.read_header_file, path)


@pytest.mark.parametrize("value, passes", [("0.0", False), ("0.5", True), ("99.5", True), ("100.0", False)])
def test_threshold_limits(tmp_path, value, passes):
    path = variant(tmp_path, "input_threshold_pct_rise : 50.000000000", f"input_threshold_pct_rise : {value}")
    if passes:
        assert kit.read_header_file(path).input_rise == pytest.approx(float(value) / 100)
    else:
        assert "input_threshold_pct_rise" in failure(kit.read_header_file, path)


@pytest.mark.parametrize("lower, upper", [("80.0", "80.0"), ("80.0", "20.0")])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slew_lower_must_be_below_upper(tmp_path, edge, lower, upper):
    text = (CASES / "small.lib").read_text()
    text = text.replace(f"slew_lower_threshold_pct_{edge} : 20.000000000", f"slew_lower_threshold_pct_{edge} : {lower}")
    text = text.replace(f"slew_upper_threshold_pct_{edge} : 80.000000000", f"slew_upper_threshold_pct_{edge} : {upper}")
    path = tmp_path / "slew.lib"
    path.write_text(text)
    assert f"slew_lower_threshold_pct_{edge}" in failure(kit.read_header_file, path)


@pytest.mark.parametrize(
    "old, new, named",
    [
        ("        voltage : 1.8000000000", "        voltage : 0.0", "vdd"),
        ("default_max_transition : 1.5000000000", "default_max_transition : 0.0", "default_max_transition"),
    ],
)
def test_nonpositive_limits_fail(tmp_path, old, new, named):
    assert named in failure(kit.read_header_file, variant(tmp_path, old, new))


def test_library_name_must_match_twin_and_corner(monkeypatch):
    assert kit.read_header_file(CASES / "small.lib", "hd", None).library == "small_tt"
    message = failure(kit.read_header_file, CASES / "small.lib", "hd", "tt_025C_1v80")
    assert "small_tt" in message and "sky130_fd_sc_hd__tt_025C_1v80" in message

    monkeypatch.setenv("PDK_ROOT", str(FAKE_ROOT))
    message = failure(kit.read_header, "hd", "tt_025C_1v80")
    assert "sky130_fd_sc_hd__ff_100C_1v95" in message


# kit, twin and corner
def test_wrong_kit_fails():
    assert kit.check_twin("hd") == "sky130_fd_sc_hd"
    assert kit.check_twin("hdll") == "sky130_fd_sc_hdll"
    assert "nokit" in failure(kit.check_twin, "nokit")
    assert "nokit" in failure(kit.read_header, "nokit", "tt_025C_1v80")
    assert "nokit" in failure(kit.cell_netlist, "nokit", "inv_2")
    assert "nokit" in failure(kit.cell_area, "nokit", "inv_2")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert "PDK_ROOT" in failure(kit.pdk_root)
    assert "PDK_ROOT" in failure(kit.read_header, "hd", "tt_025C_1v80")

    monkeypatch.setenv("PDK_ROOT", "")
    assert "PDK_ROOT" in failure(kit.pdk_root)


def test_missing_pdk_root_fails(monkeypatch, tmp_path):
    absent = tmp_path / "absent"
    monkeypatch.setenv("PDK_ROOT", str(absent))
    assert str(absent) in failure(kit.pdk_root)

    plain = tmp_path / "plain"
    plain.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(plain))
    assert str(plain) in failure(kit.model_header, "tt")


def test_pdk_root_comes_from_environment():
    assert kit.pdk_root() == Path(os.environ["PDK_ROOT"]).resolve()


def test_corner_missing_from_hdll_kit_fails():
    message = failure(kit.check_corner, "hdll", "ss_100C_1v40")
    assert "ss_100C_1v40" in message
    assert str(kit.liberty_path("hdll", "ss_100C_1v40")) in message
    assert "ss_100C_1v40" in failure(kit.read_header, "hdll", "ss_100C_1v40")


@pytest.mark.parametrize("twin", ["hd", "hdll"])
@pytest.mark.parametrize("corner", list(corners.CORNERS))
def test_study_cells_are_in_each_corner_liberty(twin, corner):
    kit.check_liberty_cells(twin, corner, ["inv_2", "buf_8"])


def test_cell_missing_from_corner_liberty_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(FAKE_ROOT))
    kit.check_liberty_cells("hd", "nokit_corner", ["buf_8"])
    message = failure(kit.check_liberty_cells, "hd", "nokit_corner", ["buf_8", "inv_2"])
    assert "sky130_fd_sc_hd__inv_2" in message and "sky130_fd_sc_hd__nokit_corner.lib" in message


def test_cells_of_missing_or_garbled_liberty_fail(tmp_path):
    assert "not found" in failure(kit.liberty_cells, tmp_path / "absent.lib")
    garbled = tmp_path / "garbled.lib.gz"
    garbled.write_bytes(b"not gzip at all")
    assert "unreadable" in failure(kit.liberty_cells, garbled)


def test_kit_corner_outside_study_fails():
    assert kit.liberty_path("hd", "ss_100C_1v40").is_file()
    message = failure(kit.check_corner, "hd", "ss_100C_1v40")
    assert "ss_100C_1v40" in message and "study corner" in message


# cell netlists
@pytest.mark.parametrize("cell", DRIVERS)
def test_hdll_conversion_matches_signoff_netlist(cell):
    converted = kit.cell_netlist("hdll", cell)
    expected = (FIXTURES / f"sky130_fd_sc_hdll__{cell}.schematic.spice").read_text()

    assert devices(converted) == devices(expected)
    assert len(devices(converted)) > 0
    assert kit.subckt_ports(converted) == kit.subckt_ports(expected)
    assert converted.splitlines()[-1] == f".ends sky130_fd_sc_hdll__{cell}"
    assert not re.search(r"topography|area=|perim|PININFO|^\+|^M", converted, re.MULTILINE)


@pytest.mark.parametrize("cell", DRIVERS)
def test_hd_netlist_stands_as_in_kit(cell):
    netlist = kit.cell_netlist("hd", cell)
    text = (kit.pdk_root() / kit.NETLIST["hd"]).read_text()
    lines = netlist.splitlines()

    assert lines[0].startswith(f".subckt sky130_fd_sc_hd__{cell} ")
    assert lines[-1] == ".ends"
    assert netlist in text
    assert kit.subckt_ports(netlist)[-5:-1] == ["VGND", "VNB", "VPB", "VPWR"]


def test_cell_not_in_kit_fails():
    for twin in ("hd", "hdll"):
        message = failure(kit.cell_netlist, twin, "nosuch_1")
        assert "nosuch_1" in message and str(kit.pdk_root() / kit.NETLIST[twin]) in message
        message = failure(kit.cell_area, twin, "nosuch_1")
        assert "nosuch_1" in message and str(kit.pdk_root() / kit.LEF[twin]) in message


def test_faulty_netlists_fail(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(FAKE_ROOT))
    assert "2 times" in failure(kit.cell_netlist, "hd", "inv_2")
    assert "no .ends" in failure(kit.cell_netlist, "hd", "buf_8")
    assert "not found" in failure(kit.cell_netlist, "hdll", "inv_2")


def test_convert_cdl_rewrites_devices():
    text = (
        ".SUBCKT cell_1 A Y VGND VNB\n"
        "*.PININFO A:I Y:O\n"
        "MMIN1 Y A VGND VNB nfet_01v8 m=2 w=0.65 l=0.15\n"
        "* between\n"
        "+ mult=1 sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\n"
        ".ENDS\n"
    )
    assert kit.convert_cdl(text) == (
        ".subckt cell_1 A Y VGND VNB\n"
        "XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28\n"
        ".ends cell_1\n"
    )


@pytest.mark.parametrize(
    "device, named",
    [
        ("MMIN1 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 nrd=0.1", "nrd"),
        ("MMIN1 Y A VGND VNB nfet_01v8 w=0.65", "lacks l"),
        ("MMIN1 Y A VGND nfet_01v8 w=0.65 l=0.15", "4 nodes"),
        ("MMIN1 Y A VGND VNB VNB nfet_01v8 w=0.65 l=0.15", "6 nodes"),
        ("MMIN1 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 w=0.42", "repeated"),
        ("MMIN1 Y A VGND VNB nfet_01v8 w=0.65 l=", "empty"),
        ("MMIN1 Y A VGND VNB nfet_01v8 w=0.65 stray l=0.15", "stray"),
        ("dI7 VNB Y ndiode m=1 area=0.4347 pj=2.64", "not a MOSFET"),
        ("rI11 HI VPWR sky130_fd_pr__res_generic_po", "not a MOSFET"),
    ],
)
def test_convert_cdl_refuses_unknown_devices(device, named):
    message = failure(kit.convert_cdl, f".SUBCKT cell_1 A Y VGND VNB\n{device}\n.ENDS cell_1\n")
    assert "cell_1" in message and device.split()[0] in message and named in message


@pytest.mark.parametrize(
    "text, named",
    [
        (".SUBCKT cell_1 A Y\nMMIN1 Y A VGND VNB nfet_01v8 w=0.65 l=0.15\n", "no .ends"),
        (".SUBCKT cell_1 A Y\n.ENDS cell_2\n", "cell_2"),
        ("MMIN1 Y A VGND VNB nfet_01v8 w=0.65 l=0.15\n", "outside"),
        ("+ w=0.65\n", "continuation"),
        (".ENDS cell_1\n", "without a .subckt"),
    ],
)
def test_convert_cdl_refuses_broken_structure(text, named):
    assert named in failure(kit.convert_cdl, text)


def test_subckt_ports():
    assert kit.subckt_ports(".subckt cell_1 A B\n+ Y VPWR\n.ends\n") == ["A", "B", "Y", "VPWR"]
    assert kit.subckt_ports(".SUBCKT cell_1 A Y params: w=1\n.ends\n") == ["A", "Y"]
    assert "0 .subckt" in failure(kit.subckt_ports, "X1 a b cell\n")
    assert "2 .subckt" in failure(kit.subckt_ports, ".subckt a x\n.ends\n.subckt b x\n.ends\n")


# device models
@pytest.mark.parametrize("corner", ["tt", "tt_025C_1v80", corners.CORNERS["tt_025C_1v80"]])
def test_model_header_includes_exist(corner):
    text = kit.model_header(corner)
    includes = [line.split(None, 1)[1] for line in text.splitlines() if line.startswith(".include ")]
    combined = kit.pdk_root() / "sky130A" / "libs.tech" / "combined"

    assert str(combined / "continuous" / "models_fet.spice") in includes
    assert str(combined / "continuous" / "parameters_fet_tt.spice") in includes
    for name in includes:
        assert Path(name).is_absolute() and Path(name).is_file()
    for line in text.splitlines():
        assert line.startswith(".param ") or line.startswith(".include ")
    assert ".param corner_factor=1" in text.splitlines()


@pytest.mark.parametrize("corner", ["ss_n40C_1v44", "ff_100C_1v95"])
def test_model_header_follows_corner(corner):
    section = corners.CORNERS[corner].models
    text = kit.model_header(corner)
    assert f"continuous/parameters_fet_{section}.spice" in text
    assert f"corners/{section}.spice" in text
    assert "parameters_fet_tt" not in text


def test_model_header_faults(monkeypatch):
    assert "nosection" in failure(kit.model_header, "nosection")

    monkeypatch.setenv("PDK_ROOT", str(FAKE_ROOT))
    combined = FAKE_ROOT.resolve() / "sky130A" / "libs.tech" / "combined"
    assert kit.model_header("ff") == (
        ".param corner_factor=1 mismatch_factor=1\n"
        f".include {combined / 'present.spice'}\n"
    )
    assert "missing.spice" in failure(kit.model_header, "tt")
    assert ".lib other.spice ss" in failure(kit.model_header, "ss")
    assert "no .endl" in failure(kit.model_header, "sf")


def test_missing_model_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert "sky130.lib.spice" in failure(kit.model_header, "tt")


# cell area
def test_inv_2_area():
    assert kit.cell_area("hd", "inv_2") == pytest.approx(1.38 * 2.72)
    assert kit.cell_area("hdll", "inv_2") == pytest.approx(1.84 * 2.72)


def test_faulty_lef_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(FAKE_ROOT))
    assert kit.cell_area("hd", "inv_2") == pytest.approx(1.38 * 2.72)
    assert "unreadable SIZE" in failure(kit.cell_area, "hd", "buf_8")
    assert "0 SIZE" in failure(kit.cell_area, "hd", "nand2_4")
    assert "unreadable SIZE" in failure(kit.cell_area, "hd", "mux2_1")
    assert "not found" in failure(kit.cell_area, "hdll", "inv_2")
