"""Figures of the pdsearch bench: residuals after the two power-down cases."""
import numpy as np

from post import Run, report
from meas.threshold import crossings, find_threshold

run = Run("pdsearch.raw")
p, t, vdd = run.params, run.time, run.vdd


def code_at(time):
    index = np.searchsorted(t, time)
    return sum(int(run[f"v(code{bit})"][index] > vdd / 2) << bit for bit in range(6))


def residual(start, stop):
    return find_threshold(t, run["v(clk_data)"], run["v(q)"], run["v(inp)"], run["v(inn)"], vdd=vdd,
                          t_start=start, t_stop=stop, band=0.4e-3)


# done must rise once after each wake-up, before its ramp
done = crossings(t, run["v(done)"], vdd / 2, 1)
if done.size != 2 or not (p["t_wake1"] < done[0] < p["t_ramp0"] and p["t_wake2"] < done[1] < p["t_ramp2"]):
    raise SystemExit(f"expected done to rise once after each wake-up, found {done * 1e9} ns")

# the search must not start before the wait is over
cal = crossings(t, run["v(cal)"], vdd / 2, 1)
starts = [cal[cal > wake][0] if np.any(cal > wake) else np.nan for wake in (p["t_wake1"], p["t_wake2"])]

# current in the power-down entered during the search, over its last half
window = (t >= p["t_pd"] + 0.5e-6) & (t <= p["t_wake2"])
current = -np.trapezoid(run["i(vsup)"][window], t[window]) / (t[window][-1] - t[window][0])

after_reset = residual(p["t_ramp0"], p["t_ramp1"])
after_pulse = residual(p["t_ramp2"], p["t_ramp3"])

report("residual_reset_mv", after_reset * 1e3)
report("residual_pulse_mv", after_pulse * 1e3)
report("residual_offset_mv", max(abs(after_reset), abs(after_pulse)) * 1e3)
report("code_reset", code_at(p["t_ramp0"]))
report("code_pulse", code_at(p["t_ramp2"]))
report("wait_reset_us", (starts[0] - p["t_wake1"]) * 1e6)
report("wait_pulse_us", (starts[1] - p["t_wake2"]) * 1e6)
report("pd_current_search_ua", current * 1e6)
