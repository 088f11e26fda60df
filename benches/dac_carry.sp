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
.nodeset v(bot_m)={start(0.36, 0.40, 0.34, 0.30)}
.nodeset v(bot_p)={start(0.35, 0.39, 0.33, 0.29)}
.nodeset v(gn)={start(0.62, 0.63, 0.60, 0.61)}
.nodeset v(gp)={start(1.16, 0.88, 1.02, 1.45)}
.nodeset v(ib_dac)={start(0.75, 0.49, 0.70, 1.06)}
.nodeset v(ib_pair)={start(1.27, 0.93, 1.14, 1.65)}
.nodeset v(ib_sumn)={start(0.59, 0.63, 0.55, 0.53)}
.nodeset v(ib_sump)={start(1.24, 0.91, 1.12, 1.62)}
.nodeset v(inn)={start(0.91, 0.91, 0.92, 0.91)}
.nodeset v(mn)={start(0.62, 0.63, 0.60, 0.61)}
.nodeset v(mp)={start(1.16, 0.88, 1.02, 1.45)}
.nodeset v(out)={start(0.91, 0.91, 0.92, 0.91)}
.nodeset v(top_m)={start(1.38, 1.12, 1.23, 1.66)}
.nodeset v(top_p)={start(1.39, 1.13, 1.24, 1.68)}
.nodeset v(xbias.degen)={start(0.08, 0.06, 0.09, 0.10)}
.nodeset v(xbias.nbias)={start(0.55, 0.59, 0.50, 0.48)}
.nodeset v(xbias.ngate)={start(0.58, 0.62, 0.55, 0.54)}
.nodeset v(xbias.pgate)={start(0.66, 0.41, 0.58, 0.94)}
.nodeset v(xbias.pmix)={start(0.66, 0.41, 0.60, 0.96)}
.nodeset v(xbias.pullup_a)={start(1.50, 1.42, 1.34, 1.56)}
.nodeset v(xbias.pullup_b)={start(1.67, 1.53, 1.50, 1.80)}
.nodeset v(xbias.ra_1)={start(0.04, 0.03, 0.05, 0.05)}
.nodeset v(xbias.rc_1)={start(1.06, 1.13, 0.99, 0.97)}
.nodeset v(xbias.rc_2)={start(0.99, 1.05, 0.92, 0.90)}
.nodeset v(xbias.rc_3)={start(0.92, 0.97, 0.85, 0.83)}
.nodeset v(xbias.rc_4)={start(0.84, 0.90, 0.78, 0.76)}
.nodeset v(xbias.rc_5)={start(0.77, 0.82, 0.71, 0.69)}
.nodeset v(xbias.rc_6)={start(0.69, 0.74, 0.64, 0.62)}
.nodeset v(xbias.rc_7)={start(0.62, 0.67, 0.57, 0.55)}
.nodeset v(xbias.sense)={start(0.01, 0.00, 0.01, 0.01)}
.nodeset v(xbias.vmid)={start(0.51, 0.54, 0.48, 0.47)}
.nodeset v(xbias.vstack)={start(1.14, 1.20, 1.06, 1.04)}
.nodeset v(xoutput.plate_n)={start(0.62, 0.63, 0.60, 0.61)}
.nodeset v(xoutput.plate_p)={start(1.16, 0.88, 1.02, 1.45)}
.nodeset v(xpairs.mirror)={start(0.62, 0.65, 0.58, 0.57)}
.nodeset v(xpairs.nsource)={start(0.37, 0.32, 0.39, 0.42)}
.nodeset v(xpairs.psource)={start(1.17, 1.30, 1.08, 1.00)}
.nodeset v(xpairs.switch_diode)={start(0.49, 0.53, 0.46, 0.44)}
.nodeset v(xpairs.switch_gate)={start(0.63, 0.65, 0.60, 0.60)}
.nodeset v(xsumming.ab_gate_n)={start(1.22, 1.33, 1.19, 1.10)}
.nodeset v(xsumming.ab_gate_p)={start(0.78, 0.28, 0.68, 1.34)}
.nodeset v(xsumming.cascode_n)={start(0.93, 1.03, 0.88, 0.80)}
.nodeset v(xsumming.cascode_p)={start(0.81, 0.36, 0.73, 1.34)}
.nodeset v(xsumming.float_bot)={start(0.54, 0.58, 0.51, 0.48)}
.nodeset v(xsumming.float_top)={start(1.12, 0.87, 0.98, 1.38)}
.nodeset v(xsumming.shift_mid_n)={start(1.10, 1.19, 1.06, 0.99)}
.nodeset v(xsumming.shift_mid_p)={start(0.73, 0.28, 0.64, 1.24)}
.nodeset v(xsumming.shift_n)={start(1.26, 1.34, 1.23, 1.17)}
.nodeset v(xsumming.shift_p)={start(0.64, 0.20, 0.55, 1.15)}
.nodeset v(xsumming.stack_n)={start(0.62, 0.65, 0.60, 0.57)}
.nodeset v(xsumming.stack_p)={start(1.16, 0.85, 1.02, 1.48)}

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
