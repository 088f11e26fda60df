trim_dac steps at the major carries
* the DAC feeds the amplifier built from its leaves in drive mode at 0.9 V, and a
* zero-volt meter between each DAC output and its summing node reads its current
.include $ROOT/ip/bias.spice
.include $ROOT/ip/mode_switch.spice
.include $ROOT/ip/input_pairs.spice
.include $ROOT/ip/summing.spice
.include $ROOT/ip/output_stage.spice

* supplies
vdd vdd 0 {vdd}
.csparam supply = {vdd}
vmid mid 0 {vdd/2}

* input and reference through the source impedance
vin src 0 0.9
rin src in 1k
vvref vref_src 0 0.9
rvref vref_src vref 1k

* mode and code lines through the kit buffers, drive mode, code 0 to start
vcal cal 0 0
vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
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

* converter load
xcload out mid sky130_fd_pr__cap_mim_m3_1 w=49.8 l=50
xrload out mid 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

* DAC and its current meters
xdut vdd 0 b6 b5 b4 b3 b2 b1 b0 b6b b5b b4b b3b b2b b1b b0b cal_t cal_b ib_dac dac_p dac_m trim_dac
vmeter_p dac_p bot_p 0
vmeter_m dac_m bot_m 0

* start
* Newton's method alone does not reach the amplifier's operating point, and
* gmin stepping costs 0.7 s an operating point. The node sets are the schematic's
* operating point at code 0, rounded to 10 mV, for the corner that start_set
* names (tt, ss_cold, ss_hot, ff_hot). They only start each operating point.
.func start(tt, ss_cold, ss_hot, ff_hot) {start_set == 0 ? tt : start_set == 1 ? ss_cold : start_set == 2 ? ss_hot : ff_hot}
.nodeset v(bot_m)={start(0.38, 0.44, 0.34, 0.30)}
.nodeset v(bot_p)={start(0.37, 0.43, 0.33, 0.29)}
.nodeset v(gn)={start(0.62, 0.63, 0.61, 0.62)}
.nodeset v(gp)={start(1.16, 0.89, 1.00, 1.42)}
.nodeset v(ib_dac)={start(0.73, 0.48, 0.67, 1.03)}
.nodeset v(ib_pair)={start(1.27, 0.94, 1.13, 1.63)}
.nodeset v(ib_sumn)={start(0.59, 0.63, 0.56, 0.55)}
.nodeset v(ib_sump)={start(1.23, 0.91, 1.09, 1.58)}
.nodeset v(inn)={start(0.91, 0.91, 0.92, 0.92)}
.nodeset v(mn)={start(0.62, 0.63, 0.61, 0.62)}
.nodeset v(mp)={start(1.16, 0.89, 1.00, 1.42)}
.nodeset v(out)={start(0.91, 0.91, 0.92, 0.92)}
.nodeset v(top_m)={start(1.33, 1.05, 1.19, 1.66)}
.nodeset v(top_p)={start(1.35, 1.06, 1.21, 1.68)}
.nodeset v(xbias.degen)={start(0.07, 0.06, 0.09, 0.09)}
.nodeset v(xbias.degen_mid)={start(0.04, 0.03, 0.04, 0.05)}
.nodeset v(xbias.ngate)={start(0.55, 0.59, 0.51, 0.50)}
.nodeset v(xbias.pgate)={start(0.66, 0.41, 0.58, 0.94)}
.nodeset v(xbias.pullup_a)={start(1.50, 1.42, 1.34, 1.56)}
.nodeset v(xbias.pullup_b)={start(1.67, 1.53, 1.50, 1.80)}
.nodeset v(xbias.sense)={start(0.01, 0.00, 0.01, 0.01)}
.nodeset v(xoutput.plate_n)={start(0.62, 0.63, 0.61, 0.62)}
.nodeset v(xoutput.plate_p)={start(1.16, 0.89, 1.00, 1.42)}
.nodeset v(xpairs.mirror)={start(0.62, 0.65, 0.59, 0.58)}
.nodeset v(xpairs.nsource)={start(0.37, 0.33, 0.39, 0.42)}
.nodeset v(xpairs.psource)={start(1.18, 1.28, 1.11, 1.04)}
.nodeset v(xpairs.switch_diode)={start(0.49, 0.52, 0.47, 0.45)}
.nodeset v(xpairs.switch_gate)={start(0.63, 0.63, 0.63, 0.64)}
.nodeset v(xsumming.ab_gate_n)={start(1.22, 1.31, 1.21, 1.12)}
.nodeset v(xsumming.ab_gate_p)={start(0.76, 0.29, 0.63, 1.28)}
.nodeset v(xsumming.cascode_n)={start(0.94, 1.05, 0.87, 0.79)}
.nodeset v(xsumming.cascode_p)={start(0.73, 0.26, 0.65, 1.29)}
.nodeset v(xsumming.float_bot)={start(0.52, 0.55, 0.50, 0.48)}
.nodeset v(xsumming.float_top)={start(1.10, 0.86, 0.94, 1.34)}
.nodeset v(xsumming.shift_mid_n)={start(1.10, 1.19, 1.05, 0.99)}
.nodeset v(xsumming.shift_mid_p)={start(0.61, 0.16, 0.50, 1.13)}
.nodeset v(xsumming.shift_n)={start(1.26, 1.32, 1.24, 1.19)}
.nodeset v(xsumming.shift_p)={start(0.49, 0.07, 0.36, 0.98)}
.nodeset v(xsumming.stack_n)={start(0.62, 0.65, 0.61, 0.58)}
.nodeset v(xsumming.stack_p)={start(1.15, 0.86, 0.98, 1.45)}

.control
set wr_singlescale
set wr_vecnames

* both ends of the code, then each side of the carries of bits 6, 5 and 4
foreach code 0 127 63 64 31 32 95 96 15 16 47 48 79 80 111 112
  let word = $code
  foreach bit 6 5 4 3 2 1 0
    let level = (floor(word / 2 ^ $bit) - 2 * floor(word / 2 ^ ($bit + 1))) * supply
    alter vtrim$bit dc = $&level
  end
  op
  let code = $code
  let bot_p = i(vmeter_p)
  let bot_m = i(vmeter_m)
  setscale code
  wrdata dac_carry.txt bot_p bot_m
  * the later codes append their rows to the first code's table
  set appendwrite
  unset wr_vecnames
end
.endc
.end
