# repair_antennas has no diode cell to insert yet, so a violation that it leaves fails the flow
set violations [check_antennas]
if { $violations > 0 } {
  error "$violations nets break the antenna rules, and the library has no diode cell"
}
