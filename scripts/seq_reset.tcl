#!/usr/bin/env tclsh
# Sequencer reset bench in Icarus. Run from the project root.

set root [pwd]
set out $root/build/seq
file mkdir $out

if {[catch {exec -ignorestderr iverilog -g2012 -o $out/seq_reset.vvp -s seq_reset_tb \
    $root/rtl/sequencer.sv $root/benches/seq_reset_tb.sv} message]} {
  puts stderr $message
  exit 1
}
if {[catch {exec vvp -n $out/seq_reset.vvp} log]} {
  puts stderr $log
  exit 1
}
set found 0
foreach line [split $log "\n"] {
  if {[regexp {^(\w+) = (\d+)$} $line -> name value]} {
    puts $line
    if {$name eq "reset_unknowns"} { incr found }
    if {$name eq "reset_stuck"} {
      incr found
      set stuck $value
    }
    if {$name eq "reset_gated_edges"} {
      incr found
      set gated $value
    }
  }
}
if {$found != 3} {
  puts stderr "no reset_unknowns, reset_stuck or reset_gated_edges from the run"
  exit 1
}
# An output left high by a reset with the clock stopped fails the bench
if {$stuck != 0} {
  puts stderr "$stuck resets with the clock stopped left an output high"
  exit 1
}
# So does a clock gate that passes edges in reset while CLK runs
if {$gated != 0} {
  puts stderr "the clock gates passed $gated edges in reset with CLK running"
  exit 1
}
