.. ==========================================================================
.. flow.rst                 Trim logic through the stock OpenROAD flow
.. ==========================================================================

Trim logic flow
===============

1. Implementation
-----------------

trim_sar is placed and routed by the stock OpenROAD flow (ORFS) of the
sky130hd platform. flow/run.py runs the flow with flow/config.mk and the
constraints in flow/trim_sar.sdc, then reads the routed layout with OpenSTA
and prints five figures. Only trim_sar is synthesized, and the co-simulation
wrapper in the same source file is left out. ``make sta`` runs the flow at the
5 MHz clock into build/flow, ``make sta CLOCK_PERIOD=10`` at another period
in ns, and ``make sta-sweep`` at each period of STA_PERIODS in a folder of
its own under build/flow/sweep. The sign-off bench flow runs the same script
on one thread in its own run folder.

The flow repairs the layout and the figures are read at the two corners of
the kit's Liberty that the table gives. The kit has no view at the
specification's 1.7 V and 1.9 V, so the slow corner takes the slowest view at
1.60 V, the nearest supply below, and the fast corner the fastest view at
1.95 V, the nearest above. Both are cold views. At 1.95 V the cold view is
faster than the hot one (sky130_fd_sc_hd__dfrtp_1 clock-to-q 0.176 ns
against 0.188 ns), so hold is repaired and judged there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Supply
     - Temperature
   * - slow
     - sky130_fd_sc_hd__ss_n40C_1v60
     - 1.60 V
     - -40 C
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - 1.95 V
     - -40 C

A derate of 5 % (0.95 early, 1.05 late) is applied to cells and nets at both
corners. The clock carries an uncertainty of 0.2 ns for setup and 0.05 ns for
hold, and the flow repairs to a margin of 0.1 ns for both. The repair after
clock tree synthesis runs once the SDC has been read again with the tree
built, so that the port budgets count from the mean clock arrival at the
registers. The tie cell (conb_1) is padded by one site on each side before
every legalisation. The flow's own LVS is not run, because it fails as
installed, so this layout has no LVS check.

2. Constraints
--------------

The ports are constrained as the table gives. P is the clock period, and
every port budget counts from the mean clock arrival at the registers. The
inputs are driven by a sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - clk
     - period P, high for the first half
     - clk is high while the hold tracks
   * - sign
     - input delay at most 0.5 P, at least 0
     - the comparator decides after strobe, and its latch holds sign for a
       whole clock
   * - code, half, trim, zero, strobe, ready
     - output delay at most 0.5 P, at least 0, load 20 fF
     - the trim DAC, the clock generator and the comparator settle in the
       second half of the clock
   * - rst_n
     - at most 0.5 P to the synchroniser, removal not timed
     - rst_n is asynchronous, and its release is taken by the two-stage
       synchroniser inside trim_sar

3. Figures at 5 MHz
-------------------

The figures are read by OpenSTA from the routed layout with the parasitics
that OpenRCX extracts in the flow, one corner loaded at a time with the
derate applied. The extraction has one set of rules, which serves both
corners. Setup slack is the worst of the setup, recovery and output paths,
and hold slack the worst of the hold, removal and output paths. The
routing violations are those that the detailed router leaves after its last
iteration.

The figures below are from flow/run.py on two threads, the command that
``make sta`` runs, from an empty run folder on commit 4f4e733, and
``signoff sim signoff/overhold.toml flow`` on the same commit gave the same
five figures. All are from the extracted layout and meet the
specification's rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Result
   * - setup_slack_slow_ns
     - 97.4865 ns
     - at least 0
     - met
   * - hold_slack_slow_ns
     - 0.6478 ns
     - at least 0
     - met
   * - setup_slack_fast_ns
     - 99.1503 ns
     - at least 0
     - met
   * - hold_slack_fast_ns
     - 0.1595 ns
     - at least 0
     - met
   * - routing_violations
     - 0
     - at most 0
     - met

Setup at 5 MHz is set by the path from sign to the code register, which is
given half the period. Hold at both corners is set by the hold check between
the two stages of the reset synchroniser. The worst removal check, of the
trial-bit register against the synchroniser's release, has 0.426 ns at the
fast corner.

The routed layout holds 119 cells besides 46 tap cells. These are 24
flip-flops, 73 combinational cells and inverters, 18 buffers added by
repair, 3 clock buffers and a clock inverter. They take 1415 um2, taps
included and fill excluded, which is 41 % of the 3442 um2 core in a die of
63.10 um by 63.10 um. The state register keeps its binary encoding through
synthesis, because trim_sar marks it so. One flow run with its timing took
84 s of wall time and 1.8 CPU-minutes on two threads, and 90 s of wall time
and 1.5 CPU-minutes on one thread in ``signoff sim``.

4. Highest clock
----------------

``make sta-sweep`` ran the flow at each shorter period in the table, on
commit 4f4e733 with two threads a run and 9 min 21 s of wall time in all.
Each row is a whole flow run at that period, read from the extracted layout
as above, and the 200 ns row is the run of section 3. No run failed.

.. list-table::
   :header-rows: 1

   * - Period
     - Setup slow
     - Hold slow
     - Setup fast
     - Hold fast
     - Violations
     - Result
   * - 200 ns
     - 97.4865 ns
     - 0.6478 ns
     - 99.1503 ns
     - 0.1595 ns
     - 0
     - met
   * - 10 ns
     - 2.5409 ns
     - 0.6481 ns
     - 4.1650 ns
     - 0.1593 ns
     - 0
     - met
   * - 8 ns
     - 1.5410 ns
     - 0.6482 ns
     - 3.1651 ns
     - 0.1594 ns
     - 0
     - met
   * - 6 ns
     - 0.5029 ns
     - 0.6676 ns
     - 2.1696 ns
     - 0.1654 ns
     - 0
     - met
   * - 5 ns
     - 0.2316 ns
     - 0.6566 ns
     - 1.7178 ns
     - 0.1622 ns
     - 0
     - met
   * - 4.5 ns
     - 0.1854 ns
     - 0.6549 ns
     - 1.5545 ns
     - 0.1616 ns
     - 0
     - met
   * - 4 ns
     - 0.0721 ns
     - 0.6518 ns
     - 1.3400 ns
     - 0.1605 ns
     - 0
     - met
   * - 3 ns
     - -0.7892 ns
     - 0.1314 ns
     - 0.8199 ns
     - 0.0787 ns
     - 0
     - missed

The logic closes at 4 ns (250 MHz), the shortest period run at which all
five figures are met, with setup at the slow corner set by the path from
sign to the code register. At 3 ns the slow corner misses setup by 0.79 ns
on the path from the trial-bit register through the end-of-search decode to
the zero register, while the fast corner still closes. Periods between 3
and 4 ns were not run.
