* noise: input-referred noise of the front end, an estimate from .noise

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 2
vgnd vss 0 0
iibias vdd ibias 20u

* inputs from 50 ohm, common mode 1.0 V
vdif vdif_src 0 0 ac 1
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
option sparse

* The StrongARM sits in reset, so only the front end is counted. Output noise is
* integrated from 1 kHz to 10 GHz, past the preamp roll-off, and divided by the
* low-frequency gain, which gives an estimate and not a periodic noise analysis.
noise v(outp, outn) vdif dec 20 1k 10g
setplot noise1
let gain_lf = onoise_spectrum[0] / inoise_spectrum[0]
setplot noise2
let out_rms = onoise_total
let in_rms = out_rms / noise1.gain_lf
let input_uv = in_rms * 1e6
let gain = noise1.gain_lf
if input_uv gt 0 and gain gt 1
  echo "input_uv = $&input_uv"
  echo "noise_gain = $&gain"
else
  echo "noise: no valid noise result, no figures"
end
.endc
.end
