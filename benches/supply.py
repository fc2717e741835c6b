"""Figures of the supply bench: threshold move under supply ripple, worst phase."""
from post import Run, report
from meas.threshold import find_threshold, phase_thresholds, threshold_shift

run = Run("supply.raw")
p, t, vdd = run.params, run.time, run.vdd
signals = (run["v(clk_data)"], run["v(q)"], run["v(inp)"], run["v(inn)"])

# without ripple, then at each sampling phase of a ripple period
reference = find_threshold(t, *signals, vdd=vdd, t_start=p["t_ramp0"], t_stop=p["t_ramp1"], band=0.4e-3)
phases = phase_thresholds(t, *signals, phases=4, vdd=vdd, t_start=p["t_ramp2"], t_stop=p["t_ramp3"],
                          band=0.4e-3)
shift, worst = threshold_shift(phases, reference)

report("reference_threshold_mv", reference * 1e3)
for phase, value in enumerate(phases):
    report(f"phase{phase}_threshold_mv", value * 1e3)
report("worst_phase", worst)
report("threshold_shift_mv", shift * 1e3)
