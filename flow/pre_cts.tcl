# Before the clock tree: the nets from CHIP's ON select to ON_A and ON_B are data, so the tree builder
# skips them, and it balances no latency with delay buffers (the one register on the falling edge, sel,
# has half a period to its input). Without this, flow/run.sh took the select for a clock gate and put
# eight buffers of the tree between CHIP and ON_A (1.81 ns at the slow corner, against 2 ns).
source [file join [file dirname $::env(LIRA_SDC)] chip_select.tcl]
set lira_skip [lira_chip_select_nets [lira_chip_select_pins]]
puts "lira_seq: the clock tree skips [llength $lira_skip] nets of the ON select: $lira_skip"
set_cts_config -skip_nets $lira_skip -delay_buffer_derate 0
