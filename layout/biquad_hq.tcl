# High-Q biquad: two OTAs, the switch row above them and the two capacitor arrays on top
# usage, from build/layout: ROOT=<project> magic -dnull -noconsole -rcfile <kit magicrc> <project>/layout/biquad_hq.tcl

set root $::env(ROOT)
foreach file {common.tcl switches.tcl ota.tcl capacitors.tcl} {
    source [file join $root layout $file]
}
drc off
snap internal

# sub-cells
draw_ota_core
save ota_core
caps::draw_first
save caps_hq_first
caps::draw_second
save caps_hq_second
set ota_pins [cell_pins ota_core.mag]
set first_pins [cell_pins caps_hq_first.mag]
set second_pins [cell_pins caps_hq_second.mag]

proc cell_size {name} {
    load $name
    select top cell
    set bounds [box values]
    return [list [expr {[lindex $bounds 2] - [lindex $bounds 0]}] [expr {[lindex $bounds 3] - [lindex $bounds 1]}] \
        [lindex $bounds 0] [lindex $bounds 1]]
}
lassign [cell_size ota_core] ota_width ota_height ota_x ota_y
lassign [cell_size caps_hq_first] first_width first_height first_x first_y
lassign [cell_size caps_hq_second] second_width second_height second_x second_y

load biquad_hq
select top cell

# floorplan
# The straps for vdd and vss run up the left side, so every block starts right of them.
set margin 8.0
set gap 6.0
set ota_a_x $margin
set ota_b_x [expr {$ota_a_x + $ota_width + $gap}]
set first_x0 $margin
set second_x0 $ota_b_x
set right [expr {max($ota_b_x + $ota_width, $second_x0 + $second_width)}]
set row_y [expr {$ota_height + 4.0}]

# OTAs
# The lower-left corner of each cell's bounding box goes to the placement point.
box [um [expr {$ota_a_x - $ota_x}]] [um [expr {0.0 - $ota_y}]] [um [expr {$ota_a_x - $ota_x}]] [um [expr {0.0 - $ota_y}]]
getcell ota_core
identify xa
box [um [expr {$ota_b_x - $ota_x}]] [um [expr {0.0 - $ota_y}]] [um [expr {$ota_b_x - $ota_x}]] [um [expr {0.0 - $ota_y}]]
getcell ota_core
identify xb

# switch row
# c11 and c13 sit under the first array, c21 and c22 under the second, in the order of their
# array's pins.
set first_switches {
    {xs11a out c11b p2d p2db 2 4} {xs11b vref c11b p1d p1db 2 4}
    {xs11c c11t vgnd p2 p2b 1 4} {xs11d c11t suma p1 p1b 1 4}
    {xs13a in c13b p2d p2db 2 4} {xs13b vref c13b p1d p1db 2 4}
    {xs13c c13t vgnd p2 p2b 1 4} {xs13d c13t suma p1 p1b 1 4}
}
set second_switches {
    {xs21a out c21b p2d p2db 2 4} {xs21b vref c21b p1d p1db 2 4}
    {xs21c c21t sumb p2 p2b 1 4} {xs21d c21t vgnd p1 p1b 1 4}
    {xs22a mid c22b p2d p2db 4 8} {xs22b vref c22b p1d p1db 4 8}
    {xs22c c22t sumb p2 p2b 2 8} {xs22d c22t vgnd p1 p1b 2 8}
}
set placed {}
set x [expr {$first_x0 + 2.0}]
foreach switch $first_switches {
    lappend placed [concat $switch $x]
    set x [expr {$x + $switches::pitch}]
}
set x [expr {$second_x0 + 2.0}]
foreach switch $second_switches {
    lappend placed [concat $switch $x]
    set x [expr {$x + $switches::pitch}]
}

# tracks, driven nets first, the virtual-ground side last, vss between the groups
set tracks {vss out in mid vref c11b c13b c21b c22b vss vgnd c11t c13t c21t c22t vss suma sumb vss}
set row_left 2.0
set row_top [switches::draw_row $placed $tracks $row_left $right $row_y]
set caps_y [expr {$row_top + 4.0}]

# capacitor arrays
box [um [expr {$first_x0 - $first_x}]] [um [expr {$caps_y - $first_y}]] [um [expr {$first_x0 - $first_x}]] [um [expr {$caps_y - $first_y}]]
getcell caps_hq_first
identify xcaps1
box [um [expr {$second_x0 - $second_x}]] [um [expr {$caps_y - $second_y}]] [um [expr {$second_x0 - $second_x}]] [um [expr {$caps_y - $second_y}]]
getcell caps_hq_second
identify xcaps2

# pin of a placed cell in the top cell's coordinates
proc placed_pin {pins name dx dy} {
    lassign [dict get $pins $name] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc track {net} {
    set found [dict get $switches::track_y $net]
    return [lindex $found 0]
}

# Metal4 from a pin to its net's track, with the vias at both ends
# A pin above the row (the arrays') is met below its cell's edge, where no plate lies, and a
# TopMetal1 pin is carried down to that point. Every vertical is recorded, so two that would
# touch stop the script instead of shorting.
set verticals {}
proc drop {net pin} {
    global verticals
    lassign $pin layer x1 y1 x2 y2
    set levels {metal1 1 metal2 2 metal3 3 metal4 4 metal5 5 metal6 6}
    set level [dict get $levels $layer]
    set x [expr {($x1 + $x2) / 2.0}]
    set ty [track $net]
    if {$ty < $y1} {
        set py [expr {$y1 - 2.0}]
        if {$level == 6} {
            rect metal6 $x1 [expr {$py - 0.85}] $x2 [expr {$y1 + 0.5}]
        } elseif {$level == 4} {
            set py [expr {$y1 + 0.5}]
        } else {
            error "layout: $net pin on $layer above the row"
        }
    } else {
        set py [expr {($y1 + $y2) / 2.0}]
    }
    set low [expr {min($py, $ty) - 0.3}]
    set high [expr {max($py, $ty) + 0.3}]
    foreach other $verticals {
        lassign $other other_net ox olow ohigh
        if {abs($ox - $x) < 1.0 && $low < $ohigh + 0.5 && $high > $olow - 0.5 && $other_net ne $net} {
            error [format "layout: the drop of %s at x %.2f meets that of %s" $net $x $other_net]
        }
    }
    lappend verticals [list $net $x $low $high]
    switches::touch $net $x
    rect metal4 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    rect via3 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
    if {$level < 4} {
        via_stack $level 4 $x $py 0.3
    } elseif {$level == 6} {
        rect metal5 [expr {$x - 0.6}] [expr {$py - 0.6}] [expr {$x + 0.6}] [expr {$py + 0.6}]
        rect via4 [expr {$x - 0.15}] [expr {$py - 0.15}] [expr {$x + 0.15}] [expr {$py + 0.15}]
        rect via5 [expr {$x - 0.45}] [expr {$py - 0.45}] [expr {$x + 0.45}] [expr {$py + 0.45}]
    }
}

# OTA pins to the tracks
set dx_a [expr {$ota_a_x - $ota_x}]
set dx_b [expr {$ota_b_x - $ota_x}]
set dy_ota [expr {0.0 - $ota_y}]
drop suma [placed_pin $ota_pins inn $dx_a $dy_ota]
drop mid [placed_pin $ota_pins out $dx_a $dy_ota]
drop sumb [placed_pin $ota_pins inn $dx_b $dy_ota]
drop out [placed_pin $ota_pins out $dx_b $dy_ota]

# the OTAs' vgnd inputs leave on the left edge, so each goes out on Metal3 to the gap beside
# its cell and rises there
foreach dx [list $dx_a $dx_b] {
    lassign [placed_pin $ota_pins inp $dx $dy_ota] layer x1 y1 x2 y2
    set column [expr {$x1 - 1.6}]
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal3 [expr {$column - 0.3}] [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    drop vgnd [list metal3 [expr {$column - 0.3}] [expr {$y - 0.2}] [expr {$column + 0.3}] [expr {$y + 0.2}]]
}

# capacitor pins to the tracks
set dx_first [expr {$first_x0 - $first_x}]
set dy_first [expr {$caps_y - $first_y}]
foreach net {suma mid c11t c11b c13t c13b vss} {
    drop $net [placed_pin $first_pins $net $dx_first $dy_first]
}
set dx_second [expr {$second_x0 - $second_x}]
set dy_second [expr {$caps_y - $second_y}]
foreach net {sumb out in c21t c21b c22t c22b vss} {
    drop $net [placed_pin $second_pins $net $dx_second $dy_second]
}

# supply straps up the left side, Metal4, every rail reaching them on its own metal
set top_y [expr {$caps_y + max($first_height, $second_height)}]
set vss_strap {0.0 2.0}
set vdd_strap {3.0 5.0}
rect metal4 0.0 -2.0 2.0 $top_y
rect metal4 3.0 -2.0 5.0 $top_y

proc rail_to_strap {pin strap} {
    lassign $pin layer x1 y1 x2 y2
    lassign $strap s1 s2
    set levels {metal1 1 metal2 2 metal3 3}
    set level [dict get $levels $layer]
    rect $layer $s1 $y1 $x1 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    set x [expr {($s1 + $s2) / 2.0}]
    via_stack $level 4 $x $y 0.6
}

rail_to_strap [placed_pin $ota_pins vss $dx_a $dy_ota] $vss_strap
rail_to_strap [placed_pin $ota_pins vdd $dx_a $dy_ota] $vdd_strap
rail_to_strap [list metal1 $row_left $row_y $row_left [expr {$row_y + 1.6}]] $vss_strap
set vdd_rail [dict get $switches::track_y vdd_rail]
rail_to_strap [list metal1 $row_left [expr {$vdd_rail - 0.8}] $row_left [expr {$vdd_rail + 0.8}]] $vdd_strap

# the second OTA's rails join the first's
foreach net {vss vdd} {
    lassign [placed_pin $ota_pins $net $dx_a $dy_ota] layer x1 y1 x2 y2
    lassign [placed_pin $ota_pins $net $dx_b $dy_ota] layer bx1 by1 bx2 by2
    rect $layer $x2 $y1 $bx1 $y2
}

# ports
# Each net that leaves the block is labelled on its track at the left end of the row, the
# bias inputs on the OTAs' own pins and the supplies on their straps.
foreach net {in out mid vgnd vref} {
    set y [track $net]
    pin $net metal3 $row_left [expr {$y - 0.2}] [expr {$row_left + 1.0}] [expr {$y + 0.2}]
    switches::touch $net $row_left
}
switches::draw_tracks $row_left $right
foreach net {p1 p2 p1d p2d p1b p2b p1db p2db} {
    set y [dict get $switches::clock_y $net]
    pin $net metal3 $row_left [expr {$y - 0.2}] [expr {$row_left + 1.0}] [expr {$y + 0.2}]
}
foreach {net dx} [list iba $dx_a ibb $dx_b] {
    lassign [placed_pin $ota_pins ib $dx $dy_ota] layer x1 y1 x2 y2
    pin $net $layer $x1 $y1 $x2 $y2
}
pin vss metal4 0.0 -2.0 2.0 0.0
pin vdd metal4 3.0 -2.0 5.0 0.0

select top cell
save biquad_hq
writeall force
gds write biquad_hq.gds
puts "layout: done"
quit -noprompt
