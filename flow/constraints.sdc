# Constraints of slicer_cal, the calibration logic of the slicer

# clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Slicer decision on q
# The slicer decides on the falling edge of clk and q is valid at most 1.0 ns later,
# the specification's clock-to-output limit. The rising-edge registers sample it half
# a period after the decision. For the minimum we take 0.3 ns: the slice bench's clock
# to q is 0.49 ns at ff_hot for 5 mV of overdrive, and a large overdrive is faster.
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports q]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports q]

# Reset release
# rst_n is released asynchronously to clk, so we time recovery against this input delay
# and drop removal and hold. On the first edge after release only cal changes and every
# other register loads its reset value again, so a release next to an edge only delays
# the start by one clock. The clock gate's enable does not follow rst_n while done is low.
set_input_delay -clock clk 2.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Trim code, calibration mode and done
# These drive the trim DAC switches, the input switches and the clock select of the
# slicer, and must settle within the half period before the next falling, deciding edge.
set_output_delay -clock clk -max 5.0 [get_ports {code[*] cal done}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] cal done}]
