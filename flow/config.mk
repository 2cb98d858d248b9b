# emeladder_logic on ihp-sg13g2

export DESIGN_NAME = emeladder_logic
export PLATFORM = ihp-sg13g2

LOGIC_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# sources, read by slang as in synth/synth.ys
export VERILOG_FILES = $(LOGIC_FLOW_DIR)/../rtl/emeladder_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_FLOW_DIR)/constraint.sdc
export LOGIC_SDC_FILE = $(SDC_FILE)

# repair at the kit's slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The power ring needs a core of at least 100 um, 20 um inside the die,
# so the die is far larger than the logic needs.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# tracks on the cells' grid, and lighter global routing
export MAKE_TRACKS = $(LOGIC_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW_DIR)/fastroute.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair timing after the tree with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_FLOW_DIR)/post_cts.tcl

# fill without decap cells, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(LOGIC_FLOW_DIR)/pre_route.tcl
