# Transfer functions from the capacitors of design/realised.tcl

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::tcltest::*

set design [check::load_design]
set ideal [check::stage_caps $design units]
set realised [check::stage_caps $design realised_ff]
set clock [dict get $design clock_hz]

test charge-1.1 {the cascade equals minus the prototype on and off the unit circle} -body {
    set worst 0.0
    foreach {r angle} {1.0 0.05 1.0 0.3 1.0 2.5 0.6 1.0 1.7 0.2 0.95 0.17} {
        set z [check::polar $r $angle]
        set ours [lindex [check::cascade_nodes $ideal $z] end]
        set theirs [check::prototype_value $design $z]
        set error [check::cabs [check::cadd $ours $theirs]]
        set worst [expr {max($worst, $error/[check::cabs $theirs])}]
    }
    expr {$worst < 1e-8}
} -result 1

test charge-1.2 {each stage has its assigned pole and zero} -body {
    set result {}
    foreach stage [dict get $design order] caps $ideal {
        set pole [dict get $design prototype pole [dict get $design stage $stage pole]]
        set zero [dict get $design prototype zero [dict get $design stage $stage zero]]
        set zp [check::polar [dict get $pole radius] [expr {[dict get $pole angle_deg]*acos(-1.0)/180.0}]]
        set zz [check::polar 1.0 [expr {[dict get $zero angle_deg]*acos(-1.0)/180.0}]]
        set scale [expr {[tcl::mathfunc::max {*}[dict values $caps]]**2}]
        if {[dict exists $caps c30]} {
            # first order: denominator C30 (1 - x) + C31 and numerator C32 + C33 x
            set x [check::cdiv [check::c 1.0] $zp]
            set den [check::cadd [check::cmul [check::c [dict get $caps c30]] \
                    [check::csub [check::c 1.0] $x]] [check::c [dict get $caps c31]]]
            set x [check::cdiv [check::c 1.0] $zz]
            set num [check::cadd [check::c [dict get $caps c32]] \
                    [check::cmul [check::c [dict get $caps c33]] $x]]
            set scale [tcl::mathfunc::max {*}[dict values $caps]]
            lappend result $stage [expr {[check::cabs $den]/$scale < 1e-9}] \
                    [expr {[check::cabs $num]/$scale < 1e-9}]
        } else {
            set det [dict get [check::stage_nodes $caps $zp] det]
            set out [check::cabs [dict get [check::stage_nodes $caps $zz] out]]
            lappend result $stage [expr {[check::cabs $det]/$scale < 1e-9}] [expr {$out < 1e-9}]
        }
    }
    set result
} -result [concat {*}[lmap stage [dict get $design order] {list $stage 1 1}]]

test charge-1.3 {every OTA output of the ideal list peaks at 0 dB within 0.01 dB} -body {
    set peaks [check::node_peaks $ideal]
    list [llength $peaks] [lmap peak $peaks {expr {abs([lindex $peak 0]) < 0.01}}]
} -result {5 {1 1 1 1 1}}

test charge-1.4 {every OTA output of the realised list peaks at 0 dB within 0.01 dB} -body {
    set peaks [check::node_peaks $realised]
    lmap peak $peaks {expr {abs([lindex $peak 0]) < 0.01}}
} -result {1 1 1 1 1}

test charge-1.5 {the recorded OTA peaks of the realised list match the charge equations} -body {
    set peaks [check::node_peaks $realised]
    set index 0
    lmap peak $peaks {
        set recorded [dict get $design figures realised ota[incr index] peak_db]
        expr {abs([lindex $peak 0] - $recorded) < 1e-4}
    }
} -result {1 1 1 1 1}

test charge-1.6 {the OTA outputs follow the stage order, V1 before Vout} -body {
    set result {}
    dict for {ota record} [dict get $design ota] {
        lappend result $ota [dict get $record stage] [dict get $record node]
    }
    set expected {}
    set index 0
    foreach stage [dict get $design order] caps $ideal {
        set nodes [expr {[dict exists $caps c30] ? {out} : {v1 out}}]
        foreach node $nodes {
            lappend expected ota[incr index] $stage $node
        }
    }
    expr {$result eq $expected}
} -result 1

test charge-2.1 {a missing design file fails} -body {
    check::load_design [check::path design no_such_file.tcl]
} -returnCodes error -match glob -result {*no_such_file.tcl is missing, run tclsh design/synth.tcl}

test charge-2.2 {a design file without the generated line fails} -body {
    set channel [file tempfile path]
    puts $channel "dict set design order {lq fo hq}"
    close $channel
    check::load_design $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {* does not begin with the generated line}

test charge-2.3 {a garbled capacitor entry fails} -body {
    set channel [file tempfile path]
    set source [open [check::path design realised.tcl] r]
    set text [read $source]
    close $source
    regsub {(cap c10 realised_ff) [0-9.e+-]+} $text {\1 12x.5} text
    puts -nonewline $channel $text
    close $channel
    check::load_design $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*: * c10 has no number for "realised_ff"}

cleanupTests
