# ============================================================================
# report.tcl   timing, rule and gap reports of the routed phase logic
# ============================================================================
foreach name {FLOW_RESULTS FLOW_LIBERTY FLOW_SDC FLOW_REPORTS FLOW_CORNER FLOW_TASK} {
  if { ![info exists ::env($name)] } {
    error "report.tcl: $name is not set"
  }
}
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set corner  $::env(FLOW_CORNER)
set task    $::env(FLOW_TASK)

read_liberty $::env(FLOW_LIBERTY)
read_db      $results/6_final.odb
set block [ord::get_db_block]

# ----------------------------------------------------------------------------
# Break-before-make gap
# ----------------------------------------------------------------------------
# The timer cuts the PH1/PH2 loop at a NOR input that it picks itself, and a
# path through that cut gets no cell delay. Each direction therefore runs in
# its own session, with the other NOR's feedback pin taken off its net in
# memory. That pin's load leaves the rising phase, so the gap comes out a
# little short.
if { [regexp {^gap_(ph[12])$} $task -> falling] } {
  set rising  [expr { $falling == "ph1" ? "ph2" : "ph1" }]
  set cut     u_${falling}_nor
  set cut_net [string toupper $rising]
  [$block findInst $cut] setDoNotTouch 0
  [$block findNet $cut_net] setDoNotTouch 0
  disconnect_pin $cut_net $cut/B

  read_sdc $::env(FLOW_SDC)
  unset_disable_timing -from B -to Y [get_cells u_ph1_nor]
  set_propagated_clock [all_clocks]
  read_spef $results/6_final.spef

  report_checks -path_delay min -fall_through [get_pins u_${falling}_driver/X] \
    -fall_to [get_ports [string toupper $falling]] -digits 4 \
    > $reports/gap_${falling}_fall_$corner.rpt
  report_checks -path_delay min -fall_through [get_pins u_${falling}_driver/X] \
    -rise_to [get_ports $cut_net] -digits 4 \
    > $reports/gap_${rising}_rise_$corner.rpt
  exit
}
if { $task != "timing" } {
  error "report.tcl: unknown task $task"
}

read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set rules [open $reports/rules_$corner.txt w]

# ----------------------------------------------------------------------------
# Kit cells of the RTL
# ----------------------------------------------------------------------------
set expected [dict create \
  u_s1_delay0  sg13g2_dlygate4sd3_1  u_s1_delay1 sg13g2_dlygate4sd3_1 \
  u_sh_driver  sg13g2_buf_2          u_s1_driver sg13g2_buf_2 \
  u_s2_driver  sg13g2_buf_2          u_phase_inv sg13g2_inv_1 \
  u_ph1_nor    sg13g2_nor2_1         u_ph2_nor   sg13g2_nor2_1 \
  u_ph1_driver sg13g2_buf_8          u_ph2_driver sg13g2_buf_8]
for {set i 0} {$i < 10} {incr i} {
  dict set expected "g_gap\[$i\].u_ph1_delay" sg13g2_dlygate4sd3_1
  dict set expected "g_gap\[$i\].u_ph2_delay" sg13g2_dlygate4sd3_1
}

set kept 0
foreach inst [$block getInsts] {
  set name [string map {\\ ""} [$inst getName]]
  if { [dict exists $expected $name] && [$inst isDoNotTouch]
       && [[$inst getMaster] getName] == [dict get $expected $name] } {
    incr kept
  }
}
puts $rules "kept_cells [dict size $expected] $kept"

# ----------------------------------------------------------------------------
# Constraints, setup and hold
# ----------------------------------------------------------------------------
sta::with_output_to_variable unchecked {
  check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -generated_clocks
}
puts $rules "unchecked_lines [llength [regexp -all -inline -line {^.*\S.*$} $unchecked]]"

report_checks -path_delay max -group_path_count 1 -digits 4 > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 1 -digits 4 > $reports/hold_$corner.rpt

# ----------------------------------------------------------------------------
# Electrical rules and antennas
# ----------------------------------------------------------------------------
# The violation counters need the checks that report_check_types sets up
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts $rules "max_slew [sta::max_slew_violation_count]"
puts $rules "max_capacitance [sta::max_capacitance_violation_count]"
puts $rules "max_fanout [sta::max_fanout_violation_count]"
puts $rules "antenna_nets [check_antennas]"
close $rules
