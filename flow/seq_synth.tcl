# Sequencer to kit standard cells, as Verilog and as a SPICE subcircuit
# yosys -c flow/seq_synth.tcl  (from the project root, PDK_ROOT set)

yosys -import

set root [pwd]
set out $root/build/seq
file mkdir $out
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set kit_spice $cells/spice/sg13g2_stdcell.spice

# Synthesis
read_liberty -lib $liberty
read_slang -D RUMZO_CELLS --top rumzo_sequencer $root/rtl/sequencer.sv
hierarchy -top rumzo_sequencer
# The load logic keeps its own hierarchy through mapping, so that abc sees
# the static loads as inputs of the state logic.
synth -top rumzo_sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -D 500
flatten
# Purging the flattened names lets each output pin take its driver's net, so
# that insbuf adds no buffer between a flop and its pin
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
tee -o $out/sequencer_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/sequencer_cells.v

# Port order of every kit cell, from its SPICE subcircuit
set kit_ports [dict create]
set handle [open $kit_spice r]
while {[gets $handle line] >= 0} {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
    dict set kit_ports $name [regexp -all -inline {\S+} $ports]
  }
}
close $handle

# Structural Verilog to SPICE
proc spice_net {name} {
  set name [string trim $name]
  if {[regexp {^\\(\S+)$} $name -> bare]} { set name $bare }
  return [string map {[ "" ] "" . _} $name]
}

set handle [open $out/sequencer_cells.v r]
set netlist [read $handle]
close $handle

if {[regexp {\massign\M} $netlist]} {
  error "netlist still holds assign statements"
}

set order {clk rst_n req we t_dis0 t_dis1 t_cut0 t_cut1 t_wl0 t_wl1 t_wl2 t_sns0 t_sns1
  ready acc wl_en rl_en bl_float wr_en sa_en keep VDD VSS}

# Each cell draws from the supply of its group, so that a bench can split the
# sequencer's energy: clock gates, flops that drive an output, other flops,
# and logic
set outputs {ready acc wl_en rl_en bl_float wr_en sa_en keep}
proc cell_group {type pins} {
  global outputs
  if {[regexp {^sg13g2_s?lgcp} $type]} { return clock }
  if {[regexp {^sg13g2_s?df} $type]} {
    foreach pin {Q Q_N} {
      if {[dict exists $pins $pin] && [dict get $pins $pin] in $outputs} { return outputs }
    }
    return flops
  }
  return logic
}

set lines {}
set internal [dict create]
set count 0
foreach {all type instance body} [regexp -all -inline {(sg13g2_\w+)\s+(\S+)\s*\(([^;]*)\);} $netlist] {
  if {![dict exists $kit_ports $type]} {
    error "no kit subcircuit for $type"
  }
  set pins [dict create]
  foreach {match pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
    dict set pins $pin [spice_net $net]
  }
  dict set pins VDD vdd_[cell_group $type $pins]
  dict set pins VSS VSS
  set nodes {}
  foreach port [dict get $kit_ports $type] {
    if {![dict exists $pins $port]} {
      error "$instance ($type) leaves $port open"
    }
    lappend nodes [dict get $pins $port]
  }
  lappend lines "x[spice_net $instance] [join $nodes] $type"
  foreach node $nodes {
    if {$node ni $order && ![string match vdd_* $node]} {
      dict set internal $node 1
    }
  }
  incr count
}

set handle [open $out/sequencer_cells.sp w]
puts $handle "* rumzo_sequencer as kit standard cells, written by flow/seq_synth.tcl"
puts $handle ".subckt rumzo_sequencer_cells [join $order]"
# A 0 V source straight onto the cells' supply took twenty times the Newton
# iterations with KLU, so each meter has 10 mOhm in series.
foreach group {clock flops outputs logic} {
  puts $handle "v$group VDD ${group}_meter 0"
  puts $handle "r$group ${group}_meter vdd_$group 0.01"
}
foreach line $lines { puts $handle $line }

# Estimated wire of each internal net, 1.5 fF to VSS
foreach net [lsort [dict keys $internal]] {
  puts $handle "cwire_$net $net VSS 1.5f"
}
puts $handle ".ends rumzo_sequencer_cells"
close $handle
puts "sequencer_cells.sp: $count cells"
