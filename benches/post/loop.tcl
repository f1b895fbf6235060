# Phase margins of the loop bench, worst phase of each OTA
source [file join [file dirname [info script]] .. measure.tcl]

set folder $::env(SIGNOFF_DIR)
set positions {ota1 {1 2} ota2 {3 4} ota3 {5 6} ota4 {7 8} ota5 {9 10}}

# every position must sit in its output range, or its margin is not the one in operation
for {set index 1} {$index <= 10} {incr index} {
    set level [measure::printed [file join $folder levels.txt] v(o$index)]
    puts [format "position %d output %.3f V" $index $level]
    if {$level < 0.35 || $level > 0.75} {
        error "loop: position $index sits at $level V, off its operating range"
    }
}

dict for {ota indices} $positions {
    set margins {}
    foreach index $indices {
        set margin [measure::loop_margin [file join $folder loop_$index.txt]]
        puts [format "position %d margin %.1f deg" $index $margin]
        lappend margins $margin
    }
    measure::figure ${ota}_pm_deg [measure::least $margins]
}
