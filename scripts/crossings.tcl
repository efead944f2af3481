# Crossing corner runs

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/command.tcl

set config [expr {[llength $argv] > 0 ? [lindex $argv 0] : "benches/crossings.toml"}]
set record [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc/crossings.md"}]
set runs_folder build/signoff/crossings

# Keep at most 3 ngspice runs going at once, because the machine is shared.
set cores 3

# Benches, run at the loads that their rows name
# ac is given no --at, so signoff runs the rows' own loads (0.1 and 2 mA). With --at iload=0.1m
# it would also judge the psrr row, which is defined at 2 mA, at 0.1 mA.
set plan {dc ac step wake rewake pd tran clamp windows uvlo powerup onset en}

# Read the crossing corners from the configuration
proc read_corners {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set corners {}
    set inside 0
    foreach line $lines {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*} $line]} {
            if {$inside} { lappend corners $current }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$inside} { lappend corners $current }
    return $corners
}

# Run one bench at one corner and sort what signoff printed
proc run_bench {config corner bench arguments out} {
    global cores
    set command [list signoff sim $config $bench --corner $corner -j $cores --out $out {*}$arguments]
    lassign [run_command $command] status output

    set figures {}
    set verdicts {}
    set notes {}
    set source {}
    set errors {}
    foreach line [split $output \n] {
        set line [string trimright $line]
        if {$line eq {}} continue
        if {[regexp {^row \S+, } $line]} {
            lappend verdicts $line
        } elseif {[regexp {^Not a sign-off\. (.*); runs in } $line -> source]} {
        } elseif {[string match "$bench $corner*" $line]} {
            # signoff ends a long line with a count of the figures that it left out
            set more {}
            regexp {^(.*) and (\d+) more$} $line -> line more
            if {[regexp {^\S+ \S+(( [^:]*)?): ([\w.]+=\S+(, [\w.]+=\S+)*)$} $line -> conditions - printed]} {
                if {$more ne {}} {
                    append printed " and $more more"
                }
                lappend figures [list [string trim $conditions] $printed]
            } else {
                lappend errors $line
            }
        } elseif {[regexp -nocase {error|failed|cannot|not found|timed out} $line]} {
            lappend errors $line
        } else {
            lappend notes $line
        }
    }

    # Judge the run itself, leaving the rows to signoff
    # signoff sim also exits with 1 when a row is missed, so a non-zero status alone counts as
    # a failure only when no missed row explains it.
    set missed [expr {[lsearch -regexp $verdicts {^row \S+, missed }] >= 0}]
    set failure {}
    if {[llength $errors]} {
        set failure [lindex $errors 0]
    } elseif {![llength $figures]} {
        set failure [expr {[llength $notes] ? [lindex $notes 0] : "signoff sim printed no figures"}]
    } elseif {$status != 0 && !($status == 1 && $missed)} {
        set failure "signoff sim exited with status $status and no missed row"
    }
    return [dict create figures $figures verdicts $verdicts notes $notes \
                source $source failure $failure]
}

# Escape a line for a Markdown table cell
proc cell {text} {
    return [string map {| \\|} $text]
}

# Describe a corner in words
proc describe {corner} {
    set process [dict get $corner process]
    set words [dict get {ss slow ff fast tt typical sf slow-fast fs fast-slow} $process]
    set text "[string totitle $words] devices ($process) at [dict get $corner temp] C and [dict get $corner vdd] V"
    if {[dict exists $corner res]} {
        set res [dict get $corner res]
        set cap [dict get $corner cap]
        if {$res eq $cap} {
            append text ", resistors and capacitors $res"
        } else {
            append text ", resistors $res, capacitors $cap"
        }
    } else {
        append text ", typical resistors and capacitors"
    }
    return "$text."
}

# Pick the corners that the locked limits do not define
set locked {}
foreach corner [read_corners signoff/farrail.limits.toml] {
    lappend locked [dict get $corner name]
}
set crossings {}
foreach corner [read_corners $config] {
    if {[dict get $corner name] ni $locked} { lappend crossings $corner }
}
if {![llength $crossings]} {
    puts stderr "crossings: $config defines no corner beyond the locked ones"
    exit 2
}

# Start from empty run folders
file delete -force $runs_folder
file mkdir $runs_folder

# Run every bench at every crossing
set total 0
foreach corner $crossings {
    incr total [llength $plan]
}
puts "crossings: $total runs of $config, with at most $cores ngspice runs at a time"

set count 0
set failed 0
set results {}
set sources {}
set date [clock format [clock seconds] -format %Y-%m-%d]
foreach corner $crossings {
    set name [dict get $corner name]
    foreach bench $plan {
        incr count

        # Leave out mismatch where a row has samples, and take the windows from the schematic, whose devices they probe by name
        switch -- $bench {
            dc - uvlo - onset { set arguments {--samples 0} }
            windows { set arguments --schematic }
            default { set arguments {} }
        }

        set result [run_bench $config $name $bench $arguments [file join $runs_folder $name $bench]]
        dict lappend results $name [list $bench $result]

        set source [dict get $result source]
        if {$source ne {} && $source ni $sources} { lappend sources $source }

        set rows [llength [dict get $result verdicts]]
        set missed [llength [lsearch -all -regexp [dict get $result verdicts] {^row \S+, missed}]]
        set failure [dict get $result failure]
        if {$failure ne {}} {
            incr failed
            puts "\[$count/$total\] $name $bench: FAILED: $failure"
        } else {
            puts "\[$count/$total\] $name $bench: ran, $rows judged, $missed missed"
        }
    }
}

# Write the record
set lines {}
lappend lines "<!-- Generated by scripts/crossings.tcl via `make crossings`. Edits are lost on the next run. -->"
lappend lines "# farrail crossing corners"
lappend lines ""
lappend lines "The sign-off corners pair each end of the process with the supply end that is hardest for\
it. The crossing corners below pair it with the other end of the supply, or pair the devices of one\
end with the resistors and capacitors of the other. The specification asks for each block's shortest\
bench to be run once at these crossings, outside CI, before the corners count as closed. The reason\
for each crossing's temperature and supply is given beside its corner in $config."
lappend lines ""
if {[llength $sources] == 1} {
    set origin "signoff's own lines name the source as \"[lindex $sources 0]\""
} elseif {[llength $sources]} {
    set origin "signoff's own lines name these sources: \"[join $sources {", "}]\""
} else {
    set origin "signoff named no source, since no run finished"
}
lappend lines "This record was made by `make crossings` on $date from the corners of\
$config. Every figure comes from ngspice through `signoff sim`, and $origin.\
Each bench ran once with the fixed seed and no mismatch samples, at the loads and supply ends that\
its rows name (shown under Conditions) and otherwise at the crossing's own supply and the bench's\
own load. Because dc, uvlo and onset run with `--samples 0`, signoff leaves out the rows that are\
defined with samples, so those benches show figures with no such row judged. The windows bench runs on the schematic, because it\
probes the error amplifier's devices by name, and judges no row. The verdict lines are signoff's own, copied as it\
printed them. You can find each run's deck and logs in $runs_folder."
lappend lines ""

# Summary table
lappend lines "## Summary"
lappend lines ""
lappend lines "| Crossing | Process | Temperature | Supply | Resistors, capacitors | Runs failed | Rows missed |"
lappend lines "|---|---|---|---|---|---|---|"
foreach corner $crossings {
    set name [dict get $corner name]
    set broken 0
    set missed {}
    foreach entry [dict get $results $name] {
        lassign $entry bench result
        if {[dict get $result failure] ne {}} { incr broken }
        foreach line [dict get $result verdicts] {
            if {[regexp {^row (\S+), missed} $line -> row]} { lappend missed "$row ($bench)" }
        }
    }
    set passives [expr {[dict exists $corner res] ? "[dict get $corner res], [dict get $corner cap]" : "typical"}]
    set missed [expr {[llength $missed] ? [join $missed ", "] : "none"}]
    lappend lines "| $name | [dict get $corner process] | [dict get $corner temp] C | [dict get $corner vdd] V\
| $passives | $broken | [cell $missed] |"
}
lappend lines ""

# Figures and verdicts of each crossing
foreach corner $crossings {
    set name [dict get $corner name]
    lappend lines "## $name"
    lappend lines ""
    lappend lines [describe $corner]
    lappend lines ""
    lappend lines "| Bench | Conditions | Figures |"
    lappend lines "|---|---|---|"
    foreach entry [dict get $results $name] {
        lassign $entry bench result
        set failure [dict get $result failure]
        if {$failure ne {}} {
            lappend lines "| $bench | | failed: [cell $failure] |"
        }
        foreach figure [dict get $result figures] {
            lassign $figure conditions printed
            lappend lines [string map {"|  |" "| |"} "| $bench | [cell $conditions] | [cell $printed] |"]
        }
    }
    lappend lines ""
    lappend lines "| Bench | Verdict |"
    lappend lines "|---|---|"
    foreach entry [dict get $results $name] {
        lassign $entry bench result
        set verdicts [dict get $result verdicts]
        if {![llength $verdicts]} {
            lappend lines "| $bench | no row judged |"
        }
        foreach line $verdicts {
            lappend lines "| $bench | [cell $line] |"
        }
    }
    set notes {}
    foreach entry [dict get $results $name] {
        lassign $entry bench result
        foreach line [dict get $result notes] { lappend notes "- $bench: $line" }
    }
    if {[llength $notes]} {
        lappend lines ""
        lappend lines "signoff also printed:"
        lappend lines ""
        lappend lines {*}$notes
    }
    lappend lines ""
}

set handle [open $record w]
puts -nonewline $handle [join $lines \n]
close $handle

# Report the outcome
if {$failed} {
    puts "crossings: $failed of $total runs failed; $record lists them"
    exit 1
}
puts "crossings: all $total runs finished; $record written"
