* ----------------------------------------------------------------------------
* standin_stress.spice   stand-in readout_amp with set device voltages
* ----------------------------------------------------------------------------

* Every net that the stress bench probes is tied to VSS, except the
* following, which are set when VCC is 2 V:
*   A1, the collector of the first npn13G2 in the list, at vce_first
*   NA in XBIAS, the collector of XQA in the bias cell, at vce_last
*   C4, the collector of XQ4, at vce_powerup in the power-up run with
*   blocks of powerup_block and at 0 V in every other run
*   VBN, the gate of every NMOS device, at vgs_nmos
*   VBP, the gate of most PMOS devices, at vgs_pmos below VCC
* Dividers set A1 and NA, and voltage-controlled sources the others.
* npn13G2 devices with their base on their emitter sit across A1, NA and C4,
* so that ngspice's safe-operating-area check sees the same VCE.
.subckt readout_amp INP INN OUTP OUTN VCC VSS

* First device in the list
RA1TOP   VCC   A1     {(2 - vce_first)*1e5}
RA1BOT   A1    VSS    {vce_first*1e5}
XQ1A     A1    TAIL   TAIL   VSS   npn13G2 Nx=1
XQ1B     A1    TAIL   TAIL   VSS   npn13G2 Nx=1
XQS1     A1    ES1    ES1    VSS   npn13G2 Nx=1

* Device set in one power-up run
EC4      C4    VSS    VCC    VSS   {powerup > 0.5 ? (abs(block/powerup_block - 1) < 1e-3 ? vce_powerup/2 : 0) : 0}
XQ4      C4    OUTP   OUTP   VSS   npn13G2 Nx=1

* MOS gates
EVBN     VBN   VSS    VCC    VSS   {vgs_nmos/2}
EVBP     VBP   VSS    VCC    VSS   {1 - vgs_pmos/2}

* Nets at rest
RA2      A2    VSS    10k
RTAIL    TAIL  VSS    10k
RC3      C3    VSS    10k
RVBB     VBB   VSS    10k
RVBW     VBW   VSS    10k
RES1     ES1   VSS    10k
RES2     ES2   VSS    10k
RINP     INP   VSS    10k
RINN     INN   VSS    10k
ROUTP    OUTP  VSS    10k
ROUTN    OUTN  VSS    10k

XBIAS    VCC   VSS    VBP    VBN   VBB   VBW   bias_standin
.ends

.subckt bias_standin VCC VSS VBP VBN VBB VBW

* Device of the bias cell
RNATOP   VCC   NA     {(2 - vce_last)*1e5}
RNABOT   NA    VSS    {vce_last*1e5}
XQA      NA    VSS    VSS    VSS   npn13G2 Nx=1

* Nets at rest
RNC      NC    VSS    10k
RNE      NE    VSS    10k
RNE1     NE1   VSS    10k
RNE2     NE2   VSS    10k
RNE3     NE3   VSS    10k
RNE4     NE4   VSS    10k
RNE5     NE5   VSS    10k
RNE6     NE6   VSS    10k
RNE7     NE7   VSS    10k
RNE8     NE8   VSS    10k
RSU      SU    VSS    10k
.ends
