* model blocks: trim weights, gain, half shift, noise and decision delay of the slicer
.include ../spice/slicer.spice

* The slicer and the latch load are instantiated as in the whole-slicer fixture, in the
* same order, so that ngspice draws the same mismatch at the same seed. Only sources
* differ, and the logic's place is taken by the code and cal drive.

.param fclk=400e6

* raw_center (the coarse raw threshold of the whole-slicer run) comes first on the
* command line; the fine ramp spans it, and the delay steps sit around it
.param t_raw0=20n t_raw1=320n raw_span=30m
.param t_fine0=335n t_fine1=635n fine_span=0.75m
.param t_steps=640n

* supply through 2 ohm, bias current fed from it
vsup vsup 0 {vdd}
rsup vsup vdd_ip 2
iibias vdd_ip ibias 20u

* Clocks from 50 ohm with 50 ps edges. The DC value holds both clocks high, so the
* StrongARM sits in reset for the DC sweeps and .noise, as in the trim and noise
* benches.
vclkd clkd_src 0 dc {vdd} pulse(0 {vdd} 0 50p 50p {0.5/fclk-50p} {1/fclk})
rclkd clkd_src clk_data 50
vclkc clkc_src 0 dc {vdd} pulse(0 {vdd} 0 50p 50p {5n-50p} 10n)
rclkc clkc_src clk_cal 50
vrst rst_n 0 0
vpd pd 0 0

* common mode and inputs from 50 ohm
vvcm vcm_src 0 1.0
rvcm vcm_src vcm 50
binp inp_src 0 v = 1.0 + v(vdiff_src)/2
binn inn_src 0 v = 1.0 - v(vdiff_src)/2
rinp inp_src inp 50
rinn inn_src inn 50

* slicer, code drive and latch load
xdut vdd_ip 0 inp inn vcm ibias pd clk_data clk_cal cal
+ code0 code1 code2 code3 code4 code5 q qb slicer
xlogic vdd_ip 0 clk_cal rst_n pd q thr0 thr1 thr2 thr3 thr4 thr5
+ code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 trim5 cal done slicer_logic
vff vdd_ff 0 {vdd}
xff clk_data q 0 0 vdd_ff vdd_ff q_ff sky130_fd_sc_hd__dfxtp_1

* Differential input: swept in DC, and in the transient the coarse ramp of the
* calibrate bench, a fine ramp across raw_center, then steps of falling overdrive
* around it, each for four decisions of alternating sign, changing on rising clock
* edges
vdif vdiff_src 0 dc 0 ac 1 pwl(0 {-raw_span} {t_raw0} {-raw_span} {t_raw1} {raw_span}
+ {t_raw1+5n} {raw_center-fine_span} {t_fine0} {raw_center-fine_span}
+ {t_fine1} {raw_center+fine_span}
+ {t_steps} {raw_center+20m} {t_steps+2.5n} {raw_center+20m} {t_steps+2.55n} {raw_center-20m}
+ {t_steps+5n} {raw_center-20m} {t_steps+5.05n} {raw_center+20m}
+ {t_steps+7.5n} {raw_center+20m} {t_steps+7.55n} {raw_center-20m}
+ {t_steps+10n} {raw_center-20m} {t_steps+10.05n} {raw_center+10m}
+ {t_steps+12.5n} {raw_center+10m} {t_steps+12.55n} {raw_center-10m}
+ {t_steps+15n} {raw_center-10m} {t_steps+15.05n} {raw_center+10m}
+ {t_steps+17.5n} {raw_center+10m} {t_steps+17.55n} {raw_center-10m}
+ {t_steps+20n} {raw_center-10m} {t_steps+20.05n} {raw_center+5m}
+ {t_steps+22.5n} {raw_center+5m} {t_steps+22.55n} {raw_center-5m}
+ {t_steps+25n} {raw_center-5m} {t_steps+25.05n} {raw_center+5m}
+ {t_steps+27.5n} {raw_center+5m} {t_steps+27.55n} {raw_center-5m}
+ {t_steps+30n} {raw_center-5m} {t_steps+30.05n} {raw_center+2m}
+ {t_steps+32.5n} {raw_center+2m} {t_steps+32.55n} {raw_center-2m}
+ {t_steps+35n} {raw_center-2m} {t_steps+35.05n} {raw_center+2m}
+ {t_steps+37.5n} {raw_center+2m} {t_steps+37.55n} {raw_center-2m}
+ {t_steps+40n} {raw_center-2m} {t_steps+40.05n} {raw_center+1m}
+ {t_steps+42.5n} {raw_center+1m} {t_steps+42.55n} {raw_center-1m}
+ {t_steps+45n} {raw_center-1m} {t_steps+45.05n} {raw_center+1m}
+ {t_steps+47.5n} {raw_center+1m} {t_steps+47.55n} {raw_center-1m}
+ {t_steps+50n} {raw_center-1m})

* code and cal sources, 1 or 0
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 1
vbitc bitc 0 0
bc0 code0 0 v = {vdd} * v(bit0)
bc1 code1 0 v = {vdd} * v(bit1)
bc2 code2 0 v = {vdd} * v(bit2)
bc3 code3 0 v = {vdd} * v(bit3)
bc4 code4 0 v = {vdd} * v(bit4)
bc5 code5 0 v = {vdd} * v(bit5)
bcal cal 0 v = {vdd} * v(bitc)

* the logic's place, with no devices
.subckt slicer_logic vdd vss clk_cal rst_n pd q thr0 thr1 thr2 thr3 thr4 thr5
+ code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 trim5 cal done
rdone done vss 1meg
.ends slicer_logic

.control
set num_threads=1
set ok = 1

* threshold at each code: where the preamp outputs cross, data mode
set codes = ( 32 33 34 36 40 48 31 0 63 )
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
  let vod = v(xdut.outp) - v(xdut.outn)
  let th = -1
  meas dc th when vod=0 cross=1 > /dev/null
  if th eq -1
    set ok = 0
    let th = 0
  end
  let lo = th - 0.5m
  let hi = th + 0.5m
  dc vdif $&lo $&hi 0.01m
  let vod = v(xdut.outp) - v(xdut.outn)
  let th = -1
  meas dc th when vod=0 cross=1 > /dev/null
  if th eq -1
    set ok = 0
  end
  let th_mv = th * 1e3
  echo "threshold_mv_$code = $&th_mv"
end

* code 32 again: slope of the crossing, and the output at zero input
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 0
alter vbit4 dc = 0
alter vbit5 dc = 1
dc vdif -0.2m 0.2m 0.1m
let vod = v(xdut.outp) - v(xdut.outn)
let dc_gain = (vod[4] - vod[0]) / 0.4m
echo "dc_gain = $&dc_gain"

* Each analysis opens a plot of its own, so results that later lines need are kept as
* strings
let vod_zero = vod[2]
set gain = "$&dc_gain"
set vod_data = "$&vod_zero"

* cal high: the inputs are shorted and the half cells sit on one side
alter vbitc dc = 1
op
let half_shift_mv = ($vod_data - (v(xdut.outp) - v(xdut.outn))) / $gain * 1e3
echo "half_shift_mv = $&half_shift_mv"
let source_v = v(xdut.xtrim.src5)
echo "trim_source_v = $&source_v"
alter vbitc dc = 0

* Input-referred noise at code 32, an estimate from .noise as in the noise bench: the
* output noise up to 10 GHz over the low-frequency gain
option sparse
noise v(xdut.outp, xdut.outn) vdif dec 20 1k 10g
let noise_uv = onoise_total / $gain * 1e6
echo "noise_uv = $&noise_uv"

* transient: coarse and fine raw ramps, then the overdrive steps
tran 50p 692n
set filetype=binary
write blocks.raw v(inp) v(inn) v(clk_data) v(q) v(xdut.vbn) v(xdut.vbn_trim) v(xdut.vcas)

if $ok eq 0
  echo "model blocks: a threshold was not found"
end
.endc
.end
