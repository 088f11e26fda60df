# whole-circuit DC decks for the command benches, and the trim search by the
# sign of the open-loop output
source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl spice.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "dc_search: $name is not set; run this bench through signoff"
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} {
        error "dc_search: $name names no readable file: $env($name)"
    }
}
set vdd [measure::number $env(SIGNOFF_VDD) "SIGNOFF_VDD"]
set top_level [file normalize [file join [file dirname [info script]] .. ip caeladr.spice]]

# deck text of the whole circuit in one mode and code, with a control block.
# extra lines go between the header and the circuit (a .temp, for example).
# the input sits at 0.9 V at DC, and in a transient ramps over the whole range
# in 1 ms after 10 us.
proc circuit {title cal code control {extra ""}} {
    global env vdd top_level
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        error "dc_search: trim code must be 0 to 127, got '$code'"
    }
    set lines [list $title ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        ".include $top_level" $extra \
        "vdd vdd 0 $vdd" "vmid mid 0 [expr {$vdd / 2}]" \
        "vin src 0 dc 0.9 ac 1 pwl(0 0.15 10u 0.15 1010u [expr {$vdd - 0.15}])" "rin src in 1k" "vvref vref_src 0 0.9" "rvref vref_src vref 1k" \
        "vcal cal 0 [expr {$cal ? $vdd : 0}]"]
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        lappend lines "vtrim$bit trim$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    lappend lines \
        "xdut vdd 0 in out vref cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp caeladr" \
        "xcload out mid sky130_fd_pr__cap_mim_m3_1 w=49.8 l=50" \
        "xrload out mid 0 sky130_fd_pr__res_high_po w=1.41 l=42.2" \
        ".control" "set num_threads=1" {*}$control ".endc" ".end"
    join $lines \n
}

# lines of a control block that set the trim sources to code.
proc set_code {code} {
    global vdd
    set lines {}
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        lappend lines "alter vtrim$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    return $lines
}

# one decision of the search: calibration mode, inputs on vref, and the sense
# inverter read at DC. Returns 1 while the output is high (cmp low).
proc output_high {extra code} {
    global env vdd
    set deck [circuit "caeladr trim decision at code $code" 1 $code \
        [list op {echo "cmp = $&v(cmp)"}] $extra]
    set cmp [dict get [spice::run $env(SIGNOFF_DIR) decision_$code $deck {cmp}] cmp]
    expr {$cmp < $vdd / 2 ? 1 : 0}
}

proc trim_search {{extra ""}} {
    measure::sign_search [list output_high $extra] 7
}
