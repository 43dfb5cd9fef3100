FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
AUCUBA_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = aucuba_cal
export DESIGN_NICKNAME = aucuba_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(AUCUBA_ROOT)/rtl/aucuba_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/aucuba_cal.sdc

# SDC_FILE is unset by the time the post-CTS hook runs
export AUCUBA_SDC = $(SDC_FILE)

# both corners repaired, each judged alone in the final report
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# timing is repaired after the tree by our own hook, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# tracks on the cells' grid, and a lighter layer adjustment, for a shorter route
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_reports.tcl

# CI's share of the machine
export NUM_CORES = 2
