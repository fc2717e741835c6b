# Crossings of the specification's ranges

The locked corners pair slow transistors with the low supply, cold and high passives
(ss_cold), slow ones with the low supply, heat and high passives (ss_hot), and fast
ones with the high supply, heat and low passives (ff_hot). The specification's ranges
allow other crossings, where effects add instead of cancel. `make crossings` runs
each block's shortest bench once at ss_hot and at each of the crossings below, with
signoff sim on crossings/slicer.toml (the sign-off configuration with these corners
added), without mismatch and outside CI.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hot (locked) | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -20 C | low |
| ff_hot_low_vdd | ff | 1.62 V | 85 C | low |
| ss_cold_low_rc | ss | 1.62 V | -20 C | low |
| ff_hot_high_rc | ff | 1.98 V | 85 C | high |
| sf | sf | 1.8 V | 27 C | typical |
| fs | fs | 1.8 V | 27 C | typical |

## Block benches

From `make crossings JOBS=2` on 2026-12-25, with the preamp, StrongARM and SR latch
extracted from their layouts and the other blocks on the schematic with estimated wire
loads, nominal devices (no mismatch). The preamp's load is the present one, with
cross-coupled and diode loads of 4 and 6 fingers of 1.75 um a side (k = 2/3). The
benches are inswitch, preamp_ac, preamp_dc, trim and decision. The decision bench
drives the StrongARM at the preamplifier's output common mode of the same corner: at
the crossings it is set by the corner's icm parameter, read off a preamp_ac run at
these corners, and at ss_hot the bench takes its own value for the low supply and
heat (0.87 V).

| Figure | Limit | ss_hot | ff_cold | ff_hot_low_vdd | ss_cold_low_rc | ff_hot_high_rc | sf | fs |
|---|---|---|---|---|---|---|---|---|
| Gain, dB | at least 14 | 16.00 | 16.95 | 15.65 | 16.37 | 15.87 | 16.16 | 16.57 |
| Bandwidth, MHz | at least 400 | 466 | 617 | 551 | 546 | 570 | 531 | 551 |
| Input pole, GHz |  | 2.68 | 5.73 | 3.52 | 2.64 | 5.16 | 3.39 | 3.76 |
| Regeneration ratio | at most 0.9 | 0.537 | 0.538 | 0.493 | 0.549 | 0.500 | 0.547 | 0.516 |
| Output CM, V |  | 0.874 | 1.305 | 1.045 | 0.769 | 1.403 | 0.962 | 1.199 |
| Hysteresis, mV | at most 0.5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Trim range, mV | at least 25 | 33.63 | 26.35 | 32.10 | 26.58 | 32.86 | 29.59 | 29.81 |
| Largest trim step, mV |  | 1.081 | 0.847 | 1.031 | 0.857 | 1.057 | 0.951 | 0.963 |
| Switch on-resistance, ohm |  | 442 | 188 | 333 | 440 | 217 | 344 | 310 |
| StrongARM, ns | (0.55 for the drawn cell's row) | 0.459 | 0.294 | 0.325 | 0.490 | 0.291 | 0.371 | 0.349 |
| Latch, ns | (0.22 for the drawn cell's row) | 0.206 | 0.106 | 0.162 | 0.202 | 0.118 | 0.143 | 0.145 |
| Decision path, ns | (1.0 for the whole path) | 0.828 | 0.498 | 0.616 | 0.864 | 0.510 | 0.641 | 0.614 |

Every block works at every crossing, and every figure that has a limit meets it. The
lowest bandwidth is at ss_hot, 466 MHz, where heat lowers the loads' gm and the slow
process the pair's. The lowest gain is at ff_hot_low_vdd, 15.65 dB, where the pair's
gm/Id falls with heat and the low supply. The smallest trim range is at ff_cold,
26.35 mV, where the pair's gm is largest, and the largest trim step is at ss_hot,
1.081 mV. The trim figures with high and with low passives differ by less than
0.1 mV, since the only resistors (the bias filter and the cascode lift) carry no
signal. The decision path is slowest at ss_cold_low_rc, 0.864 ns, the same as at
ss_cold, since it has no resistor in it.

The load went from k = 5/7 (5 and 7 fingers of 1.5 um) to k = 2/3 to buy bandwidth at
ss_hot, which had 407 MHz with the earlier load. The gain fell by 0.7 to 1.0 dB at
every corner and the regeneration ratio by about 0.04. The trim range and step moved
by at most 0.01 mV, because the trim current is referred to the input through the
pair's gm alone, whatever the load. What the lower gain does raise is the share of
the StrongARM's own offset and noise at the input, by about 10%.

## Mismatch at ss_hot

From `signoff sim signoff/slicer.toml preamp_ac --corner ss_hot --samples 20 -j 2` on
2026-12-25 (preamp extracted, 20 mismatch draws):

| Figure | Nominal | Worst draw | Spread of the draws | Sigma |
|---|---|---|---|---|
| Bandwidth, MHz | 465.8 | 454.4 | 454.4 to 476.4 | 5.6 |
| Gain, dB | 16.00 | 15.76 | 15.76 to 16.20 | 0.10 |
| Regeneration ratio | 0.537 | 0.545 | 0.526 to 0.545 | 0.004 |

The same command on a copy of the project with the earlier load gave 392.4 to
418.5 MHz on the same draws. A drawn trim DAC is expected to add about 10 fF to each
output. With the testbench's wire estimate on the outputs raised from 5 to 15 fF in
another copy, the same command gave 422 MHz nominal and 411.2 MHz on the worst draw.

## Whole slicer

These runs were made on 2026-12-25 with the earlier load (k = 5/7) and were not
repeated with the present one. At the two crossings with the slowest decision path,
`signoff sim crossings/slicer.toml slice --corner ss_cold_low_rc,sf --samples 0`
(drawn core extracted, nominal devices) gave:

| Corner | Errors at 400 Mb/s | Errors at 500 MHz | Clock to q, ns | Power, mW |
|---|---|---|---|---|
| ss_cold_low_rc | 0 of 137 | 0 of 137 | 0.834 | 0.908 |
| sf | 0 of 137 | 0 of 137 | 0.624 | 1.037 |

Calibration at ff_hot_low_vdd, the crossing of lowest preamplifier gain, from
`signoff sim crossings/slicer.toml calibrate --corner ff_hot_low_vdd --samples 6`
(drawn core extracted, six mismatch samples), gave a worst residual offset of
0.4002 mV, a worst raw offset of 7.497 mV and 50 calibration clocks in every sample.

Calibration at the crossings where process and temperature add was run before the
core was drawn, on the schematic with estimated wire loads and the first 300 uA tail,
on six mismatch samples with signoff sim on the sign-off configuration, at the corners
ss_cold and ff_hot with the temperature set by --at (so with their own supply and
passives, which are those of ss_hot and ff_cold above). The worst residual offset was
0.4996 mV at ss 1.62 V 85 C and 0.4004 mV at ff 1.98 V -20 C, with 50 calibration
clocks in every sample (case C1 of the design review).

Not run at the crossings: slice and calibrate with the present load, calibrate at
ss_cold_low_rc, ff_hot_high_rc, sf and fs, calibrate at ss_hot and ff_cold on the
extracted core, supply at any crossing, and mismatch samples of any bench other than
calibrate and the preamp_ac run at ss_hot above.
