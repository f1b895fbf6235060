# Jacobi elliptic functions sn, cd and the inverse of sn

# The tcllib sn works on real arguments only, and the filter poles need
# complex ones, so we use the descending Landen transformation on {re im}
# pairs. Arguments are normalised to the quarter period, u = 1 means K(k).

source [file join [file dirname [info script]] complex.tcl]

namespace eval ::elliptic {
    variable pi [expr {acos(-1.0)}]
}

# Descending moduli k1, k2, ... of k
proc ::elliptic::landen {k} {
    if {![string is double -strict $k] || $k < 0.0 || $k >= 1.0} {
        error "elliptic modulus must lie in \[0, 1), got \"$k\""
    }
    set moduli {}
    while {$k > 1e-16 && [llength $moduli] < 20} {
        set kc [expr {sqrt((1.0 - $k)*(1.0 + $k))}]
        set k [expr {($k/(1.0 + $kc))**2}]
        lappend moduli $k
    }
    return $moduli
}

# Ascending recursion from the circular value
proc ::elliptic::Ascend {w moduli} {
    foreach kn [lreverse $moduli] {
        set numerator [complex::scale $w [expr {1.0 + $kn}]]
        set denominator [complex::add {1.0 0.0} \
                [complex::scale [complex::mul $w $w] $kn]]
        set w [complex::div $numerator $denominator]
    }
    return $w
}

proc ::elliptic::sn {u k} {
    variable pi
    set u [complex::from $u]
    set w [complex::sin [complex::scale $u [expr {$pi/2.0}]]]
    Ascend $w [landen $k]
}

proc ::elliptic::cd {u k} {
    variable pi
    set u [complex::from $u]
    set w [complex::cos [complex::scale $u [expr {$pi/2.0}]]]
    Ascend $w [landen $k]
}

# Normalised u with sn(u K, k) = w
proc ::elliptic::asn {w k} {
    variable pi
    set w [complex::from $w]
    set previous $k
    foreach kn [landen $k] {
        set kw [complex::scale $w $previous]
        set root [complex::sqrt [complex::sub {1.0 0.0} [complex::mul $kw $kw]]]
        set w [complex::div [complex::scale $w [expr {2.0/(1.0 + $kn)}]] \
                [complex::add {1.0 0.0} $root]]
        set previous $kn
    }
    complex::scale [complex::asin $w] [expr {2.0/$pi}]
}
