# cap_cmim unit arrays with one remainder square per capacitor

namespace eval ::unitcaps {
    # cap_cmim in the kit's ngspice model (CJ and CJSW of cmim_core)
    variable area_ff 1.5
    variable perimeter_ff 0.04

    # layout rules MIM.a (width 1.14 um) and MIM.f (area 1.30 um2), with
    # sides on the 5 nm grid
    variable grid_um 0.005
    variable min_width_um 1.14
    variable min_area_um2 1.30
}

proc ::unitcaps::square_ff {side} {
    variable area_ff
    variable perimeter_ff
    expr {$area_ff*$side*$side + 4.0*$perimeter_ff*$side}
}

proc ::unitcaps::on_grid {side} {
    variable grid_um
    expr {round($side/$grid_um)*$grid_um}
}

# Smallest square that meets both MIM.a and MIM.f
proc ::unitcaps::min_side {} {
    variable grid_um
    variable min_width_um
    variable min_area_um2
    set side [expr {max($min_width_um, sqrt($min_area_um2))}]
    expr {ceil($side/$grid_um - 1e-9)*$grid_um}
}

# Grid side whose square comes nearest to target_ff
proc ::unitcaps::side_for {target_ff} {
    variable area_ff
    variable perimeter_ff
    variable grid_um
    set b [expr {4.0*$perimeter_ff}]
    set exact [expr {(-$b + sqrt($b*$b + 4.0*$area_ff*$target_ff))/(2.0*$area_ff)}]
    set low [expr {floor($exact/$grid_um)*$grid_um}]
    set high [expr {$low + $grid_um}]
    if {abs([square_ff $high] - $target_ff) < abs([square_ff $low] - $target_ff)} {
        return [on_grid $high]
    }
    return [on_grid $low]
}

# Whole units plus one remainder square for a capacitor of the given units.
# A remainder below the smallest legal square is folded into one unit fewer.
proc ::unitcaps::realise {units unit_side} {
    if {![string is double -strict $units]} {
        error "capacitor value \"$units\" is not a number"
    }
    if {$units < 1.0 - 1e-9} {
        error "capacitor of $units units is below one unit"
    }
    set unit_ff [square_ff $unit_side]
    set n [expr {int(floor($units + 1e-9))}]
    set rest [expr {($units - $n)*$unit_ff}]
    if {abs($units - round($units)) < 1e-9} {
        set n [expr {int(round($units))}]
        return [dict create n $n remainder_side 0.0 \
                realised_ff [expr {$n*$unit_ff}]]
    }
    if {$rest < [square_ff [min_side]]} {
        incr n -1
        set rest [expr {$rest + $unit_ff}]
    }
    set side [side_for $rest]
    if {$side < [min_side]} {
        set side [min_side]
    }
    dict create n $n remainder_side $side \
            realised_ff [expr {$n*$unit_ff + [square_ff $side]}]
}

# Number with the trailing zeros of a fixed-point form removed
proc ::unitcaps::micron {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return "${text}u"
}

# One subcircuit per capacitor, plus plate (PLUS) always on the port "top"
proc ::unitcaps::subcircuit {name n side unit_side} {
    set lines [list ".subckt $name top bottom"]
    for {set i 1} {$i <= $n} {incr i} {
        lappend lines "xu$i top bottom cap_cmim w=[micron $unit_side] l=[micron $unit_side]"
    }
    if {$side > 0.0} {
        lappend lines "xr top bottom cap_cmim w=[micron $side] l=[micron $side]"
    }
    lappend lines ".ends $name"
    join $lines \n
}
