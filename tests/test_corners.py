from pathlib import Path

import pytest

from brwire import characterize, corners, grid, kit, sim, testbench
from brwire.characterize import CELLS, Job, Setup, measure, worst_transition
from brwire.liberty import read_library

LIB = Path(__file__).resolve().parent.parent / "lib"


def written(twin, corner, cell):
    """The pins of a cell in the committed library of a twin and corner, by name."""
    _, cells = read_library(LIB / f"{corners.TWINS[twin]}__{corner}.lib")
    (model,) = [model for model in cells if model.name == corners.full_name(twin, cell)]
    return {pin.name: pin for pin in model.pins}


@pytest.fixture(scope="module")
def ss(tmp_path_factory):
    return {twin: Setup.load(twin, "ss_n40C_1v44", ["inv_2", "buf_8"], jobs=2, cache_dir=None,
                             run_root=tmp_path_factory.mktemp(f"run_{twin}"))
            for twin in corners.TWINS}


@pytest.fixture(scope="module")
def ff(tmp_path_factory):
    return {twin: Setup.load(twin, "ff_100C_1v95", ["inv_2", "buf_8"], jobs=2, cache_dir=None,
                             run_root=tmp_path_factory.mktemp(f"run_{twin}"))
            for twin in corners.TWINS}


@pytest.mark.parametrize("twin", list(corners.TWINS))
def test_max_capacitance_at_ss_reaches_the_transition_limit(ss, twin):
    # a second simulation at the written max_capacitance, with the input at default_max_transition (5 ns at ss),
    # lands the slower output edge within 1% of it
    setup = ss[twin]
    target = setup.header.default_max_transition
    assert target == 5.0
    jobs = []
    for cell in ("inv_2", "buf_8"):
        load = written(twin, "ss_n40C_1v44", cell)[CELLS[cell].output].max_capacitance
        jobs.append(Job(cell, CELLS[cell].arcs[0], [(target, load)], testbench.settling_s(setup.header, target),
                        "max_capacitance second"))
    for job, values in zip(jobs, measure(setup, jobs, "max_capacitance second")):
        (point,) = job.points
        print(f"{twin} {job.cell} ss: load {point[1]:.6g} pF, slower edge {worst_transition(values[point]):.6g} ns")
        assert worst_transition(values[point]) == pytest.approx(target, rel=0.01), (twin, job.cell, values[point])


@pytest.mark.parametrize("twin", list(corners.TWINS))
def test_pin_capacitance_at_ff_holds_at_another_load(ff, twin):
    # the written pin capacitance was measured at the fourth point of each starting axis; a second run at the same
    # slew and a load 20 times larger gives each edge within 1%
    setup = ff[twin]
    for cell in ("inv_2", "buf_8"):
        pins = written(twin, "ff_100C_1v95", cell)
        output, pin = pins[CELLS[cell].output], pins["A"]
        slews, loads = grid.start_axes(setup.header, output.max_capacitance)
        other_load = 20 * loads[3]
        assert other_load < output.max_capacitance
        (result,) = setup.run([characterize.capacitance_sweep(setup, cell, slews[3], other_load)], "capacitance second")
        rise, fall = characterize.charge_capacitance(setup, result)
        print(f"{twin} {cell} ff: written {pin.rise_capacitance:.6g} / {pin.fall_capacitance:.6g}, "
              f"at {other_load:.4g} pF {rise:.6g} / {fall:.6g}")
        assert rise == pytest.approx(pin.rise_capacitance, rel=0.01), (twin, cell)
        assert fall == pytest.approx(pin.fall_capacitance, rel=0.01), (twin, cell)
        assert pin.capacitance == pytest.approx((rise + fall) / 2, rel=0.01), (twin, cell)


# output node and output edge of each input edge
OUTPUTS = {"inv_2": ("y", {"rise": "fall", "fall": "rise"}), "buf_8": ("x", {"rise": "rise", "fall": "fall"})}


def max_capacitance_deck(twin, derate, loads):
    """Both cells at ss_n40C_1v44 on both input edges in one transient, each copy on its written max_capacitance."""
    # a 5 ns slew measures 5 ns x derate between 20 and 80% of the swing
    ramp = 5e-9 * derate / 0.6
    lines, meas = [], []
    for cell, load in loads.items():
        output, crossed = OUTPUTS[cell]
        for edge in ("rise", "fall"):
            low, high = (0, 1.44) if edge == "rise" else (1.44, 0)
            name = f"{cell}_{edge}"
            lines += [f"v{name} a_{name} 0 pwl(0 {low} 1n {low} {1e-9 + ramp:.6g} {high})",
                      f"x{name} a_{name} vgnd vnb vpb vpwr {output}_{name} sky130_fd_sc_{twin}__{cell}",
                      f"c{name} {output}_{name} 0 {load * 1e-12:.6g}"]
            first, last = (0.288, 1.152) if crossed[edge] == "rise" else (1.152, 0.288)
            meas.append(f"meas tran {name} trig v({output}_{name}) val={first} {crossed[edge]}=1 "
                        f"targ v({output}_{name}) val={last} {crossed[edge]}=1")
    return "\n".join([
        "max_capacitance at ss in a deck of its own",
        ".include header.spice",
        ".include cells.spice",
        ".temp -40",
        ".option method=gear reltol=1e-5 abstol=1e-12 chgtol=1e-16 klu",
        "vvgnd vgnd 0 0",
        "vvnb vnb 0 0",
        "vvpb vpb 0 1.44",
        "vvpwr vpwr 0 1.44",
        *lines,
        ".control",
        "tran 10p 60n 0 50p",
        *meas,
        ".endc",
        ".end",
        "",
    ])


@pytest.mark.parametrize("twin, derate", [("hd", 1.0), ("hdll", 0.75)])
def test_max_capacitance_at_ss_in_a_deck_of_its_own(ss, twin, derate, tmp_path):
    # the slower output edge at the written max_capacitance with a 5 ns input, over the derate, is 5 ns within 1%
    setup = ss[twin]
    loads = {cell: written(twin, "ss_n40C_1v44", cell)[CELLS[cell].output].max_capacitance for cell in OUTPUTS}
    for cell, (output, _) in OUTPUTS.items():
        assert kit.subckt_ports(setup.netlists[cell]) == ["A", "VGND", "VNB", "VPB", "VPWR", output.upper()]
    cells = "\n".join(setup.netlists[cell] for cell in OUTPUTS) + "\n"
    names = [f"{cell}_{edge}" for cell in OUTPUTS for edge in ("rise", "fall")]
    sweep = sim.Sweep(f"{twin} max_capacitance at ss, own deck", max_capacitance_deck(twin, derate, loads),
                      {"header.spice": setup.models, "cells.spice": cells}, {"edges": names})
    (result,) = sim.run_sweeps([sweep], jobs=1, cache_dir=None, run_root=tmp_path)
    for cell in OUTPUTS:
        slower = max(result.values[f"{cell}_rise"], result.values[f"{cell}_fall"]) * 1e9 / derate
        print(f"{twin} {cell} ss own deck: load {loads[cell]:.6g} pF, slower edge {slower:.6g} ns")
        assert slower == pytest.approx(5.0, rel=0.01), (twin, cell)


@pytest.mark.parametrize("twin, derate", [("hd", 1.0), ("hdll", 0.75)])
def test_pin_capacitance_at_ff_by_a_constant_current(ff, twin, derate):
    # the written values were measured at the fourth point of each starting axis, a slew of
    # 5 ps x (1.5 ns / 5 ps) ** (3 / 7) = 57.62 ps and a load of 0.5 fF x (max_capacitance / 0.5 fF) ** (3 / 7);
    # the current swings the pin over thirty ramps of that slew
    setup = ff[twin]
    swing = 30 * 57.62e-12 * derate / 0.6
    for cell in OUTPUTS:
        pins = written(twin, "ff_100C_1v95", cell)
        output, pin = pins[CELLS[cell].output], pins["A"]
        load = 0.0005 * (output.max_capacitance / 0.0005) ** (3 / 7)
        for edge, value in (("rise", pin.rise_capacitance), ("fall", pin.fall_capacitance)):
            measured = characterize.current_capacitance(setup, cell, edge, load, swing)
            print(f"{twin} {cell} ff {edge}: written {value:.6g} pF, by current {measured:.6g} pF at {load:.4g} pF")
            assert measured == pytest.approx(value, rel=0.02), (twin, cell, edge)
