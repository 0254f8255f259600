* ----------------------------------------------------------------------------
* collector_standin.spice   small readout_amp with the collector node's parts
* ----------------------------------------------------------------------------

* Each collector node joins the parts of the design under their own names,
* biased by ideal sources in place of ptat_bias. The base bias and the tail
* are ideal, so the run is short.
.subckt readout_amp INP INN OUTP OUTN VCC VSS

* Bias stand-ins
VBP    VCC    VBP    0.9
VBW    VBW    VSS    0.6
VBB    VBB    VSS    0.9
ITAIL  TAIL   VSS    0.4m

* Half with collector node A1
XQ1A   A1     B1     TAIL   VSS    npn13G2 Nx=1
XQ1B   A1     B1     TAIL   VSS    npn13G2 Nx=1
XQS1   A1     VBW    TAIL   VSS    npn13G2 Nx=1
XRA1   VCC    A1     VSS    rppd w=1e-6 l=22.7e-6 m=1 b=0
XMP1   A1     VBP    VCC    VCC    sg13_hv_pmos w=10u l=1u ng=2 m=1
XQ3    VCC    A1     OUTN   VSS    npn13G2 Nx=2
IQ3    OUTN   VSS    0.25m
RB1    VBB    B1     10k
CIN1   INP    B1     10p
RF1    OUTN   INP    545

* Half with collector node A2
XQ2A   A2     B2     TAIL   VSS    npn13G2 Nx=1
XQ2B   A2     B2     TAIL   VSS    npn13G2 Nx=1
XQS2   A2     VBW    TAIL   VSS    npn13G2 Nx=1
XRA2   VCC    A2     VSS    rppd w=1e-6 l=22.7e-6 m=1 b=0
XMP2   A2     VBP    VCC    VCC    sg13_hv_pmos w=10u l=1u ng=2 m=1
XQ4    VCC    A2     OUTP   VSS    npn13G2 Nx=2
IQ4    OUTP   VSS    0.25m
RB2    VBB    B2     10k
CIN2   INN    B2     10p
RF2    OUTP   INN    545
.ends
