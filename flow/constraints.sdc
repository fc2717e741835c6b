# Constraints of slicer_cal, the calibration logic of the slicer

# clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# The gated clocks wake_clk and search_clk are clk through the kit's dlclkp cells. STA
# carries clk through them and checks each gate's enable against its own clock pin, so
# they get no clocks of their own.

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
# other register of the search loads its reset value again, so a release next to an edge
# only delays the start by one clock. rst_n does not reach the wake-up wait.
set_input_delay -clock clk 2.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Power-down
# pd is asynchronous to clk in both directions and no check against clk applies to it, so
# every path from it is false. Its rise sets the wake flip-flops and clears cal at once,
# and each gate either turns off before the next edge or lets that whole edge through
# (the search gate through waiting), which the gate-level sweep of pd around the done
# edge checks on the functional cell models. On its fall only pd_meta changes, since
# pd_held, waiting and the count load their set values again until pd_held falls a clock
# later, so pd_meta is the first stage of a synchroniser. cal sees no edge near the fall,
# because the search gate stays off for the whole wait.
set_input_delay -clock clk 0.0 [get_ports pd]
set_false_path -from [get_ports pd]

# Code, calibration mode and done
# cal drives the input switches and the clock select of the slicer, and code and done
# go to the chip. They must settle within the half period before the next falling,
# deciding edge.
set_output_delay -clock clk -max 5.0 [get_ports {code[*] cal done}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] cal done}]

# Trim code and threshold adjust
# trim drives the trim DAC's switches. During the search it is the code, and the first
# decision after each change of the code is dropped, so trim has a whole period from the
# clock edge, and the DAC half a period after that, before a decision that counts. At
# the edge that raises done it moves through the adder to clamp(code + thr).
set_output_delay -clock clk 0.0 [get_ports {trim[*]}]

# thr changes asynchronously to clk and reaches trim through the adder and the clamp
# alone, with no flip-flop on the way. We bound that combinational path by two data
# clock periods (5 ns) and drop its hold check.
set_input_delay -clock clk 0.0 [get_ports {thr[*]}]
set_max_delay 5.0 -from [get_ports {thr[*]}] -to [get_ports {trim[*]}]
set_false_path -hold -from [get_ports {thr[*]}]
