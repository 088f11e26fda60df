package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a0 / ((1 + jf/p1) (1 + jf/p2)) at 20 points a decade
proc two_pole {a0 p1 p2 start stop} {
    set frequencies {}
    set gains {}
    for {set k 0} {$start * 10 ** ($k / 20.0) <= $stop * 1.0001} {incr k} {
        set f [expr {$start * 10 ** ($k / 20.0)}]
        set gain [measure::cdiv [list $a0 0.0] \
            [measure::cmul [list 1.0 [expr {$f / $p1}]] [list 1.0 [expr {$f / $p2}]]]]
        lappend frequencies $f
        lappend gains $gain
    }
    list $frequencies $gains
}

# follower

test open-loop-real {a follower's closed loop gives back its open-loop gain} -body {
    set a 250.0
    set h [expr {$a / (1 + $a)}]
    lassign [lindex [model::open_loop [list [list $h 0.0]]] 0] re im
    list [near $re 250 1e-6] [near $im 0 1e-9]
} -result {1 1}

test open-loop-complex {the phase of the open-loop gain comes back} -body {
    set a {0.0 -2.0}
    set h [measure::cdiv $a [list 1.0 -2.0]]
    lassign [lindex [model::open_loop [list $h]] 0] re im
    list [near $re 0 1e-9] [near $im -2 1e-9]
} -result {1 1}

test open-loop-garbled {a garbled point fails} -body {
    model::open_loop {{0.9 abc}}
} -returnCodes error -match glob -result {*not a number*}

# gain, unity gain and poles

test dc-gain {the first point gives the dc gain} -body {
    lassign [two_pole 2e4 500 50e6 10 1e9] frequencies gains
    near [model::dc_gain $gains] 2e4 10
} -result 1

test dc-gain-inverted {a first point out of phase fails} -body {
    model::dc_gain {{-1000.0 0.0}}
} -returnCodes error -match glob -result {*not in phase*}

test dc-gain-garbled {a garbled first point fails} -body {
    model::dc_gain {{1e4 x}}
} -returnCodes error -match glob -result {*not a number*}

test falls-to-first-pole {3 dB down at the first pole} -body {
    lassign [two_pole 2e4 500 50e6 10 1e9] frequencies gains
    near [model::falls_to $frequencies $gains [expr {2e4 / sqrt(2)}]] 500 5
} -result 1

test falls-to-never {a gain that never falls to the level fails} -body {
    lassign [two_pole 2e4 500 50e6 10 1e3] frequencies gains
    model::falls_to $frequencies $gains 10
} -returnCodes error -match glob -result {*never falls*}

test unity-crossing-known {unity gain and margin of a known two-pole gain} -body {
    # second pole at the gain-bandwidth product: 0.786 of it, 51.8 deg
    lassign [two_pole 1e4 1e3 1e7 10 1e9] frequencies gains
    lassign [model::unity_crossing $frequencies $gains] unity margin
    list [near $unity 7.862e6 0.05e6] [near $margin 51.83 0.3]
} -result {1 1}

test unity-crossing-highest {of two crossings the higher one counts} -body {
    set frequencies {1 10 100 1000}
    set gains {{2.0 0.0} {0.0 -0.5} {0.0 -2.0} {0.0 -0.5}}
    lassign [model::unity_crossing $frequencies $gains] unity margin
    list [expr {$unity > 100 && $unity < 1000}] [near $margin 90 1e-6]
} -result {1 1}

test unity-crossing-unstable {a phase past -180 at unity gain fails} -body {
    model::unity_crossing {1 10} {{-2.0 0.1} {-0.5 0.01}}
} -returnCodes error -match glob -result {*past -180*}

test unity-crossing-never {a gain that never falls through 1 fails} -body {
    model::unity_crossing {1 10} {{5.0 0.0} {2.0 -1.0}}
} -returnCodes error -match glob -result {*never falls*}

test second-pole-round-trip {the second pole comes back from unity gain and margin} -body {
    lassign [model::two_pole_margin 2e4 500 40e6] unity margin
    near [model::second_pole $unity $margin 500 1e9] 40e6 0.1e6
} -result 1

test second-pole-ceiling {a far second pole is held at the ceiling} -body {
    lassign [model::two_pole_margin 2e4 500 2e9] unity margin
    near [model::second_pole $unity $margin 500 200e6] 200e6 1
} -result 1

test second-pole-no-lag {a margin of 90 deg or more gives the ceiling} -body {
    model::second_pole 10e6 95 500 200e6
} -result 200000000.0

test second-pole-unstable {a margin below zero fits no second pole} -body {
    model::second_pole 10e6 -5 500 200e6
} -returnCodes error -match glob -result {*fits no second pole*}

test two-pole-margin-known {second pole at the gain-bandwidth product} -body {
    lassign [model::two_pole_margin 1e4 1e3 1e7] unity margin
    list [near $unity 7.862e6 0.01e6] [near $margin 51.83 0.05]
} -result {1 1}

test two-pole-margin-far {a far second pole leaves nearly 90 deg} -body {
    lassign [model::two_pole_margin 1e4 1e3 1e9] unity margin
    list [near $unity 1e7 0.01e6] [near $margin 89.43 0.05]
} -result {1 1}

test two-pole-margin-bad {a negative pole fails} -body {
    model::two_pole_margin 1e4 -1e3 1e7
} -returnCodes error -match glob -result {*must be positive*}

test bandwidth-known {a second pole at the unity-gain frequency lifts the product by root 2} -body {
    near [model::bandwidth 10e6 10e6] [expr {10e6 * sqrt(2)}] 1
} -result 1

test bandwidth-round-trip {the two-pole gain of the product crosses 1 at the unity-gain frequency} -body {
    set gbw [model::bandwidth 12e6 30e6]
    near [lindex [model::two_pole_margin 2e4 [expr {$gbw / 2e4}] 30e6] 0] 12e6 0.01e6
} -result 1

test bandwidth-not-swapped {unity gain and second pole are not swapped} -body {
    near [model::bandwidth 10e6 40e6] [expr {10e6 * sqrt(1 + 1 / 16.0)}] 1
} -result 1

test bandwidth-bad {a zero pole fails} -body {
    model::bandwidth 10e6 0
} -returnCodes error -match glob -result {*must be positive*}

# slew

test slew-rise {steepest rise in the window, 5 V/us} -body {
    set times {0 1e-8 2e-8 3e-8 4e-8}
    set values {0.0 0.02 0.07 0.12 0.13}
    near [model::slew $times $values 0 4e-8 rise] 5e6 1
} -result 1

test slew-order {the steepest part counts wherever it lies} -body {
    set times {0 1e-8 2e-8 3e-8}
    list [near [model::slew $times {0.0 0.05 0.06 0.07} 0 3e-8 rise] 5e6 1] \
         [near [model::slew $times {0.0 0.01 0.02 0.07} 0 3e-8 rise] 5e6 1]
} -result {1 1}

test slew-fall {a fall is a magnitude} -body {
    set times {0 1e-8 2e-8}
    near [model::slew $times {0.5 0.47 0.40} 0 2e-8 fall] 7e6 1
} -result 1

test slew-window {slopes outside the window are not read} -body {
    set times {0 1e-8 2e-8 3e-8}
    near [model::slew $times {0.0 0.5 0.51 0.52} 1e-8 3e-8 rise] 1e6 1
} -result 1

test slew-wrong-direction {a falling wave has no rise} -body {
    model::slew {0 1e-8 2e-8} {0.5 0.4 0.3} 0 2e-8 rise
} -returnCodes error -match glob -result {*no rise*}

test slew-bad-direction {a direction other than rise or fall fails} -body {
    model::slew {0 1e-8} {0 1} 0 1e-8 up
} -returnCodes error -match glob -result {*rise or fall*}

test slew-garbled {a garbled sample fails} -body {
    model::slew {0 1e-8} {0 1q} 0 1e-8 rise
} -returnCodes error -match glob -result {*not a number*}

# trim line

test trim-line-known {offset at code 64 and step from three codes} -body {
    set offsets [dict create 0 [expr {1e-3 + 64 * 0.2e-3}] 64 1e-3 127 [expr {1e-3 - 63 * 0.2e-3}]]
    lassign [model::trim_line $offsets] offset step
    list [near $offset 1e-3 1e-9] [near $step 0.2e-3 1e-9]
} -result {1 1}

test trim-line-rising {an offset that rises with the code fails} -body {
    model::trim_line {0 -1e-3 127 1e-3}
} -returnCodes error -match glob -result {*does not fall*}

test trim-line-one-code {one code is not a line} -body {
    model::trim_line {64 1e-3}
} -returnCodes error -match glob -result {*two codes*}

test trim-line-bad-code {a code out of range fails} -body {
    model::trim_line {0 1e-3 200 -1e-3}
} -returnCodes error -match glob -result {*0 to 127*}

# comparison

test error-both-sides {slow and fast models count alike} -body {
    list [near [model::error_pct 110 100] 10 1e-9] [near [model::error_pct 90 100] 10 1e-9]
} -result {1 1}

test error-not-swapped {the transistors' figure is the reference} -body {
    near [model::error_pct 100 80] 25 1e-9
} -result 1

test error-zero-reference {a zero transistor figure fails} -body {
    model::error_pct 100 0
} -returnCodes error -match glob -result {*must be positive*}

test error-garbled {a garbled figure fails} -body {
    model::error_pct 1oo 100
} -returnCodes error -match glob -result {*not a number*}


# crossing

test crossing-rise {a rising crossing interpolates between samples} -body {
    near [model::crossing {0 1e-6 2e-6 3e-6} {0.0 0.2 1.0 1.6} 0 0.9 rise] 1.875e-6 1e-12
} -result 1

test crossing-after-start {crossings before t0 are not read, and the time counts from t0} -body {
    set times {0 1e-6 2e-6 3e-6 4e-6}
    set values {0.0 1.8 1.8 0.0 1.8}
    list [near [model::crossing $times $values 0 0.9 rise] 0.5e-6 1e-12] \
         [near [model::crossing $times $values 2e-6 0.9 rise] 1.5e-6 1e-12]
} -result {1 1}

test crossing-fall {a fall is not taken for a rise} -body {
    set times {0 1e-6 2e-6 3e-6}
    set values {1.8 0.0 0.0 1.8}
    list [near [model::crossing $times $values 0 0.9 fall] 0.5e-6 1e-12] \
         [near [model::crossing $times $values 0 0.9 rise] 2.5e-6 1e-12]
} -result {1 1}

test crossing-none {no crossing fails} -body {
    model::crossing {0 1e-6} {0.0 0.5} 0 0.9 rise
} -returnCodes error -match glob -result {*no rise*}

test crossing-garbled {a garbled sample fails} -body {
    model::crossing {0 1e-6} {0.0 l.5} 0 0.9 rise
} -returnCodes error -match glob -result {*not a number*}

# bench decks

set whole_deck "title\n.include \$ROOT/ip/caeladr.spice\nvdd vdd 0 1.8\nxdut vdd 0 in out vref cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp caeladr\n.control\ntran 1n 1u\n.endc\n.end"

test bench-deck-read {a deck with the top level and its instance is read whole} -body {
    expr {[model::bench_deck [makeFile $whole_deck whole.sp]] eq "$whole_deck\n"}
} -result 1

test bench-deck-no-instance {a deck without the xdut instance fails} -body {
    model::bench_deck [makeFile [string map {xdut xother} $whole_deck] other.sp]
} -returnCodes error -match glob -result {*no longer holds 'xdut*}

test bench-deck-missing {a missing deck fails} -body {
    model::bench_deck [file join [temporaryDirectory] no_deck.sp]
} -returnCodes error -match glob -result {*no deck*}

test swap-in-circuit {the transistors keep xdut behind the includes given} -body {
    set deck [model::swap_in $whole_deck ".include a.spice\n.include b.spice"]
    list [string first {$ROOT} $deck] [string match "*\n.include a.spice\n.include b.spice\nvdd*" $deck] \
        [string match "*\nxdut vdd 0 *" $deck] [string match "*pre_osdi*" $deck]
} -result {-1 1 1 0}

test swap-in-model {the model takes the place of xdut, with its card and compiled file} -body {
    set deck [model::swap_in $whole_deck ".include h.spice" ".model caeladr_model caeladr_va gain=1e4" /tmp/m.osdi]
    list [string match "*\n.include h.spice\n.model caeladr_model caeladr_va gain=1e4\nvdd*" $deck] \
        [string match "*\nndut vdd 0 in out vref cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp caeladr_model\n*" $deck] \
        [string match "*xdut*" $deck] [string match "*\n.control\npre_osdi /tmp/m.osdi\ntran*" $deck]
} -result {1 1 0 1}

cleanupTests
