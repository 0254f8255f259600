.. ----------------------------------------------------------------------------
.. mismatch_share.rst   gain spread of readout_amp by device group
.. ----------------------------------------------------------------------------

==========================================
readout_amp gain spread by device group
==========================================

1 Design
========

Every bias current of readout_amp is mirrored from one delta-VBE reference.
MPA and MPB force equal currents into QA (Nx 1) and into QB1 to QB8 (Nx 8
each), whose VBE difference across RP sets the reference current. Each QB has
its own emitter ballast (RE1 to RE8) into RP, so the extraction keeps the
eight apart. RCAS sits between VBP and the collectors of QB1 to QB8. MPC
copies the current into the hv NMOS diode MND, which sets the tail current
IC1 in MN7 (32 fingers) and the follower currents in MN5 and MN6 (24
fingers each). RBB hangs from VCC and is drawn by the hv NMOS sink MNB from
VBN, which makes VBB for the bases of the input pair. RBW with its sink MNW
makes VBW for the side transistors QS1 and QS2 in the same way. MP1 and MP2
bleed current from VBP around the collector loads. The gain_mismatch row of
the specification asks for 18.5 dB to 21.5 dB over 30 mismatch samples at
typical.

The figures of this document were made on the sizing of the row-and-channel
layout, with MP1 and MP2 of 63.47 um by 1 um, and were not run again on a
later sizing. That design still made VBB by MPV into RV and the diode QV,
and VBW by MPW into RW and the diode QW, both referenced to ground, and the
gate of MNSU sat on VBB. Its sign-off gave 19.18 dB to 20.18 dB, none
outside, with a sigma of 0.248 dB. The sign-off of the sizing after it gave
19.37 dB to 20.64 dB, none outside, with a sigma of 0.303 dB. The report of
the last ``signoff run signoff/readout_amp.toml`` on the present sizing gives
19.73 dB to 20.65 dB, none outside, with a sigma of 0.216 dB.

Until this design the reference set QA against eight QB of Nx 1 on one
emitter node, and the npn13G2 diode QD set Q7, Q5 and Q6. That sign-off gave
15.76 dB to 22.00 dB, with 5 of 30 samples outside. Section 5.3 keeps the
figures that led to the present design.

2 Mismatch model of the kit
===========================

The kit's npn13G2 mismatch model draws one area factor agauss(1, 0.1, 1) for
each subcircuit instance and hands it to the device as its area. In ngspice
this is the nominal 1 plus 0.1 times a standard normal number, so every
instance has a 1-sigma area error of 10% whatever its Nx. The 330 areas drawn
in the extracted samples of the design before this one had a standard
deviation of 0.105. An npn13G2 with eight emitters thus varies as much as one
with a single emitter.

The extraction merges npn13G2 instances that share every net into one
instance, which then draws once. Q1A with Q1B becomes one instance with the
sum of their Nx on each side. Before the ballasts, QB1 to QB8 became one
instance too, and the mean area of QB1 to QB8 spread by 3.7% over the
schematic samples and by 10%, as any single instance, after extraction. The
extraction splits each multi-finger MOS device into one instance per finger
instead, which leaves its threshold spread in place because the kit scales
that spread with the area of the instance.

An instance with mm_ok=0 gives each of its random calls a sigma of 0, and the
call returns its nominal value. ngspice 45 then draws no random number for that
call, so every later instance of the netlist takes the numbers drawn for the
earlier ones. The nominal of the kit's resistor draws is one standard
deviation, not zero, so a resistor with mm_ok=0 sits one standard deviation
high, by 0.16% for a resistor of the size of the old RP and by 1.26% for RB1.
With every instance off the gain of the row-and-channel sizing is 20.01 dB,
against 19.98 dB in the plain typical run. The difference goes when the
resistors take the kit's library without mismatch.

3 Method
========

Each run set keeps mismatch on in one group and writes mm_ok=0 on every other
instance, and the ac bench of sign-off runs on it with the seeds of sign-off.
The supply current is read at the operating point, because the extraction
renumbers the NMOS sinks, so the tail cannot be probed by name. The
runs read a copy of the kit's mismatch libraries in which every switched call
draws its number and mm_ok=0 multiplies that number by zero. Every instance
therefore takes in each set the value that it has in sign-off's sample of the
same seed, and an instance that is off takes the kit's own off value. Every run
prints the area of every npn13G2, and the command fails unless each area equals
the all-on area where the instance is on and 1 where it is off.

Groups are found by device and nets, so that the renamed, merged and split
instances of the extraction fall into the same groups as those of the
schematic. The command fails when an instance is in no group or a group finds
no instance.

With the kit's libraries used as they are, each group draws other numbers than
in sign-off. The spread of the tail source then reads 0.504 dB instead of
0.683 dB, and the group variances add up to 63% of the all-on variance instead
of 82%.

4 Results
=========

The tables of this section name the groups as the command now finds them.
Their VBB string and VBW rows were measured on the earlier diode branches
(MPV, RV and QV for VBB, and QS1 and QS2 with MPW, RW and QW for VBW), and
their start-up row with the gate of MNSU on VBB. No figure of these tables
was measured on RBB, MNB, RBW or MNW.

4.1 Extracted netlist
---------------------

The following table was printed by ``make mismatch-share``, which runs
``python -m lynkor.mismatch_share`` on the extracted netlist of the
row-and-channel sizing from ``signoff run signoff/readout_amp.toml``, at
typical (tt, 2.0 V, 27 C) with seeds 1 to 30. Its all-on row reproduces the
30 sign-off figures to the five printed decimals. The 450 runs took 98 s on
four cores.

.. list-table::
   :header-rows: 1
   :widths: 22 34 14 18 12

   * - Group
     - Devices
     - Gain sigma (dB)
     - Gain range (dB)
     - Supply current sigma (%)
   * - reference core
     - QA, QB1 to QB8, RE1 to RE8, RP, RCAS
     - 0.178
     - 19.55 to 20.28
     - 2.35
   * - reference mirror
     - MPA, MPB
     - 0.083
     - 19.87 to 20.20
     - 1.11
   * - MPC and MND
     - MPC, MND
     - 0.069
     - 19.84 to 20.14
     - 0.74
   * - tail source
     - MN7
     - 0.009
     - 19.99 to 20.03
     - 0.06
   * - follower sinks
     - MN5, MN6
     - 0.006
     - 20.00 to 20.02
     - 0.11
   * - input pair
     - Q1A, Q1B, Q2A, Q2B
     - 0.063
     - 19.80 to 20.06
     - 0.01
   * - followers
     - Q3, Q4
     - 0.040
     - 19.90 to 20.07
     - 0.00
   * - bleeders
     - MP1, MP2
     - 0.002
     - 20.01 to 20.02
     - 0.00
   * - VBB string
     - RBB, MNB
     - 0.008
     - 19.99 to 20.02
     - 0.03
   * - side transistors and VBW
     - QS1, QS2, RBW, MNW
     - 0.003
     - 20.01 to 20.02
     - 0.01
   * - start-up
     - MPSU, MNSU, MNST
     - 0.000
     - 20.01 to 20.01
     - 0.00
   * - resistors
     - RA1, RA2, RF1, RF2, RB1, RB2, RC3, RC4
     - 0.034
     - 19.96 to 20.09
     - 0.00
   * - capacitors
     - C1_1 to C1_4, C2_1 to C2_4, CF1, CF2
     - 0.000
     - 20.01 to 20.01
     - 0.00
   * - all on
     - every instance
     - 0.248
     - 19.18 to 20.18
     - 2.89
   * - all off
     - no instance
     - 0.000
     - 20.01 to 20.01
     - 0.00

4.2 Schematic netlist
---------------------

The following table comes from the same command on the schematic netlist of
the row-and-channel sizing, with the same corner and seeds. Sign-off does not
simulate this netlist, so its all-on row has no reference. The 450 runs took
58 s on four cores.

.. list-table::
   :header-rows: 1
   :widths: 22 34 14 18 12

   * - Group
     - Devices
     - Gain sigma (dB)
     - Gain range (dB)
     - Supply current sigma (%)
   * - reference core
     - QA, QB1 to QB8, RE1 to RE8, RP, RCAS
     - 0.195
     - 19.58 to 20.37
     - 2.62
   * - reference mirror
     - MPA, MPB
     - 0.128
     - 19.76 to 20.25
     - 1.73
   * - MPC and MND
     - MPC, MND
     - 0.072
     - 19.89 to 20.18
     - 0.80
   * - tail source
     - MN7
     - 0.014
     - 20.01 to 20.07
     - 0.09
   * - follower sinks
     - MN5, MN6
     - 0.005
     - 20.03 to 20.05
     - 0.09
   * - input pair
     - Q1A, Q1B, Q2A, Q2B
     - 0.050
     - 19.85 to 20.08
     - 0.01
   * - followers
     - Q3, Q4
     - 0.054
     - 19.89 to 20.11
     - 0.01
   * - bleeders
     - MP1, MP2
     - 0.004
     - 20.03 to 20.05
     - 0.01
   * - VBB string
     - RBB, MNB
     - 0.005
     - 20.03 to 20.05
     - 0.03
   * - side transistors and VBW
     - QS1, QS2, RBW, MNW
     - 0.003
     - 20.03 to 20.05
     - 0.02
   * - start-up
     - MPSU, MNSU, MNST
     - 0.000
     - 20.04 to 20.04
     - 0.00
   * - resistors
     - RA1, RA2, RF1, RF2, RB1, RB2, RC3, RC4
     - 0.046
     - 19.97 to 20.17
     - 0.00
   * - capacitors
     - C1_1 to C1_4, C2_1 to C2_4, CF1, CF2
     - 0.000
     - 20.04 to 20.04
     - 0.00
   * - all on
     - every instance
     - 0.240
     - 19.39 to 20.43
     - 2.90
   * - all off
     - no instance
     - 0.000
     - 20.04 to 20.04
     - 0.00

5 Discussion
============

5.1 Sum of squares
------------------

On the extracted netlist the thirteen group variances add up to 0.050 dB2
against 0.062 dB2 with all groups on, which is 81%, and the per-sample sums
of the group deviations from the all-off gain spread by 0.057 dB2. On the
schematic netlist the three figures are 0.067, 0.058 and 0.057 dB2. With 30
samples a sigma is known only to about 13%, so the groups add up within that
noise.

The reference core carries 51% of the all-on variance after extraction (66%
on the schematic), the reference mirror MPA and MPB 11%, and MPC with MND 8%.
The tail and follower sinks MN7, MN5 and MN6 add less than 0.01 dB each
after extraction, against 0.68 dB for Q7 before. The input pair and the
followers, which carry no bias current of the others, now show (0.063 dB and
0.040 dB), because the rest has shrunk and Q1A, Q1B at Nx 1 carry more
emitter resistance than before.

5.2 Merging
-----------

The extraction of the row-and-channel sizing held 159 kit instances where its
schematic held 63, because it splits every multi-finger MOS device into one
instance per finger. The npn13G2 pair Q1A with Q1B is still merged into one
instance on each side. QB1 to QB8 stay eight instances, each on its own
emitter net, and the reference core spreads by 0.178 dB after extraction
against 0.195 dB on the schematic, the same within the noise of 30 samples.

5.3 Before the redesign
-----------------------

The same command on the sizing before this design gave the following figures
on the extracted netlist, with the tail current of Q7 in place of the supply
current. The reference core (QA, QB1 to QB8 of Nx 1 merged into one instance,
RP, RCAS) spread the gain by 0.645 dB, MPA and MPB by 0.143 dB, MPC and QD by
0.749 dB, Q7 by 0.683 dB and Q5 with Q6 by 0.185 dB, for 1.350 dB with all
groups on. The four groups of the bias chain carried 80% of the variance, and
the gain moved by about 0.06 dB to 0.08 dB per percent of tail current. Merging
QB1 to QB8 raised the spread of the reference core from 0.470 dB on the
schematic to 0.645 dB after extraction. These figures led to the ballasted
QB devices at Nx 8, a delta-VBE ratio of 64 and the NMOS mirror.
