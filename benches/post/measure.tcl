# Measurements on ngspice data files

namespace eval measure {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Raise a failure that names no figure
proc measure::fail {message} {
    throw MEASURE $message
}

# Read a whole data file, failing when it is missing
proc measure::read_text {path} {
    if {![file isfile $path]} {
        fail "[file tail $path]: no such file in [file dirname $path]"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Parse one number, refusing nan, inf and anything else
proc measure::number {field label} {
    variable number_pattern

    # Reject nan and inf too, since scan would take them
    if {![regexp $number_pattern $field] || [scan $field %g value] != 1 || abs($value) > 1e300} {
        fail "$label: non-numeric field '$field'"
    }
    return $value
}

# Read a wrdata table and keep the scale and the named columns
proc measure::read_table {path columns {minimum 3}} {
    variable number_pattern
    set name [file tail $path]
    set text [read_text $path]

    # Refuse a file cut short, since its last number may still parse
    if {$text ne "" && [string index $text end] ne "\n"} {
        fail "$name: the last line is incomplete"
    }

    # Parse every row, numbers only
    set header {}
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {![llength $header]} {
            if {[regexp $number_pattern [lindex $fields 0]]} {
                fail "$name: no header line of column names"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail "$name line $line_number: [llength $fields] fields where the header has [llength $header]"
        }
        lappend rows [lmap field $fields {number $field "$name line $line_number"}]
    }
    if {![llength $header]} {
        fail "$name: empty file"
    }
    if {[llength $rows] < $minimum} {
        fail "$name: [llength $rows] rows, at least $minimum [expr {$minimum == 1 ? "is" : "are"}] needed"
    }

    # Pick the columns by name, the first one being the scale
    set table [dict create scale [lmap row $rows {lindex $row 0}]]
    foreach column $columns {
        set found [lsearch -exact -all [lrange $header 1 end] $column]
        if {![llength $found]} {
            fail "$name: no column '$column' (columns: [join $header {, }])"
        }
        if {[llength $found] > 1} {
            # A complex vector is written as two columns under one name
            fail "$name: column '$column' appears [llength $found] times (complex vector?)"
        }
        set index [expr {[lindex $found 0] + 1}]
        dict set table $column [lmap row $rows {lindex $row $index}]
    }
    dict set table file $name
    return $table
}

# Check that the scale never decreases and spans a range
proc measure::require_increasing {table} {
    set xs [dict get $table scale]
    set previous [lindex $xs 0]
    foreach x [lrange $xs 1 end] {
        if {$x < $previous} {
            fail "[dict get $table file]: scale decreases at $x"
        }
        set previous $x
    }
    if {[lindex $xs end] <= [lindex $xs 0]} {
        fail "[dict get $table file]: scale spans no range"
    }
}

# Complex numbers as {real imaginary}
proc measure::polar {db deg} {
    set magnitude [expr {10 ** ($db / 20.0)}]
    set angle [expr {$deg * acos(-1) / 180.0}]
    return [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
}

proc measure::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc measure::subtract {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc measure::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        fail "division by zero in the loop gain"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc measure::to_db_deg {a} {
    lassign $a re im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude == 0} {
        fail "the loop gain is zero"
    }
    return [list [expr {20 * log10($magnitude)}] [expr {atan2($im, $re) * 180 / acos(-1)}]]
}

# Interpolate ys linearly at x
proc measure::value_at {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        fail "$x is outside the record ([lindex $xs 0] to [lindex $xs end])"
    }
    set count [llength $xs]
    for {set i 1} {$i < $count} {incr i} {
        set x1 [lindex $xs $i]
        if {$x1 >= $x} {
            set x0 [lindex $xs $i-1]
            set y0 [lindex $ys $i-1]
            set y1 [lindex $ys $i]
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# List the crossings of a level as pairs of a sample index and a fraction
proc measure::crossings {ys level direction} {
    set found {}
    set count [llength $ys]
    for {set i 0} {$i < $count - 1} {incr i} {
        set y0 [lindex $ys $i]
        set y1 [lindex $ys $i+1]
        if {$direction eq "rise"} {
            set crossed [expr {$y0 < $level && $y1 >= $level}]
        } else {
            set crossed [expr {$y0 > $level && $y1 <= $level}]
        }
        if {$crossed} {
            lappend found [list $i [expr {($level - $y0) / ($y1 - $y0)}]]
        }
    }
    return $found
}

# Evaluate a column at a crossing
proc measure::at {ys crossing} {
    lassign $crossing i fraction
    set y0 [lindex $ys $i]
    return [expr {$y0 + $fraction * ([lindex $ys $i+1] - $y0)}]
}

# Find where ys first rises to a level, as a crossing
proc measure::reach {ys level label} {
    if {[lindex $ys 0] >= $level} {
        fail "$label starts at or above [format %.6g $level]"
    }
    set crossing [lindex [crossings $ys $level rise] 0]
    if {$crossing eq ""} {
        fail "$label never reaches [format %.6g $level]"
    }
    return $crossing
}

# Interpolate xs where ys first rises to a level
proc measure::x_at_level {xs ys level label} {
    return [at $xs [reach $ys $level $label]]
}

# Differentiate ys by xs through a parabola on each three neighbouring points
# The end points take the parabola of their inner neighbour, as the deriv function of ngspice does.
proc measure::slopes {xs ys} {
    set count [llength $xs]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set middle [expr {min(max($i, 1), $count - 2)}]
        lassign [lrange $xs $middle-1 $middle+1] x0 x1 x2
        lassign [lrange $ys $middle-1 $middle+1] y0 y1 y2
        if {$x0 == $x1 || $x1 == $x2} {
            fail "repeated point at [format %.10g $x1] in a slope"
        }
        set x [lindex $xs $i]
        lappend result [expr {$y0 * (2 * $x - $x1 - $x2) / (($x0 - $x1) * ($x0 - $x2))
            + $y1 * (2 * $x - $x0 - $x2) / (($x1 - $x0) * ($x1 - $x2))
            + $y2 * (2 * $x - $x0 - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
    }
    return $result
}

# Find Vdsat, where the current first reaches 95 % of its saturation line
# The line runs through the currents at |Vds| = 0.9 V and 1 V. A single reference current would
# put Vdsat near 0.9 V for short devices, whose current keeps rising past saturation.
proc measure::vdsat {vds currents label {low 0.9} {high 1.0} {fraction 0.95}} {
    if {[lindex $vds 0] > $low || [lindex $vds end] < $high} {
        fail "$label: the sweep does not cover |Vds| = $low to $high V"
    }
    set at_low [value_at $vds $currents $low]
    set at_high [value_at $vds $currents $high]
    set slope [expr {($at_high - $at_low) / ($high - $low)}]

    # Divide by the line, whose sign does not matter
    set ratio {}
    foreach x $vds current $currents {
        set line [expr {$at_high + $slope * ($x - $high)}]
        if {$line == 0} {
            fail "$label: the saturation line is zero at [format %.6g $x] V"
        }
        lappend ratio [expr {$current / $line}]
    }
    return [x_at_level $vds $ratio $fraction "$label against its saturation line"]
}

# Find the last time at or after a start where ys is outside a band
proc measure::last_outside {xs ys center band start} {
    set last [expr {[llength $xs] - 1}]
    for {set j $last} {$j >= 0 && [lindex $xs $j] >= $start} {incr j -1} {
        set y0 [lindex $ys $j]
        set deviation [expr {$y0 - $center}]
        if {abs($deviation) <= $band} {
            continue
        }
        if {$j == $last} {
            return [lindex $xs $j]
        }

        # Interpolate to where it enters the band
        set target [expr {$deviation > 0 ? $center + $band : $center - $band}]
        set y1 [lindex $ys $j+1]
        set x0 [lindex $xs $j]
        set fraction [expr {($y0 - $target) / ($y0 - $y1)}]
        return [expr {$x0 + $fraction * ([lindex $xs $j+1] - $x0)}]
    }
    return {}
}

# Time from a start until ys stays within a band around its last value
# The last 10 % of the record must already lie in the band, or the record has not settled.
proc measure::settling {xs ys band start label} {
    set final [lindex $ys end]
    set stop [lindex $xs end]
    if {![within $xs $ys $final $band [expr {$stop - 0.1 * ($stop - [lindex $xs 0])}]]} {
        fail "$label: not settled over the last 10 % of the record"
    }
    set settled [last_outside $xs $ys $final $band $start]
    return [expr {$settled eq "" ? 0.0 : $settled - $start}]
}

# Check that ys stays within a band from a time to the end
proc measure::within {xs ys center band start} {
    foreach x $xs y $ys {
        if {$x >= $start && abs($y - $center) > $band} {
            return 0
        }
    }
    return 1
}

# Average ys over a time window, weighted by time
proc measure::mean_over {xs ys start stop} {
    set area 0.0
    set count [llength $xs]
    for {set i 0} {$i < $count - 1} {incr i} {
        set x0 [lindex $xs $i]
        set x1 [lindex $xs $i+1]
        if {$x1 <= $start || $x0 >= $stop || $x1 == $x0} {
            continue
        }
        set y0 [lindex $ys $i]
        set slope [expr {([lindex $ys $i+1] - $y0) / ($x1 - $x0)}]
        set left [expr {max($x0, $start)}]
        set right [expr {min($x1, $stop)}]
        set y_left [expr {$y0 + $slope * ($left - $x0)}]
        set y_right [expr {$y0 + $slope * ($right - $x0)}]
        set area [expr {$area + 0.5 * ($y_left + $y_right) * ($right - $left)}]
    }
    return [expr {$area / ($stop - $start)}]
}

# Give the spread of ys over a time window
proc measure::spread {xs ys start stop} {
    set values [list [value_at $xs $ys $start]]
    foreach x $xs y $ys {
        if {$x >= $start && $x <= $stop} {
            lappend values $y
        }
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# Find the last rising edge of a control through half its peak
proc measure::last_rising_edge {table column} {
    set xs [dict get $table scale]
    set ys [dict get $table $column]
    set peak [tcl::mathfunc::max {*}$ys]
    set edges [crossings $ys [expr {0.5 * $peak}] rise]
    if {$peak <= 0 || ![llength $edges]} {
        fail "[dict get $table file]: $column never rises through half of its peak"
    }
    return [at $xs [lindex $edges end]]
}

# Fail when VOUT dips below -50 mV anywhere
proc measure::require_floor {table} {
    foreach x [dict get $table scale] y [dict get $table vout] {
        if {$y < -0.05} {
            fail "[dict get $table file]: VOUT went below -50 mV ($y V at [format %.4g [expr {$x * 1e6}]] us)"
        }
    }
}

# Find the first load step and the output's move against it, as {start move level}
# The step starts where the load crosses a tenth of its change. The move is taken from the level,
# VOUT at the last sample before the load leaves its initial value, because by a tenth of the
# change VOUT has already moved by a few mV. For a rise it is the drop to the lowest VOUT from the
# start onwards, for a fall the rise to the highest.
proc measure::excursion {time vout load label direction} {
    set initial [lindex $load 0]
    if {$direction eq "rise"} {
        set extreme [tcl::mathfunc::max {*}$load]
        set words "steps up"
    } else {
        set extreme [tcl::mathfunc::min {*}$load]
        set words "steps down"
    }
    if {abs($extreme - $initial) <= 1e-3 * abs($extreme)} {
        fail "$label: iload never $words"
    }
    set threshold [expr {$initial + 0.1 * ($extreme - $initial)}]
    set crossing [lindex [crossings $load $threshold $direction] 0]
    set start [at $time $crossing]

    # Walk back to the last sample at the initial load
    set index [lindex $crossing 0]
    while {$index > 0 && abs([lindex $load $index] - $initial) > 0.01 * abs($extreme - $initial)} {
        incr index -1
    }
    set edge [lindex $time $index]

    # Require VOUT to be settled within 1 mV over the last tenth of the time before the edge
    set first [lindex $time 0]
    if {$edge <= $first || [spread $time $vout [expr {$edge - 0.1 * ($edge - $first)}] $edge] > 1e-3} {
        fail "$label: VOUT is not settled before the load $words at [format %.4g [expr {$edge * 1e6}]] us"
    }
    set before [lindex $vout $index]

    # Take the furthest VOUT from the step onwards, against the step
    set sign [expr {$direction eq "rise" ? 1 : -1}]
    set furthest [furthest $time $vout $start [expr {$direction eq "rise" ? "low" : "high"}]]
    return [list $start [expr {max(0.0, $sign * ($before - $furthest))}] $before]
}

# Give the lowest or highest ys from a start to an optional stop, or an empty string when no sample is there
proc measure::furthest {xs ys start side {stop Inf}} {
    set found {}
    foreach x $xs y $ys {
        if {$x >= $start && $x <= $stop && ($found eq {} || ($side eq "low" ? $y < $found : $y > $found))} {
            set found $y
        }
    }
    return $found
}

# Find the first load rise and the output's drop from it, as {start drop level}
proc measure::undershoot {time vout load label} {
    return [excursion $time $vout $load $label rise]
}
