# Fixes head_R and tail_R right beside the end caps of row R, so that each row starts and ends with logic
set block [ord::get_db_block]
set endcap $::env(TAP_CELL_NAME)

set rows {}
foreach row [$block getRows] {
  lappend rows [list [lindex [$row getOrigin] 1] $row]
}
set rows [lsort -integer -index 0 $rows]

set index 0
foreach entry $rows {
  lassign $entry y row

  # end caps of this row
  set caps {}
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] eq $endcap && [lindex [$inst getLocation] 1] == $y } {
      lappend caps [list [lindex [$inst getLocation] 0] $inst]
    }
  }
  if { [llength $caps] != 2 } {
    error "row $index has [llength $caps] instances of $endcap, not one at each end"
  }
  set caps [lsort -integer -index 0 $caps]
  set left [lindex $caps 0 1]
  set right [lindex $caps 1 1]

  # logic beside them
  foreach {name x} [list head_$index [[$left getBBox] xMax] tail_$index [[$right getBBox] xMin]] {
    set inst [$block findInst $name]
    if { $inst eq "NULL" } {
      error "the block has no instance $name for row $index"
    }
    if { [string match tail_* $name] } {
      set x [expr { $x - [[$inst getMaster] getWidth] }]
    }
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
  }
  incr index
}

if { [$block findInst head_$index] ne "NULL" || [$block findInst tail_$index] ne "NULL" } {
  error "the block has more pinned instances than its $index rows"
}
puts "Pinned logic beside the end caps of $index rows"
