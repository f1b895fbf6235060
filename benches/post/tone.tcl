# Gain, attenuation and power of the whole-circuit tone benches
# usage: tclsh benches/post/tone.tcl RECORD FREQUENCY START_CYCLE FIGURE...
source [file join [file dirname [info script]] .. measure.tcl]
source [file join [file dirname [info script]] .. .. design realised.tcl]
source [file join [file dirname [info script]] .. .. design prefilter.tcl]

lassign $argv record frequency start_cycle
if {![string is integer -strict $start_cycle] || $start_cycle < 1} {
    error "tone: the window's first clock cycle must be a positive integer, not '$start_cycle'"
}
set figures [lrange $argv 3 end]
set table [measure::read_table [file join $::env(SIGNOFF_DIR) $record]]
puts "biquad_hq netlist: [measure::netlist_origin $::env(SIGNOFF_DIR) biquad_hq]"
set times [measure::column $table time]

# window: whole tone periods from the start cycle, sampled 5 ns before each phase 2 ends
set period [expr {1.0 / $frequency}]
set start [expr {($start_cycle + 0.5) * 1e-6}]
set periods [expr {max(1, int(floor(([lindex $times end] - $start - 1e-6) / $period)))}]
set end [expr {$start + $periods * $period}]
set sample_times {}
for {set time [expr {$start - 5e-9}]} {$time < $end} {set time [expr {$time + 1e-6}]} {
    lappend sample_times $time
}
proc sampled {times values sample_times} {
    set result {}
    foreach time $sample_times {
        lappend result [measure::value_at $times $values $time]
    }
    return $result
}
set input [sampled $times [measure::column $table v(vin)] $sample_times]
set output [sampled $times [measure::column $table v(vout)] $sample_times]
set window_start [lindex $sample_times 0]
set window_end [expr {$window_start + $periods * $period}]
lassign [measure::tone $sample_times $input $frequency $window_start $window_end] input_amplitude
lassign [measure::tone $sample_times $output $frequency $window_start $window_end] output_amplitude
set gain_db [expr {20 * log10($output_amplitude / $input_amplitude)}]
puts [format "gain at %.0f Hz %.4f dB over %d periods" $frequency $gain_db $periods]

# design response includes the prefilter pole
set prefilter_db [expr {-10 * log10(1 + (2 * acos(-1) * $frequency * [dict get $design prefilter tau_s]) ** 2)}]

# DC offsets along the chain, at the same instants (vin's mean is vref)
set reference [measure::mean [sampled $times [measure::column $table v(vref)] $sample_times]]
set offsets {}
foreach node {v(xdut.buf) v(xdut.n1) v(xdut.n3) v(vout)} {
    lappend offsets [expr {1e3 * ([measure::mean [sampled $times [measure::column $table $node] $sample_times]] - $reference)}]
}
puts [format "offset from vref at buf, n1, n3, vout: %s mV" [join [lmap value $offsets {format %.3f $value}] {, }]]
puts [format "each stage's own offset, first-order, low-Q, high-Q: %s mV" \
    [join [lmap value [measure::stage_offsets $offsets {-1 -1 -1}] {format %.3f $value}] {, }]]

foreach figure $figures {
    switch -- $figure {
        gain_5k_error_db {
            set reference [expr {[dict get $design figures realised gain_5k_db] + $prefilter_db}]
            measure::figure $figure [expr {$gain_db - $reference}]
        }
        atten_60k_db {
            measure::figure $figure [expr {[dict get $design figures realised gain_dc_db] - $gain_db}]
        }
        offset_vout_mv {
            measure::figure $figure [lindex $offsets end]
        }
        power_mw {
            set energy [measure::column $table energy]
            set e0 [measure::value_at $times $energy $window_start]
            set e1 [measure::value_at $times $energy $window_end]
            measure::figure $figure [expr {1e3 * ($e1 - $e0) / ($window_end - $window_start)}]
        }
        default {
            error "tone: unknown figure $figure"
        }
    }
}
