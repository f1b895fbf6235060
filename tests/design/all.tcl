# Design script tests, one process per file
package require tcltest 2.5
tcltest::configure -testdir [file dirname [file normalize [info script]]] -file *.test
tcltest::configure {*}$argv
exit [tcltest::runAllTests]
