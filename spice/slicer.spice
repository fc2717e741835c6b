* slicer: analog top of the self-calibrating data slicer

.subckt slicer vdd vss inp inn vcm ibias pd clk_data clk_cal cal
+ trim0 trim1 trim2 trim3 trim4 trim5 q qb

* bias
xbias vdd vss pd ibias vbn vbn_trim vcas bias

* input switches
xinsw vdd vss cal inp inn vcm pp pn inswitch

* preamplifier and trim
xpre vdd vss pp pn vbn outp outn preamp
xtrim vdd vss cal trim0 trim1 trim2 trim3 trim4 trim5 vbn_trim vcas outp outn trimdac

* clock select
xclk vdd vss pd cal clk_cal clk_data clk_sa clksel

* decision
xsa vdd vss clk_sa outp outn sb rb strongarm
xlat vdd vss sb rb q qb srlatch

* Wires between the blocks lie in no layout, so they keep an estimated load.
cwoutp outp vss 5f
cwoutn outn vss 5f
cwclk clk_sa vss 4f
cwsb sb vss 1f
cwrb rb vss 1f
cwq q vss 2f
cwqb qb vss 2f

.ends slicer
