.. ==========================================================================
.. mismatch.rst             Mismatch runs longer than CI's
.. ==========================================================================

Mismatch
========

1. Runs
-------

CI runs six fixed-seed mismatch samples of the offset bench at every corner
in both ranges. ``make mc SAMPLES=40 CORNER=tt RANGE=fast`` runs 40 and
prints the mean, sigma and worst sample of each row, with every sample
outside its limit (scripts/mc_summary.py). One 40-sample run at tt and one
at ss_hot, in both ranges, are to be recorded here.

2. Results so far
-----------------

The 40-sample runs at tt in both ranges were started and stopped after five
samples in the fast range, because sample 3 (extracted core) trimmed to
-3.92 mV from +5.01 mV. The cause was the series-connected trim DAC unit of
that commit (design notes, section 11). With the single unit that replaced
it, samples 1 to 3 at tt in the fast range trimmed to +0.08, -0.16 and
-0.15 mV from -3.47, -2.64 and +5.01 mV (``signoff sim``, extracted core).

The trim DAC bench's 12-sample runs at tt and ff_cold, both ranges, on the
present circuits gave the figures below (``signoff sim signoff/overhold.toml
trimdac --samples 12``, extracted core).

.. list-table::
   :header-rows: 1

   * - Row
     - Worst of 48 values, or of 4 for a statistic
     - Limit
   * - trim_range
     - 14.52 mV (ff_cold, fast, sample 12)
     - at least 13 mV
   * - trim_step
     - 0.605 mV (tt, slow, sample 2)
     - at most 0.8 mV
   * - trim_half
     - -0.480 (ff_cold, slow, sample 9)
     - -0.55 to -0.45
   * - trim_carry, 3 sigma about the mean
     - +0.199 (ff_cold, slow)
     - -0.25 to +0.25
   * - cm_error_codes
     - 15.5 mV (tt, fast, sample 12)
     - -25 to +25 mV

The 40-sample offset runs at tt and ss_hot in both ranges have not been made
on the present circuits, because the CPU time left went to the CI run. They
stay on signoff/pending under mismatch_record until they are.
