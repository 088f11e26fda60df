source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl spice.tcl]

set log [file join $env(SIGNOFF_DIR) run.log]
if {![file readable $log]} {
    error "shift: no log at $log"
}
set handle [open $log r]
set output [read $handle]
close $handle

# shift of the offset from its 0.9 V value in the p-pair region and across the switch
set levels {150 300 500 650}
set offsets [spice::results $output [lmap level [list 900 {*}$levels] {set level offset_$level}]]
set shifts {}
foreach level $levels {
    lappend shifts [expr {abs([dict get $offsets offset_$level] - [dict get $offsets offset_900])}]
}
puts [format "shift_mv = %.4f" [expr {[measure::worst_max $shifts] * 1e3}]]
