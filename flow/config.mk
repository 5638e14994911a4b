# ==========================================================================
# config.mk               ORFS settings for the decimator on sky130hd
# ==========================================================================
# ---- Design ------------------------------------------------------------------
DECIMATOR_DIR := $(dir $(abspath $(DESIGN_CONFIG)))
PDK_ROOT      ?= /opt/pdk
HD_LIB_DIR    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = decimator
export DESIGN_NICKNAME    = decimator
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(DECIMATOR_DIR)decimator.sv
export SDC_FILE           = $(DECIMATOR_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- Timing corners ------------------------------------------------------------
# The flow repairs at both corners at once. Synthesis still maps on the
# platform's typical library.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.15
export TNS_END_PERCENT    = 100

# ---- Floorplan and placement --------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.55
export CORE_MARGIN        = 2
