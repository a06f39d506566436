# lira_seq through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2). Read by flow/run.sh and
# by the Makefile's seq target (synthesis alone); paths are relative to the project's top.
export DESIGN_NAME     = lira_seq
export DESIGN_NICKNAME = lira_seq
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(LIRA_TOP)/rtl/lira_seq.sv
export SDC_FILE        = $(LIRA_TOP)/flow/lira_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- place and route (flow/run.sh; the synthesis reads none of these but LIRA_SDC). The settings met on
# ihp-sg13g2 (signoff's closing notes): the slow and fast corners both repaired, the clock tree's
# fanout within Liberty's 8, the cells' own track grid, and no decap among the fill cells.
export CORNERS         = slow fast
export HOLD_SLACK_MARGIN = 0.05
export CORE_UTILIZATION = 30
export PLACE_DENSITY   = 0.6
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS     = $(LIRA_TOP)/flow/make_tracks.tcl
export FASTROUTE_TCL   = $(LIRA_TOP)/flow/fastroute.tcl
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2
export IO_CONSTRAINTS  = $(LIRA_TOP)/flow/io.tcl
# the clock tree keeps out of the ON select (flow/pre_cts.tcl), and is built before timing is repaired
# against it (flow/post_cts.tcl)
export PRE_CTS_TCL     = $(LIRA_TOP)/flow/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL    = $(LIRA_TOP)/flow/post_cts.tcl
# the SDC's path under a name of our own (SDC_FILE is unset after the clock tree); the SDC finds
# flow/chip_select.tcl beside it through this name, in synthesis too
export LIRA_SDC        = $(LIRA_TOP)/flow/lira_seq.sdc
