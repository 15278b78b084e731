# Rumzo sense amplifier layout, drawn with the kit's device procedures

namespace eval sense_amp {
    variable width 10.0
    variable offset 100.0
    variable pins
}

# Paint helpers, in um of the final cell

proc sense_amp::paint_box {layer x1 y1 x2 y2} {
    variable offset
    box values [expr {$x1 + $offset}]um ${y1}um [expr {$x2 + $offset}]um ${y2}um
    paint $layer
}

proc sense_amp::via {kind x y} {
    set h 0.1
    paint_box $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc sense_amp::via1 {x y} {
    paint_box m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via1 $x $y
    paint_box m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

proc sense_amp::via2 {x y} {
    via via2 $x $y
    paint_box m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    paint_box m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
}

proc sense_amp::via3 {x y} {
    via via3 $x $y
    paint_box m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    paint_box m4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

proc sense_amp::via4 {x y} {
    via via4 $x $y
    paint_box m4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    paint_box m5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# vertical wire of width 0.2 on a routing layer, ends covered past the via
proc sense_amp::vwire {layer x y1 y2} {
    set lo [expr {min($y1, $y2) - 0.15}]
    set hi [expr {max($y1, $y2) + 0.15}]
    if {$hi - $lo < 0.75} {set hi [expr {$lo + 0.75}]}
    paint_box $layer [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
}

proc sense_amp::hwire {layer y x1 x2} {
    set lo [expr {min($x1, $x2) - 0.15}]
    set hi [expr {max($x1, $x2) + 0.15}]
    if {$hi - $lo < 0.75} {set hi [expr {$lo + 0.75}]}
    paint_box $layer $lo [expr {$y - 0.1}] $hi [expr {$y + 0.1}]
}

# Devices
# Each device is drawn by the kit's procedure at the origin, which lies far outside
# the cell while we work, and then moved into place. The left and right diffusion
# strips and the poly contact are kept as pins.

proc sense_amp::measure {layers} {
    box values -5um -5um 5um 5um
    select clear
    select area $layers
    set bbox [select bbox]
    select clear
    return $bbox
}

proc sense_amp::device {name model x ybottom w l {gate top}} {
    variable offset
    variable pins
    set params [dict create w $w l $l nf 1 m 1 guard 0 doports 0 \
        viasrc 0 viadrn 0 viagate 0 full_metal 1]
    if {$gate eq "top"} {
        dict set params topc 1
        dict set params botc 0
    } else {
        dict set params topc 0
        dict set params botc 1
    }
    box values 0 0 0 0
    sg13g2::${model}_draw [dict merge [sg13g2::${model}_defaults] $params]
    set diffusion [measure ndiff,pdiff]
    set contacts [measure ndc,pdc]
    set poly [measure pc]
    set dx [expr {$x + $offset}]
    set dy [expr {$ybottom - [lindex $diffusion 1]}]
    box values -5um -5um 5um 5um
    select clear
    select area
    # north first, so the device never passes over finished paint
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    move e ${dx}um
    select clear
    set strip [expr {$l / 2.0 + 0.19}]
    set clo [expr {[lindex $contacts 1] + $dy}]
    set chi [expr {[lindex $contacts 3] + $dy}]
    dict set pins $name L [list [expr {$x - $strip}] $clo $chi]
    dict set pins $name R [list [expr {$x + $strip}] $clo $chi]
    dict set pins $name G [list [expr {[lindex $poly 0] + $x}] [expr {[lindex $poly 1] + $dy}] \
        [expr {[lindex $poly 2] + $x}] [expr {[lindex $poly 3] + $dy}]]
    dict set pins $name top [expr {[lindex $diffusion 3] + $dy}]
}

proc sense_amp::strip {name side} {
    variable pins
    return [dict get $pins $name $side]
}

# strip to the rail of its row
proc sense_amp::to_rail {name side y0} {
    lassign [strip $name $side] x lo hi
    paint_box m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $hi
}

# via on the bottom end of a diffusion strip, returns the via point
proc sense_amp::strip_via {name side y0} {
    lassign [strip $name $side] x lo hi
    set y [expr {$y0 + 0.95}]
    via1 $x $y
    paint_box m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] $hi
    return [list $x $y]
}

# via beside the poly contact, over the strip on side
proc sense_amp::gate_via {name side} {
    variable pins
    lassign [dict get $pins $name G] gx1 gy1 gx2 gy2
    set x [lindex [strip $name $side] 0]
    set y [expr {$gy1 + 0.19}]
    paint_box m1 [expr {min($gx1 - 0.05, $x - 0.15)}] $gy1 \
        [expr {max($gx2 + 0.05, $x + 0.15)}] [expr {$y + 0.15}]
    via1 $x $y
    return [list $x $y]
}

# dummy: gate tied over the top to the outer strip, both strips to the rail
proc sense_amp::dummy {name outer y0} {
    variable pins
    lassign [dict get $pins $name G] gx1 gy1 gx2 gy2
    lassign [strip $name $outer] x lo hi
    paint_box m1 [expr {min($gx1 - 0.05, $x - 0.13)}] $gy1 [expr {max($gx2 + 0.05, $x + 0.13)}] $gy2
    paint_box m1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $gy2
    to_rail $name L $y0
    to_rail $name R $y0
}

# NMOS on its own: source to the rail, vias on the drain strip and beside the gate
proc sense_amp::single {name y0 dside} {
    set sside [expr {$dside eq "L" ? "R" : "L"}]
    to_rail $name $sside $y0
    return [list [strip_via $name $dside $y0] [gate_via $name $sside]]
}

# Rails: tap diffusion, first metal and a third-metal strap, 0.5 um tall from y0
proc sense_amp::rail {kind y0} {
    variable width
    if {$kind eq "p"} {
        paint_box nsd 0.3 [expr {$y0 + 0.08}] [expr {$width - 0.3}] [expr {$y0 + 0.42}]
        paint_box nsc 0.37 [expr {$y0 + 0.17}] [expr {$width - 0.37}] [expr {$y0 + 0.33}]
    } else {
        paint_box psd 0.3 [expr {$y0 + 0.08}] [expr {$width - 0.3}] [expr {$y0 + 0.42}]
        paint_box psc 0.37 [expr {$y0 + 0.17}] [expr {$width - 0.37}] [expr {$y0 + 0.33}]
    }
    paint_box m1 0 $y0 $width [expr {$y0 + 0.5}]
    paint_box m3 0 $y0 $width [expr {$y0 + 0.5}]
    set y [expr {$y0 + 0.25}]
    via via1 0.2 $y
    via via2 0.2 $y
    paint_box m2 0.05 $y0 0.35 [expr {$y0 + 0.5}]
    if {$kind eq "p"} {via3 0.2 $y} else {via3 9.75 $y}
}

proc sense_amp::well {y1 y2} {
    variable width
    paint_box nwell 0 $y1 $width $y2
}

# M1 joining two strips below the diffusion, with a via in the middle
proc sense_amp::bridge {a aside b bside y0} {
    set xa [lindex [strip $a $aside] 0]
    set xb [lindex [strip $b $bside] 0]
    foreach name [list $a $b] side [list $aside $bside] {
        lassign [strip $name $side] x lo hi
        paint_box m1 [expr {$x - 0.13}] [expr {$y0 + 0.8}] [expr {$x + 0.13}] $hi
    }
    paint_box m1 [expr {min($xa, $xb) - 0.13}] [expr {$y0 + 0.8}] [expr {max($xa, $xb) + 0.13}] [expr {$y0 + 1.1}]
    return [expr {($xa + $xb) / 2.0}]
}

proc sense_amp::port_label {name layer x1 y1 x2 y2 index} {
    variable offset
    box values [expr {$x1 + $offset}]um ${y1}um [expr {$x2 + $offset}]um ${y2}um
    label $name c $layer
    port make $index
    return [list $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 1000) / 1000.0}}]]
}

# Routing: risers on the second metal from via points to a third-metal track,
# which also reaches the fourth-metal trunks at x in reach
proc sense_amp::track {y points {reach {}}} {
    set xs $reach
    foreach point $points {
        lassign $point x py
        if {abs($py - $y) > 0.01} {vwire m2 $x $py $y}
        via2 $x $y
        lappend xs $x
    }
    hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# fourth-metal trunk through the given track heights
proc sense_amp::trunk {x ys} {
    foreach y $ys {via3 $x $y}
    vwire m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Matched pair as two fingers each in A B B A order between shorted dummies.
# The B gates are joined by a line between them and the A gates by a loop over it.
# Shared style: the A-B bridges are the common node and the B-B bridge is B's drain.
# Facing style: the B-B bridge and the outer strips are the common node, and each
# drain strip faces a drain strip of the other device, so that both drains see the
# same neighbours.
proc sense_amp::quad {model y0 w l xs names inner_x outer_x style} {
    variable pins
    lassign $names dummy1 a1 b1 b2 a2 dummy2
    foreach name $names x $xs {
        device $name $model $x [expr {$y0 + 0.85}] $w $l
    }
    dummy $dummy1 L $y0
    dummy $dummy2 R $y0
    set y [expr {$y0 + 0.95}]
    if {$style eq "shared"} {
        set common [lmap x [list [bridge $a1 R $b1 L $y0] [bridge $b2 R $a2 L $y0]] {list $x $y}]
        set b_drain [list [list [bridge $b1 R $b2 L $y0] $y]]
        set a_drain [list [strip_via $a1 L $y0] [strip_via $a2 R $y0]]
    } else {
        set common [list [strip_via $a1 L $y0] [list [bridge $b1 R $b2 L $y0] $y] [strip_via $a2 R $y0]]
        set b_drain [list [strip_via $b1 L $y0] [strip_via $b2 R $y0]]
        set a_drain [list [strip_via $a1 R $y0] [strip_via $a2 L $y0]]
    }
    foreach point [concat $common $b_drain] {via1 {*}$point}

    lassign [dict get $pins $b1 G] x1 gy1
    lassign [dict get $pins $b2 G] x3 gy3 x4 gy4
    paint_box m1 [expr {$x1 - 0.05}] $gy1 [expr {$x4 + 0.05}] $gy4
    paint_box m1 [expr {$inner_x - 0.15}] $gy1 [expr {$inner_x + 0.15}] [expr {$gy1 + 0.34}]
    via1 $inner_x [expr {$gy1 + 0.19}]
    lassign [dict get $pins $a1 G] x1 gy1 x2
    lassign [dict get $pins $a2 G] x3 gy3 x4
    set loop [expr {$gy1 + 0.85}]
    paint_box m1 [expr {$x1 - 0.05}] $gy1 [expr {$x2 + 0.05}] $loop
    paint_box m1 [expr {$x3 - 0.05}] $gy1 [expr {$x4 + 0.05}] $loop
    paint_box m1 [expr {$x1 - 0.05}] [expr {$gy1 + 0.55}] [expr {$x4 + 0.05}] $loop
    via1 $outer_x [expr {$gy1 + 0.7}]

    return [dict create common $common a_drain $a_drain b_drain $b_drain \
        inner_gate [list $inner_x [expr {$gy1 + 0.19}]] \
        outer_gate [list $outer_x [expr {$gy1 + 0.7}]]]
}

# x of a device's left or right strip
proc sense_amp::at {name side} {
    return [lindex [strip $name $side] 0]
}

# Rows turned over: a PMOS row hangs from its rail at yr, with the poly contacts
# at the bottom, where they meet those of the NMOS row below.
proc sense_amp::to_top_rail {name side yr} {
    lassign [strip $name $side] x lo hi
    paint_box m1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $yr
}

proc sense_amp::strip_via_top {name side yr} {
    lassign [strip $name $side] x lo hi
    set y [expr {$yr - 0.45}]
    via1 $x $y
    paint_box m1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] [expr {$y + 0.15}]
    return [list $x $y]
}

# short second-metal stub, widened rather than lengthened to reach the minimum area
proc sense_amp::stub {x y1 y2} {
    set lo [expr {min($y1, $y2) - 0.15}]
    set hi [expr {max($y1, $y2) + 0.15}]
    set half [expr {max(0.1, 0.075 / ($hi - $lo))}]
    paint_box m2 [expr {$x - $half}] $lo [expr {$x + $half}] $hi
}

# NMOS and turned-over PMOS of one column: drains on a second-metal line, gates
# joined in poly and first metal between the rows, with a via over the sources.
# Options: nodrain leaves the drains apart, noprail keeps the PMOS source off its
# rail, novia leaves out the gate via.
proc sense_amp::stack {n p yn yr {dside L} {options {}}} {
    variable pins
    set sside [expr {$dside eq "L" ? "R" : "L"}]
    set drain [strip_via $n $dside $yn]
    if {"nodrain" ni $options} {
        set top [strip_via_top $p $dside $yr]
        vwire m2 [lindex $drain 0] [lindex $drain 1] [lindex $top 1]
    }
    to_rail $n $sside $yn
    if {"noprail" ni $options} {to_top_rail $p $sside $yr}
    lassign [dict get $pins $n G] x1 ny1 x2 ny2
    lassign [dict get $pins $p G] x3 py1 x4 py2
    set x [at $n $sside]
    set low [expr {[dict get $pins $n top] + 0.26}]
    set high [expr {[lindex [dict get $pins $p L] 1] - 0.07 - 0.26}]
    set y [expr {($low + $high) / 2.0}]
    paint_box poly [expr {$x1 - 0.07}] $ny2 [expr {$x2 + 0.07}] $py1
    paint_box m1 [expr {min($x1 - 0.05, $x - 0.15)}] $ny1 [expr {max($x2 + 0.05, $x + 0.15)}] $py2
    if {"novia" ni $options} {via1 $x $y}
    return [list [lindex $drain 0] [list $x $y]]
}

proc sense_amp_draw {} {
    load sense_amp -silent
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    erase labels
    select clear
    namespace eval sense_amp {
        set pins [dict create]
        set ports [dict create]
        set n sg13_lv_nmos
        set p sg13_lv_pmos

        # Output stage: set-reset latch, output driver and the OUTP, OUTN buffers
        set yn 0.8
        set yr 4.3
        set supply [list $yr $yn]
        rail n $yn
        rail p $yr
        well [expr {$yn + 2.0}] [expr {$yr + 0.81}]
        set k {0.95 1.99 3.03 4.07 5.11 6.15 7.19 8.23 9.27}
        foreach {col nname nw pname pw} {
            0 xno 0.4 xpo 0.8
            1 xnzi 0.3 xpzi 0.6
            2 xnzd 0.3 xpzd 0.6
            3 xnk1 0.3 xpk1 0.3
            4 xnk2 0.3 xpk2 0.3
            5 xz1 0.8 {} 0
            6 xz2 0.8 {} 0
            7 xnbn 0.3 xpbn 0.8
            8 xnbp 0.3 xpbp 0.8
        } {
            device $nname $n [lindex $k $col] [expr {$yn + 0.85}] $nw 0.13
            if {$pname ne ""} {
                device $pname $p [lindex $k $col] [expr {$yr - 0.35 - $pw}] $pw 0.13 bottom
            }
        }

        # tracks over the rows, with complementary nodes apart
        set track(zi,out) [expr {$yn + 1.32}]
        set track(zb,out) [expr {$yn + 1.74}]
        set track(outpb,out) [expr {$yn + 2.16}]
        set track(z,out) [expr {$yn + 2.58}]
        set track(outnb,out) [expr {$yn + 3.0}]

        # DOUT: both drains on one line down to the cell's bottom edge. The two
        # gates of this column differ, so their vias are set apart.
        to_rail xno R $yn
        to_top_rail xpo R $yr
        set dout_x [at xno L]
        strip_via xno L $yn
        vwire m2 $dout_x 0.15 [lindex [strip_via_top xpo L $yr] 1]
        paint_box m2 [expr {$dout_x - 0.1}] 0 [expr {$dout_x + 0.1}] 0.4
        dict set ports DOUT [port_label DOUT metal2 [expr {$dout_x - 0.1}] 0 [expr {$dout_x + 0.1}] 0.4 4]
        set x [at xno R]
        set zi_1 [list $x [expr {$yn + 1.51}]]
        set z_1 [list $x [expr {$yn + 2.02}]]
        lassign [dict get $pins xno G] x1 y1 x2 y2
        paint_box m1 [expr {$x1 - 0.05}] [expr {[lindex $zi_1 1] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $zi_1 1] + 0.15}]
        lassign [dict get $pins xpo G] x1 y1 x2 y2
        paint_box m1 [expr {$x1 - 0.05}] [expr {[lindex $z_1 1] - 0.15}] [expr {$x + 0.15}] $y2
        via1 {*}$zi_1
        via1 {*}$z_1
        stub $x [lindex $zi_1 1] $track(zi,out)
        stub $x [lindex $z_1 1] $track(z,out)

        set zi [stack xnzi xpzi $yn $yr]
        set zd [stack xnzd xpzd $yn $yr]
        set k1 [stack xnk1 xpk1 $yn $yr]
        set k2 [stack xnk2 xpk2 $yn $yr]
        set outnb [stack xnbn xpbn $yn $yr]
        set outpb [stack xnbp xpbp $yn $yr]
        foreach {net column} [list zb $zi z $k1 zb $k2 z $zd] {
            lassign [lindex $column 1] x y
            stub $x $y $track($net,out)
        }

        lassign [single xz1 $yn L] z_2 outnb_2
        lassign [single xz2 $yn L] zb_2 outpb_2
        stub {*}$outpb_2 $track(outpb,out)

        track $track(zi,out) [list [list [lindex $zi_1 0] $track(zi,out)] [list [lindex $zi 0] $track(zi,out)]]
        track $track(zb,out) [list [list [lindex $zi 1 0] $track(zb,out)] [list [lindex $k1 0] $track(zb,out)] \
            [list [lindex $k2 1 0] $track(zb,out)] $zb_2]
        track $track(z,out) [list [list [lindex $z_1 0] $track(z,out)] [list [lindex $zd 1 0] $track(z,out)] \
            [list [lindex $k1 1 0] $track(z,out)] [list [lindex $k2 0] $track(z,out)] $z_2]
        track $track(outnb,out) [list $outnb_2 [list [lindex $outnb 0] $track(outnb,out)]]
        track $track(outpb,out) [list [list [lindex $outpb_2 0] $track(outpb,out)] [list [lindex $outpb 0] $track(outpb,out)]]
        lassign [lindex $outnb 1] outn_x outn_y
        lassign [lindex $outpb 1] outp_x outp_y

        # Latch NMOS: xln1 and xln2 as two 1 um fingers each in A B B A order,
        # with shorted dummies at both ends
        set y3 5.8
        rail n $y3
        set latch [quad $n $y3 1.0 0.6 {1.25 2.75 4.25 5.75 7.25 8.75} \
            {xdl1 xln1a xln2a xln2b xln1b xdl2} 5.46 5.0 shared]

        # Second stage and latch PMOS, mirrored about the middle, and the tail
        set y4 10.4
        rail p $y4
        well [expr {$y4 - 0.31}] 18.94
        set d4 [expr {$y4 + 0.85}]
        foreach {name x w l side} {
            xm1 2.5 2.0 0.13 L
            xlp1 4.25 0.8 0.2 R
            xlp2 5.75 0.8 0.2 L
            xm2 7.5 2.0 0.13 R
            xtail 9.25 2.0 0.13 R
        } {
            device $name $p $x $d4 $w $l
            to_rail $name $side $y4
        }
        set outp_c [strip_via xm1 R $y4]
        set outp_d [strip_via xlp1 L $y4]
        set outn_c [strip_via xlp2 R $y4]
        set outn_d [strip_via xm2 L $y4]
        set outn_g [gate_via xlp1 R]
        set outp_e [gate_via xlp2 L]
        set d1_a [gate_via xm1 L]
        set d2_a [gate_via xm2 R]
        set tail_a [strip_via xtail L $y4]
        set enb_a [gate_via xtail R]

        set track(outp,latch) 9.05
        set track(outn,latch) 9.47
        set track(t2,latch) 9.89
        lassign [dict get $latch inner_gate] outp_g outp_gy
        vwire m2 $outp_g $outp_gy [lindex $outp_e 1]
        track $track(outp,latch) [concat [dict get $latch a_drain] [list $outp_c $outp_d \
            [list $outp_g $track(outp,latch)] [list $outp_x $track(outp,latch)]]]
        vwire m2 $outp_x $outp_y $track(outp,latch)
        track $track(outn,latch) [concat [dict get $latch b_drain] [list $outn_c $outn_d $outn_g \
            [list $outn_x $track(outn,latch)]]]
        vwire m2 $outn_x $outn_y $track(outn,latch)
        track $track(t2,latch) [dict get $latch common] 7.8

        # Input pair: xin1 and xin2 as two 1 um fingers each in A B B A order, dummies
        # at the ends, drains facing
        set y7 16.74
        rail p $y7
        set pair [quad $p $y7 1.0 0.3 {2.025 3.215 4.405 5.595 6.785 7.975} \
            {xdi1 xin1a xin2a xin2b xin1b xdi2} 5.3 4.7 facing]

        # Samplers, the injection twin and its mirror dummy, and the first-stage resets
        set y8 20.44
        rail n $y8
        set d8 [expr {$y8 + 0.85}]
        foreach {name x w} {xr1 1.4 0.3 xsd 2.8 0.15 xs1 4.0 0.15 xs2 6.0 0.15 xds 7.2 0.15 xr2 8.6 0.3} {
            device $name $n $x $d8 $w 0.13
        }
        lassign [single xr1 $y8 R] d1_d enb_b
        lassign [single xr2 $y8 L] d2_d enb_c
        bridge xsd L xsd R $y8
        bridge xsd R xs1 L $y8
        bridge xs2 R xds L $y8
        bridge xds L xds R $y8
        lassign [dict get $pins xds G] x1 gy1 x2 gy2
        lassign [strip xds R] x lo hi
        paint_box m1 [expr {$x1 - 0.05}] $gy1 [expr {$x + 0.13}] $gy2
        paint_box m1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $gy2
        set bl_x [at xs1 L]
        set vref_x [at xs2 R]
        via1 $bl_x [expr {$y8 + 0.95}]
        via1 $vref_x [expr {$y8 + 0.95}]
        set g1_a [strip_via xs1 R $y8]
        set g2_a [strip_via xs2 L $y8]
        set smp_a [gate_via xs1 R]
        set smp_b [gate_via xs2 L]
        set smpb_a [gate_via xsd L]

        # D1 and D2 side by side between two VDD shields, with mirrored spans
        set shield_low 14.15
        set track(d1,pair) 14.57
        set track(d2,pair) 14.99
        set shield_high 15.41
        set track(tail,pair) 15.83
        set track(enb,pair) 16.25
        track $track(d1,pair) [concat [list $d1_a $d1_d] [dict get $pair a_drain]]
        track $track(d2,pair) [concat [list $d2_a $d2_d] [dict get $pair b_drain]]
        track $track(tail,pair) [concat [list $tail_a] [dict get $pair common]] [expr {$width - [lindex $tail_a 0]}]
        track $track(enb,pair) [list $enb_a] 8.8
        foreach y [list $shield_low $shield_high] {
            hwire m3 $y 0.2 [expr {$width - 0.2}]
            via3 0.2 $y
        }

        set track(g,pair) 19.99
        track $track(g,pair) [list $g1_a [dict get $pair outer_gate]] 2.75
        track $track(g,pair) [list $g2_a [dict get $pair inner_gate]] 7.25

        # Enable and sample logic above the samplers, PMOS row turned over. The NOR
        # and the SMPB inverter sit over the samplers, so SMP and SMPB stay short.
        set track(bl,top) 22.49
        set track(smp,top) 22.91
        set track(smpb,top) 23.33
        set track(enb,top) 23.75
        set yn 24.24
        set yr [expr {$yn + 4.1}]
        rail n $yn
        rail p $yr
        well [expr {$yn + 2.17}] [expr {$yr + 0.81}]
        set k {1.2 2.24 3.28 4.32 5.36 6.4 7.44 8.48}
        foreach {col nname nw pname pw} {
            0 xne_a 0.75 xpe_a 1.25
            1 xne_b 0.75 xpe_b 1.25
            2 xnsb 0.3 xpsb 0.6
            3 xns1 0.3 xps1 0.6
            4 xns2 0.3 xps2 0.6
            5 xnen 0.6 xpen 1.0
            6 xt2_a 1.0 {} 0
            7 xt2_b 1.0 {} 0
        } {
            device $nname $n [lindex $k $col] [expr {$yn + 0.85}] $nw 0.13
            if {$pname ne ""} {
                device $pname $p [lindex $k $col] [expr {$yr - 0.35 - $pw}] $pw 0.13 bottom
            }
        }

        # enable inverter as two fingers with their gates joined between the rows
        set enb_1 [stack xne_a xpe_a $yn $yr R]
        set enb_2 [stack xne_b xpe_b $yn $yr L novia]
        lassign [lindex $enb_1 1] x y
        paint_box m1 $x [expr {$y - 0.15}] [lindex [lindex $enb_2 1] 0] [expr {$y + 0.15}]
        set sa_en_1 [lindex $enb_1 1]
        set smpb [stack xnsb xpsb $yn $yr L]
        set en [stack xnen xpen $yn $yr L]

        # NOR: series PMOS joined by a bridge under the rail, NMOS drains on SMP
        set nor_1 [stack xns1 xps1 $yn $yr L {nodrain noprail}]
        to_top_rail xps1 L $yr
        set nor_2 [stack xns2 xps2 $yn $yr R noprail]
        lassign [strip xps1 R] xa
        lassign [strip xps2 L] xb
        foreach x [list $xa $xb] {
            paint_box m1 [expr {$x - 0.13}] [expr {$yr - 0.72}] [expr {$x + 0.13}] [lindex [strip xps1 R] 2]
        }
        paint_box m1 [expr {$xa - 0.13}] [expr {$yr - 0.72}] [expr {$xb + 0.13}] [expr {$yr - 0.42}]
        set sa_en_2 [lindex $nor_1 1]
        set en_2 [lindex $nor_2 1]

        lassign [single xt2_a $yn L] t2_1 en_3
        lassign [single xt2_b $yn L] t2_2 en_4

        set track(t2,logic) [expr {$yn + 0.9}]
        set track(sa_en,logic) [expr {$yn + 1.32}]
        set track(smp,logic) [lindex $smpb 1 1]
        stub {*}[lindex $smpb 1] [expr {[lindex $smpb 1 1] + 0.45}]
        set track(en,logic) [expr {$yn + 2.58}]
        foreach point [list $sa_en_1 $sa_en_2] {stub {*}$point $track(sa_en,logic)}
        foreach point [list $en_2 $en_3 $en_4] {stub {*}$point $track(en,logic)}
        track $track(sa_en,logic) [list [list [lindex $sa_en_1 0] $track(sa_en,logic)] \
            [list [lindex $sa_en_2 0] $track(sa_en,logic)]] 0.85
        track $track(smp,logic) [list [lindex $smpb 1] [list [lindex $nor_1 0] [expr {$yn + 0.95}]] \
            [list [lindex $nor_2 0] $track(smp,logic)]]
        track $track(en,logic) [list [list [lindex $en 0] $track(en,logic)] [list [lindex $en_2 0] $track(en,logic)] \
            [list [lindex $en_3 0] $track(en,logic)] [list [lindex $en_4 0] $track(en,logic)]]
        track $track(t2,logic) [list $t2_1 $t2_2] 5.0

        # down to the samplers and resets
        foreach {net x} [list enb [lindex $enb_1 0] enb [lindex $enb_2 0] smpb [lindex $smpb 0] smp [lindex $nor_2 0]] {
            vwire m2 $x $track($net,top) [expr {$yn + 0.95}]
        }
        lassign [lindex $en 1] x y
        vwire m2 $x $track(enb,top) $y
        track $track(smp,top) [list $smp_a $smp_b [list [lindex $nor_2 0] $track(smp,top)]]
        track $track(smpb,top) [list $smpb_a [list [lindex $smpb 0] $track(smpb,top)]]
        track $track(enb,top) [list $enb_b $enb_c [list [lindex $enb_2 0] $track(enb,top)] \
            [list $x $track(enb,top)]] 8.8
        # the first enable finger's drain lands beside the reset's gate riser
        paint_box m2 [expr {[lindex $enb_b 0] - 0.1}] [expr {$track(enb,top) - 0.15}] \
            [expr {[lindex $enb_1 0] + 0.1}] [expr {$track(enb,top) + 0.15}]
        set top [expr {$yr + 1.46}]

        # BL and VREF cross the logic on the fourth metal between grounded shields
        set top_slot [expr {$top - 0.45}]
        foreach {name x index} [list BL $bl_x 1 VREF $vref_x 2] {
            vwire m2 $x [expr {$y8 + 0.95}] $track(bl,top)
            foreach y [list $track(bl,top) $top_slot] {
                paint_box m3 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.2}]
            }
            via2 $x $track(bl,top)
            via3 $x $track(bl,top)
            vwire m4 $x $track(bl,top) $top_slot
            via3 $x $top_slot
            via2 $x $top_slot
            paint_box m2 [expr {$x - 0.13}] [expr {$top_slot - 0.15}] [expr {$x + 0.13}] $top
            foreach shield [list [expr {$x - 0.45}] [expr {$x + 0.45}]] {
                paint_box m4 [expr {$shield - 0.1}] [expr {$track(bl,top) - 0.15}] [expr {$shield + 0.1}] [expr {$top_slot + 0.15}]
                via3 $shield [expr {$yn + 0.25}]
            }
            dict set ports $name [port_label $name metal2 [expr {$x - 0.1}] [expr {$top - 0.4}] [expr {$x + 0.1}] $top $index]
        }

        # SA_EN enters from below and climbs to the logic on a trunk at the left edge
        set sa_en_stub 1.5
        paint_box m2 [expr {$sa_en_stub - 0.1}] 0 [expr {$sa_en_stub + 0.1}] 0.75
        paint_box m3 0.7 0.05 [expr {$sa_en_stub + 0.15}] 0.45
        via2 $sa_en_stub 0.25
        via3 0.85 0.25
        dict set ports SA_EN [port_label SA_EN metal2 [expr {$sa_en_stub - 0.1}] 0 [expr {$sa_en_stub + 0.1}] 0.4 3]

        # Sample capacitors side by side on one bottom plate, top plates brought
        # down to the G1 and G2 tracks through the upper metals
        set cap_y [expr {$track(g,pair) - 2.56}]
        foreach x {2.75 7.25} {
            box values 0 0 0 0
            sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 2.5 l 2.5 doports 0}]
            box values -5um -5um 5um 5um
            select clear
            select area
            move n ${cap_y}um
            move e [expr {$x + $offset}]um
            select clear
            paint_box m6 [expr {$x - 0.82}] $cap_y [expr {$x + 0.82}] [expr {$track(g,pair) + 0.75}]
            paint_box via5 [expr {$x - 0.31}] [expr {$track(g,pair) - 0.31}] [expr {$x + 0.31}] [expr {$track(g,pair) + 0.31}]
            via4 $x $track(g,pair)
            via3 $x $track(g,pair)
            paint_box m4 [expr {$x - 0.2}] [expr {$track(g,pair) - 0.2}] [expr {$x + 0.2}] [expr {$track(g,pair) + 0.2}]
        }
        paint_box m5 0.9 [expr {$cap_y - 1.85}] 9.1 [expr {$cap_y + 1.85}]
        paint_box m5 4.4 [expr {$cap_y + 1.85}] 5.6 [expr {$y8 + 0.5}]
        via4 5.0 [expr {$y8 + 0.25}]
        via3 5.0 [expr {$y8 + 0.25}]
        paint_box m4 4.8 $y8 5.2 [expr {$y8 + 0.5}]

        # Trunks
        trunk 0.2 [list [expr {[lindex $supply 0] + 0.25}] [expr {$yr + 0.25}]]
        trunk 9.75 [list [expr {[lindex $supply 1] + 0.25}] [expr {$yn + 0.25}]]
        trunk 8.8 [list $track(enb,pair) $track(enb,top)]
        trunk 0.85 [list 0.25 $track(sa_en,logic)]
        trunk 7.8 [list $track(t2,latch) $track(t2,logic)]

        # Supply ports on the output stage's straps
        foreach name {VDD VSS} y $supply index {5 6} {
            port_label $name metal3 4.0 $y 6.0 [expr {$y + 0.5}] $index
            dict set ports $name [list metal3 0.0 $y $width [expr {$y + 0.5}]]
        }

        # Bring the finished cell back to the origin
        box values [expr {$offset - 5}]um -5um [expr {$offset + $width + 5}]um [expr {$top + 5}]um
        select clear
        select area
        move w ${offset}um
        select clear
        property FIXED_BBOX [list 0 0 $width $top]
    }
    save sense_amp
    return [dict create {*}[concat {*}[lmap name {BL VREF SA_EN DOUT VDD VSS} {
        list $name [dict get $sense_amp::ports $name]
    }]]]
}
