# farrail top cell

set folder build/layout
set gds $folder/farrail.gds
set lef $folder/farrail.lef

# Stop the session with a line that the build's log check finds
proc fail {message} {
    puts "Error: farrail: $message"
    quit -noprompt
}

source [file join [file dirname [info script]] draw.tcl]

# Read the three leaves as drawn
foreach leaf {core pass div} {
    set file $folder/farrail_$leaf.gds
    if {![file exists $file] || [file size $file] == 0} { fail "$file is missing; build the leaves first" }
    gds read $file
}

load farrail
box values 0um 0um 1um 1um
set per_um [lindex [box values] 2]

proc um {value} {
    return [expr {$value / double($::per_um)}]
}

# Return a leaf's bounding box in um
proc bounds {cell} {
    load $cell
    select top cell
    set box [lmap value [box values] { um $value }]
    select clear
    return $box
}

# Return a leaf's pin as its layer and the metal rectangle under its label, in the leaf's um
proc leaf_pin {cell name} {
    load $cell
    select top cell
    findlabel $name
    select clear
    select area label

    # Pair each label with its layer; setlabel repeats every text once for each of its attributes
    set texts {}
    foreach text [setlabel text] { if {$text ni $texts} { lappend texts $text } }
    set layers [setlabel layer]
    set index [lsearch -exact $texts $name]
    if {[llength $layers] == 1} { set index [expr {$index < 0 ? -1 : 0}] }
    if {$index < 0 || ([llength $layers] > 1 && [llength $texts] != [llength $layers])} {
        fail "$cell has no label $name that can be told apart (found: $texts on $layers)"
    }
    set layer [lindex $layers $index]
    select clear
    return [metal_under $cell $name $layer]
}

# Return the layer and rectangle of metal that grows from the box, which sits on a label, in um
proc metal_under {cell name layer} {
    select chunk $layer
    set rectangle [lmap value [select bbox] { um $value }]
    select clear
    lassign $rectangle x0 y0 x1 y1
    if {$x1 - $x0 < 0.1 || $y1 - $y0 < 0.1} { fail "no $layer under the label $name of $cell" }
    return [list $layer {*}$rectangle]
}


# Return every rectangle of metal under a leaf's labels of one name, each as its layer and rectangle
proc leaf_pins {cell name} {
    lassign [bounds $cell] x0 y0 x1 y1
    area [expr {$x0 - 1.0}] [expr {$y0 - 1.0}] [expr {$x1 + 1.0}] [expr {$y1 + 1.0}]
    select area labels

    # Take every other text and box, since setlabel repeats those once for each of a label's attributes
    set texts [setlabel text]
    set boxes [setlabel box]
    set layers [setlabel layer]
    if {[llength $texts] != 2 * [llength $layers] || [llength $boxes] != [llength $texts]} {
        fail "the labels of $cell can't be paired with their layers"
    }
    set points {}
    foreach layer $layers {text -} $texts {point -} $boxes {
        if {$text eq $name} { lappend points [list $layer {*}[lrange $point 0 1]] }
    }
    select clear
    set found {}
    foreach entry [lsort -unique $points] {
        lassign $entry layer x y
        area [um $x] [um $y] [um $x] [um $y]
        lappend found [metal_under $cell $name $layer]
    }
    if {$found eq ""} { fail "$cell has no label $name" }
    return $found
}


# ---- Leaves: their sizes and pins
puts "farrail: leaves"

set pins(core) {VIN VSS VOUT VREF IBIAS EN FB GATE RN}
set pins(pass) {VIN VOUT GATE RN}
set pins(div) {VOUT FB VSS}
foreach leaf {core pass div} {
    set box($leaf) [bounds farrail_$leaf]
    foreach name $pins($leaf) { set pin($leaf,$name) [leaf_pin farrail_$leaf $name] }
    lassign $box($leaf) x0 y0 x1 y1
    puts [format "farrail: farrail_%s is %.2f x %.2f um" $leaf [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}
set sheets [leaf_pins farrail_pass VIN]
set ring [lindex [leaf_pins farrail_pass SUB] 0]
load farrail

# Return a placed pin's layer and rectangle in the top cell's um
proc placed {leaf name} {
    global pin origin
    lassign $pin($leaf,$name) layer x0 y0 x1 y1
    lassign $origin($leaf) dx dy
    return [list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc centre_y {leaf name} {
    lassign [placed $leaf $name] layer x0 y0 x1 y1
    return [expr {($y0 + $y1) / 2.0}]
}


# ---- Floorplan: the core at the origin, the pass device and the divider beyond a channel on its right
puts "farrail: floorplan"

# Columns in the channel, from the core outwards, 1.6 um apart
set columns {VSS FB VOUT VIN}
set pitch 1.6
set channel [expr {$pitch * ([llength $columns] + 1) + 1.0}]

lassign $box(core) x0 y0 x1 y1
set origin(core) [list [expr {-$x0}] [expr {-$y0}]]
set core_right [expr {$x1 - $x0}]
set core_top [expr {$y1 - $y0}]
set leaf_left [expr {$core_right + $channel}]
set index 0
foreach net $columns { set column($net) [expr {$core_right + $pitch * [incr index]}] }

# Put the pass device's GATE in line with the core's, so GATE runs straight across
lassign $box(pass) x0 y0 x1 y1
set gate_y [centre_y core GATE]
set origin(pass) [list 0 0]
set shift [expr {$gate_y - [centre_y pass GATE]}]
set origin(pass) [list [expr {$leaf_left - $x0}] $shift]
set pass_bottom [expr {$y0 + $shift}]

# Put the divider under the pass device, with room between them for a track for each of its pins
lassign $box(div) x0 y0 x1 y1
set step 1.2
set div_top [expr {$pass_bottom - $step * ([llength $pins(div)] + 1.5)}]
set origin(div) [list [expr {$leaf_left - $x0}] [expr {$div_top - $y1}]]
if {$y0 + $div_top - $y1 < 0.0} { fail "the divider does not fit under the pass device" }

# Place the leaves
foreach leaf {core pass div} {
    lassign $origin($leaf) dx dy
    select cell [getcell farrail_$leaf child 0 0 parent ${dx}um ${dy}um]
    identify X$leaf
    select clear
}
set right 0.0
foreach leaf {pass div} {
    set right [expr {max($right, [lindex $box($leaf) 2] + [lindex $origin($leaf) 0])}]
}
# Leave a column beyond the pass device for the bar that joins its two VIN sheets
set vin_bar 3.0
set right [expr {$right + 0.5 + $vin_bar}]


# ---- Signals across the channel

# Join a core pin to a pass device pin: met2 out of the core to a column, up or down it, and met2 in
proc bridge {net leaf {riser m3}} {
    global column leaf_left
    lassign [placed core $net] layer x0 y0 x1 y1
    set from [expr {($y0 + $y1) / 2.0}]
    set to [centre_y $leaf $net]
    set x $column($net)
    rect m2 $x1 [expr {$from - 0.2}] [expr {$x + 0.2}] [expr {$from + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$to - 0.2}] [expr {$leaf_left + 0.5}] [expr {$to + 0.2}]
    if {abs($to - $from) < 0.01} return
    if {$riser eq "m2"} {
        rect m2 [expr {$x - 0.2}] [expr {min($from, $to) - 0.2}] [expr {$x + 0.2}] [expr {max($from, $to) + 0.2}]
    } else {
        rect m3 [expr {$x - 0.2}] [expr {min($from, $to) - 0.2}] [expr {$x + 0.2}] [expr {max($from, $to) + 0.2}]
        foreach y [list $from $to] { cuts via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    }
}

# GATE runs straight; RN steps on met2, since it meets the pass device's VOUT sheet on met3
set column(GATE) [expr {$leaf_left - 1.0}]
set column(RN) [expr {$leaf_left - 1.0}]
bridge GATE pass m2
bridge RN pass m2

# Lift each divider pin (on its top edge) to a met2 track of its own, the rightmost pin to the lowest
# track, so that the met3 risers cross only the tracks of pins further right
set order [lsort -real -decreasing -index 1 [lmap net $pins(div) { list $net [lindex [placed div $net] 1] }]]
set index 0
foreach item $order {
    set net [lindex $item 0]
    lassign [placed div $net] layer x0 y0 x1 y1
    if {abs($y1 - $div_top) > 0.5} { fail "the divider's $net pin ($y0 to $y1) is not on its top edge ($div_top)" }
    set x [expr {($x0 + $x1) / 2.0}]
    set y [expr {$div_top + $step * [incr index]}]

    # Carry the pin on its own layer just past the edge, then change to met3 there
    set lift [expr {$div_top + 0.35}]
    rect $layer [expr {$x - 0.3}] [expr {$y1 - 0.1}] [expr {$x + 0.3}] [expr {$lift + 0.25}]
    if {$layer ne "metal3"} { cuts via2 [expr {$x - 0.2}] [expr {$lift - 0.2}] [expr {$x + 0.2}] [expr {$lift + 0.2}] }
    rect m3 [expr {$x - 0.3}] [expr {$lift - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    cuts via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$column($net) - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    cuts via2 [expr {$column($net) - 0.2}] [expr {$y - 0.2}] [expr {$column($net) + 0.2}] [expr {$y + 0.2}]
    set track($net) $y
}

# Take the core's FB out to its column and up it to the divider's track
lassign [placed core FB] layer x0 y0 x1 y1
set y [expr {($y0 + $y1) / 2.0}]
set x $column(FB)
rect m2 $x1 [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
cuts via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
rect m3 [expr {$x - 0.3}] [expr {min($y, $track(FB)) - 0.3}] [expr {$x + 0.3}] [expr {max($y, $track(FB)) + 0.3}]


# ---- VSS: a column from the bottom edge to the core and the divider
puts "farrail: VSS, VOUT and VIN"

set x $column(VSS)
set y [centre_y core VSS]
rect m3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {max($y, $track(VSS)) + 0.5}]
lassign [placed core VSS] layer x0 y0 x1 y1
rect m2 $x1 [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
cuts via2 [expr {$x - 0.4}] [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]


# Tie the pass device's p-tap ring to the column along its bottom side, since the pass device has no
# ground port and its ring would otherwise reach VSS only through the substrate
lassign $origin(pass) dx dy
lassign $ring layer x0 y0 x1 y1
if {$layer ne "metal1"} { fail "the pass device's ring label is on $layer, not metal1" }
set y [expr {($y0 + $y1) / 2.0 + $dy}]
set reach [expr {min($x1 + $dx, $leaf_left + 6.0)}]
rect m3 [expr {$x - 0.5}] [expr {$track(VSS) - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.4}]
cuts via2 [expr {$x - 0.4}] [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
rect m2 [expr {$x - 0.5}] [expr {$y - 0.2}] $reach [expr {$y + 0.2}]
for {set via [expr {$x0 + $dx + 0.5}]} {$via < $reach - 0.3} {set via [expr {$via + 0.8}]} {
    area [expr {$via - 0.13}] [expr {$y - 0.13}] [expr {$via + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}


# ---- VOUT: a met4 strap over the pass device's VOUT sheet to the right edge, branches to the core and divider

# Cover the sheet with met4 and via3 from the left edge of the pass device to the macro's edge
lassign [placed pass VOUT] layer x0 y0 x1 y1
set vout_low $y0
set vout_high $y1
rect m4 $leaf_left $y0 $right $y1
cuts via3 [expr {$leaf_left + 0.3}] [expr {$y0 + 0.2}] [expr {$x1 - 0.3}] [expr {$y1 - 0.2}]

# Run a met3 column from the core's VOUT past the divider's track up into the sheet
set x $column(VOUT)
set bottom [expr {min([centre_y core VOUT], $track(VOUT)) - 0.6}]
rect m3 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] $y1
rect m3 [expr {$x - 0.5}] [expr {$y0 + 0.2}] [expr {$leaf_left + 0.5}] [expr {$y1 - 0.2}]
lassign [placed core VOUT] layer x0 y0 x1 y1
rect m2 $x1 $y0 [expr {$x + 0.5}] $y1
cuts via2 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] $y1


# ---- VIN: both of the pass device's VIN sheets carried on met3 to a bar on the right edge, a met4 branch to the core

# Lengthen each VIN sheet to the bar, which joins them and is the macro's VIN pin
# Both sheets are strapped, because the far row's current would otherwise run round the pass
# device's own narrow bar and triple the drop inside it.
lassign $origin(pass) dx dy
if {[llength $sheets] != 2} { fail "the pass device has [llength $sheets] VIN sheets, not 2" }
set bar_low Inf
set bar_high -Inf
foreach sheet $sheets {
    lassign $sheet layer x0 y0 x1 y1
    if {$layer ne "metal3"} { fail "a VIN sheet of the pass device is on $layer, not metal3" }
    rect m3 [expr {$x1 + $dx - 1.0}] [expr {$y0 + $dy}] $right [expr {$y1 + $dy}]
    set bar_low [expr {min($bar_low, $y0 + $dy)}]
    set bar_high [expr {max($bar_high, $y1 + $dy)}]
}
rect m3 [expr {$right - $vin_bar}] $bar_low $right $bar_high

# Take the core's VIN into the sheet whose label the leaf reader found first
lassign [placed pass VIN] layer x0 y0 x1 y1
set vin_low $y0
set vin_high $y1

# Take the core's VIN up a met4 column into the same sheet
set x $column(VIN)
lassign [placed core VIN] layer x0 y0 x1 y1
set y [expr {($y0 + $y1) / 2.0}]
rect m2 $x1 $y0 [expr {$x + 0.5}] $y1
rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
cuts via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
cuts via3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
set middle [expr {($vin_low + $vin_high) / 2.0}]
rect m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$middle + 0.5}]
rect m3 [expr {$x - 0.5}] $vin_low [expr {$leaf_left + 0.5}] $vin_high
cuts via3 [expr {$x - 0.3}] [expr {$middle - 0.3}] [expr {$x + 0.3}] [expr {$middle + 0.3}]


# ---- Pins on the macro's edges

# Label a port on a rectangle of metal painted in the top cell
proc macro_pin {name layer x0 y0 x1 y1 use class} {
    rect $layer $x0 $y0 $x1 $y1
    area $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    port use $use
    port class $class
}

macro_pin VIN m3 [expr {$right - $vin_bar}] $bar_low $right $bar_high power inout
set x $column(VSS)
macro_pin VSS m3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0 ground inout
macro_pin VOUT m4 [expr {$right - 1.0}] $vout_low $right $vout_high power output
foreach name {VREF IBIAS EN} {
    lassign [placed core $name] layer x0 y0 x1 y1
    if {abs($y0) > 0.001} { fail "the core's $name pin does not reach the bottom edge" }
    macro_pin $name m3 $x0 0 $x1 [expr {min($y1, 1.0)}] signal input
}

# Write the GDS and the LEF from this session, so that the LEF keeps the pins
select top cell
set size [lmap value [box values] { um $value }]
gds write $gds
lef write [file rootname $lef] -hide
lassign $size left bottom right top
puts [format "farrail: %.2f x %.2f um, written to %s and %s" [expr {$right - $left}] [expr {$top - $bottom}] $gds $lef]
quit -noprompt
