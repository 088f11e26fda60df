trim_dac gate line after power-up along the search's largest codes
* the DAC feeds the amplifier built from its leaves, and a zero-volt meter
* between each DAC output and its summing node reads its current
.include $ROOT/ip/bias.spice
.include $ROOT/ip/mode_switch.spice
.include $ROOT/ip/input_pairs.spice
.include $ROOT/ip/summing.spice
.include $ROOT/ip/output_stage.spice
.include $ROOT/benches/search_timing.spice

* search schedule
* The clock edge that first sees start high sets cal, and each of the next
* seven edges decides one bit. start_last resets high, so this holds only with
* an edge between reset release and the start request, as in the calibrate
* bench.
.param request = {clock_first + ceil((start_rise - clock_first) / clock_period) * clock_period}
.func decision(k) {request + (k + 1) * clock_period}

* reference schedule
* After a hold at code 127 the path is replayed, 2 us a code, and each code is
* read at the end of its step. At ss_cold these readings agree with a replay
* of 10 us a code within a thousandth of a step.
.param hold = 20u
.param replay_step = 2u
.param replay = {decision(6) + hold}
.func replayed(k) {replay + k * replay_step}
.param stop = {replayed(7)}
.csparam request = {request}
.csparam clock_period = {clock_period}
.csparam replay = {replay}
.csparam replay_step = {replay_step}
.csparam stop = {stop}

* supplies ramp as in the calibrate bench
vdd vdd 0 pwl(0 0 {supply_ramp} {vdd})
vmid mid 0 pwl(0 0 {supply_ramp} {vdd/2})

* input and reference through the source impedance
* The inputs and trim6 rise with the supply. Held at their levels from time
* zero, they sent the first operating point to gmin stepping at tt or ss_cold.
vin src 0 pwl(0 0 {supply_ramp} 0.9)
rin src in 1k
vvref vref_src 0 pwl(0 0 {supply_ramp} 0.9)
rvref vref_src vref 1k

* mode and code lines
* Sources stand in for the search logic: on the path of largest codes every
* decision keeps the bit under test set, so no code depends on the comparator.
* Each line moves at its decision with a 1 ns edge, so the reading at a
* decision is the last instant of the code it judged. cal stays high after the
* last decision, where the logic would drop it, so that the settled readings
* are taken in calibration mode.
.param edge = 1n
vcal cal 0 pwl(0 0 {request} 0 {request + edge} {vdd})
vtrim6 trim6 0 pwl(0 0 {supply_ramp} {vdd})
vtrim5 trim5 0 pwl(0 0 {decision(0)} 0 {decision(0) + edge} {vdd} {replay} {vdd} {replay + edge} 0 {replayed(1)} 0 {replayed(1) + edge} {vdd})
vtrim4 trim4 0 pwl(0 0 {decision(1)} 0 {decision(1) + edge} {vdd} {replay} {vdd} {replay + edge} 0 {replayed(2)} 0 {replayed(2) + edge} {vdd})
vtrim3 trim3 0 pwl(0 0 {decision(2)} 0 {decision(2) + edge} {vdd} {replay} {vdd} {replay + edge} 0 {replayed(3)} 0 {replayed(3) + edge} {vdd})
vtrim2 trim2 0 pwl(0 0 {decision(3)} 0 {decision(3) + edge} {vdd} {replay} {vdd} {replay + edge} 0 {replayed(4)} 0 {replayed(4) + edge} {vdd})
vtrim1 trim1 0 pwl(0 0 {decision(4)} 0 {decision(4) + edge} {vdd} {replay} {vdd} {replay + edge} 0 {replayed(5)} 0 {replayed(5) + edge} {vdd})
vtrim0 trim0 0 pwl(0 0 {decision(5)} 0 {decision(5) + edge} {vdd} {replay} {vdd} {replay + edge} 0 {replayed(6)} 0 {replayed(6) + edge} {vdd})
xcal_true cal 0 0 vdd vdd cal_t sky130_fd_sc_hd__buf_2
xcal_comp cal 0 0 vdd vdd cal_b sky130_fd_sc_hd__inv_2
xtrim6_true trim6 0 0 vdd vdd b6 sky130_fd_sc_hd__buf_2
xtrim6_comp trim6 0 0 vdd vdd b6b sky130_fd_sc_hd__inv_2
xtrim5_true trim5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
xtrim5_comp trim5 0 0 vdd vdd b5b sky130_fd_sc_hd__inv_2
xtrim4_true trim4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xtrim4_comp trim4 0 0 vdd vdd b4b sky130_fd_sc_hd__inv_2
xtrim3_true trim3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xtrim3_comp trim3 0 0 vdd vdd b3b sky130_fd_sc_hd__inv_2
xtrim2_true trim2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xtrim2_comp trim2 0 0 vdd vdd b2b sky130_fd_sc_hd__inv_2
xtrim1_true trim1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xtrim1_comp trim1 0 0 vdd vdd b1b sky130_fd_sc_hd__inv_2
xtrim0_true trim0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xtrim0_comp trim0 0 0 vdd vdd b0b sky130_fd_sc_hd__inv_2

* amplifier
xbias vdd 0 ib_pair ib_dac ib_sump ib_sumn bias
xswitch vdd 0 in vref out inp inn sense cal_t cal_b mode_switch
xpairs vdd 0 inp inn top_p top_m bot_p bot_m ib_pair input_pairs
xsumming vdd 0 top_p top_m bot_p bot_m gp gn mp mn ib_sump ib_sumn summing
xoutput vdd 0 gp gn out mp mn cal_t cal_b output_stage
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

* converter load
xcload out mid sky130_fd_pr__cap_mim_m3_1 w=49.8 l=50
xrload out mid 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

* DAC and its current meters
xdut vdd 0 b6 b5 b4 b3 b2 b1 b0 b6b b5b b4b b3b b2b b1b b0b cal_t cal_b ib_dac dac_p dac_m trim_dac
vmeter_p dac_p bot_p 0
vmeter_m dac_m bot_m 0

* the trapezoidal rule rings in the meters' currents
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save i(vmeter_p) i(vmeter_m) v(cal)
tran 1u $&stop
let dac_p = i(vmeter_p)
let dac_m = i(vmeter_m)
let mode = v(cal)
wrdata dac_settle.txt dac_p dac_m mode

* decision and reference times with the code that each reads
set first = $&request
set period = $&clock_period
set start = $&replay
set step = $&replay_step
setplot new
let index = vector(7)
let decision = $first + (index + 1) * $period
let reference = $start + (index + 1) * $step
let code = 128 - 2 ^ (6 - index)
setscale decision
wrdata dac_settle_schedule.txt reference code
.endc
.end
