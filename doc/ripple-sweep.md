# Ripple sweep of the supply bench

The supply_ripple row of the specification puts a 50 mVpp, 100 MHz square ripple on
VDD, fed through 2 ohm, and takes the threshold at the worst sampling phase. The
supply bench times the ripple edges ripple_lead ahead of a sampling (falling) edge of
the data clock, and its post script reads the threshold at each of the four sampling
phases of a ripple period. One lead therefore covers four alignments 2.5 ns apart, and
a sweep of the lead over one clock period covers every alignment.

Runs: `make ripple-sweep CORNER=tt`, `CORNER=ss_cold` and `CORNER=ff_hot` on the
schematic with estimated wire loads, nominal devices (no mismatch sample), on
2026-12-25. Each runs the lead from 0 to 2.25 ns, 0.25 ns apart, and then 50 ps apart
on both sides of the sampling edge. Threshold shift at the worst phase, in mV:

| Lead (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.00 | 0.714 | 0.445 | 0.838 |
| 0.05 | 0.629 | 0.453 | 0.752 |
| 0.10 | 0.619 | 0.451 | 0.742 |
| 0.15 | 0.510 | 0.347 | 0.636 |
| 0.20 | 0.507 | 0.345 | 0.634 |
| 0.25 | 0.438 | 0.345 | 0.535 |
| 0.50 | 0.305 | 0.247 | 0.338 |
| 0.75 | 0.204 | 0.150 | 0.207 |
| 1.00 | 0.202 | 0.153 | 0.205 |
| 1.25 | 0.099 | 0.156 | 0.247 |
| 1.50 | 0.097 | 0.158 | 0.150 |
| 1.75 | 0.094 | 0.061 | 0.152 |
| 2.00 | 0.092 | 0.063 | 0.155 |
| 2.25 | 0.235 | 0.441 | 0.157 |
| 2.30 | 0.436 | 0.541 | 0.217 |
| 2.35 | 0.714 | 0.542 | 0.533 |
| 2.40 | 0.813 | 0.542 | 0.834 |
| 2.45 | 0.812 | 0.543 | 0.934 |

![Threshold shift against ripple lead](plots/ripple_sweep.png)

The plot is drawn by doc/plots/ripple_sweep.py from the printed lines of these runs.

The worst alignment at every corner is an edge that comes 2.45 ns ahead of a sampling
edge, which is 50 ps after the previous one, while the StrongARM is still
regenerating: 0.812 mV at tt (0.813 mV at 2.40 ns, within 1 uV), 0.543 mV at ss_cold
and 0.934 mV at ff_hot, against the limit of 2.0 mV. The first supply bench used a
lead of 0.25 ns, which read 0.438 mV at tt. The bench now uses 2.45 ns, so the
sign-off run takes each corner at the worst lead that these sweeps found. The sweeps
found no lead above half the limit; what they did not cover is the lead between the
points above (50 ps apart near the sampling edge, 0.25 ns elsewhere), mismatch
samples, and the crossings of process, supply and temperature beyond the three
corners.
