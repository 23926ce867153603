* lacmix cm_phase_margin: common-mode loop gain, LO static in balance, RF quiet
* ----------------------------------------------------------------------------
* tb_cmloop.sp   common-mode loop gain by double injection
* ----------------------------------------------------------------------------
* The loop is cut between the OTA's output (VGO) and the switches' gate bias
* (VGI). VINJ injects 1 V in series, then IINJ 1 A into VGO, and lacmix.post
* joins the two return ratios. It gives no figure when the bias core is off.
.include spice/lacmix.spice
.include benches/fixtures.spice
* core with the loop cut
.include build/extracted/lacmix_core_open.spice
.param av=1
.param ai=0
VDD  vdd  0   {vdd}
VFIX vfix 0   {vdd}
VPD  pd   0   0
XDUT vdd  0   pd rfp rfn lop lon ifp ifn vgo vgi lacmix_open
VINJ vgi  vgo dc 0 ac {av}
IINJ 0    vgo dc 0 ac {ai}
XRF  rfp  rfn 0 lacmix_rfsrc arf=0
XLO  lop  lon 0 lacmix_losrc alo=0
XIF  ifp  ifn vfix 0 lacmix_ifamp
.control
op
let iprobe = v.xdut.xtop.vprobe#branch
wrdata op.txt iprobe v(vgi) v(ifp) v(ifn) v(xdut.xcore.xota_tail) v(xdut.xcore.xota_d1) v(xdut.xcore.xota_d2)
ac dec 20 1k 3g
wrdata ac_v.txt v(vgo) v(vgi)
alterparam av=0
alterparam ai=1
reset
ac dec 20 1k 3g
let ivinj = vinj#branch
wrdata ac_i.txt ivinj
.endc
.end
