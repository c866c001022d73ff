import pytest

from brwire import characterize, sim, testbench
from brwire.characterize import CELLS, Job, Setup, arc_sweeps, measure
from brwire.grid import bound, start_axes
from brwire.testbench import ramp_s


@pytest.fixture(scope="module")
def hd(tmp_path_factory):
    return Setup.load("hd", "tt_025C_1v80", ["inv_2"], jobs=2, cache_dir=None,
                      run_root=tmp_path_factory.mktemp("run"))


@pytest.fixture(scope="module")
def hdll(tmp_path_factory):
    return Setup.load("hdll", "tt_025C_1v80", ["inv_2"], jobs=2, cache_dir=None,
                      run_root=tmp_path_factory.mktemp("run"))


def test_ramp_carries_the_slew_derate(hd, hdll):
    # the 20 to 80% time of the input ramp is the library slew times the derate: 1.0 for hd, 0.75 for hdll
    assert ramp_s(hd.header, 0.1, "rise") * 0.6 == pytest.approx(0.1e-9)
    assert ramp_s(hdll.header, 0.1, "fall") * 0.6 == pytest.approx(0.075e-9)


def test_transition_is_divided_by_the_derate(hdll):
    measured = sim.Result({"p0_cell_rise": 50e-12, "p0_cell_fall": 40e-12, "p0_rise_transition": 75e-12,
                           "p0_fall_transition": 60e-12}, 1, 0.0, False, "2026-12-20")
    values = characterize.to_library(hdll, [(0.1, 0.01)], [measured])[(0.1, 0.01)]
    assert values["rise_transition"] == pytest.approx(0.1)
    assert values["fall_transition"] == pytest.approx(0.08)
    assert values["cell_rise"] == pytest.approx(0.05)


def test_inverter_edges_are_crossed_and_buffer_edges_are_not():
    assert testbench.edges(CELLS["inv_2"].arcs[0]) == (("rise", "fall"), ("fall", "rise"))
    assert testbench.edges(CELLS["buf_8"].arcs[0]) == (("rise", "rise"), ("fall", "fall"))


def test_pin_capacitance_agrees_with_a_constant_current(hd):
    slews, loads = start_axes(hd.header, 0.282)
    slew, load = slews[3], loads[3]
    (result,) = hd.run([characterize.capacitance_sweep(hd, "inv_2", slew, load)], "capacitance")
    rise, fall = characterize.charge_capacitance(hd, result)
    assert 0.002 < rise < 0.008
    for edge, ramp_value in (("rise", rise), ("fall", fall)):
        second = characterize.current_capacitance(hd, "inv_2", edge, load, 30 * ramp_s(hd.header, slew, edge))
        print(f"hd inv_2 tt {edge}: by charge over the swing {ramp_value:.6g} pF, by current {second:.6g} pF")
        assert second == pytest.approx(ramp_value, rel=0.02)


def test_chosen_options_agree_with_a_tight_simulation(hd, monkeypatch):
    points = [(0.005, 0.0005), (0.06, 0.01), (0.5, 0.1), (1.5, 0.28)]
    arc = CELLS["inv_2"].arcs[0]
    tail = characterize.grid_tail(hd)
    (chosen,) = measure(hd, [Job("inv_2", arc, points, tail, "options")], "options")
    monkeypatch.setattr(testbench, "OPTIONS", "method=gear reltol=1e-6 trtol=0.05 chgtol=1e-18 abstol=1e-13 klu noinit")
    monkeypatch.setattr(testbench, "STEPS_PER_RAMP", 1000)
    (tight,) = measure(hd, [Job("inv_2", arc, points, tail, "options tight")], "options")
    for point in points:
        for quantity, value in tight[point].items():
            share = abs(chosen[point][quantity] - value) / bound(value)
            assert share < 0.05, (point, quantity, share)


def test_output_that_does_not_settle_fails_naming_the_point(hd):
    arc = CELLS["inv_2"].arcs[0]
    sweeps = arc_sweeps(hd, Job("inv_2", arc, [(1.5, 0.28)], 1e-12, "short tail"))
    with pytest.raises(sim.SimError, match="p0 slew 1.5 load 0.28"):
        hd.run(sweeps, "short tail")
