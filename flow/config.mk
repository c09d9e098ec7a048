# Towlo self-test flow configuration

TOWLO_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = towlo_selftest
export PLATFORM = sky130hd

export VERILOG_FILES = $(TOWLO_FLOW_DIR)/../rtl/towlo_selftest.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export SDC_FILE = $(TOWLO_FLOW_DIR)/constraint.sdc

# Corners
# The kit's nearest views to the product's corners are ss at 1.60 V and ff at
# 1.95 V. At 1.60 V the cells are slower at -40 C than at 100 C, so the slow
# corner repairs on the cold view, and the fast corner on the cold view, whose
# hold paths are the shortest. run_flow.py times the hot views as well.
TOWLO_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TOWLO_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(TOWLO_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Timing repair
# Repair to 0.3 ns of setup and 0.2 ns of hold slack, since run_flow.py times
# the routed design with a 5 % derate that the flow's own repair does not see.
# The stock repair after the clock tree is replaced by the hook below, which
# reads the constraints again with propagated clocks first.
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TOWLO_FLOW_DIR)/post_cts.tcl
export TOWLO_SDC = $(TOWLO_FLOW_DIR)/constraint.sdc

export NUM_CORES ?= 3
