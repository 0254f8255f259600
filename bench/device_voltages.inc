* ----------------------------------------------------------------------------
* device_voltages.inc   terminal voltages of every device in readout_amp
* ----------------------------------------------------------------------------

* Nets follow the schematic. The extraction renumbers the MOS devices, so
* every device is probed by the voltages of its nets alone.

* Collector and emitter of every npn13G2
let vce_xq1a                = v(xdut.a1)       - v(xdut.tail)
let vce_xq1b                = v(xdut.a1)       - v(xdut.tail)
let vce_xq2a                = v(xdut.a2)       - v(xdut.tail)
let vce_xq2b                = v(xdut.a2)       - v(xdut.tail)
let vce_xqs1                = v(xdut.a1)       - v(xdut.es1)
let vce_xqs2                = v(xdut.a2)       - v(xdut.es2)
let vce_xq3                 = v(xdut.c3)       - v(outn)
let vce_xq4                 = v(xdut.c4)       - v(outp)
let vce_xbias_xqa           = v(xdut.xbias.na) - v(vss)
let vce_xbias_xqb1          = v(xdut.xbias.nc) - v(xdut.xbias.ne1)
let vce_xbias_xqb2          = v(xdut.xbias.nc) - v(xdut.xbias.ne2)
let vce_xbias_xqb3          = v(xdut.xbias.nc) - v(xdut.xbias.ne3)
let vce_xbias_xqb4          = v(xdut.xbias.nc) - v(xdut.xbias.ne4)
let vce_xbias_xqb5          = v(xdut.xbias.nc) - v(xdut.xbias.ne5)
let vce_xbias_xqb6          = v(xdut.xbias.nc) - v(xdut.xbias.ne6)
let vce_xbias_xqb7          = v(xdut.xbias.nc) - v(xdut.xbias.ne7)
let vce_xbias_xqb8          = v(xdut.xbias.nc) - v(xdut.xbias.ne8)

* Gate and source of every MOS device
let vgs_hv_pmos_xmp1        = v(xdut.vbp)      - v(vcc)
let vgs_hv_pmos_xmp2        = v(xdut.vbp)      - v(vcc)
let vgs_hv_nmos_xmn5        = v(xdut.vbn)      - v(vss)
let vgs_hv_nmos_xmn6        = v(xdut.vbn)      - v(vss)
let vgs_hv_nmos_xmn7        = v(xdut.vbn)      - v(vss)
let vgs_hv_pmos_xbias_xmpa  = v(xdut.vbp)      - v(vcc)
let vgs_hv_pmos_xbias_xmpb  = v(xdut.vbp)      - v(vcc)
let vgs_hv_pmos_xbias_xmpc  = v(xdut.vbp)      - v(vcc)
let vgs_hv_nmos_xbias_xmnd  = v(xdut.vbn)      - v(vss)
let vgs_hv_nmos_xbias_xmnb  = v(xdut.vbn)      - v(vss)
let vgs_hv_nmos_xbias_xmnw  = v(xdut.vbn)      - v(vss)
let vgs_hv_pmos_xbias_xmpsu = v(vss)           - v(vcc)
let vgs_hv_nmos_xbias_xmnsu = v(xdut.vbn)      - v(vss)
let vgs_hv_nmos_xbias_xmnst = v(xdut.xbias.su) - v(vss)

* Drain and source of every MOS device
let vds_hv_pmos_xmp1        = v(xdut.a1)       - v(vcc)
let vds_hv_pmos_xmp2        = v(xdut.a2)       - v(vcc)
let vds_hv_nmos_xmn5        = v(outn)          - v(vss)
let vds_hv_nmos_xmn6        = v(outp)          - v(vss)
let vds_hv_nmos_xmn7        = v(xdut.tail)     - v(vss)
let vds_hv_pmos_xbias_xmpa  = v(xdut.xbias.na) - v(vcc)
let vds_hv_pmos_xbias_xmpb  = v(xdut.vbp)      - v(vcc)
let vds_hv_pmos_xbias_xmpc  = v(xdut.vbn)      - v(vcc)
let vds_hv_nmos_xbias_xmnd  = v(xdut.vbn)      - v(vss)
let vds_hv_nmos_xbias_xmnb  = v(xdut.vbb)      - v(vss)
let vds_hv_nmos_xbias_xmnw  = v(xdut.vbw)      - v(vss)
let vds_hv_pmos_xbias_xmpsu = v(xdut.xbias.su) - v(vcc)
let vds_hv_nmos_xbias_xmnsu = v(xdut.xbias.su) - v(vss)
let vds_hv_nmos_xbias_xmnst = v(xdut.vbp)      - v(vss)
