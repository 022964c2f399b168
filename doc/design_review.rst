.. ==========================================================================
.. design_review.rst        Review findings and what covers each
.. ==========================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed before design work by readers who saw only the
specification and the plan. They worked concrete cases by hand, and each
finding below names the failing case, the fix and the test or run that covers
it. A second reading of the plan added cases S1 to S3. The Covered column says
whether that coverage runs in CI or was run once outside it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - At ss_cold an NMOS switch at 0.9 V has about 0.93 V of threshold
       against 0.8 V of drive, so plain flip, top-plate and zero switches
       open the loop or cannot reset their nodes.
     - Every mid-rail switch of the sampler is bootstrapped, referred to its
       driven terminal.
     - Runs in CI: bootstrap_block rows (on-resistance of each use at every
       corner), loop and settling rows at ss_cold.
   * - R2
     - high
     - A DAC unit mirrored from a fixed current gives a trim step that
       spreads 1.7 times over temperature and 2 to 6 times over the ranges.
     - The unit current comes from a full-size replica of the input pair
       driven by 10 uA across a poly resistor, so the step follows that
       voltage alone.
     - Runs in CI: trimdac rows (range and step at the hold input, every
       corner, both ranges) and the offset rows.
   * - R3
     - high
     - The hold-phase summing nodes and CMFB control node have no DC path,
       and a held value read from the sample's own window reads zero error.
     - AC and noise benches set their DC point through bench-only paths and
       print op_error_mv against a clocked copy. Held values are judged
       against the same sample after 2 us.
     - Runs in CI: loop, cmfb, noise and ota_loop print op_error_mv and an
       own row holds it to 10 mV; the measurement and the held-value error
       have known-answer tests in tests/test_measure.py, among them a
       planted slow-settling case (held_slow) whose second sample is
       still 0.8 mV short at the end of its hold and is read as such
       against its value 2 us later.
   * - R4
     - high
     - The DAC's standing 31.5 units per folding node move the CMFB control
       voltage by 9 to 39 mV unless vbcm carries the same current.
     - vbcm comes from a full-size replica of one OTA side that carries the
       pair's and the DAC's standing currents.
     - Runs in CI: cm_error rows in both ranges and the cmcode rows at codes
       0 and 63.
   * - R5
     - medium
     - Input switches that keep sampling in trim let a full-scale input
       disturb each decision.
     - clockgen holds sample low through trim.
     - Runs in CI: the offset_tone row, the offset bench with a 1.0 Vpp
       differential sine through the whole search, cut at a zero crossing
       after the last decision, trimmed offset within 1 mV at every corner
       in the fast range.
   * - R6
     - medium
     - A raw asynchronous reset released near a clock edge leaves the state
       and the bit counter a cycle apart.
     - trim_sar synchronizes rst_n (asynchronous assertion, synchronous
       release).
     - Runs in CI: the logic bench (logic_bench row) releases rst_n at 24
       phases of the clock, 0.1 ns either side of both edges among them,
       asserts it again at each clock edge of a search and checks the
       next search, the final code and the 41 clock edges to ready. The
       flow rows include recovery and removal in their slack.
   * - R7
     - medium
     - The input bootstrap at ff_cold raised its gate 1.9 V above the far
       terminal after a full-scale change.
     - The boost is 1.45 to 1.56 V, and switch_vgs_v is taken against the
       lower terminal over the whole run.
     - Runs in CI: switch_vgs rows at every corner with a full-scale step,
       from a probe that takes the largest of the seven gates over their
       lower terminals at each time point of the run; the probe has
       known-answer tests in tests/test_measure.py.
   * - R8
     - medium
     - Near 65 degrees of phase margin settling time jumps 23 % a degree.
     - The loop is designed well clear of 65 degrees.
     - Runs in CI: loop_pm rows (72.8 to 80.8 degrees), and the model rows,
       whose model carries the loop's two non-dominant poles.
   * - R9
     - medium
     - At 125 C the sampled noise alone is 93 uV, so the 150 uV stretch
       row is tight.
     - The noise budget is stated at ss_hot.
     - Runs in CI: the noise stretch row at every corner.
   * - R10
     - high
     - The locked rows imply about 170 runs and 250 CPU-minutes.
     - Six mismatch samples, short benches, faults on short benches.
     - Recorded in the README from the CI run.
   * - S1
     - high
     - In trim the outputs clip near 1.6 V and 0.2 V, and a zero switch
       boosted from the high one stands far above 1.8 V on the low one.
     - An unboosted lvt transmission gate closes first, and the boosted
       switch closes an RC delay later.
     - Runs in CI: the trim_switch_vgs row, the stress probe of the offset
       bench through the whole trim search at every corner in both ranges,
       over six mismatch samples whose untrimmed offsets take both signs;
       and hold_switch_vgs from power-up. bootstrap_block's trim case was
       also run once outside CI at every corner.
   * - S2
     - high
     - No bench measures settling with the extracted core.
     - The whole hold's configuration simulates the extracted core, so the
       settling rows need no second copy in the core's own.
     - Runs in CI: signoff/overhold.toml gives the ota cell its layout, so
       the settling rows in both ranges, and the hold, SFDR and offset rows,
       simulate the extracted core at every corner.
   * - S3
     - high
     - A top-plate switch too slow at ss_hot leaves memory of the previous
       sample that a self-referenced error cannot see.
     - hold and settling sample +FS after -FS and after +FS and judge both
       against the later one's 2 us value. The hold bench prints nothing
       unless ready is high.
     - Runs in CI: hold and settling rows, and known-answer tests of the
       held-value error with either sample the worse.

2. Review of the first cut and of the drawn core
------------------------------------------------

The first cut was reviewed after it ran, by reading its netlists and
waveforms and running cases that its benches left out (F1 to F5). The plan's
sections on the drawn core, the chip model, the logic and the flow were then
reviewed by one reader who saw only the specification and the plan (D1 to
D5).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - The half element sank half a unit from foldp while a code step moves
       a unit from foldp to foldn, so it shifted the output by -0.24 of a
       step. The search then ended between -0.76 and +0.24 of a step from
       the null, and the worst trimmed offsets sat on the negative side.
     - The half element sinks one whole unit from foldp. Every weight of
       the DAC is a multiple of one unit device.
     - Runs in CI: the trim_half row (-0.5 within 0.05, six mismatch
       samples, every corner, both ranges) and the offset rows. The ratio
       has known-answer tests in tests/test_trim_ratio.py.
   * - F2
     - medium
     - The step at the major carry spread with sigma 0.16 of a step at tt,
       against a quarter step at 3 sigma.
     - Units of 1.95 x 19 um, and the two upper bits decoded into three
       equal elements of 16 units, so half as many units change sides at
       the carry.
     - Runs in CI: the trim_carry row (3 sigma about the mean within a
       quarter step, six samples, every corner, both ranges). 12-sample
       runs at tt and ff_cold are recorded in the mismatch record, section 3.
   * - F3
     - medium
     - phi1e fell 0.07 to 0.26 ns ahead of phi1 against 0.5 ns, and the
       gap between phases was 0.39 to 0.51 ns against 1 to 3 ns.
     - An RC delay into an inverter in each arm of the non-overlap core,
       with phi1e taken ahead of it (design notes, section 13).
     - Runs in CI: the phi1e_lead and phase_gap rows of clockgen_block at
       every corner. The edge measurement has known-answer tests in
       tests/test_switch_margins.py.
   * - F4
     - medium
     - The boost capacitor's top plate fell 0.50 to 0.55 V below vdd as
       each switch opened and closed, forward-biasing the charge PMOS.
     - A charge PMOS as wide as the switch, the gate discharge held until
       phi has fallen, a stronger pg pull-up and a slow bottom-plate
       discharge.
     - Runs in CI: the top_plate_dip row of bootstrap_block (below 0.3 V,
       every corner).
   * - F5
     - high
     - At ff_cold_rc the top-plate switch's gate stood 1.823 V above topn
       after the track edge that followed a -FS sample.
     - The top-plate switches take half the boost capacitor, and phi1e
       rises ahead of sample so the top plates are held before the bottom
       plates step.
     - Runs in CI: the locked switch_vgs row at ff_cold_rc in both ranges,
       and switch_vgs_margin (50 mV under the rating at all five corners).
   * - D1
     - medium
     - An unlabelled ctrl takes another name in the flat extracted
       netlist, so the CMFB bench cannot reach it.
     - ctrl is labelled on metal in the top cell of the layout.
     - Runs in CI: the cmfb_pm, cmfb_op and loop_op rows of
       signoff/overhold.toml on the extracted core.
   * - D2
     - high
     - A hard slew limit and one non-dominant pole set from crossover and
       phase margin put the model's settling time 22 to 30 % away from
       the transistors', and the model lacked the charge-sharing jump at
       the flip edge.
     - The model's linear part is fitted to the loop bench's loop gain
       from a tenth of crossover to three times it, with two
       non-dominant poles. A tanh input stage hands slewing over to
       linear settling with a continuous slope, and the output jumps by
       the charge sharing measured on the transistors, at the time where
       it ends. A 20 mV step checks the linear part.
     - Runs in CI: the model_fast and model_slow rows at every corner,
       with the 20 mV step's error printed beside them. The slow range
       is within 5 %. The fast range misses at ss_cold (21.5 % short),
       where a pole-zero doublet near 40 MHz in the loop gain gives the
       transistors a slow tail that the fit with two non-dominant poles
       does not carry (design notes, section 19), and the row stays in
       signoff/pending.
   * - D3
     - high
     - A row on +0.5 or on the magnitude of the half-step ratio passes a
       half element of the wrong sign or on the wrong node.
     - The signed ratio is held to -0.5 within 0.05.
     - Runs in CI: the trim_half row, with known-answer tests of both signs.
   * - D4
     - medium
     - Rerunning the offset and settling decks at eight corner and range
       pairs for the model, and a second copy of the settling rows in the
       core's own configuration, add about 40 CPU-minutes.
     - The settling rows run once, in signoff/overhold.toml on the
       extracted core. The model bench runs the settling deck once, the
       loop deck with a four-clock lead-in and the trim DAC deck, and no
       offset deck.
     - The CPU time of each bench, the model bench's included, is
       recorded in the README from the CI run.
   * - D5
     - medium
     - Carry and half-step errors within their budgets still leave 0.85 of
       a step at a 0.9 mV step, and 0.15 fF of clock coupling imbalance
       onto the summing nodes adds 0.18 mV that the trim never sees.
     - Trim step at most 0.8 mV. The CMFB clocks run as complementary
       pairs that cross inp and inn, and outp and outn, symmetrically.
     - Runs in CI: the trim_step row with mismatch samples, and the
       offset_middle row (no mismatch, extracted core, within 0.1 mV at
       every corner in both ranges). The coupling of each clock net to inp
       and inn, and to outp and outn, was read from the extracted netlist
       and is equal to the 0.01 aF that Magic prints.
