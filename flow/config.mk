# ---------------------------------------------------------------------------
# config.mk  ORFS settings of the calibration logic
# ---------------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
PDK_ROOT     ?= /opt/pdk
HD_LIB_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME     = whamult_cal
export DESIGN_NICKNAME = whamult_cal
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/whamult_cal.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/whamult_cal.sdc

# ---------------------------------------------------------------- corners
# The kit's nearest views to the specification's extremes (1.7 to 1.9 V,
# -40 to 125 C). The flow repairs setup and hold at both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan
export DIE_AREA         = 0 0 100 100
export CORE_AREA        = 10 10 90 90
export PLACE_DENSITY    = 0.45
