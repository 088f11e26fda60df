# Run times

Wall time of one run of each bench inside the CI run of 2026-12-21 (`bash .ci/run` in a fresh clone with an empty HOME, on eight cores), with the input pairs, the summing stage and the trim DAC simulated from Magic's extraction with their parallel fingers merged (build/merged, see the notes on merged netlists). The main configuration ran on all eight cores and the other configurations beside it on four, so about twelve runs shared eight cores. The times are taken from the first and last file of each run folder. The CPU column is one run at tt with `signoff sim -j 1 signoff/caeladr.toml BENCH --corner tt --samples 0` on an otherwise quiet machine (loop, step and quiescent side by side), or, where marked, the user time of `signoff sim signoff/caeladr.toml BENCH --corner tt` with nine benches side by side, divided by its runs.

| Bench | Runs | Median | Longest | CPU at tt | Budget (CPU, one core) |
|---|---|---|---|---|---|
| calibrate | 36 main, 7 crossings | 53 s (54 s at the crossings) | 68 s | 41 s (marked) | 100 s |
| loop | 4 main, 7 crossings | 185 s (91 s) | 338 s (ff_cold_rhigh) | 136 s | 40 s |
| step | 4 main, 7 crossings | 50 s (49 s) | 58 s | 43 s | 40 s |
| quiescent | 4 | 28 s | 39 s | 35 s | 40 s |
| startup | 4 main, 7 crossings | 25 s (16 s) | 28 s | 34 s (marked) | 40 s |
| shift | 4 main, 7 crossings | 8 s (4 s) | 10 s | 23 s (marked) | 40 s |
| transfer | 4 | 36 s | 40 s | 45 s (marked) | 60 s |
| drift | 8 folders, 32 samples | 33 s | 39 s | 28 s (marked) | 60 s |
| model | 4 | 90 s | 110 s | 90 s (marked) | 150 s |
| dac_carry (trim_dac configuration) | 256 | 2 s | 6 s | | none set |
| flow (OpenROAD, two threads) | 1 | 126 s | 126 s | | 5 min |

Every run finished within half of its time limit: the longest, the crossings' loop run at ff_cold_rhigh, took 338 s against 20 minutes. The loop and step benches still miss their CPU budgets (rows cpu_loop_bench and cpu_short_benches of signoff/pending), because each of their operating points falls back to gmin or source stepping (row newton_summing). At ff_cold_rhigh two AC operating points of the loop bench fall through gmin and source stepping to a transient operating point.

The noise bench, added after that CI run, took 22.2 s of CPU at tt (21.3 s user, 1.0 s system, `/usr/bin/time -v signoff sim signoff/caeladr.toml noise --corner tt --samples 0 -j 1`) against a budget of 40 s. ngspice itself took 6.0 s of it for three operating points, the noise analysis and two AC analyses, and the post script 0.25 s; the rest is signoff's preparation of the run. The same command took 18.3 s at ss_cold, 26.9 s at ss_hot (source stepping at each operating point) and 19.1 s at ff_hot.

## Configurations

| Configuration | Checks | Wall time | CPU time | Cores |
|---|---|---|---|---|
| caeladr (models, four locked corners, mismatch, model, logic and flow benches, four faults) | spec 589 s, faults 234 s | 824 s | 55.7 min | 8 |
| crossings (models, seven crossings) | spec 520 s | 520 s | 23.2 min | 4, first in the second lane |
| input_pairs (analog, three corners) | spec and DRC 6 s | 6 s | 0.2 min | 4, second lane |
| summing (analog, four corners) | spec and DRC 10 s | 10 s | 0.5 min | 4, second lane |
| trim_dac (analog, 64 samples at four corners, one fault) | spec 174 s, DRC 36 s, fault 11 s | 185 s | 11.2 min | 4, second lane |

The CPU time of each configuration is the user and system time of its `signoff run`, which .ci/run prints beside its verdict. The second lane ended about 100 s before the main configuration.

The whole of CI took 14.5 minutes of wall time and 91.6 CPU-minutes (89.5 user, 2.1 system, from the shell's `times` at the end of .ci/run), within 30 minutes and 150 CPU-minutes. The sign-off part took 824 s. On a machine with two cores the same work would take about 46 minutes.

The CI run of 2026-12-20, before the merge, took 37.9 minutes and 271 CPU-minutes, and a run of the same commit in a fresh clone took 55 minutes and 396 CPU-minutes and failed when the crossings' loop run at ff_cold_rhigh passed its 20-minute limit.

A second CI run of the same day, from a fresh clone of the commit that adds only documents and a shorter branch of the merge script to the first, took 14.7 minutes and 92.6 CPU-minutes with the same verdicts. Its configurations took 838 s (caeladr), 528 s (crossings), 10 s (input_pairs), 12 s (summing) and 190 s (trim_dac), and its longest run was again the crossings' loop run at ff_cold_rhigh, 347 s.

A third CI run of the same day, from a fresh clone of the commit that adds the third Newton search of the summing notes (documents and the pending list only; circuits, benches and configurations as in the first two), took 17.7 minutes and 108.3 CPU-minutes (105.8 user, 2.5 system) with the same verdicts. Its configurations took 1006 s and 65.2 CPU-minutes (caeladr), 610 s and 27.4 (crossings), 11 s (input_pairs), 14 s (summing) and 224 s and 13.5 (trim_dac). Its longest run was the crossings' loop run at ff_cold_rhigh, 420 s against 20 minutes, and the main configuration's loop run at ff_hot took 336 s. On two cores its CPU time alone would take about 54 minutes.

## After the bias moved to one resistor kind

The last CI run of 2026-12-21, from a fresh clone of the commit with the bias block on res_high_po, the saturation margins of the summing stage and the noise, saturation and DAC-settling benches (fe4837d, `HOME=... bash .ci/run`, eight cores), took 19.0 minutes (1141 s) and 125.6 CPU-minutes (123.1 user, 2.5 system), within 30 minutes and 150 CPU-minutes. On two cores its CPU time alone would take about 63 minutes.

| Configuration | Wall time | CPU time | Cores |
|---|---|---|---|
| caeladr | 1092 s | 76.0 min | 8 |
| crossings | 746 s | 32.6 min | 4, first in the second lane |
| input_pairs (now four corners) | 11 s | 0.6 min | 4, second lane |
| summing | 17 s | 0.9 min | 4, second lane |
| trim_dac | 239 s | 14.6 min | 4, second lane |

Wall time of the new benches and of the longest ones in that run, from the first and last file of each run folder:

| Bench | Runs | Median | Longest | CPU at tt, one core | Time limit |
|---|---|---|---|---|---|
| noise | 4 | 18 s | 23 s | 22.2 s | 30 min |
| saturation | 4 main, 7 crossings | 11 s (5 s) | 14 s | 18.8 to 21.0 s | 5 min |
| dac_settle | 4 | 40 s | 46 s | 29.5 s | 30 min |
| loop | 4 main, 7 crossings | 222 s (195 s) | 445 s (ff_cold_rhigh) | | 20 min |
| model | 4 | 130 s | 149 s | | 10 min |
| transfer | 4 | 65 s | 75 s | | 5 min |

Every run finished within half of its time limit; the longest, the crossings' loop run at ff_cold_rhigh, took 445 s against 20 minutes. The CPU figures at tt come from `/usr/bin/time` on `signoff sim -j 1 signoff/caeladr.toml BENCH --corner tt --samples 0`, run while the benches were built, at a load of one to four.
