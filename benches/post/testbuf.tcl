# Settling and phase margins of the test buffer into its pin load
source [file join [file dirname [info script]] .. measure.tcl]

set folder $::env(SIGNOFF_DIR)

# steps at 100 ns (up) and 700 ns (down), each given until 1 ns before the next edge
set table [measure::read_table [file join $folder step.txt]]
set times [measure::column $table time]
set output [measure::column $table v(a)]
measure::figure settle_rise_ns [expr {1e9 * [measure::settling_time $times $output 100e-9 699e-9 1e-3]}]
measure::figure settle_fall_ns [expr {1e9 * [measure::settling_time $times $output 700e-9 1299e-9 1e-3]}]

# the 1 MOhm pin load costs the buffer a few mV of gain error, so the follow check allows 10 mV
foreach {name level} {low 0.35 mid 0.55 high 0.75} {
    set handle [open [file join $folder level_$level.txt]]
    set levels [read $handle]
    close $handle
    if {![regexp {v\(in\) = (\S+)} $levels -> input] || ![regexp {v\(a\) = (\S+)} $levels -> pin]} {
        error "testbuf: no operating levels for $name"
    }
    puts [format "%s input %.4f V output %.4f V" $name $input $pin]
    if {abs($pin - $input) > 0.01} {
        error "testbuf: output $pin V does not follow input $input V"
    }

    set table [measure::read_table [file join $folder loop_$level.txt]]
    measure::figure pm_${name}_deg [measure::phase_margin [measure::column $table frequency] \
        [measure::column $table tre] [measure::column $table tim]]
}
