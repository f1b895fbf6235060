# Drawing helpers shared by the layout scripts, coordinates in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# device cell with its lower-left corner at x y, returns its bounding box
proc device {generator name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

# via stack between two metal levels over a square of side size centred at x y
# Each via type paints the metal on both sides, so a stack of vias is enough.
proc via_stack {from to x y {size 0.4}} {
    set vias {1 via1 2 via2 3 via3 4 via4}
    set half [expr {$size / 2.0}]
    for {set level $from} {$level < $to} {incr level} {
        rect [dict get $vias $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# port rectangles of a saved cell, name -> {layer x1 y1 x2 y2} in um
proc cell_pins {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set scale 0.01
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^[fr]label (\S+) (\S+ \S+ \S+ \S+) \S+(?: \S+ \S+ \S+ \S+ \S+)? (\S+)$} $line -> layer corners name]} {
            set box [lmap value $corners {expr {$value * $scale}}]
            dict set pins $name [list $layer {*}$box]
        }
    }
    if {[dict size $pins] == 0} {
        error "layout: no ports in $path"
    }
    return $pins
}
