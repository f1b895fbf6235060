# Settling of each OTA output inside the phases that move it
source [file join [file dirname [info script]] .. measure.tcl]

set table [measure::read_table [file join $::env(SIGNOFF_DIR) settle.txt]]
set times [measure::column $table time]
set threshold [expr {$::env(SIGNOFF_VDD) / 2.0}]

# phase windows: from the advanced phase rising to 1 ns before it falls
set phases [concat [measure::high_windows $times [measure::column $table p1] $threshold 1e-9] \
    [measure::high_windows $times [measure::column $table p2] $threshold 1e-9]]
if {[llength $phases] < 8} {
    error "settle: only [llength $phases] phase windows in the record"
}

# worst window among those whose step is at least 30% of the OTA's largest
foreach ota {ota1 ota2 ota3 ota4 ota5} {
    set values [measure::column $table $ota]
    set steps {}
    foreach window $phases {
        lassign $window start end
        lappend steps [expr {abs([measure::value_at $times $values $end] - [measure::value_at $times $values $start])}]
    }
    set largest [measure::worst $steps]
    set times_ns {}
    foreach window $phases step $steps {
        if {$step >= 0.3 * $largest} {
            lassign $window start end
            lappend times_ns [expr {1e9 * [measure::settling_time $times $values $start $end 1e-3]}]
        }
    }
    puts [format "%s largest phase step %.1f mV" $ota [expr {1e3 * $largest}]]
    measure::figure ${ota}_ns [measure::worst $times_ns]
}
