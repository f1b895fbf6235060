# Folded-cascode OTA (ota_core), drawn from the kit's device generators

namespace eval ota {
    variable tracks
    variable spines
    variable straps
    variable pitch 0.6
    variable right 0
}

# geometry helpers

proc ota::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc ota::rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# A track is one net's Metal3 line in one row. Every point that must reach
# it is added to its span, and the spines extend it further.
proc ota::track {key net y x} {
    variable tracks
    if {[dict exists $tracks $key]} {
        lassign [dict get $tracks $key] n ty x1 x2
        dict set tracks $key [list $net $ty [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set tracks $key [list $net $y $x $x]
    }
}

proc ota::via2_at {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# one generator instance, placed by its diffusion's lower-left corner
proc ota::mos {kind name x y w l nf} {
    set xext [expr {$kind eq "p" ? 0.31 : 0.0}]
    set yext [expr {$kind eq "p" ? 0.31 : 0.18}]
    box [snap [expr {$x - $xext}]]um [snap [expr {$y - $yext}]]um \
        [snap [expr {$x - $xext}]]um [snap [expr {$y - $yext}]]um
    # Short gates have their contact pads closer than the Metal1 space, so
    # the generator's own gate bar joins them (these instances share one gate).
    set bar [expr {$l < 0.3 ? 1 : 0}]
    magic::gencell sg13g2::sg13_lv_${kind}mos $name w $w l $l nf $nf \
        topc 1 botc 0 conn_gates $bar
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set width [expr {$nf * ($l + 0.38) + 0.3 + 2 * $xext}]
    if {abs($bx2 - $bx1 - $width) > 0.006} {
        error "$name: width [expr {$bx2 - $bx1}], expected $width"
    }
    select clear
}

# A row of transistors. Each instance gives its fingers' gate nets and its
# columns' nets (drain and source alternate, one more column than fingers).
# Nets in "below" get tracks under the row (the first one sits on the tie),
# nets in "inner" over the diffusion, nets in "gates" above the gate pads.
proc ota::row {name kind y0 x0 w instances below inner gates} {
    variable pitch
    set tie_h [expr {$kind eq "p" ? 1.0 : 0.5}]
    set tie_c [expr {$y0 + 0.25 + $tie_h / 2.0}]
    set ytrack [dict create]
    set i 0
    foreach net $below {
        dict set ytrack b$net [expr {$tie_c + $i * $pitch}]
        incr i
    }
    set diff_bot [expr {$tie_c + ($i - 1) * $pitch + 0.8}]
    set center [expr {$diff_bot + $w / 2.0}]
    set n [llength $inner]
    set i 0
    foreach net $inner {
        dict set ytrack i$net [expr {$center + ($i - ($n - 1) / 2.0) * $pitch}]
        incr i
    }
    set i 0
    foreach net $gates {
        dict set ytrack g$net [expr {$center + $w / 2.0 + 0.9 + $i * $pitch}]
        incr i
    }
    set top [expr {$center + $w / 2.0 + 0.9 + ($i - 1) * $pitch + 0.5}]

    set x $x0
    set k 0
    foreach inst $instances {
        lassign $inst iw l fingers columns
        set nf [llength $fingers]
        if {[llength $columns] != $nf + 1} {error "$name: instance $k columns"}
        set dbot [expr {$center - $iw / 2.0}]
        set dtop [expr {$center + $iw / 2.0}]
        mos $kind ${name}_$k $x $dbot $iw $l $nf
        set step [expr {$l + 0.38}]
        set c 0
        foreach net $columns {
            set cx [expr {$x + 0.15 + $c * $step}]
            if {[dict exists $ytrack i$net] && \
                    abs([dict get $ytrack i$net] - $center) <= $iw / 2.0 - 0.45} {
                set ty [dict get $ytrack i$net]
                via2_at $cx $ty
                track $name/i$net $net $ty $cx
            } elseif {[dict exists $ytrack b$net]} {
                set ty [dict get $ytrack b$net]
                rect m2 [expr {$cx - 0.1}] [expr {$ty - 0.15}] [expr {$cx + 0.1}] $center
                via2_at $cx $ty
                track $name/b$net $net $ty $cx
            } else {
                error "$name: no track for column $c ($net) of instance $k"
            }
            incr c
        }
        set f 0
        foreach net $fingers {
            set fx [expr {$x + 0.15 + ($f + 0.5) * $step}]
            set ty [dict get $ytrack g$net]
            rect m2 [expr {$fx - 0.1}] [expr {$dtop + 0.1}] [expr {$fx + 0.1}] $ty
            via2_at $fx $ty
            track $name/g$net $net $ty $fx
            incr f
        }
        set x [expr {$x + $nf * $step + 0.3 + 0.42}]
        incr k
    }
    set x1 [expr {$x - 0.42}]
    variable right
    set right [expr {max($right, $x1 + 1.0)}]

    # tie under the row, with its net's track over it
    set tnet [lindex $below 0]
    set tx1 [expr {$x0 - 1.0}]
    set tx2 [expr {$x1 + 1.0}]
    if {$kind eq "p"} {
        rect nsd $tx1 [expr {$tie_c - 0.5}] $tx2 [expr {$tie_c + 0.5}]
        rect nsc [expr {$tx1 + 0.2}] [expr {$tie_c - 0.15}] [expr {$tx2 - 0.2}] [expr {$tie_c + 0.15}]
    } else {
        rect psd $tx1 [expr {$tie_c - 0.25}] $tx2 [expr {$tie_c + 0.25}]
        rect psc [expr {$tx1 + 0.1}] [expr {$tie_c - 0.15}] [expr {$tx2 - 0.1}] [expr {$tie_c + 0.15}]
    }
    foreach sx [list [expr {$tx1 + 0.5}] [expr {$tx2 - 0.5}]] {
        rect via1 [expr {$sx - 0.3}] [expr {$tie_c - 0.15}] [expr {$sx + 0.3}] [expr {$tie_c + 0.15}]
        rect via2 [expr {$sx - 0.3}] [expr {$tie_c - 0.15}] [expr {$sx + 0.3}] [expr {$tie_c + 0.15}]
        track $name/b$tnet $tnet $tie_c $sx
    }
    return [list $top $x1]
}

# Resistors in series from straight generator segments, standing side by
# side and joined on Metal2 at alternate ends. Both ends of an even chain
# are at the bottom. Returns the right edge.
proc ota::chain {name x ybot w lengths net_a net_b ytrack_a ytrack_b} {
    set step [expr {$w + 0.5 > 1.0 ? $w + 0.5 : 1.0}]
    set n [llength $lengths]
    set i 0
    foreach l $lengths {
        set sx [expr {$x + $i * $step}]
        box [snap $sx]um [snap $ybot]um [snap $sx]um [snap $ybot]um
        magic::gencell sg13g2::rppd ${name}_$i w $w l $l bar 0 guard 0
        set ends($i) [list [expr {$sx + $w / 2.0}] [expr {$ybot + 0.15}] \
                          [expr {$ybot + $l + 0.86 - 0.15}]]
        incr i
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign $ends($i) xa ba ta
        lassign $ends([expr {$i + 1}]) xb bb tb
        set hw [expr {$w / 2.0 - 0.07}]
        if {$i % 2 == 0} {
            set y [expr {min($ta, $tb)}]
        } else {
            set y $ba
        }
        rect m2 [expr {$xa - $hw}] [expr {$y - 0.15}] [expr {$xb + $hw}] [expr {$y + 0.15}]
    }
    lassign $ends(0) xa ba ta
    rect m2 [expr {$xa - 0.1}] [expr {$ytrack_a - 0.15}] [expr {$xa + 0.1}] $ba
    via2_at $xa $ytrack_a
    track res/$net_a $net_a $ytrack_a $xa
    lassign $ends([expr {$n - 1}]) xb bb tb
    if {$n % 2 == 0} {
        rect m2 [expr {$xb - 0.1}] [expr {$ytrack_b - 0.15}] [expr {$xb + 0.1}] $bb
    } else {
        rect m2 [expr {$xb - 0.1}] $tb [expr {$xb + 0.1}] [expr {$ytrack_b + 0.15}]
    }
    via2_at $xb $ytrack_b
    track res/$net_b $net_b $ytrack_b $xb
    return [expr {$x + ($n - 1) * $step + $w}]
}

# Metal4 spines: one vertical line per net joins its tracks in every row
proc ota::spine {net x {extra {}}} {
    variable spines
    dict lappend spines $net [list $x $extra]
}

proc ota::draw_spines {} {
    variable tracks
    variable spines
    dict for {net list} $spines {
        foreach entry $list {
            lassign $entry x extra
            set ys $extra
            dict for {key t} $tracks {
                lassign $t tnet ty x1 x2
                if {$tnet ne $net} continue
                dict set tracks $key [list $tnet $ty [expr {min($x1, $x - 0.15)}] [expr {max($x2, $x + 0.15)}]]
                rect via3 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
                lappend ys $ty
            }
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
            rect m4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        }
    }
}

proc ota::draw_tracks {} {
    variable tracks
    dict for {key t} $tracks {
        lassign $t net y x1 x2
        if {$x2 - $x1 < 0.3} {
            set x1 [expr {($x1 + $x2) / 2.0 - 0.15}]
            set x2 [expr {$x1 + 0.3}]
        }
        rect m3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    }
}

# fingers and columns of an interleaved pair on shared diffusion: drain
# columns alternate between the two nets, so the fingers go A BB AA ... A
proc ota::interleave {nf drain_a drain_b source gate_a gate_b} {
    set columns {}
    set fingers {}
    for {set c 0} {$c <= $nf} {incr c} {
        if {$c % 2} {
            lappend columns $source
        } elseif {($c / 2) % 2 == 0} {
            lappend columns $drain_a
        } else {
            lappend columns $drain_b
        }
    }
    for {set f 0} {$f < $nf} {incr f} {
        set dc [expr {$f % 2 ? $f + 1 : $f}]
        lappend fingers [expr {[lindex $columns $dc] eq $drain_a ? $gate_a : $gate_b}]
    }
    return [list $fingers $columns]
}

proc ota::repeat {count value} {
    return [lrepeat $count $value]
}

proc draw_ota_core {} {
    set ota::tracks [dict create]
    set ota::spines [dict create]
    set ota::straps {}
    set ota::right 0
    load ota_core
    drc off
    box 0 0 0 0

    set x0 6.0
    set rail 2.4

    # resistors over the bottom rail
    set yr [expr {$rail + 0.6}]
    set ytr [list [expr {$yr + 0.3}]]
    for {set i 1} {$i < 8} {incr i} {lappend ytr [expr {$yr + 0.3 + $i * 0.6}]}
    set rbot [expr {[lindex $ytr end] + 0.9}]
    set x $x0
    set x [ota::chain xrn $x $rbot 0.5 [ota::repeat 10 14] ncn vss [lindex $ytr 0] [lindex $ytr 1]]
    set x [ota::chain xrp [expr {$x + 1.5}] $rbot 0.5 [concat [ota::repeat 7 14.43] 14.39] vdd ncp [lindex $ytr 2] [lindex $ytr 3]]
    set x [ota::chain xrc [expr {$x + 1.5}] $rbot 0.5 [concat [ota::repeat 7 14.43] 14.39] nci tail [lindex $ytr 4] [lindex $ytr 5]]
    set rtop [expr {$rbot + 14.43 + 0.86}]
    set xrz_x [expr {$x + 2.0}]
    ota::chain xrz $xrz_x $rbot 2 {9} out ncc [lindex $ytr 6] [expr {$rbot + 9.86 + 0.6}]
    set y [expr {$rtop + 0.8}]

    # NMOS cascodes and mirror
    set d2 {10 2 {vss} {vss vss}}
    set d4 {10 4 {vss} {vss vss}}
    set mn3 {10 2 {vcn vcn} {m1 mir m1}}
    set mn4 {10 2 {vcn vcn} {m2 out m2}}
    set mn8 {10 2 {vcn} {vcn ncn}}
    set mirror [list 10 4 {mir mir mir mir} {m1 vss m2 vss m1}]
    lassign [ota::row n3 n $y $x0 10 [list $d2 $mn3 $mn4 $mn4 $mn3 $d2 $mn8 $d4 $mirror $d4] \
        {vss} {m1 mir out vss m2 vcn ncn} {vcn mir vss}] y

    # vbn rows: tail, threshold, sense and bias sinks
    set g [ota::repeat 12 vbn]
    lassign [ota::row n6 n $y $x0 4 [list [list 4 4 $g {vbn vss tail vss tail vss tail vss tail vss tail vss vcp}]] \
        {vss} {vbn tail vss vcp} {vbn}] y
    set g [concat vss [ota::repeat 12 vbn] vss]
    lassign [ota::row n5 n $y $x0 4 [list [list 4 4 $g {vss vss tail vss catch1 vss sense vss sense vss catch2 vss tail vss vss}]] \
        {vss} {tail catch1 vss sense catch2} {vbn vss}] y
    lassign [ota::row n4 n $y $x0 4 [list [list 4 4 $g {vss vss tail vss catch2 vss sense vss catch1 vss tail vss tail vss vss}]] \
        {vss} {tail catch1 vss sense catch2} {vbn vss}] y

    # input pair, common centroid on one diffusion
    lassign [ota::interleave 16 d1 d2 tail inp inn] fingers columns
    set d1 {20 1 {vss} {vss vss}}
    lassign [ota::row n2 n $y $x0 20 [list $d1 [list 20 1 $fingers $columns] $d1] \
        {vss} {d1 tail vss d2} {inp inn vss}] y

    # input cascodes and catch pair
    set dm {5 0.5 {vss} {vss vss}}
    set mc1 {5 0.5 {vci vci vci vci} {d1 fold1 d1 fold1 d1}}
    set mc2 {5 0.5 {vci vci vci vci} {d2 fold2 d2 fold2 d2}}
    set mc3 {5 0.5 {vci} {vci nci}}
    set mk1 {4 0.5 {fold1} {sense1 sense}}
    set mk2 {4 0.5 {fold2} {sense sense2}}
    lassign [ota::row n1 n $y $x0 5 [list $dm $mc1 $mc2 $mc2 $mc1 $dm $mc3 $mk1 $mk2] \
        {vss sense sense1 sense2} {d1 fold1 vci vss nci fold2 d2} {vci fold1 fold2 vss}] y
    set nmos_top $y

    # PMOS rows, one n-well
    set y [expr {$y + 1.5}]
    set pmos_bot $y
    set mi1 {1 0.2 {catch1 catch1 catch1 catch1 catch1} {fold1 vdd fold1 vdd fold1 vdd}}
    set mi2 {1 0.2 {catch1 catch1 catch1 catch1 catch1} {fold2 vdd fold2 vdd fold2 vdd}}
    set mi3 {1 0.2 {catch2 catch2 catch2 catch2 catch2} {fold1 vdd fold1 vdd fold1 vdd}}
    set mi4 {1 0.2 {catch2 catch2 catch2 catch2 catch2} {fold2 vdd fold2 vdd fold2 vdd}}
    set md1 {1 0.2 {catch1} {catch1 vdd}}
    set md2 {1 0.2 {catch2} {vdd catch2}}
    set mq1 {4 0.5 {sense1 sense1 sense1 sense1} {catch1 vdd catch1 vdd catch1}}
    set mq2 {4 0.5 {sense2 sense2 sense2 sense2} {catch2 vdd catch2 vdd catch2}}
    set ms1 {4 0.5 {sense1 sense1} {sense1 vdd sense1}}
    set ms2 {4 0.5 {sense2 sense2} {sense2 vdd sense2}}
    lassign [ota::row pc p $y $x0 4 [list $mi1 $mi2 $mi3 $mi4 $md1 $md2 $mq1 $mq2 $ms1 $ms2] \
        {vdd fold1 fold2 catch1 catch2 sense1 sense2} {vdd} {catch1 catch2 sense1 sense2}] y

    set dl {10 1 {vdd} {vdd vdd}}
    set mp3 {10 1 {vcp vcp vcp vcp} {mir fold1 mir fold1 mir}}
    set mp4 {10 1 {vcp vcp vcp vcp} {out fold2 out fold2 out}}
    set mp7 {10 1 {vcp vcp vcp vcp vcp} {vcp ncp vcp ncp vcp ncp}}
    lassign [ota::row pb p $y $x0 10 [list $dl $mp3 $mp4 $mp4 $mp3 $mp3 $mp4 $mp4 $mp3 $dl $mp7] \
        {vdd} {mir fold1 out vdd fold2 vcp ncp} {vcp vdd}] y

    lassign [ota::interleave 28 fold1 fold2 vdd ib ib] fingers columns
    set dl {10 0.8 {vdd} {vdd vdd}}
    lassign [ota::row pa p $y $x0 10 [list $dl {10 0.8 {ib} {vbn vdd}} {10 0.8 {ib} {vdd vcn}} \
        [list 10 0.8 $fingers $columns] {10 0.8 {ib} {vci vdd}} {10 0.8 {ib} {ib vdd}} $dl] \
        {vdd} {vbn fold1 vdd ib fold2 vcn vci} {ib vdd}] y
    set pmos_top [expr {$y + 0.5}]

    ota::finish $y $nmos_top $pmos_bot $ytr $rbot
}

# caps, rails, spines and ports
proc ota::finish {rows_top nmos_top pmos_bot ytr rbot} {
    variable right
    variable straps
    variable tracks
    set rail 2.4
    set xt [expr {max($right, [lindex [ota::track_span] 1] + 0.5)}]

    # bias capacitors, one column, top plates brought out through TopMetal1
    set c1x [expr {$xt + 4.0}]
    set y [expr {$rows_top - 0.5}]
    set c1w 0
    foreach {name size top bottom} {xcbp 18 vdd ib  xccp 18 vcp vdd  xccn 18 vcn vss \
                                    xcci 18 vci tail  xcrc 25 nci tail} {
        set s [expr {$size + 1.2}]
        set y [expr {$y - $s}]
        box [snap $c1x]um [snap $y]um [snap $c1x]um [snap $y]um
        magic::gencell sg13g2::cap_cmim $name w $size l $size
        set c1w [expr {max($c1w, $s)}]
        set yb [expr {$y + 0.3 * $s}]
        set yt [expr {$y + 0.7 * $s}]
        lappend straps [list $bottom $yb [expr {$c1x + 1.0}]]
        set xv [expr {$xt + 1.5}]
        rect m6 [expr {$xv - 1.0}] [expr {$yt - 1.0}] [expr {$c1x + $s / 2.0}] [expr {$yt + 1.0}]
        rect via5 [expr {$xv - 0.6}] [expr {$yt - 0.6}] [expr {$xv + 0.6}] [expr {$yt + 0.6}]
        lappend straps [list $top $yt [expr {$xv + 0.6}]]
        set y [expr {$y - 1.6}]
    }

    # compensation capacitor, four plates on one Metal5 sheet tied to the vss rail
    set c2x [expr {$c1x + $c1w + 3.0}]
    set s [expr {27.5 + 1.2}]
    set y [expr {$rail + 1.6}]
    set ys {}
    foreach name {xcc1 xcc2 xcc3 xcc4} {
        box [snap $c2x]um [snap $y]um [snap $c2x]um [snap $y]um
        magic::gencell sg13g2::cap_cmim $name w 27.5 l 27.5
        lappend ys $y
        set y [expr {$y + $s + 1.6}]
    }
    set c2_top [expr {$y - 1.6}]
    rect m5 $c2x 0.4 [expr {$c2x + $s}] $c2_top
    for {set vx [expr {$c2x + 1.0}]} {$vx < $c2x + $s - 1.0} {set vx [expr {$vx + 2.0}]} {
        rect via4 $vx 0.9 [expr {$vx + 0.3}] 1.2
        rect via3 $vx 0.9 [expr {$vx + 0.3}] 1.2
        rect m4 [expr {$vx - 0.05}] 0.8 [expr {$vx + 0.35}] 1.3
    }
    set cx [expr {$c2x + $s / 2.0}]
    rect m6 [expr {$cx - 1.0}] [expr {[lindex $ytr 0] + 10.0}] [expr {$cx + 1.0}] [expr {[lindex $ys end] + $s / 2.0}]

    # ncc from the zero resistor to the plates' TopMetal1
    set yn [expr {$rbot + 9.86 + 0.6}]
    set xn [expr {$c2x - 1.5}]
    track res/ncc ncc $yn $xn
    rect via3 [expr {$xn - 0.15}] [expr {$yn - 0.15}] [expr {$xn + 0.15}] [expr {$yn + 0.15}]
    rect m4 [expr {$xn - 0.6}] [expr {$yn - 0.6}] [expr {$xn + 0.6}] [expr {$yn + 0.6}]
    rect via4 [expr {$xn - 0.15}] [expr {$yn - 0.15}] [expr {$xn + 0.15}] [expr {$yn + 0.15}]
    rect m5 [expr {$xn - 0.6}] [expr {$yn - 0.6}] [expr {$xn + 0.6}] [expr {$yn + 0.6}]
    rect via5 [expr {$xn - 0.6}] [expr {$yn - 0.6}] [expr {$xn + 0.6}] [expr {$yn + 0.6}]
    rect m6 [expr {$xn - 1.0}] [expr {$yn - 1.0}] [expr {$cx + 1.0}] [expr {$yn + 1.0}]

    # rails
    set width [expr {$c2x + $s + 1.0}]
    set height [expr {max($rows_top, $c2_top) + 1.0 + $rail}]
    set ytop [expr {$height - $rail}]
    rect psd 0.2 0.4 [expr {$width - 0.2}] [expr {$rail - 0.4}]
    rect psc 0.4 0.6 [expr {$width - 0.4}] [expr {$rail - 0.6}]
    rect m1 0 0 $width $rail
    rect m3 0 0 $width $rail
    rect nwell 0 [expr {$pmos_bot - 0.5}] [expr {$xt + 0.5}] $height
    rect nwell 0 $ytop $width $height
    rect nsd 0.5 [expr {$ytop + 0.5}] [expr {$width - 0.5}] [expr {$height - 0.5}]
    rect nsc 0.7 [expr {$ytop + 0.7}] [expr {$width - 0.7}] [expr {$height - 0.7}]
    rect m1 0 $ytop $width $height
    rect m3 0 $ytop $width $height
    for {set vx 1.0} {$vx < $width - 1.0} {set vx [expr {$vx + 3.0}]} {
        foreach yc [list [expr {$rail / 2.0}] [expr {$ytop + $rail / 2.0}]] {
            rect via1 $vx [expr {$yc - 0.5}] [expr {$vx + 0.3}] [expr {$yc + 0.5}]
            rect via2 $vx [expr {$yc - 0.5}] [expr {$vx + 0.3}] [expr {$yc + 0.5}]
        }
    }
    track rail/vss vss [expr {$rail / 2.0}] 0.15
    track rail/vdd vdd [expr {$ytop + $rail / 2.0}] 0.15

    # spines: power and ports on fixed lines, the rest placed near their tracks
    spine inn 1.0 [list [expr {$height - 0.15}]]
    spine vss 2.0
    spine out 3.0 [list [expr {$height - 0.15}]]
    spine vdd [expr {$xt - 0.3}]
    set fixed [dict keys $ota::spines]
    set used {}
    dict for {net list} $ota::spines {
        foreach entry $list {
            lassign $entry x extra
            lassign [net_range $net $extra] y1 y2 xm
            lappend used [list $x $y1 $y2]
        }
    }
    foreach net [lsort [net_list]] {
        if {$net in $fixed} continue
        set extra {}
        foreach st $straps {
            if {[lindex $st 0] eq $net} {lappend extra [lindex $st 1]}
        }
        set count [expr {[llength $extra] + [llength [net_tracks $net]]}]
        if {$count < 2} continue
        lassign [net_range $net $extra] y1 y2 xm
        set xm [expr {min(max($xm, 6.5), $xt - 1.5)}]
        for {set i 0} {$i < 200} {incr i} {
            set x [expr {$xm + (($i % 2) ? 1 : -1) * (($i + 1) / 2) * 0.75}]
            if {$x < 6.0 || $x > $xt - 1.0} continue
            set clash 0
            foreach u $used {
                lassign $u ux uy1 uy2
                if {abs($ux - $x) < 0.75 && $y1 < $uy2 + 1.0 && $y2 > $uy1 - 1.0} {set clash 1; break}
            }
            if {!$clash} break
        }
        lappend used [list $x $y1 $y2]
        spine $net [snap $x] $extra
    }

    # Metal5 straps to the capacitors
    dict for {net list} $ota::spines {
        lassign [lindex $list 0] x
        foreach st $straps {
            lassign $st snet sy sx
            if {$snet ne $net} continue
            rect m5 [expr {$x - 0.3}] [expr {$sy - 0.3}] $sx [expr {$sy + 0.3}]
            rect via4 [expr {$x - 0.15}] [expr {$sy - 0.15}] [expr {$x + 0.15}] [expr {$sy + 0.15}]
        }
    }

    # port ends of the edge tracks
    foreach key [dict keys $tracks] {
        lassign [dict get $tracks $key] net y x1 x2
        if {$key in {n2/ginp pa/gib}} {
            dict set tracks $key [list $net $y 0.15 $x2]
        }
    }
    draw_spines
    draw_tracks

    foreach {net layer x1 y1 x2 y2} [list \
            vdd m3 0 $ytop $width $height \
            vss m3 0 0 $width $rail \
            inn m4 0.7 [expr {$height - 1.0}] 1.3 $height \
            out m4 2.7 [expr {$height - 1.0}] 3.3 $height \
            inp m3 0 [expr {[lindex [dict get $tracks n2/ginp] 1] - 0.15}] 0.6 [expr {[lindex [dict get $tracks n2/ginp] 1] + 0.15}] \
            ib m3 0 [expr {[lindex [dict get $tracks pa/gib] 1] - 0.15}] 0.6 [expr {[lindex [dict get $tracks pa/gib] 1] + 0.15}]] {
        rect $layer $x1 $y1 $x2 $y2
        label $net FreeSans 0.2um 0 0 0 c $layer
        port make
        puts "pin $net $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]"
    }

    # inner nets of the schematic's subcircuit, labelled on one of their tracks
    set inner {fold1 fold2 d1 d2 tail mir m1 m2 ncc sense sense1 sense2 catch1 catch2}
    foreach net $inner {
        set t [lindex [net_tracks $net] 0]
        lassign $t tnet y x1 x2
        rect m3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.45}] [expr {$y + 0.15}]
        label $net FreeSans 0.2um 0 0 0 c m3
        port make
    }
    set order 1
    foreach net [concat {inp inn out ib vdd vss} $inner] {
        port $net index $order
        incr order
    }
    puts "ota_core: [snap $width] x [snap $height] um"
}

proc ota::track_span {} {
    variable tracks
    set x1 1e9
    set x2 -1e9
    dict for {key t} $tracks {
        set x1 [expr {min($x1, [lindex $t 2])}]
        set x2 [expr {max($x2, [lindex $t 3])}]
    }
    return [list $x1 $x2]
}

proc ota::net_tracks {net} {
    variable tracks
    set out {}
    dict for {key t} $tracks {
        if {[lindex $t 0] eq $net} {lappend out $t}
    }
    return $out
}

proc ota::net_list {} {
    variable tracks
    variable straps
    set nets {}
    dict for {key t} $tracks {lappend nets [lindex $t 0]}
    foreach st $straps {lappend nets [lindex $st 0]}
    return [lsort -unique $nets]
}

proc ota::net_range {net extra} {
    set ys $extra
    set xs {}
    foreach t [net_tracks $net] {
        lappend ys [lindex $t 1]
        lappend xs [expr {([lindex $t 2] + [lindex $t 3]) / 2.0}]
    }
    if {[llength $xs] == 0} {set xs {10}}
    set xm [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $xm]
}
