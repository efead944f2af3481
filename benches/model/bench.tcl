# farrail model bench

set root [pwd]
source [file join $root benches/post/measure.tcl]
source [file join $root benches/model/extract.tcl]

set decks {char_op char_dc char_ac step_transistors step_model gap_model gap_transistors cdr_model}
set gaps {0.2e-6 0.3e-6 0.5e-6 0.7e-6 1e-6 1.5e-6 2e-6 3e-6 5e-6 7e-6 10e-6 15e-6 20e-6}
set release 5e-6
set record [file join $root tests/cases/cdr_load.pwl]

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

# Write a file of SPICE lines
proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc main {} {
    global root decks gaps release record env

    # Take the corner from signoff
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} {
            model::fail "$name is not set; the model bench runs under signoff"
        }
    }
    if {![file isfile $record]} {
        model::fail "no CDR load record at $record; make cdr writes it"
    }
    cd $env(SIGNOFF_DIR)
    progress "corner $env(SIGNOFF_CORNER)"

    # Copy the decks beside the corner's netlist
    foreach deck $decks {
        file copy -force [file join $root benches/model $deck.sp] .
    }
    file copy -force [file join $root benches/fixture.sp] .
    write_lines corner.sp [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]

    # Characterise the blocks at this corner
    simulate char_op
    set op [model::read_row op.dat]
    set levels {}
    foreach k {1 2 3} {
        lappend levels ".param gate$k=[dict get $op gate$k] vout$k=[dict get $op vout$k] fb$k=[dict get $op fb$k]"
    }
    write_lines levels.sp $levels
    simulate char_dc
    simulate char_ac
    set dc [model::read_row dc.dat]
    set ac [measure::read_table ac.dat {gm_re y2_re y2_im icc2_im id2_im mil1_re mil1_im mil3_re mil3_im id1_re id3_re gds_re}]
    lassign [model::parameters $op $ac $dc $env(SIGNOFF_TEMP)] parameters figures
    model::card $parameters model.sp

    # Step 0.1 to 1 mA on the model and on the transistors
    simulate step_model
    simulate step_transistors
    set table [measure::read_table step_model.dat {vout iload}]
    set model_drop [lindex [measure::undershoot [dict get $table scale] [dict get $table vout] [dict get $table iload] step_model.dat] 1]
    set table [measure::read_table step_transistors.dat {vout iload}]
    set transistor_drop [lindex [measure::undershoot [dict get $table scale] [dict get $table vout] [dict get $table iload] step_transistors.dat] 1]
    model::positive $transistor_drop "the transistors' undershoot"

    # Release and second step: the worst gap on the model, then the transistors there
    simulate gap_model
    set sweep [measure::read_table gap_model.dat [concat level [lmap k [lsearch -all $gaps *] {string cat g [expr {$k + 1}]}]]]
    lassign [model::worst_gap $sweep $gaps $release] gap gap_model_drop
    write_lines gap.sp [list ".param gap=[format %.9g $gap]"]
    simulate gap_transistors
    set table [measure::read_table gap_transistors.dat {vout iload}]
    set gap_transistor_drop [lindex [model::drop_after_last_rise [dict get $table scale] [dict get $table vout] \
        [dict get $table iload] [dict get $op vout1] gap_transistors.dat] 1]
    model::positive $gap_transistor_drop "the transistors' drop at the worst gap"

    # The whole CDR record on the model
    set channel [open $record r]
    set last {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([-+0-9.eE]+)\s+[-+0-9.eE]+\s*$} $line -> time]} {
            set last $time
        }
    }
    close $channel
    if {$last eq ""} {
        model::fail "the CDR load record holds no points"
    }
    write_lines record.sp [list \
        ".model cdr filesource (file=\"$record\" amploffset=\[0\] amplscale=\[1\] timeoffset=0 timescale=1 timerelative=false amplstep=false)" \
        ".param record_end=$last"]
    simulate cdr_model
    set cdr [model::read_print cdr_model.txt {vout_min vout_max level_min level_max points stop}]
    if {[dict get $cdr stop] < 0.999 * $last} {
        model::fail "cdr_model.sp stopped at [dict get $cdr stop] s of a $last s record"
    }
    set level [dict get $cdr level_max]
    if {$level - [dict get $cdr level_min] > 1e-3} {
        model::fail "the model's 0.1 mA level moved by more than 1 mV over the record"
    }

    # Print the figures
    dict set figures undershoot_mv [expr {1000 * $model_drop}]
    dict set figures transistor_undershoot_mv [expr {1000 * $transistor_drop}]
    dict set figures undershoot_err_pct [expr {100 * abs($model_drop - $transistor_drop) / $transistor_drop}]
    dict set figures transistor_vout_0m1_v [dict get $op vout1]
    dict set figures vout_0m1_v [lindex [dict get $sweep level] end]
    dict set figures gap_us [expr {1e6 * $gap}]
    dict set figures gap_undershoot_mv [expr {1000 * $gap_model_drop}]
    dict set figures gap_transistor_undershoot_mv [expr {1000 * $gap_transistor_drop}]
    dict set figures gap_err_pct [expr {100 * abs($gap_model_drop - $gap_transistor_drop) / $gap_transistor_drop}]
    dict set figures cdr_undershoot_mv [expr {1000 * ($level - [dict get $cdr vout_min])}]
    dict set figures cdr_record_ms [expr {1e3 * $last}]
    dict for {name value} $figures {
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
