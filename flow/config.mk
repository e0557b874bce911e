# Calibration logic on ihp-sg13g2

export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# Sources and constraints
export VERILOG_FILES = $(PROJECT_DIR)/rtl/cal_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Map for div_clk, because the platform would take the first period in the SDC
export ABC_CLOCK_PERIOD_IN_PS = 890

# Time both library corners in every stage
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Build the tree from strong buffers. The counter's one-mux paths close with
# only picoseconds to spare at div_clk, and a faster tree loses less to derate.
export CTS_BUF_LIST = sg13g2_buf_8 sg13g2_buf_16

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells, and place it before detailed routing so that the
# router's DRC count covers the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_before_route.tcl

export NUM_CORES = 2
