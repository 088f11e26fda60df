source [file join [file dirname [info script]] .. tcl measure.tcl]

set vdd [measure::number $env(SIGNOFF_VDD) "SIGNOFF_VDD"]
set table [measure::read_wrdata [file join $env(SIGNOFF_DIR) quiescent.txt]]
set time [measure::column $table time]

# the last 2 us of each input level of the deck, with the load returned to it
set windows [list 0.9 24e-6 0.3 30e-6 [expr {$vdd - 0.3}] 36e-6]

set supply [measure::mean_window $time [measure::column $table supply] 18e-6 20e-6]
puts [format "supply_ua = %.3f" [expr {$supply * 1e6}]]

# the output stage's current is the smaller of its two devices' currents, the
# part that flows from vdd to vss whatever the load draws
set currents {}
foreach {level start} $windows {
    set pfet [measure::mean_window $time [measure::column $table output_p] $start [expr {$start + 2e-6}]]
    set nfet [measure::mean_window $time [measure::column $table output_n] $start [expr {$start + 2e-6}]]
    set current [measure::worst_min [list $pfet $nfet]]
    puts [format "input %.2f V: output pfet %.1f uA, nfet %.1f uA" $level [expr {$pfet * 1e6}] [expr {$nfet * 1e6}]]
    lappend currents $current
}
lassign $currents middle low high
puts [format "output_mid_ua = %.2f" [expr {$middle * 1e6}]]
puts [format "output_low_ua = %.2f" [expr {$low * 1e6}]]
puts [format "output_high_ua = %.2f" [expr {$high * 1e6}]]
puts [format "output_spread_pct = %.2f" [expr {100 * [measure::worst_spread $middle [list $low $high]]}]]
