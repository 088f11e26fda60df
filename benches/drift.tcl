source [file join [file dirname [info script]] dc_search.tcl]

# trim found at 27 C
set code [trim_search ".temp 27"]

# offset at both ends of the input range after the trim at 0.9 V, then at
# both ends of the junction range
set control {}
foreach {name level} [list bottom 0.15 top [expr {$vdd - 0.15}]] {
    lappend control "alter vin dc = $level" op "let $name = v(out) - v(in)" "echo \"$name = \$&$name\""
}
lappend control "alter vin dc = 0.9"
foreach {name temp} {room 27 cold -20 hot 105} {
    lappend control "option temp=$temp" op "let $name = v(out) - v(in)" "echo \"$name = \$&$name\""
}
set deck [circuit "caeladr offset drift at code $code" 0 $code $control ".temp 27"]
set values [spice::run $env(SIGNOFF_DIR) drift $deck {bottom top room cold hot}]

set shifts {}
foreach name {cold hot} {
    lappend shifts [expr {abs([dict get $values $name] - [dict get $values room])}]
}
puts [format "trim code %d, offset %.4f mV at 27 C, %.4f at -20 C, %.4f at 105 C" $code \
    [expr {[dict get $values room] * 1e3}] [expr {[dict get $values cold] * 1e3}] [expr {[dict get $values hot] * 1e3}]]
puts [format "offset %.4f mV at 0.15 V and %.4f mV at %.2f V" [expr {[dict get $values bottom] * 1e3}] \
    [expr {[dict get $values top] * 1e3}] [expr {$vdd - 0.15}]]
puts [format "shift_mv = %.4f" [expr {[measure::worst_max $shifts] * 1e3}]]
puts [format "ends_mv = %.4f" [expr {[measure::worst_max [list [expr {abs([dict get $values bottom])}] \
    [expr {abs([dict get $values top])}]]] * 1e3}]]
