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
    rz1 600.0 rz3 100.0 gkeep 50e-6 lambda 0.1 divider 45e-6 iq 25e-6 kin 0.01 iout0 1e-6 kout 0.01 cload 224e-12 \
    steering {0.0 8.3 0.5 6.0} source 11.8e-6 sink 12.2e-6 kp0 0.05 kp1 4000.0 kn0 0.045 kn1 4500.0 lamp 0.02 lamn 0.035 \
    onset 0.037 gain 4.9e-3 isat 6.1e-4 ck 1e-11 gk 1.2e-3 ws 0.35]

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

# The stage's current at GATE for known mirrors, at an overdrive
proc known_mirrors {known overdrive vg} {
    set u [model::steering [dict get $known steering] $overdrive]
    set iup [expr {[dict get $known source] * $u}]
    set idn [expr {[dict get $known sink] * (1 - $u)}]
    return [model::mirror_current $iup $idn 1.8 $vg [expr {[dict get $known kp0] + [dict get $known kp1] * $iup}] \
        [expr {[dict get $known kn0] + [dict get $known kn1] * $idn}] [dict get $known lamp] [dict get $known lamn]]
}

# GATE swept from rail to rail at five overdrives
proc known_stage {known {overdrives {-0.1 -0.04 0 0.04 0.1}}} {
    set table [dict create file stage.dat scale {}]
    for {set k 0} {$k <= 90} {incr k} {
        set vg [expr {0.02 * $k}]
        dict lappend table scale $vg
        foreach overdrive $overdrives index {1 2 3 4 5} {
            dict lappend table d$index $overdrive
            dict lappend table i$index [known_mirrors $known $overdrive $vg]
        }
    }
    return $table
}

# FB swept 0.5 V either side of VREF: the stage's current at half the supply, and the VOUT pin's
proc known_fb {known} {
    set table [dict create file fb.dat scale {} istage {} ipin {}]
    set clamp [dict create onset [dict get $known onset] gain [dict get $known gain] isat [dict get $known isat]]
    for {set k -200} {$k <= 200} {incr k} {
        set overdrive [expr {0.0025 * $k}]
        dict lappend table scale $overdrive
        dict lappend table istage [known_mirrors $known $overdrive 0.9]
        dict lappend table ipin [expr {1.7e-6 + [model::clamp_current $clamp $overdrive]}]
    }
    return $table
}

# The clamp's responses to steps 8 and 25 mV past its onset and back, from the model's own sense node
proc known_step {known} {
    set clamp [dict create onset [dict get $known onset] gain [dict get $known gain] isat [dict get $known isat]]
    set sense [dict create ck [dict get $known ck] gk [dict get $known gk] ws [dict get $known ws]]
    set times {}
    for {set k 0} {$k <= 500} {incr k} {
        lappend times [expr {1e-9 * $k}]
    }
    set table [dict create file clamp.dat scale $times]
    foreach index {1 2} past {0.008 0.025} {
        set high [expr {[dict get $known onset] + $past}]
        set overdrives [lmap time $times {expr {$time > 50.5e-9 && $time < 350.5e-9 ? $high : 0.0}}]
        set currents [model::clamp_response $overdrives 1e-9 $clamp [dict get $known tstage] $sense]
        dict set table overdrive$index $overdrives
        dict set table ipin$index [lmap i $currents {expr {1.7e-6 + $i}}]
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

set dc [dict create ceiling 1.7 floor 0.01 gkeep 50e-6]

try {
    # Parameters from a regulator with known parts
    puts "model_test: parameters from a regulator with known parts"
    set op [known_op $known]
    set ac [known_ac $known $op]
    set stage [known_stage $known]
    set pass [known_pass $known]
    set fb [known_fb $known]
    set pin [model::fit_clamp $fb]
    set step [known_step $known]
    lassign [model::parameters $op $ac $dc $fb $stage $pass 224e-12 $pin $step 25] parameters figures design
    check "first-stage transconductance from the ac run" [dict get $figures gm1_us] 100.0
    check "first-stage lag" [dict get $parameters tstage] 10e-9
    check "FB input capacitance" [dict get $parameters cfb] 0.5e-12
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
    check "load capacitance" [dict get $parameters cload] 224e-12
    check "slew current into GATE, fully steered" [dict get $parameters isrc] 11.8e-6 0.005
    check "slew current out of GATE kept apart" [dict get $parameters isnk] 12.2e-6 0.005
    check_near "steering, constant term" [dict get $parameters s0] 0.0 0.01
    check "steering, linear term" [dict get $parameters s1] 8.3 0.01
    check "steering, cubic term" [dict get $parameters s3] 6.0 0.03
    check "pull-up knee at no current" [dict get $parameters kp0] 0.05 0.02
    check "pull-up knee's widening" [dict get $parameters kp1] 4000.0 0.05
    check "pull-down knee at no current" [dict get $parameters kn0] 0.045 0.02
    check "pull-down knee's widening" [dict get $parameters kn1] 4500.0 0.05
    check "pull-up slope" [dict get $parameters lamp] 0.02 0.05
    check "pull-down slope" [dict get $parameters lamn] 0.035 0.05
    check_near "stage balances at the 1 mA point" \
        [model::stage_current $parameters [expr {0.6005 - 0.6}] [dict get $op gate2] 1.8] 0.0 1e-12
    check "model's transconductance at the 1 mA point" [dict get $figures model_gm1_us] \
        [expr {1e6 * 24e-6 * 0.5 * 8.3}] 0.03
    check "clamp onset" [dict get $parameters clamp_von] 0.037 0.002
    check "clamp gain" [dict get $parameters clamp_g] 4.9e-3 0.005
    check "clamp saturation" [dict get $parameters clamp_isat] 6.1e-4 0.005
    check "clamp's sense node" [dict get $parameters clamp_ck] 1e-11 0.02
    check "clamp's current past its swing" [dict get $parameters clamp_gk] 1.2e-3 0.03
    check "clamp's sense node swing" [dict get $parameters clamp_ws] 0.35 0.03
    report "model's clamp at rest against the FB sweep" \
        [expr {[dict get $figures model_vout_pin_err_ua] < 12.0 ? {} : [list "[dict get $figures model_vout_pin_err_ua] uA"]}]
    check "VOUT pin's rise at 0.1 V" [dict get $figures vout_pin_rise_ua] \
        [expr {1e6 * 6.1e-4 * tanh(4.9e-3 * 0.063 / 6.1e-4)}] 0.01
    check "design: C1 at 2 mA" [dict get $design c13] \
        [expr {0.6e-12 + 0.4e-12 * [known_share $known $op 3]}]
    check "design: R_z at 0.1 mA with the keeper" [dict get $design rz1] 600.0
    check "design: slew current" [dict get $design isink] 12.2e-6 0.005

    # Refuse a swapped sign, a missing point or a stage that is not fully steered
    puts "model_test: refusing bad characterisation data"
    set bad $ac
    dict set bad gm_re [lmap value [dict get $ac gm_re] {expr {-$value}}]
    check_failure "first stage with a swapped sign" {model::parameters $op $bad $dc $fb $stage $pass 224e-12 $pin $step 25} {transconductance.*not positive}
    set bad $ac
    dict set bad gm_re [lmap value [dict get $ac gm_re] {expr {2 * $value}}]
    check_failure "ac transconductance twice the steering's" {model::parameters $op $bad $dc $fb $stage $pass 224e-12 $pin $step 25} {steering gives}
    set bad $ac
    dict set bad gm_im [lmap value [dict get $ac gm_im] {expr {-$value}}]
    check_failure "first stage leading FB" {model::parameters $op $bad $dc $fb $stage $pass 224e-12 $pin $step 25} {lag of the first stage.*not positive}
    set bad $ac
    dict set bad id2_im [lmap value [dict get $ac id2_im] {expr {-$value}}]
    check_failure "gate-drain capacitance with a swapped sign" {model::parameters $op $bad $dc $fb $stage $pass 224e-12 $pin $step 25} {gate-drain.*not positive}
    set bad $ac
    dict set bad scale {10 2e4 1e5 1e6}
    check_failure "ac table without its 10 kHz point" {model::parameters $op $bad $dc $fb $stage $pass 224e-12 $pin $step 25} {no point at 10000 Hz}
    set bad $ac
    dict set bad scale {10 1e4 1e5 2e6}
    check_failure "ac table without its 1 MHz point" {model::parameters $op $bad $dc $fb $stage $pass 224e-12 $pin $step 25} {no point at 1e\+06 Hz}
    set bad $dc
    dict set bad gkeep 2e-3
    check_failure "keeper above the nulling device's total" {model::parameters $op $ac $bad $fb $stage $pass 224e-12 $pin $step 25} {nulling device's conductance.*not positive}
    set bad $stage
    foreach k {1 2 3 4 5} {
        dict set bad i$k [lmap value [dict get $stage i$k] {expr {-$value}}]
    }
    check_failure "GATE sweeps with a swapped sign" {model::parameters $op $ac $dc $fb $bad $pass 224e-12 $pin $step 25} {miss the fitted mirrors|knee .*not positive}
    set bad $stage
    foreach k {1 2 3 4 5} {
        dict set bad i$k [lmap value [dict get $stage i$k] {expr {2 * $value}}]
    }
    check_failure "GATE sweeps twice the FB sweep's current" {model::parameters $op $ac $dc $fb $bad $pass 224e-12 $pin $step 25} {miss the fitted mirrors|knee .*not positive}
    set bad $pass
    dict set bad ip [lmap value [dict get $pass ip] {expr {min($value, 1e-3)}}]
    check_failure "pass sweep short of 2.2 mA" {model::parameters $op $ac $dc $fb $stage $bad 224e-12 $pin $step 25} {does not span}
    check_failure "load capacitance of zero" {model::parameters $op $ac $dc $fb $stage $pass 0 $pin $step 25} {load capacitance.*not positive}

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

    # Gauss-Newton on a known exponential, from a start well off
    puts "model_test: Gauss-Newton"
    proc exponential_misses {trial} {
        lassign $trial a b
        return [lmap x {0.0 0.5 1.0 1.5 2.0} {expr {$a * exp($b * $x) - 2.0 * exp(-0.7 * $x)}}]
    }
    lassign [model::gauss_newton exponential_misses {1.0 -0.2} {1e-6 1e-6} 20] trial misses sum
    check "Gauss-Newton amplitude" [lindex $trial 0] 2.0 1e-6
    check "Gauss-Newton rate" [lindex $trial 1] -0.7 1e-6
    lassign [model::gauss_newton exponential_misses {1.0 -0.2} {1e-6 1e-6} 1] trial
    report "Gauss-Newton stops at its count" [expr {abs([lindex $trial 0] - 2.0) > 1e-3 ? {} : [list "converged in one step"]}]

    # The pair's steering from the FB sweep
    puts "model_test: first-stage steering"
    set steering [model::fit_steering $fb]
    check "steering, source current" [dict get $steering source] 11.8e-6 0.005
    check "steering, linear term" [lindex [dict get $steering coefficients] 1] 8.3 0.01
    check "steering, quadratic term" [lindex [dict get $steering coefficients] 2] 0.5 0.1
    report "steering fits its sweep" [expr {[dict get $steering worst] < 0.05e-6 ? {} : [list "miss [dict get $steering worst] A"]}]
    set bad $fb
    dict set bad istage [lmap value [dict get $fb istage] {expr {-$value}}]
    check_failure "steering with a swapped sign" {model::fit_steering $bad} {source current.*not positive}
    set wide [dict merge $known [dict create steering {0.0 3.0 0.0 0.0}]]
    check_failure "pair not fully steered at 0.4 V" {model::fit_steering [known_fb $wide]} {not fully steered}
    set turning [dict merge $known [dict create steering {0.0 8.0 0.0 -6.0}]]
    check_failure "steering that turns back inside 1 V" {model::fit_steering [known_fb $turning]} {does not rise}
    set bad $fb
    dict set bad istage [lmap x [dict get $fb scale] {expr {$x < 0 ? -12.2e-6 : 11.8e-6}}]
    check_failure "steering with no points between its ends" {model::fit_steering $bad} {at least 8}
    set short [dict create file fb.dat scale [lrange [dict get $fb scale] 80 320] istage [lrange [dict get $fb istage] 80 320]]
    check_failure "FB sweep short of 0.5 V" {model::fit_steering $short} {does not run}

    # The output mirrors from the GATE sweeps, in either order of the curves
    puts "model_test: output mirrors"
    set curves [model::stage_curves $stage 5]
    set output [model::fit_output $curves $steering 1.8]
    check "pull-up knee at no current" [dict get $output kp0] 0.05 0.02
    check "pull-down knee's widening" [dict get $output kn1] 4500.0 0.05
    check "pull-up slope" [dict get $output lamp] 0.02 0.05
    report "mirrors fit the sweeps" [expr {[dict get $output worst] < 0.1e-6 ? {} : [list "miss [dict get $output worst] A"]}]
    set reversed [model::fit_output [lreverse $curves] $steering 1.8]
    check "mirrors from the curves in reverse order" [dict get $reversed kp1] [dict get $output kp1] 1e-6
    check_failure "three GATE sweeps" {model::fit_output [lrange $curves 0 2] $steering 1.8} {at least 4}
    set cut [lreplace $curves 2 2 [list 0.0 [lrange [lindex $curves 2 1] 0 10]]]
    check_failure "a GATE sweep cut short" {model::fit_output $cut $steering 1.8} {at least 20}
    set high [model::stage_curves [known_stage $known {0.2 0.25 0.3 0.35 0.4}] 5]
    check_failure "GATE sweeps with the pull-down always starved" {model::fit_output $high $steering 1.8} {pull-down mirror carries}
    check_failure "missing column of the GATE sweeps" {model::stage_curves [dict remove $stage i5] 5} {no column i5}

    # The model's stage: balance against a known knee, and the overdrive that balances it
    set card [dict create s0 0.0 s1 10.0 s2 0.0 s3 0.0 vos 0.0 isrc 1e-5 isnk 1e-5 kp0 0.1 kp1 0.0 kn0 0.1 kn1 0.0 lamp 0.0 lamn 0.0]
    set overdrive [expr {0.5 * log(1.6 / 0.4) / 10.0}]
    check "stage balance near the top" [model::stage_balance $card $overdrive 1.8 0.0 1.8] [expr {1.8 - 0.05 * log(1.25 / 0.75)}] 1e-6
    check "stage balance near the bottom" [model::stage_balance $card [expr {-$overdrive}] 1.8 0.0 1.8] [expr {0.05 * log(1.25 / 0.75)}] 1e-5
    check_near "overdrive that balances at mid-supply" [model::stage_offset $card 0.9 1.8 -0.1 0.1] 0.0 1e-9
    check "overdrive that balances, shifted" [model::stage_offset [dict set card vos 0.01] 0.9 1.8 -0.1 0.1] 0.01 1e-6
    check_failure "stage sourcing over the whole range" {model::stage_balance $card 0.5 1.8 0.0 1.0} {no balance}
    check_failure "stage that cannot balance in range" {model::stage_offset $card 0.9 1.8 0.05 0.1} {does not balance}

    # The clamp's onset, gain and saturation, and its sense node
    puts "model_test: release clamp"
    check "clamp onset" [dict get $pin onset] 0.037 0.002
    check "clamp saturation" [dict get $pin isat] 6.1e-4 0.005
    report "clamp fits its sweep" [expr {[dict get $pin worst] < 0.5e-6 ? {} : [list "miss [dict get $pin worst] A"]}]
    set flat [dict create file fb.dat scale [dict get $fb scale] ipin [lrepeat 401 1.7e-6]]
    check_near "flat VOUT pin, no clamp" [dict get [model::fit_clamp $flat] gain] 0.0 1e-12
    set bad $fb
    dict set bad ipin [lmap value [dict get $fb ipin] {expr {3.4e-6 - $value}}]
    check_failure "VOUT pin falling with FB" {model::fit_clamp $bad} {falls}
    set short [dict create file fb.dat scale [lrange [dict get $fb scale] 0 300] ipin [lrange [dict get $fb ipin] 0 300]]
    check_failure "FB sweep short of 0.5 V above VREF" {model::fit_clamp $short} {does not run}
    set step [known_step $known]
    set sense [model::fit_clamp_step $step $pin 10e-9]
    check "clamp's sense node from its steps" [dict get $sense ck] 1e-11 0.02
    check "clamp's swing from its steps" [dict get $sense ws] 0.35 0.03
    check "clamp's dead time just past the onset, model against record" [dict get $sense model_near_on] [dict get $sense near_on] 0.02
    check "clamp's dead time well past the onset, model against record" [dict get $sense model_far_on] [dict get $sense far_on] 0.02
    report "dead time shorter for the larger step" [expr {[dict get $sense far_on] < [dict get $sense near_on] ? {} : [list "not shorter"]}]
    set bad $step
    dict set bad ipin2 [lmap value [dict get $step ipin2] {expr {2 * $value}}]
    check_failure "clamp step twice the FB sweep's current" {model::fit_clamp_step $bad $pin 10e-9} {holds .* after step 2}
    set bad $step
    dict set bad ipin1 [lmap value [dict get $step ipin1] {expr {3.4e-6 - $value}}]
    check_failure "clamp step with a swapped sign" {model::fit_clamp_step $bad $pin 10e-9} {held current in ipin1.*not positive}
    set bad $step
    dict set bad overdrive2 [lrepeat 501 0.0]
    check_failure "clamp record with no step" {model::fit_clamp_step $bad $pin 10e-9} {overdrive2 does not step}
    check_failure "clamp record without its second step" {model::fit_clamp_step [dict remove $step ipin2] $pin 10e-9} {no column ipin2}
    set rest [model::clamp_rest_miss $fb $pin [dict create ck 1e-11 gk 1.2e-3 ws 0.35]]
    report "clamp at rest close to its sweep" [expr {$rest < 0.02 * 6.1e-4 ? {} : [list "miss $rest A"]}]
    set rest [model::clamp_rest_miss $fb $pin [dict create ck 1e-11 gk 1.2e-3 ws 3.0]]
    report "clamp at rest far from its sweep with a wide swing" [expr {$rest > 0.05 * 6.1e-4 ? {} : [list "miss only $rest A"]}]

    # Overshoot peak between two times
    check "highest output inside a window" [model::highest {0 1 2 3 4} {1.0 1.3 1.1 1.2 1.4} 0.5 3.5 release] 1.3
    check "highest output, the other way round" [model::highest {0 1 2 3 4} {1.0 1.1 1.3 1.2 1.4} 0.5 3.5 release] 1.3
    check_failure "no sample inside the window" {model::highest {0 1 2 3 4} {1.0 1.1 1.3 1.2 1.4} 1.2 1.8 release} {no sample}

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
