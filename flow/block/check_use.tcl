# Every cell that the platform loads must be placed in the block
set used [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  dict set used [[$inst getMaster] getName] 1
}

set missing {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    if { ![dict exists $used [$master getName]] } {
      lappend missing [$master getName]
    }
  }
}
if { [llength $missing] > 0 } {
  error "the block does not use [join $missing {, }]"
}
puts "The block uses all [dict size $used] cells of the platform"
