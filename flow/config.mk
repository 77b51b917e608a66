export DESIGN_NAME = wastro_logic
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# SOURCES
export VERILOG_FILES = $(addprefix $(FLOW_DIR)/../rtl/,wastro_dem.sv wastro_trim_decode.sv wastro_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook finds the SDC under this name.
export WASTRO_SDC = $(FLOW_DIR)/constraint.sdc

# CORNERS
# vddd runs from 1.08 to 1.32 V, so the kit's own slow and fast views bound it.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# FLOORPLAN
# The core sits on the 0.48 x 0.42 um track grid. It holds 16 rows, since the platform's grid needs
# about 54 um for its first upper-metal strap pair.
export DIE_AREA  = 0 0 96.00 95.76
export CORE_AREA = 17.76 17.64 78.24 78.12
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# PLACEMENT
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/feedthrough.tcl

# CLOCK TREE AND REPAIR
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
# Hold is repaired to 0.1 ns, which covers the small gap between the flow's timing and a sign-off run.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# ROUTING AND FILL
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
