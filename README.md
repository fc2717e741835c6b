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

RESULTS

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
| tests/ | Python tests and their cases |
| doc/ | Design review, design notes and attempts |
