# Model bench extraction tests

set root [pwd]
source [file join $root benches post measure.tcl]
source [file join $root benches post figures.tcl]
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

# Compare a value within an absolute tolerance
proc check_near {title value expected tolerance} {
    set miss [expr {abs($value - $expected) > $tolerance}]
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
set known [dict create ispec 1e-4 vt 0.8 slope [expr {1.3 * $ut}] theta 0.2 gm1 1e-4 tstage 10e-9 \
    conductance 1e-6 cfb 0.5e-12 c1_off 0.6e-12 c1_on 0.4e-12 cc 7e-12 cgd1 0.25e-12 cgd2 0.3e-12 cgd3 0.35e-12 \
    rz1 600.0 rz3 100.0 gkeep 50e-6 lambda 0.1 divider 45e-6 iq 25e-6 kin 0.01 iout0 1e-6 kout 0.01 \
    knee_width 0.08 knee_centre 1.3 knee_raised 1.35 knee_slope 200e-6 cload 224e-12]

proc known_op {known} {
    set op [dict create vin 1.8 vref 0.6]
    foreach k {1 2 3} load $model::loads fb {0.6001 0.6005 0.6009} {
        set ip [expr {($load + [dict get $known divider] + [dict get $known iout0]) / (1 - [dict get $known kout])}]
        set x [model::ekv_x [expr {$ip / [dict get $known ispec]}] [dict get $known theta]]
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

# The channel's share of the GATE capacitance at a load point
proc known_share {known op k} {
    set x [expr {(1.8 - [dict get $op gate$k] - [dict get $known vt]) / [dict get $known slope]}]
    return [expr {1.0 / (1 + exp(-$x / 2))}]
}

proc known_ac {known op {factors {2.0 1.0 1.5}}} {
    set pi [expr {acos(-1)}]
    set table [dict create file ac.dat scale {10 1e4 1e5 1e6}]
    set gmp {}
    foreach k {1 3} {
        set x [model::ekv_x [expr {[dict get $op ip$k] / [dict get $known ispec]}] [dict get $known theta]]
        dict set gmp $k [model::ekv_gm [dict get $known ispec] $x [dict get $known slope] [dict get $known theta]]
    }
    foreach f {10 1e4 1e5 1e6} {
        set omega [expr {2 * $pi * $f}]
        set cc [dict get $known cc]
        set lag [expr {$omega * [dict get $known tstage]}]
        set gm1 [dict get $known gm1]
        dict lappend table gm_re [expr {$gm1 / (1 + $lag ** 2)}]
        dict lappend table gm_im [expr {-$gm1 * $lag / (1 + $lag ** 2)}]
        dict lappend table fb_im [expr {$omega * [dict get $known cfb]}]
        foreach k {1 2 3} factor $factors {
            set c1 [expr {[dict get $known c1_off] + [dict get $known c1_on] * [known_share $known $op $k]}]
            set cgd [dict get $known cgd$k]
            dict lappend table y${k}_re [expr {$factor * [dict get $known conductance]}]
            dict lappend table y${k}_im [expr {$omega * ($c1 + $cc + $cgd)}]
            dict lappend table id${k}_im [expr {-$omega * $cgd}]
        }
        dict lappend table icc2_im [expr {$omega * $cc}]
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

# A stage sweep from GATE's 2 mA level less 0.1 V to VIN, with its knee at two overdrives
proc known_stage {known op} {
    set table [dict create file stage.dat scale {} iout {} iout_high {}]
    set width [dict get $known knee_width]
    set slope [dict get $known knee_slope]
    set conductance [dict get $known conductance]
    for {set vg [expr {[dict get $op gate3] - 0.1}]} {$vg <= 1.8} {set vg [expr {$vg + 0.01}]} {
        dict lappend table scale $vg
        foreach column {iout iout_high} offset {1e-6 11e-6} centre [list [dict get $known knee_centre] [dict get $known knee_raised]] {
            dict lappend table $column [expr {$offset - $conductance * $vg - $slope * [model::hinge $vg $centre $width]}]
        }
    }
    return $table
}

# A gate sweep of the pass device, drain at the 1 mA point
proc known_pass {known} {
    set table [dict create file pass.dat scale {} ip {}]
    for {set k 0} {$k <= 200} {incr k} {
        set gate [expr {0.01 * $k}]
        set x [expr {(1.8 - $gate - [dict get $known vt]) / [dict get $known slope]}]
        dict lappend table scale $gate
        dict lappend table ip [model::ekv_current [dict get $known ispec] $x [dict get $known theta]]
    }
    return $table
}

# The current into the core's VOUT pin, with two hinges of known slope
proc known_clamp {} {
    set table [dict create file clamp.dat scale {} ipin {}]
    for {set k 0} {$k <= 100} {incr k} {
        set overdrive [expr {-0.1 + 0.005 * $k}]
        dict lappend table scale $overdrive
        dict lappend table ipin [expr {1.7e-6 + 1e-4 * [model::hinge $overdrive 0.06 0.005] + 2e-4 * [model::hinge $overdrive 0.15 0.005]}]
    }
    return $table
}

set dc [dict create ceiling 1.4 ceiling_low 1.3 floor 0.02 isource4 19.2e-6 isource 19.6e-6 isink4 19.6e-6 isink 20e-6 gkeep 50e-6]

try {
    # Parameters from a regulator with known parts
    puts "model_test: parameters from a regulator with known parts"
    set op [known_op $known]
    set ac [known_ac $known $op]
    set stage [known_stage $known $op]
    set pass [known_pass $known]
    set clamp [known_clamp]
    lassign [model::parameters $op $ac $dc $stage $pass 224e-12 $clamp 25] parameters figures design
    check "first-stage transconductance" [dict get $parameters gm1] 1e-4
    check "first-stage lag" [dict get $parameters tstage] 10e-9
    check "FB input capacitance" [dict get $parameters cfb] 0.5e-12
    check "least GATE conductance of the three points" [dict get $parameters r1] 1e6
    foreach factors {{1.0 2.0 1.5} {1.5 2.0 1.0}} {
        set other [lindex [model::parameters $op [known_ac $known $op $factors] $dc $stage $pass 224e-12 $clamp 25] 0]
        check "least GATE conductance, found at point [expr {[lsearch $factors 1.0] + 1}]" [dict get $other r1] 1e6
    }
    check "Miller capacitance" [dict get $parameters cc] 7e-12
    check "GATE capacitance with the pass device off" [dict get $parameters c1] 0.6e-12
    check "GATE capacitance of the channel" [dict get $parameters c1on] 0.4e-12
    check "pass gate-drain capacitance at 1 mA" [dict get $parameters cgd] 0.3e-12
    check "keeper conductance" [dict get $parameters gkeep] 50e-6
    check "nulling device alone at 0.1 mA" [dict get $parameters rzref] [expr {1.0 / (1.0 / 600 - 50e-6)}]
    check "nulling device's slope with the pass current" [dict get $parameters zexp] \
        [expr {log((1.0 / (1.0 / 600 - 50e-6)) / (1.0 / (1.0 / 100 - 50e-6))) / log([dict get $op ip3] / [dict get $op ip1])}]
    check "pass device specific current" [dict get $parameters ispec] 1e-4 0.02
    check "pass device threshold" [dict get $parameters vtp] 0.8 0.002
    check "pass device slope factor" [dict get $parameters np] 1.3 0.005
    check_near "pass device mobility term" [dict get $parameters theta] 0.2 0.01
    report "pass fit error" [expr {[dict get $figures pass_fit_err_pct] < 0.1 ? {} : [list "[dict get $figures pass_fit_err_pct] %"]}]
    check "pass output conductance" [dict get $parameters lambda] 0.1
    check "divider resistance" [dict get $parameters rdiv] [expr {1.2 / 45e-6}]
    check "divider ratio" [dict get $parameters beta] [expr {0.6005 / 1.2}]
    check "core supply current" [dict get $parameters iq] 25e-6
    check "replica share of the supply" [dict get $parameters kin] 0.01
    check "current into the VOUT pin" [dict get $parameters kout] 0.01
    check "slew current into GATE, fully steered" [dict get $parameters isrc] 19.6e-6
    check "slew current out of GATE kept apart" [dict get $parameters isnk] 20e-6
    check "load capacitance" [dict get $parameters cload] 224e-12
    check "stage knee's conductance" [dict get $parameters ghi] 200e-6 0.02
    check "stage knee's width" [dict get $parameters whi] 0.08 0.02
    check "stage knee's rise with the overdrive" [dict get $parameters kghi] 0.5 0.02
    check "stage knee with FB at VREF" [dict get $parameters vghi] [expr {1.3 - 0.5 * 0.0001}] 0.002
    check_near "stage balances at the 1 mA point" \
        [model::stage_current $parameters [expr {0.6005 - 0.6}] [dict get $op gate2]] 0.0 1e-12
    check "VOUT pin's hinge at 60 mV" [dict get $parameters clamp_g3] 1e-4 0.01
    check "VOUT pin's hinge at 150 mV" [dict get $parameters clamp_g6] 2e-4 0.01
    check_near "VOUT pin's hinge at 20 mV" [dict get $parameters clamp_g1] 0.0 1e-8
    check "VOUT pin's rise at 0.1 V" [dict get $figures vout_pin_rise_ua] \
        [expr {1e6 * (1e-4 * [model::hinge 0.1 0.06 0.005] + 2e-4 * [model::hinge 0.1 0.15 0.005])}]
    check "design: C1 at 2 mA" [dict get $design c13] \
        [expr {0.6e-12 + 0.4e-12 * [known_share $known $op 3]}]
    check "design: R_z at 0.1 mA with the keeper" [dict get $design rz1] 600.0

    # Refuse a swapped sign, a missing point or a stage that is not fully steered
    puts "model_test: refusing bad characterisation data"
    set bad $ac
    dict set bad gm_re [lmap value [dict get $ac gm_re] {expr {-$value}}]
    check_failure "first stage with a swapped sign" {model::parameters $op $bad $dc $stage $pass 224e-12 $clamp 25} {transconductance.*not positive}
    set bad $ac
    dict set bad gm_im [lmap value [dict get $ac gm_im] {expr {-$value}}]
    check_failure "first stage leading FB" {model::parameters $op $bad $dc $stage $pass 224e-12 $clamp 25} {lag of the first stage.*not positive}
    set bad $ac
    dict set bad id2_im [lmap value [dict get $ac id2_im] {expr {-$value}}]
    check_failure "gate-drain capacitance with a swapped sign" {model::parameters $op $bad $dc $stage $pass 224e-12 $clamp 25} {gate-drain.*not positive}
    set bad $ac
    dict set bad scale {10 2e4 1e5 1e6}
    check_failure "ac table without its 10 kHz point" {model::parameters $op $bad $dc $stage $pass 224e-12 $clamp 25} {no point at 10000 Hz}
    set bad $ac
    dict set bad scale {10 1e4 1e5 2e6}
    check_failure "ac table without its 1 MHz point" {model::parameters $op $bad $dc $stage $pass 224e-12 $clamp 25} {no point at 1e\+06 Hz}
    set bad $dc
    dict set bad isource4 15e-6
    check_failure "source current still rising at 0.5 V" {model::parameters $op $ac $bad $stage $pass 224e-12 $clamp 25} {not fully steered}
    set bad $dc
    dict set bad isink4 25e-6
    check_failure "sink current falling at 0.5 V" {model::parameters $op $ac $bad $stage $pass 224e-12 $clamp 25} {not fully steered}
    set bad $dc
    dict set bad gkeep 2e-3
    check_failure "keeper above the nulling device's total" {model::parameters $op $ac $bad $stage $pass 224e-12 $clamp 25} {nulling device's conductance.*not positive}
    set bad [dict merge $known [dict create knee_raised 1.2]]
    check_failure "stage knee falling with the overdrive" {model::parameters $op $ac $dc [known_stage $bad $op] $pass 224e-12 $clamp 25} {knee falls}
    set bad $pass
    dict set bad ip [lmap value [dict get $pass ip] {expr {min($value, 1e-3)}}]
    check_failure "pass sweep short of 2.2 mA" {model::parameters $op $ac $dc $stage $bad 224e-12 $clamp 25} {does not span}
    check_failure "load capacitance of zero" {model::parameters $op $ac $dc $stage $pass 0 $clamp 25} {load capacitance.*not positive}

    # EKV with mobility reduction: inversion, and gm against a numerical derivative
    puts "model_test: EKV pass device"
    set x [model::ekv_x 2.5 0.3]
    check "EKV inversion round trip" [model::ekv_current 1e-4 $x 0.3] 2.5e-4 1e-9
    set step 1e-6
    set numeric [expr {([model::ekv_current 1e-4 [expr {$x + $step / 0.04}] 0.3] - [model::ekv_current 1e-4 [expr {$x - $step / 0.04}] 0.3]) / (2 * $step)}]
    check "EKV gm against the current's slope" [model::ekv_gm 1e-4 $x 0.04 0.3] $numeric 1e-4

    # The pass fit in either order, without mobility reduction, and with bad points
    set points {}
    foreach current {2e-6 5e-6 1e-5 2e-5 5e-5 1e-4 2e-4 5e-4 1e-3 2e-3} {
        set x [model::ekv_x [expr {$current / 2e-4}] 0.5]
        lappend points [list [expr {0.7 + 0.04 * $x}] $current]
    }
    set fit [model::fit_pass $points]
    check "pass fit, threshold" [dict get $fit vt] 0.7 0.001
    check "pass fit, specific current" [dict get $fit ispec] 2e-4 0.01
    check "pass fit, slope" [dict get $fit slope] 0.04 0.005
    check_near "pass fit, mobility term" [dict get $fit theta] 0.5 0.01
    set reversed [model::fit_pass [lreverse $points]]
    check "pass fit, points in reverse order" [dict get $reversed slope] [dict get $fit slope] 1e-6
    set plain {}
    foreach current {3e-6 1e-5 3e-5 1e-4 3e-4 1e-3 2e-3 2.2e-3} {
        lappend plain [list [expr {0.7 + 0.04 * [model::ekv_x [expr {$current / 2e-4}]]}] $current]
    }
    check_near "pass fit without mobility reduction" [dict get [model::fit_pass $plain] theta] 0.0 0.01
    check_failure "pass fit with too few points" {model::fit_pass [lrange $plain 0 4]} {at least 8}
    check_failure "pass fit through a negative current" {model::fit_pass [lreplace $plain 3 3 {0.8 -1e-4}]} {not positive}

    # The stage's knee and its centre at a second overdrive
    puts "model_test: stage knee"
    set points {}
    foreach vg [dict get $stage scale] current [dict get $stage iout] {
        lappend points [list $vg $current]
    }
    set points [lrange $points 0 [expr {[llength $points] - 30}]]
    set knee [model::fit_knee $points 1e-6]
    check "knee width" [dict get $knee width] 0.08 0.01
    check "knee centre" [dict get $knee centre] 1.3 0.001
    check "knee conductance" [dict get $knee slope] 200e-6 0.01
    set raised {}
    foreach vg [dict get $stage scale] current [dict get $stage iout_high] {
        lappend raised [list $vg $current]
    }
    check "knee centre at the second overdrive" [model::fit_knee_centre [lrange $raised 0 end-30] 1e-6 0.08 200e-6] 1.35 0.001
    set flat [lmap point $points {list [lindex $point 0] [expr {2e-6 - 1e-6 * [lindex $point 0]}]}]
    check_near "no knee in a straight sweep" [dict get [model::fit_knee $flat 1e-6] slope] 0.0 1e-9
    check_failure "knee from too few points" {model::fit_knee [lrange $points 0 5] 1e-6} {at least 10}
    check_failure "second knee from too few points" {model::fit_knee_centre [lrange $points 0 5] 1e-6 0.08 2e-4} {at least 10}
    check "stage points up to VIN and the slew limit" \
        [llength [model::stage_points [dict create scale {0.5 1.0 1.5 1.9} iout {1e-6 -1e-6 -5e-5 0}] iout 1.8 4e-5]] 2

    # The model's stage: its balance against a known knee
    set card [dict create gm1 1e-4 isrc 2e-5 isnk 2e-5 r1 1e12 vmid 0.5 ghi 2e-4 whi 0.05 vghi 1.2 kghi 0.0 vglo 0.02]
    check "stage balance on its knee" [model::stage_balance $card 0.1 0.02 2.3] [expr {1.2 + 0.05 * log(exp(2e-5 * tanh(0.5) / 1e-5) - 1)}] 1e-6
    check_failure "stage with no knee has no balance" {model::stage_balance [dict set card ghi 0.0] 0.1 0.02 2.3} {no balance}

    # Hinges of the current into the VOUT pin
    puts "model_test: VOUT pin hinges"
    set pin [model::fit_clamp $clamp]
    check "hinge at 60 mV" [lindex [dict get $pin slopes] 2] 1e-4 0.01
    check "hinge at 150 mV" [lindex [dict get $pin slopes] 5] 2e-4 0.01
    report "hinges fit the sweep" [expr {[dict get $pin worst] < 1e-9 ? {} : [list "miss [dict get $pin worst] A"]}]
    set flat [dict create file clamp.dat scale [dict get $clamp scale] ipin [lrepeat 101 1.7e-6]]
    check_near "flat VOUT pin, no hinge" [tcl::mathfunc::max {*}[lmap g [dict get [model::fit_clamp $flat] slopes] {expr {abs($g)}}]] 0.0 1e-12
    set short [dict create file clamp.dat scale [lrange [dict get $clamp scale] 0 70] ipin [lrange [dict get $clamp ipin] 0 70]]
    check_failure "FB sweep short of the last hinge" {model::fit_clamp $short} {does not run}

    # Zeros of a rational fit: first order, both half planes, two zeros in both orders, a pair
    puts "model_test: zeros"
    set pi [expr {acos(-1)}]
    set frequencies {1e6 3e6 1e7 3e7 1e8 3e8 1e9}
    set points [lmap f $frequencies {list $f 2e-3 [expr {-2 * $pi * $f * 10e-12}]}]
    set zero [model::nearest_zero [lindex [model::rational_fit $points 1 0 1e8] 0] 1e8]
    check "right-half-plane zero of gm - s C" $zero [expr {2e-3 / (2 * $pi * 10e-12)}] 0.001
    set points [lmap f $frequencies {list $f 2e-3 [expr {2 * $pi * $f * 10e-12}]}]
    check "left-half-plane zero of gm + s C" [model::nearest_zero [lindex [model::rational_fit $points 1 0 1e8] 0] 1e8] \
        [expr {-2e-3 / (2 * $pi * 10e-12)}] 0.001
    foreach near {50e6 -50e6} far {-200e6 200e6} {
        set points {}
        foreach f $frequencies {
            set s [list 0 $f]
            set value [measure::multiply [measure::subtract {1 0} [list 0 [expr {$f / $near}]]] \
                [measure::subtract {1 0} [list 0 [expr {$f / $far}]]]]
            set value [measure::divide $value [measure::add {1 0} [list 0 [expr {$f / 30e6}]]]]
            lappend points [list $f {*}$value]
        }
        check "nearer of two zeros at [format %g $near] and [format %g $far] Hz" \
            [model::nearest_zero [lindex [model::rational_fit $points 2 1 1e8] 0] 1e8] $near 0.001
    }
    check "zero pair by its magnitude" [model::nearest_zero {1.0 0.5 1.0} 1e8] -1e8 1e-9
    check "zero pair in the right half plane" [model::nearest_zero {1.0 -0.5 1.0} 1e8] 1e8 1e-9
    check_failure "rational fit with too few points" {model::rational_fit [lrange $points 0 0] 2 1 1e8} {equations for}
    check_failure "rational fit through a zero value" {model::rational_fit [list {1e6 0 0} {*}$points] 2 1 1e8} {zero value}
    check_failure "numerator with no zero" {model::nearest_zero {1.0 0.0 0.0} 1e8} {no zero}
    set table [dict create file zero.dat scale $frequencies s1_re [lrepeat 7 2e-3] \
        s1_im [lmap f $frequencies {expr {-2 * $pi * $f * 10e-12}}]]
    check "zero read from a table" [model::zero_of $table s1 1 0] [expr {2e-3 / (2 * $pi * 10e-12)}] 0.001
    check_failure "one zero and a pole fitted to a first-order current" {model::zero_of $table s1 2 1} {singular}

    # Loop figures from a two-pole loop gain, and the second pole from the GATE response
    puts "model_test: loop gain and second pole"
    set loop [dict create file loop.dat scale {} tv_db {} tv_deg {} ix_db {} ix_deg {} z_db {} z_deg {}]
    for {set k 0} {$k <= 160} {incr k} {
        set f [expr {10 * 10 ** ($k / 20.0)}]
        set gain [measure::divide {1000 0} [measure::multiply [list 1 [expr {$f / 1e3}]] [list 1 [expr {$f / 5e6}]]]]
        lassign [measure::to_db_deg $gain] db deg
        dict lappend loop scale $f
        dict lappend loop tv_db $db
        dict lappend loop tv_deg $deg
        dict lappend loop ix_db -240.0
        dict lappend loop ix_deg 0.0
        lassign [measure::to_db_deg [measure::multiply {-1 0} $gain]] db deg
        dict lappend loop z_db $db
        dict lappend loop z_deg $deg
    }
    lassign [model::loop_figures $loop] crossing product second
    check "loop gain times frequency at 100 kHz" $product 1e6 0.005
    check "unity-gain crossing below it" $crossing [expr {5e6 * sqrt((sqrt(1 + 4 * (1e6 / 5e6) ** 2) - 1) / 2)}] 0.01
    check "second pole from 135 deg of lag" $second 5e6 0.03
    set flat $loop
    dict set flat tv_db [lmap value [dict get $loop tv_db] {expr {$value + 200}}]
    check_failure "loop gain that never crosses 0 dB" {model::loop_figures $flat} {never falls through 0 dB}
    set slow $loop
    dict set slow z_deg [lmap value [dict get $loop z_deg] {expr {$value / 2.0}}]
    check_failure "response that never lags 135 deg" {model::lag_frequency $slow z_deg 135} {never falls}

    # Slew: a steep start below the floor is left out, and the ramp above it is read
    puts "model_test: slew, comparisons and errors"
    set time {}
    set vout {}
    for {set k 0} {$k <= 300} {incr k} {
        set t [expr {$k * 10e-9}]
        lappend time $t
        lappend vout [expr {$t < 0.1e-6 ? 5e6 * $t : min(1.2, 0.5 + 2e6 * ($t - 0.1e-6))}]
    }
    check "slew of the ramp above half" [model::slew $time $vout 50e-9 0 0.6 ramp] 2e6 1e-6
    check "slew including the steep start" [model::slew $time $vout 50e-9 0 0.0 ramp] 5e6 0.2
    check_failure "slew above a level never reached" {model::slew $time $vout 50e-9 0 1.5 ramp} {never reaches}
    set later [lmap t $time {expr {$t < 0.1e-6 ? 2e6 * $t : min(1.2, 0.2 + 5e6 * ($t - 0.1e-6))}}]
    check "slew where the steeper ramp comes later" [model::slew $time $later 50e-9 0 0.0 ramp] 5e6 1e-6
    check_failure "falling output has no slew" {model::slew $time [lmap v $vout {expr {-$v}}] 50e-9 0 -2 ramp} {not positive}

    # Comparisons and signed errors, in both directions
    lassign [model::compare 1.1 1.0 15] error holds
    check "equation 10 % above" $error 10.0 1e-9
    report "equation 10 % above holds at 15 %" [expr {$holds == 1 ? {} : [list "not held"]}]
    lassign [model::compare 0.8 1.0 15] error holds
    check "equation 20 % below" $error -20.0 1e-9
    report "equation 20 % below misses 15 %" [expr {$holds == 0 ? {} : [list "held"]}]
    lassign [model::compare 50e6 -50e6 15] error holds
    report "zero in the other half plane misses" [expr {$holds == 0 && $error > 100 ? {} : [list "error $error, held $holds"]}]
    check_failure "comparison with a zero simulated figure" {model::compare 1.0 0.0 15} {of zero}
    check "model above the transistors" [model::signed_error 210.0 200.0] 5.0 1e-9
    check "model below the transistors" [model::signed_error 190.0 200.0] -5.0 1e-9
    check_failure "signed error against zero" {model::signed_error 1.0 0.0} {of zero}

    # The design's equations by hand
    set design [dict create beta 0.5 gm1 100e-6 cc 9.9e-12 cgd1 0.1e-12 cgd2 0.1e-12 cgd3 0.1e-12 \
        c11 1e-12 c12 1e-12 c13 1e-12 cload 200e-12 isink 20e-6 gmp1 2e-3 gmp3 8e-3 rz1 600.0 rz3 100.0]
    set equation [model::equations $design]
    check "UGB equation" [dict get $equation ugb] [expr {0.5 * 100e-6 / (2 * $pi * 10e-12)}] 1e-9
    check "p2 equation at 0.1 mA" [dict get $equation p2_1] [expr {2e-3 * 10e-12 / (1e-12 * 200e-12 + 10e-12 * 201e-12) / (2 * $pi)}] 1e-9
    check "zero equation with MIL shorted" [dict get $equation zero_shorted_1] [expr {2e-3 / (2 * $pi * 10e-12)}] 1e-9
    check "zero equation with M_z in place, left half plane" [dict get $equation zero_1] [expr {-1.0 / (2 * $pi * 10e-12 * 100.0)}] 1e-9
    check "slew equation" [dict get $equation sr] 2e6 1e-9
    check_failure "R_z equal to 1/gm_p" {model::equations [dict set design rz3 125.0]} {infinity}

    # MIL brought out of a copy of the core
    puts "model_test: netlist and load record"
    set netlist ".subckt other A B\nR1 A B 1k\n.ends\n.subckt farrail_core VIN VSS VREF FB\n+ GATE VOUT IBIAS EN\nX1 GATE mil sky130_fd_pr__cap_mim_m3_1 w=30 l=29.2\nR2 mil VOUT 1k\n.ends farrail_core\n"
    set copy [model::port_subckt $netlist farrail_core MIL farrail_core_mil]
    check "core copy's header" [expr {[lindex [split $copy \n] 0] eq ".subckt farrail_core_mil VIN VSS VREF FB GATE VOUT IBIAS EN MIL"}] 1
    check "core copy's body and end" [llength [split $copy \n]] 4
    check "core copy keeps parameters last" [expr {[lindex [split [model::port_subckt ".subckt core A B params: w=1\nR1 A mil 1k\n.ends" core MIL copy] \n] 0] eq ".subckt copy A B MIL params: w=1"}] 1
    check_failure "no core in the netlist" {model::port_subckt ".subckt other A B\n.ends" farrail_core MIL copy} {no subcircuit}
    check_failure "no MIL inside the core" {model::port_subckt ".subckt farrail_core A B\nR1 A B 1k\n.ends" farrail_core MIL copy} {no net MIL}
    check_failure "MIL already a port" {model::port_subckt ".subckt farrail_core A MIL\nR1 A MIL 1k\n.ends" farrail_core MIL copy} {already a port}
    check_failure "core without .ends" {model::port_subckt ".subckt farrail_core A B\nR1 A mil 1k\n" farrail_core MIL copy} {no .ends}

    # Load records and their window
    set path [write_file record.pwl "# comment\n0 1e-4\n1e-6 1e-4\n1.1e-6 1e-3\n2e-6 1e-3\n2.1e-6 1e-4\n3e-6 1e-4\n3.1e-6 1e-3\n5e-6 1e-3\n"]
    set points [model::read_record $path]
    check "record points, comments skipped" [llength $points] 8
    lassign [model::record_window $points 3.2e-6 0.5e-6 0.4e-6] window start
    check "window starts a lead before the last rise" $start 2.5e-6 1e-9
    check "window's first current" [lindex $window 0 1] 1e-4 1e-9
    check "window ends a tail after the lowest output" [lindex $window end 0] 1.1e-6 1e-6
    check "window's last current, interpolated" [lindex $window end 1] 1e-3 1e-9
    lassign [model::record_window $points 2.05e-6 0.5e-6 0.4e-6] window start
    check "window around an earlier burst" $start 0.5e-6 1e-9
    check_failure "lowest output before any rise" {model::record_window $points 0.5e-6 0.5e-6 0.4e-6} {no rise}
    set path [write_file garbled.pwl "0 1e-4\n1e-6 1e-4 2\n"]
    check_failure "record with a garbled line" {model::read_record $path} {fields where}
    set path [write_file back.pwl "0 1e-4\n2e-6 1e-4\n1e-6 1e-3\n"]
    check_failure "record going back in time" {model::read_record $path} {goes back}
    set path [write_file empty.pwl "# nothing\n"]
    check_failure "empty record" {model::read_record $path} {at least 2}
    check_failure "missing record" {model::read_record [file join $scratch none.pwl]} {no such file}

    # One-row tables and print files
    puts "model_test: reading files"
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
    puts "model_test: gaps and steps"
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
    # The drop is taken from the level before the edge, 1.2 V, not from VOUT at a tenth of the rise
    check "step undershoot" [lindex [measure::undershoot $time $vout $load step.dat] 1] 0.15
    check_failure "step with no step" {measure::undershoot $time $vout {1e-4 1e-4 1e-4 1e-4 1e-4 1e-4 1e-4} step.dat} {never steps up}
} finally {
    file delete -force $scratch
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
