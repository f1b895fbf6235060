# Plot of the tt passband run: vin and vout over the judged window
set root [file normalize [file join [file dirname [info script]] ..]]
set record [file join $root build signoff filter.sim.passband spec passband tt passband.txt]
if {![file readable $record]} {
    error "plot: no passband record at $record, run make passband first"
}
if {[auto_execok gnuplot] eq ""} {
    error "plot: gnuplot is missing (apt-get install gnuplot-nox)"
}
file mkdir [file join $root doc plots]
set image [file join $root doc plots passband_tt.png]

set script [string map [list @RECORD@ $record @IMAGE@ $image] {
set terminal pngcairo size 800,450 font ",10"
set output "@IMAGE@"
set title "Whole circuit at tt, 5 kHz full-range tone (schematic, passband bench)"
set xlabel "time (us)"
set ylabel "voltage (V)"
set key top right
set grid
set xrange [150:350]
plot "@RECORD@" using ($1*1e6):2 every ::1 with lines title "vin", \
     "" using ($1*1e6):3 every ::1 with lines title "vout"
}]
set handle [open |[list gnuplot] w]
puts $handle $script
close $handle
puts "wrote $image"
