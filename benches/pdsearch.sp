* pdsearch: calibration after a reset released in power-down, and after a power-down
* pulse in mid-search
.include ../spice/slicer.spice
.include cosim.inc
.include fixture.inc

.param fclk=400e6 thr_from=0 thr_to=0

* pd is high at the operating point, so the bias starts off. rst_n is released at
* t_release1 while pd is high, and pd falls at t_wake1. The logic waits wake_clocks
* calibration clocks, calibrates, and a fine ramp finds the residual. Then a reset
* pulse starts a second calibration, a 1 us power-down cuts into its search, and after
* the wait and the calibration a second fine ramp finds the residual again.
.param wake_clocks=200 search_clocks=52 ramp_span=2.5m ramp_time=300n
.param t_release1=100n t_wake1=200n
.param t_ramp0={t_wake1 + (wake_clocks + search_clocks)*10n} t_ramp1={t_ramp0 + ramp_time}
.param t_reset={t_ramp1 + 10n} t_release2={t_reset + 20n}
.param t_pd={t_release2 + 220n} t_wake2={t_pd + 1u}
.param t_ramp2={t_wake2 + (wake_clocks + search_clocks)*10n} t_ramp3={t_ramp2 + ramp_time}

vsup vsup 0 {vdd}
vrst rst_n_src 0 pwl(0 0 {t_release1} 0 {t_release1+50p} {vdd} {t_reset} {vdd} {t_reset+50p} 0
+ {t_release2} 0 {t_release2+50p} {vdd})
vpd pd_src 0 pwl(0 {vdd} {t_wake1} {vdd} {t_wake1+50p} 0 {t_pd} 0 {t_pd+50p} {vdd}
+ {t_wake2} {vdd} {t_wake2+50p} 0)
vthr thr_sel 0 0

vramp vdiff_src 0 pwl(0 {-ramp_span} {t_ramp0} {-ramp_span} {t_ramp1} {ramp_span}
+ {t_ramp1+5n} 0 {t_ramp2-5n} 0 {t_ramp2} {-ramp_span} {t_ramp3} {ramp_span})

.save v(inp) v(inn) v(clk_data) v(clk_cal) v(q) v(rst_n) v(pd) v(done) v(cal) i(vsup)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.vbn_trim)

.tran 50p {t_ramp3+5n}

.control
set num_threads=1
run
set filetype=binary
write pdsearch.raw v(inp) v(inn) v(clk_data) v(clk_cal) v(q) v(rst_n) v(pd) v(done) v(cal) i(vsup)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.vbn_trim)
.endc
.end
