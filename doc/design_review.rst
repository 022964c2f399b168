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
     - Runs in CI: the model_fast and model_slow rows at every corner and
       model_hot_low at ff, 1.7 V, 125 C, with the 20 mV step's error
       printed beside them. The fast range missed at ss_cold until the
       CMFB branch of G1 was taken out of the hold (design notes, section
       19).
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

3. Review of the drawn core, the model, the logic and the flow
--------------------------------------------------------------

The landed design, with the drawn core in both configurations, the chip
model, the trim logic with its flow and the datasheet, was reviewed by
reading its netlists, RTL, layout script and documents, with diagnostic runs
in a copy of the project and cases that the benches left out. The table
gives each finding with its fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - high
     - In hold each output carried a 98 fF CMFB refresh capacitor through
       two phi2 lvt transmission gates, about 31 and 10 kohm at ss_cold, a
       branch of about 4 ns that put a pole-zero pair at 39 to 42 MHz under
       the loop's 72 MHz crossover. It left a 3 to 4 ns settling tail and
       the model's 21.5 % miss at ss_cold in the fast range.
     - The refresh capacitors share charge in track and are refreshed in
       hold, so no switched branch loads the outputs in hold, and the core
       is redrawn to match. ctrl then floats in hold, so the clock lines
       are nested to couple alike onto it, and the benches with clocked
       copies run at reltol 1e-4 (design notes, sections 19, 21 and 22).
     - Runs in CI: model_fast and model_slow at every corner, cmfb_pm,
       cmfb_op, loop_op, startup and cm_error rows. The loop bench at
       ss_cold was fitted with and without a zero-pole pair before and
       after (design notes, section 19): the pair moved from 39 and 42 MHz
       to 412 and 490 MHz, above three times crossover.
   * - G2
     - medium
     - trim_sar's SETTLE and DONE never cleared trim, zero or strobe, and
       DONE had no exit, so flops that woke in SETTLE with trim set and
       rst_n high raised ready after two clocks while the hold stayed in
       trim. Synthesis had also recoded the state register one-hot, which
       left 58 wake-up encodings without an exit.
     - Every state drives every output, SETTLE and DONE hold trim, zero
       and strobe low, an empty trial bit ends the search, and the state
       register keeps its binary encoding through synthesis. The pin table
       requires rst_n low while vdd and clk come up.
     - Runs in CI: the logic_wake row (the wake-up test starts from each of
       the 8 encodings with rst_n high and counts clocks with ready and
       trim both high, 0), with known-answer tests on two faulty copies of
       trim_sar in tests/test_logic.py (715 and 1536 clocks).
   * - G3
     - medium
     - The flow's fast corner was ff_100C_1v95, but ff_n40C_1v95 is faster
       (dfrtp_1 clock-to-q 0.176 against 0.188 ns). There the routed
       layout's hold slack was 0.0916 ns, under the flow's 0.1 ns margin.
     - The fast corner uses ff_n40C_1v95 and the flow repairs hold there.
     - Runs in CI: the five flow rows. doc/flow.rst gives the views and
       the figures.
   * - G4
     - low
     - The datasheet's loop-gain plot came from the model bench's
       four-clock loop deck, and the README's status column said 'on the
       schematic' for rows that simulated the extracted core, the model and
       the routed logic.
     - The loop bench writes its loop gain and the plot is drawn from it.
       The README's table names the netlist of each row.
     - The datasheet and README tables regenerated from the clean-clone CI
       run, with known-answer tests of both generators in
       tests/test_datasheet.py and tests/test_results_table.py.
   * - G5
     - medium
     - The output common-mode error was 9 to 14 mV at the middle code and
       16 to 18 mV at codes 0 and 63, against the plan's 10 mV budget.
     - The vbcm replica repeated the schematic's 20 um and 10 um units
       while the drawn core splits them into 10 um and 5 um fingers, which
       the kit's width-binned models give several percent more or less
       current. ota.sp lists every finger as drawn and the replica repeats
       those units (design notes, section 20).
     - Runs in CI: the cm_budget (code 32) and cm_codes_budget (codes 0
       and 63, six mismatch samples) rows at the 10 mV budget, every
       corner, both ranges.
   * - G6
     - medium
     - At ff, 1.7 V, 125 C with low resistance and capacitance the held
       output crept after the hold: 0.279 mV of settling error in the slow
       range and 0.20 mV in the fast range, and the model's settling time
       80 % short in the slow range.
     - The charge PMOS of the bootstrap cell leaked the flip switches'
       boost from the OTA outputs through the hold. It is now 0.18 um long
       and a quarter wider than the switch (design notes, section 23).
     - Runs in CI: that crossing is a corner of signoff/overhold.toml, held
       by the settling_hot_low and model_hot_low rows in both ranges.
   * - G7
     - medium
     - The phase margin was unwrapped from the lowest frequency, where the
       loop bench's operating-point network turns the phase. At 12 uA of
       bias at ff_cold it read 432 degrees for a true 72, and a true 30
       degrees would have read 390 and passed.
     - The margin is read from the phase at crossover wrapped into one
       turn, and a loop that leads there gets no figure. The loop bench
       sweeps from 10 Hz, where its network leaves the loop gain at its DC
       value, and says in a comment that the network still turns the phase
       a whole turn between 1 and 100 kHz. The model bench's own margin
       reads the phase the same way.
     - Runs in CI: known-answer tests in tests/test_measure.py and
       tests/test_model_measure.py (a loop turned a whole turn at low
       frequency, with a true margin of 72 and of 31 degrees, and a loop
       that leads at crossover), and the loop, cmfb and ota_loop rows.
   * - G8
     - low
     - On a clean clone ``make datasheet`` after ``make test`` stopped,
       because it named its run from the README's results table, which
       names an earlier run.
     - The datasheet names its run from the checkout (commit, and the date
       of the sign-off run) and refuses a run older than that commit.
     - Run on the clean clones of the CI runs of commits 0689252 and
       71c5891, right after make test, with no option: each time it wrote
       doc/datasheet.rst and its plots from that run (README, section 2).
       Known-answer tests of the run's name in tests/test_datasheet.py.
   * - G9
     - medium
     - rst_n two clocks after a 200 ns ramp, trim DAC starting: offset
       outside ±1 mV (ff, 125 C, fast; extracted core).
     - rst_n rises at least 1.53 us after power-up starts.
     - Not in CI; benches ramp over 1 us.
