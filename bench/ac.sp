* readout_amp small-signal bench
* ----------------------------------------------------------------------------
* ac.sp   mixed-mode Sdd21 and Sdd11 of readout_amp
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
VEP  EP   0    dc 0  ac  0.5
VEN  EN   0    dc 0  ac -0.5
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
ac dec 40 1k 100G

* Mixed-mode parameters
let sdd21 = 2*(v(lp) - v(ln))/(v(ep) - v(en))
let zd    = (v(inp) - v(inn))/((i(vip) - i(vin))/2)
let sdd11 = (zd - 100)/(zd + 100)

* Data for measure.py
let sdd21_db = db(sdd21)
let sdd11_db = db(sdd11)
set wr_vecnames
set wr_singlescale
wrdata ac.txt sdd21_db sdd11_db
.endc

.end
