package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases saturation]
source [file join $root tcl saturation.tcl]

proc sat_case {name} {
    saturation::read_text [file join $::cases $name] "test case $name"
}

# the known pair: the schematic and its extraction, with the tests' rule
proc sat_map {{extracted ""} {patterns {xs*}}} {
    if {$extracted eq ""} {
        set extracted [sat_case extracted.spice]
    }
    saturation::map [saturation::fets $extracted blk] [saturation::fets [sat_case schematic.spice] blk] $patterns blk
}

proc sat_record {device level margin} {
    dict create device $device level $level margin $margin
}

# reading

test saturation-fets {the schematic's MOSFETs are read with their terminals, continuations joined and comments dropped} -body {
    lmap fet [saturation::fets [sat_case schematic.spice] blk] {
        list [dict get $fet name] [dict get $fet drain] [dict get $fet gate] [dict get $fet source] [dict get $fet bulk] [dict get $fet model]
    }
} -result {{xm1 bias bias vss vss sky130_fd_pr__nfet_01v8} {xm2 mid bias vss vss sky130_fd_pr__nfet_01v8} {xm3 out in mid vss sky130_fd_pr__nfet_01v8_lvt} {xp1 out bias_p vdd vdd sky130_fd_pr__pfet_01v8} {xp2 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8} {xs1 bias start vss vss sky130_fd_pr__nfet_01v8}}

test saturation-fets-other-cell {only the named subcircuit is read} -body {
    lmap fet [saturation::fets [sat_case schematic.spice] other] {dict get $fet name}
} -result {xm1}

test saturation-instances {the instance of a block in its parent is found} -body {
    saturation::instances ".subckt top vdd vss\nxb vdd vss a b c blk\nxr a b sky130_fd_pr__res_high_po w=1 l=2\n.ends top\n" top blk
} -result {xb}

test saturation-probe {the probe names the kit's inner transistor} -body {
    saturation::probe xdut.xsumming [dict create name x9 model sky130_fd_pr__pfet_01v8_lvt] vdsat
} -result {@m.xdut.xsumming.x9.msky130_fd_pr__pfet_01v8_lvt[vdsat]}

# mapping

test saturation-map-known {the extraction maps onto the schematic as known} -body {
    dict get [sat_map] judged
} -result {{x0 xm1} {x1 xm2} {x2 xm3} {x3 xm3} {x4 xp1} {x7 xp2}}

test saturation-map-swapped {an instance with drain and source swapped maps to its device} -body {
    set map [sat_map]
    list [lsearch -inline -index 0 [dict get $map judged] x1] [dict get $map fets x1 drain] [dict get $map fets x1 source]
} -result {{x1 xm2} vss mid}

test saturation-map-dummies {devices with drain equal to source are skipped as dummies, and the rule's devices are left out} -body {
    set map [sat_map]
    list [dict get $map dummies] [dict get $map left_out]
} -result {{x5 x6} x8}

test saturation-map-schematic-itself {a schematic maps onto itself name for name} -body {
    set fets [saturation::fets [sat_case schematic.spice] blk]
    dict get [saturation::map $fets $fets {xs*} blk] judged
} -result {{xm1 xm1} {xm2 xm2} {xm3 xm3} {xp1 xp1} {xp2 xp2}}

test saturation-map-diodes-out {with diodes 0, the diode-connected xm1 and xp2 are left out and the rest stay judged} -body {
    set fets [saturation::fets [sat_case schematic.spice] blk]
    set map [saturation::map $fets $fets {xs*} blk 0]
    list [dict get $map judged] [lsort [dict get $map left_out]]
} -result {{{xm2 xm2} {xm3 xm3} {xp1 xp1}} {xm1 xp2 xs1}}

test saturation-diode-swapped {a diode whose gate sits on its source side after extraction is still a diode} -body {
    list [saturation::diode {name x1 drain a gate b source b bulk vss model m}] \
        [saturation::diode {name x2 drain a gate b source c bulk vss model m}]
} -result {1 0}

test saturation-map-unmatched {an extracted device that matches no schematic device fails} -body {
    sat_map [string map [list "Cw0" "X11 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2\nCw0"] [sat_case extracted.spice]]
} -returnCodes error -match glob -result {*1 simulated MOSFET(s) of blk match no schematic device: x11 *}

test saturation-map-wrong-model {a device on the right nets but of another model matches nothing} -body {
    sat_map [string map {"X4 out bias_p vdd vdd sky130_fd_pr__pfet_01v8 " "X4 out bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt "} [sat_case extracted.spice]]
} -returnCodes error -match glob -result {*match no schematic device: x4 (sky130_fd_pr__pfet_01v8_lvt*}

test saturation-map-missing {a schematic device in the rule with no extracted match fails} -body {
    sat_map [regsub -line {^X4 .*$} [sat_case extracted.spice] ""]
} -returnCodes error -match glob -result {*device(s) xp1 of blk match no simulated MOSFET*}

test saturation-map-missing-left-out {a left-out device with no extracted match is no error} -body {
    dict get [sat_map [regsub -line {^X8 .*$} [sat_case extracted.spice] ""]] left_out
} -result {}

test saturation-map-stale-rule {a rule pattern that names no schematic device fails} -body {
    sat_map "" {xs* xq1}
} -returnCodes error -match glob -result {*leaves out xq1 of blk*change the rule*}

test saturation-map-parallel {schematic devices that share their terminals are one device} -body {
    set schematic [string map [list "xp2 " "xp1b out bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2\nxp2 "] [sat_case schematic.spice]]
    set map [saturation::map [saturation::fets [sat_case extracted.spice] blk] [saturation::fets $schematic blk] {xs*} blk]
    lsearch -inline -index 0 [dict get $map judged] x4
} -result {x4 xp1+xp1b}

test saturation-map-parallel-split {a rule that leaves out only part of a parallel group fails} -body {
    set schematic [string map [list "xp2 " "xp1b out bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2\nxp2 "] [sat_case schematic.spice]]
    saturation::map [saturation::fets [sat_case extracted.spice] blk] [saturation::fets $schematic blk] {xs* xp1b} blk
} -returnCodes error -match glob -result {*leaves out only some of them*}

# margins and worst-picking

test saturation-margin {the margin is |vds| - |vdsat|, for either sign} -body {
    list [saturation::margin 0.3 0.2] [saturation::margin -0.3 0.2] [saturation::margin 0.1 -0.15]
} -result {0.09999999999999998 0.09999999999999998 -0.04999999999999999}

test saturation-worst-first-order {the smallest margin is picked with its device and level} -body {
    dict get [saturation::worst [list [sat_record blk.xm1 0.15 0.08] [sat_record blk.xp1 0.9 -0.02]]] device
} -result {blk.xp1}

test saturation-worst-other-order {the same pick with the records the other way round} -body {
    set worst [saturation::worst [list [sat_record blk.xp1 0.9 -0.02] [sat_record blk.xm1 0.15 0.08]]]
    list [dict get $worst device] [dict get $worst level]
} -result {blk.xp1 0.9}

test saturation-by-device {each device takes its worst instance and level, smallest margin first} -body {
    set records [list [sat_record blk.xm3 0.15 0.20] [sat_record blk.xm3 0.9 0.05] [sat_record blk.xp1 0.15 0.12] \
        [sat_record blk.xm3 0.9 0.07] [sat_record blk.xp1 1.65 0.30]]
    lmap record [saturation::by_device $records] {list [dict get $record device] [dict get $record level] [dict get $record margin]}
} -result {{blk.xm3 0.9 0.05} {blk.xp1 0.15 0.12}}

test saturation-at-level {a device's margin at one level is its worst instance there} -body {
    set records [list [sat_record blk.xm3 0.9 0.07] [sat_record blk.xm3 0.9 0.05] [sat_record blk.xm3 0.15 0.01]]
    list [dict get [saturation::at_level $records blk.xm3 0.9] margin] [saturation::at_level $records blk.xm3 1.65]
} -result {0.05 {}}

test saturation-op-fallback {an operating point that fell back to a transient is found, and stepping that completed is not} -body {
    list [saturation::op_fallback "Note: Starting true gmin stepping\nWarning: source stepping failed\nNote: Transient op started\n"] \
        [saturation::op_fallback "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Source stepping completed\n"]
} -result {{Note: Transient op started} {}}

# missing or garbled input

test saturation-missing-file {a missing netlist fails} -body {
    saturation::read_text [file join $cases none.spice] "schematic of blk"
} -returnCodes error -match glob -result {*cannot read the schematic of blk*}

test saturation-missing-cell {a netlist without the block fails} -body {
    saturation::fets [sat_case schematic.spice] summing
} -returnCodes error -match glob -result {*no subcircuit summing*}

test saturation-unclosed {a subcircuit without .ends fails} -body {
    saturation::fets ".subckt blk a b\nxm1 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1\n" blk
} -returnCodes error -match glob -result {*has no .ends*}

test saturation-twice {a block defined twice fails} -body {
    saturation::fets ".subckt blk a b\n.ends\n.subckt blk a b\n.ends\n" blk
} -returnCodes error -match glob -result {*defined twice*}

test saturation-garbled-fet {a MOSFET line with three terminals fails} -body {
    saturation::fets ".subckt blk a b\nxm1 a b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n" blk
} -returnCodes error -match glob -result {*xm1 of blk has 3 terminals, not 4*}

test saturation-duplicate-name {an instance name used twice fails} -body {
    saturation::fets ".subckt blk a b\nxm1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1\nXM1 b a b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n" blk
} -returnCodes error -match glob -result {*xm1 appears twice*}

test saturation-garbled-value {a value that is not a number fails} -body {
    saturation::margin 0.3 nan
} -returnCodes error -match glob -result {*vdsat is not a number*}

test saturation-worst-empty {an empty list has no worst} -body {
    saturation::worst {}
} -returnCodes error -match glob -result {*no margins*}

test saturation-worst-garbled {a record without a number fails} -body {
    saturation::worst [list [sat_record blk.xm1 0.15 0.1] [sat_record blk.xm2 0.15 0.1x]]
} -returnCodes error -match glob -result {*not a number*}

test saturation-worst-incomplete {a record without a level fails} -body {
    saturation::worst [list [dict create device blk.xm1 margin 0.1]]
} -returnCodes error -match glob -result {*has no level*}

test saturation-no-devices {a block with no MOSFET in the rule fails} -body {
    set fets [saturation::fets ".subckt blk a b\nxs1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n" blk]
    saturation::map $fets $fets {xs*} blk
} -returnCodes error -match glob -result {*no device of blk is in the rule*}

cleanupTests
