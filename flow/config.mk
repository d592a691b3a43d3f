# ============================================================================
# config.mk      sevtank_ctrl through the kit's stock OpenROAD flow
# ============================================================================
# Read by the flow's Makefile through DESIGN_CONFIG; flow/run.py sets
# SEVTANK_ROOT to the project's root and WORK_HOME to build/flow.

export DESIGN_NAME     = sevtank_ctrl
export DESIGN_NICKNAME = sevtank_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SEVTANK_ROOT)/rtl/sevtank_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEVTANK_ROOT)/flow/constraint.sdc

# Repair and report at both library corners (slow 1.08 V 125 C, fast
# 1.32 V -40 C), the platform's SLOW_LIB_FILES and FAST_LIB_FILES.
export CORNERS = slow fast

# About 1450 cells of 15 to 20 um2: 40 % utilisation leaves room for the
# tree, the hold buffers and the routes over a small core.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Hold repaired to 50 ps beyond zero, so that the 5 % derate and the slow
# corner's latency at the fast one leave the routed hold slack positive.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 binds the clock tree: leaves of 8 sinks at
# most, and root buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid (0.48 um across, 0.42 um up) and a routing
# layer adjustment of 0.3.
export MAKE_TRACKS   = $(SEVTANK_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEVTANK_ROOT)/flow/fastroute.tcl

# Fill without decap cells; filled before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
