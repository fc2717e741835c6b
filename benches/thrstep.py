"""Figures of the thrstep bench: errors around the moved threshold after thr changes."""
import numpy as np

from post import Run, report
from meas.threshold import sampling_edges

run = Run("thrstep.raw")
p, t, vdd = run.params, run.time, run.vdd

# decisions from the second sampling edge after thr changed
held = float(np.interp(p["t_prbs0"], t, run["v(held)"]))
edges, period = sampling_edges(t, run["v(clk_data)"], vdd, p["t_thr1"], t[-1])
edges = edges[1:]
edges = edges[edges + 0.95 * period <= t[-1]]
differential = np.interp(edges, t, run["v(inp)"] - run["v(inn)"]) - held
if np.min(np.abs(differential)) < 0.8 * p["swing"]:
    raise SystemExit(f"input only {np.min(np.abs(differential)) * 1e3:.3g} mV from the held threshold")
decided = np.interp(edges + 0.95 * period, t, run["v(q)"]) > vdd / 2
errors = int(np.count_nonzero(decided != (differential > 0)))

# the held threshold has to lie inside the ramp, away from its ends
if not p["ramp_low"] + 1e-3 < held < p["ramp_high"] - 1e-3:
    raise SystemExit(f"held threshold {held * 1e3:.3g} mV is at the end of the ramp")

report("errors", errors)
report("bits", edges.size)
report("moved_threshold_mv", held * 1e3)
report("threshold_step_mv", held / p["thr_steps"] * 1e3)
