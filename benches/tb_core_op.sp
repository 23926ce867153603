* lacmix core_op: the assembled core's operating point, LO static in balance, RF quiet
* ----------------------------------------------------------------------------
* tb_core_op.sp   core operating point
* ----------------------------------------------------------------------------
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
let isupply = -vdd#branch * 1e3
let ibias = abs(v.xdut.xtop.vprobe#branch) * 1e6
let igm = (l.xdut.xtop.xlfap.l1#branch + l.xdut.xtop.xlfan.l1#branch) * 1e3
let ifcm = (v(ifp) + v(ifn)) / 2
let vg = v(xdut.xcore.vg)
echo "i_supply_ma = $&isupply"
echo "i_gm_ma = $&igm"
echo "ibias_ua = $&ibias"
echo "if_cm_v = $&ifcm"
echo "vg_v = $&vg"
.endc
.end
