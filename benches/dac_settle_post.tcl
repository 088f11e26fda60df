source [file join [file dirname [info script]] .. tcl measure.tcl]

# largest code at each decision of the search
set path {64 96 112 120 124 126 127}
set top 127

# The meters also carry the charge that the switch edges couple in, which is
# left out of the power-up figure for this long after every line edge.
set blank 1e-6

# Calibration mode steers the rounding unit into bot_m, and drive mode dumps it
# to vss, so the meters carry one unit more while cal is high.
set units_drive 127
set units_cal 128

set vdd [measure::number $env(SIGNOFF_VDD) "SIGNOFF_VDD"]
set wave [measure::read_wrdata [file join $env(SIGNOFF_DIR) dac_settle.txt]]
set schedule [measure::read_wrdata [file join $env(SIGNOFF_DIR) dac_settle_schedule.txt]]

# a higher code steers more current into bot_p, so bot_m - bot_p falls
set time [measure::column $wave time]
set mode [measure::column $wave mode]
set difference {}
set total {}
foreach p [measure::column $wave dac_p] m [measure::column $wave dac_m] {
    lappend difference [expr {$m - $p}]
    lappend total [expr {$m + $p}]
}

# schedule
set decisions [measure::numbers [measure::column $schedule decision] "decision times"]
set references [measure::numbers [measure::column $schedule reference] "reference times"]
set codes {}
foreach value [measure::column $schedule code] {
    lappend codes [expr {round($value)}]
}
if {$codes ne $path} {
    error "dac_settle: the schedule holds codes {$codes}, the search's largest codes are {$path}"
}
foreach name {decisions references} {
    foreach earlier [lrange [set $name] 0 end-1] later [lrange [set $name] 1 end] {
        if {$later <= $earlier} {
            error "dac_settle: the $name do not rise: $earlier then $later"
        }
    }
}

# The replay starts one of its steps before its first reading, at the end of the
# hold at the top code.
set replay [expr {2 * [lindex $references 0] - [lindex $references 1]}]
if {$replay <= [lindex $decisions end]} {
    error "dac_settle: the replay starts at $replay, before the last decision"
}
foreach at [concat $decisions $references] {
    if {[measure::value_at $time $mode $at] < $vdd / 2} {
        error "dac_settle: cal is low at [format %.3f [expr {$at * 1e6}]] us"
    }
}

# settled currents
set settled [dict create]
foreach code $codes at $references {
    dict set settled $code [measure::value_at $time $difference $at]
}
set step [expr {([dict get $settled 64] - [dict get $settled $top]) / double($top - 64)}]
if {$step <= 0} {
    error "dac_settle: the settled current does not fall from code 64 to code $top"
}
set drift [expr {abs([measure::value_at $time $difference $replay] - [dict get $settled $top]) / $step}]
if {$drift > 0.02} {
    error [format "dac_settle: code %d moved by %.4f of a step during the replay, so the reference has not settled" $top $drift]
}

# error at each decision
set worst -1
foreach at $decisions code $codes number {1 2 3 4 5 6 7} {
    set departure [expr {abs([measure::value_at $time $difference $at] - [dict get $settled $code]) / $step}]
    puts [format "decision %d at %.3f us, code %d: %.4f of a step" $number [expr {$at * 1e6}] $code $departure]
    if {$departure > $worst} {
        set worst $departure
        set worst_at $at
        set worst_number $number
        set worst_code $code
    }
}
puts [format "worst at decision %d, %.3f us, code %d" $worst_number [expr {$worst_at * 1e6}] $worst_code]

# power-up figure
# The unit current, read from both meters, stands for the current at the top
# code, which the path reaches only at its sixth decision.
set unit [expr {[measure::value_at $time $total [lindex $references end]] / $units_cal}]
set scale [expr {abs([dict get $settled $top]) / $step}]
set edges [lrange $decisions 0 end-1]
set last_mode [lindex $mode 0]
foreach t $time level $mode {
    if {($level > $vdd / 2) != ($last_mode > $vdd / 2)} {
        lappend edges $t
    }
    set last_mode $level
}
set kept_times {}
set kept_errors {}
foreach t $time level $mode current $total {
    if {$t > $replay} {
        break
    }
    set quiet 1
    foreach edge $edges {
        if {$t > $edge && $t <= $edge + $blank} {
            set quiet 0
        }
    }
    if {$quiet} {
        set units [expr {$level > $vdd / 2 ? $units_cal : $units_drive}]
        lappend kept_times $t
        lappend kept_errors [expr {($current / $units / $unit - 1) * $scale}]
    }
}
set gate_settle [measure::band_entry $kept_times $kept_errors [lindex $kept_times 0] [lindex $kept_times end] 0 0.25]

puts [format "step_na = %.3f" [expr {$step * 1e9}]]
puts [format "settle_error_lsb = %.4f" $worst]
puts [format "settle_at_us = %.3f" [expr {$worst_at * 1e6}]]
puts [format "gate_settle_us = %.2f" [expr {([lindex $kept_times 0] + $gate_settle) * 1e6}]]
