source [file join [file dirname [info script]] dc_search.tcl]
source [file join [file dirname [info script]] .. tcl model.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)

# the model is compiled into the run folder, so a patched copy of the project
# simulates its own source
set osdi [file join $folder caeladr.osdi]
if {[catch {exec openvaf [file join $root model caeladr.va] -o $osdi 2>@1} message]} {
    error "model: openvaf failed: $message"
}

# transistors at dc and ac: offset at three codes, open-loop gain from the
# follower's closed-loop response at three input levels, output limits with
# the input at each rail
set levels [dict create low 0.15 mid 0.9 high [expr {$vdd - 0.15}]]
set control [list op {let offset_mid = v(out) - v(in)} {echo "offset_mid = $&offset_mid"} \
    {*}[set_code 0] op {let offset_low = v(out) - v(in)} {echo "offset_low = $&offset_low"} \
    {*}[set_code 127] op {let offset_high = v(out) - v(in)} {echo "offset_high = $&offset_high"} \
    {*}[set_code 64] "set wr_singlescale" "set wr_vecnames"]
dict for {name level} $levels {
    lappend control "alter vin dc = $level" op "ac dec 20 10 1e9" \
        {let closed = v(out) / v(in)} "wrdata closed_$name.txt closed"
}
lappend control "alter vin dc = 0" op {echo "floor = $&v(out)"} \
    "alter vin dc = $vdd" op {echo "ceiling = $&v(out)"}
set deck [circuit "caeladr open loop, offsets and limits" 0 64 $control]
set started [clock milliseconds]
set dc [spice::run $folder transistors_dc $deck {offset_mid offset_low offset_high floor ceiling}]
puts [format "transistor dc and ac runs: %.1f s" [expr {([clock milliseconds] - $started) / 1e3}]]

set loop [dict create]
dict for {name level} $levels {
    set table [measure::read_wrdata [file join $folder closed_$name.txt]]
    set closed {}
    foreach re [measure::column $table closed.re] im [measure::column $table closed.im] {
        lappend closed [list $re $im]
    }
    dict set loop $name [list [measure::column $table frequency] [model::open_loop $closed]]
}
lassign [dict get $loop mid] frequencies gains
set gain [model::dc_gain $gains]
set pole1 [model::falls_to $frequencies $gains [expr {$gain / sqrt(2.0)}]]
set fitted [dict create]
dict for {name level} $levels {
    lassign [model::unity_crossing {*}[dict get $loop $name]] unity margin
    # a second pole far above unity gain moves no step and would only make the
    # model's node stiff, so it is held at 20 times the unity-gain frequency
    set pole2 [model::second_pole $unity $margin [expr {$unity / $gain}] [expr {20 * $unity}]]

    set gbw [model::bandwidth $unity $pole2]
    dict set fitted $name [dict create unity $unity margin $margin pole2 $pole2 gbw $gbw]
}
lassign [model::trim_line [dict create 0 [dict get $dc offset_low] 64 [dict get $dc offset_mid] \
    127 [dict get $dc offset_high]]] offset step

# calibration mode: the code steps from just above the decision to just below
# it and back, and the output's crossings of vdd/2 give the open-loop rate
# without the Miller capacitors. The residues come from the drive-mode trim
# line, with the rounding unit's half step.
set decision [expr {64 + ($offset + $step / 2) / $step}]
set code_high [expr {max(0, min(127, int(floor($decision)) - 1))}]
set code_low [expr {max(0, min(127, int(ceil($decision)) + 1))}]
proc residue {code} {
    global offset step
    expr {$offset - $step * ($code - 64) + $step / 2}
}
set cal_deck [circuit "caeladr open loop in calibration mode" 1 $code_low \
    [list "tran 5n 14u 0 20n" "set wr_singlescale" "set wr_vecnames" {let output = v(out)} "wrdata cal.txt output"]]
for {set bit 6} {$bit >= 0} {incr bit -1} {
    set before [expr {($code_low >> $bit) & 1 ? $vdd : 0}]
    set after [expr {($code_high >> $bit) & 1 ? $vdd : 0}]
    set cal_deck [string map [list "vtrim$bit trim$bit 0 $before\n" \
        "vtrim$bit trim$bit 0 pwl(0 $before 2u $before 2.001u $after 8u $after 8.001u $before)\n"] $cal_deck]
}
if {[regexp -all -line {^vtrim[0-6] trim[0-6] 0 pwl} $cal_deck] != 7} {
    error "model: the trim sources of the whole-circuit deck have changed form"
}
file mkdir [file join $folder transistors_cal]
spice::run [file join $folder transistors_cal] cal $cal_deck {}

proc cal_crossings {path} {
    global vdd
    set table [measure::read_wrdata $path]
    set times [measure::column $table time]
    set output [measure::column $table output]
    list [model::crossing $times $output 2e-6 [expr {$vdd / 2}] rise] \
        [model::crossing $times $output 8e-6 [expr {$vdd / 2}] fall]
}
lassign [cal_crossings [file join $folder transistors_cal cal.txt]] cal_rise cal_fall
set lag [expr {1.0 / (2 * acos(-1) * [dict get $fitted mid pole2])}]
set rates {}
foreach time [list $cal_rise $cal_fall] code [list $code_high $code_low] \
        distance [list [expr {$vdd / 2 - [dict get $dc floor]}] [expr {[dict get $dc ceiling] - $vdd / 2}]] {
    if {$time <= $lag} {
        error "model: the calibration-mode output crossed vdd/2 within the second pole's delay"
    }
    lappend rates [expr {$distance / (abs([residue $code]) * ($time - $lag)) / (2 * acos(-1))}]
}
set gbw_cal [expr {([lindex $rates 0] + [lindex $rates 1]) / 2}]

# the step bench's own deck, once on the transistors and once on the model
set step_deck [model::bench_deck [file join $root benches step.sp]]

proc step_run {name deck} {
    global folder root
    set run [file join $folder $name]
    file mkdir $run
    spice::run $run step $deck {}
    set env_dir $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $run
    try {
        set post [exec tclsh [file join $root benches step_post.tcl] 2>@1]
    } finally {
        set ::env(SIGNOFF_DIR) $env_dir
    }
    return $post
}

set transistor_deck [model::swap_in $step_deck \
    ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include $top_level"]
set started [clock milliseconds]
set transistor_post [step_run transistors $transistor_deck]
puts [format "transistor step run: %.1f s" [expr {([clock milliseconds] - $started) / 1e3}]]
set transistor_settle [dict get [spice::results $transistor_post {settle_ns}] settle_ns]

# slew from the steepest part of each step on the transistors
set table [measure::read_wrdata [file join $folder transistors step.txt]]
set times [measure::column $table time]
set output [measure::column $table output]
set rises {}
set falls {}
foreach {edge direction} {2e-6 rise 3e-6 fall 5e-6 rise 6e-6 fall 8e-6 rise 9e-6 fall} {
    lappend [expr {$direction eq "rise" ? "rises" : "falls"}] \
        [model::slew $times $output $edge [expr {$edge + 1e-6}] $direction]
}
set slew_rise [measure::worst_min $rises]
set slew_fall [measure::worst_min $falls]

# parameters
set parameters [dict create gain $gain]
dict for {name level} $levels {
    dict set parameters level_$name $level
}
foreach figure {gbw pole2} {
    foreach name {low mid high} {
        dict set parameters ${figure}_$name [dict get $fitted $name $figure]
    }
}
dict set parameters slew_rise $slew_rise
dict set parameters slew_fall $slew_fall
dict set parameters gbw_cal $gbw_cal
dict set parameters offset $offset
dict set parameters trim_step $step
dict set parameters headroom_low [dict get $dc floor]
dict set parameters headroom_high [expr {$vdd - [dict get $dc ceiling]}]
set card ".model caeladr_model caeladr_va"
dict for {name value} $parameters {
    append card [format " %s=%.6g" $name $value]
}
set handle [open [file join $folder caeladr_model.spice] w]
puts $handle "* fitted at corner $env(SIGNOFF_CORNER)"
puts $handle $card
close $handle

set model_deck [model::swap_in $step_deck ".include $env(SIGNOFF_HEADER)" $card $osdi]
set model_post [step_run model $model_deck]
set model_settle [dict get [spice::results $model_post {settle_ns}] settle_ns]

set model_cal_deck [string map [list ".include $env(SIGNOFF_NETLIST)\n" "" ".include $top_level\n" "$card\n" \
    "xdut vdd 0 in out vref cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp caeladr" \
    "ndut vdd 0 in out vref cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp caeladr_model" \
    ".control\n" ".control\npre_osdi $osdi\n"] $cal_deck]
file mkdir [file join $folder model_cal]
spice::run [file join $folder model_cal] cal $model_cal_deck {}
lassign [cal_crossings [file join $folder model_cal cal.txt]] model_cal_rise model_cal_fall

# margins of the fitted poles, worst level
set worst {}
dict for {name level} $levels {
    set unity [dict get $fitted $name unity]
    lassign [model::two_pole_margin $gain [expr {[dict get $fitted $name gbw] / $gain}] [dict get $fitted $name pole2]] \
        model_unity model_margin
    puts [format "input %.3f V: transistors %.2f MHz and %.1f deg, model %.2f MHz and %.1f deg, second pole %.1f MHz" \
        $level [expr {$unity / 1e6}] [dict get $fitted $name margin] [expr {$model_unity / 1e6}] \
        $model_margin [expr {[dict get $fitted $name pole2] / 1e6}]]
    if {$worst eq {} || $model_margin < [lindex $worst 1]} {
        set worst [list $model_unity $model_margin [dict get $fitted $name pole2]]
    }
}
lassign $worst model_unity model_margin model_pole2

dict for {name value} $parameters {
    puts [format "parameter %s = %.6g" $name $value]
}
puts [format "calibration mode, codes %d and %d (residues %.3f and %.3f mV): output crosses vdd/2 in %.2f and %.2f us, model %.2f and %.2f us" \
    $code_high $code_low [expr {[residue $code_high] * 1e3}] [expr {[residue $code_low] * 1e3}] \
    [expr {$cal_rise * 1e6}] [expr {$cal_fall * 1e6}] [expr {$model_cal_rise * 1e6}] [expr {$model_cal_fall * 1e6}]]
puts "transistor steps:\n$transistor_post"
puts "model steps:\n$model_post"
puts [format "gain_db = %.2f" [expr {20 * log10($gain)}]]
puts [format "pole1_hz = %.1f" $pole1]
puts [format "slew_rise_v_us = %.3f" [expr {$slew_rise / 1e6}]]
puts [format "slew_fall_v_us = %.3f" [expr {$slew_fall / 1e6}]]
puts [format "offset_mv = %.4f" [expr {abs($offset) * 1e3}]]
puts [format "step_mv = %.4f" [expr {$step * 1e3}]]
puts [format "transistor_settle_ns = %.2f" $transistor_settle]
puts [format "model_settle_ns = %.2f" $model_settle]
puts [format "settle_error_pct = %.2f" [model::error_pct $model_settle $transistor_settle]]
puts [format "ugf_mhz = %.3f" [expr {$model_unity / 1e6}]]
puts [format "pole2_mhz = %.3f" [expr {$model_pole2 / 1e6}]]
puts [format "pm_deg = %.2f" $model_margin]
