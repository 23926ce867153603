* lacmix rf_match: differential S11 at the RF pins, LO static in balance, RF quiet
* ----------------------------------------------------------------------------
* tb_s11.sp   differential S11 at the RF pins
* ----------------------------------------------------------------------------
* 33 points over 2.40-2.48 GHz from a 1 V differential EMF. lacmix.post
* gives no figure when the bias core is off.
.include spice/lacmix.spice
.include benches/fixtures.spice
VDD  vdd  0   {vdd}
VFIX vfix 0   {vdd}
VPD  pd   0   0
XDUT vdd  0   pd rfp rfn lop lon ifp ifn lacmix
XRF  rfp  rfn 0 lacmix_rfsrc arf=0 acm=0.5
XLO  lop  lon 0 lacmix_losrc alo=0
XIF  ifp  ifn vfix 0 lacmix_ifamp
.control
op
let iprobe = v.xdut.xtop.vprobe#branch
wrdata op.txt iprobe
ac lin 33 2.40e9 2.48e9
let irfp = v.xrf.vp#branch
wrdata ac.txt v(rfp) v(rfn) irfp
.endc
.end
