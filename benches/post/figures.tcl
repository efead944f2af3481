# Bench figures from ngspice data

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval bench {
    variable notes {}
    variable nominal 1.2
    variable regulation_band 0.03
}

proc bench::note {text} {
    variable notes
    lappend notes "note: $text"
}

proc bench::fail {message} {
    measure::fail $message
}

# Refuse a figure taken where VOUT is more than 3 % from nominal, since the loop is then not regulating
proc bench::require_regulation {vout label where} {
    variable nominal
    variable regulation_band
    set low [expr {$nominal * (1 - $regulation_band)}]
    set high [expr {$nominal * (1 + $regulation_band)}]
    if {$vout < $low - 1e-12 || $vout > $high + 1e-12} {
        fail [format "%s: VOUT is %.4f V %s, outside %.3f to %.3f V (%.2f V within %g %%), so the loop is not regulating" \
            $label $vout $where $low $high $nominal [expr {100 * $regulation_band}]]
    }
}

# Read a table whose scale must rise
proc bench::sweep {folder name columns} {
    set table [measure::read_table [file join $folder $name] $columns]
    measure::require_increasing $table
    return $table
}

# Read a frequency sweep, which must also start above 0 Hz
proc bench::frequency_sweep {folder name columns} {
    set table [sweep $folder $name $columns]
    if {[lindex [dict get $table scale] 0] <= 0} {
        fail "$name: frequency must be positive"
    }
    return $table
}

# Combine voltage and current injection into the loop gain
# With Tv = -v(return)/v(injected) and Ti = (1 - ix)/ix for 1 A injected, of which ix flows
# towards the pair, T = (Tv Ti - 1) / (Tv + Ti + 2) holds whatever loads the injection point.
proc bench::loop_gain {loop} {
    set gain {}
    set phase {}
    set previous {}
    foreach frequency [dict get $loop scale] tv_db [dict get $loop tv_db] tv_deg [dict get $loop tv_deg] \
            ix_db [dict get $loop ix_db] ix_deg [dict get $loop ix_deg] {
        set tv [measure::polar $tv_db $tv_deg]
        set ix [measure::polar $ix_db $ix_deg]
        set ti [measure::divide [measure::subtract {1.0 0.0} $ix] $ix]
        set loop_gain [measure::divide \
            [measure::subtract [measure::multiply $tv $ti] {1.0 0.0}] \
            [measure::add [measure::add $tv $ti] {2.0 0.0}]]
        lassign [measure::to_db_deg $loop_gain] db deg

        # Stop below -140 dB, where the data's ten digits no longer resolve T
        if {$db < -140} {
            note "[file tail [dict get $loop file]]: loop gain below -140 dB above [format %.4g $frequency] Hz is not used"
            break
        }

        # Unwrap the phase from point to point
        if {$previous ne ""} {
            set deg [expr {$deg + 360.0 * round(($previous - $deg) / 360.0)}]
            if {abs($deg - $previous) > 90} {
                fail "[dict get $loop file]: the loop phase moves [format %.0f [expr {$deg - $previous}]] deg between two points, too coarse a sweep"
            }
        }
        set previous $deg
        lappend gain $db
        lappend phase $deg
    }
    return [list $gain $phase]
}

# Measure margins of one loop-gain file, names ending in a suffix
proc bench::margins {path {suffix {}}} {
    set loop [frequency_sweep [file dirname $path] [file tail $path] {tv_db tv_deg ix_db ix_deg}]
    lassign [loop_gain $loop] gain phase
    set frequencies [lrange [dict get $loop scale] 0 [llength $gain]-1]
    set log_frequency [lmap f $frequencies {expr {log10($f)}}]
    set name [file tail $path]

    # Reject an inverted loop gain, which would shift every margin by 180 deg
    set start_phase [lindex $phase 0]
    if {abs($start_phase) >= 135} {
        fail "$name: the loop phase starts at [format %.1f $start_phase] deg instead of near 0 (check the sign of the loop gain)"
    }

    # Interpolate at the unity-gain crossing
    set unity [lindex [measure::crossings $gain 0.0 fall] 0]
    if {$unity eq ""} {
        fail "$name: the loop gain never falls through 0 dB"
    }
    set ugf [expr {10 ** [measure::at $log_frequency $unity]}]
    set pm [expr {180 + [measure::at $phase $unity]}]
    set figures [list pm${suffix}_deg $pm ugf${suffix}_hz $ugf]

    # Interpolate at the phase crossover when there is one
    set crossover [lindex [measure::crossings $phase -180.0 fall] 0]
    if {$crossover eq ""} {
        note "$name: the loop phase stays above -180 deg up to [format %.4g [lindex $frequencies end]] Hz, no gain margin"
    } else {
        lappend figures gm${suffix}_db [expr {-[measure::at $gain $crossover]}]
    }

    # Take -135 deg as the second pole, true while the first lies far below it
    set second [lindex [measure::crossings $phase -135.0 fall] 0]
    if {$second eq ""} {
        note "$name: the loop phase stays above -135 deg, no second-pole estimate"
    } else {
        lappend figures p2${suffix}_hz [expr {10 ** [measure::at $log_frequency $second]}]
    }

    # Read the phase at 10 MHz, where the nulling zero shows
    if {[lindex $log_frequency 0] <= 7.0 && [lindex $log_frequency end] >= 7.0} {
        lappend figures phase_10meg${suffix}_deg [measure::value_at $log_frequency $phase 7.0]
    }
    lappend figures dc_gain${suffix}_db [lindex $gain 0]
    return $figures
}

# Read supply rejection at one frequency, interpolated in log frequency
proc bench::rejection_at {psrr frequency label} {
    set log_frequency [lmap f [dict get $psrr scale] {expr {log10($f)}}]
    set target [expr {log10($frequency)}]
    if {[lindex $log_frequency 0] > $target || [lindex $log_frequency end] < $target} {
        fail "[dict get $psrr file]: $label is outside the sweep"
    }
    return [measure::value_at $log_frequency [dict get $psrr psrr_db] $target]
}

# Measure loop gain, margins and supply rejection, only with the output in regulation
proc bench::ac {folder} {
    set op [measure::read_table [file join $folder op.dat] {vout_op} 1]
    if {[llength [dict get $op vout_op]] != 1} {
        fail "op.dat: [llength [dict get $op vout_op]] rows where an operating point has one"
    }
    require_regulation [lindex [dict get $op vout_op] 0] op.dat "at the operating point of the ac analysis"
    set figures [margins [file join $folder loop.dat]]
    set psrr [frequency_sweep $folder psrr.dat {psrr_db}]
    lappend figures psrr_100k_db [rejection_at $psrr 1e5 "100 kHz"]
    return $figures
}

# Read supply rejection with the loop closed, up to 10 MHz
proc bench::psrr {folder} {
    set psrr [frequency_sweep $folder psrr.dat {psrr_db}]
    return [list psrr_100k_db [rejection_at $psrr 1e5 "100 kHz"] \
        psrr_1meg_db [rejection_at $psrr 1e6 "1 MHz"] \
        psrr_10meg_db [rejection_at $psrr 1e7 "10 MHz"]]
}

# Compare the loop with the nulling device in place and shorted
proc bench::zero {folder} {
    return [concat [margins [file join $folder loop.dat]] \
        [margins [file join $folder loop_shorted.dat] _shorted]]
}

# Measure output range and load regulation over the load sweep
proc bench::dc {folder} {
    set table [measure::read_table [file join $folder dc.dat] {vout}]
    set load [dict get $table scale]
    set vout [dict get $table vout]

    # Find the rows at the lightest and heaviest load
    set light 0
    set heavy 0
    set count [llength $load]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $load $i] < [lindex $load $light]} {
            set light $i
        }
        if {[lindex $load $i] > [lindex $load $heavy]} {
            set heavy $i
        }
    }
    set span_ma [expr {1000 * ([lindex $load $heavy] - [lindex $load $light])}]
    if {$span_ma <= 0} {
        fail "dc.dat: the load current is not swept"
    }
    set regulation [expr {1000 * ([lindex $vout $light] - [lindex $vout $heavy]) / $span_ma}]
    return [list vout_min [tcl::mathfunc::min {*}$vout] vout_max [tcl::mathfunc::max {*}$vout] \
        load_reg_mv_ma $regulation]
}

# Measure the output's move and settling after a load change, rise for a step and fall for a release
proc bench::load_change {folder name direction figure} {
    variable nominal
    set table [sweep $folder $name {vout iload}]
    set time [dict get $table scale]
    set vout [dict get $table vout]
    lassign [measure::excursion $time $vout [dict get $table iload] $name $direction] start move

    # Settle into a band of 1 % of nominal around the final value
    set settle [measure::settling $time $vout [expr {0.01 * $nominal}] $start "$name: VOUT in a 12 mV band"]
    return [list $figure [expr {1000 * $move}] settle_us [expr {1e6 * $settle}]]
}

proc bench::step {folder} {
    return [load_change $folder step.dat rise undershoot_mv]
}

# Measure wake-up time and peak after the last enable edge
proc bench::wake {folder} {
    set table [sweep $folder wake.dat {vout en}]
    measure::require_floor $table
    set time [dict get $table scale]
    set vout [dict get $table vout]
    set edge [measure::last_rising_edge $table en]

    # Settle into a band of 2 % of the final value, which must be in regulation
    set final [lindex $vout end]
    set wake_us [expr {1e6 * [measure::settling $time $vout [expr {0.02 * abs($final)}] $edge "wake.dat: VOUT in a 2 % band"]}]
    require_regulation $final wake.dat "where it settles after the last enable edge"

    # Take the peak from the edge onwards
    set peak [measure::value_at $time $vout $edge]
    foreach t $time v $vout {
        if {$t >= $edge && $v > $peak} {
            set peak $v
        }
    }
    set stop [lindex $time end]

    # Take the steepest rise over 50 ns as the output slew rate
    set window 50e-9
    set slew 0.0
    set count [llength $time]
    set ahead 0
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $time $i]
        set target [expr {$t + $window}]
        if {$t < $edge || $target > $stop} {
            continue
        }
        while {[lindex $time $ahead] < $target} {
            incr ahead
        }
        set t1 [lindex $time $ahead]
        set t0 [lindex $time $ahead-1]
        set v1 [lindex $vout $ahead]
        set v0 [lindex $vout $ahead-1]
        set later [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($target - $t0) / ($t1 - $t0)}]
        set slew [expr {max($slew, ($later - [lindex $vout $i]) / $window)}]
    }
    return [list t_wake_us $wake_us vout_peak_v $peak slew_v_us [expr {1e-6 * $slew}]]
}

proc bench::rewake {folder} {
    return [wake $folder]
}

proc bench::release {folder} {
    return [load_change $folder release.dat fall overshoot_mv]
}

# Measure the output's move on a supply step up and back down
# Each move is the largest deviation from the level just before the edge, with its sign.
proc bench::line {folder} {
    variable nominal
    set table [sweep $folder line.dat {vout vin}]
    set time [dict get $table scale]
    set vout [dict get $table vout]
    set supply [dict get $table vin]

    # Find both edges through the middle of the supply's swing
    set low [tcl::mathfunc::min {*}$supply]
    set high [tcl::mathfunc::max {*}$supply]
    if {$high - $low < 0.05} {
        fail "line.dat: the supply never steps"
    }
    set middle [expr {0.5 * ($low + $high)}]
    set up [lindex [measure::crossings $supply $middle rise] 0]
    set down [lindex [measure::crossings $supply $middle fall] end]
    if {$up eq "" || $down eq "" || [lindex $down 0] < [lindex $up 0]} {
        fail "line.dat: the supply does not step up and then back down"
    }

    # Start each edge where the supply leaves its level by 1 % of the swing
    set margin [expr {0.01 * ($high - $low)}]
    set rise_start [edge_start $time $supply [lindex $up 0] [expr {$low + $margin}] below]
    set fall_start [edge_start $time $supply [lindex $down 0] [expr {$high - $margin}] above]
    set stop [lindex $time end]

    # Require a settled output before each edge and at the end
    foreach {from to} [list [expr {$rise_start - 0.1 * ($fall_start - $rise_start)}] $rise_start \
            [expr {$fall_start - 0.1 * ($fall_start - $rise_start)}] $fall_start \
            [expr {$stop - 0.1 * ($stop - $fall_start)}] $stop] {
        if {$from < [lindex $time 0] || [measure::spread $time $vout $from $to] > 0.001 * $nominal} {
            fail "line.dat: VOUT has not settled before [format %.4g [expr {$to * 1e6}]] us"
        }
    }

    set before_rise [measure::value_at $time $vout $rise_start]
    set before_fall [measure::value_at $time $vout $fall_start]
    set regulation [expr {1000 * ($before_fall - $before_rise) / ($high - $low)}]
    return [list rise_move_mv [largest_move $time $vout $before_rise $rise_start $fall_start] \
        fall_move_mv [largest_move $time $vout $before_fall $fall_start $stop] line_reg_mv_v $regulation]
}

# Walk back from a sample to the last time the supply was still at its level
proc bench::edge_start {time supply index level side} {
    while {$index > 0} {
        set value [lindex $supply $index]
        if {($side eq "below" && $value <= $level) || ($side eq "above" && $value >= $level)} {
            return [lindex $time $index]
        }
        incr index -1
    }
    fail "line.dat: the supply has no level before its edge"
}

# Give the deviation of largest size from a level over a window, in mV with its sign
proc bench::largest_move {time vout level start stop} {
    set move 0.0
    foreach t $time v $vout {
        if {$t >= $start && $t <= $stop && abs($v - $level) > abs($move)} {
            set move [expr {$v - $level}]
        }
    }
    return [expr {1000 * $move}]
}

# Average the current into VIN and the bias input over the last quarter of the record, as {start stop total}
proc bench::input_current {table} {
    set time [dict get $table scale]
    set total [lmap supply [dict get $table ivin] bias [dict get $table ibias] {
        expr {$supply + $bias}
    }]
    set stop [lindex $time end]
    set start [expr {$stop - 0.25 * ($stop - [lindex $time 0])}]
    return [list $start $stop [measure::mean_over $time $total $start $stop]]
}

# Average the current drawn while powered down
proc bench::pd {folder} {
    set table [sweep $folder pd.dat {ivin ibias vout}]
    measure::require_floor $table
    lassign [input_current $table] start stop total
    set time [dict get $table scale]
    note [format "of the power-down current, VIN carries %.4g uA and IBIAS %.4g uA" \
        [expr {1e6 * [measure::mean_over $time [dict get $table ivin] $start $stop]}] \
        [expr {1e6 * [measure::mean_over $time [dict get $table ibias] $start $stop]}]]
    return [list ipd_ua [expr {1e6 * $total}]]
}

# Average the quiescent current while VOUT stays in regulation
proc bench::iq {folder} {
    variable nominal
    set table [sweep $folder iq.dat {ivin ibias vout}]
    lassign [input_current $table] start stop total

    # Find the VOUT furthest from nominal over the averaging window
    set time [dict get $table scale]
    set vout [dict get $table vout]
    set worst [measure::value_at $time $vout $start]
    foreach t $time v $vout {
        if {$t >= $start && abs($v - $nominal) > abs($worst - $nominal)} {
            set worst $v
        }
    }
    require_regulation $worst iq.dat "in the window where the current is averaged"
    return [list iq_ua [expr {1e6 * $total}]]
}

# Find the output error on each load plateau after the last enable edge
proc bench::tran {folder} {
    variable nominal
    set table [sweep $folder tran.dat {vout iload en}]
    measure::require_floor $table
    set time [dict get $table scale]
    set vout [dict get $table vout]
    set load [dict get $table iload]
    set edge [measure::last_rising_edge $table en]
    set first 0
    while {[lindex $time $first] < $edge} {
        incr first
    }

    # Cut plateaus backwards from the end, each matched to its last sample
    set tolerance [expr {0.01 * max(abs([tcl::mathfunc::min {*}$load]), abs([tcl::mathfunc::max {*}$load]))}]
    set plateaus {}
    set end [expr {[llength $time] - 1}]
    while {$end >= $first} {
        set begin $end
        set level [lindex $load $end]
        while {$begin > $first && abs([lindex $load $begin-1] - $level) <= $tolerance} {
            incr begin -1
        }
        if {[lindex $time $end] - [lindex $time $begin] >= 2e-6} {
            set plateaus [linsert $plateaus 0 [list $begin $end]]
        }
        set end [expr {$begin - 1}]
    }
    if {[llength $plateaus] < 2} {
        fail "tran.dat: [llength $plateaus] load plateaus of at least 2 us after the enable edge, 2 are needed"
    }

    # Check each plateau has settled and take its worst error
    set worst 0.0
    set listing {}
    foreach plateau $plateaus {
        lassign $plateau begin end
        set t_begin [lindex $time $begin]
        set t_end [lindex $time $end]
        set window [expr {$t_end - 0.1 * ($t_end - $t_begin)}]
        if {[measure::spread $time $vout $window $t_end] > 0.001 * $nominal} {
            fail "tran.dat: VOUT has not settled on the plateau ending at [format %.4g [expr {$t_end * 1e6}]] us"
        }
        set level [lindex $vout $end]
        set error_pct [expr {abs($level - $nominal) / $nominal * 100}]
        set worst [expr {max($worst, $error_pct)}]
        lappend listing [format "%.4g uA %.5f V" [expr {[lindex $load $end] * 1e6}] $level]
    }
    note "plateau loads and VOUT: [join $listing {, }]"
    return [list vout_err_pct $worst]
}

# Measure the swing windows, the pass gate ends and the first stage's gain there
# The pass device is simulated at W = 300 um only, and the other widths take 300/W of its current.
proc bench::windows {folder} {
    set supplies {1v62 1v98}
    set candidates {lvt_l0p5 lvt_l1 lvt_l2 lvt_l4 lvt_l4_w40 svt_l0p15 svt_l0p25 svt_l0p5}
    set widths {200 300 400 600}
    set simulated_width 300
    set loads {0m1 1e-4 2m 2e-3}
    set swing_margin 0.05
    set figures {}

    # Read the device sweep
    set devices [sweep $folder devices.dat {i_tail i_load i_sink_0m1 i_sink_2m i_pass_1v62 i_pass_1v98
        gate_1v62 gate_1v98 vin_1v62 vin_1v98 idiv vout zg_0m1 zg_2m}]
    set vds [dict get $devices scale]
    foreach name {vin_1v62 vin_1v98 idiv vout zg_0m1 zg_2m} {
        set bias($name) [lindex [dict get $devices $name] 0]
    }

    # Find each Vdsat
    foreach device {tail load sink_0m1 sink_2m} {
        set vdsat($device) [measure::vdsat $vds [dict get $devices i_$device] "devices.dat i_$device"]
        lappend figures vdsat_$device $vdsat($device)
    }
    foreach supply $supplies {
        set columns [concat [lmap name $candidates {string cat i_ $name}] [lmap name $candidates {string cat cs_ $name}] ref]
        set pairs($supply) [sweep $folder pairs_$supply.dat $columns]
        foreach name $candidates {
            set vdsat2($name,$supply) [measure::vdsat [dict get $pairs($supply) scale] \
                [dict get $pairs($supply) i_$name] "pairs_$supply.dat i_$name"]
            lappend figures vdsat2_${name}_$supply $vdsat2($name,$supply)
        }
    }

    # Report the divider current and I_min, the pass current at 0.1 mA with I_p/N = I_min / 100
    foreach {load current} $loads {
        set pass_current($load) [expr {($current + $bias(idiv)) / 0.99}]
    }
    lappend figures i_div_ua [expr {1e6 * $bias(idiv)}] i_min_ua [expr {1e6 * $pass_current(0m1)}]

    # Find Vsg_p and window 3 for each width
    foreach supply $supplies {
        set vin $bias(vin_$supply)
        set vsg [lmap gate [dict get $devices gate_$supply] {expr {$vin - $gate}}]
        set current [dict get $devices i_pass_$supply]
        foreach width $widths {
            set share [expr {double($simulated_width) / $width}]
            set heavy [measure::x_at_level $vsg $current [expr {$pass_current(2m) * $share}] \
                "devices.dat i_pass_$supply at 2 mA for W = $width um"]
            set light [measure::x_at_level $vsg $current [expr {$pass_current(0m1) * $share}] \
                "devices.dat i_pass_$supply at I_min for W = $width um"]
            lappend figures vsg_pass_w${width}_2m_$supply $heavy vsg_pass_w${width}_min_$supply $light \
                window3_w${width}_$supply [expr {$vin - $heavy - $vdsat(load) - $swing_margin}]
            if {$width == $simulated_width} {
                set gate_end(low,$supply) [expr {$vin - $heavy}]
                set gate_end(high,$supply) [expr {$vin - $light}]
            }
        }
    }

    # Find Vsg_in and windows 1 and 2 for each pair candidate
    foreach supply $supplies {
        set vin $bias(vin_$supply)
        set reference [lindex [dict get $pairs($supply) ref] 0]
        foreach name $candidates {
            set common [lindex [dict get $pairs($supply) cs_$name] 0]
            lappend figures vsg_in_${name}_$supply [expr {$common - $reference}] \
                window1_${name}_$supply [expr {$vin - $common - $vdsat(tail)}] \
                window2_${name}_$supply [expr {$common - $vdsat2($name,$supply) - $gate_end(high,$supply)}]
        }
    }

    # Find window 4 and the VOUT above which it holds
    foreach load [dict keys $loads] {
        set vsg10 [expr {$bias(vout) - $bias(zg_$load)}]
        lappend figures vsg10_$load $vsg10 window4_$load [expr {$bias(vout) - $vsg10 - $vdsat(sink_$load)}] \
            vout_hold_$load [expr {$vsg10 + $vdsat(sink_$load)}]
    }

    # Read A1 at each gate end that OUT reaches with 10 mV to spare
    set stage [sweep $folder first_stage.dat {out_1v62 out_1v98}]
    foreach supply $supplies {
        set out [dict get $stage out_$supply]
        set top [tcl::mathfunc::max {*}$out]
        set bottom [tcl::mathfunc::min {*}$out]
        lappend figures out_top_$supply $top out_bottom_$supply $bottom
        foreach end {low high} {
            set target $gate_end($end,$supply)
            lappend figures gate_${end}_$supply $target
            if {$target >= $top - 0.01 || $target <= $bottom + 0.01} {
                note "gate_${end}_$supply at [format %.4f $target] V is outside the reach of OUT\
                    ([format %.4f $bottom] to [format %.4f $top] V), so a1_gate_${end}_$supply is given as 0"
                lappend figures a1_gate_${end}_$supply 0.0
                continue
            }
            set fine [sweep $folder fine_${end}_$supply.dat {out}]
            set gain [measure::slopes [dict get $fine scale] [dict get $fine out]]
            set crossing [measure::reach [dict get $fine out] $target "fine_${end}_$supply.dat out"]
            lappend figures a1_gate_${end}_$supply [measure::at $gain $crossing]
        }
    }
    return $figures
}

# Run one bench and print its figures only when all were found
proc bench::main {arguments} {
    variable notes
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: tclsh benches/post/figures.tcl BENCH \[FOLDER\]"
        exit 2
    }
    set name [lindex $arguments 0]
    try {
        if {[llength $arguments] == 2} {
            set folder [lindex $arguments 1]
        } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
            set folder $::env(SIGNOFF_DIR)
        } else {
            fail "SIGNOFF_DIR is not set and no folder was given"
        }
        if {$name ni {ac zero dc step wake rewake pd iq tran windows release psrr line}} {
            fail "unknown bench"
        }
        set figures [$name $folder]
    } trap MEASURE {message} {
        puts stderr "figures.tcl $name: $message"
        exit 1
    } on error {message} {
        puts stderr "figures.tcl $name: [lindex [split $message \n] 0]"
        exit 1
    }
    foreach line $notes {
        puts $line
    }
    foreach {figure value} $figures {
        puts "$figure = [format %.8g $value]"
    }
}

# Run only as a script, so that the datasheet can source the loop-gain procs
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    bench::main $argv
}
