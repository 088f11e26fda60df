package require Tcl 8.6

namespace eval measure {
    namespace export *
}

# input checks

proc measure::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] ||
        [string match -nocase *inf* $value]} {
        error "measure: $what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

proc measure::numbers {values what} {
    if {[llength $values] == 0} {
        error "measure: $what is empty"
    }
    set out {}
    foreach value $values {
        lappend out [number $value $what]
    }
    return $out
}

proc measure::same_length {a b what} {
    if {[llength $a] != [llength $b]} {
        error "measure: $what have [llength $a] and [llength $b] points"
    }
}

# ngspice wrdata tables

# reads a table written by wrdata with wr_singlescale and wr_vecnames, and
# returns a dict from column name to list of values. A complex vector gives two
# columns of one name, stored as NAME.re and NAME.im.
proc measure::read_wrdata {path} {
    if {![file readable $path]} {
        error "measure: no table at $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {
        error "measure: $path holds no data rows"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns {}
    set count [dict create]
    foreach name $names {
        dict incr count $name
    }
    set seen [dict create]
    foreach name $names {
        if {[dict get $count $name] == 1} {
            lappend columns $name
        } elseif {[dict get $count $name] == 2} {
            dict incr seen $name
            lappend columns [expr {[dict get $seen $name] == 1 ? "$name.re" : "$name.im"}]
        } else {
            error "measure: column $name appears [dict get $count $name] times in $path"
        }
    }

    set table [dict create]
    foreach column $columns {
        dict set table $column {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "measure: $path row $row has [llength $fields] fields, expected [llength $columns]"
        }
        foreach column $columns field $fields {
            dict lappend table $column [number $field "$path row $row"]
        }
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# picking the worst

proc measure::worst_max {values} {
    set values [numbers $values "list to pick from"]
    set worst [lindex $values 0]
    foreach value $values {
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

proc measure::worst_min {values} {
    set values [numbers $values "list to pick from"]
    set worst [lindex $values 0]
    foreach value $values {
        if {$value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# largest relative departure of the values from a reference, as a magnitude
proc measure::worst_spread {reference values} {
    set reference [number $reference "reference"]
    if {$reference == 0} {
        error "measure: a spread from a zero reference has no meaning"
    }
    set worst 0.0
    foreach value [numbers $values "list to pick from"] {
        set worst [expr {max($worst, abs($value / $reference - 1.0))}]
    }
    return $worst
}

# waveforms

# time-weighted mean of y over [t0, t1], trapezoidal, with linear interpolation
# at both ends of the window.
proc measure::mean_window {times values t0 t1} {
    set times [numbers $times "time axis"]
    set values [numbers $values "waveform"]
    same_length $times $values "time axis and waveform"
    if {$t1 <= $t0} {
        error "measure: empty window $t0 to $t1"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "measure: window $t0 to $t1 is outside the record"
    }
    set area 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set ta [lindex $times [expr {$i - 1}]]
        set tb [lindex $times $i]
        if {$tb <= $t0 || $ta >= $t1 || $tb <= $ta} {
            continue
        }
        set ya [lindex $values [expr {$i - 1}]]
        set yb [lindex $values $i]
        set start [expr {max($ta, $t0)}]
        set stop [expr {min($tb, $t1)}]
        set ys [expr {$ya + ($yb - $ya) * ($start - $ta) / ($tb - $ta)}]
        set ye [expr {$ya + ($yb - $ya) * ($stop - $ta) / ($tb - $ta)}]
        set area [expr {$area + 0.5 * ($ys + $ye) * ($stop - $start)}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# value of y at time t, by linear interpolation.
proc measure::value_at {times values t} {
    set times [numbers $times "time axis"]
    set values [numbers $values "waveform"]
    same_length $times $values "time axis and waveform"
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "measure: time $t is outside the record"
    }
    for {set i 1} {$i < [llength $times]} {incr i} {
        set tb [lindex $times $i]
        if {$tb >= $t} {
            set ta [lindex $times [expr {$i - 1}]]
            set ya [lindex $values [expr {$i - 1}]]
            set yb [lindex $values $i]
            if {$tb == $ta} {
                return $yb
            }
            return [expr {$ya + ($yb - $ya) * ($t - $ta) / ($tb - $ta)}]
        }
    }
    return [lindex $values 0]
}

# time from t_start until y last leaves the band center +- tolerance within
# [t_start, t_end], with the leaving point interpolated. Returns 0 when y stays
# inside the band from t_start on, and t_end - t_start when y ends outside it.
proc measure::band_entry {times values t_start t_end center tolerance} {
    set times [numbers $times "time axis"]
    set values [numbers $values "waveform"]
    same_length $times $values "time axis and waveform"
    set center [number $center "band centre"]
    if {$tolerance <= 0} {
        error "measure: tolerance must be positive"
    }
    if {$t_end <= $t_start} {
        error "measure: empty window $t_start to $t_end"
    }
    if {$t_start < [lindex $times 0] || $t_end > [lindex $times end]} {
        error "measure: window $t_start to $t_end is outside the record"
    }
    set last $t_start
    for {set i 1} {$i < [llength $times]} {incr i} {
        set ta [lindex $times [expr {$i - 1}]]
        set tb [lindex $times $i]
        if {$tb <= $t_start || $ta >= $t_end} {
            continue
        }
        set ea [expr {abs([lindex $values [expr {$i - 1}]] - $center) - $tolerance}]
        set eb [expr {abs([lindex $values $i] - $center) - $tolerance}]
        if {$eb > 0} {
            set last [expr {min($tb, $t_end)}]
        } elseif {$ea > 0} {
            set last [expr {$ta + ($tb - $ta) * $ea / ($ea - $eb)}]
        }
    }
    return [expr {max(0.0, $last - $t_start)}]
}

# settling time: from t_start until y last leaves final +- tolerance, where
# final is y at t_end.
proc measure::settle_time {times values t_start t_end tolerance} {
    set final [value_at $times $values $t_end]
    band_entry $times $values $t_start $t_end $final $tolerance
}

# straight-line fit

proc measure::line_fit {xs ys} {
    set xs [numbers $xs "x values"]
    set ys [numbers $ys "y values"]
    same_length $xs $ys "x and y values"
    set n [llength $xs]
    if {$n < 2} {
        error "measure: a line needs two points"
    }
    set sx 0.0; set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "measure: all x values are equal"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# largest distance of y from its least-squares line.
proc measure::line_deviation {xs ys} {
    lassign [line_fit $xs $ys] slope intercept
    set deviations {}
    foreach x $xs y $ys {
        lappend deviations [expr {abs($y - $slope * $x - $intercept)}]
    }
    return [worst_max $deviations]
}

# successive approximation

# runs a binary search over an unsigned code of width bits, MSB first, as the
# calibration logic does: the bit under test stays set while the probe reports
# 1 (output high, more code needed) and is cleared when it reports 0. probe is
# a command prefix called with the code; it must return 0 or 1.
proc measure::sign_search {probe width} {
    if {![string is integer -strict $width] || $width < 1 || $width > 16} {
        error "measure: code width must be 1 to 16, got '$width'"
    }
    set code [expr {1 << ($width - 1)}]
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        set high [{*}$probe $code]
        if {$high ne "0" && $high ne "1"} {
            error "measure: probe returned '$high' for code $code"
        }
        if {!$high} {
            set code [expr {$code & ~(1 << $bit)}]
        }
        if {$bit > 0} {
            set code [expr {$code | (1 << ($bit - 1))}]
        }
    }
    return $code
}

# trim steps

# departure of each carry step from the nominal step. offsets is a dict from
# code to offset; a higher code lowers the offset, so steps are positive. The
# nominal step spans the whole code, from 0 to top. Returns a dict from the
# lower code of each carry to its signed gap.
proc measure::carry_gaps {offsets carries top} {
    foreach code [concat 0 $top] {
        if {![dict exists $offsets $code]} {
            error "measure: no offset at code $code"
        }
    }
    set nominal [expr {([number [dict get $offsets 0] "offset"] - [number [dict get $offsets $top] "offset"]) / double($top)}]
    if {$nominal <= 0} {
        error "measure: the offset does not fall from code 0 to code $top"
    }
    set gaps [dict create]
    foreach code $carries {
        set next [expr {$code + 1}]
        foreach c [list $code $next] {
            if {![dict exists $offsets $c]} {
                error "measure: no offset at code $c"
            }
        }
        set step [expr {[number [dict get $offsets $code] "offset"] - [number [dict get $offsets $next] "offset"]}]
        dict set gaps $code [expr {$step - $nominal}]
    }
    return $gaps
}

# loop gain

proc measure::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "measure: complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# loop gain from the double injection at one point of the loop: a series
# voltage source from the driving side (a) to the driven side (b), and a shunt
# current source into b. v1 is v(b) with the voltage source driven, i2 the
# series source's current (a to b) with the current source driven, each as
# {re im}. Tv and Ti are the voltage and current return ratios, and
# T = (Tv Ti - 1) / (Tv + Ti + 2), positive for negative feedback at low frequency.
proc measure::probe_gain {v1 i2} {
    foreach value [concat $v1 $i2] {
        number $value "probe value"
    }
    set tv [cdiv [list [expr {-1.0 - [lindex $v1 0]}] [expr {-[lindex $v1 1]}]] $v1]
    set ti [cdiv [list [expr {-[lindex $i2 0]}] [expr {-[lindex $i2 1]}]] \
                 [list [expr {1.0 + [lindex $i2 0]}] [lindex $i2 1]]]
    set product [cmul $tv $ti]
    set numerator [list [expr {[lindex $product 0] - 1.0}] [lindex $product 1]]
    set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2.0}] \
                          [expr {[lindex $tv 1] + [lindex $ti 1]}]]
    return [cdiv $numerator $denominator]
}

# magnitude in dB of a gain given as frequencies and {re im} pairs, at
# frequency f, interpolated in log frequency and dB between the two points
# around it. f must lie on the axis.
proc measure::gain_db_at {frequencies gains f} {
    set frequencies [numbers $frequencies "frequency axis"]
    same_length $frequencies $gains "frequency axis and gain"
    set f [number $f "frequency"]
    set decibels {}
    foreach g $gains {
        if {[llength $g] != 2} {
            error "measure: gain '$g' is not a pair of real and imaginary parts"
        }
        lassign $g re im
        set magnitude [expr {hypot([number $re "gain"], [number $im "gain"])}]
        if {$magnitude <= 0} {
            error "measure: gain is zero, which has no level in dB"
        }
        lappend decibels [expr {20 * log10($magnitude)}]
    }
    if {$f <= 0 || $f < [lindex $frequencies 0] || $f > [lindex $frequencies end]} {
        error "measure: frequency $f is outside the axis"
    }
    for {set i 0} {$i < [llength $frequencies]} {incr i} {
        set fb [lindex $frequencies $i]
        if {$fb >= $f} {
            if {$i == 0 || $fb == $f} {
                return [lindex $decibels $i]
            }
            set fa [lindex $frequencies [expr {$i - 1}]]
            set da [lindex $decibels [expr {$i - 1}]]
            set db [lindex $decibels $i]
            set share [expr {log($f / $fa) / log($fb / $fa)}]
            return [expr {$da + $share * ($db - $da)}]
        }
    }
    error "measure: frequency $f is outside the axis"
}

# unity-gain frequency and phase margin of a loop gain given as frequencies and
# {re im} pairs. The first point must have |T| > 1 and a phase within 90 degrees
# of zero. Phase is unwrapped from there, and the margin is 180 degrees plus the
# phase at the crossing.
proc measure::loop_margins {frequencies gains} {
    set frequencies [numbers $frequencies "frequency axis"]
    same_length $frequencies $gains "frequency axis and loop gain"
    set pi [expr {acos(-1)}]
    set previous_phase {}
    set offset 0.0
    set magnitudes {}
    set phases {}
    foreach g $gains {
        lassign $g re im
        number $re "loop gain"
        number $im "loop gain"
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous_phase ne {}} {
            while {$phase + $offset - $previous_phase > 180} {
                set offset [expr {$offset - 360}]
            }
            while {$phase + $offset - $previous_phase < -180} {
                set offset [expr {$offset + 360}]
            }
        }
        set phase [expr {$phase + $offset}]
        set previous_phase $phase
        lappend magnitudes [expr {hypot($re, $im)}]
        lappend phases $phase
    }
    if {[lindex $magnitudes 0] <= 1} {
        error "measure: loop gain is below 1 at the first frequency"
    }
    if {abs([lindex $phases 0]) > 90} {
        error "measure: loop gain at the first frequency has phase [lindex $phases 0], not a negative feedback loop"
    }
    for {set i 1} {$i < [llength $magnitudes]} {incr i} {
        set ma [lindex $magnitudes [expr {$i - 1}]]
        set mb [lindex $magnitudes $i]
        if {$ma > 1 && $mb <= 1} {
            set la [expr {log10($ma)}]
            set lb [expr {log10($mb)}]
            set share [expr {$la / ($la - $lb)}]
            set fa [lindex $frequencies [expr {$i - 1}]]
            set fb [lindex $frequencies $i]
            set ugf [expr {10 ** (log10($fa) + $share * (log10($fb) - log10($fa)))}]
            set pa [lindex $phases [expr {$i - 1}]]
            set pb [lindex $phases $i]
            set phase [expr {$pa + $share * ($pb - $pa)}]
            set margin [expr {180.0 + $phase}]
            return [list $ugf $margin]
        }
    }
    error "measure: loop gain never falls to 1"
}
