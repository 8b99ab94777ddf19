# ==============================================================================
# config.mk  sar_logic on ihp-sg13g2 through the stock flow
# ==============================================================================

SAR_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
SAR_ROOT     := $(patsubst %/,%,$(dir $(SAR_FLOW_DIR)))

export DESIGN_NAME     = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM        = ihp-sg13g2

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
# The RTL is SystemVerilog, so Yosys reads it through slang. The #0.5 on TRK
# stands for a gate tree in co-simulation and is dropped.

export VERILOG_FILES          = $(SAR_ROOT)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND     = slang
export SYNTH_SLANG_ARGS       = --ignore-timing
export SDC_FILE               = $(SAR_FLOW_DIR)/constraint.sdc

# The platform reads ABC's period from a literal in the SDC, which here is a
# Tcl variable, so the period is given in ps.
export ABC_CLOCK_PERIOD_IN_PS = 260400

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Hold is repaired to 50 ps beyond zero at both corners, above the 25 ps that
# the flow's figure can differ from sign-off's. A larger margin only adds
# delay buffers on register loops that already pass.

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.2

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The power ring needs a core of about 100 um with 20 um around it, far more
# than the cells need.

export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.35
export MAKE_TRACKS   = $(SAR_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(SAR_FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the tree as well, so leaves are
# clustered by 8 and the root is buffered every 100 um.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------
# Decap cells are left out of the fill. The fillers go in ahead of detailed
# routing.

export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL  = $(SAR_FLOW_DIR)/fill.tcl
export POST_FINAL_REPORT_TCL = $(SAR_FLOW_DIR)/corner_slack.tcl
