# KATCGBOOST_ROOT is set by flow/run.sh, because the flow's make runs in FLOW_HOME
export DESIGN_NAME = sar_cal
export DESIGN_NICKNAME = sar_cal
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(KATCGBOOST_ROOT)/rtl/sar_cal.sv
export SDC_FILE = $(KATCGBOOST_ROOT)/flow/sar_cal.sdc

# one thread, so that the flow can run beside the circuit simulations
export NUM_CORES = 1

# CORNERS
# The stock flow repairs only the corner it is given, so both extremes are loaded.
LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# FLOORPLAN
# The core is far larger than the 660 um2 of cells, because the platform's power grid needs about
# 54 um of core width for its TopMetal1 straps.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.65

# The platform's tracks miss the cells' grid, which triples the routing time.
export MAKE_TRACKS = $(KATCGBOOST_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KATCGBOOST_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# The cells' Liberty fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Decap fill is left out, because it breaks the routing rules where the router has passed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(KATCGBOOST_ROOT)/flow/corners.tcl
