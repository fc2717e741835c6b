* thrstep: decisions around a moved threshold, right after thr changes while slicing
.include ../spice/slicer.spice
.include cosim.inc
.include logic_settled.inc
.include fixture.inc
.include hold.inc

.param fclk=400e6

* Routed path from the thr pins to trim at the slow Liberty corner (ss, 100 C, 1.60 V):
* thr_to_trim_ns = 4.57 in the flow bench's run of this logic on 2026-12-26. Take it
* again from that figure when the logic changes.
.param thr_delay=4.57n

* Calibration from 52 ns. thr goes to thr_steps once done, and a ramp finds the moved
* threshold and holds it. PRBS7 5 mV either side of it from t_prbs0 while thr is back
* at 0, then thr returns to thr_steps at t_thr1. The logic sees that change thr_delay
* later, 100 ps ahead of a sampling edge, and errors are counted from the second data
* clock after the delayed change, only 2.5 ns after it. -13 steps take the applied
* code across the 31/32 carry, so most switches of the DAC move.
.param t_release=52n t_thr0=560n t_ramp0=580n t_ramp1=880n t_prbs0=890n
.param t_back=900n t_thr1={(floor(1000n*fclk) + 0.5)/fclk - 100p - thr_delay}
.param t_stop={t_thr1 + thr_delay + 100/fclk}
.param thr_steps=-13 ramp_low=-20m ramp_high=-6m swing=5m
.param thr_from=0 thr_to={thr_steps}

vsup vsup 0 {vdd}
vrst rst_n_src 0 pwl(0 0 {t_release} 0 {t_release+50p} {vdd})
vpd pd_src 0 0
vthr thr_sel 0 pwl(0 0 {t_thr0} 0 {t_thr0+10p} 1 {t_back} 1 {t_back+10p} 0 {t_thr1} 0 {t_thr1+10p} 1)

vramp ramp 0 pwl(0 {ramp_low} {t_ramp0} {ramp_low} {t_ramp1} {ramp_high})
varm arm 0 pwl(0 0 {t_ramp0+10n} 0 {t_ramp0+10n+50p} {vdd})
vsel sel 0 pwl(0 0 {t_prbs0} 0 {t_prbs0+50p} 1)
bdiff vdiff_src 0 v = v(ramp)*(1 - v(sel)) + (v(held) + swing*v(prbs))*v(sel)

.save v(inp) v(inn) v(held) v(clk_data) v(q) v(done) v(trim0) v(trim5)

.tran 50p {t_stop}

.control
set num_threads=1
run
set filetype=binary
write thrstep.raw v(inp) v(inn) v(held) v(clk_data) v(q) v(done) v(trim0) v(trim5)
.endc
.end
