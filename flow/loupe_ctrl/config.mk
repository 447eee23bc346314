# ------------------------------------------------------------------------------
# config.mk
# Stock-flow settings of the calibration controller
# ------------------------------------------------------------------------------

# LOUPE_ROOT is the project's root, given by loupe/ctrl_flow.py
LOUPE_FLOW := $(LOUPE_ROOT)/flow/loupe_ctrl
LIB_DIR    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME            = loupe_ctrl
export DESIGN_NICKNAME        = loupe_ctrl
export PLATFORM               = sky130hd
export VERILOG_FILES          = $(LOUPE_ROOT)/rtl/loupe_ctrl.sv
export SDC_FILE               = $(LOUPE_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# The flow takes the period for ABC from the SDC only when it is a literal
# number there, so it is given here.
export ABC_CLOCK_PERIOD_IN_PS = 500000

# ---------------------------------------------------------------- corners
# Every OpenROAD step times and repairs both corners. Synthesis maps on the
# platform's typical library.
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN      = 0.2

# ---------------------------------------------------------------- floorplan
export DIE_AREA               = 0 0 80 80
export CORE_AREA              = 10 10 70 70
export PLACE_DENSITY          = 0.45

# ---------------------------------------------------------------- route
export OR_SEED                = 7
