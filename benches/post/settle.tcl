# Settling of each OTA in every phase window of the full-range step, beside the design's steps
set here [file dirname [file normalize [info script]]]
source [file join $here .. measure.tcl]
source [file join $here .. .. design phase_steps.tcl]

set otas {ota1 ota2 ota3 ota4 ota5}
set low 0.28
set high 0.82
set fraction 1e-3

# bench source resistance in front of the prefilter, as in the deck
set source_ohm 1e3

foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VREF} {
    if {![info exists ::env($name)]} {
        error "settle: $name is not set"
    }
}
set vref $::env(SIGNOFF_VREF)
set threshold [expr {$::env(SIGNOFF_VDD) / 2.0}]
set table [measure::read_table [file join $::env(SIGNOFF_DIR) settle.txt]]
puts "biquad_hq netlist: [measure::netlist_origin $::env(SIGNOFF_DIR) biquad_hq]"
set model [phasesteps::load]
set caps [dict get $model caps]

# input and start state
set vin [measure::column $table vin]
set lowest [tcl::mathfunc::min {*}$vin]
set highest [tcl::mathfunc::max {*}$vin]
if {abs($lowest - 0.35) > 1e-3 || abs($highest - 0.75) > 1e-3} {
    error [format "settle: the input spans %.3f to %.3f V, not the full range" $lowest $highest]
}
set rest [dict get [phasesteps::equilibrium $caps [expr {[lindex $vin 0] - $vref}]] 2]
foreach ota $otas {
    set start [lindex [measure::column $table $ota] 0]
    set expected [expr {$vref + [dict get $rest $ota]}]
    if {abs($start - $expected) > 0.5e-3} {
        error [format "settle: %s starts at %.5f V, not at its DC state %.5f V" $ota $start $expected]
    }
}
set source {}
foreach time [measure::column $table time] value $vin {
    lappend source $time $value
}

# windows between the first and the last gap
# The phase 2 that is high at the start holds the DC state and takes no step.
set span [measure::gap_span [measure::column $table time] [measure::column $table p1] \
    [measure::column $table p2] $threshold]
set table [measure::cut $table {*}$span]
set times [measure::column $table time]
set windows [measure::phase_windows $times [measure::column $table p1] [measure::column $table p2] \
    $threshold 1e-9]
set lengths [lsort -real [lmap window $windows {expr {[lindex $window 2] - [lindex $window 1]}}]]
set normal [lindex $lengths [expr {[llength $lengths] / 2}]]
puts [format "%d windows from %.3f to %.3f us, normal length %.1f ns" [llength $windows] \
    [expr {[lindex $span 0] * 1e6}] [expr {[lindex $span 1] * 1e6}] [expr {$normal * 1e9}]]

# windows that hold an input edge, and held windows
set vin [measure::column $table vin]
set previous [lindex $vin 0]
set edge_windows {}
set held_windows {}
set index 0
foreach window $windows {
    lassign $window phase start end
    set now [measure::value_at $times $vin $end]
    if {abs($now - $previous) > 1e-3} {
        lappend edge_windows $index
    }
    if {$end - $start > 1.5 * $normal} {
        lappend held_windows $index
    }
    set previous $now
    incr index
}

# every output inside the range over the whole record
foreach ota $otas {
    measure::within_range $times [measure::column $table $ota] [lindex $times 0] [lindex $times end] \
        $low $high $ota
}

set design [phasesteps::steps $model $windows $source $source_ohm $vref]
set tracking [phasesteps::tracking $caps]
set buffer [measure::column $table buf]
set errors {}
set figures {}
foreach ota $otas mux {mux1 mux2 mux3 mux4 mux5} {
    set values [measure::column $table $ota]
    set gate [measure::column $table $mux]

    # judged windows, held ones cut to a normal length
    # The first-order section follows the buffer inside a phase and c23 passes that on, so a
    # window that holds an input edge shows the prefilter, not the amplifier, at these OTAs.
    set judged {}
    set skipped 0
    set index 0
    foreach window $windows {
        lassign $window phase start end
        set follows [expr {[lindex [dict get $tracking $ota $phase] 0] ne {}}]
        if {[lsearch $edge_windows $index] >= 0 && $follows} {
            incr skipped
        } else {
            lappend judged [list $phase $start [expr {min($end, $start + $normal)}]] $index
        }
        incr index
    }
    set judged_windows [dict keys $judged]

    # band from the largest step
    lassign [measure::largest_step $times $values $judged_windows] largest position
    set band [expr {$fraction * abs($largest)}]
    set window [lindex $judged_windows $position]
    set design_step [dict get [lindex $design [dict get $judged $window]] $ota step]
    set design_largest 0.0
    dict for {other index} $judged {
        set step [dict get [lindex $design $index] $ota step]
        if {abs($step) > abs($design_largest)} {
            set design_largest $step
        }
    }
    puts [format "%s: largest step %+.2f mV in phase %d at %.3f us (design %+.2f mV there, %+.2f mV at most), band %.1f uV" \
        $ota [expr {$largest * 1e3}] [lindex $window 0] [expr {[lindex $window 1] * 1e6}] \
        [expr {$design_step * 1e3}] [expr {$design_largest * 1e3}] [expr {$band * 1e6}]]
    if {$skipped > 0} {
        puts "$ota: $skipped windows with an input edge not judged"
    }

    # still input in every judged window
    # ota1 follows the buffer by the charge ratio of its phase. The held phase at each edge lets
    # the prefilter settle, so that this motion stays well inside the band. The buffer's slope is
    # taken over the second half of each window, clear of the kicks at the phase edges.
    if {[lindex [dict get $tracking $ota 1] 0] eq "buf"} {
        set moved 0.0
        foreach window $judged_windows {
            lassign $window phase start end
            set ratio [lindex [dict get $tracking $ota $phase] 1]
            set early [expr {$start + 0.5 * $normal}]
            set late [expr {$start + 0.9 * $normal}]
            set change [expr {[measure::value_at $times $buffer $late] - [measure::value_at $times $buffer $early]}]
            set motion [expr {abs($ratio * $change) / 0.4}]
            set moved [expr {max($moved, $motion)}]
        }
        puts [format "%s: follows the buffer by at most %.1f uV in a judged window" $ota [expr {$moved * 1e6}]]
        if {$moved > 0.1 * $band} {
            lappend errors [format "%s follows the buffer by %.1f uV in a judged window, more than a tenth of its %.1f uV band" \
                $ota [expr {$moved * 1e6}] [expr {$band * 1e6}]]
        }
    }

    # drift of each phase in its held windows
    # The summing nodes leak, so a held output ramps. The ramp must be straight after a normal
    # window's length and the same in every held window of the phase. The slope of the last one
    # is taken out of every window's settled course.
    set slopes {}
    foreach phase {1 2} {
        set follows [expr {[lindex [dict get $tracking $ota $phase] 0] ne {}}]
        set found {}
        foreach index $held_windows {
            lassign [lindex $windows $index] held_phase start end
            if {$held_phase != $phase || ([lsearch $edge_windows $index] >= 0 && $follows)} {
                continue
            }
            lassign [measure::held_drift $times $values $start $end $normal] slope deviation
            puts [format "%s: phase %d drifts %+.1f uV/us in the held window at %.3f us, %.1f uV off a straight line" \
                $ota $phase $slope [expr {$start * 1e6}] [expr {abs($deviation) * 1e6}]]
            if {abs($deviation) > 0.1 * $band} {
                lappend errors [format "%s still settles after a normal window in the held phase %d at %.3f us: %.1f uV off its drift, more than a tenth of its %.1f uV band" \
                    $ota $phase [expr {$start * 1e6}] [expr {abs($deviation) * 1e6}] [expr {$band * 1e6}]]
            }
            lappend found $slope
        }
        if {[llength $found] == 0} {
            lappend errors "$ota has no held window in phase $phase to show its drift"
            continue
        }
        set slope [lindex $found end]
        foreach other $found {
            if {abs($other - $slope) * $normal > 0.1 * $band} {
                lappend errors [format "%s drifts %+.1f and %+.1f uV/us in two held windows of phase %d, more than a tenth of its band over a window" \
                    $ota $other $slope $phase]
            }
        }
        dict set slopes $phase $slope
    }

    # worst window in each mux position
    set positions {off {} on {}}
    foreach window $judged_windows {
        lassign $window phase start end
        set at_start [expr {[measure::value_at $times $gate $start] > $threshold}]
        set at_end [expr {[measure::value_at $times $gate $end] > $threshold}]
        if {$at_start != $at_end} {
            error [format "settle: the mux gate of %s changes inside the window at %.3f us" $ota [expr {$start * 1e6}]]
        }
        dict lappend positions [expr {$at_start ? "on" : "off"}] $window
    }
    set worst 0.0
    foreach state {off on} {
        set chosen [dict get $positions $state]
        if {[llength $chosen] == 0} {
            lappend errors "$ota has no window with its mux gate $state"
            continue
        }
        lassign [measure::worst_settling $times $values $chosen $band $slopes] time which
        lassign [lindex $chosen $which] phase start end
        set step [expr {[measure::value_at $times $values $end] - [measure::value_at $times $values $start]}]
        puts [format "%s: mux %-3s %3d windows, worst %.1f ns in phase %d at %.3f us (step %+.2f mV)" \
            $ota $state [llength $chosen] [expr {$time * 1e9}] $phase [expr {$start * 1e6}] [expr {$step * 1e3}]]
        set worst [expr {max($worst, $time)}]
    }
    dict set figures ${ota}_ns [expr {$worst * 1e9}]
}

if {[llength $errors] > 0} {
    foreach message $errors {
        puts stderr "settle: $message"
    }
    exit 1
}

# every OTA's figure, or with arguments FIGURE OTA... the worst of those OTAs alone
if {[llength $argv] == 0} {
    dict for {name value} $figures {
        measure::figure $name $value
    }
} else {
    set chosen [lrange $argv 1 end]
    if {[llength $chosen] == 0} {
        error "settle: $argv names a figure but no OTA"
    }
    set worst {}
    foreach ota $chosen {
        if {![dict exists $figures ${ota}_ns]} {
            error "settle: no figure for $ota"
        }
        lappend worst [dict get $figures ${ota}_ns]
    }
    measure::figure [lindex $argv 0] [measure::worst $worst]
}
