# repair_design stops when the library has no buffer, so until one exists the resize stage
# only checks that nothing needs repair, and fails where something does
proc repair_design_helper { } {
  set slew [sta::max_slew_violation_count]
  set capacitance [sta::max_capacitance_violation_count]
  puts "No buffer cell: repair_design replaced by a check ($slew slew and $capacitance capacitance violations)"
  if { $slew + $capacitance > 0 } {
    report_check_types -max_slew -max_capacitance -violators
    error "the block needs buffering, and the library has no buffer cell"
  }
}
