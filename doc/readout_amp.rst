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
biased from VBW four thermal voltages or more under the pair's bases, carries
the tail current while the bases charge at power-up and stays nearly off at
the operating point. Each has an emitter ballast of rppd (RS1, RS2), so that
the two share the tail at power-up more evenly than their mismatch alone
would let them, and neither pulls its collector node and follower output far
down while the follower's collector sits at VCC.

The pair's bases take their DC from VBB through RB1 and RB2. VBB and VBW hang
from VCC on the rppd resistors RBB and RBW, each drawn by its own NMOS sink
(MNB and MNW, two fingers of the sink each), so the bases follow the supply
as the collectors do. Q1's collector-base voltage therefore does not follow
VCC. At the operating point of the deck ``tests/cases/bias_nodes.sp`` on the
schematic netlist, run in the same way at the nine corners, its VCE lies between 0.62 V (fast_hot_high) and 0.81 V
(fast_cold_low), and its collector sits
33 mV to 76 mV under its base, because RBB leaves the tail sink its margin
plus three sigma of its spread over mismatch. With VBB referenced to ground,
as it was before, the VCE spanned 0.62 V to 1.52 V, and the pair reached
1.642 V at power-up with 1 nF DC blocks. MNSU senses
VBN to end the start-up, because VBB sits near VCC while the bias is off.

The sizes come from the lynkor sizing tool, as the document on the tool
describes: IC1 0.202 mA with Q1A and Q1B at Nx 1, IEF 0.302 mA, 63% bleed
through MP1 and MP2 of 25.5 um by 0.5 um, RA 6.32 kohm, Rf 545 ohm, Cf
123 fF, 32 pF per side, RBB 61.84 um and RBW 87.59 um, for 1.13 mA at
typical.

The layout is drawn by the generator from the kit's PCells and is shown in
readout_amp_layout.png beside this document. Its bounding box is 83,652 um2
in the sign-off run of Section 2.

1.1 Ports
---------

The ports are listed in the following table. The DC levels are those of the
operating point in the deck ``tests/cases/startup_dc.sp`` on the schematic
netlist of the committed sizing. At typical it was run as

``python -m lynkor.ngspice tests/cases/startup_dc.sp --netlist build/readout_amp/readout_amp.spice --folder build/startup_dc``

and through the same runner with ``--process``, ``--vdd`` and ``--temp`` at
the other eight corners of the specification.

.. list-table::
   :header-rows: 1
   :widths: 16 12 34 38

   * - Port
     - Direction
     - DC level
     - Connection
   * - INP, INN
     - input
     - 0.70 V at typical, 0.42 V (slow_hot_low) to 0.97 V (fast_cold_high)
     - 50 ohm per side through an off-chip DC block of 1 uF
   * - OUTP, OUTN
     - output
     - equal to the inputs
     - 50 ohm per side through an off-chip DC block of 1 uF
   * - VCC
     - supply
     - 2.0 V nominal, 1.8 V to 2.2 V
     - must rise from 0 V in 1 us or longer
   * - VSS
     - ground
     - 0 V
     - substrate and ground

Rf runs from each output to its input pad outside C1 and C2, so INP rests at
the level of OUTN and INN at the level of OUTP. A source with a DC path to
ground, such as a detector connected directly, would draw a DC current from
the output through Rf. Each input must therefore be connected through an
off-chip DC block. The lower edge of Section 3 is that of 1 uF blocks, the
value of the ac bench, and smaller blocks raise it.

1.2 Floorplan
-------------

Each half is one column that follows the signal. The 2 by 2 coupling array
sits at the top, and a TopMetal1 finger takes the input down to a tile that
holds Cf and Rf beside the bleeder. The pair Q1A, Q2A, Q2B and Q1B forms a
cross quad at the block's axis, with the collectors facing the gap between
its rows. The collector node A1 is drawn on Metal1 alone and joins the base
of Q3 to the collector of Q1A, with one link down to QS1 and one up to the
drain comb of MP1 and the head of RA1. Each base node runs round the far
side of the pair, so that B1 never comes near A1. The ballast RS1 lies on
its side beside QS1, away from the axis, where the tail bus reaches it. The
follower sink MN5 is turned over under the follower, MN7 sits under the axis,
and the other half is the mirror image. The bias block sits at the bottom between a supply rail
of its own and the ground rail. VCC and VSS run as wide rails, so that the
resistor ends, the bleeders and the sinks see about 3 to 5 ohm of wire from
the ports.

The capacitance on the collector node at typical is given part by part in
the document on the collector node budget. Of its 38.7 fF, 6.8 fF are
wiring in the rc extraction of sign-off, as ``make wiring`` writes it into
``design/readout_amp/wiring.json`` (7.2 fF with the bleeder of 30.48 um of
the sizing before the present one, 10.3 fF with the bleeder of 63.47 um by
1 um before that, and 19.0 fF in the row-and-channel layout). The
floorplan's aim of 6 fF is missed by 0.8 fF. Most of the node's wiring is
the metal of its own devices, which for the bleeder of 63.47 um alone was
6.05 fF in a Magic extraction of the device by itself.

2 Results
=========

The following table holds the figures of one whole sign-off run
(``signoff run signoff/readout_amp.toml``) on the extracted layout of the
committed sizing, at the nine corners of the specification and the project's
crossing rcbest_slow_cold_high (MOS ss, HBT wcs, resistors and capacitors
bcs, 2.2 V, -40 C). The extraction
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
     - 19.34 dB (20.13 dB at typical)
     - slow_hot_low
     - met
   * - upper_edge
     - at least 1.0 GHz
     - 0.970 GHz
     - slow_hot_low
     - missed
   * - input_match
     - at most -10 dB
     - -8.98 dB
     - slow_hot_low
     - missed
   * - flatness
     - at most 1.0 dB
     - 0.145 dB
     - fast_cold_low
     - met
   * - power
     - at most 4.0 mW
     - 3.69 mW
     - fast_hot_high
     - met
   * - breakdown
     - at most 1.6 V
     - 1.438 V
     - slow_hot_high
     - met
   * - area
     - at most 100,000 um2
     - 83,652 um2
     - layout
     - met
   * - gain_mismatch
     - 18.5 to 21.5 dB
     - 19.41 dB
     - typical sample 11
     - met
   * - overshoot
     - at most 10%
     - 0.008%
     - fast_hot_high
     - met
   * - startup
     - 1
     - 1 at every corner
     - all ten corners
     - met

The project's own configuration adds the rows of the following table, from
the same run. They hold the start-up bench's largest VCE to the npn13G2's
1.6 V, the largest |VGS| and |VDS| of each MOS kind of the block to the
ratings of the SG13G2 Process Specification (Sections 2.4 and 2.5 for the hv
NMOS and PMOS), and the gain, power and start-up VCE over 30 fixed-seed
mismatch samples at the corners where they spread furthest from their limits. The block holds no lv MOS device, so it has no lv rows. VDS
is held to the VGS rating, which lies below the least drain breakdown.

.. list-table::
   :header-rows: 1
   :widths: 24 22 16 20 10

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - startup_breakdown
     - at most 1.6 V
     - 1.437 V
     - slow_hot_high
     - met
   * - stress_vgs_hv_nmos, startup_vgs_hv_nmos
     - at most 3.3 V
     - 1.193 V
     - rcbest_slow_cold_high
     - met
   * - stress_vds_hv_nmos, startup_vds_hv_nmos
     - at most 3.3 V
     - 1.883 V
     - fast_cold_high
     - met
   * - stress_vgs_hv_pmos, startup_vgs_hv_pmos
     - at most 3.3 V
     - 2.200 V (MPSU, gate on VSS)
     - every 2.2 V corner
     - met
   * - stress_vds_hv_pmos, startup_vds_hv_pmos
     - at most 3.3 V
     - 2.189 V
     - slow_hot_high
     - met
   * - gain_mismatch_slow_cold_high
     - 18.5 to 21.5 dB
     - 19.36 dB (sigma 0.305 dB)
     - sample 11
     - met
   * - gain_mismatch_rcbest_slow_cold_high
     - 18.5 to 21.5 dB
     - 19.01 dB (sigma 0.265 dB)
     - sample 11
     - met
   * - gain_mismatch_slow_hot_low
     - 18.5 to 21.5 dB
     - 18.71 dB (sigma 0.223 dB)
     - sample 11
     - met
   * - startup_breakdown_mismatch
     - at most 1.6 V
     - 1.526 V (Q3, sigma 0.027 V)
     - slow_hot_high sample 23
     - met
   * - power_mismatch_fast_hot_high
     - at most 4.0 mW
     - 3.84 mW (sigma 0.096 mW)
     - sample 4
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
     - 20.13
     - 1.201
     - -12.46
     - 2.26
     - 1.359
     - 70.7
   * - slow_cold_low
     - 19.95
     - 0.995
     - -9.91
     - 1.42
     - 1.372
     - 51.3
   * - slow_hot_low
     - 19.34
     - 0.970
     - -8.98
     - 2.38
     - 1.429
     - 110.7
   * - slow_cold_high
     - 20.21
     - 0.999
     - -10.33
     - 1.78
     - 1.412
     - 50.8
   * - slow_hot_high
     - 19.68
     - 0.974
     - -9.50
     - 2.99
     - 1.438
     - 110.2
   * - fast_cold_low
     - 19.94
     - 1.546
     - -15.46
     - 1.74
     - 1.286
     - 65.1
   * - fast_hot_low
     - 19.87
     - 1.437
     - -14.39
     - 2.94
     - 1.412
     - 108.2
   * - fast_cold_high
     - 20.23
     - 1.549
     - -15.58
     - 2.18
     - 1.323
     - 63.3
   * - fast_hot_high
     - 20.17
     - 1.442
     - -14.81
     - 3.69
     - 1.420
     - 105.6
   * - rcbest_slow_cold_high
     - 19.76
     - 1.344
     - -12.88
     - 2.16
     - 1.352
     - 82.2

The upper edge is missed at the four slow corners, at 0.970 GHz
(slow_hot_low) to 0.999 GHz (slow_cold_high), and the input match at the
slow hot corners and slow_cold_low, at -8.98 dB to -9.91 dB. The other corners
meet both. The sizing holds the specification's limits with their margins as
its targets (1.1 GHz and -12 dB), and no sizing within its 3.80 mW power
target meets them, so it writes the point that comes closest to both. Its
note names the input match at slow_hot_low, -8.64 dB predicted against
-12 dB, as the target missed most, with the edge there at 0.938 GHz. The
sizing before this one met the edge at the cold slow corners (1.005 GHz and
1.010 GHz). The DC window at the crossing rcbest_slow_hot_low raised its
bleed from 60% to 63% and MP1 from 24.5 um to 25.5 um, which cost 0.7% of
the edge, and the attempts to win it back are recorded in Section 2.1.

At typical the ac bench gives an upper edge of 1.322 GHz on the schematic
netlist with no wiring (``python -m lynkor.ngspice bench/ac.sp --netlist
build/readout_amp/readout_amp.spice --folder build/ac_schematic --post
"python3 bench/measure.py ac"``) and 1.201 GHz on the rc-extracted layout in
the sign-off run, a loss of 9.1% to the layout.

The breakdown figure comes from the power-up run with 1 nF blocks at
slow_hot_high, where the supply has reached about 1.6 V while the bases
still charge and the tail sink is in triode. The stress bench's power-up
runs with 100 nF and 1 uF blocks and its step run stay lower. Over 30
mismatch samples the start-up bench's largest VCE reaches 1.526 V on Q3 at
slow_hot_high (sigma 0.027 V) and 1.471 V at fast_hot_high, where the side
transistors carry the whole tail while the bases charge. The mismatch
samples at typical spread from 19.41 dB to 20.50 dB, none outside the limits,
with a sigma of 0.258 dB. lynkor predicts 0.243 dB, 0.94 times that. The
contributions of each device group are given in the document on the gain
spread by device group, which was made on an earlier sizing with the
diode-referenced base bias.

The 2 mV step settles without ringing. Its overshoot is 0.008% at
fast_hot_high and 0 at every other corner, where the output still rises
slowly after 4 ns. The step and stress benches run with a current
tolerance of 0.1 nA, because their first time point does not converge at the
default 1 pA at the hot corners at 1.8 V. The start-up bench ramps VCC from
0 V in 1 us and in 10 ms with 1 nF DC blocks and gmin lowered to 1e-15 S. It
reads the reference in QA, the follower currents as the emitter currents of
Q3 and Q4, and the tail as the supply current less the followers' collector
currents less the sizing's prediction of every other branch, because the
extraction renumbers the NMOS sinks. bias_ok is 1 at every corner.

The step is one of 2 mV differential source EMF, and every figure of this
section is a small-signal figure. Each follower is class A and sinks IEF
(0.302 mA at typical) into its load, so each output can fall no more than IEF
times its load below its rest level.

Every npn13G2 is simulated with self-heating on, in the benches and in the
sizing's device table, whose transconductance is read at the 10 MHz reference
frequency. The thermal pole of the devices lies near 30 MHz, so the response
between 10 MHz and a few hundred MHz rises slightly above its 10 MHz value.
That rise is part of the flatness figure, whose worst value in the same run is
0.145 dB at fast_cold_low.

2.1 Upper edge and input match
------------------------------

The upper edge and the input match bind at slow_hot_low, where the
collector node's pole sets both. Three attempts at that node, each on the
schematic netlist with the committed wiring on every node and with the ac
fixture, are given in the following table (runs of the design review,
Section 8, and of the study before it). The committed design on the same
netlist gives 0.952 GHz and -8.77 dB there.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - Attempt
     - Edge at slow_hot_low (GHz)
     - Sdd11 at slow_hot_low (dB)
     - Why it is not drawn
   * - hv bleeder of 9.8 um on its own 1 um diode, CF 10 um
     - 1.033
     - -10.77
     - MN5 is out of saturation at slow_hot_low, fast_hot_low and
       rcbest_slow_hot_low, and 2 of 30 mismatch samples fall under 18.5 dB
       at slow_hot_low (W1, W2)
   * - lv bleeder of 9.5 um at L 0.2 um on its own lv diode
     - 1.081
     - -9.55
     - 0.4 dB less gain from its output resistance, a saturation voltage
       that spreads the gain at -40 C (T1), and the lv ratings
   * - lv bleeder of 38 um at L 0.2 um on its own lv diode
     - 0.865
     - -7.22
     - its gate-drain overlap (0.39 fF per um against 0.16 fF for the hv
       device) outweighs the shorter gate

The binding constraint is the DC window at slow_hot_low. A bleeder carries
its share of IC1 in less width only at a higher saturation voltage, and the
room VCC - VBE(Q3) - vdss(MN5) - vdss(MP1) there was 0.380 V on the committed
design, which both margins and three sigmas of each node's spread already
use (design review, Section 8, W1). Both rows stay pending with their
figures.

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
     - 110.9 kHz
     - slow_hot_low
     - met (50.8 kHz to 110.9 kHz over the corners)
   * - noise_figure
     - at most 6 dB
     - not measured
     -
     - bench not built

Each coupling capacitor is four units of the largest cap_cmim the kit allows
(8 pF), so the lower edge target of the sizing (108 kHz) is met at the cold
and fast hot corners and missed at the slow hot ones, where beta and RB are
lowest. The
stretch limit of 120 kHz is met at every corner.

4 Planted faults
================

Each planted fault is a patch in ``tests/faults/`` that sign-off applies to a
copy of the project, rebuilds with ``make netlist layout`` and judges on its
row alone. The following table holds the figures of a whole sign-off run of
the committed design for the two faults that count. The two on the
input_match row cannot count while that row fails on the design, so sign-off
does not simulate them, and they stand in the pending list. Their figures
come from ``signoff run signoff/readout_amp.toml --only spec`` in a copy of
the project with each patch applied and its layout rebuilt and extracted.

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
     - caught, 21.62 dB to 23.13 dB, every corner above 21.5 dB
   * - rf_doubled_input_match
     - the same patch
     - input_match
     - cannot count, worst Sdd11 -6.32 dB at slow_hot_low, 6 of 9 corners
       above -10 dB
   * - cf_removed
     - CF1 and CF2 removed from schematic and sizes, so the layout draws
       none
     - input_match
     - cannot count, worst Sdd11 -5.38 dB at slow_hot_low, every corner
       above -10 dB
   * - bias_constant
     - RP drawn as fifteen rsil segments and an rppd RQ of 5.3 um in the
       emitter of QA, so the reference current is flat over temperature
     - gain
     - caught, 16.75 dB at slow_hot_low and 21.90 dB at its highest,
       6 of 9 corners outside

``tests/test_faults.py`` applies each patch to a copy of the design. On the
copy with the flat reference the collector current of QA is 10.51, 10.50 and
10.54 uA at -40, 27 and 125 C (typical, schematic netlist), against 8.16,
10.51 and 13.88 uA for the delta-VBE reference.
