HALL_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = hall_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(HALL_FLOW_DIR)../rtl/hall_seq.sv
export SDC_FILE      = $(HALL_FLOW_DIR)hall_seq.sdc
# the RTL is SystemVerilog (always_ff, logic)
export SYNTH_HDL_FRONTEND = slang

# the flow repairs both corners, not the typical one alone
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# a core of 100 um, 20 um inside the die, room for the power ring
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# the Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid and a lighter layer adjustment
export MAKE_TRACKS   = $(HALL_FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(HALL_FLOW_DIR)fastroute.tcl

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
