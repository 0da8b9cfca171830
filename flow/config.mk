# ============================================================================
# config.mk   ORFS design configuration of elbrx_logic on asap7
# ============================================================================
export PLATFORM           = asap7
export DESIGN_NAME        = elbrx_logic
export DESIGN_NICKNAME    = elbrx_logic

# ---- sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(ELBRX_ROOT)/rtl/, elbrx_reset.sv elbrx_deser.sv elbrx_search.sv \
                            elbrx_train.sv elbrx_oob.sv elbrx_prbs.sv elbrx_regs.sv elbrx_logic.sv)
export SDC_FILE           = $(ELBRX_ROOT)/flow/elbrx_logic.sdc

# ---- corners
# Synthesis maps at the slow corner. Placement, tree and routing repair both
# corners in one session.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# ---- floorplan and placement
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60
# One site either side of every cell leaves room to reach its pins: the
# detailed router's pin access and global routing took less than half their
# CPU time, and the router's later passes left fewer violations (design
# note 11.4).
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ---- global routing
export FASTROUTE_TCL      = $(ELBRX_ROOT)/flow/fastroute.tcl

# ---- repair margins, ps
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN  = 10
