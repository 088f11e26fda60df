package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl logic.tcl]

# runs the logic bench of the project at top into folder, returns its output
proc logic_bench_run {top folder} {
    global env
    if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
        error "iverilog and vvp must be on PATH for the logic bench"
    }
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $folder
    try {
        return [exec [info nameofexecutable] [file join $top benches logic.tcl] 2>@1]
    } finally {
        unset env(SIGNOFF_DIR)
        array set env $saved
    }
}

proc logic_count {output} {
    if {[llength [regexp -all -line -inline {^failures = ([0-9]+)$} $output]] != 2} {
        error "no single failures line in: $output"
    }
    regexp -line {^failures = ([0-9]+)$} $output -> count
    return $count
}

# the count from a log

test failures-clean {a clean run gives zero} -body {
    set log [makeFile "unknown_cmp_x: bit 4 kept, code 80\nfailures = 0\ncal_search_tb.sv:194: \$finish called at 27210000 (1ns)" clean.log]
    logic::failures $log
} -result 0

test failures-count {a failing run gives its count, not half, double or negated} -body {
    set log [makeFile "boundary_0_low: offset -14.6625 mV gave code 127, expected 0\nfailures = 266\n" count.log]
    logic::failures $log
} -result 266

test failures-decimal {a count with a leading zero is read as decimal} -body {
    logic::failures [makeFile "failures = 010\n" decimal.log]
} -result 10

test failures-no-log {a missing log fails} -body {
    logic::failures [file join [temporaryDirectory] none.log]
} -returnCodes error -match glob -result {*no log*}

test failures-no-line {a run that stopped before its end fails} -body {
    logic::failures [makeFile "watchdog: bench still running at 100 ms\n" watchdog.log]
} -returnCodes error -match glob -result {*never reached its end*}

test failures-garbled {a garbled count fails} -body {
    logic::failures [makeFile "failures = 3x\n" garbled.log]
} -returnCodes error -match glob -result {*garbled*}

test failures-negative {a negative count fails} -body {
    logic::failures [makeFile "failures = -1\n" negative.log]
} -returnCodes error -match glob -result {*garbled*}

test failures-twice {two failures lines fail} -body {
    logic::failures [makeFile "failures = 0\nfailures = 0\n" twice.log]
} -returnCodes error -match glob -result {*2 failures lines*}

# the bench itself

test bench-rtl {the testbench finds no failure in the search} -body {
    set folder [makeDirectory logic_rtl]
    set output [logic_bench_run $root $folder]
    list [logic_count $output] [logic::failures [file join $folder cal_search_tb.log]]
} -result {0 0}

test bench-polarity {the testbench counts failures with search_polarity applied to a copy} -body {
    set top [makeDirectory logic_polarity]
    file delete -force $top
    foreach part {rtl tests/logic tests/faults benches tcl} {
        file mkdir [file dirname [file join $top $part]]
        file copy -force [file join $root $part] [file join $top $part]
    }
    exec patch -d $top -p1 --batch --forward -i [file join $top tests faults search_polarity.patch]
    set count [logic_count [logic_bench_run $top [file join $top build]]]
    expr {$count > 0}
} -result 1

test bench-folder {a folder that cannot be written fails} -body {
    logic_bench_run $root /proc/logic
} -returnCodes error -match glob -result {*cannot write to /proc/logic*}

cleanupTests
