v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock select} -400 -400 0 0 0.5 0.5 {}
T {ncal = !(clk_cal & cal)} -20 -340 0 0 0.3 0.3 {}
T {ndata = !(clk_data & calb & pdb)} -20 140 0 0 0.3 0.3 {}
T {clk = !(ncal & ndata & pdb)} 480 -340 0 0 0.3 0.3 {}
T {0.65 um, calb drives
only two gates} -600 -20 0 0 0.2 0.2 {layer=8}
T {1 um, a mode signal,
not timing critical} -600 -220 0 0 0.2 0.2 {layer=8}
T {as the cal inverter,
pdb drives four gates} -600 440 0 0 0.2 0.2 {layer=8}
T {1.3 um each, the select
stage drives 12 um of gate} -220 60 0 0 0.2 0.2 {layer=8}
T {No pdb here, since cal is
low in power-down: the logic
drops it when pd comes during
the search, and it is low
once done} 190 -50 0 0 0.2 0.2 {layer=8}
T {2 um each. pdb on top, so that
clk_data toggling in power-down
never reaches the held ndata.
clk_data next, so that its falling
edge lifts only ndata and xdat1} 170 440 0 0 0.2 0.2 {layer=8}
T {2 um on clk_data, which lifts
ndata on the deciding edge. The
others only hold ndata high in
cal and in power-down} 430 200 0 0 0.2 0.2 {layer=8}
T {4 um in two fingers, ndata on top,
so the deciding edge finds the
nodes below at vss} 760 -110 0 0 0.2 0.2 {layer=8}
T {pdb and ncal stay high while the
data clock runs, so they are 8 um
and the stack acts as one device} 760 -10 0 0 0.2 0.2 {layer=8}
T {4 um in two fingers each, about
25 fF of StrongARM clock load} 440 -400 0 0 0.2 0.2 {layer=8}
T {0.42 um, holds clk
high in power-down} 880 -250 0 0 0.2 0.2 {layer=8}
T {estimated wire load} 310 -100 0 0 0.2 0.2 {layer=8}
T {estimated wire load} 310 380 0 0 0.2 0.2 {layer=8}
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
N 660 -280 790 -280 {lab=vdd}
N 790 -280 820 -280 {lab=vdd}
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
N 820 -230 820 -280 {lab=vdd}
N 520 -200 550 -200 {lab=vdd}
N 550 -200 550 -280 {lab=vdd}
N 660 -200 630 -200 {lab=vdd}
N 630 -200 630 -280 {lab=vdd}
N 820 -200 790 -200 {lab=vdd}
N 790 -200 790 -280 {lab=vdd}
N 520 -170 520 -140 {lab=clk}
N 660 -170 660 -140 {lab=clk}
N 820 -170 820 -140 {lab=clk}
N 520 -140 590 -140 {lab=clk}
N 590 -140 660 -140 {lab=clk}
N 660 -140 820 -140 {lab=clk}
N 590 -140 590 -120 {lab=clk}
N 590 -140 590 -240 {lab=clk}
N 480 -200 460 -200 {lab=ncal}
N 460 -200 460 -140 {lab=ncal}
N 460 -140 460 70 {lab=ncal}
N 460 70 550 70 {lab=ncal}
N 700 -200 720 -200 {lab=ndata}
N 860 -200 880 -200 {lab=pdb}
N 590 -60 590 -40 {lab=xout1}
N 590 20 590 40 {lab=xout2}
N 590 -90 570 -90 {lab=vss}
N 590 -10 610 -10 {lab=vss}
N 590 70 610 70 {lab=vss}
N 610 70 610 100 {lab=vss}
N 610 100 590 100 {lab=vss}
N 590 100 590 120 {lab=vss}
N 530 -10 550 -10 {lab=pdb}
N 630 -90 740 -90 {lab=ndata}
N 740 -90 740 340 {lab=ndata}
N -320 240 -280 240 {lab=vdd}
N -280 240 -250 240 {lab=vdd}
N -280 240 -280 270 {lab=vdd}
N -280 300 -250 300 {lab=vdd}
N -250 240 -250 300 {lab=vdd}
N -280 330 -280 400 {lab=pdb}
N -280 400 -280 470 {lab=pdb}
N -280 400 -200 400 {lab=pdb}
N -400 400 -340 400 {lab=pd}
N -340 300 -340 400 {lab=pd}
N -340 400 -340 500 {lab=pd}
N -340 300 -320 300 {lab=pd}
N -340 500 -320 500 {lab=pd}
N -280 530 -280 560 {lab=vss}
N -280 500 -250 500 {lab=vss}
N -250 500 -250 560 {lab=vss}
N -320 560 -280 560 {lab=vss}
N -280 560 -250 560 {lab=vss}
N -60 200 20 200 {lab=vdd}
N 20 200 50 200 {lab=vdd}
N 50 200 130 200 {lab=vdd}
N 130 200 160 200 {lab=vdd}
N 160 200 310 200 {lab=vdd}
N 310 200 340 200 {lab=vdd}
N 20 250 20 200 {lab=vdd}
N 20 280 50 280 {lab=vdd}
N 50 280 50 200 {lab=vdd}
N 160 250 160 200 {lab=vdd}
N 160 280 130 280 {lab=vdd}
N 130 280 130 200 {lab=vdd}
N 340 250 340 200 {lab=vdd}
N 340 280 310 280 {lab=vdd}
N 310 280 310 200 {lab=vdd}
N 20 310 20 340 {lab=ndata}
N 160 310 160 340 {lab=ndata}
N 340 310 340 340 {lab=ndata}
N 20 340 90 340 {lab=ndata}
N 90 340 160 340 {lab=ndata}
N 160 340 300 340 {lab=ndata}
N 300 340 340 340 {lab=ndata}
N 340 340 740 340 {lab=ndata}
N 90 340 90 390 {lab=ndata}
N 200 280 220 280 {lab=calb}
N 380 280 400 280 {lab=pdb}
N -100 350 -40 350 {lab=clk_data}
N -20 280 -40 280 {lab=clk_data}
N -40 280 -40 350 {lab=clk_data}
N -40 350 -40 510 {lab=clk_data}
N -40 510 50 510 {lab=clk_data}
N 130 420 150 420 {lab=pdb}
N 90 420 70 420 {lab=vss}
N 90 450 90 480 {lab=xdat1}
N 90 510 110 510 {lab=vss}
N 90 540 90 570 {lab=xdat2}
N 130 600 150 600 {lab=calb}
N 90 600 70 600 {lab=vss}
N 70 600 70 630 {lab=vss}
N 70 630 90 630 {lab=vss}
N 90 630 90 680 {lab=vss}
N -60 680 90 680 {lab=vss}
C {iopin.sym} -400 -280 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 120 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -100 0 0 {name=p3 lab=cal}
C {ipin.sym} -100 -130 0 0 {name=p4 lab=clk_cal}
C {ipin.sym} -100 350 0 0 {name=p5 lab=clk_data}
C {opin.sym} 590 -240 3 0 {name=p6 lab=clk}
C {ipin.sym} -400 400 0 0 {name=p7 lab=pd}
C {lab_pin.sym} -200 -100 0 1 {name=l1 lab=calb}
C {lab_pin.sym} 220 -200 0 1 {name=l2 lab=cal}
C {lab_pin.sym} 150 40 0 1 {name=l3 lab=cal}
C {lab_pin.sym} 220 280 0 1 {name=l4 lab=calb}
C {lab_pin.sym} 150 600 0 1 {name=l5 lab=calb}
C {lab_pin.sym} 110 -60 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -60 200 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -60 680 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 300 400 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -200 400 0 1 {name=l10 lab=pdb}
C {lab_pin.sym} -320 240 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -320 560 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 400 280 0 1 {name=l13 lab=pdb}
C {lab_pin.sym} 150 420 0 1 {name=l14 lab=pdb}
C {lab_pin.sym} 70 420 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 110 510 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 720 -200 0 1 {name=l17 lab=ndata}
C {lab_pin.sym} 880 -200 0 1 {name=l18 lab=pdb}
C {lab_pin.sym} 530 -10 0 0 {name=l19 lab=pdb}
C {lab_pin.sym} 570 -90 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 610 -10 0 1 {name=l21 lab=vss}
C {lab_wire.sym} 90 -10 0 0 {name=l22 lab=xcal}
C {lab_wire.sym} 590 -50 0 0 {name=l23 lab=xout1}
C {lab_wire.sym} 590 30 0 0 {name=l24 lab=xout2}
C {lab_wire.sym} 90 465 0 0 {name=l25 lab=xdat1}
C {lab_wire.sym} 90 555 0 0 {name=l26 lab=xdat2}
C {lab_wire.sym} 230 -140 0 0 {name=l27 lab=ncal}
C {lab_wire.sym} 230 340 0 0 {name=l28 lab=ndata}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=Mcbn W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=Mcbp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 70 -60 0 0 {name=Mcaln1 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 110 40 0 1 {name=Mcaln2 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mcalp1 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -200 0 1 {name=Mcalp2 W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 70 510 0 0 {name=Mdatn1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 110 600 0 1 {name=Mdatn2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=Mdatp1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 280 0 1 {name=Mdatp2 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 570 70 0 0 {name=Moutn1 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 610 -90 0 1 {name=Moutn2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=Moutp1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 -200 0 1 {name=Moutp2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 300 -110 0 0 {name=Cwncal m=1 value=1f}
C {capa.sym} 300 370 0 0 {name=Cwndata m=1 value=1f}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=Mpdn W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -300 300 0 0 {name=Mpdp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 110 420 0 1 {name=Mdatn0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 280 0 1 {name=Mdatp3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 570 -10 0 0 {name=Moutn3 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 -200 0 1 {name=Moutp3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
