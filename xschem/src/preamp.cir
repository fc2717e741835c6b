* preamp: NMOS pair with a regenerative PMOS load
.ports vdd:inout vss:inout pp:in pn:in vbn:in outp:out outn:out

* tail and pair
Mtail tail vbn vss vss nfet_01v8 W=90 L=1 nf=15 ; 15 x the bias diode, overdrive 0.15 V for headroom at ss_cold
Minp outn pp tail vss nfet_01v8_lvt W=20 L=0.4 nf=4 ; gm/Id near 12, 8 um2 for 2.7 mV offset sigma
Minn outp pn tail vss nfet_01v8_lvt W=20 L=0.4 nf=4 ; gm/Id near 12, 8 um2 for 2.7 mV offset sigma

* regenerative load
Mdiop outp outp vdd vdd pfet_01v8_lvt W=10.5 L=0.35 nf=7 ; diode load, strong inversion, sized for C_out
Mdion outn outn vdd vdd pfet_01v8_lvt W=10.5 L=0.35 nf=7 ; diode load, strong inversion, sized for C_out
Mccp outp outn vdd vdd pfet_01v8_lvt W=7.5 L=0.35 nf=5 ; cross-coupled, k = 5/7 in equal fingers
Mccn outn outp vdd vdd pfet_01v8_lvt W=7.5 L=0.35 nf=5 ; cross-coupled, k = 5/7 in equal fingers

* wiring
Cwp outp vss 5f ; estimated wire load
Cwn outn vss 5f ; estimated wire load
Cwt tail vss 3f ; estimated wire load
.end
