FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = jiaseg_trim
export DESIGN_NICKNAME = jiaseg_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/jiaseg_trim.sv
export SDC_FILE = $(FLOW_DIR)/jiaseg_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs only one corner unless both library corners are loaded.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# CLOCK TREE
# The library's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid, and its layer adjustment slows the router.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# FINAL REPORT
# The final metrics give only the worst slack over both corners, so each corner's is written too.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
