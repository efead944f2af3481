# farrail layout helpers

# Set the box from two corners in um
proc area {x0 y0 x1 y1} {
    box values {*}[lmap value [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]] { format %.3fum $value }]
}

# Paint a rectangle, corners in um
proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

# Draw via1, via2 or via3 centred on a point, with the kit's enclosures
proc via {level x y} {
    set half [expr {[dict get {1 0.26 2 0.28 3 0.32} $level] / 2.0}]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${level}_draw
}

# Fill a rectangle with an array of mcon, via1, via2 or via3 cuts and their enclosures
proc cuts {kind x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    sky130::${kind}_draw
}

# Label a port on the metal under a rectangle, corners in um (a point where both corners agree)
proc port_label {name layer x0 y0 x1 y1 use class} {
    area $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    port use $use
    port class $class
}

# Draw a tap ring on the ring centre line, in a cell of its own, with met1 on all four sides
proc tap_ring {name kind x0 y0 x1 y1} {
    if {$kind eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    set parent [cellname list self]
    load $name
    box values 0 0 0 0
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]

    # Stop each side's contacts 0.4 um short of the corners, where they would crowd the other side's
    set across [expr {100.0 * (1 - 0.8 / ($width - 0.17))}]
    set along [expr {100.0 * (1 - 0.8 / ($height - 0.17))}]
    sky130::guard_ring $width $height [dict merge $sky130::ruleset $types \
        [list viagt $across viagb $across viagl $along viagr $along]]
    property FIXED_BBOX ""
    load $parent
    select cell [getcell $name child 0 0 parent [expr {($x0 + $x1) / 2.0}]um [expr {($y0 + $y1) / 2.0}]um]
    identify $name
    select clear
}
