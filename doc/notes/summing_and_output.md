# summing and output_stage

Design failures met while sizing the summing stage and the output stage in block simulations, with their causes and fixes. The figures in these notes come from block simulations of the schematic at the corner named, run while sizing, and not from the sign-off benches.

The regular pfet_01v8 has a threshold of 0.9 to 1.1 V at lengths of 0.5 um and more (1.04 V at 1 uA, W/L 20, ss_cold). A regular pfet and an nfet in series need more than 1.62 V, so every pfet in both blocks is pfet_01v8_lvt.

The first topology had a cascoded pfet mirror on top, so that the floating current source set every branch current. Its replica stacks used narrow devices (W 0.8 um) against a wide mirror (W 8 um). They fell into different model bins, the replica gate voltage came out 0.18 V low, and the nfet half of the floating source turned off while the output current rose to 295 uA. Replicas now share width and length with the device they copy, and larger devices are made of units with m. The mirror-on-top topology was dropped as well, because at 1.62 V its input device must sit in weak inversion, where its gm multiplies the lvt pfet mismatch (10.9 mV um) into more offset than the budget allows. Fixed, long top sources only need their drain-source saturation voltage, so they run at a low gm per current.

The bottom cascode bias was too low. A short lvt diode put bot_p and bot_m at 0.04 V and left the mirror in triode. A long and narrow diode (W 0.42 um, L 4.5 um) then put the bottom nodes at 0.32 to 0.43 V over the corners, which is too high at ff_hot (see the cascode bias below).

The cascode gates followed diodes referred to the rails, while the output gates that the cascodes feed sit one output-device gate voltage from the rails, and that voltage is only 0.56 V at ff_hot. At ff_hot and 0.9 V xmp4 kept 0.07 V and xmn3 0.10 V. The cascode gates now follow the class-AB stack nodes, which copy gp and gn at quiescence. A diode at the cascode's density (xcp, xcn) hangs from each stack node, and a res_high_po carrying 4 uA of the bias core's current shifts its gate by about 0.23 V at 27 C (top) and 0.30 V (bottom), so top_p sits that far above gp and bot_p that far below gn at every corner. The top sources (W 336 um), the bottom mirror (W 48 um) and the bottom cascodes (W 48 um) were widened for lower saturation voltages, and the floating source's pfet half has twice xabp's units, so that float_top sits at gp's level.

The class-AB replicas ran at a fifth of the output devices' current density, while the control devices carried the branch current at a lower density, so the quiescent current followed the branch current between the input regions. The stack replicas now carry one output unit's share of the quiescent current (12 uA for the pfet, 14 uA for the nfet), and xsp2 and xsn2 have the units that put them at the control devices' density. The control devices stay in weak inversion (24 units each), where a doubling of the branch current moves their gate voltage least.

With the output pfet at L 0.35 um and W 60 um, gp sat only 0.47 V below vdd at tt and about 0.3 V at ff_hot, which left the output-side top cascode in triode. The output pfet is now ten units of W 4 um, L 0.5 um. This is a compromise, because at ss_cold gp and gn are then only 0.19 V apart, which is still enough for the class-AB devices.

Cascodes at L 0.5 um had an output resistance of about 50 kohm, the first stage gave about 1 Mohm at gp, and the open-loop gain was 80 dB at tt. Cascodes at L 1 um give 88.9 dB.

With the input pairs of ip/input_pairs.spice the n pair takes nearly the whole tail at 0.9 V, so the input-side branch falls to 20 uA. The nfet half of the floating source then carried all of it, the pfet half turned off, and float_top became a high-impedance node on the signal path of the inn half of the n pair. The pfet half now has 16 units and the nfet half two, so the pfet half carries the branch at every corner.

With the bottom mirror at W 24 um and L 4 um, the pole at float_bot sat near 40 MHz and the phase margin at 0.9 V was 58 deg at tt. At L 2 um it was 71 deg, but the offset of the summing stage and output stage alone was 1.16 mV sigma (16 fixed seeds, ideal input transconductors). L 3 um gives 68.7 deg worst over the sweep at tt and 0.87 mV sigma.

With 36 uA top sources the class-AB current dropped to 14 uA when the n pair carried the tail, and the output current rose to 218 uA at 0.9 V. The top sources are now 42 uA.

Newton's method does not reach the operating point of the whole amplifier even with the bias block replaced by ideal currents (tt, 0.9 V): dynamic gmin stepping fails and true gmin stepping completes. Without xabp it still needs both, and without xabp and xabn dynamic gmin stepping completes. The class-AB loops are part of the cause but not all of it. The next section has the later search, and this is still not fixed.

## Operating point

Scratch operating points of the whole amplifier as a follower with the converter load (schematic, bias block included), at the four locked corners and the seven crossings and at inputs of 0.15 V, 0.9 V and VDD-0.15 V.

| Figure | Worst | Where |
|---|---|---|
| xmp1, xmp2 vds above vdsat | 31 mV | fs_hot, 0.15 V |
| xmp3 | 68 mV | fs_cold, 0.15 V |
| xmp4 | 27 mV | fs_cold, 0.15 V |
| xmn1, xmn2 | 49 mV | sf_hot, 0.15 V |
| xmn3 | 46 mV | fs_cold, VDD-0.15 V |
| xmn4 | 105 mV | ss_cold_rlow |
| output stage current at 0.9 V | 156 uA at tt, 70 to 301 uA over the corners | |
| supply current at tt, 0.9 V | 355 uA | |
| summing stage supply at tt | about 110 uA against a budget of 100 uA | |

The output-stage current is taken as the smaller of the two output devices' currents. With the load returned to the input level it stays within 22 % of its 0.9 V value at 0.3 V and VDD-0.3 V at the four locked corners. With the load to mid-supply it falls by up to 32 % at 0.3 V (ss_cold) and 39 % at VDD-0.3 V (ff_hot), because the device that does not carry the load current turns down and the output pfet leaves saturation within 0.3 V of vdd.

A pfet_01v8_lvt of W 10 um, L 0.35 um leaks 2.2 uA at zero vgs at ff_hot. A transmission gate on the out side of the Miller capacitors, or parking the plates at vdd, would feed such a current into gp while the residue current is 0.1 uA. The series switches now sit on the gate side, the p switch is a pfet whose parked plate is at vss, and the off pfet therefore has vgs of about -0.5 V at the trip point.

A longer nulling resistor raised the phase margin at 0.9 V and tt from 74 deg (L 1 um) to 83 deg (L 4 um), but the lower zero lengthened the worst settling from 119 ns to 129 ns. The resistor was first kept at L 1 um, then L 2 um, and is now L 3 um (next section).

A step bench with fixed levels gave a 0.32 V top step at 1.62 V, so the step levels follow vdd.

## Phase margin at the hot corners

On the extracted core the phase margin was 70 deg at tt, 58.7 deg at ff_hot and 55.7 deg at the (fs, 1.98 V, 105 C) crossing, while the lowest unity-gain frequency stayed near 9 MHz. Scratch loop decks of the schematic (the loop bench's probe at 0.15, 0.5, 0.9, 1.2, 1.4, 1.6 V and VDD-0.15 V, before the cascode bias change) traced it:

| Corner | Loop gain times frequency at 1 MHz, n-pair region | Same, 0.15 V | Worst margin |
|---|---|---|---|
| tt | 14.1 MHz | 13.3 MHz | 71.3 deg (1.4 V) |
| (fs, 1.98 V, 105 C) | 20.3 MHz | 12.9 MHz | 58.5 deg (1.4 V) |

The lowest unity-gain frequency belongs to the ends of the range, where the output device near the rail loses gain. Across the middle of the range, where the n pair holds the tail (from about 0.5 V up at the hot corners), the gain-bandwidth rises by 44 %. The n pair's transconductance at 0.9 V rises from 0.500 to 0.599 mS a device, because the beta multiplier's current goes as the thermal voltage over its res_high_po resistor, which is at its low corner there, and the MiM Miller capacitors are at their low corner too (2 fF/um2 less 11 %). The second pole does not follow, because the output devices run in strong inversion, where mobility falls at 105 C. The top cascodes in triode (xmp3 and xmp4 kept 0.04 V there) cost a further 2 to 3 deg.

Fix: the cascode bias above, and the Miller return resistors at L 3 um (about 1.4 kohm), which put the left-half-plane zero near the raised crossover. On the schematic at the same corner the worst margin went from 58.5 deg to 61.6 deg with L 3 um and the new cascode bias, and to 65.1 deg with the output devices at 13 and 10 units. L 4 um gave 67.3 deg with the old bias, at the cost of a lower zero and longer settling, and was not kept.

## Open-loop gain at the ends of the range

The loop bench prints the loop gain at 10 Hz at every input level. With the output 0.15 V from vdd at the hot fast corners, the output pfet carries the load current (95 uA) on top of the output stage's current and leaves saturation. There the gain from gp to out falls below one, and the loop gain rests on the gn path alone. Scratch loop decks of the schematic at VDD-0.15 V:

| Attempt | ff_hot | (fs, 1.98 V, 105 C) | Worst margin (fs) |
|---|---|---|---|
| cascode bias from the class-AB stacks, output devices 10 and 8 units | 58.4 dB | 56.6 dB | 58.7 deg |
| 1: output devices 13 and 10 units, Miller return L 3 um | 59.0 dB | 57.2 dB | 65.1 deg |
| 2: output stage current cut to about 0.7 of its value | 56.6 dB | 53.2 dB | 59.1 deg |
| 3: output pfet at L 0.35 um, 13 and 16 units | 50.6 and 49.6 dB | 47.5 and 46.6 dB | 66.0 deg |
| output pfet 16 units with the stack current cut to keep its current | 57.7 dB | 54.3 dB | 65.2 deg |
| 4: class-AB control and stack units halved (xabp, xabn 12, xsp2 15, xsn2 17, xfsp 24, xfsn 1) | 59.2 dB | 57.4 dB | not run |
| same, quartered (6, 6, 7, 8, 12, 1) | 59.6 dB | 57.8 dB | not run |

Attempt 4 aimed at a lower minimum current in the output nfet, with the control devices at a higher density so that their gate voltage moves further for the same change of branch current. The scratch deck was the loop bench's probe on the schematic at one input level, with the gain read at 10 Hz. At VDD-0.15 V and ff_hot the output nfet still kept 219 uA against 228 uA before, so the gain rose by only 0.2 to 0.6 dB. At 0.15 V, where the output pfet is the device that does not serve the load, the gain fell at (fs, 1.98 V, 105 C) from 60.2 dB to 58.7 dB (halved) and 55.3 dB (quartered). The output-stage current at 0.9 V with the load to mid-supply moved from 380 uA to 365 uA at ff_hot. The change was not kept.

Attempt 1 is the design. In the class-AB control the output nfet keeps about 0.8 of its quiescent current while the pfet sources the load (228 uA against 290 uA at ff_hot and VDD-0.15 V), so the pfet carries 321 uA there. A lower minimum current in the device that does not serve the load would relieve the pfet, but it would also let the quiescent current follow the branch current between the input regions. The open-loop gain row stays in signoff/pending.


## Newton convergence

The search used scratch decks of the schematic with the sign-off header of one corner: the whole circuit as in the loop bench (probe at zero, drive mode, code 64), one `op` at each of 0.15 V, 0.9 V and VDD-0.15 V. A point counts as converged when its log shows no gmin stepping, no source stepping and no transient operating point. Unless a corner is named, the figures are at tt and 0.9 V.

Newton's method alone does reach the solution, only very slowly. With `itl1` at 200000 and the stepping options off, the point at 0.9 V converged after 64734 iterations and the one at 0.15 V after about 10000. Iterates taken after a few hundred iterations lie far outside the supplies (plate_p at 9.3 V, gp at 6.2 V, top_p at -2.2 V, float_top at 3.2 V). The failure is therefore a slow crawl through far iterates, not a cycle or a second solution, and the iteration limit hides it.

The region from which Newton's method converges is narrow. Node sets on gp and float_top alone are enough at 0.9 V, but only with gp within about 15 mV of its solution and float_top within about 20 mV of its own, moved together. At ff_hot the smallest set found by dropping node sets one by one from a full set had eight nets: plate_p, plate_n, ab_gate_p, ab_gate_n, float_top, float_bot, shift_mid_n and shift_p.

Nets held at their solution by ideal sources show where the crawl lies.

| Held nets | Newton |
|---|---|
| out (loop opened) | no |
| out, gp, gn | no |
| out, gp, gn and one of top_m, float_top or float_bot | yes |
| out, gp, gn and one of top_p, ab_gate_p, ab_gate_n, cascode_p, cascode_n, stack_p, shift_p, ib_sump, ib_sumn | no |
| gp and float_top | yes |

With out, gp and gn held, removing xfsp or replacing the bottom mirror by an ideal current copy also converges. Removing xfsn, shorting the floating source, shorting xmn3 or xmp3, a longer or wider xfsp, a longer xmn3, or a 1:1 buffered copy of float_bot on xmn2's gate do not. The crawl therefore lies in the input-side branch, where the fixed top source feeds the floating source and the bottom mirror's diode through two cascodes, so that every net of the branch is high impedance in any iterate that turns one device of the chain off.

None of the following made the whole circuit converge at tt and ff_hot.

| Change | Converged points |
|---|---|
| gmin 1e-11 to 1e-7 S | 0 of 3 |
| reltol 1e-3, abstol 1e-9, vntol 1e-4 | 0 of 3 |
| compatibility mode spa in place of hsa | 0 of 3 |
| no junction areas in the summing and output stages | 0 of 6 |
| ideal resistors for the Miller return and shift resistors | 0 of 12 |
| ideal resistors for the plate switches, ideal Miller capacitors | 0 of 6 |
| 200 kohm or 1 Mohm across the floating source, 1 Mohm from gp to gn, 100 kohm from top_m to float_top | 0 of 3 |
| cascode gates held by ideal sources | 0 of 6 |
| class-AB gates held by ideal sources | 1 of 6 |
| no Miller network at all | 0 of 6 (and 20 minutes of failed stepping) |

In a reduced deck (summing and output stages, ideal bias currents, pairs as ideal transconductors) ideal top sources, an ideal bottom mirror, ideal cascode and class-AB gates and no Miller network together let Newton's method converge at 8 of 12 points. Putting back either the real top sources or the real bottom mirror alone took it to 0 of 12. That deck also has a false solution (out near vdd, gp and gn both at 0.42 V) that the real circuit does not have, so it only shows which parts take part.


### Second search

The second search used the same kind of deck with one `op` at 0.15 V, 0.9 V and VDD-0.15 V in drive mode and one at 0.9 V in calibration mode, and the default stepping options. As drawn, none of the 44 points of the eleven corners converges by Newton's method alone. With the summing stage replaced by ideal sources on its ports, the rest of the circuit converges at all 8 points at tt and ff_hot, so the summing stage takes part in every failure.

Candidate changes in the whole circuit were run at tt (4 points) and, where the count is out of 8, at ff_hot as well.

| Change | Newton |
|---|---|
| 1 Mohm from float_top to stack_p, or from float_bot to stack_n | 0 of 4 each |
| pfet clamp (W 1 um, L 1 um) from float_bot to vss, gate at cascode_n, on above about 1.35 V | 0 of 4 |
| nfet_01v8 clamp (W 0.42 um, L 1 um) from vdd to float_bot, gate at cascode_n, on below about 0.3 V | 0 of 4 |
| pfet clamp (W 0.42 um, L 1 um) from top_m to vss, gate at ib_sump, on above about 1.63 V | 0 of 4 |
| nfet diode from float_bot to bot_m and pfet diode from top_m to float_top (W 0.42 um, L 1 um, regular or lvt) | 0 of 8 each |
| either diode alone (regular) | 0 of 4 each |
| mirror diode at bot_m (xmn1 and xmn2 gates at bot_m) | no valid solution, float_top and float_bot go to vdd |
| floating source replaced by 15 kohm | 0 of 4 |
| cascodes, floating source and class-AB devices in strong inversion (xmp3 and xmp4 W 15 um, xmn3 and xmn4 W 6 um, xabp and xabn 4 units, xsp2 5, xsn2 6, xfsp 8, xfsn 1) | 0 of 8 |
| the cascodes alone, or the other devices alone, at those sizes | 0 of 4 each |
| ideal 42 uA top sources, also with an ideal copy in place of xmn2 | 0 of 8 each |
| xmp1 or xmp2 alone ideal | 0 of 4 each |
| 100 kohm or 20 kohm across both floating sources | 0 of 4 each |
| 1 Mohm or 100 kohm from each of the eight nets of both branches to the far rail | 0 of 4 each |
| `rshunt` 1 Gohm or 10 Mohm (100 kohm gives a false solution) | 0 of 4 each |
| no junction areas in any block | 0 of 8 |
| bias block replaced by ideal currents | 0 of 8 |
| bias core nets (pgate, ngate, nbias) held | 0 of 4 |
| trim DAC removed | 0 of 4 |

With the whole circuit free, no single held net makes the point at 0.9 V converge (float_top, float_bot, top_m, gp and gn were tried). Held together, gn and float_top converge, as gp and float_top did in the first search, while gp with float_bot and mp with float_top do not. A hold through 1 kohm in place of the ideal source on either net of the working pair already fails.

The input-side branch was then studied with out, gp and gn held, where the first search found the crawl:

| Change, with out, gp and gn held | Newton at 0.9 V |
|---|---|
| float_top or float_bot held through 100 ohm or 1 kohm | yes |
| same through 10 kohm | no |
| 1 Mohm anchors, float_bot clamps, regular diodes, 100 kohm across both floating sources or ideal top sources, as above | no |
| xmn1 replaced by a linear voltage-controlled current | no |
| xmn1 and xmn2 at W 12 um, L 0.5 um, or at W 4 um, L 2 um | no |
| xfsp with its gate at float_bot in place of ab_gate_p | no |
| floating source replaced by 15 kohm or shorted | no |
| strong-inversion sizes as above | no |
| bias block and input pairs both replaced by ideal currents | yes |
| either of them real | no |
| bias core nets (pgate, ngate, nbias) held, input pairs ideal | yes |
| pair tail nets (psource, nsource) held, bias block ideal | no |

An anchor on the input-side branch therefore works only if it is linear and no more than about 1 kohm from the exact solution, so that the 42 uA of the branch moves the net by less than about 40 mV in any iterate. A clamp that carries well under a nanoampere at the solution must sit about 0.3 V from it, a window as wide as the 10 kohm anchor that already fails, and a replica level off by 10 mV through 1 kohm would inject 10 uA into the mirror. Clamps and replica anchors on that branch are therefore not a fix. The bias core's own Newton path and the input pairs each move the branch far enough to lose the point even with the outputs held, so the failure is not confined to the summing stage, although the summing stage is where it turns into a crawl.

The smallest deck that still fails is the summing stage alone with gp, gn and out held, the pairs and the bias block replaced by ideal currents, no trim DAC, and ib_sump and ib_sumn held at their solution. The same deck converges when the two bias diodes are driven by their 2 uA instead, so even the way an exact bias reaches the stage decides the outcome. The changes below were tried in that deck at 0.9 V. Those that help there do not help in the whole circuit at tt.

| Change in the smallest deck | Smallest deck | Whole circuit |
|---|---|---|
| cascode_n held (cascode_p alone does not help) | yes | no |
| bottom shift resistor shorted (cascode_n at shift_n, not a usable bias) | yes | 1 of 8 (tt, ff_hot) |
| xbn3 replaced by an ideal 4 uA sink | yes | 0 of 4 |
| ideal resistors for the bottom shift, or an ideal source for xbp2 | no | not run |

Each block and bias net therefore narrows the region from which Newton's method converges, as the bias block's cascoded sinks did (Benches, "Every operating point needs gmin stepping"), and no single change in the summing stage was found that widens it enough for the whole circuit.

The loop bench with `.option noopiter` took 235 s at tt and 300 s at ff_hot on the extracted core and one core. It keeps that option, and the carry bench keeps its node sets. What remains is either a documented start for the benches, or a summing stage in which no branch is a series chain of source-driven devices between a fixed current source and a self-biased mirror.

### Third search

The third search cut the input-side branch out of the stage: a scratch deck of the schematic with the sign-off header of one corner, holding only xbp0 fed by an ideal 2 uA, xmp1, xmp3, xfsp, xfsn, xmn3 and xmn1, with ideal sources at the tt solution for 0.9 V on cascode_p (0.7255 V), cascode_n (0.9416 V), ab_gate_p (0.7633 V) and ab_gate_n (1.2251 V), an ideal current drawn from top_m in place of the n pair and 3.48 uA into bot_m in place of the p pair. One `op` was run at each of ten n-pair currents from 0 to 35 uA (0, 2, 5, 10, 15, 20, 24, 26, 28 and 35 uA), with the default stepping options. A point counts as converged as in the searches above.

| Branch deck | Newton, of 10 |
|---|---|
| as described, tt | 4 |
| same with the kit's ss models at -40 C and 105 C and its ff models at 105 C, 1.8 V | 2, 0, 10 |
| ib_sump held by an ideal source in place of xbp0 and its 2 uA | 10 at each of the four |
| reference 6, 14 or 42 uA into xbp0 at 3, 7 or 21 units (mirror 1:7, 1:3, 1:1 into the same 42 uA source) | the same ten outcomes as drawn, at each of the four corners |
| xmp3 shorted, xfsp removed, xmp1 an ideal 42.8 uA, xmn3 shorted, xfsn removed | 10, 9, 9, 7, 2 |
| xmp3 at W 15 um or W 20 um, xmn3 at W 8 um, xmn1 at W 12 um, L 1 um, xfsp at 8 units, xfsn at 8 units, regular-threshold xmn1, xmn3 or xmp3, no junction areas | 1 to 8 |
| xmp1 and xbp0 regular-threshold | 0 |
| 100 kohm or 1 Mohm across xmp3, xmn3 or the floating source, or from float_top or float_bot to a rail | 1 to 8 |
| `itl1` 300, 1000, 5000 | 5, 5, 6 |
| no compatibility mode, spa or hs in place of hsa, or the kit's models with rbodymod 0 | 4, the same ten outcomes |
| real n pair (W 60 um, L 0.5 um, ideal 44.5 uA tail, inputs at 0.9 V) in place of the ideal current | fails at 0.9 V and VDD-0.15 V, converges at 0.15 V |

The branch alone therefore fails, with every gate but xmp1's held at its solution. Which currents converge changes from one size to the next without a trend (4 of 10 as drawn, 1 of 10 with xmp3 at W 20 um, 8 of 10 with xfsn at 8 units), so single changes of size only move single points in and out, as in the two searches above. The one change that converges everywhere is xmp1's gate held at its solution from the first iteration. The mirror ratio does not matter: a diode of k units fed k times the current has the same iterates, so the 42 uA source sees the same wrong gate voltages in the first iterations at any ratio, and the branch, whose other nets are all set by devices in weak inversion, is thrown far enough to crawl.

With the real stack and cascode bias devices in place of the held gates (ideal 2 uA into ib_sump and ib_sumn), the same ten currents converge at 4 points, with ib_sump and ib_sumn held at 2, and with cascode_n held at 10, with or without those two (ab_gate_p, ab_gate_n or cascode_p held with them instead: 3 each). The whole circuit at tt with ib_pair, ib_sump and ib_sumn held by ideal sources (and the bias block's outputs held apart from them) still steps at 0.15 V, 0.9 V and VDD-0.15 V, and also with cascode_n held. Holding the bias nets takes their own iterations out of the problem, and even then the whole circuit does not converge, so the bias distribution of the summing stage is one part of the cause that can be named, and the input pairs' and output stage's parts were not found. Row newton_summing stays in signoff/pending, and the loop bench keeps `.option noopiter`.

## Saturation margins

The saturation-margin row asks 50 mV of vds over vdsat on every current source, mirror, cascode and bias-branch device of the summing stage and the bias block at inputs of 0.15 V, 0.9 V and VDD-0.15 V, at the four locked corners and the seven crossings. Three places were short:

- The bottom mirror (xmn1, xmn2) at 0.15 V, where it carries the p pair's whole tail and the top source, about 90 uA at the hot corners. Its drain sits the bottom shift below gn, while the cascode xmn3 needs the same room between bot_m and float_bot at VDD-0.15 V, where the output sources the load and float_bot is low.
- The top source xmp2 and cascode xmp4 at 0.15 V, where the output sinks the load and gp sits closest to vdd. The fast corners at 105 C have the least room.
- The sink xbn2 under the top cascode bias at 1.62 V and -20 C. Its drain sits two pfet gate voltages below vdd (xsp1 and xcp), and xcp's body on vdd added about 0.1 V of body effect.

The shifts used to be the core's current in res_high_po while the core was ndiff less pdiff, so at the high res corner both rose and the shift grew by a third. With every bias current a voltage over res_high_po (bias notes), a shift is now a ratio of two resistors times a voltage of the core, with no resistor corner.

Worst margin over the eleven corners, with the device, input and corner, from scratch operating points of the whole follower with the schematic summing stage (`signoff sim` of a scratch configuration with `--schematic`, diode-connected devices left out). Each step keeps the changes above it:

| Step | Worst margin | Next |
|---|---|---|
| composite core, as before | -21.7 mV, xmn2, 0.15 V, ss_hot | -21.0 mV, xbn2, sf_cold |
| core on res_high_po alone | -58.2 mV, xmn2, 0.15 V, sf_hot | -45.7 mV, xmn2, 0.15 V, ff_hot |
| core with a third of gate-voltage share | -7.9 mV, xbn2, sf_cold | -1.0 mV, xmn2, 0.15 V, sf_hot |
| mirror L 1.5 um, bottom shift 30 mV lower, xcp four times wider, top shift 30 mV lower | -16.9 mV, xmp2, 0.15 V, fs_hot | 4.2 mV, xbn2, sf_cold |
| top cascodes W 150 um, bottom shift back, top shift 37 mV lower still | 4.5 mV, xbn2, sf_cold | 30.1 mV, xmn2, 0.15 V, sf_hot |
| xcp back at W 8 um in a well of its own on stack_p, mirror L 1.25 um | 34 mV, xmp2, 0.15 V, fs_hot | 48 mV, xmn3, VDD-0.15 V, fs_hot |
| mirror W 28 um, top cascodes W 180 um, both shifts retuned | 41.4 mV, xmp4, 0.15 V, ff_hot_low | 45.7 mV, xmp4, 0.15 V, fs_hot |

The next three steps ran with the supply-share reference of the bias notes, which was later dropped:

| Step | Worst margin | Next |
|---|---|---|
| both shifts retuned | 49.6 mV, xmp4, 0.15 V, ff_hot_low | 51.0 mV, xmn3, VDD-0.15 V, ss_hot |
| mirror W 32 um | 47.9 mV, xmn3, VDD-0.15 V, ss_hot | 49.2 mV, xmn3, VDD-0.15 V, ff_hot_low |
| mirror back at W 28 um, top sources and their bias units at L 2.5 um | 51.9 mV, xmn1, 0.15 V, sf_hot | 53.8 mV, xmn1, 0.15 V, ff_hot_low |

A wider mirror lowers its own saturation voltage but also float_bot, its gate, which is the drain of xmn3, so at W 32 um the room went from xmn1 to xmn3. The top sources went to L 2.5 um together with xbp0 to xbp3, so that the mirror ratio stays. With the final reference (core and three fifths of gate-voltage share) the bottom shift was set 5 mV lower, and the saturation bench on the extracted summing stage (`signoff sim signoff/caeladr.toml saturation --samples 0` and the same on signoff/crossings.toml) gave 53.8 mV at sf_hot (xmn1, 0.15 V) as its worst and 54.2 mV at ff_hot_low. The datasheet gives the figures of the CI run.

## Settling from the top of the range

With the bottom mirror at W 48 um and the bottom cascodes at W 48 um, the model bench of a CI run at ff_hot read 135.9 ns for the transistors against 108.7 ns for the model (20.0 %, row model_settling at most 15 %). The slowest transistor step was the fall from VDD-0.15 V, which undershot by 39 mV and settled late, while the model has no such tail. Scratch step decks of the schematic at ff_hot traced it to the bottom mirror: the fall settled in 134.3 ns as drawn, 126.6 ns with the mirror at W 24 um and 124.4 ns with the cascodes at W 32 um as well, while the Miller return at L 2 um (136.2 ns), the output devices at 10 and 8 units (138.8 ns) and 2 pF on the cascode and class-AB bias nodes (134.9 ns) changed nothing. The wider mirror had halved the pole at float_bot, which carries half of the signal. Fix: the mirror at W 24 um and the cascodes at W 32 um. Scratch operating points keep them above their saturation voltage (xmn2 by 68 mV at sf_hot and 0.15 V, xmn3 by 73 mV at the (ss, 1.62 V, -20 C, low passives) crossing and VDD-0.15 V). Afterwards `signoff sim signoff/caeladr.toml model --corner ff_hot --samples 0` read 124.9 ns against 120.9 ns (3.2 %) on the extracted core, and the loop bench 67.3 deg at ff_hot.
