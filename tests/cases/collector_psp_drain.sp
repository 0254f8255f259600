* sg13_hv_pmos drain capacitance against its PSP outputs
* ----------------------------------------------------------------------------
* collector_psp_drain.sp   bleeder drain with and without the PSP resistances
* ----------------------------------------------------------------------------

* Two copies of an hv PMOS bleeder of 63.47 um by 1 um in 11 fingers at a
* typical operating point (VSG 1.009 V, drain at 1.516 V). XBARE has the gate
* and bulk resistances of the PSP model set to zero, XKIT keeps those of the
* kit.
.lib cornerMOShv.lib mos_tt

VS     s      0   2.0
VG     g      0   0.9906
VDB    dbare  0   dc 1.516  ac 1
VDK    dkit   0   dc 1.516  ac 1
XBARE  dbare  g   s  s  sg13_hv_pmos w=63.47u l=1u ng=11
XKIT   dkit   g   s  s  sg13_hv_pmos w=63.47u l=1u ng=11

.control
* altermod takes one parameter a line
altermod xbare:sg13g2_hv_pmos_psp rshg=0
altermod xbare:sg13g2_hv_pmos_psp rgo=0
altermod xbare:sg13g2_hv_pmos_psp rbulko=0
altermod xbare:sg13g2_hv_pmos_psp rwello=0
altermod xbare:sg13g2_hv_pmos_psp rjunso=1e-6
altermod xbare:sg13g2_hv_pmos_psp rjundo=1e-6

op
let bare_outputs = @n.xbare.nsg13_hv_pmos[cdd] + @n.xbare.nsg13_hv_pmos[cgdol] + @n.xbare.nsg13_hv_pmos[cjd]
let kit_outputs  = @n.xkit.nsg13_hv_pmos[cdd] + @n.xkit.nsg13_hv_pmos[cgdol] + @n.xkit.nsg13_hv_pmos[cjd]
let bare_rg      = @n.xbare.nsg13_hv_pmos[rg]
let bare_rjund   = @n.xbare.nsg13_hv_pmos[lp_rjund]
print bare_outputs kit_outputs bare_rg bare_rjund

* Drain capacitance at 10 MHz, 1 GHz and 20 GHz
ac lin 1 10Meg 10Meg
let bare_f1 = imag(-i(vdb))/(2*pi*10e6)
let kit_f1  = imag(-i(vdk))/(2*pi*10e6)
print bare_f1 kit_f1
ac lin 1 1G 1G
let bare_f2 = imag(-i(vdb))/(2*pi*1e9)
let kit_f2  = imag(-i(vdk))/(2*pi*1e9)
print bare_f2 kit_f2
ac lin 1 20G 20G
let bare_f3 = imag(-i(vdb))/(2*pi*20e9)
let kit_f3  = imag(-i(vdk))/(2*pi*20e9)
print bare_f3 kit_f3
.endc

.end
