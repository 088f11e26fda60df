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
| model | 175 s at tt on an idle machine, 169 to 182 s of wall time in CI with about nine runs on eight cores | 180 s |
| logic (Icarus) | under 1 s | none set |

The model bench spends 30 to 40 s on the operating points and AC analyses, about 100 s on the step bench's deck and about 20 s on the calibration-mode transient of the transistors. The model's own runs take under a second. Its time is therefore set by the step bench's deck, which is over its own budget for the same reason (attempts below), and the bench is listed in signoff/pending at the edge of its 180 s.

Three attempts to bring the step bench toward its budget on the extracted core, each on the step deck at tt on one core with other runs beside it, changed too little:

1. KLU against the sparse solver: 23.3 s and 24.6 s for the first 3 us of the deck, against 23.6 s with ngspice's default.
2. A largest time step of 5 ns in place of 2 ns: 71 s against 81 s for the whole deck, with the settling figure 0.1 ns shorter.
3. reltol 1e-4 in place of the project's 1e-5: 101 s against 81 s under a heavier load, with the same settling figure.

On the schematics the same benches took 22 s (calibrate), 63 to 110 s (loop), 24 s (step), 10 s (quiescent) and 14 s (startup). The extracted blocks hold 689 device instances against 400 in the schematics, because every finger and every unit of the drawn blocks is its own instance, and each time point costs about 2.3 times as much. The loop bench is over its budget on the schematic too, because every one of its 62 AC analyses needs gmin stepping (bench notes).

## Configurations

Times from the CI run of 2026-12-20 (`bash .ci/run` in a fresh clone with an empty HOME, every configuration side by side on its share of the eight cores).

| Configuration | Checks | Wall time | Cores |
|---|---|---|---|
| caeladr (models, four locked corners, mismatch, model, logic and flow benches, four faults) | spec 1720 s, faults 696 s | 40.3 min | 4 |
| crossings (models, seven crossings) | spec 1106 s | 18.5 min | 3 |
| trim_dac (analog, 64 samples at four corners, one fault) | spec 1332 s | 22.3 min | 1 |
| input_pairs (analog, three corners) | spec 16 s, DRC 14 s | under 1 min | 1 |
| summing (analog, three corners) | spec 16 s, DRC 13 s | under 1 min | 1 |

The whole of CI took 40.7 minutes of wall time and 213 CPU-minutes (208.6 user, 4.8 system), against 30 minutes and 150 CPU-minutes. The main configuration on four cores was the last to finish, 18 minutes after the crossings, whose three cores then stood idle. The overrun is listed in signoff/pending (rows cpu_loop_bench, cpu_short_benches and cpu_ci_total).

`make search-record` (1000 calibrations of the model, one core) took 8.9 minutes after that run.
