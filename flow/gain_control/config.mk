# gain_control through the stock flow on sky130hd (flow/gain_control/run)

GAIN_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gain_control
export DESIGN_NICKNAME = gain_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(GAIN_FLOW_DIR)/../../rtl/gain_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(GAIN_FLOW_DIR)/constraint.sdc
export GAIN_FLOW_SDC = $(SDC_FILE)

# slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the core must span a met4 and a met5 strap pitch (27.2 um) of the stock grid
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.30

# timing repair after the tree, with the propagated clock
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GAIN_FLOW_DIR)/post_cts.tcl

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(GAIN_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(GAIN_FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(GAIN_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(GAIN_FLOW_DIR)/padding.tcl

# slack of each corner alone, after extraction
export POST_FINAL_REPORT_TCL = $(GAIN_FLOW_DIR)/corner_report.tcl
