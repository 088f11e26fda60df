source [file join [file dirname [info script]] measure.tcl]

namespace eval model {}

# open-loop gain of a unity-gain follower from its closed-loop response
# h = a / (1 + a), each as {re im}: a = h / (1 - h)
proc model::open_loop {closed} {
    set gains {}
    foreach h $closed {
        lassign $h re im
        measure::number $re "closed-loop gain"
        measure::number $im "closed-loop gain"
        lappend gains [measure::cdiv $h [list [expr {1.0 - $re}] [expr {-$im}]]]
    }
    return $gains
}

# first frequency at which |gain| falls to level, interpolated on log axes
proc model::falls_to {frequencies gains level} {
    set frequencies [measure::numbers $frequencies "frequency axis"]
    measure::same_length $frequencies $gains "frequency axis and gain"
    set level [measure::number $level "level"]
    set previous {}
    foreach f $frequencies g $gains {
        set magnitude [expr {hypot([lindex $g 0], [lindex $g 1])}]
        if {$previous ne {}} {
            lassign $previous fa ma
            if {$ma > $level && $magnitude <= $level} {
                set share [expr {log($ma / $level) / log($ma / $magnitude)}]
                return [expr {$fa * ($f / $fa) ** $share}]
            }
        } elseif {$magnitude <= $level} {
            error "model: gain is already below $level at the first frequency"
        }
        set previous [list $f $magnitude]
    }
    error "model: gain never falls to $level"
}

# dc gain from the first point of an open-loop gain, which must be in phase
proc model::dc_gain {gains} {
    if {[llength $gains] == 0} {
        error "model: no gain points"
    }
    lassign [lindex $gains 0] re im
    measure::number $re "gain"
    measure::number $im "gain"
    if {$re <= 0 || abs(atan2($im, $re)) > acos(-1) / 18} {
        error "model: the first gain point is not in phase: $re $im"
    }
    expr {hypot($re, $im)}
}

# unity-gain frequency and phase margin at the highest frequency where |gain|
# falls through 1. Low frequencies are not read, because a follower's
# closed-loop response gives the open-loop gain there only as far as its
# common-mode rejection allows.
proc model::unity_crossing {frequencies gains} {
    set frequencies [measure::numbers $frequencies "frequency axis"]
    measure::same_length $frequencies $gains "frequency axis and gain"
    set found {}
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        lassign [lindex $gains [expr {$i - 1}]] ra ia
        lassign [lindex $gains $i] rb ib
        foreach value [list $ra $ia $rb $ib] {
            measure::number $value "gain"
        }
        set ma [expr {hypot($ra, $ia)}]
        set mb [expr {hypot($rb, $ib)}]
        if {$ma > 1 && $mb <= 1} {
            set found $i
        }
    }
    if {$found eq {}} {
        error "model: gain never falls through 1"
    }
    set i $found
    set fa [lindex $frequencies [expr {$i - 1}]]
    set fb [lindex $frequencies $i]
    lassign [lindex $gains [expr {$i - 1}]] ra ia
    lassign [lindex $gains $i] rb ib
    set ma [expr {hypot($ra, $ia)}]
    set mb [expr {hypot($rb, $ib)}]
    set share [expr {log($ma) / log($ma / $mb)}]
    set unity [expr {$fa * ($fb / $fa) ** $share}]

    # phases in (-180, 180]; a pair on both sides of -180 has no margin
    set degree [expr {180.0 / acos(-1)}]
    set pa [expr {atan2($ia, $ra) * $degree}]
    set pb [expr {atan2($ib, $rb) * $degree}]
    if {$pa > 0 || $pb > 0} {
        error [format "model: phase at unity gain is past -180 deg (%.1f, %.1f)" $pa $pb]
    }
    list $unity [expr {180.0 + $pa + $share * ($pb - $pa)}]
}

# second pole of a0 / ((1 + s/p1) (1 + s/p2)) from the phase margin at the
# unity-gain frequency, frequencies in Hz, held at ceiling. A margin that
# leaves no lag beyond the first pole's gives the ceiling.
proc model::second_pole {unity margin pole1 ceiling} {
    set unity [measure::number $unity "unity-gain frequency"]
    set margin [measure::number $margin "phase margin"]
    set pole1 [measure::number $pole1 "first pole"]
    set ceiling [measure::number $ceiling "ceiling"]
    if {$unity <= 0 || $pole1 <= 0 || $ceiling <= 0} {
        error "model: frequencies must be positive"
    }
    set lag [expr {(180.0 - $margin) * acos(-1) / 180.0 - atan($unity / $pole1)}]
    if {$lag >= acos(-1) / 2} {
        error [format "model: a margin of %.1f deg at %.3g Hz fits no second pole" $margin $unity]
    }
    if {$lag <= 0} {
        return $ceiling
    }
    expr {min($unity / tan($lag), $ceiling)}
}

# gain-bandwidth product that puts a two-pole gain at 1 at the unity-gain
# frequency, with the first pole far below it
proc model::bandwidth {unity pole2} {
    set unity [measure::number $unity "unity-gain frequency"]
    set pole2 [measure::number $pole2 "second pole"]
    if {$unity <= 0 || $pole2 <= 0} {
        error "model: frequencies must be positive"
    }
    expr {$unity * sqrt(1 + ($unity / $pole2) ** 2)}
}

# unity-gain frequency and phase margin of a0 / ((1 + s/p1) (1 + s/p2)), poles in Hz
proc model::two_pole_margin {gain pole1 pole2} {
    foreach value [list $gain $pole1 $pole2] what {gain "first pole" "second pole"} {
        if {[measure::number $value $what] <= 0} {
            error "model: $what must be positive, got $value"
        }
    }
    if {$gain <= 1} {
        error "model: gain $gain never reaches unity"
    }

    # |a|^2 = 1 as a quadratic in x = f^2
    set a [expr {1.0 / ($pole1 * $pole1 * $pole2 * $pole2)}]
    set b [expr {1.0 / ($pole1 * $pole1) + 1.0 / ($pole2 * $pole2)}]
    set c [expr {1.0 - $gain * $gain}]
    set x [expr {(-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a)}]
    set unity [expr {sqrt($x)}]
    set margin [expr {180.0 - (atan($unity / $pole1) + atan($unity / $pole2)) * 180.0 / acos(-1)}]
    list $unity $margin
}

# steepest slope of values between t0 and t1, in the direction given (rise or
# fall), as a magnitude
proc model::slew {times values t0 t1 direction} {
    if {$direction ni {rise fall}} {
        error "model: slew direction must be rise or fall, got '$direction'"
    }
    set times [measure::numbers $times "time axis"]
    set values [measure::numbers $values "waveform"]
    measure::same_length $times $values "time axis and waveform"
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set steepest {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set ta [lindex $times [expr {$i - 1}]]
        set tb [lindex $times $i]
        if {$ta < $t0 || $tb > $t1 || $tb <= $ta} {
            continue
        }
        set slope [expr {$sign * ([lindex $values $i] - [lindex $values [expr {$i - 1}]]) / ($tb - $ta)}]
        if {$steepest eq {} || $slope > $steepest} {
            set steepest $slope
        }
    }
    if {$steepest eq {} || $steepest <= 0} {
        error "model: no $direction between $t0 and $t1 s"
    }
    return $steepest
}

# offset at code 64 and the offset change for one code, from a least-squares
# line through offsets given as a dict from code to offset. A higher code
# lowers the offset, so the step is positive.
proc model::trim_line {offsets} {
    if {[dict size $offsets] < 2} {
        error "model: the trim line needs offsets at two codes or more"
    }
    set codes {}
    set values {}
    dict for {code offset} $offsets {
        if {![string is integer -strict $code] || $code < 0 || $code > 127} {
            error "model: trim code must be 0 to 127, got '$code'"
        }
        lappend codes $code
        lappend values [measure::number $offset "offset"]
    }
    lassign [measure::line_fit $codes $values] slope intercept
    if {$slope >= 0} {
        error "model: the offset does not fall as the code rises"
    }
    list [expr {$intercept + 64 * $slope}] [expr {-$slope}]
}

# relative error of the model's figure against the transistors', in percent
proc model::error_pct {model transistors} {
    set model [measure::number $model "model figure"]
    set transistors [measure::number $transistors "transistor figure"]
    if {$transistors <= 0} {
        error "model: transistor figure must be positive, got $transistors"
    }
    expr {100.0 * abs($model - $transistors) / $transistors}
}

# time from t0 to the first crossing of level in the direction given (rise or
# fall), interpolated between samples
proc model::crossing {times values t0 level direction} {
    if {$direction ni {rise fall}} {
        error "model: crossing direction must be rise or fall, got '$direction'"
    }
    set times [measure::numbers $times "time axis"]
    set values [measure::numbers $values "waveform"]
    measure::same_length $times $values "time axis and waveform"
    set level [measure::number $level "level"]
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set ta [lindex $times [expr {$i - 1}]]
        set tb [lindex $times $i]
        if {$ta < $t0} {
            continue
        }
        set va [expr {$sign * ([lindex $values [expr {$i - 1}]] - $level)}]
        set vb [expr {$sign * ([lindex $values $i] - $level)}]
        if {$va < 0 && $vb >= 0} {
            return [expr {$ta + ($tb - $ta) * (-$va) / ($vb - $va) - $t0}]
        }
    }
    error "model: no $direction through $level after $t0 s"
}

# a bench deck of the whole circuit, which must include ip/caeladr.spice and
# instantiate it as xdut, so that the model can take its place
proc model::bench_deck {path} {
    if {![file readable $path]} {
        error "model: no deck at $path"
    }
    set handle [open $path r]
    set deck [read $handle]
    close $handle
    foreach text [list {.include $ROOT/ip/caeladr.spice} \
            {xdut vdd 0 in out vref cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp caeladr}] {
        if {[string first $text $deck] < 0} {
            error "model: $path no longer holds '$text'"
        }
    }
    return $deck
}

# the deck with the whole circuit replaced: include lines in place of the top
# level's include, then either the circuit (xdut kept) or the model card with
# ndut and the compiled model loaded (card and osdi given)
proc model::swap_in {deck include {card ""} {osdi ""}} {
    set pairs [list {.include $ROOT/ip/caeladr.spice} $include]
    if {$card ne ""} {
        lset pairs 1 "$include\n$card"
        lappend pairs \
            {xdut vdd 0 in out vref cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp caeladr} \
            {ndut vdd 0 in out vref cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp caeladr_model} \
            .control ".control\npre_osdi $osdi"
    }
    string map $pairs $deck
}
