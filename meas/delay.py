"""Clock-to-output delay of the slicer, 50% to 50%."""

import numpy as np

from meas.threshold import ThresholdError, crossings, sampling_edges


class DelayError(Exception):
    """The waveforms do not give a delay that can be trusted."""


def clock_to_output(time, clock, out, vdd=1.8, t_start=None, t_stop=None):
    """Delay from each falling clock edge to the output's next crossing of vdd/2.

    Only edges after which the output switches before the next sampling edge count.
    Returns the edge times and their delays as two arrays.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    try:
        edges, period = sampling_edges(time, clock, vdd, t_start, t_stop)
    except ThresholdError as error:
        raise DelayError(str(error)) from None
    if out.shape != time.shape or not np.all(np.isfinite(out)):
        raise DelayError("the output waveform is missing samples or holds NaN")

    switches = np.sort(np.concatenate([crossings(time, out, vdd / 2, 1),
                                       crossings(time, out, vdd / 2, -1)]))
    limits = np.append(edges[1:], edges[-1] + period)
    edge_times = []
    delays = []
    for edge, limit in zip(edges, limits):
        following = switches[(switches > edge) & (switches <= limit)]
        if following.size:
            edge_times.append(edge)
            delays.append(following[0] - edge)
    if not delays:
        raise DelayError("the output never switches after a sampling edge")
    return np.array(edge_times), np.array(delays)


def worst_delay(edge_times, delays):
    """Longest delay and the edge that gave it."""
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0 or not np.all(np.isfinite(delays)):
        raise DelayError("no delays to judge")
    worst = int(np.argmax(delays))
    return float(delays[worst]), float(np.asarray(edge_times)[worst])
