export DESIGN_NAME = ddpm_mod
export DESIGN_NICKNAME = ddpm_mod
export PLATFORM = ihp-sg13g2

# The flow runs from $(FLOW_HOME), so files of the checkout are found from this file's folder
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ddpm_mod.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBERTY
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# FLOORPLAN
# The 17.5 um margin holds the platform's TopMetal power ring. The core is far larger than the
# cells need, because the platform's TopMetal1 straps want about 54 um of core width.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.35
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE AND REPAIR
# Liberty allows a fanout of 8, and the tree is bound by it too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The platform's decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# RUN TIME
export NUM_CORES = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_REPORT_METRICS = 1
