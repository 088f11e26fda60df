Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation,
and a second time later for the DAC budget and the loop bench, then once more
after the first cut of the whole circuit and before the layout. Each finding below
gives the failing case, its severity, the fix now in the design or the reason for
none, and the test or run that covers it. "Pending" means the covering test is
listed in ``signoff/pending`` and is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The search keeps a bit while the output is high, so it ends anywhere in the
       last step. At ff_hot with a 0.28 mV step the residual sums to 0.64 to 0.78 mV.
     - serious
     - A rounding unit of one unit current flows into bot_m while ``cal`` is high and
       is dumped to vss otherwise, which moves the decision level by half a step.
     - calibrate bench (rows offset_residual and calibrated); logic bench case
       boundary, offsets a quarter step either side of all 127 code boundaries
       (row logic_bench).
   * - R2
     - Near weak inversion the slew rate is tied to the unity-gain frequency, so
       10 V/us was out of reach and the ss_hot settling estimate was 260 ns.
     - serious
     - Slew about 5 V/us, 9 MHz floor at ss_hot, no doublet above 0.05 %.
     - step bench (row settling, six steps at both ends and the middle); loop bench
       prints ugf_mhz.
   * - R3
     - ``start`` read as a level restarts the search every 80 us.
     - serious
     - A search starts only on a rising edge of ``start`` seen at two clock edges.
     - calibrate bench holds ``start`` high to the end and fails if ``cal`` rises
       again; logic bench case start_held, ``start`` high for 300 us after one
       search (row logic_bench).
   * - R4
     - With the input at 0.9 V the load holds a dead amplifier's output at the input.
     - serious
     - The start-up bench drives the input at 0.5 V.
     - startup bench (row startup) and the planted fault startup_open.
   * - R5
     - The load draws most current at ff_hot (95 uA at 0.15 V from a rail), not at
       ss_cold.
     - medium
     - The output devices are sized for ff_hot.
     - step bench at ff_hot (low and high steps) and transfer bench at ff_hot.
   * - R6
     - The trim span at ss_cold fell below the four-sigma floor.
     - medium
     - Typical span about +-13 mV, +-10 to +-17.5 mV at every corner; input
       transconductance at 0.9 V within 10 % of typical.
     - transfer bench prints span_mv and step_mv at every corner.
   * - R7
     - Transmission gates at mid-rail are weak at ss_cold and sit in the
       compensation network.
     - medium
     - Gates on lvt devices sized for their on-resistance at ss_cold.
     - loop bench at ss_cold with the gates in the loop.
   * - R8
     - A residue under about 10 uV leaves ``out`` near the inverter threshold, and a
       two-threshold bridge passes an unknown level.
     - minor
     - One bridge threshold at VDD/2, and the decision is a branch on ``cmp``.
     - calibrate bench (single-threshold bridge); logic bench case unknown_cmp, X
       and Z on ``cmp`` at one decision with the outputs checked for unknowns (row
       logic_bench).
   * - R9
     - The trim span grows with absolute temperature while the threshold mismatch
       does not, so a large trim drifts by more than 1 mV.
     - medium (stretch row)
     - Printed as a stretch row. A DAC current falling as 1/T against the tail has
       not been tried.
     - drift bench (row offset_drift).
   * - R10
     - A +-18 mV span cap gave a step above 0.28 mV; code 64 injects half a step; the
       two pairs have different slope factors.
     - minor
     - Span cap +-17.5 mV; the offset before trim is reported at code 64; tails and
       current switch ratioed for equal transconductance.
     - transfer bench span_mv; loop bench margins across the input range.
   * - R11
     - The residual budget counted half of the DAC carry gap, but the rounding unit
       fixes the decision level at half a nominal step, so a wide step leaves all
       of its gap. With a 0.20 mV gap the sum reaches 0.64 mV.
     - serious
     - The budget line is the whole gap, at most 0.10 mV at four sigma at every
       major carry and corner. The carry bench showed the first DAC (one
       W 1 um, L 20 um device a unit) at a sigma of 0.032 mV at ss_cold, so every
       unit is now two such devices in series, which gave 0.022 mV.
     - carry rows of signoff/trim_dac.toml, on a DC bench of the DAC alone with 64
       samples at every locked corner (first on a whole-circuit carry bench).
   * - R12
     - The loop bench probed only three input levels, while the transconductance
       peaks where the current switch hands over, between them.
     - medium
     - The loop bench sweeps the input from 0.15 V to VDD-0.15 V in 50 mV steps and
       prints the worst margin.
     - loop bench (row phase_margin).
   * - R13
     - Without mismatch and trimmed at 0.9 V, the offset at 0.15 to 0.5 V moved by
       up to 2 mV at the hot fast corners, and the start-up bench at (ff, 1.62 V,
       105 C) settled 2.06 mV from its input.
     - serious
     - The bottom mirror fell into triode when the p pair added its tail, and the
       top cascodes lost headroom when they carried the whole top current. The
       mirror is W 24 um, L 2 um and the top cascode bias is longer (see the design
       notes on the offset across the input range).
     - shift bench (row offset_shift, at most 0.5 mV at the locked corners and the
       crossings); startup row at the crossings.
   * - R14
     - Every operating point needs gmin stepping, so the loop bench takes about
       three times its CPU budget.
     - medium
     - Partly fixed. Two causes were in the bias block: its cascoded sinks driving
       diode loads, and a start-up device (W 1 um, L 1 um) that can sink 0.3 mA in
       a Newton iterate. The sinks lost their cascodes and xs1 is W 0.42 um,
       L 4 um, after which the bias, pairs, mode switches, DAC and kit buffers
       converge by Newton alone with the summing nodes held. In the whole circuit
       Newton's method still crawls (about 65000 iterations at tt and 0.9 V)
       through the summing stage's input-side branch, where the top source feeds
       the floating source and the bottom mirror's diode through two cascodes, so
       every operating point still falls back to gmin stepping. The third search
       of the summing notes cut that branch out with every gate but the top
       source's held at its solution: it converges at 4 of 10 pair currents at
       tt, and at all 10 only with the top source's gate held as well.
     - rows newton_summing and cpu_loop_bench in signoff/pending; the searches are
       in the design notes on the benches and on the summing stage.
   * - R15
     - A dummy column of the DAC with its middle diffusion floating extracts as an
       extra device, so LVS fails.
     - serious
     - Every diffusion of a dummy is contacted to the dummy's one net, in every
       drawn block.
     - lvs of trim_dac, input_pairs and summing in their own configurations; the
       planted fault dac_unit_miswired.
   * - R16
     - The layout, model, faults and crossings would take CI to 31 to 40 minutes.
     - serious
     - The analog configurations and the crossings run in parallel with the main
       sign-off, and the carry rows moved from 32 whole-circuit runs to a DC bench
       of the DAC alone.
     - CI time recorded in the run-time table of the design notes.
   * - R17
     - The carry-sigma row from eight samples flips on a new seed draw about one
       time in three.
     - medium
     - The carry rows run on the DAC's own bench with 64 samples at every locked
       corner, and the units grow when a row misses (W 8 um, L 20 um today).
     - carry rows of signoff/trim_dac.toml.
   * - R18
     - A fault on the phase margin never reruns the model bench, so it cannot show
       that it moves a figure of the model.
     - medium
     - The model bench prints the margin of its own fitted poles at the worst of
       three input levels under the row model_margin, and a second fault entry
       applies the same patch to it.
     - the planted faults miller_quarter (row phase_margin) and
       miller_quarter_model (row model_margin, 51.0 deg at ff_hot with the fault
       against 64.3 deg without it, `signoff sim signoff/caeladr.toml model
       --corner ff_hot` on a patched copy).
   * - R19
     - A configuration without the layout keys would simulate a drawn block's bare
       schematic, without its estimated wire loads or extraction.
     - medium
     - signoff/caeladr.toml and signoff/crossings.toml carry the same layout keys.
     - the rows of signoff/crossings.toml, on the extracted core.
   * - R20
     - The top cascodes are in triode at ff_hot (xmp4 keeps 0.07 V), so the summing
       stage gives 0.53 Mohm against its 1.35 Mohm row and the transfer deviates by
       1.29 mV there.
     - serious
     - The cascode gates follow the class-AB stack node, a replica of gp at the
       output pfet's density, through a diode at the cascode's density and a
       res_high_po shift carrying the bias core's current. Scratch operating
       points of the schematic keep every top source and cascode at least 27 mV
       above its saturation voltage at eleven corners and three inputs.
     - rows transresistance and transresistance_gn of signoff/summing.toml at the
       four locked corners (extracted); row linearity.
   * - R21
     - The bottom cascodes are near triode at ff_hot (xmn3 keeps 0.10 V).
     - serious
     - The same replica bias from the n stack, and the bottom mirror and cascodes
       at W 48 um (46 mV worst margin in the same scratch runs).
     - row transresistance_gn of signoff/summing.toml.
   * - R22
     - The class-AB replicas run at a fifth of the output devices' current density,
       so the output stage's current follows the input region.
     - medium
     - The stack replicas carry one output unit's share of the current, and the
       control devices run in weak inversion with replica units at their density.
     - row output_current_spread of the quiescent bench, at 0.3 V, 0.9 V and
       VDD-0.3 V with the load returned to the input, at every locked corner.
   * - R25
     - The DAC has no substrate tap, so its extraction has an untied substrate.
     - serious
     - A p+ tap ring around the n-well, tied to the vss shields of the output bus.
       The bus puts vss between bot_p and bot_m on a wider pitch.
     - lvs of trim_dac, whose extraction has the substrate on vss.
   * - R27
     - Block benches use ideal bias sources, held nodes, an ideal transconductor
       and 1 fF on every net.
     - serious
     - The summing, pairs and carry benches run their block inside the amplifier
       built from its leaves, fed by the bias block and loaded by the real next
       stage, with zero-volt meters between the blocks. The loop bench drives the
       mode and trim lines through the kit cells. The start-up bench has no
       shunt capacitance, which the one-device DAC units no longer need. The carry
       bench starts each operating point from node sets (row newton_summing).
     - the benches themselves; rows of signoff/summing.toml,
       signoff/input_pairs.toml (pending, real bias) and signoff/trim_dac.toml.
   * - R32
     - The phase margin falls to 58.7 deg at ff_hot and 55.7 deg at the
       (fs, 1.98 V, 105 C) crossing.
     - medium
     - Traced to the gain-bandwidth across the n-pair region, which rises by 44 %
       where the bias resistor and the MiM capacitors are both at their low corner
       while the output pole falls with mobility, and to the triode top cascodes.
       The cascode bias of R20, Miller return resistors at L 3 um, output
       devices of 13 and 10 units, the composite bias core and the bottom mirror
       back at W 24 um give 67.3 deg at ff_hot and 66.9 deg at that crossing
       (extracted core, CI run of 2026-12-20).
     - row phase_margin at the locked corners and the crossings.
   * - R37
     - The CPU table cannot be met with a second DAC on today's devices.
     - serious
     - Each DAC unit is one device. At W 2 um, L 20 um the unit current sigma was
       1.2 % at ss_cold against 0.70 % for the series pair, and at W 6 um the
       carry sigma at ss_cold missed its row on a new draw, so the units are
       W 8 um, L 20 um. Their gate line then settled too slowly after power-up for
       a calibration at ss_cold, so the reference has 60 units on 3 uA. The
       extracted DAC has 209 instances instead of 313, and every operating point
       of the carry bench converges from its node sets. With the merged netlists
       of R44 the CI total is met, while the loop and step benches still miss
       their CPU budgets, because every operating point of the whole circuit
       still needs gmin stepping (R14).
     - carry rows of signoff/trim_dac.toml with 64 samples; calibrate bench at
       every corner; the run-time table in the design notes (rows
       cpu_loop_bench and cpu_short_benches in signoff/pending).
   * - R38
     - The bottom mirror leaves saturation at ss_hot with the input low: xmn1 and
       xmn2 carry 90 uA, 21 to 22 mV below vdsat, because the cascode shifts
       were the core's current in res_high_po while the core was ndiff less pdiff,
       so the resistor corner stacked on the core's own. xmp4 had 13 mV at
       ff_hot_low and 22 mV at sf_hot.
     - serious
     - Every bias current is a voltage over res_high_po (R40), so a shift is a
       ratio of two resistors times a voltage of the core. The bottom mirror is
       W 28 um, L 1.25 um, the top cascodes W 180 um, the top sources and their
       bias units L 2.5 um, and both shifts are retuned (summing notes, section on
       saturation margins).
     - row saturation_margin (at least 50 mV) at the locked corners and the
       crossings: worst 53.8 mV (xmn1, 0.15 V, sf_hot), 58.2 mV
       at ff_hot among the locked corners (CI run of 2026-12-21).
   * - R39
     - At ss_cold the sink xbn2 under the top cascode bias sits 12 mV below vdsat,
       and xcp carries 0.53 uA instead of 2 uA.
     - medium
     - xcp sits in an n-well of its own, tied to its source stack_p, which takes
       its body effect out of the two gate voltages above the sink. xbn2 keeps
       62.5 mV at sf_cold, the thinnest corner (CI run of 2026-12-21).
     - row saturation_margin, which judges the bias branches.
   * - R40
     - The bias core rested on 132 kOhm of ndiff less 96 kOhm of pdiff, whose
       independent spreads no corner exercises: one sigma of the difference
       moved the current by 16 % up or 12 % down.
     - serious
     - Every reference current of the bias block is a voltage over res_high_po:
       a beta multiplier over 36 kOhm and a share of one gate voltage over
       480 kOhm, summed in the sink reference. The res corners move them
       together. Three references and a supply-compensated fourth were tried
       for the transconductance row (bias notes); the row misses at ss_cold and
       ss_hot, where the high res corner and the 1.62 V supply both lower the
       pairs' current, and stands in signoff/pending.
     - row pairs_gm of signoff/input_pairs.toml at every locked corner
       (pending at ss_cold and ss_hot); rows phase_margin, settling and
       linearity with the span at those corners; row startup at the locked
       corners and the crossings; row saturation_margin.
   * - R41
     - The output-current row reads the stage with the load returned to the
       input level, and its text did not say so.
     - minor
     - The row's text names the load condition.
     - row output_current_spread.
   * - R42
     - The transconductance row did not run at ss_hot.
     - medium
     - signoff/input_pairs.toml runs ss_hot.
     - row pairs_gm at ss_hot (pending, 0.371 mS against at least 0.441 in the CI run of
       2026-12-21).
   * - R43
     - The DAC's gate line was timed with W 6 um units, so with W 8 um units it
       was expected to settle at about 47 us, after bit 5 is decided at 45 us.
     - medium
     - A bench powers the whole circuit up on the calibrate bench's timing and
       steps the code along the largest codes the search can apply (64, 96,
       112 up to 127). At ss_cold the current is within a quarter step at code
       127 from 36.8 us on the composite core, and the row is met down to about
       2.33 uA of reference at ss_cold; xn20 carries more at the locked corners on
       the final bias (DAC notes, section on the gate line after power-up).
     - row dac_settling (at most a quarter step at every decision), at the four
       locked corners: worst 0.029 of a step at ss_cold, second decision (CI
       run of 2026-12-21).
   * - R44
     - CI in a fresh clone with an empty HOME on eight cores took 55.0 minutes
       and 396 CPU-minutes and failed: the crossings' loop bench at ff_cold_rhigh
       passed its 20-minute limit when 18 of its operating points fell from
       dynamic to true gmin stepping.
     - serious
     - The drawn blocks are simulated from Magic's extraction with parallel
       fingers merged into ``m=N mult=N`` instances (642 MOSFETs become 96), which
       ``make merged`` writes and every configuration names with ``extracted``.
       The loop and calibrate figures at tt and the block rows are unchanged to
       their printed digits, and the carry rows hold on their new draws.
       ``.option klu`` gains about 3 % on the merged netlists and is not used.
       No time limit was raised.
     - CI run of 2026-12-21 from a fresh clone: 14.5 minutes and 91.6
       CPU-minutes, the longest run 338 s against its 20-minute limit (run-time
       table in the design notes); the side-by-side runs on both netlists in the
       design notes on merged netlists; tests/merge.test.
