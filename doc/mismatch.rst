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
at ss_hot, in both ranges, are recorded here.

2. Offset over 40 samples
-------------------------

``make mc SAMPLES=40 CORNER=tt RANGE=fast`` and the same at tt in the slow
range and at ss_hot in both ranges ran on the circuits of commit 50a9b82,
the whole hold with the extracted core, eight runs at a time (seeds 1 to 40
of ``signoff sim``). Each run also made the tone case once without
mismatch. The four runs took 586, 576, 514 and 544 s of wall time and 69,
66, 59 and 63 CPU-minutes. The figures below are scripts/mc_summary.py's
tables for the rows of each run's own range; the limits are the
specification's, 12 mV untrimmed and 1 mV trimmed, either sign.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Mean
     - Sigma
     - Worst (sample)
     - Samples outside the limit
   * - tt, fast range
     - untrimmed
     - +0.331 mV
     - 2.31 mV
     - +5.378 mV (38)
     - none
   * - tt, fast range
     - trimmed
     - -0.003 mV
     - 0.159 mV
     - +0.286 mV (35)
     - none
   * - tt, slow range
     - untrimmed
     - +0.314 mV
     - 2.43 mV
     - +5.612 mV (38)
     - none
   * - tt, slow range
     - trimmed
     - -0.021 mV
     - 0.170 mV
     - -0.351 mV (21)
     - none
   * - ss_hot, fast range
     - untrimmed
     - +0.319 mV
     - 2.28 mV
     - +5.299 mV (38)
     - none
   * - ss_hot, fast range
     - trimmed
     - -0.034 mV
     - 0.186 mV
     - -0.308 mV (27)
     - none
   * - ss_hot, slow range
     - untrimmed
     - +0.309 mV
     - 2.34 mV
     - +5.400 mV (38)
     - none
   * - ss_hot, slow range
     - trimmed
     - -0.046 mV
     - 0.178 mV
     - -0.323 mV (21)
     - none

No sample of the 160 lies outside a limit. The trimmed offsets take both
signs, with means within 0.05 mV of zero, and the worst trimmed offset,
0.35 mV, is about half a trim step, as a search that ends on the nearest
code leaves it. The peak gate-source voltage of the bootstrapped switches
through the trim search (trim_switch_vgs) was at most 1.559 V (tt, slow
range, sample 18) against 1.75 V. The tone case, a 1.0 Vpp differential
sine through the whole search, trimmed to -0.279, -0.296, -0.305 and
-0.328 mV in the same four runs.

3. Trim DAC over 12 samples
---------------------------

``signoff sim signoff/overhold.toml trimdac --corner tt,ff_cold --samples
12`` on the same circuits (extracted core, both ranges, 2 min 7 s of wall
time and 15 CPU-minutes) gave the figures below; no value lies outside its
row.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst of 48 values, or of 4 for a statistic
     - Limit
   * - trim_range
     - 15.15 mV (ff_cold, fast, sample 10)
     - at least 13 mV
   * - trim_step
     - 0.622 mV (tt, slow, sample 7)
     - at most 0.8 mV
   * - trim_half
     - -0.514 (ff_cold, slow, sample 1)
     - -0.55 to -0.45
   * - trim_carry, 3 sigma about the mean
     - +0.210 (ff_cold, slow)
     - -0.25 to +0.25
   * - cm_error_codes
     - 16.6 mV (tt, fast, sample 5)
     - -25 to +25 mV
