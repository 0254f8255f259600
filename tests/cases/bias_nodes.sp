* readout_amp bias nodes
* ----------------------------------------------------------------------------
* bias_nodes.sp   operating point of the base and side bias strings
* ----------------------------------------------------------------------------

XDUT  INP  INN  OUTP  OUTN  VCC  VSS  readout_amp

VCC  VCC  0  {vdd}
VSS  VSS  0  0

* Balanced 50 ohm fixture with its DC blocks
RSP  SP   0    50
RSN  SN   0    50
CSP  SP   INP  1u
CSN  SN   INN  1u
CLP  OUTP  LP  1u
CLN  OUTN  LN  1u
RLP  LP    0   50
RLN  LN    0   50

.control
op
let vbb_v       = v(xdut.vbb)
let vbw_v       = v(xdut.vbw)
let base_v      = v(xdut.b1)
let tail_v      = v(xdut.tail)
let collector_v = v(xdut.a1)
print vbb_v vbw_v base_v tail_v collector_v
.endc

.end
