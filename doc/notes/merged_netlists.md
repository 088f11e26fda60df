# Merged extracted netlists

Magic's extraction writes every finger of a drawn block as its own instance, so the three drawn blocks gave 677 instances (642 MOSFETs) where their schematics have about 70 instance lines, and device evaluation was most of the time of every whole-circuit run. `make merged` runs `signoff extract` on each drawn block, with the configuration's `merged` variable set empty so that the block is extracted by Magic, and then tools/merge_fingers.tcl writes build/merged/CELL.spice. The first rule of this kind stopped at once, because `signoff extract` refuses a configuration whose `extracted` file does not exist yet. Fix: the block's configuration names the merged file through its `merged` variable, which the build sets empty for the extraction. Every configuration that simulates a drawn block names that file with `extracted` in its [[cell]] entry or its [library], and signoff matches it against the schematic before it simulates it. The block's own configuration still runs DRC and LVS on the layout, so the planted fault dac_unit_miswired is still caught by LVS of the layout (`signoff run signoff/trim_dac.toml --only faults`).

## Merge

Two fingers merge into one instance with `m=N mult=N` when their model, gate, bulk, W and L agree and their two diffusions lie on the same nets with the same junction area and perimeter on each, in either order of drain and source. `m` multiplies the device's currents and charges, junctions included. `mult` keeps the mismatch of N separate units, because the kit divides the sigma of its threshold draw by sqrt(l*w*mult). Fingers at the ends of a diffusion have other junction areas than the inner ones, so they stay apart. Wiring capacitors, resistors and dummies are copied as they are, and a line of no known element, a finger without one of its six parameters or a garbled number stops the merge with an error. tests/merge.test holds a known netlist and its merged form, checked line by line.

| Block | Extracted instances | MOSFETs after the merge |
|---|---|---|
| input_pairs | 161 | 21 |
| summing | 307 | 47 |
| trim_dac | 209 | 28 |

The schematics follow the same rule: every device written with `m` also carries `mult` of the same value (ip/output_stage.spice and ip/summing.spice), because a device with `m` alone carries the threshold draw of a single unit.

## Equivalence

Each run below was made with `signoff sim` on the merged netlists (the configuration as committed) and on Magic's netlists (the same configuration with its `extracted` keys taken out, or run with `-D merged=` for a block's own configuration), at tt without mismatch unless a row says otherwise. The loop and calibrate benches were also run with one drawn block merged at a time, and each of those three pairs printed the same figures as the runs below.

| Run | Merged netlists | Magic's netlists |
|---|---|---|
| loop, tt: worst margin, unity gain, gain at 10 Hz at the ends and at 0.9 V | 74.20 deg, 9.722 MHz, 65.40 dB, 88.64 dB | 74.20 deg, 9.722 MHz, 65.40 dB, 88.64 dB |
| calibrate, tt: code, offset before and after trim, calibration time | 64, 0.0026 mV, 0.0674 mV, 70.081 us | 64, 0.0026 mV, 0.0674 mV, 70.081 us |
| summing_gain (signoff/summing.toml), transresistance to gp at tt, ss_cold, ss_hot, ff_hot | 11.114, 27.657, 15.917, 4.4962 Mohm | 11.114, 27.657, 15.917, 4.4962 Mohm |
| summing_gain, transresistance to gn at the same corners | 6.3305, 6.6705, 2.6606, 4.0813 Mohm | 6.3305, 6.6705, 2.6606, 4.0813 Mohm |
| pairs_gm (signoff/input_pairs.toml), tt, ss_cold, ff_hot | 0.49262, 0.47586, 0.48166 mS | 0.49262, 0.47586, 0.48166 mS |

The post-processing logs of the loop and calibrate runs, which print the gain, unity-gain frequency and margin at each of the 31 input levels, are identical line by line.

The carry rows of signoff/trim_dac.toml draw their 64 mismatch samples from other numbers once the DAC has 28 instances instead of 209, so their figures differ sample by sample. Both sets hold (`signoff sim -j 2 signoff/trim_dac.toml dac_carry`, and the same with `-D merged=`):

| Row | Limit | Merged netlist | Magic's netlist |
|---|---|---|---|
| widest carry gap, tt | 0.4739 LSB | 0.3450 | 0.3464 |
| widest carry gap, ss_cold | 0.4604 LSB | 0.3914 | 0.3892 |
| widest carry gap, ss_hot | 0.3882 LSB | 0.2767 | 0.2784 |
| widest carry gap, ff_hot | 0.4275 LSB | 0.2956 | 0.2991 |
| sigma of the 63 to 64 gap, tt | 0.1185 LSB | 0.0793 | 0.0758 |
| sigma of the 63 to 64 gap, ss_cold | 0.1151 LSB | 0.0922 | 0.0879 |
| sigma of the 63 to 64 gap, ss_hot | 0.0970 LSB | 0.0650 | 0.0622 |
| sigma of the 63 to 64 gap, ff_hot | 0.1069 LSB | 0.0657 | 0.0629 |

## Run time

Wall time of single runs at tt on one core each, four runs side by side on the eight cores:

| Run | Merged netlists | Magic's netlists |
|---|---|---|
| loop | 129 s | 329 s |
| calibrate | 43 s | 133 s |
| loop, merged, `.option klu` | 125 s | |
| calibrate, merged, `.option klu` | 41 s | |
| dac_carry, 256 runs on two cores (signoff/trim_dac.toml) | 368 s wall, 659 s CPU | 746 s wall, 1411 s CPU |

KLU gains about 3 % on the merged netlists and breaks .noise, so the benches run without it.
