# farrail_pass layout

set gds build/layout/farrail_pass.gds
file mkdir [file dirname $gds]
load farrail_pass
box values 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# ---- Array: two rows of 54 fingers, w = 5, l = 0.25
puts "farrail_pass: array"

# Finger and strip geometry of the generator, for nf = 54 centred on x_centre
set nf 54
set pitch 0.54
set x_centre 20.0
set rows {A 6.0 B 13.3}

# Return the x of strip k (strip k lies between fingers k - 1 and k)
proc strip {k} {
    global nf pitch x_centre
    return [expr {$x_centre + ($k - $nf / 2.0) * $pitch}]
}

# Return the x of finger k's gate
proc finger {k} {
    return [expr {[strip $k] + 0.27}]
}

# Row A holds 50 pass fingers between two dummies at each end. Row B holds 50 pass fingers, the
# replica XM11 (finger 26) and its drain-side dummy (finger 25) near the middle, and one dummy at
# each end. Every dummy gate goes to VIN; the one beside the replica shares its RN strip, so it is
# a real off device in the schematic too.
set role(A) {}
for {set k 0} {$k < $nf} {incr k} {
    lappend role(A) [expr {$k < 2 || $k >= 52 ? "dummy" : "pass"}]
}
set role(B) {}
for {set k 0} {$k < $nf} {incr k} {
    set special [dict create 0 dummy 25 dummy 26 replica 53 dummy]
    lappend role(B) [expr {[dict exists $special $k] ? [dict get $special $k] : "pass"}]
}
proc role_of {row k} {
    return [lindex $::role($row) $k]
}

# Place both rows from one generated device, same orientation
set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 5 l 0.25 nf $nf guard 0]
foreach {row y} $rows {
    select cell [getcell $cell child 0 0 parent ${x_centre}um ${y}um]
    identify XP$row
    select clear
    set centre($row) $y
}

# Merge the two rows' wells into one
set left_ring [expr {[strip 0] - 2.4}]
set right_ring [expr {[strip $nf] + 2.4}]
set bottom_ring [expr {$centre(A) - 4.6}]
set top_ring [expr {$centre(B) + 4.6}]
rect nwell $left_ring $bottom_ring $right_ring $top_ring


# ---- Gates: straps on both sides of each row, dummies tied to VIN
puts "farrail_pass: gates"

# Pads alternate: even fingers have theirs below the row, odd fingers above
proc pad_side {k} { return [expr {$k % 2 ? "top" : "bottom"}] }

# Return the y of the pad centre of a finger in a row, and the outer edge of its strap
proc pad_y {row side} {
    global centre
    return [expr {$side eq "top" ? $centre($row) + 2.82 : $centre($row) - 2.82}]
}

# Strap each run of gate pads between dummies, widened outwards so that a via1 fits
foreach row {A B} {
    foreach side {bottom top} sign {-1 1} {
        set run {}
        for {set k 0} {$k <= $nf} {incr k} {
            set gated [expr {$k < $nf && [pad_side $k] eq $side && [role_of $row $k] ne "dummy"}]
            if {$gated} { lappend run $k; continue }
            if {$k < $nf && [pad_side $k] ne $side} continue
            if {[llength $run] > 0} {
                set inner [expr {$centre($row) + $sign * 2.705}]
                set outer [expr {$centre($row) + $sign * 3.2}]
                rect m1 [expr {[finger [lindex $run 0]] - 0.145}] $inner [expr {[finger [lindex $run end]] + 0.145}] $outer
                lappend straps($row,$side) [list [lindex $run 0] [lindex $run end]]
            }
            set run {}
        }
    }
}

# Tie each dummy's pad to the VIN strip on its left (right for the last finger)
foreach row {A B} {
    for {set k 0} {$k < $nf} {incr k} {
        if {[role_of $row $k] ne "dummy"} continue
        set side [pad_side $k]
        set sign [expr {$side eq "top" ? 1 : -1}]
        set tie [expr {$k == $nf - 1 ? $k + 1 : $k}]
        set x_strip [strip $tie]
        set x_pad [finger $k]
        set edge [expr {$centre($row) + $sign * 2.5}]
        set far [expr {$centre($row) + $sign * 2.935}]
        rect m1 [expr {$x_strip - 0.115}] $edge [expr {$x_strip + 0.115}] $far
        rect m1 [expr {min($x_strip - 0.115, $x_pad - 0.145)}] [expr {$centre($row) + $sign * 2.705}] \
            [expr {max($x_strip + 0.115, $x_pad + 0.145)}] $far
    }
}

# Double the outer straps with met2 GATE lines, from the left edge (the GATE pin) to a bar on the right
set gate_bar [expr {[strip $nf] + 1.1}]
set gate_low [expr {$centre(A) - 2.95}]
set gate_high [expr {$centre(B) + 2.95}]
set edge_left [expr {$left_ring - 2.0}]
rect m2 $edge_left [expr {$gate_low - 0.2}] $gate_bar [expr {$gate_low + 0.2}]
rect m2 [expr {[strip 0] - 0.2}] [expr {$gate_high - 0.2}] $gate_bar [expr {$gate_high + 0.2}]
rect m2 [expr {$gate_bar - 0.2}] [expr {$gate_low - 0.2}] [expr {$gate_bar + 0.2}] [expr {$gate_high + 0.2}]
foreach {row side y} [list A bottom $gate_low B top $gate_high] {
    foreach run $straps($row,$side) {
        lassign $run first last
        foreach k [list $first [expr {($first + $last) / 2}] $last] {
            if {[pad_side $k] eq $side} { via 1 [finger $k] $y }
        }
    }
}

# Join the inner straps to the bar at their right ends
foreach {row side sign} {A top 1 B bottom -1} {
    set y [expr {$centre($row) + $sign * 2.95}]
    set last [lindex $straps($row,$side) end 1]
    via 1 [finger $last] $y
    rect m2 [expr {[finger $last] - 0.2}] [expr {$y - 0.2}] $gate_bar [expr {$y + 0.2}]
}


# ---- Sources, drains and the replica's drain
puts "farrail_pass: VIN, VOUT and RN"

# Return the net of strip k in a row
proc strip_net {row k} {
    set left [expr {$k > 0 ? [role_of $row [expr {$k - 1}]] : "dummy"}]
    set right [expr {$k < $::nf ? [role_of $row $k] : "dummy"}]
    if {$row eq "B" && $k == 26} { return RN }
    if {$left eq "dummy" && $right eq "dummy"} { return VIN }
    # Pass fingers sit between a VIN strip and a VOUT strip; count from the first VIN strip
    set first [expr {$row eq "A" ? 2 : 1}]
    if {$row eq "B" && $k > 26} { set first 27 }
    return [expr {($k - $first) % 2 ? "VOUT" : "VIN"}]
}

# Band heights within a row: VIN nearer the row's outer side, VOUT nearer the middle of the array
set band(A,VIN) {-2.3 -0.2}
set band(A,VOUT) {0.2 2.3}
set band(B,VOUT) {-2.3 -0.2}
set band(B,VIN) {0.2 2.3}

# Drop via1 on every strip of a net within its band, and draw the met2 band over it
foreach row {A B} {
    foreach net {VIN VOUT} {
        lassign $band($row,$net) low high
        set y0 [expr {$centre($row) + $low}]
        set y1 [expr {$centre($row) + $high}]
        set pieces {}
        set start {}
        for {set k 0} {$k <= $nf} {incr k} {
            set here [strip_net $row $k]
            if {$here eq $net} {
                cuts via1 [expr {[strip $k] - 0.13}] [expr {$y0 + 0.1}] [expr {[strip $k] + 0.13}] [expr {$y1 - 0.1}]
                if {$start eq ""} { set start $k }
                set end $k
            } elseif {$here eq "RN" && $start ne ""} {
                lappend pieces [list $start $end]
                set start {}
            }
        }
        lappend pieces [list $start $end]
        foreach piece $pieces {
            lassign $piece first last
            set x0 [expr {[strip $first] - 0.2}]
            set x1 [expr {[strip $last] + 0.2}]
            rect m2 $x0 $y0 $x1 $y1
            cuts via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
        }
    }
}

# Bring RN from the replica's drain down between the rows and out to the left edge on met2
set rn_x [strip 26]
set rn_y [expr {($centre(A) + $centre(B)) / 2.0}]
cuts via1 [expr {$rn_x - 0.13}] [expr {$centre(B) - 2.2}] [expr {$rn_x + 0.13}] [expr {$centre(B) - 0.3}]
rect m2 [expr {$rn_x - 0.2}] [expr {$rn_y - 0.15}] [expr {$rn_x + 0.2}] [expr {$centre(B) - 0.2}]
rect m2 $edge_left [expr {$rn_y - 0.15}] [expr {$rn_x + 0.2}] [expr {$rn_y + 0.15}]

# VOUT on one met3 sheet across the middle of both rows, out to the left edge
set vout_right [expr {[strip $nf] + 0.2}]
rect m3 $edge_left [expr {$centre(A) + 0.2}] $vout_right [expr {$centre(B) - 0.2}]

# VIN on met3 over the outer half of each row and the ring, joined by a bar on the right
set vin_bar [expr {$vout_right + 0.5}]
set vin_low [expr {$bottom_ring - 0.4}]
set vin_high [expr {$top_ring + 0.4}]
rect m3 $edge_left $vin_low [expr {$vin_bar + 2.2}] [expr {$centre(A) - 0.2}]
rect m3 $edge_left [expr {$centre(B) + 0.2}] [expr {$vin_bar + 2.2}] $vin_high
rect m3 $vin_bar $vin_low [expr {$vin_bar + 2.2}] $vin_high


# ---- Rings: an n-tap ring on VIN, then a p-tap ring on the substrate
puts "farrail_pass: rings"

tap_ring pass_nring n $left_ring $bottom_ring $right_ring $top_ring
tap_ring pass_pring p [expr {$left_ring - 1.6}] [expr {$bottom_ring - 1.6}] [expr {$right_ring + 1.6}] [expr {$top_ring + 1.6}]

# Name the p-tap ring's bottom side, where the top cell ties it to VSS
# The pass device has no ground port, so this label is not a port.
rect m1 [expr {$left_ring + 0.5}] [expr {$bottom_ring - 1.74}] [expr {$left_ring + 1.5}] [expr {$bottom_ring - 1.46}]
area [expr {$left_ring + 1.0}] [expr {$bottom_ring - 1.6}] [expr {$left_ring + 1.0}] [expr {$bottom_ring - 1.6}]
label SUB c m1

# Tie the n-tap ring to VIN along its bottom, top and right sides
for {set x [expr {$left_ring + 1.5}]} {$x < $right_ring - 1.0} {set x [expr {$x + 3.0}]} {
    foreach y [list $bottom_ring $top_ring] {
        via 1 $x $y
        via 2 $x $y
    }
}
for {set y [expr {$bottom_ring + 1.5}]} {$y < $top_ring - 1.0} {set y [expr {$y + 2.0}]} {
    via 1 $right_ring $y
    via 2 $right_ring $y
}


# ---- Ports on the left edge, which faces the core
set edge_port [expr {$edge_left + 0.3}]
port_label VIN m3 $edge_port [expr {$centre(A) - 2.0}] $edge_port [expr {$centre(A) - 2.0}] power inout
port_label VIN m3 $edge_port [expr {$centre(B) + 2.0}] $edge_port [expr {$centre(B) + 2.0}] power inout
port_label VOUT m3 $edge_port $rn_y $edge_port $rn_y power inout
port_label GATE m2 $edge_port $gate_low $edge_port $gate_low signal input
port_label RN m2 $edge_port $rn_y $edge_port $rn_y signal output

# Write the GDS only, so that no .mag files land in the working folder
select top cell
gds write $gds
lassign [box values] left bottom right top
puts [format "farrail_pass: %.2f x %.2f um, written to %s" [expr {($right - $left) * 0.005}] [expr {($top - $bottom) * 0.005}] $gds]
quit -noprompt
