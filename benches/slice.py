"""Figures of the slice bench: errors, delays and power."""
import numpy as np

from post import Run, decisions_around, report
from meas.delay import clock_to_output, worst_delay
from meas.threshold import crossings

run = Run("slice.raw")
p, t, vdd = run.params, run.time, run.vdd
clock = run["v(clk_data)"]
start, stop = p["t_prbs0"] + 2 / p["fclk"], t[-1]

# decisions against the held threshold
held = float(np.interp(p["t_prbs0"], t, run["v(held)"]))
edges, differential, decided = decisions_around(run, held, start, stop, p["swing"])
errors = int(np.count_nonzero(decided != (differential > 0)))

# clock to output, the worse of q and qb
delays = [worst_delay(*clock_to_output(t, clock, run[name], vdd, start, stop))[0]
          for name in ("v(q)", "v(qb)")]

# stage delays: clock select, StrongARM, latch
select = worst_delay(*clock_to_output(t, clock, run["v(xdut.clk_sa)"], vdd, start, stop))[0]
strongarm = max(worst_delay(*clock_to_output(t, run["v(xdut.clk_sa)"], run[name], vdd, start, stop))[0]
                for name in ("v(xdut.sb)", "v(xdut.rb)"))
falls = np.sort(np.concatenate([crossings(t, run[name], vdd / 2, -1) for name in ("v(xdut.sb)", "v(xdut.rb)")]))
latch = 0.0
for switch in np.sort(np.concatenate([crossings(t, run[name], vdd / 2, direction)
                                      for name in ("v(q)", "v(qb)") for direction in (1, -1)])):
    if switch < start:
        continue
    before = falls[falls < switch]
    if before.size:
        latch = max(latch, switch - before[-1])

# supply power over whole clock periods
window = (t >= edges[0]) & (t <= edges[-1])
current = -np.trapezoid(run["i(vsup)"][window], t[window]) / (edges[-1] - edges[0])

report("errors", errors)
report("bits", edges.size)
report("delay_ns", max(delays) * 1e9)
report("clksel_ns", select * 1e9)
report("strongarm_ns", strongarm * 1e9)
report("latch_ns", latch * 1e9)
report("power_mw", current * vdd * 1e3)
report("held_threshold_mv", held * 1e3)
