* lynkor verification run of readout_amp
* ----------------------------------------------------------------------------
* verify.sp   operating point and mixed-mode AC of one sizing round
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XDUT  INP  INN  OUTP  OUTN  VCC  VSS  readout_amp

* ----------------------------------------------------------------------------
* Fixture
* ----------------------------------------------------------------------------
VCC  VCC  0  {vdd}
VSS  VSS  0  0

VEP  EP   0    dc 0  ac  0.5
VEN  EN   0    dc 0  ac -0.5
RSP  EP   SP   50
RSN  EN   SN   50
CSP  SP   MP   1u
CSN  SN   MN   1u
VIP  MP   INP  0
VIN  MN   INN  0

CPP  INP   0  50f
CPN  INN   0  50f
COPP OUTP  0  50f
COPN OUTN  0  50f

* Wiring of the committed extraction, on each node of both halves
CWA1 xdut.a1  0  {wire_collector}
CWA2 xdut.a2  0  {wire_collector}
CWB1 xdut.b1  0  {wire_base}
CWB2 xdut.b2  0  {wire_base}
CWIP INP      0  {wire_input}
CWIN INN      0  {wire_input}
CWOP OUTP     0  {wire_output}
CWON OUTN     0  {wire_output}

CLP  OUTP  LP  1u
CLN  OUTN  LN  1u
RLP  LP    0   50
RLN  LN    0   50

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
op

* Supply and branch currents
let supply_a    = -i(vcc)
let reference_a = @q.xdut.xbias.xqa.qnpn13g2[ic]
let tail_a      = @n.xdut.xmn7.nsg13_hv_nmos[ids]
let pair_a      = @q.xdut.xq1a.qnpn13g2[ic] + @q.xdut.xq1b.qnpn13g2[ic]
let follower_a  = @n.xdut.xmn5.nsg13_hv_nmos[ids]
print supply_a reference_a tail_a pair_a follower_a

* Node voltages
let collector_v = v(xdut.a1)
let tail_v      = v(xdut.tail)
let output_v    = v(outn)
let input_v     = v(inp)
print collector_v tail_v output_v input_v

* Collector node devices
let pair_cbc   = @q.xdut.xq1a.qnpn13g2[cbc] + @q.xdut.xq1a.qnpn13g2[cbcx] + @q.xdut.xq1b.qnpn13g2[cbc] + @q.xdut.xq1b.qnpn13g2[cbcx]
let pair_cbep  = @q.xdut.xq1a.qnpn13g2[cbep] + @q.xdut.xq1b.qnpn13g2[cbep]
let pair_cbcp  = @q.xdut.xq1a.qnpn13g2[cbcp] + @q.xdut.xq1b.qnpn13g2[cbcp]
let follower_cbc  = @q.xdut.xq3.qnpn13g2[cbc] + @q.xdut.xq3.qnpn13g2[cbcx]
let follower_cbep = @q.xdut.xq3.qnpn13g2[cbep]
let follower_cbe  = @q.xdut.xq3.qnpn13g2[cbe] + @q.xdut.xq3.qnpn13g2[cbex]
print pair_cbc pair_cbep pair_cbcp follower_cbc follower_cbep follower_cbe

ac dec 40 1k 100G
let sdd21 = 2*(v(lp) - v(ln))/(v(ep) - v(en))
let zd    = (v(inp) - v(inn))/((i(vip) - i(vin))/2)
let sdd11 = (zd - 100)/(zd + 100)
let sdd21_db = db(sdd21)
let sdd11_db = db(sdd11)
let zin_re = real(zd)/2
let zin_im = imag(zd)/2
set wr_vecnames
set wr_singlescale
wrdata ac.txt sdd21_db sdd11_db zin_re zin_im
.endc

.end
