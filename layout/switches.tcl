# Switch row of the high-Q biquad: transmission gates between two clock buses, nets on tracks
#
# From the bottom: vss rail with its substrate ties, the NMOS clock bus, the NMOS devices, the
# signal tracks, the PMOS devices, the PMOS clock bus, and the vdd rail with its well ties.
# Source and drain of each NMOS run up on Metal2 into the PMOS above it, so both devices of a
# gate share their two Metal2 stripes, and each stripe drops a Via2 on the track of its net.
# The signal tracks are painted last by draw_tracks, once every connection to them is known.

namespace eval switches {
    variable pitch 3.0
    variable track_pitch 0.8
    variable track_width 0.4
    variable clock_nmos {p1 p2 p1d p2d}
    variable clock_pmos {p1b p2b p1db p2db}

    # track centres by net, filled by draw_row
    variable track_y {}
    variable clock_y {}
    variable extent {}
    variable top 0.0
}

# widen a track's span to reach x
proc switches::touch {net x} {
    variable extent
    if {[dict exists $extent $net]} {
        lassign [dict get $extent $net] low high
        dict set extent $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set extent $net [list $x $x]
    }
}

# signal tracks, each only as long as its connections need; the vss shields run the whole row
proc switches::draw_tracks {x0 x1} {
    variable track_y
    variable extent
    variable track_width
    set half [expr {$track_width / 2.0}]
    dict for {net ys} $track_y {
        if {$net in {vss_rail vdd_rail}} {
            continue
        }
        if {$net eq "vss"} {
            set low $x0
            set high $x1
        } elseif {[dict exists $extent $net]} {
            lassign [dict get $extent $net] low high
            set low [expr {max($x0, $low - 0.6)}]
            set high [expr {min($x1, $high + 0.6)}]
        } else {
            error "layout: track $net has no connection"
        }
        foreach y $ys {
            rect metal3 $low [expr {$y - $half}] $high [expr {$y + $half}]
        }
    }
}

# stripes of a single-finger device, relative to its cell's lower-left corner
# NMOS with its gate contact below, PMOS with its gate contact above, both at L = 0.5 um.
proc switches::nmos_geometry {width} {
    return [dict create stripes {0.15 1.03} stripe_low 0.40 stripe_high [expr {0.34 + $width}] \
        gate_x 0.59 gate_low 0.005 gate_high 0.295 height [expr {$width + 0.55}]]
}

proc switches::pmos_geometry {width} {
    return [dict create stripes {0.46 1.34} stripe_low 0.275 stripe_high [expr {0.215 + $width}] \
        gate_x 0.90 gate_low [expr {$width + 0.385}] gate_high [expr {$width + 0.675}] \
        height [expr {$width + 0.68}]]
}

# switches: list of {name a b on onb wn wp x}; tracks: nets from the bottom; x0 x1 the row's span
proc switches::draw_row {switches tracks x0 x1 y0} {
    variable pitch
    variable track_pitch
    variable track_width
    variable clock_nmos
    variable clock_pmos
    variable track_y
    variable clock_y
    variable top
    set half [expr {$track_width / 2.0}]

    # vss rail and substrate ties
    rect metal1 $x0 $y0 $x1 [expr {$y0 + 1.6}]
    rect psd [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y0 + 1.4}]
    rect psc [expr {$x0 + 1.2}] [expr {$y0 + 0.4}] [expr {$x1 - 0.4}] [expr {$y0 + 1.2}]
    dict set track_y vss_rail [expr {$y0 + 0.8}]

    # NMOS clock bus
    set y [expr {$y0 + 2.4}]
    foreach net $clock_nmos {
        rect metal3 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
        dict set clock_y $net $y
        set y [expr {$y + $track_pitch}]
    }

    # NMOS devices
    set nmos_y [expr {$y + 0.4}]
    set nmos_top $nmos_y
    foreach switch $switches {
        lassign $switch name a b on onb wn wp x
        device sg13_lv_nmos ${name}_n $x $nmos_y w $wn l 0.5 nf 1 topc 0 botc 1
        set geometry [nmos_geometry $wn]
        set nmos_top [expr {max($nmos_top, $nmos_y + [dict get $geometry height])}]
    }

    # signal tracks
    set y [expr {$nmos_top + 0.8}]
    foreach net $tracks {
        if {![dict exists $track_y $net]} {
            dict set track_y $net {}
        }
        dict lappend track_y $net $y
        set y [expr {$y + $track_pitch}]
    }

    # PMOS devices, aligned so that their stripes continue the NMOS ones
    set pmos_y [expr {$y + 0.2}]
    set pmos_top $pmos_y
    foreach switch $switches {
        lassign $switch name a b on onb wn wp x
        set px [expr {$x - 0.31}]
        device sg13_lv_pmos ${name}_p $px $pmos_y w $wp l 0.5 nf 1 topc 1 botc 0
        set geometry [pmos_geometry $wp]
        set pmos_top [expr {max($pmos_top, $pmos_y + [dict get $geometry height])}]
    }

    # PMOS clock bus
    set y [expr {$pmos_top + 0.6}]
    foreach net $clock_pmos {
        rect metal3 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
        dict set clock_y $net $y
        set y [expr {$y + $track_pitch}]
    }

    # vdd rail with its well ties, one well over the whole PMOS half
    set rail_y [expr {$y}]
    rect nwell [expr {$x0 - 0.3}] [expr {$pmos_y - 0.4}] [expr {$x1 + 0.3}] [expr {$rail_y + 1.9}]
    rect metal1 $x0 [expr {$rail_y}] $x1 [expr {$rail_y + 1.6}]
    rect nsd [expr {$x0 + 0.2}] [expr {$rail_y + 0.2}] [expr {$x1 - 0.2}] [expr {$rail_y + 1.4}]
    rect nsc [expr {$x0 + 3.5}] [expr {$rail_y + 0.4}] [expr {$x1 - 0.4}] [expr {$rail_y + 1.2}]
    dict set track_y vdd_rail [expr {$rail_y + 0.8}]
    set top [expr {$rail_y + 1.6}]

    # shield tracks down to the vss rail at the left end
    if {[dict exists $track_y vss]} {
        set shield_top [tcl::mathfunc::max {*}[dict get $track_y vss]]
        rect metal2 [expr {$x0 + 0.4}] [expr {$y0 + 0.3}] [expr {$x0 + 0.8}] [expr {$shield_top + 0.2}]
        rect via1 [expr {$x0 + 0.4}] [expr {$y0 + 0.4}] [expr {$x0 + 0.8}] [expr {$y0 + 1.2}]
        foreach ty [dict get $track_y vss] {
            rect via2 [expr {$x0 + 0.5}] [expr {$ty - 0.1}] [expr {$x0 + 0.7}] [expr {$ty + 0.1}]
        }
    }

    # stripes, gate drops and track vias
    foreach switch $switches {
        lassign $switch name a b on onb wn wp x
        set ngeometry [nmos_geometry $wn]
        set pgeometry [pmos_geometry $wp]
        set px [expr {$x - 0.31}]
        foreach offset [dict get $ngeometry stripes] net [list $a $b] {
            set sx [expr {$x + $offset}]
            rect metal2 [expr {$sx - 0.1}] [expr {$nmos_y + [dict get $ngeometry stripe_low]}] \
                [expr {$sx + 0.1}] [expr {$pmos_y + [dict get $pgeometry stripe_high]}]
            foreach ty [dict get $track_y $net] {
                rect via2 [expr {$sx - 0.1}] [expr {$ty - 0.1}] [expr {$sx + 0.1}] [expr {$ty + 0.1}]
            }
            touch $net $sx
        }

        # NMOS gate down to its clock line
        set gx [expr {$x + [dict get $ngeometry gate_x]}]
        set cy [dict get $clock_y $on]
        rect metal2 [expr {$gx - 0.14}] [expr {$cy - 0.2}] [expr {$gx + 0.14}] [expr {$nmos_y + [dict get $ngeometry gate_high]}]
        rect via2 [expr {$gx - 0.1}] [expr {$cy - 0.1}] [expr {$gx + 0.1}] [expr {$cy + 0.1}]

        # PMOS gate up to its clock line
        set gx [expr {$px + [dict get $pgeometry gate_x]}]
        set cy [dict get $clock_y $onb]
        rect metal2 [expr {$gx - 0.14}] [expr {$pmos_y + [dict get $pgeometry gate_low]}] [expr {$gx + 0.14}] [expr {$cy + 0.2}]
        rect via2 [expr {$gx - 0.1}] [expr {$cy - 0.1}] [expr {$gx + 0.1}] [expr {$cy + 0.1}]
    }
    return $top
}
