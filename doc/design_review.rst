.. ----------------------------------------------------------------------------
.. design_review.rst   review findings of readout_amp and their coverage
.. ----------------------------------------------------------------------------

=====================================
readout_amp design review findings
=====================================

1 Findings
==========

The plan of readout_amp was reviewed once before design work started. The
following table holds each finding with its failing case, its severity, the fix
and the test or run that covers it. A finding whose test is not written yet says
so in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gain relations without emitter and base resistance predicted 20.0 dB
       where a half circuit gave 16.5 to 18.8 dB at typical (Nx 1 to 4).
     - blocking
     - Effective transconductance gm1 / (1 + gm1 RE), the follower's full
       output resistance, a device table per Nx, temperature and corner, and
       rounds that correct RA, Rf, Cf and CA from simulation.
     - ``tests/test_size_methods.py`` holds the relations' gain and Zin at
       typical against an ngspice AC run of the committed sizing (0.3 dB,
       5 ohm), and every sizing round holds them at three corners.
   * - R2
     - The power worst case is fast_hot_high with res bcs, where the first
       starting point reached 4.1 to 4.4 mW.
     - serious
     - Power evaluated at fast_hot_high, a new starting point of 0.92 mA at
       typical with 10% margin.
     - The power row at all nine corners in every sign-off run, and
       ``tests/test_size_methods.py``, which holds the predicted power at
       fast_hot_high against the op bench (3%).
   * - R3
     - Rf Cf at the collector pole cut the closed-loop edge to the open-loop
       pole (0.87 to 0.90 GHz at slow_hot).
     - serious
     - Closed-loop edge relation, Cf as the smallest value that meets S11 at
       1 GHz, overlap capacitances in CA.
     - The upper_edge row at all nine corners, and
       ``tests/test_size_methods.py``, which holds the predicted edge at two Cf
       values against ngspice (10%).
   * - R4
     - The start-up row could not settle with 1 uF blocks and could not see a
       reference latched at zero current.
     - serious
     - 1 nF blocks in the start-up bench, currents held against the sizing's
       prediction at 20 us and 40 us.
     - The startup row (``bench/startup.sp``) at all nine corners in every
       sign-off run. ``tests/test_step_startup.py`` runs the bench on a
       stand-in whose currents are set against a prediction: each of the
       four devices at 49% reads 0, a drift of 1.1% in 20 us reads 0, and
       52% and 0.9% read 1. It also runs the bench on the schematic netlist
       at slow_cold_low, where the design reads 1. A copy with the drain of
       MNST cut read 0 on the sizing before the last two. On the present
       sizing it starts without its start-up path (QA above half its
       prediction at 1.4 us in the fast ramp and at 7.3 ms, VCC 1.31 V, in
       the slow one) and reads 1, a listed miss of that test.
   * - R5
     - The followers reached 1.80 to 1.85 V VCE at power-up with discharged
       output blocks.
     - serious
     - Follower collector resistors RC3 and RC4 of about 100 ohm, and a stress
       bench with a power-up ramp.
     - The breakdown row (stress.vce_max_v) at all nine corners, and the
       measurement test of a device held at 1.61 V.
   * - R6
     - The machine's environment names another kit, so the kit's models fail
       to load, and ngspice exits 0 after a failed measure.
     - serious
     - PDK=ihp-sg13g2 in the Makefile and in CI, a runner that copies the
       kit's .spiceinit and reads the log.
     - The runner tests of an rppd deck under the machine's own environment
       and of a deck whose measure fails.
   * - R7
     - The sizing depended on an extraction that only build/ holds.
     - serious
     - Wiring capacitance as a committed input, written by an explicit step.
     - The rebuilt check of sizes.json and the bias prediction in every
       sign-off run, after CI has sized again from the committed inputs.
   * - R8
     - Pending rows for stretch figures make sign-off fail.
     - minor
     - The pending list holds binding rows and unbuilt parts only.
     - Every CI run. Stretch figures are in the results table.
   * - R9
     - Self-heating moves the 10 MHz reference and lifts the response by up to
       0.39 dB near 174 MHz.
     - minor
     - Device table with self-heating on, Nx sized, the effect noted in the
       datasheet.
     - The flatness row at all nine corners. The device table measures the
       transconductance at 10 MHz with self-heating on, and the datasheet
       notes the effect with the flatness figure of the sign-off run.
   * - R10
     - MIM bottom plate of 4.8 fF per pF, the closed-loop lower edge at 0.55
       times the coupling corner, safe-operating-area warnings that print only
       with warn=1.
     - minor
     - Values corrected in the plan, bottom plates on the base side.
     - The layout places the bottom plates on the base side.
       ``tests/test_second_methods_bench.py`` runs the stress bench with
       warn=1 on a stand-in with npn13G2 devices held at 1.65 V and 1.55 V
       and on the schematic netlist at fast_cold_high (1.720 V). The
       warnings name exactly the devices whose VCE exceeds 1.6 V, and their
       largest value equals the figure within 0.1 mV.

2 Second review cases
=====================

A second review of the plan raised the two cases in the following table. The
figures come from the decks ``tests/cases/startup_dc.sp`` (an operating point
and a sweep of VCC from 0 V to 2.21 V in 10 mV steps) and
``tests/cases/startup_ramp.sp`` (VCC from 0 V to vdd in 10 ms, held for 2 ms,
gmin of 1e-15 S), run on the schematic netlist through the project's ngspice
runner. The reference current is the collector current of XQA in ptat_bias,
which is 10.61 uA at the typical operating point.

.. list-table::
   :header-rows: 1
   :widths: 5 17 8 34 18 18

   * - Case
     - Failing case
     - Severity
     - Run and finding
     - Fix
     - Covered by
   * - S1
     - INP and INN rest at the output level, because Rf runs from each output
       to its input pad outside C1 and C2. A detector connected directly to
       an input would carry a DC current from the output through Rf.
     - serious
     - The operating point of the sweep deck on the sizing of that time gives
       INP and OUTP at 0.63 V at typical and from 0.31 V (fast_hot_low) to
       0.90 V (slow_cold_high) over the nine corners. The low end lies below
       the 0.5 V that the port table of the architecture plan (Section 1.1)
       gives.
     - The port tables of the architecture plan and of the datasheet (Section
       1.1) give the DC level and require an off-chip DC block on each input
       and output.
     - The port table of the datasheet. No test reads it.
   * - S2
     - The 1 us supply ramp of the start-up bench can start the delta-VBE
       reference through capacitive coupling alone, so a dead start-up path
       would pass.
     - serious
     - The sweep gives 7.45, 7.48 and 7.50 uA at 1.8, 2.0 and 2.2 V at
       slow_cold_low and 9.11, 9.14 and 9.18 uA at fast_cold_low, and the
       10 ms ramp ends at the same 7.45 uA and 9.11 uA. On a copy with the
       drain of MNST cut, the sweep also reaches 7.45 uA at 1.8 V at
       slow_cold_low, because Newton leaves the zero-current branch between
       0.97 V and 0.98 V, so the sweep cannot see a dead start-up path. The
       ramp holds that copy at 0.36 pA after the ramp at slow_cold_low. At
       fast_cold_low the copy comes on at 10.4 ms, after the ramp, where the
       run stops with a time step too small, and at typical it comes on at
       1.17 V during the ramp. With ngspice's default gmin of
       1e-12 S the copy comes on at 1.54 V during the ramp at slow_cold_low.
     - No circuit change. For the start-up bench the rule is recorded that
       bias_ok is 1 only when both the 1 us and the 10 ms ramp pass, each
       judged after the ramp ends. Its 10 ms ramp sees a dead start-up path
       only with gmin lowered and at slow_cold_low.
     - ``tests/test_startup_dc.py``, the DC sweep at slow_cold_low and
       fast_cold_low against half the typical current. Its planted case with
       MNST's drain cut is a listed miss for the reason in this row. The
       start-up bench runs both ramps with gmin of 1e-15 S. On the copy with
       MNST's drain cut (schematic netlist, one run a corner) it reads 0 at
       slow_cold_low, slow_cold_high and fast_cold_low and 1 at the four hot
       corners, where leakage starts the reference. At typical and
       fast_cold_high the 10 ms ramp of that copy stopped with a time step
       too small when the reference came on during the ramp. These figures
       are of the sizing before the present one. The test of R4 holds the
       copy at slow_cold_low, where it reads 1 on the present sizing.

3 Second methods of the bench figures
=====================================

Two bench figures that sign-off does not compute a second way are compared
with ngspice's own analyses in ``tests/test_second_methods_bench.py`` on the
schematic netlist. The following table holds the pairs and the figures of
one run of that module.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Figure
     - Second method
     - Result
   * - Sdd11 of the ac bench
     - ngspice's sp analysis with a 50 ohm port on each input and the
       mixed-mode Sdd11 (S11 - S12 - S21 + S22) / 2, same fixture, at
       500 MHz and typical
     - -15.754 dB from both, a difference under 1e-5 dB against a tolerance
       of 0.5 dB. At 500 MHz a factor of 2 either way in Zd moves Sdd11 by
       more than 4 dB, which the module checks on every run.
   * - stress.vce_max_v
     - ngspice's safe-operating-area warnings with warn=1 against the
       model's vce_max of 1.6 V
     - The stand-in at 1.65 V warns on the devices held there and at
       1.55 V warns on none. At fast_cold_high the design reads 1.720 V on
       the four input-pair devices in the power-up run, and the warnings
       name the same four devices with the same largest value.

4 Faults of the first sign-off
==============================

Two circuit faults were found when the sign-off run of the first cut was
read, and a third (G3) in mismatch samples of the start-up bench. The
following table holds them with their failing case, severity, fix and the run
that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 34 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The gain_mismatch row gave 15.76 dB to 22.00 dB over the 30 samples at
       typical (5 outside 18.5 to 21.5 dB), with the tail current
       explaining 94% of the gain variance.
     - serious
     - ``make mismatch-share`` showed that the kit draws a 10% area error
       for every npn13G2 instance whatever its Nx and that the extraction
       merges parallel instances, so the single-instance mirror from QD to
       Q7 and the delta-VBE pair carried 80% of the variance. The bias was
       redesigned (Section 6). QB1 to QB8 are Nx 8 each with an emitter
       ballast of their own, so the delta-VBE ratio is 64 and the eight
       draws average, and the npn mirror from QD to Q7, Q5 and Q6 became
       the hv NMOS mirror from MND to MN7, MN5 and MN6. lynkor predicts
       0.207 dB against its budget of 0.35 dB.
     - The gain_mismatch row in every sign-off run. ``tests/test_matching.py``
       holds the predicted sigma against 30 samples of the ac bench, and
       ``tests/test_mismatch_share.py`` the share arithmetic.
   * - G2
     - The breakdown row gave 1.721 V on Q1A at fast_cold_high during the
       1 us power-up, because the pair's bases lag their bias by the RB C1
       time constant (about 1.6 us) while the collectors sit near VCC.
     - serious
     - Side transistors QS1 and QS2 (npn13G2, Nx 1) from each collector
       node to the tail, with their base on VBW, a bias that MPW, RW and QW
       make 0.1 V to 0.2 V under VBB without a coupling capacitor to
       charge. They carry the tail current while the bases lag and 0.1% to
       2.5% of it at the operating point.
     - The breakdown row at all nine corners, 1.489 V at fast_hot_high
       after extraction, and the start-up bench's 1 us and 10 ms ramps.
   * - G3
     - Q3 reached 1.678 V at power-up in 2 of 30 samples at
       slow_hot_high, because unballasted QS1 and QS2 split the tail.
     - moderate
     - Emitter ballasts RS1 and RS2, and a sizing rule on Q3's power-up VCE.
     - startup_breakdown_mismatch.

5 Review of the side transistors
================================

The side transistors changed the topology, so they were reviewed once
against the specification and the changed part of the plan, with
schematic netlists before and after the change, before the change was
merged. The reviewer worked the power-up at ramps of 0.2 us to 10 us with
both fixtures, the operating point at 1.8 V, the step, start-up with gmin
of 1e-15 S and 30 mismatch samples. The following table holds the two
findings. The reviewed version had MPW at 5 um and RW at 140 um. The
drawn version has MPW at 10 um and RW at 65 um, which gives VBW a similar
offset from VBB (0.1 V to 0.2 V) with RW in the same row as RV, and its
figures below come from the sign-off run of the drawn version.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A supply ramp of 0.2 us with the 1 uF blocks takes Q3 and Q4 to
       1.681 V at slow_cold_high and above 1.6 V at typical,
       slow_cold_low, slow_hot_high and fast_hot_high. The start-up pulls
       VBP low within 10 ns near 1.6 V, Q7 sinks 2.3 times its current,
       all of it through QS1 and QS2 while the bases lag, so A1 and A2
       fall to 0.49 V and the followers turn off with their outputs held
       low by the blocks. Before the change the same ramp reached 1.679 V
       on the pair at slow_cold_high and 1.605 V at fast_hot_high.
     - serious
     - No fix was found for the design with npn sinks. Capacitance on VBW
       or VBN, a weaker MNST and collector resistors in QS1 and QS2 each
       moved the failure to another device or fixture. With the matched
       bias of Section 6 the same ramp gives at most 1.515 V
       (slow_cold_high) on the schematic netlist over all nine corners, so
       the case no longer fails.
     - ``tests/test_fast_ramp.py`` runs the stress bench with a 0.2 us ramp
       on the schematic netlist at slow_cold_high and holds every npn13G2
       at 1.6 V or below in the power-up with 1 uF blocks. The power-up
       with 1 nF blocks reaches 1.643 V on the input pair and the side
       transistors, a listed miss of that test. No sign-off bench runs
       ramps under the specification's 1 us.
   * - V2
     - The upper edge falls by 4% to 5% and Sdd11 rises by 0.6 dB at every
       corner, because QS1 and QS2 add about 2 fF to 4 fF to each collector
       node. Both rows already failed.
     - serious
     - Accepted for the breakdown row. The sizing's interim targets moved
       to 0.56 GHz for the upper edge and to 3.68 mW (8% under the
       limit) for the power, and the sizing models the side transistors'
       capacitance and current share.
     - The upper_edge and input_match rows, pending with 0.569 GHz and
       -6.36 dB at slow_hot_low.

The review found no fault at the operating point (Q7 keeps at least 0.344 V
VCE at slow_cold_low, and VBB less VBW lies between 0.107 V and 0.189 V),
on the 2 mV step (overshoot at most 0.96% before and after), in start-up
(bias_ok of 1 at every corner on both ramps) or over 30 mismatch samples
(the gain sigma moved from 1.2860 dB to 1.2863 dB).

6 Review of the matched bias
============================

The redesign of the reference and the gain-setting mirrors changed the
topology, so it was reviewed once against the specification and the changed
part of the plan before it was drawn. The reviewer had the schematic netlists
before and after the change, with MN5 and MN6 at 16 fingers, and worked the
operating point at all nine corners, start-up on both ramps at all nine
corners with each bias current probed directly, a release of VBP held at the
supply, the power-up and step stress at all nine corners, and 30 mismatch
samples at typical, slow_hot_low and fast_cold_high. The drawn sizing has
MN5 and MN6 at 20 fingers and Q1A and Q1B at Nx 1, and its figures come from
the sign-off run in the readout_amp results, Section 2. The following table
holds the two findings. Both are minor.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - MN5 and MN6 sit below their saturation voltage at the hot corners at
       1.8 V, with VDS 0.321 V against VDSAT 0.373 V at slow_hot_low and
       0.314 V against 0.390 V at fast_hot_low. Their ratio to MND is then
       7.8% and 9.1% low, not the 3% to 6% that the changed plan claimed.
     - minor
     - lynkor holds each NMOS sink 50 mV above the saturation voltage of its
       device table at every corner (sink_vds_margin_v in the targets) and
       reads the sinks' mirror accuracy at their drain voltage from the
       table. Widening the sinks alone was tried by the reviewer and took
       the input match of two cold corners above -10 dB.
     - ``tests/test_size_units.py`` holds the saturation edge of MN7 and MN5
       5 mV either side. The sign-off run of Section 2 of the datasheet
       gives the drawn sizing's figures.
   * - W2
     - The input match at slow_cold_low rose from -10.15 dB to -9.87 dB,
       because MN7 works at 0.34 V against 0.97 V on MND and carries 2%
       less tail current.
     - minor
     - The sizing takes the tail's mirror accuracy from its device table at
       the tail voltage and centres RA and the tail current on it. The
       input match row was already pending at other corners.
     - The input_match row in every sign-off run, still pending.

The review found no fault in start-up (every current within 0.4% of its
operating point 20 us after both ramps at all nine corners, at most 0.22%
drift, and a start from VBP released after 5 us at the supply), in the
breakdown row (1.480 V worst), in the step (0.06% overshoot at most), in the
core loop (a 1 uA step from VBP settles in 56 ns to 84 ns without overshoot)
or over mismatch (gain sigma 0.241, 0.196 and 0.234 dB at typical,
slow_hot_low and fast_cold_high on the schematic netlist, none outside). It
did not run the extracted netlist, which the sign-off run covers.

7 Review of the supply-referenced base bias
==========================================

The shared review of the bleeder and bias change found Q1 above the npn13G2's
1.6 V in the start-up fixture (T5 in the following table). Its cause is that
the collector A1 hangs from VCC while VBB and VBW were referenced to ground,
so Q1's VCE followed the supply and, while B1 charges through RB at
power-up, QS1 held the tail one base-to-VBW gap under its operating value.
VBB and VBW now hang from VCC on RBB and RBW, each drawn by its own NMOS
sink, and MNSU senses VBN. The change was reviewed once against the
specification and the changed plan before it was drawn. The reviewer had a
prototype with RBB of 60 um and RBW of 81.7 um on the committed sizing of
that time, and worked the operating point, the ac and step benches, the
stress bench with 1 nF, 100 nF and 1 uF blocks, the start-up bench on both
ramps and on extra ramps from 100 ns to 30 ms, the common-mode and supply
transfers and 30 mismatch samples at typical and at slow_hot_low, all on
schematic netlists at the nine corners. The drawn version is sized by
lynkor (RBB 61.84 um, RBW 87.59 um, IC1 0.202 mA), and its figures come from
the sign-off run in the readout_amp results, Section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T5
     - With the start-up bench's 1 nF blocks and the 1 us ramp, Q1 reached
       1.642 V at slow_cold_high on the schematic netlist (1.653 V after
       rc extraction) and 1.635 V at fast_cold_high. The breakdown row read
       the stress bench with 1 uF blocks only (1.515 V).
     - serious
     - The base bias follows the supply, as described above. The start-up
       bench prints its largest VCE in the project's startup_breakdown row,
       and the stress bench runs its power-up with 1 nF, 100 nF and 1 uF
       blocks. The sign-off run gives 1.421 V at slow_hot_high on both
       benches.
     - The breakdown and startup_breakdown rows at every corner.
       ``tests/test_step_startup.py`` holds every npn13G2 under 1.6 V in
       the start-up bench at slow_cold_high on the schematic netlist, and
       ``tests/test_second_methods_bench.py`` compares the figure with
       ngspice's safe-operating-area warnings there and at 2.9 V.
   * - U1
     - At slow_hot_low the prototype left MN7 39.6 mV above its saturation
       voltage against the window's 50 mV, and over 30 mismatch samples of
       the slow corner's mismatch models its room had a sigma of 22.8 mV
       (11.5 mV with VBB referenced to ground), with one sample 0.8 mV in
       triode. The tail now moves with the whole current of MNB times RBB.
     - serious
     - lynkor sizes RBB for the sink margin plus three times the tail's
       spread over mismatch at every corner. The spread counts the drop
       across RBB times the error of the reference, the mirrors and MNB
       and of RBB, and the reference error once more through MN7's
       saturation voltage. It predicts 23.6 mV for the prototype, and the
       drawn version keeps 115 mV at slow_hot_low by lynkor's operating
       point. The cost is a collector 33 mV to 76 mV under the base of Q1.
     - ``tests/test_size_units.py`` holds RBB at the room of the tightest
       corner, and ``tests/test_tail_spread.py`` compares the predicted
       spread with 30 mismatch samples at slow_hot_low on the schematic
       netlist.
   * - U2
     - The stress bench probed NQ and NW and the VCE of QV and QW, which
       the change removes, so ngspice refused it.
     - moderate
     - One probe list for both benches, ``bench/device_voltages.inc``,
       written for the changed cell.
     - ``tests/test_stress_list.py`` holds the list against the netlist.
   * - U3
     - The plan's rule held VBB less VBW, but the side transistors compare
       with B1, which sits IB RB lower. At slow_hot_low the prototype put
       B1 only 3.6 VT above VBW, a share of 1.83% for each side transistor.
     - minor
     - lynkor holds B1 less VBW at four thermal voltages or more at every
       corner (a share under 1%), and bounds Q1's VCE at power-up by
       VCC - VBW + VBE(QS1), so that the gap is not bought with breakdown
       margin.
     - ``tests/test_size_units.py`` holds the gap at the tightest corner
       and the power-up bound 10 mV either side of 1.6 V.
   * - U4
     - The plan gave 3.70 mW at fast_hot_high; the prototype drew 3.796 mW.
     - minor
     - The sizing holds its 3.80 mW target with the strings' currents.
       The sign-off run gives 3.686 mW.
     - The power row.
   * - U5
     - The plan's stress and slow-ramp figures counted Q1 alone. The
       followers reach 1.388 V in the step run and 1.373 V at the
       operating point at slow_hot_high.
     - minor
     - Figures are quoted for every npn13G2, as the benches print them.
     - The breakdown and startup_breakdown rows.
   * - U6
     - The committed bias prediction still held the removed branches, so
       the start-up bench judged the tail 13 uA to 23 uA high.
     - minor
     - ``make size`` writes the prediction with the strings' currents, and
       the rebuilt check compares it with the committed one.
     - The rebuilt check and the startup row in every sign-off run.

The review found no fault in start-up (the reference starts at every corner
on every ramp, and MNSU holds SU at 6.0 mV to 15.9 mV once the bias runs),
in the common-mode and supply transfers (no peak below 1 GHz), in the step
(0% overshoot), in the MOS ratings (at most 2.2 V on any terminal pair) or
over mismatch at typical (gain sigma 0.237 dB against 0.265 dB before).

8 Review of the bleeder on its own diode
=======================================

The upper edge and the input match fail at slow_hot_low, and the bleeder's
drain is a quarter of the collector node. The change proposed for them moved
the gates of MP1 and MP2 from VBP to their own hv PMOS diode MPL (1 um wide,
0.5 um long), fed by one sink finger MNL on VBN, so that the bleeder runs at a
higher current density and shrinks from 24.5 um to 9.8 um. A first candidate
with CF of 10 um gave 1.033 GHz and -10.77 dB at slow_hot_low on the schematic
netlist with the committed wiring, against 0.952 GHz and -8.77 dB for the
committed design. The change was reviewed once against the specification and
the changed plan before it was drawn, with operating points, the ac, step,
stress and start-up benches and 30 mismatch samples (seeds 1 to 30) at
slow_hot_low, slow_cold_high and the crossings of slow transistors with
best-case passives at 1.8 V and 125 C (rcbest_slow_hot_low) and at 2.2 V and
-40 C (rcbest_slow_cold_high), on the schematic netlists of the candidate and
of the committed design. The findings T1 to T4 of the shared review of the
lv bleeder are entered with them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - An lv bleeder at L 0.2 um sat 80 mV to 117 mV above its saturation
       voltage at slow_cold_high, its output resistance followed the
       collector level, and the gain sigma there was 0.451 dB with 2 of 30
       samples at 18.45 dB.
     - serious
     - No lv bleeder is drawn. On the schematic with the committed wiring, an
       lv bleeder of 9.5 um at L 0.2 um on its own diode gave the same edge
       as the hv candidate (1.081 GHz at slow_hot_low) and 0.4 dB less gain,
       and one of 38 um gave 0.865 GHz. lynkor reports each bleeder's and
       sink's room above saturation in sigmas of its node's spread.
     - The project rows gain_mismatch_slow_cold_high and
       gain_mismatch_rcbest_slow_cold_high, and the window room in
       sizes.json.
   * - T2
     - 1.133 GHz at slow_hot_low on the schematic less the 10% to 15% of
       wire resistance left no edge margin.
     - serious
     - Not met. The upper_edge and input_match rows stay pending with their
       figures, and the attempts are recorded in the readout_amp results.
     - The upper_edge and input_match rows.
   * - T3
     - At rcbest_slow_hot_low the follower sinks were 27.7 mV out of triode,
       and 14 of 30 samples put one in triode.
     - moderate
     - lynkor holds the DC window at rcbest_slow_hot_low as well, which
       raises the bleed from 60% to 63% of IC1. The window's three sigmas
       of the node's spread are not held (W1).
     - ``tests/test_size_units.py`` and the window room in sizes.json.
   * - T4
     - Power at fast_hot_high was 3.821 mW nominal, and 1 of 30 samples
       reached 4.011 mW.
     - moderate
     - The project row power_mismatch_fast_hot_high holds 30 samples to the
       specification's limit. The reviewer's samples of the committed
       design reached 3.859 mW.
     - power_mismatch_fast_hot_high.
   * - W1
     - MPL at 1 um runs at 1.21 V VSG, so MP1's saturation voltage rises from
       0.354 V to 0.504 V at slow_hot_low and the bleed falls to 55%. MN5
       was -16 mV out of saturation at slow_hot_low, -41 mV at fast_hot_low
       and -68 mV at rcbest_slow_hot_low (committed +72, +110 and +37 mV),
       and MP1 kept 0.128 V at rcbest_slow_cold_high where three sigmas of
       the collector level (39 mV) and the margin ask 0.167 V. At
       slow_hot_low the room VCC - VBE(Q3) - vdss(MN5) - vdss(MP1) is 0.231 V
       against 0.38 V for both margins and three sigmas on each side. The
       committed design has 0.380 V. Neither a smaller MPL nor a shorter RA
       closed it.
     - blocking
     - The candidate is not drawn. A bleeder shrinks only by raising its
       saturation voltage, and the committed one already spends the room
       that three sigmas on both sides leave, so this route cannot lift the
       edge within the window.
     - ``tests/test_size_units.py``, the window room in sizes.json, and
       the attempts in the readout_amp results.
   * - W2
     - The candidate lost 0.28 dB at slow_hot_low. Over 30 samples 2 fell
       below 18.5 dB there and 18 of 30 at rcbest_slow_hot_low (committed 0
       and 1, lowest 18.754 dB and 18.388 dB).
     - serious
     - The candidate is not drawn. The project row gain_mismatch_slow_hot_low
       holds the gain over 30 samples there. rcbest_slow_hot_low is not a
       corner of the configuration yet, and the committed design's sample
       at 18.388 dB stands as a listed miss.
     - gain_mismatch_slow_hot_low.
   * - W3
     - The probe list and save lists of the stress and start-up benches did
       not follow MPL, MNL and VBL.
     - minor
     - Falls away with the candidate. ``tests/test_stress_list.py`` holds
       the list against the netlist.
     - ``tests/test_stress_list.py``.

The review found no fault in start-up at slow_cold_low on both ramps (MP1 at
73.3 uA from 20 us on), in the MOS ratings at power-up (MPL at most 1.222 V,
MNL 1.103 V), in the flatness (at most 0.136 dB), the step (0% overshoot) or
the common-mode gain (-13.3 dB at most). The collector level's sigma over
mismatch was 34.7 mV at slow_cold_high and 37.5 mV at rcbest_slow_cold_high on
the committed design, against 51.3 mV and 51.4 mV by lynkor's relation; the
relation counts the pair's split at the kit's 10% per npn13G2 instance, and
reads 1.5 times the samples at -40 C and about 1.8 times the MN5 room's
sigma of 44 mV at slow_hot_low, so it errs on the safe side.
