# Bench figure script tests

set root [pwd]
set script [file join $root benches post figures.tcl]
set cases [file join $root tests cases measure]
set tclsh [info nameofexecutable]
set pi [expr {acos(-1)}]
source [file join $root benches post measure.tcl]
unset -nocomplain env(SIGNOFF_DIR)

# Make a scratch folder, falling back to /tmp where file tempdir is missing
if {[catch {file tempdir measure_test} scratch]} {
    set scratch [file join /tmp measure_test_[pid]_[clock clicks]]
    file mkdir $scratch
}
set passed 0
set failed 0
set serial 0

proc folder {} {
    global scratch serial
    set path [file join $scratch case[incr serial]]
    file mkdir $path
    return $path
}

# Write a table the way wrdata lays it out, keeping garbled fields as given
proc field {value} {
    if {[catch {format %.8e $value} text] || [string match -nocase *nan* $text]} {
        return $value
    }
    return $text
}

# Write a table the way wrdata lays it out
proc write_table {folder name header rows} {
    set channel [open [file join $folder $name] w]
    puts $channel " [join [lmap word $header {format %-15s $word}] { }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {field $value}] { }]"
    }
    close $channel
}

# Write a wake record with MIL following VOUT and no sink current, the columns the start-up tests check
proc write_wake {folder rows} {
    write_table $folder wake.dat {time vout en mil isink} [lmap row $rows {
        concat $row [list [lindex $row 1] 0.0]
    }]
}

proc grid {start stop step} {
    set count [expr {round(($stop - $start) / $step)}]
    set points {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend points [expr {$start + $k * $step}]
    }
    return $points
}

# Run the script and collect its status and output
proc run {bench args} {
    global tclsh script scratch
    set errors [file join $scratch stderr.txt]
    set status 0
    if {[catch {exec $tclsh $script $bench {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set channel [open $errors r]
    set stderr [string trim [read $channel]]
    close $channel
    return [dict create status $status stdout $output stderr $stderr]
}

proc figures_of {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Read the listed misses, pending rows keyed measure_test/CASE with spaces as underscores
proc listed_misses {} {
    global root
    set misses {}
    set channel [open [file join $root signoff pending] r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^measure_test/(\S+)} $line -> key]} {
            lappend misses $key
        }
    }
    close $channel
    return $misses
}
set misses [listed_misses]
set missed 0

# Count a listed case that fails as a miss, and a listed case that passes as stale
proc report {title problems} {
    global passed failed missed misses
    set listed [expr {[string map {" " _} $title] in $misses}]
    if {[llength $problems] && $listed} {
        incr missed
        puts "MISS $title (listed in signoff/pending): [join $problems {; }]"
    } elseif {[llength $problems]} {
        incr failed
        puts "FAIL $title: [join $problems {; }]"
    } elseif {$listed} {
        incr failed
        puts "FAIL $title: passes, but is still listed as a miss in signoff/pending"
    } else {
        incr passed
        puts "ok   $title"
    }
}

# Compare figures against expected values within tolerances
proc expect {title bench folder expected {absent {}} {pattern {}}} {
    set result [run $bench $folder]
    set problems {}
    if {[dict get $result status] != 0} {
        lappend problems "exit [dict get $result status]: [dict get $result stderr]"
    } else {
        set figures [figures_of [dict get $result stdout]]
        foreach {name value tolerance} $expected {
            if {![dict exists $figures $name]} {
                lappend problems "no $name"
            } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
                lappend problems "$name is [dict get $figures $name], expected $value"
            }
        }
        foreach name $absent {
            if {[dict exists $figures $name]} {
                lappend problems "$name printed"
            }
        }
        if {$pattern ne "" && ![regexp $pattern [dict get $result stdout]]} {
            lappend problems "output does not match '$pattern'"
        }
    }
    report $title $problems
}

# Require exit status 1, a one-line message and no figure
proc expect_failure {title bench folder {pattern {}}} {
    set result [run $bench $folder]
    set problems {}
    if {[dict get $result status] != 1} {
        lappend problems "exit [dict get $result status]"
    }
    if {[string first " = " [dict get $result stdout]] >= 0} {
        lappend problems "printed a figure"
    }
    set message [dict get $result stderr]
    if {$message eq "" || [string first \n $message] >= 0} {
        lappend problems "message is not one line: '$message'"
    }
    if {$pattern ne "" && ![regexp $pattern $message]} {
        lappend problems "message '$message' does not match '$pattern'"
    }
    report $title $problems
}

# Loop gain of real poles, magnitude in dB and phase in degrees
proc loop_gain {gain poles frequency} {
    global pi
    set db [expr {20 * log10($gain)}]
    set deg 0.0
    foreach pole $poles {
        set ratio [expr {$frequency / $pole}]
        set db [expr {$db - 10 * log10(1 + $ratio * $ratio)}]
        set deg [expr {$deg - atan($ratio) * 180 / $pi}]
    }
    return [list $db $deg]
}

# Bisect in log frequency for a falling quantity
proc solve {gain poles index level} {
    set low 0.0
    set high 9.0
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[lindex [loop_gain $gain $poles [expr {10 ** $middle}]] $index] > $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {10 ** $low}]
}

# Injection ratios that a loop gain T gives behind a loading k = j f / loading:
# A = -T (1 + k), Tv = -A + k, Ti = (1 - A) / k and ix = 1 / (1 + Ti), phases left wrapped
proc injection_rows {frequencies gain poles {sign 1} {loading 3e7}} {
    global pi
    set rows {}
    foreach frequency $frequencies {
        lassign [loop_gain $gain $poles $frequency] db deg
        set magnitude [expr {$sign * 10 ** ($db / 20.0)}]
        set loop [list [expr {$magnitude * cos($deg * $pi / 180)}] [expr {$magnitude * sin($deg * $pi / 180)}]]
        set k [list 0.0 [expr {$frequency / $loading}]]
        set forward [measure::multiply $loop [measure::add {1.0 0.0} $k]]
        set tv [measure::add $forward $k]
        set ti [measure::divide [measure::add {1.0 0.0} $forward] $k]
        set ix [measure::divide {1.0 0.0} [measure::add {1.0 0.0} $ti]]
        lappend rows [list $frequency {*}[measure::to_db_deg $tv] {*}[measure::to_db_deg $ix]]
    }
    return $rows
}

proc write_loop {folder gain poles {sign 1} {loading 3e7} {name loop.dat}} {
    set frequencies {}
    for {set k 0} {$k <= 450} {incr k} {
        lappend frequencies [expr {10 ** ($k / 50.0)}]
    }
    write_table $folder $name {frequency tv_db tv_deg ix_db ix_deg} \
        [injection_rows $frequencies $gain $poles $sign $loading]
}

# Supply rejection rising 10 dB a decade, -20 dB at 100 kHz
proc write_psrr {folder {top 7}} {
    set rows {}
    for {set k 0} {$k <= $top} {incr k} {
        set frequency [expr {3 * 10 ** $k}]
        lappend rows [list $frequency [expr {-70 + 10 * log10($frequency)}]]
    }
    write_table $folder psrr.dat {frequency psrr_db} $rows
}

# Write the output at the ac analysis' operating point the way wrdata lays out an op, FB first
proc write_op {folder {vout 1.2}} {
    write_table $folder op.dat {fbin vout_op} [list [list [expr {$vout / 2}] $vout]]
}

# Check a value from a measure proc in this process
proc check {title value expected tolerance} {
    report $title [expr {abs($value - $expected) <= $tolerance ? {} : [list "$value, expected $expected"]}]
}

# Require a measure proc to fail with a matching message
proc check_failure {title script pattern} {
    if {[catch {uplevel 1 $script} message options] && [lindex [dict get $options -errorcode] 0] eq "MEASURE"} {
        report $title [expr {[regexp $pattern $message] ? {} : [list "message '$message' does not match '$pattern'"]}]
    } else {
        report $title [list "no measure failure"]
    }
}

# Swing-window data, with currents whose Vdsat is known, a linear pass device, single-pole mirror
# nodes and a first stage whose output current is linear in its input
set supply_voltage {1v62 1.62 1v98 1.98}
set divider 50e-6
set node_poles {dip 10e6 din 20e6 pmir 40e6}
set stage_gm 80e-6
set stage_cc 8e-12
set offsets {low,1v62 0.5e-3 high,1v62 1.5e-3 low,1v98 0.7e-3 high,1v98 1.2e-3}

# Give a square-law knee on a DIBL line, 95 % of the line at (1 - sqrt(0.05)) of the knee
proc saturating {vds knee offset dibl} {
    set share [expr {$vds >= $knee ? 1.0 : 1 - (1 - $vds / $knee) ** 2}]
    return [expr {($offset + $dibl * $vds) * $share}]
}

proc knee_vdsat {knee} {
    return [expr {$knee * (1 - sqrt(0.05))}]
}

# Take the gate end for a pass conductance, at 2 mA or at 0.1 mA of load
proc gate_end {supply load conductance} {
    global supply_voltage divider
    return [expr {[dict get $supply_voltage $supply] - 0.5 - ($load + $divider) / 0.99 / $conductance}]
}

proc write_windows {folder args} {
    global supply_voltage divider node_poles stage_gm stage_cc offsets
    set options [dict merge {conductance 10e-3 stop 1.0 skip {} gm_sign 1 lag_sign 1 top 1e8 offset_shift 0} $args]
    set conductance [dict get $options conductance]

    # Write the device sweep, the pass device at Vsg = 0.2 + 1.45 sw
    set rows {}
    foreach vds [grid 0 [dict get $options stop] 0.002] {
        set row [list $vds [expr {-[saturating $vds 0.15 1e-6 1e-7]}] [saturating $vds 0.16 2e-6 1e-7] \
            [expr {-[saturating $vds 0.17 2e-6 2e-7]}] [saturating $vds 0.2 1.5e-6 0.1e-6] [saturating $vds 0.4 21e-6 2e-6] \
            [expr {-[saturating $vds 0.14 2e-6 1e-7]}] [expr {-[saturating $vds 0.13 2e-6 1e-7]}]]
        set gates {}
        foreach {supply vin} $supply_voltage {
            set vsg [expr {0.2 + 1.45 * $vds}]
            lappend row [expr {$conductance * max($vsg - 0.5, 0.0)}]
            lappend gates [expr {$vin - $vsg}]
        }
        lappend rows [concat $row $gates 1.62 1.98 $divider 1.2 0.9 0.75 1.2 1.45 0.65 0.7 0.6]
    }
    if {"devices.dat" ni [dict get $options skip]} {
        write_table $folder devices.dat {v-sweep i_tail i_down i_up i_sink_0m1 i_sink_2m i_pair_1v62 i_pair_1v98
            i_pass_1v62 i_pass_1v98 gate_1v62 gate_1v98 vin_1v62 vin_1v98 idiv vout zg_0m1 zg_2m
            cs_1v62 cs_1v98 dio_1v62 dio_1v98 ref} $rows
    }

    # Write gm/Id falling as 20 / (1 + I / 4 uA)
    write_table $folder gmid.dat {v-sweep side_ua gmid} \
        [lmap current [grid 0.5 10 0.05] {list $current $current [expr {20.0 / (1 + $current / 4.0)}]}]

    # Write single-pole mirror nodes, a flat gm1 and the Miller capacitor's admittance
    set rows {}
    set pi [expr {acos(-1)}]
    for {set k 0} {$k <= 60} {incr k} {
        set frequency [expr {100 * 10 ** ($k / 10.0)}]
        if {$frequency > [dict get $options top] * 1.0001} {
            break
        }
        set row [list $frequency [expr {2 * $pi * $frequency * $stage_cc}]]
        foreach node {dip din pmir} {
            foreach supply {1v62 1v98} {
                set ratio [expr {[dict get $options lag_sign] * $frequency / [dict get $node_poles $node]}]
                set denominator [expr {1 + $ratio * $ratio}]
                dict set values $node $supply [list [expr {-0.5 / $denominator}] [expr {0.5 * $ratio / $denominator}]]
            }
        }
        foreach column {dip_re dip_im din_re din_im pmir_re pmir_im gm1} {
            foreach supply {1v62 1v98} {
                lassign [split $column _] node part
                if {$column eq "gm1"} {
                    lappend row [expr {[dict get $options gm_sign] * $stage_gm}]
                } else {
                    lappend row [lindex [dict get $values $node $supply] [expr {$part eq "re" ? 0 : 1}]]
                }
            }
        }
        lappend rows $row
    }
    write_table $folder stage_ac.dat {frequency cc_im dip_re_1v62 dip_re_1v98 dip_im_1v62 dip_im_1v98
        din_re_1v62 din_re_1v98 din_im_1v62 din_im_1v98 pmir_re_1v62 pmir_re_1v98 pmir_im_1v62 pmir_im_1v98
        gm1_1v62 gm1_1v98} $rows

    # Write the output current against INP, crossing zero at each gate end's offset
    foreach supply {1v62 1v98} {
        foreach end {low high} {
            set offset [expr {[dict get $offsets $end,$supply] + [dict get $options offset_shift]}]
            if {"offset_${end}_$supply.dat" in [dict get $options skip]} {
                continue
            }
            write_table $folder offset_${end}_$supply.dat {v-sweep iout pmir din} \
                [lmap inp [grid 0.59 0.61 20e-6] {list $inp [expr {1e-4 * ($inp - 0.6 - $offset)}] 0.5 0.65}]
        }
    }
}

puts "figures script tests in $scratch"
try {

    # Check a two-pole loop against its analytic margins
    set path [folder]
    write_loop $path 1e4 {100 1e6}
    write_psrr $path
    write_op $path
    set ugf [solve 1e4 {100 1e6} 0 0.0]
    set pm [expr {180 + [lindex [loop_gain 1e4 {100 1e6} $ugf] 1]}]
    expect "ac two-pole loop" ac $path [list ugf_hz $ugf [expr {0.002 * $ugf}] pm_deg $pm 0.1 \
        dc_gain_db [lindex [loop_gain 1e4 {100 1e6} 1.0] 0] 1e-6 psrr_100k_db -20 1e-6] \
        gm_db {loop phase stays above -180}

    # Check a three-pole loop with a phase crossover
    set path [folder]
    set poles {1e3 1e5 1e6}
    write_loop $path 100 $poles
    write_psrr $path
    write_op $path
    set ugf [solve 100 $poles 0 0.0]
    set pm [expr {180 + [lindex [loop_gain 100 $poles $ugf] 1]}]
    set gm [expr {-[lindex [loop_gain 100 $poles [solve 100 $poles 1 -180.0]] 0]}]
    expect "ac three-pole loop" ac $path [list ugf_hz $ugf [expr {0.002 * $ugf}] pm_deg $pm 0.1 \
        gm_db $gm 0.05 dc_gain_db 40 0.001]

    # Interpolate in log frequency on a coarse grid, exact for an integrator
    set path [folder]
    set frequencies {}
    for {set k 0} {$k <= 27} {incr k} {
        lappend frequencies [expr {10 ** ($k / 3.0 + 0.1)}]
    }
    write_table $path loop.dat {frequency tv_db tv_deg ix_db ix_deg} [injection_rows $frequencies 1e9 1e-3]
    write_psrr $path
    write_op $path
    expect "ac integrator on a coarse grid" ac $path {ugf_hz 1e6 1 pm_deg 90 1e-3}

    # Recover the loop gain behind a heavily loaded injection point
    # Voltage injection alone would read the margin 18 deg high here.
    set path [folder]
    write_loop $path 1e4 {100 1e6} 1 2e6
    write_psrr $path
    write_op $path
    set ugf [solve 1e4 {100 1e6} 0 0.0]
    set pm [expr {180 + [lindex [loop_gain 1e4 {100 1e6} $ugf] 1]}]
    expect "ac behind a loaded injection point" ac $path [list ugf_hz $ugf [expr {0.002 * $ugf}] pm_deg $pm 0.1]

    # Refuse loops without a crossing or with the wrong sign
    set path [folder]
    write_loop $path 0.5 {100 1e6}
    write_psrr $path
    write_op $path
    expect_failure "ac without a 0 dB crossing" ac $path {0 dB}

    set path [folder]
    write_loop $path 1e4 {100 1e6} -1
    write_psrr $path
    write_op $path
    expect_failure "ac with an inverted loop gain" ac $path {sign}

    set path [folder]
    write_table $path loop.dat {frequency tv_db tv_deg ix_db ix_deg} \
        [injection_rows {1 1e2 1e4 1e6 1e8} 100 {1e3 1e5 1e6}]
    write_psrr $path
    write_op $path
    expect_failure "ac on too coarse a sweep" ac $path {coarse}

    set path [folder]
    write_loop $path 1e4 {100 1e6}
    write_psrr $path 3
    write_op $path
    expect_failure "ac with 100 kHz outside the PSRR sweep" ac $path {100 kHz}

    set path [folder]
    write_loop $path 1e4 {100 1e6}
    write_op $path
    expect_failure "ac without psrr.dat" ac $path {psrr.dat}

    # Refuse margins unless VOUT is within 3 % of 1.20 V at the operating point
    foreach {vout outcome} {1.1635 refused 1.2365 refused 1.2355 kept 1.1645 kept} {
        set path [folder]
        write_loop $path 1e4 {100 1e6}
        write_psrr $path
        write_op $path $vout
        if {$outcome eq "refused"} {
            expect_failure "ac with VOUT at $vout V" ac $path "op.dat: VOUT is $vout V at the operating point"
        } else {
            expect "ac with VOUT at $vout V" ac $path {psrr_100k_db -20 1e-6}
        }
    }

    # Refuse a missing, garbled or doubled operating point
    set path [folder]
    write_loop $path 1e4 {100 1e6}
    write_psrr $path
    expect_failure "ac without op.dat" ac $path {op.dat: no such file}

    set path [folder]
    write_loop $path 1e4 {100 1e6}
    write_psrr $path
    write_table $path op.dat {fbin vout_op} {{0.6 1.2x}}
    expect_failure "ac with a garbled operating point" ac $path {non-numeric}

    set path [folder]
    write_loop $path 1e4 {100 1e6}
    write_psrr $path
    write_table $path op.dat {fbin vout_op} {{0.6 1.2} {0.6 1.2}}
    expect_failure "ac with two operating points" ac $path {2 rows}

    set path [folder]
    write_loop $path 1e4 {100 1e6}
    write_psrr $path
    write_table $path op.dat {fbin vout} {{0.6 1.2}}
    expect_failure "ac without the vout_op column" ac $path {no column 'vout_op'}

    # Read ngspice files at ss_125_1v62, 0.1 mA and 1.62 V, then at ff_125_1v98, 0.1 mA and 1.98 V, where VOUT is 1.3575 V
    expect "ac from ngspice files" ac [file join $cases ac] \
        {pm_deg 58.065 0.001 ugf_hz 6.401e5 100 dc_gain_db 63.552 0.001 psrr_100k_db 17.284 0.001}
    expect_failure "ac from ngspice files out of regulation" ac [file join $cases ac_out_of_regulation] {VOUT is 1.3575 V}

    # Place the second pole where the two-pole phase passes -135 deg
    set path [folder]
    write_loop $path 1e4 {100 1e6}
    write_psrr $path
    write_op $path
    expect "ac second pole of a two-pole loop" ac $path \
        [list p2_hz [solve 1e4 {100 1e6} 1 -135.0] 2000.0 phase_10meg_deg [lindex [loop_gain 1e4 {100 1e6} 1e7] 1] 0.01]

    # Keep the nulled and shorted loops apart
    set path [folder]
    write_loop $path 1e4 {100 1e6} 1 3e7 loop_shorted.dat
    write_loop $path 1e4 {100 4e6}
    set pm [expr {180 + [lindex [loop_gain 1e4 {100 4e6} [solve 1e4 {100 4e6} 0 0.0]] 1]}]
    set pm_shorted [expr {180 + [lindex [loop_gain 1e4 {100 1e6} [solve 1e4 {100 1e6} 0 0.0]] 1]}]
    expect "zero with the nulling device in place and shorted" zero $path \
        [list pm_deg $pm 0.1 pm_shorted_deg $pm_shorted 0.1 \
            phase_10meg_deg [lindex [loop_gain 1e4 {100 4e6} 1e7] 1] 0.01 \
            phase_10meg_shorted_deg [lindex [loop_gain 1e4 {100 1e6} 1e7] 1] 0.01]

    set path [folder]
    write_loop $path 1e4 {100 1e6}
    expect_failure "zero without loop_shorted.dat" zero $path {loop_shorted.dat}

    # Read a DC sweep written by ngspice
    expect "dc from an ngspice file" dc [file join $cases dc] \
        {vout_min 1.196 1e-9 vout_max 1.1998 1e-9 load_reg_mv_ma 2.0 1e-6}

    # Find the extremes and end points in either sweep direction
    proc droop {load} {
        return [expr {1.2005 - 2 * $load - 250 * $load * $load}]
    }
    set rows {}
    for {set k 1} {$k <= 20} {incr k} {
        set load [expr {$k * 1e-4}]
        lappend rows [list $load [droop $load]]
    }
    set expected [list vout_min [droop 2e-3] 1e-9 vout_max [droop 1e-4] 1e-9 \
        load_reg_mv_ma [expr {([droop 1e-4] - [droop 2e-3]) / 1.9e-3}] 1e-6]
    set path [folder]
    write_table $path dc.dat {i-sweep vout} $rows
    expect "dc sweep rising" dc $path $expected
    set path [folder]
    write_table $path dc.dat {v-sweep vout} [lreverse $rows]
    expect "dc sweep falling" dc $path $expected

    # Keep the sign of a rising output and inner extremes
    set rows {}
    for {set k 1} {$k <= 20} {incr k} {
        set load [expr {$k * 1e-4}]
        set vout [expr {1.199 + 1.5 * $load}]
        if {$k == 7} {
            set vout 1.215
        }
        if {$k == 13} {
            set vout 1.185
        }
        lappend rows [list $load $vout]
    }
    set path [folder]
    write_table $path dc.dat {i-sweep vout} $rows
    expect "dc rising output with inner extremes" dc $path \
        {vout_min 1.185 1e-9 vout_max 1.215 1e-9 load_reg_mv_ma -1.5 1e-6}

    # Refuse missing and garbled DC data
    expect_failure "dc without a data file" dc [folder] {no such file}

    set path [folder]
    write_table $path dc.dat {i-sweep v(out)} $rows
    expect_failure "dc without the vout column" dc $path {vout}

    set path [folder]
    write_table $path dc.dat {i-sweep vout} [lrange $rows 0 1]
    expect_failure "dc with two rows" dc $path {rows}

    set path [folder]
    write_table $path dc.dat {i-sweep vout} $rows
    set channel [open [file join $path dc.dat] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $path dc.dat] w]
    puts -nonewline $channel [string range $text 0 end-12]
    close $channel
    expect_failure "dc with a truncated file" dc $path {incomplete}

    set path [folder]
    write_table $path dc.dat {i-sweep vout} [lreplace $rows end end 2e-3]
    expect_failure "dc with a short last row" dc $path {fields}

    set path [folder]
    write_table $path dc.dat {i-sweep vout} [lreplace $rows 4 4 {5e-4 1.2x}]
    expect_failure "dc with a non-numeric field" dc $path {non-numeric}

    set path [folder]
    write_table $path dc.dat {i-sweep vout} [lreplace $rows 4 4 {5e-4 nan}]
    expect_failure "dc with nan" dc $path {non-numeric}

    set path [folder]
    set channel [open [file join $path dc.dat] w]
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    expect_failure "dc without a header" dc $path {header}

    # Read the folder from SIGNOFF_DIR
    set env(SIGNOFF_DIR) [file join $cases dc]
    set result [run dc]
    unset env(SIGNOFF_DIR)
    report "dc from SIGNOFF_DIR" [expr {[dict get $result status] == 0 &&
        [dict get [figures_of [dict get $result stdout]] vout_min] == 1.196 ? {} : [list $result]}]
    set result [run dc]
    report "dc without a folder" [expr {[dict get $result status] == 1 ? {} : [list $result]}]

    # Measure a step with a linear dip and an exponential recovery, after a deeper glitch
    # The drop counts from 1.2 V before the edge, 0.5 mV above VOUT at a tenth of the rise.
    set time [grid 0 60e-6 0.05e-6]
    set rows {}
    foreach t $time {
        set load [expr {$t <= 10e-6 ? 1e-4 : ($t >= 10.1e-6 ? 1e-3 : 1e-4 + 9e-4 * ($t - 10e-6) / 0.1e-6)}]
        if {$t <= 10e-6} {
            set vout [expr {abs($t - 5e-6) < 0.5e-6 ? 1.1 : 1.2}]
        } elseif {$t <= 11e-6} {
            set vout [expr {1.2 - 0.05 * ($t - 10e-6) / 1e-6}]
        } else {
            set vout [expr {1.198 - 0.048 * exp(-($t - 11e-6) / 3e-6)}]
        }
        lappend rows [list $t $vout $load]
    }
    set path [folder]
    write_table $path step.dat {time vout iload} $rows
    expect "step with an exponential recovery" step $path \
        [list undershoot_mv 50.0 1e-6 settle_us [expr {11 + 3 * log(4) - 10.01}] 0.01]

    # Take the deeper of two dips in either order
    foreach {first second settle} {0.050 0.030 30.59 0.030 0.050 30.75} {
        set rows {}
        foreach t $time {
            set load [expr {$t <= 10e-6 ? 1e-4 : ($t >= 10.1e-6 ? 1e-3 : 1e-4 + 9e-4 * ($t - 10e-6) / 0.1e-6)}]
            set vout [expr {$t <= 10e-6 ? 1.2 : ($t >= 10.1e-6 ? 1.198 : 1.2 - 0.002 * ($t - 10e-6) / 0.1e-6)}]
            foreach depth [list $first $second] center {20e-6 40e-6} {
                set distance [expr {abs($t - $center) / 1e-6}]
                if {$distance < 1} {
                    set vout [expr {$vout - $depth * (1 - $distance)}]
                }
            }
            lappend rows [list $t $vout $load]
        }
        set path [folder]
        write_table $path step.dat {time vout iload} $rows
        expect "step with dips of $first V then $second V" step $path \
            [list undershoot_mv 52.0 1e-6 settle_us $settle 1e-6]
    }

    # Refuse a falling load and an unsettled step
    set rows {}
    foreach t $time {
        lappend rows [list $t 1.2 [expr {$t < 10e-6 ? 1e-3 : 1e-4}]]
    }
    set path [folder]
    write_table $path step.dat {time vout iload} $rows
    expect_failure "step with iload falling only" step $path {never steps}

    set rows {}
    foreach t $time {
        set load [expr {$t < 10e-6 ? 1e-4 : 1e-3}]
        set vout [expr {$t < 10e-6 ? 1.2 : 1.198 - 0.03 * sin(2 * $pi * ($t - 10e-6) / 2e-6) * exp(-($t - 10e-6) / 100e-6)}]
        lappend rows [list $t $vout $load]
    }
    set path [folder]
    write_table $path step.dat {time vout iload} $rows
    expect_failure "step that still rings" step $path {settled}

    # Take the drop from the level before the edge, 3 mV above VOUT at a tenth of the rise
    set rows {}
    foreach t $time {
        set load [expr {$t <= 10e-6 ? 1e-4 : ($t >= 10.1e-6 ? 1e-3 : 1e-4 + 9e-4 * ($t - 10e-6) / 0.1e-6)}]
        if {$t <= 10e-6} {
            set vout 1.2
        } elseif {$t <= 10.1e-6} {
            set vout [expr {1.2 - 0.03 * ($t - 10e-6) / 0.1e-6}]
        } elseif {$t <= 11e-6} {
            set vout [expr {1.17 - 0.12 * ($t - 10.1e-6) / 0.9e-6}]
        } else {
            set vout [expr {1.19 - 0.14 * exp(-($t - 11e-6) / 1e-6)}]
        }
        lappend rows [list $t $vout $load]
    }
    set path [folder]
    write_table $path step.dat {time vout iload} $rows
    expect "step with VOUT falling during the edge" step $path {undershoot_mv 150 1e-6}
    set columns [lmap k {0 1 2} {lmap row $rows {lindex $row $k}}]
    check "level before the rise, 3 mV above VOUT at a tenth of it" [lindex [measure::excursion {*}$columns step.dat rise] 2] 1.2 1e-12

    # Refuse a level that is not settled before the edge, or an edge at the start of the record
    set path [folder]
    write_table $path step.dat {time vout iload} [lmap row $rows {
        lassign $row t vout load
        list $t [expr {$t <= 10e-6 ? 1.18 + 0.002 * $t / 1e-6 : $vout}] $load
    }]
    expect_failure "step from a drifting level" step $path {not settled before the load steps up at 10 us}

    set path [folder]
    write_table $path step.dat {time vout iload} [lmap row $rows {lreplace $row 2 2 [expr {[lindex $row 0] == 0 ? 1e-4 : 1e-3}]}]
    expect_failure "step at the start of the record" step $path {not settled}

    # Wake with an exponential rise from the enable edge
    proc wake_rows {time tau {extra {}} {level 1.2}} {
        set rows {}
        foreach t $time {
            set enable [expr {$t <= 5e-6 ? 0.0 : ($t >= 5.01e-6 ? 1.8 : 1.8 * ($t - 5e-6) / 0.01e-6)}]
            set vout [expr {$t <= 5.005e-6 ? 0.0 : $level * (1 - exp(-($t - 5.005e-6) / $tau))}]
            foreach {center height} $extra {
                set distance [expr {abs($t - $center) / 0.5e-6}]
                if {$distance < 1} {
                    set vout [expr {$vout + $height * (1 - $distance)}]
                }
            }
            lappend rows [list $t $vout $enable]
        }
        return $rows
    }
    set time [grid 0 40e-6 0.01e-6]
    # Read the output slew from a 2 V/us ramp
    set path [folder]
    set rows {}
    foreach t [grid 0 20e-6 5e-9] {
        set enable [expr {$t < 5e-6 ? 0.0 : 1.8}]
        set vout [expr {$t < 5e-6 ? 0.0 : min(1.2, 2e6 * ($t - 5e-6))}]
        lappend rows [list $t $vout $enable]
    }
    write_wake $path $rows
    expect "wake ramp of 2 V/us" wake $path {slew_v_us 2.0 1e-6 vout_peak_v 1.2 1e-9}

    set path [folder]
    write_wake $path [wake_rows $time 2e-6]
    set final [expr {1.2 * (1 - exp(-(40e-6 - 5.005e-6) / 2e-6))}]
    expect "wake with a 2 us time constant" wake $path \
        [list t_wake_us [expr {2 * log(50)}] 0.005 vout_peak_v $final 1e-6]

    # Refuse a wake that settles more than 3 % from 1.20 V
    foreach {level outcome} {1.1635 refused 1.2365 refused 1.2355 kept 1.1645 kept} {
        set path [folder]
        write_wake $path [wake_rows $time 2e-6 {} $level]
        if {$outcome eq "refused"} {
            expect_failure "wake settling at $level V" wake $path "VOUT is $level V where it settles"
        } else {
            expect "wake settling at $level V" wake $path \
                [list t_wake_us [expr {2 * log(50)}] 0.005 vout_peak_v $level 1e-6]
        }
    }

    # Take the higher overshoot in either order, ignoring one before the edge
    foreach {first second} {0.06 0.03 0.03 0.06} {
        set path [folder]
        write_wake $path [wake_rows $time 0.5e-6 [list 2e-6 1.35 10e-6 $first 20e-6 $second]]
        set center [expr {$first > $second ? 10e-6 : 20e-6}]
        set peak [expr {1.2 * (1 - exp(-($center - 5.005e-6) / 0.5e-6)) + 0.06}]
        expect "wake with overshoots of $first V then $second V" wake $path [list vout_peak_v $peak 1e-6]
    }

    # Measure from the last of two enable edges
    proc rewake_rows {level} {
        set rows {}
        set high [expr {$level * (1 - exp(-(15e-6 - 2.005e-6) / 1e-6))}]
        set low [expr {$high * exp(-(25.005e-6 - 15e-6) / 3e-6)}]
        foreach t [grid 0 60e-6 0.01e-6] {
            if {$t <= 2e-6} {
                set enable 0.0
            } elseif {$t < 2.01e-6} {
                set enable [expr {1.8 * ($t - 2e-6) / 0.01e-6}]
            } elseif {$t < 15e-6} {
                set enable 1.8
            } elseif {$t <= 25e-6} {
                set enable 0.0
            } else {
                set enable [expr {$t >= 25.01e-6 ? 1.8 : 1.8 * ($t - 25e-6) / 0.01e-6}]
            }
            if {$t <= 2.005e-6} {
                set vout 0.0
            } elseif {$t <= 15e-6} {
                set vout [expr {$level * (1 - exp(-($t - 2.005e-6) / 1e-6))}]
            } elseif {$t <= 25.005e-6} {
                set vout [expr {$high * exp(-($t - 15e-6) / 3e-6)}]
            } else {
                set vout [expr {$level - ($level - $low) * exp(-($t - 25.005e-6) / 2e-6)}]
            }
            lappend rows [list $t $vout $enable]
        }
        return [list $low $rows]
    }
    lassign [rewake_rows 1.2] low rows
    set path [folder]
    write_wake $path $rows
    expect "rewake from the second edge" rewake $path \
        [list t_wake_us [expr {2 * log((1.2 - $low) / (0.02 * 1.2))}] 0.005]

    # Refuse a re-enable that settles more than 3 % from 1.20 V
    foreach {level outcome} {1.1635 refused 1.2365 refused 1.1645 kept 1.2355 kept} {
        lassign [rewake_rows $level] low rows
        set path [folder]
        write_wake $path $rows
        if {$outcome eq "refused"} {
            expect_failure "rewake settling at $level V" rewake $path "VOUT is $level V where it settles"
        } else {
            expect "rewake settling at $level V" rewake $path \
                [list t_wake_us [expr {2 * log(($level - $low) / (0.02 * $level))}] 0.005]
        }
    }

    # Refuse a slow, a negative and an absent wake
    set time [grid 0 40e-6 0.01e-6]
    set path [folder]
    write_wake $path [wake_rows $time 30e-6]
    expect_failure "wake that has not settled" wake $path {settled}

    set path [folder]
    write_wake $path [wake_rows $time 2e-6 {1e-6 -0.08}]
    expect_failure "wake with VOUT below -50 mV" wake $path {below -50 mV}

    set path [folder]
    write_wake $path [lmap row [wake_rows $time 2e-6] {lreplace $row 2 2 0.0}]
    expect_failure "wake without an enable edge" rewake $path {never rises}

    set path [folder]
    write_wake $path [lmap row [wake_rows $time 2e-6] {lreplace $row 1 1 0.0}]
    expect_failure "wake that never comes up" wake $path {VOUT is 0.0000 V}

    # Weight VIN and the bias input by time over the last quarter, 1.82 and 1.272 uA
    set points {0 100 10 100 11 3 27 3 28 1 33 1 37.9 1 38 5}
    foreach t [grid 38.1 40 0.1] {
        lappend points $t 5
    }
    set rows [lmap {t current} $points {
        set bias [expr {$t <= 33 ? 2.0 : ($t >= 37.9 ? 0.4 : 2.0 - 1.6 * ($t - 33) / 4.9)}]
        list [expr {$t * 1e-6}] [expr {$current * 1e-6}] [expr {$bias * 1e-6}] 0.001
    }]
    set path [folder]
    write_table $path pd.dat {time ivin ibias vout} $rows
    expect "pd with uneven steps" pd $path {ipd_ua 3.092 1e-6} {} {note: .* VIN carries 1.82 uA and IBIAS 1.272 uA}

    set path [folder]
    write_table $path pd.dat {time ivin ibias vout} [lreplace $rows 1 1 {10e-6 100e-6 2e-6 -0.06}]
    expect_failure "pd with VOUT below -50 mV" pd $path {below -50 mV}

    set path [folder]
    write_table $path pd.dat {time ivin vout} [lmap row $rows {lreplace $row 2 2}]
    expect_failure "pd without the ibias column" pd $path {no column 'ibias'}

    # Add the bias input to the supply current, averaged from 75 us, with VOUT given before and in the window
    proc iq_rows {before within} {
        set rows {}
        foreach t [concat [grid 0 89e-6 1e-6] [grid 90e-6 100e-6 0.1e-6]] {
            set supply [expr {$t < 75e-6 ? 80e-6 : 40e-6 + 20e-6 * ($t - 75e-6) / 25e-6}]
            set vout [expr {$t < 74e-6 ? $before : (abs($t - 95e-6) < 1e-9 ? $within : 1.2)}]
            lappend rows [list $t $supply 5e-6 $vout]
        }
        return $rows
    }
    set path [folder]
    write_table $path iq.dat {time ivin ibias vout} [iq_rows 1.2 1.2]
    expect "iq with a rising supply current" iq $path {iq_ua 55 1e-6}

    set path [folder]
    write_table $path iq.dat {time ivin ibias vout} [iq_rows 1.3 1.2]
    expect "iq with VOUT high only before the window" iq $path {iq_ua 55 1e-6}

    # Refuse the current where VOUT leaves 1.20 V +- 3 % at one sample of the window
    foreach {vout outcome} {1.1635 refused 1.2365 refused 1.2355 kept 1.1645 kept} {
        set path [folder]
        write_table $path iq.dat {time ivin ibias vout} [iq_rows 1.2 $vout]
        if {$outcome eq "refused"} {
            expect_failure "iq with VOUT at $vout V in the window" iq $path "VOUT is $vout V in the window"
        } else {
            expect "iq with VOUT at $vout V in the window" iq $path {iq_ua 55 1e-6}
        }
    }

    set path [folder]
    write_table $path iq.dat {time ivin vout} [lmap row [iq_rows 1.2 1.2] {lreplace $row 2 2}]
    expect_failure "iq without the ibias column" iq $path {ibias}

    set path [folder]
    write_table $path iq.dat {time ivin ibias} [lmap row [iq_rows 1.2 1.2] {lrange $row 0 2}]
    expect_failure "iq without the vout column" iq $path {no column 'vout'}

    # Settle VOUT toward one level for each load plateau
    proc tran_rows {targets {drift 0}} {
        set rows {}
        set vout 0.0
        set previous 0.0
        foreach t [grid 0 62e-6 0.05e-6] {
            set enable [expr {$t <= 6e-6 ? 0.0 : ($t >= 6.01e-6 ? 1.8 : 1.8 * ($t - 6e-6) / 0.01e-6)}]
            if {$t < 5e-6} {
                set load 1e-3
            } elseif {$t < 20e-6} {
                set load [expr {$t >= 5.1e-6 ? 1e-4 : 1e-3 - 9e-4 * ($t - 5e-6) / 0.1e-6}]
            } elseif {$t < 40e-6} {
                set load [expr {$t >= 20.1e-6 ? 2e-3 : 1e-4 + 1.9e-3 * ($t - 20e-6) / 0.1e-6}]
            } else {
                set load [expr {$t >= 40.1e-6 ? 1e-3 : 2e-3 - 1e-3 * ($t - 40e-6) / 0.1e-6}]
            }
            if {$t > 6.005e-6} {
                set target [lindex $targets [expr {$t <= 20e-6 ? 0 : ($t <= 40e-6 ? 1 : 2)}]]
                set vout [expr {$target + ($vout - $target) * exp(-($t - $previous) / 1e-6)}]
            }
            set previous $t
            set level [expr {$t > 40.1e-6 ? $vout + $drift * ($t - 40.1e-6) : $vout}]
            lappend rows [list $t $level $load $enable]
        }
        return $rows
    }
    set path [folder]
    write_table $path tran.dat {time vout iload en} [tran_rows {1.2012 1.197 1.194}]
    expect "tran with the worst plateau last" tran $path {vout_err_pct 0.5 1e-4} {} \
        {note: plateau loads and VOUT: 100 uA 1.2012\d* V, 2000 uA 1.1970\d* V, 1000 uA 1.1940\d* V}

    set path [folder]
    write_table $path tran.dat {time vout iload en} [tran_rows {1.2072 1.1976 1.2012}]
    expect "tran with the worst plateau first" tran $path {vout_err_pct 0.6 1e-4}

    # Refuse unsettled, flat and negative records
    set path [folder]
    write_table $path tran.dat {time vout iload en} [tran_rows {1.2012 1.197 1.194} 1000]
    expect_failure "tran with a drifting plateau" tran $path {settled}

    set path [folder]
    write_table $path tran.dat {time vout iload en} [lmap row [tran_rows {1.2 1.2 1.2}] {lreplace $row 2 2 1e-3}]
    expect_failure "tran with one plateau" tran $path {plateaus}

    set path [folder]
    write_table $path tran.dat {time vout iload en} [lreplace [tran_rows {1.2 1.2 1.2}] 20 20 {1e-6 -0.07 1e-3 0}]
    expect_failure "tran with VOUT below -50 mV" tran $path {below -50 mV}

    # Interpolate at the first crossing of a level, not at a later one
    check "level first reached on a non-monotonic curve" \
        [measure::x_at_level {0.0 0.1 0.3 0.4 0.6} {0.0 1.0 3.0 1.0 5.0} 2.0 test] 0.2 1e-12
    check_failure "level never reached" {measure::x_at_level {0 1 2} {0.0 1.0 1.5} 2.0 curve} {curve never reaches 2}
    check_failure "level reached at the start" {measure::x_at_level {0 1 2} {2.0 1.0 3.0} 2.0 curve} {starts at or above}

    # Differentiate a parabola exactly on an uneven grid, end points included
    set xs {0.0 0.1 0.25 0.3 0.5 0.9}
    set slopes [measure::slopes $xs [lmap x $xs {expr {3 * $x * $x - 2 * $x + 1}}]]
    check "slope of a parabola at the first point" [lindex $slopes 0] -2.0 1e-9
    check "slope of a parabola inside" [lindex $slopes 3] -0.2 1e-9
    check "slope of a parabola at the last point" [lindex $slopes end] 3.4 1e-9

    # Find Vdsat on a DIBL line, where the current at 1 V alone would give about 0.64 V
    set vds [grid 0 1 0.002]
    check "vdsat against the saturation line" \
        [measure::vdsat $vds [lmap v $vds {saturating $v 0.2 10e-6 20e-6}] test] [knee_vdsat 0.2] 2e-5
    check "vdsat of a negative current" \
        [measure::vdsat $vds [lmap v $vds {expr {-[saturating $v 0.3 10e-6 1e-6]}}] test] [knee_vdsat 0.3] 2e-5
    check_failure "vdsat on a sweep short of 1 V" \
        {measure::vdsat [grid 0 0.8 0.002] [lmap v [grid 0 0.8 0.002] {saturating $v 0.2 10e-6 0}] test} {does not cover}

    # Measure the clamp's loop only while VOUT stands above the band
    set path [folder]
    write_loop $path 1e4 {100 1e6}
    write_op $path 1.28
    set ugf [solve 1e4 {100 1e6} 0 0.0]
    set pm [expr {180 + [lindex [loop_gain 1e4 {100 1e6} $ugf] 1]}]
    expect "clamp loop above the band" clamp $path [list pm_deg $pm 0.1 ugf_hz $ugf [expr {0.002 * $ugf}] vout_op_v 1.28 1e-9]

    set path [folder]
    write_loop $path 1e4 {100 1e6}
    write_op $path 1.235
    expect_failure "clamp loop with VOUT inside the band" clamp $path {not above 1.236 V}

    set path [folder]
    write_loop $path 1e4 {100 1e6}
    expect_failure "clamp loop without op.dat" clamp $path {op.dat: no such file}

    # Check the swing windows against the synthetic devices
    set path [folder]
    write_windows $path
    set heavy [expr {0.5 + 2.05e-3 / 0.99 / 10e-3}]
    set light [expr {0.5 + 1.5e-4 / 0.99 / 10e-3}]
    set ugb [expr {0.5 * $stage_gm / (2 * $pi * $stage_cc)}]
    set sum [expr {$ugb / 10e6 + $ugb / 20e6 + $ugb / 40e6}]
    set gain_1v62 [expr {([gate_end 1v62 1e-4 10e-3] - [gate_end 1v62 2e-3 10e-3]) / 1e-3}]
    set expected [list vdsat_tail [knee_vdsat 0.15] 2e-5 vdsat_down [knee_vdsat 0.16] 2e-5 vdsat_up [knee_vdsat 0.17] 2e-5 \
        vdsat_sink_0m1 [knee_vdsat 0.2] 2e-5 vdsat_sink_2m [knee_vdsat 0.4] 2e-5 \
        vdsat_pair_1v62 [knee_vdsat 0.14] 2e-5 vdsat_pair_1v98 [knee_vdsat 0.13] 2e-5 \
        i_div_ua 50 1e-6 i_min_ua [expr {150 / 0.99}] 1e-5 \
        vsg_pass_2m_1v62 $heavy 1e-6 vsg_pass_min_1v98 $light 1e-6 \
        gate_low_1v62 [expr {1.62 - $heavy}] 1e-6 gate_high_1v98 [expr {1.98 - $light}] 1e-6 \
        vsg_in_1v62 0.6 1e-9 vsg_in_1v98 0.85 1e-9 \
        window1_1v62 [expr {1.62 - 1.2 - [knee_vdsat 0.15]}] 2e-5 window1_1v98 [expr {1.98 - 1.45 - [knee_vdsat 0.15]}] 2e-5 \
        window2_1v62 [expr {$light - [knee_vdsat 0.17]}] 2e-5 \
        window3_1v98 [expr {1.98 - $heavy - [knee_vdsat 0.16] - 0.05}] 2e-5 \
        window5_1v62 [expr {1.2 - [knee_vdsat 0.14] - 0.65}] 2e-5 window5_1v98 [expr {1.45 - [knee_vdsat 0.13] - 0.7}] 2e-5 \
        vsg10_0m1 0.3 1e-6 window4_0m1 [expr {0.9 - [knee_vdsat 0.2]}] 2e-5 vout_hold_2m [expr {0.45 + [knee_vdsat 0.4]}] 2e-5 \
        gmid_2u [expr {20.0 / 1.5}] 1e-6 gm1_drawn_us 80 1e-5 bit_96us_ua 16 0.01 \
        cc_pf 8 1e-6 gm1_1v62_us 80 1e-6 ugb_1v98_mhz [expr {1e-6 * $ugb}] 1e-6 \
        pole_dip_1v62_mhz 10 0.01 pole_din_1v98_mhz 20 0.02 pole_pmir_1v62_mhz 40 0.04 \
        mirror_sum_1v62 $sum 1e-4 mirror_sum_1v98 $sum 1e-4 \
        offset_low_1v62_mv 0.5 1e-6 offset_high_1v98_mv 1.2 1e-6 pmir_low_1v62 0.5 1e-9 din_high_1v98 0.65 1e-9 \
        a1_1v62 $gain_1v62 1e-3 gate_balance_1v62 [expr {[gate_end 1v62 2e-3 10e-3] - $gain_1v62 * 0.5e-3}] 1e-6]
    expect "windows with known devices" windows $path $expected

    # Refuse missing, garbled and unreachable swing-window data
    set path [folder]
    write_windows $path skip devices.dat
    expect_failure "windows without devices.dat" windows $path {devices.dat: no such file}

    set path [folder]
    write_windows $path skip offset_high_1v98.dat
    expect_failure "windows without one offset sweep" windows $path {offset_high_1v98.dat: no such file}

    set path [folder]
    write_windows $path
    write_table $path gmid.dat {v-sweep side_ua gmid} {{0 1 20} {1 2 1x5} {2 3 12}}
    expect_failure "windows with a garbled gm/Id field" windows $path {non-numeric}

    set path [folder]
    write_windows $path stop 0.8
    expect_failure "windows on a device sweep short of 1 V" windows $path {does not cover}

    set path [folder]
    write_windows $path conductance 1e-3
    expect_failure "windows with a pass device short of 2 mA" windows $path {never reaches}

    set path [folder]
    write_windows $path top 1e5
    expect_failure "windows without a point near 1 MHz" windows $path {no point near 1 MHz}

    set path [folder]
    write_windows $path gm_sign -1
    expect_failure "windows with gm1 of the wrong sign" windows $path {gm1_1v62 .* not positive}

    set path [folder]
    write_windows $path lag_sign -1
    expect_failure "windows with a mirror node that leads" windows $path {shows no lag}

    set path [folder]
    write_windows $path offset_shift 0.02
    expect_failure "windows with an offset beyond the INP sweep" windows $path {never rises through zero}

    # Measure a release with a linear rise and an exponential recovery, from 1.2 V before the edge
    # VOUT at a tenth of the release is 1.2 mV higher.
    set rows {}
    foreach t [grid 0 40e-6 0.01e-6] {
        set load [expr {$t <= 10e-6 ? 1e-3 : ($t >= 10.1e-6 ? 1e-4 : 1e-3 - 9e-4 * ($t - 10e-6) / 0.1e-6)}]
        if {$t <= 10e-6} {
            set vout 1.2
        } elseif {$t <= 10.5e-6} {
            set vout [expr {1.2 + 0.06 * ($t - 10e-6) / 0.5e-6}]
        } else {
            set vout [expr {1.202 + 0.058 * exp(-($t - 10.5e-6) / 1e-6)}]
        }
        lappend rows [list $t $vout $load]
    }
    set path [folder]
    write_table $path release.dat {time vout iload} $rows
    expect "release with an exponential recovery" release $path \
        [list overshoot_mv 60.0 1e-6 settle_us [expr {10.5 + log(0.058 / 0.012) - 10.01}] 0.01]

    # Take the rise from the level before the edge, 3 mV below VOUT at a tenth of the release
    set edge_rows {}
    foreach t [grid 0 40e-6 0.01e-6] {
        set load [expr {$t <= 10e-6 ? 1e-3 : ($t >= 10.1e-6 ? 1e-4 : 1e-3 - 9e-4 * ($t - 10e-6) / 0.1e-6)}]
        if {$t <= 10e-6} {
            set vout 1.2
        } elseif {$t <= 10.1e-6} {
            set vout [expr {1.2 + 0.03 * ($t - 10e-6) / 0.1e-6}]
        } elseif {$t <= 10.5e-6} {
            set vout [expr {1.23 + 0.06 * ($t - 10.1e-6) / 0.4e-6}]
        } else {
            set vout [expr {1.202 + 0.088 * exp(-($t - 10.5e-6) / 1e-6)}]
        }
        lappend edge_rows [list $t $vout $load]
    }
    set path [folder]
    write_table $path release.dat {time vout iload} $edge_rows
    expect "release with VOUT rising during the edge" release $path {overshoot_mv 90 1e-6}
    set columns [lmap k {0 1 2} {lmap row $edge_rows {lindex $row $k}}]
    check "level before the fall, 3 mV below VOUT at a tenth of it" [lindex [measure::excursion {*}$columns release.dat fall] 2] 1.2 1e-12

    # Refuse a rising load, a missing file and a garbled field
    set path [folder]
    write_table $path release.dat {time vout iload} [lmap row $rows {lreplace $row 2 2 [expr {1.1e-3 - [lindex $row 2]}]}]
    expect_failure "release with iload rising only" release $path {never steps down}

    expect_failure "release without a data file" release [folder] {release.dat: no such file}

    set path [folder]
    write_table $path release.dat {time vout iload} [lreplace $rows 7 7 {7e-8 1.2v 1e-3}]
    expect_failure "release with a non-numeric field" release $path {non-numeric}

    # Read the closed-loop rejection, falling 8 dB a decade from 60 dB at 1 Hz
    set path [folder]
    set rows {}
    foreach k [grid 1 8 0.25] {
        lappend rows [list [expr {10 ** $k}] [expr {60 - 8 * $k}]]
    }
    write_table $path psrr.dat {frequency psrr_db} $rows
    expect "psrr at 100 kHz, 1 MHz and 10 MHz" psrr $path \
        {psrr_100k_db 20 1e-6 psrr_1meg_db 12 1e-6 psrr_10meg_db 4 1e-6}

    expect "psrr from an ngspice file" psrr [file join $cases psrr] \
        {psrr_100k_db 19.663 0.001 psrr_1meg_db 1.964 0.001 psrr_10meg_db 3.0706 0.001}

    # Refuse a sweep short of 10 MHz and a missing file
    set path [folder]
    write_table $path psrr.dat {frequency psrr_db} [lrange $rows 0 20]
    expect_failure "psrr with 10 MHz outside the sweep" psrr $path {10 MHz}

    expect_failure "psrr without a data file" psrr [folder] {psrr.dat: no such file}

    # Move the output up on the supply's rise and down on its fall, from the level low at 1.62 V and
    # high at 1.98 V; the edges start shift after 10 and 40 us and are sampled every step
    proc line_rows {{ringing 0} {step 0.02e-6} {shift 0} {low 1.195} {high 1.201}} {
        global pi
        set rows {}
        set rise [expr {10e-6 + $shift}]
        set fall [expr {40e-6 + $shift}]
        foreach t [grid 0 70e-6 $step] {
            if {$t <= $rise || $t >= $fall + 1e-6} {
                set supply 1.62
            } elseif {$t < $rise + 1e-6} {
                set supply [expr {1.62 + 0.36 * ($t - $rise) / 1e-6}]
            } elseif {$t <= $fall} {
                set supply 1.98
            } else {
                set supply [expr {1.98 - 0.36 * ($t - $fall) / 1e-6}]
            }
            if {$t <= $rise} {
                set vout $low
            } elseif {$t <= $rise + 1e-6} {
                set vout [expr {$low + 0.06 * ($t - $rise) / 1e-6}]
            } elseif {$t <= $fall} {
                set vout [expr {$high + ($low + 0.06 - $high) * exp(-($t - $rise - 1e-6) / 0.5e-6)}]
                set vout [expr {$vout + $ringing * sin(2 * $pi * $t / 1e-6)}]
            } elseif {$t <= $fall + 1e-6} {
                set vout [expr {$high - 0.05 * ($t - $fall) / 1e-6}]
            } else {
                set vout [expr {$low + ($high - 0.05 - $low) * exp(-($t - $fall - 1e-6) / 0.5e-6)}]
            }
            lappend rows [list $t $vout $supply]
        }
        return $rows
    }
    set path [folder]
    write_table $path line.dat {time vout vin} [line_rows]
    expect "line step up and down" line $path \
        [list rise_move_mv 60 1e-6 fall_move_mv -50 1e-6 line_reg_mv_v [expr {6 / 0.36}] 1e-6]

    # Sample every 5 ns with each edge 2.5 ns after a sample, so that the samples nearest each edge's
    # start already lie inside it, where the output has moved 0.45 mV up on the rise and 0.375 mV
    # down on the fall; the settled levels fall by 0.1 mV from 1.62 to 1.98 V. The edges' ends lie
    # 2.5 ns after a sample too, so the largest sampled moves are 0.9975 of 60 and of -50 mV.
    set path [folder]
    write_table $path line.dat {time vout vin} [line_rows 0 5e-9 2.5e-9 1.2016 1.2015]
    expect "line whose output moves from the start of each edge" line $path \
        [list rise_move_mv 59.85 1e-6 fall_move_mv -49.875 1e-6 line_reg_mv_v [expr {-0.1 / 0.36}] 1e-6]

    # Refuse a flat supply, an output that still rings and a missing column
    set path [folder]
    write_table $path line.dat {time vout vin} [lmap row [line_rows] {lreplace $row 2 2 1.8}]
    expect_failure "line with a flat supply" line $path {never steps}

    set path [folder]
    write_table $path line.dat {time vout vin} [line_rows 0.01]
    expect_failure "line that still rings before the fall" line $path {settled}

    set path [folder]
    write_table $path line.dat {time vout} [lmap row [line_rows] {lrange $row 0 1}]
    expect_failure "line without the vin column" line $path {no column 'vin'}

    # Refuse edges of 12 us, whose half would reach past the 3 us window before them
    set path [folder]
    write_table $path line.dat {time vout vin} [lmap t [grid 0 70e-6 0.02e-6] {
        list $t 1.2 [expr {1.62 + 0.36 * min(1.0, max(0.0, ($t - 10e-6) / 12e-6)) - 0.36 * min(1.0, max(0.0, ($t - 40e-6) / 12e-6))}]
    }]
    expect_failure "line with edges too slow for their spacing" line $path {too slow}

    expect_failure "unknown bench" nobench [folder] {unknown}
} finally {
    file delete -force $scratch
}

if {$missed} {
    puts "$missed listed misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
