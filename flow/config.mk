# ============================================================================
# config.mk    ORFS design configuration of guava_seq
# ============================================================================

export DESIGN_NAME     = guava_seq
export DESIGN_NICKNAME = guava_seq
export PLATFORM        = ihp-sg13g2

# ---------------------------------------------------------------- sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(GUAVA_ROOT)/rtl/guava_seq.sv
export VERILOG_TOP_PARAMS = WAKE_CYCLES $(SEQ_WAKE_CYCLES) SETTLE_CYCLES $(SEQ_SETTLE_CYCLES)
export SDC_FILE           = $(GUAVA_ROOT)/flow/guava_seq.sdc

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------- floorplan
# The core keeps 20 um to the die edge, because the TopMetal rings need
# CORE_MARGIN (17.5 um) and the TopMetal1 straps need about 54 um of core.
export DIE_AREA      = 0 0 110 110
export CORE_AREA     = 20 20 90 90
export PLACE_DENSITY = 0.60
export MAKE_TRACKS   = $(GUAVA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(GUAVA_ROOT)/flow/fastroute.tcl

# ---------------------------------------------------------------- clock tree
# The Liberty fanout limit of 8 holds on the tree's leaves as well
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- finish
# Filler cells only, no decap cells
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2

# Metal fill, which clears the TopMetal density rules
export USE_FILL              = 1
export POST_FINAL_REPORT_TCL = $(GUAVA_ROOT)/flow/corner_slack.tcl
