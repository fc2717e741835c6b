* trim: trim DAC reach and step referred to the preamp input
.include frontend.inc

* differential input
vdif vdif_src 0 0

* code bits, 1 or 0 on the bit sources
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
bc0 c0_src 0 v = v(vdd) * v(bit0)
bc1 c1_src 0 v = v(vdd) * v(bit1)
bc2 c2_src 0 v = v(vdd) * v(bit2)
bc3 c3_src 0 v = v(vdd) * v(bit3)
bc4 c4_src 0 v = v(vdd) * v(bit4)
bc5 c5_src 0 v = v(vdd) * v(bit5)
rc0 c0_src code0 50
rc1 c1_src code1 50
rc2 c2_src code2 50
rc3 c3_src code3 50
rc4 c4_src code4 50
rc5 c5_src code5 50

.control
set num_threads=1
set ok = 1
let thresholds = vector(64)
* the ends, the carries, and every code from 24 to 40 for the DNL around 32
set codes = ( 0 15 16 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 47 48 63 )

* input threshold (outp = outn) at each code
foreach code $codes
  let c = $code
  let b = 0
  repeat 6
    let bit = floor(c / 2^b) - 2 * floor(c / 2^(b + 1))
    alter vbit$&b dc = $&bit
    let b = b + 1
  end

  * coarse sweep for the bracket, then a fine one across it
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
  dc vdif $&lo $&hi 0.05m
  let vod = v(outp) - v(outn)
  let th = -1
  meas dc th when vod=0 cross=1 > /dev/null
  let th_mv = th * 1e3
  set th$code = "$&th_mv"
  let thresholds[c] = th_mv
  if th eq -1
    set ok = 0
  else
    echo "threshold_mv_$code = $&th_mv"
  end
end

if $ok eq 1
  let mid = $th32
  let low = $th0
  let high = $th63
  let range = min(abs(low - mid), abs(high - mid))
  let step = abs(high - low) / 63
  let steps = vector(3)
  let steps[0] = abs($th16 - $th15)
  let steps[1] = abs($th32 - $th31)
  let steps[2] = abs($th48 - $th47)
  let max_step = maximum(steps)

  * DNL over codes 24 to 40, in steps of their own mean
  let mean_step = ($th40 - $th24) / 16
  let dnl = vector(16)
  let k = 0
  repeat 16
    let dnl[k] = abs((thresholds[25 + k] - thresholds[24 + k]) / mean_step - 1)
    let k = k + 1
  end
  let dnl_max = maximum(dnl)
  echo "range_mv = $&range"
  echo "step_mv = $&step"
  echo "max_step_mv = $&max_step"
  echo "mean_step_mv = $&mean_step"
  echo "dnl_steps = $&dnl_max"
else
  echo "trim: a threshold was not found, no figures"
end
.endc
.end
