# Simulation netlist of a drawn block from Magic's extraction
# usage: tclsh layout/reduce_netlist.tcl EXTRACTED OUTPUT ?SMALLEST_COUPLING_F?
#
# Magic writes every finger of a device as its own transistor, and the dummies too. We merge
# fingers in parallel (same model, length and nets) into one device with ng fingers, as LVS does,
# drop the shorted dummies, and put each coupling capacitor under the smallest size to vss at
# both of its ends. Every wire capacitance stays, so the block loads its nets as drawn, and the
# simulator evaluates about as many devices as in the schematic.

proc fail {message} {
    puts stderr "reduce_netlist: $message"
    exit 2
}

proc si {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnuma]?)$} $text -> number unit]} {
        if {![string is double -strict $number]} {
            fail "'$text' is not a number"
        }
        if {$unit eq ""} {
            return $number
        }
        return [expr {$number * [dict get $scale [string tolower $unit]]}]
    }
    fail "'$text' is not a number"
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail "usage: reduce_netlist.tcl EXTRACTED OUTPUT ?SMALLEST_COUPLING_F?"
}
lassign $argv source target smallest
if {$smallest eq ""} {
    set smallest 1e-16
}
if {![file readable $source]} {
    fail "no netlist $source"
}
set handle [open $source]
set text [read $handle]
close $handle

# continuation lines joined
set lines {}
foreach line [split $text \n] {
    if {[string match +* $line] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

set header {}
set subckt {}
set devices {}
set kept {}
set grounded {}
set ground {}
set counts {fingers 0 merged 0 dummies 0 lumped 0}
set inside 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0} {
        continue
    }
    set head [string tolower [lindex $words 0]]
    if {$head eq ".subckt"} {
        if {$inside} {
            fail "nested .subckt"
        }
        set inside 1
        set subckt $line
        set ports [lrange $words 2 end]
        set ground [expr {"vss" in $ports ? "vss" : 0}]
        continue
    }
    if {$head eq ".ends"} {
        set inside 0
        continue
    }
    if {[string match {[*]*} $head]} {
        if {!$inside} {
            lappend header $line
        }
        continue
    }
    if {!$inside} {
        fail "element outside the subcircuit: $line"
    }

    # transistors, by model, nets and length
    if {[string match x* $head]} {
        set nets {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} {
                lassign [split $word =] key value
                dict set parameters $key $value
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        if {[string match sg13_*mos $model]} {
            if {[llength $nets] != 4} {
                fail "transistor without four nets: $line"
            }
            lassign $nets drain gate source body
            dict incr counts fingers
            if {$drain eq $source && $drain eq $gate} {
                dict incr counts dummies
                continue
            }
            foreach key {w l} {
                if {![dict exists $parameters $key]} {
                    fail "transistor without $key: $line"
                }
            }
            set swap [expr {[string compare $drain $source] > 0}]
            if {$swap} {
                lassign [list $source $drain] drain source
            }
            set others {}
            dict for {name value} $parameters {
                if {$name ni {w l as ad ps pd nf ng}} {
                    lappend others $name=$value
                }
            }
            set key [list $model $drain $gate $source $body [si [dict get $parameters l]] [lsort $others]]
            set fingers [expr {[dict exists $parameters nf] ? [dict get $parameters nf] : 1}]
            set area_drain [si [dict get $parameters [expr {$swap ? "as" : "ad"}]]]
            set area_source [si [dict get $parameters [expr {$swap ? "ad" : "as"}]]]
            set edge_drain [si [dict get $parameters [expr {$swap ? "ps" : "pd"}]]]
            set edge_source [si [dict get $parameters [expr {$swap ? "pd" : "ps"}]]]
            set sum [list [si [dict get $parameters w]] $fingers $area_drain $area_source $edge_drain $edge_source]
            if {[dict exists $devices $key]} {
                set sum [lmap a [dict get $devices $key] b $sum {expr {$a + $b}}]
                dict incr counts merged
            }
            dict set devices $key $sum
            continue
        }
        if {$model eq "cap_cmim" && [llength $nets] == 2 && [lindex $nets 0] eq [lindex $nets 1]} {
            dict incr counts dummies
            continue
        }
        lappend kept $line
        continue
    }

    # wiring capacitors
    if {[string match c* $head]} {
        if {[llength $words] != 4} {
            fail "capacitor line not understood: $line"
        }
        lassign $words name first second value
        set farad [si $value]
        if {$first eq $ground || $second eq $ground || $farad >= $smallest} {
            lappend kept $line
            continue
        }
        dict incr counts lumped
        foreach net [list $first $second] {
            if {[dict exists $grounded $net]} {
                dict set grounded $net [expr {[dict get $grounded $net] + $farad}]
            } else {
                dict set grounded $net $farad
            }
        }
        continue
    }
    lappend kept $line
}
if {$subckt eq ""} {
    fail "no .subckt in $source"
}

set output [open $target w]
puts $output "* Generated by layout/reduce_netlist.tcl from Magic's extraction, do not edit."
puts $output [format "* %d fingers in %d transistors, %d dummies dropped, %d couplings under %.3g F put to %s" \
    [dict get $counts fingers] [dict size $devices] [dict get $counts dummies] \
    [dict get $counts lumped] $smallest $ground]
foreach line $header {
    puts $output $line
}
puts $output $subckt
set index 0
dict for {key sum} $devices {
    lassign $key model drain gate source body length others
    lassign $sum width fingers area_drain area_source edge_drain edge_source
    puts $output [string trimright [format "xm%d %s %s %s %s %s w=%.6gu l=%.6gu ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu %s" \
        $index $drain $gate $source $body $model [expr {$width * 1e6}] [expr {$length * 1e6}] $fingers \
        [expr {$area_drain * 1e12}] [expr {$area_source * 1e12}] [expr {$edge_drain * 1e6}] [expr {$edge_source * 1e6}] \
        [join $others]]]
    incr index
}
foreach line $kept {
    puts $output $line
}
set index 0
dict for {net farad} $grounded {
    puts $output [format "cl%d %s %s %.6g" $index $net $ground $farad]
    incr index
}
puts $output ".ends"
close $output
