* Calibration logic with the product's wake-up wait, on the slicer's own pd

.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/slicer_cal.vvp"] delay=30p

* pd sets the logic's wait on its rising edge, and d_cosim hands the logic the
* operating point's inputs with no edge. So a pd that is high from the start reaches
* the logic 1 ns late, or the wait would have no value.
vlogic_start logic_start 0 pwl(0 0 1n 0 1.05n 1)
blogic_pd pd_logic 0 v = v(pd) * v(logic_start)
