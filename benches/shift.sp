caeladr offset across the input range at code 64
.include $ROOT/ip/caeladr.spice

* supplies
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* input and reference through the source impedance
vin src 0 0.9
rin src in 1k
vvref vref_src 0 0.9
rvref vref_src vref 1k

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
op
let offset_900 = v(out) - v(in)
echo "offset_900 = $&offset_900"
alter vin dc = 0.15
op
let offset_150 = v(out) - v(in)
echo "offset_150 = $&offset_150"
alter vin dc = 0.3
op
let offset_300 = v(out) - v(in)
echo "offset_300 = $&offset_300"
alter vin dc = 0.5
op
let offset_500 = v(out) - v(in)
echo "offset_500 = $&offset_500"
alter vin dc = 0.65
op
let offset_650 = v(out) - v(in)
echo "offset_650 = $&offset_650"
.endc
.end
