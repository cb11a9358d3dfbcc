# ============================================================================
# config.mk  ORFS configuration of one lane controller
# ============================================================================

# LANE_ROOT is the project's root, exported by flow/run_flow.sh.

export PLATFORM    = asap7
export DESIGN_NAME = lane_ctrl

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

# The package goes first, because slang reads every file in one go.
export VERILOG_FILES = $(LANE_ROOT)/rtl/lane_pkg.sv \
                       $(addprefix $(LANE_ROOT)/rtl/, \
                         lane_ctrl.sv lane_regs.sv reset_sync.sv synchroniser.sv \
                         prbs_gen.sv prbs_check.sv tx_stage.sv rx_stage.sv \
                         word_fifo.sv word_aligner.sv train_seq.sv)
export SYNTH_HDL_FRONTEND = slang

# Adders and compares are left to ABC. The kit's map builds them as ripple
# chains of HAxp5 and FAx1 cells, which left the FIFO's full compare with
# +2 ps of routed setup slack at the slow corner, against +27 ps with ABC's.
export ADDER_MAP_FILE =

# ORFS reads the first -period of the SDC as text, which here is a variable,
# so the tightest period is given. ABC's area script maps the same netlist
# with it or without it (byte for byte, tclk's 500 ps against none).
export ABC_CLOCK_PERIOD_IN_PS = 500

export SDC_FILE = $(LANE_ROOT)/flow/constraint.sdc
export LANE_SDC = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Synthesis maps at the slow corner. Placement, the tree and routing repair
# against both corners at once.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# Global routing used 11 % of its capacity at 35 % utilisation and 14 % at
# 50 %, so the core is sized for pin access rather than tracks. A site of
# padding either side of each cell cut pin access from about 90 s to 15 s
# in global and in detailed routing.
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.65

export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

# Times in ps. The hold margin covers the gap between the flow's
# two-corner session and timing with one corner loaded.
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

# The tree's own repair is skipped. post_cts.tcl reads the SDC again once
# the tree is built, so that the port budgets count from its arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LANE_ROOT)/flow/post_cts.tcl

# Setup repair works on the worst 5% of failing endpoints and stops after
# 100 passes, in the floorplan, after the tree and after global routing.
# With all of them and no bound, it ran 940 passes after the tree without
# moving the worst slack.
export TNS_END_PERCENT       = 5
export LANE_SETUP_PASSES     = 100
export PRE_FLOORPLAN_TCL     = $(LANE_ROOT)/flow/repair.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(LANE_ROOT)/flow/repair.tcl
export SKIP_LAST_GASP        = 1

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

# Each stage's report_metrics costs about 30 s. The figures come from the
# corner timing and the final database instead.
export SKIP_REPORT_METRICS = 1
