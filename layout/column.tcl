# Rumzo column layout: 16 bitcells, write driver with discharge switch, sense amplifier.
# Run in batch Magic with the IHP SG13G2 technology (see mk/layout.mk):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column.tcl
# Devices come from the kit's generators (magic::gencell_makecell sg13g2::...); wiring, taps and
# wells are drawn here. Coordinates are in um; each cell has its lower-left corner at (0,0).
# Environment: COLUMN_OUT (output folder, default build/layout), COLUMN_PARTS (cells to draw:
# "bitcell", "write_driver" or "column", default column), COLUMN_SA (layout/sense_amp.tcl or "").

namespace eval col {}

proc col::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A via between metal N and N+1 centred at (x, y): the cut area and its minimum enclosures.
proc col::via1 {x y} {
    col::rect m1 [expr {$x-0.15}] [expr {$y-0.105}] [expr {$x+0.15}] [expr {$y+0.105}]
    col::rect m2 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    col::rect v1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc col::via2 {x y} {
    col::rect m2 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    col::rect m3 [expr {$x-0.15}] [expr {$y-0.1}] [expr {$x+0.15}] [expr {$y+0.1}]
    col::rect v2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

proc col::pin {text layer x1 y1 x2 y2 {use signal}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $text c $layer
    port make
    port use $use
    port class bidirectional
}

# Place a kit MOS from its generator with the centre of its channel at (x, y). Returns a dict
# of the pad centres: L and R (the diffusion contacts, left and right) and G (the gate contact).
proc col::mos {model w l x y args} {
    set parent $::col::cell
    set p [dict merge {nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0} $args]
    set key [list $model $w $l {*}$p]
    if {![info exists ::col::made($key)]} {
        set cell [magic::gencell_makecell sg13g2::$model w $w l $l {*}$p doports 1]
        load $cell
        set pads {}
        foreach name {S D G} {
            findlabel $name
            lassign [box values] x1 y1 x2 y2
            dict set pads $name [list $x1 $y1]
        }
        # The labels served only to find the pads.
        select top cell
        erase labels
        set ::col::made($key) [list $cell $pads]
        load $parent
    }
    lassign $::col::made($key) cell pads
    lassign [dict get $pads S] sx sy
    lassign [dict get $pads D] dx dy
    set cx [expr {($sx+$dx)/2.0}]
    set cy [expr {($sy+$dy)/2.0}]
    box 0 0 0 0
    getcell $cell child ${cx}um ${cy}um parent ${x}um ${y}um
    set out {}
    foreach name {S D G} {
        lassign [dict get $pads $name] px py
        dict set out $name [list [expr {round(($x+$px-$cx)*1000)/1000.0}] [expr {round(($y+$py-$cy)*1000)/1000.0}]]
    }
    # The generator draws the drain on the left: viadrn puts a via on L, viasrc on R.
    if {[lindex [dict get $out S] 0] < [lindex [dict get $out D] 0]} {
        error "$model: the source is on the left, against what col::mos assumes"
    }
    return [dict create L [dict get $out D] R [dict get $out S] G [dict get $out G]]
}

proc col::xy {pads name} { return [dict get $pads $name] }

#---------------------------------------------------------------------------------------------
# bitcell: the column's width x 4.0 um, its devices in the left 4 um. VSS rail on Metal1 at the bottom with a substrate tie, VDD rail on
# Metal1 at the top with a well tie, WL and RL on Metal3 across, BL on Metal2 at x = 0.98,
# VDD and VSS on Metal2 at the left and right edges so that stacked cells join their rails.
#---------------------------------------------------------------------------------------------
# The write driver, two rows of six devices and their links, sets the column's width.
set ::col::col_w 13.5
set ::col::bit_w $::col::col_w
set ::col::bit_h 4.0
set ::col::bl_x 0.98

proc col::draw_bitcell {} {
    set W $::col::bit_w
    set H $::col::bit_h
    cellname create bitcell
    load bitcell
    set ::col::cell bitcell
    set yn 1.4
    set yp 2.6
    # NMOS: access (BL to ST, gate WL) and driver (STB to VSS, gate ST, its poly joined to M4's)
    set ma [col::mos sg13_lv_nmos 0.15 0.2 1.3 $yn topc 0 botc 1 viasrc 100 viadrn 100]
    set m3 [col::mos sg13_lv_nmos 0.3 0.5 2.6 $yn topc 0 botc 0]
    # PMOS: M2a and M2b in series (VDD, NL, ST), M4 and M5 in series (STB, N, VDD)
    set m2a [col::mos sg13_lv_pmos 0.15 0.13 0.765 $yp topc 0 botc 1]
    set m2b [col::mos sg13_lv_pmos 0.15 0.13 1.335 $yp topc 0 botc 1]
    set m4 [col::mos sg13_lv_pmos 0.15 0.13 2.6 $yp topc 1 botc 0]
    set m5 [col::mos sg13_lv_pmos 0.3 0.13 3.65 $yp topc 0 botc 1]
    puts "bitcell pads: MA $ma M3 $m3 M2A $m2a M2B $m2b M4 $m4 M5 $m5"

    # wells and ties
    col::rect nwell 0 1.88 $W [expr {$H-0.1}]
    col::rect psd 1.4 0.15 2.4 0.45
    col::rect psc 1.47 0.22 2.33 0.38
    col::rect nsd 1.4 [expr {$H-0.64}] 2.4 [expr {$H-0.34}]
    col::rect nsc 1.47 [expr {$H-0.57}] 2.33 [expr {$H-0.41}]
    # rails
    col::rect m1 0 0.12 $W 0.48
    col::rect m1 0 [expr {$H-0.66}] $W [expr {$H-0.32}]

    # ST gate: poly from the driver's gate up to M4's
    col::rect poly 2.535 1.6 2.665 2.45
    # NL: the shared contact of M2a and M2b, widened to the minimum Metal1 area
    lassign [dict get $m2a R] x y
    col::rect m1 [expr {$x-0.13}] [expr {$y-0.08}] [expr {$x+0.13}] [expr {$y+0.28}]
    # N: M4's right contact to M5's left contact
    lassign [dict get $m4 R] x1 y1
    lassign [dict get $m5 L] x2 y2
    col::rect m1 [expr {$x1-0.13}] [expr {$y1-0.08}] [expr {$x2+0.13}] [expr {$y2+0.08}]

    # STB: M3's left contact up to M4's left contact, then across to the gates of M2a and M2b
    lassign [dict get $m3 L] x1 y1
    lassign [dict get $m4 L] x2 y2
    col::rect m1 2.185 [expr {$y1-0.08}] 2.39 [expr {$y2+0.08}]
    lassign [dict get $m2a G] gx gy
    col::rect m1 [expr {$gx-0.13}] [expr {$gy-0.08}] 2.39 [expr {$gy+0.08}]

    # ST: M2b's right contact up and across to M4's top gate contact; Metal2 down to the access device
    lassign [dict get $m2b R] sx sy
    lassign [dict get $m4 G] gx gy
    col::rect m1 [expr {$sx-0.13}] [expr {$sy-0.08}] [expr {$sx+0.13}] 3.12
    col::rect m1 [expr {$sx-0.13}] [expr {$gy-0.08}] [expr {$gx+0.13}] [expr {$gy+0.08}]
    col::rect v1 [expr {$sx-0.1}] 2.87 [expr {$sx+0.1}] 3.07
    lassign [dict get $ma R] ax ay
    col::rect m2 [expr {$ax-0.1}] [expr {$ay-0.145}] [expr {$ax+0.1}] 3.12

    # VDD: M2a's left contact and M5's right contact up to the rail
    lassign [dict get $m2a L] x y
    col::rect m1 [expr {$x-0.13}] [expr {$y-0.08}] [expr {$x+0.13}] [expr {$H-0.5}]
    lassign [dict get $m5 R] x y
    col::rect m1 [expr {$x-0.15}] [expr {$y-0.08}] [expr {$x+0.15}] [expr {$H-0.5}]
    # VSS: M3's right contact down to the rail
    lassign [dict get $m3 R] x y
    col::rect m1 [expr {$x-0.13}] 0.3 [expr {$x+0.13}] [expr {$y+0.08}]

    # WL: access gate, Metal1 to a via stack, Metal3 across
    lassign [dict get $ma G] gx gy
    col::rect m1 [expr {$gx-0.13}] 0.68 1.9 [expr {$gy+0.08}]
    col::rect m1 [expr {$gx-0.13}] 0.68 1.9 0.96
    # the access device's contacts, widened to the minimum Metal1 area
    foreach side {L R} {
        lassign [dict get $ma $side] x y
        col::rect m1 [expr {$x-0.15}] [expr {$y-0.105}] [expr {$x+0.15}] [expr {$y+0.21}]
    }
    col::rect v1 1.65 0.72 1.85 0.92
    col::rect m2 1.6 0.70 2.25 0.94
    col::rect v2 2.0 0.72 2.2 0.92
    col::rect m3 0 0.72 $W 0.92

    # RL: M5's bottom gate contact, Metal1 down to a via stack, Metal3 across
    lassign [dict get $m5 G] gx gy
    col::rect m1 [expr {$gx-0.13}] 1.70 [expr {$gx+0.13}] [expr {$gy+0.08}]
    col::rect v1 [expr {$gx-0.1}] 1.75 [expr {$gx+0.1}] 1.95
    col::rect m2 2.95 1.70 [expr {$gx+0.1}] 2.0
    col::rect v2 3.0 1.75 3.2 1.95
    col::rect m3 0 1.75 $W 1.95

    # BL on Metal2 through the cell, over the access device's left contact
    lassign [dict get $ma L] x y
    col::rect m2 [expr {$x-0.1}] 0 [expr {$x+0.1}] $H

    # VSS and VDD straps on Metal2, at the left and right edges
    col::rect m2 0.2 0 0.5 $H
    col::rect v1 0.25 0.2 0.45 0.4
    col::rect m2 [expr {$W-0.5}] 0 [expr {$W-0.2}] $H
    col::rect v1 [expr {$W-0.45}] [expr {$H-0.59}] [expr {$W-0.25}] [expr {$H-0.39}]

    col::pin BL metal2 [expr {$x-0.1}] [expr {$H-0.3}] [expr {$x+0.1}] $H
    col::pin WL metal3 0 0.72 0.3 0.92
    col::pin RL metal3 0 1.75 0.3 1.95
    col::pin VDD metal1 0 [expr {$H-0.66}] 0.2 [expr {$H-0.32}] power
    col::pin VSS metal1 0 0.12 0.2 0.48 ground
}

#---------------------------------------------------------------------------------------------
# write_driver: the column's width x 13.7 um. NMOS in a row over the VSS rail (y = 1.3), a
# channel of Metal3 tracks above them, then the VDD rail and the PMOS row (y = 8.1) with its own
# channel above. Each contact or gate reaches its channel's track on Metal2 at an x of its own
# (a gate through a Metal1 jog to a via 0.75 um right of it); nets of both rows join on Metal2
# links in the gaps between the devices, which sit at the same x in both rows.
#---------------------------------------------------------------------------------------------
set ::col::wd_h 13.7
set ::col::wd_pitch 1.94
set ::col::wd_x0 1.8
set ::col::wd_rows {
    n {y 1.3  rail 0.3 jog 2.4 t0 2.9 tracks {WR_EN DIN BL_FLOAT NA UPB UP DNG BL}}
    p {y 8.1  rail 7.1 jog 9.2 t0 9.7 tracks {UPB UP DNG BL NO WR_EN DIN BL_FLOAT}}
}
# the links, one per gap (the last right of the sixth device); BL is the through line at bl_x
set ::col::wd_links {WR_EN DIN BL_FLOAT UPB UP DNG}

proc col::track_y {row net} {
    set r [dict get $::col::wd_rows $row]
    return [expr {[dict get $r t0] + 0.5*[lsearch [dict get $r tracks] $net]}]
}

proc col::draw_write_driver {} {
    set W $::col::col_w
    set H $::col::wd_h
    cellname create write_driver
    load write_driver
    set ::col::cell write_driver
    # row name model w L R G: the rail net, if any, is on R
    set devices {
        n na  sg13_lv_nmos 0.3  UPB NA  WR_EN
        n nb  sg13_lv_nmos 0.3  NA  VSS DIN
        n ni  sg13_lv_nmos 0.15 UP  VSS UPB
        n nc  sg13_lv_nmos 0.3  DNG VSS BL_FLOAT
        n nd  sg13_lv_nmos 0.3  DNG VSS UP
        n dis sg13_lv_nmos 0.6  BL  VSS DNG
        p pa  sg13_lv_pmos 0.3  UPB VDD WR_EN
        p pb  sg13_lv_pmos 0.3  UPB VDD DIN
        p pi  sg13_lv_pmos 0.3  UP  VDD UPB
        p pc  sg13_lv_pmos 0.6  NO  VDD BL_FLOAT
        p pd  sg13_lv_pmos 0.6  DNG NO  UP
        p pu  sg13_lv_pmos 1.0  BL  VDD UPB
    }
    set reach {n {} p {}}
    set slot {n 0 p 0}
    foreach {row name model w lnet rnet gnet} $devices {
        set r [dict get $::col::wd_rows $row]
        set yd [dict get $r y]
        set yj [dict get $r jog]
        set x [expr {$::col::wd_x0 + $::col::wd_pitch*[dict get $slot $row]}]
        dict incr slot $row
        set rvia [expr {$rnet in {VDD VSS} ? 0 : 100}]
        set d [col::mos $model $w 0.13 $x $yd topc 1 botc 0 viadrn 100 viasrc $rvia]
        foreach side {L R} net [list $lnet $rnet] {
            lassign [dict get $d $side] px py
            if {$net in {VDD VSS}} {
                col::rect m1 [expr {$px-0.13}] [dict get $r rail] [expr {$px+0.13}] $py
            } else {
                set ty [col::track_y $row $net]
                # Metal1 under the contact's via, downwards to the minimum area
                col::rect m1 [expr {$px-0.15}] [expr {$py-0.3}] [expr {$px+0.15}] [expr {$py+0.105}]
                col::rect m2 [expr {$px-0.1}] [expr {$py-0.145}] [expr {$px+0.1}] [expr {$ty+0.15}]
                col::via2 $px $ty
                dict set reach $row $net [concat [expr {[dict exists $reach $row $net] ? [dict get $reach $row $net] : {}}] $px]
            }
        }
        # gate: Metal1 up to the jog, across to a via 0.75 um right of the gate, Metal2 up
        lassign [dict get $d G] gx gy
        set vx [expr {$gx+0.75}]
        col::rect m1 [expr {$gx-0.13}] $gy [expr {$gx+0.13}] [expr {$yj+0.08}]
        col::rect m1 [expr {$gx-0.13}] [expr {$yj-0.15}] [expr {$vx+0.15}] [expr {$yj+0.15}]
        col::rect v1 [expr {$vx-0.1}] [expr {$yj-0.1}] [expr {$vx+0.1}] [expr {$yj+0.1}]
        set ty [col::track_y $row $gnet]
        col::rect m2 [expr {$vx-0.1}] [expr {$yj-0.15}] [expr {$vx+0.1}] [expr {$ty+0.15}]
        col::via2 $vx $ty
        dict set reach $row $gnet [concat [expr {[dict exists $reach $row $gnet] ? [dict get $reach $row $gnet] : {}}] $vx]
    }
    # BL on Metal2 straight through, at the bitcell's x, into both channels
    set bx $::col::bl_x
    col::rect m2 [expr {$bx-0.1}] 0 [expr {$bx+0.1}] $H
    foreach row {n p} {
        col::via2 $bx [col::track_y $row BL]
        dict set reach $row BL [concat [dict get $reach $row BL] $bx]
    }
    # links between the channels, in the gaps
    foreach net $::col::wd_links k {0 1 2 3 4 5} {
        set xa [expr {$::col::wd_x0 + $::col::wd_pitch*$k}]
        set lx [expr {$k < 5 ? $xa + (0.85 + $::col::wd_pitch - 0.385)/2.0 : $xa + 1.16}]
        set ya [col::track_y n $net]
        set yb [col::track_y p $net]
        col::rect m2 [expr {$lx-0.1}] [expr {$ya-0.15}] [expr {$lx+0.1}] [expr {$yb+0.15}]
        col::via2 $lx $ya
        col::via2 $lx $yb
        foreach row {n p} { dict set reach $row $net [concat [dict get $reach $row $net] $lx] }
    }
    # tracks: the inputs across the whole width in the NMOS channel, all else between its ends
    foreach row {n p} {
        foreach net [dict get $::col::wd_rows $row tracks] {
            set ty [col::track_y $row $net]
            if {$row eq "n" && $net in {WR_EN DIN BL_FLOAT}} {
                col::rect m3 0 [expr {$ty-0.1}] $W [expr {$ty+0.1}]
            } else {
                set xs [lsort -real [dict get $reach $row $net]]
                col::rect m3 [expr {[lindex $xs 0]-0.3}] [expr {$ty-0.1}] [expr {[lindex $xs end]+0.3}] [expr {$ty+0.1}]
            }
        }
    }
    # rails, ties and the well
    col::rect m1 0 0.12 $W 0.48
    col::rect psd 2.0 0.15 [expr {$W-2.0}] 0.45
    col::rect psc 2.07 0.22 [expr {$W-2.07}] 0.38
    col::rect m1 0 6.92 $W 7.28
    col::rect nwell 0 6.6 $W 9.0
    col::rect nsd 2.0 6.95 [expr {$W-2.0}] 7.25
    col::rect nsc 2.07 7.02 [expr {$W-2.07}] 7.18
    # straps: VSS on the left, VDD on the right, as in the bitcell
    col::rect m2 0.2 0 0.5 $H
    col::rect v1 0.25 0.2 0.45 0.4
    col::rect m2 [expr {$W-0.5}] 0 [expr {$W-0.2}] $H
    col::rect v1 [expr {$W-0.45}] 7.0 [expr {$W-0.25}] 7.2

    col::pin BL metal2 [expr {$bx-0.1}] [expr {$H-0.3}] [expr {$bx+0.1}] $H
    foreach net {DIN WR_EN BL_FLOAT} {
        set ty [col::track_y n $net]
        col::pin $net metal3 0 [expr {$ty-0.1}] 0.3 [expr {$ty+0.1}]
    }
    col::pin VDD metal2 [expr {$W-0.5}] [expr {$H-0.3}] [expr {$W-0.2}] $H power
    col::pin VSS metal2 0.2 [expr {$H-0.3}] 0.5 $H ground
}

#---------------------------------------------------------------------------------------------
# column: the sense amplifier (if drawn) at the bottom, the write driver above it, and the 16
# cells above that, row 0 nearest the periphery. BL runs on Metal2 at x = 0.98 from the top of
# the array into the write driver's channel and on down to the amplifier's BL.
#---------------------------------------------------------------------------------------------
proc col::place {cell x y} {
    load $::col::cell
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc col::draw_column {sa_ports} {
    set W $::col::col_w
    set bx $::col::bl_x
    cellname create column
    load column
    set ::col::cell column
    set y 0
    if {$sa_ports ne ""} {
        # the amplifier: 1.0 um from the left strap's edge, a 2.0 um gap above it for BL's jog
        set sa_x 1.5
        # its height: the top edge that BL and VREF reach, by the contract of sense_amp_draw
        set sa_h [expr {max([lindex [dict get $sa_ports BL] 4], [lindex [dict get $sa_ports VREF] 4])}]
        col::place sense_amp $sa_x 0
        set y [expr {$sa_h + 2.0}]
    }
    set y_wd $y
    col::place write_driver 0 $y_wd
    set y_arr [expr {$y_wd + $::col::wd_h}]
    for {set r 0} {$r < 16} {incr r} {
        col::place bitcell 0 [expr {$y_arr + $r*$::col::bit_h}]
    }
    set top [expr {$y_arr + 16*$::col::bit_h}]
    load column

    if {$sa_ports ne ""} {
        set jog [expr {$sa_h + 1.0}]
        # BL: down from the write driver to a Metal3 jog over the amplifier's BL, then down to it
        lassign [dict get $sa_ports BL] layer x1 y1 x2 y2
        set px [expr {$sa_x + ($x1+$x2)/2.0}]
        col::rect m2 [expr {$bx-0.1}] [expr {$jog-0.15}] [expr {$bx+0.1}] $y_wd
        col::via2 $bx $jog
        col::rect m3 [expr {min($bx,$px)-0.15}] [expr {$jog-0.1}] [expr {max($bx,$px)+0.15}] [expr {$jog+0.1}]
        col::via2 $px $jog
        col::rect m2 [expr {$px-0.1}] [expr {$sa_h-0.3}] [expr {$px+0.1}] [expr {$jog+0.15}]
        # supplies: the amplifier's Metal3 straps out to the column's Metal2 straps
        foreach net {VDD VSS} sx [list [expr {$W-0.35}] 0.35] {
            lassign [dict get $sa_ports $net] layer x1 y1 x2 y2
            set cy [expr {($y1+$y2)/2.0}]
            if {$net eq "VDD"} {
                col::rect m3 [expr {$sa_x+$x2-0.3}] [expr {$y1}] [expr {$sx+0.15}] [expr {$y2}]
            } else {
                col::rect m3 [expr {$sx-0.15}] [expr {$y1}] [expr {$sa_x+$x1+0.3}] [expr {$y2}]
            }
            col::via2 $sx $cy
        }
        col::rect m2 0.2 0 0.5 $y_wd
        col::rect m2 [expr {$W-0.5}] 0 [expr {$W-0.2}] $y_wd
        foreach net {VREF SA_EN DOUT} {
            lassign [dict get $sa_ports $net] layer x1 y1 x2 y2
            col::rect m2 [expr {$sa_x+$x1}] $y1 [expr {$sa_x+$x2}] $y2
            if {$net eq "VREF"} {
                col::pin $net metal2 [expr {$sa_x+$x1}] [expr {$y2-0.3}] [expr {$sa_x+$x2}] $y2
            } else {
                col::pin $net metal2 [expr {$sa_x+$x1}] $y1 [expr {$sa_x+$x2}] [expr {$y1+0.3}]
            }
        }
    }

    # ports of the top cell, on metal drawn here over the cells' own
    col::rect m2 [expr {$bx-0.1}] [expr {$top-0.3}] [expr {$bx+0.1}] $top
    col::pin BL metal2 [expr {$bx-0.1}] [expr {$top-0.3}] [expr {$bx+0.1}] $top
    for {set r 0} {$r < 16} {incr r} {
        set yb [expr {$y_arr + $r*$::col::bit_h}]
        col::rect m3 0 [expr {$yb+0.72}] 0.3 [expr {$yb+0.92}]
        col::pin WL$r metal3 0 [expr {$yb+0.72}] 0.3 [expr {$yb+0.92}]
        col::rect m3 0 [expr {$yb+1.75}] 0.3 [expr {$yb+1.95}]
        col::pin RL$r metal3 0 [expr {$yb+1.75}] 0.3 [expr {$yb+1.95}]
    }
    foreach net {DIN WR_EN BL_FLOAT} {
        set ty [expr {$y_wd + [col::track_y n $net]}]
        col::rect m3 0 [expr {$ty-0.1}] 0.3 [expr {$ty+0.1}]
        col::pin $net metal3 0 [expr {$ty-0.1}] 0.3 [expr {$ty+0.1}]
    }
    col::rect m2 [expr {$W-0.5}] [expr {$top-0.3}] [expr {$W-0.2}] $top
    col::pin VDD metal2 [expr {$W-0.5}] [expr {$top-0.3}] [expr {$W-0.2}] $top power
    col::rect m2 0.2 [expr {$top-0.3}] 0.5 $top
    col::pin VSS metal2 0.2 [expr {$top-0.3}] 0.5 $top ground
    puts "column: [format %.2f $W] x [format %.2f $top] um"
}

#---------------------------------------------------------------------------------------------
proc col::check {cell} {
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    drc on
    drc check
    drc catchup
    set count [drc listall count]
    puts "DRC $cell: $count"
    foreach {why boxes} [drc listall why] { puts "  $why: [lrange $boxes 0 5]" }
    drc off
    load $cell
    cellname delete ${cell}_flat
}

set out [expr {[info exists env(COLUMN_OUT)] ? $env(COLUMN_OUT) : "build/layout"}]
set parts [expr {[info exists env(COLUMN_PARTS)] ? $env(COLUMN_PARTS) : "column"}]
set sa_script [expr {[info exists env(COLUMN_SA)] ? $env(COLUMN_SA) : "layout/sense_amp.tcl"}]
file mkdir $out
drc off
set ::col::cell ""
col::draw_bitcell
col::draw_write_driver
set sa_ports ""
if {$parts eq "column" && $sa_script ne "" && [file exists $sa_script]} {
    source $sa_script
    set sa_ports [sense_amp_draw]
    puts "sense_amp ports: $sa_ports"
}
set cells {bitcell write_driver}
if {$parts eq "column"} {
    col::draw_column $sa_ports
    lappend cells column
}
if {[info exists env(COLUMN_CHECK)]} {
    foreach c $cells { col::check $c }
}
foreach c $cells {
    load $c
    select top cell
    writeall force
    gds write $out/$c.gds
}
puts "COLUMN LAYOUT DONE"
quit -noprompt
