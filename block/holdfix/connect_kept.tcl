# ------------------------------------------------------------------------------
# connect_kept.tcl   supplies of dont_touch cells after the power grid
# ------------------------------------------------------------------------------

# global_connect skips dont_touch instances (ODB-0383) and would leave their
# VDD and VSS unconnected in the database, so the flag is lifted around it.
set kept_insts {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    lappend kept_insts $inst
    $inst setDoNotTouch 0
  }
}

global_connect

foreach inst $kept_insts {
  $inst setDoNotTouch 1
}
puts "holdfix: supplies connected on [llength $kept_insts] kept cells"
