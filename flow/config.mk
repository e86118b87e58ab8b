export DESIGN_NAME = vielock_ctrl
export DESIGN_NICKNAME = vielock_ctrl
export PLATFORM = ihp-sg13g2

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
RTL := $(abspath $(FLOW_SOURCE)/../rtl)

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL)/vielock_gate.sv $(RTL)/vielock_sync.sv $(RTL)/vielock_count.sv $(RTL)/vielock_ctrl.sv
export SDC_FILE = $(FLOW_SOURCE)/vielock_ctrl.sdc

# Area mapping leaves 1511 cells against 1911, and 12.8 ns has room for it.
export ABC_AREA = 1

# The SDC is sourced again once the tree is built, when SDC_FILE is no longer set.
export VIELOCK_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN
# One free site beside each cell eases pin access on Metal2, where the
# detailed router otherwise spends most of its time.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# CLOCK TREE
# The Liberty's fanout limit of 8 holds for the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl

# FILL
# Decap cells break rule M1.b beside some cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# The script times the final layout itself, one corner at a time.
export SKIP_REPORT_METRICS = 1

export OR_SEED = 7
