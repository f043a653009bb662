# KRESPUR_ROOT is set by benches/flow.py to the project's root
export DESIGN_NAME = divider
export DESIGN_NICKNAME = divider
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KRESPUR_ROOT)/rtl/divider.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KRESPUR_ROOT)/flow/divider/constraint.sdc
export DIVIDER_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(KRESPUR_ROOT)/flow/divider/tracks.tcl
export FASTROUTE_TCL = $(KRESPUR_ROOT)/flow/divider/fastroute.tcl

# the platform's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing is repaired after the tree against the sdc read again with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KRESPUR_ROOT)/flow/divider/post_cts.tcl

# decap cells placed as fill break the routed drc
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
