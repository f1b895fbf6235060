# Elliptic low-pass prototype in the z-domain

package require math::special
source [file join [file dirname [info script]] elliptic.tcl]

namespace eval ::prototype {
    variable pi [expr {acos(-1.0)}]
}

# K'(k)/K(k) from tcllib
# tcllib's elliptic_K carries pi/2 to only eight digits, which cancels in
# this ratio, so we never use its absolute value.
proc ::prototype::period_ratio {k} {
    set kc [expr {sqrt((1.0 - $k)*(1.0 + $k))}]
    expr {[math::special::elliptic_K $kc]/[math::special::elliptic_K $k]}
}

# Selectivity k from the degree equation K'(k)/K(k) = K'(k1)/(N K(k1)),
# solved by bisection because the ratio falls monotonically with k
proc ::prototype::selectivity {order k1} {
    set target [expr {[period_ratio $k1]/$order}]
    set low 1e-12
    set high [expr {1.0 - 1e-12}]
    for {set i 0} {$i < 200 && $high - $low > 1e-15} {incr i} {
        set middle [expr {($low + $high)/2.0}]
        if {[period_ratio $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high)/2.0}
}

proc ::prototype::bilinear {s fs} {
    set twice [expr {2.0*$fs}]
    complex::div [complex::add [list $twice 0.0] $s] [complex::sub [list $twice 0.0] $s]
}

proc ::prototype::inverse_bilinear {z fs} {
    complex::scale [complex::div [complex::sub $z {1.0 0.0}] \
            [complex::add $z {1.0 0.0}]] [expr {2.0*$fs}]
}

# Frequency in Hz and Q of the prewarped analog pole behind a z-plane pole
proc ::prototype::pole_figures {radius angle fs} {
    variable pi
    set s [inverse_bilinear [complex::polar $radius $angle] $fs]
    set magnitude [complex::abs $s]
    set q [expr {$magnitude/(-2.0*[lindex $s 0])}]
    list [expr {$magnitude/(2.0*$pi)}] $q
}

proc ::prototype::check_spec {spec} {
    foreach key {order clock_hz passband_hz ripple_db stopband_db} {
        if {![dict exists $spec $key]} {
            error "prototype specification lacks \"$key\""
        }
        if {![string is double -strict [dict get $spec $key]]} {
            error "prototype specification \"$key\" is not a number: \"[dict get $spec $key]\""
        }
    }
    set order [dict get $spec order]
    if {![string is integer -strict $order] || $order < 1 || $order % 2 == 0} {
        error "only odd orders are supported, got order \"$order\""
    }
    if {[dict get $spec passband_hz] <= 0 || \
            [dict get $spec passband_hz] >= [dict get $spec clock_hz]/2.0} {
        error "passband edge must lie between 0 and half the clock"
    }
    if {[dict get $spec ripple_db] <= 0 || \
            [dict get $spec stopband_db] <= [dict get $spec ripple_db]} {
        error "ripple and stopband attenuation must be positive and ordered"
    }
}

# Odd-order elliptic low-pass, bilinear at the clock, unity gain at DC.
# Returns the z-plane poles and zeros and the stopband edge that the order
# gives for the requested attenuation.
proc ::prototype::design {spec} {
    variable pi
    check_spec $spec
    dict with spec {}
    set fs $clock_hz

    # prewarp and moduli
    set wp [expr {2.0*$fs*tan($pi*$passband_hz/$fs)}]
    set epsilon [expr {sqrt(10.0**($ripple_db/10.0) - 1.0)}]
    set k1 [expr {$epsilon/sqrt(10.0**($stopband_db/10.0) - 1.0)}]
    set k [selectivity $order $k1]
    set ws [expr {$wp/$k}]
    set half [expr {($order - 1)/2}]

    # v0 from sn(j v0 N K1, k1) = j/epsilon
    set v0 [expr {[lindex [elliptic::asn [list 0.0 [expr {1.0/$epsilon}]] $k1] 1]/$order}]

    # analog zeros and poles
    set analog_zeros {}
    set analog_poles {}
    for {set i 1} {$i <= $half} {incr i} {
        set u [expr {(2.0*$i - 1.0)/$order}]
        set zeta [lindex [elliptic::cd $u $k] 0]
        lappend analog_zeros [expr {$wp/($k*$zeta)}]
        set cdvalue [elliptic::cd [list $u [expr {-$v0}]] $k]
        lappend analog_poles [complex::scale [complex::mul {0.0 1.0} $cdvalue] $wp]
    }
    set snvalue [elliptic::sn [list 0.0 $v0] $k]
    set real_pole [complex::scale [complex::mul {0.0 1.0} $snvalue] $wp]

    # bilinear map
    set poles {}
    foreach p $analog_poles {
        set z [bilinear $p $fs]
        set radius [complex::abs $z]
        set angle [expr {abs([complex::arg $z])}]
        lassign [pole_figures $radius $angle $fs] hz q
        lappend poles [dict create radius $radius angle $angle frequency_hz $hz q $q]
    }
    set zreal [lindex [bilinear $real_pole $fs] 0]
    lassign [pole_figures $zreal 0.0 $fs] hz q
    set first [dict create radius $zreal angle 0.0 frequency_hz $hz]
    set zeros {}
    foreach omega $analog_zeros {
        set angle [expr {2.0*atan($omega/(2.0*$fs))}]
        lappend zeros [dict create radius 1.0 angle $angle \
                frequency_hz [expr {$angle*$fs/(2.0*$pi)}]]
    }

    set result [dict create clock_hz $fs order $order passband_hz $passband_hz \
            ripple_db $ripple_db stopband_db $stopband_db \
            stopband_edge_hz [expr {$fs/$pi*atan($ws/(2.0*$fs))}] \
            selectivity $k k1 $k1 epsilon $epsilon \
            poles $poles real_pole $first zeros $zeros]
    dict set result gain [expr {1.0/[response $result 0.0 1.0]}]
    return $result
}

# |H(exp(j theta))| of the pole-zero form, scaled by gain
proc ::prototype::response {proto theta {gain {}}} {
    if {$gain eq {}} {
        set gain [dict get $proto gain]
    }
    set c [expr {cos($theta)}]
    set s [expr {sin($theta)}]
    set value $gain
    foreach pole [dict get $proto poles] {
        dict with pole {}
        # |e^jt - r e^ja| |e^jt - r e^-ja|
        set d1 [expr {hypot($c - $radius*cos($angle), $s - $radius*sin($angle))}]
        set d2 [expr {hypot($c - $radius*cos($angle), $s + $radius*sin($angle))}]
        set value [expr {$value/($d1*$d2)}]
    }
    foreach zero [dict get $proto zeros] {
        set value [expr {$value*2.0*abs($c - cos([dict get $zero angle]))}]
    }
    set p [dict get $proto real_pole radius]
    expr {$value*hypot($c + 1.0, $s)/hypot($c - $p, $s)}
}

proc ::prototype::gain_db {proto hz} {
    variable pi
    set theta [expr {2.0*$pi*$hz/[dict get $proto clock_hz]}]
    expr {20.0*log10([response $proto $theta])}
}

# Named poles and zeros for the search. Pole pairs are named by rank of Q
# (lq and hq for two pairs), the real pole fo, zero pairs by their frequency
# in whole kHz (z48), and the zero at z = -1 nyquist.
proc ::prototype::table {proto} {
    variable pi
    set pairs [lsort -real -index 1 [lmap pole [dict get $proto poles] {
        list $pole [dict get $pole q]
    }]]
    if {[llength $pairs] == 2} {
        set names {lq hq}
    } else {
        set names {}
        for {set i 1} {$i <= [llength $pairs]} {incr i} {
            lappend names "q$i"
        }
    }
    set poles {}
    foreach pair $pairs name $names {
        lappend poles [dict merge [lindex $pair 0] [dict create name $name]]
    }
    lappend poles [dict merge [dict get $proto real_pole] {name fo}]

    set zeros {}
    foreach zero [dict get $proto zeros] {
        set name "z[expr {int([dict get $zero frequency_hz]/1000.0)}]"
        lappend zeros [dict merge $zero [dict create name $name]]
    }
    lappend zeros [dict create name nyquist radius 1.0 angle $pi \
            frequency_hz [expr {[dict get $proto clock_hz]/2.0}]]
    list $poles $zeros
}
