# ORFS settings of tune_ctrl on ihp-sg13g2, read by rtl/flow/run_flow.py
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = tune_ctrl
export DESIGN_NICKNAME = tune_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/tune_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair at both corners, since the stock flow otherwise repairs the typical one only
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Fewest cells, since the idle logic draws leakage only and the clock is slow
export ABC_AREA = 1

# No port buffers and no decap fillers, because each one adds leakage to the idle logic
export DONT_BUFFER_PORTS = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid; the platform's own miss it and slow the router
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
