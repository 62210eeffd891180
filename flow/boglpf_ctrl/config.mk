# ============================================================================
# config.mk  ORFS settings of boglpf_ctrl on ihp-sg13g2
# ============================================================================

BOGLPF_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
BOGLPF_ROOT     := $(abspath $(BOGLPF_FLOW_DIR)/../..)

export DESIGN_NAME        = boglpf_ctrl
export DESIGN_NICKNAME    = boglpf_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(BOGLPF_ROOT)/rtl/boglpf_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(BOGLPF_FLOW_DIR)/constraint.sdc

# The platform guesses the abc period from the SDC, which holds no clock port.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.50

# Tracks on the cells' grid and a lighter layer adjustment
export MAKE_TRACKS   = $(BOGLPF_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(BOGLPF_FLOW_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
export PRE_GLOBAL_PLACE_TCL = $(BOGLPF_FLOW_DIR)/keep_enable_buffer.tcl

# ----------------------------------------------------------------------------
# Finish
# ----------------------------------------------------------------------------
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(BOGLPF_FLOW_DIR)/corner_slack.tcl
