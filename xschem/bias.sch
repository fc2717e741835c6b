v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: tail and trim mirrors from the bench current} 0 -200 0 0 0.5 0.5 {}
N 0 100 100 100 {lab=ibias}
N 100 100 140 100 {lab=ibias}
N 100 100 100 140 {lab=ibias}
N 100 140 100 170 {lab=ibias}
N 60 200 60 140 {lab=ibias}
N 60 140 100 140 {lab=ibias}
N 200 100 240 100 {lab=vbn}
N 240 100 240 150 {lab=vbn}
N 240 150 240 200 {lab=vbn}
N 200 150 240 150 {lab=vbn}
N 200 150 200 170 {lab=vbn}
N 240 100 240 60 {lab=vbn}
N 280 10 280 40 {lab=pgate}
N 280 40 280 170 {lab=pgate}
N 280 40 380 40 {lab=pgate}
N 380 40 380 -20 {lab=pgate}
N 320 -20 380 -20 {lab=pgate}
N 380 -20 440 -20 {lab=pgate}
N 480 10 480 40 {lab=vcas}
N 480 40 480 70 {lab=vcas}
N 480 40 560 40 {lab=vcas}
N 560 40 640 40 {lab=vcas}
N 480 130 480 180 {lab=vbn_trim}
N 480 180 480 210 {lab=vbn_trim}
N 440 180 480 180 {lab=vbn_trim}
N 440 240 440 180 {lab=vbn_trim}
N 440 180 400 180 {lab=vbn_trim}
N 400 180 360 180 {lab=vbn_trim}
N 400 180 400 200 {lab=vbn_trim}
N 200 -80 260 -80 {lab=vdd}
N 260 -80 280 -80 {lab=vdd}
N 280 -80 480 -80 {lab=vdd}
N 480 -80 500 -80 {lab=vdd}
N 280 -50 280 -80 {lab=vdd}
N 280 -20 260 -20 {lab=vdd}
N 260 -20 260 -80 {lab=vdd}
N 480 -50 480 -80 {lab=vdd}
N 480 -20 500 -20 {lab=vdd}
N 500 -20 500 -80 {lab=vdd}
N 40 300 100 300 {lab=vss}
N 100 300 120 300 {lab=vss}
N 120 300 170 300 {lab=vss}
N 170 300 200 300 {lab=vss}
N 200 300 280 300 {lab=vss}
N 280 300 300 300 {lab=vss}
N 300 300 400 300 {lab=vss}
N 400 300 480 300 {lab=vss}
N 480 300 500 300 {lab=vss}
N 500 300 520 300 {lab=vss}
N 520 300 560 300 {lab=vss}
N 100 230 100 300 {lab=vss}
N 100 200 120 200 {lab=vss}
N 120 200 120 300 {lab=vss}
N 170 120 170 300 {lab=vss}
N 200 230 200 300 {lab=vss}
N 280 230 280 300 {lab=vss}
N 280 200 300 200 {lab=vss}
N 300 200 300 300 {lab=vss}
N 400 260 400 300 {lab=vss}
N 480 270 480 300 {lab=vss}
N 480 240 500 240 {lab=vss}
N 500 240 500 300 {lab=vss}
N 500 100 520 100 {lab=vss}
N 520 100 520 300 {lab=vss}
N 560 100 560 300 {lab=vss}
C {iopin.sym} 200 -80 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 300 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 100 0 0 {name=p3 lab=ibias}
C {opin.sym} 240 60 3 0 {name=p4 lab=vbn}
C {opin.sym} 360 180 0 1 {name=p5 lab=vbn_trim}
C {opin.sym} 640 40 0 0 {name=p6 lab=vcas}
C {lab_wire.sym} 330 40 0 0 {name=l1 lab=pgate}
C {sky130_fd_pr/nfet_01v8.sym} 80 200 0 0 {name=Mdio W=4.8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 170 100 3 0 {name=Rflt model=res_high_po_0p69 spiceprefix=X mult=1 L=20}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=Mcopy W=5.4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -20 0 1 {name=Mpdio W=40 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 -20 0 0 {name=Mpout W=39.4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 100 0 1 {name=Rcas model=res_high_po_0p69 spiceprefix=X mult=1 L=20}
C {sky130_fd_pr/nfet_01v8.sym} 460 240 0 0 {name=Mtdio[21:0] W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 200 200 0 0 {name=Cwbn m=1 value=5f}
C {capa.sym} 400 230 0 0 {name=Cwtrim m=1 value=5f}
C {capa.sym} 560 70 0 0 {name=Cwcas m=1 value=5f}
T {20 uA at 4.8 um, so the tail's
90 um carry about 370 uA} -80 240 0 0 0.2 0.2 {layer=8}
T {about 10 kohm,
filters the tail gate} 110 40 0 0 0.2 0.2 {layer=8}
T {22.5 uA, Iu follows the
pair's gm, L of its diode} 200 320 0 0 0.2 0.2 {layer=8}
T {long for a low
output conductance} 160 -50 0 0 0.2 0.2 {layer=8}
T {1.5% short of the diode, sets
Iu between reach and step} 520 -60 0 0 0.2 0.2 {layer=8}
T {about 10 kohm,
0.2 V of cascode lift} 530 110 0 0 0.2 0.2 {layer=8}
T {22 units of the trim DAC's own device,
Iu of about 1 uA at every corner} 380 320 0 0 0.2 0.2 {layer=8}
T {estimated wire loads} 640 60 0 0 0.2 0.2 {layer=8}
N 20 390 100 390 {lab=vdd}
N 100 390 120 390 {lab=vdd}
N 120 390 280 390 {lab=vdd}
N 280 390 300 390 {lab=vdd}
N 20 560 100 560 {lab=vss}
N 100 560 120 560 {lab=vss}
N 120 560 460 560 {lab=vss}
N 460 560 480 560 {lab=vss}
N 480 560 640 560 {lab=vss}
N 640 560 660 560 {lab=vss}
N 660 560 820 560 {lab=vss}
N 820 560 840 560 {lab=vss}
N 840 560 1000 560 {lab=vss}
N 1000 560 1020 560 {lab=vss}
N 0 470 60 470 {lab=pd}
N 60 440 60 470 {lab=pd}
N 60 470 60 500 {lab=pd}
N 100 470 160 470 {lab=pdb}
N 100 390 100 410 {lab=vdd}
N 100 440 120 440 {lab=vdd}
N 120 390 120 440 {lab=vdd}
N 100 530 100 560 {lab=vss}
N 100 500 120 500 {lab=vss}
N 120 500 120 560 {lab=vss}
N 280 390 280 410 {lab=vdd}
N 280 440 300 440 {lab=vdd}
N 300 390 300 440 {lab=vdd}
N 220 440 240 440 {lab=pdb}
N 280 470 340 470 {lab=pgate}
N 460 530 460 560 {lab=vss}
N 460 500 480 500 {lab=vss}
N 480 500 480 560 {lab=vss}
N 400 500 420 500 {lab=pd}
N 460 470 520 470 {lab=ibias}
N 640 530 640 560 {lab=vss}
N 640 500 660 500 {lab=vss}
N 660 500 660 560 {lab=vss}
N 580 500 600 500 {lab=pd}
N 640 470 700 470 {lab=vbn}
N 820 530 820 560 {lab=vss}
N 820 500 840 500 {lab=vss}
N 840 500 840 560 {lab=vss}
N 760 500 780 500 {lab=pd}
N 820 470 880 470 {lab=vcas}
C {ipin.sym} 0 470 0 0 {name=p7 lab=pd}
C {lab_pin.sym} 20 390 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 560 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 160 470 0 1 {name=l4 lab=pdb}
C {lab_pin.sym} 220 440 0 0 {name=l5 lab=pdb}
C {lab_pin.sym} 340 470 0 1 {name=l6 lab=pgate}
C {lab_pin.sym} 400 500 0 0 {name=l7 lab=pd}
C {lab_pin.sym} 520 470 0 1 {name=l8 lab=ibias}
C {lab_pin.sym} 580 500 0 0 {name=l9 lab=pd}
C {lab_pin.sym} 700 470 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} 760 500 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 880 470 0 1 {name=l12 lab=vcas}
C {sky130_fd_pr/pfet_01v8.sym} 80 440 0 0 {name=Minvp W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 500 0 0 {name=Minvn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=Mpgsw W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 500 0 0 {name=Mibsw W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 500 0 0 {name=Mbnsw W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=Mcassw W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {power-down} 0 340 0 0 0.4 0.4 {}
T {minimum size, pdb drives
one gate} -60 600 0 0 0.2 0.2 {layer=8}
T {pgate to vdd, so Mpdio and
Mpout carry no current} 200 600 0 0 0.2 0.2 {layer=8}
T {holds the pin while the
bench current is off} 400 600 0 0 0.2 0.2 {layer=8}
T {tail gate and Mcopy off} 580 600 0 0 0.2 0.2 {layer=8}
T {cascode gates off} 760 600 0 0 0.2 0.2 {layer=8}
T {0.5 um long, for low leakage
into the mirror nodes when off} 440 390 0 0 0.2 0.2 {layer=8}
N 1000 530 1000 560 {lab=vss}
N 1000 500 1020 500 {lab=vss}
N 1020 500 1020 560 {lab=vss}
N 940 500 960 500 {lab=pd}
N 1000 470 1060 470 {lab=vbn_trim}
C {lab_pin.sym} 940 500 0 0 {name=l13 lab=pd}
C {lab_pin.sym} 1060 470 0 1 {name=l14 lab=vbn_trim}
C {sky130_fd_pr/nfet_01v8.sym} 980 500 0 0 {name=Mtrimsw W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {empties the 30 pF of trim gates in
about 40 ns, so the trim current stops
with pd and not through Rcas over a few us} 940 600 0 0 0.2 0.2 {layer=8}
