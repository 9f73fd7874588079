# ==============================================================================
# config.mk    ricq_logic through the stock ihp-sg13g2 flow
# ==============================================================================

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
TREE        := $(abspath $(FLOW_SOURCE)/..)

export DESIGN_NAME     = ricq_logic
export DESIGN_NICKNAME = ricq_logic
export PLATFORM        = ihp-sg13g2

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------

export VERILOG_FILES      = $(TREE)/rtl/ricq_sync.sv $(TREE)/rtl/ricq_fb_count.sv $(TREE)/rtl/ricq_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the post-CTS hook
# reads the SDC under a name of its own
export RICQ_SDC_FILE      = $(FLOW_SOURCE)/constraint.sdc

# abc's target, the period of clk
export ABC_CLOCK_PERIOD_IN_PS = 10000

# ------------------------------------------------------------------------------
# Library corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1.0
export PLACE_DENSITY     = 0.45

# Tracks on the cells' own grid (0.48 by 0.42), which the platform's miss
export MAKE_TRACKS   = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Decap cells left out of the fill, and no metal density fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 0

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# Port budgets follow the built tree, so timing is repaired in the hook
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCE)/post_cts.tcl

