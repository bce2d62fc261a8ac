export DESIGN_NAME = march_controller
export PLATFORM    = ihp-sg13g2

CONTROLLER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(CONTROLLER_FLOW)/../logic/march_controller.sv
export SDC_FILE      = $(CONTROLLER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The power ring needs a core of at least 100 um with 20 um between core and die edge.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# CORNERS AND REPAIR
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export MAKE_TRACKS   = $(CONTROLLER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(CONTROLLER_FLOW)/fastroute.tcl
export OR_SEED = 7

# FILL
# Decap cells break rule M1.b in the kit's DRC, so only fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
