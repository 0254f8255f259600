* readout_amp device stress bench
* ----------------------------------------------------------------------------
* stress.sp   largest device voltages in readout_amp
* ----------------------------------------------------------------------------

* The supply and the 2 mV input step follow powerup, which the power-up runs
* set to 1 so that VCC ramps from 0 V and the input stays at rest. The four
* DC blocks take the value block, 1 uF at the operating point and the step.
.param powerup=0
.param block=1u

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
CSP  SP   MP   {block}
CSN  SN   MN   {block}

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
CLP  OUTP  LP  {block}
CLN  OUTN  LN  {block}
RLP  LP    0   50
RLN  LN    0   50

* ----------------------------------------------------------------------------
* Saved nets
* ----------------------------------------------------------------------------
* Every net of device_voltages.inc
.save v(outp) v(outn) v(vcc) v(vss) v(xdut.a1) v(xdut.a2) v(xdut.tail) v(xdut.c3) v(xdut.c4)
+ v(xdut.vbp) v(xdut.vbn) v(xdut.vbb) v(xdut.vbw) v(xdut.xbias.na) v(xdut.xbias.nc) v(xdut.xbias.ne)
+ v(xdut.xbias.su) v(xdut.es1) v(xdut.es2)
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

* Power-up from all nodes at 0 V, so the DC blocks start discharged, once
* with each block value. At 125 C these runs stop on a time step too small
* in the VBIC devices at the default reltol, so reltol is tightened for them
* alone.
alterparam powerup=1
foreach capacitance 1n 100n 1u
  alterparam block=$capacitance
  reset
  option reltol=1e-4
  tran 20n 200u 0 20n uic
end

* Plots op1 and tran1 hold the operating point and the step, tran2 to tran4
* the power-up with 1 nF, 100 nF and 1 uF blocks. Each gets the voltages of
* every device and goes to stress_PLOT.txt.
foreach run op1 tran1 tran2 tran3 tran4
  setplot $run
  .include device_voltages.inc
  set wr_vecnames
  set wr_singlescale
  wrdata stress_{$run}.txt all
end
.endc

.end
