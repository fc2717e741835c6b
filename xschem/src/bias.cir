* bias: tail and trim mirrors from the bench current
.ports vdd:inout vss:inout ibias:in vbn:out vbn_trim:out vcas:out

* tail mirror
Mdio ibias ibias vss vss nfet_01v8 W=6 L=1 ; 20 uA, same 6 um fingers as the tail
Rflt ibias vbn vss res_high_po_0p69 L=20 ; about 10 kohm, filters the tail gate

* copy for the trim through the PMOS mirror
Mcopy pgate vbn vss vss nfet_01v8 W=6 L=1 ; 1:1 copy of ibias, L of its diode
Mpdio pgate pgate vdd vdd pfet_01v8 W=40 L=2 ; long for a low output conductance
Mpout vcas pgate vdd vdd pfet_01v8 W=39.4 L=2 ; 1.5% short of the diode, sets Iu between reach and step
Rcas vcas vbn_trim vss res_high_po_0p69 L=20 ; about 10 kohm, 0.2 V of cascode lift

* trim diode, built of the trim DAC's own unit so that the ratio holds at every corner
Mtdio[22] vbn_trim vbn_trim vss vss nfet_01v8 W=2 L=20 ; unit, 22 of them give Iu of about ibias/22

* wiring
Cwbn vbn vss 5f ; estimated wire load
Cwtrim vbn_trim vss 5f ; estimated wire load
Cwcas vcas vss 5f ; estimated wire load
.end
