.. ==========================================================================
.. design_notes.rst         Design failures met, with cause and fix
.. ==========================================================================

Design notes
============

Each failure below was met while the first cut was brought up or repaired. The figures
name the run that showed them, and they are schematic figures unless they say otherwise.

1. OTA gain collapse at ss_hot
------------------------------

The first SFDR runs (``signoff sim`` of the sfdr bench, fast range) gave
75.6 dB at tt and 57.9 dB at ss_hot, dominated by the third harmonic. Doubling
the clock period and moving the input to bin 1 left it unchanged, so the
distortion was static. A DC sweep of the OTA showed 45 dB of open-loop gain at
the centre and less at the ends of the swing. The lvt folding sources sat in
triode (0.30 V across them against 0.38 V of saturation voltage), and even in
saturation the lvt PMOS gives a tenth of the output resistance of the regular
one at the same current density.

The folding sources are now regular PMOS, 120 um a side, with 0.15 to 0.19 V
of saturation voltage, and the PMOS cascodes are lvt 2 x 24/1. The NMOS
cascodes and sinks were widened and the cascode bias diodes resized so that
both cascodes keep their margin at 1.15 V and 0.65 V out at 1.7 V and 125 C.
The DC sweep then gave 63 to 67 dB at the centre, and SFDR at ss_hot rose to
78.2 dB.

2. Common-mode replica off by 8 %
---------------------------------

The replica that makes vbcm was first a quarter-size copy of one OTA side.
Its tail, a 2.5 um device against the OTA's 10 um fingers, carried 4 % less
current per micron, and vbcm came out 13 to 40 mV from the control voltage that
the OTA needed. The replica now repeats every device of one side at full size,
which costs about 110 uA in the fast range, and the difference is within a few
mV before the DAC's standing current is added.

3. Trim reference pair in triode at ss_cold
-------------------------------------------

The pair that turns 10 uA across the poly resistor into the DAC unit had its
gates at a PMOS diode below vdd, 0.8 V at ss_cold and 1.05 V at tt. At ss_cold
its drains fell below the gates and the unit current dropped to a third. The
gates now sit on a regular NMOS diode near 1.0 V at every corner, and the
drains on wide lvt PMOS diodes.

4. Bench operating point overruled by gmin and leakage
------------------------------------------------------

The AC and noise benches first set the hold-phase DC point through 1 Tohm.
ngspice places gmin, 1e-12 S, across every junction, so the top plates settled
near ground and op_error_mv read 766 mV. With 1 Gohm the error was 6 mV at tt
but 58 mV at ss_hot, where the off switches leak a few tenths of a nA. The
paths are now 10 Mohm, whose corner with the 1.5 pF sampling capacitors is
11 kHz, and the noise is integrated from 100 kHz.

5. Comparator hysteresis
------------------------

The first comparator fed the StrongARM nodes straight into a NAND latch, which
loads them unequally by its own state. The block bench measured several mV of
hysteresis and failed the plus and minus 1 mV decisions. Inverters now isolate
the latch nodes from a NOR latch, and the hysteresis is below 0.1 mV. The
block bench also sets reltol to 1e-4, because at the default the decision
point moved by about 1.4 mV between runs.

6. Zero-switch boost delay too short at ss
------------------------------------------

The boosted zero switch must close only after the unboosted gate has brought
clipped trim outputs together. Two dlygate4sd3_1 cells gave 0.68 ns at
ss_cold in ngspice, shorter than at tt, against 1.1 to 1.6 ns needed there.
Three clkdlybuf4s50_1 cells then gave 0.9 to 1.6 ns, longer at the slow
corners as the hazard needs. For the simulation time of section 16 they are
now one RC delay (40 kohm of 300 ohm/sq poly into a 4 by 4 um MIM capacitor)
behind an inverter that keeps the load off short. The bootstrap bench
(``signoff sim`` of bootstrap_block, schematic) gives a delay of 1.26 to
2.75 ns against outputs that meet within 0.35 to 1.61 ns at the four
corners, and 1.31 to 2.06 ns against 0.43 to 1.14 ns at ff_hot_low,
ss_hot_low_rc and ff_cold_rc. Driving the RC straight from short lowered
short's level while the delay capacitor charged and slowed the unboosted
gate: the outputs then met 0.5 ns later at ss_cold, so the inverter stays.

7. One co-simulation per ngspice process
----------------------------------------

A start-up bench with two complete holds side by side lost its Icarus link
in the second copy (port counts 3/0 and 11/0). Only one d_cosim instance can
run in a process. Benches that need two copies use the analog blocks wired as
in the top level with the middle code tied, which is what the trim logic
drives in reset.

8. Held value moved with the time step
--------------------------------------

In ``signoff sim`` of the settling bench (slow range, ss_hot, 2 ns time-step
limit, default reltol) the held values read 0.1975 mV of difference
between +FS held after -FS and after +FS, flat over the whole hold phase, so
it looked like memory of the previous sample. The same deck with a 10 ns
time-step limit read 0.0011 mV, and with reltol 1e-4 it read 0.0003 mV at a
2 ns limit and 0.0001 mV at 10 ns. The difference was numerical: at the
default reltol of 1e-3 the solver may leave an error of that order on a
0.5 V output. The hold, settling and SFDR benches now set reltol to 1e-4,
and the time-step limit follows the clock period (a hundredth of it). The offset
bench keeps the default: its outputs sit near VCM, and one run at each
reltol (``signoff sim`` of the offset bench, tt, fast range, mismatch
sample 1) gave the same trimmed offset to 5 uV.

9. AC drive capacitors in the transient
---------------------------------------

The trim DAC and CMFB benches drove the static copy through 1 F capacitors
for their AC runs. In the transient that sets the boosted flip gates these
pinned copy b's outputs or control node, and the runs crawled: in a full
``signoff run`` of signoff/overhold.toml the trim DAC bench at ss_hot in the
fast range had covered under 1.2 us after 16 CPU-minutes, and the CMFB bench
at ss_cold in the fast range took 19 minutes. The trim DAC
bench now drives AC currents with no DC part, which the transient ignores,
and so does the noise bench for its feedback factor. The CMFB bench, which
must hold its control node, sets the drive capacitor to 1e-30 F for the
transient and back to 1 F before its first AC run. The same runs
(``signoff sim``, one corner each) take 27 s and 41 s, and the CMFB phase
margin at ss_cold is unchanged at 81.0 degrees.

10. Half element at a quarter step
----------------------------------

The half element sank half a unit from foldp, but a code step moves a whole
unit from foldp to foldn, two units of difference. At tt in the fast range it
shifted the held output by -0.24 of a step, so the search ended between -0.76
and +0.24 of a step from the null and the worst trimmed offsets of the first
CI run were both negative. The half element now sinks one whole unit from
foldp, and the trim DAC bench prints the signed ratio, -0.49998 at every
corner without mismatch (``signoff sim`` of the trimdac bench, both ranges).
Reset now holds code 32 with the half element on, so the untrimmed offset is
read at 31.5 codes.

11. Major carry of the trim DAC
-------------------------------

The binary DAC's step from code 31 to 32 spread with a sigma of 0.16 of a
step at tt. Fingered devices for the binary weights did not help, because the
kit's current per finger depends on the finger count (at ss_hot a single
finger carried 5 % less than each of 16), which alone puts a fifth of a step
on the carry. The DAC now has 64 equal units, each its own instance, and the
two upper bits drive three elements of 16 units, so 31 units change sides at
the carry instead of 63.

With units of 1.95 x 19 um the 12-sample runs of the trimdac bench (``signoff
sim``, ``--samples 12``) gave 3 sigma of 0.28 to 0.33 of a step at tt,
ss_cold, ff_cold and ff_cold_rc in the slow range. A unit of two 19 um
devices in series (the kit's nfet models stop at 20 um, and ngspice reports
"could not find a valid modelname" above) brought that to 0.19 at tt and
ff_cold, but it doubled the gate capacitance on vbdac. After an integration
that drove the outputs to the rails, vbdac then recovered over more than a
clock, and in the offset bench (tt, fast range, mismatch samples 1 to 3, on
the schematic and the extracted core) a hold with +5 mV of untrimmed offset
ended its search at code 15, 6.5 codes from the null, trimmed to -4.07 mV.
The single 19 um unit is kept. Each weight is one device with mult and m set
to its unit count, which draws the mismatch of that many units and cut the
run time of the middle-code offset bench from 63 s to 54 s. The same
12-sample runs at tt and ff_cold then gave 3 sigma of at most 0.20, and the
same offset runs trimmed to -0.16 to +0.08 mV.

12. Trim step spread from its reference
---------------------------------------

Over 40 mismatch samples the trim step spread with a sigma of 16 % in the
fast range and 22 % in the slow range at tt, and the trim range fell to
8.4 mV in one sample. The reference took an eighth of each drain current of
the reference pair through 2.5 x 1 um mirrors, whose mismatch acts on the
whole drain current and not on the difference, and the pair's own offset was
about 2.5 mV against 24 mV. The reference is now 36 mV, the pair repeats the
input unit sixteen times over in series strings, and the subtractor is a
unity-ratio mirror on large lvt devices at equal drain voltages.

Three intermediate versions failed. Series strings in the resistor's current
mirror carried 17 % less than the diode and the reference fell to 19.8 mV,
so parallel copies are used there. A subtractor that took the difference
straight off one drain left the two drains 0.34 to 0.5 V apart, and output
conductance cut the difference by 15 to 25 % in the fast range. Regular PMOS
loads needed 1.13 to 1.25 V of gate drive and left the pair 0.2 V of
drain-source voltage, so the loads are lvt. The 12-sample runs now give a
step sigma of 3.6 to 5.6 % and a range of at least 14.4 mV.

13. Clock phases too close
--------------------------

phi1e fell only 0.07 to 0.26 ns ahead of phi1, and the phases were 0.39 to
0.51 ns apart, because each arm of the non-overlap core held one delay cell.
Each arm then ran through five dlygate4sd3_1 cells, with phi1e taken after
the second, for a lead of 0.65 ns and gaps of 1.43 to 2.09 ns over the
corners. That cost the simulation time of section 16, and each arm is now a
NOR, an inverter, and an RC delay (30 kohm of 300 ohm/sq poly into a 4 by 4
um MIM capacitor) into a second inverter, with phi1e taken before the RC
delay. The clock generator bench (``signoff sim`` of clockgen_block,
schematic) gives a lead of 0.70 to 1.44 ns and gaps of 1.16 to 2.77 ns at
the four corners, and 0.83 to 1.17 ns and 1.17 to 1.91 ns at ff_hot_low,
ss_hot_low_rc, ff_cold_rc, sf and fs. An RC delay spreads more over the
specification's corners than the delay cells did, because they pair slow
devices with high resistance and capacitance. With an RC delay on each side
of phi1e's tap the gap reached 3.4 ns at ss_cold; with one, the gap stays
under 2.8 ns there and the lead is the whole RC delay. The MIM capacitor of
2 by 2 um on each NOR keeps phi1e rising 0.21 to 0.58 ns after phi2 and flip
fall; with none it rose only 0.1 ns after.

14. Boost capacitor plate below vdd
-----------------------------------

As each bootstrapped switch opened and closed, the boost capacitor's top
plate, which is also the well of the charge and top PMOS, fell 0.50 to
0.55 V below vdd for about 0.6 ns and forward-biased the charge PMOS's
junction. The charge PMOS was made as wide as the switch (now a quarter wider and 0.18 um long, section 23), the gate discharge
waits for a slow internal copy of phi because phi_b rises about 0.1 ns before
phi falls, the pg pull-up is stronger and the bottom-plate discharge is slow.
The bootstrap bench gives at most 0.24 V (ss_cold).

15. Top-plate switch stress at ff_cold_rc
-----------------------------------------

At ff devices, 1.9 V and -40 C with high resistance and capacitance, the
top-plate switch's gate stood 1.823 V above topn after a -FS sample, because
topn dips about 0.22 V below VCM when the bottom plate steps and the boost is
referred to VCM. The top-plate switches now take half the boost capacitor,
and phi1e rises ahead of sample, so the top plates are held before the
bottom plates step. The settling bench gives 1.68 V at ff_cold_rc.

16. Simulation time of the clock generator
------------------------------------------

The longer non-overlap of section 13 cost simulation time out of proportion
to its size. The middle-code offset bench (``signoff sim``, tt, fast range,
one thread, with other runs beside it, in runs recorded as schematic) took
19 s before the repairs, 41 s with five delay cells an arm, and 23 s with
the repaired circuits but the earlier clock generator. The runs below
simulated the extracted core, and there the five delay cells an arm took 43
s. Most of the time steps fall in the few nanoseconds after each clock edge,
where each switching event forces short steps on the whole hold, and device
evaluation took two thirds of the run (ngspice's ``rusage``). Three changes
cut the run to 25 s with the same held value to 0.1 uV: one RC delay an arm
in the clock generator (section 13) gave 33 s, the bias block's parallel
copies of one unit written as one kit device with mult (98 transistors down
to 41, the same unit and the same mismatch statistics, as the kit scales
mismatch by the square root of mult, though not the same draws) gave 27 s,
and the zero switch's RC delay (section 6) gave 25 s. Turning on device
bypass halved the device evaluation but moved the held value by 8 uV, so it
is not used; Gear integration was slower.

17. Planted CMFB fault missed on the extracted core
---------------------------------------------------

In the clean-clone CI run of commit 55bf3f4 the planted fault that swaps
vcm and vbcm on the CMFB refresh switches was not caught: it patched only
circuits/cmfb.sp, while every whole-hold bench by then simulated the core
extracted from its layout, so the patch changed nothing that ran. The patch
now swaps the same two columns in layout/ota.py as well, and the fault
rebuilds the layout in its copy (``build = "make -B layout"``), so the
patched core still passes DRC and LVS. In a partial ``signoff run --only
faults`` of the patched copy, stopped after its own start-up runs, the
start-up bench read -210 to -568 mV of common-mode error at the four corners
(extracted core) against 25 mV, and the clean-clone CI run of commit f3724c5
reported the fault caught.

18. Model bench lead-in too short in the fast range
----------------------------------------------------

The model bench first ran the settling deck with ten clocks instead of its
18 in both ranges, which halves the run, after a check in the slow range
alone. In the fast range the supply ramp covers the first five clocks, so
the 20 mV sample then came one clock after it, with the output common mode
160 mV above VCM and still settling through the hold. The transistors'
20 mV step read 10 % slower than the model's at ss_cold (``signoff sim
signoff/overhold.toml model`` on the working tree of commit 220f370, run
folder build/model_dev/all1, extracted core). The fast range now keeps the
deck's 18 clocks, and only the slow range, where the ramp covers one clock,
runs ten.

19. CMFB branch on the outputs in hold
--------------------------------------

The chip model fits a dominant pole and two non-dominant poles to the loop
bench's loop gain from a tenth of crossover to three times it. At ss_cold in
the fast range its settling time to 0.5 mV was 21.5 % short of the
transistors' (14.34 ns against 18.25 ns, whole hold with the extracted core,
``signoff sim signoff/overhold.toml model --corner ss_cold --at fast=1
--samples 0`` on commit 28d4fdc, run folder
build/h_cmfb/model_before_ss_cold_fast), against the specification's 15 %.
Once below about 1 % of the step, the transistors' error decayed with a time
constant of 3 to 4 ns that the fitted loop does not carry. Three attempts
within the model were recorded first: a ten-clock lead-in (-23.6 %), the
deck's 18 clocks (-21.5 %, section 18), and a pole-zero doublet added to the
fit, which met the 20 mV step but left the full-scale step 12 to 28 % long at
ss_cold. None was adopted, and the model keeps its form.

The tail came from the CMFB. Its refresh capacitors were shared with the
sense capacitors in the hold phase, so each output carried a 98 fF capacitor
through two phi2 lvt transmission gates. At ss_cold these gates sit near
threshold, about 31 kohm on the output side at 0.91 V and 10 kohm on the
ctrl side at 0.80 V, and the branch of about 4 ns put a pole-zero pair at 39
to 42 MHz, under the loop's 72 MHz crossover. The refresh capacitors now
share charge with the sense capacitors in the track phase (phi1) and are
refreshed from vcm and vbcm in the hold phase (phi2), so no switched branch
loads the outputs in hold. The drawn core carries the same change in the
clocks of its switch gates.

The loop gain of the loop bench at ss_cold in the fast range was written out
by a copy of the deck and fitted from a tenth of crossover to three times it
(7.5 to 211 MHz), once with the model's three poles and once with one more
zero-pole pair. The table below gives both fits before and after the change,
on the extracted core. The runs are ``signoff sim`` of that copy on commit
28d4fdc (build/h_cmfb/loop_before_ss_cold_fast) and on commit d570ce0
(build/h_cmfb/loop_final_ss_cold_fast).

.. list-table::
   :header-rows: 1

   * - Loop gain, ss_cold, fast range
     - Before
     - After
   * - Unity-gain frequency and phase margin
     - 72.3 MHz, 76.4 deg
     - 73.4 MHz, 74.4 deg
   * - Residual of the three-pole fit, rms
     - 0.195 dB, 1.15 deg
     - 0.018 dB, 0.12 deg
   * - Residual with one zero-pole pair, rms
     - 0.018 dB, 0.11 deg
     - 0.011 dB, 0.14 deg
   * - Zero and pole of that pair
     - 38.7 and 41.6 MHz
     - 412 and 490 MHz

Before the change the pair cut the residual tenfold. After it the three
poles alone fit as closely as the fit with the pair did before, and the best
pair lies above three times crossover, where it only shares out the
non-dominant poles. No pole-zero pair remains under three times crossover.

The model row is now met at every corner in both ranges. The table below
gives the settling times to 0.5 mV of the transistors (whole hold, extracted
core) and of the model, from ``signoff sim signoff/overhold.toml model
--corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low --samples 0`` in each range on
commit 9ef5843 (build/v1/model_fast and build/v1/model), which also carries
the bootstrap change of section 23 and the fit of section 24.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast range, transistors and model
     - Fast range, error
     - Slow range, transistors and model
     - Slow range, error
   * - tt
     - 12.32 ns, 12.74 ns
     - +3.4 %
     - 51.45 ns, 51.14 ns
     - -0.6 %
   * - ss_hot
     - 16.41 ns, 16.82 ns
     - +2.5 %
     - 62.65 ns, 62.94 ns
     - +0.5 %
   * - ss_cold
     - 13.79 ns, 14.11 ns
     - +2.3 %
     - 61.15 ns, 59.64 ns
     - -2.5 %
   * - ff_cold
     - 9.83 ns, 9.86 ns
     - +0.3 %
     - 44.16 ns, 43.54 ns
     - -1.4 %
   * - ff_hot_low
     - 11.75 ns, 12.04 ns
     - +2.5 %
     - 45.41 ns, 46.69 ns
     - +2.8 %

The transistors at ss_hot in the fast range now settle in 16.4 ns instead of
20.7 ns. On commit d570ce0, before the fit of section 24, the model was
10.9 % short there (build/h_cmfb/g1_corners), because its fit had stopped
at poles of 218 and 591 MHz where two equal poles at 362 MHz fit the same
loop gain within 0.08 dB.

The same runs gave the loop's phase margin at 71.1 to 78.6 deg at every
corner in both ranges, its unity-gain frequency at ss_hot at 52.5 MHz in the
fast range and 16.7 MHz in the slow one, and the start-up common-mode error
within 9.5 mV. The CMFB loop's margin was 86.7 to 88.2 deg at tt, ss_hot
and ss_cold, and at ff_cold that bench printed none at the default tolerance
(section 22).

The share gates now open at the end of the track phase, as the zero switch
does, so their charge lands on the outputs there. The offset rows stay met.
Six mismatch samples at tt in the fast range gave a trimmed offset of -0.23
to +0.02 mV and an untrimmed one of -4.24 to +2.51 mV, and the run with the
input tone a trimmed offset of -0.28 mV (``signoff sim signoff/overhold.toml offset --corner tt --at
fast=1 --samples 6``, build/h_cmfb/g1_offset_tt), and the middle-code
offset without mismatch was 3.4 uV at tt and 4.7 uV at ss_cold
(build/h_cmfb/g1_offset_mid). All of these are on the extracted core at
commit d570ce0.

20. Common-mode replica against the drawn fingers
-------------------------------------------------

The CMFB holds its sense capacitors at vcm - vbcm, so the output common-mode
error equals the distance between the sink gate voltage at which the OTA
balances (ctrl) and vbcm, which comes from a replica of one OTA side in the
bias block. In the clean-clone CI run of commit 2f66be8 that error was 9 to
14 mV at the middle code at every corner and 16 to 18 mV at codes 0 and 63,
against the 10 mV budget in section 4 of the Overhold architecture, while
the first cut's worst was 4.6 mV.

The term was found in a static copy of the hold phase whose bench path sets
ctrl where the CMFB settles, so that no clock edge takes part (``signoff
sim`` of a diagnostic deck, fast range, commit dba61f0, and the replica of
commit 0230e9a in the last line). The table below gives its output
common-mode error.

.. list-table::
   :header-rows: 1

   * - Core
     - tt
     - ss_cold
     - Run
   * - Schematic
     - 1.25 mV
     - 1.59 mV
     - build/h_cmfb/cm_static_tt, build/h_cmfb/cm_static_sch
   * - Extracted
     - 11.9 mV
     - 13.4 mV
     - build/h_cmfb/cm_static_ext
   * - Extracted, replica built from the drawn fingers
     - 1.04 mV
     - 1.27 mV
     - build/h_cmfb/cm_static_ext_rep

The drawn core splits each 20 um folding source into two 10 um fingers and
each 10 um tail device into two 5 um fingers, and the kit's models, binned
by width, give the fingers several percent of current more or less than
the whole device at the same bias. LVS merges parallel fingers, so it matched,
but the replica kept the schematic's 20 um and 10 um units. The replica's
folding-source unit alone accounted for 5.2 mV at tt, its tail unit for
another 5.2 mV, the sink for 0.7 mV and the cascodes for nothing
(build/h_cmfb/cm_static_one_*). The DAC's standing current and the half
element were not involved, since the replica's 32 units carry 0.19 uA each
as the DAC's do, and both folding nodes carry 32 units at code 32 with the
half element on.

The OTA schematic now lists every finger as drawn, and the replica repeats
those units: 10 um folding sources, 5 um tail fingers, 12 um PMOS cascodes,
6 um NMOS cascodes and 8 um sinks. The static error of the schematic and of
the extracted core then agree within 0.25 mV, and it is 0.3 to 2.2 mV at
the four corners in both ranges (build/h_cmfb/cm_static_sch_fix and
build/h_cmfb/cm_static_ext_fix).

21. Clock coupling onto the CMFB control node
---------------------------------------------

With the replica mended, the settling bench still read -5.8 mV at tt in the
fast range on the extracted core (build/h_cmfb/g5_first), against +1.8 mV
on the schematic core (build/h_cmfb/inj_none, a copy of the settling deck).
Since the change of section 19, ctrl floats in the hold phase, and a charge
that reaches it between the share's opening and the hold moves the output
common mode by that charge over the two sense capacitors (196 fF). The
clock lines ran phi1, phi1_b, phi2, phi2_b from the top, so the PMOS gate
rise of the ctrl-side share switch, beside the ctrl column, was 2.6 um longer
than its NMOS drop, and all four lines passed under the sense capacitors'
ctrl plates, the top one only at the plates' edge. The extraction gave ctrl
1.11, 2.31, 1.52 and 1.99 fF to phi1, phi1_b, phi2 and phi2_b, and the four
edges from the end of the track phase to the start of the hold left 1.3 fC
on ctrl, about -6.7 mV.

The lines now run phi2, phi1, phi1_b, phi2_b from the top, each pair centred
between the NMOS and PMOS gate heads, so that a drop and a rise beside one
column are equally long. They end 8.6 um from the axis, short of the sense
capacitors, with their ports at their left ends. ctrl then couples 0.80,
0.84, 0.18 and 0.34 fF to them. Nesting alone, with the lines still under
the plates, gave +7.6 mV (build/h_cmfb/settling_cm_nested).

The table below gives the output common-mode error of the whole hold with
the extracted core at commit d570ce0. Code 32 is the settling bench
(``signoff sim signoff/overhold.toml settling --corner
tt,ss_hot,ss_cold,ff_cold --at fast=1,0 --samples 0``,
build/h_cmfb/g5_settling), and codes 0 and 63 are the trim DAC bench with
its six mismatch samples, the worst of both codes and all samples
(build/h_cmfb/g5_trimdac_final).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 32, fast range
     - Code 32, slow range
     - Codes 0 and 63, fast range
     - Codes 0 and 63, slow range
   * - tt
     - +0.42 mV
     - +2.02 mV
     - -3.13 to +5.72 mV
     - -3.75 to +5.24 mV
   * - ss_hot
     - -0.13 mV
     - +1.16 mV
     - -2.07 to +6.86 mV
     - -3.19 to +6.05 mV
   * - ss_cold
     - +2.67 mV
     - +1.62 mV
     - -2.86 to +5.83 mV
     - -3.53 to +5.16 mV
   * - ff_cold
     - +1.86 mV
     - +4.35 mV
     - -3.53 to +5.27 mV
     - -3.87 to +5.05 mV

The rows cm_budget and cm_codes_budget hold these figures to that 10 mV
budget.

22. Common mode of the clocked copies at the default tolerance
--------------------------------------------------------------

The loop, CMFB, noise and start-up benches, and the drawn core's own loop
bench, run their clocked copies at ngspice's default reltol of 1e-3. Since
ctrl floats in the hold phase (section 19), the solver's error on its charge
at the clock edges moves the clocked copies' output common mode by several
mV from one cycle to the next at that tolerance. At ff_cold in the fast
range a copy of the start-up deck, run for 40 clocks, read -9.5, -8.2, -9.9,
-8.0, -1.5, +0.5 and -9.7 mV at every third clock from the 20th, where
reltol=1e-4 settled at -2.6 mV and reltol=1e-5 at -3.1 mV
(build/h_cmfb/startup_cm, build/h_cmfb/startup_cm_tol and
build/h_cmfb/tol5_check, extracted core at commit d570ce0). With the
default, the CMFB bench's clocked copy at ff_cold stood 13.2 mV (fast range)
and 11.4 mV (slow range) from its static copy, over the bench's 10 mV, so it
printed no margin and the rows cmfb_op, cmfb_pm_fast and cmfb_pm_slow fail
there (build/h_cmfb/g1_corners). The drawn core's own loop bench (``signoff
sim signoff/ota.toml ota_loop``) read 14.6, 14.3 and 10.7 mV in the fast
range at tt, ss_cold and ff_cold and printed no margin there, so ota_loop_pm
fails at those corners, while the whole hold's loop bench read at most 9.0
mV on the same core (build/h_cmfb/ota_loop_default, build/pex/ota_loop).

The fix is the settling bench's option, reltol=1e-4, which hold_network.sp
(and so the loop, CMFB, noise and drawn core's loop benches) and the
start-up deck now set. At ff_cold in the fast range the loop, CMFB and noise
benches then read 3.3, 3.6 and 3.3 mV of operating-point error, against
12.2, 8.9 and 12.2 mV at the default, and the start-up bench -2.7 mV against
-7.3 mV (``signoff sim signoff/overhold.toml loop cmfb startup noise``,
build/v2/default at commit e991052 and build/v2/tight with the option
added), for 31 % more CPU time
over the four runs. Copies of the loop, CMFB and start-up decks with it gave
the figures in the table below at every corner in both ranges
(build/h_cmfb/tol_check, build/h_cmfb/tol_check2 and
build/h_cmfb/ota_loop_tol, extracted core at commit d570ce0). The margins
moved by less than 0.01 deg, and each copy took about twice the CPU time of
the bench. Gear integration at the default reltol held the start-up copy
within 0.7 mV from cycle to cycle, at 15 % more time, but 1.3 mV from the
figure at reltol=1e-5 (build/h_cmfb/startup_cm_gear).

.. list-table::
   :header-rows: 1

   * - Figure, reltol=1e-4
     - Worst over four corners and both ranges
     - Limit
   * - Loop bench operating point against the clocked hold
     - 5.2 mV (ss_hot, fast range)
     - 10 mV
   * - CMFB bench operating point against the clocked hold
     - 5.4 mV (ss_hot, fast range)
     - 10 mV
   * - CMFB loop phase margin
     - 86.7 deg (ss_cold, slow range)
     - at least 45 deg
   * - Output common-mode error after start-up from either rail
     - -3.5 mV (ss_cold, slow range)
     - 25 mV
   * - Drawn core alone, loop bench operating point
     - 6.5 mV (ss_hot, fast range)
     - 10 mV
   * - Drawn core alone, loop phase margin
     - 71.1 deg (ff_cold, fast range)
     - at least 60 deg

The tighter tolerance doubled the CPU time of those benches, and with the
crossing of section 23 it took the clean-clone CI run of commit 67cc709 to
39 minutes on eight cores (2341 s for make test), over the 30 minutes that
CI may take. The clocked copies of the loop, CMFB and noise benches now run
twelve clocks instead of sixteen at a step limit of a 25th of a clock
instead of a 100th, and the start-up bench fourteen clocks instead of
twenty. Each run now goes a 50th of a clock past the point that it reads,
because at the slow range's 40 ns step limit the loop bench's last point
fell short of its read and the run failed. At every corner in both ranges
the operating-point error of the loop, CMFB and noise benches is then at
most 5.1 mV, that of the drawn core's own loop bench at most 6.3 mV, and
the start-up bench's common-mode error within 3.6 mV, and every margin
moved by less than 0.05 deg (``signoff sim`` of those benches on commit
67cc709 with the change, build/v3f, build/v3s, build/v3of and build/v3os,
extracted core).

23. Held value creeping at fast devices and 125 C
-------------------------------------------------

At fast devices, 1.7 V and 125 C with low resistance and capacitance
(ff_hot_low), the held output kept rising after the hold. On the circuits of
commit dba61f0 the settling bench read 0.279 mV in the slow range and
0.201 mV in the fast range, and the model's settling time was 80 % short in
the slow range and 32 % long in the fast range (``signoff sim
benches/crossings.toml settling model``, run folders build/g6/ff_hot_low_slow
and build/h_tail/base/ff_hot_low_fast, extracted core). The schematic core
gave the same 0.27 mV, so the layout was not the cause. Every device of the
output stage stayed in saturation through the hold, and neither a reltol of
1e-5 nor a pinned trim DAC bias changed the figure.

The boosted gate of each flip switch fell by up to 0.73 V over the 2.45 us
hold. The charge PMOS, 20 um wide and 0.15 um long, sits at zero
gate-source voltage with 0.75 V across it while the switch is on, and at
fast devices and 125 C it leaked 0.26 uA from the boost capacitor's top
plate into vdd (0.1 nA at tt). The boost capacitor's bottom plate sits on
the OTA output through xref, so the output supplied that current, and the
closed-loop output impedance, about 5 kohm in the slow range, turned its
decay into the creep. In the loop bench the leak pinned the flip gates at
low frequency, so the boost capacitors loaded the outputs below about
1 MHz and the loop gain carried a lead doublet. 1 uF on the flip gates
removed it, while 1 uF on the CMFB control node, the bias lines, the tail or
the trim DAC's source nodes changed nothing (schematic core). The same leak
put the loop bench's static copy 24 and 26 mV from the clocked one at
ff_hot_low, so no phase margin was printed there.

The charge PMOS is now 0.18 um long and a quarter wider than the switch. Its
leakage at fast devices and 125 C is about 6.5 nA, and the worst top-plate
dip of the bootstrap bench rose from 0.221 to 0.241 V (ss_cold). An hvt
device reached 0.298 V and a 0.25 um one 0.323 V, so neither is used.
Lengthening the charge PMOS of the two flip switches alone removed the
creep (0.0025 mV, schematic core), which places the cause there. After the
change the settling bench reads 0.0020 mV in the slow range and 0.0045 mV
in the fast range at ff_hot_low (build/h_tail/after/ff_hot_low_slow and
build/h_tail/after/ff_hot_low_fast, extracted core, commit a8f9df6), and
that crossing is now a corner of signoff/overhold.toml for the settling
and model rows in both ranges.

24. Model fit stopped short of a double pole
--------------------------------------------

With the creep of section 23 removed, the model's settling time at
ff_hot_low in the fast range was still 16.9 % long (11.78 ns against
13.78 ns, build/h_tail/after/ff_hot_low_fast, extracted core). The model's
overshoot peaked at 0.54 mV and the transistors' at 0.46 mV, either side of
the 0.5 mV band, so the last entry into the band came a whole overshoot
later in the model. The fit had ended at poles of 279 and 439 MHz. A scan
of the fit's error over both poles, on the same loop_gain.txt, put its least
value at two equal poles of 353 MHz with a lower error, and a start from
other poles ended at 212 and 564 MHz, where the model was 31 % long. The
Gauss-Newton fit ran in the logarithms of the two poles, whose derivatives
become equal where the poles meet, so it stalled on a loop whose best real
fit is a double pole. The same fault left the model 10.9 % short at ss_hot
in the fast range (section 19).

The fit now takes the two poles as one factor 1 + b1 s + b2 s^2, with b2
between zero and b1^2/4, from three starts, and keeps the start with the
least error. On the loop gains of the runs above its largest error fell
from 0.38 to 0.20 dB and from 1.56 to 0.55 deg at ff_hot_low, and the model
came within 3.4 % of the transistors at every corner and at ff_hot_low in
both ranges (section 19). tests/test_model_measure.py holds a loop with a
complex pole pair, on which the earlier fit fails.

25. Trim logic stuck in trim after waking without reset
-------------------------------------------------------

trim_sar's SETTLE and DONE states never cleared trim, zero or strobe, and
DONE had no exit. With rst_n held high and the flops waking in SETTLE with
trim set, ready rose after two clocks while the hold stayed in trim. The
search states also never cleared ready, an empty trial bit looped the search
for ever, and synthesis had recoded the state register one-hot, which left
58 of 64 wake-up states without an exit. Every state now drives every
output, SETTLE and DONE hold trim, zero and strobe low, an empty trial bit
ends the search, and the state register keeps its binary encoding through
synthesis. A wake-up test starts trim_sar from each of the 8 encodings with
rst_n high and counts the clocks with ready and trim both high: 715 on the
RTL before the change, 0 after (``python3 benches/logic.py``, RTL in
Icarus). The routed netlist now holds three state flops.

26. Hold judged at the wrong fast view
--------------------------------------

The flow's fast corner took ff_100C_1v95, but at 1.95 V the cold view is
faster (dfrtp_1 clock-to-q 0.176 against 0.188 ns), and OpenSTA on the
routed layout of commit 28d4fdc read 0.0916 ns of hold slack there against
the 0.1089 ns reported, under the flow's 0.1 ns hold margin. The fast
corner now uses ff_n40C_1v95, so hold is repaired and judged there, and the
routed layout of commit 4f4e733 gives 0.160 ns (doc/flow.rst).

27. Phase margin a turn off
---------------------------

The phase-margin measurement unwrapped the loop gain's phase from the lowest
frequency, and the loop bench's operating-point network turns the phase a
whole turn between 1 and 100 kHz when its corner meets the loop's dominant
pole. With 12 uA of bias current at ff_cold in the fast range it read 432
degrees for a true 72 (a direct ngspice run of the loop deck), and a true 30
degrees would have read 390 and passed. The margin is now read from the
phase at crossover wrapped into one turn, a loop that leads there gets no
figure, and the loop bench sweeps from 10 Hz, where the network leaves the
loop gain at its DC value. The model bench's own margin reads the phase the
same way.

28. CI over its time, and the XSPICE time-step tolerance
--------------------------------------------------------

The clean-clone CI run of commit cdc76e1 took 2269 s for make test and 283
CPU-minutes, over the 30 minutes that CI may take on eight cores; the same
commit had taken 1884 s the day before. On this machine the same ngspice
run took 39 s at one time of the day and 60 s at another, alone, so the
machine's speed moves by half and every figure of time here is of one run.

**trtol.** The logs of every bench that includes the whole hold (hold,
settling, offset, offset_mid, SFDR, and the model bench's settling deck)
said "Reducing trtol to 1 for xspice 'A' devices": the trim logic's bridges
and co-simulation are XSPICE devices, and with any of them in a circuit
ngspice cuts the truncation-error tolerance of every transistor by seven
unless the variable xtrtol is set. Those benches are about two thirds of
CI's CPU time. Commit ddfa1ce set xtrtol=7 for all of them, and its
clean-clone CI run, against that of cdc76e1 with trtol 1 (values.csv of
both runs, extracted core), took 240 CPU-minutes and 2017 s, and moved:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Row
     - Largest change, trtol 1 to 7
   * - hold, settling (held value)
     - 0.3 uV and 1.4 uV
   * - offset_middle
     - 2.3 uV
   * - sfdr
     - 0.001 dB at ss_hot, the lowest; 4.3 dB at ss_cold, 91.8 to 96.0 dB,
       where spurs of a few uV stand at the simulation's own error
   * - offset trimmed, untrimmed
     - 96 uV and 119 uV; the tone case landed one trim step the other way
       (-0.306 to 0.305 mV at ss_hot)
   * - trim_switch_vgs
     - higher in every one of the 48 runs, by 16 to 62 mV
   * - model_fast, model_slow, model_hot_low
     - the transistors' settling time at ff_hot_low in the fast range rose
       from 11.74 to 14.39 ns, and the row failed at -16.6 %

At ss_cold in the fast range, mismatch samples 1 and 2 and the tone case,
a run at xtrtol 7 and reltol 1e-4 gave held offsets within 11 uV and switch
stress within 5 mV of trtol 1 at reltol 1e-3, so trtol 1 is the accurate
one there (``signoff sim`` run folders build/x/off_sc_x7r4 and
build/x/off_sc_x3, the latter at xtrtol 3, which still read the stress
15 mV high). The settling deck, whose waveform the model bench reads for
the transistors' settling time, and the offset deck, whose stress peak and
offsets moved, keep trtol 1. The hold, SFDR and middle-code offset decks,
which read held values at reltol 1e-4 or a held offset, set xtrtol=7.

**Trim DAC deck.** Every operating point of the trim DAC deck went through
gmin stepping because of the clocked copy of the loop, CMFB and noise
benches, which that deck never reads. The clocked copy now sits in
benches/hold_clocked.sp, which those three decks include, and the trim DAC
deck runs in about 5 s instead of 20 to 30 s. Without mismatch its figures
are the same to the last printed digit at tt in the fast range
(build/x/trimdac_tt0). With mismatch the draws that the clocked copy took
fall to the static copy, so its six fixed-seed samples are new ones.

**Start-up deck.** Its step limit is now a 25th of a clock instead of a
100th; at tt and ss_cold in both ranges its common-mode errors moved by at
most 0.1 mV against 25 mV (build/x/startup_tt, build/x/startup_ss_cold).
Eight clocks instead of twelve in the clocked copies of the loop and CMFB
benches were tried and left: their operating-point error rose from 3.4 to
5.0 mV to 8.4 to 8.5 mV against the 10 mV of their rows
(build/x/loop_sc_n8, build/x/cmfb_tt_n8).

**Order of the rows.** signoff started the runs in the order of the rows,
and in the run of ddfa1ce the crossing's model and settling runs, the
longest of the project's own rows, started last and ran alone for the last
three minutes. They and the tone case now come first among the project's
own rows.

Every run folder named here is under build/x of the project, at the
working tree of commit ddfa1ce with the change, or of a checkout of
cdc76e1 beside it, each a ``signoff sim`` run of one bench at one corner
on the extracted core.

In the clean-clone CI run of commit 0689252, with these changes, every row
read by the settling, offset and model benches gave the same worst figure
as the run of cdc76e1, the start-up rows moved by at most 0.15 mV and the
operating-point rows by at most 0.55 mV. The trim DAC rows, on their new
samples, moved: the worst trim step from 0.674 to 0.672 mV, the common
mode at codes 0 and 63 from 6.86 to 5.21 mV, and the major carry from
0.239 to 0.248 against its 0.25, which is the thinnest margin of any row
and rests on a sigma from six samples. make test took 2217 s and 278
CPU-minutes, still over the 30 minutes, and the offset runs alone took
about 117 of those minutes at this machine's speed that day.

**Fourth attempt.** Three further levers were measured on single runs
(ngspice 45, one thread): run folders of the CI run of commit 2af4f2d,
each rerun by hand with one change, and ``signoff sim`` runs where named:

- ngspice's device bypass (``option bypass=1``), which skips a transistor's
  evaluation while its terminal voltages move less than the tolerances, took
  31 % off the offset run at tt in the fast range, mismatch sample 1 (132 s
  against 192 s, the two run side by side). But the untrimmed offset, read
  while the held value still creeps by tens of microvolts a clock after
  power-up, read -4.353 mV against -4.236 mV, where a run at reltol 1e-4
  without bypass gave -4.225 mV: bypass let the creep run 117 uV further,
  more than ten times the 11 uV error of the deck as it stands. It is not
  used.
- The loop, CMFB and noise decks carry the static copy b through the clocked
  copy's transient, where it only sits at its operating point. Without it
  the transient of the loop deck at tt in the fast range took 55 s instead
  of 131 s, the two run side by side. ngspice can rebuild a circuit with
  another parameter (``alterparam`` and ``reset``), so the copies were put
  under ``.if (stage == 1)`` and ``.if (stage == 2)``; but with any ``.if``
  in a deck ngspice evaluates the kit's parameters in the order of the
  files, and the capacitor models of the header that signoff writes use
  parameters that a later file defines, so the run stopped on 45 undefined
  parameters, even with a constant condition. The split would need each of
  these decks run as two decks by a command bench, as the model bench runs
  its own; by the wall times of the CI run of 0689252 it would save about 30
  of the 278 CPU-minutes (loop, CMFB, noise, the core's ota_loop and the
  model bench's loop deck). It is not done.
- The step limit of the hold deck went from a 100th to a 25th of a clock:
  it reads held values at the ends of hold phases, and at ss_hot and tt the
  settling error moved from 2.2 to 2.6 uV and from 0.2 to 0.4 uV, the
  switch stress by at most 1 mV, with 22 % fewer time points. This is
  kept. The same change in the settling deck moved the transistors'
  settling time that the model bench reads from that deck's waveform by
  0.12 to 0.13 ns (11.74 to 11.61 ns at ff_hot_low, 13.79 to 13.68 ns at
  ss_cold, fast range), because the last entry into the band is interpolated
  between time points up to a 25th of a clock apart; the settling deck
  keeps a 100th (``signoff sim`` run folders build/x/t25_model_ff_hot_low,
  build/x/t25_model_ss_cold and build/x/t25_settling_ff_cold_rc).

Where the time goes (``rusage all`` and the time vector of the offset run
at tt in the fast range, mismatch sample 1): 233 time points a clock, most
of them within 4 ns of a clock edge with a median step of 37 ps, where the
clock generator, the bootstrapped switches and the CMFB switches move; a
quarter of the points rejected; four Newton iterations a point; and about
2 ms of device evaluation an iteration for the whole hold's transistors,
three quarters of the run. A clock of the whole hold costs about 3 s of
CPU time at trtol 1, and the 52 offset runs of 54 clocks each are about
2800 clocks. Even with the split above and the hold's step limit, the
other benches would take about 125 of the plan's 180 CPU-minutes, which
would leave the offset runs about 55 against the 117 that they took in the
CI run of 0689252 at the accuracy that this section shows they need. So
CI stays over 30 minutes on eight cores on this machine, and the CI time
stands in signoff/pending with its best figure.

The clean-clone CI run of commit 71c5891, with the hold deck at a 25th of
a clock, gave SIGNOFF PASS on both configurations with the same figure in
every row of values.csv as the run of 0689252 except the hold deck's: its
settling error moved by at most 0.8 uV (0.7 to 1.5 uV at ff_cold) and its
switch stress by at most 0.9 mV. It took 62 minutes 23 s (make test
3742 s, 468 CPU-minutes), with every bench about 1.7 times slower than in
the run of 0689252 (offset runs 239 s against 135 s on average, the same
simulations), so on this machine the time of a CI run is set as much by
the hour as by the benches.
