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

# a compact core keeps the wires short, and with them the charge that the sequencer switches; its edges lie on
# the row and site grid, and the margin around it holds the 34 pins
export DIE_AREA = 0 0 60 60
export CORE_AREA = 2.72 2.72 57.12 57.12
