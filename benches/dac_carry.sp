trim_dac steps at the major carries
* injection nodes held at the summing stage's operating voltage
vdd vdd 0 {vdd}
.csparam supply = {vdd}
vbot_p bot_p 0 0.37
vbot_m bot_m 0 0.37

* 1 uA sink in place of the bias block's ib_dac output
iref ib_dac 0 1u

* calibration mode, so the rounding unit flows into bot_m; code 0 to start
vcal cal 0 {vdd}
vcalb calb 0 0
vtrue6 b6 0 0
vtrue5 b5 0 0
vtrue4 b4 0 0
vtrue3 b3 0 0
vtrue2 b2 0 0
vtrue1 b1 0 0
vtrue0 b0 0 0
vcomp6 b6b 0 {vdd}
vcomp5 b5b 0 {vdd}
vcomp4 b4b 0 {vdd}
vcomp3 b3b 0 {vdd}
vcomp2 b2b 0 {vdd}
vcomp1 b1b 0 {vdd}
vcomp0 b0b 0 {vdd}

xdut vdd 0 b6 b5 b4 b3 b2 b1 b0 b6b b5b b4b b3b b2b b1b b0b cal calb ib_dac bot_p bot_m trim_dac

.control
set wr_singlescale
set wr_vecnames

* both ends of the code, then each side of the carries of bits 6, 5 and 4
foreach code 0 127 63 64 31 32 95 96 15 16 47 48 79 80 111 112
  let word = $code
  foreach bit 6 5 4 3 2 1 0
    let on = floor(word / 2 ^ $bit) - 2 * floor(word / 2 ^ ($bit + 1))
    let high = on * supply
    let low = (1 - on) * supply
    alter vtrue$bit dc = $&high
    alter vcomp$bit dc = $&low
  end
  op
  let code = $code
  let bot_p = i(vbot_p)
  let bot_m = i(vbot_m)
  setscale code
  wrdata dac_carry.txt bot_p bot_m
  * the later codes append their rows to the first code's table
  set appendwrite
  unset wr_vecnames
end
.endc
.end
