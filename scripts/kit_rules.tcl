#!/usr/bin/env tclsh
# LU.b tie distance and wide-metal spacing of a layout, read from its GDS.

proc fail {message} {
    puts stderr "kit_rules: $message"
    exit 1
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail "usage: kit_rules.tcl LAYOUT.gds TOPCELL ?lu_b|wide_space?"
}
lassign $argv layout_path top_name only
if {$only ni {"" lu_b wide_space}} {
    fail "unknown check '$only' (lu_b or wide_space)"
}

# Layers and rules
#
# These follow the SG13G2 layout rules (sections 5.16 Metal1, 5.17 Metaln, 5.25 TopMetal2 and
# 7.2 Latch-up) as the kit's KLayout DRC deck codes them in its layer definitions, its common
# derivations and those four tables. N+ active is Activ not under pSD or nSD:block, and a
# substrate tie is Activ under pSD. Both count only in PWell, which is everywhere outside NWell
# and PWell:block. The nSD drawing layer plays no part. The deck also cuts PWell along a 1 nm
# ring at the DigiSub edge, which we leave out because it moves no distance by more than 1 nm.
set layer_names {
    1/0 Activ  14/0 pSD  7/21 nSD:block  31/0 NWell  46/21 PWell:block  27/0 IND
    8/0 Metal1  10/0 Metal2  30/0 Metal3  50/0 Metal4  67/0 Metal5  134/0 TopMetal2
}

# Wide-metal rules: width above, parallel run above, least space (um). The TopMetal2 one is the
# recommended rule TM2.bR, which the deck skips inside IND, so a drawn IND stops the check.
set wide_rules {
    Metal1    {{0.3 1.0 0.22} {10.0 10.0 0.6}}
    Metal2    {{0.39 1.0 0.24} {10.0 10.0 0.6}}
    Metal3    {{0.39 1.0 0.24} {10.0 10.0 0.6}}
    Metal4    {{0.39 1.0 0.24} {10.0 10.0 0.6}}
    Metal5    {{0.39 1.0 0.24} {10.0 10.0 0.6}}
    TopMetal2 {{5.0 50.0 5.0}}
}
set lu_b_limit 20.0

# GDS stream reading

if {![file exists $layout_path]} {
    fail "layout file $layout_path does not exist"
}
if {[catch {
    set channel [open $layout_path rb]
    set stream [read $channel]
    close $channel
} message]} {
    fail "cannot read $layout_path: $message"
}
set stream_size [string length $stream]
if {$stream_size == 0} {
    fail "$layout_path is empty"
}

proc garbled {message} {
    global layout_path
    fail "$layout_path is not a readable GDS stream: $message"
}

set record_names {
    0x00 HEADER 0x01 BGNLIB 0x02 LIBNAME 0x03 UNITS 0x04 ENDLIB 0x05 BGNSTR 0x06 STRNAME
    0x07 ENDSTR 0x08 BOUNDARY 0x09 PATH 0x0a SREF 0x0b AREF 0x0c TEXT 0x0d LAYER 0x0e DATATYPE
    0x0f WIDTH 0x10 XY 0x11 ENDEL 0x12 SNAME 0x13 COLROW 0x15 NODE 0x16 TEXTTYPE
    0x17 PRESENTATION 0x19 STRING 0x1a STRANS 0x1b MAG 0x1c ANGLE 0x1f REFLIBS 0x20 FONTS
    0x21 PATHTYPE 0x22 GENERATIONS 0x23 ATTRTABLE 0x26 ELFLAGS 0x27 ELKEY 0x2a NODETYPE
    0x2b PROPATTR 0x2c PROPVALUE 0x2d BOX 0x2e BOXTYPE 0x2f PLEX 0x30 BGNEXTN 0x31 ENDEXTN
    0x32 TAPENUM 0x33 TAPECODE 0x36 FORMAT 0x37 MASK 0x38 ENDMASKS 0x39 LIBDIRSIZE
    0x3a SRFNAME 0x3b LIBSECUR
}
set record_by_code [dict create]
dict for {code name} $record_names {
    dict set record_by_code [expr {$code}] $name
}

set position 0

# Returns {name payload}, or fails on a record that runs past the end or has a bad length.
proc next_record {} {
    global stream stream_size position record_by_code
    if {$position + 4 > $stream_size} {
        garbled "stream ends at byte $position without ENDLIB"
    }
    binary scan $stream @${position}Sucucu length code type
    if {$length < 4 || $length % 2} {
        garbled "record length $length at byte $position"
    }
    if {$position + $length > $stream_size} {
        garbled "record at byte $position runs past the end of the file"
    }
    if {![dict exists $record_by_code $code]} {
        garbled [format "unknown record type 0x%02x at byte %d" $code $position]
    }
    set payload [string range $stream $position+4 [expr {$position + $length - 1}]]
    incr position $length
    return [list [dict get $record_by_code $code] $payload]
}

proc int16 {payload} {
    if {[string length $payload] < 2} { garbled "short integer record" }
    binary scan $payload S value
    return $value
}

proc int32_list {payload} {
    if {[string length $payload] % 4} { garbled "XY record of [string length $payload] bytes" }
    binary scan $payload I* values
    return $values
}

# GDS reals are excess-64 base-16 with a 56-bit mantissa
proc real8 {bytes} {
    if {[string length $bytes] != 8} { garbled "real of [string length $bytes] bytes" }
    binary scan $bytes Wu whole
    set head [expr {$whole >> 56}]
    set mantissa [expr {$whole & 0x00FFFFFFFFFFFFFF}]
    set value [expr {$mantissa / 72057594037927936.0 * pow(16, ($head & 0x7f) - 64)}]
    if {$head & 0x80} { set value [expr {-$value}] }
    return $value
}

proc ascii {payload} {
    return [string trimright $payload "\0"]
}

set cells [dict create]
set measured [dict create]
dict for {key name} $layer_names {
    dict set measured $key $name
}

# Manhattan polygon to rectangles, by horizontal slabs and even-odd crossing
proc polygon_rects {points where} {
    set count [expr {[llength $points] / 2}]
    if {[lindex $points 0] != [lindex $points end-1] || [lindex $points 1] != [lindex $points end]} {
        lappend points [lindex $points 0] [lindex $points 1]
        incr count
    }
    set edges {}
    set ys {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] xa ya xb yb
        if {$xa != $xb && $ya != $yb} {
            garbled "non-Manhattan edge ($xa, $ya) to ($xb, $yb) in $where"
        }
        if {$xa == $xb && $ya != $yb} {
            lappend edges [list $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        }
        lappend ys $ya
    }
    set ys [lsort -integer -unique $ys]
    set rects {}
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set low [lindex $ys $i]
        set high [lindex $ys $i+1]
        set crossings {}
        foreach edge $edges {
            lassign $edge x e0 e1
            if {$e0 <= $low && $e1 >= $high} { lappend crossings $x }
        }
        foreach {x0 x1} [lsort -integer $crossings] {
            if {$x0 < $x1} { lappend rects $x0 $low $x1 $high }
        }
    }
    return $rects
}

# Manhattan path to rectangles; each segment is extended by half the width at inner corners
proc path_rects {points width type begin_extension end_extension where} {
    if {$width < 0} { garbled "absolute path width in $where" }
    if {$width % 2} { garbled "odd path width $width in $where" }
    if {$type == 1} { garbled "round-ended path in $where" }
    set half [expr {$width / 2}]
    switch -- $type {
        0 { set begin 0; set end 0 }
        2 { set begin $half; set end $half }
        4 { set begin $begin_extension; set end $end_extension }
        default { garbled "path type $type in $where" }
    }
    set count [expr {[llength $points] / 2}]
    set rects {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] xa ya xb yb
        if {$xa != $xb && $ya != $yb} {
            garbled "non-Manhattan path segment ($xa, $ya) to ($xb, $yb) in $where"
        }
        set head [expr {$i == 0 ? $begin : $half}]
        set tail [expr {$i == $count - 2 ? $end : $half}]
        if {$xa == $xb && $ya == $yb} continue
        if {$xa == $xb} {
            if {$ya < $yb} {
                lappend rects [expr {$xa - $half}] [expr {$ya - $head}] [expr {$xa + $half}] [expr {$yb + $tail}]
            } else {
                lappend rects [expr {$xa - $half}] [expr {$yb - $tail}] [expr {$xa + $half}] [expr {$ya + $head}]
            }
        } elseif {$xa < $xb} {
            lappend rects [expr {$xa - $head}] [expr {$ya - $half}] [expr {$xb + $tail}] [expr {$ya + $half}]
        } else {
            lappend rects [expr {$xb - $tail}] [expr {$ya - $half}] [expr {$xa + $head}] [expr {$ya + $half}]
        }
    }
    return $rects
}

# Library header
lassign [next_record] name payload
if {$name ne "HEADER"} {
    garbled "first record is $name, not HEADER"
}
set dbu_um ""
set library_done 0
while {!$library_done} {
    lassign [next_record] name payload
    switch -- $name {
        BGNLIB - LIBNAME - REFLIBS - FONTS - ATTRTABLE - GENERATIONS - FORMAT - MASK - ENDMASKS -
        LIBDIRSIZE - SRFNAME - LIBSECUR {}
        UNITS {
            if {[string length $payload] != 16} { garbled "UNITS record of [string length $payload] bytes" }
            set dbu_um [expr {[real8 [string range $payload 8 15]] * 1e6}]
            if {!($dbu_um > 0)} { garbled "database unit $dbu_um um" }
        }
        BGNSTR {
            lassign [next_record] name payload
            if {$name ne "STRNAME"} { garbled "structure without STRNAME" }
            set cell_name [ascii $payload]
            if {[dict exists $cells $cell_name]} { garbled "cell $cell_name defined twice" }
            set shapes [dict create]
            set references {}

            # Elements
            while 1 {
                lassign [next_record] name payload
                if {$name eq "ENDSTR"} break
                if {$name ni {BOUNDARY PATH SREF AREF TEXT NODE BOX}} {
                    garbled "$name record where an element should start in cell $cell_name"
                }
                set element $name
                set fields [dict create layer "" datatype 0 xy {} width 0 pathtype 0 begin 0 end 0 \
                        sname "" strans 0 mag 1.0 angle 0.0 colrow {}]
                while 1 {
                    lassign [next_record] name payload
                    switch -- $name {
                        ENDEL break
                        LAYER { dict set fields layer [int16 $payload] }
                        DATATYPE - BOXTYPE { dict set fields datatype [int16 $payload] }
                        XY { dict set fields xy [int32_list $payload] }
                        WIDTH { dict set fields width [lindex [int32_list $payload] 0] }
                        PATHTYPE { dict set fields pathtype [int16 $payload] }
                        BGNEXTN { dict set fields begin [lindex [int32_list $payload] 0] }
                        ENDEXTN { dict set fields end [lindex [int32_list $payload] 0] }
                        SNAME { dict set fields sname [ascii $payload] }
                        STRANS { dict set fields strans [expr {[int16 $payload] & 0xffff}] }
                        MAG { dict set fields mag [real8 $payload] }
                        ANGLE { dict set fields angle [real8 $payload] }
                        COLROW {
                            binary scan $payload SS columns rows
                            dict set fields colrow [list $columns $rows]
                        }
                        ELFLAGS - PLEX - TEXTTYPE - PRESENTATION - STRING - NODETYPE - PROPATTR -
                        PROPVALUE - ELKEY {}
                        default { garbled "$name record inside a $element in cell $cell_name" }
                    }
                }
                set xy [dict get $fields xy]
                set where "$element of cell $cell_name"

                # Shapes on measured layers
                if {$element in {BOUNDARY PATH BOX}} {
                    if {[dict get $fields layer] eq ""} { garbled "$where without LAYER" }
                    set key [dict get $fields layer]/[dict get $fields datatype]
                    if {![dict exists $measured $key]} continue
                    set where "$where on [dict get $measured $key] ($key)"
                    if {[llength $xy] < 4 || [llength $xy] % 2} { garbled "$where has [llength $xy] coordinates" }
                    if {$element eq "PATH"} {
                        set rects [path_rects $xy [dict get $fields width] [dict get $fields pathtype] \
                                [dict get $fields begin] [dict get $fields end] $where]
                    } else {
                        if {[llength $xy] < 8} { garbled "$where has [llength $xy] coordinates" }
                        set rects [polygon_rects $xy $where]
                    }
                    dict lappend shapes $key {*}$rects
                }

                # Placements
                if {$element in {SREF AREF}} {
                    if {[dict get $fields sname] eq ""} { garbled "$where without SNAME" }
                    set strans [dict get $fields strans]
                    if {$strans & 0x6} { garbled "$where uses absolute magnification or angle" }
                    set angle [dict get $fields angle]
                    set quarter [expr {round($angle / 90.0)}]
                    if {abs($angle - 90.0 * $quarter) > 1e-9} {
                        garbled "$where is rotated by $angle degrees; only right angles are handled"
                    }
                    set placement [dict create cell [dict get $fields sname] \
                            mirror [expr {($strans & 0x8000) != 0}] \
                            quarter [expr {($quarter % 4 + 4) % 4}] mag [dict get $fields mag]]
                    if {$element eq "SREF"} {
                        if {[llength $xy] != 2} { garbled "$where has [llength $xy] coordinates" }
                        dict set placement origins [list $xy]
                    } else {
                        if {[llength $xy] != 6 || [llength [dict get $fields colrow]] != 2} {
                            garbled "$where lacks its COLROW or lattice"
                        }
                        lassign [dict get $fields colrow] columns rows
                        if {$columns < 1 || $rows < 1} { garbled "$where has $columns x $rows copies" }
                        lassign $xy x0 y0 xc yc xr yr
                        set steps [list [expr {$xc - $x0}] [expr {$yc - $y0}] [expr {$xr - $x0}] [expr {$yr - $y0}]]
                        foreach step [lrange $steps 0 1] {
                            if {$step % $columns} { garbled "$where has a column pitch off the grid" }
                        }
                        foreach step [lrange $steps 2 3] {
                            if {$step % $rows} { garbled "$where has a row pitch off the grid" }
                        }
                        set origins {}
                        for {set row 0} {$row < $rows} {incr row} {
                            for {set column 0} {$column < $columns} {incr column} {
                                lappend origins [list \
                                        [expr {$x0 + $column * ($xc - $x0) / $columns + $row * ($xr - $x0) / $rows}] \
                                        [expr {$y0 + $column * ($yc - $y0) / $columns + $row * ($yr - $y0) / $rows}]]
                            }
                        }
                        dict set placement origins $origins
                    }
                    lappend references $placement
                }
            }
            dict set cells $cell_name [dict create shapes $shapes references $references]
        }
        ENDLIB { set library_done 1 }
        default { garbled "$name record outside any cell" }
    }
}
if {$dbu_um eq ""} {
    garbled "no UNITS record"
}
if {[string trim [string range $stream $position end] "\0"] ne ""} {
    garbled "data after ENDLIB"
}

# Flattening

if {![dict exists $cells $top_name]} {
    fail "top cell $top_name is not in $layout_path"
}

proc place_rects {rects mirror quarter mag dx dy} {
    set out {}
    foreach {x0 y0 x1 y1} $rects {
        if {$mirror} {
            lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1
        }
        if {$mag != 1.0} {
            set scaled {}
            foreach value [list $x0 $y0 $x1 $y1] {
                set product [expr {$value * $mag}]
                if {abs($product - round($product)) > 1e-6} {
                    fail "magnification $mag puts a corner off the database grid"
                }
                lappend scaled [expr {round($product)}]
            }
            lassign $scaled x0 y0 x1 y1
        }
        switch -- $quarter {
            0 { lappend out [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}] }
            1 { lappend out [expr {$dx - $y1}] [expr {$x0 + $dy}] [expr {$dx - $y0}] [expr {$x1 + $dy}] }
            2 { lappend out [expr {$dx - $x1}] [expr {$dy - $y1}] [expr {$dx - $x0}] [expr {$dy - $y0}] }
            3 { lappend out [expr {$y0 + $dx}] [expr {$dy - $x1}] [expr {$y1 + $dx}] [expr {$dy - $x0}] }
        }
    }
    return $out
}

set flat_cache [dict create]

proc flatten {cell_name trail} {
    global cells flat_cache
    if {[dict exists $flat_cache $cell_name]} {
        return [dict get $flat_cache $cell_name]
    }
    if {$cell_name in $trail} {
        garbled "cell $cell_name contains itself ([join [concat $trail $cell_name] { > }])"
    }
    if {![dict exists $cells $cell_name]} {
        garbled "cell [lindex $trail end] places undefined cell $cell_name"
    }
    set flat [dict get $cells $cell_name shapes]
    foreach placement [dict get $cells $cell_name references] {
        set child [flatten [dict get $placement cell] [concat $trail $cell_name]]
        dict for {key rects} $child {
            foreach origin [dict get $placement origins] {
                dict lappend flat $key {*}[place_rects $rects [dict get $placement mirror] \
                        [dict get $placement quarter] [dict get $placement mag] {*}$origin]
            }
        }
    }
    dict set flat_cache $cell_name $flat
    return $flat
}

set flat [flatten $top_name {}]
set layers [dict create]
dict for {key name} $layer_names {
    dict set layers $name [expr {[dict exists $flat $key] ? [dict get $flat $key] : {}}]
}

# Scanline geometry
#
# A region is a flat list of rectangles {x0 y0 x1 y1 ...} in database units. The sweep cuts the
# plane into horizontal slabs at every rectangle edge and gives, for each slab that holds
# anything, the merged x-spans of each named region.

proc merge_spans {spans} {
    set merged {}
    set low ""
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span x0 x1
        if {$low eq ""} {
            lassign $span low high
        } elseif {$x0 <= $high} {
            if {$x1 > $high} { set high $x1 }
        } else {
            lappend merged $low $high
            lassign $span low high
        }
    }
    if {$low ne ""} { lappend merged $low $high }
    return $merged
}

proc sweep {regions} {
    set ys {}
    set starts {}
    dict for {name rects} $regions {
        foreach {x0 y0 x1 y1} $rects {
            if {$x0 >= $x1 || $y0 >= $y1} continue
            lappend ys $y0 $y1
            lappend starts [list $y0 $y1 $x0 $x1 $name]
        }
    }
    set ys [lsort -integer -unique $ys]
    set starts [lsort -integer -index 0 $starts]
    set next 0
    set total [llength $starts]
    set active {}
    set slabs {}
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set low [lindex $ys $i]
        set high [lindex $ys $i+1]
        set kept {}
        foreach item $active {
            if {[lindex $item 1] > $low} { lappend kept $item }
        }
        set active $kept
        while {$next < $total && [lindex $starts $next 0] == $low} {
            lappend active [lindex $starts $next]
            incr next
        }
        if {![llength $active]} continue
        set raw [dict create]
        foreach item $active {
            dict lappend raw [lindex $item 4] [lrange $item 2 3]
        }
        set spans [dict create]
        dict for {name list} $raw {
            dict set spans $name [merge_spans $list]
        }
        lappend slabs [list $low $high $spans]
    }
    return $slabs
}

proc spans_and {a b} {
    set out {}
    set i 0
    set j 0
    while {$i < [llength $a] && $j < [llength $b]} {
        set low [expr {max([lindex $a $i], [lindex $b $j])}]
        set high [expr {min([lindex $a $i+1], [lindex $b $j+1])}]
        if {$low < $high} { lappend out $low $high }
        if {[lindex $a $i+1] < [lindex $b $j+1]} { incr i 2 } else { incr j 2 }
    }
    return $out
}

proc spans_minus {a b} {
    set out {}
    set j 0
    foreach {a0 a1} $a {
        set cursor $a0
        while {$j < [llength $b] && [lindex $b $j+1] <= $cursor} { incr j 2 }
        set k $j
        while {$k < [llength $b] && [lindex $b $k] < $a1} {
            if {[lindex $b $k] > $cursor} { lappend out $cursor [lindex $b $k] }
            if {[lindex $b $k+1] > $cursor} { set cursor [lindex $b $k+1] }
            if {$cursor >= $a1} break
            incr k 2
        }
        if {$cursor < $a1} { lappend out $cursor $a1 }
    }
    return $out
}

proc spans_or {a b} {
    set pairs {}
    foreach {x0 x1} [concat $a $b] { lappend pairs [list $x0 $x1] }
    return [merge_spans $pairs]
}

# Slab spans back to rectangles, joining equal spans of touching slabs
proc slab_rects {slab_spans} {
    set rects {}
    set open [dict create]
    set last_high ""
    foreach {low high spans} $slab_spans {
        set still [dict create]
        foreach {x0 x1} $spans {
            set key "$x0 $x1"
            if {$low == $last_high && [dict exists $open $key]} {
                dict set still $key [dict get $open $key]
                dict unset open $key
            } else {
                dict set still $key $low
            }
        }
        dict for {key start} $open {
            lappend rects [lindex $key 0] $start [lindex $key 1] $last_high
        }
        set open $still
        set last_high $high
    }
    dict for {key start} $open {
        lappend rects [lindex $key 0] $start [lindex $key 1] $last_high
    }
    return $rects
}

proc transpose {rects} {
    set out {}
    foreach {x0 y0 x1 y1} $rects { lappend out $y0 $x0 $y1 $x1 }
    return $out
}

proc um {value} {
    global dbu_um
    return [format %.3f [expr {$value * $dbu_um}]]
}

set problems {}

# LU.b: farthest point of N+ active in PWell from its nearest substrate tie
#
# This is stricter than the deck, which passes a whole N+ shape once any part of it lies within
# 20 um of a tie (grown in octagon steps). We report the Euclidean distance of the worst point.

proc nearest_tie {x y} {
    global tie_rects bucket_size bucket_range buckets
    set ix [expr {int(floor($x / $bucket_size))}]
    set iy [expr {int(floor($y / $bucket_size))}]
    set best Inf
    set best_point {}
    for {set ring 0} {$ring <= $bucket_range} {incr ring} {
        if {$best <= ($ring - 1) * $bucket_size} break
        for {set bx [expr {$ix - $ring}]} {$bx <= $ix + $ring} {incr bx} {
            for {set by [expr {$iy - $ring}]} {$by <= $iy + $ring} {incr by} {
                if {abs($bx - $ix) != $ring && abs($by - $iy) != $ring} continue
                if {![dict exists $buckets "$bx $by"]} continue
                foreach index [dict get $buckets "$bx $by"] {
                    lassign [lrange $tie_rects [expr {4 * $index}] [expr {4 * $index + 3}]] x0 y0 x1 y1
                    set qx [expr {$x < $x0 ? $x0 : ($x > $x1 ? $x1 : $x)}]
                    set qy [expr {$y < $y0 ? $y0 : ($y > $y1 ? $y1 : $y)}]
                    set distance [expr {hypot($x - $qx, $y - $qy)}]
                    if {$distance < $best} {
                        set best $distance
                        set best_point [list $qx $qy $index]
                    }
                }
            }
        }
    }
    return [list $best {*}$best_point]
}

# Farthest distance from a cell's corners to one tie, which bounds the cell from above
proc corner_bound {x0 y0 x1 y1 index} {
    global tie_rects
    lassign [lrange $tie_rects [expr {4 * $index}] [expr {4 * $index + 3}]] t0 u0 t1 u1
    set far_x [expr {max($t0 - $x0, $x1 - $t1, 0)}]
    set far_y [expr {max($u0 - $y0, $y1 - $u1, 0)}]
    return [expr {hypot($far_x, $far_y)}]
}

proc measure_lu_b {} {
    global layers tie_rects bucket_size bucket_range buckets dbu_um lu_b_limit problems

    set regions [dict create]
    foreach name {Activ pSD nSD:block NWell PWell:block} {
        dict set regions $name [dict get $layers $name]
    }
    if {![llength [dict get $regions Activ]]} {
        lappend problems "LU.b: no Activ (1/0) in the layout"
        return
    }
    set nplus_spans {}
    set tie_spans {}
    foreach slab [sweep $regions] {
        lassign $slab low high spans
        if {![dict exists $spans Activ]} continue
        foreach name {pSD nSD:block NWell PWell:block} {
            set $name [expr {[dict exists $spans $name] ? [dict get $spans $name] : {}}]
        }
        set activ [dict get $spans Activ]
        set outside_well [spans_minus $activ [spans_or $NWell ${PWell:block}]]
        lappend nplus_spans $low $high [spans_minus $outside_well [spans_or $pSD ${nSD:block}]]
        lappend tie_spans $low $high [spans_and $outside_well $pSD]
    }
    set nplus [slab_rects $nplus_spans]
    set tie_rects [slab_rects $tie_spans]
    if {![llength $nplus]} {
        lappend problems "LU.b: no N+ active outside NWell (Activ 1/0 not under pSD 14/0, nSD:block 7/21, NWell 31/0 or PWell:block 46/21)"
        return
    }
    if {![llength $tie_rects]} {
        lappend problems "LU.b: no substrate tie (Activ 1/0 under pSD 14/0, outside NWell 31/0 and PWell:block 46/21)"
        return
    }

    # Tie buckets for the nearest-tie search
    set bucket_size [expr {5.0 / $dbu_um}]
    set buckets [dict create]
    set index 0
    set low_x Inf
    set low_y Inf
    set high_x -Inf
    set high_y -Inf
    foreach {x0 y0 x1 y1} [concat $nplus $tie_rects] {
        set low_x [expr {min($low_x, $x0)}]
        set low_y [expr {min($low_y, $y0)}]
        set high_x [expr {max($high_x, $x1)}]
        set high_y [expr {max($high_y, $y1)}]
    }
    foreach {x0 y0 x1 y1} $tie_rects {
        for {set bx [expr {int(floor($x0 / $bucket_size))}]} {$bx <= int(floor($x1 / $bucket_size))} {incr bx} {
            for {set by [expr {int(floor($y0 / $bucket_size))}]} {$by <= int(floor($y1 / $bucket_size))} {incr by} {
                dict lappend buckets "$bx $by" $index
            }
        }
        incr index
    }
    set bucket_range [expr {int(ceil(max($high_x - $low_x, $high_y - $low_y) / $bucket_size)) + 2}]

    # Branch and bound over the N+ rectangles, seeded with their corners
    set worst -1.0
    set worst_at {}
    foreach {x0 y0 x1 y1} $nplus {
        foreach {x y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
            lassign [nearest_tie $x $y] distance qx qy
            if {$distance > $worst} {
                set worst $distance
                set worst_at [list $x $y $qx $qy]
            }
        }
    }
    # Cells are split until none can beat the worst found by more than half a database unit
    set tolerance 0.5
    set cells {}
    foreach {x0 y0 x1 y1} $nplus { lappend cells [list $x0 $y0 $x1 $y1] }
    set cells_left 2000000
    while {[llength $cells]} {
        set split {}
        foreach cell $cells {
            if {[incr cells_left -1] < 0} {
                lappend problems "LU.b: the search for the farthest N+ point did not settle within 2000000 cells"
                return
            }
            lassign $cell x0 y0 x1 y1
            set x [expr {($x0 + $x1) / 2.0}]
            set y [expr {($y0 + $y1) / 2.0}]
            lassign [nearest_tie $x $y] distance qx qy index
            if {$distance > $worst} {
                set worst $distance
                set worst_at [list $x $y $qx $qy]
            }
            set bound [expr {min($distance + hypot($x1 - $x0, $y1 - $y0) / 2.0, [corner_bound $x0 $y0 $x1 $y1 $index])}]
            if {$bound <= $worst + $tolerance} continue
            if {$x1 - $x0 >= $y1 - $y0} {
                lappend split [list $x0 $y0 $x $y1] [list $x $y0 $x1 $y1]
            } else {
                lappend split [list $x0 $y0 $x1 $y] [list $x0 $y $x1 $y1]
            }
        }
        set cells $split
    }

    lassign $worst_at x y qx qy
    puts "lu_b_worst_um = [um $worst]"
    puts "lu_b_where: N+ active at ([um $x], [um $y]) um, nearest substrate tie at ([um $qx], [um $qy]) um, limit $lu_b_limit um"
}

# Wide-metal spacing. Within a slab every pair of facing edges is a space, and a run is the
# length over which the same two edges face each other with a wide line on at least one side.
# Metal lying between the two edges does not shorten or hide their run, because the kit's deck
# checks these rules as plain two-layer separations, which flag such pairs too.

proc space_runs {slabs width reach} {
    set open [dict create]
    set runs {}
    set last_high ""
    foreach slab [concat $slabs [list {"" "" {}}]] {
        lassign $slab low high spans
        set spans [expr {[dict exists $spans metal] ? [dict get $spans metal] : {}}]
        set still [dict create]
        set count [llength $spans]
        for {set i 1} {$i < $count - 1} {incr i 2} {
            set edge_a [lindex $spans $i]
            set left [expr {$edge_a - [lindex $spans $i-1]}]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j 2} {
                set edge_b [lindex $spans $j]
                if {$j > $i + 1 && $edge_b - $edge_a >= $reach} break
                set line [expr {max($left, [lindex $spans $j+1] - $edge_b)}]
                if {$line <= $width} continue
                set key "$edge_a $edge_b"
                if {$low eq $last_high && [dict exists $open $key]} {
                    lassign [dict get $open $key] start narrowest
                    dict set still $key [list $start [expr {min($narrowest, $line)}]]
                    dict unset open $key
                } else {
                    dict set still $key [list $low $line]
                }
            }
        }
        dict for {key value} $open {
            lappend runs [list {*}$key {*}$value $last_high]
        }
        set open $still
        set last_high $high
    }
    return $runs
}

proc measure_wide_space {} {
    global layers wide_rules dbu_um problems
    set found_metal 0
    set found_facing 0
    set worst ""
    set worst_where ""
    dict for {layer rules} $wide_rules {
        set rects [dict get $layers $layer]
        if {![llength $rects]} continue
        set found_metal 1
        if {$layer eq "TopMetal2" && [llength [dict get $layers IND]]} {
            lappend problems "wide space: IND (27/0) is drawn, and TopMetal2 inside it is not handled"
            return
        }
        set widest_space 0.0
        foreach rule $rules {
            set widest_space [expr {max($widest_space, [lindex $rule 2])}]
        }
        foreach orientation {vertical horizontal} {
            if {$orientation eq "horizontal"} { set rects [transpose $rects] }
            set slabs [sweep [dict create metal $rects]]

            # Neighbouring edges first; the least margin among them bounds how far apart a
            # pair with something between its edges can be and still do worse
            set layer_worst ""
            set reach 0
            foreach pass {neighbours all} {
                set found {}
                foreach rule $rules {
                    lassign $rule width_um run_um space_um
                    foreach item [space_runs $slabs [expr {$width_um / $dbu_um}] $reach] {
                        set found_facing 1
                        lassign $item edge_a edge_b start line end
                        if {($end - $start) * $dbu_um <= $run_um} continue
                        lappend found [list [expr {($edge_b - $edge_a) * $dbu_um - $space_um}] $space_um {*}$item]
                    }
                }
                if {![llength $found]} {
                    set reach [expr {$widest_space / $dbu_um}]
                    continue
                }
                set found [lsort -real -index 0 $found]
                set layer_worst [lindex $found 0]
                set reach [expr {($widest_space + max([lindex $layer_worst 0], 0.0)) / $dbu_um}]
            }
            if {$layer_worst eq ""} continue
            lassign $layer_worst margin space_um edge_a edge_b start line end
            if {$worst eq "" || $margin < $worst} {
                set worst $margin
                set across "[um $edge_a] to [um $edge_b]"
                set along "[um $start] to [um $end]"
                if {$orientation eq "vertical"} {
                    set place "x $across at y $along"
                } else {
                    set place "y $across at x $along"
                }
                set worst_where "$layer, space [um [expr {$edge_b - $edge_a}]] um beside a [um $line] um line over a [um [expr {$end - $start}]] um run, $place um, $space_um um rule"
            }
        }
    }
    if {!$found_metal} {
        lappend problems "wide space: nothing drawn on Metal1 to Metal5 or TopMetal2 (8/0, 10/0, 30/0, 50/0, 67/0, 134/0)"
        return
    }
    if {!$found_facing} {
        lappend problems "wide space: no line on Metal1 to Metal5 or TopMetal2 wide enough for the wide-metal rules faces another shape"
        return
    }
    if {$worst eq ""} {
        lappend problems "wide space: no wide line has a neighbour over a parallel run long enough to come under the rules"
        return
    }
    puts "wide_space_margin_um = [format %.3f $worst]"
    puts "wide_space_where: $worst_where"
}

if {$only in {"" lu_b}} { measure_lu_b }
if {$only in {"" wide_space}} { measure_wide_space }
if {[llength $problems]} {
    foreach problem $problems { puts stderr "kit_rules: $problem" }
    exit 1
}
