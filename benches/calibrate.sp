* calibrate: raw offset, calibration and residual offset of the whole slicer
.include ../spice/slicer.spice
.include cosim.inc
.include logic_settled.inc
.include fixture.inc

.param fclk=400e6 thr_from=0 thr_to=0

* raw ramp under reset (code 32), release at 332 ns, a 50 mV PRBS during the search,
* then a fine ramp on the data clock once 64 calibration clocks have surely passed
.param t_raw0=20n t_raw1=320n t_release=332n t_prbs1=975n t_fine0=985n t_fine1=1385n
.param raw_span=30m fine_span=4m

vsup vsup 0 {vdd}
vrst rst_n_src 0 pwl(0 0 {t_release} 0 {t_release+50p} {vdd})
vpd pd_src 0 0
vthr thr_sel 0 0

vramp ramp 0 pwl(0 {-raw_span} {t_raw0} {-raw_span} {t_raw1} {raw_span} {t_raw1+5n} 0
+ {t_fine0-5n} 0 {t_fine0} {-fine_span} {t_fine1} {fine_span})
vprbs_gate prbs_gate 0 pwl(0 0 {t_release} 0 {t_release+50p} 50m {t_prbs1} 50m {t_prbs1+50p} 0)
bdiff vdiff_src 0 v = v(ramp) + v(prbs_gate)*v(prbs)

.save v(inp) v(inn) v(clk_data) v(clk_cal) v(q) v(rst_n) v(done) v(cal)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(xdut.vbn) v(xdut.vbn_trim) v(xdut.vcas)

.tran 50p 1390n

.control
set num_threads=1
run
set filetype=binary
write calibrate.raw v(inp) v(inn) v(clk_data) v(clk_cal) v(q) v(rst_n) v(done) v(cal)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(xdut.vbn) v(xdut.vbn_trim) v(xdut.vcas)
.endc
.end
