* readout_amp input match from port S-parameters
* ----------------------------------------------------------------------------
* sdd11_sp.sp   mixed-mode Sdd11 from ngspice's sp analysis
* ----------------------------------------------------------------------------

* The fixture is that of the ac bench, with its balanced source replaced by
* two 50 ohm ports. Port 1 drives the INP side and port 2 the INN side.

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
* 50 ohm ports
* ----------------------------------------------------------------------------
VPP  SP   0    dc 0  portnum 1  z0 50
VPN  SN   0    dc 0  portnum 2  z0 50
CSP  SP   INP  1u
CSN  SN   INN  1u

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
CLP  OUTP  LP  1u
CLN  OUTN  LN  1u
RLP  LP    0   50
RLN  LN    0   50

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control

* At 500 MHz Zd lies near 110 ohm, where a factor of 2 either way in Zd moves
* Sdd11 by more than 4 dB. Near 1 GHz half of Zd gives almost the same
* magnitude, so that frequency would not catch the fault.
sp lin 1 500Meg 500Meg

* Mixed-mode reflection of the input pair
let sdd11        = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let sdd11_re     = real(sdd11)
let sdd11_im     = imag(sdd11)
let sdd11_db     = db(sdd11)
let frequency_hz = real(frequency)
print frequency_hz sdd11_re sdd11_im sdd11_db
.endc

.end
