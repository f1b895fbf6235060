# Phase margins of the loop bench, worst phase of each OTA
source [file join [file dirname [info script]] .. measure.tcl]

set folder $::env(SIGNOFF_DIR)
set positions {ota1 {1 2} ota2 {3 4} ota3 {5 6} ota4 {7 8} ota5 {9 10}}

# every position must sit in its output range, or its margin is not the one in operation
set handle [open [file join $folder levels.txt]]
set levels [read $handle]
close $handle
for {set index 1} {$index <= 10} {incr index} {
    if {![regexp "v\\(o$index\\) = (\\S+)" $levels -> level] || ![string is double -strict $level]} {
        error "loop: no operating level for position $index"
    }
    puts [format "position %d output %.3f V" $index $level]
    if {$level < 0.35 || $level > 0.75} {
        error "loop: position $index sits at $level V, off its operating range"
    }
}

dict for {ota indices} $positions {
    set margins {}
    foreach index $indices {
        set table [measure::read_table [file join $folder loop_$index.txt]]
        set margin [measure::phase_margin [measure::column $table frequency] \
            [measure::column $table tre] [measure::column $table tim]]
        puts [format "position %d margin %.1f deg" $index $margin]
        lappend margins $margin
    }
    measure::figure ${ota}_pm_deg [measure::least $margins]
}
