FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = grulla_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/grulla_seq.sv)
export SDC_FILE = $(FLOW_DIR)/grulla_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 96.00 98.28
export CORE_AREA = 17.76 18.90 78.24 79.38
export PLACE_DENSITY = 0.55

# clock tree
# the Liberty fanout limit of 8 binds the clock nets too, so a leaf cluster holds at most 8 sinks
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# the platform's tracks miss the cell grid, so tracks at 0.48 um in x and 0.42 um in y replace them
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill
# fill without decap cells, placed ahead of detailed routing so that the router checks it with the wires
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# slack at each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
