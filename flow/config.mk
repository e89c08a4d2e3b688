FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bourdac_ctrl
export DESIGN_NICKNAME = bourdac_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/bourdac_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

# left to itself, buffer_ports picks the delay cell clkdlybuf4s15_1 for every port
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# about 70 cells: a 60 um square core leaves room for the grid's met4 stripes and 34 pins
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
