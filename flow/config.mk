# OpenROAD-flow-scripts configuration of slicer_cal on sky130_fd_sc_hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = slicer_cal
export PLATFORM = sky130hd

# sources
export VERILOG_FILES = $(RTL_DIR)/slicer_cal.sv $(RTL_DIR)/slicer_cal_clock_gate.sv
export VERILOG_DEFINES = -DSKY130_CLOCK_GATE
export SDC_FILE = $(FLOW_DIR)/constraints.sdc

# CTS unsets SDC_FILE, so the post-CTS repair finds the constraints under this name
export SLICER_CAL_SDC = $(FLOW_DIR)/constraints.sdc

# corners (ss 100 C 1.60 V for setup, ff -40 C 1.95 V for hold)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.35

# placement
# The ports get buf_2 buffers, because the flow's own choice, clkdlybuf4s15_1, draws
# 6.4 uW on q while q slices data after done.
export BUFFER_PORTS_ARGS = -inputs -outputs -buffer_cell sky130_fd_sc_hd__buf_2

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# clock tree
# CTS is given the two gated nets as its roots, so that it buffers only behind the kit
# clock gates and leaves clk driving nothing but their clock pins. With clk as the root it
# puts three clkbuf_8 ahead of the gates, which toggle at 100 MHz after done and in
# power-down. The names are the gated nets of the RTL, and CTS stops if one is missing.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {wake_clk search_clk}
