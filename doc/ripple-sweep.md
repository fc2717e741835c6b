# Ripple sweep of the supply bench

The supply_ripple row of the specification puts a 50 mVpp, 100 MHz square ripple on
VDD, fed through 2 ohm, and takes the threshold at the worst sampling phase. The
supply bench times the ripple edges ripple_lead ahead of a sampling (falling) edge of
the data clock, and its post script reads the threshold at each of the four sampling
phases of a ripple period. One lead therefore covers four alignments 2.5 ns apart, and
a sweep of the lead over one clock period covers every alignment.

Runs: `make ripple-sweep CORNER=tt JOBS=8`, `CORNER=ss_cold` and `CORNER=ff_hot`, on
2026-12-25, with the preamp, StrongARM and SR latch extracted from their layouts and
the other blocks on their schematics, nominal devices (no mismatch sample). Each runs
the lead from 0 to 2.25 ns, 0.25 ns apart, and then 50 ps apart on both sides of the
sampling edge. Threshold shift at the worst phase, in mV:

| Lead (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.00 | 0.491 | 0.605 | 0.588 |
| 0.05 | 0.400 | 0.614 | 0.498 |
| 0.10 | 0.396 | 0.512 | 0.492 |
| 0.15 | 0.291 | 0.507 | 0.387 |
| 0.20 | 0.289 | 0.404 | 0.386 |
| 0.25 | 0.289 | 0.348 | 0.286 |
| 0.50 | 0.193 | 0.149 | 0.190 |
| 0.75 | 0.122 | 0.106 | 0.156 |
| 1.00 | 0.124 | 0.207 | 0.153 |
| 1.25 | 0.127 | 0.309 | 0.151 |
| 1.50 | 0.129 | 0.311 | 0.149 |
| 1.75 | 0.107 | 0.213 | 0.146 |
| 2.00 | 0.109 | 0.216 | 0.144 |
| 2.25 | 0.287 | 0.543 | 0.184 |
| 2.30 | 0.387 | 0.706 | 0.284 |
| 2.35 | 0.588 | 0.744 | 0.485 |
| 2.40 | 0.588 | 0.705 | 0.665 |
| 2.45 | 0.489 | 0.705 | 0.664 |

![Threshold shift against ripple lead](plots/ripple_sweep.png)

The plot is drawn by doc/plots/ripple_sweep.py from the printed lines of these runs.

The worst alignment is an edge that comes 2.35 to 2.40 ns ahead of a sampling edge,
100 to 150 ps after the previous one, while the StrongARM is still regenerating:
0.744 mV at ss_cold (2.35 ns), 0.588 mV at tt (2.35 and 2.40 ns) and 0.665 mV at
ff_hot (2.40 ns), against the limit of 2.0 mV. The same sweeps on the schematic,
before the core was drawn, found the worst lead at 2.45 ns at every corner (0.812,
0.543 and 0.934 mV). The extracted StrongARM regenerates later, which moved the worst
lead 50 to 100 ps earlier. The supply bench now picks its lead by the supply, 2.35 ns
at ss_cold and 2.40 ns at tt and ff_hot, so the sign-off run takes each corner at the
worst lead that these sweeps found. On its two mismatch samples a corner, signoff sim
of the supply bench at these leads gave 0.363, 0.406 and 0.536 mV at tt, ss_cold and
ff_hot. What the sweeps did not cover is the lead between the points above (50 ps
apart near the sampling edge, 0.25 ns elsewhere), mismatch samples, and the crossings
of process, supply and temperature beyond the three corners.

## Spread over mismatch

With the power-down and its new logic in, `make ripple-sweep CORNER=ss_cold JOBS=6`
ran again on 2026-12-26 (nominal devices, same core). The worst lead is still 2.35 ns,
with 0.806 mV, and 2.40 and 2.45 ns gave 0.806 and 0.805 mV. No lead of the sweep
moved by more than 0.10 mV, two steps of the threshold search, from the ss_cold column
of the table above.

The sweeps ran without mismatch, and at the bench's lead the shift spreads widely over
mismatch samples. Runs: `signoff sim signoff/slicer.toml supply --corner tt --samples 8`
and the same at ss_cold, on 2026-12-26, with the preamp, StrongARM and SR latch
extracted, at the bench's own lead (2.40 ns at tt and 2.35 ns at ss_cold). Threshold
shift at the worst phase, in mV:

| Sample | tt | ss_cold |
|---|---|---|
| 1 | 0.287 | 0.397 |
| 2 | 0.812 | 1.054 |
| 3 | 0.512 | 0.506 |
| 4 | 0.287 | 0.596 |
| 5 | 0.537 | 0.606 |
| 6 | 0.362 | 0.544 |
| 7 | 0.588 | 0.655 |
| 8 | 0.512 | 0.556 |

The shift ranged from 0.287 to 0.812 mV at tt and from 0.397 to 1.054 mV at ss_cold,
against the limit of 2.0 mV. Samples 1 and 2 are the ones that the sign-off run uses,
and sample 2 is the worst at both corners. The cause of the spread was not analysed,
and nothing in the design was changed for it.
