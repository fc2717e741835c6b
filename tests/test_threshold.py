import numpy as np
import pytest

from meas.threshold import ThresholdError, find_threshold, phase_thresholds, threshold_shift
from meas.waveform import read_raw

# the cases switch at 3.1 mV, and the input moves 0.2 mV from one sampling edge to the next
THRESHOLD = 3.1e-3
TOLERANCE = 0.02e-3


def threshold(vectors, output="v(q)", **options):
    return find_threshold(vectors["time"], vectors["v(clk)"], vectors[output],
                          vectors["v(inp)"], vectors["v(inn)"], **options)


@pytest.mark.parametrize("name", ["ramp_up.raw", "ramp_up_ascii.raw", "ramp_down.raw"])
def test_known_threshold(name, case):
    assert threshold(read_raw(case(name))) == pytest.approx(THRESHOLD, abs=TOLERANCE)


def test_single_ended_input(case):
    vectors = read_raw(case("ramp_up.raw"))
    differential = vectors["v(inp)"] - vectors["v(inn)"]
    found = find_threshold(vectors["time"], vectors["v(clk)"], vectors["v(q)"], differential)
    assert found == pytest.approx(THRESHOLD, abs=TOLERANCE)


def test_rising_edges_would_read_another_input(case):
    # Reading the input half a period late moves the answer by half a step (0.1 mV),
    # which the tolerance must catch.
    vectors = read_raw(case("ramp_up.raw"))
    late = np.interp(vectors["time"] - 1.25e-9, vectors["time"], vectors["v(inp)"] - vectors["v(inn)"])
    found = find_threshold(vectors["time"], vectors["v(clk)"], vectors["v(q)"], late)
    assert abs(found - THRESHOLD) > 4 * TOLERANCE


def test_q_read_too_early_gives_the_previous_decision(case):
    found = threshold(read_raw(case("ramp_up.raw")), q_delay=0.2e-9)
    assert found == pytest.approx(THRESHOLD + 0.2e-3, abs=TOLERANCE)


def test_inverted_output_with_polarity(case):
    assert threshold(read_raw(case("ramp_up.raw")), "v(qb)", polarity=-1) == pytest.approx(THRESHOLD, abs=TOLERANCE)


def test_inverted_output_without_polarity_is_refused(case):
    with pytest.raises(ThresholdError, match="polarity"):
        threshold(read_raw(case("ramp_up.raw")), "v(qb)")


def test_no_crossing_is_refused(case):
    vectors = read_raw(case("ramp_up.raw"))
    high = np.full_like(vectors["v(q)"], 1.8)
    with pytest.raises(ThresholdError, match="no crossing"):
        find_threshold(vectors["time"], vectors["v(clk)"], high, vectors["v(inp)"], vectors["v(inn)"])


def test_flip_far_from_threshold_is_refused(case):
    with pytest.raises(ThresholdError, match="wider than the band"):
        threshold(read_raw(case("ramp_far_flip.raw")))


def test_flip_near_threshold_is_accepted(case):
    assert threshold(read_raw(case("ramp_near_flip.raw"))) == pytest.approx(THRESHOLD, abs=TOLERANCE)


def test_flip_near_threshold_outside_a_narrow_band_is_refused(case):
    with pytest.raises(ThresholdError, match="wider than the band"):
        threshold(read_raw(case("ramp_near_flip.raw")), band=0.1e-3)


def test_nan_is_refused(case):
    vectors = read_raw(case("ramp_up.raw"))
    vectors["v(q)"] = vectors["v(q)"].copy()
    vectors["v(q)"][len(vectors["v(q)"]) // 2] = np.nan
    with pytest.raises(ThresholdError, match="NaN"):
        threshold(vectors)


def test_gap_is_refused(case):
    vectors = read_raw(case("ramp_up.raw"))
    time = vectors["time"]
    keep = (time < 40e-9) | (time > 46e-9)
    cut = {name: values[keep] for name, values in vectors.items()}
    with pytest.raises(ThresholdError, match="missing|gap"):
        threshold(cut)


def test_too_few_edges_for_the_span_is_refused(case):
    vectors = read_raw(case("ramp_up.raw"))
    with pytest.raises(ThresholdError, match="too few edges|only"):
        threshold(vectors, t_start=97e-9, t_stop=108e-9)


def test_mismatched_lengths_are_refused(case):
    vectors = read_raw(case("ramp_up.raw"))
    with pytest.raises(ThresholdError, match="samples"):
        find_threshold(vectors["time"], vectors["v(clk)"], vectors["v(q)"][:-3], vectors["v(inp)"])


@pytest.mark.parametrize("name, expected, worst_phase, worst_shift", [
    ("phases_worst_first.raw", [4.1e-3, 3.425e-3, 2.95e-3, 3.275e-3], 0, 1.0e-3),
    ("phases_worst_last.raw", [3.2e-3, 2.925e-3, 3.45e-3, 2.175e-3], 3, 0.925e-3),
])
def test_phase_thresholds_and_worst_phase(name, expected, worst_phase, worst_shift, case):
    vectors = read_raw(case(name))
    found = phase_thresholds(vectors["time"], vectors["v(clk)"], vectors["v(q)"],
                             vectors["v(inp)"], vectors["v(inn)"], phases=4)
    assert found == pytest.approx(expected, abs=0.01e-3)
    shift, phase = threshold_shift(found, THRESHOLD)
    assert phase == worst_phase
    assert shift == pytest.approx(worst_shift, abs=0.01e-3)


def test_worst_shift_in_both_orders():
    assert threshold_shift([0.5, -2.0, 1.0], 0.0) == (2.0, 1)
    assert threshold_shift([1.0, -0.5, 3.0], 0.0) == (3.0, 2)
    assert threshold_shift([-3.0, 0.5, 1.0], 0.0) == (3.0, 0)


def test_worst_shift_without_values_is_refused():
    with pytest.raises(ThresholdError):
        threshold_shift([], 0.0)
    with pytest.raises(ThresholdError):
        threshold_shift([1.0, np.nan], 0.0)
