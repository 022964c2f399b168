.. ==========================================================================
.. input_cm.rst             Input common-mode range of the hold
.. ==========================================================================

Input common-mode range
=======================

1. Range
--------

The hold accepts an input common mode from 0.8 V to 1.0 V while VCM is held
at 0.9 V. In track the bottom plates of the sampling capacitors follow the
input and take its common mode, and the top plates sit at VCM. In hold the
bottom plates are flipped onto the outputs, whose common mode the CMFB holds
at VCM, so the OTA's inputs move away from VCM by the feedback factor times
the difference between VCM and the input common mode. That is about 90 mV at
either end of the range. The trim search runs with the input switches open
and both OTA inputs at VCM, so the offset is trimmed with the input pair at
the 0.9 V point. The trimmed offset and the settling error are therefore
measured at both ends of the range.

The stated range is given in the table below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Input common mode
     - 0.8
     - 0.9
     - 1.0
     - V
   * - VCM
     -
     - 0.9
     -
     - V

The 0.9 V point is held by the offset and settling rows of CI at every
corner. The ends are measured outside CI at tt and at ss_cold, the corner
with the least headroom for the input pair's tail, in the fast (5 MS/s) and
the slow (1 MS/s) range.

2. Runs
-------

The input common mode is the parameter vicm of the offset and settling
testbenches (0.9 V by default). It moves the sources of both inputs and
leaves VCM at 0.9 V. At the default both testbenches give the same figures
as with the literal 0.9 V sources, to every printed digit (one run of each
at tt in the fast range without mismatch).

``make input-cm`` runs the settling testbench without mismatch and the
offset testbench with the six fixed-seed mismatch samples of the offset rows
(samples 1 to 6, the draw that CI uses), at 0.8 V and 1.0 V, at tt and
ss_cold, each in both ranges. Every corner and common mode is one
``signoff sim`` run folder under build/input_cm/, summarised by
scripts/mc_summary.py, and every row of the two testbenches is judged
against its limit. A miss in any run fails the target after all runs have
finished.

The figures below come from one full run of ``make input-cm`` in a fresh
clone of commit dfea95f, which holds the vicm parameter and the make target.
They are figures of the whole hold with the extracted core, that is the ota
cell from its layout (capacitance-only extraction) and the other blocks as
schematic transistors. The run took 50 min 43 s of wall time and 91
CPU-minutes, two simulations at a time, and ended with every row met.

3. Trimmed offset
-----------------

The trimmed offset of each case is given below over the six mismatch
samples. The specification's limit is plus and minus 1 mV at the hold input,
and the worst sample is the one nearest that limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Input common mode
     - Mean
     - Sigma
     - Worst (sample)
     - Result
   * - tt
     - fast
     - 0.8 V
     - -0.086 mV
     - 0.151 mV
     - -0.244 mV (5)
     - met
   * - tt
     - fast
     - 1.0 V
     - -0.123 mV
     - 0.111 mV
     - -0.277 mV (3)
     - met
   * - tt
     - slow
     - 0.8 V
     - -0.020 mV
     - 0.213 mV
     - +0.292 mV (6)
     - met
   * - tt
     - slow
     - 1.0 V
     - -0.049 mV
     - 0.204 mV
     - -0.345 mV (4)
     - met
   * - ss_cold
     - fast
     - 0.8 V
     - -0.021 mV
     - 0.201 mV
     - +0.262 mV (3)
     - met
   * - ss_cold
     - fast
     - 1.0 V
     - -0.065 mV
     - 0.248 mV
     - -0.395 mV (4)
     - met
   * - ss_cold
     - slow
     - 0.8 V
     - +0.031 mV
     - 0.109 mV
     - +0.160 mV (4)
     - met
   * - ss_cold
     - slow
     - 1.0 V
     - +0.001 mV
     - 0.107 mV
     - +0.186 mV (5)
     - met

The worst of the 48 trimmed offsets is -0.395 mV (ss_cold, fast range,
1.0 V, sample 4), which leaves 0.6 mV to the limit. The search ends on the
nearest code, and its rounding residual of up to half a trim step (about
0.3 mV) is the larger part of these figures. The tone case of the offset
testbench, trimmed without mismatch, gave -0.274 mV and -0.286 mV at tt and
-0.300 mV and -0.317 mV at ss_cold, at 0.8 V and 1.0 V.

4. Offset against input common mode
-----------------------------------

The search runs with the input switches open and the OTA's inputs at VCM,
so it does not see the input common mode. A sample's figure at 1.0 V less
its figure at 0.8 V is then the effect of the input common mode alone, and
every such difference is well under a trim step. The
table below gives the mean and the largest of those differences over the
six samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Untrimmed, mean
     - Untrimmed, largest (sample)
     - Trimmed, mean
     - Trimmed, largest (sample)
   * - tt
     - fast
     - -0.070 mV
     - -0.140 mV (2)
     - -0.037 mV
     - -0.151 mV (4)
   * - tt
     - slow
     - -0.066 mV
     - -0.127 mV (2)
     - -0.029 mV
     - -0.130 mV (4)
   * - ss_cold
     - fast
     - -0.092 mV
     - -0.176 mV (2)
     - -0.045 mV
     - -0.210 mV (4)
   * - ss_cold
     - slow
     - -0.079 mV
     - -0.158 mV (2)
     - -0.030 mV
     - -0.133 mV (4)

Two effects are seen. From 0.8 V to 1.0 V the untrimmed offset moves by
-0.07 to -0.09 mV on average. The trim correction of a sample (its trimmed
less its untrimmed offset) is 3 to 6 % larger at 1.0 V than at 0.8 V in each
of the 17 cases whose correction exceeds 0.5 mV. The DAC's step in volts is
its current over the input pair's transconductance, so this is consistent
with the pair's transconductance falling as its inputs move down by about
0.18 V. The two effects add in a sample with a positive untrimmed offset and
partly cancel in one with a negative offset, so sample 4 (+2.5 mV untrimmed)
moves most, and samples 1 and 2 (-4.2 mV) move by 0.01 to 0.08 mV. At the
edge of the trim range (12 mV untrimmed) a change of 2.5 % between 0.9 V and
either end would add about 0.3 mV to the rounding residual. That figure is
an estimate from these ratios and was not run.

5. Settling error
-----------------

The settling error of a full-scale step against the final held value is
given below for each case, without mismatch. The specification's limit is
0.5 mV in each range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Input common mode
     - Settling error
     - Result
   * - tt
     - fast
     - 0.8 V
     - 0.0004 mV
     - met
   * - tt
     - fast
     - 1.0 V
     - 0.0007 mV
     - met
   * - tt
     - slow
     - 0.8 V
     - 0.0003 mV
     - met
   * - tt
     - slow
     - 1.0 V
     - 0.0006 mV
     - met
   * - ss_cold
     - fast
     - 0.8 V
     - 0.0002 mV
     - met
   * - ss_cold
     - fast
     - 1.0 V
     - 0.0009 mV
     - met
   * - ss_cold
     - slow
     - 0.8 V
     - 0.007 mV
     - met
   * - ss_cold
     - slow
     - 1.0 V
     - 0.0005 mV
     - met

The largest settling error, 0.007 mV, is under 2 % of the limit. The
testbench prints it to 0.1 uV.

6. Other rows of the same runs
------------------------------

The same runs judged every other row of the two testbenches against its
limit. The worst value of each over the eight cases is given below.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst (case)
     - Limit
     - Result
   * - Untrimmed offset
     - -4.981 mV (ss_cold, slow, 1.0 V, sample 2)
     - -12 to +12 mV
     - met
   * - Output common-mode error
     - 16.35 mV (ss_cold, fast, 1.0 V)
     - -25 to +25 mV
     - met
   * - Peak switch gate-source voltage, settling
     - 1.579 V (tt, slow, 0.8 V)
     - at most 1.75 V (project's row), 1.8 V (specification's)
     - met
   * - Peak switch gate-source voltage, trim search
     - 1.557 V (tt, slow, 1.0 V, sample 1)
     - at most 1.75 V
     - met
   * - Supply power, fast range
     - 1.095 mW (tt, 0.8 V)
     - at most 3.5 mW
     - met
   * - Supply power, slow range
     - 0.312 mW (tt, 0.8 V)
     - at most 1.0 mW
     - met
   * - Static gain error, reported only
     - -0.088 % (ss_cold, slow, 1.0 V)
     - none
     - reported
