package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spectrum.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# a dec sweep as ngspice steps it, by repeated products
proc dec_axis {start stop per_decade} {
    set step [expr {10 ** (1.0 / $per_decade)}]
    set axis {}
    set f $start
    while {$f <= $stop * (1 + 1e-9)} {
        lappend axis $f
        set f [expr {$f * $step}]
    }
    return $axis
}

set axis [dec_axis 10 1e9 20]

# axis

test axis-rising {a rising positive axis is read} -body {
    spectrum::axis {10 100 1000} "axis"
} -result {10.0 100.0 1000.0}

test axis-not-rising {an axis that falls or repeats a point fails} -body {
    list [catch {spectrum::axis {10 100 100} "axis"} one] [catch {spectrum::axis {100 10} "axis"} two] $one
} -result {1 1 {spectrum: axis is not positive and rising at 100.0}}

test axis-short {one point is no axis} -body {
    spectrum::axis {10} "axis"
} -returnCodes error -match glob -result {*fewer than two points*}

test axis-garbled {a garbled frequency fails} -body {
    spectrum::axis {10 1o0} "axis"
} -returnCodes error -match glob -result {*not a number*}

# value at a frequency

# a density falling as 1/sqrt(f), 30 nV/rtHz at 1 kHz, is a straight line on
# log-log axes, so it is met exactly between the points too
test value-power-law {a power law is read exactly on and between the points} -body {
    set densities [lmap f $axis {expr {30e-9 * sqrt(1e3 / $f)}}]
    list [relative [spectrum::value_at $axis $densities 1e3] 30e-9 1e-9] \
        [relative [spectrum::value_at $axis $densities 3.3e3] [expr {30e-9 * sqrt(1e3 / 3.3e3)}] 1e-9] \
        [relative [spectrum::value_at $axis $densities 1e6] [expr {30e-9 / sqrt(1e3)}] 1e-9]
} -result {1 1 1}

test value-ends {the first point, and the stop frequency a sweep missed in the tenth digit} -body {
    set densities [lmap f $axis {expr {1e-8 * $f / 10}}]
    list [relative [spectrum::value_at $axis $densities 10] 1e-8 1e-12] \
        [relative [spectrum::value_at [lreplace $axis end end 0.9999999999e9] $densities 1e9] 1e0 1e-9]
} -result {1 1}

test value-outside {a frequency off the axis fails} -body {
    spectrum::value_at {10 100} {1 1} 5
} -returnCodes error -match glob -result {*frequency 5.0 is outside the axis*}

test value-zero {a zero density has no logarithm} -body {
    spectrum::value_at {10 100} {1e-9 0} 50
} -returnCodes error -match glob -result {*no logarithm*}

test value-garbled {a garbled density fails} -body {
    spectrum::value_at {10 100} {1e-9 nan} 50
} -returnCodes error -match glob -result {*not a number*}

test value-lengths {a curve longer than its axis fails} -body {
    spectrum::value_at {10 100} {1e-9 1e-9 1e-9} 50
} -returnCodes error -match glob -result {*3 points on an axis of 2*}

# noise over a band

# 20 nV/rtHz white from 10 Hz to 1 MHz: sqrt(4e-16 (1e6 - 10)) = 19.9999 uV.
# Not squaring, or forgetting the root, misses by far more than a factor 2.
test band-white {white noise integrates to its density times the root of the bandwidth} -body {
    set densities [lmap f $axis {expr {20e-9}}]
    relative [spectrum::band_rms $axis $densities 10 1e6] [expr {20e-9 * sqrt(1e6 - 10)}] 1e-9
} -result 1

# 1/f power 1e-14/f: 1e-14 ln(1000) from 10 Hz to 10 kHz
test band-flicker {a 1/f spectrum gives the logarithm of the band's ratio} -body {
    set densities [lmap f $axis {expr {1e-7 / sqrt($f)}}]
    relative [spectrum::band_rms $axis $densities 10 1e4] [expr {1e-7 * sqrt(log(1000))}] 1e-9
} -result 1

# 1/f^2 power 1e-10/f^2 from 15 to 1500 Hz, both ends between points:
# 1e-10 (1/15 - 1/1500)
test band-partial {a band that starts and ends between points} -body {
    set densities [lmap f $axis {expr {1e-5 / $f}}]
    relative [spectrum::band_rms $axis $densities 15 1500] [expr {sqrt(1e-10 * (1.0 / 15 - 1.0 / 1500))}] 1e-9
} -result 1

test band-whole-sweep {the whole sweep, its stop frequency missed in the tenth digit} -body {
    set densities [lmap f $axis {expr {20e-9}}]
    set short [lreplace $axis end end 0.9999999999e9]
    relative [spectrum::band_rms $short $densities 10 1e9] [expr {20e-9 * sqrt(1e9 - 10)}] 1e-6
} -result 1

test band-empty {a reversed band fails} -body {
    spectrum::band_rms {10 100 1000} {1 1 1} 100 10
} -returnCodes error -match glob -result {*empty band*}

test band-outside {a band past the axis fails} -body {
    spectrum::band_rms {10 100 1000} {1 1 1} 10 1e4
} -returnCodes error -match glob -result {*band end 10000.0 is outside the axis*}

test band-garbled {a garbled density fails} -body {
    spectrum::band_rms {10 100 1000} {1 x 1} 10 1000
} -returnCodes error -match glob -result {*not a number*}

# dB, magnitudes and rejection

test db-known {ratios in dB, above and below one} -body {
    list [spectrum::db 1000] [near [spectrum::db 0.5] -6.0206 1e-4] [spectrum::db 1]
} -result {60.0 1 0.0}

test db-zero {a zero ratio has no level} -body {
    spectrum::db 0
} -returnCodes error -match glob -result {*no level in dB*}

test db-garbled {a garbled ratio fails} -body {
    spectrum::db 1e3x
} -returnCodes error -match glob -result {*not a number*}

test magnitude-known {the magnitude of a complex pair} -body {
    spectrum::magnitude {-3 4}
} -result 5.0

test magnitude-short {a pair without its imaginary part fails} -body {
    spectrum::magnitude {3}
} -returnCodes error -match glob -result {*not a pair*}

# a follower passes the input at 1 and vdd at 1e-3, then 0.5 and j 0.05:
# 60 dB, then 20 dB. Swapping the two gains turns the sign.
test rejection-known {rejection is the input gain over the supply gain, positive when the supply is weaker} -body {
    set input {{1 0} {0.5 0}}
    set supply {{1e-3 0} {0 0.05}}
    list [lmap level [spectrum::rejection_db $input $supply] {format %.6f $level}] \
        [lmap level [spectrum::rejection_db $supply $input] {format %.6f $level}]
} -result {{60.000000 20.000000} {-60.000000 -20.000000}}

test rejection-lengths {gains of different lengths fail} -body {
    spectrum::rejection_db {{1 0} {1 0}} {{1e-3 0}}
} -returnCodes error -match glob -result {*2 and 1 points*}

test rejection-zero {a supply gain of zero fails} -body {
    spectrum::rejection_db {{1 0}} {{0 0}}
} -returnCodes error -match glob -result {*gain of zero*}

test rejection-garbled {a garbled gain fails} -body {
    spectrum::rejection_db {{1 0}} {{1e-3 O}}
} -returnCodes error -match glob -result {*not a number*}

# comparing two curves

test difference-known {the largest relative difference, wherever it lies} -body {
    set values {1 1 1}
    list [spectrum::largest_difference {10 100 1000} $values {10 100 1000} {1 1 1}] \
        [near [spectrum::largest_difference {10 100 1000} $values {10 100 1000} {0.98 1 1}] [expr {1 / 0.98 - 1}] 1e-12] \
        [near [spectrum::largest_difference {10 100 1000} $values {10 100 1000} {1 1 0.98}] [expr {1 / 0.98 - 1}] 1e-12]
} -result {0.0 1 1}

test difference-between {the first curve is interpolated at the points of the second} -body {
    near [spectrum::largest_difference {10 1000} {1 100} {100 1000} {10 100}] 0 1e-12
} -result 1

# curve tables

test curve-round-trip {a curve table reads back as written} -body {
    set path [makeFile "" curve.txt]
    spectrum::write_curve $path {frequency_hz input_noise_nv} {{10 100 1000} {120.5 40.25 20}}
    spectrum::read_curve $path {frequency_hz input_noise_nv}
} -result {{10.0 100.0 1000.0} {120.5 40.25 20.0}}

test curve-columns {a table with other columns fails} -body {
    set path [makeFile "frequency_hz rejection_db\n10 90\n100 80\n" curve_other.txt]
    spectrum::read_curve $path {frequency_hz input_noise_nv}
} -returnCodes error -match glob -result {*has the columns frequency_hz rejection_db, not frequency_hz input_noise_nv*}

test curve-missing {a missing table fails} -body {
    spectrum::read_curve [file join [temporaryDirectory] no_such_curve.txt] {frequency_hz input_noise_nv}
} -returnCodes error -match glob -result {*no table*}

test curve-garbled {a garbled number fails} -body {
    set path [makeFile "frequency_hz input_noise_nv\n10 90\n100 8O\n" curve_garbled.txt]
    spectrum::read_curve $path {frequency_hz input_noise_nv}
} -returnCodes error -match glob -result {*not a number*}

test curve-axis {a table whose frequencies do not rise fails} -body {
    set path [makeFile "frequency_hz input_noise_nv\n100 90\n10 80\n" curve_falling.txt]
    spectrum::read_curve $path {frequency_hz input_noise_nv}
} -returnCodes error -match glob -result {*not positive and rising*}

test curve-write-uneven {columns of different length are not written} -body {
    spectrum::write_curve [file join [temporaryDirectory] uneven.txt] {frequency_hz level} {{10 100} {1}}
} -returnCodes error -match glob -result {*1 points, not 2*}

# printed values

test printed-known {name = value lines are read, other lines left} -body {
    spectrum::printed_values "onoise_total = 1.14e-04\nNo. of Data Rows : 1\ninoise_total.m.xdut.x1 = 2.5e-07\n"
} -result {onoise_total 0.000114 inoise_total.m.xdut.x1 2.5e-7}

test printed-twice {a name given twice fails} -body {
    spectrum::printed_values "onoise_total = 1\nonoise_total = 2\n"
} -returnCodes error -match glob -result {*given twice*}

test printed-garbled {a garbled value fails} -body {
    spectrum::printed_values "onoise_total = 1.1.4e-04\n"
} -returnCodes error -match glob -result {*not a number*}

# poly resistors

test poly-count {the kit's poly resistors are counted, continued lines too} -body {
    spectrum::poly_instances "* xr a b 0 sky130_fd_pr__res_high_po\nxr1 a b 0 sky130_fd_pr__res_high_po w=1.41 l=42.2\nX98 a b vss\n+ sky130_fd_pr__res_high_po_0p35 l=60\nxr3 a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=5\nxr4 a b 0 sky130_fd_pr__res_generic_nd w=1 l=2\nr5 a b 1k\n"
} -result 3

set shares {onoise_total 1e-4 onoise_total_r.xrload.rbody_thermal 4e-6 onoise_total_r.xrload.rhead_thermal 6e-7
    onoise_total_r.xdut.xsumming.x80.x0.rbody_thermal 1.8e-5 onoise_total_r.xdut.xsumming.x80.x0.rhead_thermal 9e-6
    onoise_total_r.xdut.xbias.xra0.r0_thermal 1.2e-6 onoise_total_m.xdut.x1 3e-6}

test poly-noise {the resistors' thermal shares by path} -body {
    spectrum::resistor_noise $shares
} -result {xrload.rbody 4e-6 xrload.rhead 6e-7 xdut.xsumming.x80.x0.rbody 1.8e-5 xdut.xsumming.x80.x0.rhead 9e-6 xdut.xbias.xra0.r0 1.2e-6}

test poly-check {two noisy bodies for two poly resistors pass} -body {
    spectrum::check_poly_noise [spectrum::resistor_noise $shares] 2 xrload
} -result 2

test poly-check-silent {a body without noise fails} -body {
    spectrum::check_poly_noise [spectrum::resistor_noise [dict replace $shares \
        onoise_total_r.xdut.xsumming.x80.x0.rbody_thermal 0]] 2 xrload
} -returnCodes error -match glob -result {*1 poly resistor bodies make thermal noise, of 2*}

test poly-check-missing {a poly resistor that ngspice does not list among the noise sources fails} -body {
    spectrum::check_poly_noise [spectrum::resistor_noise $shares] 3 xrload
} -returnCodes error -match glob -result {*2 poly resistor bodies make thermal noise, of 3*}

test poly-check-named {the named resistor must be among them} -body {
    spectrum::check_poly_noise [spectrum::resistor_noise $shares] 2 xrother
} -returnCodes error -match glob -result {*xrother makes no thermal noise*}

cleanupTests
