# Run times

CPU time of one run of each bench on one core, ngspice 45, with the input pairs, the summing stage and the trim DAC simulated from their extracted layouts. The figures are the wall time of each run folder inside `signoff run signoff/caeladr.toml` on eight cores with about seven runs sharing them, so they are close to CPU time; the step and calibrate figures were also timed alone with `/usr/bin/time` around `signoff sim signoff/caeladr.toml BENCH --corner CORNER --samples 0`.

| Bench | CPU time | Budget |
|---|---|---|
| calibrate | 102 s alone at tt, 127 s under load | 120 s |
| loop | 190 s | 30 s |
| step | 102 s alone at ss_cold | 30 s |
| quiescent | 36 s | 30 s |
| startup | 50 s | 30 s |
| shift | 19 s | 30 s |
| transfer | 75 s | 60 s |
| drift | 52 s | 60 s |
| dac_carry (DAC alone) | 5.2 s | none set |
| flow (OpenROAD, two threads) | 106 s alone (89 s of wall time) | 5 min |
| model | 137 s at tt with about six runs beside it, 163 to 182 s with nine | 180 s |
| logic (Icarus) | under 1 s | none set |

The model bench spends about 30 s on the operating points and AC analyses, about 100 s on the step bench's deck and about 20 s on the calibration-mode transient of the transistors. The model's own runs take under a second.

Three attempts to bring the step bench toward its budget on the extracted core, each on the step deck at tt on one core with other runs beside it, changed too little:

1. KLU against the sparse solver: 23.3 s and 24.6 s for the first 3 us of the deck, against 23.6 s with ngspice's default.
2. A largest time step of 5 ns in place of 2 ns: 71 s against 81 s for the whole deck, with the settling figure 0.1 ns shorter.
3. reltol 1e-4 in place of the project's 1e-5: 101 s against 81 s under a heavier load, with the same settling figure.

On the schematics the same benches took 22 s (calibrate), 63 to 110 s (loop), 24 s (step), 10 s (quiescent) and 14 s (startup). The extracted blocks hold 689 device instances against 400 in the schematics, because every finger and every unit of the drawn blocks is its own instance, and each time point costs about 2.3 times as much. The loop bench is over its budget on the schematic too, because every one of its 62 AC analyses needs gmin stepping (bench notes).

## Configurations

| Configuration | CPU time | Wall time | Run |
|---|---|---|---|
| caeladr (models, four locked corners, mismatch, two faults) | 112 min | 17.4 min on 8 cores, other runs beside it | `signoff run signoff/caeladr.toml` |
| crossings (models, seven crossings) | 65 min | 24 min on 8 cores, beside the trim_dac run | `signoff run signoff/crossings.toml` |
| trim_dac (analog, 64 samples at four corners, one fault) | 22 min | 22 min with `-j 1` | `signoff run -j 1 signoff/trim_dac.toml` |
| input_pairs (analog, three corners) | 0.4 min | 12 s | `signoff run signoff/input_pairs.toml` |
| summing (analog, three corners) | 0.4 min | 10 s | `signoff run signoff/summing.toml` |

The crossings figure leaves out 16 minutes of a start-up run at fs_hot that stalled before the start-up bench got its 1 fF on every net (bench notes).

The whole of CI (`bash .ci/run` in a fresh clone with an empty HOME, eight cores, every configuration side by side on its share of the cores) took 37.2 minutes of wall time and 237 CPU-minutes, against 30 minutes and 150 CPU-minutes. The main configuration on four cores was the last to finish. The overrun is listed in signoff/pending (rows cpu_loop_bench, cpu_short_benches and cpu_ci_total).
