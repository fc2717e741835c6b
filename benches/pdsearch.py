"""Figures of the pdsearch bench: residual, code and wait after one order of pd and rst_n."""
import numpy as np

from post import Run, report
from meas.threshold import ThresholdError, crossings, find_threshold

run = Run("pdsearch.raw")
p, t, vdd = run.params, run.time, run.vdd
sequence = int(p["sequence"])
if sequence not in (1, 2, 3, 4):
    raise SystemExit(f"no case {p['sequence']:g} in this bench")
pulsed = sequence in (2, 4)


def code_at(time):
    index = np.searchsorted(t, time)
    return sum(int(run[f"v(code{bit})"][index] > vdd / 2) << bit for bit in range(6))


# pd must fall where the case says, once or (with a pulse) twice
falls = crossings(t, run["v(pd)"], vdd / 2, -1)
expected = [p["t_wake1"], p["t_wake2"]] if pulsed else [p["t_wake1"]]
if falls.size != len(expected) or np.any(np.abs(falls - expected) > 1e-9):
    raise SystemExit(f"case {sequence}: pd fell at {falls * 1e9} ns, expected {np.array(expected) * 1e9}")
wake = falls[-1]

# done rises once, after the last wake-up and before the ramp, so a pulse cut into a
# search that had not finished
done = crossings(t, run["v(done)"], vdd / 2, 1)
if done.size != 1 or not wake < done[0] < p["t_ramp0"]:
    raise SystemExit(f"case {sequence}: expected done to rise once after {wake * 1e9:.1f} ns and before "
                     f"the ramp, found {done * 1e9} ns")

# the search that finished started after the wait
cal = crossings(t, run["v(cal)"], vdd / 2, 1)
cal = cal[(cal > wake) & (cal < done[0])]
if cal.size != 1:
    raise SystemExit(f"case {sequence}: expected one rise of cal between the last wake-up and done, found {cal.size}")
if cal[0] - wake < p["wake_clocks"] * 10e-9:
    raise SystemExit(f"case {sequence}: the search started {(cal[0] - wake) * 1e6:.3g} us after pd fell, "
                     f"before the wait of {p['wake_clocks']:g} clocks")
if pulsed and float(np.interp(p["t_pd"] - 1e-9, t, run["v(cal)"])) < vdd / 2:
    raise SystemExit(f"case {sequence}: the search was not running when pd rose")

try:
    residual = find_threshold(t, run["v(clk_data)"], run["v(q)"], run["v(inp)"], run["v(inn)"], vdd=vdd,
                              t_start=p["t_ramp0"], t_stop=p["t_ramp1"], band=0.4e-3)
except ThresholdError as error:
    raise SystemExit(f"case {sequence}: no residual threshold, {error} (code {code_at(p['t_ramp0'])})")
if not np.isfinite(residual):
    raise SystemExit(f"case {sequence}: the residual threshold is not finite")

# current in the 1 us power-down entered during the search, over its last half
if sequence == 2:
    window = (t >= p["t_pd"] + 0.5 * p["width"]) & (t <= p["t_wake2"])
    current = -np.trapezoid(run["i(vsup)"][window], t[window]) / (t[window][-1] - t[window][0])

report("case", sequence)
report("residual_threshold_mv", residual * 1e3)
report("residual_offset_mv", abs(residual) * 1e3)
report("code", code_at(p["t_ramp0"]))
report("wait_us", (cal[0] - wake) * 1e6)
if sequence == 2:
    report("pd_current_search_ua", current * 1e6)
