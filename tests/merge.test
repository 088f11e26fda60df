package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases merge]
source [file join $root tools merge_fingers.tcl]

proc merge_slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# runs the script as the build does, and returns its exit status and output
proc merge_run {text} {
    set source [file join [temporaryDirectory] merge_in.spice]
    set target [file join [temporaryDirectory] merge_out.spice]
    file delete $target
    set handle [open $source w]
    puts -nonewline $handle $text
    close $handle
    set status [catch {exec tclsh [file join $::root tools merge_fingers.tcl] $source $target} message]
    return [list $status $message]
}

test merge-known {a known netlist merges line by line into its expected form} -body {
    set merged [split [merge::netlist [merge_slurp [file join $cases fingers.spice]]] \n]
    set expected [split [string trimright [merge_slurp [file join $cases fingers_merged.spice]] \n] \n]
    set differences {}
    foreach got $merged want $expected {
        if {$got ne $want} {
            lappend differences "got '$got' want '$want'"
        }
    }
    set differences
} -result {}

test merge-unequal-junctions {fingers with unequal junction areas stay apart} -body {
    set text ".subckt c a g vss\nX0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5\nX1 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=2.58 w=1 l=0.5\n.ends"
    regexp -all {mult=} [merge::netlist $text]
} -result 0

test merge-swapped-areas {a finger drawn the other way merges only with its areas on the same nets} -body {
    set text ".subckt c a g vss\nX0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.5\nX1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.58 w=1 l=0.5\nX2 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.5\n.ends"
    set lines [split [merge::netlist $text] \n]
    list [llength $lines] [lindex $lines 1] [lindex $lines 2]
} -result {4 {X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.5 m=2 mult=2} {X2 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.5}}

test merge-scale {scale suffixes are read as numbers} -body {
    list [merge::number 1.09404k] [merge::number 290m] [merge::number 2meg] [merge::number 0.5]
} -result {1094.04 0.29 2000000.0 0.5}

test merge-garbled-number {a garbled number fails} -body {
    merge::netlist ".subckt c a g vss\nX0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.2x9 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5\n.ends"
} -returnCodes error -match glob -result {*not a number*}

test merge-missing-parameter {a finger without a junction perimeter fails} -body {
    merge::netlist ".subckt c a g vss\nX0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 w=1 l=0.5\n.ends"
} -returnCodes error -match glob -result {*X0 has no ps*}

test merge-unknown-parameter {a finger with a parameter the merge does not know fails} -body {
    merge::netlist ".subckt c a g vss\nX0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5 m=2\n.ends"
} -returnCodes error -match glob -result {*parameter m of X0*}

test merge-unexpected-line {a line of no known element fails} -body {
    merge::netlist ".subckt c a g vss\nQ1 a g vss npn\n.ends"
} -returnCodes error -match glob -result {*unexpected line*}

test merge-cli-garbled {the script exits non-zero on a garbled line} -body {
    lindex [merge_run ".subckt c a g vss\nX0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=\n.ends\n"] 0
} -result 1

test merge-cli-missing {the script exits non-zero on a missing file} -body {
    set status [catch {exec tclsh [file join $root tools merge_fingers.tcl] [file join $cases none.spice] [file join [temporaryDirectory] none_out.spice]} message]
    list $status [string match {*cannot read*} $message]
} -result {1 1}

test merge-cli-empty {the script exits non-zero on a file with no subcircuit} -body {
    merge_run "* nothing here\n"
} -match glob -result {1 *no subcircuit*}

test merge-cli-writes {the script writes the merged netlist under a line that names its generator} -body {
    lassign [merge_run [merge_slurp [file join $cases fingers.spice]]] status
    set written [merge_slurp [file join [temporaryDirectory] merge_out.spice]]
    list $status [string match {\* parallel fingers merged by tools/merge_fingers.tcl*} $written] \
        [regexp -all -line {^X} $written]
} -result {0 1 8}

foreach name {merge_in.spice merge_out.spice} {
    file delete [file join [temporaryDirectory] $name]
}
cleanupTests
