.. ----------------------------------------------------------------------------
.. collector_node.rst   capacitance budget of the readout_amp collector node
.. ----------------------------------------------------------------------------

====================================
readout_amp collector node budget
====================================

1 Design
========

The collector node A1 (A2 in the other half) is the highest-impedance node of
readout_amp. Its capacitance CA and the collector load RA set the open-loop
pole that the closed-loop upper edge follows. A1 joins the collectors of the
input pair Q1A and Q1B and of the side transistor QS1, the base of the
follower Q3, the drain of the hv PMOS bleeder MP1 and one end of the
collector load RA1. The sizing counts CA by the collector node relation of
the lynkor sizing tool document (Section 3). This document gives each part of
CA at typical for the committed sizing, read from the kit's models at the
operating point, and holds the total against a second simulation.

2 Method
========

2.1 Run
-------

``python -m lynkor.collector`` runs one ngspice deck at typical (tt models,
27 C, 2.0 V) on the schematic netlist ``build/readout_amp/readout_amp.spice``
with the fixture of the ac bench: 50 ohm sources and 50 ohm loads through
DC blocks and 50 fF pads. It reads the operating-point outputs of each device
on A1 and then runs two AC analyses at 10 MHz, the first with the fixture's
differential drive for the follower gain, the second with the drive off for
two lone copies. Each copy is held at its original's terminal voltages by
controlled sources and draws no current from the circuit.

Each part is read as given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Part
     - Devices
     - Read as
   * - input pair
     - Q1A, Q1B
     - cbc + cbcx, cbep and cbcp of the VBIC model at the operating point,
       and the overlap CBCO from the kit's model text as the device table
       reads it
   * - side transistor
     - QS1
     - the same outputs as the input pair
   * - follower input
     - Q3
     - cbc + cbcx, cbep and CBCO, the same parts once more times S, and
       (cbe + cbex + CBEO)(1 - G), with G the differential gain from A1 to
       the output and S the swing of the collector C3 against A1 in
       antiphase, both at 10 MHz in the same run
   * - bleeder drain
     - MP1
     - the PSP outputs cdd (intrinsic drain), cgdol (gate-drain overlap) and
       cjd (drain junction)
   * - collector load
     - RA1
     - the imaginary part of the admittance over omega at the A1 end of a
       lone copy, because the r3_cmc model of rppd has no capacitance output
   * - wiring
     - A1
     - the collector figure of the wiring step (the mean of A1 and A2, with
       the parts of split nets added) for an extracted netlist given with
       ``--extracted``, else the collector figure of
       ``design/readout_amp/wiring.json``

cbep is the junction of VBIC's parasitic transistor between the extrinsic
base and the collector, so it loads A1 as the sizing counts it. cbcp is the
collector-substrate junction, which reaches the substrate through the model's
own Rsub parallel Csub. The follower's cbcp sits on its own collector C3 and
does not load A1. RC3 turns the follower's output current into a swing of C3
against A1, so the base-collector parts of Q3 count once at the node and
once more by that swing, as the sizing's relation counts them.

2.2 Bleeder outputs
-------------------

``show`` on an sg13_hv_pmos instance lists cdd, cgdol and cjd with its parts
(cjdbot, cjdgat, cjdsti) among the operating-point outputs of the PSP model,
and they are read as ``@n.xdut.xmp1.nsg13_hv_pmos[cgdol]`` and alike. cdd is
the intrinsic part alone, without the overlap. The deck
``tests/cases/collector_psp_drain.sp`` holds two copies of an hv PMOS bleeder
of 63.47 um by 1 um in 11 fingers, the bleeder of the row-and-channel sizing
(Section 3), at its typical operating point. With the model's gate and bulk
resistances set to zero the AC drain capacitance equals the sum of the three
outputs (23.48 fF) at 10 MHz, 1 GHz and 20 GHz. With the kit's resistances
the copy gives 24.37 fF at 10 MHz, 24.12 fF at 1 GHz and 20.62 fF at 20 GHz.
The command therefore holds the sum within 10% of the lone copy at 10 MHz.

2.3 Checks
----------

The command checks the run as given in the following table. A failed check,
a missing netlist or bench, a failed ngspice run, a missing vector and a log
line that cannot be read stop it with a message and a non-zero exit.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Limit
   * - instances on A1
     - exactly the six of Section 2.1, each on its own terminal
   * - follower gain G
     - above 0 and below 1
   * - follower collector swing S
     - 0 or more and below 2
   * - every component
     - a number, not negative
   * - bleeder's PSP outputs against its lone copy
     - within 10%

3 Results
=========

The figures below are for the committed sizing (IC1 0.2018 mA, RA 6.32 kohm,
MP1 25.5 um by 0.5 um in 5 fingers) and the rc extraction of the signal
column layout, made by ``make layout`` and
``signoff run signoff/readout_amp.toml --only drc,lvs,pex``. ``make collector``
writes the table again from the last sign-off extraction, so it follows a new
layout in one command.

.. include:: collector_node_table.rst

The sizing before the present one, with MP1 of 24.5 um by 0.5 um in 5 fingers,
carried 38.68 fF on A1 by the same command, of which 9.74 fF were the
bleeder's drain and 6.83 fF wiring. The one before that, with MP1 of
30.48 um by 0.5 um in 6 fingers on the signal column layout, carried 40.6 fF
on A1 by the same
command, of which 11.6 fF were the bleeder's drain and 7.19 fF wiring.
The sizing before that, with MP1 of 63.47 um by 1 um and the row-and-channel
layout, carried 62.0 fF, of which 23.5 fF were the bleeder's drain and
19.0 fF wiring.

4 Second method
===============

``tests/test_collector.py`` drives an AC current into A1 of the schematic
netlist at typical, with the fixture of the ac bench silent and the wiring
of wiring.json (6.91 fF) as a capacitor on A1 and on A2. The node
capacitance is the imaginary part of the current over v(A1), divided by
omega, at 20 GHz. The real part holds the conductance of RA1 and of the
bleeder and drops out. A 0 V source between A1 and each part gives each
part's share of the same current. The deck is
``tests/cases/collector_admittance.sp``.

The frequency is chosen from what the admittance holds. The pair's bases are
held by the source through C1, but the feedback through Rf and Cf returns
part of v(A1) to them (v(B1)/v(A1) is 0.120 + 0.031j at 20 GHz), and the
pair's transconductance turns its imaginary part into reactive current. Below
a few GHz the phase lead of Cf makes that current larger. Above a few GHz the
gate and bulk resistances of the bleeder hide a growing part of its drain
capacitance (Section 2.2). 20 GHz lies about 23 times above the open-loop
pole of 0.87 GHz that sizes.json gives.

The table's figures with the wiring of wiring.json and those of the
admittance at 20 GHz, from one run of the test on the committed sizing
(``build/venv/bin/python -m pytest -q tests/test_collector.py -s``, which
prints both), are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Table (fF)
     - Admittance (fF)
   * - input pair
     - 5.91
     - 7.35
   * - side transistor
     - 2.91
     - 2.67
   * - follower input
     - 11.53
     - 12.38
   * - bleeder drain
     - 10.29
     - 9.15
   * - collector load
     - 1.77
     - 1.77
   * - devices
     - 32.41
     - 33.32
   * - total with 6.91 fF of wiring
     - 39.32
     - 40.23

The totals agree within 2.3% and the devices within 2.8%, inside the test's
20%. The pair carries 1.44 fF more, which its transconductance makes of the
feedback's return to its bases. The bleeder carries 1.14 fF less, which the
gate and bulk resistances hide at 20 GHz (Section 2.2). The follower's
collector swings against A1 by 0.627 at 10 MHz and by 0.734 at 20 GHz. On
the 3.55 fF of its base-collector parts in the table, the larger swing
accounts for about 0.4 fF of its 0.85 fF more.

sizes.json gives CA = 34.1 fF at typical with the same wiring, 5.2 fF below
the table. The sizing counts no end capacitance of the collector load, takes
the bleeder's drain from the device table's copies, and corrects the npn13G2
parts of CA from the operating point of each round.
