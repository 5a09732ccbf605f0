FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = bramp_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROOT_DIR)/rtl/bramp_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/bramp_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast

# floorplan
# the power ring needs a core of at least 100 um with 20 um around it
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# placement
# one free site on each side of a cell eases pin access on Metal2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# clock tree
# liberty allows a fanout of 8, on the clock too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_before_route.tcl
