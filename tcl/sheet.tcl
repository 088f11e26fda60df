package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] runs.tcl]
source [file join [file dirname [file normalize [info script]]] terms.tcl]
source [file join [file dirname [file normalize [info script]]] markdown.tcl]
source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval sheet {
    variable renderer [file join [file dirname [file dirname [file normalize [info script]]]] tools layout_png.py]

    # rows without a limit whose smallest figure is the worst, as patterns
    # of their names: the larger a rejection, the better
    variable smaller_worse {supply_rejection_*}

    # figures of the noise bench: printed name, meaning and unit
    variable noise_figures {
        noise_1k_nv  "input-referred noise density at 1 kHz" nV/rtHz
        noise_1m_nv  "input-referred noise density at 1 MHz" nV/rtHz
        noise_out_uv "output noise, 10 Hz to 1 GHz"          "uV rms"
        psrr_10_db   "rejection of vdd at 10 Hz"             dB
        psrr_100k_db "rejection of vdd at 100 kHz"           dB
        psrr_1m_db   "rejection of vdd at 1 MHz"             dB
    }
}

# ports

proc sheet::subckt_ports {path cell} {
    set text [runs::read_text $path]
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $cell} {
            set ports [lsearch -all -inline -not -glob [lrange $fields 2 end] *=*]
            if {[llength $ports] == 0} {
                error "sheet: subcircuit $cell in $path has no ports"
            }
            return $ports
        }
    }
    error "sheet: $path holds no subcircuit $cell"
}

# rows of the port table from descriptions given as pattern, direction and
# text. Neighbouring ports under one pattern share a row (trim6 to trim0).
# Every port needs a description, and every description a port.
proc sheet::port_rows {ports descriptions} {
    set rows {}
    set used {}
    set last {}
    foreach port $ports {
        set found {}
        foreach {pattern direction text} $descriptions {
            if {[string match $pattern $port]} {
                set found [list $pattern $direction $text]
                break
            }
        }
        if {$found eq {}} {
            error "sheet: port $port has no description"
        }
        lassign $found pattern direction text
        lappend used $pattern
        if {$pattern eq $last} {
            lset rows end 0 "[lindex [split [lindex $rows end 0]] 0] to $port"
        } else {
            lappend rows [list $port $direction $text]
        }
        set last $pattern
    }
    foreach {pattern direction text} $descriptions {
        if {$pattern ni $used} {
            error "sheet: no port matches the description of $pattern"
        }
    }
    return $rows
}

# rows of the sign-off tables

proc sheet::limit_text {spec} {
    set min [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
    set max [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
    if {$min ne "" && $max ne ""} {
        return "$min to $max"
    } elseif {$min ne ""} {
        return "at least $min"
    } elseif {$max ne ""} {
        return "at most $max"
    }
    return "none"
}

# worst line of a row, given as a flat list of where and value: the one
# nearest its limit, or the largest where a row has no limit, except the
# smallest for the rows of smaller_worse
proc sheet::row_worst {spec pairs} {
    variable smaller_worse
    set smaller 0
    if {[dict exists $spec name]} {
        foreach pattern $smaller_worse {
            if {[string match $pattern [dict get $spec name]]} {
                set smaller 1
            }
        }
    }
    set min [expr {[dict exists $spec min] ? [measure::number [dict get $spec min] "min"] : ""}]
    set max [expr {[dict exists $spec max] ? [measure::number [dict get $spec max] "max"] : ""}]
    set margins {}
    foreach {where value} $pairs {
        set value [measure::number $value "figure at $where"]
        set margin {}
        if {$min ne ""} {
            set margin [expr {$value - $min}]
        }
        if {$max ne "" && ($margin eq {} || $max - $value < $margin)} {
            set margin [expr {$max - $value}]
        }
        if {$margin eq {}} {
            set margin [expr {$smaller ? $value : -$value}]
        }
        lappend margins $where $margin
    }
    lassign [terms::smallest $margins] where
    foreach {place value} $pairs {
        if {$place eq $where} {
            return [list $where $value]
        }
    }
}

# what a row's figure was simulated or computed from
proc sheet::source {kind figure drawn} {
    set bench [lindex [split $figure .] 0]
    if {$kind eq "analog"} {
        return "extracted layout"
    }
    switch -- $bench {
        logic { return "RTL" }
        flow { return "routed layout" }
        model {
            if {$figure eq "model.settle_error_pct"} {
                return [expr {[llength $drawn] ? "model against extracted core" : "model against schematic"}]
            }
            return "model"
        }
    }
    expr {[llength $drawn] ? "extracted core" : "schematic"}
}

# one table row for each [[spec]] of a configuration: name, about, limit,
# worst figure, unit, where, source and notes. A row without figures fails
# unless it stands in the pending list.
proc sheet::row_table {name config records pending} {
    set kind [dict get $config top kind]
    set drawn [runs::drawn $config]
    set rows {}
    foreach spec [runs::entries $config spec] {
        set row [dict get $spec name]
        set reason [runs::pending_reason $pending $name $row]
        set notes {}
        if {[dict exists $spec stretch] && [dict get $spec stretch]} {
            lappend notes "Stretch row."
        }
        if {$reason ne ""} {
            lappend notes "Pending: [string trimright $reason .]."
        }
        if {[runs::has_row $records $row]} {
            lassign [row_worst $spec [runs::row $records $row]] where value
            set worst [markdown::figure $value]
        } elseif {$reason ne ""} {
            set worst "no figure"
            set where ""
        } else {
            error "sheet: row $row of the $name configuration has no figure in its values.csv"
        }
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : ""}]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        lappend rows [list $row $about [limit_text $spec] $worst $unit $where \
            [source $kind [dict get $spec figure] $drawn] [join $notes " "]]
    }
    return $rows
}

# waveforms for the plots

# trim code at each point of a calibrate.txt table, from its bit columns
proc sheet::codes {table vdd} {
    set columns {}
    foreach bit {6 5 4 3 2 1 0} {
        lappend columns [measure::column $table bit$bit]
    }
    set codes {}
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        set code 0
        foreach bit {6 5 4 3 2 1 0} column $columns {
            if {[lindex $column $i] > $vdd / 2} {
                incr code [expr {1 << $bit}]
            }
        }
        lappend codes $code
    }
    return $codes
}

# input and the output's distance from its least-squares line in mV, over the
# points from start on
proc sheet::deviation {table start} {
    set inputs {}
    set outputs {}
    foreach time [measure::column $table time] input [measure::column $table input] \
            output [measure::column $table output] {
        if {$time >= $start} {
            lappend inputs $input
            lappend outputs $output
        }
    }
    lassign [measure::line_fit $inputs $outputs] slope intercept
    set deviations {}
    foreach input $inputs output $outputs {
        lappend deviations [expr {($output - $slope * $input - $intercept) * 1e3}]
    }
    list $inputs $deviations
}

# index of the probe files of the loop bench at an input level: its levels run
# from 0.15 V in 50 mV steps, and the last one is vdd - 0.15 V
proc sheet::loop_index {vdd level} {
    set top [expr {$vdd - 0.15}]
    set k [expr {round(($level - 0.15) / 0.05)}]
    if {$k < 0 || abs(0.15 + 0.05 * $k - $level) > 1e-6 || 0.15 + 0.05 * $k > $top + 1e-6} {
        error "sheet: the loop bench has no level at $level V"
    }
    return $k
}

# loop gain in dB and its phase in degrees, unwrapped from the first point,
# from the two probe tables of one level
proc sheet::loop_curve {voltage current} {
    set frequencies [measure::column $voltage frequency]
    if {$frequencies ne [measure::column $current frequency]} {
        error "sheet: the two probe tables have different frequency axes"
    }
    set degree [expr {180.0 / acos(-1)}]
    set magnitudes {}
    set phases {}
    set previous {}
    foreach vr [measure::column $voltage v1.re] vi [measure::column $voltage v1.im] \
            ir [measure::column $current i2.re] ii [measure::column $current i2.im] {
        lassign [measure::probe_gain [list $vr $vi] [list $ir $ii]] re im
        set phase [expr {atan2($im, $re) * $degree}]
        if {$previous ne {}} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        set previous $phase
        lappend magnitudes [expr {20 * log10(hypot($re, $im))}]
        lappend phases $phase
    }
    list $frequencies $magnitudes $phases
}

# gnuplot and KLayout

# a named data block of gnuplot, one line for each point of equal-length columns
proc sheet::datablock {name columns} {
    set count [llength [lindex $columns 0]]
    foreach column $columns {
        if {[llength $column] != $count} {
            error "sheet: the columns of data block $name differ in length"
        }
    }
    set lines [list "\$$name << EOD"]
    for {set i 0} {$i < $count} {incr i} {
        lappend lines [join [lmap column $columns {lindex $column $i}] " "]
    }
    lappend lines EOD
    join $lines \n
}

proc sheet::plot {script png} {
    if {[auto_execok gnuplot] eq ""} {
        error "sheet: gnuplot is not on PATH"
    }
    file mkdir [file dirname $png]
    file delete $png
    set text "set terminal pngcairo size 640,400 font 'sans,9'\nset output '$png'\n$script\nset output\n"
    if {[catch {exec gnuplot << $text 2>@1} message]} {
        error "sheet: gnuplot failed on $png: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "sheet: gnuplot wrote no $png"
    }
    return $png
}

# picture of a layout, and its width and height in um
proc sheet::layout_picture {gds png} {
    global env
    variable renderer
    foreach name {PYTHON_EXE PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "sheet: $name is not set"
        }
    }
    if {![file readable $gds]} {
        error "sheet: no layout at $gds"
    }
    set layers [file join $env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]
    file mkdir [file dirname $png]
    file delete $png
    if {[catch {exec $env(PYTHON_EXE) $renderer $gds $layers $png 2>@1} output]} {
        error "sheet: KLayout failed on $gds: $output"
    }
    if {![regexp {^\S+ (\S+) (\S+)$} [string trim $output] -> width height]} {
        error "sheet: KLayout printed no size for $gds: $output"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "sheet: KLayout wrote no $png"
    }
    list [measure::number $width "width of $gds"] [measure::number $height "height of $gds"]
}

# figures of the flow bench's log: corner slacks, cells and area
proc sheet::flow_summary {folder} {
    set path [runs::bench_log $folder]
    set summary [dict create corners {}]
    foreach line [split [runs::read_text $path] \n] {
        if {[regexp {^corner (\S+): setup (\S+) ns, hold (\S+) ns$} $line -> corner setup hold]} {
            dict set summary corners $corner [list \
                [measure::number $setup "setup slack in $path"] [measure::number $hold "hold slack in $path"]]
        } elseif {[regexp {^([0-9]+) cells, (\S+) um2} $line -> cells area]} {
            dict set summary cells $cells
            dict set summary area [measure::number $area "area in $path"]
        }
    }
    if {[dict size [dict get $summary corners]] == 0 || ![dict exists $summary cells]} {
        error "sheet: $path has no corner slacks or no cell count"
    }
    return $summary
}

# noise and supply rejection

# rows of the noise bench's figures, one for each figure with a column for
# each corner, from the post.log of each corner's run
proc sheet::noise_rows {out corners} {
    variable noise_figures
    set names [lmap {name meaning unit} $noise_figures {set name}]
    set printed [dict create]
    foreach corner $corners {
        dict set printed $corner [runs::printed [runs::folder $out caeladr noise $corner] $names]
    }
    set rows {}
    foreach {name meaning unit} $noise_figures {
        set row [list $meaning $unit]
        foreach corner $corners {
            lappend row [markdown::figure [dict get $printed $corner $name]]
        }
        lappend rows $row
    }
    return $rows
}

# the noise bench's two curves at each corner: a dict from corner to a dict
# with noise {frequencies densities} and rejection {frequencies levels}
proc sheet::noise_curves {out corners} {
    set curves [dict create]
    foreach corner $corners {
        set folder [runs::folder $out caeladr noise $corner]
        dict set curves $corner noise [spectrum::read_curve [file join $folder noise_curve.txt] \
            {frequency_hz input_noise_nv}]
        dict set curves $corner rejection [spectrum::read_curve [file join $folder rejection_curve.txt] \
            {frequency_hz rejection_db}]
    }
    return $curves
}

# the two plots of the curves at every corner, noise.png and rejection.png
proc sheet::noise_plots {curves plots} {
    foreach {kind ylabel scale key} {
        noise "input-referred noise density (nV/rtHz)" "set logscale xy" "top right"
        rejection "rejection of vdd (dB)" "set logscale x" "bottom left"
    } {
        set blocks {}
        set lines {}
        dict for {corner curve} $curves {
            lappend blocks [sheet::datablock ${kind}_$corner [dict get $curve $kind]]
            lappend lines "\$${kind}_$corner using 1:2 with lines title '$corner' noenhanced"
        }
        sheet::plot "[join $blocks \n]
$scale
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel '$ylabel'
set grid
set key $key
plot [join $lines {, }]" [file join $plots $kind.png]
    }
    list [file join $plots noise.png] [file join $plots rejection.png]
}

# the section of the datasheet, with its plots drawn into plots
proc sheet::noise_section {out corners plots core origin} {
    set rows [noise_rows $out $corners]
    noise_plots [noise_curves $out $corners] $plots
    return "## Noise and supply rejection

The figures below come from the noise bench of the caeladr configuration ($core) in $origin: the follower in drive mode at 0.9 V input, code 64, driven through 1 kOhm and loaded by the converter's 5 pF and 10 kOhm to mid-supply. The noise comes from ngspice's .noise analysis on the drive-mode operating point. The input-referred density is referred to the input source. The 1 kOhm source resistance is made noiseless, so the figures are the buffer's own; a real source adds its thermal noise (4.07 nV/rtHz for 1 kOhm at 27 C) in rms. The output noise is the output density integrated from 10 Hz to 1 GHz. The rejection of vdd is the ratio of the gain from the input to the gain from vdd to out, from two AC analyses on the same operating point. Only the buffer's supply carries the AC signal, and the load's mid-supply is held as a quiet reference. Above the follower's bandwidth the gain from the input falls, so there the input-referred density rises and the rejection turns negative. These rows are reported and have no limit.

[markdown::table [concat Figure Unit $corners] $rows]

!\[Input-referred noise density at each corner\](plots/noise.png)

!\[Rejection of vdd at each corner\](plots/rejection.png)
"
}
