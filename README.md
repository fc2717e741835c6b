# saccade-slicer

A self-calibrating data slicer for the receiver of a 400 Mb/s optical link, on
SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). A preamplifier with a regenerative
PMOS load gives about 16 dB ahead of a PMOS-input StrongARM and a NAND SR latch.
At start-up the inputs are shorted to the common mode, the slicer runs on the
100 MHz calibration clock, and a successive-approximation search in SystemVerilog
sets a 6-bit current trim at the preamplifier outputs until the decisions split
evenly. The code is then frozen and the slicer returns to the data clock. Its main
figure is the residual input offset after calibration, at most 1.5 mV. A power-down
input keeps the calibration while the slicer draws about a microamp, and a threshold
adjust moves the decision level by whole trim steps once the calibration is done.
After every power-down the logic waits 200 calibration clocks with pd low for the trim
bias to return, whatever rst_n does, and a power-up is a wake-up: pd is held high while
the supply, ibias and clk_cal come up, and rst_n is released only after the wait, since
an earlier release fails the specification's 64 calibration clocks.

```
 inp ──┬─[series TG]──┐                 ┌────────── trim DAC (6 bit + half cells) ◄── code, cal
 inn ──┼─[series TG]──┤                 │
 vcm ──┴─[shunt TG]───┴──► preamp ──────┴──► StrongARM ──► SR latch ──► q, qb
                       (regenerative load)       ▲
 ibias, pd ──► bias (vbn, vcas)        clk_data ──┤
                                       clk_cal ───┴─ clock select ◄── cal, pd
 clk_cal, rst_n, pd, thr, q ──► calibration logic (SystemVerilog) ──► trim[5:0], code[5:0], cal, done
```

## Results

The [datasheet](doc/datasheet.md) gives the slicer's ports, operating conditions,
calibration sequence and electrical characteristics, with plots.

The preamp, the StrongARM and the SR latch are drawn in Magic, and every transistor
figure below is from their extracted layouts (capacitance only), with the bias, input
switches, trim DAC and clock select on their schematics and estimated wire loads
between the blocks. The figures are from the run of `signoff run signoff/slicer.toml`
in `.ci/run` on a clean clone on 2026-12-26, which ended SIGNOFF PASS with all 29
gating rows met (18 of the locked limits and 11 of the project's own for the modes) and
the four stretch rows printed. Where a row has mismatch samples the figure is the
worst over them (six samples for the offsets and calibration clocks, two for the
supply shift and the model, four for the DNL, ten for stability and hysteresis). The
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C), ss_hot (ss,
1.62 V, 85 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Rows of the
specification that name no corner run at all four, the others at the corners shown.
signoff's table labels the transistor rows "met on the schematic", because four of the
seven blocks in each bench have no layout.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | From |
|---|---|---|---|---|---|---|
| Errors, PRBS7 at 400 Mb/s after calibration | 0 | 0 | 0 | 0 | 0 | extracted core |
| Residual offset after calibration, mV | at most 1.5 | 0.500 | 0.250 | | 0.600 | extracted core |
| Raw offset before calibration, mV | at most 25 | 4.50 | 5.00 | | 5.00 | extracted core |
| Calibration clocks, reset released with no wait pending, to done | at most 64 | 50 | 50 | | 50 | extracted core |
| Clock to q, ns | at most 1.0 | 0.587 | 0.810 | 0.791 | 0.479 | extracted core |
| Threshold shift with supply ripple, mV | at most 2.0 | 0.812 | 1.054 | | 0.735 | extracted core |
| Supply power, mW | at most 1.2 | 1.038 | | | | extracted core |
| Errors with the fast clock | 0 | 0 | 0 | 0 | 0 | extracted core |
| Preamplifier gain, dB | at least 14 | 16.51 | 16.36 | 16.00 | 15.88 | extracted core |
| Preamplifier bandwidth, MHz | at least 400 | 544 | 537 | 466 | 570 | extracted core |
| Regeneration ratio of the load | at most 0.9 | 0.548 | 0.560 | | 0.502 | extracted core |
| Hysteresis, mV | at most 0.5 | 0 | 0 | | 0 | extracted core |
| Trim range, mV | at least 25 | 29.6 | 26.6 | 33.6 | 32.8 | extracted core |
| Input-referred noise, uV rms (estimate from .noise, no limit) | | 203 | 183 | 229 | 232 | extracted core |
| Code of the model against the transistors, codes | at most 1 | 0 | 0 | | 0 | model and extracted core |
| Model draws within 1.5 mV, % (500 a sample) | at least 99 | 100 | 100 | | 100 | model |
| Failed checks of the logic bench | 0 | 0 | | | | RTL and model |
| Unknown outputs after reset | 0 | 0 | | | | RTL |
| Setup slack at the slow corner, ns | at least 0 | 0.330 | | | | routed logic |
| Hold slack at the fast corner, ns | at least 0 | 0.119 | | | | routed logic |
| Routing violations | 0 | 0 | | | | routed logic |

The rows of the modes are the project's own, beyond the specification:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | From |
|---|---|---|---|---|---|---|
| Supply current in power-down, ibias off, done high or in reset, uA | at most 5 | 0.72 | 0.68 | 0.82 | 1.19 | extracted core |
| Supply current in power-down entered during the search, ibias off, uA | at most 5 | | 0.25 | | 0.68 | extracted core |
| Time from pd falling to right decisions 2 mV from the threshold, us | at most 1 | 0.706 | 0.684 | 0.769 | 0.724 | extracted core |
| Threshold after wake-up against before, mV | at most 0.2 | 0.061 | 0.035 | 0.053 | 0.060 | extracted core |
| Residual after a calibration that follows a power-down, worst of four orders, mV | at most 1.5 | | 0.292 | | 0.334 | extracted core |
| DNL of the threshold over codes 24 to 40, steps | at most 0.5 | 0.025 | 0.033 | 0.076 | 0.026 | extracted core |
| Errors after thr steps from 0 to -13 while slicing | 0 | 0 | 0 | | 0 | extracted core |
| Failed checks of the logic bench's thr, pd and wait cases | 0 | 0 | | | | RTL and model |
| Failed cases of the routed logic with pd swept around the done edge | 0 | 0 of 401 | | | | routed logic |
| Logic power after done, clk_cal at 100 MHz, uW | at most 20 | 15.3 | | | | routed logic |
| Logic power in power-down, clk_cal at 100 MHz, uW | at most 20 | 10.7 | | | | routed logic |

The offsets are read with a threshold search of 0.05 mV resolution, so they come in
steps of 0.05 mV. Clock to q splits into 0.172 ns of clock select, 0.454 ns of
StrongARM and 0.186 ns of latch at ss_cold. The logic's rows are judged once, at no
transistor corner: the flow times the kit's ss 100 C 1.60 V and ff -40 C 1.95 V
Liberty with a 5% derate, and reads the logic's power with the tt Liberty and the
activity of a gate-level run of each mode. The logic draws no current in the
whole-slicer runs, so its power adds to the analog rows. The power-down rows run with
thr at +16 steps, so that the trim carries a large current that must return after the
power-down, and with ibias off, since the pin's switch sinks a source left on. The four
orders of the residual after a power-down are rst_n released while pd is high, a 1 us
pd pulse in mid-search, rst_n held low across the fall of pd and released 100 ns after
it, and a 5 ns pd pulse in mid-search, each a run of its own. The planted faults
were each caught by their row in the same run: a cross-coupled load as wide as the
diode (preamp bandwidth 164 MHz at ss_hot), bit 5 of the trim drawn with 24 units
(trim range 20.6 mV at ss_cold), a majority of three in seven in the logic (122 failed
checks), the threshold adjust added without its clamp (66 failed mode checks), the wake
wait cleared by a low rst_n (178 failed mode checks), and an untapped well in the
preamp's layout (its LVS).

Each drawn cell also has a configuration of its own (signoff/preamp.toml,
signoff/strongarm.toml, signoff/srlatch.toml), which checks DRC in KLayout's deck and
in Magic's full rules, LVS, and one row on that cell alone with the blocks around it
on their schematics. Each ended SIGNOFF PASS in the same clean-clone run.

| Cell | Area, um2 | Extracted wiring, fF | Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|---|
| preamp | 631.2 | 66.4 | gain, dB | at least 14 | 16.51 | 16.36 | 16.00 | 15.88 |
| strongarm | 141.1 | 35.3 | clock edge to strobe, ns | at most 0.55 | 0.349 | 0.483 | 0.452 | 0.286 |
| srlatch | 51.6 | 11.0 | strobe to the later output, ns | at most 0.22 | 0.141 | 0.201 | 0.202 | 0.115 |

The limits of the StrongARM and latch rows split the specification's 1.0 ns of clock
to q: the clock select takes 0.172 ns at ss_cold, so 0.55 ns for the StrongARM and
0.22 ns for the latch leave 0.058 ns.

| preamp | strongarm | srlatch |
|---|---|---|
| ![preamp layout](doc/plots/layout_preamp.png) | ![StrongARM layout](doc/plots/layout_strongarm.png) | ![SR latch layout](doc/plots/layout_srlatch.png) |

The preamp's input pair is a cross-quad with dummies at the row ends, and its diode
and cross-coupled loads (6 and 4 fingers a side, so k = 2/3) are interleaved in one row
of two-finger units, mirrored about the centre, so that each output sees the same
neighbours. The StrongARM's input pair
is ABBA with dummies. `make layout-png` draws these pictures from the built GDS.

The crossings of process, supply, temperature and passives that the locked corners do
not pair are in [Crossings of the specification's ranges](doc/crossings.md)
(`make crossings`), the review's cases in the [Design review](doc/design_review.rst),
the design failures met on the way in the [Design notes](doc/design-notes.md), and the
sweep of the ripple edge behind the supply row in
[Ripple sweep of the supply bench](doc/ripple-sweep.md), run on the schematic and
again with the drawn core extracted.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| inp, inn | input | Differential data, common mode 1.0 V, from 50 ohm |
| vcm | input | 1.0 V common-mode reference |
| ibias | input | 20 uA bias current sunk by the slicer |
| clk_data | input | 400 MHz data clock. The slicer samples on its falling edge |
| clk_cal | input | 100 MHz calibration clock. The slicer samples on its falling edge, and the logic takes q on its rising edge |
| rst_n | input | Calibration reset, low active and asynchronous. Its release starts the calibration, once any wait after a power-down is over |
| pd | input | Power-down, high active and asynchronous. Bias currents off, StrongARM held in reset, q held, cal low, code and done kept. After it falls the logic waits 200 clk_cal edges, then keeps a finished code or searches again. High at power-up |
| thr[5:0] | input | Decision threshold adjust, two's complement, in trim steps, applied while done is high |
| q, qb | output | Latched decision, valid about 0.6 ns (tt) after the sampling edge and held until the next one. q is high when inp is above inn |
| done | output | High once the trim code is frozen |
| code[5:0] | output | The calibrated code, for test. The trim DAC takes clamp(code + thr, 0, 63) once done is high |

## Using it

The main job calibrates the slicer and slices PRBS7 at the typical corner on
transistors with the logic beside them, and prints the figures:

    make demo

The tests build everything from source (schematic netlists with xschem, the logic
with Icarus), run the Python tests of the measurement code, run `signoff run` on
every configuration in signoff/ and print the open items:

    make check

Three longer runs are make targets outside CI, with their results recorded in doc/:
`make ripple-sweep CORNER=tt` sweeps the supply ripple's edge over a clock period,
`make crossings` runs each block's shortest bench at the crossing corners, and
`make drift` calibrates six mismatch samples at -20, 27 and 85 C and reads the
threshold at every held code at the other temperatures
([Drift of the threshold after calibration](doc/drift.md)). After
the ripple sweeps at the three corners, `python doc/plots/ripple_sweep.py` (with
matplotlib) reads their printed lines in build/sweep/ and redraws
doc/plots/ripple_sweep.png.

The gm and gds of the preamp's devices are read on the schematic only, since an
extracted netlist renumbers its devices:

    signoff sim signoff/slicer.toml preamp_op --corner tt --schematic

The logic's bench and reset test, and its OpenROAD flow, also run alone, and the
model bench at one corner through signoff. The flow's script goes on from the routed
netlist to a gate-level run in Icarus, which sweeps pd around the edge that raises
done, and to the logic's power after done and in power-down:

    make logic
    make flow
    signoff sim signoff/slicer.toml model --corner tt --samples 2

The whole-slicer benches that start from a settled operating point (calibrate, slice,
supply, thrstep and the model bench) run the logic built with a wait of one clock,
after a pd pulse at the logic's own input, since they stand for a slicer whose power-up
wait is over (benches/logic_settled.inc). The mode benches powerdown and pdsearch run
the product's wait of 200 clocks (benches/logic_product.inc).

The datasheet's plots are drawn from the out folder of a whole sign-off run of the
slicer with `make datasheet-plots RUN=build/signoff/slicer` (matplotlib in build/venv).

`.ci/run` installs what the project uses and then runs `make check`. On a clean
clone with an empty HOME, on a machine of 8 cores with nothing else running,
`make check` took 1491 s of wall time on 2026-12-26, as .ci/run printed it after the
installs. The slicer's spec check took 1315 s of it and its faults check 141 s, and
it ended SIGNOFF PASS with all 29 gating rows met (the results above). The three drawn
cells' configurations ended SIGNOFF PASS too. The longest single run was pdsearch's
case with a 1 us pd in mid-search at ff_hot, 404 s, since it holds two waits of 200
clocks. Two clean-clone runs before the power-down rows were moved ahead in
signoff/slicer.toml, where they started last, took 1542 and 1553 s with the same
figures. A later clean-clone run, after a change to the documents alone, took 1821 s
on the same 8 cores with nothing else of the project running (spec check 1647 s,
faults 143 s) and ended SIGNOFF PASS for every configuration. The cause of the longer
time was not found.

## Sign-off

The project needs `signoff`, the sign-off command of this machine kind, which
runs the benches at the corners of the locked limits (signoff/slicer.limits.toml,
an equal copy of the locked file) and judges every row. Its last line is the
verdict, and only SIGNOFF PASS is signed off. While rows and parts stand in
signoff/pending the verdict is SIGNOFF OPEN, and the slicer is not signed off. The
pending list is empty of rows now.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols, drawn in xschem. The trim DAC's is typed out by xschem/schgen.py from its device list in xschem/src, since its arrays are regular |
| layout/ | Magic Tcl scripts of the drawn cells (preamp, StrongARM, SR latch); `make layout` writes build/layout/CELL.gds |
| spice/ | slicer.spice, the hand-written analog top |
| rtl/ | Calibration logic |
| model/ | Real-number model of the slicer, the model bench (model_bench.py with its decks and testbench), and the logic's self-checking bench and reset test |
| flow/ | Stock OpenROAD flow of the logic: configuration, constraints and run script |
| benches/ | ngspice decks, their Python post scripts, and the drift table script |
| meas/ | Measurement code: waveform reader, threshold finder, delay, deck parameters |
| signoff/ | Sign-off configurations of the slicer and of each drawn cell, the locked limits copies and the pending list |
| crossings/ | The sign-off configuration with the crossing corners added, for `make crossings` |
| tests/ | Python tests, cases/ with make_cases.py, which writes their waveform cases there at test time, and faults/ with the planted faults |
| doc/ | Datasheet, design review, design notes, crossings, drift, ripple sweep and plots |
