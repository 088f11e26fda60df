# Logic bench

The calibration search in rtl/cal_search.sv is checked by a self-checking testbench in Icarus, tests/logic/cal_search_tb.sv, which wraps the search in a behavioural model of the amplifier's decision. The search runs from a 100 kHz clock, and the inputs change on falling edges. Every failed check is counted and prints one line naming its case and numbers, and the run ends with the single line `failures = N`.

## Decision model

The drive-mode offset at trim code c is d(c) = offset - step (c - 64), with step = 0.23 mV (parameter step_mv), the middle of the 0.206 to 0.248 mV that the transfer bench measures across the corners. While `cal` is high the rounding unit adds half a step, and `cmp` is high when d(c) + step/2 is at or below zero, because the inverter reads a low output as a high level.

The search keeps the bit under test while `cmp` is low and clears it while `cmp` is high, which is what the branch on `cmp` in the RTL does. It therefore ends on the largest code whose d exceeds -step/2. That is the code whose d lies in (-step/2, +step/2], or code 127 or 0 when the offset lies beyond the span (64 steps, 14.7 mV in the model).

## Running it

`make logic` runs `verilator --lint-only -Wall` on the search, which is clean, and then the command bench benches/logic.tcl. Sign-off runs the same command bench as the bench `logic` in signoff/caeladr.toml, once, because the search has no analog corner. The command bench compiles with `iverilog -g2012 -Wall` from the file list tests/logic/cal_search_tb.f, runs vvp, and writes cal_search_tb.log in $SIGNOFF_DIR (build/logic when run by hand). The procedure logic::failures in tcl/logic.tcl reads the count from the log, and the command bench prints it as `failures = N`.

The command bench exits non-zero when iverilog or vvp fails or is missing, when its folder can't be written, and when the log holds no `failures` line, a garbled one or more than one. A run that stops at the testbench's 100 ms watchdog prints no count, so it fails as well. The file list sets the default timescale (1 us, 1 ns) for both sources, because the RTL has none and a timescale in the testbench alone makes Icarus warn.

## Cases

| Case | Stimulus | Checks |
|---|---|---|
| power_on_reset | rst_n low for two clocks from time zero | `cal` 0, code 64, `done` 0, no X or Z |
| boundary_K_low, boundary_K_high | for each of the 127 boundaries between codes K and K+1, offsets a quarter step either side | final code K and K+1, `cal` rising once and still high after the seventh edge from the request, `done` high after the eighth |
| end_high, end_high_far, end_low, end_low_far | offsets 1 mV beyond the centre of code 127 or 0, and +50 and -50 mV | codes 127 and 0 |
| start_held | `start` held high through a search and 300 us after it | one rise of `cal`, code and `done` unchanged in all 30 clocks |
| start_again | `start` dropped and raised again while `cal` is high | one search only, correct code, no search after it |
| start_at_reset | `start` high while rst_n is released, then 10 clocks | no search and reset outputs, then a correct search once `start` has been low |
| reset_in_search | rst_n asserted 2 us after the second decision, off the clock edges | reset outputs with no X or Z 1 us later and two clocks later, then a correct search |
| unknown_cmp_x, unknown_cmp_z | `cmp` forced to X, then Z, at the decision of bit 4 of a search at code 64 | `cal`, trim and `done` stay known, and the search ends on time. A following search gives code 64 |

## Results

| Run | Output |
|---|---|
| `make logic` on the search | lint clean, `failures = 0` (27.2 ms simulated) |
| `signoff sim signoff/caeladr.toml logic` | `logic tt: failures=0`, row logic_bench met |
| testbench on a copy with tests/faults/search_polarity.patch | `failures = 266` |
| signoff's fault check on search_polarity, alone | caught by spec:logic_bench: 266 (at most 0) at tt |

The fault search_polarity inverts the branch on `cmp`, so the search walks away from the nulling code, and most boundary cases and every case that checks a code fail. The fault check ran from a scratch configuration under build/ that holds only the logic bench, the logic_bench row and this fault, because `signoff run --only faults` on signoff/caeladr.toml would plant every fault and rerun every row without a fault.

No case fails on the RTL.

## Unknown cmp

The RTL reads an unknown `cmp` as low, because `if (cmp)` takes X and Z as false, so the bit under test is kept as if the output were high. The outputs stay known and the case passes. The testbench prints the result (`unknown_cmp_x: bit 4 kept, code 80`, the same for Z) because in that case the true decision clears the bit. In the circuit an unknown level comes only from a residue near zero, where a kept bit ends on the code just above the decision level and a cleared one on the code just below it, so either code lies about half a step from zero. The case runs on the RTL only, and a gate-level netlist was not simulated.
