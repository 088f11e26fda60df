caeladr loop gain across the input range
* the loop is the top level's with the probe cut into the feedback wire
* between the output stage and the feedback gate, so the switches stay in.
.include $ROOT/ip/caeladr.spice

* Newton alone never reaches this circuit's operating point, so each analysis
* goes straight to gmin stepping instead of first spending its iteration limit
.option noopiter

* supplies
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* input and reference through the source impedance
vin src 0 0.9
rin src in 1k
vvref vref_src 0 0.9
rvref vref_src vref 1k

* drive mode, code 64, through the kit cells of the top level
vcal cal 0 0
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
xcal_true cal 0 0 vdd vdd cal_t sky130_fd_sc_hd__buf_2
xcal_comp cal 0 0 vdd vdd cal_b sky130_fd_sc_hd__inv_2
xtrim6_true trim_high 0 0 vdd vdd b6 sky130_fd_sc_hd__buf_2
xtrim6_comp trim_high 0 0 vdd vdd b6b sky130_fd_sc_hd__inv_2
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

xbias vdd 0 ib_pair ib_dac ib_sump ib_sumn bias
xswitch vdd 0 in vref fb inp inn sense cal_t cal_b mode_switch
xpairs vdd 0 inp inn top_p top_m bot_p bot_m ib_pair input_pairs
xsumming vdd 0 top_p top_m bot_p bot_m gp gn mp mn ib_sump ib_sumn summing
xoutput vdd 0 gp gn out mp mn cal_t cal_b output_stage
xdac vdd 0 b6 b5 b4 b3 b2 b1 b0 b6b b5b b4b b3b b2b b1b b0b cal_t cal_b ib_dac bot_p bot_m trim_dac
xsense sense 0 0 vdd vdd cmp sky130_fd_sc_hd__inv_2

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

* probe: series source from the output side, shunt current into the feedback side
vprobe out fb dc 0 ac 1
iprobe 0 fb dc 0 ac 0

* converter load
xcload out mid sky130_fd_pr__cap_mim_m3_1 w=49.8 l=50
xrload out mid 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

.control
* loop state lives in variables, because vectors stay behind in each analysis's plot
set wr_singlescale
set wr_vecnames
op
let top_level = v(vdd) - 0.15
set top = "$&top_level"
set k = 0
set level = 0.15
set running = 1
while $running
  alter vin dc = $level
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 10 10 1g
  let v1 = v(fb)
  wrdata probe_v_$k v1
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 10 10 1g
  let i2 = i(vprobe)
  wrdata probe_i_$k i2
  let next_k = $k + 1
  set k = "$&next_k"
  let next_level = 0.15 + 0.05 * $k
  if next_level gt $top
    if next_level lt $top + 0.05 - 1e-6
      let next_level = $top
    end
  end
  set level = "$&next_level"
  let still = next_level lt $top + 1e-6
  set running = "$&still"
end
.endc
.end
