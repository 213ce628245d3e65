# grove_seq on the stock ORFS flow, ihp-sg13g2
export DESIGN_NAME = grove_seq
export DESIGN_NICKNAME = grove_seq
export PLATFORM = ihp-sg13g2

export FLOW_ROOT := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_ROOT := $(abspath $(FLOW_ROOT)/../..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/grove_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_ROOT)/grove_seq.sdc
export GROVE_SDC = $(SDC_FILE)

# Liberty from the PDK, timed at both extremes
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan
export DIE_AREA = 0 0 96.0 98.28
export CORE_AREA = 17.76 18.9 78.24 79.38
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_ROOT)/make_tracks.tcl

# Clock tree: the Liberty fanout limit of 8 holds on the clock too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree, with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(FLOW_ROOT)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_ROOT)/fill.tcl

export NUM_CORES = 1
