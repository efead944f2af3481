# farrail_core layout

set gds build/layout/farrail_core.gds
file mkdir [file dirname $gds]
load farrail_core
box values 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# Draw a straight wire between two points, its ends squared off past both points
proc wire {layer x0 y0 x1 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x0 == $x1} {
        rect $layer [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] [expr {$x0 + $half}] [expr {max($y0, $y1) + $half}]
    } else {
        rect $layer [expr {min($x0, $x1) - $half}] [expr {$y0 - $half}] [expr {max($x0, $x1) + $half}] [expr {$y0 + $half}]
    }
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


# Join two met2 points on one x with a met3 riser
proc lift {x y0 y1} {
    via 2 $x $y0
    wire m3 $x $y0 $x $y1 0.4
    via 2 $x $y1
}

# Routing channels: one met2 track for each net, met3 risers from the pins
array set track {
    A,VIN 39.5  A,VSS 40.5  A,GATE 41.5  A,PBIAS 42.5  A,PMIR 43.5  A,ENI 44.5  A,VOUT 45.5
    B,GATE 56.0 B,PBIAS 57.0 B,PMIR 58.0 B,ENI 59.0 B,RN 62.0 B,ZG 63.0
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


# ---- Tier 1: the PBIAS-gated row, the PMOS mirror and the clamp's PMOS, in one VIN well
puts "farrail_core: PBIAS row, PMOS mirror, clamp"

set row 5.5
set unit {w 4 l 2 nf 1 guard 0}

# Place the PBIAS row: K = clamp threshold, P = PBIAS diode, T = tail, dummies at both ends
set bias {DB0 XKT1 XMPR1 XMT1 XKT2 XMPR2 XMT2 XMPR3 XKT3 XMT3 XMPR4 XKT4 XMT4 XMPR5 XKT5}
unit_row $bias pfet_01v8 3.6 $row 3.2 {*}$unit

# Place the narrow sixth threshold unit with its top gate bar in line with the row's
device XKT6 pfet_01v8 51.6 [expr {$row + 1.5}] w 1 l 2 nf 1 guard 0
device DB1 pfet_01v8 54.8 $row {*}$unit
lappend bias DB1

# Place the PMOS mirror, copies on both sides of each diode
set mirror {DM0 XM81 XM71 XM82 XM72 XM83 DM1}
unit_row $mirror pfet_01v8 59.2 $row 3.2 w 6 l 2 nf 1 guard 0

# Place the clamp's diode and gain device with their top gate bars on the CK band, and its off switch
set clamp_y [expr {$row + 0.18}]
device XK3 pfet_01v8 82.2 $clamp_y w 2 l 0.5 nf 1 guard 0
device XK4 pfet_01v8 88.2 $clamp_y w 2 l 0.5 nf 10 guard 0
device XKO pfet_01v8 94.7 [expr {$row + 1.2}] w 1 l 0.15 nf 1 guard 0
tap_ring bias_ring n 0.5 0.5 97.2 10.5

# Join the PBIAS gates and make the diodes
gate_bar XKT1 XKT6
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
band [expr {$row - 0.5}] 0.5 97.2 $sources
foreach x {0.5 97.2} { via 1 $x [expr {$row - 0.5}] }

# Join the drains: TAIL, CK, the mirror copies on GATE, and XK4 on KD
set tail_band [expr {$row + 0.5}]
band $tail_band 1.5 [strip DB1 1] {{XMT1 0} {XMT2 0} {XMT3 0} {XMT4 0}}
set ck_band [expr {$row + 1.5}]
band $ck_band [strip DB0 0] [strip XKO 0] {{XKT1 0} {XKT2 0} {XKT3 0} {XKT4 0} {XKT5 0} {XKT6 0} {XKO 0}}
set gate_band [expr {$row - 1.5}]
band $gate_band [strip DM0 0] [strip DM1 1] {{XM81 0} {XM82 0} {XM83 0}}

# Tie XKT6's source to the dummy beside it, clear of its top gate bar
rect m1 [expr {[strip XKT6 1] - 0.115}] [expr {$row + 1.75}] [expr {[strip DB1 0] + 0.115}] [expr {$row + 2.05}]
band $tail_band [strip XK4 0] [strip XK4 10] {{XK4 0} {XK4 2} {XK4 4} {XK4 6} {XK4 8} {XK4 10}}

# Join the clamp's gates on CK and make XK3 its diode
gate_bar XK4 XK4
diode XK3 0
via 1 82.2 $ck_band
via 1 86.2 $ck_band

# Tie XKO's source to the ring
rect m1 [strip XKO 1] [expr {$row + 1.05}] 97.2 [expr {$row + 1.35}]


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

# Place the loads with each diode on its copies' centroid: XM3 at slot 4 (copies 1, 5, 6), XM4 at
# slot 8 (copies 7, 9)
set loads {DN0 XM51 XKS1 XKS2 XM3 XM52 XM53 XM61 XM4 XM62 DN1}
unit_row $loads nfet_01v8 41.0 $row 4.2 w 4 l 3 nf 1 guard 0
tap_ring load_ring p 37.0 12.5 93.0 37.5

# Tie the dummies to the ring
foreach name {DN0 DN1} { short_unit $name }
rect m1 37.0 [expr {$row - 0.3}] [strip DN0 0] [expr {$row + 0.3}]
rect m1 [strip DN1 1] [expr {$row - 0.3}] 88.1 [expr {$row + 0.3}]
rect m1 87.8 12.5 88.1 [expr {$row + 0.3}]

# Carry DIP over the top gate bars and DIN under the bottom ones; the pair's bands run straight on
set park 89.5
wire m2 $right $dip_y [expr {$park - 0.82}] $dip_y 0.6
wire m2 $right $din_y [expr {$park - 0.82}] $din_y 0.6

# Place the parking switches on the DIP and DIN bands beyond the dummy, gates joined on ENIB
device XSDP nfet_01v8 $park $dip_y w 0.42 l 0.15 nf 1 guard 0
device XSDN nfet_01v8 $park $din_y w 0.42 l 0.15 nf 1 guard 0
foreach name {XSDP XSDN} y [list $dip_y $din_y] {
    via 1 [jog $name 0] $y
    set x [jog $name 1]
    wire m1 $x $y 93.0 $y
}
rect m1 [expr {$park - 0.15}] [bar XSDN top] [expr {$park + 0.15}] [bar XSDP bottom]
via 1 $park $row
wire m2 $park $row 99.0 $row 0.4
via 2 99.0 $row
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
band $vout_y [strip XK6 0] [strip XK6 20] $drains 0.6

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
band $foot_low [strip XSFT 0] 51.5 {{XSFT 0} {XSFT 2} {XSFT 4} {XMR 1} {XMB 1}}

# Join the IBIAS gates and make XMB the diode
set y [bar XMB top]
rect m1 [dict get $part(XMR) x] [expr {$y - 0.115}] [dict get $part(XMB) x] [expr {$y + 0.115}]
diode XMB 0
set ibias_y $y


# ---- Risers in the lower block
puts "farrail_core: lower block risers"

# Join the mirror and load bands: GATE, PMIR (from the mirror's gate bar), CK, FOOT and KD
# Every riser over the loads runs between two units, clear of their gates
lift 64.0 $gate_band $gate_y
via 1 72.5 [bar XM81 top]
lift 72.5 [bar XM81 top] $pmir_y
wire m2 37.2 $ck_y [strip DN0 0] $ck_y
lift 37.2 $ck_band $ck_y
lift 51.5 $foot_y $foot_low
set x [strip XK4 2]
lift $x $tail_band $kd_y
wire m2 59.5 $kd_y $x $kd_y
via 1 59.5 $kd_y

# Take the shared nets up to channel A, PBIAS by way of XMR's drain
drop A GATE 64.0 $gate_y m2
drop A PMIR 80.9 $pmir_y m2
set x [strip XMR 0]
set y [expr {[dict get $part(XMR) y] + 0.5}]
drop A PBIAS $x [bar XKT1 top]
via 1 $x $y
via 2 $x $y

# Take VOUT to its track through via2 arrays and a wide riser, since it carries the clamp's sink
area 54.5 [expr {$vout_y - 0.25}] 55.5 [expr {$vout_y + 0.25}]
sky130::via2_draw
rect m3 54.5 [expr {$vout_y - 0.3}] 55.5 [expr {$track(A,VOUT) + 0.45}]
area 54.5 [expr {$track(A,VOUT) - 0.4}] 55.5 [expr {$track(A,VOUT) + 0.4}]
sky130::via2_draw
lappend reach(A,VOUT) 55.0
drop A ENI 39.5 $top
drop A ENI 94.7 [bar XKO bottom]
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
device XMNA nfet_01v8 89.5 $row w 2 l 1 nf 1 guard 0
device XMNB nfet_01v8 93.0 $row w 2 l 1 nf 1 guard 0
tap_ring sink_ring p 79.0 47.5 96.5 54.5

# Tie the sources to the ring's bottom side
foreach pin {{XMNA 0} {XMNB 0}} {
    set x [jog {*}$pin]
    wire m1 $x $row $x 47.5
}

# Make the replica sink's diode
diode XMNA 1

# Take the drains and gates up to channel B
drop B RN 89.5 [bar XMNA top]
drop B RN 93.0 [bar XMNB top]
drop B ZG [jog XMNB 1] $row
drop A VSS 95.5 47.5


# ---- Right column, middle: the power-down PMOS and the inverters' PMOS in one VIN ring

set row 68.5
device XSPG pfet_01v8 83.7 $row w 2 l 0.15 nf 1 guard 0
device XSPB pfet_01v8 87.3 $row w 1 l 0.15 nf 1 guard 0
device XSPM pfet_01v8 91.3 $row w 1 l 0.15 nf 1 guard 0
tap_ring switch_ring n 79.5 64.5 95.0 72.5

# Tie the sources to the ring's top side
foreach name {XSPG XSPB XSPM} {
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


# ---- Top block: the enable logic, the lock-out comparator and its divider
puts "farrail_core: enable logic and lock-out"

# Nets enter from below on met3 risers that end here
set top_entry 110.0

# One met3 lane for each net in the channel between the device rows
set lanes {VSS VIN EN ENB ENA ENI ENIB UV ENX OA OK CO DG FT FE VREF TAP TAIL TM DT HB}
set index 0
foreach net $lanes {
    set lane($net) [expr {119.3 + 0.8 * $index}]
    incr index
}
set stubs {}

# Run a met2 stub from a point to its net's lane, through via1 when the point is on met1
proc stub {net x y {from m1}} {
    global lane stubs
    if {$from eq "m1"} { via 1 $x $y }
    wire m2 $x $y $x $lane($net) 0.3
    via 2 $x $lane($net)
    lappend stubs [list $net $x [expr {min($y, $lane($net))}] [expr {max($y, $lane($net))}]]
}

# Place a row of single-finger devices from the left and stub drain, gate and source to their lanes
proc logic_row {x y side devices} {
    global part
    set previous 0.0
    foreach item $devices {
        lassign $item name type w l drain gate source
        set margin [expr {[string match *lvt $type] ? 1.0 : 0.0}]
        set x [expr {$x + $previous / 2.0 + $l / 2.0 + 2.3 + $margin}]
        if {$type eq "diode"} {
            set cell [magic::gencell_makecell sky130::sky130_fd_pr__diode_pw2nd_05v5 w 0.69 l 0.63 area 0.4347 peri 2.64]
            select cell [getcell $cell child 0 0 parent ${x}um ${y}um]
            identify $name
            select clear
            stub $drain $x $y
        } else {
            device $name $type $x $y w $w l $l nf 1 guard 0
            stub $drain [jog $name 0] $y
            stub $gate $x [bar $name $side]
            stub $source [jog $name 1] $y
        }
        set x [expr {$x + $margin}]
        set previous $l
    }
    return [expr {$x + $previous / 2.0}]
}

# Draw the NMOS row in a VSS ring and the PMOS row in a VIN ring beside it
set row 114.3
set right [logic_row 1.0 $row top {
    {XIN1 nfet_01v8 0.42 1 ENB EN VSS}
    {XDA diode 0 0.8 EN {} {}}
    {XIN2 nfet_01v8 0.5 0.15 ENI ENB VSS}
    {XIN3 nfet_01v8 0.5 0.15 ENI UV VSS}
    {XIN4 nfet_01v8 0.5 0.15 ENIB ENI VSS}
    {XUN nfet_01v8 0.5 0.15 UV OK VSS}
    {XON1 nfet_01v8 0.42 1 OK ENB VSS}
    {XON2 nfet_01v8 0.42 1 OK CO VSS}
    {XEN nfet_01v8 0.42 0.5 ENX ENB VSS}
    {XSH nfet_01v8 1 0.15 HB UV VSS}
    {XME nfet_01v8 4 0.5 FE ENX VSS}
    {XMS nfet_01v8_lvt 4 0.5 FT VREF FE}
    {XMD nfet_01v8 2 4 DG DG FT}
    {XMC nfet_01v8 2 4 CO DG FT}
}]
set nmos_right [expr {$right + 1.6}]
tap_ring logic_nring p 1.0 110.8 $nmos_right 117.8
stub VSS 2.0 117.8

set pmos_left [expr {$nmos_right + 2.5}]
set right [logic_row $pmos_left $row top {
    {XM1 pfet_01v8_lvt 4 2 CO TAP TAIL}
    {XM2 pfet_01v8_lvt 4 2 DG VREF TAIL}
    {XEP pfet_01v8 0.42 0.5 ENX ENB VIN}
    {XSD pfet_01v8 1 0.15 DT ENB VIN}
    {XPC pfet_01v8 0.42 0.5 CO ENX VIN}
    {XOP1 pfet_01v8 0.42 1 OA ENB VIN}
    {XOP2 pfet_01v8 0.42 1 OK CO OA}
    {XUP pfet_01v8 1 0.15 UV OK VIN}
    {XIP1 pfet_01v8 0.42 1 ENB EN VIN}
    {XIP2 pfet_01v8 2 0.15 ENA ENB VIN}
    {XIP3 pfet_01v8 2 0.15 ENI UV ENA}
    {XIP4 pfet_01v8 1 0.15 ENIB ENI VIN}
}]
set pmos_right [expr {$right + 1.6}]
tap_ring logic_pring n $pmos_left 110.8 $pmos_right 117.8
rect nwell [expr {$pmos_left - 0.2}] 110.6 [expr {$pmos_right + 0.2}] 118.0
stub VIN [expr {$pmos_left + 1.0}] 117.8

# Draw the comparator's tail, two long devices in a VIN ring above the channel
set row 138.8
set tail_left 20.0
set right [logic_row $tail_left $row bottom {
    {XMT1 pfet_01v8 0.5 20 TM ENB VIN}
    {XMT2 pfet_01v8 0.5 20 TAIL ENB TM}
}]
set tail_right [expr {$right + 1.6}]
tap_ring logic_tring n $tail_left 137.5 $tail_right 140.1
rect nwell [expr {$tail_left - 0.2}] 137.3 [expr {$tail_right + 0.2}] 140.3
stub VIN [expr {$tail_left + 1.0}] 137.5

# Bring the outside nets up from their risers
foreach {net x} {ENIB 99.0 EN 100.5 VREF 102.0 VIN 103.5 VSS 105.0 ENI 107.5} {
    via 2 $x $top_entry
    stub $net $x $top_entry m2
}


# ---- Lock-out divider: seventeen units of 107 um in one row, turned to run across the core

set stack_x 57.0
set stack_y 148.5
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 107 nx 17 guard 1]
select cell [getcell $cell 90 child 0 0 parent ${stack_x}um ${stack_y}um]
identify XRT
select clear

# Return the y of unit row r, counted from the bottom
proc unit_y {r} { return [expr {$::stack_y + ($r - 8) * 0.83}] }

# Drop via1 onto a unit's end pad at x, widening the pad's met1 around it
proc pad_via {r x} {
    set y [unit_y $r]
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
    via 1 $x $y
}

# Join the ends of two units on a met2 track at x
proc unit_link {x first last} {
    pad_via $first $x
    pad_via $last $x
    wire m2 $x [unit_y $first] $x [unit_y $last] 0.3
}

# Rows: D T1 B1 T2 T3 B2 T4 B3 T5 B4 T6 B5 T7 T8 B6 T9 D, so both strings share a centroid at row 8.
# The chain snakes through them, each link on a met2 track over the end pads.
set left [expr {$stack_x - 55.3}]
foreach {first last} {3 4 6 8 10 12 13 15} { unit_link $left $first $last }
set left [expr {$stack_x - 54.75}]
foreach {first last} {2 5 7 9 11 14} { unit_link $left $first $last }
set right [expr {$stack_x + 53.7}]
foreach {first last} {1 3 4 6 8 10 12 13} { unit_link $right $first $last }
set right [expr {$stack_x + 54.8}]
foreach {first last} {5 7 9 11} { unit_link $right $first $last }

# Take DT, TAP and HB down to their lanes
set x [expr {$stack_x - 54.2}]
pad_via 1 $x
stub DT $x [unit_y 1] m2
set x [expr {$stack_x + 54.25}]
unit_link $x 2 15
stub TAP $x [unit_y 2] m2
set hb_x [expr {$stack_x + 55.35}]
pad_via 14 $hb_x
stub HB $hb_x [unit_y 14] m2

# Tie a unit end to the guard ring's side with met1 and an mcon on the ring
proc ring_tie {y centre inner ring} {
    set sign [expr {$ring > $inner ? 1 : -1}]
    rect m1 [expr {$centre + $inner}] [expr {$y - 0.15}] [expr {$centre + $ring + $sign * 0.17}] [expr {$y + 0.15}]
    area [expr {$centre + $ring}] [expr {$y - 0.085}] [expr {$centre + $ring + $sign * 0.17}] [expr {$y + 0.085}]
    sky130::mcon_draw
}

# Tie both dummies' ends to the ring
foreach r {0 16} {
    ring_tie [unit_y $r] $stack_x 53.5 56.06
    ring_tie [unit_y $r] $stack_x -53.5 -56.06
}

# Place the hysteresis unit above the row, its HB end over the row's HB end and its other end on the ring
set short_x [expr {$stack_x + 30.5}]
set short_y [expr {$stack_y + 9.0}]
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 46 nx 1 guard 1]
select cell [getcell $cell 90 child 0 0 parent ${short_x}um ${short_y}um]
identify XRH
select clear
rect m1 [expr {$hb_x - 0.2}] [expr {$short_y - 0.17}] [expr {$hb_x + 0.2}] [expr {$short_y + 0.17}]
via 1 $hb_x $short_y
wire m2 $hb_x [unit_y 14] $hb_x $short_y 0.3
ring_tie $short_y $short_x -23.0 -25.56

# Draw each lane across its stubs
foreach net $lanes {
    set xs [lsort -real [lmap item $stubs { if {[lindex $item 0] ne $net} continue; lindex $item 1 }]]
    if {[llength $xs] < 2} { puts "Error: farrail_core: lane $net has [llength $xs] stub"; continue }
    wire m3 [lindex $xs 0] $lane($net) [lindex $xs end] $lane($net) 0.3
}

# Check that no two stubs of different nets overlap
foreach a $stubs {
    foreach b $stubs {
        lassign $a net0 x0 low0 high0
        lassign $b net1 x1 low1 high1
        if {$net0 ne $net1 && abs($x0 - $x1) < 0.5 && $low0 < $high1 + 0.5 && $low1 < $high0 + 0.5} {
            puts "Error: farrail_core: stubs of $net0 and $net1 collide at x = $x0, $x1"
        }
    }
}

# Carry the outside nets up the free column at the right
lift 99.0 25.0 $top_entry
lift 107.5 $track(B,ENI) $top_entry
lappend reach(B,ENI) 107.5
lift 103.5 $track(A,VIN) $top_entry
lift 105.0 $track(A,VSS) $top_entry
wire m2 17.6 11.5 102.0 11.5 0.4
via 2 17.6 11.5
lift 102.0 11.5 $top_entry
via 2 100.5 $top_entry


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
set edge_right 113.5
set edge_bottom 0.0

# Take VREF and IBIAS straight down to the bottom edge on met3
via 2 17.6 $vref_y
rect m3 17.4 $edge_bottom 17.8 $vref_y
via 1 46.05 $ibias_y
via 2 46.05 $ibias_y
rect m3 45.85 $edge_bottom 46.25 $ibias_y

# Take EN straight up the free column at the right to the enable logic
rect m3 100.3 $edge_bottom 100.7 $top_entry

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

# Widen VOUT from the clamp's riser to the right edge for its sink; the first stretch sits low, clear of the
# keeper's VSS drop
set vout_width 1.2
rect m2 54.5 [expr {$track(A,VOUT) - 0.65}] 77.0 [expr {$track(A,VOUT) + 0.2}]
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
