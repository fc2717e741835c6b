"""Figures of the thrstep bench: errors around the moved threshold after thr changes."""
import numpy as np

from post import Run, decisions_around, report
from meas.threshold import crossings

run = Run("thrstep.raw")
p, t = run.params, run.time

# decisions from the second sampling edge after the logic saw thr change
held = float(np.interp(p["t_prbs0"], t, run["v(held)"]))
changed = p["t_thr1"] + p["thr_delay"]
edges, differential, decided = decisions_around(run, held, changed, t[-1], p["swing"], skip=1)
errors = int(np.count_nonzero(decided != (differential > 0)))

# the held threshold has to lie inside the ramp, away from its ends
if not p["ramp_low"] + 1e-3 < held < p["ramp_high"] - 1e-3:
    raise SystemExit(f"held threshold {held * 1e3:.3g} mV is at the end of the ramp")

# An odd step always flips trim0, and the routed delay must come before it
moves = np.concatenate([crossings(t, run["v(trim0)"], run.vdd / 2, direction) for direction in (1, -1)])
moves = moves[moves > p["t_thr1"]]
if moves.size == 0:
    raise SystemExit("trim0 did not change after thr stepped")
if moves.min() - p["t_thr1"] < p["thr_delay"]:
    raise SystemExit(f"trim0 changed {(moves.min() - p['t_thr1']) * 1e9:.3g} ns after thr, ahead of thr_delay")

report("errors", errors)
report("bits", edges.size)
report("moved_threshold_mv", held * 1e3)
report("threshold_step_mv", held / p["thr_steps"] * 1e3)
report("trim_delay_ns", (moves.min() - p["t_thr1"]) * 1e9)
