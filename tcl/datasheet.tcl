set here [file dirname [file normalize [info script]]]
source [file join $here runs.tcl]
source [file join $here terms.tcl]
source [file join $here markdown.tcl]
source [file join $here sheet.tcl]

if {$argc < 2 || $argc > 3} {
    puts stderr "usage: tclsh tcl/datasheet.tcl RUNS_FOLDER DOC_FOLDER ?RUN_NAME?"
    exit 1
}
lassign $argv out docs run
set origin [expr {$run eq "" ? "the runs in $out" : "$run (folder $out)"}]
set plots [file join $docs plots]

set ports {
    vdd   supply         "Supply, 1.62 to 1.98 V."
    vss   supply         "Ground."
    in    "analog input" "Signal to be buffered, 0.15 V to VDD-0.15 V. The testbenches drive it through 1 kOhm."
    out   "analog output" "Buffered signal into the converter's sampling input."
    vref  "analog input" "Calibration reference, 0.9 V. Both amplifier inputs are connected to it while cal is high."
    cal   "digital input" "High selects calibration mode, low selects drive mode."
    trim* "digital input" "Trim code of the DAC, trim6 the MSB. A higher code lowers the output, and 64 is mid-scale."
    cmp   "digital output" "Sense inverter output. In calibration mode it is high while out is low, and in drive mode it stays high."
}

# name, meaning, unit, scale from the printed value
set model_parameters {
    gain          "open-loop dc gain at 0.9 V"              V/V   1
    level_low     "lowest input level of the fit"           V     1
    level_mid     "middle input level of the fit"           V     1
    level_high    "highest input level of the fit"          V     1
    gbw_low       "gain-bandwidth product, lowest level"    MHz   1e-6
    gbw_mid       "gain-bandwidth product, middle level"    MHz   1e-6
    gbw_high      "gain-bandwidth product, highest level"   MHz   1e-6
    pole2_low     "second pole, lowest level"               MHz   1e-6
    pole2_mid     "second pole, middle level"               MHz   1e-6
    pole2_high    "second pole, highest level"              MHz   1e-6
    slew_rise     "rising slew rate"                        V/us  1e-6
    slew_fall     "falling slew rate"                       V/us  1e-6
    gbw_cal       "gain-bandwidth product, calibration mode" MHz  1e-6
    offset        "offset at code 64"                       mV    1e3
    trim_step     "offset change for one code"              mV    1e3
    headroom_low  "output headroom to vss"                  mV    1e3
    headroom_high "output headroom to vdd"                  mV    1e3
}

if {[catch {
    set main [runs::config . signoff/caeladr.toml]
    set corners [runs::corners $main]
    set drawn [runs::drawn $main]
    set core [expr {[llength $drawn] ? "extracted core" : "schematic"}]
    set records [runs::values $out caeladr]
    set source [file join $out caeladr spec values.csv]
    set pending [runs::pending signoff/pending]

    # configurations and their verdicts
    set names {}
    foreach path [lsort [glob -directory signoff *.toml]] {
        if {![string match *.limits.toml $path]} {
            lappend names [file rootname [file tail $path]]
        }
    }
    set verdict_rows {}
    set row_sections ""
    set matched {}
    foreach name $names {
        set config [runs::config . signoff/$name.toml]
        set kind [dict get $config top kind]
        lappend verdict_rows [list $name $kind [runs::verdict $out $name]]
        set rows [sheet::row_table $name $config [runs::values $out $name] $pending]
        append row_sections "\n### $name\n\n" [markdown::table \
            {Row Figure Limit Worst Unit Where Source Notes} $rows] \n
        foreach spec [runs::entries $config spec] {
            lappend matched $name [dict get $spec name]
        }
    }

    # pending items that are no row
    set open_items {}
    foreach {key reason} $pending {
        set row_item 0
        foreach {name row} $matched {
            if {[runs::pending_reason [list $key $reason] $name $row] ne ""} {
                set row_item 1
            }
        }
        if {!$row_item} {
            lappend open_items [list $key $reason]
        }
    }

    # ports
    set port_rows [sheet::port_rows [sheet::subckt_ports ip/caeladr.spice caeladr] $ports]

    # trim, loop and settling at each corner
    set corner_rows {}
    foreach corner $corners {
        set transfer [runs::printed [runs::folder $out caeladr transfer $corner] {span_mv step_mv deviation_mv}]
        set loop [runs::printed [runs::folder $out caeladr loop $corner] {ugf_mhz pm_deg}]
        set step [runs::printed [runs::folder $out caeladr step $corner] settle_ns]
        lappend corner_rows [list $corner \
            [markdown::figure [dict get $transfer span_mv]] [markdown::figure [dict get $transfer step_mv]] \
            [markdown::figure [dict get $transfer deviation_mv]] [markdown::figure [dict get $loop ugf_mhz]] \
            [markdown::figure [dict get $loop pm_deg]] [markdown::figure [dict get $step settle_ns]]]
    }

    # offset at the range ends
    set ends_rows {}
    foreach {where value} [runs::samples $records offset_ends tt $source] {
        lappend ends_rows [list $where [markdown::figure $value]]
    }
    set ends [terms::summary [runs::samples $records offset_ends tt $source]]

    # supply current and calibration at tt
    lassign [runs::row $records supply_current $source] current_where current
    set calibration [runs::printed [runs::folder $out caeladr calibrate tt] {code offset_untrimmed_mv offset_residual_mv cal_time_us}]

    # model parameters
    set fitted [dict create]
    foreach corner $corners {
        dict set fitted $corner [runs::parameters [runs::folder $out caeladr model $corner]]
    }
    set model_rows {}
    foreach {parameter meaning unit scale} $model_parameters {
        set row [list $parameter $meaning $unit]
        foreach corner $corners {
            if {![dict exists $fitted $corner $parameter]} {
                error "the model bench at $corner printed no parameter $parameter"
            }
            lappend row [markdown::figure [expr {[dict get $fitted $corner $parameter] * $scale}]]
        }
        lappend model_rows $row
    }
    set described [lmap {parameter meaning unit scale} $model_parameters {set parameter}]
    foreach corner $corners {
        foreach parameter [dict keys [dict get $fitted $corner]] {
            if {$parameter ni $described} {
                error "the model bench at $corner printed the parameter $parameter, which the datasheet does not describe"
            }
        }
    }
    set model_figures {}
    foreach corner $corners {
        set printed [runs::printed [runs::folder $out caeladr model $corner] {settle_error_pct pm_deg ugf_mhz}]
        lappend model_figures [list $corner [markdown::figure [dict get $printed ugf_mhz]] \
            [markdown::figure [dict get $printed pm_deg]] [markdown::figure [dict get $printed settle_error_pct]]]
    }

    # logic and flow
    lassign [runs::row $records logic_bench $source] logic_where failures
    set flow [sheet::flow_summary [runs::folder $out caeladr flow tt]]
    set flow_rows {}
    dict for {corner slacks} [dict get $flow corners] {
        lappend flow_rows [list $corner [markdown::figure [lindex $slacks 0]] [markdown::figure [lindex $slacks 1]]]
    }
    lassign [runs::row $records route_violations $source] violations_where violations

    # plots: calibration at tt
    set folder [runs::folder $out caeladr calibrate tt]
    set vdd [runs::supply $folder]
    set table [measure::read_wrdata [file join $folder calibrate.txt]]
    set times [lmap time [measure::column $table time] {expr {$time * 1e6}}]
    sheet::plot "[sheet::datablock calibration [list $times [measure::column $table output] [sheet::codes $table $vdd]]]
set xlabel 'time (us)'
set ylabel 'output (V)'
set y2label 'trim code'
set ytics nomirror
set y2tics
set y2range \[0:127\]
set grid
set key bottom right
plot \$calibration using 1:2 with lines title 'out', \$calibration using 1:3 axes x1y2 with steps title 'trim code'" \
        [file join $plots calibration.png]

    # step response at each corner
    set blocks {}
    set curves {}
    foreach corner $corners {
        set table [measure::read_wrdata [file join [runs::folder $out caeladr step $corner] step.txt]]
        set times [lmap time [measure::column $table time] {expr {$time * 1e6}}]
        lappend blocks [sheet::datablock step_$corner [list $times [measure::column $table output]]]
        lappend curves "\$step_$corner using 1:2 with lines title '$corner' noenhanced"
    }
    sheet::plot "[join $blocks \n]
set xlabel 'time (us)'
set ylabel 'output (V)'
set grid
set key top left
plot [join $curves {, }]" [file join $plots step.png]

    # loop gain at tt and 0.9 V
    set folder [runs::folder $out caeladr loop tt]
    set index [sheet::loop_index [runs::supply $folder] 0.9]
    lassign [sheet::loop_curve [measure::read_wrdata [file join $folder probe_v_$index]] \
        [measure::read_wrdata [file join $folder probe_i_$index]]] frequencies magnitudes phases
    sheet::plot "[sheet::datablock loop [list $frequencies $magnitudes $phases]]
set logscale x
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'loop gain (dB)'
set y2label 'phase (deg)'
set ytics nomirror
set y2tics
set grid
set key top right
plot \$loop using 1:2 with lines title 'gain', \$loop using 1:3 axes x1y2 with lines title 'phase'" \
        [file join $plots loop.png]

    # deviation of the transfer from its line
    set blocks {}
    set curves {}
    foreach corner $corners {
        set table [measure::read_wrdata [file join [runs::folder $out caeladr transfer $corner] transfer.txt]]
        lassign [sheet::deviation $table 10e-6] inputs deviations
        lappend blocks [sheet::datablock transfer_$corner [list $inputs $deviations]]
        lappend curves "\$transfer_$corner using 1:2 with lines title '$corner' noenhanced"
    }
    sheet::plot "[join $blocks \n]
set xlabel 'input (V)'
set ylabel 'deviation from the fitted line (mV)'
set grid
set key bottom left
plot [join $curves {, }]" [file join $plots transfer.png]

    # noise and supply rejection at each corner, with its two plots
    set noise_text [sheet::noise_section $out $corners $plots $core $origin]

    # layouts of the drawn blocks
    set layout_rows {}
    foreach cell $drawn {
        set gds [file join [file dirname $out] layout $cell.gds]
        lassign [sheet::layout_picture $gds [file join $plots $cell.png]] width height
        lappend layout_rows [list $cell [markdown::figure $width] [markdown::figure $height] \
            [markdown::figure [expr {$width * $height}]]]
    }
} message]} {
    puts stderr "datasheet: $message"
    exit 1
}

# document
if {[catch {
    set corner_header [list Corner {Trim span (+- mV)} {Step (mV)} {Deviation from a line (mV)} {Unity gain (MHz)} {Phase margin (deg)} {Settling (ns)}]
    set model_header [concat Parameter Meaning Unit $corners]
    set text "# caeladr datasheet

This file is generated by tcl/datasheet.tcl from $origin. Edit the script, not this file. The verdicts of the configurations in that run are these.

[markdown::table {Configuration Kind Verdict} $verdict_rows]

## Description

caeladr is a rail-to-rail class-AB input driver on SKY130 for the on-die telemetry ADC of a server processor. It buffers a supply-rail or thermal-diode voltage between 0.15 V and VDD-0.15 V onto the converter's sampling input, which is modelled as 5 pF of cap_mim_m3_1 and 10 kOhm of res_high_po to mid-supply. It runs from 1.62 to 1.98 V over a junction range of -20 to 105 C. The amplifier has complementary input pairs with a constant-gm current switch, a folded-cascode summing stage with floating class-AB control, and a class-AB common-source output stage with Miller compensation. A seven-bit current DAC injects into the summing nodes and is set at start-up by a successive-approximation search, which uses the open-loop amplifier as its comparator. The residual offset at 0.9 V is then at most 0.6 mV, a third of a 10-bit LSB at 1.8 V.

## Ports

[markdown::table {Port Direction Description} $port_rows]

The search logic (cal_search) is a separate block. It takes the 100 kHz clock clk, the active-low asynchronous reset rst_n, the request start and cmp, and drives cal, the trim code and done.

## Operation

### Drive mode

While cal is low, in is connected to the non-inverting input and out to the inverting input through kit transmission gates, so the amplifier is a unity-gain follower. The Miller capacitors are connected. The input of the sense inverter is disconnected from out and held low, so the inverter draws no crowbar current.

### Calibration mode

While cal is high, both amplifier inputs are connected to vref and the feedback gate is open. The Miller capacitors are switched out, so the open-loop amplifier resolves a small residue quickly, and its output swings toward a rail by the sign of offset plus trim. The kit inverter sky130_fd_sc_hd__inv_2 reads out through a transmission gate and drives cmp. One unit current of the DAC (the rounding unit) flows into the summing node that raises the output while cal is high and is dumped to vss otherwise. It moves the decision level by half a step, so the search ends within half a step of zero residue rather than anywhere in the last step.

### Calibration search

The search runs from the 100 kHz clock. A rising edge of start, seen high at one clock edge and low at the edge before, requests one calibration, so a start held high runs one search only. The search raises cal, sets the code to 64 and decides one bit at each rising clock edge, MSB first. A higher code lowers the output, so cmp low (output high) keeps the bit under test and cmp high clears it. After the seventh decision cal falls and done is set. A calibration therefore takes eight edges and ends 70 to 80 us after the request. The code holds until the next request, and rst_n low sets it to 64 with cal low.

[markdown::table {Edge cal {Trim code after the edge}} {
    {{0 (start seen)} 1 {1000000}}
    {{k = 1 to 6} 1 {bit 7-k decided, bit 6-k set}}
    {7 0 {bit 0 decided, done set}}
}]

The calibration at tt below is from calibrate.txt of the calibrate bench in the caeladr configuration ($core). The search ended at code [expr {round([dict get $calibration code])}], the offset was [markdown::figure [dict get $calibration offset_untrimmed_mv]] mV at code 64 and [markdown::figure [dict get $calibration offset_residual_mv]] mV after the trim, and the output settled [markdown::figure [dict get $calibration cal_time_us]] us after the request.

!\[Output and trim code during calibration at tt\](plots/calibration.png)

## Results

Every configuration in signoff/ holds rows that its run judges. The worst figure of a row is the one nearest its limit, or the largest where the row has no limit (the smallest for a rejection, where more is better). The Source column gives the netlist of the figure:

- extracted core: [markdown::series $drawn] simulated from their extracted layouts (capacitance only, parallel fingers merged by tools/merge_fingers.tcl) and the other blocks from their schematics with estimated wire loads, as the layout keys of the configuration set it. The netlist column of values.csv says schematic for such runs.
- extracted layout: the block alone, from its extracted layout with parallel fingers merged.
- model: the Verilog-A model with the parameters that its bench fits at the same corner.
- RTL: the search logic in Icarus.
- routed layout: the search logic after the OpenROAD flow on sky130_fd_sc_hd.

A stretch row is printed and gates nothing. A row on the pending list is marked with the reason given there.
$row_sections"
    if {[llength $open_items]} {
        append text "
### Open items

These items of the pending list are not rows of a configuration.

[markdown::table {Item Reason} $open_items]
"
    }
    append text "
## Trim, loop gain and settling

The figures below come from the transfer, loop and step benches of the caeladr configuration ($core). The trim span is half the offset range from code 0 to code 127, and the step is that range over 127 codes. The unity-gain frequency is the lowest, and the phase margin the smallest, over the input levels from 0.15 V to VDD-0.15 V. The settling time is the worst of six 0.5 V steps to within 1 mV.

[markdown::table $corner_header $corner_rows]

!\[Output for 0.5 V steps at each corner\](plots/step.png)

!\[Loop gain and phase at tt, input 0.9 V\](plots/loop.png)

The deviation of the calibrated transfer from its least-squares line is shown from 0.15 V to VDD-0.15 V, read from the transfer bench's 1 ms input ramp after its first 10 us.

!\[Deviation of the transfer from a straight line\](plots/transfer.png)

## Offset at the ends of the input range

The trim holds at the input level where it was found. At 0.15 V and at VDD-0.15 V the offset differs by the mismatch between the input pairs. The offset_ends row of the caeladr configuration gives the larger offset magnitude at the two ends after a trim at 0.9 V, for [dict get $ends count] mismatch samples at tt (drift bench, $core). It is reported as information. The mean is [markdown::figure [dict get $ends mean]] mV, the sigma [markdown::figure [dict get $ends sigma]] mV and the largest sample [markdown::figure [dict get $ends worst]] mV.

[markdown::table {Sample {Offset (mV)}} $ends_rows]

## Supply current

The quiescent supply current, DAC included, is [markdown::figure $current] uA at $current_where with the input at 0.9 V (quiescent bench, caeladr configuration, $core).

$noise_text
## Verilog-A model

The model covers offset against trim code, gain, two poles at three input levels, slew, rail limits and the open-loop rate in calibration mode. The model bench fits its parameters to the transistors ($core) at each corner and then runs the step bench's deck and a calibration-mode transient on both. The parameters below are as the model bench printed them.

[markdown::table $model_header $model_rows]

The figures of the model itself follow. The unity-gain frequency and phase margin are computed from the fitted poles at the worst of the three input levels, and the settling error compares the model's settling time with that of the transistors.

[markdown::table {Corner {Unity gain (MHz)} {Phase margin (deg)} {Settling error (%)}} $model_figures]

## Layout

The drawn blocks are pictured from their GDS files (build/layout/CELL.gds of the run) by KLayout with the kit's layer properties. The area is that of the bounding box of all layers.

[markdown::table {Block {Width (um)} {Height (um)} {Area (um2)}} $layout_rows]
"
    foreach cell $drawn {
        append text "\n!\[Layout of $cell\](plots/$cell.png)\n"
    }
    append text "
## Logic and flow

The self-checking testbench of the search in Icarus (logic bench, RTL) reported [expr {round($failures)}] failures. The routed search (flow bench, routed layout on sky130_fd_sc_hd with a 5 % derate) has [dict get $flow cells] cells in [markdown::figure [dict get $flow area]] um2 with tap cells and [expr {round($violations)}] violations after detailed routing. Its worst slack at each timing corner is given below.

[markdown::table {Corner {Setup slack (ns)} {Hold slack (ns)}} $flow_rows]
"

    markdown::write [file join $docs datasheet.md] $text
} message]} {
    puts stderr "datasheet: $message"
    exit 1
}
puts "datasheet: [join [lmap row $verdict_rows {join [list [lindex $row 0] [lindex $row 2]] ": "}] {, }]; wrote [file join $docs datasheet.md] and [llength [glob -directory $plots *.png]] plots"
