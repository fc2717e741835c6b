# Drift of the threshold after calibration

The calibration freezes a trim code at the temperature where it ran, and the code stays
until the next reset. The threshold then moves with temperature, in proportion to the
trim that the code applies. Over -20 to 85 C it moved by about 0.25 mV per mV of
applied trim on six mismatch samples at tt. A reset pulse recalibrates in 500 ns, and
the last section gives the temperature change after which that is due.

## Why a frozen code drifts

The trim DAC steers a current at the preamp's outputs. That current is a copy of the
bias current from ibias, so it stays about the same over temperature. The input pair's
gm at a fixed current falls as the chip warms, because the mobility falls. Referred to
the input, a trim current is worth I_trim / gm1, so the same code moves the threshold
further when hot than when cold. The raw offset that the code cancels is mostly
threshold-voltage mismatch and hardly moves. A code found cold therefore over-corrects
once the chip is hot, and a code found hot under-corrects once it is cold.

The drift is the applied trim times the relative change of the trim's input-referred
weight, so we give it as a slope in mV of drift per mV of applied trim. The trim step
shows the same thing directly. Its mean over the six samples was 0.846 mV at -20 C,
0.947 mV at 27 C and 1.061 mV at 85 C, and 1.061 / 0.846 - 1 = 0.254 is the slope
measured between -20 and 85 C below. As an example, a draw whose raw offset is -5 mV
calibrates at -20 C to a code that applies +5 mV of trim. At 85 C that code applies
about 6.3 mV, and the threshold has moved by +1.3 mV.

The drift follows the whole trim that the code steers, including the steps that thr
adds after done. With thr at +16 on top of the same draw the applied trim at -20 C is
about 18.5 mV, and the same 105 C change moves the threshold by about 4.7 mV (sample 5
moved by 4.62 mV in the runs below).

## How it was measured

`make drift` runs two benches on the same six mismatch samples (seeds 1 to 6) at tt,
1.8 V, each at -20, 27 and 85 C, and then a table script on their run folders:

```
signoff sim signoff/slicer.toml calibrate --corner tt --samples 6 --at temp=-20,27,85 -j 3 --out build/drift/calibrate
signoff sim signoff/slicer.toml drift --corner tt --samples 6 --at temp=-20,27,85 -j 3 --out build/drift/held
python3 benches/drift_table.py build/drift
```

The calibrate bench is the whole slicer with its logic in Icarus through d_cosim. It
reads the raw threshold from decisions at code 32 (a ramp of 0.5 mV a decision), lets
the logic calibrate, and reads the residual threshold from decisions on the data clock
(0.05 mV a decision). It prints the frozen code.

The drift bench instantiates the slicer, the logic's place and the latch load in the
same order as the calibrate bench, so ngspice draws the same mismatch at the same seed.
The logic is replaced by sources that hold the code, with cal low and both clocks high,
so the StrongARM sits in reset. DC sweeps of the differential input then find the
preamp's balance point (outp = outn) at every code from 0 to 63. Code 32 is swept over
plus and minus 46 mV, and every other code in a window around the previous code's
threshold.

We checked that the two benches drew the same mismatch. An operating point of copies
of the drift bench's decks for samples 1 to 3 at 27 C gave vbn, vbn_trim and vcas
within 5 uV of the values at time zero of the matching calibrate runs, while the three
samples differ by up to 0.9 mV on vbn and 4 mV on vcas.

For each sample and calibration temperature the table script takes the frozen code and
adds thr at 0, +16 and -16, clamped to 0..63 as the logic does. The applied trim is
the balance point at that code less the balance point at code 32, both at the
calibration temperature. The drift is the balance point at the same code at another
temperature less the one at the calibration temperature. Each pair of temperatures
gets a least-squares line through its 18 points (six samples, three values of thr).

### What the balance point leaves out

The balance point is read with the StrongARM in reset, so it leaves out the StrongARM's
own offset divided by the preamp's gain, and whatever deciding at 400 MHz adds. The
calibration cancels that part too at its own temperature, because it trims on
decisions. It does not depend on the code, though, since the trim current acts at the
preamp's outputs, ahead of the StrongARM. The drift that grows with the applied trim is
therefore all in the balance point, and leaving the StrongARM out does not change the
slope. What the StrongARM part does on its own is a drift of the raw threshold, which
any frozen trim would see.

We measure that part per sample as the balance point at the frozen code less the
residual threshold that the calibrate bench read at the same code. Its change between
temperatures is given beside the slope, and the recalibration table takes it into
account in a second column.

## Run

The figures below are from one run of `make drift JOBS=3` on 2026-12-25, with at most
three ngspice processes at once. It ran mismatch samples 1 to 6 at tt and no nominal
devices. The preamp, StrongARM and SR latch were simulated from the layouts that
signoff extracted (capacitance only), and the bias, input switches, trim DAC and clock
select from their schematics, with estimated wire loads between the blocks. The latch
load is the kit's sky130_fd_sc_hd__dfxtp_1. The tables are the table script's output on
that run's folders. The operating points of the same-draw check were run with ngspice
alone, on copies of that run's decks of the drift bench with signoff's start-up file.

## Results

Frozen code and residual threshold (mV) of each calibration:

| Sample | Code, -20 C | Code, 27 C | Code, 85 C | Residual, -20 C | Residual, 27 C | Residual, 85 C |
|---|---|---|---|---|---|---|
| 1 | 37 | 37 | 36 | -0.30 | 0.10 | -0.50 |
| 2 | 32 | 32 | 33 | -0.40 | -0.50 | 0.40 |
| 3 | 29 | 30 | 30 | -0.20 | 0.25 | -0.25 |
| 4 | 30 | 31 | 31 | -0.10 | 0.50 | 0.15 |
| 5 | 37 | 36 | 36 | 0.20 | -0.40 | -0.15 |
| 6 | 36 | 35 | 35 | 0.20 | -0.20 | 0.30 |

The codes of a sample differ by one at most between temperatures, mostly because the
step grows with temperature. Every calibration took 50 clocks.

Raw threshold (mV) from decisions at code 32 in the calibrate runs, and the preamp's
balance point at code 32 in the drift runs:

| Sample | Decisions, -20 C | Decisions, 27 C | Decisions, 85 C | Balance, -20 C | Balance, 27 C | Balance, 85 C |
|---|---|---|---|---|---|---|
| 1 | -4.50 | -4.50 | -5.00 | -3.02 | -3.05 | -3.10 |
| 2 | -0.50 | -0.50 | -0.50 | -0.05 | -0.07 | -0.09 |
| 3 | 2.00 | 2.00 | 2.00 | 3.64 | 3.62 | 3.60 |
| 4 | 1.50 | 1.50 | 1.00 | 3.73 | 3.76 | 3.81 |
| 5 | -4.00 | -4.50 | -4.50 | -2.35 | -2.31 | -2.26 |
| 6 | -3.00 | -3.00 | -3.00 | -3.04 | -3.02 | -3.01 |

The balance point at code 32 of each sample moves by less than 0.09 mV between -20
and 85 C, so the raw offset itself hardly drifts. The two readings of a sample differ by
the part beyond the preamp, which is in the next table, and by the 0.5 mV resolution of
the decision ramp.

Balance point at the frozen code less the residual threshold (mV), the part of the
threshold that lies beyond the preamp:

| Sample | -20 C | 27 C | 85 C |
|---|---|---|---|
| 1 | 1.45 | 1.52 | 1.59 |
| 2 | 0.34 | 0.43 | 0.56 |
| 3 | 1.32 | 1.49 | 1.74 |
| 4 | 2.13 | 2.31 | 2.60 |
| 5 | 1.77 | 1.95 | 2.21 |
| 6 | 0.11 | -0.00 | -0.14 |

Drift of the held threshold against the trim applied at the calibration temperature,
a least-squares line through 18 points a pair:

| Calibrated at, C | Run at, C | Drift per mV of applied trim | Per mV and degree | Intercept, mV | Scatter about the line, mV rms | Largest drift, mV | Largest applied trim, mV | Largest change beyond the preamp, mV |
|---|---|---|---|---|---|---|---|---|
| -20 | 27 | 0.1194 | 2.54e-03 | 0.002 | 0.027 | 2.17 (sample 5, thr +16) | 18.20 | 0.18 |
| -20 | 85 | 0.2542 | 2.42e-03 | 0.006 | 0.064 | 4.62 (sample 5, thr +16) | 18.20 | 0.46 |
| 27 | -20 | -0.1067 | 2.27e-03 | -0.002 | 0.026 | -2.07 (sample 1, thr +16) | 19.66 | 0.18 |
| 27 | 85 | 0.1204 | 2.08e-03 | 0.004 | 0.037 | 2.34 (sample 5, thr +16) | 19.66 | 0.29 |
| 85 | -20 | -0.2027 | 1.93e-03 | -0.007 | 0.063 | -4.41 (sample 5, thr +16) | 21.66 | 0.46 |
| 85 | 27 | -0.1075 | 1.85e-03 | -0.004 | 0.037 | -2.34 (sample 5, thr +16) | 21.66 | 0.29 |

The points lie close to their lines (at most 0.064 mV rms), and the intercepts are
below 0.01 mV, so the drift of the balance point is the applied trim times the slope
and little else. A warmer chip moves the threshold in the direction of the trim, and a
colder one against it. The slopes chain as ratios of the trim's weight
(1.1194 x 1.1204 = 1.254), and 1 / 1.2542 - 1 = -0.203 is the cooling slope over the
same range. Per degree the drift is largest at the cold end.

Threshold at the other temperature with thr at 0 (mV), worst sample. This is an
estimate that adds the residual, the drift of the balance point and the change of the
part beyond the preamp, since no run decides with the code held at another temperature:

| Calibrated at, C | -20 C | 27 C | 85 C |
|---|---|---|---|
| -20 | | 0.73 (sample 6) | 1.35 (sample 6) |
| 27 | 0.75 (sample 4) | | -0.65 (sample 2) |
| 85 | -1.13 (sample 1) | -0.83 (sample 1) | |

These six draws stay within the specification's 1.5 mV over the whole range with thr
at 0. Their raw offsets are 5.0 mV at most, and the worst case (sample 6, calibrated at
-20 C and run at 85 C) comes to 1.35 mV.

## Drift per mV of trim and per degree

Over -20 to 85 C the threshold moves by 0.254 mV per mV of applied trim when
calibrated cold and run hot, and by -0.203 mV per mV the other way. That is 2.42 uV per
mV of applied trim and degree over the whole range. The steepest pair, calibrated at
-20 C and run at 27 C, gives 2.54 uV per mV and degree, which the intervals below use.

## When to recalibrate

A reset pulse recalibrates in 50 clocks of clk_cal (500 ns), during which the inputs
are shorted and no data is sliced. The budget for the drift is the specification's
1.5 mV less the worst residual after calibration in these runs (0.50 mV), so 1.0 mV.
The drift per degree is the largest over the six pairs of temperatures, with the
intercept added. The second pair of columns also adds the largest change of the part
beyond the preamp over the same pair.

| Applied trim, mV | Drift, mV per C | Temperature change for the budget, C | Drift with the change beyond the preamp, mV per C | Temperature change, C |
|---|---|---|---|---|
| 5.0 (worst raw offset) | 0.0127 | 78 | 0.0166 | 60 |
| 20.1 (worst raw offset and 16 steps) | 0.0512 | 20 | 0.0550 | 18 |
| 10.0 | 0.0255 | 39 | 0.0292 | 34 |
| 30.0 | 0.0763 | 13 | 0.0801 | 12 |

The worst raw offset is the largest of the 18 calibrate runs (sample 1 at 85 C), and
16 steps are taken at the mean step at 27 C (0.947 mV). The step is smaller at -20 C,
so this row is on the safe side for a cold calibration.

With thr at 0 and raw offsets like these, a recalibration is due after about 60 C of
change. By this budget a chip calibrated at one end of the range and run at the other
needs one reset on the way, although the six draws themselves stayed within 1.5 mV.
With thr at plus or minus 16 it is due after about 18 C, and a larger raw offset
shortens the interval in proportion to the applied trim. The sign-off table in the
datasheet's Electrical characteristics gives raw offsets of up to 4.50 mV at tt and
5.00 mV at ss_cold and ff_hot on its own samples. These are within the 5.0 mV of the
first row of the table above (worst raw offset), which applies to them with thr at 0.

## Limits

The runs cover tt at 1.8 V only, on six samples. The slope comes from the DC balance
point, and the part beyond the preamp is taken as the difference of two benches, at
codes that differ by one at most between temperatures. The estimated thresholds at
another temperature combine the two benches and are not a decision run with the code
held.
