input pairs transconductance at 0.9 V
* the pairs sit in the whole amplifier, wired as a follower in drive mode at
* code 64, with the bias block, summing stage, output stage and trim DAC
.include $ROOT/ip/bias.spice
.include $ROOT/ip/mode_switch.spice
.include $ROOT/ip/summing.spice
.include $ROOT/ip/output_stage.spice
.include $ROOT/ip/trim_dac.spice

* supplies
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* input and reference through the source impedance
vin src 0 dc 0.9 ac 1
rin src in 1k
vvref vref_src 0 0.9
rvref vref_src vref 1k

xbias vdd 0 ib_pair ib_dac ib_sump ib_sumn bias
xswitch vdd 0 in vref out inp inn sense 0 vdd mode_switch
xpairs vdd 0 inp inn top_p top_m bot_p bot_m ib_pair input_pairs
xsumming vdd 0 top_p_sum top_m_sum bot_p_sum bot_m_sum gp gn mp mn ib_sump ib_sumn summing
xoutput vdd 0 gp gn out mp mn 0 vdd output_stage
xdac vdd 0 vdd 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 vdd ib_dac bot_p_sum bot_m_sum trim_dac

* current meters between the pairs and the summing nodes
vtop_p top_p top_p_sum 0
vtop_m top_m top_m_sum 0
vbot_p bot_p bot_p_sum 0
vbot_m bot_m bot_m_sum 0

* wire loads as in the top level
cw_inp inp 0 10f
cw_inn inn 0 12f
cw_top_p top_p 0 8f
cw_top_m top_m 0 8f
cw_bot_p bot_p 0 10f
cw_bot_m bot_m 0 10f
cw_gp gp 0 6f
cw_gn gn 0 6f
cw_out out 0 20f
cw_ib_pair ib_pair 0 5f
cw_ib_dac ib_dac 0 5f
cw_ib_sump ib_sump 0 5f
cw_ib_sumn ib_sumn 0 5f

* converter load
xcload out mid sky130_fd_pr__cap_mim_m3_1 w=49.8 l=50
xrload out mid 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

.control
* Inside the follower the inputs move together, and the common-mode signal
* also moves the pair currents. Two frequencies with different shares of
* differential and common-mode signal separate the two transconductances.
ac dec 1 1k 100k
* a meter's current flows from the pair side, so the n pair draws -i(vtop_*)
* and the p pair delivers i(vbot_*). Both differences rise with v(inp) - v(inn).
let current = i(vtop_m) - i(vtop_p) + i(vbot_m) - i(vbot_p)
let differential = v(inp) - v(inn)
let common = (v(inp) + v(inn)) / 2
let numerator = current[0] * common[2] - current[2] * common[0]
let denominator = differential[0] * common[2] - differential[2] * common[0]
let gm_ms = real(numerator / denominator) * 1e3
echo "gm_ms = $&gm_ms"
.endc
.end
