# Model parameter extraction

namespace eval model {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable loads {1e-4 1e-3 2e-3}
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

# EKV inversion: x with I / I_spec = ln(1 + exp(x / 2))^2
proc model::ekv_x {ratio} {
    set u [expr {sqrt($ratio)}]
    if {$u > 30} {
        return [expr {2 * $u}]
    }
    if {$u < 1e-6} {
        return [expr {2 * log($u)}]
    }
    return [expr {2 * log(exp($u) - 1)}]
}

# EKV current for x
proc model::ekv_current {ispec x} {
    set half [expr {$x / 2.0}]
    set f [expr {$half > 30 ? $half : log(1 + exp($half))}]
    return [expr {$ispec * $f * $f}]
}

# EKV transconductance for x
proc model::ekv_gm {ispec x slope} {
    set half [expr {$x / 2.0}]
    set f [expr {$half > 30 ? $half : log(1 + exp($half))}]
    return [expr {$ispec * $f / ($slope * (1 + exp(-$half)))}]
}

# Fit ispec, the threshold and n Ut through three {vsg current} points, exactly
# For a trial ispec, the outer two points fix the line x = (vsg - vt) / (n Ut); the middle one's
# miss is then bisected to zero over ispec in log steps.
proc model::fit_ekv {points} {
    set points [lsort -real -index 0 $points]
    lassign $points first middle last
    foreach point $points {
        positive [lindex $point 1] "pass current at Vsg [format %.4g [lindex $point 0]] V"
    }

    set miss {{ispec} {
        upvar first first middle middle last last
        lassign $first v1 i1
        lassign $middle v2 i2
        lassign $last v3 i3
        set x1 [model::ekv_x [expr {$i1 / $ispec}]]
        set x3 [model::ekv_x [expr {$i3 / $ispec}]]
        set slope [expr {($v3 - $v1) / ($x3 - $x1)}]
        set x2 [model::ekv_x [expr {$i2 / $ispec}]]
        return [expr {$v1 + $slope * ($x2 - $x1) - $v2}]
    }}

    set low -12.0
    set high 1.0
    set miss_low [apply $miss [expr {10 ** $low}]]
    set miss_high [apply $miss [expr {10 ** $high}]]
    if {$miss_low * $miss_high > 0} {
        fail "the pass device's three points fit no EKV curve"
    }
    for {set step 0} {$step < 200} {incr step} {
        set mid [expr {($low + $high) / 2}]
        set miss_mid [apply $miss [expr {10 ** $mid}]]
        if {$miss_mid * $miss_low > 0} {
            set low $mid
            set miss_low $miss_mid
        } else {
            set high $mid
        }
    }
    set ispec [expr {10 ** (($low + $high) / 2)}]
    lassign $first v1 i1
    lassign $last v3 i3
    set x1 [ekv_x [expr {$i1 / $ispec}]]
    set x3 [ekv_x [expr {$i3 / $ispec}]]
    set slope [expr {($v3 - $v1) / ($x3 - $x1)}]
    positive $slope "n Ut of the pass device"
    return [dict create ispec $ispec vt [expr {$v1 - $slope * $x1}] slope $slope]
}

# Turn the characterisation runs into the model's parameters and the figures beside them
proc model::parameters {op ac dc temperature} {
    variable boltzmann
    variable charge
    variable loads
    set ut [expr {$boltzmann * ($temperature + 273.15) / $charge}]
    set pi [expr {acos(-1)}]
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

    # First stage
    set low [ac_row $ac 10]
    set mid [ac_row $ac 1e4]
    set high [ac_row $ac 1e5]
    set omega [expr {2 * $pi * 1e4}]
    set gm1 [positive [dict get $low gm_re] "first-stage transconductance"]
    set r1 [expr {1.0 / [positive [dict get $low y2_re] "GATE conductance"]}]
    set cc [positive [expr {[dict get $mid icc2_im] / $omega}] "Miller capacitance"]
    set cgd [positive [expr {-[dict get $mid id2_im] / $omega}] "pass gate-drain capacitance"]
    set c1 [positive [expr {[dict get $mid y2_im] / $omega - $cc - $cgd}] "GATE capacitance besides Cc"]
    set vmid [expr {[dict get $op gate2] - $gm1 * $r1 * ([dict get $op fb2] - $vref)}]

    # Nulling resistor from MIL over the current through Cc, at 0.1 and 2 mA
    set omega [expr {2 * $pi * 1e5}]
    foreach k {1 3} {
        set mil [list [dict get $high mil${k}_re] [dict get $high mil${k}_im]]
        set through [measure::multiply [list 0 [expr {$omega * $cc}]] [measure::subtract {1 0} $mil]]
        set rz($k) [positive [lindex [measure::divide $mil $through] 0] "R_z at point $k"]
        set gmp($k) [positive [dict get $low id${k}_re] "pass transconductance at point $k"]
    }
    set zexp [expr {log($rz(1) / $rz(3)) / log([lindex $ips 2] / [lindex $ips 0])}]

    # Pass device, brought to the 1 mA point's Vsd
    set gds [positive [expr {-[dict get $low gds_re]}] "pass output conductance"]
    set lambda [expr {$gds / [lindex $ips 1]}]
    set vsd0 [expr {$vin - [dict get $op vout2]}]
    set points {}
    foreach k {1 2 3} ip $ips {
        set vsd [expr {$vin - [dict get $op vout$k]}]
        lappend points [list [expr {$vin - [dict get $op gate$k]}] [expr {$ip / exp($lambda * ($vsd - $vsd0))}]]
    }
    set fit [fit_ekv $points]
    set np [expr {[dict get $fit slope] / $ut}]

    # Check the fit's gm against the measured one at 0.1 and 2 mA
    set worst 0.0
    foreach k {1 3} {
        set point [lindex [lsort -real -index 0 $points] [expr {$k - 1}]]
        set x [expr {([lindex $point 0] - [dict get $fit vt]) / [dict get $fit slope]}]
        set error [expr {100.0 * abs([ekv_gm [dict get $fit ispec] $x [dict get $fit slope]] / $gmp($k) - 1)}]
        set worst [expr {max($worst, $error)}]
    }

    # Swing and slew: the ceiling, read with FB 0.1 and 0.2 V above VREF, as a line in the overdrive
    set floor [dict get $dc floor]
    set ceiling [dict get $dc ceiling]
    set lift [expr {([dict get $dc ceiling] - [dict get $dc ceiling_low]) / 0.1}]
    if {$lift < -0.1} {
        fail "GATE ceiling falls by [format %.3g [expr {-$lift}]] V a volt of overdrive"
    }
    set lift [expr {max($lift, 0.0)}]
    set ceiling [expr {[dict get $dc ceiling_low] - 0.1 * $lift}]
    if {!($ceiling > $floor)} {
        fail "GATE ceiling [format %.4g $ceiling] V is not above its floor [format %.4g $floor] V"
    }
    set isrc [positive [dict get $dc isource] "first-stage source current"]
    set isnk [positive [dict get $dc isink] "first-stage sink current"]

    set parameters [dict create gm1 $gm1 r1 $r1 c1 $c1 vmid $vmid isrc $isrc isnk $isnk \
        vglo $floor vghi $ceiling kghi $lift cc $cc cgd $cgd rzref $rz(1) ipref [lindex $ips 0] zexp $zexp \
        ispec [dict get $fit ispec] vtp [dict get $fit vt] np $np lambda $lambda vsd0 $vsd0 \
        beta $beta rdiv $rdiv iq $iq kin $kin iout0 $iout0 kout $kout]
    set figures [dict create gm1_us [expr {$gm1 * 1e6}] r1_mohm [expr {$r1 * 1e-6}] \
        c1_pf [expr {$c1 * 1e12}] cc_pf [expr {$cc * 1e12}] cgd_pf [expr {$cgd * 1e12}] \
        isource_ua [expr {$isrc * 1e6}] isink_ua [expr {$isnk * 1e6}] \
        gate_floor_v $floor gate_ceiling_v $ceiling gate_ceiling_lift $lift \
        rz_gm_0m1 [expr {$rz(1) * $gmp(1)}] rz_gm_2m [expr {$rz(3) * $gmp(3)}] \
        gmp_0m1_ms [expr {$gmp(1) * 1e3}] gmp_2m_ms [expr {$gmp(3) * 1e3}] gmp_fit_err_pct $worst \
        gout_us [expr {$gds * 1e6}] core_supply_ua [expr {($iq + $kin * [lindex $ips 0]) * 1e6}]]
    return [list $parameters $figures]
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
