# Writes the small layouts of the kit-rule tests as GDS. A case file is Tcl calling
# cell, box, boxrecord, polygon, path, sref and aref, with coordinates in um on a 1 nm grid.

namespace eval gds_writer {
    variable layer_numbers {
        Activ {1 0} pSD {14 0} nSD {7 0} nSD:block {7 21} NWell {31 0} PWell:block {46 21}
        IND {27 0} Metal1 {8 0} Metal2 {10 0} Metal3 {30 0} Metal4 {50 0} Metal5 {67 0}
        TopMetal2 {134 0}
    }
    variable cells {}
    variable current ""
}

proc gds_writer::nm {value} {
    return [expr {round($value * 1000.0)}]
}

proc gds_writer::record {code type {payload ""}} {
    if {[string length $payload] % 2} { append payload "\0" }
    return [binary format Sucucu [expr {[string length $payload] + 4}] $code $type]$payload
}

proc gds_writer::real8 {value} {
    if {$value == 0} { return [binary format W 0] }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} { set value [expr {$value / 16.0}]; incr exponent }
    while {$value < 0.0625} { set value [expr {$value * 16.0}]; incr exponent -1 }
    set mantissa [expr {wide(round($value * 72057594037927936.0))}]
    return [binary format W [expr {(($sign | $exponent) << 56) | $mantissa}]]
}

proc gds_writer::xy {coordinates} {
    set values {}
    foreach value $coordinates { lappend values [nm $value] }
    return [record 0x10 3 [binary format I* $values]]
}

proc gds_writer::layer {name} {
    variable layer_numbers
    lassign [dict get $layer_numbers $name] number datatype
    return [record 0x0d 2 [binary format S $number]][record 0x0e 2 [binary format S $datatype]]
}

proc gds_writer::add {element} {
    variable cells
    variable current
    dict append cells $current $element
}

proc gds_writer::placement {angle mirror magnification} {
    set strans [expr {$mirror ? 0x8000 : 0}]
    set out [record 0x1a 1 [binary format Su $strans]]
    if {$magnification != 1} { append out [record 0x1b 5 [real8 $magnification]] }
    if {$angle != 0} { append out [record 0x1c 5 [real8 $angle]] }
    return $out
}

# Case commands

proc cell {name} {
    set gds_writer::current $name
    dict append gds_writer::cells $name ""
}

proc box {layer x0 y0 x1 y1} {
    polygon $layer $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1
}

# A GDS BOX element rather than a BOUNDARY
proc boxrecord {layer x0 y0 x1 y1} {
    lassign [dict get $gds_writer::layer_numbers $layer] number boxtype
    gds_writer::add [gds_writer::record 0x2d 0][gds_writer::record 0x0d 2 [binary format S $number]][gds_writer::record 0x2e 2 [binary format S $boxtype]][gds_writer::xy [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]][gds_writer::record 0x11 0]
}

proc polygon {layer args} {
    lappend args [lindex $args 0] [lindex $args 1]
    gds_writer::add [gds_writer::record 0x08 0][gds_writer::layer $layer][gds_writer::xy $args][gds_writer::record 0x11 0]
}

proc path {layer width type args} {
    gds_writer::add [gds_writer::record 0x09 0][gds_writer::layer $layer][gds_writer::record 0x21 2 [binary format S $type]][gds_writer::record 0x0f 3 [binary format I [gds_writer::nm $width]]][gds_writer::xy $args][gds_writer::record 0x11 0]
}

proc sref {name x y {angle 0} {mirror 0} {magnification 1}} {
    gds_writer::add [gds_writer::record 0x0a 0][gds_writer::record 0x12 6 $name][gds_writer::placement $angle $mirror $magnification][gds_writer::xy [list $x $y]][gds_writer::record 0x11 0]
}

# Columns step along x and rows along y before the cell's own rotation
proc aref {name columns rows x y column_pitch row_pitch {angle 0} {mirror 0}} {
    set lattice [list $x $y [expr {$x + $columns * $column_pitch}] $y $x [expr {$y + $rows * $row_pitch}]]
    gds_writer::add [gds_writer::record 0x0b 0][gds_writer::record 0x12 6 $name][gds_writer::placement $angle $mirror 1][gds_writer::record 0x13 2 [binary format SS $columns $rows]][gds_writer::xy $lattice][gds_writer::record 0x11 0]
}

# Case file to GDS file
proc gds_writer::write {case_path gds_path} {
    variable cells
    set cells {}
    uplevel #0 [list source $case_path]
    set zeros [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set out [record 0x00 2 [binary format S 600]][record 0x01 2 $zeros][record 0x02 6 cases]
    append out [record 0x03 5 [real8 0.001][real8 1e-9]]
    dict for {name body} $cells {
        append out [record 0x05 2 $zeros][record 0x06 6 $name]$body[record 0x07 0]
    }
    append out [record 0x04 0]
    set channel [open $gds_path wb]
    puts -nonewline $channel $out
    close $channel
}
