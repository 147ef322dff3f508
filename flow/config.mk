export DESIGN_NAME = quedal_cal
export DESIGN_NICKNAME = quedal_cal
export PLATFORM = ihp-sg13g2

project = $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(project)/rtl/quedal_cal.sv
export SDC_FILE = $(project)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and routing grid
# The platform's tracks are off the cells' grid, so both files are replaced here.
export CORE_UTILIZATION = 30
export MAKE_TRACKS = $(project)/flow/tracks.tcl
export FASTROUTE_TCL = $(project)/flow/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 also holds on the tree, so clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree
# The flow erases SDC_FILE before this stage, so the hook gets the path under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(project)/flow/post_cts.tcl
export CAL_SDC_FILE = $(SDC_FILE)

# filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
