package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. benches measure.tcl]
source [file join [file dirname [info script]] .. .. benches post buffer.tcl]
source [file join [file dirname [info script]] .. .. benches post ota_loop.tcl]

set pi [expr {acos(-1)}]

proc rc_step {tau {from 0.35} {to 0.75}} {
    set times {}
    set values {}
    for {set step 0} {$step <= 1500} {incr step} {
        set time [expr {$step * 1e-9}]
        lappend times $time
        lappend values [expr {$to + ($from - $to) * exp(-$time / $tau)}]
    }
    return [list $times $values]
}

proc two_pole_loop {gain p1 p2} {
    set freqs {}
    set re {}
    set im {}
    for {set step 0} {$step <= 400} {incr step} {
        set f [expr {10.0 ** (1 + $step * 8.0 / 400)}]
        set a [expr {$f / $p1}]
        set b [expr {$f / $p2}]
        # T = gain / ((1 + ja)(1 + jb))
        set dr [expr {1 - $a * $b}]
        set di [expr {$a + $b}]
        set d2 [expr {$dr * $dr + $di * $di}]
        lappend freqs $f
        lappend re [expr {$gain * $dr / $d2}]
        lappend im [expr {-$gain * $di / $d2}]
    }
    return [list $freqs $re $im]
}

proc write_file {name text} {
    return [makeFile $text $name]
}

# settling time
test settle-rc-50ns {RC step of 50 ns settles to 0.1% at 345 ns} -body {
    lassign [rc_step 50e-9] times values
    set settled [measure::settling_time $times $values 0 600e-9 1e-3]
    expr {abs($settled - 345.4e-9) < 5e-9}
} -result 1

test settle-rc-100ns {twice the time constant gives twice the time} -body {
    lassign [rc_step 100e-9] times values
    set settled [measure::settling_time $times $values 0 1500e-9 1e-3]
    expr {abs($settled - 690.8e-9) < 10e-9}
} -result 1

test settle-falling {a falling step reads the same as a rising one} -body {
    lassign [rc_step 50e-9 0.75 0.35] times values
    set settled [measure::settling_time $times $values 0 600e-9 1e-3]
    expr {abs($settled - 345.4e-9) < 5e-9}
} -result 1

test settle-late-start {a window that starts late takes its step from its own start} -body {
    lassign [rc_step 50e-9] times values
    set settled [measure::settling_time $times $values 100e-9 900e-9 1e-3]
    expr {abs($settled - 345.4e-9) < 5e-9}
} -result 1

test settle-empty-window {an empty window fails} -body {
    lassign [rc_step 50e-9] times values
    measure::settling_time $times $values 300e-9 300e-9 1e-3
} -returnCodes error -match glob -result {*window*empty*}

test settle-no-step {a flat record fails} -body {
    measure::settling_time {0 1e-9 2e-9} {0.55 0.55 0.55} 0 2e-9 1e-3
} -returnCodes error -match glob -result {*no step*}

# phase margin
test pm-two-pole {two-pole loop reads its analytic margin} -body {
    # gain 1000, poles at 1 kHz and 1 MHz: unity near 786 kHz, margin 51.8 degrees
    lassign [two_pole_loop 1000.0 1e3 1e6] freqs re im
    set margin [measure::phase_margin $freqs $re $im]
    set a 1000.0
    # solve |T| = 1 by bisection for the reference
    set low 1e3
    set high 1e8
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$a / sqrt((1 + ($middle / 1e3) ** 2) * (1 + ($middle / 1e6) ** 2))}]
        if {$magnitude > 1} {set low $middle} else {set high $middle}
    }
    set reference [expr {180.0 - (atan($low / 1e3) + atan($low / 1e6)) * 180.0 / $pi}]
    expr {abs($margin - $reference) < 0.5}
} -result 1

test pm-far-second-pole {a far second pole gives a margin near 90 degrees} -body {
    lassign [two_pole_loop 100.0 1e3 1e9] freqs re im
    set margin [measure::phase_margin $freqs $re $im]
    expr {$margin > 89 && $margin < 91}
} -result 1

test pm-inverted-sign {a loop gain of the wrong sign fails} -body {
    lassign [two_pole_loop 1000.0 1e3 1e6] freqs re im
    set negated_re {}
    set negated_im {}
    foreach x $re y $im {
        lappend negated_re [expr {-$x}]
        lappend negated_im [expr {-$y}]
    }
    measure::phase_margin $freqs $negated_re $negated_im
} -returnCodes error -match glob -result {*positive feedback*}

test pm-no-crossing {a loop that never reaches unity fails} -body {
    lassign [two_pole_loop 0.5 1e3 1e6] freqs re im
    measure::phase_margin $freqs $re $im
} -returnCodes error -match glob -result {*below 1*}

test pm-no-fall {a loop that stays above unity fails} -body {
    measure::phase_margin {1 10 100} {1e4 1e4 1e4} {0 0 0}
} -returnCodes error -match glob -result {*never falls*}

# single-bin DFT
test tone-amplitude {a 5 kHz tone of 0.1 V reads back within 0.01 dB} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 0.1e-6}]
        lappend times $time
        lappend values [expr {0.55 + 0.1 * cos(2 * $pi * 5e3 * $time + 0.3) + 0.02 * cos(2 * $pi * 15e3 * $time)}]
    }
    lassign [measure::tone $times $values 5e3 0 400e-6] amplitude phase
    list [expr {abs(20 * log10($amplitude / 0.1)) < 0.01}] [expr {abs($phase - 0.3 * 180 / $pi) < 0.2}]
} -result {1 1}

test tone-half-amplitude {half the amplitude reads 6 dB lower} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 2000} {incr step} {
        set time [expr {$step * 0.1e-6}]
        lappend times $time
        lappend values [expr {0.05 * sin(2 * $pi * 5e3 * $time)}]
    }
    lassign [measure::tone $times $values 5e3 0 200e-6] amplitude phase
    list [expr {abs(20 * log10($amplitude / 0.1) + 6.02) < 0.01}] [expr {abs($phase + 90) < 0.2}]
} -result {1 1}

test tone-short-window {a window shorter than one period fails} -body {
    measure::tone {0 1e-6 2e-6} {0 1 0} 5e3 0 2e-6
} -returnCodes error -match glob -result {*no whole period*}

# phase windows
proc two_phase_clock {periods {offset 0.0}} {
    set times {}
    set first {}
    set second {}
    for {set step 0} {$step <= $periods * 100} {incr step} {
        set time [expr {$step * 10e-9 + $offset}]
        set position [expr {fmod($step * 10e-9, 1e-6)}]
        lappend times $time
        lappend first [expr {$position >= 0.1e-6 && $position < 0.5e-6 ? 1.2 : 0.0}]
        lappend second [expr {$position >= 0.6e-6 && $position < 0.99e-6 ? 1.2 : 0.0}]
    }
    return [list $times $first $second]
}

test windows-two-phase {two phases alternate, each window from its rise to its fall less the guard} -body {
    lassign [two_phase_clock 3] times first second
    set windows [measure::phase_windows $times $first $second 0.6 1e-9]
    list [llength $windows] {*}[lmap value [lindex $windows 0] {format %.4g $value}] \
        {*}[lmap value [lindex $windows 1] {format %.4g $value}]
} -result {6 1 9.5e-08 4.94e-07 2 5.95e-07 9.84e-07}

test windows-start-high {a phase that is high when the record starts fails} -body {
    lassign [two_phase_clock 2] times first second
    measure::phase_windows [lrange $times 20 end] [lrange $first 20 end] [lrange $second 20 end] 0.6 1e-9
} -returnCodes error -match glob -result {*phase 1 is high when the record starts*}

test windows-end-high {a phase that is still high when the record ends fails} -body {
    lassign [two_phase_clock 2] times first second
    measure::phase_windows [lrange $times 0 170] [lrange $first 0 170] [lrange $second 0 170] 0.6 1e-9
} -returnCodes error -match glob -result {*phase 2 is still high when the record ends*}

test windows-overlap {two phases high together fail} -body {
    measure::phase_windows {0 1e-9 2e-9 3e-9 4e-9 5e-9} {0 1.2 1.2 1.2 0 0} {0 0 1.2 1.2 1.2 0} 0.6 0
} -returnCodes error -match glob -result {*overlap*}

test windows-repeat {one phase twice in a row fails} -body {
    measure::phase_windows {0 1e-9 2e-9 3e-9 4e-9} {0 1.2 0 1.2 0} {0 0 0 0 0} 0.6 0
} -returnCodes error -match glob -result {*phase 1 follows itself*}

test windows-ragged {a ragged phase record fails} -body {
    measure::phase_windows {0 1e-9} {0} {0 0} 0.6 1e-9
} -returnCodes error -match glob -result {*ragged*}

test gap-span {the span runs from the first to the last moment with both phases low} -body {
    lassign [two_phase_clock 2] times first second
    lmap value [measure::gap_span [lrange $times 20 end] [lrange $first 20 end] [lrange $second 20 end] 0.6] {
        format %.3g $value
    }
} -result {5e-07 2e-06}

test gap-span-none {a record without a gap fails} -body {
    measure::gap_span {0 1e-9} {1.2 1.2} {0 0} 0.6
} -returnCodes error -match glob -result {*no gap*}

test cut-span {a cut keeps every column between its times} -body {
    set table [dict create time {0 1 2 3 4} a {10 11 12 13 14} b {20 21 22 23 24}]
    measure::cut $table 1 3
} -result {time {1 2 3} a {11 12 13} b {21 22 23}}

test cut-empty {a cut with fewer than two samples fails} -body {
    measure::cut [dict create time {0 1 2} a {0 1 2}] 1.2 1.8
} -returnCodes error -match glob -result {*fewer than two samples*}

test value-outside {a value asked outside the record fails} -body {
    measure::value_at {0 1e-9 2e-9} {0.5 0.6 0.7} 3e-9
} -returnCodes error -match glob -result {*outside the record*}

# settling against a band
proc rc_window {tau start end {from 0.35} {to 0.75}} {
    set times {}
    set values {}
    for {set step 0} {$step <= round(($end - $start) / 1e-9)} {incr step} {
        set time [expr {$start + $step * 1e-9}]
        lappend times $time
        lappend values [expr {$to + ($from - $to) * exp(-($time - $start) / $tau)}]
    }
    return [list $times $values]
}

test band-rc-50ns {an RC step of 50 ns settles to 0.1% of its step at 345 ns} -body {
    lassign [rc_window 50e-9 0 600e-9] times values
    set settled [measure::settling_band $times $values 0 600e-9 [expr {1e-3 * 0.4}]]
    expr {abs($settled - 345.4e-9) < 5e-9}
} -result 1

test band-rc-100ns {twice the time constant gives twice the time} -body {
    lassign [rc_window 100e-9 0 1500e-9] times values
    set settled [measure::settling_band $times $values 0 1500e-9 [expr {1e-3 * 0.4}]]
    expr {abs($settled - 690.8e-9) < 10e-9}
} -result 1

test band-falling {a falling step reads the same as a rising one} -body {
    lassign [rc_window 50e-9 0 600e-9 0.75 0.35] times values
    set settled [measure::settling_band $times $values 0 600e-9 [expr {1e-3 * 0.4}]]
    expr {abs($settled - 345.4e-9) < 5e-9}
} -result 1

test band-from-largest {a step judged against 0.1% of twice its size settles at tau ln 500} -body {
    lassign [rc_window 50e-9 200e-9 800e-9] times values
    set settled [measure::settling_band $times $values 200e-9 800e-9 [expr {1e-3 * 0.8}]]
    expr {abs($settled - 310.7e-9) < 5e-9}
} -result 1

test band-empty {an empty window fails} -body {
    lassign [rc_window 50e-9 0 600e-9] times values
    measure::settling_band $times $values 300e-9 300e-9 1e-4
} -returnCodes error -match glob -result {*window*empty*}

test band-zero {a band of zero fails} -body {
    lassign [rc_window 50e-9 0 600e-9] times values
    measure::settling_band $times $values 0 600e-9 0
} -returnCodes error -match glob -result {*band must be positive*}

test band-outside {a window beyond the record fails} -body {
    lassign [rc_window 50e-9 0 600e-9] times values
    measure::settling_band $times $values 0 700e-9 1e-4
} -returnCodes error -match glob -result {*outside the record*}

# largest step and worst window
proc two_windows {first_tau second_tau first_step second_step} {
    lassign [rc_window $first_tau 0 500e-9 0.55 [expr {0.55 + $first_step}]] times values
    lassign [rc_window $second_tau 501e-9 1000e-9 [expr {0.55 + $first_step}] [expr {0.55 + $first_step + $second_step}]] more_times more_values
    list [concat $times $more_times] [concat $values $more_values] {{1 0 499e-9} {2 501e-9 999e-9}}
}

test largest-both-orders {the larger step is found in either order, with its sign} -body {
    lassign [two_windows 40e-9 40e-9 0.010 -0.025] times values windows
    set first [measure::largest_step $times $values $windows]
    lassign [two_windows 40e-9 40e-9 -0.025 0.010] times values windows
    set second [measure::largest_step $times $values $windows]
    list [format %.3f [lindex $first 0]] [lindex $first 1] [format %.3f [lindex $second 0]] [lindex $second 1]
} -result {-0.025 1 -0.025 0}

test worst-window-both-orders {the slower window is found in either order} -body {
    lassign [two_windows 40e-9 60e-9 0.02 0.02] times values windows
    lassign [measure::worst_settling $times $values $windows 2e-5] slow_second index_second
    lassign [two_windows 60e-9 40e-9 0.02 0.02] times values windows
    lassign [measure::worst_settling $times $values $windows 2e-5] slow_first index_first
    # the band is taken about the value at the window's end, 498 ns after its start
    set expected [expr {60e-9 * log(1.0 / (1e-3 + exp(-498.0 / 60)))}]
    list $index_second $index_first [expr {abs($slow_second - $expected) < 2e-9}] \
        [expr {abs($slow_first - $slow_second) < 2e-9}]
} -result {1 0 1 1}

test worst-window-slopes {each window is judged with the drift of its own phase} -body {
    # the phase-2 window carries a ramp of 1 mV/us that its phase's slope takes out
    lassign [two_windows 40e-9 40e-9 0.4 0.4] times values windows
    set ramped [lmap time $times value $values {
        expr {$time > 500e-9 ? $value + 1e3 * ($time - 501e-9) : $value}
    }]
    set with [measure::worst_settling $times $ramped $windows 4e-4 {2 1e3}]
    set without [measure::worst_settling $times $ramped $windows 4e-4]
    set wrong_phase [measure::worst_settling $times $ramped $windows 4e-4 {1 1e3}]
    list [expr {abs([lindex $with 0] - 40e-9 * log(1000)) < 5e-9}] [lindex $with 1] [lindex $without 1] \
        [expr {[lindex $without 0] > 300e-9}] [lindex $wrong_phase 1] [expr {[lindex $wrong_phase 0] == [lindex $without 0]}]
} -result {1 0 1 1 1 1}

test worst-window-none {no window to judge fails} -body {
    measure::worst_settling {0 1e-9} {0 0} {} 1e-5
} -returnCodes error -match glob -result {*no windows*}

# range and drift
test range-inside {a waveform inside the range returns its extremes} -body {
    lassign [rc_window 50e-9 0 600e-9] times values
    lmap value [measure::within_range $times $values 0 600e-9 0.28 0.82 ota2] {format %.3f $value}
} -result {0.350 0.750}

test range-outside {a waveform that leaves the range fails, naming it} -body {
    lassign [rc_window 50e-9 0 600e-9 0.35 0.85] times values
    measure::within_range $times $values 0 600e-9 0.28 0.82 ota5
} -returnCodes error -match glob -result {*ota5 spans 0.3500 to 0.8*outside 0.28 to 0.82 V*}

test drift-ramp {a ramp of 0.07 uV/ns after a settled step reads as a straight drift} -body {
    lassign [rc_window 20e-9 0 1500e-9] times values
    set ramped [lmap time $times value $values {expr {$value + 0.07e3 * $time}}]
    lassign [measure::held_drift $times $ramped 0 1500e-9 490e-9] slope deviation
    list [expr {abs($slope - 0.07e3) < 0.1}] [expr {abs($deviation) < 0.1e-6}]
} -result {1 1}

test drift-still-settling {a step still settling after a normal window departs from the line} -body {
    lassign [rc_window 150e-9 0 1500e-9] times values
    lassign [measure::held_drift $times $values 0 1500e-9 490e-9] slope deviation
    expr {abs($deviation) > 5e-6}
} -result 1

test drift-short {a window no longer than a normal one fails} -body {
    lassign [rc_window 50e-9 0 600e-9] times values
    measure::held_drift $times $values 0 400e-9 490e-9
} -returnCodes error -match glob -result {*not longer than*}

test band-drift {a steady drift is taken out of the course, and its sign matters} -body {
    lassign [rc_window 50e-9 0 600e-9] times values
    set ramped [lmap time $times value $values {expr {$value + 1e3 * $time}}]
    set band [expr {1e-3 * 0.4}]
    set right [measure::settling_band $times $ramped 0 600e-9 $band 1e3]
    set swapped [measure::settling_band $times $ramped 0 600e-9 $band -1e3]
    list [expr {abs($right - 345.4e-9) < 5e-9}] [expr {$swapped > 400e-9}]
} -result {1 1}

# worst picks
test worst-both-orders {largest of unequal values in both orders} -body {
    list [measure::worst {310 285}] [measure::worst {285 310}] [measure::least {61 74}] [measure::least {74 61}]
} -result {310 310 61 61}

test worst-garbled {a non-number fails} -body {
    measure::worst {310 abc}
} -returnCodes error -match glob -result {*not a number*}

# tables
test table-read {a wrdata table reads by column name} -body {
    set path [write_file good.txt " time            v(out)\n 0.0e+00  5.5e-01\n 1.0e-09  5.6e-01\n"]
    dict get [measure::read_table $path] v(out)
} -result {5.5e-01 5.6e-01}

test table-missing {a missing table fails} -body {
    measure::read_table [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {*no table*}

test table-garbled {a garbled entry fails} -body {
    set path [write_file garbled.txt " time  v(out)\n 0.0 0.55\n 1e-9 nan\n"]
    measure::read_table $path
} -returnCodes error -match glob -result {*holds*}

test table-ragged {a short row fails} -body {
    set path [write_file ragged.txt " time  v(out)\n 0.0 0.55\n 1e-9\n"]
    measure::read_table $path
} -returnCodes error -match glob -result {*values for*}

test table-headerless {a table without its header fails} -body {
    set path [write_file bare.txt " 0.0 0.55\n 1e-9 0.56\n"]
    measure::read_table $path
} -returnCodes error -match glob -result {*header*}

test printed-value {a printed value reads back by name, not by a longer name} -body {
    set path [write_file levels.txt "v(o1) = 5.4995e-01\nv(o10) = 6.1e-01\n"]
    list [measure::printed $path v(o1)] [measure::printed $path v(o10)]
} -result {5.4995e-01 6.1e-01}

test printed-missing {a name that is not printed fails} -body {
    set path [write_file levels2.txt "v(o1) = 5.4995e-01\n"]
    measure::printed $path v(o2)
} -returnCodes error -match glob -result {*prints no v(o2)*}

test printed-garbled {a garbled value fails} -body {
    set path [write_file levels3.txt "v(o1) = nan\n"]
    measure::printed $path v(o1)
} -returnCodes error -match glob -result {*prints 'nan'*}

test loop-margin-table {a loop-gain table reads the same margin as its columns} -body {
    lassign [two_pole_loop 1000.0 1e3 1e6] freqs re im
    set text " frequency tre tim\n"
    foreach f $freqs x $re y $im {
        append text " $f $x $y\n"
    }
    set path [write_file loop.txt $text]
    expr {abs([measure::loop_margin $path] - [measure::phase_margin $freqs $re $im]) < 1e-9}
} -result 1

test figure-nan {a figure that is not a number fails} -body {
    measure::figure pm_mid_deg nan
} -returnCodes error -match glob -result {*pm_mid_deg*}

# follower error
proc follower_sweep {gain offset {low 0.35} {high 0.75}} {
    set input {}
    set output {}
    for {set step 0} {$step <= 80} {incr step} {
        set x [expr {$low + ($high - $low) * $step / 80.0}]
        lappend input $x
        lappend output [expr {$gain * ($x - 0.55) + 0.55 + $offset}]
    }
    return [list $input $output]
}

test follower-gain-and-offset {a follower of gain 0.999 and 0.2 mV at mid-range is worst at 0.35 V} -body {
    lassign [follower_sweep 0.999 0.2e-3] input output
    lassign [measure::follower_error $input $output 0.35 0.75] worst position slope
    list [format %.4f [expr {1e3 * $worst}]] [format %.3f $position] [format %.5f $slope]
} -result {0.4000 0.350 0.99900}

test follower-sign {an output below its input reads negative, worst at the top} -body {
    lassign [follower_sweep 0.998 -0.1e-3] input output
    lassign [measure::follower_error $input $output 0.35 0.75] worst position slope
    list [format %.4f [expr {1e3 * $worst}]] [format %.3f $position] [format %.5f $slope]
} -result {-0.5000 0.750 0.99800}

test follower-both-orders {unequal errors at both ends, in both sweep orders} -body {
    set input {0.35 0.55 0.75}
    set result {}
    foreach output {{0.3505 0.55 0.7497} {0.3497 0.55 0.7505}} {
        lassign [measure::follower_error $input $output 0.35 0.75] worst position
        lassign [measure::follower_error [lreverse $input] [lreverse $output] 0.35 0.75] reversed_worst reversed_position
        lappend result [format %.1f [expr {1e4 * $worst}]] $position \
            [format %.1f [expr {1e4 * $reversed_worst}]] $reversed_position
    }
    set result
} -result {5.0 0.35 5.0 0.35 5.0 0.75 5.0 0.75}

test follower-short-sweep {a sweep that stops short of the range fails} -body {
    lassign [follower_sweep 1.0 0.0 0.35 0.70] input output
    measure::follower_error $input $output 0.35 0.75
} -returnCodes error -match glob -result {*covers*}

test follower-ragged {a ragged record fails} -body {
    measure::follower_error {0.35 0.55 0.75} {0.35 0.55} 0.35 0.75
} -returnCodes error -match glob -result {*ragged*}

test follower-inverted {an inverting record fails} -body {
    measure::follower_error {0.35 0.55 0.75} {0.75 0.55 0.35} 0.35 0.75
} -returnCodes error -match glob -result {*not positive*}

test follower-at-level {the error between sweep points, gain 0.999 and 0.2 mV at mid-range} -body {
    lassign [follower_sweep 0.999 0.2e-3] input output
    list [format %.4f [expr {1e3 * [measure::follower_error_at $input $output 0.55]}]] \
        [format %.4f [expr {1e3 * [measure::follower_error_at $input $output 0.6525]}]] \
        [format %.4f [expr {1e3 * [measure::follower_error_at $input $output 0.35]}]]
} -result {0.2000 0.0975 0.4000}

test follower-at-both-orders {a falling sweep reads as the rising one} -body {
    lassign [follower_sweep 1.002 -0.3e-3] input output
    list [format %.4f [expr {1e3 * [measure::follower_error_at $input $output 0.4025]}]] \
        [format %.4f [expr {1e3 * [measure::follower_error_at [lreverse $input] [lreverse $output] 0.4025]}]]
} -result {-0.5950 -0.5950}

test follower-at-outside {a level outside the sweep fails} -body {
    lassign [follower_sweep 1.0 0.0] input output
    measure::follower_error_at $input $output 0.8
} -returnCodes error -match glob -result {*outside the follower sweep*}

test follower-at-unsorted {a sweep that turns back fails} -body {
    measure::follower_error_at {0.35 0.55 0.45 0.75} {0.35 0.55 0.45 0.75} 0.5
} -returnCodes error -match glob -result {*not monotonic*}

test follower-at-ragged {a ragged record fails} -body {
    measure::follower_error_at {0.35 0.55 0.75} {0.35 0.55} 0.55
} -returnCodes error -match glob -result {*ragged*}

# buffer margins over positions
proc loop_text {gain p1 p2} {
    lassign [two_pole_loop $gain $p1 $p2] freqs re im
    set text " frequency tre tim\n"
    foreach f $freqs x $re y $im {
        append text " $f $x $y\n"
    }
    return $text
}

proc buffer_folder {name second_poles {output_offset 0.0}} {
    set folder [makeDirectory $name]
    foreach level {0.35 0.55 0.75} {
        set text ""
        foreach position {1 2} second [dict get $second_poles $level] {
            append text "v(in$position) = $level\n"
            append text "v(a$position) = [expr {$level + $output_offset}]\n"
            set handle [open [file join $folder loop${position}_$level.txt] w]
            puts -nonewline $handle [loop_text 1000.0 1e3 $second]
            close $handle
        }
        set handle [open [file join $folder level_$level.txt] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $folder
}

test buffer-least-position {the least margin of two positions, whichever position holds it} -body {
    # a second pole at 1 MHz gives 51.9 degrees, one at 10 MHz 84.4
    set folder [buffer_folder positions {0.35 {1e6 1e7} 0.55 {1e7 1e6} 0.75 {1e7 1e7}}]
    buffer_margins test $folder {1 2}
} -match regexp -output {pm_low_deg = 51\.9.*pm_mid_deg = 51\.9.*pm_high_deg = 84\.37}

test buffer-not-following {an output 20 mV off its input fails} -body {
    set folder [buffer_folder offset {0.35 {1e7 1e7} 0.55 {1e7 1e7} 0.75 {1e7 1e7}} 0.02]
    buffer_margins test $folder {1 2}
} -returnCodes error -match glob -result {*does not follow*} -output *

test buffer-missing-position {a position without its loop table fails} -body {
    set folder [buffer_folder missing {0.35 {1e7 1e7} 0.55 {1e7 1e7} 0.75 {1e7 1e7}}]
    file delete [file join $folder loop2_0.55.txt]
    buffer_margins test $folder {1 2}
} -returnCodes error -match glob -result {*no table*} -output *

# OTA margins over loop positions
proc ota_folder {name second_poles {levels {}} {pins {}}} {
    set folder [makeDirectory $name]
    set level_text ""
    set pin_text ""
    dict for {index second} $second_poles {
        set handle [open [file join $folder loop_$index.txt] w]
        puts -nonewline $handle [loop_text 1000.0 1e3 $second]
        close $handle
        set level [expr {[dict exists $levels $index] ? [dict get $levels $index] : 0.55}]
        set pin [expr {[dict exists $pins $index] ? [dict get $pins $index] : $level - 0.0005}]
        append level_text "v(o$index) = $level\n"
        append pin_text "v(xn$index.pin) = $pin\n"
    }
    foreach run {voltage current} {
        foreach {file text} [list levels_$run.txt $level_text pins_$run.txt $pin_text] {
            set handle [open [file join $folder $file] w]
            puts -nonewline $handle $text
            close $handle
        }
    }
    return $folder
}

set ota_positions {
    ota1 {1 {phase 1, mux idle} 2 {phase 2, mux idle} 3 {phase 1, mux on}}
    ota2 {4 {phase 1, mux idle} 5 {phase 1, mux on}}
}

test ota-least-position {each OTA's figure is its least position, the selected one included} -body {
    # a second pole at 1 MHz gives 51.9 degrees, one at 10 MHz 84.4
    set folder [ota_folder least {1 1e7 2 1e7 3 1e6 4 1e6 5 1e7}]
    ota_margins $folder $ota_positions {3 5}
} -match regexp -output {ota1_pm_deg = 51\.9.*ota2_pm_deg = 51\.9}

test ota-level-outside {an output outside 0.35 to 0.75 V fails} -body {
    set folder [ota_folder level {1 1e7 2 1e7 3 1e7 4 1e7 5 1e7} {2 0.98}]
    ota_margins $folder $ota_positions {3 5}
} -returnCodes error -match glob -result {*ota1 phase 2, mux idle sits at 0.98 V in the voltage run*} -output *

test ota-level-second-run {an output that leaves the range only in the second AC run fails} -body {
    set folder [ota_folder second {1 1e7 2 1e7 3 1e7 4 1e7 5 1e7}]
    set path [file join $folder levels_current.txt]
    set handle [open $path]
    set text [string map {"v(o4) = 0.55" "v(o4) = 0.3"} [read $handle]]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    ota_margins $folder $ota_positions {3 5}
} -returnCodes error -match glob -result {*ota2 phase 1, mux idle sits at 0.3 V in the current run*} -output *

test ota-pin-off {a selected test buffer 20 mV off its node fails} -body {
    set folder [ota_folder pin {1 1e7 2 1e7 3 1e7 4 1e7 5 1e7} {} {5 0.53}]
    ota_margins $folder $ota_positions {3 5}
} -returnCodes error -match glob -result {*test buffer of ota2 phase 1, mux on reads 0.53 V*} -output *

test ota-pin-unprinted {a selected position without a printed pin fails} -body {
    set folder [ota_folder unprinted {1 1e7 2 1e7 3 1e7 4 1e7 5 1e7}]
    set handle [open [file join $folder pins_voltage.txt] w]
    puts $handle "v(xn5.pin) = 0.5495"
    close $handle
    ota_margins $folder $ota_positions {3 5}
} -returnCodes error -match glob -result {*prints no v(xn3.pin)*} -output *

test ota-missing-table {a position without its loop table fails} -body {
    set folder [ota_folder missing {1 1e7 2 1e7 3 1e7 4 1e7 5 1e7}]
    file delete [file join $folder loop_3.txt]
    ota_margins $folder $ota_positions {3 5}
} -returnCodes error -match glob -result {*no table*} -output *

test ota-missing-run {a run without its printed operating point fails} -body {
    set folder [ota_folder norun {1 1e7 2 1e7 3 1e7 4 1e7 5 1e7}]
    file delete [file join $folder levels_current.txt]
    ota_margins $folder $ota_positions {3 5}
} -returnCodes error -match glob -result {*no print file*} -output *

# corner frequency
proc lowpass_record {poles {start 1e3}} {
    set freqs {}
    set magnitudes {}
    for {set step 0} {$step <= 250} {incr step} {
        set f [expr {$start * 10.0 ** ($step / 50.0)}]
        set magnitude 1.0
        foreach pole $poles {
            set magnitude [expr {$magnitude / sqrt(1 + ($f / $pole) ** 2)}]
        }
        lappend freqs $f
        lappend magnitudes [expr {0.98 * $magnitude}]
    }
    return [list $freqs $magnitudes]
}

test corner-single-pole {a 200 kHz pole reads 200 kHz, one at 400 kHz reads twice that} -body {
    lassign [lowpass_record 200e3] freqs magnitudes
    set first [measure::corner_frequency $freqs $magnitudes]
    lassign [lowpass_record 400e3] freqs magnitudes
    set second [measure::corner_frequency $freqs $magnitudes]
    list [expr {abs($first / 200e3 - 1) < 2e-3}] [expr {abs($second / $first - 2) < 4e-3}]
} -result {1 1}

test corner-two-poles {two equal poles at 1 MHz fall 3 dB at 643.6 kHz} -body {
    lassign [lowpass_record {1e6 1e6}] freqs magnitudes
    expr {abs([measure::corner_frequency $freqs $magnitudes] / 643.6e3 - 1) < 2e-3}
} -result 1

test corner-no-fall {a flat record fails} -body {
    measure::corner_frequency {1e3 1e4 1e5} {1.0 1.0 0.9}
} -returnCodes error -match glob -result {*never falls*}

test corner-late-start {a record that starts near the corner fails} -body {
    lassign [lowpass_record 200e3 100e3] freqs magnitudes
    measure::corner_frequency $freqs $magnitudes
} -returnCodes error -match glob -result {*within a decade*}

test corner-ragged {a ragged record fails} -body {
    measure::corner_frequency {1e3 1e4 1e5} {1.0 0.5}
} -returnCodes error -match glob -result {*ragged*}

# crossings and entry into a band
test crossing-rise-fall {a ramp crosses half its swing at its mid-point, up and down} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    list [format %.3g [measure::crossing $times {0 0 1.2 1.2 1.2} 0.6 rise]] \
        [format %.3g [measure::crossing $times {1.2 1.2 1.2 0 0} 0.6 fall]]
} -result {1.5e-09 2.5e-09}

test crossing-after-start {a crossing before the start is passed over} -body {
    format %.3g [measure::crossing {0 1 2 3 4 5} {0 1 0 0 1 1} 0.5 rise 2]
} -result 3.5

test crossing-none {a signal that never rises fails} -body {
    measure::crossing {0 1 2} {0 0.1 0.2} 0.6 rise
} -returnCodes error -match glob -result {*no rise*}

test entry-exponential {an exponential of 100 ns enters a band of 1% at 460.5 ns} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 2000} {incr step} {
        set time [expr {$step * 1e-9}]
        lappend times $time
        lappend values [expr {$time < 100e-9 ? 0.0 : 0.55 * (1 - exp(-($time - 100e-9) / 100e-9))}]
    }
    set first [measure::entry_time $times $values 100e-9 0.55 5.5e-3]
    set second [measure::entry_time $times $values 100e-9 0.55 55e-3]
    list [expr {abs($first - 460.5e-9) < 2e-9}] [expr {abs($second - 230.3e-9) < 2e-9}]
} -result {1 1}

test entry-from-above {a waveform falling into the band reads like a rising one} -body {
    set times {0 1 2 3 4}
    list [format %.4f [measure::entry_time $times {1.0 0.8 0.6 0.51 0.5} 0 0.5 0.05]] \
        [format %.4f [measure::entry_time $times {0.0 0.2 0.4 0.49 0.5} 0 0.5 0.05]]
} -result {2.5556 2.5556}

test entry-never {a record that ends outside the band fails} -body {
    measure::entry_time {0 1 2} {0 0.3 0.4} 0 0.5 0.05
} -returnCodes error -match glob -result {*outside the band*}

test mean-known {the mean of a sampled sine over whole periods is its offset} -body {
    set values {}
    for {set index 0} {$index < 200} {incr index} {
        lappend values [expr {0.552 + 0.2 * sin(2 * $pi * $index / 200.0)}]
    }
    expr {abs([measure::mean $values] - 0.552) < 1e-12}
} -result 1

test mean-empty {an empty list has no mean} -body {
    measure::mean {}
} -returnCodes error -match glob -result {*no values*}

test mean-garbled {a garbled value fails} -body {
    measure::mean {0.5 nan 0.6}
} -returnCodes error -match glob -result {*not a number*}

test stage-offsets-known {each stage keeps its own offset once its input's is carried through} -body {
    # 1 mV in, stages of gain -1 adding 2, -3 and 0.5 mV
    set offsets {1.0 1.0 -4.0 4.5}
    measure::stage_offsets $offsets {-1 -1 -1}
} -result {2.0 -3.0 0.5}

test stage-offsets-gain {a gain of the other sign gives other offsets} -body {
    measure::stage_offsets {1.0 1.0} {1}
} -result {0.0}

test stage-offsets-ragged {offsets that do not fit the stages fail} -body {
    measure::stage_offsets {1.0 2.0} {-1 -1}
} -returnCodes error -match glob -result {*offsets for*}

test overlap-known {two pulses overlapping for 3 ns give 3 ns} -body {
    set times {}
    set first {}
    set second {}
    set supply {}
    for {set step 0} {$step <= 100} {incr step} {
        lappend times [expr {$step * 1e-9}]
        lappend first [expr {$step >= 10 && $step < 50 ? 1.2 : 0.0}]
        lappend second [expr {$step >= 47 && $step < 90 ? 1.2 : 0.0}]
        lappend supply 1.2
    }
    format %.3g [measure::overlap $times $first $second $supply 0.0]
} -result 3e-09

test overlap-supply {a level below half of a low supply does not count, above it does} -body {
    set times {0 1e-9 2e-9 3e-9}
    set first {0.4 0.4 0.4 0.4}
    set second {0.4 0.4 0.4 0.4}
    list [measure::overlap $times $first $second {1.2 1.2 1.2 1.2} 0.0] \
        [format %.3g [measure::overlap $times $first $second {0.6 0.6 0.6 0.6} 0.0]]
} -result {0.0 3e-09}

test overlap-start {overlap before the start is not counted} -body {
    set times {0 1e-9 2e-9 3e-9}
    set high {1.2 1.2 1.2 1.2}
    format %.3g [measure::overlap $times $high $high $high 2e-9]
} -result 1e-09

test overlap-outside {a start outside the record fails} -body {
    measure::overlap {0 1e-9} {0 0} {0 0} {1.2 1.2} 5e-9
} -returnCodes error -match glob -result {*outside the record*}

test entry-index-known {a decay enters a 1 mV band where it should} -body {
    set values {}
    for {set cycle 0} {$cycle < 400} {incr cycle} {
        lappend values [expr {0.55 + 0.2 * exp(-$cycle / 48.0)}]
    }
    # 0.2 V exp(-n/48) falls below 1 mV after 48 ln 200 = 254.3 cycles
    measure::entry_index $values 0.55 1e-3
} -result 255

test entry-index-late {a late excursion moves the entry behind it, either sign} -body {
    set values [lrepeat 50 0.55]
    lset values 30 0.552
    set first [measure::entry_index $values 0.55 1e-3]
    lset values 30 0.548
    lset values 40 0.5475
    list $first [measure::entry_index $values 0.55 1e-3]
} -result {31 41}

test entry-index-never {a record whose last value is outside the band fails} -body {
    measure::entry_index {0.55 0.56} 0.55 1e-3
} -returnCodes error -match glob -result {*outside the band*}


test netlist-origin-extracted {a cell written from its layout reads as extracted} -body {
    set directory [file join [temporaryDirectory] origin_extracted]
    file mkdir $directory
    set handle [open [file join $directory cells.spice] w]
    puts $handle "* ota\n.subckt ota a b\n.ends\n* biquad_hq, extracted by the project\n* biquad_hq\n.subckt biquad_hq in out\n.ends"
    close $handle
    list [measure::netlist_origin $directory biquad_hq] [measure::netlist_origin $directory ota]
} -cleanup {
    file delete -force $directory
} -result {extracted schematic}

test netlist-origin-schematic {a cell with no extraction header reads as schematic} -body {
    set directory [file join [temporaryDirectory] origin_schematic]
    file mkdir $directory
    set handle [open [file join $directory cells.spice] w]
    puts $handle "* biquad_hq, extracted by the project\n.subckt other a b\n.ends\n* biquad_hq\n.subckt biquad_hq in out\n.ends"
    close $handle
    measure::netlist_origin $directory biquad_hq
} -cleanup {
    file delete -force $directory
} -result schematic

test netlist-origin-missing {a missing netlist or cell fails} -body {
    set directory [file join [temporaryDirectory] origin_missing]
    file mkdir $directory
    set first [catch {measure::netlist_origin $directory biquad_hq}]
    set handle [open [file join $directory cells.spice] w]
    puts $handle ".subckt ota a b\n.ends"
    close $handle
    list $first [catch {measure::netlist_origin $directory biquad_hq}]
} -cleanup {
    file delete -force $directory
} -result {1 1}

cleanupTests
