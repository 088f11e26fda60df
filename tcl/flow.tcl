package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval flow {}

proc flow::read_report {path} {
    if {![file readable $path]} {
        error "flow: no report at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# slack report of flow/corners.tcl: a line "corner NAME setup|hold", then
# OpenSTA's slack_only table of each path group. Returns a dict from corner
# and check to the smallest slack of its groups.
proc flow::corner_slacks {path} {
    set groups [dict create]
    set key {}
    set row 0
    foreach line [split [read_report $path] \n] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [lindex $fields 0] eq "Group" || [string match --* $line]} {
            continue
        }
        if {[regexp {^corner (\S+) (setup|hold)$} [string trim $line] -> corner check]} {
            set key [list $corner $check]
            if {[dict exists $groups {*}$key]} {
                error "flow: $path has $corner $check twice"
            }
            dict set groups {*}$key {}
            continue
        }
        if {$key eq {} || [llength $fields] != 2} {
            error "flow: $path line $row is not a slack row: '[string trim $line]'"
        }
        dict set groups {*}$key [list {*}[dict get $groups {*}$key] \
            [measure::number [lindex $fields 1] "$path line $row"]]
    }

    set slacks [dict create]
    dict for {corner checks} $groups {
        dict for {check values} $checks {
            if {[llength $values] == 0} {
                error "flow: $path has no paths for $corner $check"
            }
            dict set slacks $corner $check [measure::worst_min $values]
        }
    }
    return $slacks
}

proc flow::worst_slack {slacks check corners} {
    set values {}
    foreach corner $corners {
        if {![dict exists $slacks $corner $check]} {
            error "flow: no $check slack at corner $corner"
        }
        lappend values [dict get $slacks $corner $check]
    }
    return [measure::worst_min $values]
}

# one value of a flat metrics file (logs/.../*.json)
proc flow::metric {path key} {
    set text [read_report $path]
    set pattern "\"[regsub -all {\W} $key {\\&}]\"\\s*:\\s*(\[^,\\s\}\]+)"
    if {![regexp $pattern $text -> value]} {
        error "flow: $path has no metric $key"
    }
    return [measure::number $value "$key in $path"]
}

# violations left by detailed routing: DRC markers of its last pass plus the
# nets that the antenna check after it flags
proc flow::violations {path} {
    set total 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        set value [metric $path $key]
        if {$value != round($value) || $value < 0} {
            error "flow: $key in $path is not a count: $value"
        }
        incr total [expr {round($value)}]
    }
    return $total
}
