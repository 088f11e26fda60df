source [file join [file dirname [info script]] .. tcl measure.tcl]

# input levels as in the deck: 0.15 V up in 50 mV steps, last one at vdd-0.15 V
set vdd [measure::number $env(SIGNOFF_VDD) "SIGNOFF_VDD"]
set top [expr {$vdd - 0.15}]
set levels {}
for {set k 0} {0.15 + 0.05 * $k < $top + 1e-6} {incr k} {
    lappend levels [expr {0.15 + 0.05 * $k}]
}
if {[lindex $levels end] < $top - 1e-6} {
    lappend levels $top
}

set margins {}
set unity {}
set dc_gains {}
set k 0
foreach level $levels {
    set voltage [measure::read_wrdata [file join $env(SIGNOFF_DIR) probe_v_$k]]
    set current [measure::read_wrdata [file join $env(SIGNOFF_DIR) probe_i_$k]]
    set frequencies [measure::column $voltage frequency]
    if {$frequencies ne [measure::column $current frequency]} {
        error "loop: the two probe runs at $level V have different frequency axes"
    }
    set gains {}
    foreach vr [measure::column $voltage v1.re] vi [measure::column $voltage v1.im] \
            ir [measure::column $current i2.re] ii [measure::column $current i2.im] {
        lappend gains [measure::probe_gain [list $vr $vi] [list $ir $ii]]
    }
    lassign [measure::loop_margins $frequencies $gains] ugf margin
    set dc_gain [measure::gain_db_at $frequencies $gains 10]
    puts [format "input %.3f V: loop gain %.1f dB at 10 Hz, unity gain %.2f MHz, margin %.1f deg" \
        $level $dc_gain [expr {$ugf / 1e6}] $margin]
    lappend dc_gains $dc_gain
    lappend margins $margin
    lappend unity $ugf
    incr k
}
if {[file exists [file join $env(SIGNOFF_DIR) probe_v_$k]]} {
    error "loop: the deck ran more levels than the $k expected"
}

# open-loop gain at both ends of the range, and at the level nearest 0.9 V
set middle 0
for {set index 1} {$index < [llength $levels]} {incr index} {
    if {abs([lindex $levels $index] - 0.9) < abs([lindex $levels $middle] - 0.9)} {
        set middle $index
    }
}
set ends [list [lindex $dc_gains 0] [lindex $dc_gains end]]
puts [format "pm_deg = %.2f" [measure::worst_min $margins]]
puts [format "ugf_mhz = %.3f" [expr {[measure::worst_min $unity] / 1e6}]]
puts [format "gain_ends_db = %.2f" [measure::worst_min $ends]]
puts [format "gain_mid_db = %.2f" [lindex $dc_gains $middle]]
