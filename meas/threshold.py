"""Threshold finder: the input at which the slicer's decisions change sign."""

import numpy as np


class ThresholdError(Exception):
    """The waveforms do not give a threshold that can be trusted."""


def _check_arrays(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ThresholdError("time needs at least two samples")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise ThresholdError(f"a waveform has {signal.size} samples against {time.size} of time")
        arrays.append(signal)
    for array in [time, *arrays]:
        if not np.all(np.isfinite(array)):
            raise ThresholdError("a waveform holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise ThresholdError("time does not rise monotonically")
    return time, arrays


def crossings(time, signal, level, direction):
    """Times at which signal crosses level, rising (+1) or falling (-1), by linear interpolation."""
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sampling_edges(time, clock, vdd, t_start=None, t_stop=None):
    """Falling clock edges at vdd/2 between t_start and t_stop, checked for gaps."""
    time, (clock,) = _check_arrays(time, clock)
    edges = crossings(time, clock, vdd / 2, -1)
    low = time[0] if t_start is None else t_start
    high = time[-1] if t_stop is None else t_stop
    edges = edges[(edges >= low) & (edges <= high)]
    if edges.size < 3:
        raise ThresholdError(f"only {edges.size} sampling edges between {low:.4g} and {high:.4g} s")

    period = float(np.median(np.diff(edges)))
    if np.any(np.diff(edges) > 1.5 * period):
        raise ThresholdError("a sampling edge is missing (gap in the clock)")
    # the waveform itself must not skip over a whole clock phase either
    inside = (time >= edges[0]) & (time <= edges[-1])
    if np.any(np.diff(time[inside]) > 0.5 * period):
        raise ThresholdError("the waveform has a gap longer than half a clock period")
    return edges, period


def _decisions(time, q, vdd, edges, period, q_delay):
    # q is read just before the next sampling edge unless told otherwise
    delay = 0.95 * period if q_delay is None else q_delay
    read = edges + delay
    keep = read <= time[-1]
    if not np.any(keep):
        raise ThresholdError("no decision can be read inside the waveform")
    return np.interp(read[keep], time, q) > vdd / 2, keep


def _threshold_from(inputs, decisions, band, input_step, min_side):
    step = float(np.median(np.abs(np.diff(inputs)))) if input_step is None else input_step
    if step <= 0:
        raise ThresholdError("the input does not move between sampling edges")
    width = 3 * step if band is None else band

    order = np.argsort(inputs, kind="stable")
    x = inputs[order]
    d = decisions[order]
    changes = np.nonzero(d[1:] != d[:-1])[0]
    if changes.size == 0:
        state = "high" if d[0] else "low"
        raise ThresholdError(f"no crossing: every decision is {state} from {x[0]:.4g} to {x[-1]:.4g}")

    middles = (x[changes] + x[changes + 1]) / 2
    if middles[-1] - middles[0] > width:
        raise ThresholdError(
            f"decisions change sign {changes.size} times over {middles[-1] - middles[0]:.4g}, "
            f"wider than the band of {width:.4g}"
        )
    if d[0] or not d[-1]:
        raise ThresholdError("decisions fall as the input rises; check the polarity")
    below = np.count_nonzero(x < middles[0])
    above = np.count_nonzero(x > middles[-1])
    if min(below, above) < min_side:
        raise ThresholdError(
            f"too few edges either side of the crossing ({below} below, {above} above, {min_side} needed)"
        )
    return float((middles[0] + middles[-1]) / 2)


def _edge_decisions(time, clock, q, inp, inn, vdd, q_delay, polarity, t_start, t_stop):
    """Differential input at each sampling edge and the decision that edge made."""
    if polarity not in (1, -1):
        raise ThresholdError(f"polarity must be 1 or -1, not {polarity!r}")
    signals = [clock, q, inp] + ([] if inn is None else [inn])
    time, arrays = _check_arrays(time, *signals)
    clock, q, inp = arrays[:3]
    differential = inp - arrays[3] if inn is not None else inp

    edges, period = sampling_edges(time, clock, vdd, t_start, t_stop)
    decisions, keep = _decisions(time, q, vdd, edges, period, q_delay)
    if polarity < 0:
        decisions = ~decisions
    inputs = np.interp(edges[keep], time, differential)
    return inputs, decisions


def find_threshold(time, clock, q, inp, inn=None, vdd=1.8, q_delay=None, polarity=1,
                   band=None, input_step=None, t_start=None, t_stop=None, min_side=3):
    """Differential input (inp - inn) at which the decisions change sign.

    A decision is taken at every falling clock edge at vdd/2: the input is read at the
    edge and q at q_delay after it. polarity=-1 serves an output that is high when the
    input is low. band is the widest input span over which the decisions may change
    sign more than once (default three input steps).
    """
    inputs, decisions = _edge_decisions(time, clock, q, inp, inn, vdd, q_delay, polarity,
                                        t_start, t_stop)
    return _threshold_from(inputs, decisions, band, input_step, min_side)


def phase_thresholds(time, clock, q, inp, inn=None, phases=4, vdd=1.8, q_delay=None, polarity=1,
                     band=None, input_step=None, t_start=None, t_stop=None, min_side=3):
    """Thresholds of the decisions at each of phases sampling phases (every phases-th edge).

    Phase 0 is the first sampling edge at or after t_start.
    """
    if phases < 1:
        raise ThresholdError(f"phases must be at least 1, not {phases!r}")
    inputs, decisions = _edge_decisions(time, clock, q, inp, inn, vdd, q_delay, polarity,
                                        t_start, t_stop)

    results = []
    for phase in range(phases):
        try:
            results.append(_threshold_from(inputs[phase::phases], decisions[phase::phases],
                                           band, input_step, min_side))
        except ThresholdError as error:
            raise ThresholdError(f"phase {phase}: {error}") from None
    return results


def threshold_shift(thresholds, reference):
    """Largest magnitude of a threshold's move from reference, and the phase where it is."""
    values = np.asarray(thresholds, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or not np.isfinite(reference):
        raise ThresholdError("threshold shift needs finite thresholds and reference")
    shifts = np.abs(values - reference)
    worst = int(np.argmax(shifts))
    return float(shifts[worst]), worst
