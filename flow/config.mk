# lira_seq through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2). Read by flow/run.sh and
# by the Makefile's seq target (synthesis alone); paths are relative to the project's top.
export DESIGN_NAME     = lira_seq
export DESIGN_NICKNAME = lira_seq
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(LIRA_TOP)/rtl/lira_seq.sv
export SDC_FILE        = $(LIRA_TOP)/flow/lira_seq.sdc
export SYNTH_HDL_FRONTEND = slang
