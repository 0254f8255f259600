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

* Every other net that device_voltages.inc probes rests at VSS, except C4,
* the collector of XQ4, at vce_fast in the fast run and vce_slow in the slow
* one, VBN at vgs_nmos, and VBP at vgs_pmos below VCC, each when VCC is 2 V. Voltage-controlled sources set them, so that the supply current
* holds the feeds alone.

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

* Device set in each run
EC4   C4   VSS   VCC  VSS  {(ramp < 1m ? vce_fast : vce_slow)/2}

* MOS gates
EVBN  VBN  VSS   VCC  VSS  {vgs_nmos/2}
EVBP  VBP  VSS   VCC  VSS  {1 - vgs_pmos/2}

* Probed nets at rest
RA1   A1   VSS   10k
RA2   A2   VSS   10k
RC3   C3   VSS   10k
RVBB  VBB  VSS   10k
RVBW  VBW  VSS   10k
RES1  ES1  VSS   10k
RES2  ES2  VSS   10k

XBIAS VCC  VSS   VBP  VBN  VBB  VBW  bias_standin

.func feed(vcc, t) {min(max(vcc/1.5, 0), 1) * (1 + grow*max(t - judged, 0)/20u)}
.ends

.subckt bias_standin VCC VSS VBP VBN VBB VBW

* Probed nets at rest
RNA   NA   VSS   10k
RNC   NC   VSS   10k
RNE1  NE1  VSS   10k
RNE2  NE2  VSS   10k
RNE3  NE3  VSS   10k
RNE4  NE4  VSS   10k
RNE5  NE5  VSS   10k
RNE6  NE6  VSS   10k
RNE7  NE7  VSS   10k
RNE8  NE8  VSS   10k
RSU   SU   VSS   10k
.ends
