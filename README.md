# saccade-slicer

A self-calibrating data slicer for the receiver of a 400 Mb/s optical link, on
SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). A preamplifier with a regenerative
PMOS load gives about 17 dB ahead of a PMOS-input StrongARM and a NAND SR latch.
At start-up the inputs are shorted to the common mode, the slicer runs on the
100 MHz calibration clock, and a successive-approximation search in SystemVerilog
sets a 6-bit current trim at the preamplifier outputs until the decisions split
evenly. The code is then frozen and the slicer returns to the data clock. Its main
figure is the residual input offset after calibration, at most 1.5 mV.

```
 inp ──┬─[series TG]──┐                 ┌────────── trim DAC (6 bit + half cells) ◄── code, cal
 inn ──┼─[series TG]──┤                 │
 vcm ──┴─[shunt TG]───┴──► preamp ──────┴──► StrongARM ──► SR latch ──► q, qb
                       (regenerative load)       ▲
 ibias ──► bias (vbn, vcas)            clk_data ──┤
                                       clk_cal ───┴─ clock select ◄── cal
 clk_cal, rst_n, q ──► calibration logic (SystemVerilog) ──► code[5:0], cal, done
```

## Results

Every figure below is from one run of `signoff run signoff/slicer.toml` on
2026-12-25, on the schematic with estimated wire loads: no block is drawn yet, so
no figure is from an extracted layout. Where a row has mismatch samples the figure
is the worst over them (six samples for the offsets and calibration clocks, two
for the supply shift, ten for stability and hysteresis). The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C) and ff_hot (ff, 1.98 V, 85 C). The
verdict of that run was SIGNOFF OPEN: 12 of 18 items passed, and the six that
failed are the rows of the model, the logic bench and the logic's flow, which are
not built yet and stand in signoff/pending.

In CI (`.ci/run` on a clean clone with an empty HOME, on a machine of 8 cores,
2026-12-25) the test command `make check` took 1392 s of wall time, as .ci/run
prints it, after the installs. The sign-off run of the benches took 1388 s of it
and ended SIGNOFF OPEN with the same 12 of 18 items passed and the same worst
figures.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Errors, PRBS7 at 400 Mb/s after calibration | 0 | 0 | 0 | 0 |
| Residual offset after calibration, mV | at most 1.5 | 0.500 | 0.450 | 0.600 |
| Raw offset before calibration, mV | at most 25 | 5.00 | 5.50 | 4.50 |
| Calibration clocks | at most 64 | 50 | 50 | 50 |
| Clock to q, ns | at most 1.0 | 0.540 | 0.731 | 0.442 |
| Threshold shift with supply ripple, mV | at most 2.0 | 0.663 | 0.342 | 0.966 |
| Supply power, mW | at most 1.2 | 0.842 | | |
| Errors with the fast clock | 0 | 0 | 0 | 0 |
| Preamplifier gain, dB | at least 14 | 17.48 | 17.42 | 16.56 |
| Preamplifier bandwidth, MHz | at least 400 | 521 | 508 | 561 |
| Regeneration ratio of the load | at most 0.9 | 0.591 | 0.605 | 0.539 |
| Hysteresis, mV | at most 0.5 | 0 | 0 | 0 |
| Trim range, mV | at least 25 | 30.4 | 27.2 | 33.8 |
| Input-referred noise, uV rms (estimate from .noise, no limit) | | 213 | 191 | 248 |

The offsets are read with a threshold search of 0.05 mV resolution, so they come
in steps of 0.05 mV. The yield of the model is not measured yet. The crossings of
process, supply, temperature and passives that the locked corners do not pair are in
[Crossings of the specification's ranges](doc/crossings.md) (`make crossings`), the
review's cases in the [Design review](doc/design_review.rst), and the sweep of the
ripple edge behind the supply row in
[Ripple sweep of the supply bench](doc/ripple-sweep.md).

## Not built yet

The real-number model and its yield run, the logic's self-checking bench and Icarus
reset test, the OpenROAD flow of the logic, the layout of the preamp, StrongARM and
latch (so no figure is from an extracted layout), the planted faults and the
datasheet. The rows and cells that these leave open stand in signoff/pending.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| inp, inn | input | Differential data, common mode 1.0 V, from 50 ohm |
| vcm | input | 1.0 V common-mode reference |
| ibias | input | 20 uA bias current sunk by the slicer |
| clk_data | input | 400 MHz data clock. The slicer samples on its falling edge |
| clk_cal | input | 100 MHz calibration clock. The slicer samples on its falling edge, and the logic takes q on its rising edge |
| rst_n | input | Calibration reset, low active and asynchronous. Its release starts the calibration |
| q, qb | output | Latched decision, valid about 0.6 ns (tt) after the sampling edge and held until the next one. q is high when inp is above inn |
| done | output | High once the trim code is frozen |
| code[5:0] | output | Frozen trim code, for test |

## Using it

The main job calibrates the slicer and slices PRBS7 at the typical corner on
transistors with the logic beside them, and prints the figures:

    make demo

The tests build everything from source (schematic netlists with xschem, the logic
with Icarus), run the Python tests of the measurement code, run `signoff run` on
every configuration in signoff/ and print the open items:

    make check

Two longer runs are make targets outside CI, with their results recorded in doc/:
`make ripple-sweep CORNER=tt` sweeps the supply ripple's edge over a clock period,
and `make crossings` runs each block's shortest bench at the crossing corners.

`.ci/run` installs what the project uses and then runs `make check`. CI's wall
time is given with the results above.

## Sign-off

The project needs `signoff`, the sign-off command of this machine kind, which
runs the benches at the corners of the locked limits (signoff/slicer.limits.toml,
an equal copy of the locked file) and judges every row. Its last line is the
verdict, and only SIGNOFF PASS is signed off. While rows and parts stand in
signoff/pending the verdict is SIGNOFF OPEN, and the slicer is not signed off.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols, typed out by xschem/schgen.py from the device lists in xschem/src |
| spice/ | slicer.spice, the hand-written analog top |
| rtl/ | Calibration logic |
| benches/ | ngspice decks and their Python post scripts |
| meas/ | Measurement code: waveform reader, threshold finder, delay, deck parameters |
| signoff/ | Sign-off configuration, the locked limits copy and the pending list |
| crossings/ | The sign-off configuration with the crossing corners added, for `make crossings` |
| tests/ | Python tests, and make_cases.py, which writes their waveform cases at test time |
| doc/ | Design review, design notes and attempts |
