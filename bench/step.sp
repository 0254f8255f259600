* readout_amp step bench
* ----------------------------------------------------------------------------
* step.sp   differential output on a 2 mV input step
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XDUT  INP  INN  OUTP  OUTN  VCC  VSS  readout_amp

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
VCC  VCC  0  {vdd}
VSS  VSS  0  0

* ----------------------------------------------------------------------------
* Balanced 50 ohm source with a 2 mV differential step
* ----------------------------------------------------------------------------
VEP  EP   0    dc 0  pwl(0 0 1n 0 1.1n  1m)
VEN  EN   0    dc 0  pwl(0 0 1n 0 1.1n -1m)
RSP  EP   SP   50
RSN  EN   SN   50
CSP  SP   MP   1u
CSN  SN   MN   1u

* Input current probes
VIP  MP   INP  0
VIN  MN   INN  0

* ----------------------------------------------------------------------------
* Pads
* ----------------------------------------------------------------------------
CPP  INP   0  50f
CPN  INN   0  50f
COPP OUTP  0  50f
COPN OUTN  0  50f

* ----------------------------------------------------------------------------
* 50 ohm load
* ----------------------------------------------------------------------------
CLP  OUTP  LP  1u
CLN  OUTN  LN  1u
RLP  LP    0   50
RLN  LN    0   50

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Trapezoidal integration rings on the edge at the fast hot corner, so the
* step runs with gear as the stress bench does.
.option method=gear

* The first time point after the operating point does not converge to the
* default current tolerance of 1 pA at the hot corners at 1.8 V, where the
* NMOS follower sinks sit at the edge of saturation, so it is 0.1 nA here.
.option abstol=1e-10

.control
tran 1p 6n 0 5p

* Data for measure.py
let vout = v(lp) - v(ln)
set wr_vecnames
set wr_singlescale
wrdata step.txt vout
.endc

.end
