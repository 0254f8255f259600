* ----------------------------------------------------------------------------
* wiring_extracted_rc.spice   extracted readout_amp with split wiring nodes
* ----------------------------------------------------------------------------

* Wire resistance splits each net into nodes named net__part. Mean over the
* halves of each sizing node, in fF: collector 6.5, base 4.0, input 10.0,
* output 6.0, tail 3.0. The capacitor between two parts of a1 loads nothing.
.subckt readout_amp INP INN OUTP OUTN VCC VSS

* Devices
XQ1A a1__w_10_20t0 b1 tail VSS npn13G2 Nx=2
XQ1B a2__w_30_20t0 b2 tail VSS npn13G2 Nx=2

* Wire resistance
Rw0 a1 a1__w_10_20t0 12.5
Rw1 a1__w_10_20t0 a1__w_10_20n1 3.1
Rw2 a2 a2__w_30_20t0 12.5

* Wiring
Cw0 a1 VSS 2f
Cw1 a1__w_10_20t0 VSS__label5xt1 3f
Cw2 a1__w_10_20n1 a1__w_10_20t0 40f
Cw3 a2__w_30_20t0 VSS 4f
Cw4 a1__w_10_20n1 a2 2f
Cw5 b1 VSS 3f
Cw6 b2__w_5_5t1 VSS 5f
Cw7 INP__label0xt3 VSS 10f
Cw8 INN__label1xt2 VSS 10f
Cw9 OUTN__label3xt11 VSS 6f
Cw10 OUTP VSS 6f
Cw11 tail__emitter45xn0 VSS 3f
.ends readout_amp
