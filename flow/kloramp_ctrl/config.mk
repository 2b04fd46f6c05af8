# ---------------------------------------------------------------------------
# config.mk
# OpenROAD flow settings of the column control logic
# ---------------------------------------------------------------------------

CONFIG_DIR  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(CONFIG_DIR)/../..)

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME        = kloramp_ctrl
export DESIGN_NICKNAME    = kloramp_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/kloramp_seq.sv \
                            $(PROJECT_DIR)/rtl/kloramp_column.sv \
                            $(PROJECT_DIR)/rtl/kloramp_ctrl.sv
export SDC_FILE           = $(CONFIG_DIR)/constraint.sdc

# Synthesis reads the SystemVerilog through yosys read_slang
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 10000

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60

# The platform's tracks miss the cells' grid, so they are laid again on the
# site pitch.
export MAKE_TRACKS        = $(CONFIG_DIR)/tracks.tcl

# An empty FASTROUTE_TCL makes the floorplan step set the layer adjustment
# below and the Metal2 to Metal5 signal layers itself.
export FASTROUTE_TCL      =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the clock tree too. With a buffer
# every 100 um the root drove 16 branches, so every 50 um is used.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 50

# ---------------------------------------------------------------------------
# Routing and fill
# ---------------------------------------------------------------------------

# Fillers go in after detailed routing, where decap cells are not clean, so
# only the plain fillers are used.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES         ?= 2
