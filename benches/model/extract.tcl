# Model parameter extraction

namespace eval model {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable pi [expr {acos(-1)}]
    variable loads {1e-4 1e-3 2e-3}

    # the pass device is fitted between these currents (A)
    variable pass_range {2e-6 2.2e-3}

    # hinges of the current into the core's VOUT pin, in FB - VREF (V), and their knee
    variable clamp_knots {0.02 0.04 0.06 0.08 0.1 0.15 0.2 0.3}
    variable clamp_width 0.005
}

# Raise a failure that names no figure
proc model::fail {message} {
    throw MEASURE $message
}

# Read a one-row wrdata table (an operating point) into a dict, leaving out the scale
proc model::read_row {path} {
    set name [file tail $path]
    set lines [lmap line [split [measure::read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[llength $lines] != 2} {
        fail "$name: [llength $lines] lines where a header and one row are expected"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set fields [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $fields] != [llength $header]} {
        fail "$name: [llength $fields] fields where the header has [llength $header]"
    }
    set row {}
    foreach column [lrange $header 1 end] field [lrange $fields 1 end] {
        dict set row $column [measure::number $field "$name, $column"]
    }
    return $row
}

# Read the lines that ngspice's print writes (name = value) into a dict
proc model::read_print {path names} {
    set name [file tail $path]
    set values {}
    foreach line [split [measure::read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key field]} {
            fail "$name: unreadable line '$line'"
        }
        dict set values $key [measure::number $field "$name, $key"]
    }
    foreach key $names {
        if {![dict exists $values $key]} {
            fail "$name: no value for $key"
        }
    }
    return $values
}

# Read a load record of time and current, one point a line, skipping comments
proc model::read_record {path} {
    set name [file tail $path]
    set points {}
    set line_number 0
    foreach line [split [measure::read_text $path] \n] {
        incr line_number
        if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "$name line $line_number: [llength $fields] fields where time and current are expected"
        }
        lassign $fields time current
        set time [measure::number $time "$name line $line_number"]
        set current [measure::number $current "$name line $line_number"]
        if {[llength $points] && $time < [lindex $points end 0]} {
            fail "$name line $line_number: time goes back to $time s"
        }
        lappend points [list $time $current]
    }
    if {[llength $points] < 2} {
        fail "$name: [llength $points] points, at least 2 are needed"
    }
    return $points
}

# Read an ac table and return the row at a frequency as a dict
proc model::ac_row {table frequency} {
    foreach f [dict get $table scale] index [lsearch -all [dict get $table scale] *] {
        if {abs($f - $frequency) <= 1e-6 * $frequency} {
            set row {}
            dict for {column values} $table {
                if {$column in {scale file}} continue
                dict set row $column [lindex $values $index]
            }
            return $row
        }
    }
    fail "[dict get $table file]: no point at [format %g $frequency] Hz"
}

# Require a value to be positive
proc model::positive {value label} {
    if {!($value > 0)} {
        fail "$label is [format %.4g $value], not positive"
    }
    return $value
}

# Fit a straight line through points by least squares, as {intercept slope}
proc model::line {xs ys} {
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        fail "a line through points that share one x"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$mean_y - $slope * $mean_x}] $slope]
}

# Least squares over rows of a tall system, by Householder reflections on its scaled columns
proc model::least_squares {rows rhs} {
    set count [llength [lindex $rows 0]]
    set size [llength $rows]
    if {$size < $count} {
        fail "$size equations for $count unknowns in a least-squares fit"
    }

    # Scale each column to a largest value of one
    set scales {}
    for {set j 0} {$j < $count} {incr j} {
        set largest 0.0
        foreach row $rows {
            set largest [expr {max($largest, abs([lindex $row $j]))}]
        }
        if {$largest == 0} {
            fail "an empty column in a least-squares fit"
        }
        lappend scales $largest
    }
    set columns {}
    for {set j 0} {$j < $count} {incr j} {
        lappend columns [lmap row $rows {expr {[lindex $row $j] / [lindex $scales $j]}}]
    }

    # Reflect each column below its diagonal to zero, and the right-hand side with it
    set diagonal {}
    for {set j 0} {$j < $count} {incr j} {
        set column [lindex $columns $j]
        set norm 0.0
        for {set i $j} {$i < $size} {incr i} {
            set norm [expr {$norm + [lindex $column $i] ** 2}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm < 1e-12} {
            fail "a singular system in a least-squares fit"
        }
        set alpha [expr {[lindex $column $j] > 0 ? -$norm : $norm}]
        set v [lrepeat $size 0.0]
        for {set i $j} {$i < $size} {incr i} {
            lset v $i [lindex $column $i]
        }
        lset v $j [expr {[lindex $v $j] - $alpha}]
        set vv 0.0
        for {set i $j} {$i < $size} {incr i} {
            set vv [expr {$vv + [lindex $v $i] ** 2}]
        }
        for {set k $j} {$k < $count} {incr k} {
            set target [lindex $columns $k]
            set dot 0.0
            for {set i $j} {$i < $size} {incr i} {
                set dot [expr {$dot + [lindex $v $i] * [lindex $target $i]}]
            }
            set factor [expr {2 * $dot / $vv}]
            for {set i $j} {$i < $size} {incr i} {
                lset target $i [expr {[lindex $target $i] - $factor * [lindex $v $i]}]
            }
            lset columns $k $target
        }
        set dot 0.0
        for {set i $j} {$i < $size} {incr i} {
            set dot [expr {$dot + [lindex $v $i] * [lindex $rhs $i]}]
        }
        set factor [expr {2 * $dot / $vv}]
        for {set i $j} {$i < $size} {incr i} {
            lset rhs $i [expr {[lindex $rhs $i] - $factor * [lindex $v $i]}]
        }
        lappend diagonal [expr {abs($alpha)}]
    }
    if {[tcl::mathfunc::min {*}$diagonal] < 1e-10 * [tcl::mathfunc::max {*}$diagonal]} {
        fail "a singular system in a least-squares fit"
    }

    # Back-substitute through the triangle
    set solution [lrepeat $count 0.0]
    for {set j [expr {$count - 1}]} {$j >= 0} {incr j -1} {
        set sum [lindex $rhs $j]
        for {set k [expr {$j + 1}]} {$k < $count} {incr k} {
            set sum [expr {$sum - [lindex $columns $k $j] * [lindex $solution $k]}]
        }
        lset solution $j [expr {$sum / [lindex $columns $j $j]}]
    }
    return [lmap value $solution scale $scales {expr {$value / $scale}}]
}

# Smooth ln(1 + exp(u))
proc model::softplus {u} {
    if {$u > 0} {
        return [expr {$u + log(1 + exp(-$u))}]
    }
    return [expr {log(1 + exp($u))}]
}

# EKV inversion: x with I / I_spec = f^2 / (1 + theta f), f = ln(1 + exp(x / 2))
proc model::ekv_x {ratio {theta 0.0}} {
    set f [expr {($ratio * $theta + sqrt(($ratio * $theta) ** 2 + 4 * $ratio)) / 2}]
    if {$f > 30} {
        return [expr {2 * $f}]
    }
    if {$f < 1e-6} {
        return [expr {2 * log($f)}]
    }
    return [expr {2 * log(exp($f) - 1)}]
}

# EKV current for x
proc model::ekv_current {ispec x {theta 0.0}} {
    set f [softplus [expr {$x / 2.0}]]
    return [expr {$ispec * $f * $f / (1 + $theta * $f)}]
}

# EKV transconductance for x, with x = (vsg - vt) / slope
proc model::ekv_gm {ispec x slope {theta 0.0}} {
    set f [softplus [expr {$x / 2.0}]]
    set dfdx [expr {0.5 / (1 + exp(-$x / 2.0))}]
    return [expr {$ispec * $f * (2 + $theta * $f) / (1 + $theta * $f) ** 2 * $dfdx / $slope}]
}

# Squared Vsg misses of {vsg current} points for a trial ispec and theta, as {sum vt slope}
proc model::pass_misses {points ispec theta} {
    set xs {}
    set vsgs {}
    foreach point $points {
        lassign $point vsg current
        lappend xs [ekv_x [expr {$current / $ispec}] $theta]
        lappend vsgs $vsg
    }
    lassign [line $xs $vsgs] vt slope
    set sum 0.0
    foreach x $xs vsg $vsgs {
        set sum [expr {$sum + ($vt + $slope * $x - $vsg) ** 2}]
    }
    return [list $sum $vt $slope]
}

# Minimise a one-argument script over an interval by golden section, a fixed count of steps
proc model::golden {script low high count} {
    set ratio [expr {(sqrt(5) - 1) / 2}]
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    set fa [uplevel 1 [list apply $script $a]]
    set fb [uplevel 1 [list apply $script $b]]
    for {set step 0} {$step < $count} {incr step} {
        if {$fa < $fb} {
            set high $b
            set b $a
            set fb $fa
            set a [expr {$high - $ratio * ($high - $low)}]
            set fa [uplevel 1 [list apply $script $a]]
        } else {
            set low $a
            set a $b
            set fa $fb
            set b [expr {$low + $ratio * ($high - $low)}]
            set fb [uplevel 1 [list apply $script $b]]
        }
    }
    return [expr {($low + $high) / 2}]
}

# Best ispec exponent for a trial theta, from 1e-9 to 1 A
proc model::pass_exponent {points theta} {
    return [golden [list {value} "lindex \[model::pass_misses {$points} \[expr {10 ** \$value}\] $theta\] 0"] -9.0 0.0 50]
}

# Least squared Vsg miss for a trial theta, over ispec
proc model::pass_profile {points theta} {
    return [lindex [pass_misses $points [expr {10 ** [pass_exponent $points $theta]}] $theta] 0]
}

# Fit ispec, the threshold, n Ut and theta to {vsg current} points by least squares in Vsg
# Theta is searched on a grid and then by golden section, each trial taking its best ispec from a
# golden section of its own, because the two trade off along a long valley. For a trial pair the
# threshold and the slope follow from a straight line in x.
proc model::fit_pass {points} {
    if {[llength $points] < 8} {
        fail "the pass device's fit has [llength $points] points, at least 8 are needed"
    }
    foreach point $points {
        positive [lindex $point 1] "pass current at Vsg [format %.4g [lindex $point 0]] V"
    }

    set best {}
    for {set m 0} {$m <= 20} {incr m} {
        set theta [expr {0.25 * $m}]
        set sum [pass_profile $points $theta]
        if {![llength $best] || $sum < [lindex $best 0]} {
            set best [list $sum $theta]
        }
    }
    set theta [lindex $best 1]
    set profile [list {value} "model::pass_profile {$points} \$value"]
    set theta [golden $profile [expr {max(0.0, $theta - 0.25)}] [expr {$theta + 0.25}] 30]
    set exponent [pass_exponent $points $theta]
    set ispec [expr {10 ** $exponent}]
    lassign [pass_misses $points $ispec $theta] sum vt slope
    positive $slope "n Ut of the pass device"

    # Report the largest current miss over the points
    set worst 0.0
    foreach point $points {
        lassign $point vsg current
        set fitted [ekv_current $ispec [expr {($vsg - $vt) / $slope}] $theta]
        set worst [expr {max($worst, abs($fitted / $current - 1))}]
    }
    return [dict create ispec $ispec vt $vt slope $slope theta $theta \
        rms [expr {sqrt($sum / [llength $points])}] worst_pct [expr {100 * $worst}]]
}

# Pick the points of a gate sweep whose current lies in the pass range, as {vsg current}
# The sweep must reach past both ends of the range, so that the fit covers all of it.
proc model::pass_points {table vin} {
    variable pass_range
    lassign $pass_range low high
    set currents [dict get $table ip]
    set name [dict get $table file]
    if {[tcl::mathfunc::min {*}$currents] > $low || [tcl::mathfunc::max {*}$currents] < $high} {
        fail "$name: the pass current does not span [format %g $low] to [format %g $high] A"
    }
    set points {}
    foreach gate [dict get $table scale] current $currents {
        if {$current >= $low && $current <= $high} {
            lappend points [list [expr {$vin - $gate}] $current]
        }
    }
    return $points
}

# Squared misses of a stage sweep for a trial knee, as {sum offset slope}
# The current into GATE is taken as offset - conductance vg - slope width softplus((vg - centre) / width),
# with the slope never negative, since the knee only adds conductance.
proc model::knee_misses {points conductance width centre {slope {}}} {
    set bs {}
    set ys {}
    foreach point $points {
        lassign $point vg current
        lappend bs [expr {$width * [softplus [expr {($vg - $centre) / $width}]]}]
        lappend ys [expr {$current + $conductance * $vg}]
    }
    set count [llength $bs]
    set mean_b [expr {[tcl::mathop::+ {*}$bs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    if {$slope eq ""} {
        set sbb 0.0
        set sby 0.0
        foreach b $bs y $ys {
            set sbb [expr {$sbb + ($b - $mean_b) ** 2}]
            set sby [expr {$sby + ($b - $mean_b) * ($y - $mean_y)}]
        }
        set slope [expr {$sbb > 0 ? max(0.0, -$sby / $sbb) : 0.0}]
    }
    set offset [expr {$mean_y + $slope * $mean_b}]
    set sum 0.0
    foreach b $bs y $ys {
        set sum [expr {$sum + ($offset - $slope * $b - $y) ** 2}]
    }
    return [list $sum $offset $slope]
}

# Fit the knee of the stage's output current against GATE, at a given base conductance
# A coarse grid over width and centre finds the valley, and golden sections refine it. The centre
# may lie up to 0.3 V past the sweep, where only the knee's lower part shows.
proc model::fit_knee {points conductance} {
    if {[llength $points] < 10} {
        fail "the stage's sweep has [llength $points] usable points, at least 10 are needed"
    }
    set low [lindex $points 0 0]
    set high [expr {[lindex $points end 0] + 0.3}]
    set best {}
    for {set width 0.02} {$width <= 0.2001} {set width [expr {$width + 0.02}]} {
        for {set centre $low} {$centre <= $high} {set centre [expr {$centre + 0.02}]} {
            set sum [lindex [knee_misses $points $conductance $width $centre] 0]
            if {![llength $best] || $sum < [lindex $best 0]} {
                set best [list $sum $width $centre]
            }
        }
    }
    lassign $best -> width centre
    for {set round 0} {$round < 4} {incr round} {
        set centre [golden [list {value} "lindex \[model::knee_misses {$points} $conductance $width \$value\] 0"] \
            [expr {$centre - 0.02}] [expr {$centre + 0.02}] 30]
        set width [golden [list {value} "lindex \[model::knee_misses {$points} $conductance \$value $centre\] 0"] \
            [expr {max(0.005, $width - 0.02)}] [expr {$width + 0.02}] 30]
    }
    lassign [knee_misses $points $conductance $width $centre] sum offset slope
    return [dict create width $width centre $centre slope $slope offset $offset rms [expr {sqrt($sum / [llength $points])}]]
}

# Fit only the knee's centre to a second sweep, width and slope held
proc model::fit_knee_centre {points conductance width slope} {
    if {[llength $points] < 10} {
        fail "the stage's second sweep has [llength $points] usable points, at least 10 are needed"
    }
    set low [lindex $points 0 0]
    set high [expr {[lindex $points end 0] + 0.3}]
    set best {}
    for {set centre $low} {$centre <= $high} {set centre [expr {$centre + 0.01}]} {
        set sum [lindex [knee_misses $points $conductance $width $centre $slope] 0]
        if {![llength $best] || $sum < [lindex $best 0]} {
            set best [list $sum $centre]
        }
    }
    set centre [lindex $best 1]
    return [golden [list {value} "lindex \[model::knee_misses {$points} $conductance $width \$value $slope\] 0"] \
        [expr {$centre - 0.01}] [expr {$centre + 0.01}] 30]
}

# Pick the points of a GATE sweep that the stage can reach, up to VIN, as {vg current}
proc model::stage_points {table column vin limit} {
    set points {}
    foreach vg [dict get $table scale] current [dict get $table $column] {
        if {$vg <= $vin && $current >= -$limit} {
            lappend points [list $vg $current]
        }
    }
    return $points
}

# The model's current into GATE from its first stage, for a card's parameters
proc model::stage_current {parameters overdrive vg} {
    dict with parameters {}
    set itry [expr {$gm1 * $overdrive}]
    set blend [expr {0.5 * (1 + tanh($itry / (0.01 * $isrc)))}]
    set current [expr {$blend * $isrc * tanh($itry / $isrc) + (1 - $blend) * $isnk * tanh($itry / $isnk)}]
    set current [expr {$current - ($vg - $vmid) / $r1}]
    set current [expr {$current - $ghi * $whi * [softplus [expr {($vg - $vghi - $kghi * $overdrive) / $whi}]]}]
    return [expr {$current + ($isrc + $isnk) * [softplus [expr {($vglo - $vg) / 0.005}]]}]
}

# Find the GATE voltage at which the model's stage delivers no current, by bisection
proc model::stage_balance {parameters overdrive low high} {
    if {[stage_current $parameters $overdrive $low] < 0 || [stage_current $parameters $overdrive $high] > 0} {
        fail "the model's stage has no balance between [format %.3g $low] and [format %.3g $high] V"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[stage_current $parameters $overdrive $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# One smoothed hinge, zero well below its knot and rising at one per volt above it
proc model::hinge {overdrive knot width} {
    return [expr {$width * [softplus [expr {($overdrive - $knot) / $width}]]}]
}

# Fit the current into the core's VOUT pin above its value at FB = VREF to smoothed hinges
# Returns the change of slope at each knot, the largest miss and the measured rise at 0.1 V.
proc model::fit_clamp {table} {
    variable clamp_knots
    variable clamp_width
    set overdrive [dict get $table scale]
    set current [dict get $table ipin]
    set name [dict get $table file]
    set last [lindex $clamp_knots end]
    if {[lindex $overdrive 0] > 0 || [lindex $overdrive end] < $last + 0.05} {
        fail "$name: the FB sweep does not run from VREF or below to [format %g [expr {$last + 0.05}]] V above it"
    }
    set base [measure::value_at $overdrive $current 0.0]

    set rows {}
    set rhs {}
    foreach x $overdrive y $current {
        lappend rows [lmap knot $clamp_knots {hinge $x $knot $clamp_width}]
        lappend rhs [expr {$y - $base}]
    }
    set slopes [least_squares $rows $rhs]

    set worst 0.0
    foreach row $rows y $rhs {
        set fitted 0.0
        foreach value $row slope $slopes {
            set fitted [expr {$fitted + $value * $slope}]
        }
        set worst [expr {max($worst, abs($fitted - $y))}]
    }
    set rise [expr {[measure::value_at $overdrive $current 0.1] - $base}]
    return [dict create slopes $slopes worst $worst rise $rise]
}

# Fit y(s) = (n0 + n1 s + ...) / (1 + d1 s + ...) to complex points by linear least squares
# Each point is {frequency real imaginary}, weighted by 1/|y|; s is taken as j f / scale.
proc model::rational_fit {points numerator denominator scale} {
    set rows {}
    set rhs {}
    foreach point $points {
        lassign $point frequency re im
        set weight [expr {hypot($re, $im)}]
        if {$weight == 0} {
            fail "a zero value at [format %g $frequency] Hz in a rational fit"
        }
        set weight [expr {1.0 / $weight}]
        set power {1.0 0.0}
        set s [list 0.0 [expr {$frequency / $scale}]]
        set powers [list $power]
        for {set k 1} {$k <= max($numerator, $denominator)} {incr k} {
            set power [measure::multiply $power $s]
            lappend powers $power
        }
        set columns {}
        for {set k 0} {$k <= $numerator} {incr k} {
            lappend columns [lindex $powers $k]
        }
        for {set k 1} {$k <= $denominator} {incr k} {
            lassign [measure::multiply [lindex $powers $k] [list $re $im]] a b
            lappend columns [list [expr {-$a}] [expr {-$b}]]
        }
        lappend rows [lmap column $columns {expr {$weight * [lindex $column 0]}}]
        lappend rows [lmap column $columns {expr {$weight * [lindex $column 1]}}]
        lappend rhs [expr {$weight * $re}] [expr {$weight * $im}]
    }
    set solution [least_squares $rows $rhs]
    return [list [lrange $solution 0 $numerator] [lrange $solution $numerator+1 end]]
}

# Give the numerator's root nearest the origin as a signed frequency, positive in the right half plane
# A complex pair is given by its magnitude, with the sign of its real part.
proc model::nearest_zero {numerator scale} {
    while {[llength $numerator] > 1 && [lindex $numerator end] == 0} {
        set numerator [lrange $numerator 0 end-1]
    }
    switch [llength $numerator] {
        2 {
            lassign $numerator n0 n1
            set root [expr {-$n0 / $n1}]
        }
        3 {
            lassign $numerator n0 n1 n2
            set discriminant [expr {$n1 * $n1 - 4 * $n2 * $n0}]
            if {$discriminant >= 0} {
                set first [expr {(-$n1 + sqrt($discriminant)) / (2 * $n2)}]
                set second [expr {(-$n1 - sqrt($discriminant)) / (2 * $n2)}]
                set root [expr {abs($first) < abs($second) ? $first : $second}]
            } else {
                set magnitude [expr {sqrt($n0 / $n2)}]
                set root [expr {-$n1 / $n2 >= 0 ? $magnitude : -$magnitude}]
            }
        }
        default {
            fail "a rational fit with no zero"
        }
    }
    return [expr {$root * $scale}]
}

# Find the frequency at which a phase column has fallen a number of degrees below its start
proc model::lag_frequency {table column lag} {
    set frequencies [dict get $table scale]
    set lags {}
    set previous {}
    foreach deg [dict get $table $column] {
        if {$previous ne ""} {
            set deg [expr {$deg + 360.0 * round(($previous - $deg) / 360.0)}]
        }
        set previous $deg
        lappend lags $deg
    }
    set start [lindex $lags 0]
    set lags [lmap deg $lags {expr {$start - $deg}}]
    set crossing [lindex [measure::crossings $lags $lag rise] 0]
    if {$crossing eq ""} {
        fail "[dict get $table file]: $column never falls [format %g $lag] deg below its start"
    }
    set log_frequency [lmap f $frequencies {expr {log10($f)}}]
    return [expr {10 ** [measure::at $log_frequency $crossing]}]
}

# Read a loop-gain table: the unity-gain crossing, the loop gain times frequency at 100 kHz and
# the second pole, all in Hz
# The loop gain comes from the figures script's injection formula. The second pole is where the
# response from a current into GATE to VOUT has lagged 135 deg, the first pole lying far below.
proc model::loop_figures {loop} {
    measure::require_increasing $loop
    lassign [bench::loop_gain $loop] gain
    set log_frequency [lmap f [lrange [dict get $loop scale] 0 [llength $gain]-1] {expr {log10($f)}}]
    set unity [lindex [measure::crossings $gain 0.0 fall] 0]
    if {$unity eq ""} {
        fail "[dict get $loop file]: the loop gain never falls through 0 dB"
    }
    set crossing [expr {10 ** [measure::at $log_frequency $unity]}]
    set product [expr {1e5 * 10 ** ([measure::value_at $log_frequency $gain 5.0] / 20.0)}]
    return [list $crossing $product [lag_frequency $loop z_deg 135]]
}

# Read the zero of the current that GATE takes from VOUT, in Hz, positive in the right half plane
# With MIL shorted the current is gm_p less s times the Miller capacitance, one zero and no pole.
# With the nulling device in place the path through Cc and R_z adds a pole, and the direct
# capacitance from GATE to VOUT (mostly the pass device's gate-drain) a second zero, so two zeros
# and a pole are fitted.
proc model::zero_of {table column numerator denominator} {
    set points {}
    foreach f [dict get $table scale] re [dict get $table ${column}_re] im [dict get $table ${column}_im] {
        lappend points [list $f $re $im]
    }
    lassign [rational_fit $points $numerator $denominator 1e8] coefficients
    return [nearest_zero $coefficients 1e8]
}

# Signed error of the model against the transistors, in %
proc model::signed_error {model transistors} {
    if {$transistors == 0} {
        fail "a transistor figure of zero to compare the model with"
    }
    return [expr {100.0 * ($model - $transistors) / abs($transistors)}]
}

# Take the steepest rise of VOUT over a window that starts at or after a time and at or above a level (V/s)
proc model::slew {time vout window start floor label} {
    set stop [lindex $time end]
    set steepest {}
    set ahead 0
    set count [llength $time]
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $time $i]
        set target [expr {$t + $window}]
        if {$t < $start || $target > $stop || [lindex $vout $i] < $floor} continue
        while {[lindex $time $ahead] < $target} {
            incr ahead
        }
        set t1 [lindex $time $ahead]
        set t0 [lindex $time [expr {max($ahead - 1, 0)}]]
        set v1 [lindex $vout $ahead]
        set v0 [lindex $vout [expr {max($ahead - 1, 0)}]]
        set later [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($target - $t0) / ($t1 - $t0)}]
        set rate [expr {($later - [lindex $vout $i]) / $window}]
        if {$steepest eq "" || $rate > $steepest} {
            set steepest $rate
        }
    }
    if {$steepest eq ""} {
        fail "$label: VOUT never reaches [format %.4g $floor] V with [format %g $window] s of record left"
    }
    return [positive $steepest "$label: the steepest rise of VOUT"]
}

# Compare an equation with a simulated figure, as {signed error in % of the simulated, 0 or 1}
proc model::compare {equation simulated tolerance} {
    if {$simulated == 0} {
        fail "a simulated figure of zero against an equation"
    }
    set error [expr {100.0 * ($equation - $simulated) / abs($simulated)}]
    return [list $error [expr {abs($error) <= $tolerance ? 1 : 0}]]
}

# Copy a subcircuit under a new name with an inner net added to its ports
proc model::port_subckt {text name net newname} {
    set lines [split $text \n]
    set start -1
    foreach line $lines index [lsearch -all $lines *] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+[string map {. \\.} $name](\\s|\$)" $line]} {
            set start $index
            break
        }
    }
    if {$start < 0} {
        fail "no subcircuit $name in the netlist"
    }

    # The header may go on over lines that start with a plus
    set header [lindex $lines $start]
    set body_start [expr {$start + 1}]
    while {$body_start < [llength $lines] && [regexp {^\s*\+(.*)$} [lindex $lines $body_start] -> more]} {
        append header " $more"
        incr body_start
    }
    set stop -1
    for {set index $body_start} {$index < [llength $lines]} {incr index} {
        if {[regexp -nocase {^\s*\.ends\M} [lindex $lines $index]]} {
            set stop $index
            break
        }
        if {[regexp -nocase {^\s*\.subckt\M} [lindex $lines $index]]} {
            break
        }
    }
    if {$stop < 0} {
        fail "subcircuit $name has no .ends"
    }

    # Split the header into ports and parameters
    set tokens [lrange [regexp -all -inline {\S+} $header] 2 end]
    set ports {}
    set rest {}
    foreach token $tokens {
        if {[llength $rest] || [string match -nocase params:* $token] || [string first = $token] >= 0} {
            lappend rest $token
        } else {
            lappend ports $token
        }
    }
    if {[lsearch -exact -nocase $ports $net] >= 0} {
        fail "$net is already a port of $name"
    }

    # Require the net inside the body, whole words only
    set body [lrange $lines $body_start [expr {$stop - 1}]]
    set found 0
    foreach line $body {
        if {[string match "\\**" [string trim $line]]} continue
        if {[lsearch -exact -nocase [regexp -all -inline {[^\s=()]+} $line] $net] >= 0} {
            set found 1
            break
        }
    }
    if {!$found} {
        fail "no net $net inside $name"
    }
    return [join [concat [list [join [concat .subckt $newname $ports $net $rest] " "]] $body [list ".ends $newname"]] \n]
}

# Cut a window out of a load record around the time of the lowest output
# The window starts a lead before the last rise of the load at or before that time and ends a
# tail after it. Returns the window's points, shifted to start at zero, and its start.
proc model::record_window {points lowest lead tail} {
    set rise {}
    foreach previous [lrange $points 0 end-1] point [lrange $points 1 end] {
        if {[lindex $point 0] > $lowest} break
        if {[lindex $point 1] > [lindex $previous 1]} {
            set rise [lindex $previous 0]
        }
    }
    if {$rise eq ""} {
        fail "the load record has no rise before [format %g $lowest] s"
    }
    set times [lmap point $points {lindex $point 0}]
    set currents [lmap point $points {lindex $point 1}]
    set start [expr {max([lindex $times 0], $rise - $lead)}]
    set stop [expr {min([lindex $times end], $lowest + $tail)}]
    set window [list [list 0.0 [measure::value_at $times $currents $start]]]
    foreach time $times current $currents {
        if {$time > $start && $time < $stop} {
            lappend window [list [expr {$time - $start}] $current]
        }
    }
    lappend window [list [expr {$stop - $start}] [measure::value_at $times $currents $stop]]
    return [list $window $start]
}

# Turn the characterisation runs into the model's parameters and the figures beside them
proc model::parameters {op ac dc stage pass cload clamp temperature} {
    variable boltzmann
    variable charge
    variable loads
    variable pi
    variable clamp_knots
    variable clamp_width
    set ut [expr {$boltzmann * ($temperature + 273.15) / $charge}]
    set vin [dict get $op vin]
    set vref [dict get $op vref]

    # Divider, and the core's currents against the pass current
    set ips {}
    foreach k {1 2 3} load $loads {
        set ip [positive [dict get $op ip$k] "pass current at [format %g [expr {$load * 1e3}]] mA"]
        lappend ips $ip
        set divider($k) [expr {$ip - $load - [dict get $op iout$k]}]
        positive $divider($k) "divider current at [format %g [expr {$load * 1e3}]] mA"
    }
    set beta [expr {[dict get $op fb2] / [dict get $op vout2]}]
    set rdiv [expr {[dict get $op vout2] / $divider(2)}]
    lassign [line $ips [lmap k {1 2 3} {dict get $op icore$k}]] iq kin
    lassign [line $ips [lmap k {1 2 3} {dict get $op iout$k}]] iout0 kout
    positive $iq "core supply current at no pass current"

    # First stage, its lag read from the transconductance's phase at 1 MHz
    set low [ac_row $ac 10]
    set mid [ac_row $ac 1e4]
    set high [ac_row $ac 1e5]
    set mega [ac_row $ac 1e6]
    set omega [expr {2 * $pi * 1e4}]
    set gm1 [positive [dict get $low gm_re] "first-stage transconductance"]
    set tstage [positive [expr {-[dict get $mega gm_im] / ([dict get $mega gm_re] * 2 * $pi * 1e6)}] \
        "lag of the first stage"]
    set cfb [positive [expr {[dict get $mid fb_im] / $omega}] "FB input capacitance"]
    set cc [positive [expr {[dict get $mid icc2_im] / $omega}] "Miller capacitance"]
    foreach k {1 2 3} {
        set cgd($k) [positive [expr {-[dict get $mid id${k}_im] / $omega}] "pass gate-drain capacitance at point $k"]
        set c1($k) [positive [expr {[dict get $mid y${k}_im] / $omega - $cc - $cgd($k)}] "GATE capacitance besides Cc at point $k"]
    }

    # Nulling resistor from MIL over the current through Cc, at 0.1 and 2 mA, less the keeper
    set gkeep [positive [dict get $dc gkeep] "MIL conductance with the pass device off"]
    set omega [expr {2 * $pi * 1e5}]
    foreach k {1 3} {
        set mil [list [dict get $high mil${k}_re] [dict get $high mil${k}_im]]
        set through [measure::multiply [list 0 [expr {$omega * $cc}]] [measure::subtract {1 0} $mil]]
        set rz($k) [positive [lindex [measure::divide $mil $through] 0] "R_z at point $k"]
        set alone($k) [expr {1.0 / [positive [expr {1.0 / $rz($k) - $gkeep}] "nulling device's conductance at point $k"]}]
        set gmp($k) [positive [dict get $low id${k}_re] "pass transconductance at point $k"]
    }
    set zexp [expr {log($alone(1) / $alone(3)) / log([lindex $ips 2] / [lindex $ips 0])}]

    # Pass device from its gate sweep, brought to the 1 mA point's Vsd
    set gds [positive [expr {-[dict get $low gds_re]}] "pass output conductance"]
    set lambda [expr {$gds / [lindex $ips 1]}]
    set vsd0 [expr {$vin - [dict get $op vout2]}]
    set fit [fit_pass [pass_points $pass $vin]]
    dict with fit {}
    set np [expr {$slope / $ut}]

    # Check the fit against the closed-loop points: current at each, gm at 0.1 and 2 mA
    set op_worst 0.0
    set gm_worst 0.0
    foreach k {1 2 3} ip $ips {
        set x [expr {($vin - [dict get $op gate$k] - $vt) / $slope}]
        set drain [expr {exp($lambda * ($vin - [dict get $op vout$k] - $vsd0))}]
        set op_worst [expr {max($op_worst, abs([ekv_current $ispec $x $theta] * $drain / $ip - 1))}]
        if {$k != 2} {
            set gm_fit [expr {[ekv_gm $ispec $x $slope $theta] * $drain}]
            set gm_worst [expr {max($gm_worst, abs($gm_fit / $gmp($k) - 1))}]
        }
    }

    # GATE capacitance against the pass device's channel, through the three load points
    set shares {}
    foreach k {1 2 3} {
        set x [expr {($vin - [dict get $op gate$k] - $vt) / $slope}]
        lappend shares [expr {1.0 / (1 + exp(-$x / 2))}]
    }
    lassign [line $shares [lmap k {1 2 3} {set c1($k)}]] c1_off c1_on
    positive $c1_off "GATE capacitance with the pass device off"
    positive [expr {$c1_off + $c1_on}] "GATE capacitance with the pass device fully on"

    # Slew currents with the pair fully steered, which 0.4 and 0.5 V of overdrive must agree on
    foreach side {source sink} {
        set current($side) [positive [dict get $dc i$side] "first-stage $side current"]
        set nearer [dict get $dc i${side}4]
        if {abs($nearer / $current($side) - 1) > 0.05} {
            fail "first-stage $side current [format %.4g $nearer] A at 0.4 V of overdrive against\
                [format %.4g $current($side)] A at 0.5 V: the pair is not fully steered"
        }
    }

    # Output of the stage against GATE: the least conductance of the three load points, and a knee
    # near the top fitted to the sweep at the 0.1 mA FB level, its centre also 0.1 V higher
    set conductance [positive [tcl::mathfunc::min {*}[lmap k {1 2 3} {dict get $low y${k}_re}]] "GATE conductance"]
    set limit [expr {$current(source) + $current(sink)}]
    set knee [fit_knee [stage_points $stage iout $vin $limit] $conductance]
    set width [dict get $knee width]
    set centre [dict get $knee centre]
    set knee_slope [dict get $knee slope]
    set overdrive [expr {[dict get $op fb1] - $vref}]
    set raised [fit_knee_centre [stage_points $stage iout_high $vin $limit] $conductance $width $knee_slope]
    set lift [expr {$knee_slope > 0 ? ($raised - $centre) / 0.1 : 0.0}]
    if {$lift < -0.1} {
        fail "the stage's knee falls by [format %.3g [expr {-$lift}]] V a volt of overdrive"
    }
    set floor [dict get $dc floor]

    # Current into the core's VOUT pin above its value at FB = VREF
    set pin [fit_clamp $clamp]

    positive $cload "load capacitance"
    set parameters [dict create gm1 $gm1 tstage $tstage r1 [expr {1.0 / $conductance}] c1 $c1_off c1on $c1_on vmid 0.0 \
        isrc $current(source) isnk $current(sink) vglo $floor ghi $knee_slope whi $width \
        vghi [expr {$centre - $lift * $overdrive}] kghi $lift \
        cc $cc cgd $cgd(2) rzref $alone(1) ipref [lindex $ips 0] zexp $zexp gkeep $gkeep \
        ispec $ispec vtp $vt np $np theta $theta lambda $lambda vsd0 $vsd0 \
        beta $beta rdiv $rdiv cfb $cfb cload $cload iq $iq kin $kin iout0 $iout0 kout $kout \
        clamp_w $clamp_width]
    foreach knot $clamp_knots change [dict get $pin slopes] k {1 2 3 4 5 6 7 8} {
        dict set parameters clamp_v$k $knot
        dict set parameters clamp_g$k $change
    }

    # Place vmid so that the stage balances at the 1 mA point, then find its top at 0.1 V of overdrive
    set balance [stage_current $parameters [expr {[dict get $op fb2] - $vref}] [dict get $op gate2]]
    dict set parameters vmid [expr {-$balance / $conductance}]
    set top [stage_balance $parameters 0.1 $floor [expr {$vin + 0.5}]]
    set figures [dict create gm1_us [expr {$gm1 * 1e6}] tstage_ns [expr {$tstage * 1e9}] \
        r1_mohm [expr {1e-6 / $conductance}] c1_0m1_pf [expr {$c1(1) * 1e12}] c1_pf [expr {$c1(2) * 1e12}] \
        c1_2m_pf [expr {$c1(3) * 1e12}] c1_off_pf [expr {$c1_off * 1e12}] cc_pf [expr {$cc * 1e12}] \
        cgd_pf [expr {$cgd(2) * 1e12}] cfb_pf [expr {$cfb * 1e12}] cload_pf [expr {$cload * 1e12}] \
        isource_ua [expr {$current(source) * 1e6}] isink_ua [expr {$current(sink) * 1e6}] \
        gate_floor_v $floor gate_ceiling_100mv_v [dict get $dc ceiling_low] model_gate_ceiling_100mv_v $top \
        stage_knee_v $centre stage_knee_width_mv [expr {$width * 1e3}] stage_knee_us [expr {$knee_slope * 1e6}] \
        stage_knee_lift $lift stage_fit_err_ua [expr {[dict get $knee rms] * 1e6}] \
        rz_gm_0m1 [expr {$rz(1) * $gmp(1)}] rz_gm_2m [expr {$rz(3) * $gmp(3)}] gkeep_us [expr {$gkeep * 1e6}] \
        gmp_0m1_ms [expr {$gmp(1) * 1e3}] gmp_2m_ms [expr {$gmp(3) * 1e3}] \
        pass_np $np pass_theta $theta pass_fit_err_pct $worst_pct pass_op_err_pct [expr {100 * $op_worst}] \
        gmp_fit_err_pct [expr {100 * $gm_worst}] gout_us [expr {$gds * 1e6}] \
        core_supply_ua [expr {($iq + $kin * [lindex $ips 0]) * 1e6}] \
        vout_pin_rise_ua [expr {[dict get $pin rise] * 1e6}] vout_pin_fit_err_ua [expr {[dict get $pin worst] * 1e6}]]

    # What the design's equations need, at 0.1 and 2 mA
    set design [dict create beta $beta gm1 $gm1 cc $cc cload $cload isink $current(sink)]
    foreach k {1 2 3} {
        dict set design cgd$k $cgd($k)
        dict set design c1$k $c1($k)
    }
    foreach k {1 3} {
        dict set design gmp$k $gmp($k)
        dict set design rz$k $rz($k)
    }
    return [list $parameters $figures $design]
}

# Evaluate the design's equations from the characterisation
# Cc here is the whole capacitance from GATE to the output side, the Miller capacitor and the
# pass device's gate-drain capacitance, which lie in parallel for every one of these figures. The
# slew takes the stage's sink current, since GATE falls while VOUT rises at wake-up.
proc model::equations {design} {
    variable pi
    dict with design {}
    set miller [expr {$cc + $cgd2}]
    set result [dict create ugb [expr {$beta * $gm1 / (2 * $pi * $miller)}] sr [expr {$isink / $miller}]]
    foreach k {1 3} {
        set miller [expr {$cc + [set cgd$k]}]
        set gate [set c1$k]
        set gm [set gmp$k]
        dict set result p2_$k [expr {$gm * $miller / ($gate * $cload + $miller * ($gate + $cload)) / (2 * $pi)}]
        dict set result zero_shorted_$k [expr {$gm / (2 * $pi * $miller)}]
        set lever [expr {1.0 / $gm - [set rz$k]}]
        if {$lever == 0} {
            fail "R_z equals 1/gm_p exactly at point $k, so the zero lies at infinity"
        }
        dict set result zero_$k [expr {1.0 / (2 * $pi * $miller * $lever)}]
    }
    return $result
}

# Write the parameters as a model card
proc model::card {parameters path} {
    set channel [open $path w]
    puts $channel "* farrail model parameters, written by the model bench"
    puts $channel ".model farrail farrail_model"
    dict for {name value} $parameters {
        puts $channel "+ $name=[format %.9g $value]"
    }
    close $channel
}

# Drop below a level after the last rise of the load, as {start drop}
proc model::drop_after_last_rise {time vout load level label} {
    set initial [tcl::mathfunc::min {*}$load]
    set peak [tcl::mathfunc::max {*}$load]
    if {$peak - $initial <= 1e-3 * abs($peak)} {
        fail "$label: iload never steps"
    }
    set rises [measure::crossings $load [expr {$initial + 0.1 * ($peak - $initial)}] rise]
    if {![llength $rises]} {
        fail "$label: iload never rises"
    }
    set start [measure::at $time [lindex $rises end]]
    return [list $start [expr {$level - [measure::furthest $time $vout $start low]}]]
}

# Pick the gap whose second step drops furthest below the settled level, as {gap drop}
# Each column g1, g2, ... of the table belongs to the gap at the same place in gaps.
proc model::worst_gap {table gaps release} {
    set time [dict get $table scale]
    set level [lindex [dict get $table level] end]
    set worst {}
    foreach gap $gaps k [lsearch -all $gaps *] {
        set vout [dict get $table g[expr {$k + 1}]]
        set lowest [measure::furthest $time $vout [expr {$release + 0.1e-6 + $gap}] low]
        if {$lowest eq {}} {
            fail "[dict get $table file]: no sample after the second step at gap [format %g $gap]"
        }
        set drop [expr {$level - $lowest}]
        if {![llength $worst] || $drop > [lindex $worst 1]} {
            set worst [list $gap $drop]
        }
    }
    return $worst
}
