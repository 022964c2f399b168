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

The table below gives the worst value of each row over the crossings that
were run, all on the schematic without mismatch. The comparator and trim
logic benches ran at commit 34e3fa1's circuits and logic for those blocks, which have
not changed since, and the bootstrap and clock generator benches at commit
8def47e's, also unchanged since (``signoff sim benches/crossings.toml`` with
``--samples 0`` at all six crossings). The tables per corner were written by
scripts/mc_summary.py ``--by-corner`` from those runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Worst
     - Limit
     - Result
   * - comparator_block
     - comparator_decisions
     - 0 at every crossing
     - at most 0
     - met
   * - trim_logic_block
     - trim_logic_code
     - 41 at every crossing
     - exactly 41
     - met
   * - bootstrap_block
     - ron_input
     - 82.3 ohm (ss_hot_low_rc)
     - at most 100 ohm
     - met
   * - bootstrap_block
     - ron_flip
     - 82.9 ohm (ss_hot_low_rc)
     - at most 150 ohm
     - met
   * - bootstrap_block
     - ron_top
     - 632 ohm (ss_hot_low_rc)
     - at most 5000 ohm
     - met
   * - bootstrap_block
     - ron_zero
     - 453 ohm (ss_hot_low_rc)
     - at most 2000 ohm
     - met
   * - bootstrap_block
     - top_plate_dip
     - 0.229 V (ss_cold)
     - at most 0.3 V
     - met
   * - clockgen_block
     - phi1e_lead
     - 0.646 ns (ss_cold)
     - at least 0.5 ns
     - met
   * - clockgen_block
     - phase_gap
     - 1.43 to 2.26 ns (ss_cold, sf_typical)
     - 1 to 3 ns
     - met

3. Not yet run
--------------

The loop, CMFB, start-up, settling and trim DAC benches at the crossings,
and the trim DAC and offset benches at sf_typical and fs_typical, have not
been run on the present circuits. A first ``make crossings`` was stopped
when the trim DAC's unit was changed (see the design notes, section 11), and
the CPU time left went to the CI run. They stay on signoff/pending under
crossings until ``make crossings`` has run in full.
