# caeladr

caeladr is a rail-to-rail class-AB input driver on SKY130 for the on-die telemetry ADC of a server processor. It buffers a supply-rail or thermal-diode voltage anywhere from 0.15 V to VDD-0.15 V onto the converter's sampling input (5 pF of cap_mim_m3_1 and 10 kOhm of res_high_po to mid-supply), from 1.62 to 1.98 V over -20 to 105 C. At start-up a seven-bit current DAC trims its offset to within 0.6 mV, with the amplifier itself serving as the comparator of a successive-approximation search.

## Block diagram

```
                         mode_switch (lvt transmission gates)
 in ----o/o--+---------------------------+
 vref --o/o--+ inp                       |
 vref --o/o--+ inn      input_pairs      |     summing                output_stage
             |        +---------------+  |  +------------------+     +--------------+
             +------->| n pair  p pair|--+->| folded cascode   |-gp->| pfet         |
                      | constant-gm   | top | floating         |     |   CS  ---+---+--> out
                      | current switch| bot | class-AB control |-gn->| nfet     |   |
                      +---------------+  ^  +------------------+     | Miller C, switched
                                         |                           +--------------+
                      trim_dac ----------+  (7 bits + rounding unit into bot_p, bot_m)
                      bias (beta multiplier and gate-voltage share over res_high_po,
                            start-up) feeds pairs, summing, DAC
 out --o/o-- sense --> sky130_fd_sc_hd__inv_2 --> cmp --> cal_search --> cal, trim[6:0]
 (o/o: closed in drive mode for in and feedback, in calibration mode for vref and sense)
```

In drive mode (`cal` low) the amplifier is a unity-gain buffer from `in` to `out`. In calibration mode (`cal` high) both inputs sit on `vref`, the feedback gate and the Miller capacitors are open, and the open-loop amplifier drives the sense inverter. The search in rtl/cal_search.sv then decides one trim bit per 100 kHz clock edge, MSB first, starting from code 64 on a rising edge of `start`.

## Results

The [datasheet](doc/datasheet.md), with its plots, and the [error budget](doc/error_budget.md) are generated from a sign-off run of every configuration by `make datasheet`, and name that run. The [search record](doc/search_record.md) calibrates the Verilog-A model 1000 times over the untrimmed spread of the same run.

Figures from the `signoff run signoff/caeladr.toml` of the last CI run of 2026-12-21 (`bash .ci/run` in a fresh clone with an empty HOME, commit fe4837d), at the corners of the locked limits: tt (1.80 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 105 C) and ff_hot (1.98 V, 105 C). The input pairs, the summing stage and the trim DAC were simulated from their extracted layouts (capacitance only, with parallel fingers merged into one instance each, which gives the same figures as Magic's finger-by-finger netlists), and the bias, output stage and mode switches from their schematics with estimated wire loads; the Netlist column calls this the extracted core. Mismatch rows use eight fixed-seed samples at each named corner. The verdict of that run is SIGNOFF OPEN: every locked row is met, and what stays open is listed in signoff/pending (the open-loop gain at VDD-0.15 V, the pairs' transconductance at ss_cold and ss_hot, one planted fault that the model's margin no longer catches, Newton convergence of the whole circuit and the CPU budgets of the loop and step benches). That CI run took 19.0 minutes and 126 CPU-minutes on eight cores.

| Row | Limit | Worst figure | Where | Netlist |
|---|---|---|---|---|
| residual offset after calibration, under mismatch | at most 0.6 mV | 0.118 mV | ff_hot, sample 7 of 8 | extracted core |
| residual offset after calibration, no mismatch | at most 0.6 mV | 0.077 mV | ss_cold (0.040 to 0.077 over the corners) | extracted core |
| calibration time, request to settled output | at most 100 us | 70.1 us | tt | extracted core |
| unity-gain phase margin, input 0.15 V to VDD-0.15 V | at least 55 deg | 68.7 deg | ff_hot | extracted core |
| settling of a 0.5 V step to 1 mV | at most 250 ns | 157 ns | ss_hot | extracted core |
| deviation from a straight line, 0.15 V to VDD-0.15 V | at most 1.5 mV | 0.078 mV | ff_hot | extracted core |
| quiescent supply current at 0.9 V | at most 650 uA | 391 uA | tt | extracted core |
| start-up after 100 ns and 100 us supply ramps | at most 10 us | 3.55 us | ss_cold | extracted core |
| loop gain at 10 Hz with the output 0.15 V from either rail (own row, pending) | at least 60 dB | 59.16 dB | ff_hot, VDD-0.15 V | extracted core |
| output stage's current at 0.3 V and VDD-0.3 V against 0.9 V, load returned to the input (own row) | within 25 % | 24.2 % | ss_cold | extracted core |
| shift of the offset from its 0.9 V value, inputs 0.15 to 0.65 V (own row) | at most 0.5 mV | 0.108 mV | ff_hot | extracted core |
| saturation margin of the bias block and the summing stage, inputs 0.15 V, 0.9 V and VDD-0.15 V (own row) | at least 50 mV | 58.2 mV | ff_hot, xmn1 at 0.15 V | extracted core |
| DAC current at each search decision after power-up against its settled value (own row) | within a quarter step | 0.029 step | ss_cold, second decision | extracted core |
| settling of the Verilog-A model against the transistors, six 0.5 V steps | within 15 % | 6.7 % (1.2 to 6.7) | ss_hot | model against extracted core |
| phase margin of the model's fitted poles, worst input level (own row) | at least 55 deg | 74.8 deg | ff_hot | model |
| search logic testbench and reset test in Icarus | no failures | 0 failures | | RTL |
| routed search logic: worst setup and hold slack, route violations | at least 0 ns, none | 7998 ns, 0.182 ns, 0 | slow and fast library corners, 5 % derate | routed layout |

The reported rows without a limit (offset before trim, the drift stretch row, the offset at the ends of the range after a trim at 0.9 V, and the noise and supply rejection of the follower at 0.9 V) are in the [datasheet](doc/datasheet.md), written from the same run. At tt the input-referred noise is 70 nV/rtHz at 1 kHz and 16 nV/rtHz at 1 MHz, the output noise from 10 Hz to 1 GHz is 115 uV rms, and the rejection of vdd is 92 dB at 10 Hz and 29 dB at 1 MHz (.noise and AC analyses on the drive-mode operating point, extracted core).

The drawn blocks have their own configurations, each with DRC, LVS, extraction and rows on the block alone. Figures from `signoff run signoff/CELL.toml` in the same CI run, on the extracted layout:

| Block | Area | Row | Limit | Figures |
|---|---|---|---|---|
| trim_dac | 69780 um2 | widest major-carry gap, 64 samples | 0.10 mV (0.388 to 0.474 steps) | 0.300 to 0.413 steps |
| trim_dac | | sigma of the 63 to 64 gap, 64 samples | 0.025 mV (0.097 to 0.119 steps) | 0.080 to 0.115 steps |
| input_pairs | 5290 um2 | transconductance at 0.9 V, tt, ss_cold, ss_hot, ff_hot, real bias block | 0.441 to 0.539 mS | 0.371 to 0.536 mS (pending at ss_cold and ss_hot) |
| summing | 16137 um2 | transresistance to gp and to gn, four corners | at least 1.35 Mohm | 4.80 to 13.5 Mohm (gp), 2.96 to 5.71 Mohm (gn) |

signoff/crossings.toml runs the calibrate (no mismatch), loop, step, start-up, offset-shift and saturation benches on the extracted core at seven crossings of the process, supply, temperature and passive ranges (ss_cold_rlow, ff_hot_low, ff_cold_rhigh, sf_cold, fs_cold, sf_hot, fs_hot), against the same limits. Its worst figures in `signoff run signoff/crossings.toml` of the same CI run, on the extracted core: residual offset without mismatch 0.092 mV (sf_cold), phase margin 68.5 deg (fs_hot), settling 185 ns (sf_cold), start-up 3.77 us (sf_cold), offset shift 0.18 mV (fs_hot), saturation margin 53.8 mV (sf_hot, xmn1 at 0.15 V), and loop gain at VDD-0.15 V 57.76 dB (fs_hot, pending).

## Use

The tools come with the machine: ngspice 45 with its vlnggen script, OpenVAF, Verilator, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys with the OpenROAD flow scripts in $FLOW_HOME, Tcl 8.6, the SKY130 PDK in $PDK_ROOT and `signoff`, the sign-off command of the machine. `signoff` is required, and only a run whose last line is SIGNOFF PASS is signed off. gnuplot draws the datasheet's plots. It comes from Debian (gnuplot-nox), and .ci/run installs it when it is missing.

Build the search logic, the three layouts and their extracted netlists with parallel fingers merged, and calibrate the buffer at typical, printing the trim code, the offsets before and after trim and the calibration time:

    make calibrate

Run the tests of the measurement procedures, the bench post-processing, the DAC netlist generator and the merge of extracted fingers (the last line counts passes and failures):

    make test

`make logic` runs the self-checking testbench of the search logic in Icarus. `make search-record` calibrates the Verilog-A model over offsets drawn from the untrimmed spread of the last sign-off run in build/signoff and writes doc/search_record.md. `make flow` places and routes the search logic with the OpenROAD flow into build/flow and prints its slack and violations. `make datasheet` writes doc/datasheet.md, its plots and doc/error_budget.md from the runs in build/signoff (RUN="..." names the run), and CI writes the same files into build/doc from its own run. `make signoff` runs the whole sign-off of the main configuration, and `bash .ci/run` does what CI does: it builds everything, runs the tests and runs every configuration in signoff/ side by side. The rows not met or not built yet are listed in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip | one leaf block a file, and the top level ip/caeladr.spice |
| rtl | the search logic and its wrapper for ngspice's d_cosim |
| model | Verilog-A model of the buffer, compiled by OpenVAF (`make model`) |
| benches | ngspice decks, their Tcl post-processing, and the command benches |
| tcl | measurement procedures, the ngspice runner of the command benches, the readers of the flow's reports, and the writers of the error budget and the datasheet |
| flow | OpenROAD flow configuration, SDC and run script of the search logic |
| tools | generator of the DAC netlist, the merge of parallel fingers in an extracted netlist, and the KLayout script that pictures a layout for the datasheet |
| layout | Magic Tcl scripts of the drawn blocks, each writing build/layout/CELL.gds |
| tests | Tcl tests, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff | the locked limits, the configurations and the pending list |
| doc | design review and design notes |
