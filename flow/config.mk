# adc_logic on the stock OpenROAD flow

FLOW_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = adc_logic
export DESIGN_NICKNAME = adc_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(FLOW_PROJECT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export SDC_FILE = $(FLOW_PROJECT)/flow/constraint.sdc

# Time and repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Keep the stock repair after the clock tree
# The port delays count from the clk port, which also clocks the samplers, so
# the constraints need not be read again once the tree is built.
export SKIP_CTS_REPAIR_TIMING = 0

# Floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cell grid
export MAKE_TRACKS = $(FLOW_PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_PROJECT)/flow/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
