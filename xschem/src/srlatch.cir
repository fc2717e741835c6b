* NAND SR latch
.ports vdd:inout vss:inout sb:in rb:in q:out qb:out

* q = !(sb & qb)
Mqn1 q sb xq vss nfet_01v8 W=1.3 L=0.15 ; narrower than the rest, less load on sb
Mqn2 xq qb vss vss nfet_01v8 W=2 L=0.15
Mqp1 q sb vdd vdd pfet_01v8 W=2 L=0.15
Mqp2 q qb vdd vdd pfet_01v8 W=2 L=0.15

* qb = !(rb & q)
Mqbn1 qb rb xqb vss nfet_01v8 W=1.3 L=0.15 ; narrower than the rest, less load on rb
Mqbn2 xqb q vss vss nfet_01v8 W=2 L=0.15
Mqbp1 qb rb vdd vdd pfet_01v8 W=2 L=0.15
Mqbp2 qb q vdd vdd pfet_01v8 W=2 L=0.15

* wiring
Cwq q vss 2f ; estimated wire load
Cwqb qb vss 2f ; estimated wire load
.end
