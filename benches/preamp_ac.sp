* preamp_ac: preamplifier gain, bandwidth, input pole and load loop gain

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

* test currents for the output impedance, off until the loop gain runs
itdp vss outp dc 0 ac 0
itdn vss outn dc 0 ac 0

* front end with the StrongARM as its load
xbias vdd vss ibias vbn vbn_trim vcas bias
xsw vdd vss cal inp inn vcm pp pn inswitch
xpre vdd vss pp pn vbn outp outn preamp
xtrim vdd vss cal code0 code1 code2 code3 code4 code5 vbn_trim vcas outp outn trimdac
xsa vdd vss clk outp outn sb rb strongarm

.control
set num_threads=1
op

* a latched load or a lost bias shows here, and then no figure is printed
set ok = 1
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let itail = @m.xpre.xmtail.msky130_fd_pr__nfet_01v8[id]
if abs(vod) gt 0.3 or itail lt 200u or itail gt 400u
  set ok = 0
end
set out_cm_v = "$&vocm"

* small-signal parameters at the operating point, uS
let gm_pair = @m.xpre.xminp.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
let gds_pair = @m.xpre.xminp.msky130_fd_pr__nfet_01v8_lvt[gds] * 1e6
let gm_diode = @m.xpre.xmdion.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let gds_diode = @m.xpre.xmdion.msky130_fd_pr__pfet_01v8_lvt[gds] * 1e6
let gm_cross = @m.xpre.xmccn.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let gds_cross = @m.xpre.xmccn.msky130_fd_pr__pfet_01v8_lvt[gds] * 1e6
let go = gds_pair + gds_diode + gds_cross
let gain_eq = 20 * log10(gm_pair / (gm_diode - gm_cross + go))
let regen_eq = gm_cross / (gm_diode + go)
set gm_pair_us = "$&gm_pair"
set gds_pair_us = "$&gds_pair"
set gm_diode_us = "$&gm_diode"
set gds_diode_us = "$&gds_diode"
set gm_cross_us = "$&gm_cross"
set gds_cross_us = "$&gds_cross"
set gain_eq_db = "$&gain_eq"
set regen_eq = "$&regen_eq"

* gain, bandwidth and input pole
ac dec 40 1k 20g
let gain = db(v(outp) - v(outn))
let inpole = db(v(pp) - v(pn))
let gain_lf = -999
let pole_lf = -999
let bw = -1
let fin = -1
meas ac gain_lf find gain at=1k > /dev/null
meas ac pole_lf find inpole at=1k > /dev/null
let gain_3db = gain_lf - 3
let pole_3db = pole_lf - 3
meas ac bw when gain=gain_3db fall=1 > /dev/null
meas ac fin when inpole=pole_3db fall=1 > /dev/null
if gain_lf lt -900 or bw lt 0 or fin lt 0
  set ok = 0
end
let bw_mhz = bw / 1e6
let pole_ghz = fin / 1e9
set gain_db = "$&gain_lf"
set bw_mhz = "$&bw_mhz"
set input_pole_ghz = "$&pole_ghz"

* output impedance at 1 MHz, differential then common mode
alter vdif acmag = 0
alter itdp acmag = 1
alter itdn acmag = 1
alter @itdn[acphase] = 180
ac lin 1 1meg 1meg
let zdm = mag(v(outp) - v(outn)) / 2
set zdm = "$&zdm"
alter @itdn[acphase] = 0
ac lin 1 1meg 1meg
let zcm = mag(v(outp) + v(outn)) / 2
let regen = ($zdm - zcm) / ($zdm + zcm)
if regen le 0 or regen ge 1
  set ok = 0
end
set regen_ratio = "$&regen"

if $ok eq 1
  echo "gain_db = $gain_db"
  echo "bw_mhz = $bw_mhz"
  echo "input_pole_ghz = $input_pole_ghz"
  echo "regen_ratio = $regen_ratio"
  echo "gm_pair_us = $gm_pair_us"
  echo "gds_pair_us = $gds_pair_us"
  echo "gm_diode_us = $gm_diode_us"
  echo "gds_diode_us = $gds_diode_us"
  echo "gm_cross_us = $gm_cross_us"
  echo "gds_cross_us = $gds_cross_us"
  echo "gain_eq_db = $gain_eq_db"
  echo "regen_eq = $regen_eq"
  echo "out_cm_v = $out_cm_v"
else
  echo "preamp_ac: operating point or measure failed, no figures"
end
.endc
.end
