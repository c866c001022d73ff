import pytest

from brwire import kit
from brwire.characterize import CharacterizeError, crossing, select_cells, short_name, worst_transition
from brwire.grid import capacitance_point, start_axes
from brwire.sim import Phase, Result


@pytest.mark.parametrize("rise, fall", [(1.2, 0.9), (0.9, 1.2)])
def test_worst_transition_takes_the_slower_edge(rise, fall):
    assert worst_transition({"rise_transition": rise, "fall_transition": fall}) == 1.2


def test_crossing_interpolates_in_the_bracketing_interval():
    load, index = crossing([0.1, 0.2, 0.4], [0.5, 1.0, 2.0], 1.5)
    assert load == pytest.approx(0.3)
    assert index == 2


def test_crossing_takes_the_least_load():
    load, _ = crossing([0.1, 0.2, 0.3, 0.4], [1.0, 2.0, 1.0, 2.0], 1.5)
    assert load == pytest.approx(0.15)


def test_no_crossing_fails():
    with pytest.raises(CharacterizeError, match="does not cross"):
        crossing([0.1, 0.2], [0.5, 1.0], 1.5)




def test_full_and_short_names_are_one_cell():
    assert select_cells("hd", ["sky130_fd_sc_hd__inv_2", "buf_8"]) == ["inv_2", "buf_8"]
    assert short_name("hdll", "sky130_fd_sc_hdll__buf_8") == "buf_8"


@pytest.mark.parametrize("names", [["inv_2", "inv_2"], ["inv_2", "sky130_fd_sc_hd__inv_2"],
                                   ["sky130_fd_sc_hd__inv_2", "inv_2"]])
def test_cell_listed_twice_fails(names):
    with pytest.raises(CharacterizeError, match="cell inv_2 is listed twice"):
        select_cells("hd", names)


def test_cell_of_the_other_twin_fails():
    with pytest.raises(CharacterizeError, match="sky130_fd_sc_hdll__inv_2 is not a cell of twin hd"):
        select_cells("hd", ["sky130_fd_sc_hdll__inv_2"])


def test_kit_cell_without_arcs_is_named_as_such():
    with pytest.raises(CharacterizeError) as caught:
        select_cells("hd", ["sky130_fd_sc_hd__nand2_1"])
    message = str(caught.value)
    assert "not one that brwire characterises" in message and "netlist" not in message


@pytest.mark.parametrize("dates", [("2026-12-19", "2026-12-20"), ("2026-12-20", "2026-12-19")])
def test_phase_keeps_the_latest_date_and_counts_only_fresh_cpu(dates):
    phase = Phase()
    phase.add(Result({}, 3, 1.5, True, dates[0]))
    phase.add(Result({}, 4, 2.0, False, dates[1]))
    assert phase.simulated == "2026-12-20"
    assert (phase.sweeps, phase.points, phase.cached) == (2, 7, 1)
    assert phase.cpu_s == 3.5 and phase.spent_s == 2.0


def test_starting_axes_of_hd_inv_2_at_tt():
    # 8 geometric points from 5 ps to default_max_transition 1.5 ns and from 0.5 fF to max_capacitance 282.05 fF
    header = kit.read_header("hd", "tt_025C_1v80")
    slews, loads = start_axes(header, 0.2820475475)
    assert len(slews) == 8 and len(loads) == 8
    assert slews[0] == 0.005 and slews[-1] == 1.5
    assert loads[0] == 0.0005 and loads[-1] == pytest.approx(0.2820475475, rel=1e-5)

    # each step is (1.5 ns / 5 ps) ** (1 / 7) = 2.25878 on the slews and (282.05 / 0.5) ** (1 / 7) = 2.47201 on the loads
    for axis, step in ((slews, 2.25878), (loads, 2.47201)):
        for low, high in zip(axis, axis[1:]):
            assert high / low == pytest.approx(step, rel=1e-5)

    # the fourth points, where pin capacitance is measured: 5 ps x 300 ** (3 / 7) and 0.5 fF x 564.095 ** (3 / 7)
    assert slews[3] == pytest.approx(0.0576227, rel=1e-5)
    assert loads[3] == pytest.approx(0.00755303, rel=1e-5)
    assert capacitance_point(header, 0.2820475475) == (slews[3], loads[3])
