* wake: front end leaving power-down, supply current in power-down and trim settling

* pd falls at 200 ns and the run ends 5 us later
.param tpd = 200n

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 2
vgnd vss 0 0

* pd high at the transient's operating point, low for the DC sweeps
vpd pd_src 0 dc 0 pulse({vdd} 0 {tpd} 1n 1n 1 2)
rpd pd_src pd 50

* The receiver's bias generator powers down with the slicer, so the bench current
* follows pd.
bibias vdd ibias i = 20u * max(0, min(1, 1 - v(pd_src) / {vdd}))

* inputs from 50 ohm, common mode 1.0 V
vdif vdif_src 0 0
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

* Code 0 steers 64 units to outn, the most of any code, so the threshold moves
* furthest with the trim current. vall at 1 gives code 63 for the step.
vall all 0 0
bcode code_src 0 v = v(vdd) * v(all)
rc0 code_src code0 50
rc1 code_src code1 50
rc2 code_src code2 50
rc3 code_src code3 50
rc4 code_src code4 50
rc5 code_src code5 50

* blocks
xbias vdd vss pd ibias vbn vbn_trim vcas bias
xsw vdd vss cal inp inn vcm pp pn inswitch
xpre vdd vss pp pn vbn outp outn preamp
xtrim vdd vss cal code0 code1 code2 code3 code4 code5 vbn_trim vcas outp outn trimdac
xsa vdd vss clk outp outn sb rb strongarm

* Wires between the blocks lie in no layout, so they keep an estimated load, the
* same as in the analog top.
cwoutp outp vss 5f
cwoutn outn vss 5f

.control
set num_threads=1
set ok = 1

* thresholds at codes 63 and 0 with pd low, coarse then fine
foreach code 63 0
  if $code eq 63
    alter vall dc = 1
  else
    alter vall dc = 0
  end
  dc vdif -46m 46m 2m
  let vod = v(outp) - v(outn)
  let th = -1
  meas dc th when vod=0 cross=1 > /dev/null
  if th eq -1
    set ok = 0
    let th = 0
  end
  let lo = th - 0.5m
  let hi = th + 0.5m
  set lo = "$&lo"
  set hi = "$&hi"
  dc vdif $lo $hi 0.05m
  let vod = v(outp) - v(outn)
  let th = -1
  let vod_lo = 0
  let vod_hi = 0
  meas dc th when vod=0 cross=1 > /dev/null
  meas dc vod_lo find vod at=$lo > /dev/null
  meas dc vod_hi find vod at=$hi > /dev/null
  if th eq -1
    set ok = 0
  end
  set th$code = "$&th"
  let gain = (vod_hi - vod_lo) / 1m
  set gain$code = "$&gain"
end
let step = abs($th63 - $th0) / 63
let quarter = step / 4
let gain = $gain0
if gain le 0
  set ok = 0
  let gain = 1
end
set step = "$&step"
set gain = "$&gain"

* Wake-up with the input held at the code-0 threshold: near it vod is linear in the
* distance to the threshold, so vod / gain is the threshold's error as it settles.
alter vdif dc = $th0
save v(outp) v(outn) v(vbn) v(vbn_trim) v(vsup) i(vsup)
tran 1n 5.2u 0 5n
let tpd = 200n
let tend = 5.19u
let step = $step
let quarter = step / 4
let gain = $gain
let isupply = -i(vsup)
let vod = v(outp) - v(outn)
let error = abs(vod) / gain

* supply current in power-down, after 100 ns at the operating point
let ipd = -1
meas tran ipd avg isupply from=100n to=190n > /dev/null
if ipd lt 0
  set ok = 0
end
let iactive = -1
meas tran iactive avg isupply from=5.09u to=5.19u > /dev/null

* the threshold must have settled well inside the run
let error_end = 1
meas tran error_end find error at=$&tend > /dev/null
if error_end gt quarter / 5
  set ok = 0
end

* last time the threshold is a quarter step away, then 2 mV away, and the bias nodes
* 1 mV away
let twake = -1
let t2mv = -1
meas tran twake when error=quarter fall=last > /dev/null
meas tran t2mv when error=2m fall=last > /dev/null
if twake lt tpd or t2mv lt tpd
  set ok = 0
end
let vbn_end = 0
let vbn_trim_end = 0
meas tran vbn_end find v(vbn) at=$&tend > /dev/null
meas tran vbn_trim_end find v(vbn_trim) at=$&tend > /dev/null
let vbn_off = abs(v(vbn) - vbn_end)
let vbn_trim_off = abs(v(vbn_trim) - vbn_trim_end)
let tvbn = -1
let tvbn_trim = -1
meas tran tvbn when vbn_off=1m fall=last > /dev/null
meas tran tvbn_trim when vbn_trim_off=1m fall=last > /dev/null
if tvbn lt tpd or tvbn_trim lt tpd
  set ok = 0
end

if $ok eq 1
  let pd_current_ua = ipd * 1e6
  let active_ua = iactive * 1e6
  let wake_ns = (twake - tpd) * 1e9
  let within_2mv_ns = (t2mv - tpd) * 1e9
  let vbn_ns = (tvbn - tpd) * 1e9
  let vbn_trim_ns = (tvbn_trim - tpd) * 1e9
  let step_mv = step * 1e3
  let threshold_mv = $th0 * 1e3
  let vbn_trim_v = vbn_trim_end
  echo "pd_current_ua = $&pd_current_ua"
  echo "active_ua = $&active_ua"
  echo "wake_ns = $&wake_ns"
  echo "within_2mv_ns = $&within_2mv_ns"
  echo "vbn_ns = $&vbn_ns"
  echo "vbn_trim_ns = $&vbn_trim_ns"
  echo "step_mv = $&step_mv"
  echo "threshold_mv = $&threshold_mv"
  echo "vbn_trim_v = $&vbn_trim_v"
else
  echo "wake: a threshold, the settling or a measure failed, no figures"
end
.endc
.end
