* powerdown: supply current in power-down, wake-up and the threshold after it
.include ../spice/slicer.spice
.include cosim.inc
.include fixture.inc
.include hold.inc

.param fclk=400e6

* Calibration from 32 ns, then thr at +16 steps, so that the trim carries a large
* current that must return after power-down, and a threshold ramp held at the first
* rising q. Power-down with done high from t_pd0 to t_pd1, then PRBS7 2 mV either side
* of the held threshold for the wake-up, and a second ramp around it. Last, a reset
* and a power-down entered with done low.
.param thr_from=0 thr_to=16
.param t_release=32n t_thr=560n t_ramp0=600n t_ramp1=900n ramp_low=11m ramp_high=21m ramp_span=2.5m
.param t_pd0=920n t_pd1=1320n t_ramp2=2580n t_ramp3=2880n
.param t_reset=2900n t_pd2=2920n t_stop=3320n
.param swing=2m

vsup vsup 0 {vdd}
vrst rst_n_src 0 pwl(0 0 {t_release} 0 {t_release+50p} {vdd} {t_reset} {vdd} {t_reset+50p} 0)
vpd pd_src 0 pwl(0 0 {t_pd0} 0 {t_pd0+50p} {vdd} {t_pd1} {vdd} {t_pd1+50p} 0
+ {t_pd2} 0 {t_pd2+50p} {vdd})
vthr thr_sel 0 pwl(0 0 {t_thr} 0 {t_thr+10p} 1)

vramp ramp 0 pwl(0 {ramp_low} {t_ramp0} {ramp_low} {t_ramp1} {ramp_high})
varm arm 0 pwl(0 0 {t_ramp0+10n} 0 {t_ramp0+10n+50p} {vdd})
vramp2 ramp2 0 pwl(0 {-ramp_span} {t_ramp2} {-ramp_span} {t_ramp3} {ramp_span})
vsel sel 0 pwl(0 0 {t_pd0} 0 {t_pd0+50p} 1)
vsel2 sel2 0 pwl(0 0 {t_ramp2-5n} 0 {t_ramp2-5n+50p} 1)
bdiff vdiff_src 0 v = v(ramp)*(1 - v(sel)) + (v(held) + swing*v(prbs))*v(sel)*(1 - v(sel2))
+ + (v(held) + v(ramp2))*v(sel2)

.save v(inp) v(inn) v(held) v(clk_data) v(q) v(done) v(pd) i(vsup)
+ v(xdut.vbn) v(xdut.vbn_trim) v(xdut.clk_sa)

.tran 50p {t_stop}

.control
set num_threads=1
run
set filetype=binary
write powerdown.raw v(inp) v(inn) v(held) v(clk_data) v(q) v(done) v(pd) i(vsup)
+ v(xdut.vbn) v(xdut.vbn_trim) v(xdut.clk_sa)
.endc
.end
