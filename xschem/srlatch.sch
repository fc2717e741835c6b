v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND SR latch} 0 -400 0 0 0.5 0.5 {}
T {q = !(sb & qb)} 80 -340 0 0 0.3 0.3 {}
T {qb = !(rb & q)} 760 -340 0 0 0.3 0.3 {}
N 40 -280 120 -280 {lab=vdd}
N 120 -280 150 -280 {lab=vdd}
N 150 -280 230 -280 {lab=vdd}
N 230 -280 260 -280 {lab=vdd}
N 260 -280 740 -280 {lab=vdd}
N 740 -280 770 -280 {lab=vdd}
N 770 -280 850 -280 {lab=vdd}
N 850 -280 880 -280 {lab=vdd}
N 120 -230 120 -280 {lab=vdd}
N 260 -230 260 -280 {lab=vdd}
N 740 -230 740 -280 {lab=vdd}
N 880 -230 880 -280 {lab=vdd}
N 120 -200 150 -200 {lab=vdd}
N 150 -200 150 -280 {lab=vdd}
N 260 -200 230 -200 {lab=vdd}
N 230 -200 230 -280 {lab=vdd}
N 740 -200 770 -200 {lab=vdd}
N 770 -200 770 -280 {lab=vdd}
N 880 -200 850 -200 {lab=vdd}
N 850 -200 850 -280 {lab=vdd}
N 120 -170 120 -140 {lab=q}
N 260 -170 260 -140 {lab=q}
N 120 -140 190 -140 {lab=q}
N 190 -140 260 -140 {lab=q}
N 190 -140 190 -90 {lab=q}
N 190 -140 190 -240 {lab=q}
N 260 -140 340 -140 {lab=q}
N 740 -170 740 -140 {lab=qb}
N 880 -170 880 -140 {lab=qb}
N 880 -140 810 -140 {lab=qb}
N 810 -140 740 -140 {lab=qb}
N 810 -140 810 -90 {lab=qb}
N 810 -140 810 -240 {lab=qb}
N 740 -140 660 -140 {lab=qb}
N 340 -140 660 -200 {lab=q}
N 340 -140 660 40 {lab=q}
N 660 -140 340 -200 {lab=qb}
N 660 -140 340 40 {lab=qb}
N 300 -200 340 -200 {lab=qb}
N 230 40 340 40 {lab=qb}
N 700 -200 660 -200 {lab=q}
N 770 40 660 40 {lab=q}
N 80 -200 60 -200 {lab=sb}
N 60 -200 60 -130 {lab=sb}
N 60 -130 60 -60 {lab=sb}
N 60 -60 150 -60 {lab=sb}
N 20 -130 60 -130 {lab=sb}
N 920 -200 940 -200 {lab=rb}
N 940 -200 940 -130 {lab=rb}
N 940 -130 940 -60 {lab=rb}
N 940 -60 850 -60 {lab=rb}
N 980 -130 940 -130 {lab=rb}
N 190 -30 190 10 {lab=xq}
N 810 -30 810 10 {lab=xqb}
N 190 40 170 40 {lab=vss}
N 170 40 170 70 {lab=vss}
N 170 70 190 70 {lab=vss}
N 190 70 190 120 {lab=vss}
N 810 40 830 40 {lab=vss}
N 830 40 830 70 {lab=vss}
N 830 70 810 70 {lab=vss}
N 810 70 810 120 {lab=vss}
N 190 -60 210 -60 {lab=vss}
N 810 -60 790 -60 {lab=vss}
N 40 120 190 120 {lab=vss}
N 190 120 810 120 {lab=vss}
C {iopin.sym} 40 -280 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 120 0 1 {name=p2 lab=vss}
C {ipin.sym} 20 -130 0 0 {name=p3 lab=sb}
C {ipin.sym} 980 -130 0 1 {name=p4 lab=rb}
C {opin.sym} 190 -240 3 0 {name=p5 lab=q}
C {opin.sym} 810 -240 3 0 {name=p6 lab=qb}
C {lab_wire.sym} 190 -10 0 0 {name=l1 lab=xq}
C {lab_wire.sym} 810 -10 0 1 {name=l2 lab=xqb}
C {lab_pin.sym} 210 -60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 790 -60 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=Mqp1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 -200 0 1 {name=Mqp2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 170 -60 0 0 {name=Mqn1 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 210 40 0 1 {name=Mqn2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 1 {name=Mqbp1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=Mqbp2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 830 -60 0 1 {name=Mqbn1 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 790 40 0 0 {name=Mqbn2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 um, one pull-up about as
strong as the NMOS stack} -20 -250 0 0 0.2 0.2 {layer=8}
T {2 um, as Mqp1} 280 -250 0 0 0.2 0.2 {layer=8}
T {1.3 um, narrower than the
rest, less load on sb} -40 -40 0 0 0.2 0.2 {layer=8}
T {2 um, the stack's lower
device at full width} 220 60 0 0 0.2 0.2 {layer=8}
T {2 um, as Mqbp1} 620 -250 0 0 0.2 0.2 {layer=8}
T {2 um, one pull-up about as
strong as the NMOS stack} 890 -250 0 0 0.2 0.2 {layer=8}
T {1.3 um, narrower than the
rest, less load on rb} 870 -40 0 0 0.2 0.2 {layer=8}
T {2 um, the stack's lower
device at full width} 650 60 0 0 0.2 0.2 {layer=8}
