* preamp_dc: preamplifier hysteresis in an up and down input sweep
.include frontend.inc
.include code32.inc

* differential input, a slow ramp about the DC offset
vdif vdif_mid 0 0
vramp vdif_src vdif_mid pwl(0 -3m 6u 3m 12u -3m)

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
