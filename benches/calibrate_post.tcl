source [file join [file dirname [info script]] .. tcl measure.tcl]

# times of the deck: the clock edge that sees start, the windows of the two
# drive-mode offsets
set request 25e-6
set untrimmed_window {17e-6 24e-6}
set residual_window {100e-6 110e-6}

set vdd [measure::number $env(SIGNOFF_VDD) "SIGNOFF_VDD"]
set table [measure::read_wrdata [file join $env(SIGNOFF_DIR) calibrate.txt]]
set time [measure::column $table time]
set output [measure::column $table output]
set stop [lindex $time end]

set error {}
foreach o $output i [measure::column $table input] {
    lappend error [expr {$o - $i}]
}
set untrimmed [measure::mean_window $time $error {*}$untrimmed_window]
set residual [measure::mean_window $time $error {*}$residual_window]

# the search must have run once and finished
set code 0
foreach bit {6 5 4 3 2 1 0} {
    if {[lindex [measure::column $table bit$bit] end] > $vdd / 2} {
        incr code [expr {1 << $bit}]
    }
}
set mode [measure::column $table mode]
set finished [measure::column $table finished]
if {[measure::value_at $time $mode 30e-6] < $vdd / 2} {
    error "calibrate: cal is not high after the request"
}
if {[lindex $mode end] > $vdd / 2 || [lindex $finished end] < $vdd / 2} {
    error "calibrate: the search has not finished by the end of the run"
}
if {[measure::worst_max [lrange $mode [lsearch -real -sorted -increasing -bisect $time 100e-6] end]] > $vdd / 2} {
    error "calibrate: cal rose again after the search"
}

set settle [measure::settle_time $time $output $request $stop 1e-3]
puts [format "code = %d" $code]
puts [format "offset_untrimmed_mv = %.4f" [expr {abs($untrimmed) * 1e3}]]
puts [format "offset_residual_mv = %.4f" [expr {abs($residual) * 1e3}]]
puts [format "cal_time_us = %.3f" [expr {$settle * 1e6}]]
