# farrail_core layout, drawn from the kit's device generators
# Run in batch by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# It writes build/layout/farrail_core.gds only. The matching that the core needs: the input pair
# as an ABBA array of single-finger units between dummies, the tail mirror units beside their
# diode, the NMOS mirror between dummies, M_z, M10 and the ZG cut in their own n-well at VOUT, and
# the Miller capacitor as four MIM units with the top plate on GATE and the bottom plate on MIL.

set gds build/layout/farrail_core.gds
file mkdir [file dirname $gds]
load farrail_core
box values 0 0 0 0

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

# Draw a straight wire between two points, its ends squared off past both points
proc wire {layer x0 y0 x1 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x0 == $x1} {
        rect $layer [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] [expr {$x0 + $half}] [expr {max($y0, $y1) + $half}]
    } else {
        rect $layer [expr {min($x0, $x1) - $half}] [expr {$y0 - $half}] [expr {max($x0, $x1) + $half}] [expr {$y0 + $half}]
    }
}

# Draw via1, via2 or via3 centred on a point, with the kit's enclosures
proc via {level x y} {
    set half [expr {[dict get {1 0.26 2 0.28 3 0.32} $level] / 2.0}]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${level}_draw
}

# Place a generated device centred on a point and keep its sizes for the pin helpers
proc device {name type x y args} {
    global part
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    select cell [getcell $cell child 0 0 parent ${x}um ${y}um]
    identify $name
    select clear
    set part($name) [dict merge {nf 1} $args [list type $type x $x y $y]]

    # Lengthen both gate bars of a short single finger outwards, since the bar alone is under met1's least area
    if {[string match ?fet* $type] && [dict get $part($name) nf] == 1 && [dict get $part($name) l] < 0.5} {
        set half [expr {max([dict get $part($name) l] / 2.0 - 0.02, 0.145)}]
        foreach side {top bottom} outward {0.235 -0.235} {
            set y0 [expr {[bar $name $side] - ($outward > 0 ? 0.115 : -0.115)}]
            rect m1 [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {$y0 + $outward + ($outward > 0 ? 0.12 : -0.12)}]
        }
    }
}

# Return the x of source/drain strip k, counted from the left
proc strip {name k} {
    global part
    dict with part($name) {
        return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
    }
}

# Return the y of the top or bottom gate contact bar
proc bar {name side} {
    global part
    dict with part($name) {
        set offset [expr {$w / 2.0 + ([string match pfet* $type] ? 0.32 : 0.275)}]
        return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
    }
}

# Bring strip k of a small device out sideways on met1 and return the end's x
proc jog {name k} {
    global part
    set from [strip $name $k]
    set to [expr {$k == 0 ? $from - 0.6 : $from + 0.6}]
    wire m1 $from [dict get $part($name) y] $to [dict get $part($name) y]
    return $to
}

# Tie a unit's strips and gate together on met1 over its top end
proc short_unit {name} {
    global part
    set left [expr {[strip $name 0] - 0.115}]
    set right [expr {[strip $name 1] + 0.115}]
    set top [expr {[bar $name top] + 0.115}]
    rect m1 $left [expr {$top - 0.7}] $right $top
}

# Join a drain strip to the top gate bar of its own unit
proc diode {name k} {
    global part
    set reach [expr {max([dict get $part($name) l] / 2.0 - 0.02, 0.145) - 0.05}]
    set inner [expr {[dict get $part($name) x] + ($k == 0 ? -$reach : $reach)}]
    set outer [expr {[strip $name $k] + ($k == 0 ? -0.115 : 0.115)}]
    set top [expr {[bar $name top] + 0.115}]
    rect m1 $inner [expr {$top - 0.7}] $outer $top
}

# Draw a tap ring on the ring centre line, in a cell of its own, with met1 on all four sides
proc tap_ring {name kind x0 y0 x1 y1} {
    if {$kind eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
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
    load farrail_core
    select cell [getcell $name child 0 0 parent [expr {($x0 + $x1) / 2.0}]um [expr {($y0 + $y1) / 2.0}]um]
    identify $name
    select clear
}

# Routing channels: one met3 track for each net, met2 drops from the pins
array set track {
    A,VIN 26.0  A,VSS 27.2  A,FOOT 28.4  A,PBIAS 29.6  A,GATE 30.8
    B,GATE 47.0 B,PBIAS 48.0 B,IBIAS 49.0 B,RN 50.0 B,EN 51.0 B,ENB 52.0 B,ENI 53.0 B,ZG 54.0
    C,ENI 63.8  C,ZG 65.2
}

# Drop from a met1 pin to its channel track: via1, a met2 wire and via2
proc drop {channel net x y {via1 1}} {
    global track reach
    set level $track($channel,$net)
    if {$via1} { via 1 $x $y }
    wire m2 $x $y $x $level
    via 2 $x $level
    lappend reach($channel,$net) $x
}

# Join two channel tracks of one net with a met2 wire
proc riser {net x from to} {
    global track reach
    wire m2 $x $track($from,$net) $x $track($to,$net)
    foreach channel [list $from $to] {
        via 2 $x $track($channel,$net)
        lappend reach($channel,$net) $x
    }
}

# Label a port on the metal under a point
proc port_label {name layer x y use class} {
    area $x $y $x $y
    label $name c $layer
    port make
    port use $use
    port class $class
}


# ---- Row 1: tail mirror and input pair under one VIN well, then the NMOS mirror

set row 13.0

# Place the tail mirror: dummy, T1, T2, the diode, T3, T4, dummy
set tail {DT0 XMT1 XMT2 XMPR XMT3 XMT4 DT1}
foreach name $tail k {0 1 2 3 4 5 6} {
    device $name pfet_01v8 [expr {3.0 + 2.2 * $k}] $row w 16 l 1 nf 1 guard 0
}

# Place the input pair as ABBA between dummies, A = FB side, B = VREF side
set pair {DP0 XM1A XM2A XM2B XM1B DP1}
foreach name $pair i {0 1 2 3 4 5} {
    device $name pfet_01v8_lvt [expr {21.0 + 5.2 * $i}] $row w 20 l 4 nf 1 guard 0
}

# Draw the shared VIN well and its tap ring
tap_ring vin_ring n 1.3 1.7 50.2 24.3

# Join the tail gates on one bar, the diode's drain to it, and take PBIAS up
rect m1 [expr {[strip XMT1 0] + 0.165}] [expr {[bar XMT1 top] - 0.115}] \
    [expr {[strip XMT4 1] - 0.165}] [expr {[bar XMT1 top] + 0.115}]
diode XMPR 0
drop A PBIAS 9.6 [bar XMPR top]

# Join the tail sources and every VIN dummy on a met2 band to the ring
set band [expr {$row - 4.0}]
wire m2 1.3 $band [strip DP0 0] $band 0.6
via 1 1.3 $band
foreach pin {{XMT1 1} {XMT2 1} {XMPR 1} {XMT3 0} {XMT4 0} {DT0 0} {DT1 1} {DP0 0}} {
    via 1 [strip {*}$pin] $band
}
foreach name {DT0 DT1 DP0 DP1} { short_unit $name }
rect m1 [strip DP1 1] [expr {$row - 0.5}] 50.2 [expr {$row + 0.5}]

# Join the tail drains and the pair sources on the TAIL band
wire m2 [strip XMT1 0] $row [strip XM1B 0] $row 0.6
foreach pin {{XMT1 0} {XMT2 0} {XMT3 1} {XMT4 1} {XM1A 1} {XM2A 1} {XM2B 0} {XM1B 0}} {
    via 1 [strip {*}$pin] $row
}

# Join the FB gates over the top and the VREF gates under the bottom
set top [bar XM1A top]
set bottom [bar XM2A bottom]
foreach name {XM1A XM1B} { via 1 [dict get $part($name) x] $top }
foreach name {XM2A XM2B} { via 1 [dict get $part($name) x] $bottom }
wire m2 [dict get $part(XM1A) x] $top [dict get $part(XM1B) x] $top
wire m2 [dict get $part(XM2A) x] $bottom [dict get $part(XM2B) x] $bottom
wire m2 34.0 $top 34.0 25.3
wire m2 34.0 $bottom 34.0 0.5
port_label FB m2 34.0 25.2 signal input
port_label VREF m2 34.0 0.6 signal input

# Place the NMOS mirror between dummies, in its own VSS ring
set mirror {DN0 XM3 XM4 DN1}
foreach name $mirror j {0 1 2 3} {
    device $name nfet_01v8 [expr {55.2 + 5.2 * $j}] $row w 20 l 4 nf 1 guard 0
}
tap_ring mirror_ring p 52.0 1.7 74.0 24.3

# Join the mirror gates, make XM3 the diode, and tie the dummies to the ring
rect m1 [expr {[dict get $part(XM3) x] - 1.98}] [expr {[bar XM3 top] - 0.115}] \
    [expr {[dict get $part(XM4) x] + 1.98}] [expr {[bar XM3 top] + 0.115}]
diode XM3 0
foreach name {DN0 DN1} { short_unit $name }
rect m1 52.0 [expr {$row - 0.5}] [strip DN0 0] [expr {$row + 0.5}]
rect m1 [strip DN1 1] [expr {$row - 0.5}] 74.0 [expr {$row + 0.5}]

# Join the DIO drains: XM1A, XM1B and the diode XM3
set band [expr {$row + 6.0}]
wire m2 [strip XM1A 0] $band [strip XM3 0] $band 0.6
foreach pin {{XM1A 0} {XM1B 1} {XM3 0}} { via 1 [strip {*}$pin] $band }

# Join the GATE drains, XM2A, XM2B and XM4, and take them up beside the mirror
set band [expr {$row - 6.0}]
wire m2 [strip XM2A 0] $band 77.5 $band 0.6
foreach pin {{XM2A 0} {XM2B 1} {XM4 1}} { via 1 [strip {*}$pin] $band }
drop A GATE 77.5 $band 0

# Join the mirror sources on FOOT and take it up
wire m2 [strip XM3 1] $row 76.5 $row 0.6
foreach pin {{XM3 1} {XM4 0}} { via 1 [strip {*}$pin] $row }
drop A FOOT 76.5 $row 0

# Take VIN and VSS up from the rings
drop A VIN 15.0 24.3
drop A VSS 56.0 24.3


# ---- Miller capacitor: four MIM units, top plates joined in the middle

# Place the units, the left column mirrored so that both bottom-plate strips face outwards
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 29.2]
foreach name {XC1 XC2 XC3 XC4} x {16.5 50.96 16.5 50.96} y {50.8 50.8 83.0 83.0} {
    set flip [expr {$x < 30 ? "h" : ""}]
    select cell [getcell $cap {*}$flip child 0 0 parent ${x}um ${y}um]
    identify $name
    select clear
}

# Join the bottom plates (MIL) on one met3 sheet
rect m3 0.57 36.0 66.89 97.8

# Join the top plates (GATE) with a met4 bar between the columns and run it down to the GATE track
rect m4 32.035 36.395 35.425 97.405
rect m4 32.73 29.8 34.73 36.4
via 3 33.73 $track(A,GATE)
lappend reach(A,GATE) 33.73


# ---- Right column, bottom: small NMOS devices in one VSS ring

set row 39.0
device XSFT nfet_01v8 81.5 $row w 10 l 0.15 nf 1 guard 0
device XMR nfet_01v8 85.5 $row w 2 l 2 nf 1 guard 0
device XMB nfet_01v8 90.5 $row w 2 l 2 nf 1 guard 0
device XSIB nfet_01v8 94.0 $row w 1 l 0.15 nf 1 guard 0
device XIN1 nfet_01v8 97.0 $row w 0.5 l 0.15 nf 1 guard 0
device XIN2 nfet_01v8 100.0 $row w 0.5 l 0.15 nf 1 guard 0
device XMNA nfet_01v8 103.5 $row w 2 l 1 nf 1 guard 0
device XMNB nfet_01v8 107.0 $row w 2 l 1 nf 1 guard 0
tap_ring nmos_ring p 79.0 32.8 110.0 45.2

# Tie the sources to the ring's bottom side
foreach pin {{XSFT 1} {XMR 1} {XMB 0} {XSIB 1} {XIN1 1} {XIN2 1} {XMNA 0} {XMNB 0}} {
    set x [jog {*}$pin]
    wire m1 $x $row $x 32.8
}

# Make the two diodes
diode XMB 1
diode XMNA 1

# Drop the drains and gates to their tracks
drop A FOOT [jog XSFT 0] $row
drop A PBIAS [jog XMR 0] $row
drop B ENI 81.5 [bar XSFT top]
drop B IBIAS 85.5 [bar XMR top]
drop B IBIAS 90.5 [bar XMB top]
drop B IBIAS [jog XSIB 0] $row
drop B ENB 94.0 [bar XSIB top]
drop B ENB [jog XIN1 0] $row
drop B EN 97.0 [bar XIN1 top]
drop B ENI [jog XIN2 0] $row
drop B ENB 100.0 [bar XIN2 top]
drop B RN 103.5 [bar XMNA top]
drop B RN 107.0 [bar XMNB top]
drop B ZG [jog XMNB 1] $row
drop A VSS 95.5 32.8


# ---- Right column, middle: small PMOS devices in one VIN ring

set row 59.5
device XSPG pfet_01v8 81.5 $row w 2 l 0.15 nf 1 guard 0
device XSPB pfet_01v8 83.9 $row w 1 l 0.15 nf 1 guard 0
device XIP2 pfet_01v8 86.3 $row w 1 l 0.15 nf 1 guard 0
device XIP1 pfet_01v8 88.7 $row w 1 l 0.15 nf 1 guard 0
device XM11 pfet_01v8 91.1 $row w 3 l 0.5 nf 1 guard 0
tap_ring pmos_ring n 79.5 56.7 93.5 62.3

# Tie the sources to the ring's top side
foreach name {XSPG XSPB XIP2 XIP1 XM11} {
    set x [jog $name 1]
    wire m1 $x $row $x 62.3
}

# Drop the drains and gates to channel B
drop B GATE [jog XSPG 0] $row
drop B ENI 81.5 [bar XSPG bottom]
drop B PBIAS [jog XSPB 0] $row
drop B ENI 83.9 [bar XSPB bottom]
drop B ENI [jog XIP2 0] $row
drop B ENB 86.3 [bar XIP2 bottom]
drop B ENB [jog XIP1 0] $row
drop B EN 88.7 [bar XIP1 bottom]
drop B RN [jog XM11 0] $row
drop B GATE 91.1 [bar XM11 bottom]

# Bring VIN up the corridor to the ring's left side
wire m2 75.0 $track(A,VIN) 75.0 $row
via 2 75.0 $track(A,VIN)
lappend reach(A,VIN) 75.0
wire m2 75.0 $row 79.5 $row
via 1 79.5 $row

# Carry GATE, PBIAS, ENI and ZG between the channels in the corridor
riser GATE 71.0 A B
riser PBIAS 72.0 A B
riser ZG 73.0 B C
riser ENI 74.0 B C


# ---- Right column, top: nulling device, its bias diode and the ZG cut in one VOUT well

set row 74.5
device XMZ pfet_01v8_lvt 92.0 $row w 13 l 0.35 nf 35 guard 0
device XM10 pfet_01v8_lvt 104.5 [expr {$row + 4.0}] w 5 l 0.35 nf 1 guard 0
device XSZG pfet_01v8_lvt 106.2 77.0 w 1 l 0.35 nf 1 guard 0
tap_ring vout_ring n 80.0 66.8 108.0 82.2

# Join every XMZ gate at the top and the bottom; the top bar runs on to the XM10 diode
set first [expr {[strip XMZ 0] + 0.165}]
rect m1 $first [expr {[bar XMZ top] - 0.115}] [expr {[dict get $part(XM10) x] + 0.155}] [expr {[bar XMZ top] + 0.115}]
rect m1 $first [expr {[bar XMZ bottom] - 0.115}] [expr {[strip XMZ 35] - 0.165}] [expr {[bar XMZ bottom] + 0.115}]
diode XM10 1

# Join the XMZ strips on met2 bands: drains (MIL) on even strips, sources (VOUT) on odd ones
foreach offset {4.5 -1.5} {
    set y [expr {$row + $offset}]
    wire m2 [strip XMZ 0] $y [strip XMZ 34] $y 0.8
    for {set k 0} {$k <= 34} {incr k 2} { via 1 [strip XMZ $k] $y }
}
foreach offset {1.5 -4.5} {
    set y [expr {$row + $offset}]
    wire m2 80.0 $y [strip XMZ 35] $y 0.8
    for {set k 1} {$k <= 35} {incr k 2} { via 1 [strip XMZ $k] $y }
    via 1 80.0 $y
}

# Tie XM10's source to XMZ, the XM10 and XSZG drains together, and XSZG's source to the ring
rect m1 [strip XMZ 35] [expr {$row + 4.7}] [strip XM10 0] [expr {$row + 5.3}]
rect m1 [strip XM10 1] 76.7 [strip XSZG 0] 77.3
rect m1 [strip XSZG 1] 76.7 108.0 77.3

# Drop ZG and the XSZG gate (ENI) to channel C
drop C ZG 82.0 [bar XMZ bottom]
drop C ENI 106.2 [bar XSZG bottom]

# Bring MIL from the capacitor sheet to the drain band
set band [expr {$row + 4.5}]
wire m2 [strip XMZ 0] $band 79.0 $band 0.8
wire m3 66.0 $band 79.0 $band 1.0
via 2 79.0 $band


# ---- MIL keeper between the capacitor and the right column

device XRK res_high_po_0p69 68.9 59.0 l 40 guard 1 viagb 100

# Tie its top end to the VOUT ring and its bottom end to the MIL sheet
rect m1 68.6 79.5 80.0 80.5
wire m3 66.0 38.0 68.9 38.0 0.6
via 1 68.9 38.0
via 2 68.9 38.0

# Tie its guard ring to VSS
drop A VSS 68.9 [expr {59.0 - 22.645}]


# ---- Tracks and ports

# Draw each channel track across the drops that reach it
foreach key [array names reach] {
    set xs [lsort -real $reach($key)]
    wire m3 [lindex $xs 0] $track($key) [lindex $xs end] $track($key) 0.6
}

port_label VIN m3 20.0 $track(A,VIN) power inout
port_label VSS m3 60.0 $track(A,VSS) ground inout
port_label GATE m3 40.0 $track(A,GATE) signal output
port_label VOUT m1 75.0 80.0 signal inout
port_label IBIAS m3 88.0 $track(B,IBIAS) signal input
port_label EN m3 92.0 $track(B,EN) signal input

# Write the GDS only, so that no .mag files land in the working folder
select top cell
gds write $gds
lassign [box values] left bottom right top
puts [format "farrail_core: %.2f x %.2f um, written to %s" [expr {($right - $left) * 0.005}] [expr {($top - $bottom) * 0.005}] $gds]
quit -noprompt
