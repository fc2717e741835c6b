* Calibration logic, run in Icarus beside the transistors through d_cosim. The deck
* includes logic_product.inc or logic_settled.inc, which define the model logic_rtl.

.subckt slicer_logic vdd vss clk_cal rst_n pd q thr0 thr1 thr2 thr3 thr4 thr5
+ code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 trim5 cal done
+ params: thr_delay=10p

* analog to logic, threshold at half the supply
asense [%vd(clk_cal vss) %vd(rst_n vss) %vd(pd vss) %vd(q vss)]
+ [clk_d rst_n_d pd_d q_d] logic_sense
.model logic_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* thr has its own bridges, so that a bench can give them the routed delay from the thr
* pins to trim
athr [%vd(thr5 vss) %vd(thr4 vss) %vd(thr3 vss) %vd(thr2 vss) %vd(thr1 vss) %vd(thr0 vss)]
+ [thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d] logic_sense_thr
.model logic_sense_thr adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={thr_delay}
+ fall_delay={thr_delay}

* slicer_cal, ports in declaration order with inputs first (clk rst_n pd q thr[5:0],
* then code[5:0] trim[5:0] cal done), vectors from the top bit down
alogic [clk_d rst_n_d pd_d q_d thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ cal_d done_d] logic_rtl

* logic to analog, rail to rail
adrive [code0_d code1_d code2_d code3_d code4_d code5_d trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d
+ cal_d done_d]
+ [%vd(code0 vss) %vd(code1 vss) %vd(code2 vss) %vd(code3 vss) %vd(code4 vss) %vd(code5 vss)
+ %vd(trim0 vss) %vd(trim1 vss) %vd(trim2 vss) %vd(trim3 vss) %vd(trim4 vss) %vd(trim5 vss)
+ %vd(cal vss) %vd(done vss)] logic_drive
.model logic_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* The XSPICE defaults of 1 ns for every delay and edge would move q, code and cal by
* a large part of the slicer's own 1 ns budget. The bridges get 10 ps of delay and
* 50 ps edges instead, close to a gate of the kit, so the analog timing stays the
* transistors' own.

.ends slicer_logic
