# kb_trim on the stock ORFS flow, platform ihp-sg13g2 (flow/run.sh sets WORK_HOME)
KB_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = kb_trim
export DESIGN_NICKNAME = kb_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KB_FLOW_DIR)../rtl/kb_trim.sv
export SDC_FILE = $(KB_FLOW_DIR)kb_trim.sdc

# one thread in every OpenROAD step (global placement, routing, extraction)
export NUM_CORES = 1

# Liberty from the kit itself, whose release is newer than the platform's copy
KB_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES = $(KB_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KB_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KB_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60

# Padding leaves room beside the cells' pins. Without it the detailed router needed over a minute of
# stubborn-tile iterations to clear a few Metal2 spacing errors, and with it converges in seconds.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid. Tracks on that grid and a lighter layer adjustment route
# much faster on this kit.
export MAKE_TRACKS = $(KB_FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(KB_FLOW_DIR)fastroute.tcl

# The filler runs after detailed routing, and the decap cells carry Metal1 inside the cell, so only plain
# fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
