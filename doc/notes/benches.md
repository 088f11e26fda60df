# Benches

Failures met while bringing up the sign-off benches on the whole circuit, with their causes and fixes.

**DC sweep crawled under the kit's compatibility mode.** The transfer bench first swept the input with `dc` in 10 mV steps. Under signoff's `ngbehavior=hsa`, which the kit's models want, every point of the sweep needed dynamic gmin stepping, and the bench ran past its five-minute limit. Steps of 2 mV took 7 s without that mode and still crawled with it. Fix: the transfer comes from a transient in which the input ramps over the range in 1 ms. The buffer's tracking lag at that rate is about 20 uV and nearly constant, so the straight-line fit removes it.

**Command bench wrote its table into the project root.** The first version of the runner in tcl/spice.tcl started ngspice from the project's root, where `wrdata` then left transfer.txt, and the bench failed on a missing table. Fix: ngspice runs inside the run folder, and a test checks that its files land there.

**Loop counters vanished between analyses.** Vectors made with `let` stay in the plot of the analysis that was current, so a loop over input levels lost its counter after the first `ac`. In the same deck, `>` inside an `if` was read as output redirection and wrote a file named after the limit, and `$k.txt` was read as a variable called `k.txt`. Fix: the loop state lives in control-language variables, comparisons use `gt` and `lt`, and the probe files are named `probe_v_$k` without an extension.

**Wrong loop gain from the first probe formula.** The double-injection formula as first written gave a loop gain of -0.5 on a loop whose gain is 990. The source and current directions of the formula did not match those of the probe in the deck. Fix: the loop gain is computed from the voltage and current return ratios, T = (Tv Ti - 1)/(Tv + Ti + 2), and a test checks it against an ideal loop with a known gain, simulated with the same probe.

**Every operating point needs gmin stepping.** Newton's method alone does not converge on the operating point of the whole circuit, and `itl1` up to 2000 does not help. Each `op` and each `ac` therefore costs about 1.5 s, and the loop bench, with 62 AC analyses, takes about 90 to 110 s on one core against its 30 s budget. `.option noopiter`, which goes straight to gmin stepping, saves about 15 % with the same results. Newton converges in one step from the exact solution given as node sets on all 24 nets of the summing and output stages, so no net lacks a DC path, and no second solution was found from eight different starting points. Three attempts to remove the stepping without finding the cause failed:

1. The kit's default tolerances in place of the project's (reltol 1e-5, abstol 1e-13, vntol 1e-7): every operating point still needs gmin stepping.
2. Node sets on the start-up sense node, gp, gn, float_top and float_bot at their 0.9 V values: the 0.9 V operating point converges directly (1.4 s instead of 3.0 s for a one-point deck), but every other input level and every AC analysis still steps, and the loop bench time did not change.
3. Other ratios of the floating source and control (xfsn at 16 units, xfsp at 18, xabp at 9) and other stepping options (gminsteps 0 and 10, itl1 30): none converges without stepping, and noopiter stays the fastest.

The cause was then searched part by part in scratch decks of the schematic. Each deck carries the sign-off header of one corner and runs one `op` at every corner of the locked and crossing configurations (eleven), and the larger decks at inputs of 0.15 V, 0.15 V plus a fifth and a half of the range, and VDD-0.15 V, in drive and in calibration mode. A point counts as converged when its log shows neither gmin nor source stepping.

| Scratch deck | Converged points |
|---|---|
| bias block with its four loads as diodes like those of the blocks | 3 of 11 |
| same, start-up chain removed | 0 of 11 |
| same, cascode level at 4 or 8 uA, stacked diodes, a self-biased pair or a diode over a resistor in place of xn3 | 1 to 7 of 11 |
| same, xn3 at W 1 um, L 8 um | 9 of 11 |
| same, sinks without cascodes | 11 of 11 |
| bias, input pairs, mode switch, trim DAC and kit buffers, summing nodes held and the output an ideal follower | 24 of 88 |
| same, sinks without cascodes | 88 of 88 |
| same, with the pair and summing sinks at W 30 um | 87 of 88 |
| same, with xs1 at W 0.42 um and L 4 or 15 um | 88 of 88 |
| whole circuit with the new bias block | 0 of 8 at tt |
| same, with cascode_p, cascode_n, ab_gate_p and ab_gate_n held at their solution, without xabp, without xabp and xabn, or without the trim DAC | 0 of 8 at tt |

Two causes lie in the bias block. Every cascoded sink that drives a diode narrows the region from which Newton's method converges, and small changes of size move a corner in or out of it, so no cascode level was found that converges everywhere. The start-up device xs1 at W 1 um, L 1 um sinks 0.15 to 0.3 mA from pgate in any iterate that leaves sense high, against a 2 uA core, and a change of 2 um in the sinks' width was enough to lose one point with it. Fix: the sinks have no cascodes, and xs1 is W 0.42 um, L 4 um (about 20 uA). The sink drains then sit 0.3 to 1.2 V above ngate, and drain-induced barrier lowering adds 5 to 8 % to the pair and summing currents, so those sinks are W 30 um and the DAC sink, whose drain stays near ngate, W 15.75 um. Against the cascoded sinks the currents change as follows (bias block with its diode loads).

| Corner | ib_pair | ib_sump | ib_dac to ib_pair |
|---|---|---|---|
| tt | +0.9 % | +0.1 % | +1.1 % before the DAC sink was narrowed |
| ss_cold | +0.2 % | -0.6 % | +0.6 % before the DAC sink was narrowed |
| ss_hot | -1.9 % | -2.6 % | +2.3 % before the DAC sink was narrowed |
| ff_hot | +0.4 % | -0.3 % | +1.8 % before the DAC sink was narrowed |

The remaining cause lies in the summing and output stages. With the bias block and the input pairs converging at every point, the whole circuit still needs gmin stepping at every point, also with the summing stage's four bias nodes held at their solution and without the class-AB control devices. The loop bench therefore keeps `.option noopiter` until that part converges.

**Common mode in the pairs bench.** The pairs bench measures the transconductance inside the follower, where the loop holds the differential input to about 1/A of the signal and both inputs carry the whole signal as common mode. In a scratch deck of the schematic at tt the ratio of the pair currents to the differential input read 0.442 mS at 1 kHz against 0.500 mS at 100 kHz, because the common mode moves the tail current and meets unequal drain loads. Fix: the bench solves for the differential and common-mode transconductances from the AC analysis at 1 kHz and 100 kHz, where the two signals stand in different ratios, and prints the differential one.

**Start-up transient stalled after the DAC change.** With every DAC unit made of two devices in series, the start-up bench at ff_hot ran for more than five minutes without finishing: under `uic` the 148 middle nodes between the series devices start at 0 V with almost no capacitance, and the time step collapsed. Fix: each middle node carries a 1 fF wire load (its share of the shared diffusion and strap), written by the DAC generator, and the bench runs its two supply ramps one after the other on one copy of the circuit (30 us after the 100 ns ramp, then 130 us with the 100 us ramp) instead of two copies in one transient. The bench now takes 13 to 14 s.

**Start-up transient stalled again on the extracted DAC.** With the DAC drawn, its 1 fF middle-node wire loads are gone, and the extracted middle nodes carry about 0.24 fF of wiring plus their junctions. The start-up bench at (fs, 1.98 V, 105 C) then ran for more than ten minutes of CPU without finishing, while the four locked corners took about 50 s each. Fix: the start-up bench sets `.option cshunt=1e-15`, which puts 1 fF from every net to ground. The run at that crossing then took 57 s and gave 0.74 us. The other benches do not start from zero with uic and need no such option.

**Calibration run timed out in CI.** The first CI run started the five configurations side by side, each on all eight cores, and the calibrate run at (fs, 1.98 V, 105 C) of the crossings, which takes about 230 s of CPU alone (against about 110 s at the other crossings), passed signoff's ten-minute limit under a load of 24. The same 1 fF on every net as in the start-up bench brought that run to 124 s with the same figures, but raised the run at tt from 102 s to 155 s, so it was not kept. Fix: CI gives each configuration a share of the cores (half to the main one, three eighths to the crossings, one eighth to each block), and the loop bench, the longest run, may take 20 minutes.

**Output-stage current read with the load's current in it.** The quiescent bench first took the output stage's current at 0.3 V and VDD-0.3 V with the converter load returned to mid-supply, as the smaller of the two output devices' currents. At tt it moved by 32 % (162 uA at 0.9 V, 110 uA at 0.3 V, `signoff sim signoff/caeladr.toml quiescent --corner tt --samples 0` before the class-AB replicas were changed), and scratch operating points of the new stage still gave up to 39 % at ff_hot. Most of that is the load's 60 to 95 uA, which the class-AB control answers by turning down the device that does not serve it, not the input region that the row is about. Fix: from 20 us on, the deck returns the load to the input level, so the load draws no current and the row reads the stage's own quiescent current at 0.9 V, 0.3 V and VDD-0.3 V. The supply current row still reads 18 to 20 us with the load at mid-supply.

**Error budget stopped on the carry configuration.** Once the carry bench gave each corner of signoff/trim_dac.toml an inline table (`params = {start_set = 0}`), the budget and datasheet writers, which read the configurations with their own small TOML reader, stopped with "cannot read the value" and four budget tests failed in a CI run from a fresh clone. Fix: tcl/runs.tcl reads one-line inline tables as dicts, with a test of a good and a garbled table.

**Carry bench node sets went stale.** The carry bench starts each operating point from node sets, one per corner, taken from a schematic operating point. After the bias block lost its cascode level, the sets still named xbias.dac_casc and ngspice stopped on a node-set syntax error, so every run of `signoff sim signoff/trim_dac.toml dac_carry --corner tt --samples 4` gave no value. Fix: the sets were taken again from the schematic at each corner after every change of the bias block, the summing stage or the DAC reference. They must be refreshed whenever a net they name changes, until the whole circuit converges by Newton's method alone (row newton_summing).

**Loop run passed its limit in a clean-clone CI.** A CI run in a fresh clone with an empty HOME took 55 minutes and 396 CPU-minutes and failed: the crossings' loop run at ff_cold_rhigh was at level 31 of 35 when it passed its 20-minute limit, after 18 of its operating points fell from dynamic to true gmin stepping. Magic's netlists of the drawn blocks had 642 MOSFETs, one for each finger, and device evaluation was most of every whole-circuit run. Fix: the configurations simulate the extracted netlists with their parallel fingers merged into `m=N mult=N` instances (96 MOSFETs), with the same figures (notes on merged netlists). The same run then took 338 s in the CI run of 2026-12-21, and the whole of CI 14.5 minutes and 92 CPU-minutes.

**Saturation-margin bench.** benches/saturation.tcl holds the row saturation_margin of both models configurations, which findings R38 and R39 of the design review ask for. It runs the whole follower in drive mode at code 64 with the converter load and 1 kOhm source impedances, as the shift bench does, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with one `op` at inputs of 0.15 V, 0.9 V and VDD-0.15 V of the corner. After each op it reads vds, vdsat and id of every judged MOSFET as `@m.xdut.xBLOCK.INSTANCE.mMODEL[vds]` and saves only v(in) and v(out). The output must be within 10 mV of the input, or the bench fails. The margin of an instance is |vds| - |vdsat| (ngspice gives a pfet's values as magnitudes, and an extracted instance may have drain and source swapped), and the figure margin_mv is the smallest over every device and level; the bench also prints the device and input where it occurs, a table of the six worst devices at all three levels, and saturation.csv with every device in the run folder. The rule sits at the top of the bench with a one-line reason for each block. It judges every MOSFET of ip/bias.spice but the start-up group xs*, and every MOSFET of ip/summing.spice but the class-AB control pair xabp and xabn. Diode-connected devices (gate on drain or source) are left out, because their vds is their vgs, so they are saturated by construction, and BSIM's vdsat near weak inversion can exceed a diode's vgs (xsp2 read -18.9 mV at fs_hot). A pattern that names no schematic device fails the bench, so a renamed device shows up as a stale rule.

Names come from the schematic by terminal matching, for both blocks alike (tcl/saturation.tcl, tests in tests/saturation.test). The bench reads each block's subcircuit from $SIGNOFF_NETLIST, which is Magic's merged extraction for the summing stage (instances X0, X1 ...) and the schematic for the bias block today, and matches each simulated MOSFET to the device of ip/BLOCK.spice with the same model, gate, bulk and unordered drain and source nets. An instance with drain equal to source is a dummy and is skipped. Several instances may map to one device (xmp4 is X25 and X26, fingers with unequal junction areas), and the device takes the worst of them. A simulated MOSFET that matches no device, or a device of the rule that nothing matches, fails the bench, so an extraction whose inner nets lose their schematic names fails too. If the bias block is drawn, nothing changes but its netlist. In the runs below the summing stage maps 37 instances onto its 24 judged devices, with 4 instances of xabp and xabn left out and 6 dummies skipped; the bias block judges 10 devices.

**Values split by ngspice's notes.** The first run of the saturation bench lost values, because once the printed lines outgrew the pipe's buffer, ngspice's notes on stderr landed inside them. Fix: tcl/spice.tcl runs ngspice under `stdbuf -oL`, as signoff does for decks, with a test of 800 values printed between the notes of 20 operating points.

Figures of the circuit before the changes in the summing notes (section on saturation margins), with diode-connected devices still judged, on the merged extraction of the summing stage, no mismatch, each from `signoff sim signoff/caeladr.toml saturation --corner CORNER --samples 0 -j 1 --out build/run_CORNER` (crossings.toml for the crossings); the schematic column is the same with `--schematic`. Every operating point needed gmin stepping, at tt the one at VDD-0.15 V also source stepping (row newton_summing). Under /usr/bin/time the tt run took 18.8 to 21.0 s of user time and under 1 s of system time in three runs, of which the bench command alone (ngspice with three operating points) took 6.6 s.

| Corner | margin_mv | Device, input | Next | Schematic |
|---|---|---|---|---|
| tt | 47.9 | xmp4, 0.15 V | xmp3 82.7 at 0.15 V | |
| ss_cold | -12.3 | xbn2, every input | xn2 80.3 | -12.3 |
| ss_hot | -25.2 | xmn2, 0.15 V (xmn1 -24.5) | xmp4 73.5 at 0.15 V | -21.7 (xmn2; xmn1 -21.1) |
| ff_hot | 33.6 | xmp4, 0.15 V | xsp2 37.8; xmn3 54.5 at 1.83 V | |
| ss_cold_rlow | -6.2 | xbn2, every input | xmp4 38.2 at 0.15 V | |
| ff_hot_low | 13.3 | xmp4, 0.15 V | xsp2 34.8 | 13.1 |
| ff_cold_rhigh | 100.6 | xmp4, 0.15 V | xmp3 135.0 | |
| sf_cold | -21.0 | xbn2, every input | xn2 61.7 | |
| fs_cold | 63.7 | xmp4, 0.15 V | xmp3 98.0 | |
| sf_hot | 24.9 | xmp4, 0.15 V | xmn2 42.9 at 0.15 V | 21.7 |
| fs_hot | -18.9 | xsp2, every input | xmp4 31.4 at 0.15 V; xmn3 39.5 at 1.83 V | -18.9 |

On the schematic the bench gives the review's figures (R38: -22 mV for xmn1 and xmn2 at ss_hot, 13 mV and 22 mV for xmp4 at ff_hot_low and sf_hot; R39: -12 mV for xbn2 at ss_cold). The extraction moves the bottom mirror by 3.5 mV and xmp4 at sf_hot by 3 mV. Beyond the review's list, xbn2 is also under vdsat at sf_cold (-21.0 mV) and ss_cold_rlow (-6.2 mV), and xsp2, the diode of the p class-AB stack, has vdsat above its vgs at fs_hot (-18.9 mV) and 35 to 38 mV at ff_hot and ff_hot_low, which led to the rule above. The figures of the present circuit are those of the CI run in the datasheet.

**Noise bench: poly resistors, the supply's AC signal and the operating point.** The noise bench (benches/noise.sp, rows input_noise_1k to supply_rejection_1m, reported without limits) runs `.noise` and two AC analyses on the follower in drive mode at 0.9 V, code 64. Four things were checked while bringing it up, in scratch copies of its run folder at tt:

1. Poly resistors make noise. signoff's header takes the kit's models from libs.tech/combined, where res_high_po is a subcircuit of two plain `r` model resistors, and the fixed-width forms of the extraction (res_high_po_0p35, _1p41) call it. A lone res_high_po of w 1.41, l 42.2 (9997 Ohm at tt) gave 12.87 nV/rtHz, which is sqrt(4kTR) at 27 C. The models under libs.ref set `isnoisy=0` on the same resistor and would make it silent. The bench asks ngspice for each device's share of the output noise (the summary argument of `noise`), and its post script fails unless every poly resistor of run.sp and cells.spice has a body with thermal noise (8 of 8 at every locked corner). The load's body adds 4.2 to 5.0 uV rms at the output, and the two res_high_po_1p41 of the summing stage (gp to mp, gn to mn) 18 and 29 uV at tt, of 114 uV in all.
2. KLU is left out, as it breaks `.noise` (notes on merged netlists). The source resistors are `noisy=0`, so the input-referred figures are the buffer's own; a 1 kOhm source adds 4.07 nV/rtHz at 27 C in rms.
3. Supply rejection: vdd carries the AC signal and feeds the buffer alone. The trim and mode inputs and the input source have sources of their own, and the load's mid-supply is held as a quiet reference, since a mid-supply tied to VDD/2 would add half the supply signal through 10 kOhm, a coupling of the converter's reference rather than of the buffer. Each of the three analyses solves the same DC circuit again (only AC magnitudes change between them), and the post script checks that the input gain of the noise analysis (output over input density) equals that of the AC analysis; at tt they agree to 7e-11.
4. ngspice's last resort is no operating point. With gmin and source stepping turned off (`.option gminsteps=0 srcsteps=0 noopiter`), ngspice 45 falls back to its transient operating point, which is the state after a 10 us transient (the default of `optran`), and says it finished successfully. That state has not settled: v(in) sat 0.74 uV below its source through the 1 kOhm resistor and v(inn) 4.5 uV from v(out) through the closed feedback gate, where gmin stepping leaves no difference, the supply current was 2 % higher, and the rejection at 10 Hz read 61.9 dB against 96.5 dB from gmin stepping. The noise bench therefore fails when its log shows a transient operating point. The four locked corners do not reach it: tt ends in true gmin stepping, ss_cold and ff_hot in dynamic gmin stepping, and ss_hot in source stepping. The loop bench's two AC operating points at ff_cold_rhigh that reach the transient fallback (run-time notes) were not examined here.
