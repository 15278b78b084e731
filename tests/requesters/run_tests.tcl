#!/usr/bin/env tclsh
# Bench requesters on a behavioural memory, in Icarus. Run from the project root.

set out build/tests/requesters
file mkdir $out

exec iverilog -g2012 -s requester_test -o $out/requester_test tests/requesters/requester_test.sv \
    rtl/sequencer.sv benches/macro_requester.sv benches/march_requester.sv \
    benches/hold_burst_requester.sv benches/read_requester.sv >& $out/build.log
puts [exec vvp -n $out/requester_test]
