#------------------------------------------------------------------------------
# config.mk   ORFS design configuration of ir_ctrl
#------------------------------------------------------------------------------
CONTROLLER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CONTROLLER_ROOT := $(abspath $(CONTROLLER_DIR)/../..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# design
export DESIGN_NAME        = ir_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(CONTROLLER_ROOT)/rtl/ir_ctrl.sv
export SDC_FILE           = $(CONTROLLER_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# floorplan
# The core lies on the site and row grid, at least 100 um wide and high and 20 um
# inside the die, where the power ring takes 16.5 um.
export DIE_AREA           = 0 0 141 145
export CORE_AREA          = 20.16 22.68 120.48 124.74
export PLACE_DENSITY      = 0.4

# clock tree
# Liberty's fanout limit of 8 binds the tree's leaves and root as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# fill
# Fill goes in after detailed routing, so decap cells, with Metal1 inside them, are left out.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
