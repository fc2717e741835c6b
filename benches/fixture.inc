* Whole-slicer fixture shared by the calibrate, slice, supply, powerdown, pdsearch and
* thrstep benches
* The deck defines vsup (the supply source), rst_n_src, pd_src, thr_sel and vdiff_src,
* and the parameters fclk, vdd, thr_from and thr_to (threshold adjust in trim steps). It
* includes logic_product.inc or logic_settled.inc, which drive the logic's pd input
* (pd_logic).

* Defaults, which a deck may set again after this file: the delay of the logic's thr
* bridges, and the start of the data clock, which is low until then
.param thr_delay=10p t_data=0

* supply through 2 ohm
rsup vsup vdd_ip 2

* Bias current, fed from the supply. It turns off with pd, as the receiver's bias
* generator powers down with the slicer.
bibias vdd_ip ibias i = 20u * max(0, min(1, 1 - v(pd_src)/{vdd}))

* clocks from 50 ohm with 50 ps edges
vclkd clkd_src 0 pulse(0 {vdd} {t_data} 50p 50p {0.5/fclk-50p} {1/fclk})
rclkd clkd_src clk_data 50
vclkc clkc_src 0 pulse(0 {vdd} 0 50p 50p {5n-50p} 10n)
rclkc clkc_src clk_cal 50
rrst rst_n_src rst_n 50
rpd pd_src pd 50

* Threshold adjust, thr_from while thr_sel is low and thr_to while it is high. Each
* bit switches straight between its two values, because a code that ramps through
* its neighbours makes glitches that the logic's bridges can lose.
.param thr_code_from={thr_from < 0 ? thr_from + 64 : thr_from}
.param thr_code_to={thr_to < 0 ? thr_to + 64 : thr_to}
.param thr_from0={floor(thr_code_from/1) - 2*floor(thr_code_from/2)} thr_to0={floor(thr_code_to/1) - 2*floor(thr_code_to/2)}
.param thr_from1={floor(thr_code_from/2) - 2*floor(thr_code_from/4)} thr_to1={floor(thr_code_to/2) - 2*floor(thr_code_to/4)}
.param thr_from2={floor(thr_code_from/4) - 2*floor(thr_code_from/8)} thr_to2={floor(thr_code_to/4) - 2*floor(thr_code_to/8)}
.param thr_from3={floor(thr_code_from/8) - 2*floor(thr_code_from/16)} thr_to3={floor(thr_code_to/8) - 2*floor(thr_code_to/16)}
.param thr_from4={floor(thr_code_from/16) - 2*floor(thr_code_from/32)} thr_to4={floor(thr_code_to/16) - 2*floor(thr_code_to/32)}
.param thr_from5={floor(thr_code_from/32) - 2*floor(thr_code_from/64)} thr_to5={floor(thr_code_to/32) - 2*floor(thr_code_to/64)}
bthr0 thr0 0 v = {vdd} * ({thr_from0} + ({thr_to0} - {thr_from0}) * v(thr_sel))
bthr1 thr1 0 v = {vdd} * ({thr_from1} + ({thr_to1} - {thr_from1}) * v(thr_sel))
bthr2 thr2 0 v = {vdd} * ({thr_from2} + ({thr_to2} - {thr_from2}) * v(thr_sel))
bthr3 thr3 0 v = {vdd} * ({thr_from3} + ({thr_to3} - {thr_from3}) * v(thr_sel))
bthr4 thr4 0 v = {vdd} * ({thr_from4} + ({thr_to4} - {thr_from4}) * v(thr_sel))
bthr5 thr5 0 v = {vdd} * ({thr_from5} + ({thr_to5} - {thr_from5}) * v(thr_sel))

* common mode and inputs from 50 ohm
vvcm vcm_src 0 1.0
rvcm vcm_src vcm 50
binp inp_src 0 v = 1.0 + v(vdiff_src)/2
binn inn_src 0 v = 1.0 - v(vdiff_src)/2
rinp inp_src inp 50
rinn inn_src inn 50

* slicer and its logic
xdut vdd_ip 0 inp inn vcm ibias pd clk_data clk_cal cal
+ trim0 trim1 trim2 trim3 trim4 trim5 q qb slicer
xlogic vdd_ip 0 clk_cal rst_n pd_logic q thr0 thr1 thr2 thr3 thr4 thr5
+ code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 trim5 cal done slicer_logic
+ thr_delay={thr_delay}

* latch load, on its own supply so that its power is not the slicer's
vff vdd_ff 0 {vdd}
xff clk_data q 0 0 vdd_ff vdd_ff q_ff sky130_fd_sc_hd__dfxtp_1

* PRBS7 (x^7 + x^6 + 1) at the data rate, changing on the rising clock edge so that
* every bit is centred on a falling (deciding) edge; prbs is +-1 V
aprbs_clk [clkd_src] [prbs_clk] prbs_adc
.model prbs_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model prbs_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=1 rise_delay=1p fall_delay=1p)
.model prbs_xor d_xor(rise_delay=1p fall_delay=1p)
aprbs1 prbs_s0 prbs_clk null null prbs_s1 prbs_n1 prbs_dff
aprbs2 prbs_s1 prbs_clk null null prbs_s2 prbs_n2 prbs_dff
aprbs3 prbs_s2 prbs_clk null null prbs_s3 prbs_n3 prbs_dff
aprbs4 prbs_s3 prbs_clk null null prbs_s4 prbs_n4 prbs_dff
aprbs5 prbs_s4 prbs_clk null null prbs_s5 prbs_n5 prbs_dff
aprbs6 prbs_s5 prbs_clk null null prbs_s6 prbs_n6 prbs_dff
aprbs7 prbs_s6 prbs_clk null null prbs_s7 prbs_n7 prbs_dff
aprbsx [prbs_s6 prbs_s7] prbs_s0 prbs_xor
aprbs_out [prbs_s7] [prbs] prbs_dac
.model prbs_dac dac_bridge(out_low=-1 out_high=1 out_undef=0 t_rise=50p t_fall=50p)
