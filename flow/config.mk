# ORFS design configuration for peak_search on ihp-sg13g2

CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = peak_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(CONFIG_DIR)/../rtl/peak_search.sv)
export SDC_FILE = $(CONFIG_DIR)/constraint.sdc

# The flow drops SDC_FILE before clock tree synthesis, and the hook reads
# the constraints again from here.
export PEAK_SEARCH_SDC = $(CONFIG_DIR)/constraint.sdc

export NUM_CORES = 2

# Repair both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 50
export MAKE_TRACKS = $(CONFIG_DIR)/tracks.tcl

# Clock tree. Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree is done in the hook, once the port budgets
# have been moved onto the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONFIG_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(CONFIG_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
