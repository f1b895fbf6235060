# Own rule checks (layout/rules) on small layouts written here
#
# Not covered, and why:
# - 45-degree and other non-Manhattan lines. Their runs are judged by single edges, and the
#   block is drawn Manhattan.
# - Rotated, mirrored or arrayed cell placements. The writer below places cells without a
#   transformation, and KLayout flattens every placement the same way before the checks.
# - A GDS made unreadable by its permissions when the suite runs as root, because root reads it
#   anyway. The test is skipped there and runs for any other user.
# - The LU.b tolerance on diagonals (up to 2 nm toward passing, from the polygonal disc). The
#   diagonal cases sit 100 nm from the limit.
# - Run time on a layout of the block's size.
# - Pin, fill and datatypes other than 0, which the checks do not read.

package require tcltest 2.5
namespace import ::tcltest::*
package require fileutil

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $here gds.tcl]
set driver [file join $root layout rules own_rules.tcl]
set work [fileutil::maketempdir -prefix own_rules_]

testConstraint notRoot [expr {[exec id -u] != 0}]

# layers
set ACTIV 1
set GATPOLY 5
set PSD 14
set NWELL 31
set TOPMETAL2 134

# driver run, {status output}
proc own_rules {arguments {path ""}} {
    global driver env
    set saved $env(PATH)
    if {$path ne ""} {
        set env(PATH) $path
    }
    set status [catch {exec [info nameofexecutable] $driver {*}$arguments 2>@1} output options]
    set env(PATH) $saved
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

# A layout is written and checked once, and its tests read the cached run.
array set runs {}
proc checked {name} {
    global runs work
    if {![info exists runs($name)]} {
        set gds [gds::write [file join $work $name.gds] [layout_$name]]
        set runs($name) [own_rules [list $gds top]]
    }
    return $runs($name)
}

# reported violations of one rule as {x y value}
proc reported {output rule} {
    set found {}
    set number {-?[0-9]+\.[0-9]+}
    foreach line [split $output \n] {
        if {[string first "$rule: " $line] != 0} {
            continue
        }
        if {[regexp "at \\(($number), ($number)\\) lies ($number) um" $line -> x y value]
                || [regexp "^\[^ \]+ space ($number) um at \\(($number), ($number)\\)" $line -> value x y]} {
            lappend found [list $x $y $value]
        } elseif {[regexp "from \\(($number), ($number)\\) to \\(($number), ($number)\\) has no substrate tie" \
                $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] none]
        } else {
            lappend found [list line $line]
        }
    }
    return $found
}

# value reported for the rule at a place, or "none there"
proc reported_at {output rule x y {tolerance 0.005}} {
    foreach entry [reported $output $rule] {
        lassign $entry found_x found_y value
        if {[string is double -strict $found_x] && abs($found_x - $x) <= $tolerance && abs($found_y - $y) <= $tolerance} {
            return $value
        }
    }
    return "none there"
}

# every violation of any rule inside a box
set all_rules {LU.b M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}
proc reported_inside {output x1 y1 x2 y2} {
    global all_rules
    set found {}
    foreach rule $all_rules {
        foreach entry [reported $output $rule] {
            lassign $entry x y
            if {![string is double -strict $x] || ($x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2)} {
                lappend found [list $rule {*}$entry]
            }
        }
    }
    return $found
}

proc counts {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^own_rules\.([a-z0-9_]+)_violations = ([0-9]+)$} $line -> group count]} {
            lappend found $group $count
        }
    }
    return $found
}

proc near {value expected {tolerance 0.003}} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

# shapes
proc rect {layer x1 y1 x2 y2} {
    return [list rect $layer 0 $x1 $y1 $x2 $y2]
}

# substrate tie: Activ with pSD over it
proc tie {x1 y1 x2 y2} {
    global ACTIV PSD
    return [list [rect $ACTIV $x1 $y1 $x2 $y2] \
        [rect $PSD [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]]]
}

proc nplus {x1 y1 x2 y2} {
    global ACTIV
    return [list [rect $ACTIV $x1 $y1 $x2 $y2]]
}

proc ring {layer x1 y1 x2 y2 width} {
    set a [expr {$x1 + $width}]
    set b [expr {$y1 + $width}]
    set c [expr {$x2 - $width}]
    set d [expr {$y2 - $width}]
    return [list polygon $layer 0 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1 $a $b $a $d $c $d $c $b $a $b]]
}

# LU.b cases
# Each case sits in its own slot 300 um wide, so no tie reaches into another case.
set lu_slots {reach limit_below limit_above axis_exact axis_above diagonal diagonal_below
    diagonal_above two_ties tie_under_poly tie_in_nwell nwell_active gate_over_far_part
    abutted_tie ring_centre ring_small hierarchy}
proc slot {name} {
    global lu_slots
    return [expr {300.0 * [lsearch -exact $lu_slots $name]}]
}

proc layout_lu_cases {} {
    global GATPOLY NWELL PSD ACTIV
    set top {}

    set x [slot reach]
    lappend top {*}[tie $x 0 [expr {$x + 1}] 10] {*}[nplus [expr {$x + 11}] 0 [expr {$x + 31}] 10]

    set x [slot limit_below]
    lappend top {*}[tie $x 0 [expr {$x + 1}] 10] {*}[nplus [expr {$x + 5}] 0 [expr {$x + 20.9}] 10]

    set x [slot limit_above]
    lappend top {*}[tie $x 0 [expr {$x + 1}] 10] {*}[nplus [expr {$x + 5}] 0 [expr {$x + 21.1}] 10]

    set x [slot axis_exact]
    lappend top {*}[tie $x 0 [expr {$x + 1}] 10] {*}[nplus [expr {$x + 5}] 0 [expr {$x + 21}] 10]

    set x [slot axis_above]
    lappend top {*}[tie $x 0 [expr {$x + 1}] 10] {*}[nplus [expr {$x + 5}] 0 [expr {$x + 21.001}] 10]

    # corner to corner, 15 um in x and in y
    set x [slot diagonal]
    lappend top {*}[tie $x 0 [expr {$x + 1}] 1] {*}[nplus [expr {$x + 15}] 15 [expr {$x + 16}] 16]

    # corner to corner at 0.6 and 0.8 of 19.9 and 20.1 um
    set x [slot diagonal_below]
    lappend top {*}[tie $x 0 [expr {$x + 1}] 1] {*}[nplus [expr {$x + 9.94}] 13.92 [expr {$x + 12.94}] 16.92]
    set x [slot diagonal_above]
    lappend top {*}[tie $x 0 [expr {$x + 1}] 1] {*}[nplus [expr {$x + 10.06}] 14.08 [expr {$x + 13.06}] 17.08]

    # farthest point between two ties, 25 um from both
    set x [slot two_ties]
    lappend top {*}[tie $x 0 [expr {$x + 1}] 10] {*}[tie [expr {$x + 51}] 0 [expr {$x + 52}] 10] \
        {*}[nplus [expr {$x + 5}] 0 [expr {$x + 47}] 10]

    set x [slot tie_under_poly]
    lappend top {*}[tie $x 0 [expr {$x + 1}] 10] [rect $GATPOLY [expr {$x - 0.5}] -0.5 [expr {$x + 1.5}] 10.5] \
        {*}[tie [expr {$x + 40}] 0 [expr {$x + 41}] 10] {*}[nplus [expr {$x + 5}] 0 [expr {$x + 15}] 10]

    set x [slot tie_in_nwell]
    lappend top {*}[tie $x 0 [expr {$x + 1}] 10] [rect $NWELL [expr {$x - 1}] -1 [expr {$x + 2}] 11] \
        {*}[tie [expr {$x + 40}] 0 [expr {$x + 41}] 10] {*}[nplus [expr {$x + 5}] 0 [expr {$x + 15}] 10]

    # N+ in NWell is a well tie, not part of LU.b
    set x [slot nwell_active]
    lappend top [rect $NWELL $x 0 [expr {$x + 100}] 20] {*}[nplus [expr {$x + 10}] 5 [expr {$x + 90}] 15]

    # gate over the part beyond 19.9 um
    set x [slot gate_over_far_part]
    lappend top {*}[tie $x 0 [expr {$x + 1}] 10] {*}[nplus [expr {$x + 5}] 0 [expr {$x + 30}] 10] \
        [rect $GATPOLY [expr {$x + 20.9}] -0.5 [expr {$x + 30.5}] 10.5]

    # pSD over the first 2 um of a 30 um active
    set x [slot abutted_tie]
    lappend top [rect $ACTIV $x 0 [expr {$x + 30}] 10] [rect $PSD [expr {$x - 0.1}] -0.1 [expr {$x + 2}] 10.1]

    set x [slot ring_centre]
    lappend top [ring $ACTIV $x 0 [expr {$x + 100}] 100 2] [ring $PSD $x 0 [expr {$x + 100}] 100 2] \
        {*}[nplus [expr {$x + 49}] 49 [expr {$x + 51}] 51]

    set x [slot ring_small]
    lappend top [ring $ACTIV $x 0 [expr {$x + 30}] 30 2] [ring $PSD $x 0 [expr {$x + 30}] 30 2] \
        {*}[nplus [expr {$x + 14}] 14 [expr {$x + 16}] 16]

    # ties in two placements of one cell, N+ in another cell
    set x [slot hierarchy]
    lappend top [list sref tie_cell $x 0] [list sref tie_cell [expr {$x + 43}] 0] [list sref nplus_cell [expr {$x + 21.5}] 0]

    return [list tie_cell [tie 0 0 1 10] nplus_cell [nplus 0 0 1 10] top $top]
}

proc lu_at {x y} {
    lassign [checked lu_cases] status output
    return [reported_at $output LU.b $x $y]
}

proc lu_in_slot {name} {
    lassign [checked lu_cases] status output
    set x [slot $name]
    return [reported_inside $output [expr {$x - 100}] -100 [expr {$x + 200}] 200]
}

test lu_b-reach {N+ from 10 to 30 um off a tie is reported at its far edge, 30 um away} -body {
    lu_at [expr {[slot reach] + 31}] 5
} -result 30.000

test lu_b-reach-one {that N+ area is one violation} -body {
    llength [lu_in_slot reach]
} -result 1

test lu_b-limit-below {N+ reaching 19.9 um passes} -body {
    lu_in_slot limit_below
} -result {}

test lu_b-limit-above {N+ reaching 20.1 um is reported at its far edge} -body {
    lu_at [expr {[slot limit_above] + 21.1}] 5
} -result 20.100

test lu_b-axis-exact {N+ reaching exactly 20 um along an axis passes} -body {
    lu_in_slot axis_exact
} -result {}

test lu_b-axis-above {N+ reaching 20.001 um along an axis is reported} -body {
    lu_at [expr {[slot axis_above] + 21.001}] 5
} -result 20.001

test lu_b-diagonal {distance is Euclidean: 15 um in x and y is 21.213 um} -body {
    near [lu_at [expr {[slot diagonal] + 16}] 16] 21.213
} -result 1

test lu_b-diagonal-below {a corner 19.9 um away on a diagonal passes} -body {
    lu_in_slot diagonal_below
} -result {}

test lu_b-diagonal-above {a corner 20.1 um away on a diagonal is reported at that corner} -body {
    near [lu_at [expr {[slot diagonal_above] + 13.06}] 17.08] 20.100
} -result 1

test lu_b-two-ties {the farthest point between two ties is found in the middle} -body {
    list [lu_at [expr {[slot two_ties] + 26}] 5] [llength [lu_in_slot two_ties]]
} -result {25.000 1}

test lu_b-tie-under-poly {Activ in pSD under poly is no tie} -body {
    lu_at [expr {[slot tie_under_poly] + 5}] 5
} -result 35.000

test lu_b-tie-in-nwell {Activ in pSD inside NWell is no substrate tie} -body {
    lu_at [expr {[slot tie_in_nwell] + 5}] 5
} -result 35.000

test lu_b-nwell-active {Activ inside NWell is not checked} -body {
    lu_in_slot nwell_active
} -result {}

test lu_b-gate {Activ under gate poly is not N+ area} -body {
    lu_in_slot gate_over_far_part
} -result {}

test lu_b-abutted-tie {pSD over one end of an active makes a tie for the rest} -body {
    lu_at [expr {[slot abutted_tie] + 30}] 5
} -result 28.000

test lu_b-ring-centre {N+ in the middle of a 100 um tie ring is 48 um from it} -body {
    lu_at [expr {[slot ring_centre] + 50}] 50
} -result 48.000

test lu_b-ring-small {N+ in the middle of a 30 um tie ring passes} -body {
    lu_in_slot ring_small
} -result {}

test lu_b-hierarchy {ties from two placements of a cell, farthest point between them} -body {
    lu_at [expr {[slot hierarchy] + 22}] 5
} -result 21.000

test lu_b-count {count line and exit status} -body {
    lassign [checked lu_cases] status output
    list $status [dict get [counts $output] lu_b]
} -result {1 11}

proc layout_no_tie {} {
    return [list top [nplus 10 10 20 15]]
}

test lu_b-no-tie {N+ in a layout without a tie is reported with its box} -body {
    lassign [checked no_tie] status output
    list $status [reported $output LU.b]
} -result {1 {{15.0 12.5 none}}}

# Wide-metal cases
# A wide line with a narrow neighbour above it, the neighbour starting 1 um in from the wide
# line's end. Each case is {rule name layer wide-line-width space run neighbour-width reported}.
set metal_cases {}
foreach {prefix layer width space} {
    M1 8 0.30 0.22
    M2 10 0.39 0.24
    M3 30 0.39 0.24
    M4 50 0.39 0.24
    M5 67 0.39 0.24
} {
    set under [format %.3f [expr {$space - 0.001}]]
    set narrow [format %.2f [expr {$space - 0.01}]]
    lappend metal_cases \
        [list $prefix.e space_under $layer 0.5 $under 2.0 0.2 1] \
        [list $prefix.e space_at $layer 0.5 $space 2.0 0.2 0] \
        [list $prefix.e width_over $layer [format %.3f [expr {$width + 0.001}]] $narrow 2.0 0.2 1] \
        [list $prefix.e width_at $layer $width $narrow 2.0 0.2 0] \
        [list $prefix.e width_under $layer [format %.3f [expr {$width - 0.001}]] $narrow 2.0 0.2 0] \
        [list $prefix.e run_over $layer 0.5 $narrow 1.001 0.2 1] \
        [list $prefix.e run_at $layer 0.5 $narrow 1.0 0.2 0] \
        [list $prefix.e run_under $layer 0.5 $narrow 0.999 0.2 0] \
        [list $prefix.f space_under $layer 12.0 0.599 12.0 0.2 1] \
        [list $prefix.f space_at $layer 12.0 0.6 12.0 0.2 0] \
        [list $prefix.f width_over $layer 10.001 0.59 12.0 0.2 1] \
        [list $prefix.f width_at $layer 10.0 0.59 12.0 0.2 0] \
        [list $prefix.f width_under $layer 9.999 0.59 12.0 0.2 0] \
        [list $prefix.f run_over $layer 12.0 0.59 10.001 0.2 1] \
        [list $prefix.f run_at $layer 12.0 0.59 10.0 0.2 0] \
        [list $prefix.f run_under $layer 12.0 0.59 9.999 0.2 0]
}
lappend metal_cases \
    [list TM2.bR space_under $TOPMETAL2 6.0 4.999 52.0 2.0 1] \
    [list TM2.bR space_at $TOPMETAL2 6.0 5.0 52.0 2.0 0] \
    [list TM2.bR width_over $TOPMETAL2 5.001 4.9 52.0 2.0 1] \
    [list TM2.bR width_at $TOPMETAL2 5.0 4.9 52.0 2.0 0] \
    [list TM2.bR width_under $TOPMETAL2 4.999 4.9 52.0 2.0 0] \
    [list TM2.bR run_over $TOPMETAL2 6.0 4.9 50.001 2.0 1] \
    [list TM2.bR run_at $TOPMETAL2 6.0 4.9 50.0 2.0 0] \
    [list TM2.bR run_under $TOPMETAL2 6.0 4.9 49.999 2.0 0]

# slot origin of case index, 80 um apart in x, one row of 100 um a rule
proc metal_origin {index} {
    global metal_cases
    set rule [lindex $metal_cases $index 0]
    set first [lsearch -exact -index 0 $metal_cases $rule]
    set row [expr {$first / 8}]
    return [list [expr {80.0 * ($index - $first)}] [expr {100.0 * $row}]]
}

# wide line, neighbour, gap centre and slot box
proc metal_case {index} {
    global metal_cases
    lassign [lindex $metal_cases $index] rule name layer width space run neighbour
    lassign [metal_origin $index] x y
    set gap [expr {$y + $width}]
    set shapes [list [rect $layer $x $y [expr {$x + $run + 2}] $gap] \
        [rect $layer [expr {$x + 1}] [expr {$gap + $space}] [expr {$x + 1 + $run}] [expr {$gap + $space + $neighbour}]]]
    set centre [list [expr {$x + 1 + $run / 2.0}] [expr {$gap + $space / 2.0}]]
    set box [list [expr {$x - 1}] [expr {$y - 1}] [expr {$x + $run + 3}] [expr {$gap + $space + $neighbour + 1}]]
    return [list $shapes $centre $box]
}

proc layout_metal_cases {} {
    global metal_cases
    set top {}
    for {set index 0} {$index < [llength $metal_cases]} {incr index} {
        lappend top {*}[lindex [metal_case $index] 0]
    }
    return [list top $top]
}

for {set index 0} {$index < [llength $metal_cases]} {incr index} {
    lassign [lindex $metal_cases $index] rule name layer width space run neighbour flagged
    if {$flagged} {
        test metal-$rule-$name "$rule: line $width um wide, space $space um, run $run um is reported at the gap" -body {
            lassign [checked metal_cases] status output
            lassign [metal_case $index] shapes centre
            lassign $centre x y
            set value [reported_at $output $rule $x $y 0.002]
            list $value [llength [reported_inside $output {*}[lindex [metal_case $index] 2]]]
        } -result [list [format %.3f $space] 1]
    } else {
        test metal-$rule-$name "$rule: line $width um wide, space $space um, run $run um passes" -body {
            lassign [checked metal_cases] status output
            reported_inside $output {*}[lindex [metal_case $index] 2]
        } -result {}
    }
}

test metal-counts {count lines and exit status for the boundary cases} -body {
    lassign [checked metal_cases] status output
    list $status [counts $output]
} -result {1 {lu_b 0 m1_e 3 mn_e 12 m1_f 3 mn_f 12 tm2_br 3}}

# Wide-metal special shapes, Metal1 unless named, 20 um apart
proc layout_metal_special {} {
    set top {}

    # two wide lines at 0.2 um
    lappend top [rect 8 0 0 5 0.5] [rect 8 0 0.7 5 1.2]

    # wide for 0.6 um only, the narrow rest flush with the side facing the neighbour
    lappend top [list polygon 8 0 {20 0 20.6 0 20.6 0.3 22.6 0.3 22.6 0.5 20 0.5}] [rect 8 20 0.7 22.6 0.9]

    # neighbour overlapping by 0.9 um only
    lappend top [rect 8 40 0 43 0.5] [rect 8 42.1 0.7 45 0.9]

    # neighbour with a jog, 0.6 um at 0.20 um and 0.6 um at 0.21 um
    lappend top [rect 8 60 0 63 0.5] [list polygon 8 0 {61 0.7 61.6 0.7 61.6 0.71 62.2 0.71 62.2 0.9 61 0.9}]

    # U of one polygon, wide arm below, narrow arm 0.2 um above it
    lappend top [list polygon 8 0 {80 0 85 0 85 0.5 80.5 0.5 80.5 0.7 85 0.7 85 0.9 80 0.9}]

    # wide L around a block in its corner
    lappend top [list polygon 8 0 {100 0 106 0 106 6 105.5 6 105.5 0.5 100 0.5}] [rect 8 100 0.7 105.3 5]

    # wide Metal1 beside a narrow Metal2 line
    lappend top [rect 8 120 0 125 0.5] [rect 10 120 0.7 125 0.9]

    # vertical wide line, neighbour on its right
    lappend top [rect 8 140 0 140.5 5] [rect 8 140.7 1 140.9 4]

    # wide line in a placed cell, neighbour in the top cell
    lappend top [list sref wide_cell 160 10] [rect 8 161 10.7 164 10.9]

    # wide line and neighbour each drawn as abutting rectangles, as a tiling editor writes them
    lappend top [rect 8 180 0 182.5 0.5] [rect 8 182.5 0 185 0.5] [rect 8 180 0.2 185 0.5] \
        [rect 8 180 0.7 183 0.9] [rect 8 183 0.7 185 0.9]

    return [list wide_cell [list [rect 8 0 0 5 0.5]] top $top]
}

proc special_at {rule x y} {
    lassign [checked metal_special] status output
    return [reported_at $output $rule $x $y 0.002]
}

proc special_inside {x1 y1 x2 y2} {
    lassign [checked metal_special] status output
    return [reported_inside $output $x1 $y1 $x2 $y2]
}

test metal-two-wide {two wide lines make one violation, not one for each line} -body {
    list [special_at M1.e 2.5 0.6] [llength [special_inside -1 -1 6 2]]
} -result {0.200 1}

test metal-flush {a wide part of 0.6 um is no run of 1 um, even with a flush narrow rest} -body {
    special_inside 19 -1 24 2
} -result {}

test metal-offset {lines overlapping by 0.9 um pass} -body {
    special_inside 39 -1 46 2
} -result {}

test metal-jog {a jogged run of 1.2 um under the limit is one violation} -body {
    lassign [checked metal_special] status output
    list [special_at M1.e 61.6 0.605] [llength [special_inside 59 -1 64 2]] \
        [regexp {M1.e: space 0.200 um at \(61.600, 0.60[0-9]\) beside a Metal1 line wider than 0.30 um over a run of 1.200 um} $output]
} -result {0.200 1 1}

test metal-notch {the notch between two arms of one polygon counts} -body {
    list [special_at M1.e 82.75 0.6] [llength [special_inside 79 -1 86 2]]
} -result {0.200 1}

test metal-corner {gaps on both sides of a corner are two violations} -body {
    list [special_at M1.e 102.65 0.6] [special_at M1.e 105.4 2.85] [llength [special_inside 99 -1 107 7]]
} -result {0.200 0.200 2}

test metal-layers {lines on different metals do not interact} -body {
    special_inside 119 -1 126 2
} -result {}

test metal-vertical {a vertical pair is reported at its gap} -body {
    special_at M1.e 140.6 2.5
} -result 0.200

test metal-hierarchy {a wide line in a placed cell is checked at its place in the top cell} -body {
    special_at M1.e 162.5 10.6
} -result 0.200

test metal-tiles {abutting and overlapping rectangles are checked as one line} -body {
    lassign [checked metal_special] status output
    list [special_at M1.e 182.5 0.6] [llength [special_inside 179 -1 186 2]] \
        [regexp {M1.e: space 0.200 um at \(182.500, 0.600\) [^\n]* over a run of 5.000 um} $output]
} -result {0.200 1 1}

test metal-special-counts {count lines for the special shapes} -body {
    lassign [checked metal_special] status output
    list $status [counts $output]
} -result {1 {lu_b 0 m1_e 8 mn_e 0 m1_f 0 mn_f 0 tm2_br 0}}

# Clean layout
# Every rule at its limit from the passing side: N+ 19.9 um from a tie and, on every metal, a
# wide line with neighbours at exactly 0.22 or 0.24 um over 9 um and at 0.6 um over 18 um.
proc layout_clean {} {
    global TOPMETAL2
    set top [list {*}[tie 0 0 1 10] {*}[nplus 5 0 20.9 10] [rect 5 10 -0.5 10.5 10.5]]
    set y 50
    foreach {layer space} {8 0.22 10 0.24 30 0.24 50 0.24 67 0.24} {
        lappend top [rect $layer 0 $y 20 [expr {$y + 12}]] \
            [rect $layer 1 [expr {$y + 12 + $space}] 10 [expr {$y + 12 + $space + 0.5}]] \
            [rect $layer 1 [expr {$y - 0.6 - 0.2}] 19 [expr {$y - 0.6}]]
        incr y 50
    }
    lappend top [rect $TOPMETAL2 0 400 60 410] [rect $TOPMETAL2 1 415 59 417]
    return [list top $top]
}

test clean {a clean layout gives six zero counts and exit status 0} -body {
    lassign [checked clean] status output
    list $status $output
} -result {0 {own_rules.lu_b_violations = 0
own_rules.m1_e_violations = 0
own_rules.mn_e_violations = 0
own_rules.m1_f_violations = 0
own_rules.mn_f_violations = 0
own_rules.tm2_br_violations = 0}}

# Inputs that cannot be checked
proc fails {arguments pattern {path ""}} {
    lassign [own_rules $arguments $path] status output
    list $status [regexp -- $pattern $output] [regexp {_violations = } $output]
}

test input-missing {a missing GDS fails} -body {
    fails [list [file join $work missing.gds] top] {no GDS file}
} -result {2 1 0}

test input-folder {a folder in place of the GDS fails} -body {
    file mkdir [file join $work folder.gds]
    fails [list [file join $work folder.gds] top] {no GDS file}
} -result {2 1 0}

test input-empty {an empty file fails} -body {
    close [open [file join $work empty.gds] w]
    fails [list [file join $work empty.gds] top] {not a GDSII stream}
} -result {2 1 0}

test input-garbage {a file that is no GDS fails} -body {
    fileutil::writeFile [file join $work text.gds] "not a layout\n"
    fails [list [file join $work text.gds] top] {not a GDSII stream}
} -result {2 1 0}

test input-truncated {a GDS cut short fails in klayout} -body {
    set whole [gds::write [file join $work whole.gds] [layout_clean]]
    set data [fileutil::cat -translation binary $whole]
    fileutil::writeFile -translation binary [file join $work truncated.gds] [string range $data 0 299]
    fails [list [file join $work truncated.gds] top] {lu_b.drc failed .*exit 1.*end-of-file}
} -result {2 1 0}

test input-unreadable {a GDS without read permission fails} -constraints notRoot -body {
    set file [gds::write [file join $work locked.gds] [layout_clean]]
    file attributes $file -permissions 0000
    fails [list $file top] {cannot read}
} -cleanup {
    file attributes $file -permissions 0644
} -result {2 1 0}

test input-top-cell {a top cell that the GDS does not contain fails} -body {
    set file [gds::write [file join $work named.gds] [layout_clean]]
    fails [list $file biquad_hq] {Cell name biquad_hq not found}
} -result {2 1 0}

test input-usage {no arguments fail} -body {
    fails {} {usage}
} -result {2 1 0}

# klayout missing or misbehaving
set clean_gds [gds::write [file join $work clean_input.gds] [layout_clean]]
set tools [file join $work tools]
file mkdir $tools

proc fake_klayout {script} {
    global tools
    set file [file join $tools klayout]
    fileutil::writeFile $file "#!/bin/sh\n$script\n"
    file attributes $file -permissions 0755
}

# The fake copies the file named in FAKE_REPORT to the report path it is given.
set copy_report {for argument in "$@"; do
    case "$argument" in report=*) report="${argument#report=}" ;; esac
done
cp "$FAKE_REPORT" "$report"}

test klayout-missing {no klayout on PATH fails} -body {
    fails [list $clean_gds top] {klayout is not on PATH} $tools
} -result {2 1 0}

test klayout-fails {klayout exiting with an error fails} -body {
    fake_klayout {echo "license trouble"; exit 3}
    fails [list $clean_gds top] {failed .*exit 3.*license trouble} $tools:$env(PATH)
} -result {2 1 0}

test klayout-no-report {klayout exiting cleanly without a report fails, and an old report is not read} -body {
    fake_klayout {exit 0}
    set first [own_rules [list $clean_gds top]]
    set second [fails [list $clean_gds top] {wrote no report} $tools:$env(PATH)]
    list [lindex $first 0] $second
} -result {0 {2 1 0}}

proc report_text {description categories items} {
    set text "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <description>$description</description>\n"
    append text " <original-file/>\n <generator>test</generator>\n <top-cell>top</top-cell>\n <tags>\n </tags>\n <categories>\n"
    foreach category $categories {
        append text "  <category>\n   <name>$category</name>\n   <description/>\n   <categories>\n   </categories>\n  </category>\n"
    }
    append text " </categories>\n <cells>\n  <cell>\n   <name>top</name>\n  </cell>\n </cells>\n <items>\n$items </items>\n</report-database>\n"
    return $text
}

proc item_text {category message} {
    return "  <item>\n   <category>'$category'</category>\n   <cell>top</cell>\n   <multiplicity>1</multiplicity>\n   <values>\n    <value>text: '$message'</value>\n   </values>\n  </item>\n"
}

proc with_report {text pattern} {
    global work tools env copy_report clean_gds
    set file [file join $work fake.lyrdb]
    fileutil::writeFile $file $text
    fake_klayout $copy_report
    set env(FAKE_REPORT) $file
    set result [fails [list $clean_gds top] $pattern $tools:$env(PATH)]
    unset env(FAKE_REPORT)
    return $result
}

test report-truncated {a report cut short fails} -body {
    set text [report_text "own rules: LU.b" {LU.b} ""]
    with_report [string range $text 0 200] {cannot read the report .*lu_b}
} -result {2 1 0}

test report-other-deck {a report written by another deck fails} -body {
    with_report [report_text "own rules: LU.b" {LU.b} ""] {cannot read the report .*wide_metal.* another deck}
} -result {2 1 0}

test report-category-missing {a report without one of its rules fails} -body {
    with_report [report_text "own rules: LU.b" {} ""] {cannot read the report .*lu_b.*categories}
} -result {2 1 0}

test report-unknown-message {an item whose message is not in the known form fails} -body {
    with_report [report_text "own rules: LU.b" {LU.b} [item_text LU.b "something odd"]] {cannot read the report .*lu_b.*message}
} -result {2 1 0}

test report-entity {an unknown XML entity fails} -body {
    with_report [report_text "own rules: LU.b &nbsp;" {LU.b} ""] {cannot read the report .*lu_b.*entity}
} -result {2 1 0}

file delete -force $work
cleanupTests
