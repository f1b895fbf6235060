# Phase margins of a unity-gain buffer at its three input levels, shared by the buffer benches
source [file join [file dirname [info script]] .. measure.tcl]

# the buffer must follow its input within 10 mV, or the margin is not the one in operation
proc buffer_margins {label folder} {
    foreach {name level} {low 0.35 mid 0.55 high 0.75} {
        set levels [file join $folder level_$level.txt]
        set input [measure::printed $levels v(in)]
        set output [measure::printed $levels v(a)]
        puts [format "%s input %.4f V output %.4f V" $name $input $output]
        if {abs($output - $input) > 0.01} {
            error "$label: output $output V does not follow input $input V"
        }
        measure::figure pm_${name}_deg [measure::loop_margin [file join $folder loop_$level.txt]]
    }
}
