# input_pairs layout

The input pairs are drawn by layout/input_pairs.tcl, which paints diffusion, poly, contacts and metal directly and uses the kit's procedure only for the switch-level resistor. `make build/layout/input_pairs.gds` runs it in Magic and writes build/layout/input_pairs.gds. The block is four rows of fingers, stacked from top to bottom and flush right. Every row has its gate buses above it and its diffusion buses below it, all horizontal in metal 2, and a tap ring in local interconnect. Each finger reaches its bus on a straight metal 1 strap with one via. Vertical metal 3 tracks in a channel on the right join the buses of one net, and the resistor stands upright beside the channel.

| Row | Devices | Finger W, L (um) | Order |
|---|---|---|---|
| tails | xpr, xpt, xpv | 8, 1 | xpr, 26 fingers of xpt, xpv in one diffusion, sources at vdd |
| p pair | xpp (A), xpm (B), xps (C) | 10.5, 0.5 | ABCCBA five times, 20 fingers each, finger pairs around their drains, two dummies at each end |
| n pair | xnp (A), xnm (B) | 7.5, 0.5 | ABBA twice, 8 fingers each, two dummies at each end |
| mirror | xnd, xnt, xnv | 4, 1 (xnv 4, 2) | 25 fingers of xnd, then 21 of xnt, then xnv on its own diffusion |

The p rows sit in n-wells at vdd with n-tap rings, and the n rows have p+ guard rings at vss. The p pair and xps share one n-well. Every dummy has its gate and both diffusions on one net (vdd in the p row, vss in the n row), so LVS drops it. The resistor xrv (res_high_po, W 0.35 um, L 60 um) is drawn by the kit without a guard ring and takes its body from the substrate.

| Port | Layer |
|---|---|
| vdd, vss, inp, inn, ib_pair | metal 3 track |
| top_p, top_m, bot_p, bot_m | metal 2 bus |

The gate buses of the p row are ordered switch_gate, inp, inn, vdd from the devices outward, and those of the n row vss, inp, inn. Each input then has the other input on one side and a quiet net on the other in both rows, and the two inputs carry nearly equal capacitance.

| Net | Extracted (fF) | Former wire load (fF) |
|---|---|---|
| inp | 54.4 | 10 |
| inn | 56.0 | 10 |
| top_p, top_m | 14.8, 14.9 | 8 |
| bot_p, bot_m | 47.2, 48.0 | 8 |
| ib_pair | 50.5 | 10 |
| psource | 154.9 | 20 |

Most of bot_p and bot_m is the coupling between the drain straps and the neighbouring psource straps over the p fingers (29 fF each). The fingers share their drains, so the drain junctions are about half the area and perimeter that the schematic gives its single devices, which offsets part of that load.

## Transconductance

The bench benches/pairs_gm.sp holds top_p and top_m at vdd - 0.3 V and bot_p and bot_m at 0.37 V, feeds ib_pair from an ideal 2 uA sink in place of the bias block, and drives both inputs at 0.9 V through 1 kOhm. An AC analysis at 1 kHz with a differential input gives gm_ms, the n pair's current drawn from top_p less that from top_m plus the p pair's current into bot_m less that into bot_p, over v(inp) - v(inn). The sign was checked with DC operating points, inp 0.5 mV above and inn 0.5 mV below the common mode. At 0.9 V the n pair alone gave +0.496 mS and at 0.3 V the p pair alone gave +0.498 mS, and the AC figure at tt (0.501 mS on the schematic) equals the DC difference.

| Corner | Schematic (mS) | Extracted (mS) | Against tt |
|---|---|---|---|
| tt | 0.501 | 0.490 | |
| ss_cold | 0.497 | 0.474 | -3.2 % |
| ff_hot | 0.467 | 0.466 | -4.9 % |

The row holds gm_ms between 0.441 and 0.539 mS, 0.9 and 1.1 times the extracted tt figure, and is met at the three corners. With the ideal sink the tail current does not follow the PTAT current of the beta multiplier, so this row does not show the -23 % (ss_cold) and +26 % (ff_hot) that the block gives inside the amplifier.

The extracted figure at tt is 2.2 % below the schematic's, because the n pair carries 42.6 uA instead of 43.7 uA. The kit's models give the single W 208 um tail of the schematic 26.5 times the current of xpr, while 26 fingers of 8 um give exactly 26 times. The n mirror gives 0.840 either way.

## Phase margin

The loop bench was run on the extracted block with the other blocks as schematics, from a configuration that adds the layout key for input_pairs to the main one. With the summing stage of that time (top cascodes at W 160 um) it gave 52.4 deg at ff_hot against 53.1 deg for the schematic with its wire loads, so the drawn block costs about 0.7 deg. With the former summing stage the loop gave 60.5 deg with the schematic and 60.0 deg with the extracted pairs. The margin of the whole extracted core is in the results table of the README.

## Design failures

**Resistor drawn on top of the rows.** The kit's resistor procedure draws about the origin whatever the box, and the first script then selected and moved the finger rows that lay there along with the resistor. The rows now start 3.7 um right of the origin, and the resistor is drawn there and moved beside the channel.

**Tap rings of the wrong type.** The first script gave the n rows n-tap rings and the p rows p-tap rings. Magic reported n-diffusion farther than 15 um from a p-tap (LU.2) and n-well enclosure of the n-tap. The ring type now follows the row: p+ for n devices, n+ in the n-well for p devices.

**Unequal input capacitance.** With the p row's gate buses ordered inp, inn, switch_gate, vdd, inn coupled 9.9 fF to switch_gate and carried 66.5 fF against 55.8 fF on inp. The reordered buses give 56.0 fF and 54.4 fF.

## What was run

`signoff run signoff/input_pairs.toml` passes: DRC in KLayout and Magic, LVS (12 devices, 9 ports), extraction, and the gm row at tt, ss_cold and ff_hot. It takes about 21 s of CPU. The loop bench was run at the four locked corners as above. Mismatch, the other whole-circuit benches and the crossings were not run on the extracted block.
