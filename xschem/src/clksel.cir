* clock select
.ports vdd:inout vss:inout cal:in clk_cal:in clk_data:in clk:out

* cal_b
Mcbn calb cal vss vss nfet_01v8 W=0.65 L=0.15
Mcbp calb cal vdd vdd pfet_01v8 W=1 L=0.15

* select stage, ncal = !(clk_cal & cal)
Mcaln1 ncal clk_cal xcal vss nfet_01v8 W=1.3 L=0.15
Mcaln2 xcal cal vss vss nfet_01v8 W=1.3 L=0.15
Mcalp1 ncal clk_cal vdd vdd pfet_01v8 W=1.3 L=0.15
Mcalp2 ncal cal vdd vdd pfet_01v8 W=1.3 L=0.15

* select stage, ndata = !(clk_data & cal_b)
Mdatn1 ndata clk_data xdat vss nfet_01v8 W=1.3 L=0.15
Mdatn2 xdat calb vss vss nfet_01v8 W=1.3 L=0.15
Mdatp1 ndata clk_data vdd vdd pfet_01v8 W=1.3 L=0.15
Mdatp2 ndata calb vdd vdd pfet_01v8 W=1.3 L=0.15

* output NAND2, drives the StrongARM tail and reset gates
Moutn1 clk ncal xout vss nfet_01v8 W=4 L=0.15 nf=2 ; about 25 fF of StrongARM clock load
Moutn2 xout ndata vss vss nfet_01v8 W=4 L=0.15 nf=2 ; about 25 fF of StrongARM clock load
Moutp1 clk ncal vdd vdd pfet_01v8 W=4 L=0.15 nf=2 ; about 25 fF of StrongARM clock load
Moutp2 clk ndata vdd vdd pfet_01v8 W=4 L=0.15 nf=2 ; about 25 fF of StrongARM clock load

* wiring
Cwncal ncal vss 1f ; estimated wire load
Cwndata ndata vss 1f ; estimated wire load
Cwclk clk vss 4f ; estimated wire load
.end
