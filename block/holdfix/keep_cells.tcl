# ------------------------------------------------------------------------------
# keep_cells.tcl   dont_touch on the hold-fix cells and their nets
# ------------------------------------------------------------------------------

# The flow's remove_buffers takes any cell whose function is X = A as a
# buffer. Keeping the instances stops that, and keeping their nets and the
# reference net stops repair_design and buffer insertion on every path.
set kept_cells {}
foreach inst [get_cells *] {
  if { [string match dh_* [get_property $inst ref_name]] } {
    lappend kept_cells $inst
  }
}
if { [llength $kept_cells] == 0 } {
  error "holdfix: no dehyst instance found"
}

set kept_nets [get_nets d_direct]
foreach inst $kept_cells {
  foreach pin [get_pins -of_objects $inst] {
    lappend kept_nets [get_nets -of_objects $pin]
  }
}

set_dont_touch $kept_cells
set_dont_touch $kept_nets
puts "holdfix: dont_touch on [llength $kept_cells] cells and [llength $kept_nets] nets"
