# CLK reaches only the two clock gates, so the tree that CTS builds on it is
# taken out again before timing is repaired: its 0.3 ns at the slow corner
# would delay every output, and hold repair against it would leave delay
# cells on REQ that the timer's setup cannot afford.
set tree {}
foreach cell [get_cells -quiet clkbuf_*] {
  lappend tree [get_full_name $cell]
}
if {[llength $tree] > 0} {
  remove_buffers {*}$tree
}
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
