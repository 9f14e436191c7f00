export DESIGN_NAME = pamlad_logic
export PLATFORM = ihp-sg13g2

project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(project)/rtl/pamlad_reset_sync.sv \
                       $(project)/rtl/pamlad_calibration.sv \
                       $(project)/rtl/pamlad_logic.sv
export SDC_FILE = $(project)/flow/pamlad_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7

# The Liberty fanout limit of 8 binds the clock tree as well, so the leaf
# clusters stay at 8 sinks and the root is buffered by distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid. Tracks on the site pitch, with a
# lighter layer adjustment, route this block in about a third of the time.
export MAKE_TRACKS = $(project)/flow/tracks.tcl
export FASTROUTE_TCL = $(project)/flow/fastroute.tcl

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# metal fill, which brings the top metals within their density rules
export USE_FILL = 1

# slack and power at each corner on its own
export POST_FINAL_REPORT_TCL = $(project)/flow/corners.tcl
