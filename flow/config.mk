FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sq_bist
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sq_bist.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# SYNTHESIS
# Yosys's own reader rejects return in a function, so slang reads the RTL.
export SYNTH_HDL_FRONTEND = slang
# The flow maps with its own abc script, so the generic abc pass is skipped.
export SYNTH_ARGS = -noabc

# FLOORPLAN
# The core starts 20.16 um in from the die's left edge, a multiple of the
# 0.48 um track pitch, and 22.68 um up, a whole number of rows, so that cell
# pins fall on the tracks. The power ring needs the margin.
export DIE_AREA = 0 0 190.56 196.56
export CORE_AREA = 20.16 22.68 170.40 173.88
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export PLACE_DENSITY = 0.55

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree too. Buffers every 50 um keep
# the root from driving all sixteen leaves of the H-tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
