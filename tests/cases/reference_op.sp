* readout_amp reference current
* ----------------------------------------------------------------------------
* reference_op.sp   collector current of QA at the operating point
* ----------------------------------------------------------------------------

XDUT  INP  INN  OUTP  OUTN  VCC  VSS  readout_amp

VCC  VCC  0  {vdd}
VSS  VSS  0  0

.control
save @q.xdut.xbias.xqa.qnpn13g2[ic]
op
let iref = @q.xdut.xbias.xqa.qnpn13g2[ic]
print iref
.endc

.end
