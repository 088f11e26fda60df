# Run times

Wall time of one run of each bench inside the CI run of 2026-12-20 (`bash .ci/run` in a fresh clone with an empty HOME, on eight cores), with the input pairs, the summing stage and the trim DAC simulated from their extracted layouts. The main configuration ran on all eight cores and the other configurations beside it on four, so about twelve runs shared eight cores and each figure is about 1.5 times the run's CPU time. The times are taken from the first and last file of each run folder.

| Bench | Runs | Median | Longest | Budget (CPU, one core) |
|---|---|---|---|---|
| calibrate | 36 main, 7 crossings | 172 s | 216 s | 100 s |
| loop | 4 main, 7 crossings | 425 s (461 s at the crossings) | 733 s | 40 s |
| step | 4 main, 7 crossings | 176 s (196 s) | 208 s | 40 s |
| quiescent | 4 | 123 s | 134 s | 40 s |
| startup | 4 main, 7 crossings | 94 s (77 s) | 115 s | 40 s |
| shift | 4 main, 7 crossings | 42 s (35 s) | 77 s | 40 s |
| transfer | 4 | 116 s | 137 s | 60 s |
| drift | 8 folders, 32 samples | 87 s | 95 s | 60 s |
| model | 4 | 306 s | 378 s | 150 s |
| dac_carry (trim_dac configuration) | 256 | 4 s | 13 s | none set |
| flow (OpenROAD, two threads) | 1 | 151 s | 151 s | 5 min |

Every operating point and every AC analysis of the whole circuit still falls back to gmin stepping (row newton_summing of signoff/pending), which is most of the loop bench's time and much of the model, transfer, drift and shift benches'. The calibrate bench now stops at 110 us instead of 125 us, and the DAC units are one device each (209 extracted instances in the DAC instead of 313), but the wider summing devices and the larger DAC units and reference took back what that saved.

## Configurations

| Configuration | Checks | Wall time | Cores |
|---|---|---|---|
| caeladr (models, four locked corners, mismatch, model, logic and flow benches, four faults) | spec 1568 s, faults about 650 s | 37.3 min | 8 |
| crossings (models, seven crossings) | spec about 1600 s | about 27 min | 4, first in the second lane |
| input_pairs (analog, three corners) | spec and DRC under 1 min | under 1 min | 4, second lane |
| summing (analog, four corners) | spec and DRC under 1 min | under 1 min | 4, second lane |
| trim_dac (analog, 64 samples at four corners, one fault) | spec about 260 s, fault 10 s | about 9 min | 4, second lane |

The whole of CI took 37.9 minutes of wall time and 271 CPU-minutes (266.6 user, 4.3 system, from the shell's `times` at the end of .ci/run), against 30 minutes and 150 CPU-minutes. The sign-off part took 2247 s. On a machine with two cores the same work would take about 135 minutes, over CI's 120, so the overrun is listed in signoff/pending (rows cpu_ci_total, cpu_loop_bench, cpu_short_benches and cpu_model_bench).

Two earlier runs of the same day, before the model bench's time-out was raised to 10 minutes and before the bottom mirror went back to W 24 um, took 32.4 and 35.5 minutes and 237 and 252 CPU-minutes. In the second the model bench passed its old five-minute time-out at two corners under the shared load.
