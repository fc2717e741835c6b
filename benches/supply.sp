* supply: threshold move under a 50 mVpp, 100 MHz square ripple on the supply
.include ../spice/slicer.spice
.include cosim.inc
.include logic_settled.inc
.include fixture.inc
.include hold.inc

.param fclk=400e6 thr_from=0 thr_to=0

* calibration from 52 ns, a threshold ramp without ripple (held at the first rising q),
* ripple from t_ripple, then a second ramp around the held threshold. The ripple
* edges come ripple_lead ahead of a sampling (falling) edge at the clock port, 100 to
* 150 ps after the previous sampling edge while the StrongARM regenerates. That is the
* worst lead of the ripple sweeps on the extracted core (make ripple-sweep): 2.35 ns
* at ss_cold and 2.40 ns at tt and ff_hot, picked here by the supply.
.param t_release=52n t_ramp0=690n t_ramp1=1090n
.param ripple_lead={vdd < 1.7 ? 2.35e-9 : 2.4e-9}
.param lead={ripple_lead}
.param t_ripple={(floor(1100n*fclk) + 0.5)/fclk - lead}
.param t_ramp2={t_ripple + 20n} t_ramp3={t_ramp2 + 800n}
.param ramp_span=4m ripple=50m

vrip_sq rip_sq 0 pulse({-ripple/2} {ripple/2} {t_ripple} 50p 50p {5n-50p} 10n)
vrip_gate rip_gate 0 pwl(0 0 {t_ripple} 0 {t_ripple+1p} 1)
bsup vsup 0 v = {vdd} + v(rip_gate)*v(rip_sq)
vrst rst_n_src 0 pwl(0 0 {t_release} 0 {t_release+50p} {vdd})
vpd pd_src 0 0
vthr thr_sel 0 0

vramp ramp 0 pwl(0 {-ramp_span} {t_ramp0} {-ramp_span} {t_ramp1} {ramp_span})
varm arm 0 pwl(0 0 {t_ramp0+10n} 0 {t_ramp0+10n+50p} {vdd})
vramp2 ramp2 0 pwl(0 {-ramp_span} {t_ramp2} {-ramp_span} {t_ramp3} {ramp_span})
vsel sel 0 pwl(0 0 {t_ramp2-5n} 0 {t_ramp2-5n+50p} 1)
bdiff vdiff_src 0 v = v(ramp)*(1 - v(sel)) + (v(held) + v(ramp2))*v(sel)

.save v(inp) v(inn) v(held) v(clk_data) v(q) v(done) v(rip_gate) v(vdd_ip)

.tran 50p {t_ramp3+5n}

.control
set num_threads=1
run
set filetype=binary
write supply.raw v(inp) v(inn) v(held) v(clk_data) v(q) v(done) v(rip_gate) v(vdd_ip)
.endc
.end
