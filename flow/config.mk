# =============================================================================
# config.mk : OpenROAD flow settings for lewt_control
# =============================================================================

# LEWT_ROOT is exported by run_flow.sh.

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export PLATFORM           = sky130hd
export DESIGN_NAME        = lewt_control
export DESIGN_NICKNAME    = lewt_control
export VERILOG_FILES      = $(LEWT_ROOT)/rtl/lewt_control.sv
export SDC_FILE           = $(LEWT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
LEWT_LIB_DIR              = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LEWT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LEWT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.55

# -----------------------------------------------------------------------------
# Repair
# -----------------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
