* powerdown: supply current in power-down, wake-up and the threshold after it
.include ../spice/slicer.spice
.include cosim.inc
.include logic_product.inc
.include fixture.inc
.include hold.inc

.param fclk=400e6

* pd is high at the operating point and rst_n is released in it, as at power-up. pd
* falls at t_wake0, and the logic waits wake_clocks calibration clocks and calibrates.
* The data clock starts shortly before the search, since no figure is read in the wait
* ahead of it and the run is shorter without it.
* Once done, thr goes to +16 steps, so that the trim carries a large current that must
* return after power-down, and a threshold ramp is held at the first rising q.
* Power-down with done high from t_pd0 to t_pd1, then PRBS7 2 mV either side of the
* held threshold for the wake-up, and a second ramp around it. Last, a reset and a
* power-down entered with done low.
.param thr_from=0 thr_to=16
.param wake_clocks=200 search_clocks=56
.param t_release=10n t_wake0=20n t_data=2000n
.param t_thr={t_wake0 + (wake_clocks + search_clocks)*10n + 20n}
.param t_ramp0={t_thr + 40n} t_ramp1={t_ramp0 + 300n} ramp_low=11m ramp_high=21m ramp_span=2.5m
.param t_pd0={t_ramp1 + 20n} t_pd1={t_pd0 + 400n} t_ramp2={t_pd1 + 1260n} t_ramp3={t_ramp2 + 300n}
.param t_reset={t_ramp3 + 20n} t_pd2={t_reset + 20n} t_stop={t_pd2 + 400n}
.param swing=2m

vsup vsup 0 {vdd}
vrst rst_n_src 0 pwl(0 0 {t_release} 0 {t_release+50p} {vdd} {t_reset} {vdd} {t_reset+50p} 0)
vpd pd_src 0 pwl(0 {vdd} {t_wake0} {vdd} {t_wake0+50p} 0 {t_pd0} 0 {t_pd0+50p} {vdd}
+ {t_pd1} {vdd} {t_pd1+50p} 0 {t_pd2} 0 {t_pd2+50p} {vdd})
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
