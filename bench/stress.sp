* readout_amp collector-emitter stress bench
* ----------------------------------------------------------------------------
* stress.sp   largest VCE of every npn13G2 in readout_amp
* ----------------------------------------------------------------------------

* The supply and the 2 mV input step follow powerup, which the power-up run
* sets to 1 so that VCC ramps from 0 V and the input stays at rest.
.param powerup=0

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XDUT  INP  INN  OUTP  OUTN  VCC  VSS  readout_amp

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
VCC  VCC  0  dc {vdd}  pwl(0 {vdd*(1 - powerup)} 1u {vdd})
VSS  VSS  0  0

* ----------------------------------------------------------------------------
* Balanced 50 ohm source
* ----------------------------------------------------------------------------
VEP  EP   0    dc 0  pwl(0 0 1n 0 1.1n { 1m*(1 - powerup)})
VEN  EN   0    dc 0  pwl(0 0 1n 0 1.1n {-1m*(1 - powerup)})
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
* Saved nets
* ----------------------------------------------------------------------------
.save v(outp) v(outn) v(vss) v(xdut.a1) v(xdut.a2) v(xdut.tail) v(xdut.c3) v(xdut.c4)
+ v(xdut.vbn) v(xdut.xbias.na) v(xdut.xbias.nc) v(xdut.xbias.ne) v(xdut.xbias.nq) v(xdut.xbias.nw)
+ v(xdut.xbias.ne1) v(xdut.xbias.ne2) v(xdut.xbias.ne3) v(xdut.xbias.ne4) v(xdut.xbias.ne5)
+ v(xdut.xbias.ne6) v(xdut.xbias.ne7) v(xdut.xbias.ne8)

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* Trapezoidal integration rings on the step at the fast hot corner and cuts
* the time step to tens of femtoseconds, so every run uses gear.
.option method=gear

* The first time point after the operating point does not converge to the
* default current tolerance of 1 pA at the hot corners at 1.8 V, where the
* NMOS follower sinks sit at the edge of saturation, so it is 0.1 nA here.
.option abstol=1e-10

.control
op
tran 2p 10n 0 10p

* Power-up from all nodes at 0 V, so the DC blocks start discharged. At
* 125 C this run stops on a time step too small in the VBIC devices at the
* default reltol, so reltol is tightened for it alone.
alterparam powerup=1
reset
option reltol=1e-4
tran 20n 200u 0 20n uic

* Plots op1, tran1 and tran2 hold the operating point, the step and the
* power-up. Each gets the VCE of every npn13G2 and goes to stress_PLOT.txt.
foreach run op1 tran1 tran2
  setplot $run

  * Collector and emitter of every npn13G2
  let vce_xq1a       = v(xdut.a1)       - v(xdut.tail)
  let vce_xq1b       = v(xdut.a1)       - v(xdut.tail)
  let vce_xq2a       = v(xdut.a2)       - v(xdut.tail)
  let vce_xq2b       = v(xdut.a2)       - v(xdut.tail)
  let vce_xqs1       = v(xdut.a1)       - v(xdut.tail)
  let vce_xqs2       = v(xdut.a2)       - v(xdut.tail)
  let vce_xq3        = v(xdut.c3)       - v(outn)
  let vce_xq4        = v(xdut.c4)       - v(outp)
  let vce_xbias_xqa  = v(xdut.xbias.na) - v(vss)
  let vce_xbias_xqb1 = v(xdut.xbias.nc) - v(xdut.xbias.ne1)
  let vce_xbias_xqb2 = v(xdut.xbias.nc) - v(xdut.xbias.ne2)
  let vce_xbias_xqb3 = v(xdut.xbias.nc) - v(xdut.xbias.ne3)
  let vce_xbias_xqb4 = v(xdut.xbias.nc) - v(xdut.xbias.ne4)
  let vce_xbias_xqb5 = v(xdut.xbias.nc) - v(xdut.xbias.ne5)
  let vce_xbias_xqb6 = v(xdut.xbias.nc) - v(xdut.xbias.ne6)
  let vce_xbias_xqb7 = v(xdut.xbias.nc) - v(xdut.xbias.ne7)
  let vce_xbias_xqb8 = v(xdut.xbias.nc) - v(xdut.xbias.ne8)
  let vce_xbias_xqv  = v(xdut.xbias.nq) - v(vss)
  let vce_xbias_xqw  = v(xdut.xbias.nw) - v(vss)

  set wr_vecnames
  set wr_singlescale
  wrdata stress_{$run}.txt all
end
.endc

.end
