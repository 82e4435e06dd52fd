# ============================================================================
# config.mk                stock flow settings of the logic
# ============================================================================

FLOW_DIR  := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_DIR := $(abspath $(FLOW_DIR)/../logic)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = subrail_logic
export DESIGN_NICKNAME    = subrail_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(addprefix $(LOGIC_DIR)/,subrail_logic.sv synchroniser.sv decimator.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# core edges on the site and row grid, with room for the supply rings
export DIE_AREA      = 0 0 240 242
export CORE_AREA     = 17.76 18.90 222.24 223.02
export PLACE_DENSITY = 0.65

# ----------------------------------------------------------------------------
# Corners and repair
# ----------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The stock repair after the tree keeps the port budgets counted from the
# clock port. post_cts.tcl repairs instead, after reading the SDC again so
# that they count from the tree's mean arrival. SDC_FILE is unset by then,
# so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export LOGIC_SDC              = $(FLOW_DIR)/constraint.sdc

# Liberty limits every fanout to 8, the tree's included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

# The platform's tracks miss the cells' grid, which slows routing.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are kept out of the fill. Fillers placed before detailed
# routing have routed clean on this kit.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_early.tcl

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
