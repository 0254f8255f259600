* readout_amp operating-point bench
* ----------------------------------------------------------------------------
* op.sp   supply power of readout_amp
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
* Balanced 50 ohm source
* ----------------------------------------------------------------------------
VEP  EP   0    0
VEN  EN   0    0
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
.control
op
let power_mw = -v(vcc)*i(vcc)*1e3
print power_mw
.endc

.end
