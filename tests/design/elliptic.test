# Jacobi elliptic functions of design/elliptic.tcl

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::tcltest::*
source [check::path design elliptic.tcl]
package require math::special

# K(k) by the arithmetic-geometric mean with a full-precision pi
proc quarter_period {k} {
    set a 1.0
    set b [expr {sqrt(1.0 - $k*$k)}]
    for {set i 0} {$i < 40} {incr i} {
        lassign [list [expr {($a + $b)/2.0}] [expr {sqrt($a*$b)}]] a b
    }
    expr {acos(-1.0)/(2.0*$a)}
}

# F(phi, k) by Simpson's rule
proc incomplete {phi k} {
    set steps 2000
    set h [expr {$phi/$steps}]
    set sum 0.0
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$i*$h}]
        set f [expr {1.0/sqrt(1.0 - ($k*sin($t))**2)}]
        set weight [expr {$i == 0 || $i == $steps ? 1 : ($i % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight*$f}]
    }
    expr {$sum*$h/3.0}
}

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance*max(1.0, abs($b))}
}

test elliptic-1.1 {sn at the quarter period and cd at zero and at the quarter period} -body {
    set result {}
    foreach k {0.0 0.1 0.54 0.9 0.99} {
        lappend result [near [lindex [elliptic::sn 1.0 $k] 0] 1.0] \
                [near [lindex [elliptic::cd 0.0 $k] 0] 1.0] \
                [near [lindex [elliptic::cd 1.0 $k] 0] 0.0]
    }
    lsort -unique $result
} -result 1

test elliptic-1.2 {sn and cd at half the quarter period equal 1/sqrt(1 + k')} -body {
    set result {}
    foreach k {0.2 0.5 0.7071067811865476 0.95} {
        set exact [expr {1.0/sqrt(1.0 + sqrt(1.0 - $k*$k))}]
        lappend result [near [lindex [elliptic::sn 0.5 $k] 0] $exact] \
                [near [lindex [elliptic::cd 0.5 $k] 0] $exact]
    }
    lsort -unique $result
} -result 1

test elliptic-1.3 {sn with k = 0 is the sine} -body {
    set worst 0.0
    foreach u {0.1 0.37 0.8 1.6} {
        set error [expr {abs([lindex [elliptic::sn $u 0.0] 0] - sin($u*acos(-1.0)/2.0))}]
        set worst [expr {max($worst, $error)}]
    }
    expr {$worst < 1e-15}
} -result 1

test elliptic-1.4 {sn inverts the incomplete integral F(phi, k)} -body {
    set worst 0.0
    foreach k {0.3 0.54 0.9} {
        set K [quarter_period $k]
        foreach phi {0.2 0.7 1.2 1.5} {
            set u [expr {[incomplete $phi $k]/$K}]
            set error [expr {abs([lindex [elliptic::sn $u $k] 0] - sin($phi))}]
            set worst [expr {max($worst, $error)}]
        }
    }
    expr {$worst < 1e-11}
} -result 1

test elliptic-1.5 {sn agrees with tcllib's real-argument sn} -body {
    set worst 0.0
    foreach k {0.1 0.54 0.8} {
        set K [quarter_period $k]
        foreach u {0.15 0.5 0.9 1.4 2.7} {
            set ours [lindex [elliptic::sn $u $k] 0]
            set theirs [math::special::sn [expr {$u*$K}] $k]
            set worst [expr {max($worst, abs($ours - $theirs))}]
        }
    }
    expr {$worst < 1e-12}
} -result 1

# Abramowitz and Stegun 16.21.2: sn(x + jy, k) = (s d1 + j c d s1 c1)/(c1^2 + k^2 s^2 s1^2)
# with s, c, d at (x, k) and s1, c1, d1 at (y, k'), here from tcllib's functions
test elliptic-1.6 {sn of a complex argument follows the addition formula} -body {
    set worst 0.0
    foreach k {0.3 0.54 0.9} {
        set kc [expr {sqrt(1.0 - $k*$k)}]
        set K [quarter_period $k]
        set Kc [quarter_period $kc]
        foreach {u v} {0.2 0.1 0.6 0.35 1.3 0.05 0.9 0.8} {
            set x [expr {$u*$K}]
            set y [expr {$v*$K}]
            set s [math::special::sn $x $k]
            set cx [math::special::cn $x $k]
            set d [math::special::dn $x $k]
            set s1 [math::special::sn $y $kc]
            set c1 [math::special::cn $y $kc]
            set d1 [math::special::dn $y $kc]
            set den [expr {$c1*$c1 + $k*$k*$s*$s*$s1*$s1}]
            lassign [elliptic::sn [list $u $v] $k] re im
            set worst [expr {max($worst, abs($re - $s*$d1/$den), abs($im - $cx*$d*$s1*$c1/$den))}]
        }
    }
    expr {$worst < 1e-11}
} -result 1

test elliptic-1.7 {cd(u - jv) equals sn(1 - u + jv)} -body {
    set worst 0.0
    foreach k {0.2 0.54} {
        foreach {u v} {0.2 0.3 0.6 0.05 0.9 0.7} {
            lassign [elliptic::cd [list $u [expr {-$v}]] $k] a b
            lassign [elliptic::sn [list [expr {1.0 - $u}] $v] $k] c d
            set worst [expr {max($worst, abs($a - $c), abs($b - $d))}]
        }
    }
    expr {$worst < 1e-13}
} -result 1

test elliptic-1.8 {asn inverts sn on real and imaginary values} -body {
    set worst 0.0
    foreach {k w} {0.54 {0.3 0.0} 0.54 {0.95 0.0} 0.9 {0.6 0.0} 2.7e-4 {0.0 6.55} 0.3 {0.0 0.4}} {
        lassign [elliptic::sn [elliptic::asn $w $k] $k] re im
        set worst [expr {max($worst, abs($re - [lindex $w 0]), abs($im - [lindex $w 1]))}]
    }
    expr {$worst < 1e-12}
} -result 1

test elliptic-1.9 {a modulus outside 0 to 1 fails} -body {
    elliptic::sn 0.5 1.2
} -returnCodes error -match glob -result {elliptic modulus must lie in*1.2*}

test elliptic-1.10 {a garbled modulus fails} -body {
    elliptic::cd 0.5 0.5x
} -returnCodes error -match glob -result {elliptic modulus must lie in*0.5x*}

cleanupTests
