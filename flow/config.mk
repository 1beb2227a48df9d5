# kosa_cal on sg13g2_stdcell, for the stock OpenROAD flow

ifeq ($(strip $(PROJECT_ROOT)),)
  $(error PROJECT_ROOT is not set, run the flow through flow/run.sh)
endif

export DESIGN_NAME = kosa_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/kosa_cal.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/kosa_cal.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# one thread in every tool
export NUM_CORES = 1

# kit Liberty, repaired at both corners
LIBERTY_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES  = $(LIBERTY_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS        = slow fast

# floorplan, about 45 percent of the core in cells, most of them the offset estimate's divider
export DIE_AREA      = 0 0 204.48 207.9
export CORE_AREA     = 17.76 18.9 186.72 189.0
export PLACE_DENSITY = 0.55

# timing repair and clock tree
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# The platform's tracks miss the cells' grid, so run.sh writes tracks on it.
export MAKE_TRACKS              = $(WORK_HOME)/tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Decap cells carry Metal1 inside the row, which can clash with routing that is already
# in place when the filler goes in, so only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
