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

From `make crossings JOBS=4` on 2026-12-25, on the schematic with estimated wire
loads, nominal devices (no mismatch). The benches are inswitch, preamp_ac, preamp_dc,
trim and decision. The decision bench drives the StrongARM at the preamplifier's
output common mode of the same corner, set by the corner's icm parameter.

| Figure | Limit | ss_hot | ff_cold | ff_hot_low_vdd | ss_cold_low_rc | ff_hot_high_rc | sf | fs |
|---|---|---|---|---|---|---|---|---|
| Gain, dB | at least 14 | 17.04 | 17.85 | 16.38 | 17.42 | 16.55 | 17.13 | 17.45 |
| Bandwidth, MHz | at least 400 | 459 | 589 | 544 | 509 | 561 | 476 | 528 |
| Input pole, GHz |  | 2.83 | 6.05 | 3.72 | 2.81 | 5.45 | 3.60 | 3.97 |
| Regeneration ratio | at most 0.9 | 0.579 | 0.579 | 0.529 | 0.592 | 0.534 | 0.590 | 0.555 |
| Output CM, V |  | 0.930 | 1.349 | 1.097 | 0.816 | 1.456 | 1.019 | 1.243 |
| Hysteresis, mV | at most 0.5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Trim range, mV | at least 25 | 34.05 | 27.43 | 32.99 | 27.15 | 33.89 | 30.61 | 30.28 |
| Largest trim step, mV |  | 1.100 | 0.882 | 1.060 | 0.878 | 1.090 | 0.984 | 0.980 |
| Switch on-resistance, ohm |  | 442 | 188 | 333 | 440 | 217 | 344 | 310 |
| Decision path, ns | (1.0 for the whole path) | 0.751 | 0.456 | 0.566 | 0.781 | 0.468 | 0.591 | 0.556 |

Every block works at every crossing, and every figure that has a limit meets it. The
lowest gain is at ff_hot_low_vdd, 16.38 dB, where the pair's gm/Id falls with heat
and the low supply. The lowest bandwidth is at ss_hot, 459 MHz. The largest trim step
is at ss_hot, 1.100 mV, and the smallest trim range is at ss_cold_low_rc, 27.15 mV.
The trim figures with high and with low passives differ by less than 0.1 mV, since the
only resistors (the bias filter and the cascode lift) carry no signal. The decision
path is slowest at ss_cold_low_rc, 0.781 ns, the same as at ss_cold: it has no
resistor in it.

## Whole slicer

The same day, at the two crossings with the slowest decision path, from
`signoff sim crossings/slicer.toml slice --corner ss_cold_low_rc,sf --samples 0`
(schematic, nominal devices):

| Corner | Errors at 400 Mb/s | Errors at 500 MHz | Clock to q, ns | Power, mW |
|---|---|---|---|---|
| ss_cold_low_rc | 0 of 137 | 0 of 137 | 0.731 | 0.735 |
| sf | 0 of 137 | 0 of 137 | 0.560 | 0.834 |

Calibration at ff_hot_low_vdd, the crossing of lowest preamplifier gain, from
`signoff sim crossings/slicer.toml calibrate --corner ff_hot_low_vdd --samples 6`
(schematic, six mismatch samples), gave a worst residual offset of 0.4996 mV, a worst
raw offset of 4.496 mV and 50 calibration clocks in every sample.

Calibration at the crossings where process and temperature add was run on six
mismatch samples with signoff sim on the sign-off configuration, at the corners
ss_cold and ff_hot with the temperature set by --at (so with their own supply and
passives, which are those of ss_hot and ff_cold above). The worst residual offset was
0.4996 mV at ss 1.62 V 85 C and 0.4004 mV at ff 1.98 V -20 C, with 50 calibration
clocks in every sample (case C1 of the design review).

Not run at the crossings: calibrate at ss_cold_low_rc, ff_hot_high_rc, sf and fs,
supply at any crossing, and mismatch samples of any bench other than calibrate.
