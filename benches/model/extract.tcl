# Model parameter extraction

namespace eval model {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable pi [expr {acos(-1)}]
    variable loads {1e-4 1e-3 2e-3}

    # the pass device is fitted between these currents (A)
    variable pass_range {2e-6 2.2e-3}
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

# Reflect a vector from row start on through the Householder vector v, whose squared norm is vv
proc model::reflect {target v vv start} {
    set size [llength $target]
    set dot 0.0
    for {set i $start} {$i < $size} {incr i} {
        set dot [expr {$dot + [lindex $v $i] * [lindex $target $i]}]
    }
    set factor [expr {2 * $dot / $vv}]
    for {set i $start} {$i < $size} {incr i} {
        lset target $i [expr {[lindex $target $i] - $factor * [lindex $v $i]}]
    }
    return $target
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
            lset columns $k [reflect [lindex $columns $k] $v $vv $j]
        }
        set rhs [reflect $rhs $v $vv $j]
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

# Refine a trial by Gauss-Newton steps on the misses that a command prefix returns for it
# The Jacobian is taken by forward differences of the given sizes, a step that does not lower the
# squared misses is halved up to eight times, and the search stops after a count of steps or once
# a step gains less than a millionth. Returns {trial misses sum}.
proc model::gauss_newton {command trial deltas count} {
    set misses [{*}$command $trial]
    set sum [sum_squares $misses]
    for {set iteration 0} {$iteration < $count} {incr iteration} {
        set columns {}
        foreach value $trial delta $deltas k [lsearch -all $trial *] {
            set moved [{*}$command [lreplace $trial $k $k [expr {$value + $delta}]]]
            lappend columns [lmap a $moved b $misses {expr {($a - $b) / $delta}}]
        }
        set rows {}
        foreach miss $misses i [lsearch -all $misses *] {
            lappend rows [lmap column $columns {lindex $column $i}]
        }
        if {[catch {least_squares $rows [lmap miss $misses {expr {-$miss}}]} change]} {
            break
        }
        for {set halving 0} {$halving < 8} {incr halving} {
            set next [lmap value $trial step $change {expr {$value + $step}}]
            set next_misses [{*}$command $next]
            set next_sum [sum_squares $next_misses]
            if {$next_sum < $sum} {
                break
            }
            set change [lmap step $change {expr {0.5 * $step}}]
        }
        if {$next_sum >= $sum} {
            break
        }
        set settled [expr {$sum - $next_sum < 1e-6 * $sum}]
        set trial $next
        set misses $next_misses
        set sum $next_sum
        if {$settled} {
            break
        }
    }
    return [list $trial $misses $sum]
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

# The pull-up's share of the stage's current at an overdrive, for steering coefficients
proc model::steering {coefficients x} {
    lassign $coefficients c0 c1 c2 c3
    return [expr {0.5 * (1 + tanh($c0 + $x * ($c1 + $x * ($c2 + $x * $c3))))}]
}

# Fit the pair's steering to the stage's current against the FB overdrive, GATE at half the supply
# Fully steered, the stage sources isrc and sinks isnk. Between them the pull-up's share u is read
# from the current and fitted as u = (1 + tanh(c0 + c1 x + c2 x^2 + c3 x^3)) / 2 by least squares,
# each point weighted by the slope of tanh there, so that the misses count as current. The cubic
# must rise over the whole of +-1 V, since the model uses it there.
proc model::fit_steering {table} {
    set overdrive [dict get $table scale]
    set current [dict get $table istage]
    set name [dict get $table file]
    if {[lindex $overdrive 0] > -0.4999 || [lindex $overdrive end] < 0.4999} {
        fail "$name: the FB sweep does not run from 0.5 V below VREF to 0.5 V above it"
    }

    # Fully steered currents, which 0.4 and 0.5 V of overdrive must agree on
    set source [positive [measure::value_at $overdrive $current 0.5] "first-stage source current"]
    set sink [positive [expr {-[measure::value_at $overdrive $current -0.5]}] "first-stage sink current"]
    foreach side {source sink} sign {1 -1} {
        set nearer [expr {$sign * [measure::value_at $overdrive $current [expr {0.4 * $sign}]]}]
        if {abs($nearer / [set $side] - 1) > 0.05} {
            fail "first-stage $side current [format %.4g $nearer] A at 0.4 V of overdrive against\
                [format %.4g [set $side]] A at 0.5 V: the pair is not fully steered"
        }
    }

    # Fit the steering between the ends
    set rows {}
    set rhs {}
    foreach x $overdrive i $current {
        set u [expr {($i + $sink) / ($source + $sink)}]
        if {$u <= 0.01 || $u >= 0.99} continue
        set weight [expr {4 * $u * (1 - $u)}]
        lappend rows [list $weight [expr {$weight * $x}] [expr {$weight * $x ** 2}] [expr {$weight * $x ** 3}]]
        lappend rhs [expr {$weight * 0.5 * log($u / (1 - $u))}]
    }
    if {[llength $rows] < 8} {
        fail "$name: [llength $rows] points between the fully steered ends, at least 8 are needed"
    }
    set coefficients [least_squares $rows $rhs]
    lassign $coefficients c0 c1 c2 c3
    for {set k -100} {$k <= 100} {incr k} {
        set x [expr {0.01 * $k}]
        if {$c1 + 2 * $c2 * $x + 3 * $c3 * $x ** 2 <= 0} {
            fail "$name: the fitted steering does not rise with FB at [format %.2f $x] V of overdrive"
        }
    }

    # Report the largest miss over the sweep
    set worst 0.0
    foreach x $overdrive i $current {
        set u [steering $coefficients $x]
        set worst [expr {max($worst, abs($source * $u - $sink * (1 - $u) - $i))}]
    }
    return [dict create source $source sink $sink coefficients $coefficients worst $worst]
}

# Current into GATE from the output mirrors, given their currents and their knees
proc model::mirror_current {iup idn vin vg kp kn lamp lamn} {
    set half [expr {0.5 * $vin}]
    set vsd [expr {$vin - $vg}]
    return [expr {$iup * tanh($vsd / $kp) * (1 + $lamp * ($vsd - $half))
        - $idn * tanh($vg / $kn) * (1 + $lamn * ($vg - $half))}]
}

# Squared misses of one GATE sweep, a list of {vg current}, for trial knees
proc model::curve_misses {points iup idn vin kp kn lamp lamn} {
    set sum 0.0
    foreach point $points {
        lassign $point vg current
        set sum [expr {$sum + ([mirror_current $iup $idn $vin $vg $kp $kn $lamp $lamn] - $current) ** 2}]
    }
    return $sum
}

# Misses of every point of the GATE sweeps for trial mirrors {kp0 kp1 kn0 kn1 lamp lamn}
# Each curve is {iup idn points}.
proc model::mirror_misses {curves vin trial} {
    lassign $trial kp0 kp1 kn0 kn1 lamp lamn
    set misses {}
    foreach curve $curves {
        lassign $curve iup idn points
        set kp [expr {$kp0 + $kp1 * $iup}]
        set kn [expr {$kn0 + $kn1 * $idn}]
        foreach point $points {
            lassign $point vg current
            lappend misses [expr {[mirror_current $iup $idn $vin $vg $kp $kn $lamp $lamn] - $current}]
        }
    }
    return $misses
}

# Fit the output mirrors' knees and slopes to GATE sweeps at several overdrives
# Each curve is {overdrive points}, with the pull-up and pull-down currents there taken from the
# steering. A first guess fits each curve's knees on their own, draws each knee as a line in its
# mirror's current through the curves that carry at least 15 % of that mirror's full current, and
# takes both slopes by linear least squares. Gauss-Newton steps on all six then finish the fit.
proc model::fit_output {curves steering vin} {
    set source [dict get $steering source]
    set sink [dict get $steering sink]
    set coefficients [dict get $steering coefficients]
    if {[llength $curves] < 4} {
        fail "the stage's GATE sweeps number [llength $curves], at least 4 are needed"
    }
    set loaded {}
    foreach curve $curves {
        lassign $curve overdrive points
        if {[llength $points] < 20} {
            fail "a GATE sweep at [format %g $overdrive] V of overdrive has [llength $points] points, at least 20 are needed"
        }
        set u [steering $coefficients $overdrive]
        lappend loaded [list [expr {$source * $u}] [expr {$sink * (1 - $u)}] $points]
    }

    # Guess each curve's knees with the slopes at zero
    set ups {}
    set downs {}
    foreach curve $loaded {
        lassign $curve iup idn points
        set kp 0.1
        set kn 0.1
        for {set pass 0} {$pass < 2} {incr pass} {
            set kp [golden [list {value} "model::curve_misses {$points} $iup $idn $vin \$value $kn 0.0 0.0"] 0.005 0.5 25]
            set kn [golden [list {value} "model::curve_misses {$points} $iup $idn $vin $kp \$value 0.0 0.0"] 0.005 0.5 25]
        }
        if {$iup >= 0.15 * $source} {
            lappend ups [list $iup $kp]
        }
        if {$idn >= 0.15 * $sink} {
            lappend downs [list $idn $kn]
        }
    }
    foreach side {ups downs} label {pull-up pull-down} {
        if {[llength [set $side]] < 2} {
            fail "the $label mirror carries 15 % of its current in [llength [set $side]] GATE sweeps, at least 2 are needed"
        }
        set line($side) [line [lmap pair [set $side] {lindex $pair 0}] [lmap pair [set $side] {lindex $pair 1}]]
    }
    lassign $line(ups) kp0 kp1
    lassign $line(downs) kn0 kn1

    # Guess both slopes over every point
    set rows {}
    set rhs {}
    set half [expr {0.5 * $vin}]
    foreach curve $loaded {
        lassign $curve iup idn points
        set kp [expr {$kp0 + $kp1 * $iup}]
        set kn [expr {$kn0 + $kn1 * $idn}]
        foreach point $points {
            lassign $point vg current
            set up [expr {$iup * tanh(($vin - $vg) / $kp)}]
            set down [expr {$idn * tanh($vg / $kn)}]
            lappend rows [list [expr {$up * ($vin - $vg - $half)}] [expr {-$down * ($vg - $half)}]]
            lappend rhs [expr {$current - $up + $down}]
        }
    }
    lassign [least_squares $rows $rhs] lamp lamn

    # Refine all six together
    set deltas [list 1e-5 [expr {1e-5 / $source}] 1e-5 [expr {1e-5 / $sink}] 1e-5 1e-5]
    lassign [gauss_newton [list model::mirror_misses $loaded $vin] [list $kp0 $kp1 $kn0 $kn1 $lamp $lamn] $deltas 6] \
        trial misses sum
    lassign $trial kp0 kp1 kn0 kn1 lamp lamn
    positive $kp0 "the pull-up's knee at no current"
    positive [expr {$kp0 + $kp1 * $source}] "the pull-up's knee at full current"
    positive $kn0 "the pull-down's knee at no current"
    positive [expr {$kn0 + $kn1 * $sink}] "the pull-down's knee at full current"

    # Refuse a fit that misses any point by a tenth of the full current
    set worst [tcl::mathfunc::max {*}[lmap miss $misses {expr {abs($miss)}}]]
    set scale [expr {0.5 * ($source + $sink)}]
    if {$worst > 0.1 * $scale} {
        fail "the stage's GATE sweeps miss the fitted mirrors by [format %.3g [expr {$worst * 1e6}]] uA,\
            more than a tenth of the [format %.3g [expr {$scale * 1e6}]] uA full current"
    }
    return [dict create kp0 $kp0 kp1 $kp1 kn0 $kn0 kn1 $kn1 lamp $lamp lamn $lamn \
        rms [expr {sqrt($sum / [llength $misses])}] worst $worst]
}

# Read the GATE sweeps of the stage, columns d1, i1, d2, i2 and on, as curves {overdrive points}
proc model::stage_curves {table count} {
    set curves {}
    for {set k 1} {$k <= $count} {incr k} {
        foreach column [list d$k i$k] {
            if {![dict exists $table $column]} {
                fail "[dict get $table file]: no column $column"
            }
        }
        set overdrive [lindex [dict get $table d$k] 0]
        set points [lmap vg [dict get $table scale] current [dict get $table i$k] {list $vg $current}]
        lappend curves [list $overdrive $points]
    }
    return $curves
}

# The model's current into GATE from its first stage, for a card's parameters
proc model::stage_current {parameters overdrive vg vin} {
    dict with parameters {}
    set u [steering [list $s0 $s1 $s2 $s3] [expr {$overdrive - $vos}]]
    set iup [expr {$isrc * $u}]
    set idn [expr {$isnk * (1 - $u)}]
    return [mirror_current $iup $idn $vin $vg [expr {$kp0 + $kp1 * $iup}] [expr {$kn0 + $kn1 * $idn}] $lamp $lamn]
}

# Find the GATE voltage at which the model's stage delivers no current, by bisection
proc model::stage_balance {parameters overdrive vin low high} {
    if {[stage_current $parameters $overdrive $low $vin] < 0 || [stage_current $parameters $overdrive $high $vin] > 0} {
        fail "the model's stage has no balance between [format %.3g $low] and [format %.3g $high] V"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[stage_current $parameters $overdrive $middle $vin] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Find the overdrive at which the model's stage delivers no current at a GATE voltage, by bisection
proc model::stage_offset {parameters vg vin low high} {
    if {[stage_current $parameters $low $vg $vin] > 0 || [stage_current $parameters $high $vg $vin] < 0} {
        fail "the model's stage does not balance at GATE = [format %.3g $vg] V between\
            [format %.3g $low] and [format %.3g $high] V of overdrive"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[stage_current $parameters $middle $vg $vin] < 0} {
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

# The model's clamp current held at an overdrive: isat tanh(gain (x - onset) / isat) past the onset
proc model::clamp_current {clamp overdrive} {
    dict with clamp {}
    return [expr {$isat * tanh($gain * max($overdrive - $onset, 0.0) / $isat)}]
}

# Squared misses of the clamp's current for trial parameters
proc model::clamp_misses {points onset gain isat} {
    set clamp [dict create onset $onset gain $gain isat $isat]
    set sum 0.0
    foreach point $points {
        lassign $point x rise
        set sum [expr {$sum + ([clamp_current $clamp $x] - $rise) ** 2}]
    }
    return $sum
}

# Fit the current into the core's VOUT pin, above its level at FB = VREF, to an onset, a gain and a
# saturation
# A pin current that never rises by 1 uA gives no clamp. One that falls as FB rises is refused.
proc model::fit_clamp {table} {
    set overdrive [dict get $table scale]
    set current [dict get $table ipin]
    set name [dict get $table file]
    if {[lindex $overdrive 0] > -0.0999 || [lindex $overdrive end] < 0.4999} {
        fail "$name: the FB sweep does not run from 0.1 V below VREF to 0.5 V above it"
    }
    set base [measure::value_at $overdrive $current 0.0]
    set points {}
    foreach x $overdrive i $current {
        if {$x >= -0.1} {
            lappend points [list $x [expr {$i - $base}]]
        }
    }
    set rises [lmap point $points {lindex $point 1}]
    set top [tcl::mathfunc::max {*}$rises]
    set bottom [tcl::mathfunc::min {*}$rises]
    if {$bottom < -1e-6} {
        fail "$name: the current into the VOUT pin falls [format %.3g [expr {-$bottom * 1e6}]] uA below its level at FB = VREF"
    }
    set rise [expr {[measure::value_at $overdrive $current 0.1] - $base}]
    if {$top < 1e-6} {
        return [dict create onset [lindex $overdrive end] gain 0.0 isat 1e-3 worst $top rise $rise]
    }

    # Start from the first point past 5 % of the rise and the steepest slope
    set onset {}
    set steepest 0.0
    foreach previous [lrange $points 0 end-1] point [lrange $points 1 end] {
        lassign $previous x0 y0
        lassign $point x1 y1
        if {$onset eq "" && $y1 > 0.05 * $top} {
            set onset $x0
        }
        set steepest [expr {max($steepest, ($y1 - $y0) / ($x1 - $x0))}]
    }
    set gain $steepest
    set isat $top

    # Refine each in turn by golden sections
    for {set round 0} {$round < 3} {incr round} {
        set onset [golden [list {value} "model::clamp_misses {$points} \$value $gain $isat"] \
            [expr {$onset - 0.02}] [expr {$onset + 0.02}] 25]
        set gain [golden [list {value} "model::clamp_misses {$points} $onset \$value $isat"] \
            [expr {0.3 * $gain}] [expr {3 * $gain}] 25]
        set isat [golden [list {value} "model::clamp_misses {$points} $onset $gain \$value"] \
            [expr {0.8 * $top}] [expr {3 * $top}] 25]
    }
    set clamp [dict create onset $onset gain $gain isat $isat]
    set worst 0.0
    foreach point $points {
        lassign $point x y
        set worst [expr {max($worst, abs([clamp_current $clamp $x] - $y))}]
    }
    if {$worst > 0.05 * $top} {
        fail "$name: the current into the VOUT pin misses an onset, a gain and a saturation by\
            [format %.3g [expr {$worst * 1e6}]] uA of its [format %.3g [expr {$top * 1e6}]] uA rise"
    }
    return [dict merge $clamp [dict create worst $worst rise $rise]]
}

# Step the clamp's sense node by implicit Euler, solving its equation by Newton's method
# The node idles at 0 and the clamp conducts gk per unit past 1. The threshold's spare current,
# isat at the idle end and fading over ws, helps the drive, and a wall ten times as stiff as the
# clamp stops the node at its idle end. Newton's steps are held to half a unit, since the
# equation is nearly flat between the wall and the clamp when dt is long.
proc model::sense_step {previous drive isat sense dt} {
    dict with sense {}
    set w $previous
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set on [expr {$gk * [hinge $w 1.0 0.02]}]
        set wall [expr {10 * $gk * [hinge [expr {-$w}] 0.0 0.02]}]
        set spare [expr {$isat * (1 - tanh($w / $ws))}]
        set miss [expr {$ck * ($w - $previous) / $dt - $drive - $spare + $on - $wall}]
        set slope [expr {$ck / $dt + $isat / $ws * [sech2 [expr {$w / $ws}]]
            + $gk * [sigmoid [expr {($w - 1.0) / 0.02}]] + 10 * $gk * [sigmoid [expr {-$w / 0.02}]]}]
        set change [expr {max(-0.5, min(0.5, $miss / $slope))}]
        set w [expr {$w - $change}]
        if {abs($change) < 1e-9} break
    }
    return $w
}

# Smooth step 1 / (1 + exp(-u)), safe for large u
proc model::sigmoid {u} {
    if {$u > 0} {
        return [expr {1.0 / (1 + exp(-$u))}]
    }
    set e [expr {exp($u)}]
    return [expr {$e / (1 + $e)}]
}

# Squared hyperbolic secant, safe for large u
proc model::sech2 {u} {
    set e [expr {exp(-2 * abs($u))}]
    return [expr {4 * $e / (1 + $e) ** 2}]
}

# The clamp's drive, its current held at an overdrive, negative below the onset
proc model::clamp_drive {clamp overdrive} {
    dict with clamp {}
    return [expr {$isat * tanh($gain * ($overdrive - $onset) / $isat)}]
}

# The sense node at rest at an overdrive, by long implicit steps from the idle end
proc model::sense_rest {clamp sense overdrive} {
    set w 0.0
    for {set step 0} {$step < 40} {incr step} {
        set previous $w
        set w [sense_step $w [clamp_drive $clamp $overdrive] [dict get $clamp isat] $sense 1e-6]
        if {abs($w - $previous) < 1e-9} break
    }
    return $w
}

# The model's clamp currents over a uniform grid of overdrives, from rest at the first one
proc model::clamp_response {overdrives dt clamp tstage sense} {
    set lag [lindex $overdrives 0]
    set w [sense_rest $clamp $sense $lag]
    set isat [dict get $clamp isat]
    set gk [dict get $sense gk]
    set currents {}
    foreach x $overdrives {
        set lag [expr {($lag + $dt / $tstage * $x) / (1 + $dt / $tstage)}]
        set w [sense_step $w [clamp_drive $clamp $lag] $isat $sense $dt]
        lappend currents [expr {$gk * [hinge $w 1.0 0.02]}]
    }
    return $currents
}

# Misses of the clamp's step responses for a trial {ln ck, ln tau, ln ws}, tau = ck / gk
proc model::step_response_misses {records dt clamp tstage trial} {
    lassign [lmap value $trial {expr {exp($value)}}] ck tau ws
    set sense [dict create ck $ck gk [expr {$ck / $tau}] ws $ws]
    set misses {}
    foreach record $records {
        lassign $record overdrives rises
        foreach current [clamp_response $overdrives $dt $clamp $tstage $sense] rise $rises {
            lappend misses [expr {$current - $rise}]
        }
    }
    return $misses
}

# Sum of squares of a list
proc model::sum_squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value ** 2}]
    }
    return $sum
}

# Time at which a series first crosses a level after a time
proc model::crossing_after {times values level start direction} {
    foreach previous [lrange $times 0 end-1] time [lrange $times 1 end] \
        v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$previous < $start} continue
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level) || ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            return [expr {$previous + ($time - $previous) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    return {}
}

# Read one step record of the clamp at 1 ns, with its edges, held current and half-current times
proc model::clamp_record {table k clamp grid} {
    set name [dict get $table file]
    foreach column [list overdrive$k ipin$k] {
        if {![dict exists $table $column]} {
            fail "$name: no column $column"
        }
    }
    set overdrives [resample [dict get $table scale] [dict get $table overdrive$k] $grid]
    set currents [resample [dict get $table scale] [dict get $table ipin$k] $grid]
    set base [lindex $currents 0]
    set rises [lmap i $currents {expr {$i - $base}}]
    set high [tcl::mathfunc::max {*}$overdrives]
    set up [crossing_after $grid $overdrives [expr {0.5 * $high}] 0 rise]
    set down [expr {$up eq {} ? {} : [crossing_after $grid $overdrives [expr {0.5 * $high}] $up fall]}]
    if {$up eq {} || $down eq {}} {
        fail "$name: overdrive$k does not step up and back"
    }
    set held [positive [measure::value_at $grid $rises [expr {$down - 2e-9}]] "$name: the clamp's held current in ipin$k"]
    set expected [clamp_current $clamp $high]
    if {abs($held / $expected - 1) > 0.2} {
        fail "$name: the clamp holds [format %.3g [expr {$held * 1e6}]] uA after step $k, against\
            [format %.3g [expr {$expected * 1e6}]] uA from the FB sweep"
    }
    set on [crossing_after $grid $rises [expr {0.5 * $held}] $up rise]
    set off [crossing_after $grid $rises [expr {0.5 * $held}] $down fall]
    if {$on eq {} || $off eq {}} {
        fail "$name: the clamp's current in ipin$k does not cross half its held value after each edge"
    }
    return [dict create overdrives $overdrives rises $rises high $high up $up down $down held $held \
        on [expr {$on - $up}] off [expr {$off - $down}]]
}

# Fit the clamp's sense node to its responses to two steps of the overdrive and back
# The records are resampled at 1 ns. The capacitance sets the dead time before the clamp
# conducts, ck / gk its rise, and ws how much sooner a step just past the onset gets there; all
# three are fitted on log scales. Returns ck, gk, ws, the rms miss and, for each step, the
# measured and fitted times to half the held current after each edge.
proc model::fit_clamp_step {table clamp tstage} {
    set name [dict get $table file]
    set dt 1e-9
    set count [expr {int([lindex [dict get $table scale] end] / $dt)}]
    set grid {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend grid [expr {$k * $dt}]
    }
    set steps [list [clamp_record $table 1 $clamp $grid] [clamp_record $table 2 $clamp $grid]]
    set records [lmap step $steps {list [dict get $step overdrives] [dict get $step rises]}]

    # Start from the dead time of the larger step, a rise of 5 ns and a swing of 0.3
    set far [lindex $steps 1]
    set ck [expr {[clamp_drive $clamp [dict get $far high]] * max([dict get $far on], $dt)}]
    set trial [list [expr {log($ck)}] [expr {log(5e-9)}] [expr {log(0.3)}]]
    lassign [gauss_newton [list model::step_response_misses $records $dt $clamp $tstage] $trial {1e-4 1e-4 1e-4} 8] \
        trial misses sum
    lassign [lmap value $trial {expr {exp($value)}}] ck tau ws
    set sense [dict create ck $ck gk [expr {$ck / $tau}] ws $ws]

    # Report the misses and the half-current times
    set rms [expr {sqrt($sum / [llength $misses])}]
    if {$rms > 0.2 * [dict get $far held]} {
        fail "$name: the clamp's step responses miss the fitted sense node by [format %.3g [expr {$rms * 1e6}]] uA rms"
    }
    set result [dict merge $sense [dict create rms $rms]]
    foreach step $steps label {near far} {
        set fitted [clamp_response [dict get $step overdrives] $dt $clamp $tstage $sense]
        set half [expr {0.5 * [dict get $step held]}]
        set on [crossing_after $grid $fitted $half [dict get $step up] rise]
        set off [crossing_after $grid $fitted $half [dict get $step down] fall]
        dict set result ${label}_on [dict get $step on]
        dict set result ${label}_off [dict get $step off]
        dict set result model_${label}_on [expr {$on eq {} ? -1 : $on - [dict get $step up]}]
        dict set result model_${label}_off [expr {$off eq {} ? -1 : $off - [dict get $step down]}]
    }
    return $result
}

# The model's clamp current at rest against the FB sweep, as the largest miss
proc model::clamp_rest_miss {table clamp sense} {
    set overdrive [dict get $table scale]
    set current [dict get $table ipin]
    set base [measure::value_at $overdrive $current 0.0]
    set worst 0.0
    foreach x $overdrive i $current k [lsearch -all $overdrive *] {
        if {$x < -0.1 || $k % 5} continue
        set rest [expr {[dict get $sense gk] * [hinge [sense_rest $clamp $sense $x] 1.0 0.02]}]
        set worst [expr {max($worst, abs($rest - ($i - $base)))}]
    }
    return $worst
}

# Interpolate a series onto a rising grid in one pass
proc model::resample {xs ys grid} {
    set values {}
    set index 0
    set last [expr {[llength $xs] - 1}]
    foreach x $grid {
        while {$index < $last - 1 && [lindex $xs $index+1] < $x} {
            incr index
        }
        set x0 [lindex $xs $index]
        set x1 [lindex $xs $index+1]
        set y0 [lindex $ys $index]
        set y1 [lindex $ys $index+1]
        lappend values [expr {$x1 == $x0 ? $y1 : $y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
    }
    return $values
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
proc model::parameters {op ac dc fb stage pass cload pin step temperature} {
    variable boltzmann
    variable charge
    variable loads
    variable pi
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

    # First stage: the pair's steering and the output mirrors, from the FB and GATE sweeps
    set steering [fit_steering $fb]
    set output [fit_output [stage_curves $stage 5] $steering $vin]
    lassign [dict get $steering coefficients] s0 s1 s2 s3

    # The clamp's sense node from its step response, unless the core has no clamp
    if {[dict get $pin gain] > 0} {
        set sense [fit_clamp_step $step $pin $tstage]
    } else {
        set sense [dict create ck 1e-12 gk 1e-3 ws 0.3 rms 0.0]
        foreach label {near far} {
            foreach key [list ${label}_on ${label}_off model_${label}_on model_${label}_off] {
                dict set sense $key 0.0
            }
        }
    }
    set rest_miss [clamp_rest_miss $fb $pin $sense]
    if {$rest_miss > 0.05 * max([dict get $pin isat], 1e-6)} {
        fail "the model's clamp at rest misses the FB sweep by [format %.3g [expr {$rest_miss * 1e6}]] uA"
    }

    positive $cload "load capacitance"
    set parameters [dict create tstage $tstage s0 $s0 s1 $s1 s2 $s2 s3 $s3 vos 0.0 c1 $c1_off c1on $c1_on \
        isrc [dict get $steering source] isnk [dict get $steering sink] \
        kp0 [dict get $output kp0] kp1 [dict get $output kp1] kn0 [dict get $output kn0] kn1 [dict get $output kn1] \
        lamp [dict get $output lamp] lamn [dict get $output lamn] \
        cc $cc cgd $cgd(2) rzref $alone(1) ipref [lindex $ips 0] zexp $zexp gkeep $gkeep \
        ispec $ispec vtp $vt np $np theta $theta lambda $lambda vsd0 $vsd0 \
        beta $beta rdiv $rdiv cfb $cfb cload $cload iq $iq kin $kin iout0 $iout0 kout $kout \
        clamp_von [dict get $pin onset] clamp_g [dict get $pin gain] clamp_isat [dict get $pin isat] \
        clamp_ck [dict get $sense ck] clamp_gk [dict get $sense gk] clamp_ws [dict get $sense ws]]

    # Shift the steering so that the stage balances at the 1 mA point
    set overdrive [expr {[dict get $op fb2] - $vref}]
    set gate [dict get $op gate2]
    dict set parameters vos [expr {$overdrive - [stage_offset $parameters $gate $vin -0.1 0.1]}]

    # The model's stage against the transistors': transconductance and GATE conductance at the
    # 1 mA point, and where GATE settles 0.1 V above and 0.2 V below VREF
    set step 1e-4
    set model_gm1 [expr {([stage_current $parameters [expr {$overdrive + $step}] $gate $vin]
        - [stage_current $parameters [expr {$overdrive - $step}] $gate $vin]) / (2 * $step)}]
    set model_conductance [expr {([stage_current $parameters $overdrive [expr {$gate - $step}] $vin]
        - [stage_current $parameters $overdrive [expr {$gate + $step}] $vin]) / (2 * $step)}]
    if {abs($model_gm1 / $gm1 - 1) > 0.25} {
        fail "the stage's steering gives [format %.3g [expr {$model_gm1 * 1e6}]] uS at the 1 mA point against\
            [format %.3g [expr {$gm1 * 1e6}]] uS from the ac run"
    }
    set ceiling [stage_balance $parameters 0.1 $vin 0.0 $vin]
    set floor [stage_balance $parameters -0.2 $vin 0.0 $vin]

    set figures [dict create gm1_us [expr {$gm1 * 1e6}] model_gm1_us [expr {$model_gm1 * 1e6}] \
        tstage_ns [expr {$tstage * 1e9}] \
        gate_conductance_us [expr {[dict get $low y2_re] * 1e6}] model_gate_conductance_us [expr {$model_conductance * 1e6}] \
        c1_0m1_pf [expr {$c1(1) * 1e12}] c1_pf [expr {$c1(2) * 1e12}] \
        c1_2m_pf [expr {$c1(3) * 1e12}] c1_off_pf [expr {$c1_off * 1e12}] cc_pf [expr {$cc * 1e12}] \
        cgd_pf [expr {$cgd(2) * 1e12}] cfb_pf [expr {$cfb * 1e12}] cload_pf [expr {$cload * 1e12}] \
        isource_ua [expr {[dict get $steering source] * 1e6}] isink_ua [expr {[dict get $steering sink] * 1e6}] \
        steering_fit_err_ua [expr {[dict get $steering worst] * 1e6}] \
        pullup_knee_mv [expr {1e3 * ([dict get $output kp0] + 0.5 * [dict get $output kp1] * [dict get $steering source])}] \
        pulldown_knee_mv [expr {1e3 * ([dict get $output kn0] + 0.5 * [dict get $output kn1] * [dict get $steering sink])}] \
        stage_fit_err_ua [expr {[dict get $output rms] * 1e6}] stage_fit_worst_ua [expr {[dict get $output worst] * 1e6}] \
        gate_floor_v [dict get $dc floor] model_gate_floor_v $floor \
        gate_ceiling_100mv_v [dict get $dc ceiling] model_gate_ceiling_100mv_v $ceiling \
        rz_gm_0m1 [expr {$rz(1) * $gmp(1)}] rz_gm_2m [expr {$rz(3) * $gmp(3)}] gkeep_us [expr {$gkeep * 1e6}] \
        gmp_0m1_ms [expr {$gmp(1) * 1e3}] gmp_2m_ms [expr {$gmp(3) * 1e3}] \
        pass_np $np pass_theta $theta pass_fit_err_pct $worst_pct pass_op_err_pct [expr {100 * $op_worst}] \
        gmp_fit_err_pct [expr {100 * $gm_worst}] gout_us [expr {$gds * 1e6}] \
        core_supply_ua [expr {($iq + $kin * [lindex $ips 0]) * 1e6}] \
        clamp_onset_mv [expr {[dict get $pin onset] * 1e3}] clamp_gain_ms [expr {[dict get $pin gain] * 1e3}] \
        clamp_isat_ua [expr {[dict get $pin isat] * 1e6}] \
        vout_pin_rise_ua [expr {[dict get $pin rise] * 1e6}] vout_pin_fit_err_ua [expr {[dict get $pin worst] * 1e6}] \
        model_vout_pin_err_ua [expr {$rest_miss * 1e6}] clamp_sense_swing [dict get $sense ws] \
        clamp_near_on_ns [expr {[dict get $sense near_on] * 1e9}] model_clamp_near_on_ns [expr {[dict get $sense model_near_on] * 1e9}] \
        clamp_on_ns [expr {[dict get $sense far_on] * 1e9}] model_clamp_on_ns [expr {[dict get $sense model_far_on] * 1e9}] \
        clamp_off_ns [expr {[dict get $sense far_off] * 1e9}] model_clamp_off_ns [expr {[dict get $sense model_far_off] * 1e9}] \
        clamp_step_fit_err_ua [expr {[dict get $sense rms] * 1e6}]]

    # What the design's equations need, at 0.1 and 2 mA
    set design [dict create beta $beta gm1 $gm1 cc $cc cload $cload isink [dict get $steering sink]]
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

# Highest output between two times, the release's overshoot peak
proc model::highest {time vout start stop label} {
    set found {}
    foreach t $time v $vout {
        if {$t >= $start && $t <= $stop && ($found eq {} || $v > $found)} {
            set found $v
        }
    }
    if {$found eq {}} {
        fail "$label: no sample between [format %g $start] and [format %g $stop] s"
    }
    return $found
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
