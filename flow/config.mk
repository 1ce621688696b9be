#==============================================================================
# config.mk   OpenROAD flow settings of phasetia_ctrl
#==============================================================================

export PROJECT_DIR      := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export LIBERTY_DIR       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

#------------------------------------------------------------------------------
# Design
#------------------------------------------------------------------------------
export DESIGN_NAME       = phasetia_ctrl
export DESIGN_NICKNAME   = phasetia_ctrl
export PLATFORM          = sky130hd
export VERILOG_FILES     = $(PROJECT_DIR)/rtl/phasetia_ctrl.sv
export SDC_FILE          = $(PROJECT_DIR)/flow/constraint.sdc

#------------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------------
# At 1.60 V the -40 C library is slower than the 100 C one
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------
# The core holds one strap of each upper grid layer
export DIE_AREA          = 0 0 60 60
export CORE_AREA         = 10 10 50 50
export PLACE_DENSITY     = 0.5
