# Initial conditions of the standby and energy benches: 75% zeros, a one where
# row + column is a multiple of 4.
# tclsh benches/power_pattern.tcl OUTPUT drawn|schematic
# The drawn column's flat extraction names a cell's nodes xc0_st, and signoff renames probes
# only one level below the deck, not inside the macro, so the names follow the view.

lassign $argv output view
switch -- $view {
  drawn { set separator _ }
  schematic { set separator . }
  default { error "view must be drawn or schematic" }
}
set handle [open $output w]
puts $handle "* Stored pattern, written by benches/power_pattern.tcl"
for {set column 0} {$column < 16} {incr column} {
  for {set row 0} {$row < 16} {incr row} {
    set cell xmacro.xcol$column.xc$row$separator
    if {($row + $column) % 4 == 0} {
      puts $handle ".ic v(${cell}st)={vdd} v(${cell}stb)=0 v(${cell}n)={vdd}"
    } else {
      puts $handle ".ic v(${cell}st)=0 v(${cell}stb)={vdd} v(${cell}n)={vdd}"
    }
  }
}
close $handle
