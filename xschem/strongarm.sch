v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator, PMOS input} -400 -640 0 0 0.5 0.5 {}
N -200 -520 0 -520 {lab=vdd}
N 0 -520 0 -490 {lab=vdd}
N -200 -460 -40 -460 {lab=clk}
N 0 -430 0 -400 {lab=tail}
N -100 -400 0 -400 {lab=tail}
N 0 -400 100 -400 {lab=tail}
N -100 -400 -100 -380 {lab=tail}
N 100 -400 100 -380 {lab=tail}
N -220 -350 -140 -350 {lab=inp}
N 140 -350 220 -350 {lab=inn}
N -100 -320 -100 -290 {lab=dp}
N -100 -290 -100 -270 {lab=dp}
N -160 -290 -100 -290 {lab=dp}
N 100 -320 100 -290 {lab=dn}
N 100 -290 100 -270 {lab=dn}
N 100 -290 160 -290 {lab=dn}
N -100 -210 -100 -200 {lab=op}
N -100 -200 -100 -180 {lab=op}
N -100 -180 -100 -150 {lab=op}
N 100 -210 100 -200 {lab=on}
N 100 -200 100 -180 {lab=on}
N 100 -180 100 -150 {lab=on}
N -60 -240 -60 -160 {lab=on}
N -60 -160 -60 -120 {lab=on}
N 60 -240 60 -160 {lab=op}
N 60 -160 60 -120 {lab=op}
N -100 -200 60 -160 {lab=op}
N 100 -200 -60 -160 {lab=on}
N -160 -180 -100 -180 {lab=op}
N -280 -180 -160 -180 {lab=op}
N 100 -180 160 -180 {lab=on}
N 160 -180 280 -180 {lab=on}
N -280 -230 -280 -180 {lab=op}
N -280 -180 -280 -150 {lab=op}
N 280 -230 280 -180 {lab=on}
N 280 -180 280 -150 {lab=on}
N -320 -200 -320 -190 {lab=rb}
N -320 -190 -320 -180 {lab=rb}
N -400 -190 -320 -190 {lab=rb}
N 320 -200 320 -190 {lab=sb}
N 320 -190 320 -180 {lab=sb}
N 320 -190 400 -190 {lab=sb}
N -100 -90 -100 -60 {lab=vss}
N 100 -90 100 -60 {lab=vss}
N -200 -60 -100 -60 {lab=vss}
N -100 -60 100 -60 {lab=vss}
C {lab_wire.sym} 0 -400 0 0 {name=l28 lab=tail}
C {lab_wire.sym} -100 -290 0 0 {name=l29 lab=dp}
C {lab_wire.sym} 100 -290 0 0 {name=l30 lab=dn}
C {lab_wire.sym} -160 -180 0 0 {name=l31 lab=op}
C {lab_wire.sym} 160 -180 0 0 {name=l32 lab=on}
C {iopin.sym} -200 -520 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -60 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -460 0 0 {name=p3 lab=clk}
C {ipin.sym} -220 -350 0 0 {name=p4 lab=inp}
C {ipin.sym} 220 -350 0 1 {name=p5 lab=inn}
C {opin.sym} 400 -190 0 0 {name=p6 lab=sb}
C {opin.sym} -400 -190 0 1 {name=p7 lab=rb}
C {sky130_fd_pr/pfet_01v8.sym} -20 -460 0 0 {name=Mtail W=12 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -460 0 1 {name=l1 lab=vdd}
T {small drop at 1.5 V input common mode} 60 -480 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -350 0 0 {name=Minp W=6 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -100 -350 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -350 0 1 {name=Minn W=6 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 -350 0 0 {name=l3 lab=vdd}
T {width for speed at ss_cold, 0.77 V common mode} 260 -380 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 -240 0 1 {name=Mlatp W=1.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -100 -240 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -240 0 0 {name=Mlatn W=1.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 -240 0 1 {name=l5 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 -120 0 1 {name=Mregp W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -100 -120 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -120 0 0 {name=Mregn W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 -120 0 1 {name=l7 lab=vss}
T {latch PMOS at the LVT minimum length; NMOS small for speed, large enough to pull the losing side back} -160 -30 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} -180 -150 0 0 {name=Mrstop W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -150 0 0 {name=l11 lab=clk}
C {lab_pin.sym} -160 -150 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -160 -120 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -150 0 1 {name=Mrston W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -150 0 1 {name=l17 lab=clk}
C {lab_pin.sym} 160 -150 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 160 -120 0 0 {name=l19 lab=vss}
T {reset switches at minimum size} 120 -90 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} -180 -260 0 0 {name=Mrstdp W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -260 0 0 {name=l8 lab=clk}
C {lab_pin.sym} -160 -260 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -160 -230 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -260 0 1 {name=Mrstdn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -260 0 1 {name=l14 lab=clk}
C {lab_pin.sym} 160 -260 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 160 -230 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -150 0 0 {name=Minvsn W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 320 -120 0 1 {name=l27 lab=vss}
T {low threshold, fires early on the rising output} 360 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 300 -230 0 0 {name=Minvsp W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -260 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 320 -230 0 1 {name=l25 lab=vdd}
T {restores sb during reset only} 360 -270 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -150 0 1 {name=Minvrn W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -320 -150 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -320 -120 0 0 {name=l23 lab=vss}
T {low threshold, fires early on the rising output} -580 -110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} -300 -230 0 1 {name=Minvrp W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -260 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} -320 -230 0 0 {name=l21 lab=vdd}
T {restores rb during reset only} -560 -270 0 0 0.2 0.2 {layer=8}
