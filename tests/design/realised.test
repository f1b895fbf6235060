# Realised capacitor list, its netlist and the generated files

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::tcltest::*
check::use_design

set design [check::load_design]
set realised [check::stage_caps $design realised_ff]
set clock [dict get $design clock_hz]

# cap_cmim in fF from its sides in um, 1.5 fF/um2 and 40 aF/um
proc cmim_ff {w l} {
    expr {1.5*$w*$l + 0.04*2.0*($w + $l)}
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Instances of each subcircuit in circuits/capacitors.spice, by name
proc spice_subcircuits {path} {
    set result {}
    set name {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\.subckt (\S+) top bottom$} $line -> name]} {
            dict set result $name {}
        } elseif {[regexp {^\.ends} $line]} {
            set name {}
        } elseif {$name ne {} && [regexp {^x(u\d+|r) top bottom cap_cmim w=([0-9.]+)u l=([0-9.]+)u$} \
                $line -> instance w l]} {
            dict lappend result $name [list $instance $w $l]
        } elseif {$name ne {}} {
            error "unexpected line in $name: \"$line\""
        }
    }
    return $result
}

test realised-1.1 {realised list stays within 0.05 dB of the prototype from DC to 25 kHz} -body {
    set worst 0.0
    for {set hz 0.0} {$hz <= 25000.0} {set hz [expr {$hz + 25.0}]} {
        set z [check::on_circle $hz $clock]
        set ours [check::cabs [lindex [check::cascade_nodes $realised $z] end]]
        set theirs [check::cabs [check::prototype_value $design $z]]
        set worst [expr {max($worst, abs(20.0*log10($ours/$theirs)))}]
    }
    list [expr {$worst < 0.05}] [expr {abs($worst - abs([dict get $design figures realised passband_deviation_db])) < 1e-3}]
} -result {1 1}

test realised-1.2 {recorded gains and 60 kHz attenuation follow from the realised list} -body {
    set figures [dict get $design figures realised]
    set result {}
    foreach {key hz} {gain_dc_db 0.0 gain_5k_db 5e3 gain_20k_db 20e3 gain_25k_db 25e3} {
        set gain [expr {20.0*log10([check::cabs [lindex [check::cascade_nodes $realised \
                [check::on_circle $hz $clock]] end]])}]
        lappend result [expr {abs($gain - [dict get $figures $key]) < 1e-6}]
    }
    set stop [expr {20.0*log10([check::cabs [lindex [check::cascade_nodes $realised \
            [check::on_circle 60e3 $clock]] end]])}]
    lappend result [expr {abs([dict get $figures gain_dc_db] - $stop - [dict get $figures attenuation_60k_db]) < 1e-6}]
    lappend result [expr {[dict get $figures attenuation_60k_db] >= 55.0}]
} -result {1 1 1 1 1 1}

test realised-2.1 {each realised value is n units plus its remainder square} -body {
    set misses {}
    foreach stage [dict get $design order] {
        set side [dict get $design stage $stage unit_side_um]
        set unit [cmim_ff $side $side]
        dict for {cap record} [dict get $design stage $stage cap] {
            set rest [dict get $record remainder_side_um]
            set value [expr {[dict get $record n]*$unit + ($rest > 0 ? [cmim_ff $rest $rest] : 0.0)}]
            if {abs($value - [dict get $record realised_ff]) > 1e-6} {
                lappend misses "$stage $cap"
            }
        }
    }
    set misses
} -result {}

test realised-2.2 {remainders are on the 5 nm grid and meet MIM.a and MIM.f} -body {
    set misses {}
    foreach stage [dict get $design order] {
        dict for {cap record} [dict get $design stage $stage cap] {
            set rest [dict get $record remainder_side_um]
            if {$rest == 0} continue
            set steps [expr {$rest/0.005}]
            if {abs($steps - round($steps)) > 1e-6 || $rest < 1.14 || $rest*$rest < 1.30} {
                lappend misses "$stage $cap $rest"
            }
        }
    }
    set misses
} -result {}

test realised-2.3 {a remainder exists exactly when the ideal value is not whole} -body {
    set misses {}
    foreach stage [dict get $design order] {
        dict for {cap record} [dict get $design stage $stage cap] {
            set units [dict get $record units]
            set whole [expr {abs($units - round($units)) < 1e-9}]
            set has_rest [expr {[dict get $record remainder_side_um] > 0}]
            if {$whole == $has_rest} {
                lappend misses "$stage $cap"
            }
        }
    }
    set misses
} -result {}

test realised-2.4 {each capacitor group has its smallest member at one unit} -body {
    set result {}
    foreach stage [dict get $design order] {
        set caps [dict get $design stage $stage cap]
        set groups [expr {[dict exists $caps c30] ? {{c30 c31 c32 c33}} :
                {{c10 c11 c13} {c20 c21 c22 c23}}}]
        foreach group $groups units [dict get $design stage $stage group_units] {
            set values [lmap cap $group {dict get $caps $cap units}]
            set sum [expr [join $values +]]
            lappend result [expr {abs([tcl::mathfunc::min {*}$values] - 1.0) < 1e-9 && abs($sum - $units) < 1e-6}]
        }
    }
    lsort -unique $result
} -result 1

test realised-3.1 {the netlist has one subcircuit per capacitor with n units and its remainder} -body {
    set subcircuits [spice_subcircuits [check::path circuits capacitors.spice]]
    set misses {}
    set expected 0
    foreach stage [dict get $design order] {
        set side [dict get $design stage $stage unit_side_um]
        dict for {cap record} [dict get $design stage $stage cap] {
            incr expected
            set name cap_${stage}_$cap
            if {![dict exists $subcircuits $name]} {
                lappend misses "$name missing"
                continue
            }
            set units 0
            set rest 0.0
            foreach instance [dict get $subcircuits $name] {
                lassign $instance label w l
                if {$label eq "r"} {
                    set rest $w
                } elseif {$w == $side && $l == $side} {
                    incr units
                } else {
                    lappend misses "$name $label is not a unit"
                }
            }
            if {$units != [dict get $record n] || abs($rest - [dict get $record remainder_side_um]) > 1e-9} {
                lappend misses "$name has $units units and remainder $rest"
            }
        }
    }
    list [expr {[dict size $subcircuits] == $expected}] $misses
} -result {1 {}}

test realised-3.2 {the netlist says it is generated and has no m= anywhere} -body {
    set text [read_text [check::path circuits capacitors.spice]]
    list [string match "* Generated by design/synth.tcl*" [lindex [split $text \n] 0]] \
            [regexp -nocase {\mm\s*=} $text]
} -result {1 0}

test realised-3.3 {the committed outputs match a fresh run of the script} -setup {
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
            synth-check-[pid]]
    file mkdir $scratch
} -body {
    exec [info nameofexecutable] [check::path design synth.tcl] -out $scratch
    lmap file {circuits/capacitors.spice design/realised.tcl design/report.txt} {
        expr {[read_text [file join $scratch $file]] eq [read_text [check::path $file]]}
    }
} -cleanup {
    file delete -force $scratch
} -result {1 1 1}

test realised-3.4 {the report lists twelve assignments} -body {
    set rows 0
    foreach line [split [read_text [check::path design report.txt]] \n] {
        if {[regexp {^  (lq|hq|fo) (lq|hq|fo) (lq|hq|fo) } $line]} {
            incr rows
        }
    }
    set rows
} -result 12

test unitcaps-1.1 {an 8.1 um unit is 99.711 fF with both kit terms} -body {
    format %.3f [unitcaps::square_ff 8.1]
} -result 99.711

test unitcaps-1.2 {the smallest legal square is 1.145 um, set by MIM.f} -body {
    unitcaps::min_side
} -result 1.145

test unitcaps-1.3 {a whole number of units has no remainder} -body {
    set built [unitcaps::realise 3.0 8.1]
    list [dict get $built n] [dict get $built remainder_side]
} -result {3 0.0}

test unitcaps-1.4 {a remainder below the smallest square takes one unit fewer} -body {
    set built [unitcaps::realise 3.01 8.1]
    list [dict get $built n] [expr {[dict get $built remainder_side] > 8.1}] \
            [expr {abs([dict get $built realised_ff] - 3.01*[unitcaps::square_ff 8.1]) < 0.1}]
} -result {2 1 1}

test unitcaps-1.5 {a half unit remainder is sized with area and perimeter} -body {
    set built [unitcaps::realise 2.5 8.1]
    set side [dict get $built remainder_side]
    list [dict get $built n] [expr {abs([cmim_ff $side $side] - 0.5*[unitcaps::square_ff 8.1]) < 0.05}]
} -result {2 1}

test unitcaps-2.1 {less than one unit fails} -body {
    unitcaps::realise 0.5 8.1
} -returnCodes error -result {capacitor of 0.5 units is below one unit}

test unitcaps-2.2 {a garbled value fails} -body {
    unitcaps::realise 2.5x 8.1
} -returnCodes error -result {capacitor value "2.5x" is not a number}

test synth-1.1 {an unknown option fails with the usage} -body {
    synth::parse_arguments {-outdir x} /root
} -returnCodes error -result {usage: tclsh design/synth.tcl ?-out DIR? ?-order LIST?}

test synth-1.2 {an order outside the built rule fails} -setup {
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
            synth-order-[pid]]
} -body {
    exec [info nameofexecutable] [check::path design synth.tcl] -out $scratch -order {lq hq fo}
} -cleanup {
    file delete -force $scratch
} -returnCodes error -result {synth: no assignment with the highest-Q pair last and its nearest zeros has order "lq hq fo"}

cleanupTests
