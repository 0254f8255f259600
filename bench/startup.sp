* readout_amp start-up bench
* ----------------------------------------------------------------------------
* startup.sp   bias currents and device voltages over supply ramps
* ----------------------------------------------------------------------------

* The supply ramps from 0 V in ramp seconds. The fast run takes 1 us and is
* judged at 20 us and 40 us. The slow run takes 10 ms and is judged 20 us and
* 40 us after its ramp ends.
.param ramp=1u

* Junction leakage through the default gmin of 1e-12 S starts the reference
* on its own above about 1.4 V at -40 C. A real die leaks far less, so gmin
* is lowered to keep the start-up path the only way out of zero current.
.option gmin=1e-15

* The power-up stops on a time step too small in the VBIC devices at 125 C
* with trapezoidal integration and the default reltol, so it runs with gear
* and a tighter reltol.
.option method=gear reltol=1e-4

* Without its start-up path the reference leaks into life late in the slow
* ramp at -40 C, and that run stops on a time step too small in QS2 at the
* default voltage tolerance of 1 uV. The tolerance is 0.1 uV here, which also
* carries the slow ramp of the extracted netlist at slow_cold_high through.
.option vntol=1e-7

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XDUT  INP  INN  OUTP  OUTN  VCC  VSS  readout_amp

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
VCC  VCC  0  dc 0  pwl(0 0 {ramp} {vdd} {ramp + 40u} {vdd})
VSS  VSS  0  0

* ----------------------------------------------------------------------------
* Balanced 50 ohm source
* ----------------------------------------------------------------------------
* The DC blocks are 1 nF, so the fixture settles in about 1 us and the
* currents can be judged at 20 us.
VEP  EP   0    0
VEN  EN   0    0
RSP  EP   SP   50
RSN  EN   SN   50
CSP  SP   INP  1n
CSN  SN   INN  1n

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
CLP  OUTP  LP  1n
CLN  OUTN  LN  1n
RLP  LP    0   50
RLN  LN    0   50

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
* The extracted netlist is flat, so the reference device QA of XBIAS is the
* instance XBIAS_XQA of readout_amp itself. On the schematic netlist the
* same device is xbias.xqa. The NMOS sinks are renumbered by the extraction,
* so the follower currents are read as the emitter currents of Q3 and Q4 and
* the tail from the supply current. The nodes are every net that
* device_voltages.inc probes.
save @q.xdut.xq3.qnpn13g2[ie] @q.xdut.xq4.qnpn13g2[ie] @q.xdut.xq3.qnpn13g2[ic]
+ @q.xdut.xq4.qnpn13g2[ic] @q.xdut.xbias_xqa.qnpn13g2[ic] i(vcc)
+ v(outp) v(outn) v(vcc) v(vss) v(xdut.a1) v(xdut.a2) v(xdut.tail) v(xdut.c3) v(xdut.c4)
+ v(xdut.vbp) v(xdut.vbn) v(xdut.vbb) v(xdut.vbw) v(xdut.xbias.na) v(xdut.xbias.nc)
+ v(xdut.xbias.su) v(xdut.es1) v(xdut.es2)
+ v(xdut.xbias.ne1) v(xdut.xbias.ne2) v(xdut.xbias.ne3) v(xdut.xbias.ne4) v(xdut.xbias.ne5)
+ v(xdut.xbias.ne6) v(xdut.xbias.ne7) v(xdut.xbias.ne8)

* Fast ramp, from all nodes at 0 V
* A time step of at most 20 ns keeps the integrator from stepping over the
* moment the side transistors hand the tail current over to the pair.
tran 10n 41u 0 20n uic
let ie_q3  = -@q.xdut.xq3.qnpn13g2[ie]
let ie_q4  = -@q.xdut.xq4.qnpn13g2[ie]
let ic_q3  = @q.xdut.xq3.qnpn13g2[ic]
let ic_q4  = @q.xdut.xq4.qnpn13g2[ic]
let ic_qa  = @q.xdut.xbias_xqa.qnpn13g2[ic]
let supply = -i(vcc)
.include device_voltages.inc
set wr_vecnames
set wr_singlescale
wrdata startup_fast.txt all

* Slow ramp
* The reset drops the save list, and a device current that is not saved
* reads as its last value alone, so the list is given again.
alterparam ramp=10m
reset
save @q.xdut.xq3.qnpn13g2[ie] @q.xdut.xq4.qnpn13g2[ie] @q.xdut.xq3.qnpn13g2[ic]
+ @q.xdut.xq4.qnpn13g2[ic] @q.xdut.xbias_xqa.qnpn13g2[ic] i(vcc)
+ v(outp) v(outn) v(vcc) v(vss) v(xdut.a1) v(xdut.a2) v(xdut.tail) v(xdut.c3) v(xdut.c4)
+ v(xdut.vbp) v(xdut.vbn) v(xdut.vbb) v(xdut.vbw) v(xdut.xbias.na) v(xdut.xbias.nc)
+ v(xdut.xbias.su) v(xdut.es1) v(xdut.es2)
+ v(xdut.xbias.ne1) v(xdut.xbias.ne2) v(xdut.xbias.ne3) v(xdut.xbias.ne4) v(xdut.xbias.ne5)
+ v(xdut.xbias.ne6) v(xdut.xbias.ne7) v(xdut.xbias.ne8)
tran 1u 10.041m 0 10u uic
let ie_q3  = -@q.xdut.xq3.qnpn13g2[ie]
let ie_q4  = -@q.xdut.xq4.qnpn13g2[ie]
let ic_q3  = @q.xdut.xq3.qnpn13g2[ic]
let ic_q4  = @q.xdut.xq4.qnpn13g2[ic]
let ic_qa  = @q.xdut.xbias_xqa.qnpn13g2[ic]
let supply = -i(vcc)
.include device_voltages.inc
wrdata startup_slow.txt all
.endc

.end
