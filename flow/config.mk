export DESIGN_NAME = tatsu_selftest
export PLATFORM    = sky130hd

TATSU_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES      = $(abspath $(TATSU_FLOW_DIR)/../rtl/tatsu_selftest.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TATSU_FLOW_DIR)/tatsu_selftest.sdc

# the slowest and fastest views near the supply, both loaded in every repair
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v65.lib

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# set before each step that legalises
export PRE_DETAIL_PLACE_TCL = $(TATSU_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL          = $(TATSU_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(TATSU_FLOW_DIR)/padding.tcl

# hold is repaired to 0.1 ns on estimated wiring, so that it stays positive
# on the extracted wiring of the routed block
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
