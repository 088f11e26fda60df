package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl record.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc values_file {name text} {
    makeFile $text $name
}

set header "row,where,value,unit,netlist"

test samples-of-corner {only the row's samples at that corner are read} -body {
    set path [values_file values.csv [join [list $header \
        "offset_untrimmed,tt sample 1,0.5,mV,schematic" \
        "offset_untrimmed,ss_cold sample 1,9.0,mV,schematic" \
        "offset_residual,tt sample 1,7.0,mV,schematic" \
        "offset_untrimmed,tt sample 2,1.5,mV,schematic" \
        "offset_untrimmed,tt,3.0,mV,schematic"] \n]]
    record::sample_values $path offset_untrimmed tt
} -result {0.5 1.5}

test samples-none {a corner without samples fails} -body {
    set path [values_file none.csv "$header\noffset_untrimmed,tt,3.0,mV,schematic"]
    record::sample_values $path offset_untrimmed tt
} -returnCodes error -match glob -result {*no samples*}

test samples-garbled {a garbled value fails} -body {
    set path [values_file garbled.csv "$header\noffset_untrimmed,tt sample 1,0.5x,mV,schematic"]
    record::sample_values $path offset_untrimmed tt
} -returnCodes error -match glob -result {*not a number*}

test samples-short-line {a line with a missing field fails} -body {
    set path [values_file short.csv "$header\noffset_untrimmed,tt sample 1,0.5,mV"]
    record::sample_values $path offset_untrimmed tt
} -returnCodes error -match glob -result {*4 fields*}

test samples-missing {a missing file fails} -body {
    record::sample_values [file join [temporaryDirectory] no_values.csv] offset_untrimmed tt
} -returnCodes error -match glob -result {*no values*}

test rms-known {rms of 3 and 4 over two values} -body {
    near [record::rms {3 -4}] [expr {sqrt(12.5)}] 1e-12
} -result 1

test rms-garbled {a garbled value fails} -body {
    record::rms {1 two}
} -returnCodes error -match glob -result {*not a number*}

test draws-repeat {a seed gives the same draws} -body {
    expr {[record::normal_draws 5 1.0 7] eq [record::normal_draws 5 1.0 7]}
} -result 1

test draws-spread {many draws have the sigma asked for and no mean} -body {
    set draws [record::normal_draws 4000 2.0 3]
    set sum 0.0
    foreach draw $draws {
        set sum [expr {$sum + $draw}]
    }
    list [llength $draws] [near [record::rms $draws] 2.0 0.1] [near [expr {$sum / 4000}] 0 0.1]
} -result {4000 1 1}

test draws-bad-count {a count of zero fails} -body {
    record::normal_draws 0 1.0 1
} -returnCodes error -match glob -result {*positive integer*}

test histogram-known {values fall in their bands, the last band open} -body {
    record::histogram {0.01 0.3 0.12 0.7 0.05} {0.05 0.1 0.6}
} -result {1 1 2 1}

test histogram-order {the order of the values does not matter} -body {
    expr {[record::histogram {0.7 0.05 0.12 0.3 0.01} {0.05 0.1 0.6}] eq [record::histogram {0.01 0.3 0.12 0.7 0.05} {0.05 0.1 0.6}]}
} -result 1

test histogram-edges {edges that do not rise fail} -body {
    record::histogram {0.1} {0.2 0.1}
} -returnCodes error -match glob -result {*must rise*}

cleanupTests
