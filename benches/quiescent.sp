caeladr quiescent supply current
.include $ROOT/ip/caeladr.spice

* supplies
vdd vdd 0 {vdd}

* input and reference through the source impedance. The input holds 0.9 V
* for the supply current, then 0.9 V, 0.3 V and vdd-0.3 V for the output stage.
vin src 0 pwl(0 0.9 26u 0.9 26.001u 0.3 32u 0.3 32.001u {vdd-0.3})
rin src in 1k
vvref vref_src 0 0.9
rvref vref_src vref 1k

* load return at vdd/2 for the supply current. From 20 us it follows the input,
* so that the output stage's own current is read without the load's.
vmid mid 0 pwl(0 {vdd/2} 20u {vdd/2} 20.001u 0.9 26u 0.9 26.001u 0.3 32u 0.3 32.001u {vdd-0.3})

* drive mode, code 64
vcal cal 0 0
vtrim6 trim6 0 {vdd}
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut vdd 0 in out vref cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp caeladr

* converter load
xcload out mid sky130_fd_pr__cap_mim_m3_1 w=49.8 l=50
xrload out mid 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

.control
set wr_singlescale
set wr_vecnames
save i(vdd) @m.xdut.xoutput.xop.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xoutput.xon.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10n 38u
let supply = -i(vdd)
let output_p = @m.xdut.xoutput.xop.msky130_fd_pr__pfet_01v8_lvt[id]
let output_n = @m.xdut.xoutput.xon.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata quiescent.txt supply output_p output_n
.endc
.end
