"""Figures of the thrstep bench: errors around the moved threshold after thr changes."""
import numpy as np

from post import Run, decisions_around, report

run = Run("thrstep.raw")
p, t = run.params, run.time

# decisions from the second sampling edge after thr changed
held = float(np.interp(p["t_prbs0"], t, run["v(held)"]))
edges, differential, decided = decisions_around(run, held, p["t_thr1"], t[-1], p["swing"], skip=1)
errors = int(np.count_nonzero(decided != (differential > 0)))

# the held threshold has to lie inside the ramp, away from its ends
if not p["ramp_low"] + 1e-3 < held < p["ramp_high"] - 1e-3:
    raise SystemExit(f"held threshold {held * 1e3:.3g} mV is at the end of the ramp")

report("errors", errors)
report("bits", edges.size)
report("moved_threshold_mv", held * 1e3)
report("threshold_step_mv", held / p["thr_steps"] * 1e3)
