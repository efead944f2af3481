# Netlist labels for make sim

# Name the netlist that one figure of a bench came from
# The model bench characterises and runs the extracted leaves as well as the model, so its figures
# are labelled one by one.
proc view {bench schematic figure} {
    if {$schematic} {
        return "schematic"
    }
    if {$bench ne "model"} {
        return "extracted leaves"
    }
    if {[string match *_err_pct $figure]} {
        return "model against extracted leaves"
    }
    if {$figure in {undershoot_mv gap_undershoot_mv cdr_undershoot_mv vout_0m1_v gap_us cdr_record_ms}} {
        return "model"
    }
    return "extracted leaves"
}

# Split a figure line into its head and its figures, or return an empty list for any other line
proc figure_line {line} {
    if {![regexp {^([^:]+): (.*)$} $line -> head rest]} {
        return {}
    }
    set figures {}
    foreach piece [split [regsub -all {, (?=\w+=)} $rest \x01] \x01] {
        if {![regexp {^(\w+)=(\S.*)$} $piece -> name value]} {
            return {}
        }
        lappend figures $name $value
    }
    return [list $head $figures]
}

# Check the arguments, which are those of signoff sim
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/sim_views.tcl CONFIG BENCH \[signoff sim options\]"
    exit 2
}
set bench [lindex $argv 1]
set schematic [expr {"--schematic" in $argv}]

# Run the bench and label each figure as it is printed
set channel [open |[list signoff sim {*}$argv 2>@1] r]
while {[gets $channel line] >= 0} {
    set parsed [figure_line $line]
    if {![llength $parsed] || ![string match "$bench *" $line]} {
        puts $line
        flush stdout
        continue
    }
    lassign $parsed head figures
    puts "$head:"
    foreach {name value} $figures {
        # Keep signoff's count of the figures that it left out of a long line
        set more {}
        regexp {^(\S+) and (\d+) more$} $value -> value more
        puts [format "    %-40s %s" "$name = $value" [view $bench $schematic $name]]
        if {$more ne ""} {
            puts "    and $more more figures, not printed by signoff sim"
        }
    }
    flush stdout
}

# Pass on the exit status of signoff
if {[catch {close $channel} message options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        exit [lindex $code 2]
    }
    puts stderr "sim_views.tcl: $message"
    exit 1
}
