# puck_logic on the stock ORFS flow, ihp-sg13g2
export PUCK_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = puck_logic
export DESIGN_NICKNAME = puck_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PUCK_ROOT)/flow/puck_logic.sv \
                       $(PUCK_ROOT)/rtl/puck_seq.sv \
                       $(PUCK_ROOT)/rtl/puck_cal.sv
export SDC_FILE      = $(PUCK_ROOT)/flow/constraint.sdc

# Room for the router: a third of the core in cells, a site of space beside each cell
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair at both sign-off corners. The hold margin covers the 5 % derate of the sign-off
# timing, which the flow's own repair does not apply.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.25
export TNS_END_PERCENT   = 100

# Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid; no decap cells in the fill
export MAKE_TRACKS   = $(PUCK_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PUCK_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
