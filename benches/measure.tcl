# Measurements on ngspice wrdata tables

namespace eval measure {
    namespace export read_table settling_time settling_band phase_windows phase_margin tone figure
}

# Table with a header line of vector names (set wr_vecnames, set wr_singlescale)
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {
        error "measure: $path has no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: $path has no header line"
        }
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "measure: $path line $row has [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "measure: $path line $row holds '$value' under $name"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Linear interpolation of a sampled waveform
proc measure::value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "measure: time $time outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Time after start until the waveform stays within tolerance of its step
# The final value is the one at end, the initial value the one at start.
proc measure::settling_time {times values start end tolerance} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: settling record is empty or ragged"
    }
    if {!($end > $start)} {
        error "measure: settling window $start to $end is empty"
    }
    if {!($tolerance > 0)} {
        error "measure: tolerance must be positive"
    }
    set initial [value_at $times $values $start]
    set final [value_at $times $values $end]
    set band [expr {$tolerance * abs($final - $initial)}]
    if {$band == 0} {
        error "measure: no step between $start and $end"
    }

    # last crossing out of the band, walking back from the end
    set settled $start
    set previous_time $end
    set previous_error 0.0
    for {set index [expr {[llength $times] - 1}]} {$index >= 0} {incr index -1} {
        set time [lindex $times $index]
        if {$time > $end} {
            continue
        }
        if {$time < $start} {
            break
        }
        set error [expr {abs([lindex $values $index] - $final)}]
        if {$error > $band} {
            # interpolate the band crossing between this sample and the later one
            set fraction [expr {($error - $band) / ($error - $previous_error)}]
            set settled [expr {$time + $fraction * ($previous_time - $time)}]
            break
        }
        set previous_time $time
        set previous_error $error
    }
    return [expr {$settled - $start}]
}

# Phase margin of a loop gain T = re + j im, positive for negative feedback
proc measure::phase_margin {freqs re im} {
    set count [llength $freqs]
    if {$count < 2 || [llength $re] != $count || [llength $im] != $count} {
        error "measure: loop-gain record is empty or ragged"
    }
    set previous {}
    set phase_offset 0.0
    set last_phase {}
    for {set index 0} {$index < $count} {incr index} {
        set f [lindex $freqs $index]
        set x [lindex $re $index]
        set y [lindex $im $index]
        set magnitude [expr {hypot($x, $y)}]
        set phase [expr {atan2($y, $x) * 180.0 / acos(-1)}]

        # unwrap
        if {$last_phase ne {}} {
            while {$phase + $phase_offset - $last_phase > 180.0} {
                set phase_offset [expr {$phase_offset - 360.0}]
            }
            while {$phase + $phase_offset - $last_phase < -180.0} {
                set phase_offset [expr {$phase_offset + 360.0}]
            }
        }
        set phase [expr {$phase + $phase_offset}]
        set last_phase $phase

        if {$index == 0 && $magnitude <= 1.0} {
            error "measure: loop gain is below 1 at the lowest frequency"
        }
        if {$index == 0 && abs($phase) > 90.0} {
            error "measure: loop gain starts at [format %.0f $phase] degrees, positive feedback or a swapped sign"
        }
        if {$previous ne {}} {
            lassign $previous f0 m0 p0
            if {$m0 > 1.0 && $magnitude <= 1.0} {
                set fraction [expr {log($m0) / (log($m0) - log($magnitude))}]
                set crossing_phase [expr {$p0 + $fraction * ($phase - $p0)}]
                return [expr {180.0 + $crossing_phase}]
            }
        }
        set previous [list $f $magnitude $phase]
    }
    error "measure: loop gain never falls to 1"
}

# Phase margin from a wrdata loop-gain table with columns frequency, tre and tim
proc measure::loop_margin {path} {
    set table [read_table $path]
    return [phase_margin [column $table frequency] [column $table tre] [column $table tim]]
}

# Value printed as "name = number" by ngspice's print into a file
proc measure::printed {path name} {
    if {![file readable $path]} {
        error "measure: no print file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp "(?:^|\n)\\s*[string map {( \\( ) \\)} $name] = (\\S+)" $text -> value]} {
        error "measure: $path prints no $name"
    }
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
        error "measure: $path prints '$value' for $name"
    }
    return $value
}

# Single-bin DFT over whole periods: amplitude and phase (degrees, cosine reference)
proc measure::tone {times values frequency start end} {
    if {!($frequency > 0)} {
        error "measure: tone frequency must be positive"
    }
    set periods [expr {round(($end - $start) * $frequency)}]
    if {$periods < 1} {
        error "measure: window holds no whole period"
    }
    set end [expr {$start + $periods / double($frequency)}]
    if {$start < [lindex $times 0] || $end > [lindex $times end] * (1 + 1e-12)} {
        error "measure: window $start to $end is outside the record"
    }

    # resample evenly, trapezoid over the window
    set steps [expr {max(64 * $periods, 512)}]
    set delta [expr {($end - $start) / $steps}]
    set pi [expr {acos(-1)}]
    set sum_cos 0.0
    set sum_sin 0.0
    for {set step 0} {$step < $steps} {incr step} {
        set time [expr {$start + ($step + 0.5) * $delta}]
        set value [value_at $times $values [expr {min($time, [lindex $times end])}]]
        set angle [expr {2.0 * $pi * $frequency * ($time - $start)}]
        set sum_cos [expr {$sum_cos + $value * cos($angle)}]
        set sum_sin [expr {$sum_sin + $value * sin($angle)}]
    }
    set a [expr {2.0 * $sum_cos / $steps}]
    set b [expr {2.0 * $sum_sin / $steps}]
    return [list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a) * 180.0 / $pi}]]
}

# Worst of several figures, by largest value
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: no values to pick a worst from"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# Worst of several figures, by smallest value
proc measure::least {values} {
    set negated {}
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
        lappend negated [expr {-$value}]
    }
    return [expr {-[worst $negated]}]
}

proc measure::figure {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "measure: figure $name is '$value'"
    }
    puts [format "%s = %.6g" $name $value]
}

# First sample index at or after time
proc measure::index_at {times time} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Every column of a table, kept between two times
proc measure::cut {table start end} {
    set times [column $table time]
    set first [index_at $times $start]
    set last [index_at $times $end]
    if {$last >= [llength $times] || [lindex $times $last] > $end} {
        incr last -1
    }
    if {$last - $first < 1} {
        error "measure: fewer than two samples between $start and $end"
    }
    dict map {name values} $table {
        lrange $values $first $last
    }
}

# First and last time at which both phases are low
proc measure::gap_span {times first second threshold} {
    if {[llength $times] < 2 || [llength $first] != [llength $times] || [llength $second] != [llength $times]} {
        error "measure: phase record is empty or ragged"
    }
    set start {}
    set end {}
    foreach time $times a $first b $second {
        if {$a < $threshold && $b < $threshold} {
            if {$start eq {}} {
                set start $time
            }
            set end $time
        }
    }
    if {$start eq {}} {
        error "measure: no gap between the phases in the record"
    }
    return [list $start $end]
}

# Windows {phase start end} of two non-overlapping phases in time order, from the rising
# crossing of each phase to its falling crossing less guard. A phase that is high at either
# end of the record, two phases high together or one phase twice in a row is an error.
proc measure::phase_windows {times first second threshold guard} {
    set count [llength $times]
    if {$count < 2 || [llength $first] != $count || [llength $second] != $count} {
        error "measure: phase record is empty or ragged"
    }
    foreach phase {1 2} values [list $first $second] {
        if {[lindex $values 0] >= $threshold} {
            error "measure: phase $phase is high when the record starts"
        }
        if {[lindex $values end] >= $threshold} {
            error "measure: phase $phase is still high when the record ends"
        }
    }
    set edges {}
    foreach phase {1 2} values [list $first $second] {
        for {set index 1} {$index < $count} {incr index} {
            set v0 [lindex $values $index-1]
            set v1 [lindex $values $index]
            if {($v0 < $threshold) == ($v1 < $threshold)} {
                continue
            }
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            set time [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            lappend edges [list $time $phase [expr {$v1 >= $threshold ? "rise" : "fall"}]]
        }
    }
    set windows {}
    set open {}
    set last_phase {}
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time phase kind
        if {$kind eq "rise"} {
            if {$open ne {}} {
                error "measure: phases 1 and 2 overlap at $time"
            }
            if {$phase eq $last_phase} {
                error "measure: phase $phase follows itself at $time"
            }
            set open [list $phase $time]
        } else {
            lassign $open open_phase start
            if {$open_phase ne $phase} {
                error "measure: phases 1 and 2 overlap at $time"
            }
            lappend windows [list $phase $start [expr {$time - $guard}]]
            set last_phase $phase
            set open {}
        }
    }
    if {[llength $windows] == 0} {
        error "measure: no phase window in the record"
    }
    return $windows
}

# Time from start until a waveform stays within band of its settled course, which is the value
# at end plus a steady drift of slope per second
proc measure::settling_band {times values start end band {slope 0.0}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: settling record is empty or ragged"
    }
    if {!($end > $start)} {
        error "measure: settling window $start to $end is empty"
    }
    if {!($band > 0)} {
        error "measure: band must be positive"
    }
    set final [value_at $times $values $end]
    set first [index_at $times $start]
    set last [expr {[index_at $times $end] - 1}]

    # walk back from the end to the last sample outside the band
    set settled $start
    set later_time $end
    set later_error 0.0
    for {set index $last} {$index >= $first} {incr index -1} {
        set time [lindex $times $index]
        set error [expr {abs([lindex $values $index] - $final - $slope * ($time - $end))}]
        if {$error > $band} {
            set fraction [expr {($error - $band) / ($error - $later_error)}]
            set settled [expr {$time + $fraction * ($later_time - $time)}]
            break
        }
        set later_time $time
        set later_error $error
    }
    return [expr {$settled - $start}]
}

# Step of largest size over windows, as {step index}
proc measure::largest_step {times values windows} {
    if {[llength $windows] == 0} {
        error "measure: no windows to take a step from"
    }
    set best {}
    set index 0
    foreach window $windows {
        lassign $window phase start end
        set step [expr {[value_at $times $values $end] - [value_at $times $values $start]}]
        if {$best eq {} || abs($step) > abs([lindex $best 0])} {
            set best [list $step $index]
        }
        incr index
    }
    return $best
}

# Longest settling over windows, as {time index}; slopes maps a phase to its drift
proc measure::worst_settling {times values windows band {slopes {}}} {
    if {[llength $windows] == 0} {
        error "measure: no windows to judge"
    }
    set worst {}
    set index 0
    foreach window $windows {
        lassign $window phase start end
        set slope [expr {[dict exists $slopes $phase] ? [dict get $slopes $phase] : 0.0}]
        set time [settling_band $times $values $start $end $band $slope]
        if {$worst eq {} || $time > [lindex $worst 0]} {
            set worst [list $time $index]
        }
        incr index
    }
    return $worst
}

# Lowest and highest sample between start and end; outside low to high is an error
proc measure::within_range {times values start end low high name} {
    set first [index_at $times $start]
    set last [expr {[index_at $times $end] - 1}]
    if {$last < $first} {
        error "measure: no sample of $name between $start and $end"
    }
    set samples [lrange $values $first $last]
    set lowest [tcl::mathfunc::min {*}$samples]
    set highest [tcl::mathfunc::max {*}$samples]
    if {$lowest < $low || $highest > $high} {
        error [format "measure: %s spans %.4f to %.4f V between %.3f and %.3f us, outside %.2f to %.2f V" \
            $name $lowest $highest [expr {$start * 1e6}] [expr {$end * 1e6}] $low $high]
    }
    return [list $lowest $highest]
}

# Drift of a held window after the length of a normal window, as {slope deviation}: the slope
# of the straight line from there to the end, and the largest departure of the output from it
proc measure::held_drift {times values start end length} {
    set from [expr {$start + $length}]
    if {!($from < $end)} {
        error "measure: window $start to $end is not longer than $length"
    }
    set first [value_at $times $values $from]
    set slope [expr {([value_at $times $values $end] - $first) / ($end - $from)}]
    set deviation 0.0
    for {set index [index_at $times $from]} {$index < [llength $times] && [lindex $times $index] <= $end} {incr index} {
        set away [expr {[lindex $values $index] - $first - $slope * ([lindex $times $index] - $from)}]
        if {abs($away) > abs($deviation)} {
            set deviation $away
        }
    }
    return [list $slope $deviation]
}

proc measure::follower_error {input output low high} {
    set count [llength $input]
    if {$count < 3 || [llength $output] != $count} {
        error "measure: follower record is empty or ragged"
    }
    set smallest [lindex $input 0]
    set largest [lindex $input 0]
    foreach value $input {
        set smallest [expr {min($smallest, $value)}]
        set largest [expr {max($largest, $value)}]
    }
    # the sweep must reach both ends of the range within 1 mV
    if {$smallest > $low + 1e-3 || $largest < $high - 1e-3} {
        error "measure: follower sweep covers $smallest to $largest V, not $low to $high V"
    }

    set worst 0.0
    set position {}
    set sum_x 0.0
    set sum_y 0.0
    foreach x $input y $output {
        set deviation [expr {$y - $x}]
        if {$position eq {} || abs($deviation) > abs($worst)} {
            set worst $deviation
            set position $x
        }
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }

    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $input y $output {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]
    if {!($slope > 0)} {
        error "measure: follower slope $slope is not positive"
    }
    return [list $worst $position $slope]
}

proc measure::follower_error_at {input output level} {
    set count [llength $input]
    if {$count < 2 || [llength $output] != $count} {
        error "measure: follower record is empty or ragged"
    }
    if {[lindex $input 0] > [lindex $input end]} {
        set input [lreverse $input]
        set output [lreverse $output]
    }
    set previous [lindex $input 0]
    foreach value [lrange $input 1 end] {
        if {$value <= $previous} {
            error "measure: follower input is not monotonic at $value V"
        }
        set previous $value
    }
    if {$level < [lindex $input 0] || $level > [lindex $input end]} {
        error "measure: level $level V outside the follower sweep"
    }
    return [expr {[value_at $input $output $level] - $level}]
}

proc measure::corner_frequency {freqs magnitudes} {
    set count [llength $freqs]
    if {$count < 2 || [llength $magnitudes] != $count} {
        error "measure: magnitude record is empty or ragged"
    }
    set reference [lindex $magnitudes 0]
    if {!($reference > 0)} {
        error "measure: magnitude at the lowest frequency is $reference"
    }
    set target [expr {$reference / sqrt(2.0)}]
    for {set index 1} {$index < $count} {incr index} {
        set magnitude [lindex $magnitudes $index]
        if {$magnitude > $target} {
            continue
        }
        set f0 [lindex $freqs [expr {$index - 1}]]
        set f1 [lindex $freqs $index]
        set m0 [lindex $magnitudes [expr {$index - 1}]]
        if {!($magnitude > 0)} {
            error "measure: magnitude $magnitude at $f1 Hz"
        }
        set fraction [expr {log($m0 / $target) / log($m0 / $magnitude)}]
        set corner [expr {$f0 * ($f1 / $f0) ** $fraction}]
        # the reference must lie well below the corner, or it is not the passband value
        if {$corner < 10 * [lindex $freqs 0]} {
            error "measure: record starts at [lindex $freqs 0] Hz, within a decade of the corner at $corner Hz"
        }
        return $corner
    }
    error "measure: magnitude never falls 3 dB"
}

proc measure::crossing {times values threshold direction {start -inf}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: crossing record is empty or ragged"
    }
    if {$direction ni {rise fall}} {
        error "measure: crossing direction must be rise or fall, not $direction"
    }
    set previous_time {}
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$previous_time ne {}} {
            set crossed [expr {$direction eq "rise" ? $previous_value < $threshold && $value >= $threshold
                                                   : $previous_value > $threshold && $value <= $threshold}]
            if {$crossed} {
                set fraction [expr {($threshold - $previous_value) / ($value - $previous_value)}]
                return [expr {$previous_time + $fraction * ($time - $previous_time)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error "measure: no $direction through $threshold"
}

proc measure::entry_time {times values start target band} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: entry record is empty or ragged"
    }
    if {!($band > 0)} {
        error "measure: band must be positive"
    }
    if {abs([lindex $values end] - $target) > $band} {
        error "measure: the record ends [format %.3g [expr {[lindex $values end] - $target}]] from its target, outside the band of $band"
    }
    set entered $start
    set later_time [lindex $times end]
    set later_error 0.0
    for {set index [expr {[llength $times] - 1}]} {$index >= 0} {incr index -1} {
        set time [lindex $times $index]
        if {$time < $start} {
            break
        }
        set error [expr {abs([lindex $values $index] - $target)}]
        if {$error > $band} {
            set fraction [expr {($error - $band) / ($error - $later_error)}]
            set entered [expr {$time + $fraction * ($later_time - $time)}]
            break
        }
        set later_time $time
        set later_error $error
    }
    return [expr {$entered - $start}]
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure: no values to average"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "measure: '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc measure::stage_offsets {offsets gains} {
    if {[llength $offsets] != [llength $gains] + 1 || [llength $gains] == 0} {
        error "measure: [llength $offsets] offsets for [llength $gains] stages"
    }
    set result {}
    foreach before [lrange $offsets 0 end-1] after [lrange $offsets 1 end] gain $gains {
        lappend result [expr {$after - $gain * $before}]
    }
    return $result
}

proc measure::overlap {times first second supply start} {
    set count [llength $times]
    if {$count < 2 || [llength $first] != $count || [llength $second] != $count || [llength $supply] != $count} {
        error "measure: overlap record is empty or ragged"
    }
    if {$start < [lindex $times 0] || $start >= [lindex $times end]} {
        error "measure: overlap start $start is outside the record"
    }
    set total 0.0
    for {set index 1} {$index < $count} {incr index} {
        set time [lindex $times $index]
        if {$time <= $start} {
            continue
        }
        set half [expr {0.5 * [lindex $supply $index]}]
        if {[lindex $first $index] > $half && [lindex $second $index] > $half} {
            set total [expr {$total + $time - max($start, [lindex $times $index-1])}]
        }
    }
    return $total
}

proc measure::entry_index {values final band} {
    if {[llength $values] == 0} {
        error "measure: no values to judge"
    }
    if {!($band > 0)} {
        error "measure: band must be positive"
    }
    set entry [llength $values]
    for {set index [expr {[llength $values] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $band} {
            break
        }
        set entry $index
    }
    if {$entry == [llength $values]} {
        error "measure: the last value lies outside the band"
    }
    return $entry
}

# Where a cell's netlist in a run came from: "extracted" when a comment just above its .subckt
# says that it was extracted, "schematic" otherwise
proc measure::netlist_origin {directory cell} {
    set path [file join $directory cells.spice]
    if {![file readable $path]} {
        error "measure: no netlist $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set comments {}
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            foreach comment $comments {
                if {[string match "\\* $cell, extracted by *" $comment]} {
                    return extracted
                }
            }
            return schematic
        }
        if {[string match {[*]*} $line]} {
            lappend comments $line
        } else {
            set comments {}
        }
    }
    error "measure: $path defines no $cell"
}
