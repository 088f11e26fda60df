source [file join [file dirname [info script]] measure.tcl]

namespace eval record {}

# values of one row at one corner's mismatch samples, from a sign-off
# values.csv (row,where,value,unit,netlist with where as "CORNER sample K")
proc record::sample_values {path row corner} {
    if {![file readable $path]} {
        error "record: no values at $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "record: $path does not start with the values header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "record: $path has a line of [llength $fields] fields: $line"
        }
        lassign $fields name where value
        if {$name eq $row && [regexp "^$corner sample \[0-9\]+\$" $where]} {
            lappend values [measure::number $value "$row at $where"]
        }
    }
    if {[llength $values] == 0} {
        error "record: $path has no samples of $row at $corner"
    }
    return $values
}

proc record::rms {values} {
    set values [measure::numbers $values "values"]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    expr {sqrt($sum / [llength $values])}
}

# count draws of a normal distribution of zero mean, by Box-Muller on Tcl's
# seeded generator, so that a seed gives the same draws on every machine
proc record::normal_draws {count sigma seed} {
    if {![string is integer -strict $count] || $count < 1} {
        error "record: draw count must be a positive integer, got '$count'"
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "record: seed must be a positive integer, got '$seed'"
    }
    set sigma [measure::number $sigma "sigma"]
    expr {srand($seed)}
    set draws {}
    while {[llength $draws] < $count} {
        set u1 [expr {1.0 - rand()}]
        set u2 [expr {rand()}]
        set radius [expr {$sigma * sqrt(-2.0 * log($u1))}]
        lappend draws [expr {$radius * cos(2 * acos(-1) * $u2)}]
        lappend draws [expr {$radius * sin(2 * acos(-1) * $u2)}]
    }
    lrange $draws 0 [expr {$count - 1}]
}

# counts of values below each edge in turn, and above the last one
proc record::histogram {values edges} {
    set values [measure::numbers $values "values"]
    set edges [measure::numbers $edges "bin edges"]
    for {set i 1} {$i < [llength $edges]} {incr i} {
        if {[lindex $edges $i] <= [lindex $edges [expr {$i - 1}]]} {
            error "record: bin edges must rise"
        }
    }
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach value $values {
        set bin [llength $edges]
        for {set i 0} {$i < [llength $edges]} {incr i} {
            if {$value < [lindex $edges $i]} {
                set bin $i
                break
            }
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}
