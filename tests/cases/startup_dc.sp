* readout_amp start-up at DC
* ----------------------------------------------------------------------------
* startup_dc.sp   reference current over a DC supply sweep
* ----------------------------------------------------------------------------

* The fixture's DC blocks are open at DC, so only the supply is connected.

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XDUT  INP  INN  OUTP  OUTN  VCC  VSS  readout_amp

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
VCC  VCC  0  {vdd}
VSS  VSS  0  0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
save all @q.xdut.xbias.xqa.qnpn13g2[ic]

* Operating point at vdd
op
let iref_op = @q.xdut.xbias.xqa.qnpn13g2[ic]
let inp_v   = v(inp)
let outp_v  = v(outp)
print iref_op inp_v outp_v

* Supply sweep from 0 V
* Each point starts from the solution of the one before, so a reference that
* can rest at zero current should stay there. Newton can still land on the
* running state, and a point that fails to converge is solved from scratch.
dc VCC 0 2.21 0.01
let iref = @q.xdut.xbias.xqa.qnpn13g2[ic]
meas dc iref_1v8 find iref at=1.8
meas dc iref_2v0 find iref at=2.0
meas dc iref_2v2 find iref at=2.2
.endc

.end
