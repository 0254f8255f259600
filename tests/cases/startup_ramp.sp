* readout_amp start-up on a slow supply ramp
* ----------------------------------------------------------------------------
* startup_ramp.sp   reference current after a 10 ms supply ramp
* ----------------------------------------------------------------------------

* ngspice's default gmin of 1e-12 S across every junction leaks enough to
* start the reference without its start-up path above about 1.4 V at -40 C,
* so it is lowered to 1e-15 S.
.option gmin=1e-15

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XDUT  INP  INN  OUTP  OUTN  VCC  VSS  readout_amp

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
VCC  VCC  0  dc 0  pwl(0 0 10m {vdd} 12m {vdd})
VSS  VSS  0  0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
save all @q.xdut.xbias.xqa.qnpn13g2[ic]
tran 1u 12m 0 5u uic
let iref = @q.xdut.xbias.xqa.qnpn13g2[ic]
meas tran iref_ramp_end find iref at=10m
meas tran iref_end      avg  iref from=11m to=12m
.endc

.end
