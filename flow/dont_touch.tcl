# ============================================================================
# dont_touch.tcl   keeps the gap chains and drivers of the phase logic
# ============================================================================
# link_design marks the kit cells of the RTL from their dont_touch attribute.
# The nets between them are marked here, so that no repair splits a chain.
set kept_cells {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    lappend kept_cells [$inst getName]
  }
}
if { [llength $kept_cells] != 30 } {
  error "dont_touch.tcl: [llength $kept_cells] cells marked dont_touch, expected the 30 kit cells of the RTL"
}

set kept_nets [get_nets {ph1_chain* ph2_chain* ph1_start ph2_start phase_n s1_delay_mid sample1_late PH1 PH2 S1 S2 SH}]
if { [llength $kept_nets] != 30 } {
  error "dont_touch.tcl: found [llength $kept_nets] nets of the chains and outputs, expected 30"
}
set_dont_touch $kept_nets
puts "dont_touch.tcl: [llength $kept_cells] cells and [llength $kept_nets] nets kept"
