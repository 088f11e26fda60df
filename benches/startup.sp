caeladr start-up from fast and slow supply ramps
.include $ROOT/ip/caeladr.spice

* supply ramps from zero: 100 ns first, then 100 us in a second run
vdd vdd 0 pwl(0 0 100n {vdd})
vmid mid 0 pwl(0 0 100n {vdd/2})

* input at 0.5 V, away from mid-supply, so a dead amplifier fails
vin src 0 0.5
rin src in 1k
vvref vref_src 0 0.9
rvref vref_src vref 1k

* drive mode, code 64: lines tied to the supply
xdut vdd 0 in out vref 0 vdd 0 0 0 0 0 0 cmp caeladr


* converter load
xcload out mid sky130_fd_pr__cap_mim_m3_1 w=49.8 l=50
xrload out mid 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(in) v(out)
tran 0.1u 30u uic
let error_fast = v(out) - v(in)
wrdata startup_fast.txt error_fast
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
alter @vdd[pwl] = [ 0 0 100u $&supply ]
alter @vmid[pwl] = [ 0 0 100u $&half ]
tran 0.5u 130u uic
let error_slow = v(out) - v(in)
wrdata startup_slow.txt error_slow
.endc
.end
