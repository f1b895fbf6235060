# Common-centroid MIM arrays of the high-Q biquad: caps_hq_first and caps_hq_second

namespace eval caps {
    variable pitch 12.7
    variable plate 9.3
    variable base 3.0
    variable slots {1.2 2.6 4.0 5.4 6.8 8.2}
    variable track 0.8
    variable tm1 1.7
    variable pins {}
}

# geometry helpers

proc caps::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc caps::rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc caps::pin {name layer x0 y0 x1 y1} {
    variable pins
    rect $layer $x0 $y0 $x1 $y1
    set labeltype [dict get {m4 metal4 m6 metal6} $layer]
    label $name FreeSans 0.2um 0 0 0 c $labeltype
    port make
    lappend pins [list [cellname list self] $name $labeltype \
        [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}

# A unit slot holds one plate, centred. Its plate is w + 1.2 um square.

proc caps::plate_box {column row w} {
    variable pitch
    variable plate
    variable base
    set side [expr {$w + 1.2}]
    set offset [snap [expr {($plate - $side) / 2.0}]]
    set x0 [expr {$column * $pitch + $offset}]
    set y0 [expr {$base + $row * $pitch + $offset}]
    return [list $x0 $y0 [expr {$x0 + $side}] [expr {$y0 + $side}]]
}

proc caps::slot_box {column row} {
    return [plate_box $column $row 8.1]
}

proc caps::gap_centre {gap} {
    variable pitch
    variable plate
    return [expr {$gap * $pitch + $plate + ($pitch - $plate) / 2.0}]
}

proc caps::track_x {column slot} {
    variable pitch
    variable slots
    return [expr {$column * $pitch + [lindex $slots $slot]}]
}

# Array description
#
# The map lists the inner rows from the top, one code a slot, and "d" is a
# dummy. The ring of dummies is added around it. Each code of the caps dict
# gives {w top bottom}. gaps holds the TopMetal1 net of every column gap,
# from the gap left of the first inner column to the one right of the last.

proc caps::layout {map caps gaps} {
    set rows [llength $map]
    set columns [llength [lindex $map 0]]
    set grid [dict create]
    for {set column 0} {$column <= $columns + 1} {incr column} {
        for {set row 0} {$row <= $rows + 1} {incr row} {
            dict set grid $column,$row d
        }
    }
    set row $rows
    foreach line $map {
        set column 1
        foreach code $line {
            dict set grid $column,$row $code
            incr column
        }
        incr row -1
    }
    return [dict create grid $grid rows $rows columns $columns caps $caps gaps $gaps]
}

proc caps::code {spec column row} {
    return [dict get [dict get $spec grid] $column,$row]
}

proc caps::is_ring {spec column row} {
    set rows [dict get $spec rows]
    set columns [dict get $spec columns]
    return [expr {$column == 0 || $row == 0 || $column == $columns + 1 || $row == $rows + 1}]
}

# units

proc caps::place_units {spec} {
    set count [dict create]
    set rows [dict get $spec rows]
    set columns [dict get $spec columns]
    for {set row 0} {$row <= $rows + 1} {incr row} {
        for {set column 0} {$column <= $columns + 1} {incr column} {
            set code [code $spec $column $row]
            if {$code eq "d"} {
                set w 8.1
            } else {
                set w [lindex [dict get $spec caps $code] 0]
            }
            dict incr count $code
            set name ${code}_[dict get $count $code]
            lassign [plate_box $column $row $w] x0 y0
            box values [snap $x0]um [snap $y0]um [snap $x0]um [snap $y0]um
            magic::gencell sg13g2::cap_cmim $name w $w l $w
        }
    }
}

# dummies
#
# Every dummy plate joins the ring on Metal5, and its top plate drops to
# its own Metal5 through a TopVia1 beside the plate, mostly to the south.
# The top row of the ring ties into the column gaps instead, because the
# summing-node bus takes the row gap below it.

proc caps::tie {side x0 y0 x1 y1} {
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    switch $side {
        south {
            rect m5 [expr {$cx - 0.82}] [expr {$y0 - 1.0}] [expr {$cx + 0.82}] $y0
            rect via5 [expr {$cx - 0.31}] [expr {$y0 - 1.0}] [expr {$cx + 0.31}] [expr {$y0 - 0.38}]
            rect m6 [expr {$cx - 0.82}] [expr {$y0 - 1.32}] [expr {$cx + 0.82}] [expr {$y0 + 1.3}]
        }
        east {
            rect m5 $x1 [expr {$cy - 0.82}] [expr {$x1 + 1.0}] [expr {$cy + 0.82}]
            rect via5 [expr {$x1 + 0.38}] [expr {$cy - 0.31}] [expr {$x1 + 1.0}] [expr {$cy + 0.31}]
            rect m6 [expr {$x1 - 1.3}] [expr {$cy - 0.82}] [expr {$x1 + 1.32}] [expr {$cy + 0.82}]
        }
    }
}

proc caps::dummies {spec} {
    variable pitch
    variable plate
    set rows [dict get $spec rows]
    set columns [dict get $spec columns]
    for {set row 0} {$row <= $rows + 1} {incr row} {
        for {set column 0} {$column <= $columns + 1} {incr column} {
            if {[code $spec $column $row] ne "d"} continue
            lassign [slot_box $column $row] x0 y0 x1 y1
            set ring [is_ring $spec $column $row]
            if {$row == $rows + 1 && $column >= 1 && $column <= $columns} {
                tie east $x0 $y0 $x1 $y1
            } else {
                tie south $x0 $y0 $x1 $y1
            }
            # bridges to the next dummy of the ring, or from an inner dummy to the ring
            if {$ring} {
                if {($row == 0 || $row == $rows + 1) && $column <= $columns} {
                    rect m5 $x1 $y0 [expr {$x1 + $pitch - $plate}] $y1
                }
                if {($column == 0 || $column == $columns + 1) && $row <= $rows} {
                    rect m5 $x0 $y1 $x1 [expr {$y1 + $pitch - $plate}]
                }
            } elseif {$row == 1} {
                rect m5 $x0 [expr {$y0 - $pitch + $plate}] $x1 $y0
            } elseif {$row == $rows} {
                rect m5 $x0 $y1 $x1 [expr {$y1 + $pitch - $plate}]
            } elseif {$column == 1} {
                rect m5 [expr {$x0 - $pitch + $plate}] $y0 $x0 $y1
            } elseif {$column == $columns} {
                rect m5 $x1 $y0 [expr {$x1 + $pitch - $plate}] $y1
            } else {
                error "dummy at $column,$row has no neighbour on the ring"
            }
        }
    }
}

# top plates
#
# Each unit takes a TopMetal1 strap to the track in the column gap on its
# left or right, whichever carries its net. Returns the y span of the straps
# in every gap.

proc caps::straps {spec} {
    variable tm1
    set spans [dict create]
    set gaps [dict get $spec gaps]
    set rows [dict get $spec rows]
    set columns [dict get $spec columns]
    for {set row 1} {$row <= $rows} {incr row} {
        for {set column 1} {$column <= $columns} {incr column} {
            set code [code $spec $column $row]
            if {$code eq "d"} continue
            lassign [dict get $spec caps $code] w top
            lassign [plate_box $column $row $w] x0 y0 x1 y1
            set cx [expr {($x0 + $x1) / 2.0}]
            set cy [snap [expr {($y0 + $y1) / 2.0}]]
            set half [expr {$w / 2.0 - 0.2}]
            if {[lindex $gaps [expr {$column - 1}]] eq $top} {
                set gap [expr {$column - 1}]
                set edge [expr {[gap_centre $gap] - $tm1 / 2.0}]
                rect m6 $edge [expr {$cy - $tm1 / 2.0}] [expr {$cx - $half + 0.5}] [expr {$cy + $tm1 / 2.0}]
            } elseif {[lindex $gaps $column] eq $top} {
                set gap $column
                set edge [expr {[gap_centre $gap] + $tm1 / 2.0}]
                rect m6 [expr {$cx + $half - 0.5}] [expr {$cy - $tm1 / 2.0}] $edge [expr {$cy + $tm1 / 2.0}]
            } else {
                error "no $top track beside column $column"
            }
            set lo [expr {$cy - $tm1 / 2.0}]
            set hi [expr {$cy + $tm1 / 2.0}]
            if {[dict exists $spans $gap]} {
                lassign [dict get $spans $gap] old_lo old_hi
                set lo [expr {min($lo, $old_lo)}]
                set hi [expr {max($hi, $old_hi)}]
            }
            dict set spans $gap [list $lo $hi]
        }
    }
    return $spans
}

proc caps::gap_track {gap lo hi} {
    variable tm1
    set cx [gap_centre $gap]
    rect m6 [expr {$cx - $tm1 / 2.0}] $lo [expr {$cx + $tm1 / 2.0}] $hi
}

# A Metal4 strip on vss runs under every top-plate track from the bottom ring
# row up, so that clock lines drawn under the array on lower metals do not
# couple into the summing nodes. It takes vss from the ring's Metal5 bridge.

proc caps::shield {gap lo hi} {
    variable tm1
    set cx [gap_centre $gap]
    rect m4 [expr {$cx - $tm1 / 2.0 - 0.3}] $lo [expr {$cx + $tm1 / 2.0 + 0.3}] $hi
    rect via4 [expr {$cx - 0.305}] [expr {$lo + 0.2}] [expr {$cx + 0.305}] [expr {$lo + 0.4}]
}

# The summing-node bus runs in the row gap under the top ring row.

proc caps::bus_level {spec} {
    variable base
    variable pitch
    variable plate
    variable tm1
    set rows [dict get $spec rows]
    set gap_lo [expr {$base + $rows * $pitch + $plate}]
    set lo [expr {$gap_lo + ($pitch - $plate - $tm1) / 2.0}]
    return [list $lo [expr {$lo + $tm1}]]
}

# bottom plates
#
# slots gives, for every inner column, the Metal4 track slot of each bottom
# net found there. Via4 cuts sit in the plate margin below and above the MIM.
# Returns the y span of the plates that every track serves.

proc caps::vias {spec slots} {
    set spans [dict create]
    set rows [dict get $spec rows]
    set columns [dict get $spec columns]
    for {set row 1} {$row <= $rows} {incr row} {
        for {set column 1} {$column <= $columns} {incr column} {
            set code [code $spec $column $row]
            if {$code eq "d"} continue
            lassign [dict get $spec caps $code] w top bottom
            lassign [plate_box $column $row $w] x0 y0 x1 y1
            set slot [dict get $slots $column $bottom]
            set tx [track_x $column $slot]
            if {$tx - 0.4 < $x0 || $tx + 0.4 > $x1} {
                error "track $slot of column $column misses the plate of $code"
            }
            rect via4 [expr {$tx - 0.305}] [expr {$y0 + 0.2}] [expr {$tx + 0.305}] [expr {$y0 + 0.4}]
            rect via4 [expr {$tx - 0.305}] [expr {$y1 - 0.4}] [expr {$tx + 0.305}] [expr {$y1 - 0.2}]
            set lo [expr {$y0 + 0.15}]
            set hi [expr {$y1 - 0.15}]
            set key $column,$bottom
            if {[dict exists $spans $key]} {
                lassign [dict get $spans $key] old_lo old_hi
                set lo [expr {min($lo, $old_lo)}]
                set hi [expr {max($hi, $old_hi)}]
            }
            dict set spans $key [list $lo $hi]
        }
    }
    return $spans
}

proc caps::track {column slot lo hi} {
    variable track
    set tx [track_x $column $slot]
    rect m4 [expr {$tx - $track / 2.0}] $lo [expr {$tx + $track / 2.0}] $hi
}

proc caps::track_pin {name column slot} {
    variable track
    set tx [track_x $column $slot]
    pin $name m4 [expr {$tx - $track / 2.0}] 0 [expr {$tx + $track / 2.0}] 1.0
}

proc caps::gap_pin {name gap} {
    variable tm1
    set cx [gap_centre $gap]
    pin $name m6 [expr {$cx - $tm1 / 2.0}] 0 [expr {$cx + $tm1 / 2.0}] $tm1
}

# vss leaves through Via4 in the bottom margin of a ring plate.

proc caps::vss_pin {column slot} {
    variable base
    set tx [track_x $column $slot]
    rect via4 [expr {$tx - 0.305}] [expr {$base + 0.2}] [expr {$tx + 0.305}] [expr {$base + 0.4}]
    track $column $slot 0 [expr {$base + 0.45}]
    track_pin vss $column $slot
}

proc caps::new_cell {name} {
    load $name -silent
    box values 0 0 0 0
    select clear
}

# first integrator: c10, c11, c13

proc caps::draw_first {} {
    variable base
    variable tm1
    new_cell caps_hq_first
    set caps {
        c10  {8.1 suma mid}
        c10r {5.78 suma mid}
        c11  {8.1 c11t c11b}
        c13  {8.1 c13t c13b}
    }
    set map {
        {c10 c10  c10}
        {c11 c10r c13}
        {c10 d    c10}
    }
    set spec [layout $map $caps {c11t suma suma c13t}]
    place_units $spec
    dummies $spec

    # top plates
    set spans [straps $spec]
    lassign [bus_level $spec] bus_lo bus_hi
    gap_track 0 0 [lindex [dict get $spans 0] 1]
    gap_track 1 0 $bus_hi
    gap_track 2 [lindex [dict get $spans 2] 0] $bus_hi
    gap_track 3 0 [lindex [dict get $spans 3] 1]
    set mid_lo 5.0
    set mid_hi 6.0
    shield 0 $base [lindex [dict get $spans 0] 1]
    shield 1 [expr {$mid_hi + 0.6}] $bus_hi
    shield 2 [expr {$mid_hi + 0.6}] $bus_hi
    shield 3 $base [lindex [dict get $spans 3] 1]
    rect m6 [expr {[gap_centre 1] - $tm1 / 2.0}] $bus_lo [expr {[gap_centre 2] + $tm1 / 2.0}] $bus_hi
    gap_pin c11t 0
    gap_pin suma 1
    gap_pin c13t 3

    # bottom plates, mid joined under the bottom ring row
    set slots {1 {c11b 0 mid 2} 2 {mid 2} 3 {mid 3 c13b 5}}
    set spans [vias $spec $slots]
    track 1 0 0 [lindex [dict get $spans 1,c11b] 1]
    track 1 2 $mid_lo [lindex [dict get $spans 1,mid] 1]
    track 2 2 0 [lindex [dict get $spans 2,mid] 1]
    track 3 3 $mid_lo [lindex [dict get $spans 3,mid] 1]
    track 3 5 0 [lindex [dict get $spans 3,c13b] 1]
    rect m4 [expr {[track_x 1 2] - 0.4}] $mid_lo [expr {[track_x 3 3] + 0.4}] $mid_hi
    track_pin c11b 1 0
    track_pin mid 2 2
    track_pin c13b 3 5
    vss_pin 0 3
    return caps_hq_first
}

# second integrator: c20, c21, c22, c23

proc caps::draw_second {} {
    variable base
    variable pitch
    variable plate
    variable tm1
    new_cell caps_hq_second
    set caps {
        c20  {8.1 sumb out}
        c20r {5.035 sumb out}
        c21  {8.1 c21t c21b}
        c22  {8.1 c22t c22b}
        c22r {7.155 c22t c22b}
        c23  {8.1 sumb in}
        c23r {6.165 sumb in}
    }
    set map {
        {c20 d   c23  d    c20 c20 c20}
        {c20 c20 c23  c22  c23 c20 c20}
        {c20 c20 c23r c22  c23 c20 d  }
        {c20 c20 c20r c22r c21 c20 c20}
        {c20 c20 c20  c22  c23 c20 c20}
        {c20 c23 d    d    c20 c23 c20}
    }
    set spec [layout $map $caps {{} sumb sumb c22t c21t sumb sumb {}}]
    place_units $spec
    dummies $spec

    # top plates, sumb joined under the top ring row
    set spans [straps $spec]
    lassign [bus_level $spec] bus_lo bus_hi
    gap_track 1 [lindex [dict get $spans 1] 0] $bus_hi
    gap_track 2 0 $bus_hi
    gap_track 3 0 [lindex [dict get $spans 3] 1]
    gap_track 4 0 [lindex [dict get $spans 4] 1]
    gap_track 5 [lindex [dict get $spans 5] 0] $bus_hi
    gap_track 6 [lindex [dict get $spans 6] 0] $bus_hi
    foreach gap {1 2 5 6} {
        shield $gap $base $bus_hi
    }
    shield 3 $base [lindex [dict get $spans 3] 1]
    shield 4 $base [lindex [dict get $spans 4] 1]
    rect m6 [expr {[gap_centre 1] - $tm1 / 2.0}] $bus_lo [expr {[gap_centre 6] + $tm1 / 2.0}] $bus_hi
    gap_pin sumb 2
    gap_pin c22t 3
    gap_pin c21t 4

    # bottom plates
    # out and in rise to two buses over the top ring, in on Metal5 and out
    # on Metal4 above it, and come down under the side columns of the ring.
    set slots {
        1 {out 1} 2 {out 1 in 3} 3 {out 1 in 3} 4 {c22b 2}
        5 {out 1 in 3 c21b 5} 6 {out 1 in 3} 7 {out 1}
    }
    set spans [vias $spec $slots]
    set top [expr {$base + ([dict get $spec rows] + 1) * $pitch + $plate}]
    set in_lo [expr {$top + 0.8}]
    set in_hi [expr {$top + 1.8}]
    set out_lo [expr {$top + 2.4}]
    set out_hi [expr {$top + 3.4}]
    foreach column {1 2 3 5 6 7} {
        track $column 1 [lindex [dict get $spans $column,out] 0] $out_hi
    }
    foreach column {2 3 5 6} {
        track $column 3 [lindex [dict get $spans $column,in] 0] $in_hi
        set tx [track_x $column 3]
        rect via4 [expr {$tx - 0.305}] [expr {$in_lo + 0.3}] [expr {$tx + 0.305}] [expr {$in_lo + 0.7}]
    }
    set right [expr {[dict get $spec columns] + 1}]
    track 0 3 0 $out_hi
    rect m4 [expr {[track_x 0 3] - 0.4}] $out_lo [expr {[track_x 7 1] + 0.4}] $out_hi
    track $right 3 0 $in_hi
    set tx [track_x $right 3]
    rect via4 [expr {$tx - 0.305}] [expr {$in_lo + 0.3}] [expr {$tx + 0.305}] [expr {$in_lo + 0.7}]
    rect m5 [expr {[track_x 2 3] - 0.4}] $in_lo [expr {$tx + 0.4}] $in_hi
    track 4 2 0 [lindex [dict get $spans 4,c22b] 1]
    track 5 5 0 [lindex [dict get $spans 5,c21b] 1]
    track_pin out 0 3
    track_pin c22b 4 2
    track_pin c21b 5 5
    track_pin in $right 3
    vss_pin 1 3
    return caps_hq_second
}
