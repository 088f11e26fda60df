# merges the parallel fingers of an extracted netlist into m=N mult=N instances
#   tclsh tools/merge_fingers.tcl extracted.spice merged.spice
#
# Fingers merge when model, gate, bulk, w and l agree and their two diffusions
# sit on the same nets with the same junction area and perimeter on each, in
# either order. mult keeps the mismatch of N separate units, because the kit
# divides its sigma by sqrt(l*w*mult). Every other line is copied unchanged.

package require Tcl 8.6

namespace eval merge {
    variable fet_pattern {^sky130_fd_pr__[np]fet_}
    variable fet_keys {ad pd as ps w l}
}

# a SPICE number with an optional scale suffix, as Magic writes it
proc merge::number {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} \
            $text -> mantissa suffix]} {
        error "merge: '$text' is not a number"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "merge: '$text' has an unknown scale"
}

# instance name, terminals, model and parameters of a MOSFET line
proc merge::fet {line} {
    variable fet_keys
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} {
        error "merge: too few fields in '$line'"
    }
    lassign $words name drain gate source bulk model
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z]+)=(\S+)$} $word -> key value]} {
            error "merge: '$word' is not key=value in '$line'"
        }
        if {$key ni $fet_keys} {
            error "merge: parameter $key of $name is not one that the merge knows"
        }
        if {[dict exists $parameters $key]} {
            error "merge: $key is given twice in $name"
        }
        dict set parameters $key [number $value]
    }
    foreach key $fet_keys {
        if {![dict exists $parameters $key]} {
            error "merge: $name has no $key"
        }
    }
    return [list $name $drain $gate $source $bulk $model $parameters]
}

# what two fingers must share: the drain and source sides are sorted, so a
# finger drawn the other way round merges too
proc merge::key {fet} {
    lassign $fet name drain gate source bulk model parameters
    set sides [lsort [list \
        [list $drain [dict get $parameters ad] [dict get $parameters pd]] \
        [list $source [dict get $parameters as] [dict get $parameters ps]]]]
    return [list $model $gate $bulk [dict get $parameters w] [dict get $parameters l] $sides]
}

# the merged netlist as text
proc merge::netlist {text} {
    variable fet_pattern
    set text [regsub -all {\n\+} $text " "]
    set out {}
    set groups [dict create]
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        set first [string index $trimmed 0]
        if {$trimmed eq "" || $first in {* .} || [string match -nocase {[cr]*} $trimmed]} {
            lappend out [list text $line]
            continue
        }
        if {![string match -nocase {x*} $trimmed]} {
            error "merge: unexpected line '$line'"
        }
        set words [regexp -all -inline {\S+} $trimmed]
        if {[llength $words] >= 6 && [regexp $fet_pattern [lindex $words 5]]} {
            set fet [fet $trimmed]
            set key [merge::key $fet]
            if {[dict exists $groups $key]} {
                dict set groups $key count [expr {[dict get $groups $key count] + 1}]
            } else {
                dict set groups $key [dict create line $trimmed count 1]
                lappend out [list fet $key]
            }
            continue
        }
        lappend out [list text $line]
    }

    set lines {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "text"} {
            lappend lines $value
            continue
        }
        set count [dict get $groups $value count]
        set line [dict get $groups $value line]
        if {$count > 1} {
            append line " m=$count mult=$count"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc merge::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh tools/merge_fingers.tcl extracted.spice merged.spice"
    }
    lassign $arguments source target
    if {![file readable $source]} {
        error "merge: cannot read $source"
    }
    set handle [open $source r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.subckt\s} $text]} {
        error "merge: $source holds no subcircuit"
    }
    set merged [merge::netlist $text]
    set handle [open $target w]
    puts $handle "* parallel fingers merged by tools/merge_fingers.tcl from $source"
    puts -nonewline $handle $merged
    if {![string match *\n $merged]} {
        puts $handle ""
    }
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {merge::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
