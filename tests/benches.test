package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl spectrum.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a table in wrdata's layout: names, then one row for each index
proc write_table {dir name columns rows} {
    set handle [open [file join $dir $name] w]
    puts $handle " [join $columns { }]"
    foreach row $rows {
        puts $handle " [join $row { }]"
    }
    close $handle
}

# runs a post script on a folder and returns its "name = value" figures
proc post {script dir vdd} {
    global root env
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) $dir
    set env(SIGNOFF_VDD) $vdd
    try {
        set output [exec tclsh [file join $root benches $script] 2>@1]
    } finally {
        unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
        array set env $saved
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# quiescent

# supply and output-stage currents over the deck's windows: supply to 20 us,
# then the output stage at 0.9 V to 26 us, 0.3 V to 32 us and vdd-0.3 V to 38 us
proc quiescent_rows {low high} {
    set rows {}
    for {set k 0} {$k <= 380} {incr k} {
        set t [expr {$k / 1e7}]
        set supply [expr {$k < 180 ? 300e-6 : 340e-6}]
        if {$k <= 200} {
            set p 175e-6; set n 175e-6
        } elseif {$k <= 260} {
            set p 160e-6; set n 160e-6
        } elseif {$k <= 320} {
            set p $low; set n [expr {$low + 60e-6}]
        } else {
            set p [expr {$high + 60e-6}]; set n $high
        }
        lappend rows [list $t $supply $p $n]
    }
    return $rows
}

test quiescent-mean {the supply current is the mean of 18 to 20 us} -body {
    set dir [makeDirectory quiescent]
    write_table $dir quiescent.txt {time supply output_p output_n} [quiescent_rows 150e-6 140e-6]
    near [dict get [post quiescent_post.tcl $dir 1.8] supply_ua] 340 0.5
} -result 1

test quiescent-output {the output current of each level is the smaller device current} -body {
    set dir [makeDirectory quiescent_output]
    write_table $dir quiescent.txt {time supply output_p output_n} [quiescent_rows 120e-6 140e-6]
    set figures [post quiescent_post.tcl $dir 1.8]
    list [near [dict get $figures output_mid_ua] 160 0.5] [near [dict get $figures output_low_ua] 120 0.5] \
        [near [dict get $figures output_high_ua] 140 0.5] [near [dict get $figures output_spread_pct] 25 0.3]
} -result {1 1 1 1}

test quiescent-spread-either-end {the larger departure is found at either end} -body {
    set results {}
    foreach {low high} {150e-6 200e-6 200e-6 150e-6} {
        set dir [makeDirectory quiescent_spread_$low]
        write_table $dir quiescent.txt {time supply output_p output_n} [quiescent_rows $low $high]
        lappend results [near [dict get [post quiescent_post.tcl $dir 1.8] output_spread_pct] 25 0.3]
    }
    set results
} -result {1 1}

test quiescent-short-record {a record that stops before the last level fails} -body {
    set dir [makeDirectory quiescent_short]
    write_table $dir quiescent.txt {time supply output_p output_n} [lrange [quiescent_rows 150e-6 150e-6] 0 370]
    post quiescent_post.tcl $dir 1.8
} -returnCodes error -match glob -result {*outside the record*}

test quiescent-no-device-column {a table without the output devices fails} -body {
    set dir [makeDirectory quiescent_columns]
    set rows {}
    foreach row [quiescent_rows 150e-6 150e-6] {
        lappend rows [lrange $row 0 1]
    }
    write_table $dir quiescent.txt {time supply} $rows
    post quiescent_post.tcl $dir 1.8
} -returnCodes error -match glob -result {*no column output_p*}
test quiescent-missing {a missing table fails} -body {
    post quiescent_post.tcl [makeDirectory quiescent_empty] 1.8
} -returnCodes error -match glob -result {*no table*}

# start-up

proc startup_records {dir sign} {
    set fast {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 10e-9}]
        set error [expr {$t < 100e-9 ? 0.5 : 0.5 * exp(-($t - 100e-9) / 1e-6)}]
        lappend fast [list $t [expr {$sign * $error}]]
    }
    write_table $dir startup_fast.txt {time error_fast} $fast
    set slow {}
    for {set k 0} {$k <= 1300} {incr k} {
        set t [expr {$k * 0.1e-6}]
        lappend slow [list $t [expr {$sign * ($t < 103e-6 ? 0.01 : 0.0)}]]
    }
    write_table $dir startup_slow.txt {time error_slow} $slow
}

test startup-worse-ramp {the later of the two ramps is reported, either sign} -body {
    set results {}
    foreach sign {1 -1} {
        set dir [makeDirectory startup_$sign]
        startup_records $dir $sign
        lappend results [near [dict get [post startup_post.tcl $dir 1.8] start_us] [expr {log(250)}] 0.02]
    }
    set results
} -result {1 1}

test startup-slow-ramp {a slow start after the long ramp is found} -body {
    set dir [makeDirectory startup_slow]
    startup_records $dir 1
    set slow {}
    for {set k 0} {$k <= 1300} {incr k} {
        set t [expr {$k * 0.1e-6}]
        lappend slow [list $t [expr {$t < 108e-6 ? 0.01 : 0.0}]]
    }
    write_table $dir startup_slow.txt {time error_slow} $slow
    near [dict get [post startup_post.tcl $dir 1.8] start_us] 8.0 0.11
} -result 1

test startup-garbled {a garbled table fails} -body {
    set dir [makeDirectory startup_garbled]
    startup_records $dir 1
    write_table $dir startup_slow.txt {time error_slow} {{0 0.5} {1e-6 zero}}
    post startup_post.tcl $dir 1.8
} -returnCodes error -match glob -result {*not a number*}

# step

# the deck's schedule: edge, level before, level after (negative: below vdd)
set schedule {2e-6 0.15 0.65 3e-6 0.65 0.15 4e-6 0.15 0.65 5e-6 0.65 1.15 6e-6 1.15 0.65
    7e-6 0.65 -0.65 8e-6 -0.65 -0.15 9e-6 -0.15 -0.65}

proc level {text vdd} {
    expr {$text < 0 ? $vdd + $text : $text}
}

proc step_rows {vdd slow_edge} {
    global schedule
    set rows {}
    for {set k 0} {$k <= 10000} {incr k} {
        set t [expr {$k * 1e-9}]
        set source [level 0.15 $vdd]
        set output $source
        foreach {edge before after} $schedule {
            if {$t >= $edge} {
                set from [level $before $vdd]
                set to [level $after $vdd]
                set source $to
                set tau [expr {$edge == $slow_edge ? 30e-9 : 20e-9}]
                set output [expr {$to + ($from - $to) * exp(-($t - $edge) / $tau)}]
            }
        }
        lappend rows [list $t $source $output]
    }
    return $rows
}

test step-worst {the slowest of the six steps is reported} -body {
    set dir [makeDirectory step]
    write_table $dir step.txt {time source output} [step_rows 1.8 8e-6]
    near [dict get [post step_post.tcl $dir 1.8] settle_ns] [expr {30 * log(500)}] 1.5
} -result 1

test step-worst-other {a slow step elsewhere is found too} -body {
    set dir [makeDirectory step_other]
    write_table $dir step.txt {time source output} [step_rows 1.62 3e-6]
    near [dict get [post step_post.tcl $dir 1.62] settle_ns] [expr {30 * log(500)}] 1.5
} -result 1

test step-schedule {a record whose steps differ from the schedule fails} -body {
    set dir [makeDirectory step_schedule]
    write_table $dir step.txt {time source output} [step_rows 1.8 8e-6]
    post step_post.tcl $dir 1.62
} -returnCodes error -match glob -result {*schedule*}

# calibrate

proc calibrate_rows {code rise_again} {
    set rows {}
    for {set k 0} {$k <= 11000} {incr k} {
        set t [expr {$k * 10e-9}]
        set mode [expr {($t >= 25e-6 && $t < 95e-6) || ($rise_again && $t > 105e-6 && $t < 110e-6) ? 1.8 : 0.0}]
        set finished [expr {$t >= 95e-6 ? 1.8 : 0.0}]
        if {$t < 25e-6} {
            set output [expr {0.9 - 1.2e-3}]
        } elseif {$t < 95e-6} {
            set output 1.7
        } else {
            set output [expr {0.90005 + (1.7 - 0.90005) * exp(-($t - 95e-6) / 200e-9)}]
        }
        set row [list $t 0.9 $output $mode $finished]
        foreach bit {6 5 4 3 2 1 0} {
            lappend row [expr {$t >= 95e-6 && (($code >> $bit) & 1) ? 1.8 : 0.0}]
        }
        lappend rows $row
    }
    return $rows
}

set calibrate_columns {time input output mode finished bit6 bit5 bit4 bit3 bit2 bit1 bit0}

test calibrate-figures {offsets, code and calibration time of a known record} -body {
    set dir [makeDirectory calibrate]
    write_table $dir calibrate.txt $calibrate_columns [calibrate_rows 63 0]
    set figures [post calibrate_post.tcl $dir 1.8]
    list [dict get $figures code] \
        [near [dict get $figures offset_untrimmed_mv] 1.2 1e-6] \
        [near [dict get $figures offset_residual_mv] 0.05 1e-6] \
        [near [dict get $figures cal_time_us] [expr {70 + 0.2 * log(0.79995 / 1e-3)}] 0.02]
} -result {63 1 1 1}

test calibrate-code-bits {the code is read MSB first} -body {
    set dir [makeDirectory calibrate_bits]
    write_table $dir calibrate.txt $calibrate_columns [calibrate_rows 65 0]
    dict get [post calibrate_post.tcl $dir 1.8] code
} -result 65

test calibrate-second-search {a search that starts again fails} -body {
    set dir [makeDirectory calibrate_again]
    write_table $dir calibrate.txt $calibrate_columns [calibrate_rows 63 1]
    post calibrate_post.tcl $dir 1.8
} -returnCodes error -match glob -result {*rose again*}

# loop

# probe records of a loop with gain a0 / (1 + s/p1) / (1 + s/p2), 100 Ohm
# source and 10 kOhm load, as the deck writes them
proc probe_files {dir k p2 {a0 1e5}} {
    set zo 100.0
    set zl 1e4
    set rows_v {}
    set rows_i {}
    for {set n 0} {$n <= 80} {incr n} {
        set f [expr {10 ** (1 + $n * 0.1)}]
        set a [measure::cdiv [list $a0 0] [measure::cmul [list 1 [expr {$f / 100.0}]] [list 1 [expr {$f / $p2}]]]]
        set one_plus [list [expr {1 + [lindex $a 0]}] [lindex $a 1]]
        set denominator [list [expr {$zo + $zl * [lindex $one_plus 0]}] [expr {$zl * [lindex $one_plus 1]}]]
        set v1 [measure::cdiv [list [expr {-$zl}] 0] $denominator]
        set i2 [measure::cdiv [list [expr {-$zl * [lindex $one_plus 0]}] [expr {-$zl * [lindex $one_plus 1]}]] $denominator]
        lappend rows_v [list $f {*}$v1]
        lappend rows_i [list $f {*}$i2]
    }
    write_table $dir probe_v_$k {frequency v1 v1} $rows_v
    write_table $dir probe_i_$k {frequency i2 i2} $rows_i
}

proc loop_levels {vdd} {
    set count 0
    for {set k 0} {0.15 + 0.05 * $k < $vdd - 0.15 + 1e-6} {incr k} {
        incr count
    }
    if {0.15 + 0.05 * ($count - 1) < $vdd - 0.15 - 1e-6} {
        incr count
    }
    return $count
}

test loop-levels {the deck's level count at both supply ends} -body {
    list [loop_levels 1.8] [loop_levels 1.62] [loop_levels 1.98]
} -result {31 28 35}

test loop-worst {the worst margin over the levels is reported} -body {
    set dir [makeDirectory loop]
    set count [loop_levels 1.62]
    for {set k 0} {$k < $count} {incr k} {
        probe_files $dir $k [expr {$k == 17 ? 2e7 : 1e8}]
    }
    set figures [post loop_post.tcl $dir 1.62]
    set one [makeDirectory loop_one]
    probe_files $one 0 2e7
    set voltage [measure::read_wrdata [file join $one probe_v_0]]
    set current [measure::read_wrdata [file join $one probe_i_0]]
    set gains {}
    foreach vr [measure::column $voltage v1.re] vi [measure::column $voltage v1.im] \
            ir [measure::column $current i2.re] ii [measure::column $current i2.im] {
        lappend gains [measure::probe_gain [list $vr $vi] [list $ir $ii]]
    }
    lassign [measure::loop_margins [measure::column $voltage frequency] $gains] ugf margin
    list [near [dict get $figures pm_deg] $margin 0.01] [expr {$margin < 70}]
} -result {1 1}

# loop gain at 10 Hz of the record with dc gain a0, pole at 100 Hz, through
# the 100 Ohm into 10 kOhm divider
proc probe_gain_db {a0} {
    expr {20 * log10($a0 * 1e4 / (1e4 + 100.0) / hypot(1, 0.1))}
}

test loop-gain-ends {the lower loop gain of the two ends is reported, either end} -body {
    set results {}
    foreach {low high} {1e3 1e4 1e4 1e3} {
        set dir [makeDirectory loop_gain_$low]
        set count [loop_levels 1.62]
        for {set k 0} {$k < $count} {incr k} {
            set a0 [expr {$k == 0 ? $low : ($k == $count - 1 ? $high : ($k == 15 ? 3e4 : 1e5))}]
            probe_files $dir $k 1e8 $a0
        }
        set figures [post loop_post.tcl $dir 1.62]
        lappend results [near [dict get $figures gain_ends_db] [probe_gain_db 1e3] 0.05] \
            [near [dict get $figures gain_mid_db] [probe_gain_db 3e4] 0.05]
    }
    set results
} -result {1 1 1 1}

test loop-missing-level {a level without its record fails} -body {
    set dir [makeDirectory loop_missing]
    for {set k 0} {$k < [loop_levels 1.62] - 1} {incr k} {
        probe_files $dir $k 1e8
    }
    post loop_post.tcl $dir 1.62
} -returnCodes error -match glob -result {*no table*}

test loop-extra-level {a record past the last level fails} -body {
    set dir [makeDirectory loop_extra]
    for {set k 0} {$k <= [loop_levels 1.62]} {incr k} {
        probe_files $dir $k 1e8
    }
    post loop_post.tcl $dir 1.62
} -returnCodes error -match glob -result {*more levels*}

# offset shift

proc shift_log {dir offsets} {
    set handle [open [file join $dir run.log] w]
    puts $handle "Circuit: caeladr offset across the input range at code 64"
    foreach {level value} $offsets {
        puts $handle "offset_$level = $value"
    }
    close $handle
}

test shift-worst {the largest shift from the 0.9 V offset is reported, either sign} -body {
    set dir [makeDirectory shift]
    shift_log $dir {900 -0.0002 150 -0.0009 300 0.0001 500 -0.0004 650 -0.0003}
    near [dict get [post shift_post.tcl $dir 1.8] shift_mv] 0.7 1e-6
} -result 1

test shift-worst-other {a larger shift above the 0.9 V offset is found too} -body {
    set dir [makeDirectory shift_other]
    shift_log $dir {900 -0.0002 150 -0.0003 300 0.0001 500 -0.0004 650 0.0010}
    near [dict get [post shift_post.tcl $dir 1.8] shift_mv] 1.2 1e-6
} -result 1

test shift-missing-level {a log without one level fails} -body {
    set dir [makeDirectory shift_missing]
    shift_log $dir {900 -0.0002 150 -0.0003 300 0.0001 500 -0.0004}
    post shift_post.tcl $dir 1.8
} -returnCodes error -match glob -result {*offset_650 was not printed*}

test shift-garbled {a garbled offset fails} -body {
    set dir [makeDirectory shift_garbled]
    shift_log $dir {900 -0.0002 150 nan 300 0.0001 500 -0.0004 650 0.0}
    post shift_post.tcl $dir 1.8
} -returnCodes error -match glob -result {*not a number*}


# noise and supply rejection

# a dec sweep as ngspice steps it, by repeated products
proc dec_points {start stop per_decade} {
    set step [expr {10 ** (1.0 / $per_decade)}]
    set axis {}
    set f $start
    while {$f <= $stop * (1 + 1e-9)} {
        lappend axis $f
        set f [expr {$f * $step}]
    }
    return $axis
}

# The input noise is 15 nV/rtHz white with a 1/f corner at 10 kHz, and the
# follower's input gain a pole at 10 MHz. vdd reaches the output at 1e-5 with
# a zero at 1 kHz. Options: transient (run.log shows ngspice's transient
# operating point), total (scale of ngspice's own output total), load (the
# load resistor's thermal share), gain (scale of the AC input gain against
# that of the noise analysis) and skip (a file left out).
proc noise_run {name args} {
    set options [dict merge {transient 0 total 1.0 load 4.4e-6 gain 1.0 skip {}} $args]
    set dir [makeDirectory $name]
    set pole 1e7
    set files [dict create]

    dict set files run.log "Note: Starting dynamic gmin stepping\n[expr {[dict get $options transient] ?
        "Note: Transient op started\nNote: Transient op finished successfully" : "Note: True gmin stepping completed"}]\n"
    dict set files run.sp "xdut vdd 0 in out vref cal t6 t5 t4 t3 t2 t1 t0 cmp caeladr\nxrload out mid 0 sky130_fd_pr__res_high_po w=1.41 l=42.2\n"
    dict set files cells.spice ".subckt summing gp mp vss\nX80 gp mp vss sky130_fd_pr__res_high_po_1p41 l=3\n.ends\n"

    set lines [list " frequency inoise_spectrum onoise_spectrum"]
    foreach f [dec_points 10 1e9 20] {
        set density [expr {15e-9 * sqrt(1 + 1e4 / $f)}]
        lappend lines " $f $density [expr {$density / sqrt(1 + ($f / $pole) ** 2)}]"
    }
    dict set files noise_density.txt [join $lines \n]\n

    # the output noise integrated from 10 Hz to 1 GHz, exactly
    set total [expr {sqrt(225e-18 * ($pole * (atan(1e9 / $pole) - atan(10 / $pole)) +
        1e4 * (log(1e9 / 10) - 0.5 * log((1 + (1e9 / $pole) ** 2) / (1 + (10 / $pole) ** 2)))))}]
    dict set files noise_shares.txt [join [list \
        "onoise_total = [expr {$total * [dict get $options total]}]" "inoise_total = 1e-3" \
        "onoise_total_r.xrload.rbody_thermal = [dict get $options load]" \
        "onoise_total_r.xrload.rhead_thermal = 6.6e-7" \
        "onoise_total_r.xdut.xsumming.x80.x0.rbody_thermal = 1.8e-5" \
        "onoise_total_r.xdut.xsumming.x80.x0.rhead_thermal = 9.9e-6" \
        "onoise_total_m.xdut.xpairs.m1 = 2.2e-5"] \n]\n

    set input [list " frequency v(out) v(out)"]
    set supply [list " frequency v(out) v(out)"]
    foreach f [dec_points 10 1e9 10] {
        set x [expr {$f / $pole}]
        set scale [dict get $options gain]
        lappend input " $f [expr {$scale / (1 + $x * $x)}] [expr {-$scale * $x / (1 + $x * $x)}]"
        lappend supply " $f 1e-5 [expr {1e-5 * $f / 1e3}]"
    }
    dict set files gain_input.txt [join $input \n]\n
    dict set files gain_supply.txt [join $supply \n]\n

    dict for {file text} $files {
        if {$file ni [dict get $options skip]} {
            set handle [open [file join $dir $file] w]
            puts -nonewline $handle $text
            close $handle
        }
    }
    list $dir $total
}

# rejection at f of the run above: |input gain| / |supply gain| in dB
proc noise_rejection {f} {
    expr {20 * log10(1 / sqrt(1 + ($f / 1e7) ** 2) / (1e-5 * sqrt(1 + ($f / 1e3) ** 2)))}
}

test noise-figures {densities, output noise and rejection of a known run} -body {
    lassign [noise_run noise] dir total
    set figures [post noise_post.tcl $dir 1.8]
    list [near [dict get $figures noise_1k_nv] [expr {15 * sqrt(11)}] 0.001] \
        [near [dict get $figures noise_1m_nv] [expr {15 * sqrt(1.01)}] 0.001] \
        [near [dict get $figures noise_out_uv] [expr {$total * 1e6}] [expr {$total * 1e6 * 1e-3}]] \
        [near [dict get $figures psrr_10_db] [noise_rejection 10] 0.005] \
        [near [dict get $figures psrr_100k_db] [noise_rejection 1e5] 0.005] \
        [near [dict get $figures psrr_1m_db] [noise_rejection 1e6] 0.005]
} -result {1 1 1 1 1 1}

test noise-rejection-sign {the rejection is positive where vdd reaches the output less than the input} -body {
    lassign [noise_run noise_sign] dir
    set figures [post noise_post.tcl $dir 1.8]
    list [expr {[dict get $figures psrr_10_db] > 99}] [expr {[dict get $figures psrr_1m_db] > 39}] \
        [expr {[dict get $figures psrr_1m_db] < 40}]
} -result {1 1 1}

test noise-curves {the two curves are written for the datasheet} -body {
    lassign [noise_run noise_curves] dir
    post noise_post.tcl $dir 1.8
    set noise [spectrum::read_curve [file join $dir noise_curve.txt] {frequency_hz input_noise_nv}]
    set rejection [spectrum::read_curve [file join $dir rejection_curve.txt] {frequency_hz rejection_db}]
    list [llength [lindex $noise 0]] [near [lindex $noise 1 40] [expr {15 * sqrt(11)}] 0.01] \
        [llength [lindex $rejection 0]] [near [lindex $rejection 1 50] [noise_rejection 1e6] 0.001]
} -result {161 1 81 1}

test noise-transient-op {figures on ngspice's transient operating point fail} -body {
    lassign [noise_run noise_transient transient 1] dir
    post noise_post.tcl $dir 1.8
} -returnCodes error -match glob -result {*transient operating point*}

test noise-total {an output noise that disagrees with ngspice's own total fails} -body {
    lassign [noise_run noise_total total 0.5] dir
    post noise_post.tcl $dir 1.8
} -returnCodes error -match glob -result {*ngspice's total*}

test noise-silent-resistor {a load resistor without thermal noise fails} -body {
    lassign [noise_run noise_silent load 0] dir
    post noise_post.tcl $dir 1.8
} -returnCodes error -match glob -result {*xrload makes no thermal noise*}

test noise-other-point {AC and noise analyses on different operating points fail} -body {
    lassign [noise_run noise_point gain 1.001] dir
    post noise_post.tcl $dir 1.8
} -returnCodes error -match glob -result {*input gains of the noise and AC analyses differ*}

test noise-missing-supply {a run without the supply analysis's table fails} -body {
    lassign [noise_run noise_missing skip gain_supply.txt] dir
    post noise_post.tcl $dir 1.8
} -returnCodes error -match glob -result {*no table*gain_supply.txt*}

test noise-missing-log {a run without its log fails} -body {
    lassign [noise_run noise_no_log skip run.log] dir
    post noise_post.tcl $dir 1.8
} -returnCodes error -match glob -result {*no file*run.log*}

test noise-garbled {a garbled density fails} -body {
    lassign [noise_run noise_garbled] dir
    set path [file join $dir noise_density.txt]
    set handle [open $path r]; set text [read $handle]; close $handle
    regsub {e-8 } $text {e-O8 } text
    set handle [open $path w]; puts -nonewline $handle $text; close $handle
    post noise_post.tcl $dir 1.8
} -returnCodes error -match glob -result {*not a number*}


# dac carry

# the deck's table for a DAC whose bits carry the given numbers of unit
# currents, bit 0 first, with the rounding unit in bot_m
proc dac_rows {weights {codes {0 127 63 64 31 32 95 96 15 16 47 48 79 80 111 112}}} {
    set unit 50e-9
    set rows {}
    foreach code $codes {
        set bot_p 0.0
        set bot_m $unit
        for {set bit 0} {$bit < 7} {incr bit} {
            set current [expr {[lindex $weights $bit] * $unit}]
            if {($code >> $bit) & 1} {
                set bot_p [expr {$bot_p + $current}]
            } else {
                set bot_m [expr {$bot_m + $current}]
            }
        }
        lappend rows [list $code $bot_p $bot_m]
    }
    return $rows
}

proc dac_figures {name weights} {
    set dir [makeDirectory $name]
    write_table $dir dac_carry.txt {code bot_p bot_m} [dac_rows $weights]
    post dac_carry_post.tcl $dir 1.8
}

test dac-carry-wide {a wide bit 6 gives a positive gap at 63 to 64, in nominal steps} -body {
    set figures [dac_figures dac_wide {1 2 4 8 16 32 64.2}]
    list [near [dict get $figures gap_lsb] 0.198113 1e-5] [near [dict get $figures main_gap_lsb] 0.198113 1e-5] \
        [near [dict get $figures step_na] 100.157 1e-3]
} -result {1 1 1}

test dac-carry-narrow {a narrow bit 6 gives a negative main gap and a positive widest gap} -body {
    set figures [dac_figures dac_narrow {1 2 4 8 16 32 63.8}]
    list [near [dict get $figures gap_lsb] 0.198738 1e-5] [near [dict get $figures main_gap_lsb] -0.198738 1e-5]
} -result {1 1}

test dac-carry-worst {the widest gap is found at either carry} -body {
    set first [dac_figures dac_worst_main {1 2 4 8 16.1 32 64.3}]
    set second [dac_figures dac_worst_other {1 2 4 8 16.3 32 64.1}]
    list [near [dict get $first gap_lsb] 0.196232 1e-5] [near [dict get $second gap_lsb] 0.302198 1e-5] \
        [near [dict get $second main_gap_lsb] -0.202512 1e-5]
} -result {1 1 1}

test dac-carry-missing-code {a table without one of the deck's codes fails} -body {
    set dir [makeDirectory dac_missing_code]
    write_table $dir dac_carry.txt {code bot_p bot_m} [dac_rows {1 2 4 8 16 32 64} {0 127 63 31 32 95 96 15 16 47 48 79 80 111 112}]
    post dac_carry_post.tcl $dir 1.8
} -returnCodes error -match glob -result {*deck gives*}

test dac-carry-garbled {a garbled current fails} -body {
    set dir [makeDirectory dac_garbled]
    set rows [dac_rows {1 2 4 8 16 32 64}]
    lset rows 3 1 x
    write_table $dir dac_carry.txt {code bot_p bot_m} $rows
    post dac_carry_post.tcl $dir 1.8
} -returnCodes error -match glob -result {*not a number*}

test dac-carry-missing {a missing table fails} -body {
    post dac_carry_post.tcl [makeDirectory dac_empty] 1.8
} -returnCodes error -match glob -result {*no table*}

# dac settle

# the deck's tables for a DAC of 50 nA units, each rising as 1 - exp(-t/tau)
# from time zero, in steps of 0.1 us: cal high from 25 us, decisions every
# 10 us from 35 us, and the replay from 115 us in 2 us steps. bumps maps a
# decision number to a fraction by which the units are off within 0.5 us of it.
proc settle_tables {dir tau {bumps {}} {path {64 96 112 120 124 126 127}}} {
    set unit 50e-9
    set decisions {350 450 550 650 750 850 950}
    set replay 1150
    set rows {}
    for {set i 0} {$i <= 1290} {incr i} {
        set code 64
        foreach decision [lrange $decisions 0 end-1] next [lrange $path 1 end] {
            if {$i > $decision} {
                set code $next
            }
        }
        if {$i > $replay} {
            set code 64
            foreach k {1 2 3 4 5 6} {
                if {$i > $replay + 20 * $k} {
                    set code [lindex $path $k]
                }
            }
        }
        set current [expr {$unit * (1 - exp(-$i * 1e-7 / $tau))}]
        dict for {number fraction} $bumps {
            if {abs($i - [lindex $decisions $number-1]) <= 5} {
                set current [expr {$current * (1 + $fraction)}]
            }
        }
        set mode [expr {$i > 250 ? 1.8 : 0.0}]
        set dac_p [expr {$code * $current}]
        set dac_m [expr {(127 - $code + ($mode > 0)) * $current}]
        lappend rows [list [format %.10g [expr {$i * 1e-7}]] $dac_p $dac_m $mode]
    }
    write_table $dir dac_settle.txt {time dac_p dac_m mode} $rows
    set rows {}
    foreach decision $decisions k {1 2 3 4 5 6 7} code $path {
        lappend rows [list [format %.10g [expr {$decision * 1e-7}]] \
            [format %.10g [expr {($replay + 20 * $k) * 1e-7}]] $code]
    }
    write_table $dir dac_settle_schedule.txt {decision reference code} $rows
}

proc settle_figures {name args} {
    set dir [makeDirectory $name]
    settle_tables $dir {*}$args
    post dac_settle_post.tcl $dir 1.8
}

test dac-settle-exponential {a unit current with an 8 us time constant is off by 32 e^-5.625 steps at 45 us} -body {
    set figures [settle_figures settle_exponential 8e-6]
    list [dict get $figures settle_error_lsb] [dict get $figures settle_at_us] \
        [near [dict get $figures step_na] 100 1e-3] \
        [near [dict get $figures gate_settle_us] [expr {8 * log(63 / 0.25)}] 0.02]
} -result {0.1154 45.000 1 1}

test dac-settle-worst-early {the larger error is found at an earlier decision} -body {
    set figures [settle_figures settle_worst_early 1e-6 {2 0.01 6 0.002}]
    list [dict get $figures settle_error_lsb] [dict get $figures settle_at_us]
} -result {0.3200 45.000}

test dac-settle-worst-late {the larger error is found at a later decision} -body {
    set figures [settle_figures settle_worst_late 1e-6 {2 0.002 6 0.01}]
    list [dict get $figures settle_error_lsb] [dict get $figures settle_at_us]
} -result {0.6200 85.000}

test dac-settle-unsettled {a reference still settling at the replay fails} -body {
    settle_figures settle_unsettled 20e-6
} -returnCodes error -match glob -result {*has not settled*}

test dac-settle-swapped {swapped meters fail} -body {
    set dir [makeDirectory settle_swapped]
    settle_tables $dir 1e-6
    set table [measure::read_wrdata [file join $dir dac_settle.txt]]
    set rows {}
    foreach t [dict get $table time] p [dict get $table dac_p] m [dict get $table dac_m] mode [dict get $table mode] {
        lappend rows [list $t $m $p $mode]
    }
    write_table $dir dac_settle.txt {time dac_p dac_m mode} $rows
    post dac_settle_post.tcl $dir 1.8
} -returnCodes error -match glob -result {*does not fall*}

test dac-settle-path {a schedule off the path of largest codes fails} -body {
    settle_figures settle_path 1e-6 {} {64 32 48 56 60 62 63}
} -returnCodes error -match glob -result {*largest codes*}

test dac-settle-missing {a missing schedule fails} -body {
    set dir [makeDirectory settle_missing]
    settle_tables $dir 1e-6
    file delete [file join $dir dac_settle_schedule.txt]
    post dac_settle_post.tcl $dir 1.8
} -returnCodes error -match glob -result {*no table*}

test dac-settle-garbled {a garbled current fails} -body {
    set dir [makeDirectory settle_garbled]
    settle_tables $dir 1e-6
    set handle [open [file join $dir dac_settle.txt] r]
    set lines [split [read $handle] \n]
    close $handle
    lset lines 400 [string map {e- x-} [lindex $lines 400]]
    set handle [open [file join $dir dac_settle.txt] w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    post dac_settle_post.tcl $dir 1.8
} -returnCodes error -match glob -result {*not a number*}

# command benches

test command-outside-signoff {a command bench run without signoff's settings fails} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    try {
        exec tclsh [file join $root benches transfer.tcl] 2>@1
    } finally {
        array set env $saved
    }
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

test command-missing-netlist {a command bench whose netlist is missing fails} -body {
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_HEADER [file join $root tests cases probe_loop.sp] \
        SIGNOFF_NETLIST [file join $root tests cases no_such_netlist.spice] \
        SIGNOFF_DIR [temporaryDirectory] SIGNOFF_VDD 1.8]
    try {
        exec tclsh [file join $root benches drift.tcl] 2>@1
    } finally {
        foreach name [array names env SIGNOFF_*] {
            unset env($name)
        }
        array set env $saved
    }
} -returnCodes error -match glob -result {*SIGNOFF_NETLIST names no readable file*}

cleanupTests
