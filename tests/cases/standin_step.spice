* ----------------------------------------------------------------------------
* standin_step.spice   stand-in readout_amp with a second-order response
* ----------------------------------------------------------------------------

* The differential input drives a series RLC low-pass of natural frequency
* fn and damping zeta, and the output is its capacitor voltage times
* polarity. A 50 ohm termination on each input gives the DC blocks a path.
* The bench sets zeta and polarity.
.param fn=1.5e9 cstep=1p
.param lstep={1/((2*3.14159265358979*fn)**2*cstep)}
.param rstep={2*zeta*sqrt(lstep/cstep)}

.subckt readout_amp INP INN OUTP OUTN VCC VSS

* Input termination
RINP   INP   VSS   50
RINN   INN   VSS   50

* Second-order low-pass
EDRIVE DRIVE VSS   INP   INN   10
RSTEP  DRIVE MID   {rstep}
LSTEP  MID   FILT  {lstep}
CSTEP  FILT  VSS   {cstep}

* Balanced output
EOUTP  OUTP  VSS   FILT  VSS   {polarity/2}
EOUTN  OUTN  VSS   FILT  VSS   {-polarity/2}

* Supply load
RVCC   VCC   VSS   10k
.ends
