* Calibration logic, run in Icarus beside the transistors through d_cosim

.subckt slicer_logic vdd vss clk_cal rst_n q code0 code1 code2 code3 code4 code5 cal done

* analog to logic, threshold at half the supply
asense [%vd(clk_cal vss) %vd(rst_n vss) %vd(q vss)] [clk_d rst_n_d q_d] logic_sense
.model logic_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* slicer_cal, ports in declaration order with inputs first (clk rst_n q, then code[0..5] cal done)
alogic [clk_d rst_n_d q_d] [code5_d code4_d code3_d code2_d code1_d code0_d cal_d done_d] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/slicer_cal.vvp"] delay=30p

* logic to analog, rail to rail
adrive [code0_d code1_d code2_d code3_d code4_d code5_d cal_d done_d]
+ [%vd(code0 vss) %vd(code1 vss) %vd(code2 vss) %vd(code3 vss) %vd(code4 vss) %vd(code5 vss)
+ %vd(cal vss) %vd(done vss)] logic_drive
.model logic_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* The XSPICE defaults of 1 ns for every delay and edge would move q, code and cal by
* a large part of the slicer's own 1 ns budget. The bridges get 10 ps of delay and
* 50 ps edges instead, close to a gate of the kit, so the analog timing stays the
* transistors' own.

.ends slicer_logic
