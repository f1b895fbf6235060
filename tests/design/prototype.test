# Fifth-order elliptic prototype of design/prototype.tcl

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::tcltest::*
check::use_design

set proto [prototype::design $check::spec]

proc extreme_db {proto low high step which} {
    set value [expr {$which eq "max" ? -Inf : Inf}]
    for {set hz $low} {$hz <= $high} {set hz [expr {$hz + $step}]} {
        set gain [prototype::gain_db $proto $hz]
        set value [expr {$which eq "max" ? max($value, $gain) : min($value, $gain)}]
    }
    return $value
}

proc quarter_period {k} {
    set a 1.0
    set b [expr {sqrt(1.0 - $k*$k)}]
    for {set i 0} {$i < 40} {incr i} {
        lassign [list [expr {($a + $b)/2.0}] [expr {sqrt($a*$b)}]] a b
    }
    expr {acos(-1.0)/(2.0*$a)}
}

test prototype-1.1 {unity gain at DC} -body {
    expr {abs([prototype::gain_db $proto 0.0]) < 1e-9}
} -result 1

test prototype-1.2 {passband ripple is 0.1 dB and never above 0 dB up to 25 kHz} -body {
    set high [extreme_db $proto 0.0 25000.0 10.0 max]
    set low [extreme_db $proto 0.0 25000.0 10.0 min]
    list [expr {$high < 1e-9}] [expr {abs($low + 0.1) < 1e-6}]
} -result {1 1}

test prototype-1.3 {at least 55 dB from 60 kHz to half the clock} -body {
    set high [extreme_db $proto 60000.0 500000.0 25.0 max]
    list [expr {$high <= -55.0 + 1e-6}] [format %.1f [expr {-[prototype::gain_db $proto 60e3]}]]
} -result {1 56.5}

test prototype-1.4 {the order's 55 dB reaches down to the stopband edge} -body {
    set edge [dict get $proto stopband_edge_hz]
    set high [extreme_db $proto $edge 500000.0 25.0 max]
    list [expr {abs($high + 55.0) < 1e-3}] [format %.1f [expr {$edge/1e3}]]
} -result {1 46.1}

test prototype-1.5 {degree equation N = K(k) K'(k1) / (K'(k) K(k1)) holds} -body {
    set k [dict get $proto selectivity]
    set k1 [dict get $proto k1]
    set degree [expr {[quarter_period $k]*[quarter_period [expr {sqrt(1.0 - $k1*$k1)}]]/
            ([quarter_period [expr {sqrt(1.0 - $k*$k)}]]*[quarter_period $k1])}]
    expr {abs($degree - 5.0) < 1e-9}
} -result 1

# The design review quotes 21.2 kHz Q 0.99, 27.0 kHz Q 4.05, a real pole near
# 15 kHz and zeros at 48.1 and 73.5 kHz. We get 27.07 kHz and Q 4.03 for the
# high-Q pair, so the check allows 0.1 kHz and 0.03 in Q.
test prototype-1.6 {poles and zeros agree with the design review's figures} -body {
    lassign [prototype::table $proto] poles zeros
    set expected {lq {21.2 0.99} hq {27.0 4.05} fo {15.0} z48 {48.1} z73 {73.5} nyquist {500.0}}
    set result {}
    foreach item [concat $poles $zeros] {
        set name [dict get $item name]
        lassign [dict get $expected $name] khz q
        set ok [expr {abs([dict get $item frequency_hz]/1e3 - $khz) <= ($name eq "fo" ? 0.5 : 0.1)}]
        if {$q ne {}} {
            set ok [expr {$ok && abs([dict get $item q] - $q) <= 0.03}]
        }
        lappend result $name $ok
    }
    set result
} -result {lq 1 hq 1 fo 1 z48 1 z73 1 nyquist 1}

test prototype-1.7 {the response vanishes at each zero} -body {
    set worst -Inf
    foreach zero [dict get $proto zeros] {
        set worst [expr {max($worst, [prototype::gain_db $proto [dict get $zero frequency_hz]])}]
    }
    expr {$worst < -200.0}
} -result 1

test prototype-1.8 {z-plane poles lie inside the unit circle} -body {
    set radii [lmap pole [dict get $proto poles] {dict get $pole radius}]
    lappend radii [dict get $proto real_pole radius]
    expr {[tcl::mathfunc::max {*}$radii] < 1.0 && [tcl::mathfunc::min {*}$radii] > 0.0}
} -result 1

test prototype-2.1 {an even order fails} -body {
    prototype::design [dict replace $check::spec order 6]
} -returnCodes error -result {only odd orders are supported, got order "6"}

test prototype-2.2 {a missing key fails} -body {
    prototype::design [dict remove $check::spec ripple_db]
} -returnCodes error -result {prototype specification lacks "ripple_db"}

test prototype-2.3 {a garbled number fails} -body {
    prototype::design [dict replace $check::spec passband_hz 25k]
} -returnCodes error -result {prototype specification "passband_hz" is not a number: "25k"}

cleanupTests
