# ORFS design configuration of the test-mode counter
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = freq_counter
export PLATFORM    = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/freq_counter.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Repair against both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cells' grid, so lay them on the site pitch.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Decap cells break the kit rule M1.b, so the fill takes fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
