# Model bench extraction tests

set root [pwd]
source [file join $root benches post measure.tcl]
source [file join $root benches model extract.tcl]

if {[catch {file tempdir model_test} scratch]} {
    set scratch [file join /tmp model_test_[pid]_[clock clicks]]
    file mkdir $scratch
}
set passed 0
set failed 0

proc report {title problems} {
    global passed failed
    if {[llength $problems]} {
        incr failed
        puts "FAIL $title: [join $problems {; }]"
    } else {
        incr passed
        puts "ok   $title"
    }
}

# Compare a value within a relative tolerance
proc check {title value expected {tolerance 0.01}} {
    set miss [expr {abs($value - $expected) > $tolerance * abs($expected)}]
    report $title [expr {$miss ? [list "[format %.6g $value], expected [format %.6g $expected]"] : {}}]
}

# Require a failure with a matching message
proc check_failure {title script pattern} {
    if {[catch {uplevel 1 $script} message options] && [lindex [dict get $options -errorcode] 0] eq "MEASURE"} {
        report $title [expr {[regexp $pattern $message] ? {} : [list "message '$message' does not match '$pattern'"]}]
    } else {
        report $title [list "no failure"]
    }
}

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A regulator with known parts, laid out as the characterisation runs report it
set ut [expr {$model::boltzmann * 298.15 / $model::charge}]
set known [dict create ispec 1e-4 vt 0.8 slope [expr {1.3 * $ut}] gm1 1e-4 r1 1e6 c1 1e-12 cc 7e-12 \
    cgd 0.3e-12 rz1 600.0 rz3 100.0 lambda 0.1 divider 45e-6 iq 25e-6 kin 0.01 iout0 1e-6 kout 0.01]

proc known_op {known} {
    set op [dict create vin 1.8 vref 0.6]
    foreach k {1 2 3} load $model::loads fb {0.6001 0.6005 0.6009} {
        set ip [expr {($load + [dict get $known divider] + [dict get $known iout0]) / (1 - [dict get $known kout])}]
        set x [model::ekv_x [expr {$ip / [dict get $known ispec]}]]
        set vsg [expr {[dict get $known vt] + [dict get $known slope] * $x}]
        dict set op ip$k $ip
        dict set op gate$k [expr {1.8 - $vsg}]
        dict set op vout$k 1.2
        dict set op fb$k $fb
        dict set op icore$k [expr {[dict get $known iq] + [dict get $known kin] * $ip}]
        dict set op iout$k [expr {[dict get $known iout0] + [dict get $known kout] * $ip}]
    }
    return $op
}

proc known_ac {known op} {
    set pi [expr {acos(-1)}]
    set table [dict create file ac.dat scale {10 1e4 1e5}]
    set gmp {}
    foreach k {1 3} {
        set x [model::ekv_x [expr {[dict get $op ip$k] / [dict get $known ispec]}]]
        dict set gmp $k [model::ekv_gm [dict get $known ispec] $x [dict get $known slope]]
    }
    foreach f {10 1e4 1e5} {
        set omega [expr {2 * $pi * $f}]
        set cc [dict get $known cc]
        dict lappend table gm_re [dict get $known gm1]
        dict lappend table y2_re [expr {1.0 / [dict get $known r1]}]
        dict lappend table y2_im [expr {$omega * ([dict get $known c1] + $cc + [dict get $known cgd])}]
        dict lappend table icc2_im [expr {$omega * $cc}]
        dict lappend table id2_im [expr {-$omega * [dict get $known cgd]}]
        dict lappend table id1_re [dict get $gmp 1]
        dict lappend table id3_re [dict get $gmp 3]
        dict lappend table gds_re [expr {-[dict get $known lambda] * [dict get $op ip2]}]
        foreach k {1 3} {
            set a [expr {$omega * $cc * [dict get $known rz$k]}]
            lassign [measure::divide [list 0 $a] [list 1 $a]] re im
            dict lappend table mil${k}_re $re
            dict lappend table mil${k}_im $im
        }
    }
    return $table
}

set dc [dict create ceiling 1.4 ceiling_low 1.3 floor 0.02 isource 15e-6 isink 16e-6]

try {
    # Parameters from a regulator with known parts
    set op [known_op $known]
    set ac [known_ac $known $op]
    lassign [model::parameters $op $ac $dc 25] parameters figures
    check "first-stage transconductance" [dict get $parameters gm1] 1e-4
    check "first-stage output resistance" [dict get $parameters r1] 1e6
    check "Miller capacitance" [dict get $parameters cc] 7e-12
    check "GATE capacitance besides Cc" [dict get $parameters c1] 1e-12
    check "pass gate-drain capacitance" [dict get $parameters cgd] 0.3e-12
    check "R_z at 0.1 mA" [dict get $parameters rzref] 600.0
    check "R_z slope with the pass current" [dict get $parameters zexp] \
        [expr {log(6.0) / log([dict get $op ip3] / [dict get $op ip1])}]
    check "pass device specific current" [dict get $parameters ispec] 1e-4
    check "pass device threshold" [dict get $parameters vtp] 0.8 0.001
    check "pass device slope factor" [dict get $parameters np] 1.3
    report "pass gm fit error" [expr {[dict get $figures gmp_fit_err_pct] < 1e-6 ? {} : [list "[dict get $figures gmp_fit_err_pct] %"]}]
    check "pass output conductance" [dict get $parameters lambda] 0.1
    check "divider resistance" [dict get $parameters rdiv] [expr {1.2 / 45e-6}]
    check "divider ratio" [dict get $parameters beta] [expr {0.6005 / 1.2}]
    check "core supply current" [dict get $parameters iq] 25e-6
    check "replica share of the supply" [dict get $parameters kin] 0.01
    check "current into the VOUT pin" [dict get $parameters kout] 0.01
    check "first stage balance point" [dict get $parameters vmid] \
        [expr {[dict get $op gate2] - 1e-4 * 1e6 * 0.0005}] 1e-6
    check "source and sink currents kept apart" [dict get $parameters isnk] 16e-6
    check "GATE ceiling with FB at VREF" [dict get $parameters vghi] 1.2 1e-6
    check "GATE ceiling's rise with the overdrive" [dict get $parameters kghi] 1.0 1e-6

    # Refuse a swapped sign or a missing point
    set bad $ac
    dict set bad gm_re [lmap value [dict get $ac gm_re] {expr {-$value}}]
    check_failure "first stage with a swapped sign" {model::parameters $op $bad $dc 25} {transconductance.*not positive}
    set bad $ac
    dict set bad id2_im [lmap value [dict get $ac id2_im] {expr {-$value}}]
    check_failure "gate-drain capacitance with a swapped sign" {model::parameters $op $bad $dc 25} {gate-drain.*not positive}
    set bad $ac
    dict set bad scale {10 2e4 1e5}
    check_failure "ac table without its 10 kHz point" {model::parameters $op $bad $dc 25} {no point at 10000 Hz}
    set bad $dc
    dict set bad ceiling 0.01
    check_failure "GATE ceiling falling with the overdrive" {model::parameters $op $ac $bad 25} {ceiling falls}
    set bad $dc
    dict set bad ceiling 0.01
    dict set bad ceiling_low 0.01
    check_failure "GATE ceiling under its floor" {model::parameters $op $ac $bad 25} {not above its floor}

    # The EKV fit in either order, and a fit with no solution
    set points {}
    foreach current {1e-5 3e-4 3e-3} {
        set x [model::ekv_x [expr {$current / 2e-4}]]
        lappend points [list [expr {0.7 + 0.04 * $x}] $current]
    }
    set fit [model::fit_ekv $points]
    check "EKV fit, threshold" [dict get $fit vt] 0.7 0.001
    check "EKV fit, specific current" [dict get $fit ispec] 2e-4
    set fit [model::fit_ekv [lreverse $points]]
    check "EKV fit, points in reverse order" [dict get $fit slope] 0.04
    check_failure "EKV fit through a negative current" {model::fit_ekv {{0.9 1e-4} {1.0 -1e-4} {1.1 1e-3}}} {not positive}
    check_failure "EKV fit through a current that falls with Vsg" {model::fit_ekv {{0.9 1e-4} {1.0 1e-3} {1.1 2e-4}}} {no EKV curve}

    # One-row tables and print files
    set path [write_file op.dat " vin   vin   vout1\n 1.8  1.8  1.2\n"]
    check "operating point read by name" [dict get [model::read_row $path] vout1] 1.2
    set path [write_file two.dat " vin   vin   vout1\n 1.8  1.8  1.2\n 1.8  1.8  1.3\n"]
    check_failure "operating point with two rows" {model::read_row $path} {header and one row}
    check_failure "missing operating point" {model::read_row [file join $scratch none.dat]} {no such file}
    set path [write_file nan.dat " vin   vin   vout1\n 1.8  1.8  nan\n"]
    check_failure "operating point with nan" {model::read_row $path} {non-numeric}
    set path [write_file cdr.txt "vout_min = 1.05\nlevel_max = 1.2\n"]
    check "print file read by name" [dict get [model::read_print $path {vout_min level_max}] vout_min] 1.05
    check_failure "print file short of a name" {model::read_print $path {vout_min stop}} {no value for stop}
    set path [write_file garbled.txt "vout_min = 1.05\nvout_max 1.3\n"]
    check_failure "print file with a garbled line" {model::read_print $path {vout_min}} {unreadable line}

    # Worst gap, in both orders, ignoring a dip before the second step
    set time {0 1e-6 2e-6 3e-6 4e-6 5e-6 6e-6}
    set table [dict create file gap.dat scale $time level {1.2 1.2 1.2 1.2 1.2 1.2 1.2} \
        g1 {1.2 0.9 1.2 1.2 1.1 1.2 1.2} g2 {1.2 1.2 1.2 1.2 1.2 1.0 1.2}]
    set worst [model::worst_gap $table {1e-6 2e-6} 1.9e-6]
    check "worst gap is the deeper one" [lindex $worst 0] 2e-6
    check "worst gap drop" [lindex $worst 1] 0.2
    dict set table g1 {1.2 1.2 1.2 1.2 0.95 1.2 1.2}
    dict set table g2 {1.2 1.2 1.2 1.2 1.2 1.15 1.2}
    set worst [model::worst_gap $table {1e-6 2e-6} 1.9e-6]
    check "worst gap, the other way round" [lindex $worst 0] 1e-6
    check "worst gap drop, the other way round" [lindex $worst 1] 0.25

    # Drop after the last rise and the step undershoot
    set load {1e-3 1e-3 1e-4 1e-4 1e-3 1e-3 1e-3}
    set vout {1.2 1.2 1.3 1.25 1.2 1.05 1.15}
    check "drop below the 0.1 mA level after the second step" \
        [lindex [model::drop_after_last_rise $time $vout $load 1.21 gap.dat] 1] 0.16
    check_failure "drop with a flat load" {model::drop_after_last_rise $time $vout {1e-3 1e-3 1e-3 1e-3 1e-3 1e-3 1e-3} 1.2 gap.dat} {never steps}
    set load {1e-4 1e-4 1e-3 1e-3 1e-3 1e-3 1e-3}
    set vout {1.2 1.2 1.1 1.05 1.15 1.2 1.2}
    # The step starts at a tenth of the load's rise, where VOUT is 1.19 V
    check "step undershoot" [lindex [measure::undershoot $time $vout $load step.dat] 1] 0.14
    check_failure "step with no step" {measure::undershoot $time $vout {1e-4 1e-4 1e-4 1e-4 1e-4 1e-4 1e-4} step.dat} {never steps up}
} finally {
    file delete -force $scratch
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
