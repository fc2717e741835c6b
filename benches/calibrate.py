"""Figures of the calibrate bench."""
import math

import numpy as np

from post import Run, report
from meas.threshold import crossings, find_threshold

run = Run("calibrate.raw")
p, t, vdd = run.params, run.time, run.vdd

# raw threshold under reset, code 32
raw = find_threshold(t, run["v(clk_data)"], run["v(q)"], run["v(inp)"], run["v(inn)"], vdd=vdd,
                     t_start=p["t_raw0"], t_stop=p["t_raw1"])

# calibration clocks, from release to done
release = crossings(t, run["v(rst_n)"], vdd / 2, 1)
done = crossings(t, run["v(done)"], vdd / 2, 1)
if release.size != 1 or done.size != 1 or done[0] < release[0]:
    raise SystemExit(f"expected one release and one done after it, found {release.size} and {done.size}")
clocks = crossings(t, run["v(clk_cal)"], vdd / 2, 1)
cal_clocks = int(np.count_nonzero((clocks > release[0]) & (clocks <= done[0] + 0.5e-9)))

# frozen code, read during the fine ramp
end = np.searchsorted(t, p["t_fine0"])
code = sum(int(run[f"v(code{bit})"][end] > vdd / 2) << bit for bit in range(6))

# residual threshold on the data clock; the band allows the latch's own memory
residual = find_threshold(t, run["v(clk_data)"], run["v(q)"], run["v(inp)"], run["v(inn)"], vdd=vdd,
                          t_start=p["t_fine0"], t_stop=p["t_fine1"], band=0.4e-3)

report("raw_threshold_mv", raw * 1e3)
report("raw_offset_mv", abs(raw) * 1e3)
report("residual_threshold_mv", residual * 1e3)
report("residual_offset_mv", abs(residual) * 1e3)
report("cal_clocks", cal_clocks)
report("code", code)
report("done_ns", (done[0] - release[0]) * 1e9)
if not math.isfinite(raw) or not math.isfinite(residual):
    raise SystemExit("threshold is not finite")
