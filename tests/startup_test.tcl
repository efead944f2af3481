# Start-up figure tests

package require tcltest
namespace import ::tcltest::test
tcltest::configure -verbose {pass error} {*}$argv

set root [pwd]
set script [file join $root benches post figures.tcl]
set tclsh [info nameofexecutable]
unset -nocomplain env(SIGNOFF_DIR)

# Make a scratch folder for each case
set scratch [tcltest::makeDirectory startup_cases]
set serial 0

proc folder {} {
    global scratch serial
    set path [file join $scratch case[incr serial]]
    file mkdir $path
    return $path
}

# Write a table the way wrdata lays it out, keeping garbled fields as given
proc write_table {folder name header rows} {
    set channel [open [file join $folder $name] w]
    puts $channel " [join [lmap word $header {format %-15s $word}] { }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {
            if {[string is double -strict $value] && ![string match -nocase *nan* $value]} {
                format %.8e $value
            } else {
                set value
            }
        }] { }]"
    }
    close $channel
}

# Run the script on a folder, giving its figures or its exit status and message
proc figures {bench folder} {
    global tclsh script
    if {[catch {exec $tclsh $script $bench $folder 2>@1} output options]} {
        set code [dict get $options -errorcode]
        return [list failed [lindex $code end] [string trim $output]]
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name [format %.4f $value]
        }
    }
    return $result
}

# Report whether a run failed with exit 1 and a message matching a pattern
proc failure {bench folder pattern} {
    set result [figures $bench $folder]
    return [expr {[lindex $result 0] eq "failed" && [lindex $result 1] == 1 && [regexp $pattern [lindex $result 2]]}]
}

# Supply ramp 0 to 1.8 V in 10 us; GATE follows VIN until VIN passes 1.5 V, then falls away from
# it at twice VIN's rate past 1.5 V, so it leaves VIN by 0.2 V at VIN = 1.6 V; VOUT is 20 mV until then
proc powerup_rows {peaks} {
    set rows {}
    for {set k 0} {$k <= 300} {incr k} {
        set t [expr {$k * 0.05e-6}]
        set vin [expr {min(1.8, 0.18e6 * $t)}]
        set gate [expr {$vin > 1.5 ? $vin - 2 * ($vin - 1.5) : $vin}]
        set vout [expr {$vin > 1.6 ? 1.2 : 0.02}]
        foreach {at peak} $peaks {
            if {abs($t - $at) < 1e-9} {
                set vout $peak
            }
        }
        lappend rows [list $t $vout $vin $gate]
    }
    return $rows
}

test powerup-1 {powerup: peak and release supply} -body {
    set folder [folder]
    write_table $folder powerup.dat {time vout vin gate} [powerup_rows {10e-6 1.25 12e-6 1.23}]
    figures powerup $folder
} -result {vout_peak_v 1.2500 vin_release_v 1.6000 vout_held_v 0.0200}

test powerup-2 {powerup: the later of two peaks is the higher} -body {
    set folder [folder]
    write_table $folder powerup.dat {time vout vin gate} [powerup_rows {10e-6 1.23 12e-6 1.25}]
    dict get [figures powerup $folder] vout_peak_v
} -result 1.2500

test powerup-3 {powerup: GATE never near VIN above 1 V means the regulator was not held off} -body {
    set folder [folder]
    set rows [lmap row [powerup_rows {}] {lreplace $row 3 3 0.0}]
    write_table $folder powerup.dat {time vout vin gate} $rows
    failure powerup $folder {not held off}
} -result 1

test powerup-4 {powerup: a missing file fails} -body {
    failure powerup [folder] {no such file}
} -result 1

test powerup-5 {powerup: a garbled field fails} -body {
    set folder [folder]
    set rows [powerup_rows {}]
    write_table $folder powerup.dat {time vout vin gate} [lreplace $rows 50 50 [lreplace [lindex $rows 50] 1 1 nan]]
    failure powerup $folder {non-numeric}
} -result 1

test powerup-6 {powerup: a missing column fails} -body {
    set folder [folder]
    write_table $folder powerup.dat {time vout vin} [lmap row [powerup_rows {}] {lrange $row 0 2}]
    failure powerup $folder {no column 'gate'}
} -result 1

# Supply 1.3 V to 1.65 V and back in 70 us; GATE away from VIN between 1.5 V rising and 1.44 V falling
proc uvlo_rows {} {
    set rows {}
    set on 0
    for {set k 0} {$k <= 700} {incr k} {
        set t [expr {$k * 0.1e-6}]
        set vin [expr {$t <= 35e-6 ? 1.3 + 1e4 * $t : 1.65 - 1e4 * ($t - 35e-6)}]
        set rising [expr {$t <= 35e-6}]
        set edge [expr {$rising ? 1.5 : 1.44}]
        set drive [expr {max(0.0, min(0.4, 2 * ($vin - $edge) + 0.2))}]
        lappend rows [list $t 0.0 $vin [expr {$vin - $drive}]]
    }
    return $rows
}

test uvlo-1 {uvlo: turn-on, turn-off and hysteresis} -body {
    set folder [folder]
    write_table $folder uvlo.dat {time vout vin gate} [uvlo_rows]
    figures uvlo $folder
} -result {von_v 1.5000 voff_v 1.4400 hysteresis_mv 60.0000}

test uvlo-2 {uvlo: a regulator that never turns off fails} -body {
    set folder [folder]
    set rows [lmap row [uvlo_rows] {
        lassign $row t vout vin gate
        if {$t > 35e-6} {
            set gate [expr {$vin - 0.4}]
        }
        list $t $vout $vin $gate
    }]
    write_table $folder uvlo.dat {time vout vin gate} $rows
    failure uvlo $folder {never returns}
} -result 1

test uvlo-3 {uvlo: a missing file fails} -body {
    failure uvlo [folder] {no such file}
} -result 1

# Sourced current 0 to 400 uA; VOUT flat at 1.2 V up to 150 uA, then 0.5 mV a uA, and the core
# sinking what passes 200 uA, so 10 uA is sunk 30 mV above the settled output
proc onset_rows {} {
    set rows {}
    for {set k 0} {$k <= 400} {incr k} {
        set source [expr {$k * 1e-6}]
        set vout [expr {1.2 + 0.5e-3 * max(0, $k - 150)}]
        lappend rows [list $source $vout [expr {max(0.0, $source - 200e-6)}]]
    }
    return $rows
}

test onset-1 {onset: known onset} -body {
    set folder [folder]
    write_table $folder onset.dat {isrc vout isink} [onset_rows]
    figures onset $folder
} -result {onset_mv 30.0000 vout_settled_v 1.2000}

test onset-2 {onset: a settled output outside the regulation band fails} -body {
    set folder [folder]
    write_table $folder onset.dat {isrc vout isink} [lmap row [onset_rows] {lreplace $row 1 1 [expr {[lindex $row 1] - 0.2}]}]
    failure onset $folder {not regulating}
} -result 1

test onset-3 {onset: a garbled field fails} -body {
    set folder [folder]
    set rows [onset_rows]
    write_table $folder onset.dat {isrc vout isink} [lreplace $rows 9 9 {9e-6 1.2 x}]
    failure onset $folder {non-numeric}
} -result 1

# EN 0 to 1.98 V in 396 steps; VOUT steps from 0 to 1.2 V between 0.7 and 0.8 V of EN; the supply
# current falls by 0.5 uA from EN = 1.62 V to 1.98 V
proc en_rows {} {
    set rows {}
    for {set k 0} {$k <= 396} {incr k} {
        set en [expr {$k * 0.005}]
        set vout [expr {$en < 0.7 ? 0.0 : ($en > 0.8 ? 1.2 : 12 * ($en - 0.7))}]
        set current [expr {70e-6 + ($en >= 1.62 ? 0.5e-6 * (1.98 - $en) / 0.36 : 0.5e-6)}]
        lappend rows [list $en $vout $current]
    }
    return $rows
}

test en-1 {en: thresholds and extra current} -body {
    set folder [folder]
    write_table $folder en.dat {en vout ivin} [en_rows]
    figures en $folder
} -result {vil_v 0.7100 vih_v 0.7970 ien_ua 0.5000}

test en-2 {en: a regulator that stays off fails} -body {
    set folder [folder]
    write_table $folder en.dat {en vout ivin} [lmap row [en_rows] {lreplace $row 1 1 0.0}]
    failure en $folder {not on}
} -result 1

test en-3 {en: a few pA below zero reads as zero} -body {
    set folder [folder]
    write_table $folder en.dat {en vout ivin} [lmap row [en_rows] {
        lreplace $row 2 2 [expr {[lindex $row 0] >= 1.7 ? 70.5e-6 + 3e-12 : 70.5e-6}]
    }]
    dict get [figures en $folder] ien_ua
} -result 0.0000

test en-4 {en: more current with EN at VIN fails} -body {
    set folder [folder]
    write_table $folder en.dat {en vout ivin} [lmap row [en_rows] {
        lreplace $row 2 2 [expr {70.5e-6 - [lindex $row 2] + 70.5e-6}]
    }]
    failure en $folder {more with EN at VIN}
} -result 1

# EN rises at 1 us; MIL dips to two minima and the core's sink current has two peaks
proc wake_rows {first second} {
    set rows {}
    for {set k 0} {$k <= 1200} {incr k} {
        set t [expr {$k * 10e-9}]
        set en [expr {$t >= 1e-6 ? 1.8 : 0.0}]
        set vout [expr {$t < 1e-6 ? 0.0 : min(1.2, 1.2e6 * ($t - 1e-6))}]
        set mil $vout
        set sink 0.0
        if {$k == 110} {
            lassign $first mil sink
        } elseif {$k == 130} {
            lassign $second mil sink
        }
        lappend rows [list $t $vout $en $mil $sink]
    }
    return $rows
}

test wake-1 {wake: MIL's lowest and the sink's peak, earlier extremes} -body {
    set folder [folder]
    write_table $folder wake.dat {time vout en mil isink} [wake_rows {-0.2 20e-6} {-0.1 10e-6}]
    set result [figures wake $folder]
    list [dict get $result mil_min_v] [dict get $result core_sink_peak_ua]
} -result {-0.2000 20.0000}

test wake-2 {wake: MIL's lowest and the sink's peak, later extremes} -body {
    set folder [folder]
    write_table $folder wake.dat {time vout en mil isink} [wake_rows {-0.1 10e-6} {-0.2 20e-6}]
    set result [figures wake $folder]
    list [dict get $result mil_min_v] [dict get $result core_sink_peak_ua]
} -result {-0.2000 20.0000}

test wake-3 {wake: a missing MIL column fails} -body {
    set folder [folder]
    write_table $folder wake.dat {time vout en isink} [lmap row [wake_rows {-0.2 20e-6} {-0.1 10e-6}] {lreplace $row 3 3}]
    failure wake $folder {no column 'mil'}
} -result 1

# Report and fail the run on any failed test
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed} {
    exit 1
}
