.. ----------------------------------------------------------------------------
.. lynkor.rst   the lynkor sizing tool and the committed sizing
.. ----------------------------------------------------------------------------

====================
lynkor sizing tool
====================

1 Design
========

lynkor sizes readout_amp from its design targets. It characterises the kit's
devices once into a cached table, searches the sizing of least supply current
by the relations of the shunt-feedback stage, and then checks the chosen point
in a few ngspice rounds, each of which carries the errors it found back into
the relations. It writes ``design/readout_amp/sizes.json``, which the
schematic annotation and the layout generator read, and
``design/readout_amp/bias_prediction.inc`` with the predicted bias currents
at every corner for the start-up bench. Both files are generated and name
their generator.

The tool is started as ``lynkor size design/readout_amp/targets.toml`` (also
``python -m lynkor size``). ``make size`` writes into ``build/readout_amp/``,
``make adopt`` takes that sizing over into ``design/readout_amp/``, and
``make wiring`` writes the wiring capacitance of the last sign-off extraction
into ``design/readout_amp/wiring.json``. Sign-off compares the committed
sizes.json and include with the ones that CI sizes again.
``make collector`` gives each part of the collector node's capacitance at
typical, as the document on the collector node budget describes.

1.1 Inputs
----------

The tool reads only committed files, listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - File
     - Holds
   * - ``design/readout_amp/targets.toml``
     - Gain at typical, upper and lower edge, input match, power, the DC
       window rules, the fixture and the supply and temperature ranges, each
       with its margin to the specification's limit, and the crossings
       where only the DC window is held (rcbest_slow_hot_low)
   * - ``signoff/readout_amp.limits.toml``
     - The nine corners and the limits of the binding rows
   * - ``signoff/readout_amp.toml``
     - The corners that the project adds, such as the crossing
       rcbest_slow_cold_high, where every target holds as at the nine
   * - ``design/readout_amp/fixed.toml``
     - Device sizes that the sizing keeps (the bias core, RB, RC3 and RC4, RS1
       and RS2) and the drawing rules of the sized devices
   * - ``design/readout_amp/wiring.json``
     - Wiring capacitance of the collector, base, input and output nodes,
       the mean of both halves
   * - the kit's models
     - npn13G2, rppd, rhigh, cap_cmim, sg13_hv_pmos and sg13_hv_nmos

A missing or malformed file, an unknown section or key, a failed ngspice run
and an unparsed or missing figure stop the tool with an error. A target that
keeps less than its margin to the limit is printed as a note and listed in
sizes.json under ``short_of_limits``, and so is the target that a closest
point misses most (Section 4).

2 Device table
==============

Six decks, two for each process corner (typ, wcs and bcs, with the MOS,
resistor, capacitor and HBT models paired as the specification's corners
pair them), measure every device at -40, 27 and 125 C with self-heating on.
The NMOS sinks' mirror and the bleeder copies of other lengths than 1 um
have decks of their own, so that the operating point of the large npn13G2
deck keeps its convergence path. With those copies in it, the 125 C
operating point of that deck needed dynamic gmin stepping at the bcs and wcs
corners.
The table is cached under ``build/lynkor/`` and keyed by the checksums of the
model files and of the table code. The quantities are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Device
     - Quantities
   * - npn13G2, Nx of 1 to 10, 0.5 to 320 uA per Nx
     - VBE, IC, IB, terminal transconductance and beta at 10 MHz, base
       input resistance, follower output resistance from an ideal source,
       cbe, cbc, cbep and cbcp from the operating point, CBEO and CBCO from
       the model
   * - sg13_hv_pmos, a diode of 5 by 1 um and copies of 10 um at L of 0.5,
       0.75 and 1 um
     - VSG of the diode at 10 uA, and for each copy length the copy current,
       saturation voltage, drain capacitance and output conductance per um at
       0.30, 0.45 and 0.60 V
   * - sg13_hv_nmos, four fingers of 5.25 um, L of 2 um
     - VGS of a diode at 63 uA, copy current, saturation voltage and drain
       capacitance per um at 0.2, 0.3, 0.4, 0.6, 0.9 and 1.3 V, the
       geometry of MND and of every NMOS sink
   * - rppd and rhigh
     - sheet and end resistance
   * - cap_cmim
     - area and perimeter capacitance
   * - mismatch structures, typical models with mismatch, 27 C
     - relative spread of the collector current of 200 npn13G2 instances at
       Nx 1, 4 and 8 at one VBE, of the drain current of 200 hv PMOS of 5 by
       1 um and 20 by 1 um at 1.0 V VSG, of 200 hv NMOS of 5.25 by 2 um and
       21 by 2 um at 0.93 V VGS, and of the current of 200 rppd of 1 by
       20 um and 2 by 40 um, from one operating point with seed 1

The kit draws the area of every npn13G2 instance with a spread of 10%
whatever its Nx, so the table holds 9.7%, 10.2% and 10.4% at Nx 1, 4 and 8.
The PMOS and rppd spreads roughly follow the inverse square root of the
area (1.12% at 5 um2 and 0.63% at 20 um2 for the PMOS, 1.28% at 10.5 um2
and 0.69% at 42 um2 for the NMOS, 0.42% at 20 um2 and 0.18% at 80 um2 for
rppd). Figures are from the table that ``make size``
built for the committed sizing.

3 Relations
===========

The relations of the following table are evaluated at every corner. gm is
the terminal transconductance of the table, which holds the emitter and base
resistance and self-heating.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Quantity
     - Relation
   * - Currents
     - IREF = VT ln(64) / (RP + RE / 8), with the VBE of QA and of the eight
       QB from the table (each QB runs at about 0.17 uA per Nx, below the
       table, where VBE follows the slope of its two lowest rows), mirrored
       by MPC into MND and by finger count into
       the NMOS sinks, whose mirror accuracy the table gives at their drain
       voltage, by finger count into MNB and MNW, which draw the VBB and VBW
       strings through RBB and RBW from VCC, and by width and length into
       the bleeders, whose copy of their own length the table gives at their
       source-drain voltage
   * - Bias nodes
     - VBB = VCC - (I(MNB) + 2 IB) RBB, B1 = VBB - IB RB,
       TAIL = B1 - VBE(Q1), VBW = VCC - I(MNW) RBW, A1 = VCC - I(RA) RA, so
       Q1's collector-base voltage does not follow the supply
   * - Follower
     - G_EF = RL' / (RL' + Rout), Rout = Zout + RA' / (beta + 1),
       RL' = 50 ohm parallel Rf
   * - Gain
     - A = gm RA' G_EF, RA' = RA parallel the bleeder's output resistance
       and the follower's input resistance,
       Sdd21 = 2 A / (1 + Rs / Rb + Rs (1 + A) / Rf)
   * - Input impedance
     - Zin = 1 / ((1 + A) / Rf + 1 / Rb), Rf = (1 + A) / (1 / Rs - 1 / Rb)
   * - Collector node
     - CA = pair cbc, cbep, cbcp and CBCO, follower cbc, cbep and CBCO times
       (1 + G_EF RC / RL'), because RC3 swings the follower's collector
       against A1, follower cbe and CBEO times (1 - G_EF), bleeder drain and
       wiring
   * - Upper edge
     - first -3 dB point of a four-node half circuit (input, base, collector,
       output) with the fixture, the pads and the wiring; the closed form
       1 / (2 pi f) = RA CA (2 + A) / (2 (1 + A)) + Rf Cf / 2 is reported
       beside it
   * - Input match
     - worst |Sdd11| of the half circuit from 10 MHz to 1 GHz
   * - Lower edge
     - 0.55 / (2 pi C1 (RB parallel r-pi))
   * - Power
     - VCC times the supply current at every corner

The gain spread over mismatch is predicted at typical from each device's
own current error. The device table holds the kit's mismatch of npn13G2 per
instance, of the hv PMOS and hv NMOS per area at the mirrors' gate voltage
and of rppd per area, each measured on 200 instances in one run. An error in
QA, QB, MPA or MPB moves the reference by the error times VT over the
delta-VBE, and the reference, the mirror from MPC into MND and each NMOS sink
move the gain by the relations' sensitivity of the 10 MHz gain to that
current. A device of one half moves the differential gain by half of that.
npn13G2 instances that share every net count as one instance, because the
extraction merges them into one device with the sum of their Nx, so each QB
has its own emitter ballast and the eight count as eight. The total is the
root sum of squares, and the sizing notes it against the budget of the
targets file (0.35 dB), naming the largest share.

The DC window holds at every corner: no npn13G2 above the breakdown row's
1.6 V VCE, the pair and the follower at 0.30 V VCE or more, the NMOS sinks
MN7, MN5, MN6, MNB and MNW and the bleeder 50 mV or more above their
saturation voltage, and every MOS device within the ratings of the SG13G2
Process Specification (Sections 2.1, 2.2, 2.4 and 2.5) at the operating
point: |VGS| and |VDS| at most 1.65 V for lv and 3.3 V for hv devices, and
no hv NMOS shorter than 0.6 um or hv PMOS shorter than 0.5 um. The window
also bounds Q1 and Q3 at power-up. While B1 charges through RB, QS1 holds
the tail at VBW less its VBE and the drop across its emitter ballast RS1 at
the full half tail current, and A1 cannot rise above VCC, so VCC - VBW +
VBE(QS1) + RS1 IC1 must stay under 1.6 V. QS1 and QS2 then share the whole
tail as their mismatch says, and the side that carries more pulls its
collector node, and with it the follower's emitter, further down. Q3's VCE at
power-up is therefore its operating value plus RA times the excess share, at
node_sigmas of the split. The split's 1-sigma is the kit's npn13G2 spread per
instance over the square root of 2, divided by 1 + gm RS1. On the committed
sizing the rule gives 1.520 V at slow_hot_high and 1.422 V at fast_hot_high,
against 1.524 V and 1.490 V for the mean plus three sigmas of the 30 samples
of the startup_breakdown_mismatch row in the sign-off run of the readout_amp
results. The row's figure is the largest VCE of every npn13G2 in each sample,
so its mean lies above the nominal value of either follower. With RS1 and RS2
taken out of the rule it gives 1.739 V at slow_hot_high, against 1.673 V for
the same statistic of the block without the ballasts (``signoff sim
signoff/readout_amp.toml startup --corner slow_hot_high --samples 30``).

A crossing takes each model kind from its own process corner of the table
(the MOS mirrors from the MOS corner, npn13G2 from the HBT corner, the
resistors and capacitors from theirs), so it needs no deck of its own. Its
relations carry the corrections of its HBT corner. The DC window holds at the
crossings of the targets file as well as at every corner.

Each bleeder and NMOS sink is also given its room above the saturation
voltage and the margin in sigmas of its node's spread over mismatch. The
collector level moves with the drop across RA: an error of the reference, of
MPB or of RA moves the whole drop, MPC, MND, MN7 and the pair's split (the
kit's 10% per npn13G2 instance over two instances a side) move the pair's
part, and MP1 the bleeder's part. The follower's output follows the
collector, and VBB and VBW move with the drop across their strings. The
least room over all corners and crossings is written to sizes.json as
``window_room``, and a room under the targets file's node_sigmas (three) is
noted under ``short_of_limits`` with its device and corner. The spread is
compared with 30 mismatch samples in the design review, Section 8, where it
reads 1.5 times the samples at -40 C and about 1.8 times at slow_hot_low.

The bias strings are sized from the operating point, not searched. RBB is
the longest that leaves MN7 its 50 mV margin plus three times the tail's
spread over mismatch at every corner. That spread is the drop across RBB
times the error of the whole MNB current (the reference, MPB, MPC, MND and
MNB) and of RBB, with the reference error also raising MN7's saturation
voltage. RBW is the shortest that puts VBW four thermal voltages under B1 at
every corner, which holds each side transistor's share under 1%.

4 Procedure
===========

The search walks every combination of the pair's Nx (1 to 4 for each of Q1A
and Q1B), the follower's Nx (1 to 4) and the follower sinks' fingers (8 to
40 in steps of 4, with MN7 at 32 and MND at 4), and for each one IC1 upward
from 60 uA in 5 uA steps until the power target is passed. At each point RA
is set for the gain target at typical and Rf for a match. Each bleeder
length that fixed.toml allows (0.5 and 1 um, none shorter than the 0.5 um
for which the hv PMOS keeps its gate rating) is then sized to the end: the
bleed is the least that holds the DC window, RA and Rf are set once more at
that bleed, because the bleed moves the output level and with it the
follower sinks' current, CF is the smallest that meets the input match
target, and the power is held once more on the finished point. Of the
lengths that meet every target, the one with the highest worst-corner edge
is kept. C1 is the smallest unit (at most 8 pF) for the lower edge. The
first point that meets every target is the least current of its
combination, and the least over all combinations is taken.

Where no point meets the upper edge and input match targets, the tool sizes
the point that comes closest to both. Each target's shortfall is counted in
units of its margin to the specification's limit, so that 1 is the limit
itself, and the point whose larger shortfall is least is taken, with CF
chosen for the least larger shortfall of its own. The combinations run from
their highest current down, those of the highest edge bound first, and a
point whose edge before bleeder and CF cannot beat the closest point yet
ends its combination. The tool then writes that point and prints a note
that names the target it misses most, its worst corner and figure, and what
the last round simulated. A target of power, DC window or gain that no point
meets still stops the tool with the constraint and the corner that bound
the candidate which came closest.

Each round netlists the chosen point from annotated copies of the schematics
and simulates the operating point and the mixed-mode AC of the fixture, with
the committed wiring added on each node, at typical, slow_hot_low and
fast_cold_high. For each process it then corrects the reference, tail and
follower currents and the supply current from the operating point, the input
conductance from the simulated Zin at 10 MHz, CA from the operating point's
capacitances, and the gain, upper edge and input match from their simulated
values, and solves again, first with the same devices. The tool stops when
the gain lies within 0.2 dB and the upper edge within 10% of their
predictions at all three corners and the simulated figures meet the targets,
or the point is a closest point, after at most three rounds (nine runs), and
fails with the last errors otherwise.

5 Committed sizing
==================

The committed sizing was made by ``make size`` on the committed inputs and
taken over with ``make adopt``. Its targets are 20 dB at typical, an upper
edge of 1.1 GHz and an input match of -12 dB at every corner, and 3.80 mW
(5% under the power limit), each the specification's limit with its margin.
No point within the power target meets the edge and match targets, so the
committed sizing is the closest point. Its note names the input match at
slow_hot_low, -8.64 dB predicted against -12 dB, as the target missed most,
with a lowest edge of 0.938 GHz there. The last round simulated 0.943 GHz
and -8.69 dB there on the schematic netlist with the committed wiring, and
every target met at typical and fast_cold_high. A second note gives the
window's least room, MN5 at rcbest_slow_hot_low with 0.34 sigma of its
node's spread, against the three sigmas that the targets ask. The crossing's
window raised the bleed from 60% to 63% of IC1 and RA from 23.97 um to
24.34 um against the sizing before it.

The wiring input comes from the extraction of the signal column layout of
the same sizing, and sizing again on it gives the same cells. The chosen
point is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Value
     - Devices
   * - IC1 at typical
     - 0.202 mA
     - Q1A, Q1B at Nx 1, MN7 at 32 fingers, MPC 24.15 um
   * - IEF at typical
     - 0.302 mA
     - Q3, Q4 at Nx 2, MN5, MN6 at 24 fingers of 5.25 um by 2 um
   * - Bleed
     - 63%
     - MP1, MP2 25.5 um by 0.5 um in 5 fingers
   * - RA
     - 6.32 kohm
     - rppd 1 um by 24.34 um
   * - Rf
     - 545 ohm
     - rppd 1 um by 1.85 um
   * - Cf
     - 123 fF
     - cap_cmim 9.0 um by 9.0 um
   * - CA
     - 34.1 fF
     - open-loop pole 0.87 GHz
   * - Coupling
     - 32.0 pF per side
     - four cap_cmim of 72.98 um
   * - Reference
     - 10.51 uA
     - QA at Nx 1, QB1 to QB8 at Nx 8 with RE1 to RE8, RP 40 um
   * - Bias strings
     - RBB 61.84 um, RBW 87.59 um
     - MNB and MNW at two fingers each
   * - Supply current at typical
     - 1.13 mA
     -

The sizing took two rounds and six ngspice runs beyond the device table,
whose seven runs were cached. Its last round simulated 19.99 dB, 1.166 GHz
and -11.90 dB at typical, 19.25 dB, 0.943 GHz and -8.69 dB at slow_hot_low,
and 20.07 dB, 1.499 GHz and -14.83 dB at fast_cold_high. On this machine
``make size`` took 237 s with the device table cached, most of it in the
searches.

The second methods of ``tests/test_size_methods.py`` hold the tool's
predictions for the committed sizing against ngspice runs of the netlisted
schematic with the committed wiring, and all pass on it. The following table
gives their figures from one run of the same comparisons on an earlier
committed sizing (IC1 0.223 mA, MP1 30.48 um), made with the functions that
the tests call. On the present sizing the relations alone give 19.69 dB at
typical against 19.99 dB simulated.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Predicted
     - Run
     - Tolerance
   * - Gain at typical, relations alone
     - 19.78 dB
     - 20.00 dB
     - 0.3 dB
   * - Zin at 10 MHz at typical, relations alone
     - 51.2 ohm
     - 49.1 ohm
     - 5 ohm
   * - Upper edge at typical, CF of 9 um, half circuit
     - 1.161 GHz
     - 1.181 GHz
     - 10%
   * - Upper edge at typical, CF of 3 um, half circuit
     - 1.455 GHz
     - 1.484 GHz
     - 10%
   * - The same two edges, closed form
     - 1.101 and 1.386 GHz
     - 1.181 and 1.484 GHz
     - 10%
   * - Power at fast_hot_high, sizes.json against the op bench
     - 3.745 mW
     - 3.724 mW
     - 3%
   * - Tail current at -40 C and 125 C, typical process
     - 342 and 599 uA
     - 343 and 597 uA
     - 3%

The predicted gain spread of the committed sizing is 0.243 dB, within its
budget of 0.35 dB. The bleeders count through the gain's sensitivity to the
bleed current (0.005 dB each). The shares of the largest devices are given
in the following table, from sizes.json.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Device
     - Share
     - Chain
   * - QA
     - 0.175 dB
     - single instance, delta-VBE of VT ln 64
   * - MPB
     - 0.126 dB
     - reference loop and the mirror into MND
   * - QB
     - 0.062 dB
     - eight instances, each with its own ballast
   * - MND
     - 0.059 dB
     - NMOS diode of the tail and both sinks
   * - MPC
     - 0.048 dB
     - mirror into MND

``tests/test_matching.py`` holds the prediction against 30 mismatch samples
of the ac bench at typical (seeds 1 to 30) on the schematic netlist with
parallel npn13G2 instances merged as the extraction merges them, within a
factor of 1.5 either way. The 30 samples of the last sign-off run on the
extracted netlist spread by 0.303 dB, 1.18 times the prediction. Before the
bias was redesigned the prediction was 0.966 dB and the signed-off samples
spread by 1.464 dB.
