#!/usr/bin/env tclsh
# Sequencer bench: Verilator testbench over every pin code, then the flop
# count of the synthesised netlist. Run from the project root.

source [file join [file dirname [info script]] .. flow seq_stat.tcl]

set root [pwd]
set out $root/build/seq
file mkdir $out
set env(TMPDIR) /tmp

# Testbench
set sources [list $root/rtl/sequencer.sv $root/benches/seq_monitor.sv $root/benches/seq_tb.sv]
if {[catch {exec verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style \
    --top-module seq_tb -Mdir $out/tb_obj -o seq_tb {*}$sources >& $out/tb_build.log}]} {
  puts stderr "testbench build failed, see $out/tb_build.log"
  exit 1
}
if {[catch {exec $out/tb_obj/seq_tb} log]} {
  puts stderr $log
  puts stderr "testbench run failed"
  exit 1
}

set failures 0
set found 0
foreach line [split $log "\n"] {
  if {[regexp {^(check_failures|tb_failures) = (\d+)$} $line -> name value]} {
    incr failures $value
    incr found
  } elseif {[regexp {^FAIL} $line]} {
    puts $line
  } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
    puts "$name = $value"
  }
}
if {$found != 2} {
  puts stderr "testbench printed no failure counts"
  exit 1
}

# Synthesis and flop count
if {[catch {exec yosys -q -c $root/flow/seq_synth.tcl >& $out/synth.log}]} {
  puts stderr "synthesis failed, see $out/synth.log"
  exit 1
}
set handle [open $out/sequencer_stat.txt r]
set counts [seq_stat_counts [read $handle]]
close $handle
dict for {name value} $counts { puts "$name = $value" }
# Every clocked flop costs energy, so the count is held at the design's own:
# the timer group (the 4-bit ring, STEP, IDLE, READY, KEEP and the reset
# flop) and the phase group (DIS, CUT, LAST, DONE, MORE, the six outputs and
# the 5-bit next load), each behind its own clock gate. The WL phase is
# decoded from WL_EN and RL_EN, and REST needs no flop.
if {[dict get $counts flops] > 25} { incr failures }
if {[dict get $counts latches] > 0} { incr failures }
if {[dict get $counts clock_gates] != 2} { incr failures }

puts "failures = $failures"
