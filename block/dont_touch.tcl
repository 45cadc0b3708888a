# ----------------------------------------------------------------------------
# dont_touch.tcl   keeps every instance and signal net of the netlist
# ----------------------------------------------------------------------------

# Supplies first, because global_connect skips an instance once it is
# marked dont_touch.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# VBN, VBP, IREF, every MCML pair and every instance
set signals {}
foreach net [get_nets *] {
  if { [lsearch -exact {VDD VSS} [get_full_name $net]] < 0 } {
    lappend signals $net
  }
}
set_dont_touch $signals
set_dont_touch [get_cells *]
