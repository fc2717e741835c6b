# Self-calibrating data slicer

The slicer decides the sign of a small differential signal for the receiver of a
400 Mb/s optical link, on SKY130 at 1.8 V. A preamplifier with a regenerative PMOS
load gives about 17 dB ahead of a PMOS-input StrongARM and a NAND SR latch. At
start-up the inputs are shorted to the common mode, the slicer runs on the 100 MHz
calibration clock, and a successive-approximation search sets a 6-bit current trim at
the preamplifier outputs until the decisions split evenly. The code is then frozen,
the slicer returns to the data clock, and the input offset left over is at most
1.5 mV.

```
 inp ──┬─[series TG]──┐                 ┌────────── trim DAC (6 bit + half cells) ◄── code, cal
 inn ──┼─[series TG]──┤                 │
 vcm ──┴─[shunt TG]───┴──► preamp ──────┴──► StrongARM ──► SR latch ──► q, qb
                       (regenerative load)       ▲
 ibias ──► bias (vbn, vcas)            clk_data ──┤
                                       clk_cal ───┴─ clock select ◄── cal
 clk_cal, rst_n, q ──► calibration logic (SystemVerilog) ──► code[5:0], cal, done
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
| rst_n | input | Calibration reset, low active and asynchronous. Its release starts the calibration |
| q, qb | output | Latched decision, held from one sampling edge to the next. q is high when inp is above inn |
| done | output | High once the trim code is frozen |
| code[5:0] | output | Trim code, for test |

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

So done rises 50 clocks (500 ns) after the release, against the specification's 64.
Once done is high, the logic stops its own clock. The half-unit cells then sit one on
each side, which moves the threshold by half a trim step, so the final threshold lands
within about half a step of zero rather than anywhere inside a step. A new reset,
during the search or after done, with clk_cal running or stopped, starts the
calibration again from code 32.

## Electrical characteristics

Every figure below is from one run of `signoff run signoff/slicer.toml`, made by
`.ci/run` on a clean clone on 2026-12-25, which ended SIGNOFF PASS. The preamp,
StrongARM and SR latch were simulated from their extracted layouts (capacitance only)
and the bias, input switches, trim DAC and clock select from their schematics, with
estimated wire loads between the blocks. Where a row has mismatch samples, the figure
is the worst of them. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C,
high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit | From |
|---|---|---|---|---|---|---|
| Residual input offset, mV | after calibration, 6 samples | 0.500 | 0.350 | 0.450 | at most 1.5 | extracted core |
| Raw input offset, mV | code 32, before calibration, 6 samples | 7.50 | 8.00 | 7.50 | reported against the trim reach | extracted core |
| Calibration time, clocks | reset release to done, 6 samples | 50 | 50 | 50 | at most 64 | extracted core |
| Wrong decisions | PRBS7 at 400 Mb/s, 5 mV beyond the calibrated threshold | 0 | 0 | 0 | 0 | extracted core |
| Wrong decisions | the same with a 500 MHz data clock | 0 | 0 | 0 | 0 (stretch) | extracted core |
| Clock to q, ns | 50% to 50%, 5 mV beyond the threshold, 400 MHz, worse edge | 0.602 | 0.834 | 0.492 | at most 1.0 | extracted core |
| Threshold shift under supply ripple, mV | 50 mVpp 100 MHz square through 2 ohm, worst phase, 2 samples | 0.363 | 0.406 | 0.536 | at most 2.0 | extracted core |
| Supply power, mW | 400 MHz, calibration finished | 1.038 | | | at most 1.2 | extracted core |
| Preamp gain, dB | low frequency, real source and loads | 17.43 | 17.33 | 16.61 | at least 14 | extracted core |
| Preamp bandwidth, MHz | -3 dB | 476 | 468 | 508 | at least 400 | extracted core |
| Loop gain of the regenerative load | 10 samples | 0.582 | 0.593 | 0.534 | at most 0.9 | extracted core |
| Preamp hysteresis, mV | up and down DC sweeps, 10 samples | 0 | 0 | 0 | at most 0.5 | extracted core |
| Trim reach, mV | input-referred, the smaller side | 29.6 | 26.6 | 32.8 | at least 25 | extracted core |
| Input-referred noise, uV rms | estimate from .noise, StrongARM in reset | 190 | 172 | 219 | none | extracted core |
| Model against transistors, codes | calibrated code, 2 samples | 0 | 0 | 0 | at most 1 | model and extracted core |
| Model yield, % | 500 draws a sample, within 1.5 mV, 2 samples | 100 | 100 | 100 | at least 99 (stretch) | model |

The offsets are read with a threshold search of 0.05 mV resolution. Clock to q at
ss_cold splits into 0.195 ns of clock select, 0.454 ns of StrongARM and 0.190 ns of
latch, as the slice bench printed it in the same run.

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
whole slicer with its own block runs:

| Parameter | tt 1 | tt 2 | ss_cold 1 | ss_cold 2 | ff_hot 1 | ff_hot 2 |
|---|---|---|---|---|---|---|
| Offset at code 32, mV | 1.703 | -4.553 | 2.128 | -5.734 | 0.878 | -3.872 |
| Preamp gain | 7.51 | 7.26 | 7.46 | 7.12 | 6.77 | 6.65 |
| Weight of bit 0, mV | 0.932 | 0.934 | 0.836 | 0.837 | 1.034 | 1.035 |
| Weight of bit 5, mV | 29.90 | 29.97 | 26.82 | 26.88 | 33.11 | 33.18 |
| Half shift with cal high, mV | -0.445 | -0.448 | -0.404 | -0.406 | -0.486 | -0.489 |
| Clock to q at 5 mV, ns | 0.601 | 0.614 | 0.824 | 0.853 | 0.503 | 0.502 |
| Input-referred noise, uV rms | 189 | 192 | 171 | 175 | 219 | 221 |
| Unit current spread, % | 0.37 | 0.40 | 0.42 | 0.45 | 0.33 | 0.35 |
| Code of the transistors | 30 | 37 | 29 | 39 | 31 | 36 |
| Code of the model | 30 | 37 | 29 | 39 | 31 | 36 |
| Worst residual of 500 draws, mV | 0.626 | 0.721 | 0.646 | 0.568 | 0.662 | 0.766 |

Bits 1 to 5 weigh 2, 4, 8, 16 and 32 times bit 0 to within 0.8% in every sample. The model
calibrates without noise when its code is compared, since the transistor run is a
noiseless transient too. For the yield, each of the 500 draws takes an offset spread
evenly at random over plus and minus 25 mV, gives each bit the mean unit weight times
its number of units with the unit spread of the block run divided by the square root
of that number, and adds the noise to every decision. Every draw of every sample
calibrated within 1.5 mV, the worst at 0.766 mV. The bias diode voltages of the block
deck and the whole slicer agreed to 0.02 uV or better. The coarse raw thresholds agreed
to 0.0004 mV at tt and ff_hot and differed by one ramp step (0.5 mV) at ss_cold.

## Calibration logic

rtl/slicer_cal.sv is synthesisable SystemVerilog. Its clock gate is the kit's
sky130_fd_sc_hd__dlclkp_1 in the flow and a latch with an AND gate in simulation.

| Check | Figure | Limit |
|---|---|---|
| Failed checks of the logic bench | 0 | 0 |
| Unknown outputs in the reset test | 0 | 0 |
| Worst setup slack, ss 100 C 1.60 V, 5% derate, ns | 1.684 | at least 0 |
| Worst hold slack, ff -40 C 1.95 V, 5% derate, ns | 0.200 | at least 0 |
| Routing and DRC violations | 0 | 0 |

The logic bench (model/slicer_cal_tb.sv) ran 574 calibrations around the model, 49 of
them on scripted decisions. It covers offsets over the whole trim range on both sides
and at the carries with noise, resets in mid-search and after done with clk_cal running
or stopped, and the decision delay from 0.2 to 4.9 ns. It checks the final code against
the ideal, done within 64 clocks, the order of cal, clock select and done, and every
step's keep or clear against a reference search fed the same decisions, with directed
steps of exactly three and exactly four ones in seven. Delays from 5 to 10 ns reach
the logic a clock late, which it does not claim to serve. The bench runs them too and
prints their 16 failed checks (all in the directed steps) as information. The reset
test (model/slicer_cal_reset_tb.sv) watches code, cal and done from every assertion of
reset, after power-up with clk_cal running, held low and held high.

The stock OpenROAD flow (flow/run.sh) places and routes the logic on
sky130_fd_sc_hd in an 80 by 80 um die: 21 flip-flops, the kit's clock gate and 131
cells in all with taps, 1157 um2 of cells. The constraints take q 1.0 ns (maximum) and
0.3 ns (minimum) after the falling edge of clk_cal into the rising-edge registers, and
time the release of rst_n against a 2 ns input delay. The slack is read on the routed
design with the flow's parasitics, one Liberty corner at a time.

In the same run, the planted faults were caught: bit 5 of the trim DAC drawn with 24
units took trim_range to 20.6 mV at ss_cold, and a majority of three in seven gave the
logic bench 52 failed checks, all in the step-by-step comparison and the directed
steps.

## Plots

The plots are drawn by doc/plots/datasheet_plots.py from the out folder of the run
above (`make datasheet-plots RUN=...`).

The preamp's response at the three corners, from the preamp_ac bench:

![preamp response](plots/preamp_response.png)

The trim's threshold against code at the codes of the trim bench, without mismatch:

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

The gated clock inside the logic is unknown in Icarus after a power-up with clk_cal
held high, until clk_cal first falls, because the clock gate's latch has no reset.
The flip-flops are held in reset meanwhile, and the outputs are known from the
assertion of reset on. The reset test prints those samples apart from unknown_outputs.
