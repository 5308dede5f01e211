# ns_ctrl ORFS configuration

export DESIGN_NAME     = ns_ctrl
export DESIGN_NICKNAME = ns_ctrl
export PLATFORM        = ihp-sg13g2

FLOW_FOLDER  := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_FOLDER)/..)

# Sources and constraints
# The stock Verilog reader stops at the controller's SystemVerilog, so slang reads it.
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/ns_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_FOLDER)/ns_ctrl.sdc

# The flow unsets SDC_FILE before CTS, so the post-CTS hook reads the SDC under this name.
export NS_CTRL_SDC = $(FLOW_FOLDER)/ns_ctrl.sdc

# Corners for repair
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Pad every cell by two sites. Abutted cells left the router hundreds of Metal2 spacing
# and short violations to repair, and the padding halves the detailed routing time.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# Tracks on the cells' grid
export MAKE_TRACKS   = $(FLOW_FOLDER)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl

# Clock tree
# Liberty allows a fanout of 8 on every net, the clock included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree, against port delays that follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_FOLDER)/post_cts.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
