# ============================================================================
# connect_kept.tcl   supply pins of the dont_touch cells
# ============================================================================
# global_connect skips dont_touch instances (ODB-0383), which would leave the
# gap chains unpowered. The flag is lifted while their pins are connected.
set kept {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    lappend kept $inst
    $inst setDoNotTouch 0
  }
}

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

foreach inst $kept {
  $inst setDoNotTouch 1
}
puts "connect_kept.tcl: supplies of [llength $kept] dont_touch cells connected"
