# readout_ctrl on sky130hd, stock OpenROAD flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = readout_ctrl
export DESIGN_NICKNAME = readout_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/readout_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/readout_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners, repaired and timed together
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Fixed floorplan, with room for two of the 27 um power stripes each way
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.5

# Worst slack at each corner, read by scripts/flow_figures.py
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
