# summing layout

The summing stage is drawn by layout/summing.tcl, which Magic runs in batch to write build/layout/summing.gds (`make build/layout/summing.gds`). The script paints diffusion, poly, contacts and metal itself and uses none of the kit's generators. Finger sizes and counts are variables at the top of the script, and LVS holds them to ip/summing.spice.

## Floor plan

The block is a stack of rows, each centred on the same axis. A row holds diffusion islands, and each island is a run of fingers that share their source and drain strips. Every strip carries a metal1 column that runs down to the row's metal2 straps, one strap for each net of the row. The gates of an island, or of a run of islands with one gate net and one size, join in a poly bar over the row that is contacted along its whole length, and a metal1 riser at the end of the bar brings the gate down to its strap. A substrate or well tap with its own strap closes each row. Nets that reach more than one row run on vertical metal3 spines, with a via wherever a spine crosses a strap of its own net.

| Row, bottom to top | Devices | Fingers | Arrangement |
|---|---|---|---|
| n bias | xbn0 to xbn3, xcn, xsn1 | W 8 L 2, W 2 L 1, W 4 L 0.35 | one island of the mirror's twelve fingers, the cascode-bias replica and the stack |
| bottom mirror, two rows | xmn1, xmn2 | half-devices of two W 7 um, L 1.25 um fingers | ABBA over two rows, one dummy gate at each end of a row |
| bottom cascodes | xmn3, xmn4 | units of two W 6 um, L 1 um fingers | ABBA ABBA, touching units of one device in one island |
| Miller return | xrmp, xrmn | W 1.41 um, L 2 um | side by side, gp and gn on two straps at the upper heads |
| shift resistors | xrp1, xrp2, xrn1, xrn2 | W 0.35 um, L 19.4 um (p) and 40.8 um (n) | two pairs, lower heads joined on metal1, upper heads on their own straps |
| n class-AB | xsn2, xfsn, xabn | 33, 2 and 24 units of W 1 um, L 0.35 um | unit arrays under one gate bar |
| p class-AB | xsp2, xfsp, xabp | 29, 48 and 24 units of W 2 um, L 0.35 um | unit arrays under one gate bar |
| top cascodes | xmp3, xmp4 | units of two W 7.5 um, L 1 um fingers | ABBA repeated six times |
| top sources, two rows | xmp1, xmp2 | half-devices of twelve W 14 um, L 2.5 um fingers | ABBA over two rows, one dummy gate at each end of a row, an extra well tap under the first row |
| p bias | xbp0 to xbp3, xsp1 | W 16 L 2.5, W 4 L 0.5 | two mirror islands under one bar and the stack |
| top cascode bias | xcp | W 8 L 1 | one island in an n-well of its own, 1.45 um above the main well, tapped to stack_p |

The n-well covers the five p rows below the top cascode bias, whose own well keeps xcp's body on its source. A dummy gate shares the diffusion of the row's end, and its poly is contacted underneath to the rail strips on both of its sides, so source, drain and gate are all vdd (or vss) and LVS drops it. The eight dummies are the only devices that LVS leaves out.

Every row's tap runs 0.3 um past its diffusion, so that the far corners of the wide rows stay within the 15 um latch-up distance. The straps are 0.3 um wide on a 0.8 um pitch, and islands under one bar are 0.8 um apart. In the top rows the vdd strap lies between the top_m and top_p straps. The spines are 0.4 um wide (1 um for vdd and vss).

| Port | Layer | Where |
|---|---|---|
| vdd, vss | metal3 | spines at the left edge, on the p and n rows |
| top_p, top_m | metal3 | spines over the top sources and cascodes |
| bot_p, bot_m | metal3 | spines over the bottom mirror and cascodes |
| gp, gn | metal3 | spines from the cascode rows to the class-AB rows |
| ib_sump | metal3 | spine over the p bias row and the top sources |
| ib_sumn | metal2 | strap of the n bias row |
| mp, mn | metal1 | lower heads of xrmp and xrmn |

## Own row

benches/summing_gain.sp builds the whole amplifier from its blocks as a unity-gain follower at 0.9 V with code 64 and the converter load, and drives the mode and trim lines through the kit's buf_2 and inv_2 cells as the top level does. Zero-volt meters sit between the input pairs' drains and the summing nodes. An AC input of 1 V at 1 Hz through 1 kOhm gives a small differential error at the pairs, and the bench divides v(gp) and v(gn) by the differential current that the meters read (the current out of top_p less that out of top_m, plus the current into bot_m less that into bot_p). It prints rt_mohm (to gp), rt_gn_mohm (to gn) and output_gain (gp to out).

The open-loop gain budget at mid-range is 80 dB. Divided by the input transconductance at 0.9 V (0.5 mS at tt) and by the output stage's gain of 14.8 with the load at tt, it gives the limit of 1.35 Mohm for both rows.

| Corner | rt_mohm | rt_gn_mohm |
|---|---|---|
| tt | 10.63 | 6.50 |
| ss_cold | 10.96 | 4.36 |
| ss_hot | 14.44 | 5.13 |
| ff_hot | 4.85 | 1.67 |

The figures are from the extracted netlist (`signoff run signoff/summing.toml -j 2 --out build/s-sum`).

## Results

`signoff run signoff/summing.toml -j 2 --out build/s-sum` gives DRC clean in KLayout and in Magic's full rules, LVS matched, extraction passed, and a block area of 17936 um². Mismatch was not simulated, and the crossings were not run. The cascodes still have no dummies, so their end fingers are unbalanced as before.

The whole amplifier's phase margin and settling on the extracted core are in the results table of the README.

The extracted capacitance of the inner nets, from the layout as first drawn (top cascodes at W 160 um), against the estimated wire loads that the schematic carried:

| Net | Estimated wire load (fF) | Extracted, all couplings (fF) |
|---|---|---|
| top_p, top_m | 8 | 76, 72 |
| float_top | 10 | 46 |
| float_bot | 10 | 48 |
| gp, gn | 12 | 49, 27 |
| bot_p, bot_m | 8 | 18, 20 |
| cascode_p, cascode_n | 10 | 94, 50 |

Most of the extracted capacitance lies between a drain or source strip and the neighbouring gate poly, and between metal over the n-well and vdd. Coupling to vdd, vss and the bias nets loads a node, while coupling between top_p and top_m counts twice for a differential signal.

## Design failures

**Magic exits with status 0 after an error.** A Tcl error in a batch script stops the script, but Magic still exits with status 0, so make took a half-drawn or missing GDS as built. The script now deletes the old GDS first, runs every step under catch, and exits with status 1 and a message on any error, including problems reported while the GDS is written.

**The kit's generators draw at the origin.** The resistor generator resets the box to the origin before it draws, so both Miller resistors first landed on the bottom row and shorted it. The script now paints the resistor layers itself as the generator does (a body 0.16 um shorter than l and two 2.16 um contacted heads), and LVS reads the drawn length.

**Contacts lost on a 5 nm grid.** With a row centre off the 5 nm grid, each edge of a 0.17 um contact strip was rounded on its own, some strips came out 0.165 um wide, and the GDS writer reported no room for contacts in 24 places. Rows are now shifted by whole multiples of 10 nm.

**Ideal capacitors in the schematic.** The first LVS failed on the cw_* wire loads, which have no layout. They were removed from ip/summing.spice, and the extracted netlist now carries the wiring capacitance.

**Coupling between the top nodes.** With straps on a 0.6 um pitch and islands 0.3 um apart, top_p and top_m coupled by 19.4 fF, mostly where the top_m and top_p straps ran side by side along the top-source and cascode rows and where xmp3 and xmp4 islands met. The phase margin at ff_hot and 1.4 V input was 52.5 deg. A 0.8 um strap pitch, 0.8 um between islands, and the vdd strap placed between top_m and top_p cut that coupling to 8.2 fF and raised the margin to 52.8 deg.

**Phase margin at ff_hot after the sizes changed.** The layout was first drawn with the top cascodes at W 160 um, which gave 52.8 deg at ff_hot on the extracted netlist and 53.1 deg on the schematic. With the cascodes back at W 80 um and the Miller-return resistors at L 2 um, the script's finger width of the cascodes is 5 um and its resistor length 2 um, and the margin is met again (see the results table of the README).

**Latch-up distance on the wide top rows.** With the top sources at twelve fingers a half-device, the far bottom corners of the first top-source row lay just over 15 um from the nearest n-tap (LU.3). The taps now run past the diffusion, and a tap row sits under the first top-source row.

**Strap via on a narrow resistor head.** A via1 on the 0.25 um metal1 of a W 0.35 um resistor head lacked enclosure (via.5a). Each strap via on a shift resistor gets its own 0.4 um metal1 pad.

**Top cascode in triode at ff_hot (fixed by the cascode bias of the summing notes).** At ff_hot gp sits 0.51 V below vdd, which is all the output pfet needs at 105 C, while top_p sits 0.46 V below vdd. The cascode xmp4 then has a drain-source voltage of 0.04 V, the transresistance falls to 0.53 Mohm against the 1.35 Mohm of the row, and the row is missed at ff_hot. The whole amplifier shows the same loss: the loop bench's loop gain at 10 Hz and 0.9 V is 87 dB at tt, 88 dB at ss_cold and 64 dB at ff_hot on the schematic. Three attempts, each with `signoff sim signoff/summing.toml summing_gain --schematic` at ff_hot, tt and ss_cold and the whole circuit's step bench at (sf, 1.62 V, -20 C):

1. The top cascode bias xcp back at L 1.3 um, which raises cascode_p: 1.29 Mohm at ff_hot, still short, and it undoes the fix of the offset across the input range (design notes on the offset across the input range).
2. The output pfet and its stack replica xsp1 at L 0.7 um, which lowers gp: 1.49 Mohm at ff_hot and 60.0 deg of phase margin there, but the weaker pfet settles in 294 ns at (sf, 1.62 V, -20 C) against the 250 ns row.
3. Both at L 1 um: 3.97 Mohm at ff_hot, 58.8 deg, and 388 ns of settling at (sf, 1.62 V, -20 C).

These attempts were replaced by the cascode bias that follows the stack nodes, with which the row is met at every locked corner on the extracted netlist (see the own row above).
