# Decimator in the stock OpenROAD-flow-scripts, platform ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KITAD_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sinc3_decimator
export DESIGN_NICKNAME = decimator
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(KITAD_ROOT)/rtl/sinc3_integrator.sv \
                       $(KITAD_ROOT)/rtl/sinc3_comb.sv \
                       $(KITAD_ROOT)/rtl/sinc3_decimator.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# corners, from the kit's own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# clock tree: the Liberty fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The stock repair after CTS is skipped and run in post_cts.tcl instead, after the SDC has been
# read again with the clock propagated, so that port budgets follow the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export KITAD_SDC = $(FLOW_DIR)/constraint.sdc

# routing on the cells' own grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decaps in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
