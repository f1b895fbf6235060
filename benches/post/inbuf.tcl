# Phase margins of the input buffer at its three input levels
source [file join [file dirname [info script]] .. measure.tcl]

set folder $::env(SIGNOFF_DIR)

foreach {name level} {low 0.35 mid 0.55 high 0.75} {
    # the buffer must follow its input, or the margin is not the one in operation
    set handle [open [file join $folder level_$level.txt]]
    set levels [read $handle]
    close $handle
    if {![regexp {v\(in\) = (\S+)} $levels -> input] || ![regexp {v\(a\) = (\S+)} $levels -> output]} {
        error "inbuf: no operating levels for $name"
    }
    puts [format "%s input %.4f V output %.4f V" $name $input $output]
    if {abs($output - $input) > 0.01} {
        error "inbuf: output $output V does not follow input $input V"
    }

    set table [measure::read_table [file join $folder loop_$level.txt]]
    measure::figure pm_${name}_deg [measure::phase_margin [measure::column $table frequency] \
        [measure::column $table tre] [measure::column $table tim]]
}
