import numpy as np
import pytest

from meas.delay import DelayError, clock_to_output, worst_delay
from meas.waveform import read_raw

def delays(path):
    vectors = read_raw(path)
    return clock_to_output(vectors["time"], vectors["v(clk)"], vectors["v(q)"])


@pytest.mark.parametrize("name, slow_edge", [("delay_slow_early.raw", 14.75e-9),
                                             ("delay_slow_late.raw", 137.25e-9)])
def test_worst_edge_in_both_orders(name, slow_edge, case):
    edges, values = delays(case(name))
    # q toggles at every edge but the first, 0.6 ns after it, with one edge at 0.9 ns and one at 0.75 ns
    assert len(values) == 59
    assert np.median(values) == pytest.approx(0.6e-9, abs=1e-12)
    worst, edge = worst_delay(edges, values)
    assert worst == pytest.approx(0.9e-9, abs=1e-12)
    assert edge == pytest.approx(slow_edge, abs=1e-12)


def test_edge_without_switching_is_left_out(case):
    edges, values = delays(case("ramp_up.raw"))
    assert len(values) == 1
    assert values[0] == pytest.approx(0.8e-9, abs=1e-12)


def test_output_that_never_switches_is_refused(case):
    vectors = read_raw(case("ramp_up.raw"))
    with pytest.raises(DelayError, match="never switches"):
        clock_to_output(vectors["time"], vectors["v(clk)"], np.zeros_like(vectors["time"]))


def test_nan_output_is_refused(case):
    vectors = read_raw(case("delay_slow_early.raw"))
    out = vectors["v(q)"].copy()
    out[100] = np.nan
    with pytest.raises(DelayError, match="NaN"):
        clock_to_output(vectors["time"], vectors["v(clk)"], out)


def test_worst_of_nothing_is_refused():
    with pytest.raises(DelayError):
        worst_delay([], [])
