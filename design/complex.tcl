# Complex arithmetic on {re im} pairs

namespace eval ::complex {}

proc ::complex::make {re {im 0.0}} {
    list [expr {double($re)}] [expr {double($im)}]
}

# A bare real number becomes {re 0.0}
proc ::complex::from {a} {
    if {[llength $a] == 1} {
        return [list [expr {double($a)}] 0.0]
    }
    return $a
}

proc ::complex::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc ::complex::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc ::complex::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc ::complex::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0.0} {
        error "complex division by zero"
    }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc ::complex::scale {a s} {
    lassign $a ar ai
    list [expr {$ar*$s}] [expr {$ai*$s}]
}

proc ::complex::conj {a} {
    lassign $a ar ai
    list $ar [expr {-$ai}]
}

proc ::complex::abs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

proc ::complex::arg {a} {
    lassign $a ar ai
    expr {atan2($ai, $ar)}
}

proc ::complex::polar {radius angle} {
    list [expr {$radius*cos($angle)}] [expr {$radius*sin($angle)}]
}

# Principal branch, cut along the negative real axis
proc ::complex::sqrt {a} {
    set r [abs $a]
    if {$r == 0.0} {
        return {0.0 0.0}
    }
    polar [expr {sqrt($r)}] [expr {[arg $a]/2.0}]
}

proc ::complex::log {a} {
    list [expr {log([abs $a])}] [arg $a]
}

proc ::complex::cos {a} {
    lassign $a ar ai
    list [expr {cos($ar)*cosh($ai)}] [expr {-sin($ar)*sinh($ai)}]
}

proc ::complex::sin {a} {
    lassign $a ar ai
    list [expr {sin($ar)*cosh($ai)}] [expr {cos($ar)*sinh($ai)}]
}

# asin(w) = -j log(j w + sqrt(1 - w^2))
proc ::complex::asin {a} {
    set root [sqrt [sub {1.0 0.0} [mul $a $a]]]
    set jw [mul {0.0 1.0} $a]
    mul {0.0 -1.0} [log [add $jw $root]]
}
