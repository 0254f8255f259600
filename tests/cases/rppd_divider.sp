* rppd divider
* ----------------------------------------------------------------------------
* rppd_divider.sp   one kit rppd resistor from a 1 V source
* ----------------------------------------------------------------------------

.lib cornerRES.lib res_typ

VIN    IN   0    1
XR1    IN   MID  0   rppd  w=1u  l=10u  m=1  b=0
RLOW   MID  0    1k

.control
op
let r_rppd = (v(in) - v(mid))/(v(mid)/1k)
print r_rppd
.endc

.end
