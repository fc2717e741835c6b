Design review
=============

The plan of the slicer was reviewed before any circuit was drawn, and reviewed
again later by reading the plan against the specification. The table keeps each
finding with its failing case, its severity, the fix that went into the design and
the run that covers it. The figures of the failing cases and fixes are the review's
own calculations on the plan, not simulations. The figures in the last column were
simulated on 2026-12-25 by the command that the entry names. The sign-off run is
`signoff run signoff/slicer.toml` in `.ci/run` on a clean clone, with every part of
the slicer built. Where an entry says the drawn core is extracted, the preamp,
StrongARM and SR latch come from their layouts and the other blocks from their
schematics with estimated wire loads. The other transistor figures are from the
schematic with estimated wire loads, before the core was drawn. Figures named as the
model's come from the real-number model. Entries R1 to R13 name the sign-off run made
before the preamp's load went to k = 2/3 (R14), entries R14 to R20 the sign-off run
of the design with the modes, and entries R21 to R26 that of the redesigned logic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The gain budget left out the output conductance. With T = 0.65 at k = 0.7,
       go is about 0.08 gd, so the gain was 5.4 (14.7 dB) at tt and near 14 dB at
       ff_hot, where the pair loses 11% of its gm/Id.
     - serious
     - Gain taken as gm1/(gd(1 - k) + go). Loads in strong inversion (gm/Id about
       6.5) and k = 0.72 give about 17 dB at tt with T = 0.67.
     - preamp_ac at every corner prints gain_db and regen_ratio, with the gm and
       gds of the pair and both loads and the gain computed from them beside it.
       At the crossing ff 1.62 V 85 C, preamp_ac gives 16.38 dB (make crossings,
       schematic, no mismatch; see Crossings of the specification's ranges).
   * - R2
     - Loads sized for a 2.5 mV share of offset put about 140 fF on each output,
       and the bandwidth fell to about 200 MHz.
     - serious
     - Loads sized for capacitance (C_out about 85 fF) and their offset bought
       back by the trim. Raw sigma budget of 6 mV against a reach of at least
       27 mV. Tail raised to 300 uA.
     - preamp_ac prints bw_mhz at every corner. calibrate prints raw_offset_mv for
       six seeds at each corner, beside trim range_mv.
   * - R3
     - The series gate's input pole was 1.1 to 1.3 GHz at ss_cold, where the PMOS
       at 1.0 V has a threshold near 0.88 V with body effect.
     - serious
     - Series PMOS in an n-well tied to its input side, on-resistance at most
       600 ohm, input pole at least 1.5 GHz.
     - preamp_ac prints input_pole_ghz at every corner, and the inswitch bench
       prints ron_ohm. With the series PMOS wells moved to vdd (the inswitch
       netlist edited in a copy of the project, preamp_ac at ss_cold with the
       drawn core extracted) the input pole fell from 2.66 to 2.16 GHz and the
       bandwidth from 468 to 456 MHz.
   * - R4
     - The residual did not close at the hot corners. The step grew to 1.2 mV at
       ff_hot, and a narrow trim unit had 11% current sigma, so a draw at the code
       31 to 32 carry left 1.7 to 1.9 mV.
     - serious
     - Trim unit matched to about 1.3% with its own diode and current density, and
       the carry mismatch put into the residual budget.
     - trim prints range_mv, step_mv and max_step_mv across the carries 15/16,
       31/32 and 47/48 at every corner. calibrate at ff_hot in the sign-off run
       (drawn core extracted, default seed) calibrated two of its six samples to
       code 31, next to the carry, with residuals of 0.0001 and 0.450 mV (raw
       offsets 1.00 and 0.50 mV). At the crossing ff 1.62 V 85 C, calibrate on six
       samples (signoff sim crossings/slicer.toml, drawn core extracted) ended two
       samples at codes 31 and 32, with residuals of 0.100 and 0.400 mV.
   * - R5
     - Clock to output had no margin at ss_cold, where an NMOS StrongARM pair sat
       near threshold on the preamp's low output common mode. The total came to
       1.03 to 1.3 ns against 1.0 ns.
     - serious
     - PMOS-input StrongARM, inverters into the NAND latch, two-stage clock mux.
       Budget 0.25 + 0.45 + 0.2 = 0.9 ns.
     - slice prints clksel_ns, strongarm_ns and latch_ns beside delay_ns at every
       corner, and the decision bench prints the same for the decision path alone.
   * - R6
     - The model bench compared two different mismatch draws, since ngspice draws
       mismatch in netlist order.
     - serious
     - The model's block deck instantiates the same cells in the same order as
       the whole slicer, so it draws the same mismatch, and shows it by the bias
       point and the coarse raw threshold read both ways. The offset comes from a
       fine ramp on that deck (0.0125 mV a decision).
     - The model bench (model/model_bench.py) runs one calibration of the whole
       slicer and a block deck with the same cells in the same order at each corner
       and sample. In the sign-off run at tt, sample 1, the whole slicer's coarse raw
       threshold was 1.503 mV and the block deck's 1.503 mV, the bias diode voltages
       agreed to 0.0001 uV, the block deck's fine reading of the offset was 1.703 mV,
       and both codes were 30. The model's code matched the transistors' in all six
       runs (code_error 0 at tt, ss_cold and ff_hot, two samples each).
   * - R7
     - q was registered on the clock edge that starts the next decision, inside
       the window where q changes.
     - minor
     - q registered half a period after the decision. C3 below moved this to the
       rising edge.
     - The flow (flow/run.sh) takes q 1.0 ns (maximum) and 0.3 ns (minimum) after
       the falling edge of clk_cal into the rising-edge registers, and in the
       sign-off run gave 1.684 ns of setup slack at the slow corner and 0.200 ns of
       hold slack at the fast one, with a 5% derate. The logic bench swept the
       model's decision delay from 0.2 to 4.9 ns with no failed check. From 5 ns on,
       q reaches the logic a clock late, which it does not claim to serve, and the
       bench prints those delays' 16 failed directed-step checks as information.
   * - R8
     - A reset after done, with the clock stopped, could not restart a
       synchronously reset search, and a reset in mid-search could send a runt
       clock through the mux.
     - minor
     - Asynchronous reset, and the clock gate is enabled whenever done or rst_n is
       low. Decisions in the first clock after a mode change are ignored.
     - The logic bench restarts the search after resets in mid-search and after
       done, with clk_cal running, stopped low and stopped high, and had no failed
       check in the sign-off run. The Icarus reset test (model/slicer_cal_reset_tb.sv)
       found no unknown output from any assertion of reset on, after power-up with
       clk_cal running, held low or held high. After a power-up with clk_cal held
       high the logic's gated clock stays unknown until clk_cal first falls, since
       the clock gate's latch has no reset, while the flip-flops are held in reset.
       The test prints those samples apart, and they are not outputs.
   * - C1
     - Temperature alone uses the gm1 allowance of 1.26 (about 12% up at -20 C and
       11% down at 85 C), and the carry term was under-counted: with a 1.3 step
       carry gap the error is 0.8 of a step, not 0.65, so ss at 85 C with a
       1.19 mV step gives 1.55 mV.
     - serious
     - Budget gm1 over process and temperature together, and count the carry as
       0.8 of a step. The trim unit went to four times the planned gate area
       (W = 2 um, L = 20 um, 40 um2), which takes its current sigma to about
       0.65% and the carry gap's spread with it, and the half-unit cells are two
       units in series (0.475 of a unit at every corner).
     - trim at every corner prints max_step_mv across the carries (0.98, 0.879 and
       1.086 mV at tt, ss_cold and ff_hot, from the trim runs of the schematic).
       calibrate prints residual_offset_mv on six seeds a corner. At the
       crossings where process and temperature add, trim at ss 1.62 V 85 C gives
       range 34.05 mV and max_step 1.100 mV, trim at ff 1.98 V -20 C gives range
       27.43 mV and max_step 0.882 mV, and calibrate on six seeds gives a worst
       residual of 0.4996 mV at ss 1.62 V 85 C and 0.4004 mV at ff 1.98 V -20 C
       (signoff sim at the corners ss_cold and ff_hot with --at temp=85 or
       temp=-20, the trim runs without mismatch). At ff 1.62 V 85 C, trim gives
       range 32.99 mV and max_step 1.060 mV (make crossings), and calibrate on
       six seeds gives a worst residual of 0.4996 mV.
   * - C2
     - The supply bench tried one ripple alignment, 0.5 ns before the StrongARM
       decides at ss_cold, after most of a fast disturbance has decayed.
     - serious
     - The ripple lead is a parameter of the supply bench (ripple_lead), swept
       over a whole clock period at each corner. On the schematic the worst lead
       was 2.45 ns at every corner, an edge 50 ps after the previous sampling edge
       while the StrongARM regenerates. With the drawn core extracted it moved to
       2.35 ns at ss_cold and 2.40 ns at tt and ff_hot, and the bench picks that
       lead by the supply.
     - The ripple sweeps at tt, ss_cold and ff_hot (make ripple-sweep). On the
       schematic they gave 0.812, 0.543 and 0.934 mV at the worst lead, against
       0.438 mV at tt with the first lead of 0.25 ns. With the drawn core
       extracted they gave 0.588, 0.744 and 0.665 mV. supply runs in every
       sign-off run at the worst lead.
   * - C3
     - The StrongARM's PMOS tail decides on the falling clock edge, and the mux
       does not invert, so a logic that took q on the falling edge of clk_cal
       raced the latch. preamp_ac held the StrongARM in its deciding state.
     - serious
     - Both clocks sample on the falling edge, as the port table states. q is
       registered on the rising edge of clk_cal, and preamp_ac holds the
       StrongARM clock high.
     - calibrate and slice, with the rising-edge register. The flow's constraints
       take q from the falling edge into the rising-edge registers (R7).
   * - R9
     - preamp_ac read the operating point and each device's gm and gds by device
       name, and an extracted netlist renumbers its devices, so every run on the
       drawn preamp would have ended in an ngspice error and the gain, bandwidth
       and stability rows would have had no figure.
     - serious
     - preamp_ac checks the operating point from the output voltages and the supply
       current alone. The gm and gds printout moved to a diagnostic bench,
       preamp_op, run on the schematic only (signoff sim with --schematic). No
       other bench reads a device parameter.
     - preamp_ac at every corner in the sign-off run, drawn core extracted: 17.43,
       17.33 and 16.61 dB and 476, 468 and 508 MHz at tt, ss_cold and ff_hot.
   * - R10
     - A trim cell one unit short cannot be the model's circuit fault. The reach
       falls only from 62 to 60 units, still above 25 mV at ss_cold, and the model
       takes its weights from the faulted circuit.
     - serious
     - Bit 5 drawn with 24 units, which takes the reach to about 21 mV at ss_cold,
       caught by trim_range.
     - The fault entry trim_bit5_24_units of the slicer's configuration. In the
       sign-off run trim_range caught it at 20.6 mV at ss_cold (25.4 mV at the
       best corner), and the model bench takes bit 5's weight from its own carry.
   * - R11
     - A cross-coupled load as wide as the diode takes T only to about 0.82 to 0.84,
       so neither the stability nor the hysteresis row catches it, but it leaves G
       near go alone.
     - moderate
     - The fault is aimed at preamp_bandwidth. It is drawn in both the schematic
       and the layout, so that the extracted preamp carries it.
     - The fault entry cross_load_as_wide_as_diode of the slicer's configuration.
       In its check (signoff run --only faults, drawn core extracted) the load gave
       T of 0.80, 0.82 and 0.73 and a bandwidth of 186, 173 and 246 MHz at tt,
       ss_cold and ff_hot.
   * - R12
     - A majority of three in seven passes a bench that checks only the final
       code, since with 0.21 mV rms of noise it flips the keep point by about
       0.07 mV and the code still ends within one.
     - moderate
     - The logic bench compares every step's keep or clear with a reference
       search fed the same decisions, with directed steps of exactly three and
       four ones.
     - The logic bench compares every step with a reference search and runs directed
       steps of exactly three and four ones in seven. The fault entry
       majority_of_three of the slicer's configuration gave it 52 failed checks in
       the sign-off run, where the final codes all stayed within one code of the
       ideal.
   * - R13
     - The CI time rested on two figures that disagreed, and the next steps add
       about 3900 CPU-s.
     - moderate
     - Faults aimed at short rows only. The wall time is measured on a clean clone
       with nothing else running, and recorded once.
     - The faults reran only preamp_bandwidth, trim_range, the logic bench and the
       preamp's LVS (30 s for the slicer's three). With every part built (the model
       bench at three corners and two samples, the logic bench, the flow and four
       faults), make check in .ci/run took 748 s on a clean clone on 8 cores with
       nothing else running, against 556 s before the model, logic bench and flow.

Review of the plan for the modes
--------------------------------

With every row of the specification met on the drawn core, the plan for the modes
(power-down and threshold adjust), the other four blocks and the macro was reviewed
against the landed netlists, RTL and benches, with unseen mismatch draws run on the
landed design. The figures of the failing cases are those draws and the review's own
calculations. The last column names the runs of this design, on 2026-12-25, with the
preamp, StrongARM and SR latch extracted and the other blocks on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The preamp's bandwidth had no margin at ss 1.62 V 85 C: 407 MHz on the drawn
       core and 398 MHz on one of 20 mismatch draws, and the 10 fF a side of a drawn
       trim DAC would take it to about 373 MHz. The locked corners did not run there.
     - serious
     - ss_hot (ss, 1.62 V, 85 C, high R and C) is a locked corner for every row
       without a corner list. The cross-coupled ratio went from 5/7 to 2/3 (loads of
       4 and 6 fingers of 1.75 um), with the diode width and the output common mode
       unchanged, and the load row was redrawn with the same interleaving.
     - preamp_bandwidth at ss_hot in the sign-off run: 465.8 MHz, and 536.7 to
       570.0 MHz at the other corners, with the gain at 15.88 dB or more.
       preamp_ac at ss_hot on 20 mismatch draws (signoff sim): 454.4 to 476.4 MHz, gain 15.76 to 16.20 dB,
       against 392.4 to 418.5 MHz for the old load on the same draws. make crossings:
       every limit met, lowest gain 15.65 dB at ff 1.62 V 85 C (see Crossings of the
       specification's ranges). With the output wire estimate raised from 5 to 15 fF
       in a copy, ss_hot gave 422 MHz nominal and 411.2 MHz on the worst draw.
   * - R15
     - The model's yield rebuilt each bit as 2^k times the mean unit weight, so with
       bit 5 drawn with 24 units it measured a bit-5 weight of 22.4 mV and still
       printed yield_pct = 100.
     - serious
     - Each draw takes each bit's measured weight as its mean, with the unit spread
       over that bit's units.
     - The model bench at tt, two samples (signoff sim), with the fault's patch in a
       copy: bit-5 weight 22.41 and 22.52 mV, yield 98.4% on both samples, residuals
       up to 2.53 mV. Only the low side of the reach is short, by about 2.5 mV, so
       about 2% of the draws fall outside it, not the 5% expected. Without the fault
       the yield stayed at 100 (100% at tt, ss_cold and ff_hot, two samples each in the sign-off run).
   * - R16
     - A search started at wake-up decides with no trim current. vbn_trim drives
       about 30 pF from about 22 uA, so a search started when pd falls decides its
       top bits on the raw offset alone and leaves 13 to 30 mV.
     - serious
     - After pd falls the logic waits 200 calibration clocks before it raises cal, a
       wait that only pd starts. The wake bench measured up to 1.23 us at ss_hot to
       bring the trim within a quarter step at code 0, so 150 clocks left only 18%
       and 8% with the bench current 20% low. vbn_trim has a switch of its own, so
       every power-down empties it, and the trim DAC has no dummies on it.
     - pd_residual in the sign-off run, a 1 us pd pulse in mid-search and an rst_n
       released while pd is high, at ss_cold and ff_hot: 0.292 and 0.334 mV, with cal rising 2.0 us after pd fell in both cases. The logic bench's
       copy of the logic with no wait ends more than one code off on the model,
       whose trim fades in power-down. The datasheet gives the power-up sequence.
   * - R17
     - The macro's LVS would fail on the seven ideal capacitors of the estimated
       wires in spice/slicer.spice.
     - serious
     - They move into an include that only the leaf-level runs read, when the macro
       is drawn.
     - Not built yet. The capacitors are still in spice/slicer.spice, since no macro
       is drawn.
   * - R18
     - A threshold step and DNL row built from whole-slicer ramps would cost about
       630 s a corner and take CI near its limit.
     - moderate
     - Step and DNL from the DC trim bench at codes 24 to 40, across the 31/32
       carry. Add and clamp in the logic bench. One short whole-slicer run for the
       settling after a change of thr.
     - threshold_dnl (trim bench, four mismatch samples at every corner): 0.025, 0.033, 0.076 and 0.026 steps at tt, ss_cold,
       ss_hot and ff_hot.
       threshold_step (thrstep, thr from 0 to -13 steps 100 ps ahead of a sampling
       edge): 0 errors at tt, ss_cold and ff_hot. The add and clamp: logic_modes, 0 failed checks, and the fault entry thr_wraps (the add without its
       clamp) gave it 66. .ci/run printed a
       wall time of 1453 s on a clean clone on 8 cores with nothing else running,
       within the 25 minutes that CI aims at.
   * - R19
     - In the NAND-NAND clock select, a pd in the first stage alone drives the
       StrongARM clock low, so it evaluates, and a pd in the output stage alone
       leaves the first stage switching. The logic's clock gate kept 21 flip-flops
       clocking when pd came while done was low.
     - moderate
     - pd acts in the data NAND and the output NAND, with the static inputs of the
       output stack widened, and the clock gate is off while pd is high. The cal
       NAND has no pd, because the logic drops cal with pd.
     - pd_current and pd_current_search in the sign-off run, both clocks running:
       0.67 to 1.20 uA at the four corners entered with done high or in reset,
       and 0.25 and 0.65 uA entered during the search at ss_cold and ff_hot. The decision bench gave a deciding edge of 171.8 ps at ss_cold
       against 195.3 ps before, and slice printed clksel_ns of 0.172 ns at ss_cold.
   * - R20
     - The threshold drifts after calibration, by about 0.2 mV per mV of raw
       offset between -20 and 85 C, so a draw calibrated cold and run hot can leave
       1.5 mV.
     - moderate
     - make drift, with thr at 0 and plus and minus 16, and the drift per mV of
       applied trim and a recalibration interval in the datasheet.
     - make drift at tt on six mismatch samples: 0.254 mV per mV of applied trim
       calibrated at -20 C and run at 85 C, -0.203 the other way, so a recalibration
       is due after about 60 C with thr at 0 and 18 C with thr at 16 steps (see
       Drift of the threshold after calibration).

Lesser findings, with their fixes: the model bench counted 51 calibration clocks where
the transistors count 50, because it read done in the same time step as the clock
edge, and both now count the rising edges after the release up to and including the one
that raises done (model_cal_clocks 50 in all six runs in the sign-off run). The three layout
scripts still define their own drawing primitives, and one shared file comes with the
drawing of the other four blocks.

Review of the modes as built
----------------------------

With the modes built, the landed design was run on mismatch draws and in sequences
that no bench ran, its logic, bias and clock-select netlists and power-down waveforms
were read, and the routed logic's power was read in OpenSTA. Three holes were found,
each silent (done high with a wrong code, or current that no row read), with three
ways in which the obvious repair would fail. The logic was redesigned for them. The
whole-slicer figures in the last column are from the sign-off run of `.ci/run` on a clean clone on 2026-12-26, with the
preamp, StrongARM and SR latch extracted and the other blocks on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - A low rst_n cleared the wake wait. With rst_n held low across the fall of pd
       at 200 ns and released 100 ns after it, the search started while vbn_trim was
       still settling, and the code froze at 60 at ss_cold and ss_hot, where the
       slicer needs 33 (about 25 mV of residual) with done high.
     - serious
     - pd loads the wait and only the count of clk_cal edges with pd low ends it.
       rst_n has no part in it.
     - pd_residual, case 3 (that sequence): code 33 and 0.292 and 0.334 mV at
       ss_cold and ff_hot, the search starting 2.04 us after pd fell. The same
       case with the old logic built in a copy (signoff sim at ss_cold) froze the
       code at 60 with no crossing within 2.5 mV, and the bench's post script
       refused it, since its search started 0.1 us after pd fell.
       The logic bench holds rst_n across the fall of pd and releases it before,
       inside and after the wait, and the planted fault wait_cleared_by_reset (the
       old clear, in a copy) gave it 178 failed mode checks.
   * - R22
     - The search's reset was rst_n && !(pd && !done), so done gated its own
       asynchronous reset. A pd rising within clock-to-q of the edge that raises done
       gave a runt that cleared the code while done stayed high.
     - serious
     - The search has no asynchronous reset but rst_n. pd stops its clock gate, and
       on the first edge after the wait the search either starts over (done low) or
       gets no edge at all (done high). No flip-flop of the search reads a signal
       that pd changes asynchronously: the slicer's cal is a copy that pd clears,
       and the search runs on its own copy, which only rst_n resets.
     - logic_gate_sweep: the routed netlist in Icarus on the kit's cell models, pd
       swept in 50 ps steps over a clock period either side of the done edge,
       0 failed cases of 401. The logic bench sweeps pd over plus and minus
       1 ns of that edge in the RTL.
   * - R23
     - The wake counter ran on the free-running clk_cal. In the routed logic eight
       clkbuf_8, the counter's flip-flops and the clock gate's clock pin toggled at
       100 MHz after done and in power-down, 128 uW at tt, which no bench saw.
     - serious
     - The counter and the capture of pd sit behind a clock gate of their own, on
       only while the wait runs. CTS takes the two gated nets as its roots, so clk
       drives only the two gates' clock pins.
     - logic_power_done and logic_power_pd (flow bench, tt Liberty, activity from a
       gate-level VCD of each mode, clk_cal at 100 MHz): 15.3 uW after done and
       10.7 uW in power-down.
   * - R24
     - A plain two-flop synchroniser on pd misses a pulse between two clock edges,
       while the bias switches act at once: a 5 ns pd empties about 100 mV of
       vbn_trim.
     - serious
     - pd sets the capture flip-flops, the count and the wait asynchronously, and
       its release passes two flip-flops.
     - pd_residual, case 4 (a 5 ns pd between clock edges in mid-search): the search
       started over after the wait, code 33 and 0.292 and 0.334 mV at ss_cold and ff_hot. The logic bench's 1 ns and 5 ns pulses
       on both clock phases.
   * - R25
     - A pd that only freezes the search leaves cal high, and the clock select's cal
       NAND has no pdb, so it switches about 25 fF at 100 MHz.
     - moderate
     - pd clears cal at once, and cal stays low through the wait.
     - pd_current_search, a 1 us pd in mid-search with both clocks running:
       0.25 and 0.68 uA at ss_cold and ff_hot. The logic bench checks cal 1 ps after every rise of pd.
   * - R26
     - Once rst_n no longer clears the wait, only pd gives it a value: after a
       power-up with pd low the count is unknown.
     - moderate
     - The power-up rule is pd high while the supply, ibias and clk_cal come up. The
       benches that start settled build the logic with a one-clock wait after a pd
       pulse at the logic's own input, and the mode benches keep the wait of 200.
     - logic_reset: every output known after power-up by the rule with clk_cal
       running, held low and held high. calibration_time: 50 clocks. The reset test
       prints its power-ups with pd low apart, as information.
   * - R27
     - The power-up sequence allowed releasing rst_n while pd was high; done then
       rose after the wait plus 50 clocks, over the specification's 64.
     - moderate
     - The datasheet asks for the release after the wait.
     - No row: documents changed only.

Lesser findings, with their fixes: pdsearch's two sequences took 740 to 750 s a run,
the longest of CI, and its four cases now run side by side through the row's `at`
list, the longest at 404 s (the 1 us pulse at ff_hot, which holds two
waits), and .ci/run took 1491 s on a clean clone on 8 cores with nothing else running. The thrstep bench gives the logic's thr bridges the
routed path from thr to trim at the slow Liberty corner (4.57 ns), and counts from the
second data clock after the delayed change. The datasheet writes the power-down
current's condition (ibias off), and the threshold adjust's reach of 20 steps either
way at ss_cold. The supply ripple's worst lead is unchanged on this design, and its
spread over mismatch draws is recorded in Ripple sweep of the supply bench. Once the
wait counts only with pd low, a clk_cal stopped after the fall of pd holds the count,
so a reset after the clock returns takes the wait plus 50 clocks, which the datasheet
gives in its table of sequences.
