# After the clock tree (SKIP_CTS_REPAIR_TIMING): timing repaired against the built tree at both corners,
# then the cells legalised again (signoff's closing notes)
set ::clock_tree_built 1
read_sdc $::env(LIRA_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
