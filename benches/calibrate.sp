caeladr calibration by the search logic
.include $ROOT/ip/caeladr.spice
.include $ROOT/benches/search_timing.spice

* supplies ramp from zero
vdd vdd 0 pwl(0 0 {supply_ramp} {vdd})
vmid mid 0 pwl(0 0 {supply_ramp} {vdd/2})

* input and reference through the source impedance
vin src 0 0.9
rin src in 1k
vvref vref_src 0 0.9
rvref vref_src vref 1k

* clock, reset and start request, with start held high to the end so that a
* second search would show
vclk clk 0 pulse(0 {vdd} {clock_first} 1n 1n {clock_period / 2 - 1n} {clock_period})
vrst rst_n 0 pwl(0 0 {reset_release} 0 {reset_release + 1n} {vdd})
vstart start 0 pwl(0 0 {start_rise} 0 {start_rise + 1n} {vdd})

xdut vdd 0 in out vref cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp caeladr

* converter load
xcload out mid sky130_fd_pr__cap_mim_m3_1 w=49.8 l=50
xrload out mid 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

* search logic: one threshold at vdd/2 for every line into it
aanalog_in [clk rst_n start cmp] [clk_d rst_n_d start_d cmp_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
asearch [clk_d rst_n_d start_d cmp_d] [cal_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d done_d] search
.model search d_cosim simulation="$ROOT/build/cal_search_cosim.so"
adigital_out [cal_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d done_d]
+ [cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.control
set wr_singlescale
set wr_vecnames
save v(in) v(out) v(cal) v(done) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 20n 110u 0 100n
let input = v(in)
let output = v(out)
let mode = v(cal)
let finished = v(done)
let bit6 = v(trim6)
let bit5 = v(trim5)
let bit4 = v(trim4)
let bit3 = v(trim3)
let bit2 = v(trim2)
let bit1 = v(trim1)
let bit0 = v(trim0)
wrdata calibrate.txt input output mode finished bit6 bit5 bit4 bit3 bit2 bit1 bit0
.endc
.end
