# bias and input_pairs

Design failures met while sizing the bias and the input pairs in block simulations, with their causes and fixes. The figures in these notes come from block simulations of the schematic at the corner named, run while sizing, and not from the sign-off benches.

**Weak pull-up rejected by the ss model.** A start-up pull-up of pfet_01v8 at w=0.42, l=20 stopped ngspice at ss with "Pclm is not positive" (BSIM4 parameter check of that bin). The pull-up was widened to w=1.

**Length above the model range.** A single l=40 pull-up gave "could not find a valid modelname", because the kit bins end at l=20.2 um. Three l=20 devices in series are used instead.

**Core current 35 % high.** With two 40 um segments of res_high_po the core ran at 2.70 uA instead of 2.0 uA. The drop across the resistor was 73 mV against the 54 mV of UT ln 8 that pure weak inversion predicts, because xn1 is near moderate inversion. Each segment was lengthened to 53 um, which gives 2.01 uA at tt.

**ib_sumn 6 % low.** The pfet source was first drawn at l=8 with the same W/L as xp1 and delivered 6 % less current, because the pfet threshold depends on length. It is now an exact copy of xp1 (l=4).

**Start-up stayed on at high supply.** At ss_cold models with vdd raised to 1.98 V the output current rose by 31 %. The three-device pull-up then carried more than the 0.5 uA sense device xs2 could sink, so sense sat at 0.66 V and xs1 injected 0.3 uA into the core. xs2 is now a full copy of xn1, four times the worst pull-up current, and the current changes by 2.8 % from 1.62 to 1.98 V at ss_cold models.

**Tail reference too low with regular pfets.** pfet_01v8 needs 1.08 V (tt) to 1.17 V (ss_cold) of source-gate voltage at 2 uA, so a regular diode would put ib_pair below vdd-0.9 V and leave the cascoded sink in the bias without headroom at ss_cold. The reference diode and the tail are pfet_01v8_lvt.

**p pair off at the low rail at ff_hot.** With the p-pair body tied to its source the source-gate voltage at ff_hot was only 0.21 V at 60 uA, so with the input at 0.15 V the pair sources sat near the 0.3 V bottom nodes. The body now goes to vdd. The body effect lifts the source-gate voltage to 0.41 V at 0.15 V input and raises gm/Id by 5 to 30 %.

**Handover on the trim point.** With a 150 um switch resistor the switch level was 0.82 V and half the tail was diverted at 0.9 V, where the offset is trimmed. The resistor was cut to 60 um. Half the tail is now diverted at 0.62 to 0.72 V and 90 % by 0.83 V at every corner, so 0.9 V is served by the n pair alone.

**Unequal gm at the two ends.** A tail ratio of 30 and an n mirror of 0.7 gave 0.58 mS at the low end and 0.49 mS at the high end (tt). The tail ratio is now 26 and the mirror 0.84, which gives 0.49 to 0.55 mS over the range at tt.

**PTAT bias overcorrects the pair gm (not fixed).** The pairs work in moderate inversion, where gm/Id falls much less than 1/T. With the ideal 2 uA sink gm at 0.9 V stays within -15 % (ss_hot) to -1 % (ss_cold) of tt. With the beta multiplier, whose current goes as T/R, gm moves to -23 % at ss_cold and +26 % at ff_hot. A flatter current (roughly T^0.6/R) would bring both the gm and the ±30 % current target closer, but no resistor-based reference can hold gm within 10 % while res_high_po moves by -11 % to +19 % across the corners. The pairs bench, fed by the bias block inside the whole amplifier, reads 0.368 mS at ss_cold, 0.489 mS at tt and 0.622 mS at ff_hot on the extracted pairs (`signoff run signoff/input_pairs.toml`), with ib_pair at 1.52, 2.03 and 2.88 uA, so the row's 10 % window is missed at both extremes.

**Trailing comments broke netgen.** Netgen reads words after `$` or `;` on a device line as parameters. The size reasons were moved to comment lines above the devices.

**Testbench slips.** The `dc` command inside `.control` takes no brace expressions, so the sweep end is written out per corner. Vectors of an earlier plot need their plot prefix (`dc1.out1`). The first offset formula had a sign slip that showed as a -2 mV mean. Running with mismatch off (zero offset expected) exposed it.
