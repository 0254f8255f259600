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
     - Not written yet. The sizing tool and its test of predicted gain and Zin
       against an ngspice AC run (0.3 dB, 5 ohm) come with the sizing tool.
   * - R2
     - The power worst case is fast_hot_high with res bcs, where the first
       starting point reached 4.1 to 4.4 mW.
     - serious
     - Power evaluated at fast_hot_high, a new starting point of 0.92 mA at
       typical with 10% margin.
     - The power row at all nine corners in every sign-off run. The tool test
       of predicted power against the op bench (3%) is not written yet.
   * - R3
     - Rf Cf at the collector pole cut the closed-loop edge to the open-loop
       pole (0.87 to 0.90 GHz at slow_hot).
     - serious
     - Closed-loop edge relation, Cf as the smallest value that meets S11 at
       1 GHz, overlap capacitances in CA.
     - The upper_edge row at all nine corners. The tool test of the predicted
       edge at two Cf values (10%) is not written yet.
   * - R4
     - The start-up row could not settle with 1 uF blocks and could not see a
       reference latched at zero current.
     - serious
     - 1 nF blocks in the start-up bench, currents held against the sizing's
       prediction at 20 us and 40 us.
     - Not written yet. The start-up bench and its planted case with the
       start-up branch cut are open rows in the pending list.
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
     - Not written yet. The rebuilt check of sizes.json comes with the sizing
       tool.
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
     - The flatness row at all nine corners. The device table comes with the
       sizing tool.
   * - R10
     - MIM bottom plate of 4.8 fF per pF, the closed-loop lower edge at 0.55
       times the coupling corner, safe-operating-area warnings that print only
       with warn=1.
     - minor
     - Values corrected in the plan, bottom plates on the base side.
     - The layout places the bottom plates on the base side. The second method
       for the VCE figure is not written yet.
