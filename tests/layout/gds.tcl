# Small GDSII writer for test layouts: boundaries and cell references, 1 nm database unit
namespace eval gds {}

# GDSII eight-byte real: sign, excess-64 exponent of 16, 56-bit mantissa
proc gds::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign 0
    if {$value < 0} {
        set sign 1
        set value [expr {-$value}]
    }
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2.0 ** 56))}]
    return [binary format c [expr {($sign << 7) | $exponent}]][string range [binary format W $mantissa] 1 end]
}

proc gds::record {type datatype {data ""}} {
    if {[string length $data] % 2} {
        append data \x00
    }
    return [binary format Scc [expr {4 + [string length $data]}] $type $datatype]$data
}

proc gds::string_record {type text} {
    return [record $type 6 [encoding convertto ascii $text]]
}

# um to database units
proc gds::dbu {value} {
    return [expr {wide(round($value * 1000.0))}]
}

proc gds::points {coordinates} {
    set data ""
    foreach value $coordinates {
        append data [binary format I [dbu $value]]
    }
    return $data
}

proc gds::boundary {layer datatype coordinates} {
    lassign $coordinates x0 y0
    lappend coordinates $x0 $y0
    return [record 0x08 0][record 0x0D 2 [binary format S $layer]][record 0x0E 2 [binary format S $datatype]][record 0x10 3 [points $coordinates]][record 0x11 0]
}

# cells: list of {name shapes}, each shape one of
#   rect LAYER DATATYPE X1 Y1 X2 Y2
#   polygon LAYER DATATYPE {X Y X Y ...}
#   sref CELL X Y
proc gds::write {file cells} {
    set stamp [binary format S12 {100 1 1 0 0 0 100 1 1 0 0 0}]
    set data [record 0x00 2 [binary format S 600]]
    append data [record 0x01 2 $stamp] [string_record 0x02 LIB]
    append data [record 0x03 5 [real8 0.001][real8 1e-9]]
    foreach {name shapes} $cells {
        append data [record 0x05 2 $stamp] [string_record 0x06 $name]
        foreach shape $shapes {
            set rest [lassign $shape kind]
            switch -- $kind {
                rect {
                    lassign $rest layer datatype x1 y1 x2 y2
                    append data [boundary $layer $datatype [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]]
                }
                polygon {
                    lassign $rest layer datatype coordinates
                    append data [boundary $layer $datatype $coordinates]
                }
                sref {
                    lassign $rest child x y
                    append data [record 0x0A 0] [string_record 0x12 $child] [record 0x10 3 [points [list $x $y]]] [record 0x11 0]
                }
                default {
                    error "unknown shape kind $kind"
                }
            }
        }
        append data [record 0x07 0]
    }
    append data [record 0x04 0]
    set handle [open $file wb]
    puts -nonewline $handle $data
    close $handle
    return $file
}
