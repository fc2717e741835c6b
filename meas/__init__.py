"""Measurement code of the slicer benches: raw file reader, threshold finder, delay."""

from meas.waveform import WaveformError, read_raw, vector
from meas.threshold import (ThresholdError, find_threshold, phase_thresholds, sampling_edges,
                            threshold_shift)
from meas.delay import DelayError, clock_to_output, worst_delay

__all__ = [
    "WaveformError",
    "read_raw",
    "vector",
    "ThresholdError",
    "find_threshold",
    "phase_thresholds",
    "sampling_edges",
    "threshold_shift",
    "DelayError",
    "clock_to_output",
    "worst_delay",
]
