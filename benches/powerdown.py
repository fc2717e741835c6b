"""Figures of the powerdown bench: current in power-down, wake-up and threshold move."""
import numpy as np

from post import Run, decisions_around, report
from meas.threshold import crossings, find_threshold

run = Run("powerdown.raw")
p, t, vdd = run.params, run.time, run.vdd
clock, q, inp, inn = run["v(clk_data)"], run["v(q)"], run["v(inp)"], run["v(inn)"]


def supply_current(start, stop):
    window = (t >= start) & (t <= stop)
    return -np.trapezoid(run["i(vsup)"][window], t[window]) / (stop - start)


def done_at(time):
    return float(np.interp(time, t, run["v(done)"])) > vdd / 2


# threshold before power-down and after the wake-up; the band allows the latch's own
# memory, as in the calibrate bench
before = find_threshold(t, clock, q, inp, inn, vdd=vdd, t_start=p["t_ramp0"], t_stop=p["t_ramp1"],
                        band=0.4e-3)
after = find_threshold(t, clock, q, inp, inn, vdd=vdd, t_start=p["t_ramp2"], t_stop=p["t_ramp3"],
                       band=0.4e-3)

# Current over the last 100 ns of each 400 ns power-down, with both clocks running.
# The first 200 ns carry the charging of the nodes that pd lets go.
if not done_at(p["t_thr"]) or not done_at(p["t_pd1"]) or done_at(p["t_stop"]):
    raise SystemExit("done is not high when thr steps and in the first power-down, or not low in the second")
current_done = supply_current(p["t_pd1"] - 100e-9, p["t_pd1"])
current_reset = supply_current(p["t_stop"] - 100e-9, p["t_stop"])

# Wake-up: from pd falling, the time after which every decision on the PRBS is right
held = float(np.interp(p["t_pd0"], t, run["v(held)"]))
edges, differential, decided = decisions_around(run, held, p["t_pd1"], p["t_ramp2"] - 10e-9, p["swing"])
wrong = np.nonzero(decided != (differential > 0))[0]
if wrong.size and wrong[-1] + 1 >= edges.size:
    raise SystemExit("decisions are still wrong at the end of the wake-up window")
settled = edges[wrong[-1] + 1] if wrong.size else edges[0]

# q must hold through both power-downs
held_q = 0
for start, stop in ((p["t_pd0"], p["t_pd1"]), (p["t_pd2"], p["t_stop"])):
    for direction in (1, -1):
        changes = crossings(t, q, vdd / 2, direction)
        held_q += int(np.count_nonzero((changes > start + 5e-9) & (changes < stop)))

report("threshold_before_mv", before * 1e3)
report("threshold_after_mv", after * 1e3)
report("wake_shift_mv", abs(after - before) * 1e3)
report("pd_current_done_ua", current_done * 1e6)
report("pd_current_reset_ua", current_reset * 1e6)
report("pd_current_ua", max(current_done, current_reset) * 1e6)
report("wake_errors", wrong.size)
report("q_changes_in_pd", held_q)
report("wake_us", (settled - p["t_pd1"]) * 1e6)
