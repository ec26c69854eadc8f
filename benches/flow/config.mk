# Test register on the stock flow
export REGISTER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export REGISTER_ROOT := $(abspath $(REGISTER_FLOW)/../..)

export DESIGN_NAME = test_register
export DESIGN_NICKNAME = test_register
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(REGISTER_ROOT)/rtl/test_register.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(REGISTER_FLOW)/test_register.sdc

# The flow has unset SDC_FILE once the tree is built, so the SDC reaches
# POST_CTS_TCL under its own name
export REGISTER_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(REGISTER_FLOW)/post_cts.tcl

# Repair both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Keep the pins off the sides where the rails meet the ring, whose via stacks
# leave no room for a Metal3 pin
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid
export MAKE_TRACKS = $(REGISTER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(REGISTER_FLOW)/fastroute.tcl

# Plain fill, because the decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Share the machine
export NUM_CORES = 1
