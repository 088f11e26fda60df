package require Tcl 8.6

namespace eval spice {}

# reads "name = number" lines from ngspice output and returns a dict with each
# of the names asked for. A name that is missing, repeated or not a number fails.
proc spice::results {output names} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name in $names} {
                if {[dict exists $found $name]} {
                    error "spice: $name is printed twice"
                }
                if {![string is double -strict $value] || [string match -nocase *nan* $value] ||
                    [string match -nocase *inf* $value]} {
                    error "spice: $name is not a number: '$value'"
                }
                dict set found $name [expr {double($value)}]
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "spice: $name was not printed"
        }
    }
    return $found
}

# lines of ngspice output that void a run.
proc spice::failure {output} {
    foreach line [split $output \n] {
        if {[regexp -nocase {error|singular|timestep too small|no convergence|aborted|could not find} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# writes a deck into folder, runs ngspice on it there, and returns the values
# of names. A non-zero exit, an error line or a missing value fails.
proc spice::run {folder name text names} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set here [pwd]
    cd $folder
    # stdout line by line, so that a note on stderr cannot land inside a
    # printed value once the output outgrows the pipe's buffer
    set command [list ngspice -b $name.sp]
    if {[auto_execok stdbuf] ne ""} {
        set command [list stdbuf -oL {*}$command]
    }
    set failed [catch {exec {*}$command 2>@1} output]
    cd $here
    if {$failed} {
        set handle [open $log w]; puts $handle $output; close $handle
        error "spice: ngspice failed on $deck, see $log"
    }
    set handle [open $log w]; puts $handle $output; close $handle
    set problem [failure $output]
    if {$problem ne ""} {
        error "spice: $deck: $problem"
    }
    return [results $output $names]
}
