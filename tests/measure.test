package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc scratch {name text} {
    makeFile $text $name
}

# tables

test read-tran {a transient table reads by column} -body {
    set table [measure::read_wrdata [file join $cases wrdata_tran.txt]]
    list [llength [measure::column $table time]] [lindex [measure::column $table v(out)] 2]
} -result {4 0.65}

test read-complex {a complex vector splits into re and im} -body {
    set table [measure::read_wrdata [file join $cases wrdata_ac.txt]]
    list [lindex [measure::column $table v(b).re] 1] [lindex [measure::column $table v(b).im] 1]
} -result {0.5 -0.5}

test read-missing {a missing table fails} -body {
    measure::read_wrdata [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*no table*}

test read-garbled {a garbled number fails} -body {
    measure::read_wrdata [scratch garbled.txt " time v(out)\n 0 0.1\n 1e-9 0.2x\n"]
} -returnCodes error -match glob -result {*not a number*}

test read-short-row {a short row fails} -body {
    measure::read_wrdata [scratch short.txt " time v(out)\n 0 0.1\n 1e-9\n"]
} -returnCodes error -match glob -result {*fields*}

test read-empty {a table with no rows fails} -body {
    measure::read_wrdata [scratch empty.txt " time v(out)\n"]
} -returnCodes error -match glob -result {*no data*}

test read-nan {nan is not a number} -body {
    measure::read_wrdata [scratch nan.txt " time v(out)\n 0 nan\n"]
} -returnCodes error -match glob -result {*not a number*}

test column-missing {an absent column fails} -body {
    measure::column [dict create time {0 1}] v(out)
} -returnCodes error -match glob -result {*no column*}

# worst picking

test worst-max-orders {the largest wins in either order} -body {
    list [measure::worst_max {0.2 0.7}] [measure::worst_max {0.7 0.2}] [measure::worst_max {-3 -1 -2}]
} -result {0.7 0.7 -1.0}

test worst-min-orders {the smallest wins in either order} -body {
    list [measure::worst_min {55.5 61.0}] [measure::worst_min {61.0 55.5}]
} -result {55.5 55.5}

test worst-empty {an empty list fails} -body {
    measure::worst_max {}
} -returnCodes error -match glob -result {*empty*}

test worst-garbled {a garbled value fails} -body {
    measure::worst_min {1.0 abc}
} -returnCodes error -match glob -result {*not a number*}

# waveforms

test mean-ramp {the mean of a ramp over a window is its middle value} -body {
    near [measure::mean_window {0 1} {0 1} 0.2 0.6] 0.4 1e-12
} -result 1

test mean-current {a current record gives its mean, not twice or half} -body {
    set t {0 1e-6 2e-6 3e-6 4e-6}
    set i {3e-4 3e-4 3e-4 5e-4 5e-4}
    near [measure::mean_window $t $i 2e-6 4e-6] 4.5e-4 1e-9
} -result 1

test mean-outside {a window past the record fails} -body {
    measure::mean_window {0 1} {0 1} 0.5 2
} -returnCodes error -match glob -result {*outside*}

test mean-empty-window {a reversed window fails} -body {
    measure::mean_window {0 1} {0 1} 0.6 0.2
} -returnCodes error -match glob -result {*empty window*}

proc exponential {tau sign} {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        lappend times $t
        lappend values [expr {0.9 + $sign * 0.5 * (1 - exp(-$t / $tau))}]
    }
    list $times $values
}

test settle-rising {a rising exponential settles in tau ln(500)} -body {
    lassign [exponential 10e-9 1] t y
    near [measure::settle_time $t $y 0 200e-9 1e-3] [expr {10e-9 * log(500)}] 0.2e-9
} -result 1

test settle-falling {a falling step settles in the same time} -body {
    lassign [exponential 10e-9 -1] t y
    near [measure::settle_time $t $y 0 200e-9 1e-3] [expr {10e-9 * log(500)}] 0.2e-9
} -result 1

test settle-start {settling counts from the step, not from time zero} -body {
    lassign [exponential 10e-9 1] t y
    set shifted {}
    foreach time $t {
        lappend shifted [expr {$time + 50e-9}]
    }
    set t [concat 0 $shifted]
    set y [concat 0.9 $y]
    near [measure::settle_time $t $y 50e-9 250e-9 1e-3] [expr {10e-9 * log(500)}] 0.2e-9
} -result 1

test settle-ringing {a late excursion counts} -body {
    set t {0 10 20 30 40 50 60}
    set y {0 1.0 1.0 1.01 1.0 1.0 1.0}
    near [measure::settle_time $t $y 0 60 0.001] 39 1e-9
} -result 1

test settle-garbled {a garbled waveform fails} -body {
    measure::settle_time {0 1 2} {0 x 1} 0 2 0.001
} -returnCodes error -match glob -result {*not a number*}

test settle-lengths {unequal axis and waveform fail} -body {
    measure::settle_time {0 1 2} {0 1} 0 2 0.001
} -returnCodes error -match glob -result {*points*}

test band-known {a ramp enters a band about a fixed level when it reaches it} -body {
    set t {0 1e-6 2e-6 3e-6}
    set y {0 0 0.5 0.5}
    list [near [measure::band_entry $t $y 1e-6 3e-6 0.5 0.002] [expr {0.996e-6}] 1e-12] \
         [near [measure::band_entry $t $y 0 3e-6 0.5 0.002] [expr {1.996e-6}] 1e-12]
} -result {1 1}

test band-never {a waveform that ends outside the band gives the whole window} -body {
    measure::band_entry {0 1 2} {0 0.1 0.2} 0.5 2 0.5 0.01
} -result 1.5

test band-garbled-centre {a garbled centre fails} -body {
    measure::band_entry {0 1 2} {0 0.1 0.2} 0 2 half 0.01
} -returnCodes error -match glob -result {*not a number*}

# line fit

test line-exact {a straight line is fitted exactly} -body {
    lassign [measure::line_fit {0 1 2 3} {1 3 5 7}] slope intercept
    list [near $slope 2 1e-12] [near $intercept 1 1e-12]
} -result {1 1}

test line-sign {a falling line keeps its sign} -body {
    lassign [measure::line_fit {0 1 2} {1 0 -1}] slope intercept
    near $slope -1 1e-12
} -result 1

test deviation-bow {a bow of known size is found in either direction} -body {
    list [near [measure::line_deviation {-1 0 1} {1 0 1}] [expr {2.0 / 3}] 1e-12] \
         [near [measure::line_deviation {-1 0 1} {-1 0 -1}] [expr {2.0 / 3}] 1e-12]
} -result {1 1}

test deviation-one-point {one point is no line} -body {
    measure::line_deviation {0.9} {0.9}
} -returnCodes error -match glob -result {*two points*}

test deviation-garbled {a garbled point fails} -body {
    measure::line_deviation {0 1 2} {0 1 two}
} -returnCodes error -match glob -result {*not a number*}

# successive approximation

proc threshold_probe {last code} {
    expr {$code <= $last ? 1 : 0}
}

test search-middle {the search ends on the last code that reads high} -body {
    list [measure::sign_search {threshold_probe 36} 7] [measure::sign_search {threshold_probe 64} 7] \
         [measure::sign_search {threshold_probe 63} 7]
} -result {36 64 63}

test search-ends {the search reaches both ends of the code} -body {
    list [measure::sign_search {threshold_probe 127} 7] [measure::sign_search {threshold_probe -1} 7]
} -result {127 0}

test search-bad-probe {a probe that answers neither 0 nor 1 fails} -body {
    measure::sign_search {return -level 0 maybe} 7
} -returnCodes error -match glob -result {*returned*}

test search-bad-width {a garbled width fails} -body {
    measure::sign_search {threshold_probe 3} seven
} -returnCodes error -match glob -result {*width*}

# trim steps

proc ideal_offsets {step wide extra} {
    set offsets [dict create]
    set shift 0.0
    for {set code 0} {$code <= 127} {incr code} {
        if {$code == $wide + 1} {
            set shift $extra
        }
        dict set offsets $code [expr {6e-3 - $code * $step - $shift}]
    }
    return $offsets
}

test carry-even {an even DAC has no gap at any carry} -body {
    set gaps [measure::carry_gaps [ideal_offsets 0.2e-3 63 0] {63 31 95} 127]
    expr {max(abs([dict get $gaps 63]), abs([dict get $gaps 31]), abs([dict get $gaps 95])) < 1e-12}
} -result 1

test carry-wide {a wide carry shows its extra width, less its share of the nominal step} -body {
    set gaps [measure::carry_gaps [ideal_offsets 0.2e-3 63 0.05e-3] {63 31} 127]
    list [near [dict get $gaps 63] [expr {0.05e-3 - 0.05e-3 / 127}] 1e-12] \
         [near [dict get $gaps 31] [expr {-0.05e-3 / 127}] 1e-12]
} -result {1 1}

test carry-narrow {a narrow carry gives a negative gap} -body {
    set gaps [measure::carry_gaps [ideal_offsets 0.2e-3 31 -0.05e-3] {31} 127]
    expr {[dict get $gaps 31] < -0.049e-3}
} -result 1

test carry-reversed {offsets that rise with the code fail} -body {
    measure::carry_gaps [ideal_offsets -0.2e-3 63 0] {63} 127
} -returnCodes error -match glob -result {*does not fall*}

test carry-missing {a carry without its offsets fails} -body {
    measure::carry_gaps [dict create 0 1e-3 127 -1e-3 63 0.1e-3] {63} 127
} -returnCodes error -match glob -result {*no offset at code 64*}

test carry-garbled {a garbled offset fails} -body {
    measure::carry_gaps [dict create 0 1e-3 127 -1e-3 63 x 64 0] {63} 127
} -returnCodes error -match glob -result {*not a number*}

# loop gain

proc known_loop {f} {
    # inverting gain 1000, pole at 1 kHz, 100 Ohm into 10 kOhm parallel 1 nF
    set pi [expr {acos(-1)}]
    set w [expr {2 * $pi * $f}]
    set pole [measure::cdiv {1 0} [list 1 [expr {$f / 1e3}]]]
    set load [measure::cdiv {1e4 0} [list 1 [expr {$w * 1e4 * 1e-9}]]]
    set divider [measure::cdiv $load [list [expr {100 + [lindex $load 0]}] [lindex $load 1]]]
    measure::cmul [list 1000 0] [measure::cmul $pole $divider]
}

test probe-known {the probe gives the loop gain of a known loop} -constraints ngspice -body {
    set dir [makeDirectory probe]
    file copy -force [file join $cases probe_loop.sp] $dir
    exec sh -c "cd '$dir' && ngspice -b probe_loop.sp" >& [file join $dir probe.log]
    set table [measure::read_wrdata [file join $dir probe.txt]]
    set worst 0.0
    foreach f [measure::column $table frequency] \
            v1r [measure::column $table v1.re] v1i [measure::column $table v1.im] \
            i2r [measure::column $table i2.re] i2i [measure::column $table i2.im] {
        set t [measure::probe_gain [list $v1r $v1i] [list $i2r $i2i]]
        set k [known_loop $f]
        set error [expr {hypot([lindex $t 0] - [lindex $k 0], [lindex $t 1] - [lindex $k 1]) / hypot([lindex $k 0], [lindex $k 1])}]
        set worst [expr {max($worst, $error)}]
    }
    expr {$worst < 1e-3}
} -result 1

proc two_pole {f0 unity p2} {
    set gains {}
    set frequencies {}
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {10 ** (1 + $k * 0.0625)}]
        lappend frequencies $f
        set a [measure::cdiv [list [expr {$unity / $f0}] 0] [list 1 [expr {$f / $f0}]]]
        lappend gains [measure::cmul $a [measure::cdiv {1 0} [list 1 [expr {$f / $p2}]]]]
    }
    list $frequencies $gains
}

test margins-two-pole {a two-pole loop gives its known crossing and margin} -body {
    # dominant pole at 10 Hz, unity gain near 10 MHz, second pole at 20 MHz
    lassign [two_pole 10 10e6 20e6] f g
    lassign [measure::loop_margins $f $g] ugf margin
    set lo 1e6; set hi 1e8
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        set m [expr {1e6 / hypot(1, $mid / 10) / hypot(1, $mid / 2e7)}]
        if {$m > 1} { set lo $mid } else { set hi $mid }
    }
    set fu $lo

    set pm [expr {180 - atan($fu / 10) * 180 / acos(-1) - atan($fu / 2e7) * 180 / acos(-1)}]
    list [expr {abs($ugf - $fu) / $fu < 0.01}] [near $margin $pm 0.5]
} -result {1 1}

test margins-inverted {a loop gain of the wrong sign fails} -body {
    lassign [two_pole 10 10e6 20e6] f g
    set flipped {}
    foreach pair $g {
        lappend flipped [list [expr {-[lindex $pair 0]}] [expr {-[lindex $pair 1]}]]
    }
    measure::loop_margins $f $flipped
} -returnCodes error -match glob -result {*negative feedback*}

test margins-no-crossing {a loop that never reaches unity fails} -body {
    measure::loop_margins {1 10 100} {{10 0} {9 -1} {8 -2}}
} -returnCodes error -match glob -result {*never falls*}

test margins-low-start {a loop that starts below unity fails} -body {
    measure::loop_margins {1 10} {{0.5 0} {0.1 0}}
} -returnCodes error -match glob -result {*below 1*}

test gain-at-first-point {the gain at the first frequency of a known loop} -body {
    # dominant pole at 10 Hz and 1e6 at dc, so 3 dB below 120 dB at 10 Hz
    lassign [two_pole 10 10e6 20e6] f g
    near [measure::gain_db_at $f $g 10] [expr {120 - 10 * log10(2)}] 0.01
} -result 1

test gain-between-points {the gain between two points of the axis} -body {
    # 100 Hz falls between points, where the pole gives 1e6 / hypot(1, 10)
    lassign [two_pole 10 10e6 20e6] f g
    near [measure::gain_db_at $f $g 100] [expr {120 - 10 * log10(101)}] 0.05
} -result 1

test gain-scales {twice the loop gain reads 6 dB more} -body {
    lassign [two_pole 10 10e6 20e6] f g
    set doubled {}
    foreach pair $g {
        lappend doubled [list [expr {2 * [lindex $pair 0]}] [expr {2 * [lindex $pair 1]}]]
    }
    near [expr {[measure::gain_db_at $f $doubled 10] - [measure::gain_db_at $f $g 10]}] 6.02 0.01
} -result 1

test gain-outside-axis {a frequency below the axis fails} -body {
    lassign [two_pole 10 10e6 20e6] f g
    measure::gain_db_at $f $g 1
} -returnCodes error -match glob -result {*outside the axis*}

test gain-garbled {a garbled gain fails} -body {
    measure::gain_db_at {10 100} {{1 0} {x 0}} 10
} -returnCodes error -match glob -result {*not a number*}

test gain-short-pair {a gain without its imaginary part fails} -body {
    measure::gain_db_at {10 100} {{1 0} 5} 10
} -returnCodes error -match glob -result {*not a pair*}

test spread-known {the largest relative departure from a reference} -body {
    near [measure::worst_spread 100 {80 110}] 0.2 1e-9
} -result 1

test spread-either-order {the larger departure is found in either order} -body {
    list [near [measure::worst_spread 100 {130 90}] 0.3 1e-9] [near [measure::worst_spread 100 {90 130}] 0.3 1e-9]
} -result {1 1}

test spread-zero-reference {a zero reference fails} -body {
    measure::worst_spread 0 {1 2}
} -returnCodes error -match glob -result {*zero reference*}

test spread-garbled {a garbled value fails} -body {
    measure::worst_spread 100 {90 abc}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
