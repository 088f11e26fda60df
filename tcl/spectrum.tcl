package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# procedures on curves against frequency: noise densities, gains and the small
# curve tables that the noise bench leaves for the datasheet
namespace eval spectrum {}

# a frequency axis: at least two numbers, positive and rising
proc spectrum::axis {frequencies what} {
    set frequencies [measure::numbers $frequencies $what]
    if {[llength $frequencies] < 2} {
        error "spectrum: $what has fewer than two points"
    }
    set previous 0.0
    foreach f $frequencies {
        if {$f <= $previous} {
            error "spectrum: $what is not positive and rising at $f"
        }
        set previous $f
    }
    return $frequencies
}

# positive values of a curve on an axis, such as densities or magnitudes
proc spectrum::positive {values count what} {
    set values [measure::numbers $values $what]
    if {[llength $values] != $count} {
        error "spectrum: $what has [llength $values] points on an axis of $count"
    }
    foreach value $values {
        if {$value <= 0} {
            error "spectrum: $what holds $value, which has no logarithm"
        }
    }
    return $values
}

# a frequency on the axis. ngspice steps a dec sweep by repeated products,
# so its last point may miss the stop frequency in the tenth digit: an f
# within a millionth of an end is taken as that end.
proc spectrum::inside {frequencies f what} {
    set f [measure::number $f $what]
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$f < $first && $f >= $first * (1 - 1e-6)} {
        return $first
    }
    if {$f > $last && $f <= $last * (1 + 1e-6)} {
        return $last
    }
    if {$f < $first || $f > $last} {
        error "spectrum: $what $f is outside the axis $first to $last"
    }
    return $f
}

# index i of the segment [f(i), f(i+1)] that holds f, for an f on the axis
proc spectrum::segment {frequencies f} {
    set last [expr {[llength $frequencies] - 2}]
    for {set i 0} {$i < $last} {incr i} {
        if {$f <= [lindex $frequencies [expr {$i + 1}]]} {
            return $i
        }
    }
    return $last
}

# value of a positive curve at frequency f, interpolated as a straight line
# on log-log axes between the two points around it (a power law), which is
# how noise densities and gains run between the points of a dec sweep
proc spectrum::value_at {frequencies values f} {
    set frequencies [axis $frequencies "frequency axis"]
    set values [positive $values [llength $frequencies] "curve"]
    set f [inside $frequencies $f "frequency"]
    set i [segment $frequencies $f]
    set fa [lindex $frequencies $i]
    set fb [lindex $frequencies [expr {$i + 1}]]
    set va [lindex $values $i]
    set vb [lindex $values [expr {$i + 1}]]
    set share [expr {log($f / $fa) / log($fb / $fa)}]
    return [expr {exp(log($va) + $share * (log($vb) - log($va)))}]
}

# rms of a noise density (unit/rtHz) over the band f0 to f1: the root of the
# integral of its square, each segment of the power spectrum taken as the power
# law through its two ends, as ngspice integrates its own noise totals
proc spectrum::band_rms {frequencies densities f0 f1} {
    set frequencies [axis $frequencies "frequency axis"]
    set densities [positive $densities [llength $frequencies] "noise density"]
    if {[measure::number $f1 "band end"] <= [measure::number $f0 "band start"]} {
        error "spectrum: empty band $f0 to $f1"
    }
    set f0 [inside $frequencies $f0 "band start"]
    set f1 [inside $frequencies $f1 "band end"]
    set power 0.0
    for {set i 0} {$i < [llength $frequencies] - 1} {incr i} {
        set fa [lindex $frequencies $i]
        set fb [lindex $frequencies [expr {$i + 1}]]
        set low [expr {max($fa, $f0)}]
        set high [expr {min($fb, $f1)}]
        if {$high <= $low} {
            continue
        }
        set sa [expr {[lindex $densities $i] ** 2}]
        set sb [expr {[lindex $densities [expr {$i + 1}]] ** 2}]
        # S(f) = sa (f/fa)^slope on this segment
        set slope [expr {log($sb / $sa) / log($fb / $fa)}]
        if {abs($slope + 1.0) < 1e-9} {
            set part [expr {$sa * $fa * log($high / $low)}]
        } else {
            set part [expr {$sa * $fa / ($slope + 1.0) *
                (($high / $fa) ** ($slope + 1.0) - ($low / $fa) ** ($slope + 1.0))}]
        }
        set power [expr {$power + $part}]
    }
    return [expr {sqrt($power)}]
}

# a ratio of magnitudes in dB
proc spectrum::db {ratio} {
    set ratio [measure::number $ratio "ratio"]
    if {$ratio <= 0} {
        error "spectrum: a ratio of $ratio has no level in dB"
    }
    return [expr {20.0 * log10($ratio)}]
}

# magnitude of a complex value given as {re im}
proc spectrum::magnitude {pair} {
    if {[llength $pair] != 2} {
        error "spectrum: '$pair' is not a pair of real and imaginary parts"
    }
    lassign $pair re im
    return [expr {hypot([measure::number $re "real part"], [measure::number $im "imaginary part"])}]
}

# rejection of a supply in dB at each point of one axis: the gain from the
# input over the gain from the supply to the same output, each given as a list
# of {re im}. Positive where the supply reaches the output less than the input.
proc spectrum::rejection_db {input supply} {
    measure::same_length $input $supply "input and supply gains"
    if {[llength $input] == 0} {
        error "spectrum: no gains to compare"
    }
    set levels {}
    foreach a $input b $supply {
        set from_input [magnitude $a]
        set from_supply [magnitude $b]
        if {$from_supply == 0 || $from_input == 0} {
            error "spectrum: a gain of zero has no rejection in dB"
        }
        lappend levels [db [expr {$from_input / $from_supply}]]
    }
    return $levels
}

# largest relative difference of two positive curves on their own axes, at the
# points of the second: the first is interpolated there
proc spectrum::largest_difference {frequencies values other_frequencies other_values} {
    set other_frequencies [axis $other_frequencies "second frequency axis"]
    set other_values [positive $other_values [llength $other_frequencies] "second curve"]
    set worst 0.0
    foreach f $other_frequencies value $other_values {
        set here [value_at $frequencies $values $f]
        set worst [expr {max($worst, abs($here / $value - 1.0))}]
    }
    return $worst
}

# curve tables: a line of column names, then one line of numbers for each
# point, the first column the frequency in Hz. measure::read_wrdata reads them.

proc spectrum::write_curve {path names columns} {
    if {[llength $names] != [llength $columns] || [llength $names] < 2} {
        error "spectrum: a curve needs a name for each of at least two columns"
    }
    axis [lindex $columns 0] "frequency column of $path"
    set count [llength [lindex $columns 0]]
    foreach name $names column $columns {
        if {[llength [measure::numbers $column "column $name of $path"]] != $count} {
            error "spectrum: column $name of $path has [llength $column] points, not $count"
        }
    }
    set handle [open $path w]
    puts $handle [join $names " "]
    for {set i 0} {$i < $count} {incr i} {
        puts $handle [join [lmap column $columns {format %.6g [lindex $column $i]}] " "]
    }
    close $handle
    return $path
}

# the columns of a curve table as a list of lists, in the order of names,
# which must be exactly the table's columns; the first is a frequency axis
proc spectrum::read_curve {path names} {
    set table [measure::read_wrdata $path]
    if {[dict keys $table] ne $names} {
        error "spectrum: $path has the columns [dict keys $table], not $names"
    }
    set columns [lmap name $names {dict get $table $name}]
    axis [lindex $columns 0] "frequency column of $path"
    return $columns
}

# "name = value" lines, such as ngspice's print of a noise analysis's totals,
# as a dict; a name given twice or a value that is no number fails
proc spectrum::printed_values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[dict exists $found $name]} {
                error "spectrum: $name is given twice"
            }
            dict set found $name [measure::number $value $name]
        }
    }
    return $found
}

# poly resistors and their noise

# instance lines of a netlist whose subcircuit is one of the kit's
# high-resistance poly resistors (res_high_po, res_xhigh_po and their
# fixed-width forms), with continuation lines joined
proc spectrum::poly_instances {text} {
    regsub -all {\n\+} $text " " text
    set count 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $fields 0]]} {
            continue
        }
        foreach field [lrange $fields 1 end] {
            if {[regexp -nocase {^sky130_fd_pr__res_x?high_po(_\w+)?$} $field]} {
                incr count
                break
            }
        }
    }
    return $count
}

# the thermal noise that each resistor adds at the output over the band of a
# noise analysis, from its totals with a summary: a dict from the resistor's
# path to the value of onoise_total_r.PATH_thermal
proc spectrum::resistor_noise {values} {
    set found [dict create]
    dict for {name value} $values {
        if {[regexp {^onoise_total_r\.(\S+)_thermal$} $name -> path]} {
            dict set found $path [measure::number $value $name]
        }
    }
    return $found
}

# fails unless every poly resistor makes thermal noise: each is a head and a
# body in the kit's model, so the bodies with noise above zero must be at least
# as many as the instances, and the body of the named resistor must be one
proc spectrum::check_poly_noise {noise instances named} {
    set bodies 0
    dict for {path value} $noise {
        if {[string match *.rbody $path] && $value > 0} {
            incr bodies
        }
    }
    if {$instances < 1} {
        error "spectrum: the netlists hold no poly resistor"
    }
    if {![dict exists $noise $named.rbody] || [dict get $noise $named.rbody] <= 0} {
        error "spectrum: the poly resistor $named makes no thermal noise"
    }
    if {$bodies < $instances} {
        error "spectrum: $bodies poly resistor bodies make thermal noise, of $instances poly resistors"
    }
    return $bodies
}
