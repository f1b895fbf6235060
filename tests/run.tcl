# Test command: unit suites, generated-file check, then the whole sign-off run
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set passed 0
set failed 0
set misses {}

proc record {name ok} {
    global passed failed misses
    if {$ok} {
        incr passed
    } else {
        incr failed
        lappend misses $name
    }
}

# tcltest suites, each in its own interpreter
foreach suite [lsort [glob -nocomplain tests/*/all.tcl tests/*/*.test]] {
    if {[string match */all.tcl $suite] == 0 && [file exists [file join [file dirname $suite] all.tcl]]} {
        continue
    }
    puts "== $suite"
    set status [catch {exec [info nameofexecutable] $suite 2>@1} output]
    puts $output
    set totals [regexp -all -inline {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output]
    if {[llength $totals] == 0} {
        puts "no tcltest totals from $suite"
        record $suite 0
        continue
    }
    foreach {line suite_passed suite_failed} $totals {
        incr passed $suite_passed
        incr failed $suite_failed
    }
    if {$status != 0 && [lindex $totals end] == 0} {
        puts "$suite exited with an error"
        record $suite 0
    }
}

# generated files must equal what their generator just wrote
set changed [exec git status --porcelain -- circuits/capacitors.spice design/realised.tcl design/report.txt benches/include/loop_networks.spice]
if {$changed ne ""} {
    puts "generated files differ from the committed ones:\n$changed"
}
record "generated files up to date" [expr {$changed eq ""}]

# own rule checks (LU.b and the wide-metal spacing) on the drawn high-Q biquad
puts "== make own-rules"
set status [catch {exec make own-rules >@stdout 2>@1}]
record "own rule checks on the drawn biquad" [expr {$status == 0}]

# the open items, printed whole
if {![file readable signoff/pending]} {
    puts "no signoff/pending"
    record "pending list readable" 0
} else {
    set handle [open signoff/pending]
    puts "== signoff/pending\n[string trimright [read $handle]]"
    close $handle
}

# sign-off, every configuration in signoff/
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config]} {
        continue
    }
    puts "== signoff run $config"
    set status [catch {exec signoff run $config >@stdout 2>@1}]
    record "signoff run $config" [expr {$status == 0}]
}

if {[llength $misses] > 0} {
    puts "failed: [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
