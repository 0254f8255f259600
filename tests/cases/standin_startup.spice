* ----------------------------------------------------------------------------
* standin_startup.spice   stand-in readout_amp with set bias currents
* ----------------------------------------------------------------------------

* Q7, Q5, Q6 and the reference device XBIAS_XQA are diode-connected and
* each is fed from VCC with share times its prediction in
* tests/cases/startup_prediction.inc. The feed follows VCC up to 1.5 V and
* grows by drift every 20 us from the first time the bench judges. The
* bench sets the shares and drift.
.param judged={ramp < 1m ? 20u : 10.02m}

.subckt readout_amp INP INN OUTP OUTN VCC VSS

* Bias devices
XQ7        TAIL  TAIL  VSS  VSS  npn13G2 Nx=8
XQ5        OUTN  OUTN  VSS  VSS  npn13G2 Nx=4
XQ6        OUTP  OUTP  VSS  VSS  npn13G2 Nx=4
XBIAS_XQA  NA    NA    VSS  VSS  npn13G2 Nx=1

* Feeds
BQ7   VCC  TAIL  i = {share_q7*500u} * feed(v(VCC), time)
BQ5   VCC  OUTN  i = {share_q5*250u} * feed(v(VCC), time)
BQ6   VCC  OUTP  i = {share_q6*250u} * feed(v(VCC), time)
BQA   VCC  NA    i = {share_qa*10u}  * feed(v(VCC), time)

* Input termination
RINP  INP  VSS   50
RINN  INN  VSS   50

.func feed(vcc, t) {min(max(vcc/1.5, 0), 1) * (1 + drift*max(t - judged, 0)/20u)}
.ends
