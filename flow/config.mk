export DESIGN_NAME     = oro_sar
export DESIGN_NICKNAME = oro_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/oro_sar.sv
export SDC_FILE      = $(DESIGN_DIR)/oro_sar.sdc

# FLOORPLAN
# The 22.5 um margin around the core holds the platform's TopMetal power ring.
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 22.5 22.5 97.5 97.5
export PLACE_DENSITY = 0.5

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid.
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED   = 7
export NUM_CORES = 2
