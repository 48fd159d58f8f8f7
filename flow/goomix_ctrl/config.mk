# goomix_ctrl in the stock flow on ihp-sg13g2
GOOMIX_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = goomix_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(GOOMIX_FLOW)/../../rtl/goomix_ctrl.sv
export SDC_FILE = $(GOOMIX_FLOW)/constraint.sdc

# timing at both ends of the library
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

# The cells' fanout limit of 8 binds the clock tree too, so the leaves get small clusters.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = $(GOOMIX_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(GOOMIX_FLOW)/fastroute.tcl

# Decap cells placed as fill break the detailed router.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
