# farrail_div layout

set gds build/layout/farrail_div.gds
file mkdir [file dirname $gds]
load farrail_div
box values 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# ---- Units: ten res_high_po_2p85 of l = 29 in one row, in the generator's own guard ring
puts "farrail_div: units"

set x_centre 17.5
set y_centre 17.5
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 l 29 nx 10 guard 1]
select cell [getcell $cell child 0 0 parent ${x_centre}um ${y_centre}um]
identify XR
select clear

# Column order: dummy, then U L L U U L L U on a common centroid, then dummy
set order {D U1 L1 L2 U2 U3 L3 L4 U4 D}

# Return the x of column c and the y span of its top or bottom end pad
proc column {c} { return [expr {$::x_centre - 14.985 + 3.33 * $c}] }
proc pad {side} {
    if {$side eq "top"} {
        return [list [expr {$::y_centre + 14.475}] [expr {$::y_centre + 16.52}]]
    }
    return [list [expr {$::y_centre - 16.52}] [expr {$::y_centre - 14.475}]]
}

# Ring sides on li, 0.17 um wide
set ring_top [expr {$y_centre + 17.06}]
set ring_bottom [expr {$y_centre - 17.06}]
set edge_top [expr {$y_centre + 17.23}]

# The ring's implant reaches 0.125 um past its li, and sets the cell's top edge
set edge_cell [expr {$edge_top + 0.125}]


# ---- Strings
puts "farrail_div: strings"

# Join neighbouring end pads on met1
proc link_m1 {side first} {
    lassign [pad $side] y0 y1
    rect m1 [expr {[column $first] + 1.3}] $y0 [expr {[column [expr {$first + 1}]] - 1.3}] $y1
}

# Join distant end pads on met2, through via1 arrays on both pads
proc link_m2 {side first last} {
    lassign [pad $side] y0 y1
    foreach c [list $first $last] {
        cuts via1 [expr {[column $c] - 1.0}] [expr {$y0 + 0.3}] [expr {[column $c] + 1.0}] [expr {$y1 - 0.3}]
    }
    rect m2 [expr {[column $first] - 1.2}] [expr {$y0 + 0.2}] [expr {[column $last] + 1.2}] [expr {$y1 - 0.2}]
}

# Upper string: VOUT at column 1 top, U1 below, U2 above, U3 below, FB at column 8 top
link_m2 bottom 1 4
link_m1 top 4
link_m2 bottom 5 8

# Lower string: FB at column 2 top, L1 below, L2 above, L3 below, VSS at column 7 top
link_m1 bottom 2
link_m2 top 3 6
link_m1 bottom 6


# ---- VSS: dummies and the lower string's foot tied to the guard ring
puts "farrail_div: VSS"

# Tie a pad to the nearest ring side with met1 and an mcon array on the ring
proc tie {c side} {
    lassign [pad $side] y0 y1
    set x [column $c]
    if {$side eq "top"} {
        rect m1 [expr {$x - 1.0}] $y1 [expr {$x + 1.0}] $::edge_top
        cuts mcon [expr {$x - 0.9}] $::ring_top [expr {$x + 0.9}] $::edge_top
    } else {
        set bottom [expr {$::y_centre - 17.23}]
        rect m1 [expr {$x - 1.0}] $bottom [expr {$x + 1.0}] $y0
        cuts mcon [expr {$x - 0.9}] $bottom [expr {$x + 0.9}] $::ring_bottom
    }
}
foreach c {0 9} {
    tie $c top
    tie $c bottom
}
tie 7 top


# ---- Feedback tap, VOUT sense line and ports on the top edge
puts "farrail_div: ports"

# Join the two FB ends on met3 over the top pads
lassign [pad top] y0 y1
set y_fb [expr {($y0 + $y1) / 2.0}]
foreach c {2 8} {
    set x [column $c]
    cuts via1 [expr {$x - 1.0}] [expr {$y0 + 0.3}] [expr {$x + 1.0}] [expr {$y1 - 0.3}]
    rect m2 [expr {$x - 1.2}] [expr {$y0 + 0.2}] [expr {$x + 1.2}] [expr {$y1 - 0.2}]
    cuts via2 [expr {$x - 0.9}] [expr {$y0 + 0.4}] [expr {$x + 0.9}] [expr {$y1 - 0.4}]
}
rect m3 [expr {[column 2] - 1.2}] [expr {$y_fb - 0.5}] [expr {[column 8] + 1.2}] [expr {$y_fb + 0.5}]

# Run FB up to the edge from the middle of its track
set x_fb [column 5]
rect m3 [expr {$x_fb - 0.5}] $y_fb [expr {$x_fb + 0.5}] $edge_cell

# Feed the top of the upper string from its own line, straight up from column 1 to the VOUT pin
set x_vout [column 1]
cuts via1 [expr {$x_vout - 1.0}] [expr {$y0 + 0.3}] [expr {$x_vout + 1.0}] [expr {$y1 - 0.3}]
rect m2 [expr {$x_vout - 1.2}] [expr {$y0 + 0.2}] [expr {$x_vout + 1.2}] [expr {$y1 - 0.2}]
rect m2 [expr {$x_vout - 0.5}] [expr {$y1 - 0.4}] [expr {$x_vout + 0.5}] $edge_cell

# Take VSS up from the ring tie over column 9
set x_vss [column 9]
cuts via1 [expr {$x_vss - 0.8}] [expr {$y1 + 0.05}] [expr {$x_vss + 0.8}] [expr {$edge_top - 0.1}]
rect m2 [expr {$x_vss - 1.0}] $y1 [expr {$x_vss + 1.0}] $edge_cell

set y_port [expr {$edge_top - 0.2}]
port_label VOUT m2 $x_vout $y_port $x_vout $y_port signal input
port_label FB m3 $x_fb $y_port $x_fb $y_port signal output
port_label VSS m2 $x_vss $y_port $x_vss $y_port ground inout

# Write the GDS only, so that no .mag files land in the working folder
select top cell
gds write $gds
lassign [box values] left bottom right top
puts [format "farrail_div: %.2f x %.2f um, written to %s" [expr {($right - $left) * 0.005}] [expr {($top - $bottom) * 0.005}] $gds]
quit -noprompt
