* readout_amp tail room
* ----------------------------------------------------------------------------
* tail_room.sp   tail voltage above MN7's saturation voltage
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
let tail_v = v(xdut.tail)
let vdss_v = abs(@n.xdut.xmn7.nsg13_hv_nmos[vdss])
print tail_v vdss_v
.endc

.end
