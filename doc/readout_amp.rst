.. ----------------------------------------------------------------------------
.. readout_amp.rst   readout_amp datasheet and sign-off results
.. ----------------------------------------------------------------------------

=====================
readout_amp results
=====================

1 Design
========

readout_amp is a fully differential, inductorless shunt-feedback amplifier for
the readout of superconducting nanowire single-photon detectors. Each half is a
common-emitter stage with a PMOS bleeder around its collector load, a
DC-coupled emitter follower and an Rf parallel Cf feedback network back to the
input pad. The input pad is coupled to the base through an array of cap_cmim
units. Every current is mirrored from one delta-VBE reference, so every current
is PTAT. The reference sets QA (Nx 1) against QB1 to QB8 (Nx 8 each, each with
an emitter ballast of its own into RP), a ratio of 64. MPC copies it into the
hv NMOS diode MND, which the tail sink MN7 and the follower sinks MN5 and MN6
mirror by finger count, because an npn13G2 mirror carries the kit's 10% area
spread per instance into the gain. A side transistor from each collector node to the tail (QS1, QS2),
biased from VBW 0.1 V to 0.2 V under the pair's bases, carries the tail
current while the bases charge at power-up and stays nearly off at the
operating point. The sizes come from the lynkor sizing tool, as the document
on the tool describes: IC1 0.223 mA with Q1A and Q1B at Nx 1, IEF 0.285 mA,
68% bleed through MP1 and MP2 of 30.48 um by 0.5 um, RA 6.27 kohm, Rf
545 ohm, Cf 123 fF and 32 pF per side, for 1.14 mA at typical.

The layout is drawn by the generator from the kit's PCells and is shown in
readout_amp_layout.png beside this document. Its bounding box is 302.1 um by
278.1 um (84,003 um2).

1.1 Ports
---------

The ports are listed in the following table. The DC levels are those of the
operating point in the deck ``tests/cases/startup_dc.sp`` on the schematic
netlist of the committed sizing. At typical it was run as

``python -m lynkor.ngspice tests/cases/startup_dc.sp --netlist build/readout_amp/readout_amp.spice --folder build/startup_dc``

and through the same runner at the other eight corners of the specification.

.. list-table::
   :header-rows: 1
   :widths: 16 12 34 38

   * - Port
     - Direction
     - DC level
     - Connection
   * - INP, INN
     - input
     - 0.74 V at typical, 0.43 V (slow_hot_low) to 1.02 V (fast_cold_high)
     - 50 ohm per side through an off-chip DC block
   * - OUTP, OUTN
     - output
     - equal to the inputs
     - 50 ohm per side through an off-chip DC block
   * - VCC
     - supply
     - 2.0 V nominal, 1.8 V to 2.2 V
     - 
   * - VSS
     - ground
     - 0 V
     - substrate and ground

Rf runs from each output to its input pad outside C1 and C2, so INP rests at
the level of OUTN and INN at the level of OUTP. A source with a DC path to
ground, such as a detector connected directly, would draw a DC current from
the output through Rf. Each input must therefore be connected through an
off-chip DC block.

1.2 Floorplan
-------------

Each half is one column that follows the signal. The 2 by 2 coupling array
sits at the top, and a TopMetal1 finger takes the input down to a tile that
holds Cf and Rf beside the bleeder. The pair Q1A, Q2A, Q2B and Q1B forms a
cross quad at the block's axis, with the collectors facing the gap between
its rows. The collector node A1 is drawn on Metal1 alone and joins the base
of Q3 to the collector of Q1A, with one link down to QS1 and one up to the
drain comb of MP1 and the head of RA1. Each base node runs round the far
side of the pair, so that B1 never comes near A1. The follower sink MN5 is
turned over under the follower, MN7 sits under the axis, and the other half
is the mirror image. The bias block sits at the bottom between a supply rail
of its own and the ground rail. VCC and VSS run as wide rails, so that the
resistor ends, the bleeders and the sinks see about 3 to 5 ohm of wire from
the ports.

The capacitance on the collector node at typical is given part by part in
the document on the collector node budget. Of its 40.6 fF, 7.2 fF are
wiring in the rc extraction of sign-off, as ``make wiring`` writes it into
``design/readout_amp/wiring.json`` (10.3 fF with the bleeder of 63.47 um by
1 um that the sizing before the present one chose, and 19.0 fF in the
row-and-channel layout before that). The floorplan's aim of 6 fF is missed
by 1.2 fF. Most of the node's wiring is the metal of its own devices, which
for the bleeder of 63.47 um alone was 6.05 fF in a Magic extraction of the
device by itself.

2 Results
=========

The following table holds the figures of one whole sign-off run
(``signoff run signoff/readout_amp.toml``) on the extracted layout of the
committed sizing, at the nine corners of the specification. The extraction
holds wire resistance and capacitance (parasitics = "rc"), except that Magic
extracts no resistance in the wires to an npn13G2, as sign-off notes. The
mismatch row holds 30 fixed-seed samples at typical. A row that is missed
stands in the pending list with its cause.

.. list-table::
   :header-rows: 1
   :widths: 24 22 16 20 10

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - gain
     - 18.5 to 21.5 dB
     - 19.59 dB (20.12 dB at typical)
     - slow_hot_low
     - met
   * - upper_edge
     - at least 1.0 GHz
     - 0.966 GHz
     - slow_hot_low
     - missed
   * - input_match
     - at most -10 dB
     - -9.35 dB
     - slow_hot_low
     - missed
   * - flatness
     - at most 1.0 dB
     - 0.257 dB
     - fast_cold_high
     - met
   * - power
     - at most 4.0 mW
     - 3.71 mW
     - fast_hot_high
     - met
   * - breakdown
     - at most 1.6 V
     - 1.532 V
     - fast_cold_high
     - met
   * - area
     - at most 100,000 um2
     - 84,003 um2
     - layout
     - met
   * - gain_mismatch
     - 18.5 to 21.5 dB
     - 20.64 dB
     - typical sample 8
     - met
   * - overshoot
     - at most 10%
     - 0.16%
     - fast_hot_low
     - met
   * - startup
     - 1
     - 1 at every corner
     - all nine corners
     - met

The figures of the same run at each corner are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 12 14 14 12 14 14

   * - Corner
     - Gain (dB)
     - Upper edge (GHz)
     - Worst Sdd11 (dB)
     - Power (mW)
     - Largest VCE (V)
     - Lower edge (kHz)
   * - typical
     - 20.12
     - 1.243
     - -12.98
     - 2.27
     - 1.248
     - 75.4
   * - slow_cold_low
     - 19.92
     - 1.025
     - -10.25
     - 1.42
     - 1.217
     - 53.9
   * - slow_hot_low
     - 19.59
     - 0.966
     - -9.35
     - 2.41
     - 1.347
     - 115.5
   * - slow_cold_high
     - 19.99
     - 1.051
     - -10.55
     - 1.77
     - 1.510
     - 74.7
   * - slow_hot_high
     - 19.71
     - 1.003
     - -9.82
     - 3.01
     - 1.359
     - 116.3
   * - fast_cold_low
     - 19.75
     - 1.610
     - -16.13
     - 1.75
     - 1.247
     - 69.0
   * - fast_hot_low
     - 20.12
     - 1.442
     - -14.99
     - 2.98
     - 1.282
     - 108.6
   * - fast_cold_high
     - 19.80
     - 1.649
     - -16.38
     - 2.17
     - 1.532
     - 100.2
   * - fast_hot_high
     - 20.19
     - 1.493
     - -15.45
     - 3.71
     - 1.292
     - 109.6

The upper edge and the input match are missed at the slow hot corners only,
where the edge lies at 0.966 GHz (1.8 V) and 1.003 GHz (2.2 V) and Sdd11 at
-9.35 dB and -9.82 dB. Every other corner meets both. The sizing holds the
specification's limits with their margins as its targets (1.1 GHz and
-12 dB), and no sizing within its 3.80 mW power target meets them, so it
writes the point that comes closest to both. Its note names the upper edge
at slow_hot_low, 0.925 GHz predicted against 1.1 GHz, as the target missed
most. Of the 40.6 fF on the collector node at typical, 33.4 fF belong to the
devices, the bleeder's drain (11.6 fF) and the follower's input (11.5 fF)
largest, as the document on the collector node budget gives them.

At typical the ac bench gives an upper edge of 1.339 GHz on the schematic
netlist with no wiring (``python -m lynkor.ngspice bench/ac.sp --netlist
build/readout_amp/readout_amp.spice --folder build/ac_schematic --post
"python3 bench/measure.py ac"``) and 1.243 GHz on the rc-extracted layout in
the sign-off run, a loss of 7.2% to the layout.

The breakdown figure comes from the power-up run, where the side transistors
keep the pair's collectors near their operating level while the bases
charge. The mismatch samples spread from 19.37 dB to 20.64 dB, none outside
the limits, with a sigma of 0.303 dB. lynkor predicts 0.256 dB, 0.85 times
that. The contributions of each device group are given in the document on
the gain spread by device group, which was made on the sizing before the
present one.

The 2 mV step settles without ringing. Its overshoot is 0 at the cold corners
and at typical, where the output still rises slowly after 4 ns, and at most
0.16% at the hot ones. The step and stress benches run with a current
tolerance of 0.1 nA, because their first time point does not converge at the
default 1 pA at the hot corners at 1.8 V. The start-up bench ramps VCC from
0 V in 1 us and in 10 ms with 1 nF DC blocks and gmin lowered to 1e-15 S. It
reads the reference in QA, the follower currents as the emitter currents of
Q3 and Q4, and the tail as the supply current less the followers' collector
currents less the sizing's prediction of every other branch, because the
extraction renumbers the NMOS sinks. bias_ok is 1 at every corner.

Every npn13G2 is simulated with self-heating on, in the benches and in the
sizing's device table, whose transconductance is read at the 10 MHz reference
frequency. The thermal pole of the devices lies near 30 MHz, so the response
between 10 MHz and a few hundred MHz rises slightly above its 10 MHz value.
That rise is part of the flatness figure, whose worst value in the same run is
0.257 dB at fast_cold_high.

3 Stretch figures
=================

The stretch rows gate nothing and have no pending row. Their figures from the
same run are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 22 16 20 10

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - lower_edge
     - at most 120 kHz
     - 116.3 kHz
     - slow_hot_high
     - met (53.9 kHz to 116.3 kHz over the corners)
   * - noise_figure
     - at most 6 dB
     - not measured
     -
     - bench not built

Each coupling capacitor is four units of the largest cap_cmim the kit allows
(8 pF), so the lower edge target of the sizing (108 kHz) is met at the cold
corners and missed at the hot ones, where beta and RB are lowest. The
stretch limit of 120 kHz is met at every corner.

4 Planted faults
================

Each planted fault is a patch in ``tests/faults/`` that sign-off applies to a
copy of the project, rebuilds with ``make netlist layout`` and judges on its
row alone. The following table holds the figures of a whole sign-off run of
the committed design. A
fault on the input_match row cannot count while that row fails on the design,
so it stands in the pending list with its figure.

.. list-table::
   :header-rows: 1
   :widths: 18 32 14 36

   * - Fault
     - Change
     - Row
     - Result
   * - rf_doubled_gain
     - RF1 and RF2 drawn 3.97 um long, 1090 ohm in place of 545 ohm
     - gain
     - caught, 21.93 dB to 23.06 dB, every corner above 21.5 dB
   * - rf_doubled_input_match
     - the same patch
     - input_match
     - cannot count, worst Sdd11 -6.55 dB at slow_hot_low
   * - cf_removed
     - CF1 and CF2 removed from schematic and sizes, so the layout draws
       none
     - input_match
     - cannot count, worst Sdd11 -5.50 dB at slow_hot_low, every corner
       above -10 dB
   * - bias_constant
     - RP drawn as fifteen rsil segments and an rppd RQ of 5.3 um in the
       emitter of QA, so the reference current is flat over temperature
     - gain
     - caught, 16.51 dB at slow_hot_low and 21.81 dB at fast_cold_high,
       6 of 9 corners outside

``tests/test_faults.py`` applies each patch to a copy of the design. On the
copy with the flat reference the collector current of QA is 10.51, 10.50 and
10.54 uA at -40, 27 and 125 C (typical, schematic netlist), against 8.16,
10.51 and 13.88 uA for the delta-VBE reference.
