# trim_dac layout

The DAC is drawn by layout/trim_dac.tcl, which paints diffusion, poly, contacts and metal directly and writes build/layout/trim_dac.gds (`make build/layout/trim_dac.gds`). It is checked by its own configuration, signoff/trim_dac.toml, which runs DRC, LVS and extraction and holds the carry rows on a DC bench of the DAC inside the amplifier.

## Units

Every unit of the seven bits, the rounding unit and the 60 reference units is one sky130_fd_pr__pfet_01v8 of W 8 um, L 20 um, a separate instance in the schematic (ip/trim_dac.spice, written by tools/trim_dac.tcl). All units share gate `ib_dac` and source `vdd`, and each carries 1/60 of the bias block's 3 uA (xn20), 50 nA. The reference is three times the size that matching alone needs, so that the gate line settles after power-up before the calibration starts (design failures below).

L 20 um is the longest length in the kit's models. A unit of W 2 um has the gate area of the earlier two W 1 um devices in series but four times their W/L, so it runs nearer weak inversion with a higher gm/I and a larger current mismatch. The current sigma falls as one over the square root of the gate area. W 8 um is the narrowest width at which all eight carry rows hold with about 8 % margin or more for the 64-sample estimate (design failures below).

| Device | Size | Reason |
|---|---|---|
| units and reference units | W 8 um, L 20 um | carry-sigma rows |
| replica of an on switch (xreplica) | W 6.3 um, L 0.5 um | carries the whole 3 uA at the density of the switches of bits 2 to 6, so `ref` sits near their sources and the reference units see the drain voltage of the bit units |
| steering switches of bits 2 to 6 | W 0.42 um to 6.72 um, L 0.5 um | width in proportion to the bit current, so their sources sit together |
| steering switches of bits 0 and 1, rounding unit | W 0.42 um, L 0.5 um | minimum width |

The switches work in saturation as cascodes of the units. Their densities are per unit current, which the unit size does not change, so the switch and replica sizes stay at any unit width. In the schematic at tt and code 0 the sources of bits 2 to 6 sit at 1.06 to 1.16 V and `ref` at 1.17 V, while bit 0 sits at 0.99 V. The units' output resistance at L 20 um makes that 70 mV negligible.

## Unit array

Each unit is one column of p+ diffusion, 8 um wide, crossed by one poly plate 20 um high that is shared by the whole array. The columns stand on an 8.3 um pitch. The source diffusions at the top share an li strip under the vdd rail (metal1), and each drain at the bottom is strapped down in metal1 to one of nine metal2 bus lines (src6 to src0, src_round, ref). Every diffusion lies within 15 um of an n-well tap (LU.3), because the sources sit under the rail's tap and the drains about 8 um above the tap strip of the switch row.

The column order is symmetric about the centre of the array. The two middle columns hold bit 0 (left) and the rounding unit (right), and the 60 reference units follow, 30 on each side. Bits 1 to 6 then fill 63 positions on each side, outwards, with position p given to bit 6 - t, where t is the number of trailing zeros of p. Bit 6 takes the odd positions, bit 5 every fourth from the second, and so on, so each bit is spread evenly across both halves and its centroid is at the array centre.

Two dummy columns close each end. Both diffusions of a dummy are contacted to vdd, and each end has its own plate, contacted to vdd at the outer edge, so that every dummy has gate, source and drain on vdd and LVS drops it. The dummies stand 0.6 um further out than the array pitch would place them, which leaves room to cut the poly between the dummies' plates and the array's. The array's plate is contacted in that cut on the left and strapped down to ib_dac.

## Switch row, output bus and substrate

The replica, the two rounding-unit switches and the 14 steering switches sit in one row below the drain bus, in the same n-well, with n-well tap strips above and below the row. Each switch has a horizontal gate across its diffusion. Its source is strapped up to its bus line, its drain down to the output bus and its gate down to the bottom edge. Both tap strips are joined to vdd by a metal1 strap at the right edge.

The output bus runs below the n-well on a 1.2 um pitch, in the order vss, bot_p, vss, bot_m, vss, ib_dac, so bot_p and bot_m each lie between two vss shields. The shields span the switch row only, are joined at both ends and run up to the substrate ring. The straps of bot_p run on past their own line to the depth of bot_m, so both nets cross the same lines. Only ib_dac runs on to the plate contact at the left.

A p+ tap ring in the substrate, 0.6 um wide and 0.4 um outside the n-well, is contacted all round and strapped to the vss shields, so the extracted substrate is vss.

| Port | Layer | Where |
|---|---|---|
| vdd | metal1 | rail along the top |
| b6..b0, b6b..b0b, cal, calb | metal1 | end of each gate strap, bottom edge |
| bot_p, bot_m, vss | metal2 | output bus below the switch row |
| ib_dac | metal2 | lowest bus line, from the left edge |

Figures of the extracted layout from `signoff extract signoff/trim_dac.toml trim_dac` and `signoff run signoff/trim_dac.toml`:

| Figure | Value |
|---|---|
| area (trim_dac.area_um2) | 69780 um2 |
| device instances | 209 (188 units, 17 switches, 4 dummies) |
| wiring capacitance of bot_p | 25.6 fF |
| wiring capacitance of bot_m | 26.8 fF |
| coupling between bot_p and bot_m | 0.89 fF |

The remaining 1.2 fF between bot_p and bot_m is mostly the rounding unit's switch, which only bot_m has, and its gate line calb.

## Carry bench

benches/dac_carry.sp feeds ib_dac from the bias block's schematic and loads bot_p and bot_m with the amplifier built from its leaves (bias, mode_switch, input_pairs, summing, output_stage) as the loop bench builds it, in drive mode at 0.9 V input through 1 kOhm, with the loop bench's converter load and the sense inverter. A zero-volt meter between each DAC output and its summing node reads the DAC's current. The code and mode lines are driven from DC sources through sky130_fd_sc_hd__buf_2 and sky130_fd_sc_hd__inv_2, as in the top level. The only ideal elements are the supplies (vdd and the converter load's mid-rail), the input and reference sources with their 1 kOhm, and the two meters. The DAC is simulated from its extracted layout, the other blocks from their schematics.

The deck runs one operating point at each of the codes 0, 127, 63, 64, 31, 32, 95, 96, 15, 16, 47, 48, 79, 80, 111 and 112. In drive mode the rounding unit flows to vss, which leaves every difference between codes unchanged. benches/dac_carry_post.tcl takes bot_m - bot_p at each code, the nominal step as one 127th of its span, and the step across each major carry. It prints step_na, gap_lsb (the largest departure of a carry step from the nominal step) and main_gap_lsb (the signed departure at 63 to 64), both in nominal steps, and stops with an error when the table is missing, unreadable or holds other codes.

Newton's method alone does not reach the amplifier's operating point, so the deck carries node sets for every net of the amplifier, taken from an operating point of the schematic at code 0 and rounded to 10 mV, one set for each corner. The corner's start_set parameter in signoff/trim_dac.toml picks the set. The node sets only start each operating point, and no operating point in the runs below needed gmin stepping. A new corner needs its own set, or its operating points fall back to gmin stepping at about 0.7 s each.

The limits are the residual budget's 0.10 mV for the widest gap and 0.025 mV for the sigma of the 63 to 64 gap, divided by the DAC step of the whole circuit at each corner (0.2110, 0.2172, 0.2576 and 0.2339 mV at tt, ss_cold, ss_hot and ff_hot), which the transfer bench prints as step_mv on the extracted core. At ff_hot the step is now 0.2278 mV, and the tighter limit of the earlier 0.2339 mV is kept.

Results of `signoff run signoff/trim_dac.toml -j 2` on the extracted DAC with W 8 um units and 60 reference units, 64 fixed-seed samples at each corner, in nominal steps and in mV at that corner's step:

| Corner | Widest gap | Gap limit | Widest gap (mV) | Sigma at 63 to 64 | Sigma limit | Sigma (mV) |
|---|---|---|---|---|---|---|
| tt | 0.3464 | 0.4739 | 0.073 | 0.0758 | 0.1185 | 0.0160 |
| ss_cold | 0.3893 | 0.4604 | 0.085 | 0.0879 | 0.1151 | 0.0191 |
| ss_hot | 0.2783 | 0.3882 | 0.072 | 0.0622 | 0.0970 | 0.0160 |
| ff_hot | 0.2991 | 0.4275 | 0.070 | 0.0629 | 0.1069 | 0.0147 |

The narrowest margin is the widest gap at ss_cold, at 85 % of its limit, and the widest gap of every corner comes from sample 60. The whole configuration took 1109 s of CPU time (1039 s user, 70 s system) and 9.5 min of wall time on two cores (`/usr/bin/time -v`), with the 256 bench runs taking 557 s. The schematic operating points that the node sets come from needed gmin stepping at every corner, and no operating point of the carry runs did.

## Gate line after power-up

The units' shared gate line (ib_dac) starts near vdd after the supply ramp, and xn20 in the bias block pulls it down to its operating point. The search decides bit 6 at the second clock edge after the start request and one bit at every edge after that, and a decision taken on a current that has not settled is never revisited. The row dac_settling of signoff/caeladr.toml therefore requires the DAC's current at every decision to lie within a quarter step of its settled value, at the largest code that the search can apply there.

benches/dac_settle.sp builds the amplifier from its leaves as the carry bench does, with a zero-volt meter between each DAC output and its summing node, and powers it up with the supply ramp, clock, reset release and start request of the calibrate bench, which both decks read from benches/search_timing.spice. Sources drive the code and mode lines through the kit buffers along the path of largest codes (64 until the first decision, then 96, 112, 120, 124, 126 and 127), because on that path every decision keeps the bit under test set and no code depends on the comparator. cal stays high after the last decision. After a hold of 20 us at code 127 the path is replayed at 2 us a code, and the reading at the end of each code is its settled current. At ss_cold these readings agree within 0.0005 of a step with those of a replay at 10 us a code (the bench's run folder with replay_step changed, run with `ngspice -b run.sp`).

benches/dac_settle_post.tcl takes bot_m - bot_p at each decision and at each settled reading, and the step as one 63rd of the settled change from code 64 to code 127. It prints settle_error_lsb, the largest departure in steps, and settle_at_us, the decision at which it occurs. It stops with an error when the schedule leaves the path, when cal is low at a reading, when the current does not fall from code 64 to code 127, or when code 127 moves by more than 0.02 of a step between the end of the hold and the end of the replay. The power-up figure gate_settle_us is the time from the start of the supply ramp after which the current at code 127 stays within a quarter step of its settled value. The path reaches code 127 only at its sixth decision, so the figure is read from the sum of both meters, which carries every unit at any code (127 in drive mode, 128 with the rounding unit in calibration mode), scaled to the current at code 127. Samples within 1 us after a line edge are left out, because the switch edges couple charge into the meters.

Results of `signoff sim signoff/caeladr.toml dac_settle --corner CORNER --samples 0 -j 1`, with the DAC, the input pairs and the summing stage simulated from their extracted layouts (parallel fingers merged) and the other blocks from their schematics, xn20 at W 47.25 um:

| Corner | settle_error_lsb | Worst decision | Step | Within a quarter step at code 127 |
|---|---|---|---|---|
| tt | 0.0005 | 1 (35 us, code 64) | 103.53 nA | 34.59 us |
| ss_cold | 0.0008 | 2 (45 us, code 96) | 102.94 nA | 36.75 us |
| ss_hot | 0.0005 | 1 (35 us, code 64) | 124.28 nA | 29.75 us |
| ff_hot | 0.0008 | 1 (35 us, code 64) | 108.09 nA | 31.72 us |

At ss_cold the current comes within 1 % of its settled value at 35.0 us and within a quarter step at code 127 at 36.75 us, so bit 5, decided at 45 us, sees it within 0.0021 %. The estimate of about 47 us for the W 8 um units, which scaled the earlier power-up deck's 35 us by the gate capacitance, does not hold in the whole circuit. While the line slews, the units draw part of the channel charge forming under their gates through their drains, which have no other path. In a copy of the bench's run folder with the drains saved (extracted DAC, as above), src6 falls to -1.06 V at 18.7 us at tt (-1.00 V at 22.4 us at ss_cold), and the DAC delivers 1 % of its current only from 21.4 us at tt (25.0 us at ss_cold), when the gate line is within 77 mV (58 mV) of its final value.

The table above and the sweep below ran on the bias block's composite core, before every reference current came from res_high_po (bias notes). The reference needed at ss_cold was found in copies of the bench's run folder at ss_cold, with xn20's width (and its junction areas) changed in cells.spice, run with `ngspice -b run.sp` and the bench's post-processing. The core current is that of xp1, 2.107 uA at ss_cold in every run, and the worst decision is always the second (45 us, code 96).

| xn20 W | xn20 current | Ratio to the core | settle_error_lsb | Within a quarter step at code 127 |
|---|---|---|---|---|
| 26.25 um | 1.706 uA | 0.81 | 16.06 | 61.52 us |
| 31.5 um | 2.050 uA | 0.97 | 2.00 | 52.23 us |
| 34.125 um | 2.222 uA | 1.05 | 0.562 | 48.68 us |
| 35.4375 um | 2.308 uA | 1.10 | 0.292 | 47.05 us |
| 36.75 um | 2.394 uA | 1.14 | 0.149 | 45.44 us |
| 37.8 um | 2.463 uA | 1.17 | 0.088 | 44.29 us |
| 39.375 um | 2.566 uA | 1.22 | 0.039 | 42.75 us |
| 42 um | 2.737 uA | 1.30 | 0.011 | 40.55 us |
| 47.25 um | 3.081 uA | 1.46 | 0.0008 | 36.75 us |

Interpolated in the logarithm of the error, the row is met from about 2.33 uA at ss_cold (1.11 times the core current), and half of its limit from about 2.42 uA (1.15 times). The present 3.08 uA meets it with 0.0008 of a step, so xn20 stays at W 47.25 um. Its ratio to the core current is set by the widths and by the drain voltages: 1.51 at tt, 1.46 at ss_cold, 1.50 at ss_hot and 1.54 at ff_hot (same runs at W 47.25 um). At that ratio the row holds as long as the core carries at least 1.59 uA at ss_cold (1.66 uA for half the limit). A core whose current falls further at ss_cold needs a larger ratio. With the bias block on res_high_po alone, xn20 copies nbias and carries 3.05 uA at tt, 2.61 uA at ss_cold, 2.77 uA at ss_hot and 3.66 uA at ff_hot (scratch operating points of the whole follower, schematic), so ss_cold stays above the 2.42 uA of half the limit and xn20 keeps its width. The row's figures on that bias are those of the CI run in the datasheet. Every unit carries 1/60 of xn20's current, so a wider xn20 also raises the DAC's step and span, and the DAC with its reference already draws 3.13 times xn20's current (9.7 uA at tt against the plan's budget of 10 uA).

The bench takes 29.5 s of CPU at tt on one core (`/usr/bin/time -v signoff sim signoff/caeladr.toml dac_settle --corner tt --samples 0 -j 1`, 28.8 s user, 0.7 s system), of which ngspice takes 18.6 s (`/usr/bin/time ngspice -b run.sp` in a copy of the run folder), against the plan's budget of 40 s for a short bench. No operating point of the four runs needed gmin stepping.

## Design failures

**The carry sigma at ss_cold failed with W 6 um units.** Once the carry limits were recomputed with the DAC steps of the composite bias core, the run of the configuration on the extracted DAC with W 6 um units and 60 reference units gave a sigma of 0.1228 steps at ss_cold against 0.1151 (tt 0.1066 against 0.1185, ss_hot 0.0874 against 0.0970, ff_hot 0.0889 against 0.1069) and widest gaps of 0.3918, 0.4437, 0.3169 and 0.3362 against 0.4739, 0.4604, 0.3882 and 0.4275. The current sigma of a unit goes as one over the square root of its gate area, so W 8 um was expected to bring the sigma at ss_cold to about 0.106 steps, and the run above gives 0.0879. The reduction is larger than the area alone predicts, which is within what a new draw of 64 samples can give, and it was not examined further. As the design review requires for this row, the units grew and the budget stayed. Cause: W 6 um units. Fix: W 8 um for the bit units, the rounding unit and the reference units, with the array pitch at 8.3 um. Every row of the run holds at least 15 % margin, so W 10 um was not needed.

**A W 2 um unit has more mismatch than two W 1 um devices in series.** The 64-sample schematic run at tt (`signoff sim signoff/trim_dac.toml dac_carry -j 2 --corner tt --samples 64 --schematic`) gave a carry sigma of 0.1142 steps against 0.1204, against 0.0881 for the earlier units. Scratch decks of 100 to 150 units, each into its own drain source, with the kit's mismatch at seed 1, gave the sigma of one unit's current below. The 63 to 64 gap's sigma is about sqrt(127) times that, in steps, so W 2 um would miss the sigma row at ss_cold and sit within 7 % of the other three. Cause: at the kit's longest L a single device has four times the W/L of the series pair and runs nearer weak inversion. Fix: W 6 um.

| Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| two W 1 um, L 20 um in series | 0.63 % | 0.70 % | | |
| W 2 um, L 20 um | 1.11 % | 1.24 % | 0.94 % | 0.96 % |
| W 4 um, L 20 um | 0.92 % | 1.05 % | 0.78 % | 0.78 % |
| W 6 um, L 20 um | 0.80 % | 0.92 % | 0.67 % | 0.67 % |

**Every operating point of the carry bench needed gmin stepping.** With the amplifier as the load, each operating point took 921 iterations and 0.7 s, about 15 s a run. The DAC with the bias block alone converges in 24 iterations, while the amplifier without the DAC already needs 452. Node sets on the nets of one block at a time (bias, summing, output stage, input pairs) did not remove the stepping, and node sets on all of them did (15 iterations). A transient that steps the code from one operating point took 13 to 18 s a run and was dropped. Fix: the node sets of the carry bench.

**Shield lines drawn on top of each other.** The first output bus looked each line up by name, so all three vss shields were drawn at the first one's place and the vias of the lower two had no metal2 (m2.5). Fix: the bus lines are drawn by position.

**Contact strips crossing at the ring's corners (licon.2).** Fix: the horizontal contact strips of the ring stop 0.7 um from the corners.

**Different capacitance on bot_p and bot_m.** With each strap ending at its own line, bot_m's straps crossed bot_p and a shield that bot_p's did not, and bot_m carried 3.5 fF more (24.2 against 20.7 fF). Fix: the bot_p straps run on to the depth of bot_m.

**The gate line settled too slowly after power-up.** With units of W 6 um, L 20 um the shared gate line carried the gate capacitance of 169 units, and after a 1 us supply ramp it starts near vdd, because the gates couple to the sources and the n-well. Only the bias block's 1 uA sink pulled it down, so the DAC current was still rising when the calibration started at 25 us, and the calibrate bench at ss_cold gave a residual of 9.9 mV. A power-up deck of the schematic DAC fed by the bias block's schematic (bit lines at code 0, bot_p and bot_m held at 0.4 V, no mismatch) shows the gate line falling almost linearly and the current into bot_m settling within 1 % only late:

| Corner | Gate line at 10 us | at 25 us | final | Current within 1 % after |
|---|---|---|---|---|
| tt | 1.604 V | 1.129 V | 0.735 V | 61.6 us |
| ss_cold | 1.509 V | 1.216 V | 0.485 V | 77.9 us |
| ss_hot | 1.405 V | 0.937 V | 0.669 V | 58.4 us |
| ff_hot | 1.630 V | 1.115 V | 1.026 V | 43.6 us |

The deck loads the outputs with fixed sources, so its times are longer than the calibrate bench's 53 us at ss_cold. The charge spreads over the whole swing of the gate line (about 60 pC at ss_cold, an average capacitance of 55 pF), so a pull-down that stops one threshold above vss, such as a pfet to vss, leaves about 0.4 V of the swing at ss_cold, where the gate line settles at 0.48 V, to the 1 uA sink. Near the final value the line settles with the time constant of the gate capacitance over the reference units' transconductance, about 5 us at ss_cold, so a pull-down that only removes the large-signal part still leaves 10 to 15 us of settling.

**A link-current helper overshoots and oscillates at the hot corners.** The attempt separated the gate line from ib_dac by two nfets of W 0.42 um, L 15 um in series with their gates on vdd, compared a pfet of unit size with its gate on ib_dac against eight diode-connected units on the gate line, and mirrored the comparison pfet's current eight times onto the gate line with nfets of L 4 um. In the same power-up deck the gate line at ss_cold reached its final value by 8 us but undershot it, so the current reached 2.8 times its final value at 10 us and settled within 1 % only at 25.5 us (tt 31.0 us). At ss_hot and ff_hot the loop oscillated and never settled, because the link's resistance of about 1 MOhm and the gate capacitance of the comparison pfet put a pole at ib_dac near the loop's crossover. The link's drop also left a static difference of 20 to 50 mV between ib_dac and the gate line at ss_cold, a gain error of 4 to 9 % in the DAC current. Single links of L 10 to 15 um did not let ib_dac fall far enough at power-up, so the helper's pull-down stayed below 1 uA, and a single link of L 20 um gave no operating point at zero supply. The helper was not adopted.

**Three times the reference current in the power-up deck.** In the same power-up deck, with 60 reference units, a replica of W 6.3 um and a copy of the bias block in which xn20 is W 47.25 um (3 uA), the current settled within 1 % after 26.1 us at tt, 35.1 us at ss_cold, 25.1 us at ss_hot and 18.6 us at ff_hot, against 61.6 to 77.9 us with 20 units. The gain is only about 2.2 because the 40 added units add gate capacitance too, and the 2 uA more bring the DAC and its reference to about 9.4 uA of its 10 uA budget. Because the deck holds the outputs at fixed voltages, it reads slower than the calibrate bench, where the search only needs the current within a few percent by 35 us and within 1 % by 45 us, when its codes are far from 64.

Cause of the slow gate line: 1 uA charging the gate capacitance of 169 units over the whole swing of the line. Fix: 60 reference units of the unit size and the replica at W 6.3 um, fed by xn20 at W 47.25 um (3 uA). Four times the current (80 units, 4 uA) was not tried, because it would bring the DAC to about 10.4 uA, over its budget. The W 8 um units carry a third more gate capacitance than the W 6 um units of these decks, and the calibration at ss_cold still ends on code 64, so the reference stays at 60 units on 3 uA. With W 8 um units, the DAC extracted and the other blocks as schematics, the whole-circuit benches of `signoff sim -j 1 signoff/caeladr.toml` give:

| Bench | Corner | Samples | Result |
|---|---|---|---|
| calibrate | tt | none | code 64, residual 0.048 mV |
| calibrate | ss_cold | none | code 64, residual 0.075 mV (9.9 mV with 20 reference units) |
| calibrate | ss_hot | none | code 64, residual 0.074 mV |
| calibrate | ff_hot | none | code 64, residual 0.003 mV |
| calibrate | ss_cold | 2 | codes 55 to 71, residuals 0.022 to 0.126 mV |
| startup | ss_cold | none | 3.64 us |
| transfer | ss_hot | none | span 16.39 mV, step 0.258 mV |

The residual limit is 0.6 mV, the startup limit 10 us, and every calibration finishes at 70.1 us. The supply current of the schematic carry bench at code 0 changes by less than 5 nA against the W 6 um units at tt and ss_cold, because the DAC current is set by xn20 and the unit count, not by the unit size.

## Checks run

`signoff run signoff/trim_dac.toml -j 2` runs DRC (KLayout and Magic), LVS with the substrate on vss, extraction, the eight carry rows with 64 samples at each corner on the extracted netlist, and the planted fault dac_unit_miswired, which moves the outermost left unit of bit 6 onto src5 and fails LVS. The bench was not run at the crossings.

**A new draw of the carry samples after the bias change.** In the last CI run of 2026-12-21 the sigma of the 63 to 64 gap rose from 0.079 to 0.097 steps at tt and from 0.092 to 0.1145 steps at ss_cold, against a limit of 0.1151 there. The bias block gained devices before the DAC in the carry deck, so every sample draws its DAC mismatch from a later place in the seeded sequence. With the bias instance moved after the DAC in a scratch copy of the deck, so that the DAC's draws stay as they were, the sigma at tt was 0.0786 steps with the old bias block and 0.0816 with the new one (`signoff sim signoff/trim_dac.toml dac_carry --corner tt -j 8` on each copy). The change of circuit moves it by 4 %, and the rest is the new draw, which R17 of the design review expects of 64 samples. The carry deck keeps its order, so the row stays judged on the draw that the circuit gives, and it holds at ss_cold by 0.5 %.
