import dataclasses
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from brwire import corners, reduce, spef
from brwire.spef import SpefError, StageNet, read_with_opensta, write_sdc, write_spef, write_stage, write_verilog

LIB = Path(__file__).resolve().parent.parent / "lib"
CASES = Path(__file__).parent / "cases" / "spef"
DATE = "2026-12-20"

# per micrometre of the nominal corner
METALS = {
    "met1": (0.893, 0.0847e-15),
    "met4": (0.157, 0.0759e-15),
}
DRIVERS = {"inv_2": "Y", "buf_8": "X"}


def _stage(twin="hd", cell="buf_8", metal="met1", length_um=2000.0, sections=8, design="stage"):
    resistance, capacitance = METALS[metal]
    return StageNet(
        design=design,
        driver=corners.full_name(twin, cell),
        driver_input="A",
        driver_output=DRIVERS[cell],
        receiver=corners.full_name(twin, "inv_2"),
        resistance_ohm=resistance * length_um,
        capacitance_f=capacitance * length_um,
        sections=sections,
        input_slew=0.1,
        output_load=0.005,
    )


def _read_spef(path):
    text = path.read_text()
    header = dict(re.findall(r"^\*(\w+_UNIT) (.+)$", text, re.M))
    (total,) = re.findall(r"^\*D_NET line (\S+)$", text, re.M)
    conn = re.search(r"^\*CONN\n(.*?)\n\n", text, re.M | re.S).group(1).splitlines()
    caps = re.search(r"^\*CAP\n(.*?)\n\n", text, re.M | re.S).group(1).splitlines()
    resistors = re.search(r"^\*RES\n(.*?)\n\*END$", text, re.M | re.S).group(1).splitlines()
    caps = [re.fullmatch(r"(\d+) (\S+) (\S+)", line).groups() for line in caps]
    resistors = [re.fullmatch(r"(\d+) (\S+) (\S+) (\S+)", line).groups() for line in resistors]
    return text, header, float(total), conn, caps, resistors


# writing

@pytest.mark.parametrize("sections", [1, 8, 4096])
def test_written_spef_holds_the_line(tmp_path, sections):
    path = tmp_path / "stage.spef"
    write_spef(path, _stage(sections=sections), DATE)
    text, header, total, conn, caps, resistors = _read_spef(path)

    assert header == {"T_UNIT": "1 NS", "C_UNIT": "1 PF", "R_UNIT": "1 KOHM", "L_UNIT": "1 HENRY"}
    assert "*R_NET" not in text and "*C2_R1_C1" not in text
    assert f'*DATE "{DATE}"' in text.splitlines()
    assert conn == ["*I u_drv:X O *D sky130_fd_sc_hd__buf_8", "*I u_rcv:A I *D sky130_fd_sc_hd__inv_2"]

    # 2 mm of met1 is 1786 ohm and 169.4 fF
    nodes = ["u_drv:X", *[f"line:{index}" for index in range(1, sections)], "u_rcv:A"]
    assert [node for _, node, _ in caps] == nodes
    assert [int(index) for index, _, _ in caps] == list(range(1, sections + 2))
    assert total == pytest.approx(0.1694, rel=1e-9)
    assert sum(float(value) for _, _, value in caps) == pytest.approx(0.1694, rel=1e-7)
    assert float(caps[0][2]) == pytest.approx(float(caps[-1][2]), rel=1e-9)
    assert float(caps[0][2]) == pytest.approx(0.1694 / (2 * sections), rel=1e-7)

    assert [(first, second) for _, first, second, _ in resistors] == list(zip(nodes, nodes[1:]))
    assert sum(float(value) for *_, value in resistors) == pytest.approx(1.786, rel=1e-7)


def test_spef_depends_on_the_given_date_only(tmp_path):
    first, second, third = tmp_path / "1.spef", tmp_path / "2.spef", tmp_path / "3.spef"
    write_spef(first, _stage(), DATE)
    write_spef(second, _stage(), DATE)
    write_spef(third, _stage(), "2027-01-04")
    assert first.read_bytes() == second.read_bytes()
    assert first.read_text().replace(DATE, "2027-01-04") == third.read_text()


def test_verilog_and_sdc(tmp_path):
    net = dataclasses.replace(_stage(cell="inv_2", design="wire_stage"), side=(("B", 0), ("C", 1)))
    write_verilog(tmp_path / "stage.v", net)
    write_sdc(tmp_path / "stage.sdc", net)
    assert (tmp_path / "stage.v").read_text() == (
        "module wire_stage (in, out);\n"
        "  input in;\n"
        "  output out;\n"
        "  wire line;\n"
        "\n"
        "  sky130_fd_sc_hd__inv_2 u_drv (.A(in), .B(1'b0), .C(1'b1), .Y(line));\n"
        "  sky130_fd_sc_hd__inv_2 u_rcv (.A(line), .Y(out));\n"
        "endmodule\n"
    )
    sdc = (tmp_path / "stage.sdc").read_text().splitlines()
    assert "set_input_transition 0.1 [get_ports in]" in sdc
    assert "set_load 0.005 [get_ports out]" in sdc
    assert "set_input_delay 0 -clock vclk [get_ports in]" in sdc
    assert "set_output_delay 0 -clock vclk [get_ports out]" in sdc


def _replace(**fields):
    return lambda net: dataclasses.replace(net, **fields)


@pytest.mark.parametrize(
    "damage, message",
    [
        (_replace(sections=0), "sections 0, needs a whole number of at least 1"),
        (_replace(sections=2.0), "sections 2.0"),
        (_replace(resistance_ohm=0.0), "resistance 0.0 is not a positive finite number"),
        (_replace(resistance_ohm=-5.0), "resistance -5.0 is not a positive finite number"),
        (_replace(resistance_ohm=float("inf")), "resistance inf is not a positive finite number"),
        (_replace(capacitance_f=float("nan")), "capacitance nan is not a positive finite number"),
        (_replace(capacitance_f=-1e-15), "capacitance -1e-15 is not a positive finite number"),
        (_replace(input_slew=0.0), "input slew 0.0 is not a positive finite number"),
        (_replace(output_load=-0.001), "output load -0.001"),
        (_replace(design=""), "stage: empty design name"),
        (_replace(design="2stage"), "stage '2stage': design name is not a Verilog identifier"),
        (_replace(design="wire stage"), "stage 'wire stage': design name is not a Verilog identifier"),
        (_replace(design="module"), "stage 'module': design name is not a Verilog identifier"),
        (_replace(design="sky130_fd_sc_hd__inv_2"), "design name is a cell name"),
        (_replace(side=(("A", 1),)), "side pin A is the driver's input"),
        (_replace(side=(("X", 0),)), "side pin X is the driver's output"),
        (_replace(side=(("B", 2),)), "side pin B tied to 2, needs 0 or 1"),
        (_replace(side=(("B", 1), ("B", 0))), "side pin B is tied twice"),
        (_replace(driver="sky130_fd_sc_nokit__buf_8"), "driver 'sky130_fd_sc_nokit__buf_8' is not a cell of the hd or hdll twin"),
        (_replace(receiver="sky130_fd_sc_hdll__inv_2"), "receiver 'sky130_fd_sc_hdll__inv_2' is not sky130_fd_sc_hd__inv_2"),
        (_replace(receiver="sky130_fd_sc_hd__inv_4"), "is not sky130_fd_sc_hd__inv_2"),
    ],
)
def test_bad_stage_is_refused(tmp_path, damage, message):
    net = damage(_stage())
    for write in (lambda: write_stage(tmp_path, net, DATE), lambda: write_spef(tmp_path / "x.spef", net, DATE),
                  lambda: write_verilog(tmp_path / "x.v", net), lambda: write_sdc(tmp_path / "x.sdc", net)):
        with pytest.raises(SpefError, match=re.escape(message)) as raised:
            write()
        assert "\n" not in str(raised.value)
    assert list(tmp_path.iterdir()) == []


def test_date_that_breaks_the_string_is_refused(tmp_path):
    with pytest.raises(SpefError, match="cannot be written as a SPEF string"):
        write_spef(tmp_path / "x.spef", _stage(), '2026"12')


# reading in OpenSTA

def _library(twin, corner):
    return LIB / f"{corners.TWINS[twin]}__{corner}.lib"


def _read(root, liberty, net):
    folder = root / net.design
    folder.mkdir()
    return read_with_opensta(liberty, write_stage(folder, net, DATE), net)


@pytest.fixture(scope="module")
def every_stage(tmp_path_factory):
    root = tmp_path_factory.mktemp("stages")
    runs = {}
    for twin in corners.TWINS:
        for corner in corners.CORNERS:
            for cell in DRIVERS:
                for metal in METALS:
                    for length_um, sections in ((2000.0, 8), (2000.0, 512), (500.0, 8)):
                        key = (twin, corner, cell, metal, length_um, sections)
                        design = f"{twin}_{corner}_{cell}_{metal}_{int(length_um)}_{sections}"
                        runs[key] = (_library(twin, corner), _stage(twin, cell, metal, length_um, sections, design))
    with ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        futures = {key: pool.submit(_read, root, *run) for key, run in runs.items()}
        return {key: future.result() for key, future in futures.items()}


def test_opensta_reads_every_stage(every_stage):
    assert len(every_stage) == 2 * 3 * 2 * 2 * 3
    for key, figures in every_stage.items():
        assert figures["unannotated"] == ("in", "u_rcv/Y"), key
        for edge in ("rise", "fall"):
            edge_figures = figures[edge]
            assert edge_figures["delay"] > edge_figures["lumped_delay"], (key, edge)
            assert edge_figures["slew"] > edge_figures["lumped_slew"], (key, edge)
            assert 0 < edge_figures["ceff"] < edge_figures["pi_near"] + edge_figures["pi_far"], (key, edge)
            assert edge_figures["wire_delay"] > 0, (key, edge)


def test_longer_line_is_slower_on_both_edges(every_stage):
    for (twin, corner, cell, metal, length_um, sections), figures in every_stage.items():
        if length_um != 2000.0 or sections != 8:
            continue
        short = every_stage[(twin, corner, cell, metal, 500.0, 8)]
        for edge in ("rise", "fall"):
            for name in ("delay", "wire_delay", "far_slew"):
                assert figures[edge][name] > short[edge][name], (twin, corner, cell, metal, edge, name)


def test_many_sections_approach_the_distributed_line(every_stage):
    for (twin, corner, cell, metal, length_um, sections), coarse in every_stage.items():
        if length_um != 2000.0 or sections != 8:
            continue
        fine = every_stage[(twin, corner, cell, metal, length_um, 512)]
        for edge in ("rise", "fall"):
            assert fine[edge]["delay"] == pytest.approx(coarse[edge]["delay"], rel=0.02), (twin, corner, cell, metal, edge)


def test_opensta_reads_a_line_of_4096_sections(every_stage, tmp_path):
    net = _stage(sections=4096, design="fine")
    figures = _read(tmp_path, _library("hd", "tt_025C_1v80"), net)
    coarse = every_stage[("hd", "tt_025C_1v80", "buf_8", "met1", 2000.0, 512)]
    for edge in ("rise", "fall"):
        assert figures[edge]["delay"] == pytest.approx(coarse[edge]["delay"], rel=1e-3), edge


def _stage_with_spef(tmp_path, text):
    net = _stage()
    files = write_stage(tmp_path, net, DATE)
    files["spef"].write_text(text)
    return files, net


def _written_spef(tmp_path):
    path = tmp_path / "written.spef"
    write_spef(path, _stage(), DATE)
    return path.read_text()


def _drop_resistors(text):
    return text[: text.index("*RES")] + "*END\n"


@pytest.mark.parametrize(
    "garble, message",
    [
        # rejected by OpenSTA
        (lambda text: "", "sta exit status 1: Error: 1670"),
        (lambda text: (CASES / "garbled.spef").read_text(), "sta exit status 1: Error: 1670"),
        (lambda text: text.replace("line:7 u_rcv:A", "line:7 u_rcv:Y"), "u_rcv not connected to net line"),
        (lambda text: text.replace("*D_NET line", "*D_NET lines"), "net lines not found"),
        # read without a message, caught by the checks on what OpenSTA reports
        (_drop_resistors, "partially annotated at u_drv/X"),
        (lambda text: text.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"), "wire capacitance of 0.0001694 to 0.0001694 pF"),
        (lambda text: text.replace("line:3 line:4 0.22325", "line:3 line:4 -0.22325"), "pi of net line on the rise edge has near capacitance 0.0227821"),
        (lambda text: (CASES / "reduced_pi.spef").read_text(), "timed the fall arc of the driver without a pi model"),
    ],
    ids=["empty", "garbled", "receiver_output", "unknown_net", "no_resistors", "femtofarads", "negative_resistor", "reduced_pi"],
)
def test_unusable_spef_fails(tmp_path, garble, message):
    written = _written_spef(tmp_path)
    garbled = garble(written)
    assert garbled != written
    files, net = _stage_with_spef(tmp_path, garbled)
    with pytest.raises(SpefError, match=re.escape(message)) as raised:
        read_with_opensta(_library("hd", "tt_025C_1v80"), files, net)
    assert "\n" not in str(raised.value)


def test_missing_sta_fails(tmp_path, monkeypatch):
    net = _stage()
    files = write_stage(tmp_path, net, DATE)
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(SpefError, match="sta: not found on PATH"):
        read_with_opensta(_library("hd", "tt_025C_1v80"), files, net)


def test_missing_report_line_fails(tmp_path, monkeypatch):
    script = tmp_path / "short.tcl"
    lines = spef.STA_SCRIPT.read_text().splitlines()
    script.write_text("\n".join(line for line in lines if not line.startswith("report_net")) + "\n")
    monkeypatch.setattr(spef, "STA_SCRIPT", script)
    net = _stage()
    files = write_stage(tmp_path, net, DATE)
    with pytest.raises(SpefError, match="report of net line lacks its pin, wire or total capacitance"):
        read_with_opensta(_library("hd", "tt_025C_1v80"), files, net)


# reduced loads

# 2 mm of met1 at the nom RC corner: RPERSQ 0.125 ohm over 0.14 um, and CPERSQDIST 25.7784e-6 pF/um2 x 0.14 um
# plus EDGECAPACITANCE 2 x 40.567e-6 pF/um, ended by the A pin of hd inv_2 at tt as written in lib/
LINE_KOHM = 0.125 / 0.14 * 2000 / 1e3
LINE_PF = (25.7784e-6 * 0.14 + 2 * 40.567e-6) * 2000
PIN_PF = 0.004112255556


def _line_pi(resistance, capacitance, load):
    # first three moments of a distributed RC line ended by a capacitor, and the pi that matches them
    y1 = capacitance + load
    y2 = -resistance * (capacitance ** 2 + 3 * capacitance * load + 3 * load ** 2) / 3
    y3 = resistance ** 2 * (2 * capacitance ** 3 + 10 * capacitance ** 2 * load + 20 * capacitance * load ** 2
                            + 15 * load ** 3) / 15
    far = y2 ** 2 / y3
    return y1 - far, -y3 ** 2 / y2 ** 3, far


def _reduced_chain(order):
    load = reduce.reduce(LINE_KOHM, LINE_PF * 1e3, PIN_PF * 1e3, order)
    return load, spef.reduced(load, PIN_PF)


@pytest.mark.parametrize("order", [1, 3])
def test_reduced_load_is_written_and_read_as_its_own_net(tmp_path, order):
    load, chain = _reduced_chain(order)
    net = _stage(metal="met1", length_um=2000.0)
    paths = write_stage(tmp_path, net, DATE)
    paths["spef"] = tmp_path / "stage.load.spef"
    write_spef(paths["spef"], net, DATE, chain)
    _, _, total, conn, caps, resistors = _read_spef(paths["spef"])

    # the total less the pin is the line's own 0.169486 pF
    assert LINE_PF == pytest.approx(0.169486, rel=1e-6)
    assert total == pytest.approx(LINE_PF, rel=1e-7)
    assert sum(float(value) for _, _, value in caps) == pytest.approx(LINE_PF, rel=1e-7)
    assert float(caps[-1][2]) == pytest.approx(load.capacitances[-1] / 1e3 - PIN_PF, rel=1e-7)
    nodes = ["u_drv:X", *[f"line:{index}" for index in range(1, order)], "u_rcv:A"]
    assert [node for _, node, _ in caps] == nodes
    assert [(first, second) for _, first, second, _ in resistors] == list(zip(nodes, nodes[1:]))
    assert [float(value) for *_, value in resistors] == pytest.approx(load.resistances, rel=1e-7)
    assert conn == ["*I u_drv:X O *D sky130_fd_sc_hd__buf_8", "*I u_rcv:A I *D sky130_fd_sc_hd__inv_2"]

    # any warning from sta fails the read
    figures = read_with_opensta(_library("hd", "tt_025C_1v80"), paths, net, chain)
    assert figures["wire_capacitance"] == pytest.approx((LINE_PF, LINE_PF), rel=spef.TOLERANCE)
    by_hand = _line_pi(LINE_KOHM, LINE_PF, PIN_PF)
    for edge in ("rise", "fall"):
        found = tuple(figures[edge][name] for name in ("pi_near", "pi_resistance", "pi_far"))
        assert found == pytest.approx(spef.chain_pi(chain, PIN_PF), rel=spef.TOLERANCE), edge
        assert found == pytest.approx(by_hand, rel=spef.TOLERANCE), edge


def test_reduced_load_held_to_a_swapped_chain_fails(tmp_path):
    _, chain = _reduced_chain(1)
    net = _stage(metal="met1", length_um=2000.0)
    paths = write_stage(tmp_path, net, DATE)
    write_spef(paths["spef"], net, DATE, chain)
    swapped = spef.Chain(chain.capacitances[::-1], chain.resistances)
    with pytest.raises(SpefError, match="pi of net line on the rise edge has near capacitance 0.028932"):
        read_with_opensta(_library("hd", "tt_025C_1v80"), paths, net, swapped)


def test_reduced_takes_the_pin_out_of_the_far_capacitor():
    chain = spef.reduced(reduce.Load((28.9, 144.7), (0.878,)), 0.004112)
    assert chain.capacitances == pytest.approx((0.0289, 0.140588), rel=1e-12)
    assert chain.resistances == (0.878,)

    # 4.001 fF against a pin of 4 fF leaves 1 aF
    chain = spef.reduced(reduce.Load((10.0, 4.001), (0.5,)), 0.004)
    assert chain.capacitances[-1] == pytest.approx(1e-6, rel=1e-9)


@pytest.mark.parametrize("load, message", [
    (reduce.Load((10.0, 4.0), (0.5,)), "the load's far capacitor 4 fF does not exceed the receiver pin's 4 fF"),
    (reduce.Load((10.0, 3.0), (0.5,)), "the load's far capacitor 3 fF does not exceed the receiver pin's 4 fF"),
    (reduce.Load((14.0,), (), lumped=True), "a lumped load has no node for the receiver pin apart from the driver's"),
])
def test_reduced_refuses_a_load_without_room_for_the_pin(load, message):
    with pytest.raises(SpefError, match=re.escape(message)):
        spef.reduced(load, 0.004)


@pytest.mark.parametrize("chain, message", [
    (spef.Chain((0.01, 0.02, 0.03), (0.5,)), "a chain of 3 capacitors and 1 resistors is not a ladder"),
    (spef.Chain((0.01, 0.02), (0.5, 0.5)), "a chain of 2 capacitors and 2 resistors is not a ladder"),
    (spef.Chain((0.01,), ()), "a chain of 1 capacitors and 0 resistors is not a ladder"),
    (spef.Chain((0.01, 0.0), (0.5,)), "chain element 0.0 is not a positive finite number"),
    (spef.Chain((0.01, 0.02), (-0.5,)), "chain element -0.5 is not a positive finite number"),
    (spef.Chain((float("nan"), 0.02), (0.5,)), "chain element nan is not a positive finite number"),
    (spef.Chain((0.01, 0.02), (float("inf"),)), "chain element inf is not a positive finite number"),
    (spef.Chain((0.01, "0.02"), (0.5,)), "chain element '0.02' is not a positive finite number"),
])
def test_chain_that_is_no_ladder_is_refused(tmp_path, chain, message):
    path = tmp_path / "x.spef"
    with pytest.raises(SpefError, match=re.escape(f"stage stage: {message}")) as raised:
        write_spef(path, _stage(), DATE, chain)
    assert "\n" not in str(raised.value)
    assert not path.exists()


def test_pi_of_a_single_section_is_the_section():
    assert spef.chain_pi(spef.Chain((0.03, 0.14), (0.9,)), 0.004) == pytest.approx((0.03, 0.9, 0.144), rel=1e-12)


def test_pi_of_the_uniform_ladder():
    net = _stage(metal="met1", length_um=2000.0, sections=16)
    resistance, capacitance = net.resistance_ohm / 1e3, net.capacitance_f * 1e12
    uniform = spef.Chain((capacitance / 32,) + (capacitance / 16,) * 15 + (capacitance / 32,), (resistance / 16,) * 16)
    assert spef.chain_pi(uniform, PIN_PF) == pytest.approx(spef.ladder_pi(net, PIN_PF), rel=1e-12)


def test_pi_of_an_open_line_tends_to_its_limit():
    # a distributed open line has y1 = C, y2 = -RC^2/3, y3 = 2R^2C^3/15, so its pi has C near = C/6,
    # a resistance of 12R/25 and C far = 5C/6
    misses = []
    for sections in (64, 4096):
        net = _stage(metal="met1", length_um=2000.0, sections=sections)
        resistance, capacitance = net.resistance_ohm / 1e3, net.capacitance_f * 1e12
        limit = (capacitance / 6, 12 * resistance / 25, 5 * capacitance / 6)
        found = spef.chain_pi(spef.ladder(net), 0.0)
        misses.append(max(abs(value / expected - 1) for value, expected in zip(found, limit)))

    # the ladder's error falls as the square of its sections
    assert misses[0] < 1e-3
    assert misses[1] < 1e-6
    assert misses[1] < misses[0] / 1000
