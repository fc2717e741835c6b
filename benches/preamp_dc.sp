* preamp_dc: preamplifier hysteresis in an up and down input sweep

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 2
vgnd vss 0 0
iibias vdd ibias 20u

* inputs from 50 ohm, common mode 1.0 V
vdif vdif_mid 0 0
vramp vdif_src vdif_mid pwl(0 -3m 6u 3m 12u -3m)
binp inp_src 0 v = 1.0 + v(vdif_src)/2
binn inn_src 0 v = 1.0 - v(vdif_src)/2
rinp inp_src inp 50
rinn inn_src inn 50
vvcm vcm_src 0 1.0
rvcm vcm_src vcm 50

* cal low, code 32, StrongARM clock held high (reset)
vcal cal_src 0 0
rcal cal_src cal 50
vlow low_src 0 0
bhigh high_src 0 v = v(vdd)
rc0 low_src code0 50
rc1 low_src code1 50
rc2 low_src code2 50
rc3 low_src code3 50
rc4 low_src code4 50
rc5 high_src code5 50
rclk high_src clk 50

* front end with the StrongARM as its load
xbias vdd vss ibias vbn vbn_trim vcas bias
xsw vdd vss cal inp inn vcm pp pn inswitch
xpre vdd vss pp pn vbn outp outn preamp
xtrim vdd vss cal code0 code1 code2 code3 code4 code5 vbn_trim vcas outp outn trimdac
xsa vdd vss clk outp outn sb rb strongarm

.control
set num_threads=1
set ok = 1

* Coarse DC sweep to place the window on this sample's crossing. The ramp source
* sits at its start value (-3 mV) here.
dc vdif -37m 43m 1m
let vod = v(outp) - v(outn)
let x0 = 1
meas dc x0 when vod=0 cross=1 > /dev/null
if x0 eq 1
  set ok = 0
  let x0 = 0
end
let centre = x0 - 3m
alter vdif dc = centre

* The up and down sweep runs as a slow transient ramp, 0.05 mV a time step, since
* the DC sweep drops the latched state of a bistable load and would show no
* hysteresis at all.
tran 50n 12u 0 50n
let vod = v(outp) - v(outn)
let tup = -1
let tdown = -1
meas tran tup when vod=0 rise=1 > /dev/null
meas tran tdown when vod=0 fall=1 > /dev/null
if tup lt 0 or tdown lt 0
  set ok = 0
  let tup = 3u
  let tdown = 9u
end
let xup = 0
let xdown = 0
meas tran xup find v(vdif_src) at=tup > /dev/null
meas tran xdown find v(vdif_src) at=tdown > /dev/null

* reported to 10 uV, a fifth of the step, and the crossings in full beside it
let hyst = floor(abs(xup - xdown) * 1e5 + 0.5) / 1e2
let up_mv = xup * 1e3
let down_mv = xdown * 1e3
if $ok eq 1
  echo "crossing_up_mv = $&up_mv"
  echo "crossing_down_mv = $&down_mv"
  echo "hysteresis_mv = $&hyst"
else
  echo "preamp_dc: a crossing was not found, no figures"
end
.endc
.end
