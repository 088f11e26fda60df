set here [file dirname [file normalize [info script]]]
source [file join $here runs.tcl]
source [file join $here terms.tcl]
source [file join $here markdown.tcl]

if {$argc < 2 || $argc > 3} {
    puts stderr "usage: tclsh tcl/budget.tcl RUNS_FOLDER DOC_FILE ?RUN_NAME?"
    exit 1
}
lassign $argv out doc run
set origin [expr {$run eq "" ? "the runs in $out" : "$run (folder $out)"}]

if {[catch {
    set config [runs::config . signoff/caeladr.toml]
    set corners [runs::corners $config]
    set core [expr {[llength [runs::drawn $config]] ? "extracted core" : "schematic"}]
    set records [runs::values $out caeladr]
    set source [file join $out caeladr spec values.csv]

    # quantisation
    set steps [dict create]
    foreach corner $corners {
        set folder [runs::folder $out caeladr transfer $corner]
        dict set steps $corner [dict get [runs::printed $folder step_mv] step_mv]
    }
    lassign [terms::quantisation $steps] step_corner quantisation

    # carry gaps of the DAC alone
    set dac_config [runs::config . signoff/trim_dac.toml]
    set dac_records [runs::values $out trim_dac]
    set dac_source [file join $out trim_dac spec values.csv]
    set gaps [dict create]
    set sigmas [dict create]
    foreach spec [runs::entries $dac_config spec] {
        set name [dict get $spec name]
        set corner [lindex [dict get $spec corners] 0]
        switch -- [dict get $spec figure] {
            dac_carry.gap_lsb {
                dict set gaps $corner [terms::summary [runs::samples $dac_records $name $corner $dac_source]]
            }
            dac_carry.main_gap_lsb {
                dict set sigmas $corner [lindex [runs::row $dac_records $name $dac_source] 1]
            }
        }
    }
    set carry_rows {}
    set carry_pairs {}
    foreach corner $corners {
        if {![dict exists $gaps $corner] || ![dict exists $sigmas $corner]} {
            error "the trim_dac configuration has no carry gap row or no carry sigma row at $corner"
        }
        set gap [dict get $gaps $corner worst]
        set sigma [dict get $sigmas $corner]
        set step [dict get $steps $corner]
        lassign [terms::carry $gap $sigma $step] gap_mv sigma_mv larger
        lappend carry_rows [list $corner [markdown::fixed $step 4] [dict get $gaps $corner count] \
            [markdown::fixed $gap] [markdown::fixed $gap_mv] [markdown::fixed $sigma] [markdown::fixed $sigma_mv]]
        lappend carry_pairs $corner $larger
    }
    lassign [terms::largest $carry_pairs] carry_corner carry
    set carry_samples [dict get $gaps $carry_corner count]

    # dead band and mode change, beyond half a step
    set residuals {}
    set counts {}
    foreach name {calibrated offset_residual} {
        set pairs [runs::row $records $name $source]
        foreach {where value} $pairs {
            lappend residuals [runs::where_corner $where] $where $value
        }
        lappend counts [expr {[llength $pairs] / 2}]
    }
    lassign [terms::excess $residuals $steps] excess_where excess
    set residual_runs "[lindex $counts 0] runs without mismatch and [lindex $counts 1] samples"
    set residual_sum [expr {$quantisation + $carry + $excess}]

    # measured residual
    set nominal [runs::row $records calibrated $source]
    set measured_rows {}
    set measured_pairs {}
    foreach corner $corners {
        set stats [terms::summary [runs::samples $records offset_residual $corner $source]]
        if {![dict exists $nominal $corner]} {
            error "row calibrated has no figure at $corner in $source"
        }
        lappend measured_rows [list $corner [markdown::fixed [dict get $nominal $corner]] [dict get $stats count] \
            [markdown::fixed [dict get $stats worst]] [markdown::fixed [dict get $stats mean]] [markdown::fixed [dict get $stats sigma]] \
            [markdown::fixed [dict get $stats four_sigma]] [markdown::fixed [terms::in_lsb [dict get $stats four_sigma]]]]
        lappend measured_pairs $corner [dict get $stats four_sigma]
    }
    lassign [terms::largest $measured_pairs] measured_corner measured
    lassign [terms::largest [runs::row $records offset_residual $source]] measured_where measured_worst
    set samples [dict get [terms::summary [runs::samples $records offset_residual [lindex $corners 0] $source]] count]

    # drift over temperature
    set drift [terms::summary [runs::samples $records offset_drift tt $source]]

    # offset over the input range
    lassign [terms::largest [runs::row $records offset_shift $source]] shift_corner shift
    set ends [terms::summary [runs::samples $records offset_ends tt $source]]

    # gain error of the fitted model
    set gain_pairs {}
    foreach corner $corners {
        set folder [runs::folder $out caeladr model $corner]
        set parameters [runs::parameters $folder]
        if {![dict exists $parameters gain]} {
            error "the model bench printed no gain parameter in $folder"
        }
        lappend gain_pairs $corner [terms::gain_error [runs::supply $folder] [dict get $parameters gain]]
    }
    lassign [terms::largest $gain_pairs] gain_corner gain_error

    set drive_sum [expr {$residual_sum + [dict get $drift four_sigma] + $shift + [dict get $ends four_sigma] + $gain_error}]
} message]} {
    puts stderr "budget: $message"
    exit 1
}

# document
if {[catch {
    set corner_text [markdown::series $corners]
    set text "# caeladr error budget

This file is generated by tcl/budget.tcl from $origin. Edit the script, not this file.

The budget splits the residual offset after calibration at 0.9 V, and the error of the buffer in drive mode over 0.15 V to VDD-0.15 V, into their terms. Every term is given in mV and in LSB of a 10-bit converter at 1.8 V (VDD/1024, [markdown::fixed $terms::lsb_mv] mV). A term from mismatch samples is taken at four sigma, which is the mean of the samples plus four times their standard deviation (with n - 1). The other terms are taken at their worst corner. The caeladr configuration has $samples samples at each of its mismatch corners, and such a small set gives only a rough sigma, so the four-sigma figures are estimates.

The extracted core is the circuit with [markdown::series [runs::drawn $config]] simulated from their extracted layouts and the other blocks from their schematics, as the layout keys of the caeladr configuration set it. The netlist column of values.csv says schematic for such runs. The trim_dac configuration simulates the DAC alone from its extracted layout (extracted block).

## Residual offset at 0.9 V

[markdown::table {Term mV LSB Run Netlist} [list \
    [terms::budget_row "quantisation, half the largest DAC step" $quantisation \
        "caeladr, transfer bench, largest step at $step_corner of $corner_text" $core] \
    [terms::budget_row "DAC carry gap" $carry \
        "trim_dac, dac_carry bench, $carry_samples samples at $carry_corner" "extracted block"] \
    [terms::budget_row "decision dead band and mode change" $excess \
        "caeladr, calibrate bench, $residual_runs, worst at $excess_where" $core] \
    [list "sum of the residual terms" [markdown::fixed $residual_sum] [markdown::fixed [terms::in_lsb $residual_sum]] "" ""] \
    [list "specification limit" [markdown::fixed 0.6] [markdown::fixed [terms::in_lsb 0.6]] "" ""]]]

The DAC step is the transfer bench's step_mv, the offset change from code 0 to code 127 over 127 steps. With the rounding unit the search ends within half a step of zero residue.

The carry term is the larger of two figures at the worst corner: the widest major-carry gap over the samples of the DAC alone, and four times the sigma of the 63 to 64 gap. Both are fractions of the nominal step and are converted to mV with the step of the same corner. The term is counted in full, although a code next to a carry moves the decision level by about half the gap.

[markdown::table {Corner {Step (mV)} Samples {Widest gap (steps)} {Widest gap (mV)} {Sigma of 63 to 64 (steps)} {Four sigma (mV)}} $carry_rows]

No bench measures the decision dead band or the mode change apart. They are given together as the largest part of a calibrate run's residual beyond half a DAC step at its corner, over the runs without mismatch and the mismatch samples. That part also holds the run's own carry error, so counting it beside the carry term is conservative. A zero means that every residual lies within half a step.

The measured residual (rows calibrated and offset_residual, calibrate bench, caeladr configuration, $core) is given below for comparison with the sum. The largest of all samples is [markdown::fixed $measured_worst] mV ($measured_where), and the largest mean plus four sigma is [markdown::fixed $measured] mV at $measured_corner.

[markdown::table {Corner {Without mismatch (mV)} Samples {Worst sample (mV)} {Mean (mV)} {Sigma (mV)} {Mean + 4 sigma (mV)} {Mean + 4 sigma (LSB)}} $measured_rows]

## Drive-mode error over 0.15 V to VDD-0.15 V

[markdown::table {Term mV LSB Run Netlist} [list \
    [terms::budget_row "residual offset at 0.9 V, sum of the residual terms" $residual_sum "as above" ""] \
    [terms::budget_row "drift at -20 C and 105 C after a trim at 27 C, four sigma" [dict get $drift four_sigma] \
        "caeladr, drift bench, [dict get $drift count] samples at tt, worst sample [markdown::fixed [dict get $drift worst]] mV ([dict get $drift where])" $core] \
    [terms::budget_row "offset shift across the input range, no mismatch" $shift \
        "caeladr, shift bench, worst at $shift_corner of $corner_text" $core] \
    [terms::budget_row "offset at the range ends under mismatch, four sigma" [dict get $ends four_sigma] \
        "caeladr, drift bench, [dict get $ends count] samples at tt, worst sample [markdown::fixed [dict get $ends worst]] mV ([dict get $ends where])" $core] \
    [terms::budget_row "gain error at the range ends" $gain_error \
        "caeladr, model bench, worst at $gain_corner of $corner_text" "model"] \
    [list "sum of the drive-mode terms" [markdown::fixed $drive_sum] [markdown::fixed [terms::in_lsb $drive_sum]] "" ""]]]

The drift is the offset_drift row: the trim is found at 27 C and the offset is read again at -20 C and 105 C in the same sample. The offset shift is the offset_shift row, the largest change of the offset from its 0.9 V value at inputs of 0.15, 0.3, 0.5 and 0.65 V. The offset at the range ends is the offset_ends row, the larger offset magnitude at 0.15 V and at VDD-0.15 V after a trim at 0.9 V. It holds each sample's residual at 0.9 V as well, so the sum counts that residual twice and is an upper bound.

The gain error is (VDD/2 - 0.15 V) / A, where A is the dc gain that the model bench fits to the transistors at 0.9 V input. The load returns to mid-supply, so the ends of the input range are where the follower's error is largest.

The specification limits the residual at 0.9 V to 0.6 mV and the deviation from a straight line to 1.5 mV. It sets no limit for the sum of the drive-mode terms.
"

    markdown::write $doc $text
} message]} {
    puts stderr "budget: $message"
    exit 1
}
puts [format "budget: residual terms %.3f mV (limit 0.6 mV), measured %.3f mV at four sigma, drive mode %.3f mV; wrote %s" \
    $residual_sum $measured $drive_sum $doc]
