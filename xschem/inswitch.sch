v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input switches} -300 -320 0 0 0.5 0.5 {}
T {series gates, on while cal is low} 130 -270 0 0 0.25 0.25 {}
T {shunt gates, on while cal is high} 350 -270 0 0 0.25 0.25 {}
N -260 -100 -180 -100 {lab=vdd}
N -180 -100 -160 -100 {lab=vdd}
N -180 -70 -180 -100 {lab=vdd}
N -180 -40 -160 -40 {lab=vdd}
N -160 -40 -160 -100 {lab=vdd}
N -180 -10 -180 10 {lab=calb}
N -180 10 -180 30 {lab=calb}
N -180 10 -120 10 {lab=calb}
N -120 10 -80 10 {lab=calb}
N -220 -40 -240 -40 {lab=cal}
N -240 -40 -240 10 {lab=cal}
N -240 10 -240 60 {lab=cal}
N -240 60 -220 60 {lab=cal}
N -300 10 -240 10 {lab=cal}
N -180 90 -180 120 {lab=vss}
N -180 60 -160 60 {lab=vss}
N -160 60 -160 120 {lab=vss}
N -260 120 -180 120 {lab=vss}
N -180 120 -160 120 {lab=vss}
N -160 120 -120 120 {lab=vss}
N -120 70 -120 120 {lab=vss}
N 80 -90 170 -90 {lab=inp}
N 170 -180 170 -90 {lab=inp}
N 170 -90 170 0 {lab=inp}
N 200 0 200 20 {lab=inp}
N 200 20 170 20 {lab=inp}
N 170 20 170 0 {lab=inp}
N 230 -180 230 -90 {lab=pp}
N 230 -90 230 0 {lab=pp}
N 370 -180 370 -90 {lab=pp}
N 370 -90 370 0 {lab=pp}
N 230 -90 300 -90 {lab=pp}
N 300 -90 370 -90 {lab=pp}
N 300 -90 300 -220 {lab=pp}
N 300 -90 300 -70 {lab=pp}
N 430 -180 430 0 {lab=vcm}
N 430 0 430 20 {lab=vcm}
N 430 20 430 40 {lab=vcm}
N 430 40 430 80 {lab=vcm}
N 430 80 430 260 {lab=vcm}
N 430 260 430 280 {lab=vcm}
N 430 40 520 40 {lab=vcm}
N 400 0 400 20 {lab=vcm}
N 400 20 430 20 {lab=vcm}
N 400 260 400 280 {lab=vcm}
N 400 280 430 280 {lab=vcm}
N 80 170 170 170 {lab=inn}
N 170 80 170 170 {lab=inn}
N 170 170 170 260 {lab=inn}
N 200 260 200 280 {lab=inn}
N 200 280 170 280 {lab=inn}
N 170 280 170 260 {lab=inn}
N 230 80 230 170 {lab=pn}
N 230 170 230 260 {lab=pn}
N 370 80 370 170 {lab=pn}
N 370 170 370 260 {lab=pn}
N 230 170 300 170 {lab=pn}
N 300 170 370 170 {lab=pn}
N 300 170 300 320 {lab=pn}
N 300 170 300 150 {lab=pn}
N 200 -180 200 -200 {lab=vss}
N 400 -180 400 -200 {lab=vss}
N 200 80 200 60 {lab=vss}
N 400 80 400 60 {lab=vss}
N 200 -140 200 -110 {lab=calb}
N 200 -40 200 -70 {lab=cal}
N 400 -140 400 -110 {lab=cal}
N 400 -40 400 -70 {lab=calb}
N 200 120 200 150 {lab=calb}
N 200 220 200 190 {lab=cal}
N 400 120 400 150 {lab=cal}
N 400 220 400 190 {lab=calb}
C {iopin.sym} -260 -100 0 1 {name=p1 lab=vdd}
C {iopin.sym} -260 120 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 10 0 0 {name=p3 lab=cal}
C {iopin.sym} 80 -90 0 1 {name=p4 lab=inp}
C {iopin.sym} 80 170 0 1 {name=p5 lab=inn}
C {iopin.sym} 520 40 0 0 {name=p6 lab=vcm}
C {iopin.sym} 300 -220 3 0 {name=p7 lab=pp}
C {iopin.sym} 300 320 1 0 {name=p8 lab=pn}
C {lab_pin.sym} -80 10 0 1 {name=l1 lab=calb}
C {lab_pin.sym} 200 -200 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 400 -200 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 200 60 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 400 60 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 300 -10 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 300 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 200 -110 0 0 {name=l8 lab=calb}
C {lab_pin.sym} 200 -70 0 0 {name=l9 lab=cal}
C {lab_pin.sym} 400 -110 0 1 {name=l10 lab=cal}
C {lab_pin.sym} 400 -70 0 1 {name=l11 lab=calb}
C {lab_pin.sym} 200 150 0 0 {name=l12 lab=calb}
C {lab_pin.sym} 200 190 0 0 {name=l13 lab=cal}
C {lab_pin.sym} 400 150 0 1 {name=l14 lab=cal}
C {lab_pin.sym} 400 190 0 1 {name=l15 lab=calb}
C {sky130_fd_pr/nfet_01v8.sym} -200 60 0 0 {name=Mcbn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -200 -40 0 0 {name=Mcbp W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -20 3 1 {name=Msp W=26 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 240 3 1 {name=Msn W=26 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -160 1 1 {name=Mnsp W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 1 1 {name=Mnsn W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -160 3 0 {name=Mshp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 3 0 {name=Mshn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -20 1 0 {name=Mshpp W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 240 1 0 {name=Mshpn W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {capa.sym} 300 -40 0 0 {name=Cwpp m=1 value=2f}
C {capa.sym} 300 120 2 0 {name=Cwpn m=1 value=2f}
C {capa.sym} -120 40 0 0 {name=Cwcal m=1 value=1f}
T {1 um, drives gates only} -330 70 0 0 0.2 0.2 {layer=8}
T {2 um, about twice the NMOS
for a symmetric calb} -330 -60 0 0 0.2 0.2 {layer=8}
T {helps at tt and ff only} 0 -220 0 0 0.2 0.2 {layer=8}
T {at most 600 ohm at ss_cold,
well at the input} 0 -50 0 0 0.2 0.2 {layer=8}
T {helps at tt and ff only} 0 40 0 0 0.2 0.2 {layer=8}
T {at most 600 ohm at ss_cold,
well at the input} 0 210 0 0 0.2 0.2 {layer=8}
T {1 um, helper beside
the 16 um PMOS} 450 -220 0 0 0.2 0.2 {layer=8}
T {isolation with cal high,
well at vcm} 450 -40 0 0 0.2 0.2 {layer=8}
T {1 um, as Mshp} 450 90 0 0 0.2 0.2 {layer=8}
T {isolation with cal high,
well at vcm} 450 220 0 0 0.2 0.2 {layer=8}
T {estimated wire loads} 320 -28 0 0 0.2 0.2 {layer=8}
T {estimated wire load} -110 62 0 0 0.2 0.2 {layer=8}
