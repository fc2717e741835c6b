* input switches: on-resistance and isolation

.param vin = 1.0

* supply and bias
vsup vsup 0 {vdd}
rsup vsup vdd 2
vgnd vss 0 0
iref vdd ibias 20u

* inputs and common mode from 50 ohm
vinp inp_src 0 dc {vin} ac 1
rinp inp_src inp 50
vinn inn_src 0 dc {vin}
rinn inn_src inn 50
vvcm vcm_src 0 dc {vin}
rvcm vcm_src vcm 50
vcal cal_src 0 dc 0
rcal cal_src cal 50

* test current into the switch outputs
itp 0 pp dc 10u
itn 0 pn dc 10u

* switches and their load
xsw vdd vss cal inp inn vcm pp pn inswitch
vpd pd 0 0
xbias vdd vss pd ibias vbn vbn_trim vcas bias
xpre vdd vss pp pn vbn outp outn preamp

.control
set num_threads=1
set failed = 0

* on-resistance with cal low
op
let ron_p = (v(pp) - v(inp)) / 10u
let ron_n = (v(pn) - v(inn)) / 10u
let ron = ron_p
if ron_n gt ron
  let ron = ron_n
end
if ron le 0 or v(inp) lt 0.9 or v(inp) gt 1.1
  set failed = 1
end
set ron_ohm = "$&ron"

* isolation with cal high
let supply = v(vsup)
set vhigh = "$&supply"
alter vcal dc = $vhigh
alter itp dc = 0
alter itn dc = 0
op
if v(cal) lt 0.9 * $vhigh or v(pp) lt 0.9 or v(pp) gt 1.1
  set failed = 1
end
ac lin 1 100meg 100meg
let gain = mag(v(pp)) / mag(v(inp))
if gain le 0
  set failed = 1
else
  let iso = -20 * log10(gain)
  set isolation_db = "$&iso"
end

if $failed eq 0
  echo "ron_ohm = $ron_ohm"
  echo "isolation_db = $isolation_db"
else
  echo "inswitch: operating point out of range, no figures"
end
.endc
.end
