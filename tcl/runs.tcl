package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval runs {}

proc runs::read_text {path} {
    if {![file readable $path]} {
        error "runs: no file at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# values.csv

# fields of one csv line, where a quoted field may hold commas and doubled quotes
proc runs::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\"" && [string index $line [expr {$i + 1}]] eq "\""} {
                append field "\""
                incr i
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "runs: unbalanced quote in '$line'"
    }
    lappend fields $field
    return $fields
}

# the figures of a run as a list of dicts with keys row, where, value, unit
# and netlist
proc runs::read_values {path} {
    set lines [split [string trim [read_text $path]] \n]
    set header {row where value unit netlist}
    if {[csv_fields [string trim [lindex $lines 0]]] ne $header} {
        error "runs: $path does not begin with the columns [join $header ,]"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv_fields [string trimright $line \r]]
        if {[llength $fields] != 5} {
            error "runs: $path line $number has [llength $fields] fields, expected 5"
        }
        set record [dict create]
        foreach key $header field $fields {
            dict set record $key $field
        }
        dict set record value [measure::number [dict get $record value] "$path line $number"]
        lappend records $record
    }
    if {[llength $records] == 0} {
        error "runs: $path holds no figures"
    }
    return $records
}

proc runs::values {out config} {
    read_values [file join $out $config spec values.csv]
}

proc runs::has_row {records name} {
    foreach record $records {
        if {[dict get $record row] eq $name} {
            return 1
        }
    }
    return 0
}

# lines of one row as a flat list of where and value
proc runs::row {records name {source "values.csv"}} {
    set found {}
    foreach record $records {
        if {[dict get $record row] eq $name} {
            lappend found [dict get $record where] [dict get $record value]
        }
    }
    if {[llength $found] == 0} {
        error "runs: row $name has no figure in $source"
    }
    return $found
}

# mismatch samples of a row at one corner, as a flat list of where and value
proc runs::samples {records name corner {source "values.csv"}} {
    set found {}
    foreach {where value} [row $records $name $source] {
        if {[regexp {^(\S+) sample [0-9]+$} $where -> at] && $at eq $corner} {
            lappend found $where $value
        }
    }
    if {[llength $found] == 0} {
        error "runs: row $name has no samples at $corner in $source"
    }
    return $found
}

# figures that a bench printed

# the log of a run folder: post.log of a deck, command.log of a command
proc runs::bench_log {folder} {
    foreach name {post.log command.log} {
        set path [file join $folder $name]
        if {[file exists $path]} {
            return $path
        }
    }
    error "runs: $folder holds neither post.log nor command.log"
}

proc runs::printed {folder names} {
    set path [bench_log $folder]
    if {[catch {spice::results [read_text $path] $names} found]} {
        error "runs: $path: $found"
    }
    return $found
}

# "parameter NAME = VALUE" lines of the model bench
proc runs::parameters {folder} {
    set path [bench_log $folder]
    set found [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^parameter\s+(\S+)\s*=\s*(\S*)\s*$} $line -> name value]} {
            if {[dict exists $found $name]} {
                error "runs: $path gives parameter $name twice"
            }
            dict set found $name [measure::number $value "parameter $name in $path"]
        }
    }
    if {[dict size $found] == 0} {
        error "runs: $path holds no parameter lines"
    }
    return $found
}

# supply of a run, from the .param lines of its deck or header
proc runs::supply {folder} {
    set values {}
    foreach name {run.sp header.spice} {
        set path [file join $folder $name]
        if {![file exists $path]} {
            continue
        }
        foreach line [split [read_text $path] \n] {
            if {[regexp -nocase {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $line -> value]} {
                lappend values [measure::number $value "vdd in $path"]
            }
        }
    }
    if {[llength $values] == 0} {
        error "runs: no .param vdd in the deck or header of $folder"
    }
    if {[measure::worst_max $values] != [measure::worst_min $values]} {
        error "runs: $folder gives vdd as [lsort -unique -real $values]"
    }
    return [lindex $values 0]
}

proc runs::folder {out config bench corner} {
    set path [file join $out $config spec $bench $corner]
    if {![file isdirectory $path]} {
        error "runs: no run folder $path"
    }
    return $path
}

# verdict of a whole run, from its report.json
proc runs::verdict {out config} {
    set path [file join $out $config report.json]
    if {![regexp {"verdict"\s*:\s*"([A-Z]+)"} [read_text $path] -> verdict]} {
        error "runs: $path holds no verdict"
    }
    if {$verdict ni {PASS OPEN FAIL PARTIAL ERROR}} {
        error "runs: $path holds the unknown verdict $verdict"
    }
    return "SIGNOFF $verdict"
}

# configurations

# the comma-separated items of an array or inline table, each matching item
proc runs::toml_split {body item where what} {
    set items {}
    set rest [string trim $body]
    while {$rest ne ""} {
        if {![regexp "^((?:$item))\\s*(?:,\\s*|\$)(.*)\$" $rest -> part rest]} {
            error "runs: $where: cannot read the $what"
        }
        lappend items $part
        set rest [string trim $rest]
    }
    return $items
}

# one value of the TOML that the configurations use: a string, a number, a
# boolean, or a one-line array or inline table of those
proc runs::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        return [subst -nocommands -novariables $body]
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    set value {"(?:[^"\\]|\\.)*"|[^,"\[\]{}]+}
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        set items {}
        foreach item [toml_split $body $value $where "array '$text'"] {
            lappend items [toml_value $item $where]
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $text -> body]} {
        set table [dict create]
        foreach item [toml_split $body "\[A-Za-z_\]\[A-Za-z0-9_\]*\\s*=\\s*(?:$value)" $where "inline table '$text'"] {
            regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $item -> key item
            if {[dict exists $table $key]} {
                error "runs: $where sets $key twice"
            }
            dict set table $key [toml_value $item $where]
        }
        return $table
    }
    error "runs: $where: cannot read the value '$text'"
}

# a configuration as a dict: top (keys before any table), tables (name to
# dict) and arrays (name to list of dicts, one for each [[name]])
proc runs::read_toml {path} {
    set config [dict create top {} tables {} arrays {}]
    set place top
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set where "$path line $number"
        regsub {^\s*#.*$} $line "" line
        regsub {\s+#[^"]*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z_]+)\s*\]\]$} $line -> name]} {
            set list [expr {[dict exists $config arrays $name] ? [dict get $config arrays $name] : {}}]
            dict set config arrays $name [linsert $list end {}]
            set place [list arrays $name]
        } elseif {[regexp {^\[\s*([A-Za-z_]+)\s*\]$} $line -> name]} {
            dict set config tables $name {}
            set place [list tables $name]
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            set value [toml_value $value $where]
            if {[lindex $place 0] eq "arrays"} {
                set name [lindex $place 1]
                set list [dict get $config arrays $name]
                set entry [lindex $list end]
                if {[dict exists $entry $key]} {
                    error "runs: $where sets $key twice"
                }
                dict set entry $key $value
                dict set config arrays $name [lreplace $list end end $entry]
            } else {
                if {[dict exists $config {*}$place $key]} {
                    error "runs: $where sets $key twice"
                }
                dict set config {*}$place $key $value
            }
        } else {
            error "runs: $where is not a line of TOML that this reader knows: '$line'"
        }
    }
    return $config
}

# a configuration with its included file, paths relative to root
proc runs::config {root path} {
    set config [read_toml [file join $root $path]]
    if {![dict exists $config top include]} {
        return $config
    }
    set included [config $root [dict get $config top include]]
    dict for {key value} [dict get $included top] {
        dict set config top $key $value
    }
    dict for {name entries} [dict get $included arrays] {
        set own [expr {[dict exists $config arrays $name] ? [dict get $config arrays $name] : {}}]
        dict set config arrays $name [concat $entries $own]
    }
    return $config
}

proc runs::entries {config name} {
    if {![dict exists $config arrays $name]} {
        return {}
    }
    return [dict get $config arrays $name]
}

proc runs::corners {config} {
    set names {}
    foreach corner [entries $config corner] {
        lappend names [dict get $corner name]
    }
    if {[llength $names] == 0} {
        error "runs: the configuration has no corners"
    }
    return $names
}

# cells simulated from their layout: [[cell]] entries with a layout key, or
# every cell of a library that has one
proc runs::drawn {config} {
    set cells {}
    foreach cell [entries $config cell] {
        if {[dict exists $cell layout]} {
            lappend cells [dict get $cell name]
        }
    }
    if {[dict exists $config tables library layout]} {
        lappend cells {*}[dict get $config tables library cells]
    }
    return $cells
}

# pending list

# rows of the pending list as a list of key and reason
proc runs::pending {path} {
    set items {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} [string trim $line] -> key reason]} {
            error "runs: $path has a row without a reason: '$line'"
        }
        lappend items $key [string trim $reason]
    }
    return $items
}

# reason for which a row of a configuration stands pending, or "" if it does
# not. A key NAME:spec:ROW may hold * in NAME and ROW. A key without a colon
# is the project's own and names the row alone.
proc runs::pending_reason {items config row} {
    foreach {key reason} $items {
        set parts [split $key :]
        if {[llength $parts] == 3 && [lindex $parts 1] eq "spec" &&
                [string match [lindex $parts 0] $config] && [string match [lindex $parts 2] $row]} {
            return $reason
        }
        if {[llength $parts] == 1 && $key eq $row} {
            return $reason
        }
    }
    return ""
}

# corner of a where field: "tt", "tt sample 3" or "tt, sigma of 64 samples"
proc runs::where_corner {where} {
    if {![regexp {^([A-Za-z0-9_]+)(?:$| sample [0-9]+$|, )} $where -> corner]} {
        error "runs: cannot read a corner from '$where'"
    }
    return $corner
}
