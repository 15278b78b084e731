#!/usr/bin/env tclsh
# Tests of scripts/kit_rules.tcl on small written layouts. Run from the project root.

set here [file dirname [file normalize [info script]]]
source [file join $here gds_writer.tcl]
set root [pwd]
set out $root/build/tests/kit_rules
file mkdir $out
set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAILED: $name"
    }
}

proc layout {case} {
    global here out
    set gds $out/$case.gds
    gds_writer::write $here/$case.txt $gds
    return $gds
}

# Returns {exit-code figures-dict output}
proc run_rules {gds top args} {
    global root
    set code [catch {exec tclsh $root/scripts/kit_rules.tcl $gds $top {*}$args 2>@1} output]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $code $figures $output]
}

proc expect_figure {case check name known} {
    lassign [run_rules [layout $case] top $check] code figures output
    set got [expr {[dict exists $figures $name] ? [dict get $figures $name] : "none"}]
    check "$case: $name = $known (got $got)" {$code == 0 && $got ne "none" && abs($got - $known) < 0.0015}
}

proc expect_where {case check pattern} {
    lassign [run_rules [layout $case] top $check] code figures output
    check "$case: worst placed at '$pattern'" {$code == 0 && [regexp -line -- $pattern $output]}
}

proc expect_failure {label gds top check pattern} {
    lassign [run_rules $gds $top {*}$check] code figures output
    check "$label: fails with '$pattern'" {$code != 0 && [string match -nocase *$pattern* $output]}
}

# LU.b
expect_figure lu_tie_19p9 lu_b lu_b_worst_um 19.9
expect_figure lu_tie_20p1 lu_b lu_b_worst_um 20.1
expect_figure lu_diagonal lu_b lu_b_worst_um [expr {13 * sqrt(2)}]
expect_figure lu_worse_first lu_b lu_b_worst_um 16.0
expect_figure lu_worse_last lu_b lu_b_worst_um 16.0
expect_figure lu_layers lu_b lu_b_worst_um 12.0
expect_figure lu_polygon lu_b lu_b_worst_um [expr {hypot(19.5, 10.5)}]
expect_figure lu_hierarchy lu_b lu_b_worst_um [expr {hypot(30, 3)}]
expect_figure lu_nested lu_b lu_b_worst_um [expr {hypot(13, 5)}]
expect_figure lu_magnified lu_b lu_b_worst_um [expr {hypot(14, 1)}]

# Wide-metal spacing
expect_figure m1_space_0p21 wide_space wide_space_margin_um -0.01
expect_figure m1_space_0p23 wide_space wide_space_margin_um 0.01
expect_figure m1_horizontal wide_space wide_space_margin_um -0.01
expect_figure m1_path wide_space wide_space_margin_um -0.01
expect_figure m1_not_wide wide_space wide_space_margin_um 0.28
expect_figure m1_short_run wide_space wide_space_margin_um 0.28
expect_figure m1_wide10_0p5 wide_space wide_space_margin_um -0.1
expect_figure m1_wide10_0p65 wide_space wide_space_margin_um 0.05
expect_figure m1_wide10_short wide_space wide_space_margin_um 0.28
expect_figure m1_wide10_exact wide_space wide_space_margin_um 0.28
expect_figure m1_between wide_space wide_space_margin_um -0.05
expect_figure m2_space_0p23 wide_space wide_space_margin_um -0.01
expect_figure m2_not_wide wide_space wide_space_margin_um 0.02
expect_figure m5_space_0p23 wide_space wide_space_margin_um -0.01
expect_figure tm2_space_4p9 wide_space wide_space_margin_um -0.1
expect_figure tm2_space_5p1 wide_space wide_space_margin_um 0.1
expect_figure tm2_short_run wide_space wide_space_margin_um 0.3
expect_figure wide_worse_first wide_space wide_space_margin_um -0.02
expect_figure wide_worse_last wide_space wide_space_margin_um -0.02
expect_figure wide_worse_layer wide_space wide_space_margin_um -0.03

# Where the worst lies, for the unequal pairs in both orders
expect_where lu_worse_first lu_b {^lu_b_where: N\+ active at \(0\.000, [01]\.000\)}
expect_where lu_worse_last lu_b {^lu_b_where: N\+ active at \(0\.000, 10[01]\.000\)}
expect_where wide_worse_first wide_space {^wide_space_where: Metal1, space 0\.200 .* x 0\.500 to 0\.700 }
expect_where wide_worse_last wide_space {^wide_space_where: Metal1, space 0\.200 .* x 20\.500 to 20\.700 }
expect_where wide_worse_layer wide_space {^wide_space_where: Metal2, space 0\.210 }

# Both checks in one run
expect_figure both "" lu_b_worst_um 7.3
expect_figure both "" wide_space_margin_um 0.04
lassign [run_rules [layout lu_tie_19p9] top] code figures output
check "lu_tie_19p9, both checks: LU.b printed, run fails for want of metal" \
        {$code != 0 && [dict exists $figures lu_b_worst_um] && [string match *Metal1* $output]}

# Inputs that must fail
set good [layout lu_tie_19p9]
expect_failure "missing file" $out/absent.gds top lu_b "does not exist"
set garbled $out/garbled.gds
set channel [open $garbled w]
puts $channel "this is not a layout"
close $channel
expect_failure "text file" $garbled top lu_b "not a readable GDS"
set channel [open $good rb]
set bytes [read $channel]
close $channel
set truncated $out/truncated.gds
set channel [open $truncated wb]
puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2 - 1}]]
close $channel
expect_failure "truncated file" $truncated top lu_b "not a readable GDS"
set empty $out/empty.gds
close [open $empty w]
expect_failure "empty file" $empty top lu_b "empty"
expect_failure "missing top cell" $good nowhere lu_b "top cell nowhere"
expect_failure "no substrate tie" [layout lu_no_tie] top lu_b "no substrate tie"
expect_failure "no N+ active" [layout lu_no_nplus] top lu_b "no N+ active"
expect_failure "no metal" $good top wide_space "nothing drawn on Metal1"
expect_failure "no Activ" [layout m1_space_0p21] top lu_b "no Activ"
expect_failure "lone wide line" [layout m1_alone] top wide_space "faces another shape"
expect_failure "IND over TopMetal2" [layout tm2_inductor] top wide_space "IND"
expect_failure "45-degree edge" [layout m1_diagonal] top wide_space "non-Manhattan"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
