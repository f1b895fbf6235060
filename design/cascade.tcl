# Cascade sections, L-infinity scaling and the pairing and ordering search

namespace eval ::cascade {
    variable pi [expr {acos(-1.0)}]
    variable grid_points 2048
    variable groups {
        biquad {{c10 c11 c13} {c20 c21 c22 c23}}
        first {{c30 c31 c32 c33}}
    }
    variable nodes {biquad {v1 out} first {out}}

    # Node whose swing each capacitor carries, "in" being the stage input.
    # Scaling a node by k divides these capacitors by k.
    variable source {
        c10 v1 c11 out c13 in c20 out c21 out c22 v1 c23 in
        c30 out c31 out c32 in c33 in
    }
}

# Pole-zero table

# Lines "pole NAME RADIUS ANGLE_DEG" and "zero NAME RADIUS ANGLE_DEG", where a
# pole at angle 0 is a first-order section that takes a zero at 180 degrees.
proc ::cascade::read_table {path} {
    variable pi
    if {![file readable $path]} {
        error "pole-zero table \"$path\" cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set poles {}
    set zeros {}
    set names {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path:$number"
        if {[catch {llength $line} count] || $count != 4} {
            error "$where: expected \"pole|zero NAME RADIUS ANGLE_DEG\", got \"$line\""
        }
        lassign $line kind name radius degrees
        if {$kind ni {pole zero}} {
            error "$where: unknown entry \"$kind\", expected pole or zero"
        }
        if {![string is double -strict $radius] || ![string is double -strict $degrees]} {
            error "$where: radius and angle must be numbers, got \"$radius\" and \"$degrees\""
        }
        if {$name in $names} {
            error "$where: name \"$name\" is used twice"
        }
        if {$degrees < 0.0 || $degrees > 180.0} {
            error "$where: angle $degrees is outside 0 to 180 degrees"
        }
        lappend names $name
        set angle [expr {$degrees*$pi/180.0}]
        if {$kind eq "pole"} {
            if {$radius <= 0.0 || $radius >= 1.0} {
                error "$where: pole radius $radius is outside the unit circle's interior"
            }
            if {$degrees == 180.0} {
                error "$where: a real pole on the negative axis is not supported"
            }
            lappend poles [dict create name $name radius [expr {double($radius)}] angle $angle]
        } else {
            if {abs($radius - 1.0) > 1e-9} {
                error "$where: zero radius must be 1 (zeros on the unit circle), got $radius"
            }
            lappend zeros [dict create name $name radius 1.0 angle $angle]
        }
    }
    check_table $poles $zeros $path
    list $poles $zeros
}

# Every real pole needs a zero at z = -1 and every pole pair a zero pair
proc ::cascade::check_table {poles zeros {where "pole-zero table"}} {
    variable pi
    set real 0
    set pairs 0
    foreach pole $poles {
        if {[dict get $pole angle] == 0.0} {incr real} else {incr pairs}
    }
    set nyquist 0
    set others 0
    foreach zero $zeros {
        if {abs([dict get $zero angle] - $pi) < 1e-12} {incr nyquist} else {incr others}
    }
    if {$real + $pairs == 0} {
        error "$where: no poles"
    }
    if {$nyquist != $real} {
        error "$where: $real real poles but $nyquist zeros at 180 degrees"
    }
    if {$others != $pairs} {
        error "$where: $pairs complex pole pairs but $others zero pairs"
    }
}

# Unscaled sections

# Case A of the Martin-Sedra biquad with C10 = C20 = C22 = 1 (Nakayama, Ma and
# Yamamoto, A Method to Minimize Total Capacitance in Cascade Realization of
# SC Filters, Section II, Eq. 11). The scanned Eq. 11c shows theta_2 and r
# without index; from the charge equations C13 C22 - 2 C10 C23 = -2 cos(theta_z)
# C10 C23, so C13 = 2 (1 - cos theta_z)/r_p^2 as Eq. 11c's second copy reads.
proc ::cascade::unscaled_caps {section} {
    set r [dict get $section radius]
    set angle [dict get $section angle]
    if {[dict get $section kind] eq "first"} {
        return [dict create c30 1.0 c31 [expr {(1.0 - $r)/$r}] c32 1.0 c33 1.0]
    }
    set zero [dict get $section zero_angle]
    set r2 [expr {$r*$r}]
    dict create c10 1.0 c20 1.0 c22 1.0 \
            c21 [expr {(1.0 - $r2)/$r2}] \
            c23 [expr {1.0/$r2}] \
            c13 [expr {2.0*(1.0 - cos($zero))/$r2}] \
            c11 [expr {(1.0 - 2.0*$r*cos($angle) + $r2)/$r2}]
}

# Transfer polynomials in z^-1 from the charge equations
#   C10 (1 - z^-1) V1 = z^-1 (C11 Vout + C13 Vin)
#   C20 (1 - z^-1) Vout + C21 Vout = -C23 (1 - z^-1) Vin - C22 V1
#   C30 (1 - z^-1) Vout + C31 Vout = -C32 Vin - C33 z^-1 Vin
# Eliminating V1 leaves the common denominator below. V1 shares it once the
# factor (1 - z^-1) cancels, which it does for any capacitor values.
proc ::cascade::transfer {kind caps} {
    dict with caps {}
    if {$kind eq "first"} {
        return [dict create den [list [expr {$c30 + $c31}] [expr {-$c30}] 0.0] \
                out [list [expr {-$c32}] [expr {-$c33}] 0.0]]
    }
    set den [list [expr {$c10*($c20 + $c21)}] \
            [expr {$c11*$c22 - $c10*$c21 - 2.0*$c10*$c20}] \
            [expr {$c10*$c20}]]
    set out [list [expr {-$c10*$c23}] \
            [expr {-($c13*$c22 - 2.0*$c10*$c23)}] \
            [expr {-$c10*$c23}]]
    set a [expr {$c13*($c20 + $c21) - $c11*$c23}]
    set b [expr {$c11*$c23 - $c13*$c20}]
    set v1 [list 0.0 $a $b]
    dict create den $den out $out v1 $v1
}

proc ::cascade::section_transfer {section} {
    transfer [dict get $section kind] [unscaled_caps $section]
}

# |num/den| at z = exp(j theta), both quadratics in z^-1
proc ::cascade::magnitude {num den theta} {
    lassign $num n0 n1 n2
    lassign $den d0 d1 d2
    set c [expr {cos($theta)}]
    set s [expr {sin($theta)}]
    set c2 [expr {cos(2.0*$theta)}]
    set s2 [expr {sin(2.0*$theta)}]
    expr {sqrt((($n0 + $n1*$c + $n2*$c2)**2 + ($n1*$s + $n2*$s2)**2)/
               (($d0 + $d1*$c + $d2*$c2)**2 + ($d1*$s + $d2*$s2)**2))}
}

# Complex value num/den at z = exp(j theta)
proc ::cascade::value {num den theta} {
    lassign $num n0 n1 n2
    lassign $den d0 d1 d2
    set c [expr {cos($theta)}]
    set s [expr {sin($theta)}]
    set c2 [expr {cos(2.0*$theta)}]
    set s2 [expr {sin(2.0*$theta)}]
    complex::div [list [expr {$n0 + $n1*$c + $n2*$c2}] [expr {-$n1*$s - $n2*$s2}]] \
            [list [expr {$d0 + $d1*$c + $d2*$c2}] [expr {-$d1*$s - $d2*$s2}]]
}

# Grid and peaks

proc ::cascade::grid {} {
    variable pi
    variable grid_points
    set thetas {}
    for {set i 0} {$i <= $grid_points} {incr i} {
        lappend thetas [expr {$pi*$i/$grid_points}]
    }
    return $thetas
}

proc ::cascade::grid_magnitudes {num den thetas} {
    lmap theta $thetas {magnitude $num $den $theta}
}

# Product of |num/den| over a list of {num den} pairs
proc ::cascade::chain_magnitude {factors theta} {
    set value 1.0
    foreach factor $factors {
        set value [expr {$value*[magnitude {*}$factor $theta]}]
    }
    return $value
}

# Peak of the chain over [0, pi] given its grid samples. Every grid maximum
# within 2% of the largest is refined by golden section between its
# neighbours, so a narrow high-Q peak that falls between samples still wins.
proc ::cascade::peak {samples factors} {
    variable pi
    variable grid_points
    set order [lsort -real -decreasing -indices $samples]
    set top [lindex $samples [lindex $order 0]]
    set threshold [expr {0.98*$top}]
    set step [expr {$pi/$grid_points}]

    set candidates {}
    set last [expr {[llength $samples] - 1}]
    foreach index $order {
        set here [lindex $samples $index]
        if {$here < $threshold} {
            break
        }
        set left [lindex $samples [expr {$index > 0 ? $index - 1 : 1}]]
        set right [lindex $samples [expr {$index < $last ? $index + 1 : $last - 1}]]
        if {$here >= $left && $here >= $right} {
            lappend candidates $index
        }
    }

    set best_value -1.0
    set best_theta 0.0
    foreach index $candidates {
        lassign [golden $factors [expr {($index - 1)*$step}] [expr {($index + 1)*$step}]] \
                theta value
        # prefer the grid point within rounding, which puts DC peaks at 0 Hz
        set sample [chain_magnitude $factors [expr {$index*$step}]]
        if {$sample >= $value*(1.0 - 1e-12)} {
            set theta [expr {$index*$step}]
            set value $sample
        }
        if {$value > $best_value} {
            set best_value $value
            set best_theta $theta
        }
    }
    list [expr {abs($best_theta) > $pi ? 2.0*$pi - abs($best_theta) : abs($best_theta)}] $best_value
}

proc ::cascade::golden {factors low high} {
    set ratio [expr {(sqrt(5.0) - 1.0)/2.0}]
    set x1 [expr {$high - $ratio*($high - $low)}]
    set x2 [expr {$low + $ratio*($high - $low)}]
    set f1 [chain_magnitude $factors $x1]
    set f2 [chain_magnitude $factors $x2]
    for {set i 0} {$i < 24} {incr i} {
        if {$f1 > $f2} {
            set high $x2
            set x2 $x1
            set f2 $f1
            set x1 [expr {$high - $ratio*($high - $low)}]
            set f1 [chain_magnitude $factors $x1]
        } else {
            set low $x1
            set x1 $x2
            set f1 $f2
            set x2 [expr {$low + $ratio*($high - $low)}]
            set f2 [chain_magnitude $factors $x2]
        }
    }
    expr {$f1 > $f2 ? [list $x1 $f1] : [list $x2 $f2]}
}

# Sections and assignments

proc ::cascade::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -not -exact $items $item]
        foreach tail [permutations $rest] {
            lappend result [linsert $tail 0 $item]
        }
    }
    return $result
}

proc ::cascade::make_section {pole zero} {
    set section [dict create name [dict get $pole name] \
            radius [dict get $pole radius] angle [dict get $pole angle]]
    if {[dict get $pole angle] == 0.0} {
        dict set section kind first
        dict set section zero nyquist
        dict set section zero_angle [expr {acos(-1.0)}]
    } else {
        dict set section kind biquad
        dict set section zero [dict get $zero name]
        dict set section zero_angle [dict get $zero angle]
    }
    return $section
}

proc ::cascade::section_key {section} {
    return "[dict get $section name]/[dict get $section zero]"
}

# Every pairing of zero pairs with pole pairs times every order of sections
proc ::cascade::assignments {poles zeros} {
    variable pi
    check_table $poles $zeros
    set pairs {}
    set reals {}
    foreach pole $poles {
        if {[dict get $pole angle] == 0.0} {
            lappend reals $pole
        } else {
            lappend pairs $pole
        }
    }
    set finite [lmap zero $zeros {
        if {abs([dict get $zero angle] - $pi) < 1e-12} continue
        set zero
    }]

    set result {}
    set count [llength $poles]
    set positions {}
    for {set i 0} {$i < $count} {incr i} {
        lappend positions $i
    }
    foreach zero_order [permutations $finite] {
        set sections [lmap pole $reals {make_section $pole {}}]
        foreach pole $pairs zero $zero_order {
            lappend sections [make_section $pole $zero]
        }
        foreach order [permutations $positions] {
            lappend result [lmap position $order {lindex $sections $position}]
        }
    }
    return $result
}

# Memo of section responses, prefix products and node peaks, each computed
# once per key
proc ::cascade::reset {} {
    variable memo
    variable thetas
    array unset memo
    array set memo {}
    set thetas [grid]
}

proc ::cascade::section_data {section} {
    variable memo
    variable thetas
    set key "section [section_key $section]"
    if {![info exists memo($key)]} {
        set polys [section_transfer $section]
        set den [dict get $polys den]
        set data [dict create polys $polys]
        foreach node [dict get $::cascade::nodes [dict get $section kind]] {
            dict set data grid $node \
                    [grid_magnitudes [dict get $polys $node] $den $thetas]
        }
        set memo($key) $data
    }
    return $memo($key)
}

# Product of the output responses of a set of sections, which does not
# depend on their order
proc ::cascade::prefix_data {sections} {
    variable memo
    variable thetas
    set keys [lsort [lmap section $sections {section_key $section}]]
    set key "prefix $keys"
    if {![info exists memo($key)]} {
        if {[llength $sections] == 0} {
            set samples [lrepeat [llength $thetas] 1.0]
            set factors {}
        } else {
            set last [lindex $sections end]
            lassign [prefix_data [lrange $sections 0 end-1]] samples factors
            set data [section_data $last]
            set polys [dict get $data polys]
            set samples [lmap a $samples b [dict get $data grid out] {expr {$a*$b}}]
            lappend factors [list [dict get $polys out] [dict get $polys den]]
        }
        set memo($key) [list $samples $factors]
    }
    return $memo($key)
}

proc ::cascade::node_peak {before section node} {
    variable memo
    set keys [lsort [lmap item $before {section_key $item}]]
    set key "peak $keys | [section_key $section] $node"
    if {![info exists memo($key)]} {
        lassign [prefix_data $before] samples factors
        set data [section_data $section]
        set polys [dict get $data polys]
        set samples [lmap a $samples b [dict get $data grid $node] {expr {$a*$b}}]
        lappend factors [list [dict get $polys $node] [dict get $polys den]]
        set memo($key) [peak $samples $factors]
    }
    return $memo($key)
}

# Scaled capacitors of one assignment, in the unscaled units, with the peak
# of every OTA output (theta and unscaled gain) along the signal path
proc ::cascade::scale_assignment {sections} {
    variable source
    set stages {}
    set input_peak 1.0
    set before {}
    foreach section $sections {
        set kind [dict get $section kind]
        set peaks [dict create in [list 0.0 $input_peak]]
        foreach node [dict get $::cascade::nodes $kind] {
            dict set peaks $node [node_peak $before $section $node]
        }
        set caps {}
        dict for {name value} [unscaled_caps $section] {
            set gain [lindex [dict get $peaks [dict get $source $name]] 1]
            dict set caps $name [expr {$value*$gain}]
        }
        dict unset peaks in
        lappend stages [dict create section $section caps $caps peaks $peaks]
        set input_peak [lindex [dict get $peaks out] 1]
        lappend before $section
    }
    return $stages
}

# Each capacitor group normalised to its smallest member
proc ::cascade::normalise {stages} {
    variable groups
    set total 0.0
    set result {}
    foreach stage $stages {
        set kind [dict get $stage section kind]
        set units {}
        set sums {}
        foreach group [dict get $groups $kind] {
            set smallest [tcl::mathfunc::min {*}[lmap name $group {dict get $stage caps $name}]]
            set sum 0.0
            foreach name $group {
                set value [expr {[dict get $stage caps $name]/$smallest}]
                dict set units $name $value
                set sum [expr {$sum + $value}]
            }
            lappend sums $sum
            set total [expr {$total + $sum}]
        }
        dict set stage units $units
        dict set stage group_units $sums
        lappend result $stage
    }
    list $result $total
}

proc ::cascade::describe {sections} {
    dict create order [lmap section $sections {dict get $section name}] \
            pairing [lmap section $sections {list [dict get $section name] [dict get $section zero]}]
}

# Total unit capacitance of every assignment
proc ::cascade::search {poles zeros} {
    reset
    set results {}
    foreach sections [assignments $poles $zeros] {
        lassign [normalise [scale_assignment $sections]] stages total
        lappend results [dict merge [describe $sections] \
                [dict create sections $sections total $total]]
    }
    return $results
}

# Selection among search results

proc ::cascade::highest_q {poles} {
    set best {}
    set best_q -1.0
    foreach pole $poles {
        if {[dict get $pole angle] == 0.0} continue
        set q [pole_q [dict get $pole radius] [dict get $pole angle]]
        if {$q > $best_q} {
            set best_q $q
            set best [dict get $pole name]
        }
    }
    return $best
}

# Q of the analog pole that the bilinear transform maps onto r exp(j angle),
# which does not depend on the clock
proc ::cascade::pole_q {radius angle} {
    set z [complex::polar $radius $angle]
    set s [complex::div [complex::sub $z {1.0 0.0}] [complex::add $z {1.0 0.0}]]
    expr {[complex::abs $s]/(-2.0*[lindex $s 0])}
}

proc ::cascade::nearest_zero {poles zeros pole_name} {
    variable pi
    foreach pole $poles {
        if {[dict get $pole name] eq $pole_name} {
            set angle [dict get $pole angle]
        }
    }
    set best {}
    set distance Inf
    foreach zero $zeros {
        if {abs([dict get $zero angle] - $pi) < 1e-12} continue
        set gap [expr {abs([dict get $zero angle] - $angle)}]
        if {$gap < $distance} {
            set distance $gap
            set best [dict get $zero name]
        }
    }
    return $best
}

proc ::cascade::cheapest {results} {
    set best {}
    foreach result $results {
        if {$best eq {} || [dict get $result total] < [dict get $best total]} {
            set best $result
        }
    }
    if {$best eq {}} {
        error "no assignment meets the rule"
    }
    return $best
}

proc ::cascade::zero_of {result stage} {
    foreach pair [dict get $result pairing] {
        lassign $pair name zero
        if {$name eq $stage} {
            return $zero
        }
    }
    error "stage \"$stage\" is not in the assignment"
}

# Cheapest assignment with the highest-Q pair last, its nearest zeros either with it
# ("with") or in a preceding section ("preceding")
proc ::cascade::high_q_last {poles zeros results nearest_zeros} {
    set high [highest_q $poles]
    set near [nearest_zero $poles $zeros $high]
    set with [expr {$nearest_zeros eq "with"}]
    cheapest [lmap result $results {
        if {[lindex [dict get $result order] end] ne $high} continue
        if {([zero_of $result $high] eq $near) != $with} continue
        set result
    }]
}

# Highest-Q pair last with the zero pair nearest it
proc ::cascade::built_rule {poles zeros results} {
    high_q_last $poles $zeros $results with
}

# Highest-Q pair last with the zeros nearest it in a preceding section
# (Nakayama, Ma and Yamamoto, Section IV, condition 1)
proc ::cascade::preceding_zero_rule {poles zeros results} {
    high_q_last $poles $zeros $results preceding
}

# Responses of a cascade with given capacitor values

# Magnitude of the filter output at hz
proc ::cascade::chain_gain {stages hz clock_hz} {
    variable pi
    set theta [expr {2.0*$pi*$hz/$clock_hz}]
    set factors [lmap stage $stages {
        set polys [transfer [dict get $stage section kind] [dict get $stage caps]]
        list [dict get $polys out] [dict get $polys den]
    }]
    chain_magnitude $factors $theta
}

# Peak gain and its frequency at every OTA output along the signal path
proc ::cascade::ota_peaks {stages clock_hz} {
    variable pi
    variable nodes
    set thetas [grid]
    set prefix [lrepeat [llength $thetas] 1.0]
    set factors {}
    set result {}
    set index 0
    foreach stage $stages {
        set kind [dict get $stage section kind]
        set polys [transfer $kind [dict get $stage caps]]
        set den [dict get $polys den]
        foreach node [dict get $nodes $kind] {
            set own [grid_magnitudes [dict get $polys $node] $den $thetas]
            set samples [lmap a $prefix b $own {expr {$a*$b}}]
            lassign [peak $samples [linsert $factors end [list [dict get $polys $node] $den]]] \
                    theta value
            incr index
            dict set result ota$index [dict create stage [dict get $stage section name] \
                    node $node peak_db [expr {20.0*log10($value)}] \
                    peak_hz [expr {$theta*$clock_hz/(2.0*$pi)}]]
            if {$node eq "out"} {
                set prefix $samples
                lappend factors [list [dict get $polys out] $den]
            }
        }
    }
    return $result
}

proc ::cascade::figures {stages clock_hz} {
    set figures {}
    foreach {key hz} {gain_dc_db 0.0 gain_5k_db 5e3 gain_20k_db 20e3 gain_25k_db 25e3} {
        dict set figures $key [expr {20.0*log10([chain_gain $stages $hz $clock_hz])}]
    }
    dict set figures attenuation_60k_db [expr {[dict get $figures gain_dc_db] -
            20.0*log10([chain_gain $stages 60e3 $clock_hz])}]
    dict set figures ota [ota_peaks $stages $clock_hz]
    return $figures
}
