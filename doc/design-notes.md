# Design notes

Each entry is a design failure met while building the slicer, with its cause and
the fix that went in.

## Transient runs ten times longer than needed

The whole-slicer benches first ran with a print step of 10 ps, and ngspice took
that as the largest time step, so a 1.4 us calibration took 5 minutes. The step
is now 50 ps. The edges still get fine steps from the truncation error control
and the XSPICE breakpoints, and the calibrate run at tt gave the same thresholds
and code in 2.2 minutes.

## LVT PMOS below its smallest length

A pfet_01v8_lvt at L = 0.15 um stopped ngspice with "could not find a valid
modelname", because the kit bins that device from L = 0.35 um. Every LVT PMOS of
the design is now at L = 0.35 um or longer.

## StrongARM late at ff_hot

The first StrongARM took 0.61 ns at ff_hot with its inputs at 1.5 V, because
regular-threshold output inverters fired late on the slowly rising internal nodes.
Skewed inverters with an LVT NMOS brought it to 0.37 ns there, and saved about
60 ps at ss_cold.

## StrongARM bench at the wrong common mode

With its inputs at 1.0 V, the StrongARM made no decision at ss_cold, where that
leaves its PMOS pair 0.62 V of Vsg. The decision bench now sets the input common
mode to the preamp's output level at each corner (1.15 V at tt, 0.83 V at ss_cold,
1.49 V at ff_hot).

## StrongARM pair too small for the real common mode

The preamp's output sits at 0.83 V at ss_cold, not the 0.7 V of the first budget,
and there a 3 um input pair took 0.56 ns. The pair went to 6 um, which raises the
StrongARM's input capacitance to about 12 fF a side against the 8 fF of the output
budget.

## Losing StrongARM output glitched

At a large overdrive the losing internal node rose with the winner, and its
output inverter glitched low. The NMOS of the cross-coupled pair was too weak
behind low-threshold inverters. It went from 0.5 to 0.7 um.

## Series gates leaked the calibration PRBS

The input switches isolated by only 29 dB at ss_cold with a 2 um shunt PMOS,
which is weak when cold. A 16 um shunt PMOS in a well tied to vcm gives 46 dB.

## Figures taken from internal measures

An internal meas printed as `name = value` was read as a figure of the bench. Such
intermediate measures now go to /dev/null, and only figures are printed.

## One wide trim device per cell

A trim cell drawn as one device of a width in proportion to its weight does not
give currents in ratio: the kit's model gives a 32 um device 17 to 27% more
current than 32 devices of 1 um, which would put several steps of error on the
31/32 carry. Every cell is now 2^k repeated unit devices.

## Trim unit too small for the carries

Case C1 of the project's design review found that a unit of one gate area leaves
too little for the carry error in the residual budget. The unit is now four times the gate area
(W = 2 um, L = 20 um, 40 um2), which halves the sigma of each unit's current. The
trim bench after the change: range 30.41 mV and largest step 0.98 mV at tt, 27.22
and 0.879 mV at ss_cold, 33.80 and 1.086 mV at ff_hot.

## Half-unit cells

A half cell is two units in series on the same gate, which the trim bench puts at
0.475 of a unit at every corner, so the ratio does not move with the corner.

## DC sweep cannot show hysteresis

A DC sweep drops the latched state of a bistable load and would show no
hysteresis at all. The preamp_dc bench finds the crossing with a coarse DC sweep
and then ramps the input up and down slowly in a transient, 0.05 mV a time step,
reading both crossings.

## A small figure read as lacking its unit's prefix

A hysteresis of a few microvolts printed in mV reads like a figure missing its
prefix. The preamp_dc bench rounds it to 10 uV, a fifth of its step, and prints
both crossings in full beside it.

## Decision bench common mode chosen by supply alone

The decision bench picks its input common mode from the supply (0.83 V below 1.7 V,
1.49 V above 1.9 V), which fits only the locked corners. At the crossing ff 1.62 V
85 C the preamp's output sits at 1.10 V, not 0.83 V, and the bench gave 0.506 ns for
the decision path against 0.566 ns at the right common mode. The crossing corners now
set the bench's icm parameter to the preamp's output common mode of the same corner,
read off preamp_ac.
