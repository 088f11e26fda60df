package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]

test results-read {named values are read and others ignored} -body {
    spice::results "note = here\nvout = 0.75\noffset_mv = -1.5e-1\n" {vout offset_mv}
} -result {vout 0.75 offset_mv -0.15}

test results-missing {a value that was not printed fails} -body {
    spice::results "vout = 0.75\n" {vout code}
} -returnCodes error -match glob -result {*code was not printed*}

test results-garbled {a garbled value fails} -body {
    spice::results "vout = 0.7.5\n" {vout}
} -returnCodes error -match glob -result {*not a number*}

test results-twice {a value printed twice fails} -body {
    spice::results "vout = 0.7\nvout = 0.8\n" {vout}
} -returnCodes error -match glob -result {*twice*}

test failure-line {an error line is reported} -body {
    spice::failure "Circuit: x\nError: unknown subckt: xdut\n"
} -result {Error: unknown subckt: xdut}

test failure-clean {a clean log has no failure} -body {
    spice::failure "Circuit: x\nvout = 0.5\n"
} -result {}

test run-divider {a divider gives its known voltage, not twice or half} -constraints ngspice -body {
    set dir [makeDirectory spice_run]
    set text "divider\nv1 a 0 1.8\nr1 a b 3k\nr2 b 0 1k\n.control\nop\necho \"vb = \$&v(b)\"\n.endc\n.end"
    set vb [dict get [spice::run $dir divider $text {vb}] vb]
    expr {abs($vb - 0.45) < 1e-9}
} -result 1

test run-folder {ngspice runs in the folder, where its files land} -constraints ngspice -body {
    set dir [makeDirectory spice_folder]
    set text "files\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nwrdata here.txt v(a)\necho \"va = \$&v(a)\"\n.endc\n.end"
    spice::run $dir files $text {va}
    file exists [file join $dir here.txt]
} -result 1

test run-long-output {values stay whole when ngspice's notes come between many printed lines} -constraints ngspice -body {
    set dir [makeDirectory spice_long]
    set lines {interleave "v1 a 0 dc 1 pwl(0 0 1u 1)" "r1 a b 1k" "r2 b 0 1k" .control}
    set names {}
    for {set k 0} {$k < 20} {incr k} {
        lappend lines "alter v1 dc = [expr {1 + $k / 100.0}]" op
        for {set j 0} {$j < 40} {incr j} {
            lappend lines "echo \"value_${k}_$j = \$&v(b)\""
            lappend names value_${k}_$j
        }
    }
    lappend lines .endc .end
    set values [spice::run $dir interleave [join $lines \n] $names]
    list [dict size $values] [expr {abs([dict get $values value_19_39] - 0.595) < 1e-9}]
} -result {800 1}

test run-broken {a deck that names a missing subcircuit fails} -constraints ngspice -body {
    set dir [makeDirectory spice_broken]
    set text "broken\nv1 a 0 1.8\nx1 a 0 nosuchcell\n.control\nop\necho \"vb = 1\"\n.endc\n.end"
    spice::run $dir broken $text {vb}
} -returnCodes error -match glob -result {spice:*}

cleanupTests
