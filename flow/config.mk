FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gwasd2_sinc3
export DESIGN_NICKNAME = gwasd2_sinc3
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/gwasd2_sinc3.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/gwasd2_sinc3.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# repair at both sign-off corners, not at the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
