FLOW_DWA := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DWA)/../..)

export DESIGN_NAME = dwa
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dwa.sv
export SDC_FILE = $(FLOW_DWA)dwa.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The platform's tracks are off the cell grid, so Metal1 to Metal5 get the cells' pitches.
export MAKE_TRACKS = $(FLOW_DWA)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DWA)fastroute.tcl

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# No decap cells, because as fill after routing they are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
