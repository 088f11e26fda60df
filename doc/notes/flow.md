# Flow of the search logic

The calibration search (rtl/cal_search.sv) is synthesised, placed and routed by the stock OpenROAD flow scripts in $FLOW_HOME on sky130_fd_sc_hd (platform sky130hd). flow/run.tcl runs the flow to the finished design in a folder of its own, reads the flow's reports and prints the three figures that the rows setup_slack, hold_slack and route_violations judge. `make flow` runs it into build/flow, and the sign-off bench `flow` runs it in its own run folder. Each run starts from an empty folder.

## Settings

| Setting | Value |
|---|---|
| die | 60 by 60 um |
| core | 5.52, 5.44 to 54.28, 54.4 um (2387 um2), corners on the site grid |
| utilisation | 39 % of the core with tap cells, placement density 0.5 |
| synthesis | Yosys with read_slang, area mapping (ABC_AREA), typical Liberty |
| corners | slow and fast, below |
| clock | 10 us on `clk`, propagated after the tree is built |
| port delays | at most 2 us (a fifth of the period) and at least 0, on every input and output |
| driver and load | sky130_fd_sc_hd__buf_2 on the inputs, 10 fF on the outputs |
| derate | 0.95 early and 1.05 late, on cells and nets |
| hold margin | 0.1 ns (HOLD_SLACK_MARGIN) |
| threads | 2 (NUM_CORES) |

| Corner | Liberty | Process, supply, temperature |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | ss, 1.60 V, 100 C |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | ff, 1.95 V, -40 C |

The kit has no standard-cell Liberty at 1.62 V and 105 C or at 1.98 V and -20 C, so the nearest views are used. The clock, port delays, driver, load and derate are set in flow/cal_search.sdc, and the flow carries them to its final SDC.

## Figures

The figures below are from `signoff sim signoff/caeladr.toml flow`, which met all three rows. `make flow` printed the same figures, and the routed database had the same hash in both runs.

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow | 7997.65 ns | 0.558 ns |
| fast | 7999.25 ns | 0.182 ns |

| Printed figure | Value |
|---|---|
| setup_slack_ns | 7997.6509 |
| hold_slack_ns | 0.1822 |
| violations | 0 |

Setup and hold include the recovery and removal checks of `rst_n`. The setup slack is the period less the 2 us output budget and a few nanoseconds of logic. The worst hold path runs from `cmp`, with its input delay of 0, to `trim[6]` at the fast corner. The violations are the DRC markers left by the last pass of detailed routing (0) plus the nets flagged by the antenna check after it (0).

The finished block holds 123 cells in 938.4 um2: 17 flip-flops, 56 logic cells, 3 clock buffers and a clock inverter, 16 buffers and delay cells added by timing repair, and 30 tap cells. Fill cells are not counted. The run took 89 s of wall time and 106 s of CPU time.

The flow's LVS (`make lvs`, which fails as installed) and its KLayout DRC were not run, and the GDS that the finish step writes is not checked in this configuration.

## Problems met

**Flow tools not found.** The flow scripts look for openroad, sta and yosys in their own tools/install folder, which is empty in this installation. flow/run.tcl passes the tools on PATH as OPENROAD_EXE, OPENSTA_EXE and YOSYS_EXE.

**No period for ABC.** The flow reads the period that it gives ABC from an SDC line with a literal number, and flow/cal_search.sdc sets it through a variable, so synthesis first ran with no delay target. Synthesis now maps for area, which suits a 10 us period. The block went from 944.7 to 938.4 um2, and the hold slack from 0.146 to 0.182 ns.

**Slack of each corner.** The metrics of the finish step give only the worst slack over both corners. This OpenSTA also calls corners scenes, so report_worst_slack has no corner option. flow/corners.tcl, run by the finish step as POST_FINAL_REPORT_TCL, writes OpenSTA's slack table of every path group for each corner and check into 6_corner_slack.rpt, and the worst is picked from that.

**Core snapped.** A core of 5 to 55 um was moved onto the site grid by the floorplan with warning IFP-0028. The core corners are now given on the grid of 0.46 by 2.72 um.

**Writes into the flow's tree.** `make -C $FLOW_HOME` runs every tool from inside $FLOW_HOME. After each run a search for files newer than the run's start found nothing under $FLOW_HOME or $PDK_ROOT, so every output lands under the work folder that is passed as WORK_HOME.
