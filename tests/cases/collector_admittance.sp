* readout_amp collector node admittance
* ----------------------------------------------------------------------------
* collector_admittance.sp   capacitance that an AC current into A1 sees
* ----------------------------------------------------------------------------

* The cell netlist carries a 0 V source named VSENSE_<instance> between A1
* and each part's terminal, so that each part's current can be read.

* The admittance is read at 20 GHz. Below a few GHz the feedback through Rf
* and Cf returns A1's voltage to the pair's bases with a phase lead, which
* adds reactive current. Above a few GHz the gate and bulk resistances of the
* hv PMOS bleeder hide a growing part of its drain capacitance, so the
* frequency is kept as low as the feedback allows.

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XDUT  INP  INN  OUTP  OUTN  VCC  VSS  readout_amp

* ----------------------------------------------------------------------------
* Fixture of the ac bench, sources silent
* ----------------------------------------------------------------------------
VCC  VCC  0  {vdd}
VSS  VSS  0  0

VEP  EP   0  0
VEN  EN   0  0
RSP  EP   SP   50
RSN  EN   SN   50
CSP  SP   INP  1u
CSN  SN   INN  1u

CPP  INP   0  50f
CPN  INN   0  50f
COPP OUTP  0  50f
COPN OUTN  0  50f

CLP  OUTP  LP  1u
CLN  OUTN  LN  1u
RLP  LP    0   50
RLN  LN    0   50

* Wiring of the table, on each collector node
CWA1 xdut.a1  0  {wire_collector}
CWA2 xdut.a2  0  {wire_collector}

* Test current
IA1  0  xdut.a1  dc 0  ac 1

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
op
ac lin 1 20G 20G

* Imaginary part of each admittance over omega
let frequency_hz = real(frequency)
let omega       = 2*pi*frequency_hz
let admittance  = 1/v(xdut.a1)
let node_f      = imag(admittance)/omega
let node_g      = real(admittance)
let pair_f      = imag((i(v.xdut.vsense_xq1a) + i(v.xdut.vsense_xq1b))/v(xdut.a1))/omega
let side_f      = imag(i(v.xdut.vsense_xqs1)/v(xdut.a1))/omega
let follower_f  = imag(i(v.xdut.vsense_xq3)/v(xdut.a1))/omega
let bleeder_f   = imag(i(v.xdut.vsense_xmp1)/v(xdut.a1))/omega
let load_f      = imag(i(v.xdut.vsense_xra1)/v(xdut.a1))/omega
let base_return = v(xdut.b1)/v(xdut.a1)
let base_re     = real(base_return)
let base_im     = imag(base_return)
let follower_collector = real(v(xdut.c3)/v(xdut.a1))
print frequency_hz node_f node_g pair_f side_f follower_f bleeder_f load_f
print base_re base_im follower_collector
.endc

.end
