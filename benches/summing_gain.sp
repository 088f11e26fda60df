summing stage transresistance into the output stage and the converter load
.include $ROOT/ip/output_stage.spice

* supplies
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* bias block
* ideal 2 uA sources stand for the bias block's sink on ib_sump and source on ib_sumn
iib_sump ib_sump 0 2u
iib_sumn vdd ib_sumn 2u

* input pairs at 0.9 V
* ideal sources stand for the pairs' drain currents at 0.9 V and tt, with 22 uA
* drawn by the n pair from each top node and 0.2 uA added by the p pair to each
* bottom node
inp_top top_p 0 22u
inm_top top_m 0 22u
ipp_bot vdd bot_p 0.2u
ipm_bot vdd bot_m 0.2u

* dc loop
* a transconductor of the pairs' size holds out at 0.9 V through a low-pass of
* about 1e-10 Hz, so the loop is open at the measuring frequency
vref ref 0 0.9
rhold out held 1g
chold held 0 1
gloop_p top_p 0 ref held 0.5m
gloop_m top_m 0 held ref 0.5m

* differential signal current
* half of 1 A leaves top_p and half enters top_m, so v(gp) reads the transresistance in ohms
isig_p top_p 0 dc 0 ac 0.5
isig_m 0 top_m dc 0 ac 0.5

xdut vdd 0 top_p top_m bot_p bot_m gp gn mp mn ib_sump ib_sumn summing

* output stage in drive mode
vcal cal 0 0
vcalb calb 0 {vdd}
xout vdd 0 gp gn out mp mn cal calb output_stage

* converter load
xcload out mid sky130_fd_pr__cap_mim_m3_1 w=49.8 l=50
xrload out mid 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

.control
save v(gp) v(gn) v(out)
ac lin 1 1 1
let rt_mohm = mag(v(gp)) / 1e6
let rt_gn_mohm = mag(v(gn)) / 1e6
let output_gain = mag(v(out)) / mag(v(gp))
echo "rt_mohm = $&rt_mohm"
echo "rt_gn_mohm = $&rt_gn_mohm"
echo "output_gain = $&output_gain"
.endc
.end
