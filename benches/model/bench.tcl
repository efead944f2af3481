# farrail model bench

set root [pwd]
source [file join $root benches/post/measure.tcl]
source [file join $root benches/post/figures.tcl]
source [file join $root benches/model/extract.tcl]

set decks {char_op char_dc char_fb char_clamp char_stage char_ac char_pass char_loop step_transistors step_model gap_model
    gap_transistors wake_model wake_transistors cdr_model cdr_window_model cdr_window_transistors}
set gaps {0.2e-6 0.3e-6 0.5e-6 0.7e-6 1e-6 1.5e-6 2e-6 3e-6 5e-6 7e-6 10e-6 15e-6 20e-6}
set release 2e-6
set record [file join $root tests/cases/cdr_load.pwl]

# Each equation must come within this many percent of its simulated figure
set tolerance 15

# Report progress on stdout, in lines that signoff does not read as figures
proc progress {text} {
    puts "model bench: $text"
    flush stdout
}

# Run one deck, failing on any error that ngspice reports but does not exit on
proc simulate {deck} {
    set start [clock milliseconds]
    set log $deck.log
    if {[catch {exec ngspice -b $deck.sp >& $log} message]} {
        model::fail "$deck.sp: ngspice stopped ([lindex [split $message \n] 0]); see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {error|failed|singular|timestep too small|no such vector} $line]} {
            model::fail "$deck.sp: ngspice says '[string trim $line]'"
        }
    }
    progress "ran $deck.sp in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
}

# Write a file of lines
proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read the drop of a load step below the level before it
proc step_drop {name} {
    set table [measure::read_table $name.dat {vout iload}]
    return [lindex [measure::undershoot [dict get $table scale] [dict get $table vout] [dict get $table iload] $name.dat] 1]
}

proc main {} {
    global root decks gaps release record tolerance env

    # Take the corner from signoff
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} {
            model::fail "$name is not set; the model bench runs under signoff"
        }
    }
    if {![file isfile $record]} {
        model::fail "no CDR load record at $record; make cdr writes it"
    }
    set netlist [measure::read_text $env(SIGNOFF_NETLIST)]
    cd $env(SIGNOFF_DIR)
    progress "corner $env(SIGNOFF_CORNER)"

    # Copy the decks beside the corner's netlist, with MIL brought out of a copy of the core
    foreach deck $decks {
        file copy -force [file join $root benches/model $deck.sp] .
    }
    file copy -force [file join $root benches/fixture.sp] .
    write_lines corner.sp [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    write_lines core_mil.sp [list [model::port_subckt $netlist farrail_core MIL farrail_core_mil]]

    # Characterise the blocks at this corner
    simulate char_op
    set op [model::read_row op.dat]
    set levels {}
    foreach k {1 2 3} {
        lappend levels ".param gate$k=[dict get $op gate$k] vout$k=[dict get $op vout$k] fb$k=[dict get $op fb$k]"
    }
    write_lines levels.sp $levels
    foreach deck {char_dc char_fb char_stage char_ac char_pass} {
        simulate $deck
    }
    set dc [model::read_row dc.dat]
    set fb [measure::read_table fb.dat {overdrive istage ipin}]
    dict set fb scale [dict get $fb overdrive]
    measure::require_increasing $fb
    set ac [measure::read_table ac.dat {gm_re gm_im fb_im y1_re y1_im y2_re y2_im y3_re y3_im icc2_im id1_re id1_im
        id2_im id3_re id3_im mil1_re mil1_im mil3_re mil3_im gds_re}]
    set stage [measure::read_table stage.dat {vg d1 d2 d3 d4 d5 i1 i2 i3 i4 i5}]
    dict set stage scale [dict get $stage vg]
    measure::require_increasing $stage
    set pass [measure::read_table pass.dat {ip}]
    measure::require_increasing $pass
    set cload [dict get [model::read_print load.txt {cload}] cload]

    # Step the overdrive 8 and 25 mV past the clamp's onset, where it must first swing its sense node
    set pin [model::fit_clamp $fb]
    set step {}
    if {[dict get $pin gain] > 0} {
        write_lines clamp_step.sp [list ".param clamp_near=[format %.6g [expr {[dict get $pin onset] + 0.008}]]\
            clamp_far=[format %.6g [expr {[dict get $pin onset] + 0.025}]]"]
        simulate char_clamp
        set step [measure::read_table clamp.dat {overdrive1 ipin1 overdrive2 ipin2}]
        measure::require_increasing $step
    } else {
        progress "the core's VOUT pin carries no clamp current, so char_clamp.sp is not run"
    }
    lassign [model::parameters $op $ac $dc $fb $stage $pass $cload $pin $step $env(SIGNOFF_TEMP)] parameters figures design
    model::card $parameters model.sp

    # Step 0.1 to 1 mA on the model and on the transistors
    simulate step_model
    simulate step_transistors
    set model_drop [step_drop step_model]
    set transistor_drop [model::positive [step_drop step_transistors] "the transistors' undershoot"]

    # Release and second step: the worst gap on the model, then the transistors there
    simulate gap_model
    set sweep [measure::read_table gap_model.dat [concat level [lmap k [lsearch -all $gaps *] {string cat g [expr {$k + 1}]}]]]
    lassign [model::worst_gap $sweep $gaps $release] gap gap_model_drop
    write_lines gap.sp [list ".param gap=[format %.9g $gap]" ".csparam stop=[format %.9g [expr {$release + $gap + 4.2e-6}]]"]
    simulate gap_transistors
    set table [measure::read_table gap_transistors.dat {vout iload}]
    set gap_transistor_drop [lindex [model::drop_after_last_rise [dict get $table scale] [dict get $table vout] \
        [dict get $table iload] [dict get $op vout1] gap_transistors.dat] 1]
    model::positive $gap_transistor_drop "the transistors' drop at the worst gap"

    # Overshoot after the release at that gap, where the clamp works, each above its own level
    set step_start [expr {$release + 0.1e-6 + $gap}]
    set column g[expr {[lsearch -exact $gaps $gap] + 1}]
    set release_model [expr {[model::highest [dict get $sweep scale] [dict get $sweep $column] $release $step_start \
        "gap_model.dat, $column"] - [lindex [dict get $sweep level] end]}]
    set release_transistors [expr {[model::highest [dict get $table scale] [dict get $table vout] $release $step_start \
        gap_transistors.dat] - [dict get $op vout1]}]
    model::positive $release_transistors "the transistors' overshoot after the release"

    # Wake-up slew at 0.1 and 2 mA, the model from the state that power-down leaves
    # The slew is read once VOUT has passed half of its final value, because the model starts its
    # stage at full current while the transistors' tail mirror takes about 0.2 us to start.
    simulate wake_model
    simulate wake_transistors
    set table [measure::read_table wake_model.dat {vout1 vout3}]
    foreach k {1 3} {
        set vout [dict get $table vout$k]
        set model_slew($k) [model::slew [dict get $table scale] $vout 50e-9 0 [expr {0.5 * [lindex $vout end]}] \
            "wake_model.dat, vout$k"]
    }
    foreach k {1 3} {
        set table [measure::read_table wake$k.dat {vout}]
        measure::require_floor $table
        set vout [dict get $table vout]
        set transistor_slew($k) [model::slew [dict get $table scale] $vout 50e-9 1e-6 [expr {0.5 * [lindex $vout end]}] \
            wake$k.dat]
    }

    # Loop gain and the second pole on the transistors, and the zero with M_z in place and shorted
    simulate char_loop
    foreach k {1 3} {
        set loop [measure::read_table loop$k.dat {tv_db tv_deg ix_db ix_deg z_db z_deg}]
        lassign [model::loop_figures $loop] crossing($k) product($k) second($k)
    }
    set table [measure::read_table zero.dat {y1_re y1_im y3_re y3_im s1_re s1_im s3_re s3_im}]
    foreach k {1 3} {
        set zero($k) [model::zero_of $table y$k 2 1]
        set shorted($k) [model::zero_of $table s$k 1 0]
    }

    # The design's equations against the simulated figures
    # The simulated UGB is the loop gain times frequency at 100 kHz, where only the first pole has
    # acted, as the equation assumes. The crossing itself, which p2 pulls down, is printed beside it.
    set equation [model::equations $design]
    set comparisons {}
    foreach k {1 3} point {0m1 2m} {
        lappend comparisons ugb_$point [dict get $equation ugb] $product($k) 1e-6 mhz
        lappend comparisons p2_$point [dict get $equation p2_$k] $second($k) 1e-6 mhz
        lappend comparisons zero_shorted_$point [dict get $equation zero_shorted_$k] $shorted($k) 1e-6 mhz
        lappend comparisons zero_$point [dict get $equation zero_$k] $zero($k) 1e-6 mhz
        lappend comparisons sr_$point [dict get $equation sr] $transistor_slew($k) 1e-6 v_us
    }
    set equations [dict create equations_tolerance_pct $tolerance]
    set held 0
    foreach {name value simulated scale unit} $comparisons {
        lassign [model::compare $value $simulated $tolerance] error holds
        dict set equations ${name}_eq_$unit [expr {$value * $scale}]
        dict set equations ${name}_$unit [expr {$simulated * $scale}]
        dict set equations ${name}_err_pct $error
        dict set equations ${name}_ok $holds
        incr held $holds
    }
    dict set equations equations_held $held
    dict set equations equations_compared [expr {[llength $comparisons] / 5}]

    # The whole CDR record on the model
    set points [model::read_record $record]
    set last [lindex $points end 0]
    write_lines record.sp [list \
        ".model cdr filesource (file=\"$record\" amploffset=\[0\] amplscale=\[1\] timeoffset=0 timescale=1 timerelative=false amplstep=false)" \
        ".param record_end=$last"]
    simulate cdr_model
    set cdr [model::read_print cdr_model.txt {vout_min vout_max level_min level_max points stop lowest_time}]
    if {[dict get $cdr stop] < 0.999 * $last} {
        model::fail "cdr_model.sp stopped at [dict get $cdr stop] s of a $last s record"
    }
    set level [dict get $cdr level_max]
    if {$level - [dict get $cdr level_min] > 1e-3} {
        model::fail "the model's 0.1 mA level moved by more than 1 mV over the record"
    }

    # The record's window around the model's lowest output, on the model and on the transistors
    lassign [model::record_window $points [dict get $cdr lowest_time] 10e-6 2e-6] window window_start
    set window_end [lindex $window end 0]

    # Carry the last current on past the end, so that no breakpoint falls on the stop time
    lappend window [list [expr {$window_end + 1e-6}] [lindex $window end 1]]
    write_lines window.pwl [lmap point $window {format "%.9e %.9e" {*}$point}]
    write_lines window.sp [list \
        ".model window filesource (file=\"[file join [pwd] window.pwl]\" amploffset=\[0\] amplscale=\[1\] timeoffset=0 timescale=1 timerelative=false amplstep=false)" \
        ".csparam window_end=[format %.9g $window_end]"]
    simulate cdr_window_model
    simulate cdr_window_transistors
    set window_model [model::read_print cdr_window_model.txt {vout_min level stop}]
    set window_transistors [model::read_print cdr_window_transistors.txt {vout_min stop}]
    foreach result [list $window_model $window_transistors] deck {cdr_window_model cdr_window_transistors} {
        if {[dict get $result stop] < 0.999 * $window_end} {
            model::fail "$deck.sp stopped at [dict get $result stop] s of a $window_end s window"
        }
    }
    set window_model_drop [expr {[dict get $window_model level] - [dict get $window_model vout_min]}]
    set window_transistor_drop [model::positive [expr {[dict get $op vout1] - [dict get $window_transistors vout_min]}] \
        "the transistors' drop in the record's window"]

    # Print the figures
    dict set figures undershoot_mv [expr {1000 * $model_drop}]
    dict set figures transistor_undershoot_mv [expr {1000 * $transistor_drop}]
    dict set figures undershoot_err_pct [expr {abs([model::signed_error $model_drop $transistor_drop])}]
    dict set figures undershoot_signed_err_pct [model::signed_error $model_drop $transistor_drop]
    dict set figures transistor_vout_0m1_v [dict get $op vout1]
    dict set figures vout_0m1_v [lindex [dict get $sweep level] end]
    dict set figures gap_us [expr {1e6 * $gap}]
    dict set figures gap_undershoot_mv [expr {1000 * $gap_model_drop}]
    dict set figures gap_transistor_undershoot_mv [expr {1000 * $gap_transistor_drop}]
    dict set figures gap_err_pct [expr {abs([model::signed_error $gap_model_drop $gap_transistor_drop])}]
    dict set figures gap_signed_err_pct [model::signed_error $gap_model_drop $gap_transistor_drop]
    dict set figures release_overshoot_mv [expr {1000 * $release_model}]
    dict set figures transistor_release_overshoot_mv [expr {1000 * $release_transistors}]
    dict set figures release_signed_err_pct [model::signed_error $release_model $release_transistors]
    dict set figures cdr_undershoot_mv [expr {1000 * ($level - [dict get $cdr vout_min])}]
    dict set figures cdr_lowest_us [expr {1e6 * [dict get $cdr lowest_time]}]
    dict set figures cdr_window_us [expr {1e6 * $window_start}]
    dict set figures cdr_window_undershoot_mv [expr {1000 * $window_model_drop}]
    dict set figures cdr_window_transistor_undershoot_mv [expr {1000 * $window_transistor_drop}]
    dict set figures cdr_window_signed_err_pct [model::signed_error $window_model_drop $window_transistor_drop]
    dict set figures cdr_record_ms [expr {1e3 * $last}]
    foreach k {1 3} point {0m1 2m} {
        dict set figures model_sr_${point}_v_us [expr {1e-6 * $model_slew($k)}]
        dict set figures model_sr_${point}_signed_err_pct [model::signed_error $model_slew($k) $transistor_slew($k)]
        dict set figures crossing_${point}_mhz [expr {1e-6 * $crossing($k)}]
    }
    dict for {name value} [dict merge $figures $equations] {
        puts "$name = [format %.6g $value]"
    }
}

try {
    main
} trap MEASURE {message} {
    puts stderr "model bench: $message"
    exit 1
} on error {message} {
    puts stderr "model bench: [lindex [split $message \n] 0]"
    exit 1
}
