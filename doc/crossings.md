# Crossings of the specification's ranges

The locked corners pair slow transistors with the low supply, cold and high passives
(ss_cold) and fast ones with the high supply, hot and low passives (ff_hot). The
specification's ranges allow other crossings, where effects add instead of cancel.
`make crossings` runs each block's shortest bench once at each of them, with
signoff sim on crossings/slicer.toml (the sign-off configuration with these corners
added), without mismatch and outside CI.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -20 C | low |
| ff_hot_low_vdd | ff | 1.62 V | 85 C | low |
| ss_cold_low_rc | ss | 1.62 V | -20 C | low |
| ff_hot_high_rc | ff | 1.98 V | 85 C | high |
| sf | sf | 1.8 V | 27 C | typical |
| fs | fs | 1.8 V | 27 C | typical |

## Block benches

From `make crossings JOBS=3` on 2026-12-25, with the preamp, StrongARM and SR latch
extracted from their layouts and the other blocks on the schematic with estimated wire
loads, nominal devices (no mismatch). The benches are inswitch, preamp_ac, preamp_dc,
trim and decision. The decision bench drives the StrongARM at the preamplifier's
output common mode of the same corner, set by the corner's icm parameter from a
preamp_ac run at these corners.

| Figure | Limit | ss_hot | ff_cold | ff_hot_low_vdd | ss_cold_low_rc | ff_hot_high_rc | sf | fs |
|---|---|---|---|---|---|---|---|---|
| Gain, dB | at least 14 | 16.92 | 17.86 | 16.38 | 17.33 | 16.61 | 17.09 | 17.40 |
| Bandwidth, MHz | at least 400 | 407 | 538 | 494 | 477 | 508 | 464 | 486 |
| Input pole, GHz |  | 2.69 | 5.75 | 3.53 | 2.66 | 5.17 | 3.41 | 3.77 |
| Regeneration ratio | at most 0.9 | 0.576 | 0.577 | 0.528 | 0.589 | 0.535 | 0.587 | 0.552 |
| Output CM, V |  | 0.880 | 1.312 | 1.054 | 0.772 | 1.413 | 0.966 | 1.207 |
| Hysteresis, mV | at most 0.5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Trim range, mV | at least 25 | 33.62 | 26.35 | 32.09 | 26.57 | 32.85 | 29.59 | 29.81 |
| Largest trim step, mV |  | 1.081 | 0.847 | 1.030 | 0.857 | 1.057 | 0.951 | 0.962 |
| Switch on-resistance, ohm |  | 442 | 188 | 333 | 440 | 217 | 344 | 310 |
| StrongARM, ns | (0.55 for the drawn cell's row) | 0.467 | 0.295 | 0.330 | 0.492 | 0.296 | 0.379 | 0.356 |
| Latch, ns | (0.22 for the drawn cell's row) | 0.206 | 0.106 | 0.161 | 0.202 | 0.118 | 0.143 | 0.145 |
| Decision path, ns | (1.0 for the whole path) | 0.857 | 0.511 | 0.637 | 0.889 | 0.525 | 0.665 | 0.635 |

Every block works at every crossing, and every figure that has a limit meets it. The
thinnest margin is the preamp's bandwidth at ss_hot, 407 MHz against 400, where heat
lowers the loads' gm and the slow process the pair's. The lowest gain is at
ff_hot_low_vdd, 16.38 dB, where the pair's gm/Id falls with heat and the low supply.
The smallest trim range is at ff_cold, 26.35 mV, where the pair's gm is largest, and
the largest trim step is at ss_hot, 1.081 mV. The trim figures with high and with low
passives differ by less than 0.1 mV, since the only resistors (the bias filter and the
cascode lift) carry no signal. The decision path is slowest at ss_cold_low_rc,
0.889 ns, the same as at ss_cold, since it has no resistor in it.

## Whole slicer

The same day, at the two crossings with the slowest decision path, from
`signoff sim crossings/slicer.toml slice --corner ss_cold_low_rc,sf --samples 0`
(drawn core extracted, nominal devices):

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

Not run at the crossings: calibrate at ss_cold_low_rc, ff_hot_high_rc, sf and fs,
calibrate at ss 1.62 V 85 C and ff 1.98 V -20 C on the extracted core, supply at any
crossing, and mismatch samples of any bench other than calibrate.
