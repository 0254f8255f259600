.. ----------------------------------------------------------------------------
.. mismatch_share.rst   gain spread of readout_amp by device group
.. ----------------------------------------------------------------------------

==========================================
readout_amp gain spread by device group
==========================================

1 Design
========

Every bias current of readout_amp is mirrored from one delta-VBE reference.
MPA and MPB force equal currents into QA and into QB1 to QB8, whose VBE
difference across RP sets the reference current. RCAS sits between VBP and the
collectors of QB1 to QB8. MPC copies the current into the diode QD, which sets the tail
current IC1 in Q7 (Nx 8) and the follower currents in Q5 and Q6 (Nx 4 each).
MPV, RV and QV make VBB for the bases of the input pair, and MP1 and MP2 bleed
current from VBP around the collector loads. The gain_mismatch row of the
specification asks for 18.5 dB to 21.5 dB over 30 mismatch samples at typical.
The last sign-off gave 15.76 dB to 22.00 dB, with 5 of 30 samples outside.

2 Mismatch model of the kit
===========================

The kit's npn13G2 mismatch model draws one area factor agauss(1, 0.1, 1) for
each subcircuit instance and hands it to the device as its area. In ngspice
this is the nominal 1 plus 0.1 times a standard normal number, so every
instance has a 1-sigma area error of 10% whatever its Nx. The 330 areas drawn
in the extracted samples below have a standard deviation of 0.105. Q7 with
eight emitters thus varies as much as QD with one.

The extraction merges parallel npn13G2 into one instance. QB1 to QB8 become one
instance with nx=8 and Q1A with Q1B one instance with nx=4, and each merged
instance draws once. The mean area of QB1 to QB8 spreads by 3.7% over the
schematic samples and by 10%, as any single instance, after extraction. The extraction splits each
multi-finger PMOS into one instance per finger instead, which leaves its
threshold spread in place because the kit scales that spread with the area of
the instance.

An instance with mm_ok=0 gives each of its random calls a sigma of 0, and the
call returns its nominal value. ngspice 45 then draws no random number for that
call, so every later instance of the netlist takes the numbers drawn for the
earlier ones. The nominal of the kit's resistor draws is one standard
deviation, not zero, so a resistor with mm_ok=0 sits one standard deviation
high, by 0.16% for RP and by 1.26% for RB1. With every instance off the gain is
20.03 dB, against 19.99 dB in the plain typical run. The difference goes when
the resistors take the kit's library without mismatch.

3 Method
========

Each run set keeps mismatch on in one group and writes mm_ok=0 on every other
instance, and the ac bench of sign-off runs on it with the seeds of sign-off.
The tail current is the collector current of Q7 at the operating point. The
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

The runs of this section were made on the sizing before the side
transistors QS1 and QS2 and their bias VBW were added, which is the sizing
whose sign-off gave the 15.76 dB quoted in Section 1. The command now also
has a group for QS1, QS2, MPW, RW and QW, which has not been run. Over the
same 30 seeds on the schematic netlist the side transistors moved the gain
by 0.005 dB to 0.031 dB and its sigma from 1.2860 dB to 1.2863 dB.

4.1 Extracted netlist
---------------------

The following table was printed by ``make mismatch-share``, which runs
``python -m lynkor.mismatch_share`` on the extracted netlist of the committed
sizing from ``signoff run signoff/readout_amp.toml``, at typical (tt, 2.0 V,
27 C) with seeds 1 to 30. Its all-on row reproduces the 30 sign-off figures to
the five printed decimals. The 420 runs took 99 s on four cores.

.. list-table::
   :header-rows: 1
   :widths: 22 34 14 18 12

   * - Group
     - Devices
     - Gain sigma (dB)
     - Gain range (dB)
     - Tail current sigma (%)
   * - reference core
     - QA, QB1 to QB8, RP, RCAS
     - 0.645
     - 18.32 to 21.03
     - 8.43
   * - reference mirror
     - MPA, MPB
     - 0.143
     - 19.70 to 20.26
     - 1.94
   * - MPC and QD
     - MPC, QD
     - 0.749
     - 17.88 to 21.41
     - 9.10
   * - tail source
     - Q7
     - 0.683
     - 17.52 to 20.97
     - 11.78
   * - follower sinks
     - Q5, Q6
     - 0.185
     - 19.65 to 20.37
     - 0.06
   * - input pair
     - Q1A, Q1B, Q2A, Q2B
     - 0.030
     - 19.95 to 20.05
     - 0.01
   * - followers
     - Q3, Q4
     - 0.035
     - 19.95 to 20.09
     - 0.00
   * - bleeders
     - MP1, MP2
     - 0.001
     - 20.02 to 20.03
     - 0.00
   * - VBB generator
     - MPV, RV, QV
     - 0.002
     - 20.02 to 20.03
     - 0.02
   * - start-up
     - MPSU, MNSU, MNST
     - 0.000
     - 20.03 to 20.03
     - 0.00
   * - resistors
     - RA1, RA2, RF1, RF2, RB1, RB2, RC3, RC4
     - 0.045
     - 19.95 to 20.12
     - 0.00
   * - capacitors
     - C1_1 to C1_4, C2_1 to C2_4, CF1, CF2
     - 0.000
     - 20.03 to 20.03
     - 0.00
   * - all on
     - every instance
     - 1.350
     - 15.76 to 22.00
     - 15.86
   * - all off
     - no instance
     - 0.000
     - 20.03 to 20.03
     - 0.00

4.2 Schematic netlist
---------------------

The following table comes from the same command on the schematic netlist of
the committed sizing, with the same corner and seeds. Sign-off does not
simulate this netlist, so its all-on row has no reference. The 420 runs took
72 s on four cores.

.. list-table::
   :header-rows: 1
   :widths: 22 34 14 18 12

   * - Group
     - Devices
     - Gain sigma (dB)
     - Gain range (dB)
     - Tail current sigma (%)
   * - reference core
     - QA, QB1 to QB8, RP, RCAS
     - 0.470
     - 18.63 to 20.92
     - 6.26
   * - reference mirror
     - MPA, MPB
     - 0.147
     - 19.77 to 20.36
     - 2.00
   * - MPC and QD
     - MPC, QD
     - 0.799
     - 18.15 to 21.95
     - 11.01
   * - tail source
     - Q7
     - 0.517
     - 18.58 to 20.86
     - 9.87
   * - follower sinks
     - Q5, Q6
     - 0.200
     - 19.49 to 20.27
     - 0.07
   * - input pair
     - Q1A, Q1B, Q2A, Q2B
     - 0.022
     - 19.99 to 20.08
     - 0.01
   * - followers
     - Q3, Q4
     - 0.032
     - 19.99 to 20.11
     - 0.00
   * - bleeders
     - MP1, MP2
     - 0.001
     - 20.05 to 20.06
     - 0.00
   * - VBB generator
     - MPV, RV, QV
     - 0.002
     - 20.05 to 20.06
     - 0.02
   * - start-up
     - MPSU, MNSU, MNST
     - 0.000
     - 20.06 to 20.06
     - 0.00
   * - resistors
     - RA1, RA2, RF1, RF2, RB1, RB2, RC3, RC4
     - 0.043
     - 19.95 to 20.16
     - 0.00
   * - capacitors
     - C1_1 to C1_4, C2_1 to C2_4, CF1, CF2
     - 0.000
     - 20.06 to 20.06
     - 0.00
   * - all on
     - every instance
     - 1.308
     - 16.42 to 22.42
     - 17.50
   * - all off
     - no instance
     - 0.000
     - 20.06 to 20.06
     - 0.00

5 Discussion
============

5.1 Sum of squares
------------------

On the extracted netlist the twelve group variances add up to 1.50 dB2 against
1.82 dB2 with all groups on, which is 82%. The per-sample sums of the group
deviations from the all-off gain spread by 1.59 dB2. The 0.09 dB2 between the
first two figures is the chance covariance of independent groups over 30
samples, and the remaining 0.23 dB2 is the curvature of the gain in the tail
current. The gain falls faster than the sum of its parts where several current
errors point the same way. In sample 30 the group deviations add up to
-3.49 dB while the whole sample loses 4.26 dB. On the schematic netlist the
three figures are 1.19, 1.54 and 1.71 dB2.

The four groups of the bias chain (reference core, reference mirror, MPC and
QD, tail source) carry 80% of the all-on variance on the extracted netlist.
The gain and the logarithm of the tail current correlate by 0.97 over the
all-on samples, so the tail current alone accounts for 94% of the variance.
In the tail-source row only IC1 moves, and 11.8% of tail current spread gives
0.68 dB, or about 0.06 dB per percent. In the reference and MPC and QD rows the
currents of Q5 and Q6 move with IC1, and the gain moves by about 0.08 dB per
percent. The relation bends, and the 38% low tail current of sample 30 costs
4.3 dB.

5.2 Merging
-----------

The extraction holds 65 kit instances where the schematic holds 50. Merging
QB1 to QB8 raises the spread of the reference core from 0.470 dB to 0.645 dB
and its tail current spread from 6.3% to 8.4%. The spread of the QA to QB area
ratio rises from 10.6% to 14.1% by the same factor. Merging the input pair has
no visible effect, because pair mismatch moves the offset and not the
differential gain. The tail-source row differs between the netlists by
0.17 dB although Q7 is the same single instance in both, because Q7 draws
other numbers in the two netlists. With 30 samples a sigma is known only to
about 13%, so rows of two netlists compare within that noise, and the rise of
the reference core is read against the expected factor of 1.33.
