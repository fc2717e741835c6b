# Self-calibrating data slicer

The slicer decides the sign of a small differential signal for the receiver of a
400 Mb/s optical link, on SKY130 at 1.8 V. A preamplifier with a regenerative PMOS
load gives about 16 dB ahead of a PMOS-input StrongARM and a NAND SR latch. At
start-up the inputs are shorted to the common mode, the slicer runs on the 100 MHz
calibration clock, and a successive-approximation search sets a 6-bit current trim at
the preamplifier outputs until the decisions split evenly. The code is then frozen,
the slicer returns to the data clock, and the input offset left over is at most
1.5 mV. Two modes serve the receiver around it: a power-down that keeps the
calibration, and a threshold adjust that moves the decision level in trim steps.

```
 inp ──┬─[series TG]──┐                 ┌────────── trim DAC (6 bit + half cells) ◄── code, cal
 inn ──┼─[series TG]──┤                 │
 vcm ──┴─[shunt TG]───┴──► preamp ──────┴──► StrongARM ──► SR latch ──► q, qb
                       (regenerative load)       ▲
 ibias, pd ──► bias (vbn, vcas)        clk_data ──┤
                                       clk_cal ───┴─ clock select ◄── cal, pd
 clk_cal, rst_n, pd, thr, q ──► calibration logic (SystemVerilog) ──► trim[5:0], code[5:0], cal, done
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| inp, inn | input | Differential data around a 1.0 V common mode |
| vcm | input | 1.0 V common-mode reference, which the inputs are shorted to during calibration |
| ibias | input | 20 uA bias current sunk by the slicer |
| clk_data | input | Data clock, 400 MHz. The slicer samples on its falling edge |
| clk_cal | input | Calibration clock, 100 MHz. The slicer samples on its falling edge and the logic takes q on its rising edge |
| rst_n | input | Calibration reset, low active and asynchronous. Its release starts the calibration, once any wait after a power-down is over |
| pd | input | Power-down, high active and asynchronous. The bias currents stop, the StrongARM is held in reset, q holds, cal falls, and the logic keeps code and done. After pd falls the logic waits 200 clk_cal edges. High at power-up |
| thr[5:0] | input | Decision threshold adjust, two's complement, in trim steps. It is applied while done is high and ignored during the search |
| q, qb | output | Latched decision, held from one sampling edge to the next. q is high when inp is above inn |
| done | output | High once the trim code is frozen |
| code[5:0] | output | The calibrated code, for test |

Inside the slicer the logic drives the trim DAC with trim[5:0], which is the code
during the search and clamp(code + thr, 0, 63) once done is high.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V, fed through 2 ohm |
| Temperature | -20 to 85 C |
| Input common mode | 1.0 V, inputs driven from 50 ohm with 50 ps edges |
| Bias current | 20 uA into ibias |
| Data clock | 400 MHz (500 MHz also simulated), 50 ps edges |
| Calibration clock | 100 MHz, 50 ps edges |
| Load on q | one sky130_fd_sc_hd__dfxtp_1 and the logic input |

## Calibration

Calibration starts when rst_n is released. The logic raises cal on the next rising
edge of clk_cal, which closes the shunt switches from both preamp inputs to vcm, opens
the series switches, moves the two half-unit trim cells to one side and hands the
StrongARM to the calibration clock. The decision taken in the first clock after this
mode change is dropped. The search then tries each bit from bit 5 down to bit 0, with
eight clocks a bit: the first lets the trim current settle and its decision is
dropped, and the majority of the next seven decisions keeps or clears the bit. The
logic samples q on the rising edge of clk_cal, half a period after the falling edge on
which the slicer decided.

| Calibration clock after release | Event |
|---|---|
| 1 | cal rises, the slicer moves to clk_cal with its inputs shorted |
| 2 | decision after the mode change, dropped |
| 3 to 10 | bit 5 set, one clock to settle, seven decisions |
| 11 to 50 | bits 4 to 0, eight clocks each |
| 50 | code frozen, cal falls, done rises |

So done rises 50 clocks (500 ns) after a release with no wait pending, against the
specification's 64.
Once done is high, the logic stops its own clock. The half-unit cells then sit one on
each side, which moves the threshold by half a trim step, so the final threshold lands
within about half a step of zero rather than anywhere inside a step. A new reset,
during the search or after done, with clk_cal running or stopped, starts the
calibration again from code 32.

## Threshold adjust

Once done is high, the trim DAC takes clamp(code + thr, 0, 63), so thr moves the
decision threshold by whole trim steps (0.85 mV at ss_cold to 1.07 mV at ss_hot, see
Electrical characteristics). A positive thr raises the threshold, so more of the input
counts as a zero. The sum clamps at the ends of the code range and never wraps, since
a wrap would throw the threshold about 60 mV the other way. With raw offsets under 9
mV every calibrated code leaves at least 20 steps either way at ss_cold, where the step
is smallest against the reach. During the search thr is
ignored, and a change of thr never starts a new calibration.

The add is combinational inside the logic, whose search clock is stopped after done.
The routed logic's path from thr to trim is 4.57 ns at the flow's slow Liberty corner
(ss, 100 C, 1.60 V), and the whole-slicer run carries it: the logic's thr inputs take
that delay, the delayed change lands 100 ps ahead of a sampling edge, and decisions 5 mV
beyond the moved threshold are right from the second data clock after it. So a system
that changes thr should count the new threshold from the second data clock after
4.6 ns, that is from the fourth data clock after the change at 400 MHz.

The threshold adjust moves with temperature like the calibration itself (see Drift
after calibration below).

## Power-down and wake-up

While pd is high the bias cell pulls vbn, vbn_trim and vcas to vss, turns off its PMOS
copy mirror, and holds the ibias pin at vss. The clock select holds the StrongARM clock
high, its reset, in both of its stages, so nothing switches with both clocks running,
and the SR latch holds q. In the logic, pd clears cal at once, stops the search's
clock gate, and loads the wake count, all asynchronously, so a pulse of any width is
seen. A pd that comes once done is high keeps code and done, so the slicer wakes with
its calibration. A pd that comes during the search freezes it.

When pd falls, vbn returns within about 70 ns, but vbn_trim drives about 30 pF of trim
gates from about 20 uA and needs up to 1.23 us to bring the trim within a quarter step
(the wake bench below). A search started at once would decide its top bits with no
trim current. So after every power-down the logic waits 200 rising edges of clk_cal
(2.0 us at 100 MHz) with pd low before the search may run. The release of pd passes
two flip-flops first, so the count starts from a clean edge. On the clock after the
wait the logic decides: with done high the code is kept, and with done low the search
starts over from code 32. rst_n has no part in the wait, so no order of pd, rst_n and
clk_cal lets a search start less than the wait after the last fall of pd. A reset
with no power-down before it still calibrates in 50 clocks.

| Case | What happens after pd falls |
|---|---|
| pd while done is high | code and done kept, the threshold returns with the trim bias |
| pd during the search, of any width | wait of 200 clocks, then a new calibration of 50 clocks |
| rst_n released while pd is high | wait of 200 clocks, then a calibration of 50 clocks |
| rst_n held low across the fall of pd | the wait runs from the fall of pd, and the calibration starts after it or at the release of rst_n, whichever is later |
| a reset pulse inside the wait | the wait runs on, then a calibration of 50 clocks |
| clk_cal stopped after the fall of pd | the count holds, so the wait ends 200 edges after pd fell, counted once the clock runs again |
| pd at the edge that raises done | either done high with the search's code, or done low and a new search after the wait |

In the cases where rst_n is released while pd is high or early in the wait, done comes
more than 64 clocks after the release, which fails the specification's 64 clocks.

Whatever its timing, a power-down ends in one of the two outcomes of the table's last
row, because the search's flip-flops sit behind their own clock gate and have no reset
but rst_n, so an edge either reaches all of them or none.

The wake bench (benches/wake.sp) runs the front end at code 0, the largest trim
imbalance, with pd high at the operating point and the bench current off, and reads
how the threshold settles after pd falls (`signoff sim signoff/slicer.toml wake
--corner tt,ss_cold,ss_hot,ff_hot --samples 0`, 2026-12-26, preamp and StrongARM
extracted, the other blocks on their schematics, no mismatch):

| Corner | Front-end current in power-down, uA | vbn settled, ns | Threshold within 2 mV, ns | Within a quarter step, ns |
|---|---|---|---|---|
| tt | 0.0005 | 64 | 827 | 1110 |
| ss_cold | 0.0001 | 67 | 801 | 1077 |
| ss_hot | 0.0015 | 71 | 919 | 1232 |
| ff_hot | 0.051 | 60 | 865 | 1160 |

## Power-up sequence

The logic's wait gets its value only from pd, and the bias needs the same time after
power-up as after a power-down, so a power-up is a wake-up in every respect:

1. Apply the supply with pd high and rst_n low, then ibias and clk_cal.
2. Drop pd once the supply, ibias and clk_cal are up. The logic then waits its 200
   clocks.
3. Release rst_n once that wait is over. done then rises 50 clocks later.

A release of rst_n while pd is high, or more than 14 clocks before the wait ends, fails
the specification's 64 clocks, because the search starts only after the wait, so done
rises about 2.5 us after pd falls however early rst_n was released.

With pd low at power-up the wait has no value and the search may never start, and
with rst_n high the code and done are unknown until the first reset. The reset test
powers up by step 1, with pd high and rst_n low, with clk_cal running, held low and
held high.

## Drift after calibration

The trim code is frozen at the temperature where the calibration ran. As the input
pair's gm falls with temperature, the input-referred weight of the trim current grows,
so the threshold then drifts in proportion to the trim that the code applies, thr
included. Over -20 to 85 C it moved by 0.254 mV per mV of applied trim when calibrated
cold and run hot (-0.203 mV per mV the other way), at most 2.5 uV per mV and degree
(tt, six mismatch samples, `make drift` on 2026-12-25). With 1.0 mV left of the
specification's 1.5 mV after the worst residual of 0.50 mV, a recalibration is due
after about 60 C of temperature change with the 5 mV of applied trim of the worst
sample and thr at 0, and after about 18 C with thr at 16 steps (20 mV). A reset pulse
recalibrates in 50 clk_cal clocks (500 ns), during which no data is sliced. The method
and the tables are in [Drift of the threshold after calibration](drift.md).

## Electrical characteristics

Every figure below is from one run of `signoff run signoff/slicer.toml`, made by
`.ci/run` on a clean clone on 2026-12-26, which ended SIGNOFF PASS. The preamp,
StrongARM and SR latch were simulated from their extracted layouts (capacitance only)
and the bias, input switches, trim DAC and clock select from their schematics, with
estimated wire loads between the blocks. Where a row has mismatch samples, the figure
is the worst of them. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C,
high R and C), ss_hot (ss, 1.62 V, 85 C, high R and C) and ff_hot (ff, 1.98 V, 85 C,
low R and C). A blank cell is a corner where the row does not run.

| Parameter | Conditions | tt | ss_cold | ss_hot | ff_hot | Limit | From |
|---|---|---|---|---|---|---|---|
| Residual input offset, mV | after calibration, 6 samples | 0.500 | 0.250 | | 0.600 | at most 1.5 | extracted core |
| Raw input offset, mV | code 32, before calibration, 6 samples | 4.50 | 5.00 | | 5.00 | reported against the trim reach | extracted core |
| Calibration time, clocks | reset released with no wait pending, to done, 6 samples | 50 | 50 | | 50 | at most 64 | extracted core |
| Wrong decisions | PRBS7 at 400 Mb/s, 5 mV beyond the calibrated threshold | 0 | 0 | 0 | 0 | 0 | extracted core |
| Wrong decisions | the same with a 500 MHz data clock | 0 | 0 | 0 | 0 | 0 (stretch) | extracted core |
| Clock to q, ns | 50% to 50%, 5 mV beyond the threshold, 400 MHz, worse edge | 0.587 | 0.810 | 0.791 | 0.479 | at most 1.0 | extracted core |
| Threshold shift under supply ripple, mV | 50 mVpp 100 MHz square through 2 ohm, worst phase, 2 samples | 0.812 | 1.054 | | 0.735 | at most 2.0 | extracted core |
| Supply power, mW | 400 MHz, calibration finished | 1.038 | | | | at most 1.2 | extracted core |
| Preamp gain, dB | low frequency, real source and loads | 16.51 | 16.36 | 16.00 | 15.88 | at least 14 | extracted core |
| Preamp bandwidth, MHz | -3 dB | 544 | 537 | 466 | 570 | at least 400 | extracted core |
| Loop gain of the regenerative load | 10 samples | 0.548 | 0.560 | | 0.502 | at most 0.9 | extracted core |
| Preamp hysteresis, mV | up and down DC sweeps, 10 samples | 0 | 0 | | 0 | at most 0.5 | extracted core |
| Trim reach, mV | input-referred, the smaller side | 29.6 | 26.6 | 33.6 | 32.8 | at least 25 | extracted core |
| Input-referred noise, uV rms | estimate from .noise, StrongARM in reset | 203 | 183 | 229 | 232 | none | extracted core |
| Model against transistors, codes | calibrated code, 2 samples | 0 | 0 | | 0 | at most 1 | model and extracted core |
| Model yield, % | 500 draws a sample, within 1.5 mV, 2 samples | 100 | 100 | | 100 | at least 99 (stretch) | model |
| Power-down supply current, uA | ibias off, both clocks running, entered with done high and in reset, last 100 ns of 400 ns | 0.72 | 0.68 | 0.82 | 1.19 | at most 5 | extracted core |
| Power-down supply current, uA | ibias off, both clocks running, entered during the search, last 500 ns of 1 us | | 0.25 | | 0.68 | at most 5 | extracted core |
| Wake-up, us | pd falling to every decision right 2 mV beyond the threshold, thr at +16 | 0.706 | 0.684 | 0.769 | 0.724 | at most 1.0 | extracted core |
| Threshold after wake-up, mV | against before the power-down, thr at +16 | 0.061 | 0.035 | 0.053 | 0.060 | at most 0.2 | extracted core |
| Residual offset after power-down, mV | worst of rst_n released while pd is high, a 1 us pd pulse in mid-search, rst_n held low across the fall of pd and released 100 ns after it, and a 5 ns pd pulse in mid-search | | 0.292 | | 0.334 | at most 1.5 | extracted core |
| Threshold DNL, steps | codes 24 to 40 across the 31/32 carry, DC, 4 samples | 0.025 | 0.033 | 0.076 | 0.026 | at most 0.5 | extracted core |
| Wrong decisions after a thr step | 0 to -13 steps through the routed delay of 4.57 ns, reaching the logic 100 ps ahead of a sampling edge, 5 mV beyond, from the second data clock after that | 0 | 0 | | 0 | 0 | extracted core |

The offsets are read with a threshold search of 0.05 mV resolution. Clock to q at
ss_cold splits into 0.172 ns of clock select, 0.454 ns of StrongARM and 0.186 ns of
latch, as the slice bench printed it in the same run. The rows from the power-down
current on are the project's own, beyond the specification. In the same run the thr step
bench's moved threshold gave a step of 0.930, 0.830 and 1.038 mV at tt, ss_cold and
ff_hot, and the trim bench's mean step over codes 24 to 40 (no mismatch) was 0.952,
0.855, 1.075 and 1.052 mV at tt, ss_cold, ss_hot and ff_hot.

## Real-number model

model/slicer_model.sv models the slicer as its threshold: the offset at code 32, plus
each trim bit's own weight against code 32, plus the half shift while cal is high. The
preamp output is the gain times the input less that threshold, with noise added once a
decision, and q takes its sign on the falling edge of the selected clock after the
decision delay. While cal is high the model sees both inputs at the common mode.

The model bench (model/model_bench.py) takes the parameters at each corner and mismatch
sample from simulations that it runs itself. One calibrate run of the whole slicer
with its logic gives the transistors' code. A block deck instantiates the same cells
in the same order, so ngspice draws the same mismatch. It reads the preamp's balance
point at codes 32, 33, 34, 36, 40, 48, 31, 0 and 63 by DC sweeps, which give each bit's
weight, the half shift with cal high and the gain. A transient on the same deck reads
the offset on a fine ramp (0.0125 mV a decision) and clock to q at 20, 10, 5, 2 and
1 mV of overdrive, and .noise gives the input-referred noise. A third deck of 64 trim
unit devices gives the unit current's spread. The bench checks that it drew the same
mismatch as the whole slicer: the bias diode voltages at the operating point agree to
microvolts, and the coarse raw thresholds to within one step of their ramp.

Parameters that the model bench took in the same run, each mismatch sample of the
whole slicer with its own block runs (the model bench runs at tt, ss_cold and ff_hot):

| Parameter | tt 1 | tt 2 | ss_cold 1 | ss_cold 2 | ff_hot 1 | ff_hot 2 |
|---|---|---|---|---|---|---|
| Offset at code 32, mV | -4.972 | -0.409 | -4.697 | -0.072 | -4.647 | -1.122 |
| Preamp gain | 6.49 | 6.84 | 6.31 | 6.79 | 6.10 | 6.27 |
| Weight of bit 0, mV | 0.934 | 0.938 | 0.838 | 0.841 | 1.035 | 1.038 |
| Weight of bit 5, mV | 29.87 | 30.04 | 26.78 | 26.95 | 33.09 | 33.26 |
| Half shift with cal high, mV | -0.447 | -0.450 | -0.405 | -0.408 | -0.488 | -0.491 |
| Clock to q at 5 mV, ns | 0.599 | 0.607 | 0.815 | 0.823 | 0.488 | 0.493 |
| Input-referred noise, uV rms | 206 | 201 | 188 | 181 | 234 | 231 |
| Unit current spread, % | 0.37 | 0.39 | 0.42 | 0.45 | 0.33 | 0.35 |
| Code of the transistors | 37 | 32 | 38 | 32 | 36 | 33 |
| Code of the model | 37 | 32 | 38 | 32 | 36 | 33 |
| Calibration clocks of the model | 50 | 50 | 50 | 50 | 50 | 50 |
| Worst residual of 500 draws, mV | 0.640 | 0.657 | 0.596 | 0.561 | 0.738 | 0.696 |

Bits 1 to 5 weigh 2, 4, 8, 16 and 32 times bit 0 to within 0.8% in every sample. The model
calibrates without noise when its code is compared, since the transistor run is a
noiseless transient too. For the yield, each of the 500 draws takes an offset spread
evenly at random over plus and minus 25 mV, gives each bit its weight measured in the
block run as the mean, spread by the unit spread of the block run divided by the
square root of the bit's number of units, and adds the noise to every decision. A
fault in the DAC's weights therefore reaches the yield: with bit 5 drawn with 24 units
(the planted trim fault, applied in a copy), the model bench at tt measured a bit-5
weight of 22.41 and 22.52 mV and a yield of 98.4% on both samples, with residuals up to
2.53 mV, against 100% without the fault (`signoff sim signoff/slicer.toml model
--corner tt --samples 2`, 2026-12-25). Only the low side of the reach is short there,
by about 2.5 mV, so about 2% of draws fall outside it. The model counts calibration
clocks as the transistor bench does, the rising edges of clk_cal after the release up
to and including the one that raises done, so both give 50. Every draw of every sample
calibrated within 1.5 mV, the worst at 0.738 mV. The bias diode voltages of the block
deck and the whole slicer agreed to 0.003 uV or better, and to 2.3 uV at ss_cold sample
1. The coarse raw thresholds agreed to 0.0004 mV or better, except at tt sample 1 and
ss_cold sample 1, where they differed by one ramp step (0.5 mV).

## Calibration logic

rtl/slicer_cal.sv is synthesisable SystemVerilog. It has two clock gates, the kit's
sky130_fd_sc_hd__dlclkp_1 in the flow and a latch with an AND gate in simulation. The
search gate runs while done is low and no wait is pending, and the wake gate runs only
during the wait after a power-down, so once done is high, or while pd is high, clk_cal
reaches nothing but the two gates' clock pins. The figures below are from the same
sign-off run as the Electrical characteristics.

| Check | Figure | Limit |
|---|---|---|
| Failed checks of the logic bench | 0 | 0 |
| Failed checks of its threshold adjust, power-down and wake-up cases | 0 | 0 |
| Unknown outputs in the reset test | 0 | 0 |
| Failed cases of the routed netlist with pd swept around the done edge | 0 of 401 | 0 |
| Worst setup slack, ss 100 C 1.60 V, 5% derate, ns | 0.330 | at least 0 |
| Worst hold slack, ff -40 C 1.95 V, 5% derate, ns | 0.119 | at least 0 |
| Routing and DRC violations | 0 | 0 |
| Power after done, clk_cal at 100 MHz, q slicing data, tt, uW | 15.3 | at most 20 |
| Power in power-down, clk_cal at 100 MHz, tt, uW | 10.7 | at most 20 |

The worst setup path is the combinational one from thr to trim, 4.57 ns against its
5 ns bound. The power is read by OpenSTA on the routed netlist with its parasitics and
the tt Liberty, with the activity of a gate-level run of each mode alone, and includes
the nets driven by the input ports. In power-down it is the two gates' clock pins and
the clk_cal net between them. With clk_cal stopped in power-down the logic draws only
its leakage.

The logic bench (model/slicer_cal_tb.sv) runs 897 calibrations around the model, 49 of
them on scripted decisions and 323 in the threshold adjust and power-down cases. It
covers offsets over the whole trim range on both sides and at the carries with noise,
resets in mid-search and after done with clk_cal running or stopped, and the decision
delay from 0.2 to 4.9 ns. It checks the final code against the ideal, done within 64
clocks, the order of cal, clock select and done, and every step's keep or clear against
a reference search fed the same decisions, with directed steps of exactly three and
exactly four ones in seven. Delays from 5 to 10 ns reach the logic a clock late, which
it does not claim to serve. The bench runs them too and prints their 16 failed checks
(all in the directed steps) as information.

The mode cases check trim against a reference clamp for every calibrated code from 0
to 63 and every thr from -32 to 31, and run every order of pd, rst_n and done around the
wait: rst_n held low across the fall of pd and released before, inside and after the
wait, a reset pulse inside the wait, pd pulses of 1 ns and 5 ns on both clock phases in
mid-search, pd with clk_cal stopped low and high before and after done, a second pd
inside the wait, and the rise of pd swept over 1 ns either side of the edge that raises
done in 50 ps steps (48 of those cases searched again and 50 kept the code). In every
case the bench checks that cal is low while pd is high, that neither gated clock runs
after done or in power-down, that cal never rises less than 200 clocks after the last
fall of pd, and that done is only ever high with the code of a search that the reference
ran on the decisions it got. The model's trim fades while pd is high and returns with a
300 ns time constant after it falls, and a second copy of the logic with no wait must
end more than one code off, which shows that the wait is needed.

The reset test (model/slicer_cal_reset_tb.sv) powers up by the rule, pd high with
clk_cal running, held low and held high, and with rst_n released in power-down or held
across the fall of pd, and watches code, trim, cal and done through every reset and
power-down scenario, the pd pulses and a reset inside the wait among them. Its three
power-ups with pd low are printed apart as information. Their outputs look known only
because Icarus takes a gated clock's change to or from x as an edge.

The gate-level run compiles the flow's routed netlist with the kit's functional cell
models in Icarus, with a comparator on trim as q. It finds the edge that raises done in
a run without pd, and then sweeps the rise of pd in 50 ps steps over 10 ns either side
of it, each pd long enough to be a power-down. Every case must end with done high and
the search's code, or with done low and a new search after the wait that ends with
that code, and done must never be high with another code. The cell models have no
timing checks and no metastability, so this run shows the order of events in the
routed netlist and its glitches, not the resolution of the clock gates' latches, which
take pd asynchronously (see Limits of the figures).

The stock OpenROAD flow (flow/run.sh) places and routes the logic on sky130_fd_sc_hd in
an 80 by 80 um die. The constraints take q 1.0 ns (maximum) and 0.3 ns (minimum) after
the falling edge of clk_cal into the rising-edge registers, time the release of rst_n
against a 2 ns input delay, make every path from pd false (it is asynchronous in both
directions and its release passes two flip-flops), give trim a whole period from the
clock, since the first decision after each code change is dropped, and bound the
combinational path from thr to trim by 5 ns. CTS takes the two gated nets as its roots,
so no buffer sits ahead of the gates. The slack is read on the routed design with the
flow's parasitics, one Liberty corner at a time.

In the same run the planted faults were caught: bit 5 of the trim DAC drawn with 24
units took trim_range to 20.6 mV at ss_cold, a majority of three in seven gave the
logic bench 122 failed checks, the threshold adjust added without its clamp gave
66 failed mode checks, and the wait cleared by a low rst_n gave 178.

## Plots

The plots are drawn by doc/plots/datasheet_plots.py from the out folder of the run
above (`make datasheet-plots RUN=...`).

The preamp's response at the four corners, from the preamp_ac bench:

![preamp response](plots/preamp_response.png)

The trim's threshold against code at the codes of the trim bench (the ends, the carries and every code from 24 to 40), without mismatch:

![trim threshold](plots/trim_threshold.png)

One calibration, tt sample 1 of the calibrate bench, with the code read before each
rising edge of clk_cal:

![calibration code](plots/calibration_code.png)

Clock to q against input overdrive, from the model bench's block run of sample 1 at
each corner (the worse of q rising and falling):

![delay against overdrive](plots/delay_overdrive.png)

Raw and residual offsets of the six mismatch samples at each corner, from the
calibrate bench:

![offsets](plots/residual_offsets.png)

The drawn cells, from `make layout-png`:

| preamp | StrongARM | SR latch |
|---|---|---|
| ![preamp layout](plots/layout_preamp.png) | ![StrongARM layout](plots/layout_strongarm.png) | ![SR latch layout](plots/layout_srlatch.png) |

## Limits of the figures

The noise is an estimate from .noise at the operating point with the StrongARM in
reset, since ngspice has no periodic noise analysis and its devices are silent in a
transient. The model adds it to every decision as white noise of that rms value.

The model does not carry the small threshold change between the calibration and the
data paths (clock select and input switches) beyond the half shift, which the block
run reads with DC only. The transistors' residual offsets in the table include it.

The power-down currents are read with ibias off, as the receiver's bias generator powers
down with the slicer. The ibias pin's switch holds the pin at vss, so a bias source left
on in power-down flows into it, 20 uA more from that source's supply.

The logic draws no current in the whole-slicer runs, where it runs in Icarus. Its power
in each mode comes from the flow's gate-level run and OpenSTA (Calibration logic), and
adds to the analog figures: after done, 15.3 uW to the 1.038 mW of the supply power
row at tt, and in power-down with clk_cal running, 10.7 uW to about 1.3 uW of the
analog supply (0.72 uA at 1.8 V). Stopping clk_cal in power-down removes most of the
logic's share.

pd reaches the enables of both clock gates without a synchroniser, so that it stops the
search before the next edge. A pd that changes inside the aperture of a gate's latch, a
window of the order of tens of picoseconds around a rising edge of clk_cal, can leave
the latch undecided. The gated clock then rises late, and only a resolution near the end
of the 5 ns high phase would give a pulse too short for the flip-flops behind it. This
is an estimate, not a characterisation: with one pd a second, a 50 ps window in a 10 ns
period catches about one power-down in 200, and for a latch time constant of the order
of 50 ps the 5 ns are about a hundred time constants, so such a pulse is not expected in
the life of a part. The gate-level sweep covers the orders of whole edges only, since
the functional cell models have no metastability.

The wait holds its count while clk_cal is stopped, so after a power-down in which the
clock stops, the search waits 200 edges counted from when the clock runs again.
