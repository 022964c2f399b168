.. ==========================================================================
.. crossings.rst            Block benches at the crossings of the ranges
.. ==========================================================================

Crossings
=========

1. Corners
----------

Each block's shortest bench is run once, outside CI, at the crossings that
the specification's supply, temperature and process ranges allow. The
corners are defined in benches/crossings.toml, and ``make crossings`` runs
them. The locked corners ss_cold and ff_cold_rc are used as they stand.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Passives
   * - ss_cold
     - ss
     - 1.7 V
     - -40 C
     - high R and C
   * - ff_hot_low
     - ff
     - 1.7 V
     - 125 C
     - low R and C
   * - ss_hot_low_rc
     - ss
     - 1.7 V
     - 125 C
     - low R and C
   * - ff_cold_rc
     - ff
     - 1.9 V
     - -40 C
     - high R and C
   * - sf_typical, fs_typical
     - sf, fs
     - 1.8 V
     - 27 C
     - typical

2. Results
----------

``make crossings`` ran in full on the circuits of commit 50a9b82 without
mismatch. The whole-hold benches (settling, loop, CMFB, start-up, trim DAC
and offset) simulated the extracted layout of the drawn core with the other
blocks as schematic transistors, and the bootstrap, clock generator,
comparator and trim logic benches, which hold no core, the schematic alone
(``signoff sim benches/crossings.toml`` with
``--samples 0``, the main run at ss_cold, ff_hot_low, ss_hot_low_rc and
ff_cold_rc and the skewed run at sf_typical and fs_typical, eight runs at a
time, 6 min 56 s of wall time and 45 CPU-minutes). Each bench ran in the
ranges that its rows name. scripts/mc_summary.py ``--by-corner`` wrote the
worst value of each row at each crossing into build/crossings/main.rst and
skewed.rst; the table below gives the worst over all the crossings at which
each row ran, read from those two tables. Every row was met at every
crossing. The settling rows come closest at ff_hot_low, where the fast
devices are hot and at 1.7 V and the loop is slowest (unity-gain frequency
57 MHz in the fast range against 72 MHz at ss_cold).

The settling errors at ff_hot_low below, 0.20 and 0.28 mV, were the held
value creeping after the hold through the bootstrap cell's charge PMOS, not
slow settling. The cell was mended after this run (design notes, section
23), and ff_hot_low is now a corner of signoff/overhold.toml, where the
settling_hot_low and model_hot_low rows hold it in CI: 0.0043 and 0.0019 mV
of settling error and model errors of 2.2 and 2.8 % in the fast and slow
ranges in the clean-clone CI run of commit 0689252 (extracted core). The
other figures below are of commit 50a9b82 and were not run again on the
later circuits.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Crossings
     - Worst (crossing)
     - Limit
     - Result
   * - settling
     - settling_fast
     - 4
     - 0.2034 mV (ff_hot_low)
     - at most 0.5 mV
     - met
   * - settling
     - settling_slow
     - 4
     - 0.2783 mV (ff_hot_low)
     - at most 0.5 mV
     - met
   * - settling
     - cm_error_fast
     - 4
     - 14.1 mV (ss_cold)
     - -25 to 25 mV
     - met
   * - settling
     - cm_error_slow
     - 4
     - 11.78 mV (ss_cold)
     - -25 to 25 mV
     - met
   * - settling
     - power_fast
     - 4
     - 1.173 mW (ff_cold_rc)
     - at most 3.5 mW
     - met
   * - settling
     - power_slow
     - 4
     - 0.3329 mW (ff_cold_rc)
     - at most 1 mW
     - met
   * - settling
     - switch_vgs
     - 4
     - 1.68 V (ff_cold_rc)
     - at most 1.8 V
     - met
   * - settling
     - gain_error
     - 4
     - -0.1171 % (ff_hot_low)
     - none %
     - reported only
   * - loop
     - loop_pm_fast
     - 4
     - 71.79 deg (ff_hot_low)
     - at least 60 deg
     - met
   * - loop
     - loop_pm_slow
     - 4
     - 75.78 deg (ff_hot_low)
     - at least 60 deg
     - met
   * - cmfb
     - cmfb_pm_fast
     - 4
     - 79.88 deg (ss_cold)
     - at least 45 deg
     - met
   * - cmfb
     - cmfb_pm_slow
     - 4
     - 81.1 deg (ss_cold)
     - at least 45 deg
     - met
   * - startup
     - startup
     - 4
     - 14.48 mV (ss_hot_low_rc)
     - -25 to 25 mV
     - met
   * - loop
     - loop_op
     - 4
     - 7.726 mV (ff_hot_low)
     - at most 10 mV
     - met
   * - cmfb
     - cmfb_op
     - 4
     - 7.73 mV (ff_hot_low)
     - at most 10 mV
     - met
   * - bootstrap_block
     - ron_input
     - 4
     - 82.03 ohm (ss_hot_low_rc)
     - at most 100 ohm
     - met
   * - bootstrap_block
     - ron_flip
     - 4
     - 82.56 ohm (ss_hot_low_rc)
     - at most 150 ohm
     - met
   * - bootstrap_block
     - ron_top
     - 4
     - 636.1 ohm (ss_hot_low_rc)
     - at most 5000 ohm
     - met
   * - bootstrap_block
     - ron_zero
     - 4
     - 454.3 ohm (ss_hot_low_rc)
     - at most 2000 ohm
     - met
   * - bootstrap_block
     - top_plate_dip
     - 4
     - 0.2214 V (ss_cold)
     - at most 0.3 V
     - met
   * - clockgen_block
     - phi1e_lead
     - 4
     - 0.8345 ns (ff_hot_low)
     - at least 0.5 ns
     - met
   * - clockgen_block
     - phase_gap
     - 4
     - 1.17 ns (ff_hot_low)
     - 1 to 3 ns
     - met
   * - comparator_block
     - comparator_decisions
     - 6
     - 0  (ss_cold)
     - at most 0 
     - met
   * - trim_logic_block
     - trim_logic_code
     - 4
     - 41  (ss_cold)
     - 41 to 41 
     - met
   * - settling
     - switch_vgs_margin
     - 4
     - 1.68 V (ff_cold_rc)
     - at most 1.75 V
     - met
   * - trimdac
     - trim_range_nominal
     - 6
     - 15.01 mV (ss_hot_low_rc)
     - at least 13 mV
     - met
   * - trimdac
     - trim_step_nominal
     - 6
     - 0.6707 mV (ff_cold_rc)
     - at most 0.8 mV
     - met
   * - trimdac
     - trim_half_nominal
     - 6
     - -0.5  (ss_cold)
     - -0.55 to -0.45 
     - met
   * - trimdac
     - trim_carry_nominal
     - 6
     - 0.02205  (fs_typical)
     - -0.25 to 0.25 
     - met
   * - trimdac
     - cm_error_codes_nominal
     - 6
     - 14.57 mV (fs_typical)
     - -25 to 25 mV
     - met
   * - offset
     - offset_tone
     - 2
     - -0.2851 mV (fs_typical)
     - -1 to 1 mV
     - met
   * - offset
     - offset_untrimmed_nominal
     - 2
     - 0.01081 mV (fs_typical)
     - -12 to 12 mV
     - met
   * - offset
     - offset_trimmed_nominal
     - 2
     - -0.3046 mV (fs_typical)
     - -1 to 1 mV
     - met

The offset bench at sf_typical and fs_typical ran without mismatch, so its
untrimmed offset is the circuit's own (4 and 11 uV) and its trimmed offset
(-0.29 and -0.30 mV) is where the search's last step leaves it, within half
a trim step of zero.
