FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PAUDEM_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = dem_gen
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PAUDEM_ROOT)/rtl/dem_gen.sv
export SDC_FILE = $(FLOW_DIR)/dem_gen.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at both corners; hold repaired with a margin
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# power ring needs a core of 100 um; edges on rows and both track grids
export DIE_AREA = 0 0 141.12 145.32
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.65

# fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
export NUM_CORES = 2
