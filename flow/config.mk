# tx_digital on the kit's stock flow
export DESIGN_NAME     = tx_digital
export DESIGN_NICKNAME = tx_digital
export PLATFORM        = asap7
export ASAP7_USE_VT    = LVT

export VERILOG_FILES      = $(sort $(wildcard $(PAM4TX_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PAM4TX_ROOT)/flow/constraints.sdc

# synthesis at the slow corner, repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 10

# floorplan and placement
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 1
export PLACE_DENSITY    = 0.55
# padding: the router's pin access between abutting flops was its costliest step
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
