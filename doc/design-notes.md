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

## Leaf schematics redrawn

The leaves were first typed out as a grid of devices joined only by labels. Every
leaf but the trim DAC is now drawn in xschem with wires, in the circuit's own
arrangement. The devices were kept, and the block benches gave the same figures
before and after the redraw (signoff sim on the schematic at tt): inswitch 323.25 ohm
and 48.44 dB, preamp_ac 17.478 dB, 521.07 MHz, 3.7955 GHz and 0.58178, trim 30.413 mV
range and 0.9799 mV largest step, and the decision path 0.130, 0.329 and 0.121 ns
for the clock select, StrongARM and latch. Two calibrate runs on two seeds at tt gave
the same codes and residuals. The bias keeps its 22 trim-diode units as one xschem
vector instance, which netlists as 22 devices in the same order as before, so the
mismatch draws did not move.

## Wire loads inside the drawn cells

Once the preamp, StrongARM and latch were drawn, their estimated wire loads were
dropped, since extraction now gives their inner wiring. The wires between blocks lie
in no layout, so their estimates moved into the analog top and the benches that stand
in for it: 5 fF on each preamp output, 4 fF on the StrongARM clock, 1 fF on sb and
rb, and 2 fF on q and qb. The StrongARM on the schematic went from 0.329 to 0.284 ns
at tt with its seven inner estimates gone.

## First preamp layout at 343 MHz

The first drawn preamp gave 343 MHz at tt and 342 MHz at ss_cold in preamp_ac (signoff
sim with the preamp extracted and the other blocks on their schematics), under the
400 MHz of the specification. Its single-finger load units lay in a 31 um row with metal2
output tracks over the devices, and the pair's drains sat on the generator's outer,
unshared diffusions. Each output carried about 33 fF of effective wiring and twice the
schematic's drain area. Two-finger load units that share their output diffusion and
abut on vdd, pair units wired source-drain-source, metal3 output tracks cut to their
units and metal1 on the pair's strips only where vias land brought it to 423 MHz at
ss_cold.

## Preamp and StrongARM margins on the extracted core

With all three cells extracted the preamp gave 412 MHz at ss_cold in preamp_ac and the
StrongARM took 0.555 ns there in the decision bench (signoff sim of the slicer's
configuration), against its own 0.55 ns share of the clock
to q budget. The tail went from 300 to about 370 uA (the bias diode from 6 to 4.8 um,
and the trim copy from 6 to 5.4 um so that the unit current follows the pair's gm and
the trim range holds). That raised the bandwidth by about 8% and lowered the preamp's
output common mode at ss_cold from 0.81 to 0.77 V, which gives the PMOS StrongARM
pair more overdrive. The trim switches of bits 3 to 5 went from 0.84, 1.68 and 3.36 um
to one 0.42 um device each, since they carry at most 33 uA and their drains load the
preamp outputs. The preamp then gave 476 MHz at tt and 468 MHz at ss_cold, and the
StrongARM 0.485 ns at ss_cold (the sign-off run and the StrongARM's own
configuration), with the supply current up by about 95 uA and the power at tt from
0.842 to 1.038 mW. The thinnest bandwidth is now at the crossing ss 1.62 V 85 C,
407 MHz (make crossings).

## StrongARM layout too slow

The first drawn StrongARM took 0.628 ns at ss_cold in the decision bench of its own
configuration (signoff sim, extracted), with about 4.3 fF of wiring on each of dp, dn,
op and on. A schematic run with added capacitance showed about 25 ps a
femtofarad on dp and dn and 31 ps on op and on, against under 1 ps on the tail and the
clock. Abutted two-finger ABBA units sharing their drains, a compact latch, the clock
down the middle, gate tracks 0.38 um clear of the drains and source and drain strips in
local interconnect only, with a via only where a wire lands, brought it to 0.548 ns.

## Unequal StrongARM drain loads

One-finger ABBA units with separate drains gave dp 1.8 fF to the tail against 0.95 fF
on dn in the extracted netlist (signoff extract), because their neighbours differed. The abutted two-finger units fixed it.

## Generator offsets

The device generators centre a device's bounding box, so leaving out the gate
contacts on one side moves the channel by 0.155 um (NMOS) or 0.0975 um (PMOS). The
StrongARM script now places each device with the measured shift.

## LVT and regular NMOS in one diffusion

The StrongARM's LVT regeneration NMOS and its regular reset switches broke the LVT
implant and poly spacing rules in a shared diffusion. The reset switches have their
own row.

## DRC of the drawn cells

Local interconnect must enclose a tap contact by 0.08 um on adjacent edges (li.5),
the n-well must enclose an n-tap by 0.18 um (diff/tap.10), and a 0.26 um via1 does not
fit on the generator's 0.23 um source and drain strips (via.5a, met2.5). Each script
draws local interconnect over its tap contacts with that margin, pulls its n-taps in,
and puts a 0.32 um metal1 pad under each via.

## Dummy ties lost

Trimming metal1 on the preamp pair's dummies, and later keeping the StrongARM's strips
in local interconnect only, disconnected the dummies' gate ties, and LVS found extra
nets. Each dummy has a tie of its own to its rail.

## Worst ripple lead moved with the extracted core

The ripple sweeps on the extracted core put the worst lead 50 to 100 ps earlier than
on the schematic (2.35 ns at ss_cold, 2.40 ns at tt and ff_hot, against 2.45 ns),
since the extracted StrongARM regenerates later. At the old lead the supply bench read
0.705 mV at ss_cold against 0.744 mV at the worst. The bench now picks its lead by the
supply, as the decision bench picks its common mode.

## Deck reader and conditional parameters

The supply bench's post script reads the deck's parameters to place its ramps, and
its reader did not take ngspice's `c ? a : b`, so the first run with the lead picked
by the supply failed in every sample. The reader now turns a conditional into Python's
own, and its tests cover a nested conditional at three supplies and one without its
else branch.

## The preamp's balance point is not the slicer's threshold

The model's offset was first to be the input at which the preamp outputs cross at
code 32, read by a DC sweep in the block run. On the second mismatch sample at tt
that point was -2.66 mV, while the whole slicer switched at -4.50 mV, because the
StrongARM's own offset reaches the input divided by the preamp gain. The model bench
now reads the offset from a transient ramp on the block deck, with the StrongARM
deciding, and takes only differences from the DC sweeps (each bit's weight and the half
shift), which the StrongARM does not move. The runs are the model bench at tt with two
samples (signoff sim, drawn core extracted).

## Fine ramp of the block deck

The model's fine ramp steps the input by 0.0125 mV a decision, and near the threshold
the decisions changed sign 11 times over 0.14 mV (the block deck at tt, second sample,
drawn core extracted, run alone through the bench's own functions), since the latch
and the StrongARM's kickback carry some memory from one decision to the next. The threshold finder's band
for that ramp is 0.4 mV, as in the calibrate bench's fine ramp, and the threshold is
read in the middle of the band.

## Delay groups of the overdrive steps

The model bench takes clock to q at 20, 10, 5, 2 and 1 mV of overdrive, and its first
grouping took every decision within half a level of each level. The 10 mV group then
held the 5 mV decisions too and printed their longer delay (0.600 ns for both at tt,
sample 1, in the model bench's run by signoff sim, drawn core extracted). Each group now takes only
decisions within a quarter of its level.

## Same draw, read two ways

The model bench first proved that its block deck drew the same mismatch as the whole
slicer by the coarse raw threshold alone, which agreed to 0.0001 mV at tt and ff_hot
(the model bench by signoff sim at each corner with two samples, drawn core
extracted).
At ss_cold both samples differed by exactly one step of the coarse ramp (0.5 mV),
because a decision within about 0.1 mV of the threshold falls either way with the two
decks' different time steps. The bench now compares the bias diodes' voltages at the
transient's operating point, which agreed to 0.001 uV on both ss_cold samples, and
allows the coarse thresholds one ramp step.

## Extended delay at 1 mV

With the overdrive steps up to half a coarse step off the fine threshold, the 1 mV
level of one side can sit at 1.4 mV, so the bench extends each side's delay from its
two smallest levels. The first version took two decisions of the same level as those
two points, and the near-zero spacing gave 8.7 ns at ss_cold (the same signoff sim
runs). Each side now averages
its decisions into one point a level before it interpolates or extends.

## Threshold adjust lost a bit in the logic's bridge

The first bench drive for thr was one source carrying the code as a voltage (0 to 63),
split into bits by B-sources. A step from 0 to 51 ramps through every code in between
within 10 ps, so the bit sources glitched many times in one time step, and d_cosim
lost one of the final edges: a plain Verilog module that copied its input to its
output read 51 as 19 (bit 5 missing), while single-bit steps came through. In the
first thrstep run at tt the trim DAC therefore took code 20 + 32 and the moved
threshold fell outside the bench's ramp. Each thr bit is now switched straight between
its two values by one select source, and the thrstep run at tt then gave 0 errors on
98 bits with a step of 0.93 mV (signoff sim at tt, schematic of the four undrawn blocks).

## Clock select power-down, first cut

With pdb added on top of both NMOS stacks of the clock select at the old sizes, the
deciding edge (clk_data falling to clk falling) took 224.9 ps at ss_cold against
195.3 ps before. Widening the output NMOS to 6 um made it worse, 226.7 ps, with the
reset edge at 253 ps, because most of the loss was in the rise of ndata, which now
also charged the pdb devices' drains, and a wider output stage loads ndata further.
ndata now sits on top of the output stack, with pdb and ncal below it widened to 8 um
since they are static while the data clock runs, and the clk_data PMOS and the data
stack went to 2 um with small calb and pdb pull-ups. The deciding edge is 171.8 ps at
ss_cold (the decision bench by signoff sim at the four corners, no mismatch).

## cal during power-down

With cal high while pd is high, the cal NAND of the clock select keeps toggling ncal
at 100 MHz and the clock select draws 4.1 uA at ff_hot, against 0.16 uA with cal low
(a deck of the clock select and StrongARM alone). The cal NAND has no pdb, so the
logic drops cal when pd comes during the search, as it does for a reset. The output
stack keeps ncal below pdb, so the StrongARM clock stays high either way.

## Trim bias emptied through the cascode resistor

The first power-down switches pulled vbn, vcas and the ibias pin to vss and left
vbn_trim to follow through the cascode lift resistor Rcas (about 10 kohm) and the
0.42 um vcas switch. Its 30 pF of trim gates then took a few microseconds to empty,
so the trim DAC kept drawing current from the preamp loads well into a power-down, and
a short power-down woke from a half-charged vbn_trim, which is not the slowest case.
vbn_trim now has a switch of its own (2 um by 0.5 um), which empties it in about
40 ns and adds about 1 fF and nanoamps of leakage at ff_hot against its 30 pF and
20 uA.

## Reruns of a signoff run folder

Rerunning a signoff run folder with plain ngspice gave 193.6 ps of clock select delay
where signoff printed 195.3 ps, because signoff runs ngspice in the compatibility mode
hsa. A `.spiceinit` with `set ngbehavior=hsa` in the copied folder gives signoff's
figures.

## Bandwidth bought at ss_hot

The preamp gave 407 MHz at ss_hot (ss, 1.62 V, 85 C, high R and C) on the extracted
core, and about 373 MHz was expected once a drawn trim DAC adds 10 fF to each output.
From preamp_op at ss_hot the output conductance was gm_d - gm_c + go = 525 - 375 + 114
= 264 uS on about 103 fF. The cross-coupled loads went from 5 to 4 fingers and the
diodes from 7 to 6, both at 1.75 um in place of 1.5 um, so k went from 5/7 to 2/3 with
the diode width and the output common mode unchanged. That gave 294 uS, and 466 MHz at
ss_hot extracted (454 MHz on the worst of 20 draws), for 0.7 to 1.0 dB of gain. The
trim range and step did not move, since the trim current is referred to the input
through the pair's gm alone (preamp_ac, trim and preamp_dc by signoff sim at the four
corners, and preamp_ac at ss_hot with 20 samples).

## Notch beside the outn riser

With ten load units in place of twelve, each side's units moved one pitch, and an outn
unit came to sit beside the outn riser, 1.6 um left of the centre. Its via2 pad stood
15 nm below the 0.3 um metal3 track and left a 5 nm notch against the riser, which
KLayout (m3.2) and Magic (met3.2) flagged as a metal3 spacing error. Both output
tracks are now 0.33 um wide, as wide as their via pads.

## Logic testbenches with pd and thr unconnected

Icarus only warns about an unconnected input port, and the old logic testbenches still
passed with pd and thr floating once the ports were added. The testbenches now drive
both, and model/logic_bench.sh fails on that warning.

## Model bench counted 51 calibration clocks

The model bench printed model_cal_clocks = 51 where the transistor bench counts 50 for
the same logic, because the model's testbench read done in the same time step as the
clock edge, before the logic's update, and so counted the edge that raised done one
clock late. It now reads done 1 ps after each edge, and both count the rising edges
after the release up to and including the one that raises done (the model bench by
signoff sim at tt, two samples: 50 and 50).

## Model yield blind to the DAC's weights

The yield draws rebuilt each bit as its number of units times the mean unit weight, so
with bit 5 drawn with 24 units the model bench measured a bit-5 weight of 22.4 mV and
still printed a yield of 100%. Each draw now takes each bit's measured weight as its
mean, spread by the unit sigma over that bit's units. With the same fault the yield at
tt went to 98.4% on both samples, and without it stayed at 100% (the model bench by
signoff sim at tt, two samples, the fault's patch applied in a copy).

## Logic binary not found from a copy of the project

In a copy of the project under a folder with capitals in its path, the model bench's
whole-slicer run never raised done, because ngspice lowercases the whole deck, quoted
strings too, so d_cosim named no file and ran the logic with no ports. The bench now
links the logic's binary into its run folder under a lowercase name.

## Model trim settling from time zero

The model's trim settles after pd falls, and a testbench that drives pd low at time
zero makes an edge from unknown to 0, which started the settling at the start of every
case. Only a fall from 1 starts it now.

## Trim unknown at every reset in the reset test

The reset test sampled a change of code before trim had followed in the same time
step, and counted trim unknown at each assertion of reset. It now samples one update
region later.

## Path from thr to trim in the flow

The first constraints gave the combinational path from thr to trim one data clock
(2.5 ns), which the routed logic missed by 1.891 ns with the kit's full adders and by
0.197 ns with adders from ABC. trim from the clock at 5 ns then missed by 1.310 ns
through the adder at the edge that raises done. trim now has a whole period from the
clock, since the first decision after each code change is dropped, and the path from
thr to trim is bounded by 5 ns (make flow, setup slack 0.247 ns on that path).

## Wake counter without a power-up value

The logic's wake counter is loaded by pd at once and cleared by a low rst_n on a clock
edge. An asynchronous clear as well would need two asynchronous controls on one
register, which the Yosys front end refuses ("multiple asynchronous loads
unsupported"), and a single-control form left cells that the flow's flip-flop mapping
does not take. The counter therefore has no value until clk_cal rises once with rst_n
low, which the datasheet's power-up sequence asks for and the reset test applies.
The clear by rst_n was itself a fault (Wait cleared by a reset, below), and the count
now takes its value from pd alone.

## Power-down current read while the nodes still charged

The powerdown bench first averaged the supply current over the second half of a
400 ns power-down entered from reset, and read 3.8 uA at ss_hot against the 5 uA
limit. The current was still falling there (14.8 uA from 30 to 80 ns after pd, 5.6 uA
at 80 to 130 ns), as the nodes that pd lets go charge up. The bench now reads the last
100 ns of each 400 ns power-down, where the run at ss_hot gave 0.86 uA for the entry
with done high.

## Threshold ramp at ff_hot and the latch's memory

At ff_hot the powerdown bench's threshold ramp changed sign seven times over 0.25 mV,
wider than the threshold finder's default band of three ramp steps, and the run gave no
figure. The latch's memory of the previous decision moves the threshold by a fraction
of a millivolt near the crossing, as in the calibrate bench, so the powerdown bench now
allows the same 0.4 mV band.

## Wait cleared by a reset

The first wake wait was cleared by a low rst_n, so that a plain reset would not wait.
With rst_n held low across the fall of pd and released 100 ns after it, the search
started at the release, 0.1 us after pd fell, while vbn_trim was still settling, and
froze the code at 60 where the slicer needs 33. The threshold finder saw no crossing
within 2.5 mV, with done high (pdsearch case 3 at ss_cold on the extracted core with the
old logic built in a copy, signoff sim, 2026-12-26; the post script now refuses such a
run, since the search starts before the wait). The search's reset also took pd while
done was low, so done gated its own asynchronous reset. The logic was redesigned: pd
loads the wait, only clk_cal edges with pd low end it, and the search sits behind a
clock gate of its own with no reset but rst_n. The same case now gives code 33 and
0.292 mV at ss_cold (the clean-clone sign-off run, extracted core).

## Search inputs reached unevenly by pd

In the first cut of the new logic, pd cleared cal asynchronously and the search's
next-state logic read cal. A pd at the edge that raises done could then reach the D
inputs of done and code[0] at different times. In the routed netlist done's input
moved 1.048 ns after pd and code[0]'s 1.094 ns after it at tt, an order that came from
the synthesis, not from the design, and the functional gate-level sweep could not
show it. These times are from OpenSTA on the flow bench's routed netlist of that cut
(tt Liberty, preset and clear arcs enabled, 2026-12-26). The search now runs on
calibrating, which only rst_n resets, and cal is a copy for the slicer that pd also
clears.

## Clock buffers ahead of the gates

With clk as the root, CTS put three clkbuf_8 ahead of the two clock gates, and in
power-down they drew 33 of the logic's 38 uW (the flow bench's first run of the new
logic, tt Liberty, 2026-12-26). CTS now takes
the gated nets wake_clk and search_clk as its roots, and clk drives only the gates'
clock pins.

## Logic power after done over its row

After done, q goes on slicing data into the logic. The flow's port buffer on q, a
clkdlybuf4s15_1, drew 6.4 uW of it, and the row read 20.54 uW against 20 (flow bench,
2026-12-26). The ports now get buf_2 (17.87 uW in the next run), and q is gated with calibrating ahead of the majority adder,
which no longer toggles after done (15.33 uW, flow bench on 2026-12-26).

## pd not timed through the asynchronous pins

The old constraints said pd was timed for recovery like rst_n, but OpenSTA leaves the
preset and clear arcs out by default, so no path from pd through the wait to the clock
gate was ever checked. pd is asynchronous in both directions, so every path from it is
now false, with the reasons in the constraints. The order of events around a clock edge
is covered by the gate-level sweep instead.

## Mode benches skipped the wake-up wait

With pd high at the operating point, d_cosim hands Icarus its first inputs with no
edge, so the wait's flip-flops, which pd sets on its rising edge, stayed unknown. Their
unknown gate enables let unknown edges through and the search ran at once (cal rose
65 ps after pd fell in the first pdsearch run at ss_cold, signoff sim on the extracted
core, 2026-12-26). The product include now
gives the logic the slicer's pd through a 1 ns step, so the logic sees a rising edge,
and all four pdsearch cases then waited 2.03 to 2.04 us (the same bench at ss_cold).

## Crash reading a timing path

OpenSTA crashed (signal 11) in the flow's slack script when it read the points of a
path after a later report_checks had invalidated them. The script now reads the path
right after find_timing_paths.

## pdsearch over its time

Split into four cases, the case with a 1 us pd in mid-search still holds two waits of
200 clocks, a pulse and a search, 6.1 us of transient. Holding the data clock low until
shortly before the first search, where no figure is read, cut the first wait's cost by
about a third, and the case took 419 s at ss_cold with other runs on the machine, 16%
over the six minutes aimed at. In the first clean-clone CI run of this logic the pulsed
cases took 319 to 404 s and the whole run 1542 s, 42 s over the 25 minutes aimed at.
The two cases without a pulse then got the same start of the data clock, which took
them from 236 to 250 s in that run to 155 s each at ss_cold with two runs on the
machine, and their residual and code did not move (0.292 mV, code 33). The next
clean-clone run still took 1553 s, because signoff started the power-down rows last,
after every locked row, and one pulsed case ran alone at the end. With those rows first
in signoff/slicer.toml the run took 1491 s, with the same figures.

## Fault patch off its context

After the search moved onto calibrating and q was gated ahead of the majority adder,
the planted majority_of_three patch no longer applied, since its context held the old
line of the adder (`patch -p1 --dry-run` on the tree). The three logic patches were
written again against the new logic with the same slips, and each was applied in a copy
and caught by the logic bench (122, 66 and 178 failed checks), as in the sign-off run.
