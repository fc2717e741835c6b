* slice: PRBS7 5 mV either side of the calibrated threshold, delay and power
.include ../spice/slicer.spice
.include cosim.inc
.include logic_settled.inc
.include fixture.inc
.include hold.inc

.param fclk=400e6 thr_from=0 thr_to=0

* calibration from 52 ns, a threshold ramp held at the first rising q, then PRBS7
* around the held threshold from t_prbs0 for 140 bits
.param t_release=52n t_ramp0=690n t_ramp1=1090n t_prbs0=1100n
.param ramp_span=4m swing=5m bits=140
.param t_stop={t_prbs0 + bits/fclk}

vsup vsup 0 {vdd}
vrst rst_n_src 0 pwl(0 0 {t_release} 0 {t_release+50p} {vdd})
vpd pd_src 0 0
vthr thr_sel 0 0

vramp ramp 0 pwl(0 {-ramp_span} {t_ramp0} {-ramp_span} {t_ramp1} {ramp_span})
varm arm 0 pwl(0 0 {t_ramp0+10n} 0 {t_ramp0+10n+50p} {vdd})
vsel sel 0 pwl(0 0 {t_prbs0} 0 {t_prbs0+50p} 1)
bdiff vdiff_src 0 v = v(ramp)*(1 - v(sel)) + (v(held) + swing*v(prbs))*v(sel)

.save v(inp) v(inn) v(held) v(sel) v(clk_data) v(q) v(qb) v(done) i(vsup)
+ v(xdut.clk_sa) v(xdut.sb) v(xdut.rb)

.tran 50p {t_stop}

.control
set num_threads=1
run
set filetype=binary
write slice.raw v(inp) v(inn) v(held) v(sel) v(clk_data) v(q) v(qb) v(done) i(vsup)
+ v(xdut.clk_sa) v(xdut.sb) v(xdut.rb)
.endc
.end
