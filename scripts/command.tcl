# Command runner for the scripts

# Run a command with its stderr merged, as {status output}
# A command that exits non-zero gives its exit status; one that could not run at all gives -1,
# with the reason as its output.
proc run_command {command} {
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list -1 $output]
        }
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}
