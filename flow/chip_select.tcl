# lira_seq: where CHIP enters the ON select (sourced by flow/lira_seq.sdc and flow/pre_cts.tcl). CHIP is
# the registers' clock and the ON select's data; these procedures find the select's pins at any step of
# the flow, wherever the clock tree has put them.

# the loads of CHIP's clock network, through its buffers and inverters, that are no register's clock
proc lira_chip_select_pins {} {
  set found {}
  set nets [get_nets -quiet CHIP]
  set seen {}
  while {[llength $nets] > 0} {
    set net [lindex $nets 0]
    set nets [lrange $nets 1 end]
    if {$net eq "" || $net eq "NULL" || [lsearch -exact $seen [get_full_name $net]] >= 0} continue
    lappend seen [get_full_name $net]
    foreach pin [get_pins -quiet -of_objects $net -filter "direction == input"] {
      set cell [get_cells -quiet -of_objects $pin]
      if {$cell eq "" || [get_property $pin is_register_clock]} continue
      if {[regexp {^sg13g2_(buf|inv)_[0-9]+$} [get_property $cell ref_name]]} {
        foreach out [get_pins -quiet -of_objects $cell -filter "direction == output"] {
          set next [get_nets -quiet -of_objects $out]
          if {$next ne "" && $next ne "NULL"} { lappend nets $next }
        }
      } else {
        lappend found $pin
      }
    }
  }
  return $found
}

# the nets from those pins to the outputs (the select and the reset gate): data, never a clock net
proc lira_chip_select_nets {pins} {
  set found {}
  set cells {}
  foreach pin $pins { lappend cells [get_cells -of_objects $pin] }
  set seen {}
  while {[llength $cells] > 0} {
    set cell [lindex $cells 0]
    set cells [lrange $cells 1 end]
    if {[lsearch -exact $seen [get_full_name $cell]] >= 0} continue
    lappend seen [get_full_name $cell]
    foreach out [get_pins -quiet -of_objects $cell -filter "direction == output"] {
      set net [get_nets -quiet -of_objects $out]
      if {$net eq "" || $net eq "NULL"} continue
      lappend found [get_full_name $net]
      foreach pin [get_pins -quiet -of_objects $net -filter "direction == input"] {
        set next [get_cells -quiet -of_objects $pin]
        if {$next eq "" || [get_property $pin is_register_clock]} continue
        set register 0
        foreach in [get_pins -quiet -of_objects $next -filter "direction == input"] {
          if {[get_property $in is_register_clock]} { set register 1 }
        }
        if {!$register} { lappend cells $next }
      }
    }
  }
  return [lsort -unique $found]
}
