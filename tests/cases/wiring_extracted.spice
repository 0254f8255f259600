* ----------------------------------------------------------------------------
* wiring_extracted.spice   extracted readout_amp with known wiring capacitance
* ----------------------------------------------------------------------------

* Mean over the halves of each sizing node, in fF, counting every coupling
* capacitor on both of its nets: collector 13.0, base 6.0, input 32.0,
* output 21.5, tail 8.0.
.subckt readout_amp INP INN OUTP OUTN VCC VSS

* Devices
XQ1A a1 b1 tail VSS npn13G2 Nx=2
XQ1B a2 b2 tail VSS npn13G2 Nx=2
XRA1 VCC a1 VSS rppd w=0.5e-6 l=18.65e-6
XRA2 VCC a2 VSS rppd w=0.5e-6 l=18.65e-6

* Wiring
C0 a1 VSS 10f
C1 a2 VSS 0.012p
C2 a1 a2 2f
C3 b1 VSS 5.0f
C4 b2 VSS 7f
C5 inp VSS 31f
C6 inn VSS 32f
C7 inp outn 1f
C8 outn VSS 20f
C9 outp VSS 22f
C10 tail VSS 8e-15
.ends readout_amp
