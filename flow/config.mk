# brace_logic on IHP SG13G2 in the stock flow; BRACE_ROOT is the project's root

export DESIGN_NAME = brace_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BRACE_ROOT)/rtl/brace_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BRACE_ROOT)/flow/brace_logic.sdc

# The flow drops SDC_FILE before clock tree synthesis, and post_cts.tcl reads the SDC again
export BRACE_SDC = $(SDC_FILE)

# kit corners
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Tracks on the cells' grid, 0.48 um across and 0.42 um up
export MAKE_TRACKS = $(BRACE_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(BRACE_ROOT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair waits for the built tree, so that the port delays count from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BRACE_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Decap cells are left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
