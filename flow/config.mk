export DESIGN_NAME = wwscreen
export DESIGN_NICKNAME = wwscreen
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(KUNQCELL_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KUNQCELL_ROOT)/flow/wwscreen.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(KUNQCELL_ROOT)/flow/tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree in post_cts.tcl, which sources the SDC again under its own
# name because SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KUNQCELL_ROOT)/flow/post_cts.tcl
export WWSCREEN_SDC = $(SDC_FILE)

# ROUTING
export FASTROUTE_TCL = $(KUNQCELL_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one thread, to keep the CI run's CPU time
export NUM_CORES = 1
