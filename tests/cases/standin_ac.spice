* ----------------------------------------------------------------------------
* standin_ac.spice   stand-in readout_amp with known Sdd11, edge and power
* ----------------------------------------------------------------------------

* Each input is terminated in 97.035 ohm, a differential 194.07 ohm, which
* gives an Sdd11 of -9.9 dB against 100 ohm. The output follows the input
* through an RC whose 3 dB point is at 0.99 GHz, and 2 kohm across the
* supply draws 2 mW at 2 V.
.subckt readout_amp INP INN OUTP OUTN VCC VSS

* Input termination
RTP    INP    VSS    97.0349
RTN    INN    VSS    97.0349

* Supply load
RSUP   VCC    VSS    2k

* Buffered RC edge
EIN    DRIVE  VSS    INP   INN  1
REDGE  DRIVE  EDGE   1k
CEDGE  EDGE   VSS    160.3813f
EOP    OUTP   VSS    EDGE  VSS   0.5
EON    OUTN   VSS    EDGE  VSS  -0.5
.ends
