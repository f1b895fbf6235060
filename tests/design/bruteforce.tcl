# Brute-force total capacitance of every pairing and ordering

# This shares no code with design/cascade.tcl, so that a slip in either shows
# up as a difference. Capacitors and scaling follow Nakayama, Ma and Yamamoto,
# A Method to Minimize Total Capacitance in Cascade Realization of SC Filters,
# Section II (Eqs. 2a, 3, 11 and 13 to 15).

namespace eval ::brute {
    variable pi [expr {acos(-1.0)}]
    variable points 1500
}

# Table lines "pole|zero NAME RADIUS DEGREES"
proc ::brute::read_table {path} {
    variable pi
    if {![file exists $path]} {
        error "brute force: table \"$path\" does not exist"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set poles {}
    set zeros {}
    set number 0
    foreach line $lines {
        incr number
        regsub {#.*$} $line {} line
        if {[string trim $line] eq {}} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "brute force: $path line $number has [llength $fields] fields, expected 4"
        }
        lassign $fields kind name radius degrees
        foreach {label value} [list radius $radius angle $degrees] {
            if {![string is double -strict $value]} {
                error "brute force: $path line $number: $label \"$value\" is not a number"
            }
        }
        set entry [list $name $radius [expr {$degrees*$pi/180.0}]]
        switch -- $kind {
            pole {lappend poles $entry}
            zero {lappend zeros $entry}
            default {error "brute force: $path line $number: \"$kind\" is neither pole nor zero"}
        }
    }
    if {[llength $poles] == 0 || [llength $poles] != [llength $zeros]} {
        error "brute force: $path holds [llength $poles] poles and [llength $zeros] zeros"
    }
    list $poles $zeros
}

# Heap's algorithm
proc ::brute::orderings {items} {
    set result [list $items]
    set count [llength $items]
    set c [lrepeat $count 0]
    set i 1
    while {$i < $count} {
        if {[lindex $c $i] < $i} {
            set j [expr {$i % 2 == 0 ? 0 : [lindex $c $i]}]
            set a [lindex $items $j]
            lset items $j [lindex $items $i]
            lset items $i $a
            lappend result $items
            lset c $i [expr {[lindex $c $i] + 1}]
            set i 1
        } else {
            lset c $i 0
            incr i
        }
    }
    return $result
}

# Section records: name, kind, pole, zero angle, unscaled capacitors and dB
# functions of theta for the nodes

proc ::brute::biquad {name r thetap zname thetaz} {
    # Eq. 11 with C10 = C20 = C22 = 1
    set c21 [expr {(1.0 - $r*$r)/($r*$r)}]
    set c23 [expr {1.0/($r*$r)}]
    set c13 [expr {2.0*(1.0 - cos($thetaz))/($r*$r)}]
    set c11 [expr {(1.0 - 2.0*$r*cos($thetap) + $r*$r)/($r*$r)}]
    dict create name $name zero $zname kind biquad r $r thetap $thetap thetaz $thetaz \
            caps [dict create c10 1.0 c11 $c11 c13 $c13 c20 1.0 c21 $c21 c22 1.0 c23 $c23]
}

proc ::brute::first {name p} {
    # DC gain -1, unlike the design script's C32 = 1, since the totals must
    # not depend on it
    set c32 [expr {(1.0 - $p)/(2.0*$p)}]
    dict create name $name zero - kind first p $p \
            caps [dict create c30 1.0 c31 [expr {(1.0 - $p)/$p}] c32 $c32 c33 $c32]
}

# Gain in dB of a node of a section at theta
proc ::brute::db {section node theta} {
    set c [expr {cos($theta)}]
    set s [expr {sin($theta)}]
    set c2 [expr {cos(2.0*$theta)}]
    set s2 [expr {sin(2.0*$theta)}]
    if {[dict get $section kind] eq "first"} {
        set p [dict get $section p]
        set c32 [dict get $section caps c32]
        # -c32 p (1 + z^-1)/(1 - p z^-1)
        return [expr {20.0*log10($c32*$p*hypot(1.0 + $c, $s)/hypot(1.0 - $p*$c, $p*$s))}]
    }
    set r [dict get $section r]
    set thetap [dict get $section thetap]
    # Eq. 3 denominator with h0 = 1
    set d1 [expr {-2.0*$r*cos($thetap)}]
    set d2 [expr {$r*$r}]
    set den [expr {hypot(1.0 + $d1*$c + $d2*$c2, $d1*$s + $d2*$s2)}]
    if {$node eq "out"} {
        set num [expr {2.0*abs($c - cos([dict get $section thetaz]))}]
        return [expr {20.0*log10($num/$den)}]
    }
    # Eq. 2a with C12 = C14 = 0, whose denominator is Eq. 3's times 1/r^2
    dict with section caps {}
    set a [expr {$c23*$c11 - $c13*($c20 + $c21)}]
    set b [expr {$c20*$c13 - $c23*$c11}]
    set num [expr {hypot($a + $b*$c, $b*$s)}]
    expr {20.0*log10($num*$r*$r/$den)}
}

proc ::brute::db_grid {section node} {
    variable pi
    variable points
    set result {}
    for {set i 0} {$i <= $points} {incr i} {
        lappend result [db $section $node [expr {$pi*$i/$points}]]
    }
    return $result
}

# Exact dB of the outputs of the sections before plus the node
proc ::brute::chain_db {before section node theta} {
    set sum [db $section $node $theta]
    foreach item $before {
        set sum [expr {$sum + [db $item out $theta]}]
    }
    return $sum
}

# Largest value over [0, pi], with every grid maximum within 0.2 dB of the
# best refined by successive parabolas through a shrinking bracket
proc ::brute::peak_db {samples before section node} {
    variable pi
    variable points
    set step [expr {$pi/$points}]
    set sorted [lsort -real -decreasing -indices $samples]
    set top [lindex $samples [lindex $sorted 0]]
    set best -Inf
    foreach index $sorted {
        set f1 [lindex $samples $index]
        if {$f1 < $top - 0.2} break
        set f0 [lindex $samples [expr {$index == 0 ? 1 : $index - 1}]]
        set f2 [lindex $samples [expr {$index == $points ? $points - 1 : $index + 1}]]
        if {$f1 < $f0 || $f1 < $f2} continue
        set value [parabolic $before $section $node \
                [expr {($index - 1)*$step}] [expr {$index*$step}] [expr {($index + 1)*$step}] \
                $f0 $f1 $f2]
        if {$value > $best} {
            set best $value
        }
    }
    return $best
}

proc ::brute::parabolic {before section node x0 x1 x2 f0 f1 f2} {
    for {set i 0} {$i < 30} {incr i} {
        set p [expr {($x1 - $x0)*($f1 - $f2)}]
        set q [expr {($x1 - $x2)*($f1 - $f0)}]
        set denominator [expr {2.0*($p - $q)}]
        if {$denominator == 0.0} break
        set x [expr {$x1 - (($x1 - $x0)*$p - ($x1 - $x2)*$q)/$denominator}]
        if {$x <= $x0 || $x >= $x2 || abs($x - $x1) < 1e-12} break
        set f [chain_db $before $section $node $x]
        if {$x < $x1} {
            if {$f >= $f1} {
                set x2 $x1; set f2 $f1; set x1 $x; set f1 $f
            } else {
                set x0 $x; set f0 $f
            }
        } else {
            if {$f >= $f1} {
                set x0 $x1; set f0 $f1; set x1 $x; set f1 $f
            } else {
                set x2 $x; set f2 $f
            }
        }
    }
    return $f1
}

# Eqs. 13 to 15: C'10 = 1/k1, C'11 = C11/k2, C'13 = C13/k2', C'20 = 1/k2,
# C'21 = C21/k2, C'22 = 1/k1, C'23 = C23/k2', with k the factor that brings
# a node's peak to one and k2' that of the stage input. The scan repeats
# Eq. 14a and 14b; C'22 = C22/k1 is the reading that agrees with Eq. 15b.
proc ::brute::stage_units {section kin k1 k2} {
    dict with section caps {}
    if {[dict get $section kind] eq "first"} {
        set group [list [expr {$c30/$k2}] [expr {$c31/$k2}] [expr {$c32/$kin}] [expr {$c33/$kin}]]
        set smallest [tcl::mathfunc::min {*}$group]
        return [expr {[ladd $group]/$smallest}]
    }
    set one [list [expr {1.0/$k1}] [expr {$c11/$k2}] [expr {$c13/$kin}]]
    set two [list [expr {1.0/$k2}] [expr {$c21/$k2}] [expr {1.0/$k1}] [expr {$c23/$kin}]]
    expr {[ladd $one]/[tcl::mathfunc::min {*}$one] + [ladd $two]/[tcl::mathfunc::min {*}$two]}
}

proc ::brute::ladd {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# Depth-first walk over the orders of one set of paired sections
proc ::brute::walk {sections grids before prefix kin used sum totals} {
    upvar 1 $totals result
    set count [llength $sections]
    if {[llength $used] == $count} {
        set key [join [lmap index $used {
            list [dict get [lindex $sections $index] name] [dict get [lindex $sections $index] zero]
        }] " "]
        set result($key) $sum
        return
    }
    for {set index 0} {$index < $count} {incr index} {
        if {$index in $used} continue
        set section [lindex $sections $index]
        set out [lmap a $prefix b [dict get [lindex $grids $index] out] {expr {$a + $b}}]
        set k2 [expr {10.0**(-[peak_db $out $before $section out]/20.0)}]
        set k1 1.0
        if {[dict get $section kind] eq "biquad"} {
            set v1 [lmap a $prefix b [dict get [lindex $grids $index] v1] {expr {$a + $b}}]
            set k1 [expr {10.0**(-[peak_db $v1 $before $section v1]/20.0)}]
        }
        set units [stage_units $section $kin $k1 $k2]
        walk $sections $grids [linsert $before end $section] $out $k2 \
                [linsert $used end $index] [expr {$sum + $units}] result
    }
}

# Totals keyed by the ordered list of {pole zero} pairs, "-" for the zero at
# z = -1 of a first-order section
proc ::brute::totals {poles zeros} {
    variable pi
    set real {}
    set pairs {}
    foreach pole $poles {
        lassign $pole name r angle
        if {$angle == 0.0} {
            lappend real [first $name $r]
        } else {
            lappend pairs $pole
        }
    }
    set finite {}
    foreach zero $zeros {
        if {abs([lindex $zero 2] - $pi) > 1e-9} {
            lappend finite $zero
        }
    }
    if {[llength $finite] != [llength $pairs]} {
        error "brute force: [llength $pairs] pole pairs against [llength $finite] zero pairs"
    }
    array set result {}
    set grid_cache [dict create]
    foreach zero_order [orderings $finite] {
        set sections $real
        foreach pole $pairs zero $zero_order {
            lassign $pole pname r thetap
            lassign $zero zname - thetaz
            lappend sections [biquad $pname $r $thetap $zname $thetaz]
        }
        set grids {}
        foreach section $sections {
            set key "[dict get $section name] [dict get $section zero]"
            if {![dict exists $grid_cache $key]} {
                set entry [dict create out [db_grid $section out]]
                if {[dict get $section kind] eq "biquad"} {
                    dict set entry v1 [db_grid $section v1]
                }
                dict set grid_cache $key $entry
            }
            lappend grids [dict get $grid_cache $key]
        }
        walk $sections $grids {} [lrepeat [expr {$::brute::points + 1}] 0.0] 1.0 {} 0.0 result
    }
    array get result
}
