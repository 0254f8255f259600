* ----------------------------------------------------------------------------
* standin_startup.spice   stand-in readout_amp with set bias currents
* ----------------------------------------------------------------------------
* The followers Q3 and Q4 and the reference device XBIAS_XQA are
* diode-connected, and the tail and the rest of the bias are resistors. Each
* is fed from VCC with share times its prediction in
* tests/cases/startup_prediction.inc, where the rest holds QA and RREST. The
* feed follows VCC up to 1.5 V and grows by drift every 20 us from the first
* time the bench judges, and by drift_slow more in the slow run. The bench
* sets the shares and both drifts.

.param judged={ramp < 1m ? 20u : 10.02m}
.param grow={ramp < 1m ? drift : drift + drift_slow}

.subckt readout_amp INP INN OUTP OUTN VCC VSS

* Bias devices
XQ3        N3    N3    VSS  VSS  npn13G2 Nx=4
XQ4        N4    N4    VSS  VSS  npn13G2 Nx=4
XBIAS_XQA  NA    NA    VSS  VSS  npn13G2 Nx=1
RTAIL      TAIL  VSS   1k
RREST      REST  VSS   10k

* Feeds
BQ3   VCC  N3    i = {share_q3*250u}   * feed(v(VCC), time)
BQ4   VCC  N4    i = {share_q4*250u}   * feed(v(VCC), time)
BQA   VCC  NA    i = {share_qa*10u}    * feed(v(VCC), time)
BT    VCC  TAIL  i = {share_tail*500u} * feed(v(VCC), time)
BR    VCC  REST  i = {10u}             * feed(v(VCC), time)

* Input and output termination
RINP  INP  VSS   50
RINN  INN  VSS   50
ROUP  OUTP VSS   50
ROUN  OUTN VSS   50

.func feed(vcc, t) {min(max(vcc/1.5, 0), 1) * (1 + grow*max(t - judged, 0)/20u)}
.ends
