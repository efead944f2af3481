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

# Read VOUT at the operating point that op.dat holds, a single row
proc bench::operating_vout {folder} {
    set op [measure::read_table [file join $folder op.dat] {vout_op} 1]
    if {[llength [dict get $op vout_op]] != 1} {
        fail "op.dat: [llength [dict get $op vout_op]] rows where an operating point has one"
    }
    return [lindex [dict get $op vout_op] 0]
}

# Measure loop gain, margins and supply rejection, only with the output in regulation
proc bench::ac {folder} {
    require_regulation [operating_vout $folder] op.dat "at the operating point of the ac analysis"
    set figures [margins [file join $folder loop.dat]]
    set psrr [frequency_sweep $folder psrr.dat {psrr_db}]
    lappend figures psrr_100k_db [rejection_at $psrr 1e5 "100 kHz"]
    return $figures
}

# Measure the release clamp's loop, only while the clamp holds VOUT above the regulation band
proc bench::clamp {folder} {
    variable nominal
    variable regulation_band
    set vout [operating_vout $folder]
    set top [expr {$nominal * (1 + $regulation_band)}]
    if {$vout <= $top} {
        fail [format "op.dat: VOUT is %.4f V, not above %.3f V, so the clamp is not what holds it" $vout $top]
    }
    return [concat [margins [file join $folder loop.dat]] [list vout_op_v $vout]]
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
    set table [sweep $folder wake.dat {vout en mil isink}]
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

    # Take MIL's lowest and the core's peak sink current in the first 0.5 us after the edge
    set close [expr {$edge + 0.5e-6}]
    set mil_min [measure::furthest $time [dict get $table mil] $edge low $close]
    set sink_peak [measure::furthest $time [dict get $table isink] $edge high $close]
    if {$mil_min eq {}} {
        fail "wake.dat: no sample in the 0.5 us after the enable edge"
    }
    return [list t_wake_us $wake_us vout_peak_v $peak slew_v_us [expr {1e-6 * $slew}] \
        mil_min_v $mil_min core_sink_peak_ua [expr {1e6 * $sink_peak}]]
}

proc bench::rewake {folder} {
    return [wake $folder]
}

proc bench::release {folder} {
    return [load_change $folder release.dat fall overshoot_mv]
}

# Measure the output's move on a supply step up and back down
# The level before each edge is VOUT's mean over the window in which it must have settled, ended
# half an edge before the supply leaves its level, so that no sample taken inside the edge enters
# it. Each move is the largest deviation from that level, with its sign.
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

    # Require a settled output over a tenth of the spacing before each edge and at the end
    set window [expr {0.1 * ($fall_start - $rise_start)}]
    foreach {from to} [list [expr {$rise_start - $window}] $rise_start [expr {$fall_start - $window}] $fall_start \
            [expr {$stop - 0.1 * ($stop - $fall_start)}] $stop] {
        if {$from < [lindex $time 0] || [measure::spread $time $vout $from $to] > 0.001 * $nominal} {
            fail "line.dat: VOUT has not settled before [format %.4g [expr {$to * 1e6}]] us"
        }
    }

    # Average each settled level up to half an edge, start to mid-swing, before the edge
    set rise_guard [expr {[measure::at $time $up] - $rise_start}]
    set fall_guard [expr {[measure::at $time $down] - $fall_start}]
    if {$rise_guard >= $window || $fall_guard >= $window} {
        fail "line.dat: the supply's edges are too slow for their spacing, no settled window before them"
    }
    set before_rise [measure::mean_over $time $vout [expr {$rise_start - $window}] [expr {$rise_start - $rise_guard}]]
    set before_fall [measure::mean_over $time $vout [expr {$fall_start - $window}] [expr {$fall_start - $fall_guard}]]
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

# Find the supply at which GATE first leaves VIN by 0.2 V, the sign that the regulator is enabled
# GATE starts at 0 V with VIN and lags a fast ramp until the pull-up's logic works, so the search
# starts once VIN is above 1 V and GATE has come within 0.1 V of it, the held-off state.
proc bench::release_supply {table} {
    set name [dict get $table file]
    set supply [dict get $table vin]
    set drive [lmap level $supply gate [dict get $table gate] {expr {$level - $gate}}]
    set start 0
    while {$start < [llength $supply] && ([lindex $supply $start] < 1.0 || [lindex $drive $start] >= 0.1)} {
        incr start
    }
    if {$start >= [llength $supply]} {
        fail "$name: GATE never comes within 0.1 V of VIN above VIN = 1 V, so the regulator is not held off"
    }
    foreach found [measure::crossings $drive 0.2 rise] {
        if {[lindex $found 0] >= $start} {
            return [list $found [measure::at $supply $found] $drive]
        }
    }
    fail "$name: GATE never falls 0.2 V below VIN, so the regulator never starts"
}

# Measure the output's peak while VIN ramps up with EN tied to it, and its highest before the release
proc bench::powerup {folder} {
    set table [sweep $folder powerup.dat {vout vin gate}]
    measure::require_floor $table
    set vout [dict get $table vout]
    require_regulation [lindex $vout end] powerup.dat "at the end of the run"
    lassign [release_supply $table] crossing release
    set held [tcl::mathfunc::max {*}[lrange $vout 0 [lindex $crossing 0]]]
    return [list vout_peak_v [tcl::mathfunc::max {*}$vout] vin_release_v $release vout_held_v $held]
}

# Measure the lock-out's turn-on and turn-off supplies on a slow ramp up and back down
proc bench::uvlo {folder} {
    set table [sweep $folder uvlo.dat {vout vin gate}]
    set supply [dict get $table vin]
    lassign [release_supply $table] crossing on drive

    # Require the ramp to turn round after the release, then find the last return of GATE to VIN
    set top [tcl::mathfunc::max {*}$supply]
    set turn [lsearch -exact $supply $top]
    if {$turn <= [lindex $crossing 0] || [lindex $supply end] >= $top - 0.05} {
        fail "uvlo.dat: VIN does not ramp back down after the regulator starts"
    }
    set returns [lmap found [measure::crossings $drive 0.2 fall] {
        if {[lindex $found 0] < $turn} continue
        set found
    }]
    if {![llength $returns]} {
        fail "uvlo.dat: GATE never returns to VIN on the way down, so the regulator never turns off"
    }
    set off [measure::at $supply [lindex $returns end]]
    return [list von_v $on voff_v $off hysteresis_mv [expr {1000 * ($on - $off)}]]
}

# Find the clamp's onset, VOUT above its settled level once the core sinks 10 uA, as the sourced current rises
proc bench::onset {folder} {
    set table [sweep $folder onset.dat {vout isink}]
    set vout [dict get $table vout]
    set settled [lindex $vout 0]
    if {[dict get $table scale] ne [lsort -real -unique [dict get $table scale]] || [lindex [dict get $table scale] 0] != 0} {
        fail "onset.dat: the sourced current must rise from 0"
    }
    require_regulation $settled onset.dat "with no current sourced"
    set level [measure::x_at_level $vout [dict get $table isink] 10e-6 "onset.dat: the core's sink current"]
    return [list onset_mv [expr {1000 * ($level - $settled)}] vout_settled_v $settled]
}

# Find the enable thresholds and the extra supply current with EN 0.36 V below VIN
# VIL is where VOUT first leaves 10 % of nominal and VIH where it first reaches the lowest
# output the specification allows (1.164 V), as EN rises.
proc bench::en {folder} {
    variable nominal
    variable regulation_band
    set table [sweep $folder en.dat {vout ivin}]
    set level [dict get $table scale]
    set vout [dict get $table vout]
    set supply [lindex $level end]
    if {[lindex $vout end] < $nominal * (1 - $regulation_band)} {
        fail "en.dat: VOUT is [format %.4f [lindex $vout end]] V with EN at the supply, so the regulator is not on"
    }
    set low [measure::x_at_level $level $vout [expr {0.1 * $nominal}] "en.dat: VOUT"]
    set high [measure::x_at_level $level $vout [expr {$nominal * (1 - $regulation_band)}] "en.dat: VOUT"]
    set current [dict get $table ivin]
    set extra [expr {[measure::value_at $level $current [expr {$supply - 0.36}]] - [lindex $current end]}]

    # Read a few pA below zero as zero, the DC solution's resolution; more than 1 nA below is an error
    if {$extra < -1e-9} {
        fail [format "en.dat: VIN carries %.4g uA more with EN at VIN than 0.36 V below it" [expr {-1e6 * $extra}]]
    } elseif {$extra < 0} {
        note [format "the extra current reads %.3g pA, taken as 0" [expr {1e12 * $extra}]]
        set extra 0.0
    }
    return [list vil_v $low vih_v $high ien_ua [expr {1e6 * $extra}]]
}

# Measure the swing windows, the pass gate ends, the mirror poles and the first stage's offset
proc bench::windows {folder} {
    set supplies {1v62 1v98}
    set swing_margin 0.05
    set figures {}

    # Read the device sweep and the bias points in its first row
    set devices [sweep $folder devices.dat {i_tail i_down i_up i_sink_0m1 i_sink_2m i_pair_1v62 i_pair_1v98
        i_pass_1v62 i_pass_1v98 gate_1v62 gate_1v98 vin_1v62 vin_1v98 idiv vout zg_0m1 zg_2m
        cs_1v62 cs_1v98 dio_1v62 dio_1v98 ref}]
    set vds [dict get $devices scale]
    foreach name {vin_1v62 vin_1v98 idiv vout zg_0m1 zg_2m cs_1v62 cs_1v98 dio_1v62 dio_1v98 ref} {
        set bias($name) [lindex [dict get $devices $name] 0]
    }

    # Find each Vdsat
    foreach device {tail down up sink_0m1 sink_2m pair_1v62 pair_1v98} {
        set vdsat($device) [measure::vdsat $vds [dict get $devices i_$device] "devices.dat i_$device"]
        lappend figures vdsat_$device $vdsat($device)
    }

    # Report the divider current and I_min, the pass current at 0.1 mA with I_p/N = I_min / 100
    set heavy [expr {(2e-3 + $bias(idiv)) / 0.99}]
    set light [expr {(1e-4 + $bias(idiv)) / 0.99}]
    lappend figures i_div_ua [expr {1e6 * $bias(idiv)}] i_min_ua [expr {1e6 * $light}]

    # Find the gate ends and windows 1, 2, 3 and 5 at each supply
    foreach supply $supplies {
        set vin $bias(vin_$supply)
        set vsg [lmap gate [dict get $devices gate_$supply] {expr {$vin - $gate}}]
        set current [dict get $devices i_pass_$supply]
        set vsg_heavy [measure::x_at_level $vsg $current $heavy "devices.dat i_pass_$supply at 2 mA"]
        set vsg_light [measure::x_at_level $vsg $current $light "devices.dat i_pass_$supply at I_min"]
        set gate_end(low,$supply) [expr {$vin - $vsg_heavy}]
        set gate_end(high,$supply) [expr {$vin - $vsg_light}]
        set common $bias(cs_$supply)
        lappend figures vsg_pass_2m_$supply $vsg_heavy vsg_pass_min_$supply $vsg_light \
            gate_low_$supply $gate_end(low,$supply) gate_high_$supply $gate_end(high,$supply) \
            vsg_in_$supply [expr {$common - $bias(ref)}] \
            window1_$supply [expr {$vin - $common - $vdsat(tail)}] \
            window2_$supply [expr {$vsg_light - $vdsat(up)}] \
            window3_$supply [expr {$gate_end(low,$supply) - $vdsat(down) - $swing_margin}] \
            window5_$supply [expr {$common - $vdsat(pair_$supply) - $bias(dio_$supply)}]
    }

    # Find window 4 and the VOUT above which it holds
    foreach load {0m1 2m} {
        set vsg10 [expr {$bias(vout) - $bias(zg_$load)}]
        lappend figures vsg10_$load $vsg10 window4_$load [expr {$bias(vout) - $vsg10 - $vdsat(sink_$load)}] \
            vout_hold_$load [expr {$vsg10 + $vdsat(sink_$load)}]
    }

    # Read the pair's gm/Id at I_t / 2 and the B I_t that holds gm1 = 96 uS with B = 3
    set gmid [sweep $folder gmid.dat {side_ua gmid}]
    set side [dict get $gmid side_ua]
    set ratio [dict get $gmid gmid]
    measure::require_increasing [dict create scale $side file gmid.dat]
    lappend figures gmid_2u [measure::value_at $side $ratio 2.0] \
        gm1_drawn_us [expr {3 * [measure::value_at $side $ratio 2.0] * 2.0}]
    set product [lmap current $side value $ratio {expr {3 * $current * $value}}]
    lappend figures bit_96us_ua [expr {6 * [measure::x_at_level $side $product 96.0 "gmid.dat gm1 at B = 3"]}]

    # Take each mirror node's pole from its response at 1 MHz against its lowest frequency
    set columns {cc_im}
    foreach column {dip_re dip_im din_re din_im pmir_re pmir_im gm1} {
        foreach supply $supplies {
            lappend columns ${column}_$supply
        }
    }
    set stage [frequency_sweep $folder stage_ac.dat $columns]
    set frequencies [dict get $stage scale]
    set low 0
    set high 0
    foreach frequency $frequencies index [lsearch -all $frequencies *] {
        if {abs(log10($frequency) - 6) < abs(log10([lindex $frequencies $high]) - 6)} {
            set high $index
        }
    }
    set at [lindex $frequencies $high]
    if {abs(log10($at) - 6) > 0.05} {
        fail "stage_ac.dat: no point near 1 MHz"
    }
    set pi [expr {acos(-1)}]
    set cc [expr {[lindex [dict get $stage cc_im] $high] / (2 * $pi * $at)}]
    if {!($cc > 0)} {
        fail "stage_ac.dat: the Miller capacitor reads [format %.4g $cc] F"
    }
    lappend figures cc_pf [expr {1e12 * $cc}]
    foreach supply $supplies {
        set gm1 [lindex [dict get $stage gm1_$supply] $low]
        if {!($gm1 > 0)} {
            fail "stage_ac.dat: gm1_$supply is [format %.4g $gm1] S, not positive"
        }
        set ugb [expr {0.5 * $gm1 / (2 * $pi * $cc)}]
        set sum 0.0
        foreach node {dip din pmir} {
            set rest [list [lindex [dict get $stage ${node}_re_$supply] $low] [lindex [dict get $stage ${node}_im_$supply] $low]]
            set moving [list [lindex [dict get $stage ${node}_re_$supply] $high] [lindex [dict get $stage ${node}_im_$supply] $high]]
            set lag [lindex [measure::divide $rest $moving] 1]
            if {!($lag > 0)} {
                fail "stage_ac.dat: $node at $supply shows no lag at [format %.4g $at] Hz"
            }
            set pole [expr {$at / $lag}]
            set sum [expr {$sum + $ugb / $pole}]
            lappend figures pole_${node}_${supply}_mhz [expr {1e-6 * $pole}]
        }
        lappend figures gm1_${supply}_us [expr {1e6 * $gm1}] ugb_${supply}_mhz [expr {1e-6 * $ugb}] mirror_sum_$supply $sum
    }

    # Find the input offset with OUT held at each gate end, and the gate at which it vanishes
    foreach supply $supplies {
        foreach end {low high} {
            set table [sweep $folder offset_${end}_$supply.dat {iout pmir din}]
            set inp [dict get $table scale]
            set crossing [lindex [measure::crossings [dict get $table iout] 0.0 rise] 0]
            if {$crossing eq ""} {
                fail "offset_${end}_$supply.dat: the output current never rises through zero"
            }
            set offset($end) [expr {[measure::at $inp $crossing] - $bias(ref)}]
            lappend figures offset_${end}_${supply}_mv [expr {1e3 * $offset($end)}] \
                pmir_${end}_$supply [measure::at [dict get $table pmir] $crossing] \
                din_${end}_$supply [measure::at [dict get $table din] $crossing]
        }
        set span [expr {$offset(high) - $offset(low)}]
        if {$span == 0} {
            fail "offset_*_$supply.dat: the offset does not move between the gate ends"
        }
        set gain [expr {($gate_end(high,$supply) - $gate_end(low,$supply)) / $span}]
        lappend figures a1_$supply $gain \
            gate_balance_$supply [expr {$gate_end(low,$supply) - $gain * $offset(low)}]
    }
    return $figures
}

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
        if {$name ni {ac clamp zero dc step wake rewake pd iq tran windows release psrr line powerup uvlo onset en}} {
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
