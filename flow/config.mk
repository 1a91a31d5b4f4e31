# Decimator flow settings

export DESIGN_NAME = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DECIMATOR_ROOT)/rtl/decimator.sv
export SDC_FILE = $(DECIMATOR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# Repair and time both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Build the clock tree in clusters of 8 at most, because Liberty's fanout limit of 8 binds its leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree against port budgets taken from the built tree.
# The flow unsets SDC_FILE by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export DECIMATOR_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(DECIMATOR_ROOT)/flow/post_cts.tcl

# Route on the cells' own grid
export MAKE_TRACKS = $(DECIMATOR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(DECIMATOR_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
