# load argument check for make sim

set usage "make sim: LOAD must be a current from 0.1m to 2m (for example 0.1m, 500u, 2m)"

# read the value with its unit
if {[llength $argv] != 1 || ![regexp {^([0-9]+(\.[0-9]*)?)(m|u)$} [lindex $argv 0] -> number - unit]} {
    puts stderr "$usage; got '[join $argv]'"
    exit 2
}
set amps [expr {$number * ($unit eq "m" ? 1e-3 : 1e-6)}]

# hold it to the specified load range
if {$amps < 0.1e-3 * (1 - 1e-9) || $amps > 2e-3 * (1 + 1e-9)} {
    puts stderr "$usage; got [lindex $argv 0]"
    exit 2
}
