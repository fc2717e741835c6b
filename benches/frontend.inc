* Front end with the StrongARM as its load, shared by the preamp_ac, preamp_dc, trim
* and noise benches. The deck defines vdif_src and drives code0 to code5.

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 2
vgnd vss 0 0
iibias vdd ibias 20u

* inputs from 50 ohm, common mode 1.0 V
binp inp_src 0 v = 1.0 + v(vdif_src)/2
binn inn_src 0 v = 1.0 - v(vdif_src)/2
rinp inp_src inp 50
rinn inn_src inn 50
vvcm vcm_src 0 1.0
rvcm vcm_src vcm 50

* cal low, StrongARM clock held high (reset)
vcal cal_src 0 0
rcal cal_src cal 50
bhigh high_src 0 v = v(vdd)
rclk high_src clk 50

* blocks
vpd pd 0 0
xbias vdd vss pd ibias vbn vbn_trim vcas bias
xsw vdd vss cal inp inn vcm pp pn inswitch
xpre vdd vss pp pn vbn outp outn preamp
xtrim vdd vss cal code0 code1 code2 code3 code4 code5 vbn_trim vcas outp outn trimdac
xsa vdd vss clk outp outn sb rb strongarm

* Wires between the blocks lie in no layout, so they keep an estimated load, the
* same as in the analog top.
cwoutp outp vss 5f
cwoutn outn vss 5f
