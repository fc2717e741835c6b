* preamp_ac: preamplifier gain, bandwidth, input pole and load loop gain
.include frontend.inc
.include code32.inc

* differential input
vdif vdif_src 0 0 ac 1

* test currents for the output impedance, off until the loop gain runs
itdp vss outp dc 0 ac 0
itdn vss outn dc 0 ac 0

.control
set num_threads=1
op

* A latched load or a lost bias shows here, and then no figure is printed. Only
* node voltages and the supply current are read, since an extracted netlist renumbers
* its devices.
set ok = 1
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let isupply = -i(vsup)
if abs(vod) gt 0.3 or isupply lt 300u or isupply gt 550u
  set ok = 0
end
let isupply_ua = isupply * 1e6
set out_cm_v = "$&vocm"
set supply_ua = "$&isupply_ua"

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

* response for the datasheet's plot
set filetype=binary
write preamp_ac.raw v(outp) v(outn) v(pp) v(pn)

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
  echo "out_cm_v = $out_cm_v"
  echo "supply_ua = $supply_ua"
else
  echo "preamp_ac: operating point or measure failed, no figures"
end
.endc
.end
