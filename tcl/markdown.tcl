package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval markdown {}

proc markdown::table {header rows} {
    set lines [list "| [join [lmap cell $header {cell $cell}] { | }] |" \
        "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "markdown: a row has [llength $row] cells under [llength $header] headings: $row"
        }
        lappend lines "| [join [lmap item $row {cell $item}] { | }] |"
    }
    join $lines \n
}

proc markdown::cell {text} {
    string map [list | \\| \n " "] $text
}

# a figure in plain notation down to 1e-4: four significant digits from 1 up,
# three below
proc markdown::figure {value} {
    set value [measure::number $value "figure"]
    set size [expr {abs($value)}]
    if {$size == 0} {
        return 0
    } elseif {$size >= 1000} {
        return [format %.0f $value]
    } elseif {$size >= 100} {
        return [format %.1f $value]
    } elseif {$size >= 10} {
        return [format %.2f $value]
    } elseif {$size >= 1} {
        return [format %.3f $value]
    } elseif {$size >= 1e-4} {
        set decimals [expr {2 - int(floor(log10($size)))}]
        return [format %.${decimals}f $value]
    }
    format %.3g $value
}

# fixed decimals, for columns of a budget
proc markdown::fixed {value {digits 3}} {
    format %.${digits}f [measure::number $value "figure"]
}

proc markdown::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# words of a list joined as in a sentence: "a", "a and b", "a, b and c"
proc markdown::series {words} {
    if {[llength $words] == 0} {
        error "markdown: no words to join"
    }
    if {[llength $words] == 1} {
        return [lindex $words 0]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}
