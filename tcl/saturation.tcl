package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval saturation {
    # kit MOSFETs, which sky130 wraps in subcircuits
    variable fet_pattern {^sky130_fd_pr__\w*[np]fet_}
}

proc saturation::read_text {path what} {
    if {![file readable $path]} {
        error "saturation: cannot read the $what at '$path'"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# logical lines, without comments
proc saturation::lines {text} {
    set text [regsub -all {\n[ \t]*\+} [string map {\r ""} $text] " "]
    set out {}
    foreach line [split $text \n] {
        set line [string trim [regsub {(\s\$\s|;).*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        lappend out $line
    }
    return $out
}

# element lines of one subcircuit
proc saturation::body {text cell} {
    set cell [string tolower $cell]
    set body {}
    set found 0
    set inside 0
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "saturation: subcircuit $cell holds a nested .subckt"
            }
            if {[lindex $words 1] eq $cell} {
                if {$found} {
                    error "saturation: subcircuit $cell is defined twice"
                }
                set found 1
                set inside 1
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend body $line
        }
    }
    if {!$found} {
        error "saturation: no subcircuit $cell"
    }
    if {$inside} {
        error "saturation: subcircuit $cell has no .ends"
    }
    return $body
}

# name, nodes and model of an element line
proc saturation::positional {line} {
    set line [regsub -all {\s*=\s*} [string tolower $line] "="]
    set words {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {$word eq "params:"} {
            break
        }
        if {[string first = $word] < 0} {
            lappend words $word
        }
    }
    return $words
}

# kit MOSFETs of one subcircuit, in lower case as ngspice reads them
proc saturation::fets {text cell} {
    variable fet_pattern
    set fets {}
    set names {}
    foreach line [body $text $cell] {
        set words [positional $line]
        if {![string match {[xm]*} [lindex $words 0]] || [llength $words] < 2} {
            continue
        }
        set model [lindex $words end]
        if {![regexp $fet_pattern $model]} {
            continue
        }
        set name [lindex $words 0]
        if {[llength $words] != 6} {
            error "saturation: MOSFET $name of $cell has [expr {[llength $words] - 2}] terminals, not 4: '$line'"
        }
        if {$name in $names} {
            error "saturation: instance $name appears twice in $cell"
        }
        lappend names $name
        lassign $words name drain gate source bulk model
        lappend fets [dict create name $name drain $drain gate $gate source $source bulk $bulk model $model]
    }
    return $fets
}

# instance names of child inside parent
proc saturation::instances {text parent child} {
    set child [string tolower $child]
    set found {}
    foreach line [body $text $parent] {
        set words [positional $line]
        if {[string match x* [lindex $words 0]] && [lindex $words end] eq $child} {
            lappend found [lindex $words 0]
        }
    }
    return $found
}

# an extraction may swap drain and source, so the pair is unordered
proc saturation::key {fet} {
    list [dict get $fet model] [dict get $fet gate] [dict get $fet bulk] \
        [lsort [list [dict get $fet drain] [dict get $fet source]]]
}

proc saturation::dummy {fet} {
    expr {[dict get $fet drain] eq [dict get $fet source]}
}

# gate on drain or source: saturated by construction, since vds equals vgs
proc saturation::diode {fet} {
    set gate [dict get $fet gate]
    expr {$gate eq [dict get $fet drain] || $gate eq [dict get $fet source]}
}

proc saturation::excluded {name patterns} {
    foreach pattern $patterns {
        if {[string match -nocase $pattern $name]} {
            return 1
        }
    }
    return 0
}

# simulated MOSFETs of a block onto its schematic devices by terminals. Several
# instances may map to one device (fingers with unequal junction areas), and
# schematic devices on the same terminals become one device named a+b. With
# diodes 0, diode-connected devices are left out too. Returns a dict of judged
# ({instance device} pairs), fets, left_out and dummies.
proc saturation::map {simulated schematic patterns block {diodes 1}} {
    set groups [dict create]
    foreach fet $schematic {
        dict lappend groups [key $fet] [dict get $fet name]
    }
    set unused {}
    foreach pattern $patterns {
        set hit 0
        foreach fet $schematic {
            if {[string match -nocase $pattern [dict get $fet name]]} {
                set hit 1
            }
        }
        if {!$hit} {
            lappend unused $pattern
        }
    }
    if {[llength $unused]} {
        error "saturation: the rule leaves out [join $unused {, }] of $block, which names no schematic MOSFET; change the rule"
    }

    set judged {}
    set left_out {}
    set dummies {}
    set unmatched {}
    set by_instance [dict create]
    set matched [dict create]
    foreach fet $simulated {
        set instance [dict get $fet name]
        dict set by_instance $instance $fet
        if {[dummy $fet]} {
            lappend dummies $instance
            continue
        }
        set key [key $fet]
        if {![dict exists $groups $key]} {
            lappend unmatched "$instance ([dict get $fet model] d [dict get $fet drain] g [dict get $fet gate] s [dict get $fet source] b [dict get $fet bulk])"
            continue
        }
        set names [dict get $groups $key]
        set out {}
        foreach name $names {
            lappend out [excluded $name $patterns]
        }
        if {[llength [lsort -unique $out]] > 1} {
            error "saturation: $instance of $block matches [join $names {, }], which share their terminals, and the rule leaves out only some of them"
        }
        foreach name $names {
            dict set matched $name 1
        }
        if {[lindex $out 0] || (!$diodes && [diode $fet])} {
            lappend left_out $instance
        } else {
            lappend judged [list $instance [join $names +]]
        }
    }
    if {[llength $unmatched]} {
        error "saturation: [llength $unmatched] simulated MOSFET(s) of $block match no schematic device: [join $unmatched {; }]"
    }
    set missing {}
    foreach fet $schematic {
        set name [dict get $fet name]
        if {![excluded $name $patterns] && ($diodes || ![diode $fet]) && ![dict exists $matched $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "saturation: schematic device(s) [join $missing {, }] of $block match no simulated MOSFET"
    }
    if {[llength $judged] == 0} {
        error "saturation: no device of $block is in the rule"
    }
    dict create judged $judged fets $by_instance left_out $left_out dummies $dummies
}

# the kit's subcircuit holds its transistor as m<model>
proc saturation::probe {path fet quantity} {
    return "@m.$path.[dict get $fet name].m[dict get $fet model]\[$quantity\]"
}

# ngspice gives a pfet's vds and vdsat as magnitudes, and a swapped device has
# a negative vds
proc saturation::margin {vds vdsat} {
    set vds [measure::number $vds "vds"]
    set vdsat [measure::number $vdsat "vdsat"]
    expr {abs($vds) - abs($vdsat)}
}

# smallest margin, the first of equals
proc saturation::worst {records} {
    if {[llength $records] == 0} {
        error "saturation: no margins to pick from"
    }
    set worst {}
    foreach record $records {
        foreach key {device level margin} {
            if {![dict exists $record $key]} {
                error "saturation: a margin record has no $key: $record"
            }
        }
        set margin [measure::number [dict get $record margin] "margin of [dict get $record device]"]
        if {$worst eq "" || $margin < [dict get $worst margin]} {
            set worst $record
        }
    }
    return $worst
}

# worst record of each device, smallest margin first
proc saturation::by_device {records} {
    set devices [dict create]
    foreach record $records {
        dict lappend devices [dict get $record device] $record
    }
    set out {}
    foreach device [lsort [dict keys $devices]] {
        lappend out [worst [dict get $devices $device]]
    }
    lsort -command [list apply {{a b} {
        set ma [dict get $a margin]; set mb [dict get $b margin]
        expr {$ma < $mb ? -1 : $ma > $mb ? 1 : 0}
    }}] $out
}

# worst record of one device at one level, or none
proc saturation::at_level {records device level} {
    set picked {}
    foreach record $records {
        if {[dict get $record device] eq $device && [dict get $record level] == $level} {
            lappend picked $record
        }
    }
    if {[llength $picked] == 0} {
        return ""
    }
    worst $picked
}

# ngspice falls back to a transient when gmin and source stepping both fail,
# and goes on without an error
proc saturation::op_fallback {log} {
    foreach line [split $log \n] {
        if {[regexp -nocase {transient op} $line]} {
            return [string trim $line]
        }
    }
    return ""
}
