package require Tcl 8.6

namespace eval logic {}

# reads the count from the log of the logic testbench. The testbench prints
# "failures = N" once, just before $finish, so a log without that line is a run
# that never reached its end.
proc logic::failures {path} {
    if {![file readable $path]} {
        error "logic: no log at $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set counts {}
    foreach line $lines {
        if {[regexp {^\s*failures\M} $line]} {
            if {![regexp {^failures = ([0-9]+)$} [string trimright $line] -> count]} {
                error "logic: garbled count in $path: '$line'"
            }
            lappend counts [scan $count %d]
        }
    }
    if {[llength $counts] == 0} {
        error "logic: $path has no failures line, the testbench never reached its end"
    }
    if {[llength $counts] > 1} {
        error "logic: $path has [llength $counts] failures lines"
    }
    return [lindex $counts 0]
}
