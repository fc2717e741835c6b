v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp: NMOS pair with a regenerative PMOS load} -300 -520 0 0 0.5 0.5 {}
C {iopin.sym} -80 -380 0 1 {name=p1 lab=vdd}
C {iopin.sym} 200 120 0 1 {name=p2 lab=vss}
C {ipin.sym} 100 -100 0 0 {name=p3 lab=pp}
C {ipin.sym} 560 -100 0 1 {name=p4 lab=pn}
C {ipin.sym} 200 50 0 0 {name=p5 lab=vbn}
C {opin.sym} 740 -220 0 0 {name=p6 lab=outp}
C {opin.sym} -80 -220 0 1 {name=p7 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 310 50 0 0 {name=Mtail W=90 L=1 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=Minp W=20 L=0.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -100 0 1 {name=Minn W=20 L=0.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -300 0 1 {name=Mdiop W=10.5 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=Mdion W=10.5 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -300 0 0 {name=Mccp W=7 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -300 0 1 {name=Mccn W=7 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 270 -20 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 250 -100 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 410 -100 0 0 {name=l2 lab=vss}
T {diode load, 6 fingers of 1.75 um,
kept at 10.5 um for the output CM} -260 -340 0 0 0.2 0.2 {layer=8}
T {diode load, 6 fingers of 1.75 um,
kept at 10.5 um for the output CM} 730 -340 0 0 0.2 0.2 {layer=8}
T {cross-coupled loads, k = 4/6 in equal fingers:
gm_d - gm_c 151 to 179 uS at ss_hot, 407 to
466 MHz extracted for 0.9 dB of gain} 250 -420 0 0 0.2 0.2 {layer=8}
T {gm/Id near 12, 8 um2 for
2.7 mV offset sigma} -120 -80 0 0 0.2 0.2 {layer=8}
T {gm/Id near 12, 8 um2 for
2.7 mV offset sigma} 620 -80 0 0 0.2 0.2 {layer=8}
T {about 370 uA, 18.75 x the 4.8 um bias diode,
low overdrive for headroom at ss_cold} 420 70 0 0 0.2 0.2 {layer=8}
N -80 -380 20 -380 {lab=vdd}
N 20 -380 60 -380 {lab=vdd}
N 60 -380 180 -380 {lab=vdd}
N 180 -380 220 -380 {lab=vdd}
N 220 -380 440 -380 {lab=vdd}
N 440 -380 480 -380 {lab=vdd}
N 480 -380 600 -380 {lab=vdd}
N 600 -380 640 -380 {lab=vdd}
N 20 -380 20 -330 {lab=vdd}
N 20 -300 60 -300 {lab=vdd}
N 60 -300 60 -380 {lab=vdd}
N 220 -380 220 -330 {lab=vdd}
N 220 -300 180 -300 {lab=vdd}
N 180 -300 180 -380 {lab=vdd}
N 440 -380 440 -330 {lab=vdd}
N 440 -300 480 -300 {lab=vdd}
N 480 -300 480 -380 {lab=vdd}
N 640 -380 640 -330 {lab=vdd}
N 640 -300 600 -300 {lab=vdd}
N 600 -300 600 -380 {lab=vdd}
N -20 -300 -20 -220 {lab=outn}
N 20 -270 20 -220 {lab=outn}
N 220 -270 220 -220 {lab=outn}
N 220 -130 220 -220 {lab=outn}
N -80 -220 -20 -220 {lab=outn}
N -20 -220 20 -220 {lab=outn}
N 20 -220 220 -220 {lab=outn}
N 220 -220 300 -220 {lab=outn}
N 300 -220 300 -240 {lab=outn}
N 300 -240 360 -300 {lab=outn}
N 360 -300 400 -300 {lab=outn}
N 680 -300 680 -220 {lab=outp}
N 640 -270 640 -220 {lab=outp}
N 440 -270 440 -220 {lab=outp}
N 440 -130 440 -220 {lab=outp}
N 740 -220 680 -220 {lab=outp}
N 680 -220 640 -220 {lab=outp}
N 640 -220 440 -220 {lab=outp}
N 440 -220 360 -220 {lab=outp}
N 360 -220 360 -240 {lab=outp}
N 360 -240 300 -300 {lab=outp}
N 300 -300 260 -300 {lab=outp}
N 100 -100 180 -100 {lab=pp}
N 560 -100 480 -100 {lab=pn}
N 220 -100 250 -100 {lab=vss}
N 440 -100 410 -100 {lab=vss}
N 220 -70 220 -20 {lab=tail}
N 440 -70 440 -20 {lab=tail}
N 220 -20 270 -20 {lab=tail}
N 270 -20 330 -20 {lab=tail}
N 330 -20 440 -20 {lab=tail}
N 330 -20 330 20 {lab=tail}
N 200 50 290 50 {lab=vbn}
N 330 50 370 50 {lab=vss}
N 370 50 370 120 {lab=vss}
N 330 80 330 120 {lab=vss}
N 200 120 330 120 {lab=vss}
N 330 120 370 120 {lab=vss}
