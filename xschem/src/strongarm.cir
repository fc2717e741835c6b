* StrongARM comparator, PMOS input
.ports vdd:inout vss:inout clk:in inp:in inn:in sb:out rb:out

* clocked tail
Mtail tail clk vdd vdd pfet_01v8 W=12 L=0.15 nf=4 ; small drop at 1.5 V input common mode

* input pair
Minp dp inp tail vdd pfet_01v8_lvt W=6 L=0.35 nf=2 ; width for speed at ss_cold and 0.83 V common mode
Minn dn inn tail vdd pfet_01v8_lvt W=6 L=0.35 nf=2 ; width for speed at ss_cold and 0.83 V common mode

* cross-coupled inverters
Mlatp op on dp vdd pfet_01v8_lvt W=1.5 L=0.35
Mlatn on op dn vdd pfet_01v8_lvt W=1.5 L=0.35
Mregp op on vss vss nfet_01v8_lvt W=0.7 L=0.15 ; small for speed, large enough to pull the losing side back
Mregn on op vss vss nfet_01v8_lvt W=0.7 L=0.15 ; small for speed, large enough to pull the losing side back

* reset switches
Mrstop op clk vss vss nfet_01v8 W=0.42 L=0.15
Mrston on clk vss vss nfet_01v8 W=0.42 L=0.15
Mrstdp dp clk vss vss nfet_01v8 W=0.42 L=0.15
Mrstdn dn clk vss vss nfet_01v8 W=0.42 L=0.15

* output inverters
Minvsn sb on vss vss nfet_01v8_lvt W=1.3 L=0.15 ; low threshold, fires early on the rising output
Minvsp sb on vdd vdd pfet_01v8 W=0.42 L=0.15 ; restores sb during reset only
Minvrn rb op vss vss nfet_01v8_lvt W=1.3 L=0.15 ; low threshold, fires early on the rising output
Minvrp rb op vdd vdd pfet_01v8 W=0.42 L=0.15 ; restores rb during reset only

* wiring
Cwop op vss 1f ; estimated wire load
Cwon on vss 1f ; estimated wire load
Cwdp dp vss 1f ; estimated wire load
Cwdn dn vss 1f ; estimated wire load
Cwtail tail vss 1f ; estimated wire load
Cwsb sb vss 1f ; estimated wire load
Cwrb rb vss 1f ; estimated wire load
.end
