from pathlib import Path

import pytest

from brwire import characterize, corners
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
        jobs.append(Job(cell, CELLS[cell].arcs[0], [(target, load)], characterize.settling_s(setup.header, target),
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
        slews, loads = characterize.start_index(setup, output.max_capacitance)
        other_load = 20 * loads[3]
        assert other_load < output.max_capacitance
        (result,) = setup.run([characterize.capacitance_sweep(setup, cell, slews[3], other_load)], "capacitance second")
        rise, fall = characterize.charge_capacitance(setup, result)
        print(f"{twin} {cell} ff: written {pin.rise_capacitance:.6g} / {pin.fall_capacitance:.6g}, "
              f"at {other_load:.4g} pF {rise:.6g} / {fall:.6g}")
        assert rise == pytest.approx(pin.rise_capacitance, rel=0.01), (twin, cell)
        assert fall == pytest.approx(pin.fall_capacitance, rel=0.01), (twin, cell)
        assert pin.capacitance == pytest.approx((rise + fall) / 2, rel=0.01), (twin, cell)
