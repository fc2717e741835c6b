* Calibration logic for the benches that start from a settled operating point

* These benches stand for a slicer whose power-up wait is over, so the logic is built
* with a wait of one clock, and a pd pulse at its own input (not the slicer's) gives the
* wait its value. The wait is over by the clock edge at 40 ns, ahead of any release of
* rst_n.
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/slicer_cal_settled.vvp"] delay=30p
vlogic_pd pd_logic 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
