* pdsearch: calibration after a power-down, one order of pd and rst_n a run
.include ../spice/slicer.spice
.include cosim.inc
.include logic_product.inc
.include fixture.inc

.param fclk=400e6 thr_from=0 thr_to=0

* pd is high at the operating point, so the bias starts off, as at power-up. The
* sequence is one of
*   1  rst_n released at 100 ns while pd is high, pd falls at 200 ns
*   2  rst_n released in pd, and a 1 us pd pulse in mid-search
*   3  rst_n held low across the fall of pd at 200 ns and released 100 ns after it
*   4  rst_n released in pd, and a 5 ns pd pulse in mid-search, between clock edges
* After the last fall of pd the logic waits wake_clocks calibration clocks and
* calibrates, and a fine ramp finds the residual.
.param sequence=1
.param wake_clocks=200 search_clocks=56 ramp_span=2.5m ramp_time=300n
.param pulsed={sequence == 2 ? 1 : sequence == 4 ? 1 : 0}
.param t_release={sequence == 1 ? 100n : sequence == 3 ? 300n : 10n}
.param t_wake1={pulsed ? 20n : 200n}

* The pulse comes 2.5 ns after a rising edge of clk_cal, about 20 clocks into the search.
.param width={sequence == 2 ? 1u : 5n}
.param t_pd={t_wake1 + (wake_clocks + 25)*10n + 2.5n} t_wake2={t_pd + width}
.param t_wake={pulsed ? t_wake2 : t_wake1}
.param t_ramp0={t_wake + (wake_clocks + search_clocks)*10n} t_ramp1={t_ramp0 + ramp_time}

* The data clock starts shortly before the first search, as after a power-up whose clock
* recovery locks late. No figure is read in the wait ahead of it, and the run is shorter
* without it.
.param t_data={t_wake1 + 1980n}

vsup vsup 0 {vdd}
vrst rst_n_src 0 pwl(0 0 {t_release} 0 {t_release+50p} {vdd})
vpd pd_src 0 pwl(0 {vdd} {t_wake1} {vdd} {t_wake1+50p} 0 {t_pd} 0 {t_pd+50p} {pulsed*vdd}
+ {t_wake2} {pulsed*vdd} {t_wake2+50p} 0)
vthr thr_sel 0 0

vramp vdiff_src 0 pwl(0 {-ramp_span} {t_ramp0} {-ramp_span} {t_ramp1} {ramp_span})

.save v(inp) v(inn) v(clk_data) v(clk_cal) v(q) v(rst_n) v(pd) v(done) v(cal) i(vsup)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.vbn_trim)

.tran 50p {t_ramp1+5n}

.control
set num_threads=1
run
set filetype=binary
write pdsearch.raw v(inp) v(inn) v(clk_data) v(clk_cal) v(q) v(rst_n) v(pd) v(done) v(cal) i(vsup)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.vbn_trim)
.endc
.end
