# Offset across the input range

Design failures met while moving the nominal offset of the p-pair region back to its 0.9 V value, with their causes and fixes. The figures come from DC runs of the whole circuit on the schematic, at code 64 and without mismatch, at the corner named (benches/shift.sp, the same five operating points as the offset_shift row).

**Offset of -2 mV below 0.65 V at hot, fast corners.** With the first cut the offset at 0.15 to 0.5 V moved by 1.94 mV from its 0.9 V value at (ff, 1.62 V, 105 C) and by 1.98 mV at (fs, 1.98 V, 105 C), and by 1.27 mV at ff_hot, against 0.15 to 0.32 mV at -20 C and at tt. Device currents at (ff, 1.62 V, 105 C) showed the cause. In the p-pair region the bottom mirror xmn1/xmn2 carries the branch current plus half of the p pair's tail, 103 uA each against 32 uA with the n pair on, and the top cascodes carry the whole top current (57 uA) instead of what the n pair leaves (27 uA). The mirror, at W/L 4, needed 0.93 V of gate voltage and sat in triode at 0.39 V, so the 4.5 mV between bot_m and bot_p became a current error. The top cascodes had 0.12 to 0.15 V across them and passed the 50 mV between float_top and gp on to the top sources. Fix: the mirror is W 24 um, L 2 um (W/L 12, the gate area of 48 um2 against 36 um2 before), which keeps it saturated, and the top cascode bias xcp is L 2 um instead of 1.3 um, which lowers cascode_p and gives the top sources more headroom. The largest shift over the four locked corners and the seven crossings is now 0.40 mV (fs, 1.98 V, 105 C).

**Wider top cascodes cost phase margin.** Doubling xmp3/xmp4 to W 160 um brought the largest shift down to 0.38 mV, but the loop bench at ff_hot fell from 60.5 to 53.1 deg. The margin is lowest where the n pair carries the signal through top_p, whose pole moved down with the doubled source capacitance of xmp4. The cascodes stay at W 80 um. With the new mirror and cascode bias the loop bench gave 57.6 deg at ff_hot, and the Miller-return resistors xrmp/xrmn went from L 1 um to L 2 um (about 1 kOhm), which gave 60.8 deg at ff_hot and 167 ns of settling at ss_cold (`signoff sim signoff/caeladr.toml loop --corner ff_hot --samples 0` and `step --corner ss_cold`, schematic). Larger Miller capacitors (40 um by 40 um) gave 63.6 deg but 208 ns of settling at ss_cold, and were not kept.

**Longer top-cascode bias starves ss_hot.** xcp at L 3 um gave a smaller shift at the fast hot corners but moved the 0.9 V offset at ss_hot from -0.25 to -0.60 mV and its shift to 0.29 mV, a sign that the cascodes there had too little voltage. L 2 um is kept.
