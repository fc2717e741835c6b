* Bench sample-and-hold of the threshold: the held node follows ramp until the
* first rising q after arm goes high, then keeps that value

ahold_q [q] [hold_q] hold_adc
ahold_arm [arm] [hold_arm] hold_adc
ahold_and [hold_q hold_arm] hold_clk hold_and
ahold_one hold_one hold_pullup
ahold_ff hold_one hold_clk null null hold_found hold_track hold_dff
ahold_sw [hold_track] [track] hold_dac
shold ramp held track 0 hold_switch
chold held 0 1p

.model hold_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model hold_and d_and(rise_delay=1p fall_delay=1p)
.model hold_pullup d_pullup
.model hold_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model hold_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.model hold_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e15)
