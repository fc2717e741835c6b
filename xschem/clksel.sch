v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock select} -400 -400 0 0 0.5 0.5 {}
T {ncal = !(clk_cal & cal)} -20 -340 0 0 0.3 0.3 {}
T {ndata = !(clk_data & calb)} -20 140 0 0 0.3 0.3 {}
T {clk = !(ncal & ndata)} 480 -340 0 0 0.3 0.3 {}
N -400 -280 -280 -280 {lab=vdd}
N -280 -280 -250 -280 {lab=vdd}
N -250 -280 20 -280 {lab=vdd}
N 20 -280 50 -280 {lab=vdd}
N 50 -280 130 -280 {lab=vdd}
N 130 -280 160 -280 {lab=vdd}
N 160 -280 520 -280 {lab=vdd}
N 520 -280 550 -280 {lab=vdd}
N 550 -280 630 -280 {lab=vdd}
N 630 -280 660 -280 {lab=vdd}
N -400 120 -280 120 {lab=vss}
N -280 120 -250 120 {lab=vss}
N -250 120 90 120 {lab=vss}
N 90 120 300 120 {lab=vss}
N 300 120 590 120 {lab=vss}
N -280 -230 -280 -280 {lab=vdd}
N -280 -200 -250 -200 {lab=vdd}
N -250 -200 -250 -280 {lab=vdd}
N -280 -170 -280 -100 {lab=calb}
N -280 -100 -280 -30 {lab=calb}
N -280 -100 -200 -100 {lab=calb}
N -320 -200 -340 -200 {lab=cal}
N -340 -200 -340 -100 {lab=cal}
N -340 -100 -340 0 {lab=cal}
N -340 0 -320 0 {lab=cal}
N -400 -100 -340 -100 {lab=cal}
N -280 0 -250 0 {lab=vss}
N -250 0 -250 120 {lab=vss}
N -280 30 -280 120 {lab=vss}
N 20 -230 20 -280 {lab=vdd}
N 160 -230 160 -280 {lab=vdd}
N 20 -200 50 -200 {lab=vdd}
N 50 -200 50 -280 {lab=vdd}
N 160 -200 130 -200 {lab=vdd}
N 130 -200 130 -280 {lab=vdd}
N 20 -170 20 -140 {lab=ncal}
N 160 -170 160 -140 {lab=ncal}
N 20 -140 90 -140 {lab=ncal}
N 90 -140 160 -140 {lab=ncal}
N 90 -140 90 -90 {lab=ncal}
N -20 -200 -40 -200 {lab=clk_cal}
N -40 -200 -40 -130 {lab=clk_cal}
N -40 -130 -40 -60 {lab=clk_cal}
N -40 -60 50 -60 {lab=clk_cal}
N -100 -130 -40 -130 {lab=clk_cal}
N 200 -200 220 -200 {lab=cal}
N 130 40 150 40 {lab=cal}
N 90 -30 90 10 {lab=xcal}
N 90 40 70 40 {lab=vss}
N 70 40 70 70 {lab=vss}
N 70 70 90 70 {lab=vss}
N 90 70 90 120 {lab=vss}
N 90 -60 110 -60 {lab=vss}
N 160 -140 300 -140 {lab=ncal}
N 300 -140 460 -140 {lab=ncal}
N 300 -80 300 120 {lab=vss}
N 520 -230 520 -280 {lab=vdd}
N 660 -230 660 -280 {lab=vdd}
N 520 -200 550 -200 {lab=vdd}
N 550 -200 550 -280 {lab=vdd}
N 660 -200 630 -200 {lab=vdd}
N 630 -200 630 -280 {lab=vdd}
N 520 -170 520 -140 {lab=clk}
N 660 -170 660 -140 {lab=clk}
N 520 -140 590 -140 {lab=clk}
N 590 -140 660 -140 {lab=clk}
N 590 -140 590 -90 {lab=clk}
N 590 -140 590 -240 {lab=clk}
N 480 -200 460 -200 {lab=ncal}
N 460 -200 460 -140 {lab=ncal}
N 460 -140 460 -60 {lab=ncal}
N 460 -60 550 -60 {lab=ncal}
N 700 -200 740 -200 {lab=ndata}
N 740 -200 740 40 {lab=ndata}
N 740 40 740 340 {lab=ndata}
N 630 40 740 40 {lab=ndata}
N 590 -30 590 10 {lab=xout}
N 590 40 570 40 {lab=vss}
N 570 40 570 70 {lab=vss}
N 570 70 590 70 {lab=vss}
N 590 70 590 120 {lab=vss}
N 590 -60 610 -60 {lab=vss}
N -60 200 20 200 {lab=vdd}
N 20 200 50 200 {lab=vdd}
N 50 200 130 200 {lab=vdd}
N 130 200 160 200 {lab=vdd}
N 20 250 20 200 {lab=vdd}
N 160 250 160 200 {lab=vdd}
N 20 280 50 280 {lab=vdd}
N 50 280 50 200 {lab=vdd}
N 160 280 130 280 {lab=vdd}
N 130 280 130 200 {lab=vdd}
N 20 310 20 340 {lab=ndata}
N 160 310 160 340 {lab=ndata}
N 20 340 90 340 {lab=ndata}
N 90 340 160 340 {lab=ndata}
N 90 340 90 390 {lab=ndata}
N -20 280 -40 280 {lab=clk_data}
N -40 280 -40 350 {lab=clk_data}
N -40 350 -40 420 {lab=clk_data}
N -40 420 50 420 {lab=clk_data}
N -100 350 -40 350 {lab=clk_data}
N 200 280 220 280 {lab=calb}
N 130 520 150 520 {lab=calb}
N 90 450 90 490 {lab=xdat}
N 90 520 70 520 {lab=vss}
N 70 520 70 550 {lab=vss}
N 70 550 90 550 {lab=vss}
N 90 550 90 600 {lab=vss}
N -60 600 90 600 {lab=vss}
N 90 420 110 420 {lab=vss}
N 160 340 300 340 {lab=ndata}
N 300 340 740 340 {lab=ndata}
C {iopin.sym} -400 -280 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 120 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -100 0 0 {name=p3 lab=cal}
C {ipin.sym} -100 -130 0 0 {name=p4 lab=clk_cal}
C {ipin.sym} -100 350 0 0 {name=p5 lab=clk_data}
C {opin.sym} 590 -240 3 0 {name=p6 lab=clk}
C {lab_pin.sym} -200 -100 0 1 {name=l1 lab=calb}
C {lab_pin.sym} 220 -200 0 1 {name=l2 lab=cal}
C {lab_pin.sym} 150 40 0 1 {name=l3 lab=cal}
C {lab_pin.sym} 220 280 0 1 {name=l4 lab=calb}
C {lab_pin.sym} 150 520 0 1 {name=l5 lab=calb}
C {lab_pin.sym} 110 -60 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 610 -60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 110 420 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -60 200 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -60 600 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 300 400 0 0 {name=l11 lab=vss}
C {lab_wire.sym} 90 -10 0 0 {name=l12 lab=xcal}
C {lab_wire.sym} 590 -10 0 0 {name=l13 lab=xout}
C {lab_wire.sym} 90 470 0 0 {name=l14 lab=xdat}
C {lab_wire.sym} 230 -140 0 0 {name=l15 lab=ncal}
C {lab_wire.sym} 230 340 0 0 {name=l16 lab=ndata}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=Mcbn W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=Mcbp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 70 -60 0 0 {name=Mcaln1 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 110 40 0 1 {name=Mcaln2 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mcalp1 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -200 0 1 {name=Mcalp2 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 70 420 0 0 {name=Mdatn1 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 110 520 0 1 {name=Mdatn2 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=Mdatp1 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 280 0 1 {name=Mdatp2 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 570 -60 0 0 {name=Moutn1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 610 40 0 1 {name=Moutn2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=Moutp1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 -200 0 1 {name=Moutp2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 300 -110 0 0 {name=Cwncal m=1 value=1f}
C {capa.sym} 300 370 0 0 {name=Cwndata m=1 value=1f}
T {0.65 um, calb drives
only two gates} -600 -20 0 0 0.2 0.2 {layer=8}
T {1 um, a mode signal,
not timing critical} -600 -220 0 0 0.2 0.2 {layer=8}
T {1.3 um each, the select
stage drives 8 um of gate} -220 60 0 0 0.2 0.2 {layer=8}
T {1.3 um each, the select
stage drives 8 um of gate} -220 540 0 0 0.2 0.2 {layer=8}
T {4 um in two fingers each, about
25 fF of StrongARM clock load} 760 80 0 0 0.2 0.2 {layer=8}
T {estimated wire load} 310 -100 0 0 0.2 0.2 {layer=8}
T {estimated wire load} 310 380 0 0 0.2 0.2 {layer=8}
C {ipin.sym} -400 500 0 0 {name=p7 lab=pd}
