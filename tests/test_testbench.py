from types import SimpleNamespace

import pytest

from brwire import testbench
from brwire.corners import Arc

# every threshold differs, so a swapped edge or sense shows
HEADER = SimpleNamespace(vdd=2.0, time_unit_s=1e-9, cap_unit_f=1e-12, derate=0.5,
                         input_rise=0.4, input_fall=0.6, output_rise=0.45, output_fall=0.55,
                         slew_lower_rise=0.1, slew_upper_rise=0.9, slew_lower_fall=0.3, slew_upper_fall=0.7)


def test_slew_thresholds_follow_the_edge():
    assert testbench.slew_thresholds(HEADER, "rise") == (0.1, 0.9)
    assert testbench.slew_thresholds(HEADER, "fall") == (0.7, 0.3)


@pytest.mark.parametrize("edge, span", [("rise", 0.8), ("fall", 0.4)])
def test_ramp_measures_the_slew_times_the_derate(edge, span):
    # a 100 ps library slew is a 50 ps measured slew, across 80% of the swing on a rise and 40% on a fall
    assert testbench.ramp_s(HEADER, 0.1, edge) == pytest.approx(0.05e-9 / span)


def test_delay_meas_uses_each_edge_threshold():
    line = testbench.delay_meas(HEADER, "d", "a", "rise", "y", "fall")
    assert line == "meas tran d trig v(a) val=0.8 rise=1 targ v(y) val=1.1 fall=1"
    line = testbench.delay_meas(HEADER, "d", "a", "fall", "y", "rise")
    assert line == "meas tran d trig v(a) val=1.2 fall=1 targ v(y) val=0.9 rise=1"


def test_transition_meas_starts_at_the_threshold_crossed_first():
    assert testbench.transition_meas(HEADER, "t", "y", "rise") == "meas tran t trig v(y) val=0.2 rise=1 targ v(y) val=1.8 rise=1"
    assert testbench.transition_meas(HEADER, "t", "y", "fall") == "meas tran t trig v(y) val=1.4 fall=1 targ v(y) val=0.6 fall=1"


def test_ramp_runs_from_rail_to_rail():
    rise = testbench.ramp_pwl(HEADER, "vin", 0.1, "rise", 1e-9)
    fall = testbench.ramp_pwl(HEADER, "vin", 0.1, "fall", 1e-9)
    assert rise == "alter @vin[pwl] = [ 0 0 2e-11 0 8.25e-11 2 1e-09 2 ]"
    assert fall == "alter @vin[pwl] = [ 0 2 2e-11 2 1.45e-10 0 1e-09 0 ]"


def test_unknown_sense_fails():
    with pytest.raises(testbench.TestbenchError, match="non_unate"):
        testbench.edges(Arc("A", "Y", "non_unate"))
