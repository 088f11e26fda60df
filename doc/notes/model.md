# Verilog-A model

model/caeladr.va has the ports of ip/caeladr.spice and stands for the whole buffer in drive and calibration modes. `make model` compiles it with OpenVAF into build/caeladr.osdi, and the model bench compiles its own copy into its run folder, so that a patched copy of the project simulates its own source.

## Equations

The error voltage is the non-inverting input less the inverting input plus the trimmed offset. In drive mode the inputs are `in` and `out`, and in calibration mode both are `vref`. The trimmed offset is the fitted offset at code 64, less one step for every code above 64, plus half a step while `cal` is high (the rounding unit). Logic inputs are read through a logistic function of width `logic_width` about VDD/2.

The first node integrates the slew-limited error at the gain-bandwidth product and leaks to mid-supply with the dc gain, so its pole lies at the gain-bandwidth product over the gain. The slew limit is a tanh of the error whose knee is the slew rate over the gain-bandwidth product, with its own rate for each direction. A soft clamp holds the first node inside the output limits, so that an open-loop output leaves the rail without delay. The second node follows the first with the second pole, and `out` is the second node. `cmp` is a logistic inverter of `out` about VDD/2 behind `cmp_resistance`.

The gain-bandwidth product and the second pole depend on the input level, because the rail-to-rail pairs hand over across the range. Each is given at 0.15 V, 0.9 V and VDD-0.15 V and joined by straight lines, flat beyond the ends. In calibration mode the gain-bandwidth product is `gbw_cal`, the open-loop rate without the Miller capacitors, and the error is not slew limited, because residues in a search are a few millivolts.

| Parameter | Meaning | Fitted from |
|---|---|---|
| gain | dc gain | follower's closed-loop response at 0.9 V, 10 Hz |
| gbw_low, gbw_mid, gbw_high | gain-bandwidth product at each input level | unity-gain frequency and phase margin at that level |
| pole2_low, pole2_mid, pole2_high | second pole at each level, at most 20 times the unity-gain frequency | phase lag at unity gain beyond the first pole's |
| slew_rise, slew_fall | slew rate | steepest slope of the slowest of the three steps each way, step bench deck |
| offset, trim_step | offset at code 64 and its change for one code | least-squares line through the offsets at codes 0, 64 and 127, drive mode at 0.9 V |
| headroom_low, headroom_high | output limits with the load, from each rail | `out` with the input at 0 V and at VDD |
| gbw_cal | open-loop rate in calibration mode | time for `out` to cross VDD/2 after the code steps across the decision |

## Model bench

The model bench (`signoff sim signoff/caeladr.toml model --corner CORNER`) simulates the whole transistor circuit, with the drawn blocks from their extracted layouts, in three runs: operating points and AC analyses in drive mode, the step bench's own deck, and a calibration-mode transient in which the code steps across the decision and back. It writes the fitted card to caeladr_model.spice in its run folder, runs the step bench's deck and the calibration transient again on the model, and prints settle_error_pct (the model's worst settling of the six steps against the transistors'), the fitted parameters, and the unity-gain frequency, second pole and phase margin that the model's own poles give at the worst input level (row model_margin, at least 55 deg). The planted fault miller_quarter_model, the p-side Miller capacitor at a quarter of its area, must fail that row.

## Results

From the model bench in the CI run of 2026-12-20 (`signoff run signoff/caeladr.toml`), the transistors on the extracted core and the model with the parameters fitted at the same corner.

| Corner | DC gain (dB) | Transistor settling (ns) | Model settling (ns) | Error (%) | Model's own margin (deg) | gbw_cal (MHz) |
|---|---|---|---|---|---|---|
| tt | 88.4 | 116.1 | 125.5 | 8.2 | 73.6 | 470 |
| ss_cold | 89.7 | 172.9 | 180.0 | 4.1 | 75.2 | 316 |
| ss_hot | 75.9 | 141.1 | 159.3 | 12.9 | 73.4 | 846 |
| ff_hot | 87.0 | 117.1 | 108.3 | 7.6 | 64.3 | 3504 |

The largest error is the rise to VDD-0.15 V at ss_hot, where the model's tail follows the 6.3 MHz unity-gain frequency of that level and the transistors settle faster. The calibration-mode rate spreads widely between corners, because it is fitted from one transient whose residues come from the drive-mode trim line and so include the offset change between the modes. The search record (doc/search_record.md) runs 1000 calibrations of the fitted models.

## Failures met

**Poles fitted at 0.9 V only.** The first model took its poles from 0.9 V and settled in 93 ns at tt against 116 ns for the transistors (20 %). The transistors' unity-gain frequency falls to 8.7 MHz at 1.65 V from 13.6 MHz at 0.9 V, and at 0.15 V the loop is nearly single-pole (89 deg), so the low and high steps settle more slowly than the 0.9 V poles predict. Fix: the gain-bandwidth product and the second pole are fitted at three input levels and interpolated by the input.

**Open-loop gain from a follower.** The open-loop gain is taken as h / (1 - h) from the follower's closed-loop response h. At 0.65 V, where the current switch hands over, the offset moves with the input by more than one part in the open-loop gain, and the low-frequency estimate came out negative. Fix: the dc gain is read at 0.9 V only, and the unity-gain frequency and margin at each level from the highest crossing of unity, where the common-mode error is negligible.

**Model transient stalled at ss_hot.** Written as `ddt(V(second)) / pole2` with a second pole that depends on the input, the time derivative carried a factor that OpenVAF turns into an implicit equation, whose unknown (a rate in volts per second) never met the project's vntol of 1e-7, and the time step fell to picoseconds. Fix: both pole equations are divided by one fixed rate, so no time derivative carries a varying factor. A second pole of 1.2 GHz fitted at 0.15 V (no lag beyond the first pole) also made its node stiff, so the fit holds the second pole at 20 times the unity-gain frequency, where it moves no step.

**Margin of the fitted poles higher than the transistors'.** Taking the unity-gain frequency as the gain-bandwidth product put the model's own crossing below the transistors', where the second pole has less lag, and the model reported 56 deg at ff_hot with the miller_quarter fault planted against 51 deg for the transistors' loop. Fix: the gain-bandwidth product is the unity-gain frequency times the square root of 1 + (unity-gain frequency / second pole)^2, so the model's gain crosses 1 where the transistors' does.

**Comparator dead band of the drive-mode dynamics.** With the drive-mode poles in calibration mode too, a residue of 0.1 mV moved the output by about 70 mV in a 10 us decision, and the search around the model ended up to 0.84 mV from zero. The transistors disconnect the Miller capacitors while calibrating. Fix: the calibration-mode rate `gbw_cal` is fitted from a transistor transient in that mode (about 470 MHz at tt).
