* lacmix compression: the gain at -40 dBm and at -14 dBm, f_RF = 2.454 GHz
* ----------------------------------------------------------------------------
* tb_compression.sp   gain drop from -40 to -14 dBm
* ----------------------------------------------------------------------------
* The -40 dBm run settles tsettle and the -14 dBm run tsettle_large, and
* each keeps the 500 ns after it.
.include spice/lacmix.spice
.include benches/fixtures.spice
.include benches/settle.spice
.param frf=2.454e9
.param prf=-40
.csparam frf={frf}
.csparam flo={frf-4e6}
VDD  vdd  0   {vdd}
VFIX vfix 0   {vdd}
VPD  pd   0   0
XDUT vdd  0   pd rfp rfn lop lon ifp ifn lacmix
XRF  rfp  rfn 0 lacmix_rfsrc arf={sqrt(800*pow(10,(prf-30)/10))/2} frf={frf}
XLO  lop  lon 0 lacmix_losrc alo=0.3455 flo={frf-4e6}
XIF  ifp  ifn vfix 0 lacmix_ifamp
.control
let tstop_small = tsettle + 500n
let tstop_large = tsettle_large + 500n
save v(rfp) v(rfn) v(ifp) v(ifn) v.xdut.xtop.vprobe#branch v(vfix) v(xif.tail)
tran 10p $&tstop_small $&tsettle 10p
linearize
let iprobe = v.xdut.xtop.vprobe#branch
let ifamp_headroom = v(vfix)-v(xif.tail)
wrdata tran_small.txt v(rfp) v(rfn) v(ifp) v(ifn) iprobe ifamp_headroom
alterparam prf=-14
reset
save v(rfp) v(rfn) v(ifp) v(ifn) v.xdut.xtop.vprobe#branch v(vfix) v(xif.tail)
tran 10p $&tstop_large $&tsettle_large 10p
linearize
let iprobe = v.xdut.xtop.vprobe#branch
let ifamp_headroom = v(vfix)-v(xif.tail)
wrdata tran_large.txt v(rfp) v(rfn) v(ifp) v(ifn) iprobe ifamp_headroom
echo "frf_hz = $&frf"
echo "flo_hz = $&flo"
echo "tstop_small_s = $&tstop_small"
echo "tstop_large_s = $&tstop_large"
echo "window_s = 500e-9"
.endc
.end
