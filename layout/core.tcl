# farrail_core layout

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

# Place a row of single-finger units at a fixed pitch, from the left
proc unit_row {names type x y pitch args} {
    foreach name $names {
        device $name $type $x $y {*}$args
        set x [expr {$x + $pitch}]
    }
}

# Return the x of source/drain strip k, counted from the left
proc strip {name k} {
    global part
    dict with part($name) {
        # Fingers at the least length sit 0.48 um apart, with their gate contacts alternating
        set pitch [expr {$nf > 1 && $l < 0.19 ? 0.48 : $l + 0.29}]
        return [expr {$x + ($k - $nf / 2.0) * $pitch}]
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

# Join the top gate bars of a row of units, or of one device's fingers, on met1
proc gate_bar {first last} {
    set y [bar $first top]
    rect m1 [expr {[strip $first 0] + 0.165}] [expr {$y - 0.115}] [expr {[strip $last [nf $last]] - 0.165}] [expr {$y + 0.115}]
}

proc nf {name} {
    global part
    return [dict get $part($name) nf]
}

# Draw a met2 band and drop via1 onto the listed strips
proc band {y x0 x1 pins {width 0.3}} {
    wire m2 $x0 $y $x1 $y $width
    foreach pin $pins { via 1 [strip {*}$pin] $y }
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

# Join two met2 points on one x with a met3 riser
proc lift {x y0 y1} {
    via 2 $x $y0
    wire m3 $x $y0 $x $y1 0.4
    via 2 $x $y1
}

# Routing channels: one met2 track for each net, met3 risers from the pins
array set track {
    A,VIN 39.5  A,VSS 40.5  A,GATE 41.5  A,PBIAS 42.5  A,PMIR 43.5  A,ENI 44.5  A,VOUT 45.5
    B,GATE 56.0 B,PBIAS 57.0 B,PMIR 58.0 B,ENI 59.0 B,ENB 60.0 B,EN 61.0 B,RN 62.0 B,ZG 63.0
    C,ENI 73.8  C,ZG 74.9
}

# Take a pin on met1 (or met2) up or down to its channel track
proc drop {channel net x y {from m1}} {
    global track reach
    if {$from eq "m1"} { via 1 $x $y }
    lift $x $y $track($channel,$net)
    lappend reach($channel,$net) $x
}

# Join two channel tracks of one net with a riser
proc riser {net x from to} {
    global track reach
    lift $x $track($from,$net) $track($to,$net)
    foreach channel [list $from $to] { lappend reach($channel,$net) $x }
}

# Label a port on a rectangle of metal, corners in um
proc port_label {name layer x0 y0 x1 y1 use class} {
    area $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    port use $use
    port class $class
}


# ---- Tier 1: the PBIAS-gated row, the PMOS mirror and the clamp's PMOS, in one VIN well
puts "farrail_core: PBIAS row, PMOS mirror, clamp"

set row 5.5
set unit {w 4 l 2 nf 1 guard 0}

# Place the PBIAS row: K = clamp threshold, P = PBIAS diode, T = tail, dummies at both ends
set bias {DB0 XKT1 XMPR1 XMT1 XKT2 XMPR2 XMT2 XMPR3 XKT3 XMT3 XMPR4 XKT4 XMT4 XMPR5 XKT5 DB1}
unit_row $bias pfet_01v8 3.6 $row 3.2 {*}$unit

# Place the PMOS mirror, copies on both sides of each diode
set mirror {DM0 XM81 XM71 XM82 XM72 XM83 DM1}
unit_row $mirror pfet_01v8 56.0 $row 3.2 w 6 l 2 nf 1 guard 0

# Place the clamp's diode and gain device with their top gate bars on the CK band, and its off switch
set clamp_y [expr {$row + 0.18}]
device XK3 pfet_01v8 79.0 $clamp_y w 2 l 0.5 nf 1 guard 0
device XK4 pfet_01v8 85.0 $clamp_y w 2 l 0.5 nf 10 guard 0
device XKO pfet_01v8 91.5 [expr {$row + 1.2}] w 1 l 0.15 nf 1 guard 0
tap_ring bias_ring n 0.5 0.5 94.0 10.5

# Join the PBIAS gates and make the diodes
gate_bar XKT1 XKT5
foreach name {XMPR1 XMPR2 XMPR3 XMPR4 XMPR5} { diode $name 0 }

# Join the mirror gates on PMIR and make its diodes
gate_bar XM81 XM83
foreach name {XM71 XM72} { diode $name 0 }

# Tie the dummies to VIN through their sources
foreach name {DB0 DB1 DM0 DM1} { short_unit $name }

# Run the VIN band under every source, ring side to ring side
set sources {}
foreach name [concat $bias $mirror XK3] { lappend sources [list $name 1] }
for {set k 1} {$k < 10} {incr k 2} { lappend sources [list XK4 $k] }
band [expr {$row - 0.5}] 0.5 94.0 $sources
foreach x {0.5 94.0} { via 1 $x [expr {$row - 0.5}] }

# Join the drains: TAIL, CK, the mirror copies on GATE, and XK4 on KD
set tail_band [expr {$row + 0.5}]
band $tail_band 1.5 [strip XMT4 0] {{XMT1 0} {XMT2 0} {XMT3 0} {XMT4 0}}
set ck_band [expr {$row + 1.5}]
band $ck_band [strip XKT1 0] [strip XKO 0] {{XKT1 0} {XKT2 0} {XKT3 0} {XKT4 0} {XKT5 0} {XKO 0}}
set gate_band [expr {$row - 1.5}]
band $gate_band [strip XM81 0] [strip XM83 0] {{XM81 0} {XM82 0} {XM83 0}}
band $tail_band [strip XK4 0] [strip XK4 10] {{XK4 0} {XK4 2} {XK4 4} {XK4 6} {XK4 8} {XK4 10}}

# Join the clamp's gates on CK and make XK3 its diode
gate_bar XK4 XK4
diode XK3 0
via 1 79.0 $ck_band
via 1 83.0 $ck_band

# Tie XKO's source to the ring
rect m1 [strip XKO 1] [expr {$row + 1.05}] 94.0 [expr {$row + 1.35}]


# ---- Tier 2, left: the input pair under its own VIN ring
puts "farrail_core: input pair"

set row 25.0

# Place the pair as ABBA between dummies, A = FB side, B = VREF side
set pair {DP0 XM1A XM2A XM2B XM1B DP1}
unit_row $pair pfet_01v8_lvt 4.6 $row 5.2 w 20 l 4 nf 1 guard 0
tap_ring pair_ring n 0.5 12.5 34.5 37.5

# Join the two VIN rings on their left sides
rect m1 0.385 9.9 0.615 13.1

# Tie the dummies to the ring
foreach name {DP0 DP1} { short_unit $name }
rect m1 0.5 [expr {$row - 8.3}] [strip DP0 0] [expr {$row - 7.7}]
rect m1 [strip DP1 1] [expr {$row - 8.3}] 34.5 [expr {$row - 7.7}]

# Run the TAIL, DIP and DIN bands over every unit and dummy alike, so both halves see the same met2
set dip_y [expr {$row + 2.275}]
set din_y [expr {$row - 2.275}]
set right [expr {[strip DP1 1] + 0.4}]
band $row 1.5 $right {{XM1A 1} {XM2A 1} {XM2B 0} {XM1B 0}} 0.6
band $dip_y 2.0 $right {{XM1A 0} {XM1B 1}} 0.6
band $din_y 2.0 $right {{XM2A 0} {XM2B 1}} 0.6
lift 1.5 $tail_band $row

# Join the FB gates over the top and the VREF gates under the bottom, both wires across every unit
set fb_y [bar XM1A top]
set vref_y [bar XM1A bottom]
foreach name {XM1A XM1B} { via 1 [dict get $part($name) x] $fb_y }
foreach name {XM2A XM2B} { via 1 [dict get $part($name) x] $vref_y }
wire m2 [strip DP0 0] $fb_y [strip DP1 1] $fb_y
wire m2 [strip DP0 0] $vref_y [strip DP1 1] $vref_y


# ---- Tier 2, right: the NMOS loads and the clamp's NMOS in one VSS ring
puts "farrail_core: NMOS loads"

# Place the loads: each diode beside the centre, its copies spread about it
set loads {DN0 XM61 XM51 XKS1 XM3 XM52 XM4 XKS2 XM53 XM62 DN1}
unit_row $loads nfet_01v8 41.0 $row 4.2 w 4 l 3 nf 1 guard 0
tap_ring load_ring p 37.0 12.5 87.0 37.5

# Tie the dummies to the ring
foreach name {DN0 DN1} { short_unit $name }
rect m1 37.0 [expr {$row - 0.3}] [strip DN0 0] [expr {$row + 0.3}]
rect m1 [strip DN1 1] [expr {$row - 0.3}] 87.0 [expr {$row + 0.3}]

# Carry DIP over the top gate bars and DIN under the bottom ones; the pair's bands run straight on
wire m2 $right $dip_y [dict get $part(XM53) x] $dip_y 0.6
wire m2 $right $din_y [dict get $part(XM62) x] $din_y 0.6
foreach name {XM3 XM51 XM52 XM53} { via 1 [dict get $part($name) x] $dip_y }
foreach name {XM4 XM61 XM62 XKS1 XKS2} { via 1 [dict get $part($name) x] $din_y }
diode XM3 0
diode XM4 0

# Join the drains by net and the sources on FOOT
set left [strip DN0 0]
set right [strip DN1 1]
set gate_y [expr {$row + 1.5}]
set pmir_y [expr {$row + 0.5}]
set ck_y [expr {$row - 0.5}]
set foot_y [expr {$row - 1.5}]
band $gate_y $left $right {{XM51 0} {XM52 0} {XM53 0}}
band $pmir_y $left $right {{XM61 0} {XM62 0}}
band $ck_y $left $right {{XKS1 0} {XKS2 0}}
set feet {}
foreach name [lrange $loads 1 end-1] { lappend feet [list $name 1] }
band $foot_y $left $right $feet

# Place the clamp's sink and its diode above the loads
set row 32.5
device XK6 nfet_01v8 50.0 $row w 2 l 0.5 nf 20 guard 0
device XK5 nfet_01v8 61.0 $row w 2 l 0.5 nf 1 guard 0

# Join the XK6 sources with XK5's on a VSS band to the ring, and the XK6 drains on VOUT
set sources {{XK5 1}}
set drains {}
for {set k 0} {$k <= 20} {incr k} {
    if {$k % 2} { lappend sources [list XK6 $k] } else { lappend drains [list XK6 $k] }
}
band [expr {$row - 0.5}] 37.0 [strip XK5 1] $sources
via 1 37.0 [expr {$row - 0.5}]
set vout_y [expr {$row + 0.5}]
band $vout_y [strip XK6 0] [strip XK6 20] $drains

# Join the KD gates and make XK5 the diode
set kd_y [bar XK6 top]
rect m1 [expr {[strip XK6 0] + 0.165}] [expr {$kd_y - 0.115}] [expr {[strip XK5 1] - 0.165}] [expr {$kd_y + 0.115}]
diode XK5 0

# Place the foot switch and the IBIAS mirror below the loads
set row 17.5
device XSFT nfet_01v8 39.5 $row w 2.5 l 0.15 nf 4 guard 0
device XMR nfet_01v8 44.145 $row w 2 l 2 nf 1 guard 0
device XMB nfet_01v8 48.0 $row w 2 l 2 nf 1 guard 0

# Join XSFT's gate pads, which alternate between top and bottom, with a loop on its left
set loop [expr {[strip XSFT 0] - 0.5}]
set top [bar XSFT top]
set bottom [bar XSFT bottom]
rect m1 [expr {$loop - 0.115}] [expr {$top - 0.115}] [expr {[strip XSFT 4] - 0.1}] [expr {$top + 0.115}]
rect m1 [expr {$loop - 0.115}] [expr {$bottom - 0.115}] [expr {[strip XSFT 3] - 0.1}] [expr {$bottom + 0.115}]
rect m1 [expr {$loop - 0.115}] [expr {$bottom - 0.115}] [expr {$loop + 0.115}] [expr {$top + 0.115}]

# Join the sources: XSFT on VSS to the ring, the IBIAS mirror on FOOT with XSFT's drains
band [expr {$row + 0.5}] 37.0 [strip XSFT 3] {{XSFT 1} {XSFT 3}}
via 1 37.0 [expr {$row + 0.5}]
set foot_low [expr {$row - 0.5}]
band $foot_low [strip XSFT 0] 50.0 {{XSFT 0} {XSFT 2} {XSFT 4} {XMR 1} {XMB 1}}

# Join the IBIAS gates and make XMB the diode
set y [bar XMB top]
rect m1 [dict get $part(XMR) x] [expr {$y - 0.115}] [dict get $part(XMB) x] [expr {$y + 0.115}]
diode XMB 0
set ibias_y $y


# ---- Risers in the lower block
puts "farrail_core: lower block risers"

# Join the mirror and load bands: GATE, PMIR (from the mirror's gate bar), CK, FOOT and KD
lift 64.0 $gate_band $gate_y
via 1 70.0 [bar XM81 top]
lift 70.0 [bar XM81 top] $pmir_y
lift 47.0 $ck_band $ck_y
lift 50.0 $foot_y $foot_low
set x [strip XK4 6]
lift $x $tail_band $kd_y
wire m2 59.5 $kd_y $x $kd_y
via 1 59.5 $kd_y

# Take the shared nets up to channel A, PBIAS by way of XMR's drain
drop A GATE 64.0 $gate_y m2
drop A PMIR 70.0 $pmir_y m2
set x [strip XMR 0]
set y [expr {[dict get $part(XMR) y] + 0.5}]
drop A PBIAS $x [bar XKT1 top]
via 1 $x $y
via 2 $x $y
drop A VOUT 55.0 $vout_y m2
drop A ENI 39.5 $top
drop A ENI 91.5 [bar XKO bottom]
drop A VSS 80.0 37.5
drop A VIN 20.0 37.5


# ---- Miller capacitor: four MIM units, top plates joined in the middle
puts "farrail_core: Miller capacitor"

# Place the units, the left column mirrored so that both bottom-plate strips face outwards
# Each top plate is contacted by a 3 um met4 strip on its inner edge. Full met4 over the plates
# extracts as about 0.3 pF more between GATE and MIL, which the MIM units already account for.
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 29.2 ccov +10]
foreach name {XC1 XC2 XC3 XC4} x {16.5 50.96 16.5 50.96} y {62.3 62.3 94.5 94.5} {
    set flip [expr {$x < 30 ? "h" : ""}]
    select cell [getcell $cap {*}$flip child 0 0 parent ${x}um ${y}um]
    identify $name
    select clear
}

# Join the bottom plates (MIL) on one met3 sheet
rect m3 0.57 47.5 66.89 109.3

# Join the top plates (GATE) with a met4 bar between the columns and run it down to the GATE track
rect m4 32.035 47.895 35.425 108.905
rect m4 32.73 [expr {$track(A,GATE) - 0.4}] 34.73 47.9
via 3 33.73 $track(A,GATE)
rect m3 33.43 [expr {$track(A,GATE) - 0.3}] 34.03 [expr {$track(A,GATE) + 0.3}]
via 2 33.73 $track(A,GATE)
lappend reach(A,GATE) 33.73


# ---- Right column, bottom: the enable inverters' NMOS and the replica sink in one VSS ring
puts "farrail_core: right column"

set row 51.0
device XIN1 nfet_01v8 82.0 $row w 0.5 l 0.15 nf 1 guard 0
device XIN2 nfet_01v8 85.5 $row w 0.5 l 0.15 nf 1 guard 0
device XMNA nfet_01v8 89.5 $row w 2 l 1 nf 1 guard 0
device XMNB nfet_01v8 93.0 $row w 2 l 1 nf 1 guard 0
tap_ring sink_ring p 79.0 47.5 96.5 54.5

# Tie the sources to the ring's bottom side
foreach pin {{XIN1 1} {XIN2 1} {XMNA 0} {XMNB 0}} {
    set x [jog {*}$pin]
    wire m1 $x $row $x 47.5
}

# Make the replica sink's diode
diode XMNA 1

# Take the drains and gates up to channel B
drop B ENB [jog XIN1 0] $row
drop B EN 82.0 [bar XIN1 top]
drop B ENI [jog XIN2 0] $row
drop B ENB 85.5 [bar XIN2 top]
drop B RN 89.5 [bar XMNA top]
drop B RN 93.0 [bar XMNB top]
drop B ZG [jog XMNB 1] $row
drop A VSS 95.5 47.5


# ---- Right column, middle: the power-down PMOS and the inverters' PMOS in one VIN ring

set row 68.5
device XSPG pfet_01v8 83.7 $row w 2 l 0.15 nf 1 guard 0
device XSPB pfet_01v8 87.3 $row w 1 l 0.15 nf 1 guard 0
device XSPM pfet_01v8 91.3 $row w 1 l 0.15 nf 1 guard 0
device XIP2 pfet_01v8 96.3 $row w 1 l 0.15 nf 1 guard 0
device XIP1 pfet_01v8 98.9 $row w 1 l 0.15 nf 1 guard 0
tap_ring switch_ring n 79.5 64.5 104.0 72.5

# Tie the sources to the ring's top side
foreach name {XSPG XSPB XSPM XIP2 XIP1} {
    set x [jog $name 1]
    wire m1 $x $row $x 72.5
}

# Take the drains and gates down to channel B
drop B GATE [jog XSPG 0] $row
drop B ENI 83.7 [bar XSPG bottom]
drop B PBIAS [jog XSPB 0] $row
drop B ENI 87.3 [bar XSPB bottom]
drop B PMIR [jog XSPM 0] $row
drop B ENI 91.3 [bar XSPM bottom]
drop B ENI [jog XIP2 0] $row
drop B ENB 96.3 [bar XIP2 bottom]
drop B ENB [jog XIP1 0] $row
drop B EN 98.9 [bar XIP1 bottom]

# Bring VIN up the corridor to the ring's left side
lift 76.0 $track(A,VIN) $row
lappend reach(A,VIN) 76.0
wire m2 76.0 $row 79.5 $row
via 1 79.5 $row

# Carry GATE, PBIAS, PMIR, ENI and ZG between the channels in the corridor
riser GATE 71.0 A B
riser PBIAS 72.0 A B
riser PMIR 73.0 A B
riser ENI 74.0 A B
riser ENI 74.0 B C
riser ZG 75.0 B C


# ---- Right column, top: nulling device, its bias diode and the ZG cut in one VOUT well

set row 84.2
device XMZ pfet_01v8_lvt 92.0 $row w 13 l 0.35 nf 35 guard 0
device XM10 pfet_01v8_lvt 104.5 [expr {$row + 4.0}] w 5 l 0.35 nf 1 guard 0
device XSZG pfet_01v8_lvt 106.2 [expr {$row + 2.5}] w 1 l 0.35 nf 1 guard 0
tap_ring vout_ring n 80.0 76.5 108.0 91.9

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
foreach offset {1.5 -4.5} start {77.0 80.0} {
    set y [expr {$row + $offset}]
    wire m2 $start $y [strip XMZ 35] $y 0.8
    for {set k 1} {$k <= 35} {incr k 2} { via 1 [strip XMZ $k] $y }
    via 1 80.0 $y
}

# Bring VOUT from the clamp's sink up the corridor to the source band
lift 77.0 $track(A,VOUT) [expr {$row + 1.5}]
lappend reach(A,VOUT) 77.0

# Tie XM10's source to XMZ, the XM10 and XSZG drains together, and XSZG's source to the ring
set y [expr {$row + 2.5}]
rect m1 [strip XMZ 35] [expr {$row + 4.7}] [strip XM10 0] [expr {$row + 5.3}]
rect m1 [strip XM10 1] [expr {$y - 0.3}] [strip XSZG 0] [expr {$y + 0.3}]
rect m1 [strip XSZG 1] [expr {$y - 0.3}] 108.0 [expr {$y + 0.3}]

# Drop ZG and the XSZG gate (ENI) to channel C
drop C ZG 82.0 [bar XMZ bottom]
drop C ENI 106.2 [bar XSZG bottom]

# Bring MIL from the capacitor sheet to the drain band
set y [expr {$row + 4.5}]
wire m2 [strip XMZ 0] $y 79.0 $y 0.8
wire m3 66.0 $y 79.0 $y 1.0
via 2 79.0 $y


# ---- MIL keeper between the capacitor and the right column

set y 68.7
device XRK res_high_po_0p69 68.9 $y l 40 guard 1 viagb 100

# Tie its top end to the VOUT ring and its bottom end to the MIL sheet
rect m1 68.6 [expr {$y + 20.5}] 80.0 [expr {$y + 21.5}]
wire m3 66.0 [expr {$y - 21.0}] 68.9 [expr {$y - 21.0}] 0.6
via 1 68.9 [expr {$y - 21.0}]
via 2 68.9 [expr {$y - 21.0}]

# Tie its guard ring to VSS
drop A VSS 68.9 [expr {$y - 22.645}]


# ---- Tracks and ports

# Draw each channel track across the risers that reach it
foreach key [array names reach] {
    set xs [lsort -real $reach($key)]
    wire m2 [lindex $xs 0] $track($key) [lindex $xs end] $track($key) 0.4
}


# ---- Pins on the edges

# Pins leave on the bottom edge (inputs from outside the macro) and the right edge (the pass device
# and the divider). The top edge and the free corner at the right of the lower block are kept for
# the core to grow into, so these pins stay where they are.
set edge_right 108.5
set edge_bottom 0.0

# Take VREF and IBIAS straight down to the bottom edge on met3
via 2 17.6 $vref_y
rect m3 17.4 $edge_bottom 17.8 $vref_y
via 1 46.05 $ibias_y
via 2 46.05 $ibias_y
rect m3 45.85 $edge_bottom 46.25 $ibias_y

# Take EN along its track and down the free column at the right
wire m2 98.9 $track(B,EN) 100.5 $track(B,EN) 0.4
via 2 100.5 $track(B,EN)
rect m3 100.3 $edge_bottom 100.7 $track(B,EN)

# Run FB from the pair's gate wire over the load ring on a track of its own
set fb_track 38.5
set x [expr {[strip DP1 1] + 0.2}]
wire m2 $x $fb_y $x $fb_track 0.4
wire m2 $x $fb_track [expr {$edge_right - 0.2}] $fb_track 0.4

# Carry VIN, VSS, GATE and RN on to the right edge along their tracks
wire m2 76.0 $track(A,VIN) [expr {$edge_right - 0.2}] $track(A,VIN) 0.4
wire m2 95.5 $track(A,VSS) [expr {$edge_right - 0.2}] $track(A,VSS) 0.4
wire m2 82.0 $track(B,GATE) [expr {$edge_right - 0.2}] $track(B,GATE) 0.4
wire m2 93.0 $track(B,RN) [expr {$edge_right - 0.2}] $track(B,RN) 0.4

# Widen VOUT from the corridor to the right edge, since it carries the clamp's sink
set vout_width 1.2
rect m2 77.0 [expr {$track(A,VOUT) - $vout_width / 2.0}] $edge_right [expr {$track(A,VOUT) + $vout_width / 2.0}]

# Label each pin on its last micrometre at the edge
foreach {name y half use class} [list \
    FB $fb_track 0.2 signal input \
    VIN $track(A,VIN) 0.2 power inout \
    VSS $track(A,VSS) 0.2 ground inout \
    VOUT $track(A,VOUT) [expr {$vout_width / 2.0}] signal inout \
    GATE $track(B,GATE) 0.2 signal output \
    RN $track(B,RN) 0.2 signal input] {
    port_label $name m2 [expr {$edge_right - 1.0}] [expr {$y - $half}] $edge_right [expr {$y + $half}] $use $class
}
foreach {name x class} {VREF 17.6 input IBIAS 46.05 input EN 100.5 input} {
    port_label $name m3 [expr {$x - 0.2}] $edge_bottom [expr {$x + 0.2}] [expr {$edge_bottom + 1.0}] signal $class
}

# Write the GDS only, so that no .mag files land in the working folder
select top cell
gds write $gds
lassign [box values] left bottom right top
puts [format "farrail_core: %.2f x %.2f um, written to %s" [expr {($right - $left) * 0.005}] [expr {($top - $bottom) * 0.005}] $gds]
quit -noprompt
