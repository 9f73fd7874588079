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

# SDC_FILE is unset after placement, so the tree's own hook reads this name
export RICQ_SDC_FILE      = $(FLOW_SOURCE)/constraint.sdc

# The SDC's period is in a variable, so abc is told it here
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

# Tracks on the cells' own grid (0.48 by 0.42) route in a third of the time
export MAKE_TRACKS   = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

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

export USE_FILL = 0
