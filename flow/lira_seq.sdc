# lira_seq's constraints for the kit's stock OpenROAD flow (flow/config.mk, flow/run.sh). Times in ns.
current_design lira_seq

# CHIP is the registers' clock in both modes: the chip stream clocks them in normal mode, the tester's
# clock (at most 20 MHz) in test mode. The fastest they see: alternating chips at 200 Mchip/s, a 100 MHz
# clock, high and low 5 ns each (the negedge register sel has half of it).
create_clock -name chip -period 10 -waveform {0 5} [get_ports CHIP]

# CHIP is also the normal-mode data: CHIP to ON_A and ON_B at most 2 ns (the architecture's Blocks).
# OpenSTA times this path as the clock's own network to the output port. The clock stops where CHIP
# enters the ON select (flow/chip_select.tcl finds its pins at each step): past it the net is data.
# The clock tree builder does not read this stop; flow/pre_cts.tcl keeps it out of the ON path.
source [file join [file dirname $::env(LIRA_SDC)] chip_select.tcl]
set lira_select [lira_chip_select_pins]
if {[llength $lira_select] > 0} {
  set_sense -type clock -stop_propagation $lira_select
}
set_max_delay 2 -from [get_ports CHIP] -to [get_ports {ON_A ON_B}]

# TEST and STEP come from the tester, asynchronous to CHIP: each enters through two flops
# (test_s1/test_s2, step_s1/step_s2), so any arrival against CHIP is legal and no check applies on the
# way to the first; the flop-to-flop paths after it are timed as usual.
set_false_path -from [get_ports {TEST STEP}]

# RST_N is asynchronous: low, it clears rst_s1 and rst_s2 and gates every output low at once, with no
# clock; its release reaches the other registers only through rst_s1 and rst_s2 (rst_s2's input is
# rst_s1, still low at the edge where a late release might violate rst_s1's recovery). So no check
# applies from the pin; rst_s2 to the other registers' resets is timed (recovery and removal).
set_false_path -from [get_ports RST_N]

# The outputs drive lira_core's level shifters (lira_ls's IN: about 65 fF of gates) through the wire to
# the core: 0.1 pF each. A register's change reaches its pin within the period (output delay 0).
set_load 0.1 [all_outputs]
set_output_delay 0 -clock chip [get_ports {ON_A ON_B HIZ TAP_A TAP_B}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# the 5% derate of the specification's flow row: late paths 5% slower, early paths 5% faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
