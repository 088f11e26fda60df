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
.nodeset v(bot_m)={start(0.38, 0.38, 0.30, 0.37)}
.nodeset v(bot_p)={start(0.37, 0.37, 0.29, 0.35)}
.nodeset v(gn)={start(0.62, 0.64, 0.62, 0.60)}
.nodeset v(gp)={start(1.16, 0.87, 0.98, 1.46)}
.nodeset v(ib_dac)={start(0.75, 0.48, 0.67, 1.07)}
.nodeset v(ib_pair)={start(1.27, 0.92, 1.12, 1.66)}
.nodeset v(ib_sumn)={start(0.59, 0.64, 0.57, 0.53)}
.nodeset v(ib_sump)={start(1.23, 0.89, 1.08, 1.61)}
.nodeset v(inn)={start(0.91, 0.91, 0.92, 0.91)}
.nodeset v(mn)={start(0.62, 0.64, 0.62, 0.60)}
.nodeset v(mp)={start(1.16, 0.87, 0.98, 1.46)}
.nodeset v(out)={start(0.91, 0.91, 0.92, 0.91)}
.nodeset v(top_m)={start(1.33, 1.10, 1.21, 1.64)}
.nodeset v(top_p)={start(1.35, 1.12, 1.23, 1.67)}
.nodeset v(xbias.degen)={start(0.27, 0.27, 0.38, 0.29)}
.nodeset v(xbias.nbias)={start(0.55, 0.60, 0.52, 0.48)}
.nodeset v(xbias.ngate)={start(0.82, 0.89, 0.92, 0.76)}
.nodeset v(xbias.pgate)={start(0.66, 0.40, 0.57, 0.97)}
.nodeset v(xbias.pullup_a)={start(1.50, 1.42, 1.34, 1.56)}
.nodeset v(xbias.pullup_b)={start(1.67, 1.53, 1.50, 1.80)}
.nodeset v(xbias.ra_1)={start(0.20, 0.21, 0.29, 0.22)}
.nodeset v(xbias.ra_2)={start(0.14, 0.14, 0.19, 0.14)}
.nodeset v(xbias.ra_3)={start(0.07, 0.07, 0.10, 0.07)}
.nodeset v(xbias.rb_1)={start(0.10, 0.10, 0.15, 0.10)}
.nodeset v(xbias.sense)={start(0.01, 0.00, 0.00, 0.01)}
.nodeset v(xbias.source1)={start(0.20, 0.21, 0.29, 0.20)}
.nodeset v(xoutput.plate_n)={start(0.62, 0.64, 0.62, 0.60)}
.nodeset v(xoutput.plate_p)={start(1.16, 0.87, 0.98, 1.46)}
.nodeset v(xpairs.mirror)={start(0.62, 0.66, 0.60, 0.57)}
.nodeset v(xpairs.nsource)={start(0.37, 0.32, 0.38, 0.43)}
.nodeset v(xpairs.psource)={start(1.18, 1.33, 1.14, 0.97)}
.nodeset v(xpairs.switch_diode)={start(0.49, 0.53, 0.47, 0.43)}
.nodeset v(xpairs.switch_gate)={start(0.63, 0.67, 0.66, 0.58)}
.nodeset v(xsumming.ab_gate_n)={start(1.23, 1.34, 1.23, 1.08)}
.nodeset v(xsumming.ab_gate_p)={start(0.76, 0.25, 0.59, 1.36)}
.nodeset v(xsumming.cascode_n)={start(0.94, 1.00, 0.83, 0.85)}
.nodeset v(xsumming.cascode_p)={start(0.73, 0.31, 0.65, 1.30)}
.nodeset v(xsumming.float_bot)={start(0.52, 0.57, 0.52, 0.45)}
.nodeset v(xsumming.float_top)={start(1.09, 0.84, 0.92, 1.37)}
.nodeset v(xsumming.shift_mid_n)={start(1.10, 1.17, 1.05, 1.00)}
.nodeset v(xsumming.shift_mid_p)={start(0.60, 0.18, 0.49, 1.18)}
.nodeset v(xsumming.shift_n)={start(1.26, 1.35, 1.26, 1.14)}
.nodeset v(xsumming.shift_p)={start(0.48, 0.05, 0.32, 1.07)}
.nodeset v(xsumming.stack_n)={start(0.62, 0.66, 0.63, 0.56)}
.nodeset v(xsumming.stack_p)={start(1.15, 0.83, 0.96, 1.50)}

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
