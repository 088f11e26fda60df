source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl runs.tcl]
source [file join [file dirname [info script]] .. tcl spectrum.tcl]

set dir $env(SIGNOFF_DIR)

# When gmin and source stepping both fail, ngspice takes the state after a
# 10 us transient as its operating point. Nodes with slow time constants have
# not settled by then (the input pins carry current), so figures on such a
# point are wrong, not merely rough.
set output [runs::read_text [file join $dir run.log]]
if {[regexp -line {^.*Transient op started.*$} $output line]} {
    error "noise: ngspice fell back to a transient operating point, which is no settled DC solution: '[string trim $line]'"
}

# noise densities, V/rtHz, the input one referred to the input source
set noise [measure::read_wrdata [file join $dir noise_density.txt]]
set noise_axis [measure::column $noise frequency]
set input_noise [measure::column $noise inoise_spectrum]
set output_noise [measure::column $noise onoise_spectrum]
set noise_1k [expr {[spectrum::value_at $noise_axis $input_noise 1e3] * 1e9}]
set noise_1m [expr {[spectrum::value_at $noise_axis $input_noise 1e6] * 1e9}]
set noise_out [spectrum::band_rms $noise_axis $output_noise 10 1e9]

# ngspice integrates each source over the same band itself. Both integrals
# take each segment as a power law, so they differ only by summing before or
# after integrating.
set totals [spectrum::printed_values [runs::read_text [file join $dir noise_shares.txt]]]
if {![dict exists $totals onoise_total]} {
    error "noise: noise_shares.txt holds no onoise_total"
}
set own [dict get $totals onoise_total]
if {abs($noise_out / $own - 1.0) > 0.01} {
    error [format "noise: the output noise integrates to %.4g V, ngspice's total is %.4g V" $noise_out $own]
}

# every poly resistor of the run's netlists makes thermal noise
set instances [spectrum::poly_instances "[runs::read_text [file join $dir run.sp]]\n[runs::read_text [file join $dir cells.spice]]"]
set resistors [spectrum::resistor_noise $totals]
set bodies [spectrum::check_poly_noise $resistors $instances xrload]
puts [format "poly resistors: %d bodies make thermal noise, %d instances; the load's body adds %.3g uV rms at the output" \
    $bodies $instances [expr {[dict get $resistors xrload.rbody] * 1e6}]]

# gains to the output from the input source and from vdd
set from_input [measure::read_wrdata [file join $dir gain_input.txt]]
set from_supply [measure::read_wrdata [file join $dir gain_supply.txt]]
set gain_axis [measure::column $from_input frequency]
if {$gain_axis ne [measure::column $from_supply frequency]} {
    error "noise: the two AC analyses have different frequency axes"
}
set input_gains [lmap re [measure::column $from_input v(out).re] im [measure::column $from_input v(out).im] {list $re $im}]
set supply_gains [lmap re [measure::column $from_supply v(out).re] im [measure::column $from_supply v(out).im] {list $re $im}]

# The noise analysis's own gain from the input source is the ratio of its
# output and input densities. Equal to the AC input gain, it shows that the
# analyses ran on one operating point.
set noise_gains [lmap o $output_noise i $input_noise {expr {$o / $i}}]
set difference [spectrum::largest_difference $noise_axis $noise_gains $gain_axis \
    [lmap gain $input_gains {spectrum::magnitude $gain}]]
if {$difference > 1e-4} {
    error [format "noise: the input gains of the noise and AC analyses differ by up to %.3g of their value" $difference]
}

set rejection [spectrum::rejection_db $input_gains $supply_gains]

# curves for the datasheet
spectrum::write_curve [file join $dir noise_curve.txt] {frequency_hz input_noise_nv} \
    [list $noise_axis [lmap value $input_noise {expr {$value * 1e9}}]]
spectrum::write_curve [file join $dir rejection_curve.txt] {frequency_hz rejection_db} [list $gain_axis $rejection]

puts [format "noise_1k_nv = %.3f" $noise_1k]
puts [format "noise_1m_nv = %.3f" $noise_1m]
puts [format "noise_out_uv = %.3f" [expr {$noise_out * 1e6}]]
foreach {name f} {psrr_10_db 10 psrr_100k_db 1e5 psrr_1m_db 1e6} {
    puts [format "$name = %.2f" [expr {[measure::gain_db_at $gain_axis $input_gains $f]
        - [measure::gain_db_at $gain_axis $supply_gains $f]}]]
}
