* input switches
.ports vdd:inout vss:inout cal:in inp:inout inn:inout vcm:inout pp:inout pn:inout

* cal_b
Mcbn calb cal vss vss nfet_01v8 W=1 L=0.15
Mcbp calb cal vdd vdd pfet_01v8 W=2 L=0.15

* series gates, on while cal is low
Msp pp cal inp inp pfet_01v8_lvt W=26 L=0.35 nf=4 ; at most 600 ohm at ss_cold, well at the input
Msn pn cal inn inn pfet_01v8_lvt W=26 L=0.35 nf=4 ; at most 600 ohm at ss_cold, well at the input
Mnsp pp calb inp vss nfet_01v8_lvt W=4 L=0.15 nf=2 ; helps at tt and ff only
Mnsn pn calb inn vss nfet_01v8_lvt W=4 L=0.15 nf=2 ; helps at tt and ff only

* shunt gates, on while cal is high
Mshp pp cal vcm vss nfet_01v8_lvt W=1 L=0.15
Mshn pn cal vcm vss nfet_01v8_lvt W=1 L=0.15
Mshpp pp calb vcm vcm pfet_01v8_lvt W=16 L=0.35 nf=4 ; isolation with cal high, well at vcm
Mshpn pn calb vcm vcm pfet_01v8_lvt W=16 L=0.35 nf=4 ; isolation with cal high, well at vcm

* wiring
Cwpp pp vss 2f ; estimated wire load
Cwpn pn vss 2f ; estimated wire load
Cwcal calb vss 1f ; estimated wire load
.end
