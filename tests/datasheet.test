package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl sheet.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc all_near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values wanted $expected {
        if {![near $value $wanted $tolerance]} {
            return 0
        }
    }
    return 1
}

# markdown

test table-known {a table has its heading, rule and rows} -body {
    markdown::table {Row Worst} {{settling 116} {phase_margin 58.7}}
} -result "| Row | Worst |\n|---|---|\n| settling | 116 |\n| phase_margin | 58.7 |"

test table-escape {a bar inside a cell is escaped} -body {
    markdown::table {A} {{{a|b}}}
} -result "| A |\n|---|\n| a\\|b |"

test table-short-row {a row with a cell missing fails} -body {
    markdown::table {Row Worst Unit} {{settling 116}}
} -returnCodes error -match glob -result {*2 cells under 3*}

test figure-digits {figures keep four significant digits from 1 up and three below} -body {
    lmap value {7997.65 116.06 58.71 1.7578 0.0838 0.123456 0.000123 1.2e-5 -0.24 0} {markdown::figure $value}
} -result {7998 116.1 58.71 1.758 0.0838 0.123 0.000123 1.2e-05 -0.240 0}

test figure-garbled {a garbled figure fails} -body {
    markdown::figure 0.1.2
} -returnCodes error -match glob -result {*not a number*}

test fixed-known {fixed decimals} -body {
    list [markdown::fixed 0.11935] [markdown::fixed 0.2387 4] [markdown::fixed -1]
} -result {0.119 0.2387 -1.000}

test fixed-garbled {a garbled figure fails} -body {
    markdown::fixed 1,5
} -returnCodes error -match glob -result {*not a number*}

test series-known {words are joined as in a sentence} -body {
    list [markdown::series tt] [markdown::series {tt ff_hot}] [markdown::series {tt ss_cold ff_hot}]
} -result {tt {tt and ff_hot} {tt, ss_cold and ff_hot}}

test series-empty {no words fail} -body {
    markdown::series {}
} -returnCodes error -match glob -result {*no words*}

test write-folder {a document is written into a new folder} -body {
    set path [file join [makeDirectory write] deep doc.md]
    markdown::write $path "# title\n"
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set text
} -result "# title\n"

test write-blocked {a document under a file instead of a folder fails} -body {
    set blocker [makeFile "" blocker]
    markdown::write [file join $blocker doc.md] "# title\n"
} -returnCodes error -match glob -result {*already exists*}

# ports

test ports-top {the top level's ports in the order of its subcircuit line} -body {
    sheet::subckt_ports [file join $root ip caeladr.spice] caeladr
} -result {vdd vss in out vref cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp}

test ports-continued {a continued line and parameters are read} -body {
    sheet::subckt_ports [makeFile "* cell\n.subckt other a b\n.ends\n.SUBCKT cell x y\n+ z w=1\n.ends\n" ports.spice] cell
} -result {x y z}

test ports-missing {a missing subcircuit fails} -body {
    sheet::subckt_ports [file join $root ip caeladr.spice] caeladrx
} -returnCodes error -match glob -result {*no subcircuit caeladrx*}

set descriptions {
    vdd supply "Supply."
    trim* "digital input" "Trim code."
    cmp "digital output" "Sense."
}

test port-rows-merge {neighbouring ports of one description share a row} -body {
    sheet::port_rows {vdd trim6 trim5 trim4 cmp} $descriptions
} -result {{vdd supply Supply.} {{trim6 to trim4} {digital input} {Trim code.}} {cmp {digital output} Sense.}}

test port-rows-undescribed {a port without description fails} -body {
    sheet::port_rows {vdd trim6 cmp out} $descriptions
} -returnCodes error -match glob -result {*port out has no description*}

test port-rows-unused {a description without port fails} -body {
    sheet::port_rows {vdd cmp} $descriptions
} -returnCodes error -match glob -result {*no port matches the description of trim\**}

# rows

test limit-text {limits are written as words} -body {
    list [sheet::limit_text {max 0.6}] [sheet::limit_text {min 55}] [sheet::limit_text {min 0.441 max 0.539}] \
        [sheet::limit_text {name offset_untrimmed}]
} -result {{at most 0.6} {at least 55} {0.441 to 0.539} none}

test worst-max {the largest figure of a row with a max, in either order} -body {
    list [sheet::row_worst {max 250} {tt 116 ss_cold 173}] [sheet::row_worst {max 250} {ss_cold 173 tt 116}]
} -result {{ss_cold 173} {ss_cold 173}}

test worst-min {the smallest figure of a row with a min, in either order} -body {
    list [sheet::row_worst {min 55} {tt 61.2 ff_hot 58.7}] [sheet::row_worst {min 55} {ff_hot 58.7 tt 61.2}]
} -result {{ff_hot 58.7} {ff_hot 58.7}}

test worst-window {the figure nearest either end of a window} -body {
    list [sheet::row_worst {min 0.441 max 0.539} {tt 0.490 ss_cold 0.466 ff_hot 0.520}] \
        [sheet::row_worst {min 0.441 max 0.539} {ff_hot 0.450 tt 0.490 ss_cold 0.525}]
} -result {{ff_hot 0.520} {ff_hot 0.450}}

test worst-none {the largest figure of a row without a limit} -body {
    list [sheet::row_worst {} {{tt sample 1} 0.77 {ss_hot sample 2} 2.68}] [sheet::row_worst {} {{ss_hot sample 2} 2.68 {tt sample 1} 0.77}]
} -result {{{ss_hot sample 2} 2.68} {{ss_hot sample 2} 2.68}}

test worst-rejection {the smallest figure of a rejection row without a limit, in either order} -body {
    list [sheet::row_worst {name supply_rejection_10} {tt 96.47 ss_cold 84.57 ff_hot 99.93}] \
        [sheet::row_worst {name supply_rejection_10} {ff_hot 99.93 ss_cold 84.57 tt 96.47}] \
        [sheet::row_worst {name output_noise} {ss_cold 96.76 ff_hot 141.5}] \
        [sheet::row_worst {name output_noise} {ff_hot 141.5 ss_cold 96.76}]
} -result {{ss_cold 84.57} {ss_cold 84.57} {ff_hot 141.5} {ff_hot 141.5}}

test worst-rejection-limit {a rejection row with a limit is judged by its limit} -body {
    sheet::row_worst {name supply_rejection_1m min 20} {tt 29.36 ss_cold 28.23}
} -result {ss_cold 28.23}

test worst-garbled {a garbled figure fails} -body {
    sheet::row_worst {max 250} {tt 11x6}
} -returnCodes error -match glob -result {*not a number*}

test source-kinds {each figure gets the netlist it came from} -body {
    set drawn {input_pairs summing trim_dac}
    list [sheet::source analog dac_carry.gap_lsb {trim_dac}] [sheet::source models calibrate.offset_residual_mv $drawn] \
        [sheet::source models calibrate.offset_residual_mv {}] [sheet::source models logic.failures $drawn] \
        [sheet::source models flow.setup_slack_ns $drawn] [sheet::source models model.settle_error_pct $drawn] \
        [sheet::source models model.pm_deg $drawn]
} -result {{extracted layout} {extracted core} schematic RTL {routed layout} {model against extracted core} model}

set config [dict create top {kind models} tables {} arrays [dict create \
    cell {{name summing layout build/layout/summing.gds}} \
    spec {{name settling about {settling of a step} figure step.settle_ns max 250 unit ns}
          {name offset_drift figure drift.shift_mv max 1.0 unit mV stretch 1 samples 8}
          {name model_settling figure model.settle_error_pct max 15 unit %}}]]
set records [runs::read_values [makeFile "row,where,value,unit,netlist\nsettling,tt,116.06,ns,schematic\nsettling,ss_cold,173.2,ns,schematic\noffset_drift,tt sample 1,0.3,mV,schematic\noffset_drift,tt sample 2,0.69,mV,schematic\n" table.csv]]

test row-table {rows get their worst figure, source and notes} -body {
    sheet::row_table caeladr $config $records {caeladr:spec:model_settling {no model yet.}}
} -result {{settling {settling of a step} {at most 250} 173.2 ns ss_cold {extracted core} {}} {offset_drift {} {at most 1.0} 0.690 mV {tt sample 2} {extracted core} {Stretch row.}} {model_settling {} {at most 15} {no figure} % {} {model against extracted core} {Pending: no model yet.}}}

test row-table-missing {a row without figures that is not pending fails} -body {
    sheet::row_table caeladr $config $records {}
} -returnCodes error -match glob -result {*row model_settling of the caeladr configuration has no figure*}

# waveforms

proc wrdata {name header rows} {
    set text " [join $header {  }]\n"
    foreach row $rows {
        append text " [join $row {  }]\n"
    }
    makeFile $text $name
}

test codes-bits {the code is read MSB first from the bit columns} -body {
    set table [measure::read_wrdata [wrdata codes.txt {time bit6 bit5 bit4 bit3 bit2 bit1 bit0} {
        {0 0 0 0 0 0 0 0} {1e-6 1.8 0 0 0 0 0 0} {2e-6 0 0 0 0 0 0 1.8} {3e-6 1.8 0 1.8 1.7 0 0.2 1.8}}]]
    sheet::codes $table 1.8
} -result {0 64 1 89}

test codes-missing-bit {a table without a bit column fails} -body {
    sheet::codes [measure::read_wrdata [wrdata codes_short.txt {time bit6 bit5} {{0 0 0}}]] 1.8
} -returnCodes error -match glob -result {*no column bit4*}

test deviation-known {distances from the least-squares line, in mV, after the start} -body {
    set table [measure::read_wrdata [wrdata transfer.txt {time input output} {
        {0 0.9 0.5} {1e-5 0 0.1} {2e-5 1 2.101} {3e-5 2 4.099} {4e-5 3 6.1}}]]
    lassign [sheet::deviation $table 10e-6] inputs deviations
    list $inputs [all_near $deviations {-0.3 0.9 -0.9 0.3} 1e-9]
} -result {{0.0 1.0 2.0 3.0} 1}

test deviation-short {a single point after the start fails} -body {
    sheet::deviation [measure::read_wrdata [wrdata transfer_short.txt {time input output} {{0 0 0} {1e-5 1 1}}]] 10e-6
} -returnCodes error -match glob -result {*two points*}

test loop-index {the probe files of 0.9 V at each supply} -body {
    list [sheet::loop_index 1.8 0.9] [sheet::loop_index 1.62 0.9] [sheet::loop_index 1.98 0.15] [sheet::loop_index 1.8 1.65]
} -result {15 15 0 30}

test loop-index-off-grid {a level between the bench's levels fails} -body {
    sheet::loop_index 1.8 0.92
} -returnCodes error -match glob -result {*no level at 0.92*}

test loop-index-above {a level above vdd - 0.15 V fails} -body {
    sheet::loop_index 1.62 1.5
} -returnCodes error -match glob -result {*no level at 1.5*}

# probe values of loop gains 100, -j and -0.5: with equal voltage and current
# return ratios T, the loop gain is (T - 1) / 2, so T = 201, 1 - 2j and 0
test loop-curve-known {gain in dB and the phase unwrapped past -180 degrees} -body {
    set voltage [measure::read_wrdata [wrdata probe_v.txt {frequency v1 v1} {
        {10 -0.004950495 0} {1e6 -0.25 -0.25} {1e8 -1 0}}]]
    set current [measure::read_wrdata [wrdata probe_i.txt {frequency i2 i2} {
        {10 -0.995049505 0} {1e6 -0.75 0.25} {1e8 0 0}}]]
    lassign [sheet::loop_curve $voltage $current] frequencies magnitudes phases
    list $frequencies [all_near $magnitudes {40 0 -6.0206} 1e-3] [all_near $phases {0 -90 -180} 1e-6]
} -result {{10.0 1000000.0 100000000.0} 1 1}

test loop-curve-axes {probe tables on different frequency axes fail} -body {
    set voltage [measure::read_wrdata [wrdata probe_v2.txt {frequency v1 v1} {{10 -0.5 0} {100 -0.5 0}}]]
    set current [measure::read_wrdata [wrdata probe_i2.txt {frequency i2 i2} {{10 -0.5 0} {200 -0.5 0}}]]
    sheet::loop_curve $voltage $current
} -returnCodes error -match glob -result {*different frequency axes*}

# plots

test datablock-known {a data block has one line for each point} -body {
    sheet::datablock step_tt {{0 1 2} {0.15 0.65 0.15}}
} -result "\$step_tt << EOD\n0 0.15\n1 0.65\n2 0.15\nEOD"

test datablock-uneven {columns of different length fail} -body {
    sheet::datablock step_tt {{0 1 2} {0.15 0.65}}
} -returnCodes error -match glob -result {*differ in length*}

test plot-three-points {gnuplot draws a three-point table into a PNG} -body {
    set png [file join [makeDirectory plot] three.png]
    sheet::plot "[sheet::datablock line {{0 1 2} {0.15 0.65 0.15}}]
set xlabel 'time (us)'
set ylabel 'output (V)'
plot \$line using 1:2 with lines title 'tt'" $png
    set handle [open $png rb]
    set magic [read $handle 8]
    close $handle
    list [expr {$magic eq "\x89PNG\r\n\x1a\n"}] [expr {[file size $png] > 1000}]
} -result {1 1}

test plot-garbled {a script that gnuplot rejects fails} -body {
    sheet::plot "plot \$nothing using 1:2 with lines" [file join [makeDirectory plot_bad] bad.png]
} -returnCodes error -match glob -result {*gnuplot failed*}

# a GDS of one 2 um by 3 um box, written by KLayout's own module
proc tiny_gds {path} {
    global env
    set script [makeFile "import klayout.db as db\nlayout = db.Layout()\nlayout.dbu = 0.001\ntop = layout.create_cell('tiny')\ntop.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 2000, 3000))\nlayout.write('$path')\n" tiny_gds.py]
    exec $env(PYTHON_EXE) $script
}

test layout-picture {a layout gives its picture and its size in um} -body {
    set folder [makeDirectory layout]
    set gds [file join $folder tiny.gds]
    tiny_gds $gds
    set size [sheet::layout_picture $gds [file join $folder tiny.png]]
    list [all_near $size {2 3} 1e-9] [expr {[file size [file join $folder tiny.png]] > 0}]
} -result {1 1}

test layout-missing {a missing layout fails} -body {
    sheet::layout_picture [file join $cases no_such.gds] [file join [makeDirectory layout_none] none.png]
} -returnCodes error -match glob -result {*no layout*}

# flow summary

test flow-summary {slacks at each corner, cells and area} -body {
    set folder [makeDirectory flow_log]
    makeFile "corner slow: setup 7997.2261 ns, hold 0.4997 ns\ncorner fast: setup 7999.0918 ns, hold 0.1822 ns\n52 cells, 661.9 um2 with tap cells, flow took 120 s\nsetup_slack_ns = 7997.2261\n" command.log $folder
    sheet::flow_summary $folder
} -result {corners {slow {7997.2261 0.4997} fast {7999.0918 0.1822}} cells 52 area 661.9}

test flow-summary-garbled {a garbled slack fails} -body {
    set folder [makeDirectory flow_garbled]
    makeFile "corner slow: setup 7997.2.261 ns, hold 0.4997 ns\n52 cells, 661.9 um2 with tap cells, flow took 120 s\n" command.log $folder
    sheet::flow_summary $folder
} -returnCodes error -match glob -result {*not a number*}

test flow-summary-empty {a log without slacks fails} -body {
    set folder [makeDirectory flow_empty]
    makeFile "setup_slack_ns = 1\n" command.log $folder
    sheet::flow_summary $folder
} -returnCodes error -match glob -result {*no corner slacks*}

# noise and supply rejection

# runs of the noise bench at each corner in a folder laid out as build/signoff,
# its figures scaled by the corner's place in the list. skip names a file left
# out at the last corner.
proc noise_runs {name corners {skip ""}} {
    set out [makeDirectory $name]
    set k 0
    foreach corner $corners {
        incr k
        set folder [file join $out caeladr spec noise $corner]
        file mkdir $folder
        set files [dict create]
        dict set files post.log [format "poly resistors: 8 bodies make thermal noise\nnoise_1k_nv = %.3f\nnoise_1m_nv = %.3f\nnoise_out_uv = %.3f\npsrr_10_db = %.2f\npsrr_100k_db = %.2f\npsrr_1m_db = %.2f\n" \
            [expr {60.0 + $k}] [expr {15.0 + $k}] [expr {110.0 + $k}] [expr {96.0 - $k}] [expr {48.0 - $k}] [expr {29.0 - $k}]]
        set noise "frequency_hz input_noise_nv\n"
        set rejection "frequency_hz rejection_db\n"
        foreach f {10 100 1000 1e4 1e5 1e6 1e7 1e8 1e9} {
            append noise "$f [expr {(15.0 + $k) * sqrt(1 + 1e4 / $f) * sqrt(1 + ($f / 1e7) ** 2)}]\n"
            append rejection "$f [expr {96.0 - $k - 20 * log10(sqrt(1 + ($f / 1e3) ** 2))}]\n"
        }
        dict set files noise_curve.txt $noise
        dict set files rejection_curve.txt $rejection
        dict for {file text} $files {
            if {!($file eq $skip && $k == [llength $corners])} {
                set handle [open [file join $folder $file] w]
                puts -nonewline $handle $text
                close $handle
            }
        }
    }
    return $out
}

set noise_corners {tt ss_cold ss_hot ff_hot}

test noise-rows {the six figures with a column for each corner} -body {
    sheet::noise_rows [noise_runs noise_rows $noise_corners] $noise_corners
} -result {{{input-referred noise density at 1 kHz} nV/rtHz 61.00 62.00 63.00 64.00} {{input-referred noise density at 1 MHz} nV/rtHz 16.00 17.00 18.00 19.00} {{output noise, 10 Hz to 1 GHz} {uV rms} 111.0 112.0 113.0 114.0} {{rejection of vdd at 10 Hz} dB 95.00 94.00 93.00 92.00} {{rejection of vdd at 100 kHz} dB 47.00 46.00 45.00 44.00} {{rejection of vdd at 1 MHz} dB 28.00 27.00 26.00 25.00}}

test noise-curves {the two curves of each corner} -body {
    set curves [sheet::noise_curves [noise_runs noise_curves_read $noise_corners] $noise_corners]
    list [dict keys $curves] [llength [lindex [dict get $curves ss_hot noise] 0]] \
        [near [lindex [dict get $curves ff_hot rejection] 1 0] 92 1e-3]
} -result {{tt ss_cold ss_hot ff_hot} 9 1}

test noise-section {the section names its run and source, holds the table and draws both plots} -body {
    set out [noise_runs noise_section $noise_corners]
    set plots [file join $out plots]
    set text [sheet::noise_section $out $noise_corners $plots "extracted core" "CI run of 2026-12-22 (folder build/signoff)"]
    set pictures {}
    foreach png {noise.png rejection.png} {
        set handle [open [file join $plots $png] rb]
        lappend pictures [expr {[read $handle 8] eq "\x89PNG\r\n\x1a\n"}]
        close $handle
    }
    list [string match "## Noise and supply rejection\n*" $text] \
        [string match "*(extracted core) in CI run of 2026-12-22 (folder build/signoff)*" $text] \
        [string match "*.noise analysis on the drive-mode operating point*" $text] \
        [string match "*| Figure | Unit | tt | ss_cold | ss_hot | ff_hot |*" $text] \
        [string match "*| rejection of vdd at 1 MHz | dB | 28.00 | 27.00 | 26.00 | 25.00 |*" $text] \
        [string match "*(plots/noise.png)*(plots/rejection.png)*" $text] $pictures
} -result {1 1 1 1 1 1 {1 1}}

test noise-missing-curve {a corner without its rejection curve fails} -body {
    set out [noise_runs noise_missing_curve $noise_corners rejection_curve.txt]
    sheet::noise_section $out $noise_corners [file join $out plots] "extracted core" "a run"
} -returnCodes error -match glob -result {*no table at *ff_hot*rejection_curve.txt*}

test noise-missing-run {a corner without a run of the noise bench fails} -body {
    set out [noise_runs noise_missing_run {tt ss_cold ss_hot}]
    sheet::noise_section $out $noise_corners [file join $out plots] "extracted core" "a run"
} -returnCodes error -match glob -result {*no run folder*noise*ff_hot*}

test noise-missing-figure {a run that printed no rejection at 1 MHz fails} -body {
    set out [noise_runs noise_missing_figure $noise_corners]
    set path [file join $out caeladr spec noise ss_hot post.log]
    set handle [open $path r]; set text [read $handle]; close $handle
    regsub {psrr_1m_db = \S+\n} $text "" text
    set handle [open $path w]; puts -nonewline $handle $text; close $handle
    sheet::noise_rows $out $noise_corners
} -returnCodes error -match glob -result {*psrr_1m_db was not printed*}

test noise-garbled-curve {a garbled curve fails} -body {
    set out [noise_runs noise_garbled_curve $noise_corners]
    set path [file join $out caeladr spec noise tt noise_curve.txt]
    set handle [open $path a]; puts $handle "1e10 1.2.3"; close $handle
    sheet::noise_curves $out $noise_corners
} -returnCodes error -match glob -result {*not a number*}


# the writer

test datasheet-missing-runs {the writer on a folder without runs fails} -body {
    set here [pwd]
    cd $root
    set code [catch {exec [info nameofexecutable] tcl/datasheet.tcl [file join $cases no_such_runs] \
        [makeDirectory datasheet_none] 2>@1} output]
    cd $here
    list $code [string match "datasheet: *no file*" $output]
} -result {1 1}

test datasheet-usage {the writer without arguments fails} -body {
    list [catch {exec [info nameofexecutable] [file join $root tcl datasheet.tcl] 2>@1} output] $output
} -match glob -result {1 *usage*}

cleanupTests
