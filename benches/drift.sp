* drift: threshold at every code held by sources, for the drift after calibration
.include ../spice/slicer.spice

* The slicer and the latch load are instantiated as in the whole-slicer fixture, in the
* same order, so that ngspice draws the same mismatch at the same seed as the calibrate
* bench. The logic's place is taken by the code drive, with both clocks held high.

.param fclk=400e6

* supply through 2 ohm, bias current fed from it
vsup vsup 0 {vdd}
rsup vsup vdd_ip 2
iibias vdd_ip ibias 20u
vpd pd 0 0

* both clocks high, so the StrongARM sits in reset
vclkd clkd_src 0 {vdd}
rclkd clkd_src clk_data 50
vclkc clkc_src 0 {vdd}
rclkc clkc_src clk_cal 50
vrst rst_n 0 0

* common mode and inputs from 50 ohm
vvcm vcm_src 0 1.0
rvcm vcm_src vcm 50
binp inp_src 0 v = 1.0 + v(vdiff_src)/2
binn inn_src 0 v = 1.0 - v(vdiff_src)/2
rinp inp_src inp 50
rinn inn_src inn 50
vdif vdiff_src 0 0

* slicer, code drive and latch load
xdut vdd_ip 0 inp inn vcm ibias pd clk_data clk_cal cal
+ code0 code1 code2 code3 code4 code5 q qb slicer
xlogic vdd_ip 0 clk_cal rst_n pd q thr0 thr1 thr2 thr3 thr4 thr5
+ code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 trim5 cal done slicer_logic
vff vdd_ff 0 {vdd}
xff clk_data q 0 0 vdd_ff vdd_ff q_ff sky130_fd_sc_hd__dfxtp_1

* code sources, 1 or 0, and cal low
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 1
bc0 code0 0 v = {vdd} * v(bit0)
bc1 code1 0 v = {vdd} * v(bit1)
bc2 code2 0 v = {vdd} * v(bit2)
bc3 code3 0 v = {vdd} * v(bit3)
bc4 code4 0 v = {vdd} * v(bit4)
bc5 code5 0 v = {vdd} * v(bit5)
vcal cal 0 0

* the logic's place, with no devices
.subckt slicer_logic vdd vss clk_cal rst_n pd q thr0 thr1 thr2 thr3 thr4 thr5
+ code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 trim5 cal done
rdone done vss 1meg
.ends slicer_logic

.control
set num_threads=1
set ok = 1

* code 32 first, over the whole reach
dc vdif -46m 46m 1m
let vod = v(xdut.outp) - v(xdut.outn)
let th = 1
meas dc th when vod=0 cross=1 > /dev/null
if th eq 1
  echo "drift: no threshold at code 32"
  quit 1
end
let th_mv = th * 1e3
echo "threshold_mv_32 = $&th_mv"
set center = "$&th"

* Up from 33, then down from 31, each code in a window around the last threshold
* moved by one step. A window that misses is widened once.
set step = 0.95m
foreach sign 1 -1
  set last = "$center"
  if $sign > 0
    set codes = ( 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 )
  else
    set codes = ( 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0 )
  end
  foreach code $codes
    let c = $code
    let b = 0
    repeat 6
      let bit = floor(c / 2^b) - 2 * floor(c / 2^(b + 1))
      alter vbit$&b dc = $&bit
      let b = b + 1
    end
    let est = $last + $sign * $step
    let lo = est - 1.2m
    let hi = est + 1.2m
    dc vdif $&lo $&hi 0.2m
    let vod = v(xdut.outp) - v(xdut.outn)
    let th = 1
    meas dc th when vod=0 cross=1 > /dev/null
    if th eq 1
      let lo = est - 6m
      let hi = est + 6m
      dc vdif $&lo $&hi 0.2m
      let vod = v(xdut.outp) - v(xdut.outn)
      meas dc th when vod=0 cross=1 > /dev/null
    end
    if th eq 1
      set ok = 0
      echo "drift: no threshold at code $code"
    else
      let th_mv = th * 1e3
      echo "threshold_mv_$code = $&th_mv"
      set last = "$&th"
    end
  end
end

if $ok eq 0
  quit 1
end
.endc
.end
