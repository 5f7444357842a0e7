# Gain controller on ihp-sg13g2

export DESIGN_NAME = lna_gain_ctrl
export PLATFORM    = ihp-sg13g2

CONTROLLER_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(abspath $(CONTROLLER_FLOW_DIR)/../rtl/lna_gain_ctrl.sv)
export SDC_FILE           = $(CONTROLLER_FLOW_DIR)/constraint.sdc

# Library corners
# The platform's SLOW_LIB_FILES (1.08 V, 125 C) and FAST_LIB_FILES (1.32 V, -40 C) are used.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# A core narrower than about 54 um leaves no room for the platform's TopMetal1 straps
# (PDN-0185), so the utilization stays low enough for this small design.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# Clock tree
# Liberty limits every net to a fanout of 8, the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# Tracks on the cells' own grid (0.48 um by 0.42 um on Metal1 to Metal5) and a lighter
# layer adjustment than the platform's
export MAKE_TRACKS   = $(CONTROLLER_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CONTROLLER_FLOW_DIR)/fastroute.tcl

# Filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
