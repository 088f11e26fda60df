source [file join [file dirname [info script]] .. tcl measure.tcl]

# the codes of the deck, and the carries among them
set carries {63 31 95 15 47 79 111}
set codes {0 127}
foreach code $carries {
    lappend codes $code [expr {$code + 1}]
}

set table [measure::read_wrdata [file join $env(SIGNOFF_DIR) dac_carry.txt]]
set read {}
foreach value [measure::column $table code] {
    lappend read [expr {round($value)}]
}
if {[lsort -integer $read] ne [lsort -integer $codes]} {
    error "dac_carry: the table holds codes {$read}, the deck gives {$codes}"
}

# a higher code steers more current into bot_p, so bot_m - bot_p falls
set currents [dict create]
foreach code $read bot_p [measure::column $table bot_p] bot_m [measure::column $table bot_m] {
    dict set currents $code [expr {$bot_m - $bot_p}]
}
set nominal [expr {([dict get $currents 0] - [dict get $currents 127]) / 127.0}]
set gaps [measure::carry_gaps $currents $carries 127]

set magnitudes {}
dict for {code gap} $gaps {
    puts [format "carry %d to %d: %+.4f of a step" $code [expr {$code + 1}] [expr {$gap / $nominal}]]
    lappend magnitudes [expr {abs($gap / $nominal)}]
}
puts [format "step_na = %.4f" [expr {$nominal * 1e9}]]
puts [format "gap_lsb = %.5f" [measure::worst_max $magnitudes]]
puts [format "main_gap_lsb = %.5f" [expr {[dict get $gaps 63] / $nominal}]]
