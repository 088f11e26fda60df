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
     - Not fixed. No net lacks a DC path and no second solution was found. Three
       attempts (tolerances, node sets, other ratios of the class-AB devices) are
       recorded in the design notes on the benches.
     - run-time table in the design notes; row cpu_loop_bench in signoff/pending.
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
     - The carry rows run on the DAC-alone bench with 64 samples at every locked
       corner.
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
