# clock_tree_synthesis stops when the library has no clock buffer. Until one exists, only
# virtual clocks are allowed, and with no clock net there is no tree to build.
foreach clock [all_clocks] {
  if { ![get_property $clock is_virtual] } {
    error "clock [get_name $clock] has a source, and the library has no clock buffer"
  }
}
proc clock_tree_synthesis { args } {
  puts "No clock buffer cell and only virtual clocks: clock_tree_synthesis $args not run"
}
