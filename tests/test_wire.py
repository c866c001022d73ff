import math
import re
from pathlib import Path

import pytest

from brwire import corners, kit, report, study, wire
from brwire.sim import Phase
from brwire.wire import WireError

CASES = Path(__file__).parent / "cases" / "wire"
SETS = Path(__file__).parent / "cases" / "study" / "sets.json"
SMALL = CASES / "small.tlef"
FAKE_ROOT = Path(__file__).parent / "cases" / "kit" / "pdk"

# hand calculation from the nom technology LEF, in ohm/um and fF/um
HAND = {"met1": (0.893, 0.0847), "met4": (0.157, 0.0759)}


def failure(call, *args, match):
    with pytest.raises(WireError, match=match) as caught:
        call(*args)
    assert "\n" not in str(caught.value)
    return str(caught.value)


def variant(tmp_path, source, old, new):
    text = Path(source).read_text()
    assert text.count(old) == 1
    path = tmp_path / "variant.tlef"
    path.write_text(text.replace(old, new))
    return path


def kit_variant(tmp_path, old, new):
    return variant(tmp_path, wire.tech_lef_path("nom"), old, new)


def layer_lines(path, layer):
    lines = Path(path).read_text().splitlines()
    start = lines.index(f"LAYER {layer}") + 1
    end = lines.index(f"END {layer}") + 1
    return start, end


# kit figures
@pytest.mark.parametrize("layer", wire.LAYERS)
def test_hand_figures_at_nom(layer):
    found = wire.read_wire(layer, "nom")
    ohm, femtofarad = HAND[layer]

    assert found.ohm_per_um == pytest.approx(ohm, rel=3e-3)
    assert found.farad_per_um * 1e15 == pytest.approx(femtofarad, rel=3e-3)
    assert found.resistance_ohm(1000) == pytest.approx(ohm * 1000, rel=3e-3)
    assert found.capacitance_f(1000) == pytest.approx(femtofarad * 1e-12, rel=3e-3)


def test_widths_are_the_layer_minimum():
    found = wire.read_wires("nom")
    assert {layer: item.width_um for layer, item in found.items()} == {"met1": 0.14, "met4": 0.3}


def test_rc_corners_differ_only_in_resistance():
    found = {rc: wire.read_wires(rc) for rc in wire.RC_CORNERS}
    for layer in wire.LAYERS:
        nom, high, low = (found[rc][layer] for rc in ("nom", "max", "min"))
        assert high.ohm_per_um > nom.ohm_per_um > low.ohm_per_um
        assert high.farad_per_um == nom.farad_per_um == low.farad_per_um
        assert high.width_um == nom.width_um == low.width_um
        for name in ("WIDTH", "CPERSQDIST", "EDGECAPACITANCE"):
            assert high.sources[name].text == nom.sources[name].text == low.sources[name].text


def test_rc_corners_are_those_of_the_study_corners():
    assert sorted(wire.RC_CORNERS) == sorted(corner.rc for corner in corners.CORNERS.values())


@pytest.mark.parametrize("rc", wire.RC_CORNERS)
def test_sources_point_at_their_statements(rc):
    path = wire.tech_lef_path(rc)
    lines = path.read_text().splitlines()
    for layer, found in wire.read_wires(rc).items():
        start, end = layer_lines(path, layer)
        assert set(found.sources) == {"WIDTH", "RPERSQ", "CPERSQDIST", "EDGECAPACITANCE"}
        for name, source in found.sources.items():
            assert source.path == str(path)
            assert start < source.line < end
            assert lines[source.line - 1].split("#")[0].split() == source.text.split()
            assert name in source.text


# made-up LEF
def test_small_lef_figures():
    found = wire.read_wire("met1", "nom", SMALL)
    lines = SMALL.read_text().splitlines()

    assert found.width_um == 0.2
    assert found.ohm_per_um == pytest.approx(0.5, rel=1e-12)
    assert found.farad_per_um == pytest.approx((0.2 * 20e-6 + 2 * 30e-6) * 1e-12, rel=1e-12)
    assert lines[found.sources["WIDTH"].line - 1].strip() == "WIDTH 0.2 ;  # the minimum"
    assert found.sources["CPERSQDIST"].line == found.sources["EDGECAPACITANCE"].line
    assert found.sources["CPERSQDIST"].text == "CAPACITANCE CPERSQDIST 20E-6 ;"


def test_cut_layer_resistance_is_not_taken():
    failure(wire.read_wire, "via", "nom", SMALL, match=r"line 43: layer via is TYPE CUT, not ROUTING$")
    failure(wire.read_wire, "met2", "nom", SMALL, match=r"line 49: layer met2 lacks RESISTANCE RPERSQ$")
    failure(wire.read_wire, "via", "nom", match=r"__nom\.tlef line \d+: layer via is TYPE CUT")


# errors
@pytest.mark.parametrize("layer", ["met9", "nokit"])
def test_absent_layer(layer):
    message = failure(wire.read_wire, layer, "nom", match=f"has no LAYER {layer}$")
    assert str(wire.tech_lef_path("nom")) in message


def test_unknown_rc_corner():
    failure(wire.read_wire, "met1", "typical", match=r"^unknown RC corner 'typical' \(known: nom, max, min\)$")
    failure(wire.read_wires, "typical", match="unknown RC corner")
    failure(wire.read_wire, "met1", "typical", SMALL, match="unknown RC corner")


def test_missing_statement(tmp_path):
    path = kit_variant(tmp_path, "  EDGECAPACITANCE 40.567E-6 ;\n", "\n")
    message = failure(wire.read_wire, "met1", "nom", path, match=r"line 100: layer met1 lacks EDGECAPACITANCE$")
    assert str(path) in message


def test_statement_twice(tmp_path):
    path = kit_variant(tmp_path, "  RESISTANCE RPERSQ 0.125 ;\nEND met1", "  RESISTANCE RPERSQ 0.125 ;\n"
                       "  RESISTANCE RPERSQ 0.125 ;\nEND met1")
    failure(wire.read_wire, "met1", "nom", path,
            match=r"line 130: layer met1 has a second RESISTANCE RPERSQ \(first at line 129\)$")


def test_layer_twice(tmp_path):
    path = variant(tmp_path, SMALL, "END LIBRARY", "LAYER met1\n  TYPE ROUTING ;\nEND met1\nEND LIBRARY")
    failure(wire.read_wire, "met4", "nom", path, match=r"line 58: second LAYER met1 \(first at line 29\)$")


@pytest.mark.parametrize("old, new, match", [
    ("RESISTANCE RPERSQ 0.125 ;\nEND met1", "RESISTANCE RPERSQ 0.1x2 ;\nEND met1",
     r"line 129: layer met1 RESISTANCE RPERSQ value '0\.1x2' is not a number$"),
    ("EDGECAPACITANCE 40.567E-6 ;", "EDGECAPACITANCE nan ;", r"line 121: layer met1 EDGECAPACITANCE value 'nan' is not finite$"),
    ("CAPACITANCE CPERSQDIST 25.7784E-6 ;", "CAPACITANCE CPERSQDIST 25.7784E-6 2 ;",
     r"line 122: layer met1 statement 'CAPACITANCE CPERSQDIST 25\.7784E-6 2 ;' is not CAPACITANCE CPERSQDIST and one value$"),
    ("EDGECAPACITANCE 40.567E-6 ;", "EDGECAPACITANCE 40.567E-6",
     r"line 121: layer met1 statement 'EDGECAPACITANCE 40\.567E-6 CAPACITANCE CPERSQDIST 25\.7784E-6 ;' is not "
     r"EDGECAPACITANCE and one value$"),
])
def test_garbled_statement(tmp_path, old, new, match):
    failure(wire.read_wire, "met1", "nom", kit_variant(tmp_path, old, new), match=match)


def test_statement_without_end(tmp_path):
    path = variant(tmp_path, SMALL, "RESISTANCE RPERSQ 0.1 ;", "RESISTANCE RPERSQ 0.1")
    failure(wire.read_wire, "met1", "nom", path, match=r"line 40: statement RESISTANCE has no ;$")


@pytest.mark.parametrize("width", ["0", "-0.14"])
def test_width_not_positive(tmp_path, width):
    path = kit_variant(tmp_path, "WIDTH 0.14 ;                     # Met1 1", f"WIDTH {width} ;")
    failure(wire.read_wire, "met1", "nom", path, match=rf"line 107: layer met1 WIDTH {width} is not positive$")


@pytest.mark.parametrize("old, new, match", [
    ("CAPACITANCE PICOFARADS 1 ;", "CAPACITANCE PICOFARADS 10 ;",
     r"line 7: UNITS CAPACITANCE PICOFARADS 10 is not CAPACITANCE PICOFARADS 1$"),
    ("RESISTANCE OHMS 1 ;", "RESISTANCE OHMS 1000 ;", r"line 8: UNITS RESISTANCE OHMS 1000 is not RESISTANCE OHMS 1$"),
    ("RESISTANCE OHMS 1 ;", "RESISTANCE OHMS one ;", r"line 8: UNITS RESISTANCE value 'one' is not a number$"),
    ("  CAPACITANCE PICOFARADS 1 ;\n", "", r"line 5: UNITS has 0 CAPACITANCE statements, not 1$"),
    ("UNITS\n  TIME NANOSECONDS 1 ;\n  CAPACITANCE PICOFARADS 1 ;\n  RESISTANCE OHMS 1 ;\n  DATABASE MICRONS 1000 ;\nEND UNITS\n",
     "", r"variant\.tlef has no UNITS block$"),
])
def test_units_refused(tmp_path, old, new, match):
    failure(wire.read_wire, "met1", "nom", variant(tmp_path, SMALL, old, new), match=match)


def test_unclosed_layer(tmp_path):
    path = variant(tmp_path, SMALL, "END met1\n", "\n")
    failure(wire.read_wire, "met1", "nom", path, match=r"line \d+: LAYER met1 has no END met1$")


def test_missing_file(tmp_path, monkeypatch):
    absent = tmp_path / "absent.tlef"
    failure(wire.read_wire, "met1", "nom", absent, match=f"^tech LEF {re.escape(str(absent))} not found$")

    monkeypatch.setenv("PDK_ROOT", str(FAKE_ROOT))
    failure(wire.read_wires, "max", match=r"sky130_fd_sc_hd__max\.tlef not found$")

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        wire.read_wire("met1", "nom")


# lengths
@pytest.mark.parametrize("length", [-1.0, 0, 0.0, math.nan, math.inf, "100", True])
def test_bad_length_refused(length):
    found = wire.read_wire("met1", "nom", SMALL)
    failure(found.resistance_ohm, length, match="is not a positive finite number$")
    failure(found.capacitance_f, length, match="is not a positive finite number$")


# with 46 fF of room the plain quotient lands one rounding step past the limit
@pytest.mark.parametrize("room", [98e-15, 46e-15])
def test_load_limit_edges(room):
    found = wire.read_wire("met1", "nom")
    receiver = 2e-15
    maximum = room + receiver
    limit = wire.load_limit_um(found, maximum, receiver)

    assert wire.LENGTH_MIN_UM < limit < wire.LENGTH_MAX_UM
    assert found.capacitance_f(limit) + receiver <= maximum
    assert found.capacitance_f(limit * 1.001) + receiver > maximum
    assert limit == pytest.approx(room / found.farad_per_um, rel=1e-12)


def test_load_limit_capped():
    found = wire.read_wire("met4", "nom")
    assert found.capacitance_f(wire.LENGTH_MAX_UM) < 1e-12
    assert wire.load_limit_um(found, 1e-12, 2e-15) == wire.LENGTH_MAX_UM


def test_load_limit_too_small():
    found = wire.read_wire("met1", "nom")
    receiver = 2e-15
    shortest = found.capacitance_f(wire.LENGTH_MIN_UM) + receiver

    assert wire.load_limit_um(found, shortest, receiver) == pytest.approx(wire.LENGTH_MIN_UM, rel=1e-12)
    failure(wire.load_limit_um, found, shortest * (1 - 1e-6), receiver,
            match=r"^met1 at RC nom: 20 um of wire \(1\.695 fF\) and a receiver of 2 fF exceed max_capacitance 3\.695 fF$")
    failure(wire.load_limit_um, found, 1e-15, 2e-15, match="exceed max_capacitance 1 fF$")


@pytest.mark.parametrize("maximum, receiver", [(math.nan, 0.0), (-1e-12, 0.0), (1e-12, -1e-15), (1e-12, math.inf)])
def test_load_limit_bad_figures(maximum, receiver):
    found = wire.read_wire("met1", "nom", SMALL)
    failure(wire.load_limit_um, found, maximum, receiver, match="is not a finite number of at least 0$")


# report
def test_report_lines():
    found = wire.read_wires("nom")
    lines = wire.wire_report_lines(found)
    met1, met4 = found["met1"], found["met4"]

    assert len(lines) == 4
    assert all(line.startswith("| ") and line.endswith(" |") for line in lines)
    assert all(line.count("|") == 8 for line in lines)
    assert lines[2].startswith("| met1 | nom | 0.14 | 0.8929 | 0.08474 | ")
    assert lines[3].startswith("| met4 | nom | 0.3 | 0.1567 | 0.07588 | ")
    for line, item in ((lines[2], met1), (lines[3], met4)):
        numbers = ", ".join(str(item.sources[name].line) for name in wire.STATEMENTS)
        assert line.endswith(f" | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef | {numbers} |")
    assert lines[2].endswith(" | 107, 129, 122, 121 |")


def test_report_names_files_outside_the_kit_in_full():
    line = wire.wire_report_lines([wire.read_wire("met1", "nom", SMALL)])[2]
    assert f"| {SMALL} | " in line
    assert line.endswith(" | 33, 40, 38, 38 |")


def test_wire_report_states_the_margin_and_how_the_slew_limit_is_found(tmp_path):
    limits, _ = study.read_sets(SETS)
    path = tmp_path / "wire.md"
    report.write_wire(path, wire.read_wires("nom"), limits, "brwire wire", "commit 0000000", Phase())
    text = " ".join(path.read_text().split())
    assert "within the driver's written max_capacitance over 1.05" in text
    assert "stays within default_max_transition over 1.05" in text
    assert "10 bisections on a logarithmic scale between 20 um and the first length" in text
    assert "every length floored to 0.1 um" in text
    assert "the first length found outside is given under 'Just past'" in text
    assert "to 0.1 um steps" not in text
    # 1.5 ns / 1.05 = 1.429 ns
    row = "| hd | tt_025C_1v80 | inv_2 | met1 | 0.282 | 3121.2 | 2745.3 | slew | 1.422 (of 1.429) | 2758.9, 1.429 |"
    assert row in text
