input pairs transconductance at 0.9 V
* the summing nodes are held at their operating voltages, so each pair's
* drain current flows through one of the four sources below

* supplies
vdd vdd 0 {vdd}

* inputs through the source impedance, differential ac
vinp src_p 0 dc 0.9 ac 0.5
rinp src_p inp 1k
vinn src_n 0 dc 0.9 ac -0.5
rinn src_n inn 1k

* summing nodes
vtop_p top_p 0 {vdd-0.3}
vtop_m top_m 0 {vdd-0.3}
vbot_p bot_p 0 0.37
vbot_m bot_m 0 0.37

* stands for the 2 uA output of the bias block
iib ib_pair 0 2u

xdut vdd 0 inp inn top_p top_m bot_p bot_m ib_pair input_pairs

.control
ac lin 1 1k 1k
* a source's current flows in at its + node, so the n pair draws -i(vtop_*) and
* the p pair delivers i(vbot_*). Both differences rise with v(inp) - v(inn).
let n_part = i(vtop_m) - i(vtop_p)
let p_part = i(vbot_m) - i(vbot_p)
let gm_ms = real((n_part + p_part) / (v(inp) - v(inn))) * 1e3
echo "gm_ms = $&gm_ms"
.endc
.end
