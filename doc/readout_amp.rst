.. ----------------------------------------------------------------------------
.. readout_amp.rst   readout_amp results of the first cut
.. ----------------------------------------------------------------------------

==========================
readout_amp first results
==========================

1 Design
========

readout_amp is a fully differential, inductorless shunt-feedback amplifier for
the readout of superconducting nanowire single-photon detectors. Each half is a
common-emitter stage with a PMOS bleeder around its collector load, a
DC-coupled emitter follower and an Rf parallel Cf feedback network back to the
input pad. The input pad is coupled to the base through an array of cap_cmim
units. Every current is mirrored from one delta-VBE reference, so every current
is PTAT. This first cut uses the hand-calculated starting point (IC1 0.17 mA,
IEF 0.26 mA, 55% bleed, RA 5.9 kohm, Rf 590 ohm, 25 pF per side).

The layout is drawn by the generator from the kit's PCells and is shown in
readout_amp_layout.png beside this document. Its bounding box is 263.8 um by
199.1 um (52,528 um2).

1.1 Ports
---------

The ports are listed in the following table. The DC levels are those of the
operating point in the deck ``tests/cases/startup_dc.sp`` on the schematic
netlist. At typical it was run as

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
     - 0.74 V at typical, 0.46 V (fast_hot_low) to 0.99 V (slow_cold_high)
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

2 Results
=========

The following table holds the figures of one whole sign-off run
(``signoff run signoff/readout_amp.toml``) on the extracted layout of the first
cut, at the nine corners of the specification. The mismatch row holds 30
fixed-seed samples at typical. A row that is missed stands in the pending list
with its cause.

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
     - 18.34 dB
     - slow_hot_low
     - missed
   * - upper_edge
     - at least 1.0 GHz
     - 0.667 GHz
     - slow_hot_low
     - missed
   * - input_match
     - at most -10 dB
     - -3.66 dB
     - slow_hot_low
     - missed
   * - flatness
     - at most 1.0 dB
     - 0.221 dB
     - fast_cold_high
     - met
   * - power
     - at most 4.0 mW
     - 3.16 mW
     - fast_hot_high
     - met
   * - breakdown
     - at most 1.6 V
     - 1.705 V
     - fast_cold_high
     - missed
   * - area
     - at most 100,000 um2
     - 52,528 um2
     - layout
     - met
   * - gain_mismatch
     - 18.5 to 21.5 dB
     - 15.80 dB
     - typical sample 15
     - missed
   * - overshoot
     - at most 10%
     - not measured
     - 
     - bench not built
   * - startup
     - 1
     - not measured
     - 
     - bench not built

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
     - 147.6 kHz
     - slow_hot_high
     - missed (69.5 kHz to 147.6 kHz over the corners)
   * - noise_figure
     - at most 6 dB
     - not measured
     - 
     - bench not built

At typical the extracted block gives 19.40 dB of gain, a lower edge of
97.7 kHz, an upper edge of 0.842 GHz and an Sdd11 of -4.83 dB at 1 GHz. The
schematic gives 19.44 dB, 1.30 GHz and -7.33 dB at the same corner
(``signoff sim signoff/readout_amp.toml ac --corner typical --schematic``), so
the extracted wiring and bottom-plate capacitance cost about a third of the
upper edge.
