* decision path: clock select, StrongARM and SR latch

* The input common mode follows the preamplifier output at each corner (0.77 V at
* ss_cold, 0.87 V at ss_hot, 1.08 V at tt, 1.40 V at ff_hot) and is chosen from the
* supply and the temperature, unless the corner sets icm itself.
.param icm = 0
.param vdiff = 25m

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 2
vgnd vss 0 0

* clocks and select
vclkd clkd_src 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
rclkd clkd_src clk_data 50
vclkc clkc_src 0 pulse(0 {vdd} 0.3n 50p 50p 4.95n 10n)
rclkc clkc_src clk_cal 50
vcal cal_src 0 0
rcal cal_src cal 50
vpd pd 0 0

* StrongARM inputs, sign flips in the reset phase every four decisions
bcm cm_src 0 v = {icm} > 0 ? {icm} : {vdd} < 1.7 ? (temper > 50 ? 0.87 : 0.77) : {vdd} > 1.9 ? 1.40 : 1.08
vsign sign_src 0 pulse(1 -1 10.8n 50p 50p 9.95n 20n)
binp inp_src 0 v = v(cm_src) + v(sign_src) * {vdiff/2}
binn inn_src 0 v = v(cm_src) - v(sign_src) * {vdiff/2}
rinp inp_src inp 2k
rinn inn_src inn 2k

* decision path
xsel vdd vss pd cal clk_cal clk_data clk clksel
xsa vdd vss clk inp inn sb rb strongarm
xlat vdd vss sb rb q qb srlatch

* latch loads: the flip-flop of the logic and one gate input on each output
xff clk_cal q vss vss vdd vdd qff sky130_fd_sc_hd__dfxtp_1
xlq q vss vss vdd vdd qlogic sky130_fd_sc_hd__inv_1
xlqb qb vss vss vdd vdd qblogic sky130_fd_sc_hd__inv_1

* Wires between the blocks lie in no layout, so they keep an estimated load, the
* same as in the analog top.
cwclk clk vss 4f
cwsb sb vss 1f
cwrb rb vss 1f
cwq q vss 2f
cwqb qb vss 2f

.control
set num_threads=1
save clk_data clk sb rb q qb vsup
tran 2p 33n
let vh = v(vsup)[0] / 2

* worst delays, -1 until measured
let clksel = -1
let sense = -1
let latch = -1
let total = -1
let failed = 0

* inn above inp from decision 4, inp above inn from decision 8
foreach k 4 5 8 9 12
  let tw = 1.55n + $k * 2.5n
  let tr = tw - 1.25n
  let te = tw + 1.2n
  let port_fall = -1
  let clk_fall = -1
  let port_rise = -1
  let clk_rise = -1
  let strobe = -1
  let other = -1
  meas tran port_fall when v(clk_data)=$&vh fall=1 td=$&tw > /dev/null
  meas tran clk_fall when v(clk)=$&vh fall=1 td=$&tw > /dev/null
  meas tran port_rise when v(clk_data)=$&vh rise=1 td=$&tr > /dev/null
  meas tran clk_rise when v(clk)=$&vh rise=1 td=$&tr > /dev/null
  if $k eq 4 or $k eq 5 or $k eq 12
    meas tran strobe when v(rb)=$&vh fall=1 td=$&tw > /dev/null
    meas tran other min v(sb) from=$&tw to=$&te > /dev/null
  else
    meas tran strobe when v(sb)=$&vh fall=1 td=$&tw > /dev/null
    meas tran other min v(rb) from=$&tw to=$&te > /dev/null
  end

  * the losing output must stay high
  if other lt vh
    let failed = 1
  end
  if port_fall lt 0 or clk_fall lt 0 or port_rise lt 0 or clk_rise lt 0 or strobe lt 0
    let failed = 1
  end

  let d = clk_fall - port_fall
  if d gt clksel
    let clksel = d
  end
  let d = clk_rise - port_rise
  if d gt clksel
    let clksel = d
  end
  let d = strobe - clk_fall
  if d gt sense
    let sense = d
  end

  * the latch flips at decisions 4, 8 and 12
  if $k eq 4 or $k eq 8 or $k eq 12
    let q_cross = -1
    let qb_cross = -1
    meas tran q_cross when v(q)=$&vh cross=1 td=$&tw > /dev/null
    meas tran qb_cross when v(qb)=$&vh cross=1 td=$&tw > /dev/null
    if q_cross lt 0 or qb_cross lt 0
      let failed = 1
    end
    let slower = q_cross
    if qb_cross gt slower
      let slower = qb_cross
    end
    let d = slower - strobe
    if d gt latch
      let latch = d
    end
    let d = slower - port_fall
    if d gt total
      let total = d
    end
  end
end

* q must follow the sign at the end of each phase
let q_low = 1e3
let q_high = -1
meas tran q_low find v(q) at=15n > /dev/null
meas tran q_high find v(q) at=25n > /dev/null
if q_low gt vh or q_high lt vh
  let failed = 1
end

if failed eq 0
  let clksel_ns = clksel * 1e9
  let strongarm_ns = sense * 1e9
  let latch_ns = latch * 1e9
  let delay_ns = total * 1e9
  echo "clksel_ns = $&clksel_ns"
  echo "strongarm_ns = $&strongarm_ns"
  echo "latch_ns = $&latch_ns"
  echo "delay_ns = $&delay_ns"
else
  echo "decision: a measure failed or a decision was wrong, no figures"
end
.endc
.end
