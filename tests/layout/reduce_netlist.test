package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. .. layout reduce_netlist.tcl]]

proc reduce {text {smallest {}}} {
    global script
    set source [makeFile $text extracted.spice]
    set target [file join [temporaryDirectory] reduced.spice]
    file delete -force $target
    exec [info nameofexecutable] $script $source $target {*}$smallest
    set handle [open $target]
    set result [read $handle]
    close $handle
    return $result
}

proc devices {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^xm}]
}

set block "* cell, extracted by Magic\n.subckt cell a b g vdd vss\n"

test merge-fingers {two fingers on the same nets become one device with their sum} -body {
    devices [reduce "$block
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 a g b vss sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=3u l=0.5u pre_layout=0
.ends"]
} -result {{xm0 a g b vss sg13_lv_nmos w=5u l=0.5u ng=2 ad=4p as=6p pd=12u ps=16u pre_layout=0}}

test merge-swapped {a finger with drain and source swapped merges, its areas swapped too} -body {
    devices [reduce "$block
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u
X1 b g a vss sg13_lv_nmos ad=5p pd=7u as=3p ps=9u w=2u l=0.5u
.ends"]
} -result {{xm0 a g b vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=4p as=7p pd=13u ps=13u}}

test keep-apart {other lengths, nets or parameters stay separate devices} -body {
    llength [devices [reduce "$block
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
X1 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X2 a b g vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
X3 a g b vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
X4 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=1
.ends"]]
} -result 5

test drop-dummies {shorted transistors and capacitors are dropped, a MOS capacitor is kept} -body {
    set text [reduce "$block
X0 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
X1 vss vss cap_cmim l=8.1u w=8.1u
X2 a b cap_cmim l=8.1u w=8.1u
X3 a g a vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
.ends"]
    list [llength [devices $text]] [regexp -all {cap_cmim} $text]
} -result {1 1}

test lump-couplings {a coupling under the size goes to vss at both ends, others stay} -body {
    set text [reduce "$block
Cw0 a b 5e-17
Cw1 a g 2e-16
Cw2 a vss 1e-17
Cw3 b g 0.03f
.ends" 1e-16]
    list [regexp -all -line {^Cw1 a g 2e-16$} $text] [regexp -all -line {^Cw2 a vss 1e-17$} $text] \
        [regexp -all -line {^Cw0 } $text] [regexp -all -line {^cl\d+ a vss 5e-17$} $text] \
        [regexp -all -line {^cl\d+ b vss 8e-17$} $text] [regexp -all -line {^cl\d+ g vss 3e-17$} $text]
} -result {1 1 0 1 1 1}

test keep-header {the extraction's comment stays just above the subcircuit} -body {
    set text [reduce "$block
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
.ends"]
    regexp {\* cell, extracted by Magic\n\.subckt cell } $text
} -result 1

test missing-file {a missing netlist fails} -body {
    catch {exec [info nameofexecutable] $script [file join [temporaryDirectory] absent.spice] \
        [file join [temporaryDirectory] out.spice]}
} -result 1

test garbled-value {a value that is not a number fails} -body {
    catch {reduce "$block
Cw0 a b lots
.ends"}
} -result 1

test no-subcircuit {a netlist without a subcircuit fails} -body {
    catch {reduce "* nothing here\n"}
} -result 1

test short-transistor {a transistor without four nets fails} -body {
    catch {reduce "$block
X0 a g sg13_lv_nmos w=2u l=0.5u
.ends"}
} -result 1

cleanupTests
