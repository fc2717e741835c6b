* trimdac: 6-bit binary-weighted trim current into the preamp outputs
.ports vdd:inout vss:inout cal:in code0:in code1:in code2:in code3:in code4:in code5:in vbn_trim:in vcas:in outp:inout outn:inout

* bit and cal inverters
Mipb0 codeb0 code0 vdd vdd pfet_01v8 W=0.84 L=0.15
Minb0 codeb0 code0 vss vss nfet_01v8 W=0.42 L=0.15
Mipb1 codeb1 code1 vdd vdd pfet_01v8 W=0.84 L=0.15
Minb1 codeb1 code1 vss vss nfet_01v8 W=0.42 L=0.15
Mipb2 codeb2 code2 vdd vdd pfet_01v8 W=0.84 L=0.15
Minb2 codeb2 code2 vss vss nfet_01v8 W=0.42 L=0.15
Mipb3 codeb3 code3 vdd vdd pfet_01v8 W=0.84 L=0.15
Minb3 codeb3 code3 vss vss nfet_01v8 W=0.42 L=0.15
Mipb4 codeb4 code4 vdd vdd pfet_01v8 W=0.84 L=0.15
Minb4 codeb4 code4 vss vss nfet_01v8 W=0.42 L=0.15
Mipb5 codeb5 code5 vdd vdd pfet_01v8 W=0.84 L=0.15
Minb5 codeb5 code5 vss vss nfet_01v8 W=0.42 L=0.15
Mipcal calb cal vdd vdd pfet_01v8 W=0.84 L=0.15
Mincal calb cal vss vss nfet_01v8 W=0.42 L=0.15

* Each cell is 2^k repeated unit devices, not one wide device. The kit's model
* gives a 32 um device 17 to 27% more current than 32 devices of 1 um, which
* would put several steps of error on the 31/32 carry.

* bit 0, 1 unit
Mu0[1] src0 vbn_trim vss vss nfet_01v8 W=2 L=20 ; unit, 40 um2 for about 0.65% current match
Mcas0 cas0 vcas src0 vss nfet_01v8_lvt W=0.42 L=0.5 nf=1 ; cascode, a 0.42 um finger a unit
Msp0 outp code0 cas0 vss nfet_01v8_lvt W=0.42 L=0.15 ; to outp when the bit is 1
Msn0 outn codeb0 cas0 vss nfet_01v8_lvt W=0.42 L=0.15 ; to outn when the bit is 0

* bit 1, 2 units
Mu1[2] src1 vbn_trim vss vss nfet_01v8 W=2 L=20 ; unit, 40 um2 for about 0.65% current match
Mcas1 cas1 vcas src1 vss nfet_01v8_lvt W=0.84 L=0.5 nf=2 ; cascode, a 0.42 um finger a unit
Msp1 outp code1 cas1 vss nfet_01v8_lvt W=0.42 L=0.15 ; to outp when the bit is 1
Msn1 outn codeb1 cas1 vss nfet_01v8_lvt W=0.42 L=0.15 ; to outn when the bit is 0

* bit 2, 4 units
Mu2[4] src2 vbn_trim vss vss nfet_01v8 W=2 L=20 ; unit, 40 um2 for about 0.65% current match
Mcas2 cas2 vcas src2 vss nfet_01v8_lvt W=1.68 L=0.5 nf=4 ; cascode, a 0.42 um finger a unit
Msp2 outp code2 cas2 vss nfet_01v8_lvt W=0.42 L=0.15 ; to outp when the bit is 1
Msn2 outn codeb2 cas2 vss nfet_01v8_lvt W=0.42 L=0.15 ; to outn when the bit is 0

* bit 3, 8 units
Mu3[8] src3 vbn_trim vss vss nfet_01v8 W=2 L=20 ; unit, 40 um2 for about 0.65% current match
Mcas3 cas3 vcas src3 vss nfet_01v8_lvt W=3.36 L=0.5 nf=8 ; cascode, a 0.42 um finger a unit
Msp3 outp code3 cas3 vss nfet_01v8_lvt W=0.42 L=0.15 ; to outp when the bit is 1
Msn3 outn codeb3 cas3 vss nfet_01v8_lvt W=0.42 L=0.15 ; to outn when the bit is 0

* bit 4, 16 units
Mu4[16] src4 vbn_trim vss vss nfet_01v8 W=2 L=20 ; unit, 40 um2 for about 0.65% current match
Mcas4 cas4 vcas src4 vss nfet_01v8_lvt W=6.72 L=0.5 nf=16 ; cascode, a 0.42 um finger a unit
Msp4 outp code4 cas4 vss nfet_01v8_lvt W=0.42 L=0.15 ; to outp when the bit is 1
Msn4 outn codeb4 cas4 vss nfet_01v8_lvt W=0.42 L=0.15 ; to outn when the bit is 0

* bit 5, 32 units
Mu5[32] src5 vbn_trim vss vss nfet_01v8 W=2 L=20 ; unit, 40 um2 for about 0.65% current match
Mcas5 cas5 vcas src5 vss nfet_01v8_lvt W=13.44 L=0.5 nf=32 ; cascode, a 0.42 um finger a unit
Msp5 outp code5 cas5 vss nfet_01v8_lvt W=0.42 L=0.15 ; to outp when the bit is 1, narrow since its drain loads outp
Msn5 outn codeb5 cas5 vss nfet_01v8_lvt W=0.42 L=0.15 ; to outn when the bit is 0, narrow since its drain loads outn

* fixed unit on outn, so that code 32 is balanced
Muf srcf vbn_trim vss vss nfet_01v8 W=2 L=20 ; unit
Mcasf casf vcas srcf vss nfet_01v8_lvt W=0.42 L=0.5 ; cascode
Mspf outp vss casf vss nfet_01v8_lvt W=0.42 L=0.15 ; always off, balances the load on outp
Msnf outn vdd casf vss nfet_01v8_lvt W=0.42 L=0.15 ; always on

* half units, both on outn while cal is high
Muh1a srch1 vbn_trim mh1 vss nfet_01v8 W=2 L=20 ; two units in series, 0.475 of a unit at every corner
Muh1b mh1 vbn_trim vss vss nfet_01v8 W=2 L=20
Mcash1 cash1 vcas srch1 vss nfet_01v8_lvt W=0.42 L=0.5 ; cascode
Msph1 outp vss cash1 vss nfet_01v8_lvt W=0.42 L=0.15 ; always off, balances the load on outp
Msnh1 outn vdd cash1 vss nfet_01v8_lvt W=0.42 L=0.15 ; always on
Muh2a srch2 vbn_trim mh2 vss nfet_01v8 W=2 L=20 ; half unit
Muh2b mh2 vbn_trim vss vss nfet_01v8 W=2 L=20
Mcash2 cash2 vcas srch2 vss nfet_01v8_lvt W=0.42 L=0.5 ; cascode
Msph2 outp calb cash2 vss nfet_01v8_lvt W=0.42 L=0.15 ; on outp once calibrated
Msnh2 outn cal cash2 vss nfet_01v8_lvt W=0.42 L=0.15 ; on outn during calibration

* wiring
Cwp outp vss 1f ; estimated wire load
Cwn outn vss 1f ; estimated wire load
Cwtrim vbn_trim vss 10f ; estimated wire load
Cwcas vcas vss 5f ; estimated wire load
Cwc0 cas0 vss 1f ; estimated wire load
Cwc1 cas1 vss 1f ; estimated wire load
Cwc2 cas2 vss 1f ; estimated wire load
Cwc3 cas3 vss 1f ; estimated wire load
Cwc4 cas4 vss 1f ; estimated wire load
Cwc5 cas5 vss 1f ; estimated wire load
.end
