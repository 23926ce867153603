* lacmix conversion_gain: RF at -40 dBm, LO running
* ----------------------------------------------------------------------------
* tb_gain.sp   conversion gain, LO running
* ----------------------------------------------------------------------------
* The window holds whole RF, LO and IF periods: 250 ns where f_RF x 250 ns
* is whole (2.400, 2.480 GHz), else 500 ns. Above -20 dBm the run settles
* tsettle_large, as the datasheet's power sweep runs it.
.include spice/lacmix.spice
.include benches/fixtures.spice
.include benches/settle.spice
.param frf=2.454e9
.param prf=-40
.param tsettle_min=0
.param twindow={abs(frf*250n - floor(frf*250n + 0.5)) < 1e-3 ? 250n : 500n}
.csparam twindow={twindow}
.csparam prfv={prf}
.csparam tsettle_min={tsettle_min}
.csparam frf={frf}
.csparam flo={frf-4e6}
.csparam arf={sqrt(800*pow(10,(prf-30)/10))/2}
.csparam vddv={vdd}
VDD  vdd  0   {vdd}
VFIX vfix 0   {vdd}
VPD  pd   0   0
XDUT vdd  0   pd rfp rfn lop lon ifp ifn lacmix
XRF  rfp  rfn 0 lacmix_rfsrc arf={sqrt(800*pow(10,(prf-30)/10))/2} frf={frf}
XLO  lop  lon 0 lacmix_losrc alo=0.3455 flo={frf-4e6}
XIF  ifp  ifn vfix 0 lacmix_ifamp
.control
save v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.xcore.vg) vdd#branch v.xdut.xtop.vprobe#branch l.xdut.xtop.xlfap.l1#branch v(vfix) v(xif.tail)
let tset = tsettle
if prfv > -20
  let tset = tsettle_large
end
* longer settling on request
if tsettle_min > tset
  let tset = tsettle_min
end
let tstop = tset + twindow
tran 10p $&tstop $&tset 10p
linearize
let vg = v(xdut.xcore.vg)
let iprobe = v.xdut.xtop.vprobe#branch
let isup = vdd#branch
let igm = l.xdut.xtop.xlfap.l1#branch
let ifamp_headroom = v(vfix)-v(xif.tail)
wrdata tran.txt v(rfp) v(rfn) v(ifp) v(ifn) vg iprobe isup igm ifamp_headroom
echo "frf_hz = $&frf"
echo "flo_hz = $&flo"
echo "arf_v = $&arf"
echo "vdd_v = $&vddv"
echo "tsettle_s = $&tset"
echo "tstop_s = $&tstop"
echo "window_s = $&twindow"
.endc
.end
