summing stage transresistance in the whole amplifier, unity-gain follower at 0.9 V
.include $ROOT/ip/bias.spice
.include $ROOT/ip/input_pairs.spice
.include $ROOT/ip/mode_switch.spice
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

* drive mode, code 64
vcal cal_src 0 0
rcal cal_src cal 1k
vcode_high high_src 0 {vdd}
rcode_high high_src trim6 1k
vcode_low low_src 0 0
rcode_low low_src trim_low 1k

* mode and trim lines as in the top level
xcal_true cal 0 0 vdd vdd cal_t sky130_fd_sc_hd__buf_2
xcal_comp cal 0 0 vdd vdd cal_b sky130_fd_sc_hd__inv_2
xtrim6_true trim6 0 0 vdd vdd b6 sky130_fd_sc_hd__buf_2
xtrim6_comp trim6 0 0 vdd vdd b6b sky130_fd_sc_hd__inv_2
xtrim5_true trim_low 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
xtrim5_comp trim_low 0 0 vdd vdd b5b sky130_fd_sc_hd__inv_2
xtrim4_true trim_low 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xtrim4_comp trim_low 0 0 vdd vdd b4b sky130_fd_sc_hd__inv_2
xtrim3_true trim_low 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xtrim3_comp trim_low 0 0 vdd vdd b3b sky130_fd_sc_hd__inv_2
xtrim2_true trim_low 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xtrim2_comp trim_low 0 0 vdd vdd b2b sky130_fd_sc_hd__inv_2
xtrim1_true trim_low 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xtrim1_comp trim_low 0 0 vdd vdd b1b sky130_fd_sc_hd__inv_2
xtrim0_true trim_low 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xtrim0_comp trim_low 0 0 vdd vdd b0b sky130_fd_sc_hd__inv_2

* amplifier
xbias vdd 0 ib_pair ib_dac ib_sump ib_sumn bias
xswitch vdd 0 in vref out inp inn sense cal_t cal_b mode_switch
xpairs vdd 0 inp inn pair_top_p pair_top_m pair_bot_p pair_bot_m ib_pair input_pairs
xdut vdd 0 top_p top_m bot_p bot_m gp gn mp mn ib_sump ib_sumn summing
xoutput vdd 0 gp gn out mp mn cal_t cal_b output_stage
xdac vdd 0 b6 b5 b4 b3 b2 b1 b0 b6b b5b b4b b3b b2b b1b b0b cal_t cal_b ib_dac bot_p bot_m trim_dac
xsense sense 0 0 vdd vdd cmp sky130_fd_sc_hd__inv_2

* pair currents
* each meter reads the current that leaves the summing node towards the pair,
* or that enters it from the pair
vtop_p top_p pair_top_p 0
vtop_m top_m pair_top_m 0
vbot_p pair_bot_p bot_p 0
vbot_m pair_bot_m bot_m 0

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
cw_sense sense 0 4f
cw_ib_pair ib_pair 0 5f
cw_ib_dac ib_dac 0 5f
cw_ib_sump ib_sump 0 5f
cw_ib_sumn ib_sumn 0 5f

* converter load
xcload out mid sky130_fd_pr__cap_mim_m3_1 w=49.8 l=50
xrload out mid 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

.control
save v(gp) v(gn) v(out) i(vtop_p) i(vtop_m) i(vbot_p) i(vbot_m)
* 1 Hz lies far below the open loop's dominant pole, and the Miller current
* at gp is under 0.1 % of the signal current there
ac lin 1 1 1
let signal = i(vtop_p) - i(vtop_m) + i(vbot_m) - i(vbot_p)
let rt_mohm = mag(v(gp)) / mag(signal) / 1e6
let rt_gn_mohm = mag(v(gn)) / mag(signal) / 1e6
let output_gain = mag(v(out)) / mag(v(gp))
echo "rt_mohm = $&rt_mohm"
echo "rt_gn_mohm = $&rt_gn_mohm"
echo "output_gain = $&output_gain"
.endc
.end
